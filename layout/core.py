# Comla core layout
import os

import pya

# Device sizes and counts, equal to xschem/comla_drv.sch and xschem/comla_out.sch (w, l in um; MOS adds fingers)
RF = {
    "comla_drv": {
        "units": 6,
        "cin": (5.5, 12.15),
        "rb": (0.5, 5.8),
        "cd": (40.0, 40.0),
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
    },
}

BIAS = {
    "comla_drv": {
        "references": 1,
        "mh": (5.0, 0.13, 1),
        "rp": (0.5, 34.0),
        "rbr": (0.5, 5.8),
        "md": (300.0, 0.13, 30),
        "ci": (60.0, 60.0),
        "rz": (4.0, 1.1),
        "mpc": (2.0, 0.45, 1),
        "mnc": (1.0, 0.5, 1),
        "mc": (50.0, 0.45, 5),
        "cdl": (10.0, 10.0),
    },
    "comla_out": {
        "references": 2,
        "mh": (5.0, 0.13, 1),
        "rp": (0.5, 34.0),
        "rbr": (0.5, 5.8),
        "md": (300.0, 0.13, 30),
        "ci": (60.0, 60.0),
        "rz": (4.0, 1.1),
        "mpc": (2.0, 0.45, 1),
        "mnc": (1.0, 0.5, 1),
        "mc": (50.0, 0.45, 5),
        "cdl": (10.0, 10.0),
    },
}

# Floor plan (um)
UNIT_PITCH = 7.0
STRAP = 4.0  # port stubs on TopMetal1 and TopMetal2
CHANNEL = (1.0, 1.8)  # band between the emitter and collector stacks of a row, free on Metal3 and Metal4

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


# Bias section: follower MH, RP, reference units with RBR, MD, CI and RZ, the power-down clamp, CDL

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


def hv(sheet, device, margin=0.7):
    """Grow the thick-oxide marker of a high-voltage device over its gate bars."""
    oxide = device.extent("ThickGateOx")
    return sheet.fill("ThickGateOx", oxide.grown(margin))


def reference_units(sheet, sizes, x_first, bias_y):
    """Reference units QR in line with the row, left of x_first, each with RBR under it and cref raised."""
    references = []
    for k in range(sizes["references"]):
        x = x_first - (k + 1) * UNIT_PITCH
        unit = emitter_unit(sheet, x, collector=False)
        base, collector = unit["base"], unit["collector"]
        implant = unit["q"].extent("pSD")
        suffix = str(k + 1)

        # Hang RBR under the transistor; the EXTBlock reaches 0.61 um past the body and keeps 0.31 um from pSD
        w, l = sizes["rbr"]
        rbr = sheet.resistor(sizes["rbr"], x - w / 2, implant.bottom - 0.31 - 0.61 - l)
        low, high = sorted(rbr.boxes("Metal1"), key=lambda box: box.y)
        sheet.rect("Metal1", high.left, high.bottom, high.right, base.top)
        sheet.rect("Metal1", base.left, base.bottom, base.right, base.top)
        sheet.label("Metal1", "bref" + suffix, x, (high.top + base.bottom) / 2, port=False)
        pad = sheet.rect("Metal1", low.left, low.y - 0.25, low.right, low.y + 0.25)
        sheet.cuts("Metal1", pad)
        sheet.rect("Metal2", x - 0.3, min(pad.bottom, bias_y) - 0.05, x + 0.3, max(pad.top, bias_y + 0.3))

        # Raise the collector to Metal3 above the emitter channel
        riser = sheet.rect("Metal1", x - 0.3, collector.bottom, x + 0.3, CHANNEL[1] + 1.1)
        cref = dot(sheet, x, CHANNEL[1] + 0.75, "Metal1", "Metal3", 0.7)
        sheet.label("Metal1", "cref" + suffix, x, collector.y, port=False)
        sheet.rect("pSD", implant.right - 0.5, implant.bottom, implant.right + UNIT_PITCH - implant.width + 0.5, implant.top)
        references.append({"unit": unit, "x": x, "cref": cref, "implant": implant,
                           "bottom": rbr.extent("EXTBlock").bottom, "metal": ("Metal3", "Metal4")[k % 2]})
    return references


def mos_pads(sheet, device, assignment, reach=0.3):
    """Via1 pads on the stripes of a one-finger MOS: assignment maps stripe index to 'high' or 'low'."""
    stripes = device.boxes("Metal1")
    active = device.extent("Activ")
    pads = {}
    for i, where in assignment.items():
        stripe = stripes[i]
        y = active.top - 0.35 if where == "high" else active.bottom + 0.35
        pad = sheet.rect("Metal1", stripe.x - 0.15, y - 0.25, stripe.x + 0.15, y + 0.25)
        sheet.cuts("Metal1", pad)
        pads[i] = sheet.rect("Metal2", pad.left - 0.05, pad.bottom - 0.05, pad.right + 0.05, pad.top + 0.05)
    return pads


def bias_section(sheet, sizes, x_first, bias_y, top):
    """The bias section of one stage, left of the unit at x_first: follower, reference units, diodes, CI, clamp.

    The reference units stand in line with the row, so that their emitters reach the array along the channel.
    Everything else lies further left or above the row's top edge.
    """
    references = reference_units(sheet, sizes, x_first, bias_y)
    refs_left = min(ref["implant"].left for ref in references)

    # Stack the diodes MD above the references: sources (cref) on the low bars, drains and gates (iref) high
    params = {"w": um(sizes["md"][0]), "l": um(sizes["md"][1]), "ng": str(sizes["md"][2])}
    width = sheet.measure("nmos", params, "Activ").width
    md_right = x_first - UNIT_PITCH / 2 - 0.2
    level = top + 2.0
    diodes = []
    for ref in references:
        md = mos(sheet, "nmos", sizes["md"], md_right - width, level)
        stripes = md.boxes("Metal1")
        active = md.extent("Activ")
        source, drain, _ = channel_bars(sheet, md, range(0, len(stripes), 2), range(1, len(stripes), 2))
        gate = gate_bar(sheet, md, below=False)
        sheet.cuts("Metal1", Box(gate.left, gate.bottom, gate.right, gate.top))
        drain = sheet.rect("Metal2", active.left, drain.bottom, active.right, gate.top + 0.05)

        # Bring cref up on Metal3 into the source bar
        x = ref["x"]
        sheet.rect("Metal3", x - 0.3, ref["cref"].bottom, x + 0.3, source.top)
        dot(sheet, x, source.y, "Metal2", "Metal3")
        diodes.append({"drain": drain, "source": source, "active": active})
        level = gate.top + 1.2
    md_left = min(d["active"].left for d in diodes)
    iref_y = diodes[0]["drain"].y

    # Place the clamp switches MC left of the first diode, drains (iref) on its drain line, sources (gnd) low
    w, l, fingers = sizes["mc"]
    params = {"w": um(w), "l": um(l), "ng": str(fingers)}
    mc_width = sheet.measure("nmosHV", params, "Activ").width
    x = md_left - 4.0
    switches = []
    for k in range(len(references)):
        mc = mos(sheet, "nmosHV", sizes["mc"], x - mc_width, top + 2.0)
        stripes = mc.boxes("Metal1")
        ground, drain, _ = channel_bars(sheet, mc, range(0, len(stripes), 2), range(1, len(stripes), 2))
        gate = gate_bar(sheet, mc, below=True)
        switches.append({"device": mc, "ground": ground, "drain": drain, "gate": gate})
        x -= mc_width + 2.2
    oxide = Box(min(s["device"].extent("ThickGateOx").left for s in switches) - 0.1,
                min(s["gate"].bottom for s in switches) - 0.5,
                max(s["device"].extent("ThickGateOx").right for s in switches) + 0.1,
                max(s["device"].extent("ThickGateOx").top for s in switches))
    sheet.fill("ThickGateOx", oxide)
    column_right = max(s["device"].extent("Activ").right for s in switches)
    column_left = min(min(s["device"].extent("Activ").left for s in switches), column_right - 10.0)
    sheet.rect("Metal2", column_left, iref_y - 0.3, diodes[0]["active"].left + 0.1, iref_y + 0.3)
    clamp = sheet.rect("Metal1", column_left, switches[0]["gate"].bottom, column_right, switches[0]["gate"].top)
    ground_y = switches[0]["ground"].y
    sheet.rect("Metal2", column_left, ground_y - 0.3, column_right + 2.5, ground_y + 0.3)

    # Join the other diodes' drains down the iref spine on Metal3, right of the switches
    spine = column_right + 1.0
    for d in diodes:
        sheet.rect("Metal2", spine - 0.3, d["drain"].bottom, d["drain"].left + 0.1, d["drain"].top)
        dot(sheet, spine, d["drain"].y, "Metal2", "Metal3")

    # Draw the clamp inverter under the switches: an ntap and MPC in one NWell (body on iref), then MNC
    ground_x = column_right + 2.2
    level = switches[0]["gate"].bottom - 6.0
    ntap = sheet.device("ntap1", {"w": "1u", "l": "0.78u"}, column_left + 0.3, level + 0.6)
    ntap_metal = ntap.boxes("Metal1")[0]
    mpc = mos(sheet, "pmosHV", sizes["mpc"], column_left + 3.0, level)
    mnc = mos(sheet, "nmos", sizes["mnc"], column_left + 7.0, level)
    well = ntap.extent("NWell")
    sheet.fill("NWell", Box(well.left, min(well.bottom, mpc.extent("NWell").bottom), mpc.extent("NWell").right, max(well.top, mpc.extent("NWell").top)))
    sheet.fill("ThickGateOx", mpc.extent("ThickGateOx").grown(0.5))
    gates = [gate_bar(sheet, device) for device in (mpc, mnc)]
    vddl_bar = sheet.rect("Metal1", gates[0].left, gates[0].bottom, gates[1].right, gates[0].top)
    p_stripes, n_stripes = mpc.boxes("Metal1"), mnc.boxes("Metal1")
    sheet.rect("Metal1", ntap_metal.left, p_stripes[0].top - 0.6, p_stripes[0].right, p_stripes[0].top)
    sheet.rect("Metal1", ntap_metal.left, ntap_metal.bottom, ntap_metal.right, p_stripes[0].top)
    join = sheet.rect("Metal1", p_stripes[1].left, level + 0.1, n_stripes[0].right, level + 0.9)
    clamp_x = join.x
    dot(sheet, clamp_x, join.y, "Metal1", "Metal3")
    sheet.rect("Metal3", clamp_x - 0.3, join.y, clamp_x + 0.3, clamp.top)
    dot(sheet, clamp_x, clamp.y, "Metal1", "Metal3", 0.42)
    pads = mos_pads(sheet, mpc, {0: "high"})
    sheet.rect("Metal2", pads[0].left, pads[0].bottom, spine + 0.3, pads[0].top)
    dot(sheet, spine, pads[0].y, "Metal2", "Metal3")
    pads = mos_pads(sheet, mnc, {1: "low"})
    sheet.rect("Metal2", pads[1].left, pads[1].bottom, ground_x + 0.3, pads[1].top)
    dot(sheet, ground_x, pads[1].y, "Metal1", "Metal2")

    # Put the follower MH under the inverter: gate on iref, drain on vddl, source on the bias line
    mh = mos(sheet, "nmos", sizes["mh"], column_left + 8.1, level - 2.0 - sizes["mh"][0])
    gate = gate_bar(sheet, mh)
    gate = dot(sheet, gate.x, gate.bottom - 0.2, "Metal1", "Metal3")
    sheet.rect("Metal3", gate.x, gate.y - 0.3, spine + 0.3, gate.y + 0.3)
    pads = mos_pads(sheet, mh, {0: "low", 1: "high"})
    sheet.rect("Metal2", pads[1].left, pads[1].bottom, pads[1].right, vddl_bar.top)
    drop = pads[0].x - 1.2
    sheet.rect("Metal2", drop - 0.3, pads[0].bottom, pads[0].right, pads[0].top)
    sheet.rect("Metal2", drop - 0.3, bias_y - 0.3, drop + 0.3, pads[0].top)
    pads[0] = Box(drop - 0.3, pads[0].bottom, drop + 0.3, pads[0].top)
    sheet.rect("Metal3", spine - 0.3, gate.y - 0.3, spine + 0.3, diodes[-1]["drain"].y + 0.3)
    bias_left = pads[0].left

    # Hang CDL under the bias line: top plate to vddl through a Metal5 island, bottom plate to ground
    cw, cl = sizes["cdl"]
    cdl = sheet.capacitor(sizes["cdl"], column_left + 0.6, bias_y - 1.5 - 0.6 - cl)
    plate, metal5 = cdl.boxes("TopMetal1")[0], cdl.extent("Metal5")
    island = Box(column_right + 1.7, bias_y + 0.8, column_right + 3.6, bias_y + 2.7)
    sheet.stack(island, "Metal2", "Metal5")
    sheet.cuts("Metal5", island)
    sheet.rect("TopMetal1", plate.right - 0.1, plate.top - 1.9, island.right, plate.top)
    sheet.rect("TopMetal1", island.right - 1.9, plate.top - 1.9, island.right, island.top)
    sheet.rect("Metal2", island.left, island.bottom, island.left + 0.6, vddl_bar.top)
    sheet.rect("Metal2", vddl_bar.right - 0.6, vddl_bar.bottom, island.left + 0.6, vddl_bar.top)
    dot(sheet, vddl_bar.right - 0.3, vddl_bar.y, "Metal1", "Metal2", 0.42)
    sheet.label("TopMetal1", "vddl", plate.x, plate.y)
    cdl_metal5 = metal5

    # Run the ground spine down the right of the column into the rail under CDL
    rail_y = metal5.bottom - 1.5
    dot(sheet, ground_x, ground_y, "Metal1", "Metal2")

    # Hang RP from the bias line down the left of the column
    w, l = sizes["rp"]
    rp_x = column_left - 2.0
    rp = sheet.resistor(sizes["rp"], rp_x - w / 2, bias_y - 0.25 - l)
    low, high = sorted(rp.boxes("Metal1"), key=lambda box: box.y)
    sheet.cuts("Metal1", sheet.rect("Metal1", high.left, bias_y - 0.25, high.right, bias_y + 0.25))
    sheet.rect("Metal2", high.left, bias_y - 0.3, bias_left, bias_y + 0.3)
    rail_y = min(rail_y, low.y)
    metal5 = cdl_metal5
    sheet.stack(Box(metal5.left, metal5.bottom, metal5.left + 2.0, metal5.bottom + 1.0), "Metal1", "Metal5")
    sheet.rect("Metal1", metal5.left, rail_y - 0.3, metal5.left + 2.0, metal5.bottom + 1.0)
    sheet.rect("Metal1", low.left, low.bottom, ground_x + 0.3, low.top)
    sheet.rect("Metal1", ground_x - 0.3, rail_y - 0.3, ground_x + 0.3, ground_y + 0.3)

    # Put one CI per reference unit left of RP, top plates joined (iref), each bottom plate to ground through RZ
    cw, cl = sizes["ci"]
    right = rp.extent("EXTBlock").left - 1.5
    ceiling = diodes[-1]["drain"].top
    plates = []
    resistors = []
    for k in range(len(references)):
        ci = sheet.capacitor(sizes["ci"], right - 0.6 - cw, ceiling - 0.6 - cl)
        plate, metal5 = ci.boxes("TopMetal1")[0], ci.extent("Metal5")
        plates.append(plate)
        w, l = sizes["rz"]
        rz = sheet.resistor(sizes["rz"], metal5.x - w / 2, metal5.bottom - 2.0 - l)
        low, high = sorted(rz.boxes("Metal1"), key=lambda box: box.y)
        sheet.stack(Box(high.left, high.bottom, high.right, metal5.bottom + 1.0), "Metal1", "Metal5")
        sheet.rect("Metal1", low.left, rail_y - 0.3, low.right, low.top)
        sheet.label("Metal1", f"zero{k + 1}", high.x, high.y, port=False)
        resistors.append((rz.extent("EXTBlock").left - 1.0, rz.extent("EXTBlock").right + 1.0))
        right = metal5.left - 1.0
    sheet.rect("TopMetal1", plates[-1].left, plates[0].top - 2.0, plates[0].right, plates[0].top)
    sheet.label("TopMetal1", "iref", plates[0].x, plates[0].y)

    # Reach the iref line from the first plate through a Metal5 island right of it
    island = Box(plates[0].right + 1.7, plates[0].top - 1.9, plates[0].right + 3.6, plates[0].top)
    sheet.stack(island, "Metal2", "Metal5")
    sheet.cuts("Metal5", island)
    sheet.rect("TopMetal1", plates[0].right - 0.1, island.bottom, island.right, island.top)
    sheet.rect("Metal2", island.left, island.top - 0.6, column_left - 0.4, island.top)
    sheet.rect("Metal2", column_left - 1.0, min(iref_y, island.top) - 0.3, column_left - 0.4, max(iref_y, island.top))
    sheet.rect("Metal2", column_left - 1.0, iref_y - 0.3, column_left + 0.1, iref_y + 0.3)

    # Lay the ground rail with substrate ties under everything
    rail_left = right
    sheet.rect("Metal1", rail_left, rail_y - 0.3, ground_x + 0.3, rail_y + 0.3)
    keepout = [(rp.extent("EXTBlock").left - 1.0, rp.extent("EXTBlock").right + 1.0)] + resistors
    x = rail_left + 4.0
    while x < ground_x - 4.0:
        if all(x + 3.5 < a or x - 3.5 > b for a, b in keepout):
            tie(sheet, x, rail_y, 6.0)
            x += 12.0
        else:
            x += 1.0
    sheet.label("Metal1", "gnd", rail_left + 4.0, rail_y)
    return {"references": references, "left": rail_left, "iref_y": iref_y, "spine": spine,
            "clamp": clamp, "ground_y": ground_y, "bias_left": bias_left, "rail_y": rail_y}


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
    for ref, target in zip(bias["references"], targets):
        metal = ref["metal"]
        channel_tap(sheet, ref["unit"], metal)
        channel_tap(sheet, target, metal)
        sheet.rect(metal, ref["unit"]["emitter"].left, CHANNEL[0], target["emitter"].right, CHANNEL[1])

    # Close the row with CD at the right end, its bottom plate tied to the substrate
    right = max(last["right"], last["collector"].right) + 2.0
    decoupling(sheet, RF["comla_out"], right, top)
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

    # Close the row with CD at the right end
    right = max(last["right"], collector.right) + 2.0
    decoupling(sheet, sizes, right, top)
    sheet.save()
    return sheet


def decoupling(sheet, sizes, left, top):
    """CD from left, top-aligned: vcc on its top plate, bottom plate tied to the substrate beside it."""
    cw, cl = sizes["cd"]
    cd = sheet.capacitor(sizes["cd"], left + 0.6, top - 0.6 - cl)
    plate, metal5 = cd.boxes("TopMetal1")[0], cd.extent("Metal5")
    sheet.label("TopMetal1", "vcc", plate.x, plate.y)
    post = sheet.stack(Box(metal5.left + 1.0, metal5.bottom - 1.0, metal5.left + 7.0, metal5.bottom + 1.0), "Metal1", "Metal5")
    tie(sheet, post.x, post.bottom - 0.8, 6.0)
    sheet.rect("Metal1", post.left, post.bottom - 1.0, post.right, post.top)
    return metal5


def main():
    draw_drv()
    draw_out()


main()
