# Command bench plumbing

import math
import os
import resource
import sys
import time
from pathlib import Path
from typing import NamedTuple

import numpy as np

from suil import tops, twotone
from suil.raw import read_raw
from suil.spice import run_ngspice
from suil.trim import TrimError, coefficients, crossing_code

ROOT = Path(__file__).resolve().parent.parent
CODES = range(32)
CODE_BITS = 5
TAPS = 31
SWEEP_MV = 20
SWEEP_STEP_MV = 1
AUX_GATE = "ga"
SWEPT = "s"

# Benches that run the Python model, which knows one top alone
MODEL_BENCHES = ("model", "agreement")


# Sources of the small-signal benches
SOURCE = """Vsrc emf 0 dc 0 ac 1
Rsrc emf rfin 50"""
PORTS = """Vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50"""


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


def top_argument(name, arguments):
    """The top cell that the command line names, as --top NAME or --top=NAME."""
    words = list(arguments)
    if len(words) == 1 and words[0].startswith("--top="):
        words = ["--top", words[0].split("=", 1)[1]]
    if len(words) != 2 or words[0] != "--top":
        choices = " or ".join(f"--top {cell}" for cell in tops.TOPS)
        raise BenchError(f"{name}: give the top cell as {choices}, "
                         f"not {' '.join(arguments) or 'no argument'}")
    try:
        return tops.top(words[1])
    except tops.TopError as error:
        raise BenchError(f"{name}: {error}") from None


class Bench:
    def __init__(self, name, arguments=None):
        self.name = name
        self.top = top_argument(name, sys.argv[1:] if arguments is None else arguments)
        if name in MODEL_BENCHES and not self.top.model:
            raise BenchError(f"{name}: the Python model serves {tops.modelled().name} alone, "
                             f"not {self.top.name}")

        # Check the environment before anything is written
        missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                   "SIGNOFF_TEMP") if not os.environ.get(key)]
        if missing:
            raise BenchError(f"{name}: {', '.join(missing)} not set; run the bench through "
                             f"'signoff sim CONFIG {name} --corner tt'")
        unset = [supply for supply in self.top.supplies if not os.environ.get(supply.variable)]
        if unset:
            raise BenchError(f"{name}: " + "; ".join(
                f"{supply.variable} not set, and {self.top.name} takes its supply {supply.port} "
                f"from the corner's {supply.key}" for supply in unset)
                + "; run the bench through 'signoff sim' with a configuration whose corners give "
                f"{', '.join(supply.key for supply in self.top.supplies)}")
        self.volts = {}
        for supply in self.top.supplies:
            text = os.environ[supply.variable]
            try:
                self.volts[supply.port] = float(text)
            except ValueError:
                raise BenchError(f"{name}: {supply.variable} is {text!r}, not a voltage") from None
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.vdd = self.volts["vdd"]
        self.temp = float(os.environ["SIGNOFF_TEMP"])
        self.corner = os.environ.get("SIGNOFF_CORNER", "?")
        self.seed = os.environ.get("SIGNOFF_SEED", "")
        for path in (self.header, self.netlist, self.top.schematic):
            if not path.is_file():
                raise BenchError(f"{name}: {path} is missing")
        self.started = time.time()
        supplies = ", ".join(f"{port} {volts:g} V" for port, volts in self.volts.items())
        say(f"{name} of {self.top.name} at {self.corner}, {supplies}, {self.temp:g} C"
            + (f", mismatch seed {self.seed}" if self.seed else ""))

    @property
    def pin_volts(self):
        return self.volts[self.top.pin_supply]

    def fixture(self, code, source=SOURCE, enable=None):
        return fixture(code, source, enable, self.top)

    def deck_text(self, title, body, lna=True):
        parts = [f"{title}", f".include {self.header}", f".include {self.netlist}"]
        if lna:
            parts.append(f".include {self.top.schematic}")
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


def code_alters(bench, code):
    if code not in CODES:
        raise BenchError(f"code {code} is outside 0 to {CODES[-1]}")
    level = bench.pin_volts
    return [f"alter Vcode{bit} dc = {level if (code >> bit) & 1 else 0:g}"
            for bit in range(CODE_BITS)]


def code_sources(code, top):
    if code not in CODES:
        raise BenchError(f"code {code} is outside 0 to {CODES[-1]}")
    level = top.supply(top.pin_supply).parameter
    lines = []
    for bit in range(CODE_BITS):
        value = level if (code >> bit) & 1 else "0"
        lines.append(f"Vcode{bit} code{bit} 0 {value}")
    return "\n".join(lines)


def instance_nodes(ports):
    return " ".join("0" if port == "vss" else port for port in ports)


def fixture(code, source=SOURCE, enable=None, top=None):
    # Take the model's top where no top is given, as the model's characterisation does
    top = top or tops.modelled()
    supplies = "\n".join(f"{supply.source} {supply.port} 0 {supply.parameter}"
                         for supply in top.supplies)
    enable = enable or top.supply(top.pin_supply).parameter
    return f"""
* Amplifier, reference and supply
Xlna {instance_nodes(top.ports)} {top.name}
{supplies}
Iref 0 iref 50u
Ven en 0 {enable}
{code_sources(code, top)}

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
    bench.run("nodeset_op", "operating point for the node sets", bench.fixture(code) + """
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
    # Read the core's held nodes and every string tap at the operating point.
    # The taps carry no DC load, so any enabled code gives them all.
    top = bench.top
    nodes = list(dict.fromkeys([node for _, node in top.core.held] + [top.vtop]))
    nodes += [f"xlna.xdac.tap{index}" for index in range(1, TAPS)]
    saved = " ".join(f"v({node})" for node in nodes)
    bench.run("trim_op", "trim operating point", bench.fixture(code=1) + f"""
.control
op
write trim_op.raw {saved}
.endc
""")
    plot = bench.raw("trim_op")[0]
    values = {node: float(plot[f"v({node})"][0]) for node in nodes}
    taps = [0.0] + [values[f"xlna.xdac.tap{index}"] for index in range(1, TAPS)]
    taps.append(values[top.vtop])
    return values, taps


def core_sources(core, values):
    """Sources that hold the core's nodes at the operating point, with the aux gate and the
    common source node at 0 V for the sweep to move."""
    held = dict(core.held)
    lines = []
    for port in core.ports:
        if port in held:
            lines.append(f"{tops.source_name(port)} {port} 0 {values[held[port]]:.9g}")
        elif port in (AUX_GATE, SWEPT):
            lines.append(f"{tops.source_name(port)} {port} 0 0")
    return "\n".join(lines)


def summed_g3(bench):
    values, taps = tap_voltages(bench)
    core = bench.top.core
    read = tops.source_name(core.read)
    blocks = []
    for code, tap in enumerate(taps):
        blocks.append(f"alter {tops.source_name(AUX_GATE)} dc = {tap:.9g}\n"
                      f"dc {tops.source_name(SWEPT)} {-SWEEP_MV}m {SWEEP_MV}m {SWEEP_STEP_MV}m\n"
                      f"write trim_sweep_{code}.raw i({read})")
    bench.run("trim_sweep", "trim sweep of the common source node", f"""
* Core alone at the bias of the operating point
Xcore {instance_nodes(core.ports)} {core.cell}
{core_sources(core, values)}
.control
""" + "\n".join(blocks) + "\n.endc\n", lna=False)

    # Fit the drain current against the source node
    g3 = []
    for code in range(len(taps)):
        plot = bench.raw(f"trim_sweep_{code}")[0]
        sweep = plot.data[plot.variables[0]].real
        current = -plot[f"i({read.lower()})"].real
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
              bench.fixture(code, source=source)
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


def window_average(time, values, window):
    """Time average of a waveform over the window."""
    inside = (time >= window[0]) & (time <= window[1])
    return float(np.trapezoid(values[inside], time[inside])) / (window[1] - window[0])


def supply_power(volts, time, currents, window):
    """Average power drawn from each supply over the window, in mW, from the supply sources'
    currents, which ngspice gives as flowing into the positive node."""
    return {port: -window_average(time, currents[port], window) * volts[port] * 1e3
            for port in volts}


def sense_copies(top, legs=True):
    """One-finger copies of M1 and M2, and of each mirror leg, driven by their devices' terminal
    voltages. Each copy's vdss is its device's saturation voltage."""
    lines = []
    for device in top.devices:
        copy = f"s{device.name}"
        lines += [f"E{copy}_d {copy}_d 0 {device.drain} 0 1",
                  f"E{copy}_g {copy}_g 0 {device.gate} 0 1",
                  f"E{copy}_s {copy}_s 0 {device.source} 0 1",
                  f"XS{device.name} {copy}_d {copy}_g {copy}_s 0 sg13_lv_nmos "
                  f"w={device.finger} l=0.13u ng=1"]
    supply = top.mirror_supply
    for index, leg in enumerate(top.legs if legs else ()):
        lines.append(f"Es{leg.name}_d s{leg.name}_d 0 {leg.drain} 0 1")
        if index == 0:
            lines.append(f"Espbias spbias 0 {top.pbias} 0 1")
        width, length = leg.finger
        lines.append(f"XS{leg.name} s{leg.name}_d spbias {supply} {supply} sg13_lv_pmos "
                     f"w={width} l={length} ng=1")
    return "\n".join(lines)


def sensed(top, legs=True):
    """Name and polarity of every sense copy."""
    return ([(device.name, "nmos") for device in top.devices]
            + [(leg.name, "pmos") for leg in (top.legs if legs else ())])


def sense_vectors(name, polarity):
    return tuple(f"@n.xs{name}.nsg13_lv_{polarity}[{parameter}]" for parameter in ("vds", "vdss"))


def headroom_let(name, polarity):
    vds, vdss = sense_vectors(name, polarity)
    if polarity == "pmos":
        return f"let head_{name} = abs({vds}) - abs({vdss})"
    return f"let head_{name} = {vds} - {vdss}"
