"""Counter bit."""

import math

from opwor.layout import route, rules, skeleton
from opwor.layout.canvas import Canvas
from opwor.layout.devices import snap

L = 0.13
HALF = L / 2
CONTACTED = 2 * rules.CONT_TO_GATE + rules.CONT
END = rules.CONT_TO_GATE + rules.CONT + rules.CONT_IN_ACTIV
OPEN = rules.POLY_SPACE
BREAK = 2 * END + rules.ACTIV_SPACE
STEP = rules.POLY_TO_ACTIV

MAIN_N = 0.48
MAIN_P = 7.08
INNER_N = 3.47
INNER_P = 4.09


class Strip:
    """Transistors on one Activ strip, gates of their own widths, aligned on one edge.

    items alternate diffusions and gates. A diffusion is (net, gap) with the gap
    between gate edges, or None as net for an uncontacted series node. A gate is
    (name, net, width).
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
                net, gap = item
                self.diffusions.append(dict(net=net, left=cursor, right=snap(cursor + gap), index=index // 2))
                cursor = snap(cursor + gap)
        self.left, self.right = left, cursor
        self._draw(widths)

    def span(self, width):
        if self.align == "bottom":
            return self.edge, snap(self.edge + width)
        return snap(self.edge - width), self.edge

    def _draw(self, widths):
        c = self.canvas
        gates = list(self.gates.values())
        count = len(self.diffusions)
        for gate in gates:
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
            if index == 0:
                diffusion["x"] = snap(diffusion["right"] - rules.CONT_TO_GATE - rules.CONT / 2)
            elif index == count - 1:
                diffusion["x"] = snap(diffusion["left"] + rules.CONT_TO_GATE + rules.CONT / 2)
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
    pad = rules.CONT / 2 + rules.CONT_IN_POLY
    c.rect("GatPoly", snap(x - pad), snap(y - pad), snap(x + pad), snap(y + pad))
    if column is not None and column != x:
        c.rect("GatPoly", snap(min(x, column - HALF)), snap(y - pad), snap(max(x, column + HALF)), snap(y + pad))
    c.rect("Cont", snap(x - rules.CONT / 2), snap(y - rules.CONT / 2), snap(x + rules.CONT / 2), snap(y + rules.CONT / 2))
    cap = rules.M1_END if tall else 0
    metal(c, x - rules.CONT / 2, y - rules.CONT / 2 - cap, x + rules.CONT / 2, y + rules.CONT / 2 + cap)


def poly(c, x, y0, y1):
    c.rect("GatPoly", snap(x - HALF), snap(min(y0, y1)), snap(x + HALF), snap(max(y0, y1)))


def via(c, x, y):
    """Via1 onto Metal2, with a Metal1 pad long in x."""
    route.via1(c, x, y, bottom=(0.29, 0.21), top=None)


def via_both(c, x, y):
    route.via1(c, x, y, bottom=(0.29, 0.21), top=(0.20, 0.29))


def supply(c, strip, indices, rail):
    for index in indices:
        diffusion = strip.diffusion(index)
        low, high = diffusion["metal"]
        vline(c, diffusion["x"], rail, high if rail < low else low)


def build(template):
    c = Canvas("opwor_count_bit_1", template)
    site = skeleton.draw(c)
    vss, vdd = 0.0, site.height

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

    # M in the upper half, its contact moved off the MB stub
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

    # RD from its bus, on towards its inverter
    rd = next(bus for bus in template.buses if bus.net == "RD")
    via(c, rd.x, 3.30)
    hline(c, track[7], rd.x - 0.145, 8.98)

    # D back from the mux, S out to the QN inverter
    contact(c, nmos["c11"]["x"], track[8])
    hline(c, track[8], nmos["c11"]["x"] - 0.13, 8.78)
    contact(c, nmos["c1"]["x"], track[10])
    hline(c, track[10], nmos["c1"]["x"] - 0.13, 9.275)
    return c
