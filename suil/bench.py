# Command bench plumbing

import math
import os
import resource
import sys
import time
from pathlib import Path
from typing import NamedTuple

from suil import twotone
from suil.raw import read_raw
from suil.spice import run_ngspice
from suil.trim import TrimError, coefficients, crossing_code

ROOT = Path(__file__).resolve().parent.parent
CODES = range(32)
CODE_BITS = 5
TAPS = 31
SWEEP_MV = 20
SWEEP_STEP_MV = 1


# Two-tone levels per tone, and the settling time before the first window
# A run whose two windows disagree is run once more with the longer settle. At ss_hot the
# upper level at code 31 drifted by 1.4 dB in IM3 between windows after 20 ns.
LEVEL_LOW_DBM = -38.0
LEVEL_HIGH_DBM = -32.0
TWO_TONE_SETTLE = 20e-9
TWO_TONE_SETTLE_LONG = 60e-9


class BenchError(Exception):
    pass


class UnsettledError(RuntimeError):
    pass


class Trim(NamedTuple):
    code: int
    g3: list


def say(text):
    print(f"# {text}", flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


class Bench:
    def __init__(self, name):
        self.name = name
        missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                   "SIGNOFF_VDD", "SIGNOFF_TEMP")
                   if not os.environ.get(key)]
        if missing:
            raise BenchError(f"{name}: {', '.join(missing)} not set; run the bench through "
                             f"'signoff sim signoff/suil.toml {name} --corner tt'")
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.temp = float(os.environ["SIGNOFF_TEMP"])
        self.corner = os.environ.get("SIGNOFF_CORNER", "?")
        self.seed = os.environ.get("SIGNOFF_SEED", "")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{name}: {path} is missing")
        self.started = time.time()
        say(f"{name} at {self.corner}, {self.vdd:g} V, {self.temp:g} C"
            + (f", mismatch seed {self.seed}" if self.seed else ""))

    def deck_text(self, title, body, lna=True):
        parts = [f"{title}", f".include {self.header}", f".include {self.netlist}"]
        if lna:
            parts.append(f".include {ROOT / 'circuit' / 'suil_lna.sp'}")
        parts.append(f".include {ROOT / 'benches' / 'mixer.sp'}")
        return "\n".join(parts) + "\n" + body.strip() + "\n.end\n"

    def run(self, stem, title, body, lna=True):
        deck = self.folder / f"{stem}.sp"
        deck.write_text(self.deck_text(title, body, lna))
        say(f"running {deck.name}")
        begun = time.time()
        log = run_ngspice(deck, self.folder, self.folder / f"{stem}.log")
        say(f"{deck.name} done in {time.time() - begun:.1f} s")
        return log

    def raw(self, stem):
        path = self.folder / f"{stem}.raw"
        return read_raw(path)

    def finish(self):
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        figure("cpu_seconds", used.ru_utime + used.ru_stime)


def control(blocks):
    """A .control section that drops every plot once it is written.

    ngspice keeps every plot of a run in memory, and hundreds of AC runs of the drawn core took
    7 GB and ran an extracted core out of memory."""
    lines = []
    for block in blocks:
        lines.append(block)
        if block.startswith("write "):
            lines.append("destroy all")
    return ".control\n" + "\n".join(lines) + "\n.endc\n"


def code_alters(code, vdd):
    if code not in CODES:
        raise BenchError(f"code {code} is outside 0 to {CODES[-1]}")
    return [f"alter Vcode{bit} dc = {vdd if (code >> bit) & 1 else 0:g}" for bit in range(CODE_BITS)]


def code_sources(code, level="{vdd}"):
    if code not in CODES:
        raise BenchError(f"code {code} is outside 0 to {CODES[-1]}")
    lines = []
    for bit in range(CODE_BITS):
        value = level if (code >> bit) & 1 else "0"
        lines.append(f"Vcode{bit} code{bit} 0 {value}")
    return "\n".join(lines)


SOURCE = """Vsrc emf 0 dc 0 ac 1
Rsrc emf rfin 50"""
PORTS = """Vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50"""


def fixture(code, source=SOURCE, enable="{vdd}"):
    return f"""
* Amplifier, reference and supply
Xlna rfin rfout iref en code0 code1 code2 code3 code4 vdd 0 suil_lna
Vdd vdd 0 {{vdd}}
Iref 0 iref 50u
Ven en 0 {enable}
{code_sources(code)}

* Source and mixer load
{source}
Xmixer rfout 0 suil_mixer_load
"""


def main(function):
    try:
        function()
    except Exception as error:
        print(f"error: {type(error).__name__}: {error}", file=sys.stderr, flush=True)
        sys.exit(1)


def nodesets(bench, code=0):
    """Every node of the amplifier at one code's operating point, as .nodeset lines.

    Without them ngspice falls back to gmin stepping at each analysis's operating point, which
    took three quarters of the rf testbench's time. They only seed the solution."""
    bench.run("nodeset_op", "operating point for the node sets", fixture(code) + """
.control
op
write nodeset_op.raw all
.endc
""")
    plot = bench.raw("nodeset_op")[0]
    lines = []
    for name in plot.variables:
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else None
        if node and "#" not in node and (node.startswith("xlna.") or node in ("rfin", "rfout")):
            lines.append(f".nodeset v({node})={float(plot[name].real[0]):.9g}")
    if not lines:
        raise BenchError("the operating point holds no node of the amplifier")
    return "\n".join(lines) + "\n"


def tap_voltages(bench):
    # Read the bias nodes and every string tap at the operating point.
    # The taps carry no DC load, so any enabled code gives them all.
    nodes = ["xlna.vbm", "xlna.vbc", "xlna.d", "xlna.vtop"]
    nodes += [f"xlna.xdac.tap{index}" for index in range(1, TAPS)]
    saved = " ".join(f"v({node})" for node in nodes)
    bench.run("trim_op", "trim operating point", fixture(code=1) + f"""
.control
op
write trim_op.raw {saved}
.endc
""")
    plot = bench.raw("trim_op")[0]
    values = {node: float(plot[f"v({node})"][0]) for node in nodes}
    taps = [0.0] + [values[f"xlna.xdac.tap{index}"] for index in range(1, TAPS)]
    taps.append(values["xlna.vtop"])
    return values, taps


def summed_g3(bench):
    values, taps = tap_voltages(bench)
    blocks = []
    for code, tap in enumerate(taps):
        blocks.append(f"alter Vga dc = {tap:.9g}\n"
                      f"dc Vs {-SWEEP_MV}m {SWEEP_MV}m {SWEEP_STEP_MV}m\n"
                      f"write trim_sweep_{code}.raw i(Vd)")
    bench.run("trim_sweep", "trim sweep of the common source node", f"""
* Core alone at the bias of the operating point
Xcore d gm ga vbc s x 0 suil_rf
Vd d 0 {values['xlna.d']:.9g}
Vgm gm 0 {values['xlna.vbm']:.9g}
Vga ga 0 0
Vbc vbc 0 {values['xlna.vbc']:.9g}
Vs s 0 0
.control
""" + "\n".join(blocks) + "\n.endc\n", lna=False)

    # Fit the drain current against the source node
    g3 = []
    for code in range(len(taps)):
        plot = bench.raw(f"trim_sweep_{code}")[0]
        sweep = plot.data[plot.variables[0]].real
        current = -plot["i(vd)"].real
        fit = coefficients(sweep, current, order=5)
        g3.append(-fit.g3)
    return list(range(len(taps))), g3, taps


def trim(bench):
    codes, g3, taps = summed_g3(bench)
    try:
        crossing = crossing_code(codes, g3)
        code, note = crossing.code, crossing.note
        say(f"trim: summed g3 crosses zero at code {crossing.fraction:.2f}")
    except TrimError as error:
        code = min(codes, key=lambda index: abs(g3[index]))
        note = f"no crossing ({error}), took the code of least |g3|"
    if note:
        say(f"trim: {note}")
    for index in codes:
        say(f"trim: code {index:2d} vaux {taps[index]:.4f} V g3 {g3[index]:+.4g} A/V^3")
    return Trim(code=code, g3=g3)


def transient(bench, code, level_dbm, settle=TWO_TONE_SETTLE):
    stem = f"twotone_code{code}_{abs(level_dbm):.0f}dbm" + ("" if settle == TWO_TONE_SETTLE
                                                            else f"_{settle * 1e9:.0f}ns")
    emf = twotone.emf_peak(level_dbm)
    source = (f"Vsrc1 emf1 0 dc 0 sin(0 {emf:.6g} {twotone.F1:g})\n"
              f"Vsrc2 emf emf1 dc 0 sin(0 {emf:.6g} {twotone.F2:g})\n"
              f"Rsrc emf rfin 50")
    bench.run(stem, f"two-tone at code {code}, {level_dbm:g} dBm per tone",
              fixture(code, source=source)
              + twotone.transient_lines(t_settle=settle)
              + f""".save v(rfout)
.control
set filetype=binary
run
write {stem}.raw v(rfout)
.endc
""")

    # Reduce both windows and require them to agree
    plot = bench.raw(stem)[0]
    time, rfout = plot["time"].real, plot["v(rfout)"].real
    phasors = [twotone.spectrum_phasors(time, rfout, start)
               for start in twotone.window_starts(t_settle=settle)]
    windows = [twotone.tone_lines(window) for window in phasors]
    fundamental_db, im3_db = twotone.window_difference(*windows)
    if not twotone.windows_agree(*windows):
        raise UnsettledError(f"{stem}: windows differ by {fundamental_db:.3f} dB in the tones "
                             f"and {im3_db:.3f} dB in IM3, so the bias has not settled")
    lines = windows[-1]
    iip3 = twotone.iip3_from_lines(level_dbm, lines)
    say(f"code {code:2d} at {level_dbm:g} dBm: gain {20 * math.log10(lines.fundamental / emf):.2f} dB, "
        f"IM3 {lines.im3_dbc:.1f} dBc, IIP3 {iip3:.2f} dBm, windows within {im3_db:.3f} dB")
    return {"iip3": iip3, "im3_dbm": float(twotone.amplitude_dbm(lines.im3)),
            "im3_lower_dbm": float(twotone.amplitude_dbm(lines.im3_1)),
            "im3_upper_dbm": float(twotone.amplitude_dbm(lines.im3_2))}


def settled_transient(bench, code, level_dbm):
    """A two-tone transient, run once more with a longer settle if its windows disagree."""
    try:
        return dict(transient(bench, code, level_dbm), runs=1)
    except UnsettledError as error:
        say(f"{error}; running again with {TWO_TONE_SETTLE_LONG * 1e9:.0f} ns to settle")
        return dict(transient(bench, code, level_dbm, settle=TWO_TONE_SETTLE_LONG), runs=2)
