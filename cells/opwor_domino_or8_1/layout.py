"""Domino 8-input OR."""

from opwor.layout import route, rules, skeleton
from opwor.layout.canvas import Canvas
from opwor.layout.devices import Row

L = 0.13
NMOS_BOTTOM = 0.80
PMOS_TOP = 6.90
INPUT_ROW = 7.20        # left edge of the evaluate tree
INVERTER = 12.705       # right gate of the output inverter
FOOT = 5.40             # foot gate
X_COLUMN = 6.80         # X from the tree up to the precharge and keeper

W_EVAL = 1.4
W_FOOT = 2.4
W_PRECHARGE = 1.0       # each of two fingers
W_KEEPER = 0.3
W_PULL_UP = 2.25        # each of two fingers
W_PULL_DOWN = 0.6       # each of two fingers

F_STRAP = 0.52
X_STRAP = 2.40
PAD_LOW = 2.85
PAD_HIGH = 3.45
Y_ROUTE = 3.95
KEEPER_BOTTOM = 4.20
PCLK_ROUTE = 5.30
FOOT_CONTACT = 3.50
X_CONTACT = 11.85       # X onto the inverter gates, clear of the tree's last F column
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
    tree = Row(c, "nmos", INPUT_ROW, NMOS_BOTTOM, W_EVAL, items)

    # foot, two-finger precharge and keeper
    foot = Row(c, "nmos", FOOT - L / 2 - 0.34, NMOS_BOTTOM, W_FOOT, ["VSS", ("PCLK", L), "F"])
    precharge = Row(c, "pmos", X_COLUMN - 0.34 - L - 0.19, PMOS_TOP - W_PRECHARGE, W_PRECHARGE,
                    ["VDD", ("PCLK", L), "X", ("PCLK", L), "VDD"])
    keeper = Row(c, "pmos", X_COLUMN - 0.15, KEEPER_BOTTOM, W_KEEPER, ["X", ("Y", 0.40), "VDD"])

    # two-finger output inverter, Y in the middle
    left = INVERTER - L / 2 - 0.38 - L - 0.34
    pull_down = Row(c, "nmos", left, NMOS_BOTTOM, W_PULL_DOWN, ["VSS", ("X", L), "Y", ("X", L), "VSS"])
    pull_up = Row(c, "pmos", left, PMOS_TOP - W_PULL_UP, W_PULL_UP, ["VDD", ("X", L), "Y", ("X", L), "VDD"])

    # supplies
    foot.strap(foot.diffusion("VSS"), vss)
    for which in (0, 1):
        pull_down.strap(pull_down.diffusion("VSS", which), vss)
        pull_up.strap(pull_up.diffusion("VDD", which), vdd)
        precharge.strap(precharge.diffusion("VDD", which), vdd)
    keeper.strap(keeper.diffusion("VDD"), vdd)

    # join the keeper's and the precharge's VDD straps, which stand closer than M1.b
    outer = precharge.diffusion("VDD", 1)
    inner = keeper.diffusion("VDD")
    c.rect("Metal1", outer.x - rules.M1_WIDTH / 2, outer.metal[0], inner.x + rules.M1_WIDTH / 2, vdd)

    # F strap under the tree
    f_columns = [d for d in tree.diffusions if d.net == "F"] + [foot.diffusion("F")]
    for column in f_columns:
        tree.strap(column, F_STRAP)
    route.wire(c, "Metal1", [(foot.diffusion("F").x, F_STRAP), (f_columns[-2].x, F_STRAP)])

    # X strap over the tree, up to the precharge and keeper, and into the inverter
    for column in (d for d in tree.diffusions if d.net == "X"):
        tree.strap(column, X_STRAP)
    route.wire(c, "Metal1", [(X_COLUMN, X_STRAP), (X_CONTACT, X_STRAP)])
    route.wire(c, "Metal1", [(X_COLUMN, X_STRAP), (X_COLUMN, precharge.diffusion("X").metal[1] - rules.M1_WIDTH / 2)])
    first, second = pull_down.gate("X", 0), pull_down.gate("X", 1)
    c.rect("GatPoly", X_CONTACT, X_STRAP - POLY_PAD, second.x + L / 2, X_STRAP + POLY_PAD)
    route.poly_contact(c, X_CONTACT, X_STRAP)
    c.label("Metal1", "X", X_COLUMN, 3.50)

    # both inverter gates run through from the pull-down to the pull-up
    for which in (0, 1):
        pull_down.extend_gate(pull_down.gate("X", which), pull_up.gate("X", which).bottom)

    # Y from the shared drains, to the keeper gate and the pin
    y_column = pull_up.diffusion("Y").x
    c.pin("Metal1", "Y", y_column - 0.13, pull_down.diffusion("Y").metal[0], y_column + 0.13,
          pull_up.diffusion("Y").metal[1], at=(y_column, 3.20))
    keep = keeper.gate("Y")
    contact = keep.x + 0.05
    keeper.extend_gate(keep, Y_ROUTE)
    route.poly_contact(c, contact, Y_ROUTE, metal=(0.26, 0.16))
    route.wire(c, "Metal1", [(contact, Y_ROUTE), (y_column, Y_ROUTE)])

    # PCLK from its bus to the foot and both precharge fingers
    charge, other = precharge.gate("PCLK", 0), precharge.gate("PCLK", 1)
    stub = charge.x - 0.345
    for gate in (charge, other):
        precharge.extend_gate(gate, PCLK_ROUTE)
    c.rect("GatPoly", stub, PCLK_ROUTE - POLY_PAD, other.x + L / 2, PCLK_ROUTE + POLY_PAD)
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
