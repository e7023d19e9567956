"""Pseudo-NMOS 8-input NOR."""

from opwor.layout import route, rules, skeleton
from opwor.layout.canvas import Canvas
from opwor.layout.devices import Row

L = 0.13
NMOS_BOTTOM = 0.80
PMOS_TOP = 6.90
TREE = 3.70             # left edge of the pull-down strip
PULL_UP = 8.695         # pull-up gate
BUFFER = 9.80           # first inverter gate
OUTPUT = 12.705         # output inverter gate

W_PULL_DOWN = 1.4
W_PULL_UP = 1.0
W_FIRST_DOWN = 1.6
W_FIRST_UP = 2.0
W_LAST_DOWN = 1.6
W_LAST_UP = 2.6

RATIO_STRAP = 2.40
RATIO_CONTACT = 3.15    # above the first inverter's NMOS
ENABLE_CONTACT = 2.50
ENABLE_ROUTE = 5.30
RB_ROUTE = 3.15
PAD_LOW = 2.85
PAD_HIGH = 3.45
PAD = (0.70, 0.30)

# Poly stubs to an offset contact are as tall as the contact pad, so no
# notch narrower than Gat.b forms where they meet the gate.
POLY_PAD = 0.15
STUB = 0.345


def build(template):
    c = Canvas("opwor_pseudo_nor8_1", template)
    site = skeleton.draw(c)
    vss, vdd = 0.0, site.height
    enable = next(bus for bus in template.buses if bus.net == "EN_N")

    # pull-down strip: VSS EN_N RATIO A0 VSS A1 RATIO ... A7 RATIO
    items = ["VSS", ("EN_N", L), "RATIO"]
    for bit in range(8):
        items += [(f"A{bit}", L), "VSS" if bit % 2 == 0 else "RATIO"]
    tree = Row(c, "nmos", TREE, NMOS_BOTTOM, W_PULL_DOWN, items)

    # pull-up and buffer
    pull_up = Row(c, "pmos", PULL_UP - L / 2 - 0.34, PMOS_TOP - W_PULL_UP, W_PULL_UP, ["VDD", ("EN_N", L), "RATIO"])
    first_down = Row(c, "nmos", BUFFER - L / 2 - 0.34, NMOS_BOTTOM, W_FIRST_DOWN, ["VSS", ("RATIO", L), "RB"])
    first_up = Row(c, "pmos", BUFFER - L / 2 - 0.34, PMOS_TOP - W_FIRST_UP, W_FIRST_UP, ["VDD", ("RATIO", L), "RB"])
    last_down = Row(c, "nmos", OUTPUT - L / 2 - 0.34, NMOS_BOTTOM, W_LAST_DOWN, ["VSS", ("RB", L), "Y"])
    last_up = Row(c, "pmos", OUTPUT - L / 2 - 0.34, PMOS_TOP - W_LAST_UP, W_LAST_UP, ["VDD", ("RB", L), "Y"])

    # supplies
    for diffusion in (d for d in tree.diffusions if d.net == "VSS"):
        tree.strap(diffusion, vss)
    for row in (first_down, last_down):
        row.strap(row.diffusion("VSS"), vss)
    for row in (pull_up, first_up, last_up):
        row.strap(row.diffusion("VDD"), vdd)

    # RATIO strap over the strip, up to the pull-up, and over the first inverter's NMOS into its gate
    for diffusion in (d for d in tree.diffusions if d.net == "RATIO"):
        tree.strap(diffusion, RATIO_STRAP)
    ratio_column = pull_up.diffusion("RATIO").x
    stub = BUFFER - 0.40
    route.wire(c, "Metal1", [(tree.diffusion("RATIO").x, RATIO_STRAP), (ratio_column, RATIO_STRAP)])
    route.wire(c, "Metal1", [(ratio_column, RATIO_STRAP), (ratio_column, pull_up.diffusion("RATIO").metal[1] - rules.M1_WIDTH / 2)])
    route.wire(c, "Metal1", [(ratio_column, RATIO_CONTACT), (stub, RATIO_CONTACT)])
    gate = first_down.gate("RATIO")
    c.rect("GatPoly", stub, RATIO_CONTACT - POLY_PAD, gate.x, RATIO_CONTACT + POLY_PAD)
    route.poly_contact(c, stub, RATIO_CONTACT)
    first_down.extend_gate(gate, first_up.gate("RATIO").bottom)
    c.label("Metal1", "RATIO", ratio_column, 4.00)

    # RB from the first inverter's drains to the output inverter's gate
    rb_column = first_up.diffusion("RB").x
    route.wire(c, "Metal1", [(rb_column, first_down.diffusion("RB").metal[0] + rules.M1_WIDTH / 2),
                             (rb_column, first_up.diffusion("RB").metal[1] - rules.M1_WIDTH / 2)])
    stub = OUTPUT - 0.40
    gate = last_down.gate("RB")
    route.wire(c, "Metal1", [(rb_column, RB_ROUTE), (stub, RB_ROUTE)])
    c.rect("GatPoly", stub, RB_ROUTE - POLY_PAD, gate.x, RB_ROUTE + POLY_PAD)
    route.poly_contact(c, stub, RB_ROUTE)
    last_down.extend_gate(gate, last_up.gate("RB").bottom)

    # Y from both drains to the pin
    y_column = last_up.diffusion("Y").x
    c.pin("Metal1", "Y", y_column - 0.13, last_down.diffusion("Y").metal[0], y_column + 0.13,
          last_up.diffusion("Y").metal[1], at=(y_column, 3.20))

    # EN_N from its bus to the disable gate and the pull-up
    disable = tree.gate("EN_N")
    contact = disable.x - STUB
    c.rect("GatPoly", contact, ENABLE_CONTACT - POLY_PAD, disable.x, ENABLE_CONTACT + POLY_PAD)
    tree.extend_gate(disable, ENABLE_CONTACT + POLY_PAD)
    route.poly_contact(c, contact, ENABLE_CONTACT)
    charge = pull_up.gate("EN_N")
    upper = charge.x - STUB
    pull_up.extend_gate(charge, ENABLE_ROUTE - POLY_PAD)
    c.rect("GatPoly", upper, ENABLE_ROUTE - POLY_PAD, charge.x + L / 2, ENABLE_ROUTE + POLY_PAD)
    route.poly_contact(c, upper, ENABLE_ROUTE)
    route.wire(c, "Metal1", [(contact, ENABLE_CONTACT), (enable.x, ENABLE_CONTACT)], width=0.30)
    route.wire(c, "Metal1", [(enable.x, ENABLE_CONTACT), (enable.x, ENABLE_ROUTE), (upper, ENABLE_ROUTE)])
    route.via1(c, enable.x, ENABLE_ROUTE, top=None)

    # input pins on two staggered rows of pads
    route.gate_pins(c, tree, [f"A{bit}" for bit in range(8)], (PAD_LOW, PAD_HIGH), PAD)
    return c
