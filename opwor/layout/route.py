"""Wires, contacts and vias."""

from opwor.layout import rules
from opwor.layout.devices import snap


def wire(canvas, layer, points, width=None):
    """A Manhattan path through the points, with square ends half a width long."""
    width = width or {"Metal1": rules.M1_WIDTH, "Metal2": rules.M2_WIDTH, "Metal3": rules.M3_WIDTH,
                      "GatPoly": 0.13}[layer]
    half = width / 2
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 != x1 and y0 != y1:
            raise ValueError(f"wire segment {x0},{y0} to {x1},{y1} is not Manhattan")
        canvas.rect(layer, snap(min(x0, x1) - half), snap(min(y0, y1) - half),
                    snap(max(x0, x1) + half), snap(max(y0, y1) + half))


def poly_contact(canvas, x, y, metal=(0.30, 0.30)):
    """GatPoly pad, Cont and a Metal1 pad centred on (x, y)."""
    pad = rules.CONT / 2 + rules.CONT_IN_POLY
    canvas.rect("GatPoly", snap(x - pad), snap(y - pad), snap(x + pad), snap(y + pad))
    canvas.rect("Cont", snap(x - rules.CONT / 2), snap(y - rules.CONT / 2), snap(x + rules.CONT / 2), snap(y + rules.CONT / 2))
    mx, my = metal[0] / 2, metal[1] / 2
    canvas.rect("Metal1", snap(x - mx), snap(y - my), snap(x + mx), snap(y + my))


def via1(canvas, x, y, bottom=(0.30, 0.30), top=(0.38, 0.38)):
    """Via1 with Metal1 and Metal2 pads; a pad of None leaves that metal to the caller."""
    cut = rules.VIA1 / 2
    canvas.rect("Via1", snap(x - cut), snap(y - cut), snap(x + cut), snap(y + cut))
    if bottom:
        canvas.rect("Metal1", snap(x - bottom[0] / 2), snap(y - bottom[1] / 2), snap(x + bottom[0] / 2), snap(y + bottom[1] / 2))
    if top:
        canvas.rect("Metal2", snap(x - top[0] / 2), snap(y - top[1] / 2), snap(x + top[0] / 2), snap(y + top[1] / 2))


def via2(canvas, x, y, bottom=(0.38, 0.38), top=(0.38, 0.38)):
    cut = rules.VIA2 / 2
    canvas.rect("Via2", snap(x - cut), snap(y - cut), snap(x + cut), snap(y + cut))
    if bottom:
        canvas.rect("Metal2", snap(x - bottom[0] / 2), snap(y - bottom[1] / 2), snap(x + bottom[0] / 2), snap(y + bottom[1] / 2))
    if top:
        canvas.rect("Metal3", snap(x - top[0] / 2), snap(y - top[1] / 2), snap(x + top[0] / 2), snap(y + top[1] / 2))


def gate_pins(canvas, row, nets, levels, pad):
    """Each gate's poly up to a contact under a Metal1 pin pad, alternating between the levels."""
    for index, net in enumerate(nets):
        gate = row.gate(net)
        y = levels[index % len(levels)]
        row.extend_gate(gate, y)
        poly_contact(canvas, gate.x, y, metal=(0.16, 0.16))
        canvas.pin("Metal1", net, gate.x - pad[0] / 2, y - pad[1] / 2, gate.x + pad[0] / 2, y + pad[1] / 2)
