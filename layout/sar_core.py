import math
import os

import klayout.db as db

OUTPUT = "build/layout/sar_core.gds"

# device sizes, one line a device: kind, drain gate source, w (um), l (um), fingers
# the bulk is vssa for every nmos and vdda for every pmos, as in the schematic

UNIT = {
    "xm1": ("pmos", "refb up vdda", 0.6, 0.13, 1),
    "xm3": ("nmos", "refb up vssa", 0.3, 0.13, 1),
    "xm5": ("nmos", "dnb dn vssa", 0.3, 0.13, 1),
    "xm6": ("pmos", "dnb dn vdda", 0.6, 0.13, 1),
    "xm7": ("pmos", "low dnb vdda", 0.6, 0.13, 1),
    "xm9": ("nmos", "low dnb vssa", 0.3, 0.13, 1),
    "xm11": ("pmos", "n3 bs vdda", 1.8, 0.13, 1),
    "xm12": ("pmos", "n4 up n3", 1.8, 0.13, 1),
    "xm13": ("pmos", "cm dn n4", 1.8, 0.13, 1),
    "xm14": ("nmos", "cm bs vssa", 0.3, 0.13, 1),
    "xm15": ("nmos", "cm up vssa", 0.3, 0.13, 1),
    "xm16": ("nmos", "cm dn vssa", 0.3, 0.13, 1),
}

CORE = {
    "xmt1": ("nmos", "trackb track vssa", 0.3, 0.13, 1),
    "xmt2": ("pmos", "trackb track vdda", 0.6, 0.13, 1),
    "xmt3": ("nmos", "ts trackb vssa", 0.5, 0.13, 1),
    "xmt4": ("pmos", "ts trackb vdda", 1.0, 0.13, 1),
    "xmt5": ("nmos", "tsb ts vssa", 0.5, 0.13, 1),
    "xmt6": ("pmos", "tsb ts vdda", 1.0, 0.13, 1),
    "xmd1": ("nmos", "d1 tsb vssa", 0.3, 1.0, 1),
    "xmd2": ("pmos", "d1 tsb vdda", 0.6, 1.0, 1),
    "xmd3": ("nmos", "d2 d1 vssa", 0.3, 1.0, 1),
    "xmd4": ("pmos", "d2 d1 vdda", 0.6, 1.0, 1),
    "xmd5": ("nmos", "d3 d2 vssa", 0.3, 1.0, 1),
    "xmd6": ("pmos", "d3 d2 vdda", 0.6, 1.0, 1),
    "xmd7": ("nmos", "d4 d3 vssa", 0.3, 1.0, 1),
    "xmd8": ("pmos", "d4 d3 vdda", 0.6, 1.0, 1),
    "xmd9": ("nmos", "bs d4 vssa", 1.0, 0.13, 1),
    "xmd10": ("pmos", "bs d4 vdda", 2.0, 0.13, 1),
    "xmd11": ("nmos", "bsb bs vssa", 1.0, 0.13, 1),
    "xmd12": ("pmos", "bsb bs vdda", 2.0, 0.13, 1),
    "xmh1": ("pmos", "hb half vdda", 0.6, 0.13, 1),
    "xmh2": ("pmos", "hb bsb vdda", 0.6, 0.13, 1),
    "xmh3": ("nmos", "hb half nh", 0.6, 0.13, 1),
    "xmh4": ("nmos", "nh bsb vssa", 0.6, 0.13, 1),
    "xmh5": ("nmos", "h hb vssa", 0.3, 0.13, 1),
    "xmh6": ("pmos", "h hb vdda", 0.6, 0.13, 1),
    "xmc1": ("nmos", "senb sen vssa", 0.3, 0.13, 1),
    "xmc2": ("pmos", "senb sen vdda", 0.6, 0.13, 1),
    "xmc3": ("pmos", "nc clk vdda", 1.2, 0.13, 1),
    "xmc4": ("pmos", "ckc senb nc", 1.2, 0.13, 1),
    "xmc5": ("nmos", "ckc clk vssa", 0.3, 0.13, 1),
    "xmc6": ("nmos", "ckc senb vssa", 0.3, 0.13, 1),
}

DAC_UNIT = {
    "xmsn": ("nmos", "bot bs inp", 1.0, 0.13, 1),
    "xmsp": ("pmos", "bot bsb inp", 1.0, 0.13, 1),
    "xmc": ("nmos", "bot cm vcm", 1.0, 0.13, 1),
    "xmr": ("pmos", "bot refb vref", 0.5, 0.13, 1),
    "xmg": ("nmos", "bot low vssa", 0.5, 0.13, 1),
}

DAC = {
    "xmhn": ("nmos", "hbot hb inn", 0.5, 0.13, 1),
    "xmhp": ("pmos", "hbot h inn", 0.5, 0.13, 1),
    "xmhr": ("pmos", "hbot hb vref", 0.5, 0.13, 1),
    "xmrsn": ("nmos", "rbot bs inn", 8.5, 0.13, 4),
    "xmrsp": ("pmos", "rbot bsb inn", 8.5, 0.13, 4),
    "xmrc": ("nmos", "rbot bsb vcm", 8.0, 0.13, 4),
    "xmrdr": ("pmos", "rbot vdda vref", 4.5, 0.13, 2),
    "xmrdl": ("nmos", "rbot vssa vssa", 4.0, 0.13, 2),
}

DAC_TOP = {
    "xmn": ("nmos", "held ts inn", 1.0, 0.13, 1),
    "xmp": ("pmos", "held tsb inn", 1.0, 0.13, 1),
    "xmdn": ("nmos", "held tsb held", 0.5, 0.13, 1),
    "xmdp": ("pmos", "held ts held", 0.5, 0.13, 1),
}

COMPARATOR = {
    "xmckn1": ("nmos", "clkb clk vssa", 0.5, 0.13, 1),
    "xmckp1": ("pmos", "clkb clk vdda", 1.0, 0.13, 1),
    "xmckn2": ("nmos", "ck clkb vssa", 1.0, 0.13, 1),
    "xmckp2": ("pmos", "ck clkb vdda", 2.0, 0.13, 1),
    "xmtail": ("nmos", "tail ck vssa", 4.0, 0.13, 2),
    "xmin1": ("nmos", "dp vx tail", 4.0, 0.5, 2),
    "xmin2": ("nmos", "dq vr tail", 4.0, 0.5, 2),
    "xmln1": ("nmos", "outn outp dp", 1.0, 0.3, 1),
    "xmln2": ("nmos", "outp outn dq", 1.0, 0.3, 1),
    "xmlp1": ("pmos", "outn outp vdda", 1.0, 0.3, 1),
    "xmlp2": ("pmos", "outp outn vdda", 1.0, 0.3, 1),
    "xmrp1": ("pmos", "dp ck vdda", 0.5, 0.13, 1),
    "xmrp2": ("pmos", "dq ck vdda", 0.5, 0.13, 1),
    "xmrp3": ("pmos", "outn ck vdda", 0.5, 0.13, 1),
    "xmrp4": ("pmos", "outp ck vdda", 0.5, 0.13, 1),
    "xmip1": ("nmos", "ip outp vssa", 0.6, 0.13, 1),
    "xmip2": ("pmos", "ip outp vdda", 0.15, 0.5, 1),
    "xmin3": ("nmos", "in outn vssa", 0.6, 0.13, 1),
    "xmin4": ("pmos", "in outn vdda", 0.15, 0.5, 1),
    "xmsa1": ("pmos", "sa in vdda", 1.0, 0.13, 1),
    "xmsa2": ("pmos", "q qb sa", 1.0, 0.13, 1),
    "xmsa3": ("nmos", "q in vssa", 0.3, 0.13, 1),
    "xmsa4": ("nmos", "q qb vssa", 0.3, 0.13, 1),
    "xmsb1": ("pmos", "sb ip vdda", 1.0, 0.13, 1),
    "xmsb2": ("pmos", "qb q sb", 1.0, 0.13, 1),
    "xmsb3": ("nmos", "qb ip vssa", 0.3, 0.13, 1),
    "xmsb4": ("nmos", "qb q vssa", 0.3, 0.13, 1),
    "xmob1": ("nmos", "cmpb q vssa", 0.3, 0.13, 1),
    "xmob2": ("pmos", "cmpb q vdda", 0.6, 0.13, 1),
    "xmob3": ("nmos", "cmp cmpb vssa", 0.5, 0.13, 1),
    "xmob4": ("pmos", "cmp cmpb vdda", 1.0, 0.13, 1),
    "xmod1": ("nmos", "qd qb vssa", 0.3, 0.13, 1),
    "xmod2": ("pmos", "qd qb vdda", 0.6, 0.13, 1),
}

# comparator placement, left to right. The right half is the left one mirrored about the tail,
# so that the input pair stands A B B A in the middle.
COMPARATOR_LEFT = ["xmob4", "xmckp1", "xmsa1", "xmsa2", "xmob2", "xmip2", "xmrp3", "xmlp1", "xmrp1",
                   "xmob3", "xmckn1", "xmsa3", "xmsa4", "xmob1", "xmip1", "xmln1", "xmin1a", "xmin2a", "xmtail"]
COMPARATOR_RIGHT = ["xmin2b", "xmin1b", "xmln2", "xmin3", "xmod1", "xmsb4", "xmsb3", "xmckn2",
                    "xmrp2", "xmlp2", "xmrp4", "xmin4", "xmod2", "xmsb2", "xmsb1", "xmckp2"]

UNIT_CAP = 5.0
HALF_CAP = 3.52

PORTS = ["inp", "inn", "vref", "vcm", "clk", "track", "half", "sen"] + [f"up{i}" for i in range(8)] + \
    [f"dn{i}" for i in range(8)] + ["cmp", "vdda", "vssa"]

# capacitor array, top row first: X unit on vx, R replica unit on vr, H and RH the halves, D dummy
# the R and X columns share their centroid, and the halves sit side by side under the units
ARRAY = [
    "D  D  D  D  D  D",
    "D  R  X0 X1 R  D",
    "D  R  X2 X3 R  D",
    "D  R  X4 X5 R  D",
    "D  R  X6 X7 R  D",
    "D  D  D  H  RH D",
    "D  D  D  D  D  D",
]
BOTTOM = {f"X{i}": f"bot{i}" for i in range(8)} | {"H": "hbot", "R": "rbot", "RH": "rbot"}

# layers
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
NWELL = (31, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)

# routing (um)
COLUMN = 0.22
TRACK = 0.24
TRACK_PITCH = 0.48
RISER = 0.22
RISER_PITCH = 0.6
CELL_PITCH = 7.0
# extra space between unit and replica columns, and inside the dummy ring, to keep the
# top-plate coupling of vx and vr small and alike
SIDE_GAP = 3.0
RING_GAP = 3.0
FINGER_MAX = 2.2
TAP_REACH = 17.0
SUPPLY_RISERS = 4
# nets whose tracks keep the tracks beside them empty: the comparator inputs and its latch
SHIELDED = {"vx", "vr", "xcmp_dp", "xcmp_dq", "xcmp_outp", "xcmp_outn"}

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("sar_core")


def snap(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, left, bottom, right, top_edge):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(snap(left), snap(bottom), snap(right), snap(top_edge)))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def place(cell, pcell, params, x, y):
    device = layout.create_cell(pcell, "SG13_dev", params)
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(snap(x), snap(y))))
    return device


def shapes_of(cell, layer):
    found = set()
    iterator = cell.begin_shapes_rec(layout.layer(*layer))
    while not iterator.at_end():
        item = iterator.shape().dbbox().transformed(iterator.dtrans())
        found.add((round(item.left, 3), round(item.bottom, 3), round(item.right, 3), round(item.top, 3)))
        iterator.next()
    return sorted(found)


def um(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


def fingers_of(width, fingers):
    return max(fingers, math.ceil(width / FINGER_MAX - 1e-9))


# netlist by block

def expand(table, prefix, nets):
    rows = []
    for name, (kind, terminals, width, length, fingers) in table.items():
        mapped = [nets.get(net, f"{prefix}{net}") for net in terminals.split()]
        rows.append((prefix + name, kind, *mapped, width, length, fingers))
    return rows


def blocks():
    rails = {"vdda": "vdda", "vssa": "vssa"}
    shared = {net: net for net in ("bs", "bsb", "inp", "inn", "vref", "vcm", "ts", "tsb", "h", "hb", "vx", "vr")}
    found = {}
    for unit in range(8):
        own = {"up": f"up{unit}", "dn": f"dn{unit}", "refb": f"refb{unit}", "low": f"low{unit}",
               "cm": f"cm{unit}", "bot": f"bot{unit}"}
        found[f"slice{unit}"] = expand(UNIT, f"xd{unit}_", rails | shared | own) + \
            expand(DAC_UNIT, f"xdac_xu{unit}_", rails | shared | own)
    drive = expand(CORE, "", rails | shared | {net: net for net in (
        "track", "trackb", "d1", "d2", "d3", "d4", "half", "nh", "sen", "senb", "clk", "nc", "ckc")})
    found["drive"] = [row for row in drive if row[0].startswith(("xmt", "xmd"))]
    found["gates"] = [row for row in drive if row[0].startswith(("xmh", "xmc"))]
    found["dac"] = expand(DAC, "xdac_", rails | shared | {"hbot": "hbot", "rbot": "rbot"})
    found["top"] = expand(DAC_TOP, "xdac_xtx_", rails | shared | {"held": "vx"}) + \
        expand(DAC_TOP, "xdac_xtr_", rails | shared | {"held": "vr"})
    comparator = {row[0][len("xcmp_"):]: row for row in expand(COMPARATOR, "xcmp_", rails | shared |
                                                                  {"clk": "ckc", "cmp": "cmp"})}
    for name in ("xmin1", "xmin2"):
        row = comparator.pop(name)
        comparator[name + "a"] = comparator[name + "b"] = row[:5] + (row[5] / row[7], row[6], 1)

    # the right half mirrors the left, with drain and source swapped
    def half(names, mirrored):
        rows = [comparator[name] for name in names]
        return [row[:2] + (row[4], row[3], row[2]) + row[5:] if mirrored else row for row in rows]

    found["comparator_left"] = half(COMPARATOR_LEFT, False)
    found["comparator_right"] = half(COMPARATOR_RIGHT, True)
    return found
    return found


# one row of devices, every terminal brought up to a metal2 column

class Row:
    def __init__(self, name, groups):
        self.cell = layout.create_cell(name)
        self.columns = []  # (x, net, y of its via1)
        self.places = {}
        self.x = 0.0
        self.well = None
        self.run = None
        self.tapped = 0.0
        devices = [row for group in groups for row in group[1]]
        height = max([1.0] + [row[5] / fingers_of(row[5], row[7]) for row in devices])
        self.pad_y = height + 0.45
        self.top = self.pad_y + 0.2

        # blocks alternate nmos-pmos and pmos-nmos, so neighbours share a well
        sequence = []
        for index, (block, rows) in enumerate(groups):
            for kind in ("nmos", "pmos") if index % 2 == 0 else ("pmos", "nmos"):
                sequence += [row for row in rows if row[1] == kind]
        current = None
        for row in sequence:
            name_, kind, drain, gate, source, width, length, fingers = row
            reach = self.x + 0.3 + fingers_of(width, fingers) * (length + 0.38)
            if kind != current:
                self.close()
                self.tap(kind)
                current = kind
            elif reach - self.tapped > TAP_REACH:
                self.close_run()
                self.tap(kind)
            self.mos(row)
        self.close()
        self.width = self.x

    def close_run(self):
        if self.run:
            left, right, height = self.run
            box(self.cell, PSD, left - 0.18, -0.3, right + 0.18, height + 0.3)
        self.run = None

    def close(self):
        self.close_run()
        if self.well:
            left, right, height = self.well
            box(self.cell, NWELL, left, -0.35, right, height + 0.35)
            self.well = None
        if self.x > 0:
            self.x += 1.5

    def via1(self, x, net, y):
        square(self.cell, VIA1, x, y, 0.19)
        self.columns.append((x, net, y))

    def tap(self, kind):
        size = 1.0 if kind == "pmos" else 0.78
        x0 = self.x + 0.3
        place(self.cell, "ntap1" if kind == "pmos" else "ptap1", {"w": um(size), "l": um(size)}, x0, 0.0)
        centre = x0 + size / 2
        box(self.cell, METAL1, centre - 0.13, 0.2, centre + 0.13, self.pad_y + 0.18)
        self.via1(centre, "vdda" if kind == "pmos" else "vssa", self.pad_y)
        if kind == "pmos":
            if self.well is None:
                self.well = [x0 - 0.4, x0 + size + 0.4, size]
            self.well[1] = max(self.well[1], x0 + size + 0.4)
        self.tapped = x0 + size
        self.x = x0 + size + 0.8

    def mos(self, row):
        name, kind, drain, gate, source, width, length, fingers = row
        fingers = fingers_of(width, fingers)
        x0 = self.x
        self.places.setdefault(name, []).append(x0)
        device = place(self.cell, kind, {"w": um(width), "l": um(length), "ng": str(fingers)}, x0, 0.0)
        metal = shapes_of(device, METAL1)
        stripes = sorted({round((item[0] + item[2]) / 2, 3) for item in metal})
        stripe_top = max(item[3] for item in metal)
        gates = sorted({(item[0], item[2]) for item in shapes_of(device, GATPOLY)})
        gate_bottom = min(item[1] for item in shapes_of(device, GATPOLY))
        active_right = max(item[2] for item in shapes_of(device, ACTIV))
        active_top = max(item[3] for item in shapes_of(device, ACTIV))
        if len(stripes) != fingers + 1 or len(gates) != fingers:
            raise RuntimeError(f"{name}: {len(stripes)} stripes and {len(gates)} gates for {fingers} fingers")

        # source and drain stripes up to the pad row
        for index, stripe in enumerate(stripes):
            x = x0 + stripe
            box(self.cell, METAL1, x - 0.08, stripe_top - 0.1, x + 0.08, self.pad_y)
            box(self.cell, METAL1, x - 0.13, self.pad_y - 0.18, x + 0.13, self.pad_y + 0.18)
            self.via1(x, source if index % 2 == 0 else drain, self.pad_y)

        # fingers joined below the active, contact under the last one
        for left, right in gates:
            box(self.cell, GATPOLY, x0 + left, -0.75, x0 + right, gate_bottom + 0.01)
        contact_x = x0 + (gates[-1][0] + gates[-1][1]) / 2
        box(self.cell, GATPOLY, x0 + gates[0][0], -0.75, max(x0 + gates[-1][1], contact_x + 0.15), -0.45)
        box(self.cell, GATPOLY, contact_x - 0.15, -0.75, contact_x + 0.15, -0.45)
        square(self.cell, CONT, contact_x, -0.6, 0.16)
        gate_x = x0 + active_right + 0.4
        box(self.cell, METAL1, contact_x - 0.13, -0.78, gate_x + 0.13, -0.42)
        self.via1(gate_x, gate, -0.6)

        if kind == "pmos":
            self.well[1] = x0 + active_right + 0.4
            self.well[2] = max(self.well[2], active_top)
            if self.run is None:
                self.run = [x0, x0 + active_right, active_top]
            self.run[1] = x0 + active_right
            self.run[2] = max(self.run[2], active_top)
        self.x = gate_x + 0.3


# capacitor array

class Array:
    def __init__(self):
        self.cell = layout.create_cell("sar_core_array")
        self.lines = []  # metal4 down from the array: (x, net, y of its top)
        cells = [line.split() for line in ARRAY]
        rows, columns = len(cells), len(cells[0])
        def ring(line):
            return set(line) == {"D"}

        left = [0.0]
        for column in range(1, columns):
            kinds = {cells[row][column - 1][0] + cells[row][column][0] for row in range(rows)}
            gap = SIDE_GAP if kinds & {"RX", "XR"} else 0.0
            if ring([line[column - 1] for line in cells]) or ring([line[column] for line in cells]):
                gap = RING_GAP
            left.append(left[-1] + CELL_PITCH + gap)
        bottom = [0.0]
        for row in range(rows - 2, -1, -1):
            gap = RING_GAP if ring(cells[row]) or ring(cells[row + 1]) else 0.0
            bottom.insert(0, bottom[0] + CELL_PITCH + gap)
        self.width = left[-1] + CELL_PITCH
        self.height = bottom[0] + CELL_PITCH
        centre = {}
        for row, names in enumerate(cells):
            for column, name in enumerate(names):
                cx = left[column] + CELL_PITCH / 2
                cy = bottom[row] + CELL_PITCH / 2
                centre[row, column] = (cx, cy)
                size = HALF_CAP if name in ("H", "RH") else UNIT_CAP
                place(self.cell, "cmim", {"w": um(size), "l": um(size)}, cx - size / 2, cy - size / 2)

        def bridge(layer, a, b):
            (ax, ay), (bx, by) = centre[a], centre[b]
            box(self.cell, layer, min(ax, bx) - 1.0, min(ay, by) - 1.0, max(ax, bx) + 1.0, max(ay, by) + 1.0)

        def top_net(name):
            return "vssa" if name == "D" else "vr" if name.startswith("R") else "vx"

        # top plates joined in topmetal1 within each group, dummy and replica bottoms in metal5
        for row, column in centre:
            for other in ((row, column + 1), (row + 1, column)):
                if other not in centre:
                    continue
                a, b = cells[row][column], cells[other[0]][other[1]]
                if top_net(a) == top_net(b):
                    bridge(TOPMETAL1, (row, column), other)
                if {a, b} == {"D"} or {a, b} <= {"R", "RH"}:
                    bridge(METAL5, (row, column), other)

        # bottom plates, one metal4 line a net and column under its first cell
        offsets = [-2.8, -2.2, -1.6, -1.0, 1.0, 1.6, 2.2, 2.8]
        for column in range(columns):
            used = []
            for row in range(rows):
                name = cells[row][column]
                if name == "D" or BOTTOM[name] in used:
                    continue
                cx, cy = centre[row, column]
                size = HALF_CAP if name in ("H", "RH") else UNIT_CAP
                x, y = cx + offsets[len(used)], cy - size / 2 - 0.35
                used.append(BOTTOM[name])
                square(self.cell, VIA4, x, y, 0.19)
                box(self.cell, METAL5, x - 0.2, y - 0.15, x + 0.2, cy - size / 2 + 0.1)
                self.lines.append((x, BOTTOM[name], y + 0.15))

        # dummy ring to vssa at the bottom left corner
        cx, cy = centre[rows - 1, 0]
        square(self.cell, VIA4, cx, cy - 2.9, 0.19)
        self.lines.append((cx, "vssa", cy - 2.75))
        box(self.cell, TOPMETAL1, cx - 5.0, cy - 1.0, cx - 2.0, cy + 1.0)
        box(self.cell, METAL5, cx - 4.6, cy - 1.0, cx - 2.0, cy + 1.0)
        square(self.cell, TOPVIA1, cx - 4.0, cy, 0.42)

        # replica columns joined in topmetal2 over the top dummy row
        replica = sorted({column for (row, column) in centre if cells[row][column] == "R"})
        for column in replica:
            first = min(row for row in range(rows) if cells[row][column] == "R")
            cx, cy = centre[first, column]
            square(self.cell, TOPVIA2, cx, cy, 0.9)
            box(self.cell, TOPMETAL2, cx - 1.0, cy - 1.0, cx + 1.0, self.height + 3.0)
        box(self.cell, TOPMETAL2, centre[0, replica[0]][0] - 1.0, self.height + 1.0,
            centre[0, replica[-1]][0] + 1.0, self.height + 3.0)

        # vx gets a like topmetal2 frame under the bottom dummy row, so that its ground load matches vr's
        units = sorted({column for (row, column) in centre if cells[row][column].startswith("X")})
        for column in units:
            last = max(row for row in range(rows) if cells[row][column].startswith("X"))
            cx, cy = centre[last, column]
            square(self.cell, TOPVIA2, cx, cy, 0.9)
            box(self.cell, TOPMETAL2, cx - 1.0, -1.5, cx + 1.0, cy + 1.0)
        box(self.cell, TOPMETAL2, centre[0, 0][0] - 1.0, -1.5, centre[0, units[-1]][0] + 1.0, 0.5)
        box(self.cell, TOPMETAL2, centre[0, 0][0] - 1.0, -1.5, centre[0, 0][0] + 1.0, self.height)

        # vx from the half unit and vr from the replica half, down to metal4 under the array
        for name, net in (("H", "vx"), ("RH", "vr")):
            (row, column), = [key for key in centre if cells[key[0]][key[1]] == name]
            cx, cy = centre[row, column]
            square(self.cell, TOPVIA2, cx, cy, 0.9)
            box(self.cell, TOPMETAL2, cx - 1.0, -4.0, cx + 1.0, cy + 1.0)
            square(self.cell, TOPVIA2, cx, -3.0, 0.9)
            square(self.cell, TOPMETAL1, cx, -3.0, 1.9)
            square(self.cell, TOPVIA1, cx, -3.0, 0.42)
            square(self.cell, METAL5, cx, -3.0, 0.8)
            square(self.cell, VIA4, cx, -3.0, 0.19)
            self.lines.append((cx, net, -2.85))


# channels

def pack(spans, shielded):
    """Net spans packed onto tracks from the left edge. A shielded net keeps the tracks beside it empty."""
    tracks = []
    placed = {}

    def free(track, left, right):
        while len(tracks) <= track:
            tracks.append([])
        return all(right + 0.5 < a or left - 0.5 > b for a, b in tracks[track])

    for net, (left, right) in sorted(spans.items(), key=lambda item: (item[0] not in shielded, item[1][0])):
        track = 1 if net in shielded else 0
        while True:
            needed = [track - 1, track, track + 1] if net in shielded else [track]
            if all(free(t, left, right) for t in needed):
                break
            track += 1
        for t in needed:
            tracks[t].append((left, right))
        placed[net] = track
    return placed, len(tracks)


# rows from the bottom up. The array stands over the top row with its exits just left of the
# comparator, so that no line of the array lands in the comparator's channel.
ROWS = [
    ["slice6", "slice7", "drive"],
    ["slice3", "slice4", "slice5"],
    ["slice0", "slice1", "slice2"],
    ["gates", "dac", "top", "comparator_left", "comparator_right"],
]


def main():
    found = blocks()
    rows = [Row(f"sar_core_row{index}", [(name, found[name]) for name in names]) for index, names in enumerate(ROWS)]
    array = Array()
    levels = len(rows)

    # rows centred on the widest
    widest = max(row.width for row in rows)
    row_x = [snap((widest - row.width) / 2) for row in rows]
    array_x = snap(row_x[-1] + rows[-1].places[f"xcmp_{COMPARATOR_LEFT[0]}"][0] - array.width + CELL_PITCH / 2)

    # terminals of each channel; channel k lies above row k
    terminals = [{} for row in rows]
    for level, row in enumerate(rows):
        for x, net, y in row.columns:
            terminals[level].setdefault(net, []).append(row_x[level] + x)

    # metal4 verticals (x, net, highest level, lowest level): the array's lines, and risers between channels
    verticals = []
    taken = []
    for x, net, y in array.lines:
        verticals.append([array_x + x, net, levels, min(level for level in range(levels) if net in terminals[level])])
        taken.append(array_x + x)

    def free_x(wanted):
        for step in range(4000):
            for x in (wanted + step * 0.1, wanted - step * 0.1):
                if all(abs(x - other) >= RISER_PITCH for other in taken):
                    taken.append(x)
                    return snap(x)
        raise RuntimeError(f"no riser place near {wanted}")

    from_array = {net for x, net, y in array.lines}
    for net in sorted({net for level in terminals for net in level}):
        present = [level for level in range(levels) if net in terminals[level]]
        if len(present) < 2 or net in from_array:
            continue
        xs = [x for level in present for x in terminals[level][net]]
        count = SUPPLY_RISERS if net in ("vdda", "vssa") else 1
        for index in range(count):
            wanted = min(xs) + (max(xs) - min(xs)) * (index + 0.5) / count if count > 1 else sum(xs) / len(xs)
            verticals.append([free_x(wanted), net, max(present), min(present)])
    for x, net, high, low in verticals:
        for level in range(low, min(high, levels - 1) + 1):
            if net in terminals[level]:
                terminals[level][net].append(x)

    # ports enter on the left, in the lowest channel that has the net
    edge = min(row_x + [array_x]) - 3.0
    pins = {}
    for net in PORTS:
        level = min(level for level in range(levels) if net in terminals[level])
        terminals[level][net].append(edge)
        pins[net] = level

    tracks = []
    for level in range(levels):
        spans = {net: (min(xs) - 0.2, max(max(xs) + 0.2, min(xs) + 0.8)) for net, xs in terminals[level].items()}
        placed, count = pack(spans, SHIELDED)
        tracks.append((placed, spans, count))

    # heights
    row_y, channel_y = [], []
    y = 0.0
    for level, row in enumerate(rows):
        row_y.append(y)
        channel_y.append(y + row.top + 0.5)
        y = channel_y[-1] + tracks[level][2] * TRACK_PITCH + 1.5
    array_y = y + 4.5

    def track_y(level, net):
        return channel_y[level] + 0.3 + tracks[level][0][net] * TRACK_PITCH

    for level, row in enumerate(rows):
        top.insert(db.DCellInstArray(row.cell.cell_index(), db.DTrans(row_x[level], snap(row_y[level]))))
    top.insert(db.DCellInstArray(array.cell.cell_index(), db.DTrans(array_x, snap(array_y))))

    # metal3 tracks
    for level in range(levels):
        for net, (left, right) in tracks[level][1].items():
            y = track_y(level, net)
            box(top, METAL3, left, y - TRACK / 2, right, y + TRACK / 2)

    # metal2 columns up to their tracks
    for level, row in enumerate(rows):
        for x, net, y in row.columns:
            ty = track_y(level, net)
            box(top, METAL2, row_x[level] + x - COLUMN / 2, row_y[level] + y - 0.15,
                row_x[level] + x + COLUMN / 2, ty + 0.15)
            square(top, VIA2, row_x[level] + x, ty, 0.19)

    # metal4 verticals
    for x, net, high, low in verticals:
        ys = [track_y(level, net) for level in range(low, min(high, levels - 1) + 1) if net in tracks[level][0]]
        if high == levels:
            line_top = array_y + next(y for lx, n, y in array.lines if n == net and abs(array_x + lx - x) < 1e-6)
        else:
            line_top = max(ys) + 0.15
        box(top, METAL4, x - RISER / 2, min(ys) - 0.15, x + RISER / 2, line_top)
        for y in ys:
            square(top, VIA3, x, y, 0.19)

    # ports
    for net, level in pins.items():
        y = track_y(level, net)
        box(top, METAL3_PIN, edge - 0.2, y - TRACK / 2, edge + 0.8, y + TRACK / 2)
        top.shapes(layout.layer(*METAL3_TEXT)).insert(db.DText(net, db.DTrans(snap(edge + 0.3), snap(y))))

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
    size = top.dbbox()
    print(f"sar_core: {size.width():.1f} x {size.height():.1f} um, {size.width() * size.height():.0f} um2, "
          f"tracks {', '.join(str(track[2]) for track in tracks)}")


main()
