# Comla core layout
import math
import os

import pya

# Device sizes and counts, equal to xschem/comla_drv.sch and xschem/comla_out.sch (w, l in um; MOS adds fingers)
RF = {
    "comla_drv": {
        "units": 6,
        "cin": (5.5, 12.15),
        "rb": (0.5, 5.8),
        "cd": (40.0, 40.0),
        "csn": (70.0, 48.0),
        "rsn": (8.5, 0.5),
    },
    "comla_out": {
        "groups": 4,
        "units": 4,
        "cc": (2.26, 2.26),
        "rb": (0.5, 5.8),
        "rs": (20.0, 0.65),
        "rs_pieces": 2,
        "rg": (4.0, 0.5),
        "co": (10.74, 10.74),
        "cd": (40.0, 40.0),
        "csn": (70.0, 48.0),
        "rsn": (8.5, 0.5),
    },
}

# Bias section sizes, alike in both stages apart from the number of
# reference units
BIAS_SECTION = {
    "mh": (40.0, 0.13, 8),
    "rp": (0.5, 34.0),
    "rbr": (0.5, 5.8),
    "md": (2400.0, 0.13, 240),
    "ci": (60.0, 60.0),
    "rz": (4.0, 1.1),
    "mpc": (2.0, 0.45, 1),
    "rpu": (0.5, 96.0),
    "mc": (20.0, 0.13, 4),
    "mnc": (2.0, 0.13, 1),
    "rt1": (0.5, 58.0),
    "rt2": (0.5, 154.0),
    "rd": (0.5, 194.0),
    "mpa": (1.0, 0.5, 1),
    "mpb": (1.0, 0.5, 1),
    "mna": (0.5, 2.0, 1),
    "mnb": (0.5, 2.0, 1),
    "cdl": (10.0, 10.0),
}

# Back-off switches of the switched reference units and their decoder
BACKOFF = {
    "ms": (20.0, 0.13, 4),
    "mg": (2.0, 0.13, 1),
    "mnp": (2.0, 0.13, 1),
    "mnn": (2.0, 0.13, 1),
    "mip": (2.0, 0.13, 1),
    "min": (2.0, 0.13, 1),
}

BIAS = {
    "comla_drv": {**BIAS_SECTION, "references": 1, "switched": 0},
    "comla_out": {**BIAS_SECTION, **BACKOFF, "references": 2, "switched": 2},
}

# Floor plan (um)
UNIT_PITCH = 7.0
STRAP = 4.0  # port stubs on TopMetal1 and TopMetal2
# Band between the emitter and collector stacks of a row, free on Metal3 to Metal5. Its foot keeps 0.24 um
# (Mn.e, beside a line wider than 0.39 um over a run of more than 1 um) above the emitter stacks, which end at
# y = 0.77, since a channel wire runs past the stacks of the units that it crosses.
CHANNEL = (1.01, 1.8)
GROUND_STRAP = 6.0  # width of the strap under the ground rail, out to CD and RSN

GRID = 0.005
OUTPUT = os.environ.get("LAYOUT_DIR", "build/layout")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "EXTBlock": (111, 0),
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

    @property
    def width(self):
        return self.right - self.left

    @property
    def height(self):
        return self.top - self.bottom

    def grown(self, margin):
        return Box(self.left - margin, self.bottom - margin, self.right + margin, self.top + margin)

    def __repr__(self):
        return f"({self.left:g}, {self.bottom:g}; {self.right:g}, {self.top:g})"


def around(x, y, width, height):
    return Box(x - width / 2, y - height / 2, x + width / 2, y + height / 2)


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


def merge_implant(sheet, units):
    """Join the pSD of neighbouring transistors, so that no narrow gap is left between them."""
    implant = sorted((unit["q"].extent("pSD") for unit in units), key=lambda box: box.left)
    for a, b in zip(implant, implant[1:]):
        sheet.rect("pSD", a.right - 0.5, max(a.bottom, b.bottom), b.left + 0.5, min(a.top, b.top))


# Emitter unit

def emitter_unit(sheet, x, in_row=True):
    """npn13G2 at (x, 0) with its emitter raised to TopMetal1.

    in_row: the unit stands under the row's bars, so its emitter joins the TopMetal2 emitter bar through a TopVia2
    and its collector rises into the TopMetal1 collector bar. A reference unit stands outside the bars and takes
    neither (TV2.d: every TopVia2 lies 0.5 um inside TopMetal2).
    """
    q = sheet.npn(x, 0)
    metal1 = q.boxes("Metal1")
    top_pad = max(metal1, key=lambda box: box.y)
    base = min(metal1, key=lambda box: box.y)
    emitter = q.boxes("Metal2")[0]

    # Raise the emitter with two TopVia1, and with one TopVia2 into the emitter bar
    sheet.stack(emitter, "Metal2", "Metal5")
    for side in (-1, 1):
        sheet.rect("TopVia1", x + side * 0.21, -0.21, x + side * 0.63, 0.21)
    pad = sheet.rect("TopMetal1", x - 1.05, -0.95, x + 1.05, 0.95)
    if in_row:
        sheet.rect("TopVia2", x - 0.45, -0.45, x + 0.45, 0.45)
    bar_bottom = pad.top + 1.64  # TM1.b

    # Raise the collector into the TopMetal1 bar above the emitter pad
    if in_row:
        stack = Box(top_pad.left, 2.6, top_pad.right, 4.0)
        sheet.rect("Metal1", top_pad.left, top_pad.bottom, top_pad.right, stack.top)
        sheet.stack(stack, "Metal1", "Metal5")
        for side in (-1, 1):
            sheet.rect("TopVia1", x + side * 0.21, bar_bottom + 0.42, x + side * 0.63, bar_bottom + 0.84)
    return {"q": q, "x": x, "base": base, "collector": top_pad, "emitter": emitter, "bar_bottom": bar_bottom}


def row_bars(sheet, units, reach=1.2):
    """Collector bar (TopMetal1) and emitter bar (TopMetal2) over units, ending reach past the outer ones."""
    left = min(unit["x"] for unit in units) - reach
    right = max(unit["x"] for unit in units) + reach
    bar_bottom = units[0]["bar_bottom"]
    top = bar_bottom + STRAP
    collector = sheet.rect("TopMetal1", left, bar_bottom, right, top)
    emitter = sheet.rect("TopMetal2", left, -0.95, right, 1.45)
    return collector, emitter, top


def emitter_stub(sheet, x, top):
    """TopMetal2 stub from the emitter bar to the top edge at x."""
    return sheet.rect("TopMetal2", x - STRAP / 2, -0.95, x + STRAP / 2, top)


def channel_tap(sheet, unit, metal):
    """Join a unit's emitter stack to a wire on metal in the channel above it."""
    emitter = unit["emitter"]
    sheet.rect(metal, emitter.left, emitter.top - 0.3, emitter.right, CHANNEL[1])


# Output unit

def output_unit(sheet, x, sizes):
    """One output unit at x: emitter unit, RS into the base, RB from the bias line, CC from the group input."""
    unit = emitter_unit(sheet, x)
    base = unit["base"]
    w, l = sizes["rs"]
    pieces = sizes["rs_pieces"]
    height = w / pieces
    top = -4.0

    # Turn the RS pieces so that their width runs downwards, mirrored about x, base heads outside
    heads = []
    if pieces == 1:
        rs = sheet.resistor((height, l), x + l / 2, top - height, rotation=1)
        outer, inner = rs.boxes("Metal1")[0], rs.boxes("Metal1")[-1]
        heads.append((outer, inner))
        extension = rs.extent("EXTBlock")
    elif pieces == 2:
        span = l + 2 * 0.61
        gap = 0.3
        left = sheet.resistor((height, l), x - gap / 2 - 0.61, top - height, rotation=1)
        right = sheet.resistor((height, l), x + gap / 2 + 0.61 + l, top - height, rotation=1)
        a, b = left.boxes("Metal1"), right.boxes("Metal1")
        heads.append((a[0], a[-1]))
        heads.append((b[-1], b[0]))
        extension = Box(x - gap / 2 - span, top - height - 0.2, x + gap / 2 + span, top + 0.2)
        sheet.fill("EXTBlock", extension)
        sheet.rect("pSD", extension.left + 0.02, top - height - 0.18, extension.right - 0.02, top + 0.18)
    else:
        raise RuntimeError(f"{sheet.name}: RS is drawn in one or two pieces, not {pieces}")

    # Take the base heads up to the base strip
    for outer, _ in heads:
        sheet.rect("Metal1", outer.left, outer.top - 0.2, outer.right, base.top)
    reach = Box(min(h[0].left for h in heads), base.bottom, max(h[0].right for h in heads), base.top)
    sheet.rect("Metal1", min(reach.left, base.left), base.bottom, max(reach.right, base.right), base.top)

    # Join the inner heads at their foot into the bb stack
    inner_left = min(h[1].left for h in heads)
    inner_right = max(h[1].right for h in heads)
    foot = min(h[1].bottom for h in heads)
    if pieces == 2:
        sheet.rect("Metal1", inner_left, foot, inner_right, foot + 1.0)
        bb = sheet.stack(Box(x - 0.45, foot - 1.1, x + 0.45, foot + 0.1), "Metal1", "Metal5")
        sheet.rect("Metal1", min(inner_left, bb.left), bb.top - 0.5, max(inner_right, bb.right), foot + 1.0)
    else:
        bb = sheet.stack(Box(inner_left, foot - 1.1, inner_left + 0.9, foot + 0.1), "Metal1", "Metal5")

    # Run RB beside RS from bb up to the bias line
    rb = sheet.resistor(sizes["rb"], extension.right + 0.54, bb.bottom + 0.5)
    low, high = sorted(rb.boxes("Metal1"), key=lambda box: box.y)
    sheet.rect("Metal1", bb.right - 0.1, low.bottom, low.right, low.top)
    sheet.rect("Metal1", bb.right - 0.1, bb.bottom, low.left + 0.1, low.top)
    bias = sheet.rect("Metal1", high.left, high.y - 0.25, high.right, high.y + 0.25)
    sheet.cuts("Metal1", bias)

    # Hang CC under bb, its bottom plate joined to the stack
    cw, cl = sizes["cc"]
    cc = sheet.capacitor(sizes["cc"], x - cw / 2, bb.bottom - 0.3 - cl)
    unit.update(bias=bias, plate=cc.boxes("TopMetal1")[0], bottom=cc.extent("Metal5").bottom,
                right=rb.extent("EXTBlock").right, left=min(extension.left, x - cw / 2 - 0.6))
    return unit


def output_group(sheet, center, sizes):
    """Output units around center with their collector, emitter and input bars."""
    count = sizes["units"]
    units = [output_unit(sheet, center + (i - (count - 1) / 2) * UNIT_PITCH, sizes) for i in range(count)]
    collector, emitter, top = row_bars(sheet, units)
    emitter_stub(sheet, center, top)

    # Join the CC top plates into the group input, widened below the plates to the TopMetal1 width
    plates = [unit["plate"] for unit in units]
    inputs = sheet.rect("TopMetal1", plates[0].left, plates[0].top - 1.9, plates[-1].right, plates[0].top)
    return {"units": units, "center": center, "top": top, "collector": collector, "emitter": emitter,
            "input": inputs, "bottom": min(unit["bottom"] for unit in units)}


def output_coupler(sheet, sizes, top, inner):
    """CO in the centre gap: col on its top plate at the top edge, out raised from its bottom plate to TopMetal2."""
    cw, cl = sizes["co"]
    co = sheet.capacitor(sizes["co"], -cw / 2, top - STRAP / 2 - 0.01 - cl)
    plate = co.boxes("TopMetal1")[0]
    metal5 = co.extent("Metal5")
    if metal5.right + 0.21 > inner:
        raise RuntimeError(f"comla_out: CO ({metal5}) does not fit the centre gap (inner units at +-{inner:g})")
    sheet.rect("TopMetal1", -STRAP / 2, plate.top - 0.1, STRAP / 2, top)
    upper = Box(-1.2, plate.bottom - 1.64 - 2.0, 1.2, plate.bottom - 1.64)
    vias = Box(-1.2, upper.bottom - 1.9, 1.2, upper.bottom)
    sheet.rect("Metal5", -1.2, vias.bottom, 1.2, metal5.bottom + 0.1)
    sheet.rect("TopMetal1", -1.2, vias.bottom, 1.2, upper.top)
    sheet.cuts("Metal5", vias)
    sheet.cuts("TopMetal1", upper)
    sheet.rect("TopMetal2", -STRAP / 2, vias.bottom, STRAP / 2, top)
    sheet.edge("TopMetal1", "col", 0, top)
    sheet.edge("TopMetal2", "out", 0, top)
    return Box(metal5.left, vias.bottom, metal5.right, top)


def group_links(sheet, groups, sizes, stack_top):
    """RG between neighbouring group inputs, under the CC row, reached by TopMetal1 from each input bar."""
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
    return stack_bottom


# Driver unit

def driver_unit(sheet, x, sizes):
    """One driver emitter at x: CIN right under its base, RB under CIN from the base to the bias line."""
    unit = emitter_unit(sheet, x)
    base = unit["base"]

    # Raise the base into the CIN bottom plate just under the transistor
    top = -4.0
    stack = sheet.stack(Box(x - 0.45, top - 0.9, x + 0.45, top), "Metal1", "Metal5")
    sheet.fill("Metal1", Box(min(stack.left, base.left), base.bottom, max(stack.right, base.right), base.top))
    sheet.rect("Metal1", stack.left, stack.top - 0.1, stack.right, base.top)
    cw, cl = sizes["cin"]
    cin = sheet.capacitor(sizes["cin"], x - cw / 2, stack.bottom + 0.3 - 0.6 - cl)
    metal5 = cin.extent("Metal5")

    # Feed the base from RB under CIN through a Metal2 strip below the plate
    w, l = sizes["rb"]
    rb = sheet.resistor(sizes["rb"], x - w / 2, metal5.bottom - 1.0 - l)
    low, high = sorted(rb.boxes("Metal1"), key=lambda box: box.y)
    head = sheet.rect("Metal1", high.left, high.y - 0.25, high.right, high.y + 0.25)
    sheet.cuts("Metal1", head)
    feed = sheet.rect("Metal2", x - 0.3, head.bottom - 0.05, x + 0.3, stack.y)
    bias = sheet.rect("Metal1", low.left, low.y - 0.25, low.right, low.y + 0.25)
    sheet.cuts("Metal1", bias)
    unit.update(bias=bias, plate=cin.boxes("TopMetal1")[0], cin=metal5, feed=feed,
                right=max(metal5.right, rb.extent("EXTBlock").right), bottom=rb.extent("EXTBlock").bottom)
    return unit


# Bias section: follower MH, RP, reference units with RBR, MD, CI and RZ, the power-down clamp, the vddl detector, CDL
#
# The section lies left of the row. Its small devices stand in one line under a channel of Metal2 tracks, one a net,
# which every terminal reaches by a Metal3 riser. The MD rows and CI stand above the channel, and the ground rail
# runs under the line.

TRACKS = ["gnd", "vddl", "bias", "clamp", "ready", "na", "sense", "vbe", "iref"]  # bottom to top; iref is on top for the MD rows
BACKOFF_TRACKS = ["sw3", "sw4", "off3", "off4", "nor", "bo0", "bo1"]  # go under iref where a stage has switched units
TRACK_PITCH = 1.0
RESISTOR_PIECE = 50.0  # longest straight piece of a folded rppd
RESISTOR_PITCH = 1.4
MD_BLOCK = 30  # fingers per MD block, drawn at the schematic's finger width
MD_COLUMNS = 4  # MD blocks per row
SWITCHED_RISER = 2.5  # the sw riser of a switched reference unit, right of the unit


def gate_bar(sheet, device, below=True):
    """Join a MOS device's gates by a poly bar outside its Activ, with a contacted Metal1 bar over it."""
    gates = device.boxes("GatPoly")
    active = device.extent("Activ")
    left, right = gates[0].left, gates[-1].right
    if right - left < 0.5:
        left, right = (left + right) / 2 - 0.25, (left + right) / 2 + 0.25
    if below:
        sheet.rect("GatPoly", gates[0].left, gates[0].bottom - 0.5, gates[-1].right, gates[0].bottom)
        poly = sheet.rect("GatPoly", left, gates[0].bottom - 0.5, right, gates[0].bottom - 0.06)
        metal = sheet.rect("Metal1", poly.left, poly.bottom, poly.right, active.bottom - 0.2)
    else:
        sheet.rect("GatPoly", gates[0].left, gates[0].top, gates[-1].right, gates[0].top + 0.5)
        poly = sheet.rect("GatPoly", left, gates[0].top + 0.06, right, gates[0].top + 0.5)
        metal = sheet.rect("Metal1", poly.left, active.top + 0.2, poly.right, poly.top)
    count = max(1, int((poly.right - poly.left - 0.2) / 0.5))
    for i in range(count):
        cx = poly.left + 0.2 + i * 0.5 if count > 1 else poly.x - 0.08
        sheet.rect("Cont", cx, poly.y - 0.08, cx + 0.16, poly.y + 0.08)
    return metal


def channel_bars(sheet, device, lower_stripes, upper_stripes):
    """Metal2 bars across a MOS device's Activ, low and high, each joined by Via1 to the stripes it owns."""
    stripes = device.boxes("Metal1")
    active = device.extent("Activ")
    lower = sheet.rect("Metal2", active.left, active.bottom + 0.25, active.right, active.bottom + 0.85)
    upper = sheet.rect("Metal2", active.left, active.top - 0.85, active.right, active.top - 0.25)
    for bar, owned in ((lower, lower_stripes), (upper, upper_stripes)):
        for i in owned:
            stripe = stripes[i]
            pad = sheet.rect("Metal1", stripe.x - 0.15, bar.bottom + 0.05, stripe.x + 0.15, bar.top - 0.05)
            sheet.cuts("Metal1", pad)
    return lower, upper, stripes


def mos(sheet, pcell, size, x, y):
    """A MOS PCell with its Activ's lower left corner at (x, y)."""
    w, l, fingers = size
    params = {"w": um(w), "l": um(l), "ng": str(fingers)}
    origin = sheet.measure(pcell, params, "Activ")
    return sheet.device(pcell, params, x - origin.left, y - origin.bottom)


def tie(sheet, x, y, width):
    """Substrate tie of the given width with its Metal1 centred at (x, y)."""
    ptap = sheet.device("ptap1", {"w": um(width), "l": "0.78u"}, x - width / 2, y - 0.39)
    return ptap.boxes("Metal1")[0]


def dot(sheet, x, y, bottom, top, size=0.6):
    """A small via stack at (x, y) from metal bottom to metal top."""
    return sheet.stack(around(x, y, size, size), bottom, top)


def via2(sheet, x, y):
    """One Via2 cut centred on the grid point nearest (x, y)."""
    x, y = snap(x), snap(y)
    return sheet.rect("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


class Channel:
    """Metal2 tracks of the bias section, one a net, and the Metal3 risers that reach them."""

    def __init__(self, sheet, bottom, tracks=TRACKS):
        self.sheet = sheet
        self.y = {net: bottom + i * TRACK_PITCH for i, net in enumerate(tracks)}
        self.top = self.y[tracks[-1]] + 0.25
        self.reach = {net: [] for net in tracks}
        self.metal3 = []

    def clash(self, box, net):
        """The first Metal3 shape of another net that comes too near box, or None."""
        for other, owner in self.metal3:
            if owner != net and box.left < other.right + 0.21 and other.left < box.right + 0.21 \
                    and box.bottom < other.top + 0.21 and other.bottom < box.top + 0.21:
                return other, owner
        return None

    def claim(self, box, net):
        """Record a Metal3 shape, refusing one that comes too near another net's."""
        found = self.clash(box, net)
        if found:
            raise RuntimeError(f"{self.sheet.name}: Metal3 of {net} at {box} meets that of {found[1]} at {found[0]}")
        self.metal3.append((box, net))

    def riser(self, net, x, y, align=False):
        """Metal3 from a Metal3 point at (x, y) to the net's track, with a Via2 on the track.

        With align, a riser that starts on a wide shape moves onto a nearby riser of its net, so that their cuts
        coincide.
        """
        track = self.y[net]
        if align:
            x = next((other for other in self.reach[net] if abs(other - x) < 0.8), x)
        box = self.sheet.rect("Metal3", x - 0.2, min(y, track) - 0.2, x + 0.2, max(y, track) + 0.2)
        self.claim(box, net)
        via2(self.sheet, x, track)
        self.reach[net].append(x)
        return box

    def lead(self, net, metal1, y, column):
        """From a Metal1 shape at height y by Metal2 to column, then a riser to the net's track."""
        pad = self.sheet.rect("Metal1", metal1.x - 0.15, y - 0.2, metal1.x + 0.15, y + 0.2)
        self.sheet.cuts("Metal1", pad)
        self.sheet.rect("Metal2", min(pad.left, column - 0.25) - 0.05, y - 0.2, max(pad.right, column + 0.25) + 0.05, y + 0.2)
        self.claim(around(column, y, 0.4, 0.4), net)
        via2(self.sheet, column, y)
        return self.riser(net, column, y)

    def pin(self, net, x, y, size=0.46):
        """A via stack from Metal1 to Metal3 at (x, y), then a riser."""
        self.claim(around(x, y, size, size), net)
        dot(self.sheet, x, y, "Metal1", "Metal3", size)
        return self.riser(net, x, y)

    def close(self, extent=(), ports=()):
        """Draw each track over the risers that reach it, with a pin label on the tracks named in ports."""
        for net, xs in self.reach.items():
            xs = xs + [x for n, x in extent if n == net]
            if xs:
                self.sheet.rect("Metal2", min(xs) - 0.4, self.y[net] - 0.25, max(xs) + 0.4, self.y[net] + 0.25)
                self.sheet.label("Metal2", net, min(xs), self.y[net], port=net in ports)


def transistor(channel, pcell, size, right, top, nets):
    """A MOS hung from top with its right-hand columns ending at right.

    nets are those of the even stripes, the odd stripes and the gate. The stripes leave to a column on either side
    and the gate to a second column on the right. Returns the device and the left edge of its columns.
    """
    sheet = channel.sheet
    w, l, fingers = size
    params = {"w": um(w), "l": um(l), "ng": str(fingers)}
    shape = sheet.measure(pcell, params, "Activ")
    x = right - 2.1 - shape.width
    device = mos(sheet, pcell, size, x, top - shape.height)
    active = device.extent("Activ")
    stripes = device.boxes("Metal1")
    even, odd, gate_net = nets
    if active.height >= 1.9:
        lower, upper, _ = channel_bars(sheet, device, range(0, len(stripes), 2), range(1, len(stripes), 2))
        sheet.rect("Metal2", active.left - 1.15, upper.bottom, active.left, upper.top)
        sheet.rect("Metal2", active.right, lower.bottom, active.right + 1.15, lower.top)
        for column, y, net in ((active.left - 0.9, upper.y, odd), (active.right + 0.9, lower.y, even)):
            channel.claim(around(column, y, 0.4, 0.4), net)
            via2(sheet, column, y)
            channel.riser(net, column, y)
    else:
        channel.lead(even, stripes[0], active.y, active.left - 0.9)
        channel.lead(odd, stripes[1], active.y, active.right + 0.9)
    gate = gate_bar(sheet, device)
    channel.lead(gate_net, gate, gate.y, active.right + 1.7)
    return device, active.left - 1.3


def well_tie(channel, net, x, y):
    """An ntap1 centred at (x, y) with its own NWell, led to the net's track by a column on its left."""
    ntap = channel.sheet.device("ntap1", {"w": "1u", "l": "0.78u"}, x - 0.5, y - 0.39)
    metal = ntap.boxes("Metal1")[0]
    channel.lead(net, metal, metal.y, x - 1.0)
    return ntap.extent("NWell")


def diode(channel, right, top):
    """QD as a diode: collector and base on vbe, emitter on gnd. Returns its left edge."""
    sheet = channel.sheet
    x = right - 1.3 - 3.35
    q = sheet.device("npn13G2", {"Nx": 1}, x, top - 3.78)
    metal1 = q.boxes("Metal1")
    collector = max(metal1, key=lambda box: box.y)
    base = min(metal1, key=lambda box: box.y)
    emitter = q.boxes("Metal2")[0]

    # Join the collector to the base round the left of the emitter
    sheet.rect("Metal1", base.left, base.bottom, base.left + 0.3, collector.top)
    head = sheet.rect("Metal1", collector.left, collector.bottom, collector.right, collector.top + 0.45)
    channel.lead("vbe", Box(head.left, head.bottom, head.left + 0.6, head.top), head.top - 0.25, x - 3.35 - 0.9)

    # Take the emitter out to the right on Metal2
    y = emitter.y
    sheet.rect("Metal2", emitter.right - 0.1, y - 0.2, x + 3.35 + 1.15, y + 0.2)
    column = x + 3.35 + 0.9
    channel.claim(around(column, y, 0.4, 0.4), "gnd")
    via2(sheet, column, y)
    channel.riser("gnd", column, y)
    return x - 3.35 - 1.3, q


def folded_resistor(channel, size, right, top, ends, rail=None):
    """An rppd cut into equal straight pieces in series, hung from top, its pieces ending at right.

    ends are the nets of the first piece's top and of the last piece's free end. The last end is at the top when the
    count of pieces is even; at the bottom it must be gnd, which runs down to the rail on Metal1.
    Returns the left edge and the bottom of the pieces.
    """
    sheet = channel.sheet
    w, l = size
    pieces = math.ceil(l / RESISTOR_PIECE - 1e-9)
    while (pieces % 2 and ends[1] != "gnd") or abs(snap(l / pieces) * pieces - l) > 1e-6:
        pieces += 1
    length = snap(l / pieces)
    first = right - 0.5 - (pieces - 1) * RESISTOR_PITCH - w
    heads = []
    for i in range(pieces):
        piece = sheet.resistor((w, length), first + i * RESISTOR_PITCH, top - 0.5 - length)
        heads.append(sorted(piece.boxes("Metal1"), key=lambda box: box.y))
    for i in range(pieces - 1):
        end = 0 if i % 2 == 0 else 1
        a, b = heads[i][end], heads[i + 1][end]
        sheet.rect("Metal1", a.left, a.bottom, b.right, a.top)

    # Lead both ends away
    start = heads[0][1]
    channel.pin(ends[0], start.x, start.top + 0.1)
    last = heads[-1]
    if pieces % 2 == 0:
        channel.pin(ends[1], last[1].x, last[1].top + 0.1)
    else:
        sheet.rect("Metal1", last[0].left, rail, last[0].right, last[0].top)
    return first - 1.0, heads[0][0].bottom


def diode_rows(channel, sizes, references, right, bottom):
    """The MD of every fixed reference unit as rows of PMOS blocks, in a shared NWell, each MD in its own rows.

    The sources and bodies are iref, on a Metal2 foot along each row. Each row's drains and gates are on a head
    along its top, and every reference unit's collector rises on Metal3 through the heads of the rows of the MD
    that it uses. Returns the rows' well.
    """
    sheet = channel.sheet
    w, l, fingers = sizes["md"]
    finger = w / fingers
    blocks = fingers // MD_BLOCK
    if blocks * MD_BLOCK != fingers or blocks % MD_COLUMNS:
        raise RuntimeError(f"{sheet.name}: MD of {fingers} fingers is no whole number of rows of {MD_COLUMNS} x {MD_BLOCK} fingers")
    size = (MD_BLOCK * finger, l, MD_BLOCK)
    params = {"w": um(size[0]), "l": um(l), "ng": str(MD_BLOCK)}
    width = sheet.measure("pmos", params, "Activ").width
    gap = 3.0
    left = right - MD_COLUMNS * width - (MD_COLUMNS - 1) * gap
    y = bottom
    feet = []
    rows = []
    for ref in references[:len(references) - sizes["switched"]]:
        heads = []
        for row in range(blocks // MD_COLUMNS):
            for b in range(MD_COLUMNS):
                x = left + b * (width + gap)
                md = mos(sheet, "pmos", size, x, y)
                stripes = md.boxes("Metal1")
                active = md.extent("Activ")
                source, drain, _ = channel_bars(sheet, md, range(0, len(stripes), 2), range(1, len(stripes), 2))
                gate = gate_bar(sheet, md, below=False)
                sheet.cuts("Metal1", Box(gate.left, gate.bottom, gate.right, gate.top))
                head = sheet.rect("Metal2", active.left, drain.bottom, active.right, gate.top + 0.05)

                # Tie the body to the foot left of every block, close enough for the latch-up rule
                ntap = sheet.device("ntap1", {"w": "1u", "l": um(active.height)}, x - gap / 2 - 0.5, active.bottom)
                metal = ntap.boxes("Metal1")[0]
                sheet.cuts("Metal1", Box(metal.left, source.bottom, metal.right, source.top))

            # Join the blocks' feet and heads along the row
            feet.append(sheet.rect("Metal2", left - gap, source.bottom, right, source.top))
            heads.append(sheet.rect("Metal2", left, head.bottom, right, head.top))
            y = gate.top + 1.5
        rows.append(heads)
        sheet.label("Metal2", "cref" + ref["suffix"], ref["x"], heads[0].y, port=False)

    # Bring each reference collector up through the heads of its MD's rows
    for ref in references:
        x, heads = ref["x"], rows[ref["diode"]]
        sheet.rect("Metal3", x - 0.3, ref["cref"].bottom, x + 0.3, heads[-1].y + 0.3)
        for head in heads:
            via2(sheet, x, head.y)
    top = y - 1.5

    # Keep the well 1 um past every tie, which the buried-layer width rule asks for
    well = sheet.fill("NWell", Box(left - gap - 1.8, bottom - 1.4, right + 0.31, top + 1.0))

    # Run iref down the left end through every foot into the channel
    x = left - gap / 2
    for foot in feet:
        via2(sheet, x, foot.y)
    sheet.rect("Metal3", x - 0.2, feet[0].y - 0.2, x + 0.2, feet[-1].y + 0.2)
    channel.riser("iref", x, feet[0].y)
    return well


def reference_units(channel, sizes, x_first, bias_y):
    """Reference units QR in line with the row, left of x_first, each with RBR under it and cref raised to Metal3.

    The fixed units come first. Each switched unit that follows shares the MD of a fixed unit, and its RBR is fed
    from its own track (sw3, sw4) instead of the bias line.
    """
    sheet = channel.sheet
    fixed = sizes["references"]
    references = []
    for k in range(fixed + sizes["switched"]):
        x = x_first - (k + 1) * UNIT_PITCH
        unit = emitter_unit(sheet, x, in_row=False)
        base, collector = unit["base"], unit["collector"]
        implant = unit["q"].extent("pSD")
        suffix = str(k + 1)
        diode = k % fixed

        # Hang RBR under the transistor; the EXTBlock reaches 0.61 um past the body and keeps 0.31 um from pSD
        w, l = sizes["rbr"]
        rbr = sheet.resistor(sizes["rbr"], x - w / 2, implant.bottom - 0.31 - 0.61 - l)
        low, high = sorted(rbr.boxes("Metal1"), key=lambda box: box.y)
        sheet.rect("Metal1", high.left, high.bottom, high.right, base.top)
        sheet.rect("Metal1", base.left, base.bottom, base.right, base.top)
        sheet.label("Metal1", "bref" + suffix, x, (high.top + base.bottom) / 2, port=False)
        pad = sheet.rect("Metal1", low.left, low.y - 0.25, low.right, low.y + 0.25)
        if k < fixed:
            sheet.cuts("Metal1", pad)
            sheet.rect("Metal2", x - 0.3, min(pad.bottom, bias_y) - 0.05, x + 0.3, max(pad.top, bias_y + 0.3))
        else:
            # Drop the switched feed under the bias line on Metal1 and rise to its track right of the unit
            y = min(pad.bottom, bias_y - 0.3) - 0.8
            column = x + SWITCHED_RISER
            sheet.rect("Metal1", pad.left, y - 0.23, pad.right, pad.top)
            sheet.rect("Metal1", pad.left, y - 0.23, column + 0.23, y + 0.23)
            channel.pin("sw" + suffix, column, y)

        # Raise the collector to Metal3 above the emitter channel
        sheet.rect("Metal1", x - 0.3, collector.bottom, x + 0.3, CHANNEL[1] + 1.1)
        cref = dot(sheet, x, CHANNEL[1] + 0.75, "Metal1", "Metal3", 0.7)
        sheet.label("Metal1", "cref" + str(diode + 1), x, collector.y, port=False)
        sheet.rect("pSD", implant.right - 0.5, implant.bottom, implant.right + UNIT_PITCH - implant.width + 0.5, implant.top)
        metal = ("Metal3", "Metal4")[k % 2] if k < fixed else "Metal5"
        references.append({"unit": unit, "x": x, "cref": cref, "implant": implant, "suffix": suffix, "diode": diode,
                           "bottom": rbr.extent("EXTBlock").bottom, "metal": metal, "switched": k >= fixed})
    return references


def plate_island(sheet, plate, x):
    """A Metal2 to Metal5 stack beside a capacitor's top plate at x, joined to the plate on TopMetal1."""
    island = Box(x, plate.top - 1.9, x + 1.9, plate.top)
    sheet.stack(island, "Metal2", "Metal5")
    sheet.cuts("Metal5", island)
    sheet.rect("TopMetal1", min(plate.right - 0.1, island.left), island.bottom, max(plate.left + 0.1, island.right), island.top)
    return island


def bias_section(sheet, sizes, x_first, bias_y, top):
    """The bias section of one stage, left of the unit at x_first. Returns its references and its edges."""
    switched = sizes["switched"]
    tracks = TRACKS[:-1] + BACKOFF_TRACKS + TRACKS[-1:] if switched else TRACKS
    channel = Channel(sheet, top + 1.0, tracks)
    references = reference_units(channel, sizes, x_first, bias_y)
    refs_left = min(ref["implant"].left for ref in references)
    line = top - 0.2
    count = sizes["references"]
    rail_y = line - RESISTOR_PIECE - 2.5

    # Join the bias track to the row's bias line just left of the reference units
    joint = refs_left - 1.0
    channel.riser("bias", joint, bias_y)
    via2(sheet, joint, bias_y)

    # Hang RP and the follower MH next to the joint
    cursor, _ = folded_resistor(channel, sizes["rp"], joint - 1.0, line, ("bias", "gnd"), rail_y)
    mos_right = cursor - 0.5
    _, cursor = transistor(channel, "nmos", sizes["mh"], cursor - 0.5, line, ("bias", "vddl", "iref"))

    # Add the clamp: MC for every reference unit as one device, MNC, and MPC with its body on iref
    w, l, fingers = sizes["mc"]
    _, cursor = transistor(channel, "nmos", (w * count, l, fingers * count), cursor - 0.5, line, ("gnd", "iref", "clamp"))
    _, cursor = transistor(channel, "nmos", sizes["mnc"], cursor - 0.5, line, ("gnd", "clamp", "ready"))
    mpc, cursor = transistor(channel, "pmosHV", sizes["mpc"], cursor - 0.8, line, ("iref", "clamp", "vddl"))
    oxide = sheet.fill("ThickGateOx", mpc.extent("ThickGateOx").grown(0.7))
    tap = mpc.extent("Activ").left - 3.0
    well = well_tie(channel, "iref", tap, mpc.extent("Activ").bottom + 0.4)
    sheet.fill("NWell", Box(well.left, min(well.bottom, oxide.bottom), mpc.extent("NWell").right, mpc.extent("NWell").top))
    cursor = tap - 1.9

    # Add the detector: the PMOS mirror MPA, MPB on vddl, the NMOS pair MNA, MNB and the diode QD
    mpa, cursor = transistor(channel, "pmos", sizes["mpa"], cursor - 0.5, line, ("vddl", "na", "na"))
    mpb, cursor = transistor(channel, "pmos", sizes["mpb"], cursor - 0.5, line, ("vddl", "ready", "na"))
    tap = cursor - 0.5
    well = well_tie(channel, "vddl", tap, mpb.extent("Activ").y)
    sheet.fill("NWell", Box(well.left, min(well.bottom, mpb.extent("NWell").bottom), mpa.extent("NWell").right, mpa.extent("NWell").top))
    cursor = tap - 1.9
    _, cursor = transistor(channel, "nmos", sizes["mna"], cursor - 0.5, line, ("gnd", "na", "sense"))
    _, cursor = transistor(channel, "nmos", sizes["mnb"], cursor - 0.5, line, ("gnd", "ready", "vbe"))
    cursor, _ = diode(channel, cursor - 0.5, line)
    if switched:
        cursor = backoff_switches(channel, sizes, cursor, line)
    mos_left = cursor

    # Tie the substrate under the transistors and drop the ties to the rail
    tie_y = line - 9.0
    x = mos_left + 3.5
    while x + 3.0 < mos_right:
        tie(sheet, x, tie_y, 6.0)
        x += 7.0
    sheet.rect("Metal1", mos_left + 0.5, tie_y - 0.3, x - 3.5, tie_y + 0.3)
    sheet.rect("Metal1", mos_left + 0.5, rail_y, mos_left + 1.1, tie_y)
    cursor = mos_left - 0.5

    # Fold the long resistors of the clamp and the detector
    for name, ends in (("rpu", ("vddl", "clamp")), ("rt1", ("vddl", "sense")), ("rt2", ("sense", "gnd")), ("rd", ("vddl", "vbe"))):
        cursor, _ = folded_resistor(channel, sizes[name], cursor - 0.5, line, ends, rail_y)
    ground_x = cursor - 0.5
    channel.pin("gnd", ground_x, rail_y)

    # Hang CDL left of the ground column: top plate on vddl, bottom plate to the rail
    cw, cl = sizes["cdl"]
    right = ground_x - 1.5 - 1.9 - 1.7
    cdl = sheet.capacitor(sizes["cdl"], right - cw, line - 0.6 - cl)
    plate, metal5 = cdl.boxes("TopMetal1")[0], cdl.extent("Metal5")
    island = plate_island(sheet, plate, plate.right + 1.7)
    channel.riser("vddl", island.x, island.y, align=True)
    sheet.label("TopMetal1", "vddl", plate.x, plate.y)
    post = sheet.stack(Box(metal5.left, metal5.bottom, metal5.left + 2.0, metal5.bottom + 1.0), "Metal1", "Metal5")
    sheet.rect("Metal1", post.left, rail_y, post.right, post.top)
    rail_left = metal5.left - 1.0

    # Put the MD row above the channel, left of the row, and the CI of each reference unit left of it
    well = diode_rows(channel, sizes, references, x_first - UNIT_PITCH / 2 - 0.5, channel.top + 1.5)
    cw, cl = sizes["ci"]
    params = {"w": um(cw), "l": um(cl)}
    frame = sheet.measure("cmim", params, "Metal5")
    plates = []
    right = well.left - 1.0 - 1.9 - 1.7
    for k in range(count):
        ci = sheet.capacitor(sizes["ci"], right - frame.right, channel.top + 1.5 - frame.bottom)
        plate, metal5 = ci.boxes("TopMetal1")[0], ci.extent("Metal5")
        plates.append(plate)

        # Ground the bottom plate through RZ beside it
        w, l = sizes["rz"]
        x = metal5.left - 1.5 - w / 2
        while channel.clash(Box(x - 0.5, channel.y["gnd"] - 0.2, x + 0.5, metal5.bottom + 2.0), None):
            x -= 0.5
        rz = sheet.resistor(sizes["rz"], x - w / 2, metal5.bottom + 2.0)
        low, high = sorted(rz.boxes("Metal1"), key=lambda box: box.y)
        post = sheet.stack(Box(metal5.left, high.bottom, metal5.left + 2.0, high.top + 0.7), "Metal1", "Metal5")
        sheet.rect("Metal1", high.left, high.bottom, post.right, high.top)
        sheet.label("Metal1", f"zero{k + 1}", high.x, high.y, port=False)
        channel.pin("gnd", low.x, low.y)
        right = rz.extent("EXTBlock").left - 1.5
    sheet.rect("TopMetal1", plates[-1].left, plates[0].bottom, plates[0].right, plates[0].bottom + 2.0)
    sheet.label("TopMetal1", "iref", plates[0].x, plates[0].y)
    island = Box(plates[0].right + 1.7, plates[0].bottom, plates[0].right + 3.6, plates[0].bottom + 1.9)
    sheet.stack(island, "Metal2", "Metal5")
    sheet.cuts("Metal5", island)
    sheet.rect("TopMetal1", plates[0].right - 0.1, island.bottom, island.right, island.top)
    channel.riser("iref", island.x, island.y, align=True)
    channel.close(ports=("bo1", "bo0"))

    # Lay the ground rail with substrate ties under everything
    keepout = [(ground_x - 1.0, ground_x + 1.0)]
    rail = sheet.rect("Metal1", rail_left, rail_y - 0.3, joint - 1.0, rail_y + 0.3)
    x = rail_left + 4.0
    while x < joint - 5.0:
        if all(x + 3.5 < a or x - 3.5 > b for a, b in keepout):
            tie(sheet, x, rail_y, 6.0)
            x += 12.0
        else:
            x += 1.0
    sheet.label("Metal1", "gnd", rail_left + 4.0, rail_y)
    return {"references": references, "bias_left": joint - 0.3, "rail": rail}


def backoff_switches(channel, sizes, right, line):
    """MS and MG of each switched unit, then the decoder, hung from line left of right. Returns the left edge.

    MS share a well on the bias line, the decoder's PMOS a well on vddl.
    """
    sheet = channel.sheet
    if sizes["switched"] != 2:
        raise RuntimeError(f"{sheet.name}: the decoder serves two switched reference units, not {sizes['switched']}")

    # Hang the switches, with their well tied to the bias line
    switches = []
    cursor = right
    for unit in ("3", "4"):
        device, cursor = transistor(channel, "pmos", sizes["ms"], cursor - 0.5, line, ("bias", "sw" + unit, "off" + unit))
        switches.append(device)
    tap = switches[-1].extent("Activ").left - 3.0
    well = well_tie(channel, "bias", tap, switches[-1].extent("Activ").y)
    sheet.fill("NWell", Box(well.left, min(well.bottom, switches[-1].extent("NWell").bottom),
                            switches[0].extent("NWell").right, switches[0].extent("NWell").top))
    cursor = tap - 1.9

    # Add the pull-downs that hold the switched feeds low
    for unit in ("3", "4"):
        _, cursor = transistor(channel, "nmos", sizes["mg"], cursor - 0.5, line, ("gnd", "sw" + unit, "off" + unit))

    # Add the decoder: NOR and inverter PMOS in a well on vddl, then their NMOS
    pulls = []
    for size, nets in (("mnp", ("vddl", "nor", "bo1")), ("mnp", ("nor", "off3", "bo0")), ("mip", ("vddl", "off4", "bo1"))):
        device, cursor = transistor(channel, "pmos", sizes[size], cursor - 0.5, line, nets)
        pulls.append(device)
    tap = cursor - 0.5
    well = well_tie(channel, "vddl", tap, pulls[-1].extent("Activ").y)
    sheet.fill("NWell", Box(well.left, min(well.bottom, pulls[-1].extent("NWell").bottom),
                            pulls[0].extent("NWell").right, pulls[0].extent("NWell").top))
    cursor = tap - 1.9
    for size, nets in (("mnn", ("gnd", "off3", "bo1")), ("mnn", ("gnd", "off3", "bo0")), ("min", ("gnd", "off4", "bo1"))):
        _, cursor = transistor(channel, "nmos", sizes[size], cursor - 0.5, line, nets)
    return cursor


# Output stage

def draw_out():
    sizes = RF["comla_out"]
    sheet = Sheet("comla_out")
    count = sizes["groups"]
    units = sizes["units"]
    group_pitch = units * UNIT_PITCH

    # Leave a centre gap for CO between the inner groups
    co_plate = sheet.measure("cmim", {"w": um(sizes["co"][0]), "l": um(sizes["co"][1])}, "TopMetal1")
    co_metal5 = sheet.measure("cmim", {"w": um(sizes["co"][0]), "l": um(sizes["co"][1])}, "Metal5")
    inner = max(co_metal5.width / 2 + 0.21 + 1.05, co_plate.width / 2 + 1.64 + 1.2) + 0.1
    centers = [side * (inner + (units - 1) / 2 * UNIT_PITCH + i * group_pitch) for side in (-1, 1) for i in range(count // 2)]
    centers.sort()
    groups = [output_group(sheet, c, sizes) for c in centers]
    merge_implant(sheet, [unit for g in groups[:count // 2] for unit in g["units"]])
    merge_implant(sheet, [unit for g in groups[count // 2:] for unit in g["units"]])
    top = groups[0]["top"]
    bias_y = groups[0]["units"][0]["bias"].y

    output_coupler(sheet, sizes, top, inner - 1.05)

    # Label the group ports at the top edge
    for i, g in enumerate(groups, 1):
        sheet.edge("TopMetal1", f"col{i}", g["center"], top)
        sheet.edge("TopMetal2", f"emit{i}", g["center"], top)

    # Join neighbouring group inputs through RG and run the input stubs down to the bottom edge
    stack_top = min(g["bottom"] for g in groups) - 0.3
    stack_bottom = group_links(sheet, groups, sizes, stack_top)
    bottom = stack_bottom - 0.6
    for i, g in enumerate(groups, 1):
        sheet.rect("TopMetal1", g["center"] - STRAP / 2, bottom, g["center"] + STRAP / 2, g["input"].top)
        sheet.edge("TopMetal1", f"in{i}", g["center"], bottom)

    # Add the bias section left of the row, with the bias line and the reference emitters along the row
    first = groups[0]["units"][0]
    bias = bias_section(sheet, BIAS["comla_out"], first["x"], bias_y, top)
    last = groups[-1]["units"][-1]
    sheet.rect("Metal2", bias["bias_left"], bias_y - 0.3, last["bias"].right + 0.3, bias_y + 0.3)
    sheet.label("Metal2", "bias", first["x"], bias_y, port=False)
    targets = [groups[count // 2 - 1]["units"][0], groups[count // 2]["units"][0]]
    fixed = [ref for ref in bias["references"] if not ref["switched"]]
    for ref, target in zip(fixed, targets):
        metal = ref["metal"]
        channel_tap(sheet, ref["unit"], metal)
        channel_tap(sheet, target, metal)
        sheet.rect(metal, ref["unit"]["emitter"].left, CHANNEL[0], target["emitter"].right, CHANNEL[1])

    # Run the switched units' emitters to the first unit of group 1 on one Metal5 wire over the fixed units
    switched = [ref for ref in bias["references"] if ref["switched"]]
    if switched:
        target = groups[0]["units"][0]
        for ref in switched:
            channel_tap(sheet, ref["unit"], "Metal5")
        channel_tap(sheet, target, "Metal5")
        sheet.rect("Metal5", min(ref["unit"]["emitter"].left for ref in switched), CHANNEL[0], target["emitter"].right, CHANNEL[1])

    # Close the row with CD and the vcc snubber at the right end
    right = max(last["right"], last["collector"].right) + 2.0
    decoupling(sheet, RF["comla_out"], right, top, bias["rail"])
    sheet.save()
    return sheet


# Driver stage

def draw_drv():
    sizes = RF["comla_drv"]
    sheet = Sheet("comla_drv")
    count = sizes["units"]
    units = [driver_unit(sheet, (i - (count - 1) / 2) * UNIT_PITCH, sizes) for i in range(count)]
    merge_implant(sheet, units)
    collector, emitter, top = row_bars(sheet, units)
    emitter_stub(sheet, 0, top)
    sheet.edge("TopMetal1", "col", 0, top)
    sheet.edge("TopMetal2", "emit", 0, top)
    bias_y = units[0]["bias"].y

    # Join the CIN top plates along their foot and run the input stub down to the bottom edge
    plates = [unit["plate"] for unit in units]
    inputs = sheet.rect("TopMetal1", plates[0].left, plates[0].bottom, plates[-1].right, plates[0].bottom + 2.0)
    bottom = min(unit["bottom"] for unit in units) - 0.6
    sheet.rect("TopMetal1", -STRAP / 2, bottom, STRAP / 2, inputs.top)
    sheet.edge("TopMetal1", "in", 0, bottom)

    # Add the bias section left of the row, with the bias line and the reference emitter along the row
    first, last = units[0], units[-1]
    bias = bias_section(sheet, BIAS["comla_drv"], first["x"], bias_y, top)
    sheet.rect("Metal2", bias["bias_left"], bias_y - 0.3, last["bias"].right + 0.3, bias_y + 0.3)
    sheet.label("Metal2", "bias", first["x"], bias_y, port=False)
    for ref in bias["references"]:
        metal = ref["metal"]
        channel_tap(sheet, ref["unit"], metal)
        channel_tap(sheet, first, metal)
        sheet.rect(metal, ref["unit"]["emitter"].left, CHANNEL[0], first["emitter"].right, CHANNEL[1])

    # Close the row with CD and the vcc snubber at the right end
    right = max(last["right"], collector.right) + 2.0
    decoupling(sheet, sizes, right, top, bias["rail"])
    sheet.save()
    return sheet


def decoupling(sheet, sizes, left, top, rail):
    """CD from left and the snubber CSN right of it, top-aligned on vcc, with RSN from CSN's foot to gnd.

    CD's bottom plate and RSN's free end reach the gnd port by a strap under the ground rail, Metal1 to Metal5.
    """
    cw, cl = sizes["cd"]
    cd = sheet.capacitor(sizes["cd"], left + 0.6, top - 0.6 - cl)
    plate, metal5 = cd.boxes("TopMetal1")[0], cd.extent("Metal5")
    sheet.label("TopMetal1", "vcc", plate.x, plate.y)

    # Drop CD's bottom plate along its lower edge to the strap, over a substrate tie
    post = sheet.stack(Box(metal5.left + 1.0, metal5.bottom - 1.0, metal5.right - 1.0, metal5.bottom + 1.0), "Metal1", "Metal5")
    tie(sheet, post.x, post.bottom - 0.8, 6.0)
    sheet.rect("Metal1", post.left, rail.top - GROUND_STRAP, post.right, post.top)

    # Place CSN right of CD and join the top plates over the gap
    _, sl = sizes["csn"]
    csn = sheet.capacitor(sizes["csn"], metal5.right + 2.0 + 0.6, top - 0.6 - sl)
    snubber, foot = csn.boxes("TopMetal1")[0], csn.extent("Metal5")
    sheet.rect("TopMetal1", plate.left, plate.bottom, snubber.left + 0.1, plate.top)

    # Hang RSN under CSN's foot, its upper head in a post to the plate and its lower head on the strap
    w, l = sizes["rsn"]
    params = {"w": um(w), "l": um(l), "b": "0"}
    mount = Box(foot.left + 1.0, foot.bottom - 1.0, foot.left + 1.0 + w, foot.bottom + 1.0)
    rsn = sheet.resistor(sizes["rsn"], mount.left, mount.bottom + 0.3 - sheet.measure("rppd", params, "Metal1").top)
    low, high = sorted(rsn.boxes("Metal1"), key=lambda box: box.y)
    if low.bottom < rail.top + 0.5:
        raise RuntimeError(f"{sheet.name}: CSN of {sl:g} um leaves RSN no room above the ground strap")
    sheet.stack(Box(mount.left, high.bottom, mount.right, mount.top), "Metal1", "Metal5")
    sheet.label("Metal1", "snub", mount.x, mount.y, port=False)
    sheet.rect("Metal1", low.left, rail.top - GROUND_STRAP, low.right, low.top)

    # Run the strap under the whole rail, past the gnd label, out to RSN
    strap = sheet.rect("Metal1", rail.left, rail.top - GROUND_STRAP, mount.right + 1.0, rail.top)

    # Stack Metal2 to Metal5 on the strap for a lower resistance. The upper metals stop short of the rail, since
    # the ground column's cuts on the rail do not sit on the strap's via grid.
    sheet.stack(Box(strap.left, strap.bottom, strap.right, rail.bottom - 0.4), "Metal1", "Metal5")
    return strap


def main():
    draw_drv()
    draw_out()


main()
