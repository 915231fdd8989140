# Comla core layout
import os

import pya

# Device sizes and counts, equal to xschem/comla_drv.sch and xschem/comla_out.sch (w, l in um; mh adds its fingers)
SIZES = {
    "comla_drv": {
        "units": 6,
        "cin": (14.6, 14.6),
        "rb": (0.5, 0.97),
        "rf": (2.0, 2.9),
        "cs": (4.9, 4.9),
        "cd": (40.0, 40.0),
        "cdl": (10.0, 10.0),
        "mh": (40.0, 0.13, 8),
        "rp": (0.5, 34.0),
        "rbr": (0.5, 5.8),
        "rd": (0.5, 0.7),
        "ci": (60.0, 60.0),
        "references": 1,
    },
    "comla_out": {
        "groups": 4,
        "units": 4,
        "cc": (2.5, 2.5),
        "rb": (0.5, 5.8),
        "rs": (10.0, 1.2),
        "rg": (2.0, 0.5),
        "co": (10.5, 10.5),
        "cd": (40.0, 40.0),
        "cdl": (10.0, 10.0),
        "mh": (40.0, 0.13, 8),
        "rp": (0.5, 34.0),
        "rbr": (0.5, 5.8),
        "rd": (0.5, 0.7),
        "ci": (60.0, 60.0),
        "references": 1,
    },
}

# Floor plan (um)
UNIT_PITCH = 7.0
GROUP_PITCH = 30.0
STRAP = 4.0  # port straps and bars on TopMetal1 and TopMetal2
REFERENCE_X = 8.5  # reference units either side of CO
IREF_Y = 5.3  # iref line on Metal3, between the collector stacks and the top edge

GRID = 0.005
OUTPUT = os.environ.get("LAYOUT_DIR", "build/layout")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "EXTBlock": (111, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0), "MIM": (36, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# Cut above each metal: size, space, enclosure by the metal below and above
CUTS = {
    "Metal1": ("Via1", 0.19, 0.29, 0.05, 0.05),
    "Metal2": ("Via2", 0.19, 0.29, 0.05, 0.05),
    "Metal3": ("Via3", 0.19, 0.29, 0.05, 0.05),
    "Metal4": ("Via4", 0.19, 0.29, 0.05, 0.05),
    "Metal5": ("TopVia1", 0.42, 0.42, 0.1, 0.42),
    "TopMetal1": ("TopVia2", 0.9, 1.06, 0.5, 0.5),
}


def um(value):
    return f"{value:g}u"


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Box:
    """A rectangle in um."""

    def __init__(self, left, bottom, right, top):
        self.left, self.bottom, self.right, self.top = left, bottom, right, top

    @property
    def x(self):
        return (self.left + self.right) / 2

    @property
    def y(self):
        return (self.bottom + self.top) / 2

    def grown(self, margin):
        return Box(self.left - margin, self.bottom - margin, self.right + margin, self.top + margin)

    def __repr__(self):
        return f"({self.left:g}, {self.bottom:g}; {self.right:g}, {self.top:g})"


class Device:
    """A placed PCell: its merged shapes per layer, in the top cell's um."""

    def __init__(self, sheet, cell, trans):
        self.sheet, self.cell, self.trans = sheet, cell, trans

    def boxes(self, layer):
        layout = self.sheet.layout
        region = pya.Region(self.cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()
        found = []
        for polygon in region.each():
            box = polygon.bbox().to_dtype(layout.dbu).transformed(self.trans)
            found.append(Box(box.left, box.bottom, box.right, box.top))
        return sorted(found, key=lambda box: (box.left, box.bottom))

    def extent(self, layer):
        boxes = self.boxes(layer)
        return Box(min(b.left for b in boxes), min(b.bottom for b in boxes), max(b.right for b in boxes), max(b.top for b in boxes))


class Sheet:
    """One flat cell: PCell instances and drawn shapes."""

    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.name = name
        self.top = self.layout.create_cell(name)
        self.ports = {}

    def device(self, pcell, params, x, y, rotation=0):
        cell = self.layout.create_cell(pcell, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"{self.name}: the kit has no PCell {pcell}")
        trans = pya.DTrans(rotation, False, snap(x), snap(y))
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        return Device(self, cell, trans)

    def measure(self, pcell, params, layer):
        """The extent of one layer of a PCell, in its own um."""
        cell = self.layout.create_cell(pcell, "SG13_dev", params)
        return Device(self, cell, pya.DTrans()).extent(layer)

    def npn(self, x, y):
        return self.device("npn13G2", {"Nx": 1}, x, y)

    def resistor(self, size, x, y, rotation=0):
        w, l = size
        return self.device("rppd", {"w": um(w), "l": um(l), "b": "0"}, x, y, rotation)

    def capacitor(self, size, x, y):
        w, l = size
        return self.device("cmim", {"w": um(w), "l": um(l)}, x, y)

    def rect(self, layer, left, bottom, right, top):
        left, bottom, right, top = (snap(value) for value in (left, bottom, right, top))
        box = pya.DBox(min(left, right), min(bottom, top), max(left, right), max(bottom, top))
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(box)
        return Box(box.left, box.bottom, box.right, box.top)

    def fill(self, layer, box):
        return self.rect(layer, box.left, box.bottom, box.right, box.top)

    def cuts(self, metal, box):
        """Fill box with the cuts from metal to the one above, inside both enclosures."""
        name, size, space, below, above = CUTS[metal]
        inner = box.grown(-max(below, above) - GRID)
        columns = int((inner.right - inner.left + space) / (size + space) + 1e-6)
        rows = int((inner.top - inner.bottom + space) / (size + space) + 1e-6)
        if columns < 1 or rows < 1:
            raise RuntimeError(f"{self.name}: no room for {name} in {box}")
        step = size + space
        x0 = snap(box.x - (columns * step - space) / 2)
        y0 = snap(box.y - (rows * step - space) / 2)
        for column in range(columns):
            for row in range(rows):
                x, y = round(x0 + column * step, 3), round(y0 + row * step, 3)
                self.rect(name, x, y, x + size, y + size)
        return columns * rows

    def stack(self, box, bottom, top):
        """Metal from bottom to top over box, joined by cut arrays."""
        levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
        for level in levels:
            self.fill(level, box)
        for level in levels[:-1]:
            self.cuts(level, box)
        return box

    def label(self, layer, text, x, y, port=True):
        number, _ = LAYERS[layer]
        purpose = 2 if port else 25
        self.top.shapes(self.layout.layer(number, purpose)).insert(pya.DText(text, snap(x), snap(y)))
        if port:
            self.ports[text] = (layer, x, y)

    def edge(self, layer, text, x, y):
        """A port where a bus strap attaches: labelled just inside the edge at y, reported at the edge."""
        self.label(layer, text, x, y - 0.5 if y > 0 else y + 0.5)
        self.ports[text] = (layer, x, y)

    def save(self):
        os.makedirs(OUTPUT, exist_ok=True)
        path = os.path.join(OUTPUT, f"{self.name}.gds")
        self.layout.write(path)
        box = self.top.dbbox()
        print(f"{self.name}: {box.width():.1f} x {box.height():.1f} um, written {path}")
        for text, (layer, x, y) in self.ports.items():
            print(f"  {text:6s} {layer:10s} ({x:8.2f}, {y:6.2f})")
        return path


# Emitter unit

def emitter_unit(sheet, x, collector=True):
    """npn13G2 at (x, 0) with its emitter raised to TopMetal2 and, where asked, its collector to TopMetal1."""
    q = sheet.npn(x, 0)
    metal1 = q.boxes("Metal1")
    top_pad = max(metal1, key=lambda box: box.y)
    base = min(metal1, key=lambda box: box.y)
    emitter = q.boxes("Metal2")[0]

    # Raise the emitter with two TopVia1 and one TopVia2
    sheet.stack(emitter, "Metal2", "Metal5")
    for side in (-1, 1):
        sheet.rect("TopVia1", x + side * 0.21, -0.21, x + side * 0.63, 0.21)
    pad = sheet.rect("TopMetal1", x - 1.05, -0.95, x + 1.05, 0.95)
    sheet.rect("TopVia2", x - 0.45, -0.45, x + 0.45, 0.45)
    bar_bottom = pad.top + 1.64  # TM1.b

    # Raise the collector into the TopMetal1 bar above the emitter pad
    if collector:
        stack = Box(top_pad.left, 2.6, top_pad.right, 4.0)
        sheet.rect("Metal1", top_pad.left, top_pad.bottom, top_pad.right, stack.top)
        sheet.stack(stack, "Metal1", "Metal5")
        for side in (-1, 1):
            sheet.rect("TopVia1", x + side * 0.21, bar_bottom + 0.42, x + side * 0.63, bar_bottom + 0.84)
    return {"q": q, "base": base, "collector": top_pad, "bar_bottom": bar_bottom}


def output_unit(sheet, x, sizes):
    """One output unit at x: emitter unit, RS into the base, RB from the bias line, CC from the group input."""
    unit = emitter_unit(sheet, x)
    base = unit["base"]

    # Turn RS so that its width runs downwards, its EXTBlock 0.31 um clear of the transistor's pSD (EXTB.c)
    w, l = sizes["rs"]
    rs = sheet.resistor(sizes["rs"], x + l / 2, -4.0 - w, rotation=1)
    heads = rs.boxes("Metal1")
    left, right = heads[0], heads[-1]
    sheet.rect("Metal1", left.left, left.top - 0.2, left.right, base.top)
    sheet.rect("Metal1", min(left.left, base.left), base.bottom, max(left.right, base.right), base.top)

    # Stack bb from RS to the CC bottom plate
    bb = sheet.stack(Box(right.left, right.bottom - 1.1, right.left + 0.9, right.bottom + 0.1), "Metal1", "Metal5")

    # Run RB beside RS from bb up to the bias line
    extension = rs.extent("EXTBlock")
    rb = sheet.resistor(sizes["rb"], extension.right + 0.54, bb.bottom + 0.5)
    low, high = sorted(rb.boxes("Metal1"), key=lambda box: box.y)
    sheet.rect("Metal1", bb.right - 0.1, low.bottom, low.right, low.top)
    bias = sheet.rect("Metal1", high.left, high.y - 0.25, high.right, high.y + 0.25)
    sheet.cuts("Metal1", bias)

    # Hang CC under bb, its bottom plate joined to the stack
    cw, cl = sizes["cc"]
    cc = sheet.capacitor(sizes["cc"], x - cw / 2, bb.bottom - 0.3 - cl)
    unit.update(bias=bias, plate=cc.boxes("TopMetal1")[0], bottom=cc.extent("Metal5").bottom)
    return unit


def group(sheet, center, sizes):
    """Output units around center with their collector bar (TopMetal1), emitter bar (TopMetal2) and input bar (TopMetal1)."""
    count = sizes["units"]
    units = [output_unit(sheet, center + (i - (count - 1) / 2) * UNIT_PITCH, sizes) for i in range(count)]
    half = (count - 1) / 2 * UNIT_PITCH + UNIT_PITCH / 2 - 0.2
    bar_bottom = units[0]["bar_bottom"]
    top = bar_bottom + STRAP
    collector = sheet.rect("TopMetal1", center - half, bar_bottom, center + half, top)
    emitter = sheet.rect("TopMetal2", center - half, -0.95, center + half, 1.45)
    sheet.rect("TopMetal2", center - STRAP / 2, -0.95, center + STRAP / 2, top)

    # Merge the implant of neighbouring transistors
    implant = [unit["q"].extent("pSD") for unit in units]
    for a, b in zip(implant, implant[1:]):
        sheet.rect("pSD", a.right - 0.5, a.bottom, b.left + 0.5, a.top)

    # Join the CC top plates into the group input
    plates = [unit["plate"] for unit in units]
    inputs = sheet.rect("TopMetal1", plates[0].left, plates[0].bottom, plates[-1].right, plates[0].top)
    return {"units": units, "center": center, "top": top, "collector": collector, "emitter": emitter,
            "input": inputs, "bottom": min(unit["bottom"] for unit in units)}


# Bias section

def reference(sheet, x, sizes, bias_y, iref_y, suffix=""):
    """Reference unit QR at x: RBR from the bias line into its base (bref), RD from its collector (cref) to iref."""
    unit = emitter_unit(sheet, x, collector=False)
    q, base, collector = unit["q"], unit["base"], unit["collector"]
    implant = q.extent("pSD")

    # Hang RBR under the transistor; the EXTBlock reaches 0.61 um past the body and keeps 0.31 um from pSD
    w, l = sizes["rbr"]
    rbr = sheet.resistor(sizes["rbr"], x - w / 2, implant.bottom - 0.31 - 0.61 - l)
    low, high = sorted(rbr.boxes("Metal1"), key=lambda box: box.y)
    sheet.rect("Metal1", high.left, high.bottom, high.right, base.top)
    sheet.rect("Metal1", base.left, base.bottom, base.right, base.top)
    sheet.label("Metal1", "bref" + suffix, x, (high.top + base.bottom) / 2, port=False)
    pad = sheet.rect("Metal1", low.left, low.y - 0.25, low.right, low.y + 0.25)
    sheet.cuts("Metal1", pad)
    sheet.rect("Metal2", x - 0.3, min(pad.bottom, bias_y) - 0.05, x + 0.3, max(pad.top, bias_y))

    # Lay RD above the collector, clear of the implant, reaching towards the centre
    w, l = sizes["rd"]
    toward = 1 if x <= 0 else -1
    origin = x + l + 0.28 if toward > 0 else x - 0.28
    rd = sheet.resistor(sizes["rd"], origin, implant.top + 0.31 + 0.2, rotation=1)
    heads = rd.boxes("Metal1")
    near, far = (heads[0], heads[-1]) if toward > 0 else (heads[-1], heads[0])
    sheet.rect("Metal1", x - 0.15, collector.bottom, x + 0.15, near.top)
    sheet.rect("Metal1", collector.left, collector.bottom, collector.right, collector.top)
    sheet.label("Metal1", "cref" + suffix, x, (collector.top + near.bottom) / 2, port=False)
    pad = sheet.stack(Box(far.left - 0.1, far.bottom, far.right + 0.1, iref_y + 0.25), "Metal1", "Metal3")
    return {"iref": pad, "implant": implant, "bottom": rbr.extent("EXTBlock").bottom}


def follower(sheet, right, y, sizes):
    """MH with its Activ ending at right, from y up: gate bar below, source bar (bias) and drain bar (vddl) on Metal2."""
    w, l, fingers = sizes["mh"]
    params = {"w": um(w), "l": um(l), "ng": str(fingers)}
    width = sheet.measure("nmos", params, "Activ").right
    mh = sheet.device("nmos", params, right - width, y)
    stripes = mh.boxes("Metal1")
    gates = mh.boxes("GatPoly")
    active = mh.extent("Activ")

    # Join the fingers below the Activ and contact the bar
    poly = sheet.rect("GatPoly", gates[0].left, gates[0].bottom - 0.44, gates[-1].right, gates[0].bottom)
    gate = sheet.rect("Metal1", poly.left, poly.bottom, poly.right, active.bottom - 0.2)
    count = int((poly.right - poly.left - 0.2) / 0.5)
    for i in range(count):
        cx = poly.left + 0.2 + i * 0.5
        sheet.rect("Cont", cx, poly.y - 0.08 - 0.01, cx + 0.16, poly.y + 0.08 - 0.01)

    # Widen each stripe where its Via1 lands: sources low, drains high
    source = sheet.rect("Metal2", active.left, active.bottom + 0.25, active.right, active.bottom + 0.85)
    drain = sheet.rect("Metal2", active.left, active.top - 0.85, active.right, active.top - 0.25)
    for i, stripe in enumerate(stripes):
        bar = source if i % 2 == 0 else drain
        pad = sheet.rect("Metal1", stripe.x - 0.15, bar.bottom + 0.05, stripe.x + 0.15, bar.top - 0.05)
        sheet.cuts("Metal1", pad)
    return {"gate": gate, "source": source, "drain": drain, "active": active}


def tie(sheet, x, y, width):
    """Substrate tie of the given width with its Metal1 centred at (x, y)."""
    ptap = sheet.device("ptap1", {"w": um(width), "l": "0.78u"}, x - width / 2, y - 0.39)
    return ptap.boxes("Metal1")[0]


def bias_end(sheet, sizes, row_left, bias_y, iref_y, top, iref_reach):
    """Follower MH, CDL, RP and CI to the left of the row, with the bias line and the iref line."""
    mh = follower(sheet, row_left - 1.5, bias_y + 4.0, sizes)
    source = mh["source"]
    sheet.rect("Metal2", source.right - 0.6, bias_y - 0.3, source.right, source.top)

    # Take the gate up to the iref line
    gate = mh["gate"]
    pad = sheet.stack(Box(gate.left - 0.1, gate.bottom - 0.6, gate.left + 0.8, gate.top), "Metal1", "Metal3")
    sheet.rect("Metal3", pad.left, pad.bottom, pad.right, iref_y)

    # Place CDL left of the follower, fed from its drain bar
    drain = mh["drain"]
    vddl = Box(mh["active"].left - 1.0 - 1.9, drain.y - 0.95, mh["active"].left - 1.0, drain.y + 0.95)
    sheet.rect("Metal2", vddl.left, drain.bottom, drain.right, drain.top)
    sheet.stack(vddl, "Metal2", "Metal5")
    sheet.cuts("Metal5", vddl)
    cw, cl = sizes["cdl"]
    cdl = sheet.capacitor(sizes["cdl"], vddl.left - 0.3 - 0.6 - cw, top - 0.6 - cl)
    cdl_plate, cdl_metal = cdl.boxes("TopMetal1")[0], cdl.extent("Metal5")
    sheet.rect("TopMetal1", cdl_plate.right - 0.1, vddl.bottom, vddl.right, vddl.top)
    sheet.label("TopMetal1", "vddl", cdl_plate.x, cdl_plate.y)

    # Hang RP from the bias line beside CI
    w, l = sizes["rp"]
    rp = sheet.resistor(sizes["rp"], cdl_metal.left - 1.5 - w, bias_y - 0.28 - l)
    low, high = sorted(rp.boxes("Metal1"), key=lambda box: box.y)
    sheet.cuts("Metal1", sheet.rect("Metal1", high.left, bias_y - 0.25, high.right, bias_y + 0.25))
    sheet.rect("Metal2", high.left, bias_y - 0.3, source.right, bias_y + 0.3)

    # Place CI at the left end: top plate to iref, bottom plate to CDL, RP and the ground rail
    cw, cl = sizes["ci"]
    ci = sheet.capacitor(sizes["ci"], rp.extent("EXTBlock").left - 3.0 - 0.6 - cw, top - 0.6 - cl)
    ci_plate, ci_metal = ci.boxes("TopMetal1")[0], ci.extent("Metal5")
    iref = Box(ci_metal.right + 0.3, ci_plate.top - 1.9, ci_metal.right + 2.2, ci_plate.top)
    sheet.stack(iref, "Metal3", "Metal5")
    sheet.cuts("Metal5", iref)
    sheet.rect("TopMetal1", ci_plate.right - 0.1, iref.bottom, iref.right, iref.top)
    sheet.rect("Metal3", iref.left, iref_y - 0.25, iref_reach, iref_y + 0.25)
    sheet.label("TopMetal1", "iref", ci_plate.x, ci_plate.y)
    sheet.rect("Metal5", ci_metal.right - 0.1, cdl_metal.bottom, cdl_metal.left + 0.1, cdl_metal.bottom + 2.0)
    ground = sheet.stack(Box(ci_metal.right - 0.4, low.bottom - 0.3, ci_metal.right + 1.0, low.top + 0.3), "Metal1", "Metal5")
    sheet.rect("Metal1", ground.right - 0.1, low.bottom, low.right, low.top)
    sheet.rect("Metal5", ground.left, ground.bottom, ground.right, max(ground.top, ci_metal.bottom + 1.0))
    return {"ci": ci_metal, "bias": high.left}


def ground_rail(sheet, rail, west, east, ties):
    """Metal2 rail between the Metal5 plates at west and east, with substrate ties centred at ties."""
    left = sheet.stack(Box(west - 0.4, rail.bottom, west + 1.0, rail.top), "Metal2", "Metal5")
    right = sheet.stack(Box(east - 1.0, rail.bottom, east + 0.4, rail.top), "Metal2", "Metal5")
    sheet.rect("Metal2", left.left, rail.bottom, right.right, rail.top)
    for x in ties:
        metal = tie(sheet, x, rail.y, 6.0)
        sheet.cuts("Metal1", sheet.rect("Metal1", metal.left, rail.bottom, metal.right, rail.top))
    sheet.label("Metal2", "gnd", ties[0], rail.y)


def decoupling(sheet, sizes, left, top):
    """CD with its bottom plate from left, top-aligned: vcc on its top plate."""
    cw, cl = sizes["cd"]
    cd = sheet.capacitor(sizes["cd"], left + 0.6, top - 0.6 - cl)
    plate = cd.boxes("TopMetal1")[0]
    sheet.label("TopMetal1", "vcc", plate.x, plate.y)
    return {"plate": plate, "metal": cd.extent("Metal5")}


# Output stage

def draw_out():
    sizes = SIZES["comla_out"]
    sheet = Sheet("comla_out")
    count = sizes["groups"]
    offset = REFERENCE_X + 2.5 * UNIT_PITCH
    centers = [(i - (count - 1) / 2) * GROUP_PITCH for i in range(count)]
    centers = [c + (offset - GROUP_PITCH / 2) * (1 if c > 0 else -1) for c in centers]
    groups = [group(sheet, c, sizes) for c in centers]
    first, last = groups[0], groups[-1]
    top = first["top"]
    bias_y = first["units"][0]["bias"].y

    # Place the reference units beside the inner groups, emitters on emit2 (and emit3 for a second one)
    references = sizes["references"]
    if references not in (1, 2):
        raise RuntimeError(f"comla_out: the floor plan has room for 1 or 2 reference units, not {references}")
    refs = []
    for n, side in enumerate((-1, 1)[:references], 1):
        x = side * REFERENCE_X
        ref = reference(sheet, x, sizes, bias_y, IREF_Y, str(n) if references > 1 else "")
        neighbour = groups[count // 2 + (side - 1) // 2]
        unit = neighbour["units"][0 if side > 0 else -1]["q"].extent("pSD")
        bar = neighbour["emitter"]
        sheet.rect("TopMetal2", bar.left + 1 if side > 0 else bar.right - 1, bar.bottom, x - side * 1.05, bar.top)
        implant = ref["implant"]
        if side > 0:
            sheet.rect("pSD", implant.right - 0.5, unit.bottom, unit.left + 0.5, unit.top)
        else:
            sheet.rect("pSD", unit.right - 0.5, unit.bottom, implant.left + 0.5, unit.top)
        refs.append(ref)

    # Centre CO: col on its top plate, out raised from its bottom plate to TopMetal2
    cw, cl = sizes["co"]
    co = sheet.capacitor(sizes["co"], -cw / 2, top - STRAP / 2 - 0.01 - cl)
    plate = co.boxes("TopMetal1")[0]
    sheet.rect("TopMetal1", -STRAP / 2, plate.top - 0.1, STRAP / 2, top)
    lower = co.extent("Metal5").bottom
    upper = Box(-1.2, plate.bottom - 1.64 - 2.0, 1.2, plate.bottom - 1.64)
    vias = Box(-1.2, upper.bottom - 1.9, 1.2, upper.bottom)
    sheet.rect("Metal5", -1.2, vias.bottom, 1.2, lower + 0.1)
    sheet.rect("TopMetal1", -1.2, vias.bottom, 1.2, upper.top)
    sheet.cuts("Metal5", vias)
    sheet.cuts("TopMetal1", upper)
    sheet.rect("TopMetal2", -STRAP / 2, vias.bottom, STRAP / 2, top)
    sheet.edge("TopMetal1", "col", 0, top)
    sheet.edge("TopMetal2", "out", 0, top)

    # Label the group ports at the top edge
    for i, g in enumerate(groups, 1):
        sheet.edge("TopMetal1", f"col{i}", g["center"], top)
        sheet.edge("TopMetal2", f"emit{i}", g["center"], top)

    # Join neighbouring group inputs through RG under the CC row, reached by TopMetal1 from each input bar
    stack_top = min(g["bottom"] for g in groups) - 0.3
    stack_bottom = stack_top - 1.9
    w, l = sizes["rg"]
    for a, b in zip(groups, groups[1:]):
        middle = (a["input"].right + b["input"].left) / 2
        rg = sheet.resistor(sizes["rg"], middle + l / 2, stack_bottom + (1.9 - w) / 2, rotation=1)
        heads = rg.boxes("Metal1")
        for side, bar, head in ((-1, a["input"], heads[0]), (1, b["input"], heads[-1])):
            inner, outer = middle + side * 0.82, middle + side * 2.72
            end = bar.left if side > 0 else bar.right
            if side * (end - outer) < 0.7:
                outer = end
            pad = sheet.rect("TopMetal1", inner, stack_bottom, outer, stack_top)
            sheet.rect("TopMetal1", outer, bar.bottom, end, bar.top)
            sheet.rect("TopMetal1", inner, pad.bottom, outer, bar.top)
            via = sheet.stack(Box(pad.x - 0.5, pad.y - 0.5, pad.x + 0.5, pad.y + 0.5), "Metal1", "Metal5")
            sheet.rect("TopVia1", pad.x - 0.21, pad.y - 0.21, pad.x + 0.21, pad.y + 0.21)
            sheet.rect("Metal1", min(head.left, via.left), via.bottom, max(head.right, via.right), via.top)
            sheet.rect("Metal1", head.left, min(head.bottom, via.bottom), head.right, max(head.top, via.top))

    # Run the input stubs down to the bottom edge
    rail = Box(0, stack_bottom - 1.6, 0, stack_bottom - 0.6)
    for i, g in enumerate(groups, 1):
        sheet.rect("TopMetal1", g["center"] - STRAP / 2, rail.bottom, g["center"] + STRAP / 2, g["input"].top)
        sheet.edge("TopMetal1", f"in{i}", g["center"], rail.bottom)

    # Add the bias section, bias line, decoupling and ground rail
    row_left = first["units"][0]["q"].extent("pSD").left
    end = bias_end(sheet, sizes, row_left, bias_y, IREF_Y, top, max(ref["iref"].right for ref in refs))
    bias = sheet.rect("Metal2", end["bias"], bias_y - 0.3, last["units"][-1]["bias"].right + 0.3, bias_y + 0.3)
    sheet.label("Metal2", "bias", first["center"], bias_y, port=False)
    right = max(last["collector"].right, bias.right, last["units"][-1]["q"].extent("pSD").right)
    cd = decoupling(sheet, sizes, right + 2.0, top)
    ground_rail(sheet, rail, end["ci"].right, cd["metal"].left, [g["center"] + side * 8 for g in groups for side in (-1, 1)])
    sheet.save()
    return sheet


# Driver stage

def draw_drv():
    sizes = SIZES["comla_drv"]
    sheet = Sheet("comla_drv")
    count = sizes["units"]
    slots = [(i - count / 2) * UNIT_PITCH for i in range(count + 1)]
    middle = slots[count // 2]
    units = [emitter_unit(sheet, x) for x in slots if x != middle]
    top = units[0]["bar_bottom"] + STRAP
    bias_y = -7.5

    # Put the reference unit in the middle of the row, its emitter on emit
    if sizes["references"] != 1:
        raise RuntimeError(f"comla_drv: the floor plan has room for one reference unit, not {sizes['references']}")
    ref = reference(sheet, middle, sizes, bias_y, IREF_Y)
    implant = [unit["q"].extent("pSD") for unit in units]
    implant.insert(count // 2, ref["implant"])
    for a, b in zip(implant, implant[1:]):
        sheet.rect("pSD", a.right - 0.5, a.bottom, b.left + 0.5, a.top)

    # Bar the collectors (TopMetal1) and emitters (TopMetal2) over the row
    left, right = slots[0] - UNIT_PITCH / 2 + 0.2, slots[-1] + UNIT_PITCH / 2 - 0.2
    collector = sheet.rect("TopMetal1", left, units[0]["bar_bottom"], right, top)
    sheet.rect("TopMetal2", left, -0.95, right, 1.45)
    sheet.rect("TopMetal2", middle - STRAP / 2, -0.95, middle + STRAP / 2, top)
    sheet.edge("TopMetal1", "col", middle, top)
    sheet.edge("TopMetal2", "emit", middle, top)

    # Drop the base strips to the shared base bar
    w, l = sizes["rb"]
    rb_y = ref["implant"].bottom - 0.31 - 0.61 - l
    bar = Box(slots[0] - 0.3, rb_y + l + 0.28 - 0.3, slots[-1] + 0.3, rb_y + l + 0.28 + 0.3)
    sheet.fill("Metal2", bar)
    for unit in units:
        base = unit["base"]
        strip = sheet.rect("Metal1", base.x - 0.3, bar.bottom, base.x + 0.3, base.top)
        sheet.cuts("Metal1", Box(strip.left, bar.bottom, strip.right, bar.top))

    # Feed the base bar through RB from the bias line, beside the reference
    x = middle - UNIT_PITCH / 2
    rb = sheet.resistor(sizes["rb"], x - w / 2, rb_y)
    low, high = sorted(rb.boxes("Metal1"), key=lambda box: box.y)
    sheet.cuts("Metal1", sheet.rect("Metal1", high.left, bar.bottom + 0.05, high.right, bar.top - 0.05))
    pad = sheet.rect("Metal1", low.left, low.y - 0.25, low.right, low.y + 0.25)
    sheet.cuts("Metal1", pad)
    sheet.rect("Metal2", x - 0.3, bias_y, x + 0.3, pad.top)

    # Hang CIN under the row: base on its bottom plate, in on its top plate
    cw, cl = sizes["cin"]
    cin_top = min(bias_y - 0.3, ref["bottom"], rb.extent("EXTBlock").bottom) - 1.0
    cin = sheet.capacitor(sizes["cin"], middle - cw / 2, cin_top - 0.6 - cl)
    cin_plate, cin_metal = cin.boxes("TopMetal1")[0], cin.extent("Metal5")
    feed = middle - UNIT_PITCH * 0.75
    sheet.stack(Box(feed - 0.5, bar.bottom, feed + 0.5, bar.top), "Metal2", "Metal3")
    sheet.rect("Metal3", feed - 0.5, cin_metal.top, feed + 0.5, bar.top)
    sheet.stack(Box(feed - 0.5, cin_metal.top - 0.1, feed + 0.5, cin_metal.top + 1.0), "Metal3", "Metal5")
    rail = Box(0, cin_metal.bottom - 1.6, 0, cin_metal.bottom - 0.6)
    sheet.rect("TopMetal1", middle - STRAP / 2, rail.bottom, middle + STRAP / 2, cin_plate.top)
    sheet.edge("TopMetal1", "in", middle, rail.bottom)

    # Add the bias section and bias line
    row_left = implant[0].left
    end = bias_end(sheet, sizes, row_left, bias_y, IREF_Y, top, ref["iref"].right)
    sheet.rect("Metal2", end["bias"], bias_y - 0.3, middle + 0.3, bias_y + 0.3)
    sheet.label("Metal2", "bias", slots[0], bias_y, port=False)

    # Feed the collector bar from vcc through RF, beside the row
    w, l = sizes["rf"]
    x = implant[-1].right + 1.0
    rf = sheet.resistor(sizes["rf"], x, units[0]["bar_bottom"] + 0.4 - l - 0.43)
    low, high = sorted(rf.boxes("Metal1"), key=lambda box: box.y)
    upper = sheet.stack(Box(x, high.bottom, x + w, high.bottom + 1.9), "Metal1", "Metal5")
    sheet.cuts("Metal5", upper)
    lower = sheet.stack(Box(x, low.top - 1.0 - 1.9, x + w, low.top - 1.0), "Metal1", "Metal5")
    sheet.rect("Metal1", x, lower.bottom, x + w, low.top)
    sheet.cuts("Metal5", lower)

    # Put CS beside RF, its top plate on the collector bar
    cw, cl = sizes["cs"]
    cs = sheet.capacitor(sizes["cs"], x + w + 0.3 + 0.6, top - 0.6 - cl)
    cs_plate, cs_metal = cs.boxes("TopMetal1")[0], cs.extent("Metal5")
    sheet.rect("TopMetal1", collector.right - 0.1, collector.bottom, cs_plate.left + 0.1, collector.top)

    # Close with CD at the right end and the vcc strap from RF under CS
    cd = decoupling(sheet, sizes, cs_metal.right + 0.5, top)
    sheet.rect("Metal5", cs_metal.right - 0.1, cs_metal.bottom, cd["metal"].left + 0.1, cs_metal.bottom + 1.0)
    sheet.rect("TopMetal1", lower.left, lower.bottom, cd["plate"].left + 0.1, lower.top)
    ground_rail(sheet, rail, end["ci"].right, cd["metal"].left, [slots[0], slots[-1]])
    sheet.save()
    return sheet


def main():
    draw_drv()
    draw_out()


main()
