import os

import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "psd": (14, 0),
          "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0),
          "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0),
          "tv1": (125, 0), "tm1": (126, 0), "tv2": (133, 0), "tm2": (134, 0)}
PINS = {"m1": 8, "m2": 10, "m3": 30, "m4": 50, "m5": 67, "tm1": 126, "tm2": 134}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
pcells = {}


def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(cell, kind, x, y, mirror=False, **params):
    # the kit's pcells are made one at a time and reused for equal parameters
    key = (kind, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(kind, "SG13_dev", params)
    trans = pya.DTrans(pya.DTrans.M90, x, y) if mirror else pya.DTrans(x, y)
    cell.insert(pya.DCellInstArray(pcells[key].cell_index(), trans))


def label(cell, name, net, x, y):
    number = PINS[name]
    rect(cell, name, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    cell.shapes(layout.layer(number, 2)).insert(pya.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    for purpose in (2, 25):
        cell.shapes(layout.layer(number, purpose)).insert(pya.DText(net, pya.DTrans(x, y)))


def via1(cell, x, y):
    rect(cell, "v1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(cell, "m1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    rect(cell, "m2", x - 0.1, y - 0.145, x + 0.1, y + 0.145)


def via2(cell, x, y):
    rect(cell, "v2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(cell, "m2", x - 0.1, y - 0.145, x + 0.1, y + 0.145)
    rect(cell, "m3", x - 0.145, y - 0.1, x + 0.145, y + 0.1)


def contact(cell, x, y):
    rect(cell, "poly", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    rect(cell, "cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    rect(cell, "m1", x - 0.15, y - 0.16, x + 0.15, y + 0.16)


def gate(cell, finger, length, edge, x, y):
    """Poly from a finger's end at edge out to a contact at (x, y), with a jog."""
    # thin where no notch is left: poly over the field is the dearest wire a node has
    gap = max(finger - x - 0.16, x - 0.16 - finger - length)
    half = 0.08 if gap > 0.3 else 0.16
    rect(cell, "poly", finger, edge, finger + length, y)
    rect(cell, "poly", min(finger, x - 0.16), y - half, max(finger + length, x + 0.16), y + half)
    contact(cell, x, y)


def stripe(cell, x, y1, y2):
    rect(cell, "m1", x - 0.08, y1, x + 0.08, y2)


def vertical(cell, x, y1, y2):
    rect(cell, "m2", x - 0.1, y1 - 0.145, x + 0.1, y2 + 0.145)


def ring_of_taps(cell, x1, y1, x2, y2, width):
    """Substrate ties on four sides, joined on Metal1 over their corners."""
    place(cell, "ptap1", x1, y1, w=f"{x2 - x1:.2f}u", l=f"{width}u")
    place(cell, "ptap1", x1, y2 - width, w=f"{x2 - x1:.2f}u", l=f"{width}u")
    side = y2 - y1 - 2 * width - 1.0
    place(cell, "ptap1", x1, y1 + width + 0.5, w=f"{width}u", l=f"{side:.2f}u")
    place(cell, "ptap1", x2 - width, y1 + width + 0.5, w=f"{width}u", l=f"{side:.2f}u")
    middle = width / 2
    rect(cell, "m1", x1 + 0.1, y1 + middle - 0.1, x2 - 0.1, y1 + middle + 0.1)
    rect(cell, "m1", x1 + 0.1, y2 - middle - 0.1, x2 - 0.1, y2 - middle + 0.1)
    rect(cell, "m1", x1 + middle - 0.1, y1 + 0.1, x1 + middle + 0.1, y2 - 0.1)
    rect(cell, "m1", x2 - middle - 0.1, y1 + 0.1, x2 - middle + 0.1, y2 - 0.1)


# inverter widths as in the ring's schematic (wpi, wni; l = 0.17 um)
WPI, WNI = 3.42, 1.71
# ring rows, bottom to top
PITCH = 5.0
Y_VSS = (1.0, 1.6)
Y_NBIAS, Y_PD = 2.15, 2.95
# the nmos side hangs below the ties' top row, the pmos side stands on it
Y_TIE = 10.3
Y_NROW = Y_TIE - 0.75
Y_NDEV = Y_NROW - 0.6 - WNI
Y_VN = (Y_NDEV - 0.55, Y_NDEV - 0.25)
Y_NSTARVE = Y_VN[0] - 3.25
Y_NWELL = Y_TIE + 0.25
Y_PROW = Y_NROW + 1.05
Y_PDEV = Y_PROW + 0.6
Y_VP = (Y_PDEV + WPI + 0.25, Y_PDEV + WPI + 0.55)
Y_PSTARVE = Y_PDEV + WPI + 0.8
Y_PBIAS, Y_PDB = Y_PSTARVE + 6.38, Y_PSTARVE + 7.15
Y_VDD = (Y_PSTARVE + 7.7, Y_PSTARVE + 8.5)
Y_NTAP = Y_PSTARVE + 9.0
# stages by position; every other one mirrored, so that the hops each way share one lane
ORDER = [3, 4, 2, 5, 1]
AXIS = 2.86
# node tracks on metal3, just outside the contact rows: rightward hops below, leftward ones above
Y_LANE = {"right": Y_NROW - 0.65, "left": Y_PROW + 0.65}
LANE = {f"S{stage}": "right" if ORDER.index(stage % 5 + 1) > ORDER.index(stage) else "left" for stage in ORDER}
LANE.update(CLK="left", GN="left")


class Frame:
    """A stage's own coordinates; a mirrored stage is flipped about the middle of its slot."""

    def __init__(self, cell, x, mirror):
        self.cell, self.x, self.mirror = cell, x, mirror

    def X(self, dx):
        return self.x + (AXIS - dx if self.mirror else dx)

    def rect(self, name, dx1, y1, dx2, y2):
        rect(self.cell, name, self.X(dx1), y1, self.X(dx2), y2)

    def place(self, kind, dx, y, **params):
        place(self.cell, kind, self.X(dx), y, mirror=self.mirror, **params)

    def gate(self, finger, length, edge, dx, y):
        gate(self.cell, min(self.X(finger), self.X(finger + length)), length, edge, self.X(dx), y)

    def contact(self, dx, y):
        contact(self.cell, self.X(dx), y)

    def via1(self, dx, y):
        via1(self.cell, self.X(dx), y)

    def stripe(self, dx, y1, y2):
        stripe(self.cell, self.X(dx), y1, y2)

    def column(self, dx, net):
        """A node's metal2 from the nmos contacts to the pmos ones, out to its lane."""
        lane = Y_LANE[LANE[net]]
        vertical(self.cell, self.X(dx), min(Y_NROW, lane), max(Y_PROW, lane))
        via2(self.cell, self.X(dx), lane)


def ring_stage(cell, stage, x, mirror):
    s = Frame(cell, x, mirror)
    node, previous = f"S{stage}", f"S{5 if stage == 1 else stage - 1}"
    ends = {node: s.X(1.5), previous: s.X(0.45)}

    # pmos starver, drain in the middle
    s.place("pmos", 0, Y_PSTARVE, w="12u", l="1u", ng="2")
    top = Y_PSTARVE + 6.0
    s.rect("poly", 0.34, top + 0.18, 2.72, top + 0.58)
    s.contact(1.53, Y_PBIAS)
    s.via1(1.53, Y_PBIAS)
    s.stripe(0.15, top, Y_VDD[0] + 0.1)
    s.stripe(2.91, top, Y_VDD[0] + 0.1)

    # pmos pair on VP: input left, twin (RUN in stage 1) right, the node between
    s.place("pmos", 0.8, Y_PDEV, w=f"{2 * WPI:.2f}u", l="0.17u", ng="2")
    s.rect("m1", 0.87, Y_VP[0], 2.13, Y_VP[1])
    s.stripe(1.53, Y_VP[0], Y_PSTARVE + 0.1)
    s.stripe(0.95, Y_PDEV + WPI - 0.1, Y_VP[1])
    s.stripe(2.05, Y_PDEV + WPI - 0.1, Y_VP[1])
    s.gate(1.14, 0.17, Y_PDEV, 0.45, Y_PROW)
    s.via1(0.45, Y_PROW)
    s.stripe(1.5, Y_PROW, Y_PDEV + 0.1)
    s.via1(1.5, Y_PROW)
    if stage == 1:
        s.gate(1.69, 0.17, Y_PDEV, 2.6, Y_PROW)
        s.via1(2.6, Y_PROW)
    else:
        s.gate(1.69, 0.17, Y_PDEV, 2.55, Y_PROW)
        s.stripe(2.55, Y_PROW, Y_PSTARVE + 0.3)
        s.rect("m1", 2.47, Y_PSTARVE, 2.99, Y_PSTARVE + 0.3)

    # nmos starver, drain on the right
    s.place("nmos", 0, Y_NSTARVE, w="3u", l="1u", ng="1")
    s.rect("poly", 0.34, Y_NSTARVE - 0.58, 1.69, Y_NSTARVE - 0.18)
    s.contact(1.53, Y_NSTARVE - 0.38)
    s.rect("m1", 1.43, Y_NBIAS, 1.63, Y_NSTARVE - 0.38)
    s.via1(1.53, Y_NBIAS)
    s.stripe(0.15, Y_VSS[0] + 0.1, Y_NSTARVE + 0.1)
    s.stripe(1.53, Y_NSTARVE + 2.9, Y_VN[1])

    # nmos input; in stage 1 a stack: the node, the input, the middle, RUN, VN
    if stage == 1:
        s.place("nmos", 0.8, Y_NDEV, w=f"{2 * WNI:.2f}u", l="0.17u", ng="2")
        s.stripe(0.95, Y_NDEV + WNI - 0.1, Y_NROW)
        s.rect("m1", 0.87, Y_NROW - 0.15, 1.58, Y_NROW + 0.15)
        s.rect("m1", 1.45, Y_VN[0], 2.13, Y_VN[1])
        s.stripe(2.05, Y_VN[0], Y_NDEV + 0.1)
        s.gate(1.69, 0.17, Y_NDEV, 2.6, Y_NDEV - 0.45)
        s.via1(2.6, Y_NDEV - 0.45)
        vertical(cell, s.X(2.6), Y_NDEV - 0.45, Y_PROW)
        ends["RUN"] = (s.X(2.6), Y_NDEV + 0.4)
    else:
        s.place("nmos", 0.8, Y_NDEV, w=f"{WNI:.2f}u", l="0.17u", ng="1")
        s.rect("m1", 0.87, Y_VN[0], 1.61, Y_VN[1])
        s.stripe(0.95, Y_VN[0], Y_NDEV + 0.1)
        s.stripe(1.5, Y_NDEV + WNI - 0.1, Y_NROW)
    s.gate(1.14, 0.17, Y_NDEV + WNI, 0.45, Y_NROW)
    s.via1(0.45, Y_NROW)
    s.via1(1.5, Y_NROW)

    # tap, or dummy tap, on the input node: gates on the input's contacts, sources into the starvers' strips
    s.place("pmos", -0.9, Y_PDEV, w="1.2u", l="0.13u", ng="1")
    s.gate(-0.56, 0.13, Y_PDEV, 0.45, Y_PROW)
    s.stripe(-0.75, Y_PROW, Y_PDEV + 0.1)
    s.via1(-0.75, Y_PROW)
    s.stripe(-0.24, Y_PDEV + 1.1, Y_PSTARVE + 0.3)
    s.rect("m1", -0.32, Y_PSTARVE, 0.23, Y_PSTARVE + 0.3)
    s.place("nmos", -0.9, Y_NDEV, w="0.6u", l="0.13u", ng="1")
    s.gate(-0.56, 0.13, Y_NDEV + 0.6, 0.45, Y_NROW)
    s.stripe(-0.75, Y_NDEV + 0.5, Y_NROW)
    s.via1(-0.75, Y_NROW)
    s.stripe(-0.24, Y_NSTARVE + 2.7, Y_NDEV + 0.1)
    s.rect("m1", -0.32, Y_NSTARVE + 2.7, 0.23, Y_NSTARVE + 3.0)
    if stage == 1:
        s.column(-0.75, "CLK")
        ends["CLK"] = s.X(-0.75)
    else:
        vertical(cell, s.X(-0.75), Y_NROW, Y_PROW)

    # pd clamp on the node: pmos to VDD on odd stages, nmos to VSS on even ones; the drain meets the node at NROW
    clamp = 2.8
    if stage % 2:
        s.place("pmos", clamp, Y_PDEV, w="0.3u", l="0.13u", ng="1")
        s.stripe(clamp + 0.15, Y_PDEV + 0.2, Y_PSTARVE + 0.3)
        s.gate(clamp + 0.34, 0.13, Y_PDEV + 0.3, 3.6, Y_PDEV + 0.9)
        s.rect("m1", 3.5, Y_PDEV + 0.9, 3.7, Y_PDB)
        s.via1(3.6, Y_PDB)
        s.stripe(clamp + 0.66, Y_PROW, Y_PDEV + 0.1)
        s.via1(clamp + 0.66, Y_PROW)
        vertical(cell, s.X(clamp + 0.66), Y_NROW, Y_PROW)
        s.via1(clamp + 0.66, Y_NROW)
        s.rect("m1", 1.4, Y_NROW - 0.15, clamp + 0.76, Y_NROW + 0.15)
    else:
        s.place("nmos", clamp, Y_NDEV, w="0.3u", l="0.13u", ng="1")
        s.stripe(clamp + 0.66, Y_VSS[0] + 0.1, Y_NDEV + 0.1)
        s.gate(clamp + 0.34, 0.13, Y_NDEV, 2.6, Y_NDEV - 0.6)
        s.rect("m1", 2.5, Y_PD, 2.7, Y_NDEV - 0.6)
        s.via1(2.6, Y_PD)
        s.stripe(clamp + 0.15, Y_NDEV + 0.2, Y_NROW)
        s.rect("m1", 1.4, Y_NROW - 0.15, clamp + 0.23, Y_NROW + 0.15)

    s.column(1.5, node)
    s.column(0.45, previous)
    return ends


def ring_logic(cell, x):
    ends = {}
    middle = (Y_NROW + Y_PROW) / 2

    # pd_b
    place(cell, "pmos", x, Y_PDEV, w="0.3u", l="0.13u", ng="1")
    stripe(cell, x + 0.15, Y_PDEV + 0.2, Y_VDD[0] + 0.1)
    stripe(cell, x + 0.66, Y_PROW, Y_PDB)
    via1(cell, x + 0.66, Y_PDB)
    via1(cell, x + 0.66, Y_PROW)
    gate(cell, x + 0.34, 0.13, Y_PDEV, x - 0.35, Y_PROW)
    via1(cell, x - 0.35, Y_PROW)
    place(cell, "nmos", x, Y_NDEV, w="0.3u", l="0.13u", ng="1")
    stripe(cell, x + 0.15, Y_VSS[0] + 0.1, Y_NDEV + 0.1)
    stripe(cell, x + 0.66, Y_NDEV + 0.2, Y_NROW)
    via1(cell, x + 0.66, Y_NROW)
    gate(cell, x + 0.34, 0.13, Y_NDEV + 0.3, x - 0.35, Y_NROW)
    via1(cell, x - 0.35, Y_NROW)
    vertical(cell, x - 0.35, Y_PD, Y_PROW)
    vertical(cell, x + 0.66, Y_NROW, Y_PROW)

    # nand of CLK and CLK_EN
    nand = x + 1.8
    place(cell, "pmos", nand, Y_PDEV, w="1.2u", l="0.13u", ng="2")
    stripe(cell, nand + 0.15, Y_PDEV + 0.5, Y_VDD[0] + 0.1)
    stripe(cell, nand + 1.17, Y_PDEV + 0.5, Y_VDD[0] + 0.1)
    stripe(cell, nand + 0.66, Y_PROW, Y_PDEV + 0.1)
    via1(cell, nand + 0.66, Y_PROW)
    gate(cell, nand + 0.34, 0.13, Y_PDEV, x + 1.45, Y_PROW)
    gate(cell, nand + 0.85, 0.13, Y_PDEV, x + 3.97, Y_PROW)
    via1(cell, x + 1.45, Y_PROW)
    via1(cell, x + 3.97, Y_PROW)
    stack = x + 2.31
    place(cell, "nmos", stack, Y_NDEV, w="1.2u", l="0.13u", ng="2")
    stripe(cell, stack + 0.15, Y_NDEV + 0.5, Y_NROW)
    via1(cell, stack + 0.15, Y_NROW)
    stripe(cell, stack + 1.17, Y_VSS[0] + 0.1, Y_NDEV + 0.1)
    gate(cell, stack + 0.34, 0.13, Y_NDEV + 0.6, x + 1.45, Y_NROW)
    gate(cell, stack + 0.85, 0.13, Y_NDEV + 0.6, x + 3.97, Y_NROW)
    via1(cell, x + 1.45, Y_NROW)
    via1(cell, x + 3.97, Y_NROW)
    vertical(cell, x + 3.97, Y_NROW, Y_PROW)
    for column, net in ((x + 1.45, "CLK"), (x + 2.46, "GN")):
        lane = Y_LANE[LANE[net]]
        vertical(cell, column, min(Y_NROW, lane), max(Y_PROW, lane))
        via2(cell, column, lane)
    ends["CLK"] = x + 1.45

    # output inverter
    out = x + 4.8
    place(cell, "pmos", out, Y_PDEV, w="1.2u", l="0.13u", ng="1")
    stripe(cell, out + 0.15, Y_PDEV + 1.1, Y_VDD[0] + 0.1)
    stripe(cell, out + 0.66, Y_PROW, Y_PDEV + 0.1)
    via1(cell, out + 0.66, Y_PROW)
    gate(cell, out + 0.34, 0.13, Y_PDEV, out + 0.15, Y_PROW)
    via1(cell, out + 0.15, Y_PROW)
    place(cell, "nmos", out, Y_NDEV, w="0.6u", l="0.13u", ng="1")
    stripe(cell, out + 0.15, Y_VSS[0] + 0.1, Y_NDEV + 0.1)
    stripe(cell, out + 0.66, Y_NDEV + 0.5, Y_NROW)
    via1(cell, out + 0.66, Y_NROW)
    gate(cell, out + 0.34, 0.13, Y_NDEV + 0.6, out + 0.15, Y_NROW)
    via1(cell, out + 0.15, Y_NROW)
    vertical(cell, out + 0.66, Y_NROW, Y_PROW)
    lane = Y_LANE[LANE["GN"]]
    vertical(cell, out + 0.15, min(Y_NROW, lane), max(Y_PROW, lane))
    via2(cell, out + 0.15, lane)
    rect(cell, "m3", x + 2.31, lane - 0.1, out + 0.3, lane + 0.1)
    ends["CLK_EN"] = (x + 3.97, middle)
    ends["GCLK"] = (out + 0.66, middle)
    ends["PD"] = (x - 0.35, Y_PD)
    return ends


def draw_ring():
    cell = layout.create_cell("goltick_ring")
    logic = (len(ORDER) - 1) * PITCH + 4.6
    left, right = -1.5, logic + 7.0

    ends = {}
    for position, stage in enumerate(ORDER):
        for net, value in ring_stage(cell, stage, position * PITCH, position % 2 == 0).items():
            ends.setdefault(net, []).append(value)
    for net, value in ring_logic(cell, logic).items():
        ends.setdefault(net, []).append(value)

    # node tracks, each as long as the longest: a short hop runs on past its outer end
    nodes = ("S1", "S2", "S3", "S4", "S5")
    spans = {net: (min(ends[net]) - 0.15, max(ends[net]) + 0.15) for net in nodes}
    length = max(high - low for low, high in spans.values())
    tracks = {}
    for net, (low, high) in spans.items():
        lane = [spans[other] for other in nodes if LANE[other] == LANE[net]]
        if low == min(start for start, _ in lane):
            tracks[net] = (high - length, high)
        else:
            tracks[net] = (low, low + length)
    tracks["CLK"] = (min(ends["CLK"]) - 0.15, max(ends["CLK"]) + 0.15)
    for net, (low, high) in tracks.items():
        for other, (start, end) in tracks.items():
            assert other == net or LANE[other] != LANE[net] or start > high + 0.3 or end < low - 0.3, (net, other)
        y = Y_LANE[LANE[net]]
        rect(cell, "m3", low, y - 0.1, high, y + 0.1)

    # bias and pd lines on metal2, rails on metal1
    for y in (Y_PBIAS, Y_PDB, Y_NBIAS, Y_PD):
        rect(cell, "m2", left + 0.3, y - 0.15, logic + 6.0, y + 0.15)
    rect(cell, "m1", left, Y_VDD[0], right, Y_VDD[1])
    rect(cell, "m1", -0.6, Y_VSS[0], right - 0.7, Y_VSS[1])

    # wells and ties
    place(cell, "ntap1", left, Y_NTAP, w=f"{right - left:.2f}u", l="1u")
    rect(cell, "nwell", left, Y_NWELL, right, Y_NTAP + 1.24)
    rect(cell, "psd", left + 0.3, Y_PDEV - 0.3, right - 0.3, Y_PSTARVE + 6.3)
    ring_of_taps(cell, left, 0.0 - 0.0, right, 10.3, 0.5)

    label(cell, "m2", "PBIAS", left + 0.5, Y_PBIAS)
    label(cell, "m2", "NBIAS", left + 0.5, Y_NBIAS)
    label(cell, "m2", "PD", left + 0.5, Y_PD)
    run = ends["RUN"][0]
    label(cell, "m2", "RUN", run[0], run[1])
    label(cell, "m2", "CLK_EN", *ends["CLK_EN"][0])
    label(cell, "m2", "GCLK", *ends["GCLK"][0])
    label(cell, "m3", "CLK", tracks["CLK"][0] + 1.0, Y_LANE[LANE["CLK"]])
    label(cell, "m1", "VDD", left + 1.0, sum(Y_VDD) / 2)
    label(cell, "m1", "VSS", left + 1.5, sum(Y_VSS) / 2)
    label(cell, "m1", "VNW", left + 1.0, Y_NTAP + 0.5)
    label(cell, "m1", "VSUB", left + 1.0, 0.25)
    return cell


def write(cell, path):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    keep = pya.SaveLayoutOptions()
    keep.add_cell(cell.cell_index())
    layout.write(path, keep)
    print(f"{path}: {cell.dbbox().width():.2f} x {cell.dbbox().height():.2f} um")


def via_stack(cell, x, y, bottom, top, size=2.0):
    """Vias from one metal up to another, a small array at each level."""
    metals = ["m1", "m2", "m3", "m4", "m5", "tm1"]
    cuts = {"m1": "v1", "m2": "v2", "m3": "v3", "m4": "v4", "m5": "tv1"}
    half = size / 2
    for index in range(metals.index(bottom), metals.index(top)):
        lower, upper = metals[index], metals[index + 1]
        rect(cell, lower, x - half, y - half, x + half, y + half)
        pad = half + 0.5 if upper == "tm1" else half
        rect(cell, upper, x - pad, y - pad, x + pad, y + pad)
        side, pitch, count = (0.42, 0.84, 2) if upper == "tm1" else (0.19, 0.41, 3)
        start = -(count - 1) * pitch / 2
        for row in range(count):
            for column in range(count):
                cx, cy = x + start + column * pitch, y + start + row * pitch
                rect(cell, cuts[lower], cx - side / 2, cy - side / 2, cx + side / 2, cy + side / 2)


# buffer rows, bottom to top
B_NTOP = 7.4
B_NBUS = 8.3
B_TIE = 9.0
B_NODE = 10.0
B_NWELL = 10.5
B_PBUS = 11.1
B_PBOT = 12.0
B_VDD = (17.6, 18.4)
B_NTAP = 19.0
TAPER = [(1.24, 0.62, 1, 1), (3.36, 1.68, 2, 1), (10, 5, 4, 2), (30.4, 14, 8, 4)]
UNIT = 32.0


def fingers(cell, kind, x, w, ng, bus, contact_y):
    """A device whose gate fingers share a poly bar and a contact left of it; drains on a bus
    across the bar, sources out the far side to the rail. Returns the first drain's x."""
    height = w / ng
    pmos = kind == "pmos"
    y = B_PBOT if pmos else B_NTOP - height
    place(cell, kind, x, y, w=f"{w}u", l="0.13u", ng=str(ng))
    near, far = (y, y + height) if pmos else (y + height, y)
    bar = (near - 0.48, near - 0.18) if pmos else (near + 0.18, near + 0.48)
    rect(cell, "poly", x - 0.61, bar[0], x + 0.47 + (ng - 1) * 0.51, bar[1])
    contact(cell, x - 0.45, contact_y)
    rail = B_VDD[0] + 0.1 if pmos else 1.1
    for index in range(ng + 1):
        column = x + 0.15 + index * 0.51
        if index % 2:
            stripe(cell, column, near, bus)
        else:
            stripe(cell, column, far, rail)
    drains = [x + 0.15 + index * 0.51 for index in range(1, ng + 1, 2)]
    rect(cell, "m1", drains[0] - 0.08, bus - 0.15, drains[-1] + 0.08, bus + 0.15)
    return drains[0]


def draw_buffer():
    cell = layout.create_cell("goltick_buffer")
    left = -1.0

    # taper by e, each stage's gate on the left of its drains
    x, outputs, gates = 1.0, [], []
    for wp, wn, ngp, ngn in TAPER:
        outputs.append(fingers(cell, "pmos", x, wp, ngp, B_PBUS, B_PBOT - 0.33))
        fingers(cell, "nmos", x, wn, ngn, B_NBUS, B_NTOP + 0.33)
        gates.append(x - 0.45)
        x += 0.3 + 0.51 * max(ngp, ngn) + 1.6
    for gate_x in gates:
        via1(cell, gate_x, B_PBOT - 0.33)
        via1(cell, gate_x, B_NTOP + 0.33)
        vertical(cell, gate_x, B_NTOP + 0.33, B_PBOT - 0.33)
    for index, drain in enumerate(outputs):
        via1(cell, drain, B_PBUS)
        via1(cell, drain, B_NBUS)
        vertical(cell, drain, B_NBUS, B_PBUS)
        if index + 1 < len(gates):
            rect(cell, "m2", drain - 0.1, B_NODE - 0.15, gates[index + 1] + 0.1, B_NODE + 0.15)

    # tie clamps, diode-connected, source in the middle
    clamp = x + 0.4
    for kind, bus, contact_y, tie_y in (("pmos", B_PBUS, B_PBOT - 0.33, B_NTAP + 0.5),
                                        ("nmos", B_NBUS, B_NTOP + 0.33, B_TIE + 0.25)):
        fingers(cell, kind, clamp, 10, 2, bus, contact_y)
        rect(cell, "m1", clamp - 0.6, min(bus, contact_y) - 0.15, clamp - 0.3, max(bus, contact_y) + 0.15)
        rect(cell, "m1", clamp - 0.6, bus - 0.15, clamp + 1.9, bus + 0.15)
        via1(cell, clamp + 1.8, bus)
        via1(cell, clamp + 1.8, tie_y)
        vertical(cell, clamp + 1.8, bus, tie_y)
    right = clamp + 3.0

    # rails, wells and ties
    rect(cell, "m1", left, B_VDD[0], right + 9.0, B_VDD[1])
    rect(cell, "m1", left + 0.8, 1.0, right - 0.8, 1.6)
    place(cell, "ntap1", left, B_NTAP, w=f"{right - left:.2f}u", l="1u")
    rect(cell, "nwell", left, B_NWELL, right, B_NTAP + 1.24)
    rect(cell, "psd", left + 0.3, B_PBOT - 0.3, right - 0.3, B_PBOT + 5.3)
    ring_of_taps(cell, left, 0.0, right, B_TIE + 0.5, 0.5)

    # mim decoupling beside the buffer: one unit direct, 41 behind the 6 ohm damper, 62 behind the 30 ohm one
    origin = right + 20.0
    columns, rows = 13, 8
    group = {}
    for slot in range(columns * rows):
        group[(slot % columns, slot // columns)] = "X" if slot == 0 else "A" if slot <= 41 else "B"
    for (column, row), name in group.items():
        ux, uy = origin + column * UNIT, row * UNIT
        place(cell, "cmim", ux, uy, w="30u", l="30u")
        if column + 1 < columns:
            rect(cell, "tm1", ux + 29.0, uy + 10.0, ux + UNIT + 1.0, uy + 20.0)
            if group[(column + 1, row)] == name:
                rect(cell, "m5", ux + 30.0, uy + 10.0, ux + UNIT, uy + 20.0)
        if row + 1 < rows:
            rect(cell, "tm1", ux + 10.0, uy + 29.0, ux + 20.0, uy + UNIT + 1.0)
            if group[(column, row + 1)] == name:
                rect(cell, "m5", ux + 10.0, uy + 30.0, ux + 20.0, uy + UNIT)

    # VDD: top plates down to the rail
    via_stack(cell, right + 8.0, sum(B_VDD) / 2, "m1", "tm1")
    rect(cell, "tm1", right + 6.5, 15.0, origin + 1.0, 21.0)

    # VSS: a metal3 bus beside the buffer, into the rail across the tie ring
    bus = right + 3.0
    rect(cell, "m3", bus - 1.0, 0.3, bus + 1.0, 5 * UNIT + 16.0)
    via_stack(cell, bus, 1.3, "m2", "m3")
    rect(cell, "m2", right - 1.6, 0.3, bus + 1.0, 2.3)
    for offset in (-0.3, 0.3):
        via1(cell, right - 1.2, 1.3 + offset)
    rect(cell, "m5", bus, 3.0, origin, 8.0)
    via_stack(cell, bus, 5.5, "m3", "m5")

    # dampers: rppd on end, the plate side on a metal5 strap, the far side on the VSS bus
    for name, width, start, row in (("A", 50, 35.0, 1), ("B", 10, 5 * UNIT + 5.0, 5)):
        rx = right + 12.0
        layout_trans = pya.DCellInstArray(
            layout.create_cell("rppd", "SG13_dev", {"w": f"{width}u", "l": "0.88u"}).cell_index(),
            pya.DTrans(pya.DTrans.R90, rx, start))
        cell.insert(layout_trans)
        for metal in ("m2", "m3", "m4", "m5"):
            rect(cell, metal, rx + 0.13, start + 0.02, rx + 0.43, start + width - 0.02)
        rect(cell, "m2", rx - 1.31, start + 0.02, rx - 1.01, start + width - 0.02)
        rect(cell, "m3", rx - 1.31, start + 0.02, rx - 1.01, start + width - 0.02)
        steps = int((width - 1.0) / 1.0)
        for step in range(steps):
            y = start + 0.5 + step * 1.0
            for cut in ("v1", "v2", "v3", "v4"):
                rect(cell, cut, rx + 0.185, y, rx + 0.375, y + 0.19)
            for cut in ("v1", "v2"):
                rect(cell, cut, rx - 1.255, y, rx - 1.065, y + 0.19)
        rect(cell, "m5", rx + 0.13, start + 0.02, origin, start + width - 0.02)
        rect(cell, "m3", bus, start + 0.02, rx - 1.01, start + width - 0.02)

    label(cell, "m2", "IN", gates[0], B_NODE)
    label(cell, "m2", "OUT", outputs[-1], B_NODE)
    label(cell, "m1", "VDD", left + 1.0, sum(B_VDD) / 2)
    label(cell, "m1", "VSS", left + 1.5, 1.3)
    label(cell, "m1", "VNW", left + 1.0, B_NTAP + 0.5)
    label(cell, "m1", "VSUB", left + 1.0, 0.25)
    return cell


write(draw_ring(), "build/gds/goltick_ring.gds")
write(draw_buffer(), "build/gds/goltick_buffer.gds")
