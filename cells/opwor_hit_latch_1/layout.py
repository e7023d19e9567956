"""Hit latch."""

from opwor.layout import route, rules, skeleton
from opwor.layout.canvas import Canvas
from opwor.layout.devices import Row

L = 0.13
NMOS_BOTTOM = 0.80
PMOS_TOP = 6.90
FIRST = 8.145           # HCLR_N gate, the first of five gate columns
PITCH = 1.02            # one single-gate strip and the Activ space

S2_ROUTE = 0.52
CLEAR_ROUTE = 2.00
QI_ROUTE = 2.00
QB_ROUTE = 3.00
HIT_PAD = 4.20
PAD = (0.70, 0.30)

# Poly stubs to an offset contact are as tall as the contact pad, so no
# notch narrower than Gat.b forms where they meet the gate.
POLY_PAD = 0.15
STUB = 0.40


def column(c, x, n_width, n_items, p_width, p_items):
    """An NMOS and a PMOS strip whose gates share one poly column at x."""
    left = x - L / 2 - 0.34
    lower = Row(c, "nmos", left, NMOS_BOTTOM, n_width, n_items)
    upper = Row(c, "pmos", left, PMOS_TOP - p_width, p_width, p_items)
    lower.extend_gate(lower.gates[0], upper.gates[0].bottom)
    return lower, upper


def build(template):
    c = Canvas("opwor_hit_latch_1", template)
    site = skeleton.draw(c)
    vss, vdd = 0.0, site.height
    clear_bus = next(bus for bus in template.buses if bus.net == "HCLR_N")
    x = [round(FIRST + k * PITCH, 3) for k in range(5)]

    # place the five gate columns
    clear_down, clear_up = column(c, x[0], 0.74, ["VSS", ("HCLR_N", L), "S2"], 0.64, ["VDD", ("HCLR_N", L), "QB"])
    hit_down, hit_up = column(c, x[1], 0.74, ["S2", ("HIT", L), "QB"], 0.84, ["VDD", ("HIT", L), "S1"])
    hold_down, hold_up = column(c, x[2], 0.42, ["QB", ("QI", L), "S2"], 0.84, ["S1", ("QI", L), "QB"])
    feedback_down, feedback_up = column(c, x[3], 0.42, ["VSS", ("QB", L), "QI"], 0.64, ["VDD", ("QB", L), "QI"])
    output_down, output_up = column(c, x[4], 0.74, ["VSS", ("QB", L), "Q"], 1.12, ["VDD", ("QB", L), "Q"])

    # supplies
    for row in (clear_down, feedback_down, output_down):
        row.strap(row.diffusion("VSS"), vss)
    for row in (clear_up, hit_up, feedback_up, output_up):
        row.strap(row.diffusion("VDD"), vdd)

    # S2 under the NMOS strips
    s2 = [clear_down.diffusion("S2"), hit_down.diffusion("S2"), hold_down.diffusion("S2")]
    for diffusion in s2:
        clear_down.strap(diffusion, S2_ROUTE)
    route.wire(c, "Metal1", [(s2[0].x, S2_ROUTE), (s2[-1].x, S2_ROUTE)])

    # S1 between the two series PMOS
    s1 = hit_up.diffusion("S1")
    s1_level = (s1.contacts[0] + s1.contacts[1]) / 2
    route.wire(c, "Metal1", [(s1.x, s1_level), (hold_up.diffusion("S1").x, s1_level)])

    # QB from the four drains to both inverter gates
    low, high = hit_down.diffusion("QB"), hold_down.diffusion("QB")
    bridge = (high.contacts[0] + high.contacts[1]) / 2
    route.wire(c, "Metal1", [(high.x, bridge), (low.x, bridge), (low.x, QB_ROUTE)])
    for row in (clear_up, hold_up):
        row.strap(row.diffusion("QB"), QB_ROUTE)
    contact = x[3] - STUB
    route.wire(c, "Metal1", [(clear_up.diffusion("QB").x, QB_ROUTE), (contact, QB_ROUTE)])
    c.rect("GatPoly", contact, QB_ROUTE - POLY_PAD, x[4] + L / 2, QB_ROUTE + POLY_PAD)
    route.poly_contact(c, contact, QB_ROUTE, metal=(0.30, rules.M1_WIDTH))

    # QI from the feedback drains to the hold gates
    qi_column = feedback_up.diffusion("QI").x
    route.wire(c, "Metal1", [(qi_column, feedback_down.diffusion("QI").metal[0] + rules.M1_WIDTH / 2),
                             (qi_column, feedback_up.diffusion("QI").metal[1] - rules.M1_WIDTH / 2)])
    route.wire(c, "Metal1", [(x[2], QI_ROUTE), (qi_column, QI_ROUTE)])
    route.poly_contact(c, x[2], QI_ROUTE)

    # Q from both drains to the pin
    q_column = output_up.diffusion("Q").x
    c.pin("Metal1", "Q", q_column - 0.15, output_down.diffusion("Q").metal[0], q_column + 0.15,
          output_up.diffusion("Q").metal[1], at=(q_column, 3.20))

    # HCLR_N from its bus to the clear gates
    route.poly_contact(c, x[0], CLEAR_ROUTE)
    route.wire(c, "Metal1", [(clear_bus.x, CLEAR_ROUTE), (x[0], CLEAR_ROUTE)])
    route.via1(c, clear_bus.x, CLEAR_ROUTE, top=None)

    # HIT pin over its gate
    route.gate_pins(c, hit_down, ["HIT"], (HIT_PAD,), PAD)
    return c
