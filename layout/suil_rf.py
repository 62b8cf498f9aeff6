# SUIL RF core layout

import os

import klayout.db as db

# Units of the kit's rfnmos PCell, as in the schematic (um)
# Each unit is one PCell with its own gate ring and guard ring. The kit's RF model gives each
# device a fixed gate resistance besides its fingers' own, so M1 is many small units in parallel.
# M2's strips stay on Metal1 with vias only at their outer ends, because the PCell's Metal2 over
# every strip doubles the coupling from d to x.
DEVICES = {
    "M1": dict(finger_width=1.2, length=0.13, fingers=2, units=24, metal2=True),
    "MA": dict(finger_width=5.0, length=0.13, fingers=2, units=10, metal2=True),
    "M2": dict(finger_width=10.0, length=0.13, fingers=4, units=13, metal2=False),
}

# DC currents at ff_hot with the aux device at code 31 (mA)
# The rf testbench's idle transients at ff_hot on the extracted core put 5.75 mA in the source
# coil at code 0 and 5.96 mA at code 31, and MA is given the difference (make density reruns
# neither).
CURRENT_MA = {"M1": 5.75, "MA": 0.21}
CURRENT_MA["M2"] = CURRENT_MA["M1"] + CURRENT_MA["MA"]

# Kit DC current limits, from its technology LEF
LIMIT_MA_PER_UM = {"Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0}
LIMIT_MA_PER_CUT = 0.4

# Drawing rules and strap sizes (um)
RING_PSD = 0.38     # pSD width of a unit's guard ring, which neighbours share
BUS = 1.2           # source and drain buses between units, on Metal2
GATE_LINE = 1.6     # gate lines on Metal4
X_STRAP = 3.0
S_PLATE = 4.0
D_STRAP = 4.0
STRAP_GAP = 0.8
OUTER_GAP = 1.0
RING = 1.0
VIA = 0.19
VIA_SPACE = 0.22
VIA_STACK_SPACE = 0.29
ENCLOSURE = 0.06
PNG_WIDTH = 1400

LAYERS = {
    "Activ": (1, 0), "Cont": (6, 0),
    "Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0), "Metal2.pin": (10, 2), "Metal2.text": (10, 25),
    "Via2": (29, 0),
    "Metal3": (30, 0), "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
    "Via3": (49, 0),
    "Metal4": (50, 0), "Metal4.pin": (50, 2), "Metal4.text": (50, 25),
}


def fail(message):
    raise RuntimeError("suil_rf.py: " + message)


def snap(value):
    return round(value / 0.005) * 0.005


class Unit:
    """One rfnmos PCell, its strips and rings read back in the top cell's coordinates."""

    def __init__(self, drawing, name, x, y, mirrored):
        device = DEVICES[name]
        cell = drawing.rfnmos(device)
        frame = cell.dbbox()
        self.name = name
        self.width = frame.width()
        self.height = frame.height()
        if mirrored:
            shift = db.DTrans(db.DTrans.M90, x + self.width, y)
        else:
            shift = db.DTrans(x, y)
        drawing.top.insert(db.DCellInstArray(cell.cell_index(), shift))
        self.box = frame.transformed(shift)

        # Gate ring, the Metal1 loop inside the guard ring
        metal1 = list(db.Region(cell.begin_shapes_rec(drawing.layer["Metal1"])).merged().each())
        rings = sorted((p.bbox().to_dtype(drawing.layout.dbu) for p in metal1 if p.holes() > 0),
                       key=lambda b: b.width())
        if len(rings) != 2:
            fail("the rfnmos PCell drew %d Metal1 rings, not a gate ring and a guard ring" % len(rings))
        self.gate_ring = rings[0].transformed(shift)
        self.mirrored = mirrored

        # Strips alternate source and drain from the bottom
        self.metal2 = device["metal2"]
        if self.metal2:
            strips = [s.dbbox() for s in cell.each_shape(drawing.layer["Metal2"])]
        else:
            strips = [p.bbox().to_dtype(drawing.layout.dbu) for p in metal1
                      if p.holes() == 0 and rings[0].contains(p.bbox().to_dtype(drawing.layout.dbu).center())]
        self.strips = sorted((b.transformed(shift) for b in strips), key=lambda b: b.bottom)
        if len(self.strips) != device["fingers"] + 1:
            fail("the rfnmos PCell drew %d strips for %d fingers" % (len(self.strips), device["fingers"]))
        self.sources = self.strips[0::2]
        self.drains = self.strips[1::2]

    def exit_side(self, strip_kind):
        """+1 when the strips of this kind leave to the right."""
        right = 1 if strip_kind == "drain" else -1
        return -right if self.mirrored else right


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

    def rfnmos(self, device):
        key = (device["finger_width"], device["length"], device["fingers"], device["metal2"])
        if key not in self.cells:
            params = {"w": "%.4gu" % (device["finger_width"] * device["fingers"]),
                      "l": "%.4gu" % device["length"], "ng": str(device["fingers"]),
                      "Met2Cont": "Yes" if device["metal2"] else "No"}
            cell = self.layout.create_cell("rfnmos", "SG13_dev", params)
            if cell is None:
                fail("the kit library SG13_dev is not loaded (set KLAYOUT_PATH to the kit's klayout folder)")
            self.cells[key] = cell
        return self.cells[key]

    def tap(self, left, bottom, width, height):
        params = {"w": "%.4gu" % width, "l": "%.4gu" % height}
        cell = self.layout.create_cell("ptap1", "SG13_dev", params)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(left, bottom)))

    def via_run(self, layer, left, bottom, right, top, space=VIA_SPACE):
        """Fill a rectangle with a centred array of vias and return the number of cuts."""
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
        return columns * rows

    def via_stack(self, x, y, top_layer, columns=2):
        """Stack vias from Metal1 up to Metal3 or Metal4 on a pad at (x, y)."""
        half_x = (columns * VIA + (columns - 1) * VIA_STACK_SPACE) / 2 + 0.1
        half_y = VIA / 2 + 0.1
        layers = ["Metal1", "Metal2", "Metal3", "Metal4"]
        for metal in layers[1:layers.index(top_layer) + 1]:
            self.box(metal, snap(x - half_x), snap(y - half_y), snap(x + half_x), snap(y + half_y))
        for via in ["Via1", "Via2", "Via3"][:layers.index(top_layer)]:
            self.via_run(via, x - half_x + 0.1, y - VIA / 2, x + half_x - 0.1, y + VIA / 2, VIA_STACK_SPACE)


class Density:
    """Straps and via arrays that carry bias current, against the kit's DC limits."""

    def __init__(self):
        self.rows = []

    def strap(self, item, layer, width, current):
        self.rows.append((item, layer, "%.2f um" % width, current, width * LIMIT_MA_PER_UM[layer]))

    def vias(self, item, layer, cuts, current):
        self.rows.append((item, layer, "%d cuts" % cuts, current, cuts * LIMIT_MA_PER_CUT))

    def over(self):
        return [row for row in self.rows if row[3] > row[4]]

    def table(self):
        lines = ["| Item | Layer | Width or cuts | Current at ff_hot (mA) | Limit (mA) |",
                 "|---|---|---|---|---|"]
        for item, layer, size, current, limit in self.rows:
            lines.append("| %s | %s | %s | %.3f | %.2f |" % (item, layer, size, current, limit))
        return "\n".join(lines) + "\n"


def check_sizes():
    for name, device in DEVICES.items():
        fingers, width = device["fingers"], device["finger_width"]
        if not isinstance(fingers, int) or fingers < 2 or fingers % 2:
            fail("%s needs an even number of fingers, so both outer strips are sources" % name)
        if fingers > 40:
            fail("%s has %d fingers in a unit, over the rfnmos PCell's 40" % (name, fingers))
        if width < 0.3 or width > 10 or abs(width / 0.005 - round(width / 0.005)) > 1e-6:
            fail("%s finger width %.4f um is off the 5 nm grid or outside 0.3 to 10 um" % (name, width))
        if device["length"] < 0.13:
            fail("%s length %.3f um is under 0.13 um" % (name, device["length"]))
        if not isinstance(device["units"], int) or device["units"] < 1:
            fail("%s needs a whole number of units" % name)
    if DEVICES["M1"]["units"] % 2:
        fail("M1 needs an even number of units, so the row ends on a source bus")


def row_width(drawing, names):
    return sum(drawing.rfnmos(DEVICES[name]).dbbox().width() - RING_PSD for name in names) + RING_PSD


def place_row(drawing, names, x, y):
    """Abut units on their shared guard rings, every other one mirrored, from x."""
    units = []
    for index, name in enumerate(names):
        unit = Unit(drawing, name, x, y, mirrored=index % 2 == 1)
        units.append(unit)
        x = snap(x + unit.width - RING_PSD)
    return units


def gaps(units):
    """Bus centres between units and at both row ends, each with the units beside it."""
    found = []
    for index in range(len(units) + 1):
        if index == 0:
            centre = units[0].box.left + RING_PSD / 2
        elif index == len(units):
            centre = units[-1].box.right - RING_PSD / 2
        else:
            centre = units[index].box.left + RING_PSD / 2
        beside = [u for u in units[max(0, index - 1):index + 1]]
        found.append((snap(centre), beside))
    return found


def strip_currents(unit):
    """Each source and drain strip's current (mA), from the unit's share of its device."""
    device = DEVICES[unit.name]
    per_finger = CURRENT_MA[unit.name] / (device["units"] * device["fingers"])
    return per_finger, 2 * per_finger


def draw_buses(drawing, units, kinds, reach, density, label):
    """Run a Metal2 bus up each gap that the named strip kinds face, from its strips to reach.

    kinds maps each strip kind to the net that its buses carry, and reach gives, for each net,
    the far end of its buses (the strap they land on). Returns each bus as (net, box, current)."""
    buses = []
    for centre, beside in gaps(units):
        facing = []
        for unit in beside:
            side = 1 if centre > unit.box.center().x else -1
            for kind in kinds:
                if unit.exit_side(kind) == side:
                    facing.append((unit, kind))
        if not facing:
            continue
        nets = {kinds[kind] for _, kind in facing}
        if len(nets) != 1:
            fail("gap at x = %.2f faces strips of %s" % (centre, " and ".join(sorted(nets))))
        net = nets.pop()
        left, right = snap(centre - BUS / 2), snap(centre + BUS / 2)
        current = 0.0
        low, high = [], []
        for unit, kind in facing:
            source_current, drain_current = strip_currents(unit)
            strips = unit.drains if kind == "drain" else unit.sources
            for strip in strips:
                outward = centre > unit.box.center().x
                if not unit.metal2:
                    strip = strip_exit(drawing, strip, outward)
                if outward:
                    drawing.box("Metal2", strip.right - 0.01, strip.bottom, right, strip.top)
                else:
                    drawing.box("Metal2", left, strip.bottom, strip.left + 0.01, strip.top)
                current += drain_current if kind == "drain" else source_current
                low.append(strip.bottom)
                high.append(strip.top)
        end = reach[net]
        bottom, top = (min(low), end) if end > max(high) else (end, max(high))
        drawing.box("Metal2", left, bottom, right, top)
        buses.append((net, db.DBox(left, bottom, right, top), current))
    worst = {}
    for net, _, current in buses:
        worst[net] = max(worst.get(net, 0.0), current)
    for net, current in sorted(worst.items()):
        density.strap("%s buses between %s units, the busiest" % (net, label), "Metal2", BUS, current)
    return buses


EXIT_CUTS = 2


def strip_exit(drawing, strip, outward):
    """Via1 cuts at the outer end of a Metal1 strip, under a Metal2 stub; returns the stub."""
    length = EXIT_CUTS * VIA + (EXIT_CUTS - 1) * VIA_SPACE + 2 * 0.05
    middle = strip.center().y
    if outward:
        stub = db.DBox(strip.right - length, middle - 0.1, strip.right, middle + 0.1)
    else:
        stub = db.DBox(strip.left, middle - 0.1, strip.left + length, middle + 0.1)
    drawing.via_run("Via1", stub.left + 0.05, middle - VIA / 2, stub.right - 0.05, middle + VIA / 2)
    drawing.box("Metal2", stub.left, stub.bottom, stub.right, stub.top)
    return stub


def land(drawing, buses, strap, density, item):
    """Join each bus to its strap with a Via2 array, and record the busiest array."""
    worst = None
    for _, bus, current in buses:
        bottom = max(bus.bottom, strap.bottom) + ENCLOSURE
        top = min(bus.top, strap.top) - ENCLOSURE
        cuts = drawing.via_run("Via2", bus.left + ENCLOSURE, bottom, bus.right - ENCLOSURE, top)
        if worst is None or current / cuts > worst[0] / worst[1]:
            worst = (current, cuts)
    density.vias(item, "Via2", worst[1], worst[0])


def lateral(buses, exits, strap_width, density, item, layer):
    """Worst current along a strap fed at the buses' centres and drained at the exits.

    buses: (x, current in) pairs, positive into the strap. exits: (x, current out) pairs."""
    events = sorted([(x, current) for x, current in buses] + [(x, -current) for x, current in exits])
    flowing, worst = 0.0, 0.0
    for _, current in events:
        flowing += current
        worst = max(worst, abs(flowing))
    density.strap(item, layer, strap_width, worst)


def gate_line(drawing, units, side, layer_top=4):
    """Contact each unit's gate ring on its top (side +1) or bottom (-1) edge up to Metal4."""
    centres = []
    for unit in units:
        ring = unit.gate_ring
        y = ring.top - 0.15 if side > 0 else ring.bottom + 0.15
        x = snap(ring.center().x)
        drawing.via_stack(x, y, "Metal4")
        centres.append(y)
    y = centres[0]
    left = min(u.gate_ring.left for u in units)
    right = max(u.gate_ring.right for u in units)
    box = db.DBox(left, snap(y - GATE_LINE / 2), right, snap(y + GATE_LINE / 2))
    drawing.box("Metal4", box.left, box.bottom, box.right, box.top)
    return box


def draw(drawing, density):
    m1, ma, m2 = DEVICES["M1"], DEVICES["MA"], DEVICES["M2"]

    # Place the input row: M1's units, then MA's, on one line of shared guard rings
    input_names = ["M1"] * m1["units"] + ["MA"] * ma["units"]
    s_bottom = 0.0
    s_top = S_PLATE
    row_y = snap(s_top + STRAP_GAP)
    lower = place_row(drawing, input_names, 0.0, row_y)
    row_top = max(u.box.top for u in lower)

    # Place node x's strap above the input row's gate lines, then the cascode row above it
    x_bottom = snap(row_top + STRAP_GAP + GATE_LINE / 2)
    x_top = x_bottom + X_STRAP
    cascode_y = snap(x_top + STRAP_GAP + GATE_LINE / 2)

    # Centre the cascode row on the input row
    main = [u for u in lower if u.name == "M1"]
    aux = [u for u in lower if u.name == "MA"]
    cascode_names = ["M2"] * m2["units"]
    offset = snap((lower[0].box.left + lower[-1].box.right - row_width(drawing, cascode_names)) / 2)
    cascode = place_row(drawing, cascode_names, offset, cascode_y)
    upper_top = max(u.box.top for u in cascode)
    d_bottom = snap(upper_top + STRAP_GAP)
    d_top = d_bottom + D_STRAP

    # Draw the straps of s, x and d on Metal3
    left = min(u.box.left for u in lower + cascode) - BUS / 2
    right = max(u.box.right for u in lower + cascode) + BUS / 2
    s_plate = db.DBox(left, s_bottom, right, s_top)
    x_strap = db.DBox(left, x_bottom, right, x_top)
    d_strap = db.DBox(cascode[0].box.left - BUS / 2, d_bottom, cascode[-1].box.right + BUS / 2, d_top)
    for strap in (s_plate, x_strap, d_strap):
        drawing.box("Metal3", strap.left, strap.bottom, strap.right, strap.top)

    # Draw the buses of the input row down to s and up to x
    reach = {"s": s_plate.center().y, "x": x_strap.center().y}
    lower_buses = draw_buses(drawing, lower, {"source": "s", "drain": "x"}, reach, density, "M1 and MA")
    land(drawing, [b for b in lower_buses if b[0] == "s"], s_plate, density, "s buses onto the s plate")
    land(drawing, [b for b in lower_buses if b[0] == "x"], x_strap, density, "x buses of M1 and MA onto the x strap")

    # Draw the buses of the cascode row down to x and up to d
    reach = {"x": x_strap.center().y, "d": d_strap.center().y}
    upper_buses = draw_buses(drawing, cascode, {"source": "x", "drain": "d"}, reach, density, "M2")
    land(drawing, [b for b in upper_buses if b[0] == "x"], x_strap, density, "x buses of M2 onto the x strap")
    land(drawing, [b for b in upper_buses if b[0] == "d"], d_strap, density, "d buses onto the d strap")

    # Record the strips inside one unit of each device
    for name in ("M1", "MA", "M2"):
        unit = next(u for u in lower + cascode if u.name == name)
        source_current, drain_current = strip_currents(unit)
        if unit.metal2:
            density.strap("%s drain strip leaving its unit" % name, "Metal2", unit.drains[0].height(),
                          drain_current)
            density.vias("%s drain strip onto its Metal2" % name, "Via1",
                         count_cuts(drawing, unit.drains[0]), drain_current)
        else:
            density.strap("%s drain strip, along its length" % name, "Metal1", unit.drains[0].height(),
                          drain_current)
            density.strap("%s drain strip's stub leaving its unit" % name, "Metal2", 0.2, drain_current)
            density.vias("%s drain strip onto its stub" % name, "Via1", EXIT_CUTS, drain_current)

    # Record the current along each strap, fed by its buses and drained at its port
    total = CURRENT_MA["M1"] + CURRENT_MA["MA"]
    centre = snap((main[0].box.left + main[-1].box.right) / 2)
    lateral([(b[1].center().x, b[2]) for b in lower_buses if b[0] == "s"], [(centre, total)],
            s_plate.height(), density, "s plate, to its port at the middle of M1", "Metal3")
    lateral([(b[1].center().x, b[2]) for b in lower_buses if b[0] == "x"],
            [(b[1].center().x, b[2]) for b in upper_buses if b[0] == "x"],
            x_strap.height(), density, "x strap, from the input row to the cascode row", "Metal3")
    lateral([(b[1].center().x, b[2]) for b in upper_buses if b[0] == "d"], [(d_strap.center().x, total)],
            d_strap.height(), density, "d strap, to its port at the middle", "Metal3")

    # Draw the gate lines on Metal4: gm and ga above the input row, vbc below the cascode row
    gm = gate_line(drawing, main, 1)
    ga = gate_line(drawing, aux, 1)
    vbc = gate_line(drawing, cascode, -1)

    # Label node x as a port at the strap's west end, where its resonating coil joins it
    drawing.label("Metal3", "x", db.DBox(x_strap.left, x_strap.bottom, x_strap.left + 2.0, x_strap.top))

    # Surround the rows with a substrate ring, and join the guard rings to it
    inner = drawing.top.dbbox().enlarged(OUTER_GAP, OUTER_GAP)
    outer = inner.enlarged(RING, RING)
    outer = db.DBox(snap(outer.left), snap(outer.bottom), snap(outer.right), snap(outer.top))
    height = outer.height() - 2 * RING - 0.8
    drawing.tap(outer.left, outer.bottom, outer.width(), RING)
    drawing.tap(outer.left, outer.top - RING, outer.width(), RING)
    drawing.tap(outer.left, outer.bottom + RING + 0.4, RING, height)
    drawing.tap(outer.right - RING, outer.bottom + RING + 0.4, RING, height)
    for x in (outer.left, outer.right - RING):
        for y in (outer.bottom, outer.top - 2 * RING - 0.4):
            drawing.box("Metal1", x + 0.03, y + 0.03, x + RING - 0.03, y + 2 * RING + 0.4 - 0.03)
    for row in (lower, cascode):
        first, last = row[0].box, row[-1].box
        middle = snap(first.center().y)
        drawing.box("Metal1", outer.left + 0.5, middle - 0.5, first.left + 0.3, middle + 0.5)
        drawing.box("Metal1", last.right - 0.3, middle - 0.5, outer.right - 0.5, middle + 0.5)

    # Lead s down to the ring's edge at the middle, and label the ports
    drawing.box("Metal3", centre - 2.0, outer.bottom, centre + 2.0, s_plate.top)
    drawing.label("Metal3", "s", db.DBox(centre - 2.0, outer.bottom, centre + 2.0, outer.bottom + RING))
    drawing.label("Metal3", "d", db.DBox(d_strap.center().x - 1.0, d_strap.bottom, d_strap.center().x + 1.0, d_strap.top))
    drawing.label("Metal4", "gm", db.DBox(gm.center().x - 0.5, gm.bottom, gm.center().x + 0.5, gm.top))
    drawing.label("Metal4", "ga", db.DBox(ga.center().x - 0.5, ga.bottom, ga.center().x + 0.5, ga.top))
    drawing.label("Metal4", "vbc", db.DBox(vbc.center().x - 0.5, vbc.bottom, vbc.center().x + 0.5, vbc.top))
    drawing.label("Metal1", "vss", db.DBox(outer.left + 2.0, outer.bottom + 0.1, outer.left + 4.0, outer.bottom + RING - 0.1))
    return outer


def count_cuts(drawing, strip):
    """Via1 cuts under one Metal2 strip of a placed unit."""
    region = db.Region(drawing.top.begin_shapes_rec(drawing.layer["Via1"]))
    area = db.Region(strip.to_itype(drawing.layout.dbu))
    return region.interacting(area).count()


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
    table = globals().get("density")
    if not output:
        fail("give the GDS file with -rd output=build/layout/suil_rf.gds")
    if not output.endswith(".gds"):
        fail("output %s must end in .gds" % output)
    if png is not None and not png.endswith(".png"):
        fail("png %s must end in .png" % png)
    if table is not None and not table.endswith(".md"):
        fail("density %s must end in .md" % table)
    check_sizes()

    # Draw, then write through temporary files so a failed run keeps the old views
    drawing = Drawing()
    density = Density()
    outer = draw(drawing, density)
    print("suil_rf: %.2f x %.2f um" % (outer.width(), outer.height()))
    print("suil_rf: current density at ff_hot, code 31")
    print(density.table(), end="")
    over = density.over()
    if over:
        fail("over the kit's DC limit: " + "; ".join("%s (%.3f mA, limit %.2f mA)" % (row[0], row[3], row[4])
                                                      for row in over))
    os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
    drawing.layout.write(output + ".tmp", db.SaveLayoutOptions())
    os.replace(output + ".tmp", output)
    print("suil_rf: wrote %s" % output)

    # Write the current density table and the committed PNG when asked
    if table:
        os.makedirs(os.path.dirname(os.path.abspath(table)), exist_ok=True)
        with open(table + ".tmp", "w") as handle:
            handle.write(density.table())
        os.replace(table + ".tmp", table)
        print("suil_rf: wrote %s" % table)
    if png:
        os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)
        write_png(output, png + ".tmp.png", outer)
        os.replace(png + ".tmp.png", png)
        print("suil_rf: wrote %s" % png)


main()
