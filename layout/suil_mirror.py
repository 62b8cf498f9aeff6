# SUIL bias mirror layout
# This script draws build/layout/suil_mirror.gds (-rd output=...) and, with -rd png=..., makes the
# committed picture of the cell as well. With -rd density=... it writes the current-density table.

import math
import os
import sys

import klayout.db as db

# Device sizes and nets
# Every array below is drawn from these finger counts, so a change here moves the layout, and LVS
# compares the result with circuit/suil_mirror.sp. Widths are those of one finger.
DEVICES = {
    # name: (kind, finger width, length, fingers, drain, gate, source), lengths in um
    "Nref_bottom": ("nmos", 2.0, 2.0, 5, "ref_mid", "iref", "vss"),
    "Nref_top": ("nmos", 4.0, 1.0, 20, "iref", "iref", "ref_mid"),
    "Nsink_bottom": ("nmos", 2.0, 2.0, 2, "sink_mid", "nbias", "vss"),
    "Nsink_top": ("nmos", 4.0, 1.0, 8, "pbias", "nbias", "sink_mid"),
    "Pdiode": ("pmos", 48.0, 1.0, 5, "pbias", "pbias", "vdd"),
    "Pfeed": ("pmos", 48.0, 1.0, 58, "vbm", "pbias", "vdd"),
    "Pbase": ("pmos", 48.0, 1.0, 1, "vbase", "pbias", "vdd"),
    "Ptop": ("pmos", 48.0, 1.0, 12, "vtop", "pbias", "vdd"),
    "Npass": ("nmos", 1.0, 0.13, 1, "nbias", "bias_en", "iref"),
    "Ppass": ("pmos", 1.0, 0.13, 1, "nbias", "bias_en_b", "iref"),
    "Nclamp": ("nmos", 1.0, 0.13, 1, "nbias", "bias_en_b", "vss"),
    "Pclamp": ("pmos", 2.0, 0.13, 1, "pbias", "bias_en", "vdd"),
    "Mreplica": ("rfnmos", 1.2, 0.13, 2, "vbm", "vbm", "vss"),
    "Nvbm_clamp": ("nmos", 1.0, 0.13, 1, "vbm", "bias_en_b", "vss"),
    "Mbase": ("nmos", 5.0, 0.13, 80, "vbase", "vbase", "vss"),
    "Mtop": ("nmos", 5.0, 0.13, 4, "vtop", "vtop", "vss"),
    "Rdrop": ("rppd", 4.0, 30.0, 1, "vbc", None, "vdd"),
    "Nvclamp_top": ("nmos", 5.0, 0.5, 2, "vbc", "vbc", "vclamp_upper"),
    "Nvclamp_mid": ("nmos", 5.0, 0.5, 2, "vclamp_upper", "vclamp_upper", "vclamp_lower"),
    "Nvclamp_bottom": ("nmos", 5.0, 0.5, 2, "vclamp_lower", "vclamp_lower", "vclamp_switch"),
    "Nvclamp_switch": ("nmos", 2.0, 0.13, 1, "vclamp_switch", "bias_en", "vss"),
}
PMOS_ROWS = 2
PORTS = ["iref", "vbm", "vbc", "vtop", "vbase", "bias_en", "bias_en_b", "vdd", "vss"]
BUS = ["vss", "vtop", "vbase", "vdd", "iref", "nbias", "pbias", "ref_mid", "sink_mid", "vbc",
       "vclamp_upper", "vclamp_lower", "vclamp_switch", "vbm", "bias_en", "bias_en_b"]

# DC currents at ff_hot (ff, 1.32 V, 85 C), in mA
# From the op of benches/blocks/mirror_currents.sp, which loads the mirror as the ratio testbench
# does: PYTHONPATH=. python3 benches/blocks/run.py currents ff_hot. Pbase and Ptop differ from
# Mbase and Mtop by the 2 uA that the DAC string carries from vtop to vbase.
CURRENTS = {
    "Nref_bottom": 0.0500, "Nref_top": 0.0500, "Nsink_bottom": 0.0204, "Nsink_top": 0.0204,
    "Pdiode": 0.0203, "Pfeed": 0.2381, "Pbase": 0.0042, "Ptop": 0.0501,
    "Npass": 0.0, "Ppass": 0.0, "Nclamp": 0.0, "Pclamp": 0.0, "Nvbm_clamp": 0.0,
    "Mreplica": 0.2381, "Mbase": 0.0066, "Mtop": 0.0476, "Rdrop": 0.0729,
    "Nvclamp_top": 0.0729, "Nvclamp_mid": 0.0729, "Nvclamp_bottom": 0.0729,
    "Nvclamp_switch": 0.0729,
}

# Kit DC current limits and resistances
# SG13G2 Process Specification (Rev. 1.2): section 2.15 for the limits, and sections 2.13 and 2.14
# for the typical and maximum sheet resistance (ohm per square) and resistance of one via (ohm).
LIMIT_PER_UM = {"metal1": 1.0, "metal2": 2.0, "metal3": 2.0}
LIMIT_PER_CUT = 0.4
SHEET_OHMS = {"metal1": (0.110, 0.135), "metal3": (0.088, 0.103)}
VIA_OHMS = {"via1": (9.0, 20.0), "via2": (9.0, 20.0)}

# Drawing rules, in um
TRACK_PITCH = 0.5
TRACK_WIDTH = 0.26
VIA = 0.19
GATE_GAP = 0.18
BUS_PITCH = 0.9
BUS_WIDTH = 0.4
TAP_WIDTH = 1.0
UNIT_GAP = 0.3
ROW_GAP = 0.7
BLOCK_GAP = 1.5
TAP_SPACE = 2.4
TAP_REACH = 36.0
PIN_Y = TAP_WIDTH + 1.0
CONTACT_PITCH = 0.34
CONTACT_SPACE = 0.18
CONTACT_ENCLOSURE = 0.07
METAL_SPACE = 0.26
ROUTE_WIDTH = 0.4
REPLICA_GAP = 1.0

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "via1": (19, 0),
    "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "metal3_pin": (30, 2),
    "metal3_text": (30, 25), "nwell": (31, 0),
}
LAYER_NAMES = {"metal1": "Metal1", "metal2": "Metal2", "metal3": "Metal3", "via1": "Via1",
               "via2": "Via2"}


def fail(message):
    print(f"suil_mirror: error: {message}", file=sys.stderr)
    sys.exit(1)


def snap(value):
    return round(value / 0.005) * 0.005


def dbu(value):
    return int(round(value * 1000))


# Check the inputs before anything is drawn
output = globals().get("output")
png = globals().get("png")
density = globals().get("density")
if not output:
    fail("give the GDS to write with -rd output=build/layout/suil_mirror.gds")
if not output.endswith(".gds"):
    fail(f"output must end in .gds, not '{output}'")
if png and not png.endswith(".png"):
    fail(f"png must end in .png, not '{png}'")
if density and not density.endswith(".md"):
    fail(f"density must end in .md, not '{density}'")
for name, (kind, width, length, fingers, *nets) in DEVICES.items():
    if kind not in ("nmos", "pmos", "rppd", "rfnmos"):
        fail(f"{name}: kind '{kind}' is not nmos, pmos, rppd or rfnmos")
    if name not in CURRENTS:
        fail(f"{name}: CURRENTS gives no DC current at ff_hot")
    if fingers < 1 or int(fingers) != fingers or (kind == "rppd" and fingers != 1):
        fail(f"{name}: finger count {fingers} is not a positive whole number (1 for rppd)")
    if kind == "rppd" and (width < 0.5 or length < 0.5):
        fail(f"{name}: {width}/{length} um is below the kit's rppd minimum of 0.5/0.5 um")
    if kind != "rppd" and (width < 0.15 or length < 0.13):
        fail(f"{name}: {width}/{length} um is below the kit's minimum of 0.15/0.13 um")
    # Keep away from the PCell's broken narrow fingers, which it draws without contacts.
    if width < 0.3 and abs(width * 100 - round(width * 100)) > 1e-6:
        fail(f"{name}: a finger of {width} um under 0.3 um must be a multiple of 10 nm")
    if abs(snap(length) - length) > 1e-9 or abs(snap(width) - width) > 1e-9:
        fail(f"{name}: {width}/{length} um is off the 5 nm grid")
    for net in nets:
        if net is not None and net not in BUS:
            fail(f"{name}: net '{net}' has no column in BUS")
for net in PORTS:
    if net not in BUS:
        fail(f"port '{net}' has no column in BUS")
for name in CURRENTS:
    if name not in DEVICES:
        fail(f"CURRENTS names '{name}', which is not in DEVICES")
if DEVICES["Mbase"][3] % 2:
    fail("Mbase is drawn in two equal halves, so its finger count must be even")

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("suil_mirror")
layer = {key: layout.layer(*number) for key, number in LAYERS.items()}


def box(key, x1, y1, x2, y2):
    shape = db.Box(dbu(min(x1, x2)), dbu(min(y1, y2)), dbu(max(x1, x2)), dbu(max(y1, y2)))
    top.shapes(layer[key]).insert(shape)
    return shape


def boxes(cell, key):
    region = db.Region(cell.begin_shapes_rec(layer[key])).merged()
    return sorted(([item.bbox().left * 0.001, item.bbox().bottom * 0.001,
                    item.bbox().right * 0.001, item.bbox().top * 0.001]
                   for item in region.each()), key=lambda item: item[0])


pcells = {}


def pcell(name, **parameters):
    key = (name, tuple(sorted(parameters.items())))
    if key not in pcells:
        cell = layout.create_cell(name, "SG13_dev", parameters)
        if cell is None:
            fail(f"the kit's PCell library SG13_dev has no '{name}'; set KLAYOUT_PATH to the kit")
        pcells[key] = cell
    return pcells[key]


def via1(x, y):
    return box("via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def via2(x, y):
    return box("via2", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def via_stack(x, y, top_layer):
    # Join metal1 to metal2 or metal3 with large enough landing pads
    via1(x, y)
    box("metal1", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    box("metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    if top_layer == "metal3":
        via2(x, y)
        box("metal3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


# Common-centroid patterns
def centroid_pattern(counts, rows):
    """Point-symmetric array: the unit at (r, c) has a twin of the same device at (R-1-r, C-1-c)."""
    total = sum(counts.values())
    columns = max(1, math.ceil(total / rows))
    while True:
        slots = rows * columns
        centre = slots // 2 if slots % 2 else None
        odd = sorted((name for name in counts if counts[name] % 2), key=lambda n: -counts[n])
        centre_device = odd.pop(0) if odd and centre is not None else None
        pairs_needed = sum(n // 2 for n in counts.values()) + len(odd)
        if pairs_needed <= slots // 2:
            break
        columns += 1
    pairs = list(range(slots // 2))
    grid = [None] * slots
    if centre_device:
        grid[centre] = centre_device

    # Give spare pairs to the corners and half-filled pairs to the middle
    distance = {index: abs(index // columns - (rows - 1) / 2) + abs(index % columns - (columns - 1) / 2)
                for index in pairs}
    spare = slots // 2 - pairs_needed
    by_distance = sorted(pairs, key=lambda index: (-distance[index], index))
    outer = set(by_distance[:spare])
    inner = sorted(pairs, key=lambda index: (distance[index], index))
    halves = [index for index in inner if index not in outer][:len(odd)]
    for index, name in zip(halves, odd):
        grid[index] = name
    free = [index for index in pairs if index not in outer and index not in halves]

    # Spread each device's pairs evenly along the free pairs
    wanted = []
    for name, count in sorted(counts.items()):
        for number in range(count // 2):
            wanted.append(((number + 0.5) * len(free) / (count // 2), name))
    for index, (_, name) in zip(free, sorted(wanted)):
        grid[index] = name
        grid[slots - 1 - index] = name
    return [grid[row * columns:(row + 1) * columns] for row in range(rows)]


# Row units
def mos_unit(name, fingers=1, dummy_of=None, rail=None):
    kind, width, length, _, drain, gate, source = DEVICES[dummy_of or name]
    if dummy_of:
        return {"kind": kind, "w": width, "l": length, "ng": 1, "gate": None,
                "strips": [rail, rail], "name": "dummy"}
    strips = [source if index % 2 == 0 else drain for index in range(fingers + 1)]
    return {"kind": kind, "w": width, "l": length, "ng": fingers, "gate": gate,
            "strips": strips, "name": name}


def resistor_unit(name):
    _, width, length, _, second, _, first = DEVICES[name]
    return {"kind": "rppd", "w": width, "l": length, "gate": None, "strips": [first, second],
            "name": name}


def strip_currents(unit):
    """DC current at ff_hot from each contact row's track into the unit, in mA."""
    if unit["name"] == "dummy":
        return [0.0] * len(unit["strips"])
    kind, _, _, fingers, drain, _, source = DEVICES[unit["name"]]
    if kind == "rppd":
        return [CURRENTS[unit["name"]], -CURRENTS[unit["name"]]]
    finger = CURRENTS[unit["name"]] / fingers
    entry = drain if kind == "nmos" else source
    flows = []
    for index, net in enumerate(unit["strips"]):
        neighbours = (index > 0) + (index < unit["ng"])
        flows.append(neighbours * finger * (1 if net == entry else -1))
    return flows


def unit_cell(unit):
    if unit["kind"] == "rppd":
        return pcell("rppd", w=f"{unit['w']:g}u", l=f"{unit['l']:g}u", b="0")
    return pcell(unit["kind"], w=f"{snap(unit['w'] * unit['ng']):g}u", l=f"{unit['l']:g}u",
                 ng=str(unit["ng"]))


def unit_width(unit):
    cell = unit_cell(unit)
    if unit["kind"] == "rppd":
        return cell.bbox().transformed(db.Trans(db.Trans.R90)).width() * 0.001
    activ = boxes(cell, "activ")[0]
    return activ[2] - activ[0]


def row_width(units, pitch=None, breaks=()):
    """Width of a row as draw_row lays it out, from its first diffusion to its last."""
    if pitch:
        return len(units) * pitch + len(breaks) * TAP_SPACE - UNIT_GAP
    return sum(unit_width(unit) for unit in units) + UNIT_GAP * (len(units) - 1)


def place_unit(unit, x, y):
    """Place one PCell with its diffusion or resistor body starting at (x, y)."""
    cell = unit_cell(unit)
    if unit["kind"] == "rppd":
        turn = db.Trans(db.Trans.R90)
        frame = cell.bbox().transformed(turn)
        placement = db.Trans(dbu(x) - frame.left, dbu(y)) * turn
        top.insert(db.CellInstArray(cell.cell_index(), placement))
        terminals = []
        for item in db.Region(cell.begin_shapes_rec(layer["metal1"])).merged().each():
            moved = item.bbox().transformed(placement)
            terminals.append([moved.left * 0.001, moved.bottom * 0.001,
                              moved.right * 0.001, moved.top * 0.001])
        terminals.sort(key=lambda item: item[0])
        return {"strips": terminals, "polys": [], "width": frame.width() * 0.001}
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(dbu(x), dbu(y))))
    strips = [[item[0] + x, item[1] + y, item[2] + x, item[3] + y] for item in boxes(cell, "metal1")]
    polys = [[item[0] + x, item[1] + y, item[2] + x, item[3] + y] for item in boxes(cell, "poly")]
    activ = boxes(cell, "activ")[0]
    if len(strips) != unit["ng"] + 1 or len(polys) != unit["ng"]:
        fail(f"{unit['name']}: the PCell drew {len(polys)} gates and {len(strips)} contact rows "
             f"for {unit['ng']} fingers")
    return {"strips": strips, "polys": polys, "width": activ[2] - activ[0]}


def draw_row(units, x, y, pitch=None, breaks=(), last=(), label="row"):
    """Draw one row of units on (x, y) and return its tracks, its right edge and its well taps.

    Source and drain tracks run over the diffusion where they fit, otherwise below it. Gate
    tracks run above the tallest unit. The tracks themselves are drawn once the bus is placed.
    A well tap column fits in front of every unit whose index is in breaks. The tracks of the
    nets in last go farthest from the diffusion line, in that order.
    """
    sd_nets = []
    gate_nets = []
    for unit in units:
        for net in unit["strips"]:
            if net not in sd_nets:
                sd_nets.append(net)
        if unit["gate"] and unit["gate"] not in gate_nets:
            gate_nets.append(unit["gate"])
    for nets in (sd_nets, gate_nets):
        nets.sort(key=lambda net: list(last).index(net) + 1 if net in last else 0)
    lowest = min(unit["w"] - (0.04 if unit["kind"] == "rppd" else 0) for unit in units)
    tallest = max(unit["w"] for unit in units)
    inside = len(sd_nets) * TRACK_PITCH <= lowest
    if inside:
        # Spread the tracks over the whole diffusion to keep their coupling down
        spread = (lowest - 0.5) / max(1, len(sd_nets) - 1)
        spread = max(TRACK_PITCH, math.floor(spread / 0.005 + 1e-6) * 0.005)
        sd_y = {net: y + 0.25 + spread * index for index, net in enumerate(sd_nets)}
    else:
        sd_y = {net: y - 0.52 - TRACK_PITCH * index for index, net in enumerate(sd_nets)}
    gate_y = {net: y + tallest + 0.31 + TRACK_PITCH * index for index, net in enumerate(gate_nets)}
    tracks = {("sd", net): [] for net in sd_nets}
    tracks.update({("gate", net): [] for net in gate_nets})
    flows = {net: [] for net in sd_nets}

    cursor = x
    taps = []
    for index, unit in enumerate(units):
        if index in breaks:
            taps.append(snap(cursor + 0.7))
            cursor += TAP_SPACE
        shape = place_unit(unit, cursor, y)
        cursor += pitch if pitch else shape["width"] + UNIT_GAP

        # Drop each contact row onto its own track
        for strip, net, current in zip(shape["strips"], unit["strips"], strip_currents(unit)):
            middle = (strip[0] + strip[2]) / 2
            track = sd_y[net]
            drop = None
            if not inside:
                drop = box("metal1", middle - 0.08, strip[1] + 0.01, middle + 0.08, track)
            box("metal1", middle - 0.13, track - 0.145, middle + 0.13, track + 0.145)
            cut = via1(middle, track)
            tracks[("sd", net)].append(middle)
            flows[net].append({"x": middle, "current": current, "via": cut, "drop": drop})
        if not shape["polys"]:
            continue

        # Contact the gate heads above the diffusion
        head_bottom = y + unit["w"] + GATE_GAP
        heads = []
        for poly in shape["polys"]:
            middle = (poly[0] + poly[2]) / 2
            half = max(poly[2] - poly[0], 0.30) / 2
            box("poly", middle - half, poly[3] - 0.01, middle + half, head_bottom + 0.30)
            count = max(1, int((2 * half - 0.14 + 0.18) / 0.34 + 1e-6))
            start = middle - (count * 0.16 + (count - 1) * 0.18) / 2
            for index in range(count):
                left = snap(start + index * 0.34)
                box("cont", left, head_bottom + 0.07, left + 0.16, head_bottom + 0.23)
            heads.append((middle - half, middle + half))
        left, right = heads[0][0], heads[-1][1]
        if unit["gate"] is None:
            # Tie a dummy's gate to its left contact row, which carries the rail
            strip = shape["strips"][0]
            box("metal1", strip[0], head_bottom, right, head_bottom + 0.28)
            box("metal1", strip[0], strip[3] - 0.01, strip[2], head_bottom + 0.01)
            continue
        track = gate_y[unit["gate"]]
        box("metal1", left, head_bottom, right, max(head_bottom + 0.28, track + 0.145))
        count = max(1, int((right - left) / 1.0))
        for index in range(count):
            middle = snap(left + (right - left) * (index + 0.5) / count)
            via1(middle, track)
            tracks[("gate", unit["gate"])].append(middle)

    placed = []
    for (group, net), positions in tracks.items():
        level = sd_y[net] if group == "sd" else gate_y[net]
        placed.append({"net": net, "y": level, "left": min(positions) - 0.2,
                       "strips": flows[net] if group == "sd" else []})
    return {"tracks": placed, "right": cursor - UNIT_GAP, "taps": taps, "label": label}


def row_height(units):
    """Band below and above the diffusion line of a row, as draw_row lays it out."""
    sd_nets = {net for unit in units for net in unit["strips"]}
    gate_nets = {unit["gate"] for unit in units if unit["gate"]}
    lowest = min(unit["w"] - (0.04 if unit["kind"] == "rppd" else 0) for unit in units)
    tallest = max(unit["w"] for unit in units)
    below = 0.25 if len(sd_nets) * TRACK_PITCH <= lowest else 0.72 + TRACK_PITCH * (len(sd_nets) - 1)
    above = tallest + 0.51 + TRACK_PITCH * (len(gate_nets) - 1)
    return below, above


def unit_pitch(names):
    return max(DEVICES[name][2] for name in names) + 0.68 + UNIT_GAP


def ptap_strip(x1, x2, y):
    cell = pcell("ptap1", w=f"{snap(x2 - x1):g}u", l=f"{TAP_WIDTH:g}u")
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(dbu(x1), dbu(y))))


def contact_margin(length):
    """Gap from either end of a ptap1 to its first contact, as the PCell centres its array."""
    count = math.floor((length - 2 * CONTACT_ENCLOSURE + CONTACT_SPACE) / CONTACT_PITCH + 1e-6)
    return CONTACT_ENCLOSURE + (length - count * CONTACT_PITCH + CONTACT_SPACE
                                - 2 * CONTACT_ENCLOSURE) / 2


def microns(shape):
    return [shape.left * 0.001, shape.bottom * 0.001, shape.right * 0.001, shape.top * 0.001]


def moved(item, x, y):
    return [item[0] + x, item[1] + y, item[2] + x, item[3] + y]


def frames(cell, key):
    """Outer and inner edges of every ring that a PCell draws on one layer, largest first."""
    found = []
    for polygon in db.Region(cell.begin_shapes_rec(layer[key])).merged().each():
        if polygon.holes() == 1:
            inner = db.Polygon(list(polygon.each_point_hole(0))).bbox()
            found.append((microns(polygon.bbox()), microns(inner)))
    return sorted(found, key=lambda ring: ring[0][0] - ring[0][2])


def inside_of(item, outer):
    return (item[0] >= outer[0] - 1e-6 and item[1] >= outer[1] - 1e-6
            and item[2] <= outer[2] + 1e-6 and item[3] <= outer[3] + 1e-6)


# Read the RF unit that the main replica and its dummies are drawn with
_, finger, replica_length, replica_fingers, *_ = DEVICES["Mreplica"]
replica_cell = pcell("rfnmos", w=f"{snap(finger * replica_fingers):g}u", l=f"{replica_length:g}u",
                     ng=str(replica_fingers))
replica_frame = microns(replica_cell.bbox())
rings = frames(replica_cell, "metal1")
channel = sorted(boxes(replica_cell, "metal2"), key=lambda item: item[1])
channel_cuts = boxes(replica_cell, "via1")
if len(rings) != 2:
    fail(f"the rfnmos PCell drew {len(rings)} Metal1 rings, not a guard ring and a gate ring")
(guard_outer, guard_inner), (gate_outer, gate_inner) = rings
if replica_fingers != 2 or len(channel) != 3:
    fail(f"the replica's wiring is drawn for two fingers under three Metal2 strips, and the PCell "
         f"drew {len(channel)} strips for {replica_fingers} fingers")
ring_width = guard_inner[0] - guard_outer[0]
if abs(guard_outer[2] - guard_inner[2] - ring_width) > 1e-6:
    fail("the rfnmos guard ring differs in width from side to side, so neighbours cannot share it")

# Share the guard ring between neighbouring units
replica_pitch = guard_inner[2] - guard_outer[0]
replica_y = snap(TAP_WIDTH + 0.5)
replica_top = replica_y + replica_frame[3] - replica_frame[1]

print("suil_mirror: placing the arrays")
rows = []
tapped = []
cursor_y = replica_top + BLOCK_GAP
left_x = TAP_WIDTH + BLOCK_GAP + 3.0

# Lay out the PMOS array first, because the blocks below align to its east edge
pmos_names = ["Pdiode", "Pfeed", "Pbase", "Ptop"]
pmos_grid = centroid_pattern({name: DEVICES[name][3] for name in pmos_names}, PMOS_ROWS)
pmos_pitch = unit_pitch(pmos_names)
pmos_units = []
for grid_row in pmos_grid:
    units = [mos_unit(slot) if slot else mos_unit(None, dummy_of="Pfeed", rail="vdd")
             for slot in grid_row]
    end = mos_unit(None, dummy_of="Pfeed", rail="vdd")
    pmos_units.append([end] + units + [end])

# Break the array for inner well taps, in mirrored pairs so the centroid stays put
# The kit's latch-up rule wants an n-well tie within 20 um of every PMOS diffusion.
units_per_row = len(pmos_units[0])
inner_taps = 0
while units_per_row * pmos_pitch / (inner_taps + 1) > TAP_REACH:
    inner_taps += 2
breaks = set()
for number in range(1, inner_taps // 2 + 1):
    index = round(number * units_per_row / (inner_taps + 1))
    breaks |= {index, units_per_row - index}
array_right = left_x + row_width(pmos_units[0], pmos_pitch, breaks)

# Place the switches, clamps, DAC replicas and the vbc drop on the south edge, which faces suil_rf
# Mbase and Mtop set the ends of the string that the aux device is matched to. Mbase is split
# in two halves on either side of Mtop, so the two share a centroid and one orientation, with
# dummies at the ends. The row ends under the east edge of the array, next to the bus, and vtop
# and vbase take the outer tracks, away from vbm, nbias and the enables.
aux_dummy = mos_unit(None, dummy_of="Mbase", rail="vss")
base_half = mos_unit("Mbase", DEVICES["Mbase"][3] // 2)
south = [mos_unit("Nvbm_clamp"), mos_unit("Npass"), mos_unit("Nclamp"),
         aux_dummy, base_half, mos_unit("Mtop", DEVICES["Mtop"][3]), base_half, aux_dummy,
         resistor_unit("Rdrop")]
south += [mos_unit(name, DEVICES[name][3])
          for name in ("Nvclamp_top", "Nvclamp_mid", "Nvclamp_bottom", "Nvclamp_switch")]
below, above = row_height(south)
south_x = snap(max(left_x, array_right - row_width(south)))
rows.append(draw_row(south, south_x, cursor_y + below, last=("vtop", "vbase"), label="south row"))
cursor_y += below + above + BLOCK_GAP
tapped.append(cursor_y)
cursor_y += TAP_WIDTH + BLOCK_GAP

# Place the NMOS legs at the east end, with their bottom devices between two rows of top devices
tops = ["Nref_top", "Nsink_top"]
bottoms = ["Nref_bottom", "Nsink_bottom"]
top_grid = centroid_pattern({name: DEVICES[name][3] for name in tops}, 2)
bottom_grid = centroid_pattern({name: DEVICES[name][3] for name in bottoms}, 1)
top_pitch = unit_pitch(tops)
bottom_pitch = unit_pitch(bottoms)
top_span = (len(top_grid[0]) + 2) * top_pitch
bottom_span = (len(bottom_grid[0]) + 2) * bottom_pitch
span = max(top_span, bottom_span)
legs_x = max(left_x, array_right + UNIT_GAP - span)
leg_rows = ((top_grid[:1], tops, top_pitch, top_span),
            (bottom_grid, bottoms, bottom_pitch, bottom_span),
            (top_grid[1:], tops, top_pitch, top_span))
for number, (grid, names, pitch, width) in enumerate(leg_rows):
    units = [mos_unit(slot) if slot else mos_unit(None, dummy_of=names[0], rail="vss")
             for slot in grid[0]]
    end = mos_unit(None, dummy_of=names[0], rail="vss")
    units = [end] + units + [end]
    below, above = row_height(units)
    rows.append(draw_row(units, snap(legs_x + (span - width) / 2), snap(cursor_y + below), pitch,
                         label=f"NMOS leg row {number + 1}"))
    cursor_y += below + above + ROW_GAP
cursor_y += BLOCK_GAP - ROW_GAP
tapped.append(cursor_y)
cursor_y += TAP_WIDTH + BLOCK_GAP + 1.0

# Place the PMOS switches and the mirror array in one n-well, the switches at its east end
# vbm and pbias take the top tracks of each array row, next to its gate track, which leaves
# vtop and vbase between vdd and vbm.
well_bottom = cursor_y - 1.0
pmos_rows = []
switches = [mos_unit("Ppass"), mos_unit("Pclamp")]
last_segment = (units_per_row - max(breaks, default=0)) * pmos_pitch - UNIT_GAP
if row_width(switches) > last_segment:
    fail(f"the PMOS switches need {row_width(switches):.2f} um, more than the "
         f"{last_segment:.2f} um between the last well tap and the east end of the array")
below, above = row_height(switches)
pmos_rows.append(draw_row(switches, snap(array_right - row_width(switches)), cursor_y + below,
                          label="PMOS switch row"))
cursor_y += below + above + ROW_GAP
for number, units in enumerate(pmos_units):
    below, above = row_height(units)
    pmos_rows.append(draw_row(units, left_x, snap(cursor_y + below), pmos_pitch, breaks,
                              last=("vbm", "pbias"), label=f"PMOS row {number + 1}"))
    cursor_y += below + above + ROW_GAP
well_top = cursor_y - ROW_GAP + 1.0
rows += pmos_rows

# Place the bus beside every block
blocks_right = max(row["right"] for row in rows)
well_tap_right = snap(blocks_right + 1.5)
bus_x = {net: snap(well_tap_right + TAP_WIDTH + 2.0 + BUS_PITCH * index)
         for index, net in enumerate(BUS)}
ring_right = snap(max(bus_x.values()) + BUS_WIDTH / 2 + BLOCK_GAP + TAP_WIDTH)
ring_top = snap(well_top + BLOCK_GAP + TAP_WIDTH)

# Stretch the ring until the end contacts of its sides keep their space to those of its strips
while contact_margin(ring_top - 2 * TAP_WIDTH) + contact_margin(TAP_WIDTH) < CONTACT_SPACE:
    ring_top = snap(ring_top + 0.05)

# Tie the n-well to vdd at both sides and inside the array
well_tap_left = snap(left_x - 2.5)
well_taps = [well_tap_left] + pmos_rows[-1]["taps"] + [well_tap_right]
for tap_x in well_taps:
    cell = pcell("ntap1", w=f"{TAP_WIDTH:g}u", l=f"{snap(well_top - well_bottom - 1.0):g}u")
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(dbu(tap_x), dbu(well_bottom + 0.5))))
box("nwell", well_tap_left - 0.6, well_bottom, well_tap_right + TAP_WIDTH + 0.6, well_top)
for row in pmos_rows:
    for track in row["tracks"]:
        if track["net"] == "vdd":
            track["left"] = well_tap_left + 0.3
            for tap_x in well_taps:
                if tap_x > track["left"]:
                    via1(tap_x + TAP_WIDTH / 2, track["y"])

# Place the main replica between its two dummies, just west of the bus at the south end
print("suil_mirror: drawing the main replica")
trio_width = replica_frame[2] - replica_frame[0] + 2 * replica_pitch
trio_left = snap(bus_x["vss"] - BUS_WIDTH / 2 - REPLICA_GAP - trio_width)
origin_y = replica_y - replica_frame[1]
origins = [trio_left - replica_frame[0] + index * replica_pitch for index in range(3)]
for x in origins:
    top.insert(db.CellInstArray(replica_cell.cell_index(), db.Trans(dbu(x), dbu(origin_y))))
replica_x = origins[1]
replica_strips = [moved(item, replica_x, origin_y) for item in channel]
sources, drain = replica_strips[0::2], replica_strips[1]

# Tie the guard rings to the substrate ring by metal
# LVS takes a terminal that reaches vss only through the substrate as open.
box("metal1", origins[0] + guard_outer[0], TAP_WIDTH / 2, origins[2] + guard_outer[2],
    origin_y + guard_outer[1] + ring_width / 2)

# Tie every strip and the gate ring of each dummy to its guard ring
for x in (origins[0], origins[2]):
    bar_left, bar_right = x + guard_outer[0] + 0.01, x + guard_inner[0] - 0.01
    gate_x = x + (gate_outer[0] + gate_inner[0]) / 2
    dummy_strips = [moved(item, x, origin_y) for item in channel]
    box("metal2", bar_left, dummy_strips[0][1], bar_right, dummy_strips[-1][3])
    for strip in dummy_strips:
        middle = (strip[1] + strip[3]) / 2
        box("metal2", bar_left, strip[1], strip[0], strip[3])
        via1((bar_left + bar_right) / 2, middle)
        via1(gate_x, middle)

# Stack Via2 on the source strips' own Via1 pairs and return the source on a wide Metal3 strap
# The strap turns down the west side of the vss column to the pin, so no other current shares it.
source_cuts = [moved(cut, replica_x, origin_y) for cut in channel_cuts
               if any(inside_of(moved(cut, replica_x, origin_y), strip) for strip in sources)]
for cut in source_cuts:
    box("via2", *cut)
strap_right = bus_x["vss"] + BUS_WIDTH / 2
strap = box("metal3", sources[0][0], sources[0][1], strap_right, sources[-1][3])
strap_width = microns(strap)[3] - microns(strap)[1]
leg = box("metal3", strap_right - strap_width, PIN_Y - 0.5, strap_right, sources[-1][3])

# Join the drain to the gate ring and run it over the east dummy to the vbm column
# The drain leaves above the upper source strip, clear of the dummy's own Metal2.
jog_left = snap(max(strip[2] for strip in sources) + 0.21)
jog_right = replica_x + gate_outer[2]
route_bottom = snap(sources[-1][3] + METAL_SPACE)
route_top = route_bottom + ROUTE_WIDTH
box("metal2", drain[2], drain[1], jog_right, drain[3])
box("metal2", jog_left, drain[1], jog_right, route_top)
gate_x = replica_x + (gate_inner[2] + gate_outer[2]) / 2
for level in (drain[3] + 0.2, drain[3] + 0.61):
    via1(gate_x, level)
route = box("metal2", jog_left, route_bottom, bus_x["vbm"] + BUS_WIDTH / 2, route_top)
route_y = (route_bottom + route_top) / 2
box("metal2", bus_x["vbm"] - BUS_WIDTH / 2, route_y - 0.35, bus_x["vbm"] + BUS_WIDTH / 2,
    route_y + 0.35)
route_cuts = [via2(bus_x["vbm"], route_y + offset) for offset in (-0.205, 0.205)]

print("suil_mirror: routing the tracks to the bus")
for row in rows:
    for track in row["tracks"]:
        x = bus_x[track["net"]]
        half = TRACK_WIDTH / 2
        track["wire"] = box("metal2", track["left"], track["y"] - half, x + 0.25, track["y"] + half)
        track["cut"] = via2(x, track["y"])

# Run each column only as far as its tracks, and the ports down to their labels
levels = {net: [] for net in BUS}
for row in rows:
    for track in row["tracks"]:
        levels[track["net"]].append(track["y"])
columns = {}
for net, x in bus_x.items():
    if net == "vss":
        bottom, top_end = 0.5, ring_top - 0.5
    elif levels[net]:
        bottom = 0.5 if net in PORTS else min(levels[net]) - 0.2
        top_end = max(levels[net]) + 0.2
    else:
        fail(f"bus column '{net}' reaches no track")
    columns[net] = box("metal3", x - BUS_WIDTH / 2, bottom, x + BUS_WIDTH / 2, top_end)

# Draw the substrate ring and strips at vss
print("suil_mirror: drawing the substrate ring")
ptap_strip(0, ring_right, 0)
ptap_strip(0, ring_right, ring_top - TAP_WIDTH)
for tap_x in (0, ring_right - TAP_WIDTH):
    cell = pcell("ptap1", w=f"{TAP_WIDTH:g}u", l=f"{snap(ring_top - 2 * TAP_WIDTH):g}u")
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(dbu(tap_x), dbu(TAP_WIDTH))))
    # Bridge the metal1 of the ring's corners, which the PCells inset from their edges
    for corner_y in (TAP_WIDTH, ring_top - TAP_WIDTH):
        box("metal1", tap_x + 0.08, corner_y - 0.3, tap_x + TAP_WIDTH - 0.08, corner_y + 0.3)
for strip_y in tapped:
    ptap_strip(TAP_WIDTH + BLOCK_GAP, ring_right - TAP_WIDTH - BLOCK_GAP, strip_y)
for level in [TAP_WIDTH / 2, ring_top - TAP_WIDTH / 2] + [y + TAP_WIDTH / 2 for y in tapped]:
    via_stack(bus_x["vss"], level, "metal3")

# Label the ports on metal3 at the south end of the bus
for net in PORTS:
    x = bus_x[net]
    y = PIN_Y
    top.shapes(layer["metal3_pin"]).insert(db.Box(dbu(x - BUS_WIDTH / 2), dbu(y - 0.5),
                                                  dbu(x + BUS_WIDTH / 2), dbu(y + 0.5)))
    for key in ("metal3_pin", "metal3_text"):
        top.shapes(layer[key]).insert(db.Text(net, db.Trans(dbu(x), dbu(y))))

# Add up the bias current in every strap, track and via array
print("suil_mirror: checking the current density at ff_hot")
entries = []


def cuts_in(key, item):
    found = 0
    shapes = top.begin_shapes_rec_overlapping(layer[key], db.Box(dbu(item[0]), dbu(item[1]),
                                                                 dbu(item[2]), dbu(item[3])))
    while not shapes.at_end():
        found += 1
        shapes.next()
    return found


def add_wire(item, key, current, width):
    entries.append({"item": item, "layer": LAYER_NAMES[key], "size": f"{width:.2f}",
                    "current": current, "limit": width * LIMIT_PER_UM[key]})


def add_cuts(item, key, current, cuts):
    size = f"{cuts} cut{'s' * (cuts > 1)}"
    entries.append({"item": item, "layer": LAYER_NAMES[key], "size": size, "current": current,
                    "limit": cuts * LIMIT_PER_CUT})


def largest_running(points):
    """Largest current in any segment of a wire, from its taps in order along it."""
    largest, running = 0.0, 0.0
    for position in sorted({position for position, _ in points}):
        running += sum(current for where, current in points if where == position)
        largest = max(largest, abs(running))
    return largest, running


# Sum each track towards the bus, and each column towards its pin
inflows = {net: [] for net in BUS}
for row in rows:
    for track in row["tracks"]:
        taps = [(strip["x"], -strip["current"]) for strip in track["strips"]]
        current, total = largest_running(taps)
        if current < 1e-9:
            continue
        name = f"{row['label']}, {track['net']} track"
        inflows[track["net"]].append((track["y"], total))
        add_wire(name, "metal2", current, microns(track["wire"])[3] - microns(track["wire"])[1])
        if abs(total) > 1e-9:
            add_cuts(f"{name}, Via2 to the bus", "via2", abs(total),
                     cuts_in("via2", microns(track["cut"])))
        heaviest = max(track["strips"], key=lambda strip: abs(strip["current"]))
        add_cuts(f"{name}, Via1 of its heaviest contact row", "via1", abs(heaviest["current"]),
                 cuts_in("via1", microns(heaviest["via"])))
        if heaviest["drop"]:
            item = microns(heaviest["drop"])
            add_wire(f"{name}, Metal1 drop of its heaviest contact row", "metal1",
                     abs(heaviest["current"]), item[2] - item[0])
replica_current = CURRENTS["Mreplica"]
inflows["vbm"].append((route_y, -replica_current))
for net in BUS:
    if net in PORTS:
        inflows[net].append((PIN_Y, -sum(current for _, current in inflows[net])))
    current, total = largest_running(inflows[net])
    if abs(total) > 5e-4:
        fail(f"the branch currents at ff_hot leave {total * 1e3:.1f} uA on net {net}, which has no "
             f"port; correct CURRENTS")
    if current > 1e-9:
        add_wire(f"bus column {net}", "metal3", current,
                 microns(columns[net])[2] - microns(columns[net])[0])

# Follow the main replica from its strips to the vss pin and the vbm column
source_via1 = sum(cuts_in("via1", strip) for strip in sources)
source_via2 = sum(cuts_in("via2", strip) for strip in sources)
add_wire("main replica, drain strip of the PCell", "metal2", replica_current,
         drain[3] - drain[1])
add_cuts("main replica, Via1 pair of the PCell's drain strip", "via1", replica_current,
         cuts_in("via1", drain))
add_wire("main replica, each source strip of the PCell", "metal2",
         replica_current / len(sources), min(strip[3] - strip[1] for strip in sources))
add_cuts("main replica, Via1 pair of each source strip", "via1", replica_current / len(sources),
         min(cuts_in("via1", strip) for strip in sources))
add_cuts("main replica, Via2 on the source strips", "via2", replica_current, source_via2)
add_wire("main replica, source strap to the vss pin", "metal3", replica_current, strap_width)
add_wire("main replica, drain route to the vbm column", "metal2", replica_current,
         microns(route)[3] - microns(route)[1])
add_cuts("main replica, Via2 pair at the vbm column", "via2", replica_current,
         sum(cuts_in("via2", microns(cut)) for cut in route_cuts))

# Estimate the replica's source drop above the vss pin
# Each source strip's Metal1 is fed along its length and drained at its two Via1, which puts
# its middle I Rs L / 8 W above them. Via2 stands on Via1, so no Metal2 run is in the path.
metal1_strips = [item for item in boxes(replica_cell, "metal1") if inside_of(item, gate_inner)]
metal1_width = min(item[3] - item[1] for item in metal1_strips)
strip_cuts = [cut[0] for cut in source_cuts if inside_of(cut, sources[0])]
via_span = max(strip_cuts) - min(strip_cuts)
leg_item = microns(leg)
run_along = ((leg_item[0] + leg_item[2]) / 2
             - sum(strip[0] + strip[2] for strip in sources) / (2 * len(sources)))
run_down = (sources[0][1] + sources[-1][3]) / 2 - PIN_Y
drops = []
for corner in (0, 1):
    millivolts = (replica_current / len(sources) * SHEET_OHMS["metal1"][corner] * via_span
                  / (8 * metal1_width))
    millivolts += replica_current * (VIA_OHMS["via1"][corner] / source_via1
                                     + VIA_OHMS["via2"][corner] / source_via2)
    millivolts += replica_current * SHEET_OHMS["metal3"][corner] * (
        run_along / strap_width + run_down / (leg_item[2] - leg_item[0]))
    drops.append(millivolts)
entries.append({"item": f"main replica, source drop above the vss pin: {drops[0]:.2f} mV typical, "
                        f"{drops[1]:.2f} mV at the kit's maximum sheet and via resistance",
                "layer": "Metal1, Via1, Via2, Metal3",
                "size": f"{source_via1} Via1 and {source_via2} Via2 cuts, {strap_width:.2f}",
                "current": replica_current, "limit": None})
print(f"suil_mirror: main replica source {drops[0]:.2f} mV above vss ({drops[1]:.2f} mV at the "
      f"maximum resistances)")

# Write the table, then refuse a layout with any entry over its limit
if density:
    lines = ["| Item | Layer | Width (um) or cuts | Current at ff_hot (mA) | Limit (mA) |",
             "|---|---|---|---|---|"]
    for entry in entries:
        limit = "" if entry["limit"] is None else f"{entry['limit']:.3f}"
        lines.append(f"| {entry['item']} | {entry['layer']} | {entry['size']} | "
                     f"{entry['current']:.4f} | {limit} |")
    folder = os.path.dirname(density)
    if folder:
        os.makedirs(folder, exist_ok=True)
    with open(density + ".part", "w") as table:
        table.write("\n".join(lines) + "\n")
    os.replace(density + ".part", density)
    print(f"suil_mirror: wrote {density}, {len(entries)} items")
judged = [entry for entry in entries if entry["limit"] is not None]
over = [entry for entry in judged if entry["current"] > entry["limit"]]
if over:
    fail(f"{len(over)} items carry more than the kit's DC limit at ff_hot: "
         + "; ".join(f"{entry['item']} ({entry['layer']}, {entry['current']:.3f} mA against "
                     f"{entry['limit']:.3f} mA)" for entry in over))
worst = max(judged, key=lambda entry: entry["current"] / entry["limit"])
print(f"suil_mirror: {len(judged)} items within the kit's DC limits, the closest at "
      f"{100 * worst['current'] / worst['limit']:.0f}% ({worst['item']})")

# Write the GDS whole, so a failed run leaves the last one in place
folder = os.path.dirname(output)
if folder:
    os.makedirs(folder, exist_ok=True)
scratch = output[:-len(".gds")] + ".part.gds"
layout.write(scratch)
os.replace(scratch, output)
size = top.dbbox()
print(f"suil_mirror: wrote {output}, {size.width():.1f} x {size.height():.1f} um")
for label, grid in (("NMOS top devices", top_grid), ("NMOS bottom devices", bottom_grid),
                    ("PMOS", pmos_grid)):
    names = sorted({slot for grid_row in grid for slot in grid_row if slot})
    legend = ", ".join(f"{chr(65 + index)} {name}" for index, name in enumerate(names))
    print(f"suil_mirror: {label} pattern ({legend}, - dummy)")
    for grid_row in grid:
        print("    " + "".join(chr(65 + names.index(slot)) if slot else "-" for slot in grid_row))

# Make the committed picture of the cell
if png:
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(output, True)
    view.max_hier()
    technology = db.Technology.technology_by_name("sg13g2")
    if technology and technology.layer_properties_file:
        view.load_layer_props(technology.eff_layer_properties_file())
        view.max_hier()
    view.zoom_fit()
    folder = os.path.dirname(png)
    if folder:
        os.makedirs(folder, exist_ok=True)
    view.save_image(png + ".part.png", 1000, int(1000 * size.height() / size.width()))
    os.replace(png + ".part.png", png)
    print(f"suil_mirror: wrote {png}, {os.path.getsize(png) // 1024} kB")
