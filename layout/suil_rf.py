# SUIL RF core layout

import os

import klayout.db as db

# Device sizes, as in the schematic (um)
# MA is split into two halves at the ends of M1. M2 is folded into a row above
# node x and two side arrays beside MA, so both bands come out about equally long.
DEVICES = {
    "M1": dict(width=57.6, length=0.13, fingers=48),
    "MA": dict(width=100.0, length=0.13, fingers=20),
    "M2": dict(width=520.0, length=0.13, fingers=208),
}

# Drawing rules and strap sizes (um)
MAX_FINGERS = 100   # nmos_maxNG of the kit
DEVICE_GAP = 0.5    # between actives in a band
GATE_REACH = 0.25   # finger past active to the gate bar
GATE_BAR = 0.30     # poly under the gate contacts
GATE_METAL = 0.60   # Metal1 along each gate bar
STRAP_GAP = 0.30    # active to node x strap
X_STRAP = 1.5
D_BUS = 1.5
CONNECTOR = 1.0
CONNECTOR_GAP = 0.6
S_EXIT = 4.0
RING = 1.0
RING_CLEAR = 1.0
RING_CORNER = 0.4
PAD = 0.21          # Metal1 widened under Via1
VIA = 0.19
VIA_SPACE = 0.22
VIA_MARGIN = 0.06
CONTACT = 0.16
PNG_WIDTH = 1400

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0),
    "Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0), "Metal2.pin": (10, 2), "Metal2.text": (10, 25),
    "Via2": (29, 0),
    "Metal3": (30, 0), "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
}


def fail(message):
    raise RuntimeError("suil_rf.py: " + message)


class Segment:
    """One kit nmos PCell placed in the top cell, with its geometry read back."""

    def __init__(self, drawing, fingers, finger_width, length, x, y):
        cell = drawing.transistor(fingers, finger_width, length)
        shift = db.DTrans(x, y)
        drawing.top.insert(db.DCellInstArray(cell.cell_index(), shift))
        self.active = cell.dbbox_per_layer(drawing.layer["Activ"]).transformed(shift)
        columns = [s.dbbox().transformed(shift) for s in cell.each_shape(drawing.layer["Metal1"])]
        poly = [s.dbbox().transformed(shift) for s in cell.each_shape(drawing.layer["GatPoly"])]
        self.columns = sorted(columns, key=lambda b: b.left)
        self.poly = sorted(poly, key=lambda b: b.left)
        if len(self.columns) != fingers + 1 or len(self.poly) != fingers:
            fail("the nmos PCell drew %d columns and %d fingers for %d gates"
                 % (len(self.columns), len(self.poly), fingers))

    def even(self):
        return self.columns[0::2]

    def odd(self):
        return self.columns[1::2]


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("suil_rf")
        self.layer = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.cells = {}

    def box(self, layer, left, bottom, right, top):
        if right - left <= 0 or top - bottom <= 0:
            fail("empty %s box at (%.3f, %.3f)" % (layer, left, bottom))
        self.top.shapes(self.layer[layer]).insert(db.DBox(left, bottom, right, top))

    def label(self, layer, text, area):
        self.box(layer + ".pin", area.left, area.bottom, area.right, area.top)
        self.top.shapes(self.layer[layer + ".text"]).insert(db.DText(text, area.center().x, area.center().y))

    def transistor(self, fingers, finger_width, length):
        key = (fingers, finger_width, length)
        if key not in self.cells:
            params = {"w": "%.4gu" % (finger_width * fingers), "l": "%.4gu" % length, "ng": str(fingers)}
            cell = self.layout.create_cell("nmos", "SG13_dev", params)
            if cell is None:
                fail("the kit library SG13_dev is not loaded (set KLAYOUT_PATH to the kit's klayout folder)")
            self.cells[key] = cell
        return self.cells[key]

    def tap(self, left, bottom, width, height):
        params = {"w": "%.4gu" % width, "l": "%.4gu" % height}
        cell = self.layout.create_cell("ptap1", "SG13_dev", params)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(left, bottom)))

    def via_run(self, layer, left, bottom, right, top, space):
        """Fill a rectangle with a centred array of vias."""
        columns = int((right - left + space) / (VIA + space) + 1e-6)
        rows = int((top - bottom + space) / (VIA + space) + 1e-6)
        if columns < 1 or rows < 1:
            fail("no room for %s in %.3f x %.3f um" % (layer, right - left, top - bottom))
        x0 = (left + right - columns * VIA - (columns - 1) * space) / 2
        y0 = (bottom + top - rows * VIA - (rows - 1) * space) / 2
        for i in range(columns):
            for j in range(rows):
                x = snap(x0 + i * (VIA + space))
                y = snap(y0 + j * (VIA + space))
                self.box(layer, x, y, x + VIA, y + VIA)


def snap(value):
    return round(value / 0.005) * 0.005


def check_sizes():
    for name, device in DEVICES.items():
        fingers = device["fingers"]
        if not isinstance(fingers, int) or fingers < 2 or fingers % 2:
            fail("%s needs an even number of fingers, so both ends of each array are sources" % name)
        finger_width = device["width"] / fingers
        if finger_width < 0.15 or abs(finger_width / 0.005 - round(finger_width / 0.005)) > 1e-6:
            fail("%s finger width %.4f um is off the 5 nm grid or under 0.15 um" % (name, finger_width))
        if finger_width < 0.3 and abs(finger_width / 0.01 - round(finger_width / 0.01)) > 1e-6:
            fail("%s finger width %.4f um under 0.3 um must be a multiple of 10 nm" % (name, finger_width))
        if device["length"] < 0.13:
            fail("%s length %.3f um is under 0.13 um" % (name, device["length"]))
    if DEVICES["MA"]["fingers"] % 4:
        fail("MA needs a multiple of 4 fingers, to split into two even halves")
    if DEVICES["M1"]["fingers"] > MAX_FINGERS or DEVICES["MA"]["fingers"] > 2 * MAX_FINGERS:
        fail("M1 or half of MA has more than %d fingers" % MAX_FINGERS)


def active_width(fingers, length):
    # Active length of the kit's nmos: contact columns of 0.16 um and 0.11 um to each gate
    return fingers * (length + 0.38) + 0.30


def split_even(fingers, parts):
    pairs = fingers // 2
    return [2 * (pairs // parts + (1 if i < pairs % parts else 0)) for i in range(parts)]


def fold_cascode():
    """Choose M2's side arrays and top segments so that the two bands match in length."""
    m1, ma, m2 = DEVICES["M1"], DEVICES["MA"], DEVICES["M2"]
    core = (active_width(m1["fingers"], m1["length"])
            + 2 * active_width(ma["fingers"] // 2, ma["length"]) + 2 * DEVICE_GAP)
    best = None
    for side in range(0, min(m2["fingers"] // 2, MAX_FINGERS) + 1, 2):
        top_fingers = m2["fingers"] - 2 * side
        if top_fingers < 2:
            break
        parts = -(-top_fingers // MAX_FINGERS)
        top = split_even(top_fingers, parts)
        top_length = sum(active_width(n, m2["length"]) for n in top) + (parts - 1) * DEVICE_GAP
        bottom_length = core + (2 * (active_width(side, m2["length"]) + DEVICE_GAP) if side else 0)
        error = abs(top_length - bottom_length)
        if best is None or error < best[0]:
            best = (error, side, top)
    return best[1], best[2]


def gate_bar(drawing, segments, side):
    """Join the fingers of segments by a contacted poly bar below (side -1) or above (+1)."""
    if side < 0:
        edge = min(s.active.bottom for s in segments)
        bar = (edge - GATE_REACH - GATE_BAR, edge - GATE_REACH)
        metal = (bar[1] - GATE_METAL, bar[1])
    else:
        edge = max(s.active.top for s in segments)
        bar = (edge + GATE_REACH, edge + GATE_REACH + GATE_BAR)
        metal = (bar[0], bar[0] + GATE_METAL)
    centres = []
    for segment in segments:
        for finger in segment.poly:
            if side < 0:
                drawing.box("GatPoly", finger.left, bar[1] - 0.01, finger.right, segment.active.bottom)
            else:
                drawing.box("GatPoly", finger.left, segment.active.top, finger.right, bar[0] + 0.01)
            centres.append(finger.center().x)
    drawing.box("GatPoly", centres[0] - 0.15, bar[0], centres[-1] + 0.15, bar[1])
    middle = (bar[0] + bar[1]) / 2
    for x in centres:
        drawing.box("Cont", x - CONTACT / 2, middle - CONTACT / 2, x + CONTACT / 2, middle + CONTACT / 2)
    area = db.DBox(centres[0] - CONTACT / 2 - 0.05, metal[0], centres[-1] + CONTACT / 2 + 0.05, metal[1])
    drawing.box("Metal1", area.left, area.bottom, area.right, area.top)
    return area


def source_pads(drawing, segment, columns):
    """Stack Via1 and Via2 on every listed column, for a Metal3 plate over the active."""
    bottom, top = segment.active.bottom, segment.active.top
    for column in columns:
        x = column.center().x
        drawing.box("Metal1", x - PAD / 2, bottom, x + PAD / 2, top)
        drawing.box("Metal2", x - PAD / 2, bottom, x + PAD / 2, top)
        for via in ("Via1", "Via2"):
            drawing.via_run(via, x - VIA / 2, bottom + VIA_MARGIN, x + VIA / 2, top - VIA_MARGIN, VIA_SPACE)
    return db.DBox(columns[0].center().x - PAD / 2, bottom, columns[-1].center().x + PAD / 2, top)


def drain_strips(drawing, segment, columns, gate, side):
    """Take every listed column out past the gate bar on Metal2 to a bus beyond it.

    The vias sit only at the column end next to the gate bar, and no Metal2 lies over
    the source columns, because a Metal2 plate over the row added about 17 fF from d to x.
    """
    if side > 0:
        via = (segment.active.top - VIA_MARGIN - 2 * VIA - VIA_SPACE, segment.active.top - VIA_MARGIN)
        bus = (gate.top + STRAP_GAP, gate.top + STRAP_GAP + D_BUS)
    else:
        via = (segment.active.bottom + VIA_MARGIN, segment.active.bottom + VIA_MARGIN + 2 * VIA + VIA_SPACE)
        bus = (gate.bottom - STRAP_GAP - D_BUS, gate.bottom - STRAP_GAP)
    for column in columns:
        x = column.center().x
        drawing.box("Metal1", x - PAD / 2, via[0] - 0.05, x + PAD / 2, via[1] + 0.05)
        drawing.via_run("Via1", x - VIA / 2, via[0], x + VIA / 2, via[1], VIA_SPACE)
        drawing.box("Metal2", x - PAD / 2, min(via[0] - 0.05, bus[0]), x + PAD / 2, max(via[1] + 0.05, bus[1]))
    area = db.DBox(columns[0].center().x - PAD / 2, bus[0], columns[-1].center().x + PAD / 2, bus[1])
    drawing.box("Metal2", area.left, area.bottom, area.right, area.top)
    return area


def extend(drawing, columns, y):
    for column in columns:
        drawing.box("Metal1", column.left, min(column.bottom, y), column.right, max(column.top, y))


def draw(drawing):
    m1, ma, m2 = DEVICES["M1"], DEVICES["MA"], DEVICES["M2"]
    m1_width = m1["width"] / m1["fingers"]
    ma_width = ma["width"] / ma["fingers"]
    m2_width = m2["width"] / m2["fingers"]
    side, top_parts = fold_cascode()
    if max(top_parts) > MAX_FINGERS:
        fail("M2 needs more than %d fingers in one segment" % MAX_FINGERS)
    print("suil_rf: M2 as %s fingers over node x and %d at each side" % ("+".join(map(str, top_parts)), side))

    # Place the lower band, every active top at y = 0
    order = []
    if side:
        order.append(("M2", side, m2_width, m2["length"]))
    order += [("MA", ma["fingers"] // 2, ma_width, ma["length"]), ("M1", m1["fingers"], m1_width, m1["length"]),
              ("MA", ma["fingers"] // 2, ma_width, ma["length"])]
    if side:
        order.append(("M2", side, m2_width, m2["length"]))
    lower = []
    x = 0.0
    for name, fingers, finger_width, length in order:
        segment = Segment(drawing, fingers, finger_width, length, x, -finger_width)
        segment.name = name
        lower.append(segment)
        x = segment.active.right + DEVICE_GAP
    lower_width = x - DEVICE_GAP
    main = [s for s in lower if s.name == "M1"][0]
    aux = [s for s in lower if s.name == "MA"]
    sides = [s for s in lower if s.name == "M2"]

    # Place the cascode row above node x, centred on the lower band
    x_bottom = STRAP_GAP
    x_top = x_bottom + X_STRAP
    row_bottom = x_top + STRAP_GAP
    top_length = sum(active_width(n, m2["length"]) for n in top_parts) + (len(top_parts) - 1) * DEVICE_GAP
    x = snap((lower_width - top_length) / 2)
    upper = []
    for fingers in top_parts:
        segment = Segment(drawing, fingers, m2_width, m2["length"], x, row_bottom)
        upper.append(segment)
        x = segment.active.right + DEVICE_GAP

    # Draw node x: M1 and MA drains up, M2 sources to the strap
    drains = main.odd() + [c for s in aux for c in s.odd()]
    sources = [c for s in sides for c in s.even()] + [c for s in upper for c in s.even()]
    extend(drawing, drains + [c for s in sides for c in s.even()], x_bottom + X_STRAP / 2)
    extend(drawing, [c for s in upper for c in s.even()], x_top - X_STRAP / 2)
    x_left = min(c.left for c in drains + sources)
    x_right = max(c.right for c in drains + sources)
    drawing.box("Metal1", x_left, x_bottom, x_right, x_top)

    # Name node x, which is no port, for probes in the extracted netlist
    drawing.top.shapes(drawing.layer["Metal1.text"]).insert(db.DText("x", (x_left + x_right) / 2, (x_bottom + x_top) / 2))

    # Draw node s over M1 and MA on Metal3
    plates = [source_pads(drawing, s, s.even()) for s in [aux[0], main, aux[1]]]
    for plate in plates:
        drawing.box("Metal3", plate.left, plate.bottom, plate.right, plate.top)
    drawing.box("Metal3", plates[0].left, main.active.bottom, plates[2].right, main.active.top)

    # Draw gates gm and ga
    gm = gate_bar(drawing, [main], -1)
    ga_bars = [gate_bar(drawing, [s], -1) for s in aux]
    ga = db.DBox(ga_bars[0].left, ga_bars[0].bottom, ga_bars[1].right, ga_bars[1].top)
    drawing.box("Metal1", ga.left, ga.bottom, ga.right, ga.top)

    # Draw gate vbc and drain d of the cascode row
    vbc = gate_bar(drawing, upper, 1)
    buses = [drain_strips(drawing, s, s.odd(), vbc, 1) for s in upper]
    d = db.DBox(buses[0].left, buses[0].bottom, buses[-1].right, buses[-1].top)
    drawing.box("Metal2", d.left, d.bottom, d.right, d.top)

    # Join the side arrays to d and vbc beside node x
    for segment in sides:
        side_vbc = gate_bar(drawing, [segment], -1)
        side_d = drain_strips(drawing, segment, segment.odd(), side_vbc, -1)
        if segment.active.left < main.active.left:
            edge = min(x_left, d.left, segment.active.left, vbc.left, upper[0].active.left)
            d_outer, d_inner = edge - CONNECTOR_GAP - CONNECTOR, edge - CONNECTOR_GAP
            v_outer, v_inner = d_outer - CONNECTOR_GAP - CONNECTOR, d_outer - CONNECTOR_GAP
            drawing.box("Metal2", d_outer, side_d.bottom, d_inner, d.top)
            drawing.box("Metal2", d_outer, side_d.bottom, side_d.right, side_d.top)
            drawing.box("Metal2", d_outer, d.bottom, d.right, d.top)
            drawing.box("Metal1", v_outer, side_vbc.bottom, v_inner, vbc.top)
            drawing.box("Metal1", v_outer, side_vbc.bottom, side_vbc.right, side_vbc.top)
            drawing.box("Metal1", v_outer, vbc.bottom, vbc.right, vbc.top)
        else:
            edge = max(x_right, d.right, segment.active.right, vbc.right, upper[-1].active.right)
            d_inner, d_outer = edge + CONNECTOR_GAP, edge + CONNECTOR_GAP + CONNECTOR
            v_inner, v_outer = d_outer + CONNECTOR_GAP, d_outer + CONNECTOR_GAP + CONNECTOR
            drawing.box("Metal2", d_inner, side_d.bottom, d_outer, d.top)
            drawing.box("Metal2", side_d.left, side_d.bottom, d_outer, side_d.top)
            drawing.box("Metal2", d.left, d.bottom, d_outer, d.top)
            drawing.box("Metal1", v_inner, side_vbc.bottom, v_outer, vbc.top)
            drawing.box("Metal1", side_vbc.left, side_vbc.bottom, v_outer, side_vbc.top)
            drawing.box("Metal1", vbc.left, vbc.bottom, v_outer, vbc.top)

    # Surround the devices with a substrate ring
    inner = drawing.top.dbbox().enlarged(RING_CLEAR, RING_CLEAR)
    outer = inner.enlarged(RING, RING)
    outer = db.DBox(snap(outer.left), snap(outer.bottom), snap(outer.right), snap(outer.top))
    height = outer.height() - 2 * RING - 2 * RING_CORNER
    drawing.tap(outer.left, outer.bottom, outer.width(), RING)
    drawing.tap(outer.left, outer.top - RING, outer.width(), RING)
    drawing.tap(outer.left, outer.bottom + RING + RING_CORNER, RING, height)
    drawing.tap(outer.right - RING, outer.bottom + RING + RING_CORNER, RING, height)
    for x in (outer.left, outer.right - RING):
        for y in (outer.bottom, outer.top - 2 * RING - RING_CORNER):
            drawing.box("Metal1", x + 0.03, y + 0.03, x + RING - 0.03, y + 2 * RING + RING_CORNER - 0.03)

    # Lead node s out to the lower edge on Metal3
    centre = snap(main.active.center().x)
    exit_left, exit_right = centre - S_EXIT / 2, centre + S_EXIT / 2
    drawing.box("Metal3", exit_left, outer.bottom, exit_right, main.active.top)

    # Label the ports
    drawing.label("Metal1", "gm", db.DBox(gm.center().x - 0.2, gm.bottom, gm.center().x + 0.2, gm.top))
    drawing.label("Metal1", "ga", db.DBox(ga.center().x - 0.2, ga.bottom, ga.center().x + 0.2, ga.top))
    drawing.label("Metal1", "vbc", db.DBox(vbc.center().x - 0.2, vbc.bottom, vbc.center().x + 0.2, vbc.top))
    drawing.label("Metal2", "d", db.DBox(d.center().x - 0.5, d.bottom, d.center().x + 0.5, d.top))
    drawing.label("Metal3", "s", db.DBox(exit_left, outer.bottom, exit_right, outer.bottom + RING))
    drawing.label("Metal1", "vss", db.DBox(outer.left + 2.0, outer.bottom + 0.1, outer.left + 4.0, outer.bottom + RING - 0.1))
    return outer


def write_png(gds, png, outer):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds, "sg13g2", True)
    technology = db.Technology.technology_by_name("sg13g2")
    if technology is not None and technology.eff_layer_properties_file():
        view.load_layer_props(technology.eff_layer_properties_file())
    view.max_hier()
    view.zoom_box(outer.enlarged(1.0, 1.0))
    width = PNG_WIDTH
    height = max(120, int(width * (outer.height() + 2.0) / (outer.width() + 2.0)))
    view.save_image(png, width, height)


def main():
    output = globals().get("output")
    png = globals().get("png")
    if not output:
        fail("give the GDS file with -rd output=build/layout/suil_rf.gds")
    if not output.endswith(".gds"):
        fail("output %s must end in .gds" % output)
    if png is not None and not png.endswith(".png"):
        fail("png %s must end in .png" % png)
    check_sizes()

    # Draw, then write through temporary files so a failed run keeps the old views
    drawing = Drawing()
    outer = draw(drawing)
    print("suil_rf: %.2f x %.2f um" % (outer.width(), outer.height()))
    os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
    drawing.layout.write(output + ".tmp", db.SaveLayoutOptions())
    os.replace(output + ".tmp", output)
    print("suil_rf: wrote %s" % output)

    # Make the committed PNG of the cell (doc/layout/suil_rf.png) when asked
    if png:
        os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)
        write_png(output, png + ".tmp.png", outer)
        os.replace(png + ".tmp.png", png)
        print("suil_rf: wrote %s" % png)


main()
