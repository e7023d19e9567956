"""Domino 8-input OR."""

from opwor.layout import route, rules, skeleton
from opwor.layout.canvas import Canvas
from opwor.layout.devices import Row

L = 0.13
NMOS_BOTTOM = 0.80
PMOS_TOP = 6.90
INPUT_ROW = 7.20        # left edge of the evaluate tree
INVERTER = 12.705       # output inverter gate
FOOT = 5.40             # foot gate
X_COLUMN = 6.80         # X from the tree up to the precharge and keeper

F_STRAP = 0.52
X_STRAP = 2.40
PAD_LOW = 2.85
PAD_HIGH = 3.45
Y_ROUTE = 4.00
PCLK_ROUTE = 5.30
FOOT_CONTACT = 3.15
PAD = (0.70, 0.30)

# Poly stubs to an offset contact are as tall as the contact pad, so no
# notch narrower than Gat.b forms where they meet the gate.
POLY_PAD = 0.15


def build(template):
    c = Canvas("opwor_domino_or8_1", template)
    site = skeleton.draw(c)
    vss, vdd = 0.0, site.height
    pclk = next(bus for bus in template.buses if bus.net == "PCLK")

    # evaluate tree: F A0 X A1 F ... A7 F
    items = ["F"]
    for bit in range(8):
        items += [(f"A{bit}", L), "X" if bit % 2 == 0 else "F"]
    tree = Row(c, "nmos", INPUT_ROW, NMOS_BOTTOM, 1.0, items)

    # foot, precharge and keeper
    foot = Row(c, "nmos", FOOT - L / 2 - 0.34, NMOS_BOTTOM, 2.0, ["VSS", ("PCLK", L), "F"])
    precharge = Row(c, "pmos", X_COLUMN - 0.15 - 0.38 - L, PMOS_TOP - 1.2, 1.2, ["VDD", ("PCLK", L), "X"])
    keeper = Row(c, "pmos", X_COLUMN - 0.15, 4.40, 0.5, ["X", ("Y", 0.40), "VDD"])

    # output inverter
    pull_down = Row(c, "nmos", INVERTER - L / 2 - 0.34, NMOS_BOTTOM, 1.2, ["VSS", ("X", L), "Y"])
    pull_up = Row(c, "pmos", INVERTER - L / 2 - 0.34, PMOS_TOP - 2.6, 2.6, ["VDD", ("X", L), "Y"])

    # supplies
    for row in (foot, pull_down):
        row.strap(row.diffusion("VSS"), vss)
    for row in (precharge, keeper, pull_up):
        row.strap(row.diffusion("VDD"), vdd)

    # F strap under the tree
    f_columns = [d for d in tree.diffusions if d.net == "F"] + [foot.diffusion("F")]
    for column in f_columns:
        tree.strap(column, F_STRAP)
    route.wire(c, "Metal1", [(foot.diffusion("F").x, F_STRAP), (f_columns[-2].x, F_STRAP)])

    # X strap over the tree, up to the precharge and keeper, and into the inverter
    for column in (d for d in tree.diffusions if d.net == "X"):
        tree.strap(column, X_STRAP)
    stub = INVERTER - 0.40
    route.wire(c, "Metal1", [(X_COLUMN, X_STRAP), (stub, X_STRAP)])
    route.wire(c, "Metal1", [(X_COLUMN, X_STRAP), (X_COLUMN, precharge.diffusion("X").metal[1] - rules.M1_WIDTH / 2)])
    gate = pull_down.gate("X")
    c.rect("GatPoly", stub, X_STRAP - POLY_PAD, gate.x, X_STRAP + POLY_PAD)
    route.poly_contact(c, stub, X_STRAP)
    c.label("Metal1", "X", X_COLUMN, 3.50)

    # inverter gate runs through from the pull-down to the pull-up
    pull_down.extend_gate(gate, pull_up.gate("X").bottom)

    # Y from both drains, to the keeper gate and the pin
    y_column = pull_up.diffusion("Y").x
    c.pin("Metal1", "Y", y_column - 0.13, pull_down.diffusion("Y").metal[0], y_column + 0.13,
          pull_up.diffusion("Y").metal[1], at=(y_column, 3.20))
    keep = keeper.gate("Y")
    contact = keep.x + 0.05
    keeper.extend_gate(keep, Y_ROUTE)
    route.poly_contact(c, contact, Y_ROUTE, metal=(0.26, 0.16))
    route.wire(c, "Metal1", [(contact, Y_ROUTE), (y_column, Y_ROUTE)])

    # PCLK from its bus to the foot and the precharge
    charge = precharge.gate("PCLK")
    stub = charge.x - 0.345
    precharge.extend_gate(charge, PCLK_ROUTE)
    c.rect("GatPoly", stub, PCLK_ROUTE - POLY_PAD, charge.x + L / 2, PCLK_ROUTE + POLY_PAD)
    route.poly_contact(c, stub, PCLK_ROUTE)
    foot_gate = foot.gate("PCLK")
    foot.extend_gate(foot_gate, FOOT_CONTACT)
    route.poly_contact(c, foot_gate.x, FOOT_CONTACT)
    route.wire(c, "Metal1", [(foot_gate.x, FOOT_CONTACT), (foot_gate.x, PCLK_ROUTE)])
    route.wire(c, "Metal1", [(pclk.x, PCLK_ROUTE), (stub, PCLK_ROUTE)])
    route.via1(c, pclk.x, PCLK_ROUTE, top=None)

    # input pins on two staggered rows of pads
    route.gate_pins(c, tree, [f"A{bit}" for bit in range(8)], (PAD_LOW, PAD_HIGH), PAD)
    return c
