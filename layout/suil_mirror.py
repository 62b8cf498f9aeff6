# SUIL bias mirror layout
# This script draws build/layout/suil_mirror.gds (-rd output=...) and, with -rd png=..., makes the
# committed picture of the cell as well.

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
    "Pdiode": ("pmos", 12.0, 1.0, 20, "pbias", "pbias", "vdd"),
    "Pfeed": ("pmos", 12.0, 1.0, 229, "vbm", "pbias", "vdd"),
    "Pbase": ("pmos", 12.0, 1.0, 4, "vbase", "pbias", "vdd"),
    "Ptop": ("pmos", 12.0, 1.0, 46, "vtop", "pbias", "vdd"),
    "Npass": ("nmos", 1.0, 0.13, 1, "nbias", "bias_en", "iref"),
    "Ppass": ("pmos", 1.0, 0.13, 1, "nbias", "bias_en_b", "iref"),
    "Nclamp": ("nmos", 1.0, 0.13, 1, "nbias", "bias_en_b", "vss"),
    "Pclamp": ("pmos", 2.0, 0.13, 1, "pbias", "bias_en", "vdd"),
    "Mreplica1": ("nmos", 1.2, 0.13, 1, "vbm", "vbm", "vss"),
    "Mreplica2": ("nmos", 1.2, 0.13, 1, "vbm", "vbm", "vss"),
    "Nvbm_clamp": ("nmos", 1.0, 0.13, 1, "vbm", "bias_en_b", "vss"),
    "Mbase": ("nmos", 5.0, 0.13, 80, "vbase", "vbase", "vss"),
    "Mtop": ("nmos", 5.0, 0.13, 8, "vtop", "vtop", "vss"),
    "Rdrop": ("rppd", 4.0, 9.2, 1, "vbc", None, "vdd"),
    "Nvclamp_top": ("nmos", 5.0, 0.5, 2, "vbc", "vbc", "vclamp_upper"),
    "Nvclamp_mid": ("nmos", 5.0, 0.5, 2, "vclamp_upper", "vclamp_upper", "vclamp_lower"),
    "Nvclamp_bottom": ("nmos", 5.0, 0.5, 2, "vclamp_lower", "vclamp_lower", "vclamp_switch"),
    "Nvclamp_switch": ("nmos", 2.0, 0.13, 1, "vclamp_switch", "bias_en", "vss"),
}
PMOS_ROWS = 7
PORTS = ["iref", "vbm", "vbc", "vtop", "vbase", "bias_en", "bias_en_b", "vdd", "vss"]
BUS = ["vss", "vtop", "vbase", "vdd", "iref", "nbias", "pbias", "ref_mid", "sink_mid", "vbc",
       "vclamp_upper", "vclamp_lower", "vclamp_switch", "vbm", "bias_en", "bias_en_b"]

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

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "via1": (19, 0),
    "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "metal3_pin": (30, 2),
    "metal3_text": (30, 25), "nwell": (31, 0),
}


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
if not output:
    fail("give the GDS to write with -rd output=build/layout/suil_mirror.gds")
if not output.endswith(".gds"):
    fail(f"output must end in .gds, not '{output}'")
if png and not png.endswith(".png"):
    fail(f"png must end in .png, not '{png}'")
for name, (kind, width, length, fingers, *nets) in DEVICES.items():
    if kind not in ("nmos", "pmos", "rppd"):
        fail(f"{name}: kind '{kind}' is not nmos, pmos or rppd")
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

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("suil_mirror")
layer = {key: layout.layer(*number) for key, number in LAYERS.items()}


def box(key, x1, y1, x2, y2):
    top.shapes(layer[key]).insert(db.Box(dbu(min(x1, x2)), dbu(min(y1, y2)),
                                         dbu(max(x1, x2)), dbu(max(y1, y2))))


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
    box("via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def via_stack(x, y, top_layer):
    # Join metal1 to metal2 or metal3 with large enough landing pads
    via1(x, y)
    box("metal1", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    box("metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    if top_layer == "metal3":
        box("via2", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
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


def draw_row(units, x, y, pitch=None, breaks=(), last=()):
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

    cursor = x
    taps = []
    for index, unit in enumerate(units):
        if index in breaks:
            taps.append(snap(cursor + 0.7))
            cursor += TAP_SPACE
        shape = place_unit(unit, cursor, y)
        cursor += pitch if pitch else shape["width"] + UNIT_GAP

        # Drop each contact row onto its own track
        for strip, net in zip(shape["strips"], unit["strips"]):
            middle = (strip[0] + strip[2]) / 2
            track = sd_y[net]
            if not inside:
                box("metal1", middle - 0.08, strip[1] + 0.01, middle + 0.08, track)
            box("metal1", middle - 0.13, track - 0.145, middle + 0.13, track + 0.145)
            via1(middle, track)
            tracks[("sd", net)].append(middle)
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
        placed.append({"net": net, "y": level, "left": min(positions) - 0.2})
    return {"tracks": placed, "right": cursor - UNIT_GAP, "taps": taps}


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


print("suil_mirror: placing the arrays")
rows = []
tapped = []
cursor_y = TAP_WIDTH + BLOCK_GAP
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

# Place the replicas, switches, clamps and the vbc drop on the south edge, which faces suil_rf
# Mbase and Mtop set the ends of the string that the aux device is matched to, so they share
# one orientation and each sits between dummies. The row ends under the east edge of the array,
# next to the bus, and vtop and vbase take the outer tracks, away from vbm, nbias and the enables.
aux_dummy = mos_unit(None, dummy_of="Mbase", rail="vss")
south = [mos_unit("Mreplica1"), mos_unit("Mreplica2"), mos_unit("Nvbm_clamp"),
         mos_unit("Npass"), mos_unit("Nclamp"),
         aux_dummy, mos_unit("Mbase", DEVICES["Mbase"][3]), aux_dummy,
         mos_unit("Mtop", DEVICES["Mtop"][3]), aux_dummy,
         resistor_unit("Rdrop")]
south += [mos_unit(name, DEVICES[name][3])
          for name in ("Nvclamp_top", "Nvclamp_mid", "Nvclamp_bottom", "Nvclamp_switch")]
below, above = row_height(south)
south_x = snap(max(left_x, array_right - row_width(south)))
rows.append(draw_row(south, south_x, cursor_y + below, last=("vtop", "vbase")))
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
for grid, names, pitch, width in ((top_grid[:1], tops, top_pitch, top_span),
                                  (bottom_grid, bottoms, bottom_pitch, bottom_span),
                                  (top_grid[1:], tops, top_pitch, top_span)):
    units = [mos_unit(slot) if slot else mos_unit(None, dummy_of=names[0], rail="vss")
             for slot in grid[0]]
    end = mos_unit(None, dummy_of=names[0], rail="vss")
    units = [end] + units + [end]
    below, above = row_height(units)
    rows.append(draw_row(units, snap(legs_x + (span - width) / 2), snap(cursor_y + below), pitch))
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
pmos_rows.append(draw_row(switches, snap(array_right - row_width(switches)), cursor_y + below))
cursor_y += below + above + ROW_GAP
for units in pmos_units:
    below, above = row_height(units)
    pmos_rows.append(draw_row(units, left_x, snap(cursor_y + below), pmos_pitch, breaks,
                              last=("vbm", "pbias")))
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

print("suil_mirror: routing the tracks to the bus")
for row in rows:
    for track in row["tracks"]:
        x = bus_x[track["net"]]
        half = TRACK_WIDTH / 2
        box("metal2", track["left"], track["y"] - half, x + 0.25, track["y"] + half)
        box("via2", x - VIA / 2, track["y"] - VIA / 2, x + VIA / 2, track["y"] + VIA / 2)

# Run each column only as far as its tracks, and the ports down to their labels
levels = {net: [] for net in BUS}
for row in rows:
    for track in row["tracks"]:
        levels[track["net"]].append(track["y"])
for net, x in bus_x.items():
    if net == "vss":
        bottom, top_end = 0.5, ring_top - 0.5
    elif levels[net]:
        bottom = 0.5 if net in PORTS else min(levels[net]) - 0.2
        top_end = max(levels[net]) + 0.2
    else:
        fail(f"bus column '{net}' reaches no track")
    box("metal3", x - BUS_WIDTH / 2, bottom, x + BUS_WIDTH / 2, top_end)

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
    y = TAP_WIDTH + 1.0
    top.shapes(layer["metal3_pin"]).insert(db.Box(dbu(x - BUS_WIDTH / 2), dbu(y - 0.5),
                                                  dbu(x + BUS_WIDTH / 2), dbu(y + 0.5)))
    for key in ("metal3_pin", "metal3_text"):
        top.shapes(layer[key]).insert(db.Text(net, db.Trans(dbu(x), dbu(y))))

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
