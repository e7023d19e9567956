"""Counter bit."""

import math

from opwor.layout import route, rules, skeleton
from opwor.layout.canvas import Canvas
from opwor.layout.devices import snap

L = 0.13
HALF = L / 2
CONTACTED = 2 * rules.CONT_TO_GATE + rules.CONT
END = rules.CONT_TO_GATE + rules.CONT + rules.CONT_IN_ACTIV
BREAK = 2 * END + rules.ACTIV_SPACE
STEP = rules.POLY_TO_ACTIV
PAD = rules.CONT / 2 + rules.CONT_IN_POLY

MAIN_N = 0.48
MAIN_P = 7.08

# Metal2 crossings of the middle VDD rail, on two neighbouring columns
QN_COLUMN = 9.60
X_COLUMN = 10.11

# lower right tracks
RD_TRACK = 3.20
D_TRACK = 3.54
S_TRACK = 4.22
RDN_LOW = 2.52
RDN_HIGH = 3.88
SI_PAD = 1.60

# upper tracks, in the mirrored coordinates of the upper row
TO_LOW = 1.50
Q_LOW = 1.60
TN_LOW = 2.00
QN_MIDDLE = 2.30
T_MIDDLE = 2.50
TN_HIGH = 3.00
Q_HIGH = 3.50

# pin tracks of the router
SI_PIN = 11.52
Q_PIN = 11.04
T_PIN = 12.00
TO_PIN = 8.16

# The T inverter's TN wall keeps Metal1 space from the Q pad.
T_LEFT = 11.45


class Mirror:
    """The upper row, drawn in the coordinates of an ordinary row and mirrored about the top rail."""

    def __init__(self, canvas, height):
        self.canvas, self.height, self.template = canvas, height, canvas.template

    def flip(self, y):
        return snap(self.height - y)

    def rect(self, layer, x0, y0, x1, y1):
        return self.canvas.rect(layer, x0, self.flip(y1), x1, self.flip(y0))

    def pin(self, layer, net, x0, y0, x1, y1, at=None):
        at = at and (at[0], self.flip(at[1]))
        return self.canvas.pin(layer, net, x0, self.flip(y1), x1, self.flip(y0), at=at)


class Strip:
    """Transistors on one Activ strip, gates of their own widths, aligned on one edge.

    items alternate diffusions and gates. A diffusion is (net, gap) with the gap
    between gate edges, or None as net for an uncontacted series node. A third
    element places the contacts of a long gap: "left" next to the gate on its
    left, "outer" at the far end of an end diffusion. A gate is (name, net, width).
    """

    def __init__(self, canvas, kind, left, edge, align, items):
        self.canvas, self.kind, self.edge, self.align = canvas, kind, edge, align
        self.gates, self.diffusions = {}, []
        cursor = left
        widths = [item[2] for item in items[1::2]]
        for index, item in enumerate(items):
            if index % 2:
                name, net, width = item
                self.gates[name] = dict(net=net, x=snap(cursor + HALF), width=width, span=self.span(width))
                cursor = snap(cursor + L)
            else:
                net, gap = item[:2]
                place = item[2] if len(item) > 2 else None
                self.diffusions.append(dict(net=net, left=cursor, right=snap(cursor + gap), index=index // 2,
                                            place=place))
                cursor = snap(cursor + gap)
        self.left, self.right = left, cursor
        self._draw(widths)

    def span(self, width):
        if self.align == "bottom":
            return self.edge, snap(self.edge + width)
        return snap(self.edge - width), self.edge

    def _draw(self, widths):
        c = self.canvas
        count = len(self.diffusions)
        for gate in self.gates.values():
            low, high = gate["span"]
            c.rect("Activ", gate["x"] - HALF, low, gate["x"] + HALF, high)
            c.rect("GatPoly", gate["x"] - HALF, snap(low - rules.GATE_EXTENSION), gate["x"] + HALF,
                   snap(high + rules.GATE_EXTENSION))
            gate["poly"] = [snap(low - rules.GATE_EXTENSION), snap(high + rules.GATE_EXTENSION)]
        for diffusion in self.diffusions:
            index = diffusion["index"]
            near = [widths[i] for i in (index - 1, index) if 0 <= i < len(widths)]
            narrow, wide = min(near), max(near)
            low, high = self.span(narrow)
            c.rect("Activ", diffusion["left"], low, diffusion["right"], high)
            if wide > narrow:
                wide_low, wide_high = self.span(wide)
                if widths[index - 1] > widths[index]:
                    c.rect("Activ", diffusion["left"], wide_low, snap(diffusion["right"] - STEP), wide_high)
                else:
                    c.rect("Activ", snap(diffusion["left"] + STEP), wide_low, diffusion["right"], wide_high)
            diffusion["x"] = snap((diffusion["left"] + diffusion["right"]) / 2)
            if diffusion["net"] is None:
                continue
            inset = rules.CONT_TO_GATE + rules.CONT / 2
            outer = rules.CONT_IN_ACTIV + rules.CONT / 2
            if index == 0:
                diffusion["x"] = snap(diffusion["left"] + outer if diffusion["place"] else diffusion["right"] - inset)
            elif index == count - 1:
                diffusion["x"] = snap(diffusion["right"] - outer if diffusion["place"] else diffusion["left"] + inset)
            elif diffusion["place"] == "left":
                diffusion["x"] = snap(diffusion["left"] + inset)
            usable = narrow - 2 * rules.CONT_IN_ACTIV
            number = max(1, math.floor((usable - rules.CONT) / (rules.CONT + rules.CONT_SPACE) + 1e-9) + 1)
            extent = number * rules.CONT + (number - 1) * rules.CONT_SPACE
            start = snap(low + (narrow - extent) / 2)
            x = diffusion["x"]
            for k in range(number):
                y = snap(start + k * (rules.CONT + rules.CONT_SPACE))
                c.rect("Cont", x - rules.CONT / 2, y, x + rules.CONT / 2, y + rules.CONT)
            bottom, top = snap(start - rules.M1_END), snap(start + extent + rules.M1_END)
            diffusion["metal"] = [bottom, top]
            c.rect("Metal1", x - rules.M1_WIDTH / 2, bottom, x + rules.M1_WIDTH / 2, top)

    def gate(self, name):
        return self.gates[name]

    def diffusion(self, index):
        return self.diffusions[index]


def metal(c, x0, y0, x1, y1):
    c.rect("Metal1", snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))


def hline(c, y, x0, x1):
    """Metal1 track from x0 to x1, ends flush with the given x."""
    metal(c, x0, y - rules.M1_WIDTH / 2, x1, y + rules.M1_WIDTH / 2)


def vline(c, x, y0, y1):
    metal(c, x - rules.M1_WIDTH / 2, y0, x + rules.M1_WIDTH / 2, y1)


def contact(c, x, y, column=None, tall=False):
    """Poly contact on (x, y), joined by a poly stub to a gate column at x = column."""
    c.rect("GatPoly", snap(x - PAD), snap(y - PAD), snap(x + PAD), snap(y + PAD))
    if column is not None and column != x:
        c.rect("GatPoly", snap(min(x, column - HALF)), snap(y - PAD), snap(max(x, column + HALF)), snap(y + PAD))
    c.rect("Cont", snap(x - rules.CONT / 2), snap(y - rules.CONT / 2), snap(x + rules.CONT / 2), snap(y + rules.CONT / 2))
    cap = rules.M1_END if tall else 0
    metal(c, x - rules.CONT / 2, y - rules.CONT / 2 - cap, x + rules.CONT / 2, y + rules.CONT / 2 + cap)


def poly(c, x, y0, y1):
    c.rect("GatPoly", snap(x - HALF), snap(min(y0, y1)), snap(x + HALF), snap(max(y0, y1)))


def runner(c, y, x0, x1):
    """Horizontal poly, as tall as a contact pad so that no narrow notch forms at a pad."""
    c.rect("GatPoly", snap(min(x0, x1)), snap(y - PAD), snap(max(x0, x1)), snap(y + PAD))


def via(c, x, y):
    """Via1 onto Metal2, with a Metal1 pad long in x."""
    route.via1(c, x, y, bottom=(0.29, 0.21), top=None)


def landing(c, x, y):
    """Via1 onto Metal2, with a Metal1 pad long in y, at the end of a vertical stub."""
    route.via1(c, x, y, bottom=(0.21, 0.29), top=None)


def supply(c, strip, indices, rail):
    for index in indices:
        diffusion = strip.diffusion(index)
        low, high = diffusion["metal"]
        vline(c, diffusion["x"], rail, high if rail < low else low)


def reach(c, strip, index, y):
    """Metal1 from a diffusion's contacts on to y."""
    diffusion = strip.diffusion(index)
    low, high = diffusion["metal"]
    vline(c, diffusion["x"], min(low, y - rules.M1_WIDTH / 2), max(high, y + rules.M1_WIDTH / 2))
    return diffusion["x"]


def wall(c, lower, upper, index):
    """Metal1 from an NMOS diffusion straight up to the PMOS diffusion above it."""
    x = lower.diffusion(index)["x"]
    vline(c, x, lower.diffusion(index)["metal"][0], upper.diffusion(index)["metal"][1])
    return x


def crossing(c, lower, upper, index, low, high):
    """Via1 at both ends of a diffusion column, for a Metal2 track that joins them."""
    x = lower.diffusion(index)["x"]
    landing(c, x, low)
    vline(c, x, lower.diffusion(index)["metal"][1] - rules.M1_WIDTH, low)
    landing(c, x, high)
    vline(c, x, high, upper.diffusion(index)["metal"][0] + rules.M1_WIDTH)
    return x


def build(template):
    c = Canvas("opwor_count_bit_1", template)
    site = skeleton.draw(c, "opwor_slice2")
    vss, vdd = 0.0, template.row
    top = Mirror(c, site.height)

    # clock inverters
    a_n = Strip(c, "nmos", 0.12, MAIN_N, "bottom",
                [("CKP", END), ("a1", "CKN", 0.50), ("VSS", CONTACTED), ("a2", "CK", 0.50), ("CKN", END)])
    a_p = Strip(c, "pmos", 0.12, MAIN_P, "top",
                [("CKP", END), ("a1", "CKN", 0.74), ("VDD", CONTACTED), ("a2", "CK", 0.74), ("CKN", END)])

    # latch, NMOS and PMOS
    n = [("SB", END), ("c1", "S", 0.42), (None, CONTACTED), ("c2", "RST_N", 0.42), ("VSS", CONTACTED),
         ("c3", "SB", 0.42), (None, CONTACTED), ("c4", "CKN", 0.42), ("S", CONTACTED), ("c5", "CKP", 0.55),
         ("MB", CONTACTED), ("c6", "M", 0.55), ("VSS", CONTACTED), ("c7", "RST_N", 0.42), (None, BREAK),
         ("c8", "MB", 0.42), (None, CONTACTED), ("c9", "CKP", 0.42), ("M", CONTACTED), ("c10", "CKN", 0.42),
         ("DB", CONTACTED), ("c11", "D", 0.42), (None, CONTACTED), ("c12", "RST_N", 0.42), ("VSS", END)]
    latch_n = Strip(c, "nmos", 1.65, MAIN_N, "bottom", n)
    p1 = [("VDD", END), ("c1", "S", 0.42), ("SB", CONTACTED), ("c2", "RST_N", 0.42), ("VDD", CONTACTED),
          ("c3", "SB", 0.42), (None, CONTACTED), ("c4", "CKP", 0.42), ("S", CONTACTED), ("c5", "CKN", 0.84),
          ("MB", CONTACTED), ("c6", "M", 0.84), ("VDD", CONTACTED), ("c7", "RST_N", 0.42), ("M", END)]
    latch_p = Strip(c, "pmos", 1.65, MAIN_P, "top", p1)
    p2 = [("VDD", END), ("c8", "MB", 0.42), (None, CONTACTED), ("c9", "CKN", 0.42), ("M", CONTACTED),
          ("c10", "CKP", 0.42), ("DB", CONTACTED), ("c11", "D", 0.42), ("VDD", CONTACTED), ("c12", "RST_N", 0.42),
          ("DB", END)]
    latch_q = Strip(c, "pmos", snap(latch_p.right + rules.ACTIV_SPACE), MAIN_P, "top", p2)

    track = [None] + [snap(1.16 + 0.34 * k) for k in range(16)]
    pmos = dict(a_p.gates)
    pmos.update(latch_p.gates)
    pmos.update(latch_q.gates)
    nmos = dict(a_n.gates)
    nmos.update(latch_n.gates)

    # full gate columns
    for name in ("a1", "a2", "c1", "c2", "c3", "c6", "c7", "c8", "c11", "c12"):
        poly(c, nmos[name]["x"], nmos[name]["poly"][1], pmos[name]["poly"][0])

    # split clock columns, the NMOS part below and the PMOS part above
    for name, low, high, shift in (("c4", 4, 13, 0), ("c5", 6, 11, 0), ("c9", 6, 11, 0), ("c10", 4, 13, -0.115)):
        x = nmos[name]["x"]
        poly(c, x, nmos[name]["poly"][1], track[low])
        poly(c, x, pmos[name]["poly"][0], track[high])
        contact(c, snap(x + shift), track[low], x, tall=bool(shift))
        contact(c, snap(x + shift), track[high], x, tall=bool(shift))

    # supplies
    supply(c, a_n, [1], vss)
    supply(c, a_p, [1], vdd)
    supply(c, latch_n, [2, 6, 12], vss)
    supply(c, latch_p, [0, 2, 6], vdd)
    supply(c, latch_q, [0, 4], vdd)

    # CKP from the left edge, CKN through its gate column
    ckp = a_n.diffusion(0)["x"]
    vline(c, ckp, a_n.diffusion(0)["metal"][0], a_p.diffusion(0)["metal"][1])
    ckn = a_n.diffusion(2)["x"]
    jog = 0.64
    vline(c, ckn, a_n.diffusion(2)["metal"][0], track[4] + 0.08)
    vline(c, ckn, track[15] - 0.08, a_p.diffusion(2)["metal"][1])
    for level in (4, 11, 15):
        contact(c, jog, track[level], nmos["a1"]["x"], tall=True)
    hline(c, track[15], jog - 0.08, ckn + 0.08)
    hline(c, track[4], jog - 0.08, nmos["c10"]["x"] - 0.115 + 0.08)
    hline(c, track[11], jog - 0.08, nmos["c9"]["x"] + 0.13)
    hline(c, track[6], ckp - 0.08, nmos["c9"]["x"] + 0.13)
    hline(c, track[13], ckp - 0.08, nmos["c10"]["x"] - 0.115 + 0.08)

    # CK from its bus
    ck = next(bus for bus in template.buses if bus.net == "CK")
    contact(c, nmos["a2"]["x"], track[8])
    hline(c, track[8], nmos["a2"]["x"] - 0.13, ck.x + 0.145)
    via(c, ck.x, track[8])

    # SB, S, MB and M in the lower half
    def stub(strip, index, level):
        diffusion = strip.diffusion(index)
        low, high = diffusion["metal"]
        if track[level] > high:
            vline(c, diffusion["x"], low, track[level] + 0.08)
        else:
            vline(c, diffusion["x"], track[level] - 0.08, high)
        return diffusion["x"]

    for strip, index, level, gate in ((latch_n, 0, 1, "c3"), (latch_n, 4, 2, "c1"), (latch_n, 5, 1, "c8"),
                                      (latch_n, 9, 2, "c6"), (latch_p, 1, 16, "c3"), (latch_p, 4, 15, "c1"),
                                      (latch_p, 5, 14, "c8")):
        if (strip, index) == (latch_p, 5):
            # The MB stub sits 0.02 um left of its contacts, to clear the end cap of M's contact on c6.
            diffusion = strip.diffusion(index)
            x = snap(diffusion["x"] - 0.02)
            vline(c, x, track[level] - 0.08, diffusion["metal"][1])
            hline(c, track[level], x - 0.08, nmos[gate]["x"] + 0.13)
            contact(c, nmos[gate]["x"], track[level])
            continue
        x = stub(strip, index, level)
        gx = nmos[gate]["x"]
        contact(c, gx, track[level])
        hline(c, track[level], min(x, gx) - 0.13 if gx < x else x - 0.08, max(x, gx) + 0.13 if gx > x else x + 0.08)

    # M in the upper half of the row, its contact moved off the MB stub
    contact(c, 4.72, track[15], nmos["c6"]["x"])
    stub(latch_p, 7, 15)
    x = stub(latch_q, 2, 15)
    hline(c, track[15], 4.59, x + 0.08)

    # DB across the middle on a poly jumper
    jumper = 7.27
    x = stub(latch_n, 10, 6)
    contact(c, jumper, track[6])
    hline(c, track[6], jumper - 0.13, x + 0.08)
    poly(c, jumper, track[6], track[11])
    contact(c, jumper, track[11])
    x = stub(latch_q, 3, 11)
    hline(c, track[11], jumper - 0.13, x + 0.08)
    right = stub(latch_q, 5, 16)
    stub(latch_q, 3, 16)
    hline(c, track[16], x - 0.08, right + 0.08)

    # RST_N from its bus
    reset = next(bus for bus in template.buses if bus.net == "RST_N")
    via(c, reset.x, 3.84)
    for gate in ("c2", "c7", "c12"):
        contact(c, nmos[gate]["x"], track[9])
    hline(c, track[9], nmos["c2"]["x"] - 0.13, nmos["c12"]["x"] + 0.13)

    # place the QN inverter, mux and RD inverter
    qn_left = snap(QN_COLUMN + rules.CONT / 2 + rules.CONT_IN_ACTIV - 2 * END - L)
    b_n = Strip(c, "nmos", qn_left, MAIN_N, "bottom", [("VSS", END), ("b1", "S", 0.55), ("QN", END)])
    b_p = Strip(c, "pmos", qn_left, MAIN_P, "top", [("VDD", END), ("b1", "S", 0.84), ("QN", END)])
    mux_left = snap(X_COLUMN - rules.CONT / 2 - rules.CONT_IN_ACTIV)
    gap = 0.86
    wide = snap(END + 0.085)
    m_n = Strip(c, "nmos", mux_left, MAIN_N, "bottom",
                [("X", END), ("m1", "RDN", 0.42), ("D", gap, "left"), ("m2", "RD", 0.42), ("SI", wide, "outer")])
    m_p = Strip(c, "pmos", mux_left, MAIN_P, "top",
                [("X", END), ("m1", "RD", 0.64), ("D", gap, "left"), ("m2", "RDN", 0.64), ("SI", wide, "outer")])
    r_left = snap(m_n.right + rules.ACTIV_SPACE)
    r_n = Strip(c, "nmos", r_left, MAIN_N, "bottom", [("RDN", END), ("r1", "RD", 0.42), ("VSS", END)])
    r_p = Strip(c, "pmos", r_left, MAIN_P, "top", [("RDN", END), ("r1", "RD", 0.64), ("VDD", END)])
    supply(c, b_n, [0], vss)
    supply(c, b_p, [0], vdd)
    supply(c, r_n, [1], vss)
    supply(c, r_p, [1], vdd)

    # bring S to the QN inverter
    s_gate = b_n.gate("b1")
    poly(c, s_gate["x"], s_gate["poly"][1], b_p.gate("b1")["poly"][0])
    contact(c, s_gate["x"], S_TRACK)
    contact(c, nmos["c1"]["x"], track[10])
    hline(c, track[10], nmos["c1"]["x"] - 0.13, s_gate["x"] + 0.13)

    # join RD through a poly Z
    # The mux gates swap RD and RDN between NMOS and PMOS, so RD crosses on poly and RDN on Metal1.
    rd = next(bus for bus in template.buses if bus.net == "RD")
    via(c, rd.x, 3.30)
    hline(c, RD_TRACK, rd.x - 0.145, X_COLUMN + 0.13)
    contact(c, X_COLUMN, RD_TRACK)
    first, second = m_n.gate("m1")["x"], m_n.gate("m2")["x"]
    runner(c, RD_TRACK, X_COLUMN, r_n.gate("r1")["x"])
    poly(c, second, m_n.gate("m2")["poly"][1], RD_TRACK)
    poly(c, first, RD_TRACK, m_p.gate("m1")["poly"][0])
    poly(c, r_n.gate("r1")["x"], r_n.gate("r1")["poly"][1], r_p.gate("r1")["poly"][0])

    # join RDN beside the D wall
    rdn = wall(c, r_n, r_p, 0)
    inverter = snap(r_n.gate("r1")["x"] - HALF - rules.POLY_SPACE - PAD)
    runner(c, RDN_HIGH, second, inverter)
    contact(c, inverter, RDN_HIGH, tall=True)
    hline(c, RDN_HIGH, inverter, rdn)
    poly(c, second, RDN_HIGH, m_p.gate("m2")["poly"][0])
    contact(c, second, RDN_HIGH, tall=True)
    turn = snap(m_n.diffusion(1)["x"] + 0.34)
    poly(c, first, m_n.gate("m1")["poly"][1], RDN_LOW)
    runner(c, RDN_LOW, first, turn)
    contact(c, turn, RDN_LOW, tall=True)
    vline(c, turn, RDN_LOW, RDN_HIGH)
    hline(c, RDN_HIGH, turn - 0.08, second)

    # return D to the latch
    d = wall(c, m_n, m_p, 1)
    contact(c, nmos["c11"]["x"], D_TRACK)
    hline(c, D_TRACK, nmos["c11"]["x"] - 0.13, d)

    # draw the SI wall and pin
    wall(c, m_n, m_p, 2)
    c.pin("Metal1", "SI", snap(SI_PIN - 0.275), SI_PAD - 0.15, snap(SI_PIN + 0.425), SI_PAD + 0.15, at=(SI_PIN, SI_PAD))

    # land QN and X on Metal2
    crossing(c, b_n, b_p, 1, 1.25, 6.00)
    crossing(c, m_n, m_p, 0, 1.16, 6.10)

    # place the upper row mirrored
    x_n = Strip(top, "nmos", snap(QN_COLUMN - rules.CONT / 2 - rules.CONT_IN_ACTIV), MAIN_N, "bottom",
                [("QN", END), ("x1", "T", 0.42), ("X", CONTACTED), ("x2", "TN", 0.42), ("Q", wide, "outer")])
    x_p = Strip(top, "pmos", x_n.left, MAIN_P, "top",
                [("QN", END), ("x1", "TN", 0.64), ("X", CONTACTED), ("x2", "T", 0.64), ("Q", wide, "outer")])
    q_right = snap(x_n.left - rules.ACTIV_SPACE)
    q_left = snap(q_right - 2 * END - L)
    q_n = Strip(top, "nmos", q_left, MAIN_N, "bottom", [("VSS", END), ("q1", "QN", 0.74), ("Q", END)])
    q_p = Strip(top, "pmos", q_left, MAIN_P, "top", [("VDD", END), ("q1", "QN", 1.12), ("Q", END)])
    o_right = snap(q_left - rules.ACTIV_SPACE)
    o_left = snap(o_right - wide - CONTACTED - END - 2 * L)
    o_n = Strip(top, "nmos", o_left, MAIN_N, "bottom",
                [("VSS", wide, "outer"), ("o1", "QN", 0.50), ("TO", CONTACTED), ("o2", "TN", 0.50), ("VSS", END)])
    o_p = Strip(top, "pmos", o_left, MAIN_P, "top",
                [("TO", wide, "outer"), ("o1", "QN", 1.12), (None, CONTACTED), ("o2", "TN", 1.12), ("VDD", END)])
    t_n = Strip(top, "nmos", T_LEFT, MAIN_N, "bottom", [("TN", END), ("t1", "T", 0.42), ("VSS", END)])
    t_p = Strip(top, "pmos", T_LEFT, MAIN_P, "top", [("TN", END), ("t1", "T", 0.64), ("VDD", END)])
    supply(top, q_n, [0], vss)
    supply(top, q_p, [0], vdd)
    supply(top, o_n, [0, 2], vss)
    supply(top, o_p, [2], vdd)
    supply(top, t_n, [1], vss)
    supply(top, t_p, [1], vdd)
    for strip, partner, name in ((q_n, q_p, "q1"), (o_n, o_p, "o1"), (o_n, o_p, "o2"), (t_n, t_p, "t1")):
        poly(top, strip.gate(name)["x"], strip.gate(name)["poly"][1], partner.gate(name)["poly"][0])

    # join QN and X across the rail
    crossing(top, x_n, x_p, 0, 1.16, 6.10)
    crossing(top, x_n, x_p, 1, 1.16, 6.10)
    via(top, QN_COLUMN, QN_MIDDLE)
    hline(top, QN_MIDDLE, o_n.gate("o1")["x"] - 0.08, QN_COLUMN)
    contact(top, q_n.gate("q1")["x"], QN_MIDDLE)
    contact(top, o_n.gate("o1")["x"], QN_MIDDLE, tall=True)
    for column, low in ((QN_COLUMN, 1.25), (X_COLUMN, 1.16)):
        c.rect("Metal2", column - rules.M2_WIDTH / 2, snap(low - 0.145), column + rules.M2_WIDTH / 2,
               snap(site.height - 1.16 + 0.145))

    # join T through a poly Z
    first, second = x_n.gate("x1")["x"], x_n.gate("x2")["x"]
    poly(top, first, x_n.gate("x1")["poly"][1], T_MIDDLE)
    runner(top, T_MIDDLE, first, T_PIN)
    poly(top, second, T_MIDDLE, x_p.gate("x2")["poly"][0])
    contact(top, T_PIN, T_MIDDLE)
    top.pin("Metal1", "T", snap(T_PIN - 0.14), T_MIDDLE - 0.15, snap(T_PIN + 0.56), T_MIDDLE + 0.15, at=(T_PIN, T_MIDDLE))

    # join TN beside the X column
    tn = wall(top, t_n, t_p, 0)
    poly(top, second, x_n.gate("x2")["poly"][1], TN_LOW)
    inverter = snap(t_n.gate("t1")["x"] - HALF - rules.POLY_SPACE - PAD)
    runner(top, TN_LOW, second, inverter)
    contact(top, second, TN_LOW, tall=True)
    contact(top, inverter, TN_LOW, tall=True)
    hline(top, TN_LOW, inverter, tn)
    metal(top, X_COLUMN - 0.08, TN_LOW - 0.13, second + 0.08, TN_LOW + 0.13)
    vline(top, X_COLUMN, TN_LOW - 0.08, TN_HIGH + 0.08)
    poly(top, first, TN_HIGH, x_p.gate("x1")["poly"][0])
    contact(top, first, TN_HIGH)
    hline(top, TN_HIGH, o_n.gate("o2")["x"] - 0.13, X_COLUMN + 0.08)
    contact(top, o_n.gate("o2")["x"], TN_HIGH)

    # bring Q to its wall and pin
    q = wall(top, x_n, x_p, 2)
    reach(top, q_n, 1, Q_LOW)
    reach(top, q_p, 1, Q_HIGH)
    hline(top, Q_LOW, q_n.diffusion(1)["x"] - 0.08, q)
    hline(top, Q_HIGH, q_n.diffusion(1)["x"] - 0.08, q)
    top.pin("Metal1", "Q", q - 0.08, Q_HIGH - 0.15, snap(q + 0.62), Q_HIGH + 0.15, at=(Q_PIN, Q_HIGH))

    # bring TO to its pin
    to = o_n.diffusion(0)["x"]
    reach(top, o_n, 1, TO_LOW)
    vline(top, to, TO_LOW - 0.08, o_p.diffusion(0)["metal"][1])
    hline(top, TO_LOW, to - 0.08, TO_PIN)
    top.pin("Metal1", "TO", snap(TO_PIN - 0.34), TO_LOW - 0.15, snap(TO_PIN + 0.36), TO_LOW + 0.15, at=(TO_PIN, TO_LOW))
    return c
