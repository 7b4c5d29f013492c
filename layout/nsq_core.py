import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "nsq_core.gds")
PNG = os.path.join(ROOT, "doc", "nsq_core_layout.png")

# LAYERS
ACTIV, POLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)]
CUT = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0)]
CUT_SIZE = [0.19, 0.19, 0.19, 0.19, 0.42, 0.9]
PAD = [0.31, 0.39, 0.39, 0.39, 0.62, 1.9, 2.0]
WIDTH = [0.3, 0.3, 0.3, 0.3, 0.6, 1.64, 2.0]
M1, M2, M3, M4, M5, TM1, TM2 = range(7)

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("nsq_core")
flip = 1  # -1 while the p half is drawn, mirrored about x = 0


# DRAWING
def box(layer, u0, y0, u1, y1):
    x0, x1 = sorted((flip * u0, flip * u1))
    top.shapes(layout.layer(*layer)).insert(pya.DBox(x0, min(y0, y1), x1, max(y0, y1)))


def square(layer, u, y, size):
    box(layer, u - size / 2, y - size / 2, u + size / 2, y + size / 2)


def pcell(name, params, u, y, rotation=0):
    cell = layout.create_cell(name, "SG13_dev", params)
    trans = pya.DTrans(rotation, False, u, y)
    if flip < 0:
        trans = pya.DTrans(pya.DTrans.M90) * trans
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))


def snap(value):
    return round(value / 0.005) * 0.005


def via(u, y, low, high, ends=True):
    """A via stack. Without ends the wires on low and high enclose the cuts, but Metal1 strips and Metal5 get pads."""
    for metal in range(low, high + 1):
        if ends or low < metal < high or metal in (M1, M5):
            square(METAL[metal], u, y, PAD[metal])
    for cut in range(low, high):
        square(CUT[cut], u, y, CUT_SIZE[cut])


def wire(metal, start, end, width=None):
    half = (width or WIDTH[metal]) / 2
    (u0, y0), (u1, y1) = start, end
    box(METAL[metal], min(u0, u1) - half, min(y0, y1) - half, max(u0, u1) + half, max(y0, y1) + half)


def route(points, layers, low=None, high=None):
    """Straight segments points[k] to points[k + 1] on layers[k], vias at the corners and at pins on low and high."""
    for k, metal in enumerate(layers):
        wire(metal, points[k], points[k + 1])
        if k and layers[k - 1] != metal:
            via(*points[k], min(metal, layers[k - 1]), max(metal, layers[k - 1]), False)
    if low is not None and low != layers[0]:
        via(*points[0], min(low, layers[0]), max(low, layers[0]), False)
    if high is not None and high != layers[-1]:
        via(*points[-1], min(high, layers[-1]), max(high, layers[-1]), False)


def label(name, metal, u, y):
    number = METAL[metal][0]
    top.shapes(layout.layer(number, 25)).insert(pya.DText(name, flip * u, y))
    square((number, 2), u, y, 0.2)


# DEVICES
class Mos:
    """A single-finger MOS turned so that its width runs along u: source or drain strips at bottom and top."""

    def __init__(self, kind, w, l, u0, y0, gate="left"):
        pcell(kind, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": "1"}, u0 + w, y0, 1)
        self.w, self.u0, self.u1, self.y0, self.side = w, u0, u0 + w, y0, gate
        self.bottom, self.top = y0 + 0.15, y0 + 0.53 + l
        self.gate_y = y0 + 0.34 + l / 2
        half = max(l, 0.36) / 2
        if gate == "left":
            self.gate_u = u0 - 0.36
            box(POLY, u0 - 0.56, self.gate_y - half, u0 - 0.1, self.gate_y + half)
        else:
            self.gate_u = self.u1 + 0.36
            box(POLY, self.u1 + 0.1, self.gate_y - half, self.u1 + 0.56, self.gate_y + half)
        square(CONT, self.gate_u, self.gate_y, 0.16)
        square(METAL[M1], self.gate_u, self.gate_y, 0.31)

    @property
    def gate(self):
        return self.gate_u, self.gate_y

    def strap(self, side, reach=None):
        """Via1 along a strip under a Metal2 strap, stretched to u = reach when given."""
        y = self.bottom if side == "bottom" else self.top
        count = max(1, int((self.w - 0.5) / 1.0) + 1)
        places = [snap((self.u0 + self.u1) / 2)] if count == 1 else [
            snap(self.u0 + 0.25 + k * (self.w - 0.5) / (count - 1)) for k in range(count)]
        for u in places:
            via(u, y, M1, M1)
            square(CUT[0], u, y, CUT_SIZE[0])
        # the strap keeps 0.05 inside the gate side so that a via stack on the gate pad clears it
        low, high = places[0] - 0.25, places[-1] + 0.25
        if self.side == "left":
            low = max(low, self.u0 + 0.05)
            high = max(high, low + 0.5)
        else:
            high = min(high, self.u1 - 0.05)
            low = min(low, high - 0.5)
        if reach is not None:
            low, high = min(low, reach - 0.15), max(high, reach + 0.15)
        box(METAL[M2], low, y - 0.145, high, y + 0.145)
        return y

    def diode(self, side):
        """Gate pad joined to a strip in Metal2; the strip's strap must reach the gate pad."""
        y = self.bottom if side == "bottom" else self.top
        via(*self.gate, M1, M2)
        box(METAL[M2], self.gate_u - 0.195, min(y, self.gate_y), self.gate_u + 0.195, max(y, self.gate_y))

    def tie(self, side, edge):
        """Metal1 stubs from a strip to a tap edge."""
        count = max(1, int(self.w / 1.5) + 1)
        places = [snap((self.u0 + self.u1) / 2)] if count == 1 else [
            snap(self.u0 + 0.15 + k * (self.w - 0.3) / (count - 1)) for k in range(count)]
        for u in places:
            if side == "bottom":
                box(METAL[M1], u - 0.15, edge, u + 0.15, self.y0 + 0.23)
            else:
                box(METAL[M1], u - 0.15, self.top - 0.08, u + 0.15, edge)

    def dummy(self):
        """Gate, source and drain tied together in Metal1 beside the gate pad."""
        box(METAL[M1], self.gate_u - 0.155, self.bottom - 0.08, self.gate_u + 0.155, self.top + 0.08)
        box(METAL[M1], min(self.gate_u, self.u0), self.bottom - 0.08, max(self.gate_u, self.u1), self.bottom + 0.08)
        box(METAL[M1], min(self.gate_u, self.u0), self.top - 0.08, max(self.gate_u, self.u1), self.top + 0.08)


def inverter(wn, wp, u0, yn, yp, tap_n, tap_p, gate="left"):
    """NMOS under PMOS from u0 with one gate line. The output link is 0.5 beyond the wider device on the far side from the gate."""
    span = max(wn, wp)
    if gate == "left":
        n = Mos("nmos", wn, 0.13, u0, yn)
        p = Mos("pmos", wp, 0.13, u0, yp)
        link = u0 + span + 0.5
    else:
        n = Mos("nmos", wn, 0.13, u0 + span - wn, yn, "right")
        p = Mos("pmos", wp, 0.13, u0 + span - wp, yp, "right")
        link = u0 - 0.5
    n.tie("bottom", tap_n)
    p.tie("top", tap_p)
    n.strap("top", link)
    p.strap("bottom", link)
    wire(M2, (link, n.top), (link, p.bottom), 0.29)
    wire(M1, n.gate, p.gate)
    return n, p, link


class Fingers:
    """A multi-finger PCell standing upright: strips k = 0..ng at strips[k], gate k between strips k and k + 1."""

    def __init__(self, kind, finger, l, ng, u0, y0):
        pcell(kind, {"w": f"{finger * ng:g}u", "l": f"{l:g}u", "ng": str(ng)}, u0, y0)
        pitch = l + 0.38
        self.y0, self.y1 = y0, y0 + finger
        self.strips = [snap(u0 + 0.15 + k * pitch) for k in range(ng + 1)]
        self.gates = [snap(u0 + 0.34 + l / 2 + k * pitch) for k in range(ng)]

    def strap(self, strips, y, reach=None):
        """Via1 on the given strips under one Metal2 strap at y."""
        places = [self.strips[k] for k in strips]
        for u in places:
            via(u, y, M1, M1)
            square(CUT[0], u, y, CUT_SIZE[0])
        low, high = min(places) - 0.25, max(places) + 0.25
        if reach is not None:
            low, high = min(low, reach - 0.15), max(high, reach + 0.15)
        box(METAL[M2], low, y - 0.145, high, y + 0.145)

    def pads(self, gates, side):
        """Poly heads with a contact on the given gates at the top or bottom end; returns the pad line y."""
        y = self.y1 + 0.45 if side == "top" else self.y0 - 0.45
        reach = (y - 0.35, y + 0.15) if side == "top" else (y - 0.15, y + 0.35)
        for k in gates:
            u = self.gates[k]
            box(POLY, u - 0.15, reach[0], u + 0.15, reach[1])
            square(CONT, u, y, 0.16)
            square(METAL[M1], u, y, 0.31)
        return y

    def bar(self, first, last, y, low=None, high=None):
        """Metal1 bar over the contact pads of gates first to last, stretched to low or high."""
        u0 = self.gates[first] if low is None else low
        u1 = self.gates[last] if high is None else high
        box(METAL[M1], u0 - 0.155, y - 0.155, u1 + 0.155, y + 0.155)

    def dummies(self, ng):
        """End gates joined to the outer strips at the top; the source strap on the outer strips shorts them."""
        y = self.pads([0, ng - 1], "top")
        for gate, strip in ((0, 0), (ng - 1, ng)):
            u, s = self.gates[gate], self.strips[strip]
            box(METAL[M1], s - 0.08, self.y1 - 0.1, s + 0.08, y + 0.155)
            box(METAL[M1], min(s - 0.08, u - 0.155), y - 0.155, max(s + 0.08, u + 0.155), y + 0.155)


def pair(finger, u0, y0):
    """Common-centroid PMOS pair ABBA in two-finger units with a dummy gate at each end.
    Sources on the odd strips, A drains on strips 2 and 8, B drains on 4 and 6.
    A gates are contacted at the top and B gates at the bottom."""
    device = Fingers("pmos", finger, 0.18, 10, u0, y0)
    device.dummies(10)
    top = device.pads([1, 2, 7, 8], "top")
    device.bar(1, 8, top)
    bottom = device.pads([3, 4, 5, 6], "bottom")
    return device, top, bottom


def resistor(w, count, total, u0, y0, start="bottom"):
    """rppd in series, one PCell a straight segment, joined in Metal1: (first terminal, last terminal)."""
    pitch = w + 0.5 if w < 1 else w + 0.6
    length = round(total / count / 0.005) * 0.005
    ends = []
    for k in range(count):
        u = u0 + k * pitch
        pcell("rppd", {"w": f"{w:g}u", "l": f"{length:.3f}u", "b": "0"}, u, y0)
        ends.append({"bottom": (u + w / 2, y0 - 0.28), "top": (u + w / 2, y0 + length + 0.28)})
    # one pSD, EXTBlock and SalBlock over the whole resistor; the gaps between segments would break spacing rules
    right = u0 + (count - 1) * pitch + w
    box((14, 0), u0 - 0.18, y0 - 0.61, right + 0.18, y0 + length + 0.61)
    box((111, 0), u0 - 0.2, y0 - 0.61, right + 0.2, y0 + length + 0.61)
    box((28, 0), u0 - 0.2, y0, right + 0.2, y0 + length)
    other = {"bottom": "top", "top": "bottom"}
    side = start
    for k in range(count - 1):
        side = other[side]
        u = u0 + k * pitch
        y = y0 - 0.43 if side == "bottom" else y0 + length + 0.13
        box(METAL[M1], u + 0.02, y, u + pitch + w - 0.02, y + 0.3)
    return ends[0][start], ends[-1][other[side]]


def cap(size, u0, y0):
    """cap_cmim whose Metal5 plate has its lower left corner at (u0, y0)."""
    pcell("cmim", {"w": f"{size:g}u", "l": f"{size:g}u"}, u0 + 0.6, y0 + 0.6)


def ptap(u0, u1, y):
    box(ACTIV, u0, y, u1, y + 0.5)
    box(PSD, u0 - 0.15, y - 0.15, u1 + 0.15, y + 0.65)
    box(METAL[M1], u0, y, u1, y + 0.5)
    count = int((u1 - u0 - 0.34) / 0.5) + 1
    for k in range(count):
        square(CONT, u0 + 0.25 + k * 0.5, y + 0.25, 0.16)


def ntap(u0, u1, y):
    box(ACTIV, u0, y, u1, y + 0.5)
    box(METAL[M1], u0, y, u1, y + 0.5)
    count = int((u1 - u0 - 0.34) / 0.5) + 1
    for k in range(count):
        square(CONT, u0 + 0.25 + k * 0.5, y + 0.25, 0.16)


# FLOOR PLAN
Y_NMOS, Y_PMOS = 1.4, 5.0          # bottom band: drivers, trim switches, control inverters
TRACK = {"eld1b": 8.8, "eld0b": 9.5, "eld1": 10.2, "eld0": 10.9,
         "pqdb": 11.6, "te1p": 12.3, "te0p": 13.0, "dp": 13.7}
Y_RES = 16.5                       # resistor bodies start
Y_AP = 66.5                        # A-node bus in Metal5
Y_SINKBIAS, Y_RANGEB = 67.3, 68.0
Y_SWITCH = 69.6                    # middle band: A-node sinks and bank switches
Y_CAP1, Y_CAP2 = 74.5, 105.2       # capacitor rows


# COMPARATOR AND DELAY CHAIN
def comparator_group():
    """Comparator, sink bias and delay chain in |x| < 15.5 above y = 73, with the delay-chain caps and the
    slow-range bank above y = 137.

    Fixed outside: ap and an in Metal5 at x = -+9.7 from the bus, p and pn leave in Metal3 at x = -+5.6
    below y = 71, rangeb in Metal2 at y = 68, sinkbias in Metal4 at y = 67.3, vdd in Metal5 at x = -2.3,
    vss on the tap strip at y = 73.
    """
    yn, yp = 74.0, 78.0

    # sink bias and the icomp diode
    sinkdiode = Mos("nmos", 2, 2, -14.0, yn)
    sinkdiode.tie("bottom", 73.5)
    sinkdiode.strap("top", sinkdiode.gate_u)
    sinkdiode.diode("top")
    bias = Mos("pmos", 4, 0.5, -14.0, yp)
    sinkref = Mos("pmos", 4, 0.5, -8.5, yp)
    for device in (bias, sinkref):
        device.tie("top", 79.7)
    bias.strap("bottom", bias.gate_u)
    bias.diode("bottom")
    sinkref.strap("bottom")
    ntap(-14.5, -1.8, 79.7)
    box(NWELL, -15.0, 77.4, -1.5, 80.5)
    route([bias.gate, (bias.gate_u, 77.6), (sinkref.gate_u, 77.6), sinkref.gate], [M3, M4, M3], M1, M1)
    label("icomp", M4, -12.0, 77.6)
    route([(-7.5, sinkref.bottom), (-7.5, 76.9), (-12.5, 76.9), (-12.5, sinkdiode.top)], [M3, M4, M3], M2, M2)
    route([(-12.5, sinkdiode.top), (-12.5, Y_SINKBIAS)], [M3], None, M4)

    # tails: 64 um each in eight fingers, sources dropped onto the tap below
    ntap(-14.5, 8.5, 113.2)
    pretail = Fingers("pmos", 8, 0.5, 8, -14.0, 114.7)
    tail = Fingers("pmos", 8, 0.5, 8, -5.9, 114.7)
    for device in (pretail, tail):
        for u in device.strips[::2]:
            box(METAL[M1], u - 0.08, 113.7, u + 0.08, device.y0 + 0.1)
    top = tail.y1 + 0.45
    box(POLY, -14.56, top - 0.35, tail.gates[-1] + 0.25, top + 0.15)
    for u in [-14.36] + pretail.gates + tail.gates:
        square(CONT, u, top, 0.16)
    box(METAL[M1], -14.515, top - 0.155, tail.gates[-1] + 0.155, top + 0.155)
    # icomp rises in Metal4, a layer above p, which runs beside it and kicked the tail bias
    route([bias.gate, (bias.gate_u, top)], [M4], M1, M1)

    # preamp and second stage, each a common-centroid pair
    preamp, pre_top, pre_bottom = pair(4, 2.6, 115.2)
    second, second_top, second_bottom = pair(2, 2.6, 120.7)
    box(NWELL, -14.9, 112.7, 9.0, 123.5)
    pretail.strap([1, 3, 5, 7], 115.8)
    preamp.strap([0, 1, 3, 5, 7, 9, 10], 115.8, pretail.strips[7])
    preamp.strap([2, 8], 116.8, 11.0)                      # prep
    preamp.strap([4, 6], 117.8, 12.8)                      # pren
    tail.strap([1, 3, 5, 7], 121.1)
    second.strap([0, 1, 3, 5, 7, 9, 10], 121.1, tail.strips[7])
    second.strap([2, 8], 122.3, -4.0)                      # first, away from the tail strap
    second.strap([4, 6], 121.7, 0.6)                       # mirror

    # inputs, crossed: inp is an, inn is ap
    preamp.bar(3, 6, pre_bottom, low=2.0)
    route([(2.0, pre_bottom), (-9.7, pre_bottom), (-9.7, Y_AP)], [M4, M5], M1)
    route([(5.27, pre_top), (9.7, pre_top), (9.7, Y_AP)], [M5, M5], M1)

    # preamp outputs to the loads and, crossed, to the second pair
    second.bar(3, 6, second_bottom, high=9.3)
    route([(9.3, 116.8), (9.3, second_bottom)], [M3], M2, M1)
    route([(9.9, 117.8), (9.9, second_top), (second.gates[8], second_top)], [M3, M2], M2, M1)
    loads = []
    for u in (10.5, 12.3):
        bottom, top_end = resistor(1, 1, 8, u, 115.7)
        loads.append(bottom)
        box(METAL[M1], top_end[0] - 0.15, top_end[1] - 0.15, top_end[0] + 0.15, 124.85)
    box((14, 0), 10.32, 115.09, 13.48, 124.31)
    box((111, 0), 10.3, 115.09, 13.5, 124.31)
    box((28, 0), 10.3, 115.7, 13.5, 123.7)
    route([(11.0, 116.8), loads[0]], [M3], M2, M1)
    route([(12.8, 117.8), loads[1]], [M3], M2, M1)
    ptap(-12.3, 14.5, 124.8)
    route([(14.2, 73.25), (14.2, 125.05)], [M3], M1, M1)

    # NMOS mirror, output inverter and first chain inverter
    yn, yp = 125.8, 129.8
    first_n, first_p, d1o = inverter(1, 2, -11.0, yn, yp, 125.3, 131.5, "right")
    gain, load, cout = inverter(0.5, 1, -8.0, yn, yp, 125.3, 131.5, "right")
    mirrorout = Mos("nmos", 3, 0.75, -5.6, yn)
    mirror = Mos("nmos", 3, 0.75, -1.2, yn)
    for device in (mirrorout, mirror):
        device.tie("bottom", 125.3)
    ntap(-11.8, -1.8, 131.5)
    box(NWELL, -12.1, 129.2, -1.5, 132.3)
    mirror.strap("top", mirror.gate_u)
    mirror.diode("top")
    route([mirror.gate, mirrorout.gate], [M2], M1, M1)
    mirrorout.strap("top", gain.gate_u)
    via(gain.gate_u, mirrorout.top, M1, M2)
    route([(-4.0, 122.3), (-4.0, mirrorout.top)], [M3], M2, M2)
    route([(0.6, 121.7), (0.6, mirror.top)], [M3], M2, M2)
    route([(cout, 128.0), (first_n.gate_u, 128.0)], [M1], M2)

    # supplies
    route([(-2.3, 70.0), (-2.3, 131.75)], [M5], None, M1)
    via(-2.3, 79.95, M1, M5, False)
    via(-2.3, 113.45, M1, M5, False)
    route([(-11.3, 131.75), (-16.4, 131.75), (-16.4, 144.95)], [M4, M3], M1, M1)

    # RC stage: r1 beside the comparator, d1 up to the inverter row left of the bank
    r_bottom, r_top = resistor(1, 1, 10, -14.0, 126.0)
    route([r_bottom, (r_bottom[0], 127.2), (d1o, 127.2)], [M2, M2], M1)
    route([r_top, (-18.3, r_top[1]), (-18.3, 147.7), (25.1, 147.7)], [M2, M3, M4], M1, TM1)

    # slow bank: d1s on TopMetal1, vss on Metal5
    cap(33, -17.1, 137.6)
    via(-12.1, 138.25, M3, M5, False)

    # inverter row left of the bank and under its edge: d4, d3, the bank's transmission gate, local range
    d4n, d4p, p = inverter(2, 4, -29.5, 139.0, 143.0, 138.5, 144.7, "right")
    d3n, d3p, pn = inverter(1.5, 3, -24.0, 139.0, 143.0, 138.5, 144.7, "right")
    gate_n = Mos("nmos", 4, 0.13, -14.8, 139.0, "right")
    gate_p = Mos("pmos", 8, 0.13, -18.8, 143.0, "right")
    range_n, range_p, chain_range = inverter(0.3, 0.5, -9.3, 139.0, 143.0, 138.5, 144.7)
    ptap(-31.9, -8.3, 138.0)
    ntap(-31.9, -8.3, 144.7)
    box(NWELL, -32.3, 142.4, -8.0, 145.5)
    route([(-19.3, 138.25), (-12.1, 138.25), (-12.1, 125.05)], [M2, M3], M1, M1)
    route([(pn, 141.0), (d4n.gate_u, 141.0)], [M1], M2)

    # transmission gate: d1 on the outer strips, d1s on the inner ones and up to the bank plate
    gate_n.strap("bottom", -18.3)
    gate_p.strap("top", -18.3)
    gate_n.strap("top", -19.3)
    gate_p.strap("bottom", -19.3)
    wire(M2, (-19.3, gate_n.top), (-19.3, gate_p.bottom), 0.29)
    via(-18.3, gate_n.bottom, M2, M3, False)
    via(-18.3, gate_p.top, M2, M3, False)
    via(-19.3, 141.4, M2, TM1)
    box(METAL[TM1], -20.12, 140.58, -16.0, 142.22)
    route([d3n.gate, (d3n.gate_u, 140.3), (-18.3, 140.3)], [M1, M4], None, M3)

    # range copies: rangeb up the axis, range from the local inverter to the PMOS gate
    box(METAL[M1], gate_n.gate_u, gate_n.gate_y - 0.155, range_n.gate_u, gate_n.gate_y + 0.155)
    route([(0.0, Y_RANGEB), (0.0, 135.5), (0.0, 142.3), (range_n.gate_u, 142.3)], [M5, M3, M4], M2, M1)
    route([(chain_range, 141.4), (gate_p.gate_u, 141.4), gate_p.gate], [M3, M3], M2, M1)

    # T_d trim and c1 right of the bank; d1 comes in under the bank, where its Metal5 plate is vss
    cap(5, 18.0, 137.6)                                   # td1 unit a
    cap(5, 18.0, 144.6)                                   # td1 unit b
    cap(5, 18.0, 151.6)                                   # td0 unit
    cap(2, 18.0, 159.4)                                   # c1
    for y in (140.7, 147.7, 154.7):
        via(20.6, y, TM1, TM2)
    via(19.6, 161.0, TM1, TM2)
    wire(TM2, (20.6, 140.7), (20.6, 161.0))
    box(METAL[TM1], 23.0, 146.88, 25.75, 148.52)          # d1's TopVia1 at u = 25.1 sits 0.42 inside (TV1.d)
    box(METAL[M5], 22.0, 143.8, 24.2, 144.6)
    ptap(18.2, 31.6, 158.4)
    via(19.6, 158.65, M1, M5)
    box(METAL[M5], 19.29, 158.65, 19.91, 159.4)
    switches = []
    for w, y in ((2, 141.0), (1, 152.0)):
        switch = Mos("nmos", w, 0.13, 26.0, y, "right")
        ptap(25.5, 31.6, y - 1.0)
        switch.tie("bottom", y - 0.5)
        switch.strap("top")
        route([(23.9, switch.top), (26.5, switch.top)], [M5], None, M2)
        switches.append(switch)
    for switch, name in zip(switches, ("td1", "td0")):
        route([switch.gate, (29.4, switch.gate_y)], [M2], M1)
        label(name, M2, 29.4, switch.gate_y)
    # vss of the switches from the C_G plate below
    route([(31.3, 158.65), (31.3, 120.0)], [M3], M1, M5)
    for y in (140.25, 151.25):
        via(31.3, y, M1, M3, False)

    # p down the left edge of the comparator, pn down the right edge, each to its own half's drivers
    route([(p, d4n.top), (p, 137.2), (-15.2, 137.2), (-15.2, 71.0), (-5.6, 71.0), (-5.6, 3.3)],
          [M3, M2, M3, M4, M3], M2)
    label("p", M4, -10.0, 71.0)
    route([(pn, d3n.top), (pn, 136.3), (15.2, 136.3), (15.2, 71.0), (5.6, 71.0), (5.6, 3.3)],
          [M3, M4, M3, M4, M3], M2)


# NSQ HALF
def half(side):
    """One side of the A node, its networks and drivers; side -1 is p (x < 0), +1 is n."""
    global flip
    flip = side
    name = "p" if side < 0 else "n"

    # resistor field
    xin, ap_rx = resistor(1, 3, 76.92, 6.0, Y_RES)
    pdb_rf, fp_rf = resistor(0.5, 3, 119.6, 12.0, Y_RES)
    pqdb_rga, gp_rga = resistor(0.5, 3, 72.88, 16.5, Y_RES)
    gp_rgb, ap_rgb = resistor(0.5, 2, 72.88, 21.0, Y_RES, "top")
    pqdb_rgd, ap_rgd = resistor(0.5, 7, 282.69, 24.5, Y_RES)
    te1_re1, ap_re1 = resistor(0.5, 9, 384.62, 33.0, Y_RES)
    te0_re0, ap_re0 = resistor(0.5, 17, 769.23, 43.5, Y_RES)
    pqdb_reld, ap_reld = resistor(0.5, 17, 769.23, 62.0, Y_RES)
    via(*xin, M1, M2)
    label("x" + name, M2, *xin)

    # A-node bus
    for point in (ap_rx, ap_rgb, ap_rgd, ap_re1, ap_re0, ap_reld):
        route([point, (point[0], Y_AP)], [M5], M1)
    wire(M5, (ap_rx[0], Y_AP), (ap_reld[0], Y_AP))

    # G and F nodes up to the plates
    route([gp_rga, (gp_rga[0], 63.5), (34.0, 63.5)], [M3, M4], M1, TM1)
    route([gp_rgb, (gp_rgb[0], 63.5)], [M3], M1, M4)
    wire(TM1, (34.0, 63.5), (34.0, 76.0))
    route([fp_rf, (fp_rf[0], 78.0), (18.0, 78.0)], [TM1, TM1], M1)

    # bottom band: drivers on vref, trim switches on vdd
    fdrv_n, fdrv_p, pdb = inverter(1, 2, 8.5, Y_NMOS, Y_PMOS, 0.9, 6.3)
    dac_n, dac_p, dp = inverter(8, 16, 13.0, Y_NMOS, Y_PMOS, 0.9, 6.3)
    gdrv_n, gdrv_p, pqdb = inverter(4, 8, 31.5, Y_NMOS, Y_PMOS, 0.9, 6.3)
    box(NWELL, 7.6, 4.4, 40.0, 7.1)
    ntap(7.9, 39.7, 6.3)
    for u in (15.0, 20.0, 25.0, 35.0):
        via(u, 6.55, M1, TM1)
    te1_n = Mos("nmos", 0.5, 0.13, 43.0, Y_NMOS)
    te0_n = Mos("nmos", 0.5, 0.13, 45.5, Y_NMOS)
    te1_p = Mos("pmos", 1, 0.13, 49.0, Y_PMOS)
    te0_p = Mos("pmos", 1, 0.13, 52.0, Y_PMOS)
    box(NWELL, 48.1, 4.4, 55.4, 7.1)
    ntap(48.4, 55.1, 6.3)
    route([(54.7, 7.9), (54.7, 6.55)], [M5], None, M1)
    ptap(0.0, 81.0, 0.4)

    # inputs of the drivers
    route([(5.6, 3.3), (fdrv_n.gate_u, 3.3)], [M4], M3, M1)
    route([(dac_n.gate_u, 3.3), (17.0, 3.3)], [M4], M1)
    label("pq_dac" if side < 0 else "pqb_dac", M4, 15.0, 3.3)
    route([(27.0, 3.3), (gdrv_n.gate_u, 3.3)], [M4], None, M1)
    label("pq" if side < 0 else "pqb", M4, 29.0, 3.3)

    # driver outputs
    route([(pdb, fdrv_p.bottom), (pdb, 15.5), (pdb_rf[0], 15.5), pdb_rf], [M3, M4, M3], M2, M1)
    route([(dp, dac_p.bottom), (dp, TRACK["dp"]), (2.7, TRACK["dp"]), (2.7, Y_RES - 0.28)], [M3, M4, M3], M2, M1)
    route([(pqdb, gdrv_p.bottom), (pqdb, TRACK["pqdb"])], [M3], M2, M4)

    # trim switches
    te1_n.strap("bottom")
    te0_n.strap("bottom")
    te1_n.strap("top", 44.2)
    te0_n.strap("top", 46.7)
    te1_p.strap("bottom")
    te0_p.strap("bottom")
    te1_p.strap("top", 50.6)
    te0_p.strap("top", 53.6)
    route([te1_n.gate, (te1_n.gate_u, TRACK["eld1"])], [M3], M1, M4)
    route([te0_n.gate, (te0_n.gate_u, TRACK["eld0"])], [M3], M1, M4)
    route([te1_p.gate, (te1_p.gate_u, TRACK["eld1b"])], [M3], M1, M4)
    route([te0_p.gate, (te0_p.gate_u, TRACK["eld0b"])], [M3], M1, M4)
    for u, y, net in ((44.2, te1_n.top, "pqdb"), (46.7, te0_n.top, "pqdb"), (49.4, te1_p.bottom, "pqdb"),
                      (52.4, te0_p.bottom, "pqdb"), (43.25, te1_n.bottom, "te1p"), (50.6, te1_p.top, "te1p"),
                      (45.75, te0_n.bottom, "te0p"), (53.6, te0_p.top, "te0p")):
        route([(u, y), (u, TRACK[net])], [M3], M2, M4)
    wire(M4, (pqdb_rga[0], TRACK["pqdb"]), (pqdb_reld[0], TRACK["pqdb"]))
    wire(M4, (te1_re1[0], TRACK["te1p"]), (50.6, TRACK["te1p"]))
    wire(M4, (te0_re0[0], TRACK["te0p"]), (53.6, TRACK["te0p"]))
    for point, net in ((pqdb_rga, "pqdb"), (pqdb_rgd, "pqdb"), (pqdb_reld, "pqdb"),
                       (te1_re1, "te1p"), (te0_re0, "te0p")):
        route([(point[0], TRACK[net]), point], [M3], M4, M1)

    # middle band: sink and bank switches
    sfp = Mos("nmos", 2, 0.13, 17.0, Y_SWITCH)
    sinkp = Mos("nmos", 1.6, 2, 20.5, Y_SWITCH)
    sgp = Mos("nmos", 4, 0.13, 26.5, Y_SWITCH)
    sap = Mos("nmos", 8, 0.13, 56.0, Y_SWITCH)
    ptap(15.0, 81.0, Y_SWITCH - 1.0)
    ptap(15.0, 81.0, 73.0)
    for device in (sinkp, sgp, sap):
        device.tie("bottom", Y_SWITCH - 0.5)
    for device in (sfp, sgp, sap):
        route([device.gate, (device.gate_u, Y_RANGEB)], [M2], M1)
    route([sinkp.gate, (sinkp.gate_u, Y_SINKBIAS), (0.0, Y_SINKBIAS)], [M4, M4], M1)
    sfp.strap("bottom")
    sfp.strap("top")
    sinkp.strap("top")
    sgp.strap("top")
    sap.strap("top")
    route([(18.5, sfp.bottom), (18.5, Y_AP)], [M5], M2)
    route([(17.3, sfp.top), (17.3, Y_CAP2 + 17.3)], [M4], M2, M5)
    route([(21.7, Y_AP), (21.7, Y_CAP1 + 0.3)], [M5])
    via(21.7, sinkp.top, M2, M5)
    route([(28.5, sgp.top), (28.5, Y_CAP1 + 0.3)], [M5], M2)
    route([(60.0, sap.top), (60.0, Y_CAP2 + 0.3)], [M4], M2, M5)
    wire(M2, (sap.gate_u, Y_RANGEB), (0.0, Y_RANGEB))

    # capacitors: C_A, F and G with their slow-range banks
    cap(7.1, 16.0, Y_CAP1)             # C_F
    cap(25.17, 25.7, Y_CAP1)           # C_G bank
    cap(28.28, 53.3, Y_CAP1)           # C_A
    cap(13.99, 16.0, Y_CAP2)           # C_G
    cap(12.57, 16.0, Y_CAP2 + 17.0)    # C_F bank
    cap(48.99, 32.6, Y_CAP2)           # C_A bank
    route([(66.0, Y_AP), (66.0, 76.0)], [TM1], M5)
    wire(TM1, (70.0, 102.5), (70.0, 106.7))
    wire(TM1, (29.0, 99.4), (29.0, 106.7))
    via(20.2, 79.0, TM1, TM2)
    via(20.2, 126.0, TM1, TM2)
    wire(TM2, (20.2, 79.0), (20.2, 126.0))
    route([(24.0, 73.25), (24.0, Y_CAP2 + 0.3)], [M4], M1, M5)
    for u in (70.0, 76.0):
        route([(u, 73.25), (u, Y_CAP1 + 0.3)], [M5], M1)

    # substrate between the bands
    route([(80.5, 0.65), (80.5, Y_SWITCH - 0.75)], [M3], M1, M1)
    box(METAL[M1], 80.25, Y_SWITCH - 0.5, 80.75, 73.0)
    flip = 1


# CENTRE
def centre():
    # control inverters on vdd
    eld1_n, eld1_p, eld1b = inverter(0.3, 0.5, -4.3, Y_NMOS, Y_PMOS, 0.9, 6.3)
    range_n, range_p, rangeb = inverter(0.3, 0.5, -1.0, Y_NMOS, Y_PMOS, 0.9, 6.3)
    eld0_n, eld0_p, eld0b = inverter(0.3, 0.5, 2.4, Y_NMOS, Y_PMOS, 0.9, 6.3)
    box(NWELL, -5.2, 4.4, 3.3, 7.1)
    ntap(-4.9, 3.0, 6.3)
    label("vdd", M1, 0.0, 6.55)
    route([(-2.3, 6.55), (-2.3, 70.0)], [M5], M1)
    wire(M5, (-54.7, 7.9), (54.7, 7.9))
    route([range_n.gate, (range_n.gate_u, 0.2)], [M3], M1)
    label("range", M3, range_n.gate_u, 0.2)
    route([eld1_n.gate, (eld1_n.gate_u, TRACK["eld1"])], [M3], M1, M4)
    route([eld0_n.gate, (eld0_n.gate_u, TRACK["eld0"])], [M3], M1, M4)
    route([(eld1b, eld1_p.bottom), (eld1b, TRACK["eld1b"])], [M3], M2, M4)
    route([(eld0b, eld0_p.bottom), (eld0b, TRACK["eld0b"])], [M3], M2, M4)
    route([(rangeb, range_p.bottom), (rangeb, Y_RANGEB)], [M3], M2, M2)
    wire(M4, (-48.64, TRACK["eld1b"]), (48.64, TRACK["eld1b"]))
    wire(M4, (-51.64, TRACK["eld0b"]), (51.64, TRACK["eld0b"]))
    wire(M4, (-42.64, TRACK["eld1"]), (42.64, TRACK["eld1"]))
    wire(M4, (-45.14, TRACK["eld0"]), (45.14, TRACK["eld0"]))
    label("eld1", M4, -20.0, TRACK["eld1"])
    label("eld0", M4, -20.0, TRACK["eld0"])

    # vref rail over both driver wells
    wire(TM1, (-39.7, 6.55), (39.7, 6.55))
    label("vref", TM1, 0.0, 6.55)
    label("vss", M1, 0.0, 0.65)

    # DAC branches, interdigitated: p in the outer left and inner right segments
    segments = {}
    for key, u in (("p0", -3.2), ("n1", -1.4), ("p1", 0.4), ("n0", 2.2)):
        bottom, top_end = resistor(1, 1, 76.35 / 2, u, Y_RES)
        segments[key] = (bottom, top_end)
        top_y = top_end[1]
    length = top_y - 0.28 - Y_RES
    box((14, 0), -3.38, Y_RES - 0.61, 3.38, Y_RES + length + 0.61)
    box((111, 0), -3.4, Y_RES - 0.61, 3.4, Y_RES + length + 0.61)
    box((28, 0), -3.4, Y_RES, 3.4, Y_RES + length)
    via(*segments["p0"][1], M1, M2)
    via(*segments["p1"][1], M1, M2)
    route([segments["p0"][1], (-2.7, top_y + 0.8), (0.9, top_y + 0.8), segments["p1"][1]], [M2, M2, M2])
    route([segments["n0"][1], segments["n1"][1]], [M4], M1, M1)
    via(*segments["p1"][0], M1, M2)
    via(*segments["n1"][0], M1, M2)
    label("dacp", M2, *segments["p1"][0])
    label("dacn", M2, *segments["n1"][0])

    # middle band taps through the centre
    ptap(-15.0, 15.0, Y_SWITCH - 1.0)
    ptap(-15.0, 15.0, 73.0)


half(-1)
half(1)
centre()
comparator_group()

os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)
