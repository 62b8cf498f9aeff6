# Sweeps that feed the amplifier model

import json
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from suil.bench import CODES, ROOT, TAPS, control, fixture, say
from suil.netlist import NetlistError, instances, parameters, probed

# Network frequencies: every mix that the model solves, and 2.44 GHz, lies on this grid
# One sweep keeps one operating point to each AC run, which costs the drawn core far more than
# the points themselves.
GRID = (80e6, 4.96e9, 123)

RF_NODES = ("rfin", "lgin", "gm", "s", "vbm", "ga", "vaux", "vbc", "d", "rfout", "x", "xb")
AC_GROUNDS = ("vss", "vdd", "0")
PASSIVES = ("cap_cmim", "rppd", "suil_coil", "cparasitic")
BIAS_BLOCKS = ("suil_mirror", "suil_dac", "suil_ctrl")
CORE = "suil_rf"
CORE_INNER = ()
MIXER = "suil_mixer_load"
MIXER_INNER = ("out_on", "out_off")

# Operating point nodes, by their names in the core
OP_NODES = {"d": "xlna.d", "gm": "xlna.gm", "ga": "xlna.ga", "vbc": "xlna.vbc",
            "s": "xlna.s", "x": "xlna.x", "vaux": "xlna.vaux"}

# Sweep spans in volts
# Every span reaches twice the model's widest fit window beyond the codes' operating points, so
# that the model can be checked with its windows doubled.
GATE_SPAN = 0.08
GATE_STEP = 0.004
DRAIN_SPAN = 0.08
DRAIN_STEP = 0.01
BODY_SPAN = 0.08
BODY_STEP = 0.01
CASCODE_DRAIN_SPAN = 0.24
CASCODE_DRAIN_STEP = 0.02
MIXER_SPAN = 0.15
MIXER_SOURCE_SPAN = 0.12
MIXER_SOURCE_STEP = 0.02
SWITCH_STEP = 0.002
CHARGE_STEP = 0.004
CHARGE_SPAN = 0.08
F_CHARGE = 2.44e9
F_NOISE = 2.44e9


# Solve every model deck to a tight tolerance
# At ngspice's default reltol of 1e-3 a DC sweep with 2 mV steps accepts Newton iterates up to
# 0.1% off, which left steps in the aux device's current that moved its fitted g3 by half.
OPTIONS = ".option reltol=1e-6 vntol=1e-9"

# Solve the operating point and AC decks with KLU, which ran the drawn core's AC three times as
# fast as the default solver to the same figures within 1e-11. The noise deck keeps the default,
# because KLU breaks .noise.
KLU = ".option klu"


class CharacteriseError(Exception):
    pass


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE number with its scale suffix, such as 2.4u."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not match:
        raise CharacteriseError(f"{text!r} is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)


def grid():
    return np.linspace(*GRID)


def lna_text():
    return (ROOT / "circuit" / "suil_lna.sp").read_text()


def mixer_text():
    return (ROOT / "benches" / "mixer.sp").read_text()


def rf_passives():
    """Passive instances of suil_lna on the RF nodes; a cell the model does not know fails."""
    found = []
    for instance in instances(lna_text(), "suil_lna"):
        if instance.cell in BIAS_BLOCKS or instance.cell == CORE:
            continue
        if instance.cell not in PASSIVES:
            raise CharacteriseError(f"suil_lna holds {instance.name} of cell {instance.cell}, "
                                    f"which the model does not know")
        signal = [node for node in instance.nodes if node not in AC_GROUNDS]
        if all(node in RF_NODES for node in signal):
            found.append(instance)
        elif any(node in RF_NODES for node in signal):
            raise CharacteriseError(f"{instance.name} joins an RF node to "
                                    f"{[node for node in signal if node not in RF_NODES]}")
    return found


def _element(prefix, instance_line_nodes, cell, parameters, bias):
    """An isolated copy with a source on each signal terminal, grounded terminals at 0."""
    nodes, sources = [], []
    for position, node in enumerate(instance_line_nodes):
        if node in AC_GROUNDS:
            nodes.append("0")
            continue
        net = f"{prefix}_{node}"
        nodes.append(net)
        sources.append((f"V{prefix}_{node}", net, node, bias.get(node, 0.0)))
    line = f"X{prefix} {' '.join(nodes)} {cell} {parameters}".rstrip()
    text = [line] + [f"{name} {net} 0 dc {value:.9g} ac 0" for name, net, _, value in sources]
    return "\n".join(text), [(name, node) for name, net, node, _ in sources]


def operating_points(bench):
    """Node voltages at every code: the amplifier's operating point at code 1 gives every
    string tap, since the taps carry no DC load, and the core alone at each tap gives x."""
    saved = " ".join(f"v({node})" for node in OP_NODES.values())
    taps = " ".join(f"v(xlna.xdac.tap{index})" for index in range(1, TAPS))
    bench.run("model_op", "model operating point", fixture(1) + f"""
{OPTIONS}
.control
op
write model_op.raw {saved} {taps} v(xlna.vtop)
.endc
""")
    plot = bench.raw("model_op")[0]
    base = {name: float(plot[f"v({node})"].real[0]) for name, node in OP_NODES.items()}
    levels = [0.0] + [float(plot[f"v(xlna.xdac.tap{index})"].real[0]) for index in range(1, TAPS)]
    levels.append(float(plot["v(xlna.vtop)"].real[0]))

    # Solve the core alone at each tap, one copy altered code by code
    # x is written through a vector of its own, core_x, which the reading below takes.
    parts = [f"Xcore core_d core_gm core_ga core_vbc core_s core_xn 0 {CORE}"]
    for node in ("d", "gm", "vbc", "s"):
        parts.append(f"Vcore_{node} core_{node} 0 dc {base[node]:.9g}")
    parts.append("Vcore_ga core_ga 0 dc 0")
    blocks = []
    for code in CODES:
        blocks += [f"alter Vcore_ga dc = {levels[code]:.9g}", "op", "let core_x = v(core_xn)",
                   f"write model_core_op_{code}.raw core_x"]
    _run(bench, "model_core_op", "model core operating point at every code", parts, blocks)
    points = {}
    for code in CODES:
        plot = bench.raw(f"model_core_op_{code}")[0]
        points[code] = dict(base, ga=levels[code], vaux=levels[code],
                            x=float(plot["v(core_x)"].real[0]))
    return points


def core_subckt(bench):
    netlist = bench.netlist.read_text()
    try:
        text, ports = probed(netlist, CORE, CORE_INNER, f"{CORE}_probe")
    except NetlistError as error:
        raise CharacteriseError(f"{bench.netlist}: {error}") from error
    return text, ports


def mixer_subckt():
    text, ports = probed(mixer_text(), MIXER, MIXER_INNER, f"{MIXER}_probe")
    return text, ports


def _admittance_runs(bench, stem, parts, elements, states):
    """Y matrices of isolated elements over the grid, once for each state of their sources.

    Every element has a source on each signal terminal. Each run drives one terminal of every
    element at once, which is exact because the elements share no node."""
    terminals = max(len(sources) for sources in elements.values())
    saved = " ".join(f"i({name})" for sources in elements.values() for name, _ in sources)
    blocks = []
    for index, state in enumerate(states):
        blocks += [f"alter {name} dc = {value:.9g}" for name, value in state.items()]
        for terminal in range(terminals):
            for sources in elements.values():
                for position, (name, _) in enumerate(sources):
                    blocks.append(f"alter {name} acmag = {1 if position == terminal else 0}")
            blocks += [f"ac lin {GRID[2]} {GRID[0]:g} {GRID[1]:g}",
                       f"write {stem}_{index}_{terminal}.raw {saved}"]
    _run(bench, stem, "model admittances", parts, blocks)

    # Form each Y from the source currents: current into a terminal is -i(V)
    found = []
    for index in range(len(states)):
        runs = [bench.raw(f"{stem}_{index}_{terminal}")[0] for terminal in range(terminals)]
        frequency = runs[0].data[runs[0].variables[0]].real
        if len(frequency) != len(grid()) or np.max(np.abs(frequency - grid())) > 1.0:
            raise CharacteriseError(f"{stem}: the AC runs are not on the model's frequency grid")
        matrices = {}
        for element, sources in elements.items():
            size = len(sources)
            y = np.zeros((len(frequency), size, size), dtype=complex)
            for column in range(size):
                for row, (name, _) in enumerate(sources):
                    y[:, row, column] = -runs[column][f"i({name.lower()})"]
            matrices[element] = {"nodes": [node for _, node in sources], "y": y}
        found.append(matrices)
    return found


def admittances(bench, points):
    """Y matrices of every passive and the mixer, and of the core at each code's bias."""
    mixer_text_, mixer_ports = mixer_subckt()
    parts, elements = [mixer_text_], {}
    for index, instance in enumerate(rf_passives()):
        text, sources = _element(f"p{index}", instance.nodes, instance.cell, instance.parameters, {})
        parts.append(text)
        elements[instance.name] = sources
    text, sources = _element("mixer", mixer_ports, f"{MIXER}_probe", "", {})
    parts.append(text)
    elements["mixer"] = sources
    matrices = _admittance_runs(bench, "model_ac_passive", parts, elements, [{}])[0]

    # One core copy, altered to each code's bias, keeps the deck small
    core_text, core_ports = core_subckt(bench)
    text, sources = _element("core", core_ports, f"{CORE}_probe", "", points[CODES[0]])
    states = [{name: points[code][node] for name, node in sources} for code in CODES]
    for code, found in zip(CODES, _admittance_runs(bench, "model_ac_core", [core_text, text],
                                                   {"core": sources}, states)):
        matrices[f"core{code}"] = found["core"]
    return matrices


def _sweep_deck(prefix, subckt_name, parameters, ports, bias, first, second):
    """A dc sweep of two terminals of an isolated copy, the rest held at the bias."""
    text, sources = _element(prefix, ports, subckt_name, parameters, bias)
    names = dict((node, name) for name, node in sources)
    for node in (first[0], second[0]):
        if node not in names:
            raise CharacteriseError(f"{subckt_name} has no terminal {node} to sweep")
    command = (f"dc {names[first[0]]} {first[1]:.9g} {first[2]:.9g} {first[3]:.9g} "
               f"{names[second[0]]} {second[1]:.9g} {second[2]:.9g} {second[3]:.9g}")
    return text, command, names


def _span(low, high, step):
    low, high = np.floor(low / step) * step, np.ceil(high / step) * step
    return low, high, step


def _intervals(centres, half, step):
    """Sweep ranges that cover half either side of every centre, merged where they overlap."""
    spans = sorted(_span(centre - half, centre + half, step)[:2] for centre in centres)
    merged = [list(spans[0])]
    for low, high in spans[1:]:
        if low <= merged[-1][1] + step / 2:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    return [(low, high, step) for low, high in merged]


@dataclass(frozen=True)
class Device:
    """A core device as its identical units in parallel."""
    names: tuple
    nodes: tuple
    cell: str
    parameters: str

    @property
    def units(self):
        return len(self.names)

    def combined(self):
        """Parameters of one instance as wide as every unit together, with as many fingers.

        Its DC current is the units' sum, and the kit's mismatch scales with the total gate
        area, so one draw on it has the spread of the units' sum. Charges and noise differ
        with the finger count, so they are taken from one unit and scaled."""
        if self.units == 1:
            return self.parameters
        values = parameters(self.parameters)
        for key in ("w", "ng"):
            if key not in values:
                raise CharacteriseError(f"{self.names[0]} has no {key}=, so its units cannot be "
                                        f"combined")
        width = spice_number(values["w"]) * self.units
        fingers = int(spice_number(values["ng"])) * self.units
        words = []
        for word in self.parameters.split():
            key = word.split("=", 1)[0].lower()
            if key == "w":
                word = f"w={width * 1e6:.6g}u"
            elif key == "ng":
                word = f"ng={fingers}"
            words.append(word)
        return " ".join(words)


ROLES = {"main": "xm1", "aux": "xma", "cascode": "xm2"}


def core_devices(text=None):
    """M1, MA and M2 as written in the core's schematic, by their role.

    A device is either one instance (XM1) or units named after it (XM1_1, XM1_2 and on), which
    must share their nodes, cell and parameters."""
    if text is None:
        text = (ROOT / "circuit" / f"{CORE}.sp").read_text()
    found = instances(text, CORE)
    devices = {}
    for role, stem in ROLES.items():
        units = [instance for instance in found
                 if instance.name.lower() == stem or instance.name.lower().startswith(stem + "_")]
        if not units:
            raise CharacteriseError(f"{CORE} has no device {stem} or units {stem}_N")
        first = units[0]
        for unit in units[1:]:
            if (unit.nodes, unit.cell, unit.parameters) != (first.nodes, first.cell, first.parameters):
                raise CharacteriseError(f"{CORE}: {unit.name} differs from {first.name} in its "
                                        f"nodes, cell or parameters")
        if len(first.nodes) != 4 or first.nodes[3] not in AC_GROUNDS:
            raise CharacteriseError(f"{CORE}: {first.name} must have drain, gate, source and a "
                                    f"body at {' or '.join(AC_GROUNDS)}")
        devices[role] = Device(tuple(unit.name for unit in units), first.nodes, first.cell,
                               first.parameters)
    return devices


def device_terminals(role):
    """Drain, gate and source nodes of a core device, as named in suil_lna."""
    drain, gate, source, _ = core_devices()[role].nodes
    return drain, gate, source


# Half spans of each device's own voltages beyond its codes' operating points, with steps
# The aux device's exponential law needs a ninth-degree fit in vgs, so its gate steps are finer.
DEVICE_SPANS = {
    "main": ((GATE_SPAN, GATE_STEP), (DRAIN_SPAN, DRAIN_STEP), (BODY_SPAN, BODY_STEP)),
    "aux": ((GATE_SPAN, GATE_STEP / 2), (DRAIN_SPAN, DRAIN_STEP), (BODY_SPAN, BODY_STEP)),
    "cascode": ((GATE_SPAN, GATE_STEP), (CASCODE_DRAIN_SPAN, CASCODE_DRAIN_STEP),
                (BODY_SPAN, BODY_STEP)),
}


def device_sweeps(bench, points):
    """Drain current of M1, MA and M2, each alone, against its own vgs, vds and source voltage.

    Each device sits on a stack of sources (source to ground, gate and drain to the source) with
    its body at ground, as in the core. The schematic's devices stand in for the drawn ones: the
    drawn core differs in its junctions and wiring, which the admittances and charges carry."""
    devices = core_devices()
    parts, blocks, files = [], [], {}
    for role, device in devices.items():
        drain, gate, source = device.nodes[:3]
        prefix = f"sw_{role}"
        parts += [f"X{prefix} {prefix}_d {prefix}_g {prefix}_s 0 {device.cell} {device.combined()}",
                  f"V{prefix}_s {prefix}_s 0 dc 0",
                  f"V{prefix}_gs {prefix}_g {prefix}_s dc 0",
                  f"V{prefix}_ds {prefix}_d {prefix}_s dc 0"]
        (gate_half, gate_step), (drain_half, drain_step), (body_half, body_step) = DEVICE_SPANS[role]
        vgs = [point[gate] - point[source] for point in points.values()]
        vds = [point[drain] - point[source] for point in points.values()]
        vs = [point[source] for point in points.values()]
        drain_range = _span(min(vds) - drain_half, max(vds) + drain_half, drain_step)
        body_low, body_high, _ = _span(min(vs) - body_half, max(vs) + body_half, body_step)
        files[role] = []
        for level in np.arange(body_low, body_high + body_step / 2, body_step):
            blocks.append(f"alter V{prefix}_s dc = {level:.9g}")
            for low, high, step in _intervals(vgs, gate_half, gate_step):
                stem = f"model_dc_{role}_{len(files[role])}"
                blocks += [f"dc V{prefix}_gs {low:.9g} {high:.9g} {step:.9g} "
                           f"V{prefix}_ds {drain_range[0]:.9g} {drain_range[1]:.9g} {drain_step:.9g}",
                           f"write {stem}.raw v({prefix}_g) v({prefix}_d) v({prefix}_s) "
                           f"i(V{prefix}_ds)"]
                files[role].append(stem)

    # On switch against its drain and source, gate held
    mixer_text_, mixer_ports = mixer_subckt()
    text, command, names = _sweep_deck("sw_switch", f"{MIXER}_probe", "", mixer_ports, {},
                                       ("rfout", -MIXER_SPAN, MIXER_SPAN, SWITCH_STEP),
                                       ("out_on", -MIXER_SOURCE_SPAN, MIXER_SOURCE_SPAN,
                                        MIXER_SOURCE_STEP))
    parts += [mixer_text_, text]
    blocks += [command, "write model_dc_switch.raw v(sw_switch_rfout) v(sw_switch_out_on) "
               + " ".join(f"i({source})" for source in names.values())]
    _run(bench, "model_dc", "model DC sweeps", parts, blocks)

    found = {}
    for role, stems in files.items():
        prefix = f"sw_{role}"
        pieces = {"vgs": [], "vds": [], "vs": [], "current": []}
        for stem in stems:
            plot = bench.raw(stem)[0]
            gate, drain, source = (plot[f"v({prefix}_{end})"].real for end in "gds")
            pieces["vgs"].append(gate - source)
            pieces["vds"].append(drain - source)
            pieces["vs"].append(source)
            pieces["current"].append(-plot[f"i(v{prefix}_ds)"].real)
        found[role] = {key: np.concatenate(value) for key, value in pieces.items()}
    plot = bench.raw("model_dc_switch")[0]
    found["switch"] = {"u": plot["v(sw_switch_rfout)"].real, "w": plot["v(sw_switch_out_on)"].real,
                       "currents": {node: plot[f"i({source.lower()})"].real
                                    for node, source in names.items()}}
    return found


def _run(bench, stem, title, parts, blocks, klu=True):
    """One isolated model deck, solved to the model's tolerance, each plot dropped once written."""
    options = [OPTIONS, KLU] if klu else [OPTIONS]
    return bench.run(stem, title, "\n".join(options + list(parts)) + "\n" + control(blocks),
                     lna=False)


def charges(bench, points):
    """Capacitance of every terminal to one swept terminal, against its voltage, by AC.

    The gates of M1 and MA are swept on each device alone, x, d and M2's gate on the drawn core,
    and rfout on the mixer."""
    core_text, core_ports = core_subckt(bench)
    mixer_text_, mixer_ports = mixer_subckt()
    devices = core_devices()
    reference = points[0]
    ga_values = [point["ga"] for point in points.values()]
    x_values = [point["x"] for point in points.values()]

    def steps(low, high, step=CHARGE_STEP, span=CHARGE_SPAN):
        return np.arange(low - span, high + span + step / 2, step)

    # Sweep one unit of M1 and MA and scale its capacitance by their unit counts
    main, aux = devices["main"], devices["aux"]
    plans = {"gm": (main.nodes, main.cell, main.parameters, main.units, reference,
                    steps(reference["gm"], reference["gm"])),
             "ga": (aux.nodes, aux.cell, aux.parameters, aux.units, reference,
                    steps(min(ga_values), max(ga_values))),
             "x": (core_ports, f"{CORE}_probe", "", 1, reference,
                   steps(min(x_values), max(x_values))),
             "d": (core_ports, f"{CORE}_probe", "", 1, reference,
                   steps(reference["d"], reference["d"], 2 * CHARGE_STEP, 3 * CHARGE_SPAN)),
             "vbc": (core_ports, f"{CORE}_probe", "", 1, reference,
                     steps(reference["vbc"], reference["vbc"])),
             "rfout": (mixer_ports, f"{MIXER}_probe", "", 1, {}, steps(0.0, 0.0))}

    # Run each swept terminal in a deck of its own, one copy altered step by step
    # Every copy in one deck would solve every other copy's operating point at each step too.
    copies = {}
    for node, (ports, cell, settings, scale, bias, values) in plans.items():
        prefix = f"q{node}"
        text, sources = _element(prefix, ports, cell, settings, dict(bias, **{node: values[0]}))
        by_port = {terminal: name for name, terminal in sources}
        copies[node] = (values, by_port, scale)
        saved = " ".join(f"i({name})" for name in by_port.values())
        blocks = [f"alter {by_port[node]} acmag = 1"]
        for index, value in enumerate(values):
            blocks += [f"alter {by_port[node]} dc = {value:.9g}",
                       f"ac lin 1 {F_CHARGE:g} {F_CHARGE:g}",
                       f"write model_charge_{node}_{index}.raw {saved}"]
        probe_text = {f"{CORE}_probe": core_text, f"{MIXER}_probe": mixer_text_}.get(cell)
        parts = [probe_text, text] if probe_text else [text]
        _run(bench, f"model_charge_{node}", f"model capacitance against {node}", parts, blocks)

    # Take each terminal's capacitance to the swept one: current into a terminal is -i(V)
    omega = 2 * np.pi * F_CHARGE
    found = {}
    for node, (values, by_port, scale) in copies.items():
        plots = [bench.raw(f"model_charge_{node}_{index}")[0] for index in range(len(values))]
        found[node] = {"v": np.asarray(values, dtype=float),
                       "c": {terminal: scale * np.array([float(np.imag(-plot[f"i({name.lower()})"][0]))
                                                         / omega for plot in plots])
                             for terminal, name in by_port.items()}}
    return found


def noise(bench, points):
    """Drain current noise of M1, MA and M2 at each code's operating point, by .noise.

    One unit of each is run, and its noise power is scaled by the device's unit count."""
    roles = core_devices()
    devices = {"xm1": roles["main"], "xma": roles["aux"], "xm2": roles["cascode"]}
    terminals = {name: device.nodes[:3] for name, device in devices.items()}
    parts, blocks = [], []
    for code in CODES:
        point = points[code]
        for name, (drain, gate, source) in terminals.items():
            device = devices[name]
            prefix = f"n{code}{name}"
            parts += [f"X{prefix} {prefix}_d {prefix}_g {prefix}_s 0 {device.cell} {device.parameters}",
                      f"V{prefix}_d {prefix}_dc 0 dc {point[drain]:.9g}",
                      f"V{prefix}_m {prefix}_dc {prefix}_d dc 0",
                      f"V{prefix}_g {prefix}_g 0 dc {point[gate]:.9g} ac 1",
                      f"V{prefix}_s {prefix}_s 0 dc {point[source]:.9g}",
                      f"H{prefix} {prefix}_out 0 V{prefix}_m 1"]
            blocks += [f"noise v({prefix}_out) V{prefix}_g lin 1 {F_NOISE:g} {F_NOISE:g}",
                       f"write model_noise_{prefix}.raw onoise_spectrum"]
    _run(bench, "model_noise", "model drain noise", parts, blocks, klu=False)
    found = {}
    for code in CODES:
        found[code] = {}
        for name in terminals:
            plot = bench.raw(f"model_noise_n{code}{name}")[0]
            found[code][name] = devices[name].units * float(abs(plot["onoise_spectrum"][0])) ** 2
    return found


def characterise(bench):
    say("model: operating points")
    points = operating_points(bench)
    say("model: admittances")
    y = admittances(bench, points)
    say("model: DC sweeps")
    dc = device_sweeps(bench, points)
    say("model: gate capacitance")
    q = charges(bench, points)
    say("model: drain noise")
    n = noise(bench, points)
    return {"corner": bench.corner, "temp": bench.temp, "vdd": bench.vdd,
            "frequency": grid(), "points": points, "admittance": y, "dc": dc,
            "charge": q, "noise": n}


def save(data, path):
    """Write a characterisation as JSON, complex values as pairs."""
    def encode(value):
        if isinstance(value, np.ndarray):
            if np.iscomplexobj(value):
                return {"re": value.real.tolist(), "im": value.imag.tolist()}
            return value.tolist()
        if isinstance(value, dict):
            return {str(key): encode(item) for key, item in value.items()}
        if isinstance(value, (list, tuple)):
            return [encode(item) for item in value]
        return value
    Path(path).write_text(json.dumps(encode(data)))


def load(path):
    """Read a characterisation written by save; a missing or garbled file fails."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"{path}: characterisation not found")
    try:
        raw = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise CharacteriseError(f"{path}: not a characterisation ({error})") from error

    def decode(value):
        if isinstance(value, dict) and set(value) == {"re", "im"}:
            return np.asarray(value["re"]) + 1j * np.asarray(value["im"])
        if isinstance(value, dict):
            return {key: decode(item) for key, item in value.items()}
        if isinstance(value, list) and value and all(isinstance(item, (int, float)) for item in value):
            return np.asarray(value, dtype=float)
        return value

    try:
        data = {key: decode(value) for key, value in raw.items()}
        data["points"] = {int(code): point for code, point in data["points"].items()}
        data["noise"] = {int(code): devices for code, devices in data["noise"].items()}
    except (AttributeError, KeyError, TypeError, ValueError) as error:
        raise CharacteriseError(f"{path}: not a characterisation ({error})") from error
    return data
