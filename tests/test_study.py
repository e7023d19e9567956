"""Wide-gate study tests."""

import dataclasses
import os
import subprocess
import sys
from pathlib import Path

import pytest

from opwor import study
from opwor.char import corners
from opwor.char.runner import Pool
from opwor.proof.run import header_text
from tests.extracted_run import built, kit, printed, run_case, typical, write_case

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "study"


# netlists and a pool at tt, shared by the simulation cases

@pytest.fixture(scope="module")
def typical_run(tmp_path_factory):
    """The NOR's extracted netlist and freshly extracted kit cells in one netlist, with a tt header and a pool."""
    folder = tmp_path_factory.mktemp("study")
    pdk = kit()
    corner = typical()
    netlists = {study.NOR: built(ROOT / "build" / "extracted" / f"{study.NOR}.spice", "extract")}
    netlists |= study.extract_kit(study.KIT_CELLS, folder / "extracted", folder / "extract")
    cells = study.combine(netlists, folder / "cells.spice")
    header = folder / "header.spice"
    header.write_text(header_text(corner, pdk))
    setup = study.Setup(corner.name, corner.vdd, header, cells)
    pool = Pool(folder / "run", corners.osdi_lines(pdk), workers=4)
    return setup, pool, folder


@pytest.fixture(scope="module")
def tree_ramp(typical_run):
    """The study's figures for A0 of the domino's kit tree, ramp mode."""
    setup, pool, _ = typical_run
    figures = pool.run(study.transient(setup, study.DOMINO_TREE, 0, "ramp"))
    print(f"study figures for the tree's A0: {figures}")
    return figures


# area

def test_kit_area_by_hand():
    # sg13g2_nand2_1 in the kit's GDS, in um:
    #   GatPoly 5/0  x 0.64 to 0.77, y 0.41 to 3.36, with a pad out to x 0.33 at y 1.455 to 1.755
    #   GatPoly 5/0  x 1.15 to 1.28, y 0.41 to 3.36, with a pad out to x 1.56 at y 1.455 to 1.755
    #   Activ 1/0    (0.30, 0.59) to (1.62, 1.33), the NMOS
    #   Activ 1/0    (0.30, 2.06) to (1.62, 3.18), the PMOS
    #   Activ 1/0    (0.00, -0.15) to (1.92, 0.15) and (0.00, 3.63) to (1.92, 3.93), the rail ties
    # x runs from the Activ's 0.30 to 1.62 and y from the GatPoly's 0.41 to 3.36.
    by_hand = (1.62 - 0.30) * (3.36 - 0.41)
    assert by_hand == pytest.approx(3.894, abs=1e-9)
    box = study.device_box(study.kit_gds(kit()), "sg13g2_nand2_1")
    print(f"sg13g2_nand2_1: box {box}, area {study.box_area(box):.4f} um2 against {by_hand:.4f} um2 by hand")
    assert box == pytest.approx((0.30, 0.41, 1.62, 3.36), abs=1e-6)
    assert study.box_area(box) == pytest.approx(by_hand, abs=1e-3)


def strips_gds():
    """Two cells: a tie strip, a device strip with its gate and a stray poly; the second adds a poly that only
    touches the tie."""
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    activ, poly = layout.layer(*study.ACTIV), layout.layer(*study.GATPOLY)
    for name, touching in (("strips", False), ("strips_touched", True)):
        cell = layout.create_cell(name)
        cell.shapes(activ).insert(db.DBox(0.0, 0.0, 2.0, 0.3))
        cell.shapes(activ).insert(db.DBox(0.5, 1.0, 1.5, 2.0))
        cell.shapes(poly).insert(db.DBox(0.9, 0.7, 1.03, 2.3))
        cell.shapes(poly).insert(db.DBox(3.0, 0.0, 3.2, 2.0))
        if touching:
            cell.shapes(poly).insert(db.DBox(1.7, 0.3, 1.83, 0.9))
    CASES.mkdir(parents=True, exist_ok=True)
    path = CASES / "strips.gds"
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(str(path), options)
    print(f"case {path.relative_to(ROOT)}")
    return path


@pytest.mark.parametrize("cell", ["strips", "strips_touched"])
def test_tie_left_out(cell):
    # device strip x 0.5 to 1.5 and gate y 0.7 to 2.3: 1.0 um by 1.6 um
    box = study.device_box(strips_gds(), cell)
    print(f"{cell}: box {box}")
    assert box == pytest.approx((0.5, 0.7, 1.5, 2.3), abs=1e-6)
    assert study.box_area(box) == pytest.approx(1.6, abs=1e-3)


def test_no_device():
    import klayout.db as db

    layout = db.Layout()
    cell = layout.create_cell("ties_only")
    cell.shapes(layout.layer(*study.ACTIV)).insert(db.DBox(0.0, 0.0, 2.0, 0.3))
    cell.shapes(layout.layer(*study.GATPOLY)).insert(db.DBox(0.5, 0.3, 0.63, 1.0))
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    path = CASES / "ties_only.gds"
    layout.write(str(path), options)
    print("a poly that ends on the tie's edge crosses no Activ: must fail")
    with pytest.raises(study.StudyError, match="no Activ that GatPoly crosses"):
        study.device_box(path, "ties_only")


def test_devices_sum_fingers():
    path = write_case(CASES, "devices.spice", [
        "* devices of a made-up cell",
        ".subckt fingers A Y VDD VSS",
        "X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u",
        "X1 Y A VDD VDD sg13_lv_pmos w=1.12u",
        "+ l=0.13u m=2",
        "X2 Y A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2",
        "X3 Y A VSS VSS sg13_hv_nmos w=9u l=0.45u",
        "C0 Y VSS 1f",
        ".ends",
    ])
    count, width = study.devices(path, "fingers")
    print(f"{count} transistors, {width * 1e6:.2f} um")
    assert count == 1 + 2 + 2
    assert width == pytest.approx((0.74 + 2 * 1.12 + 2) * 1e-6)


# simulations against decks of their own

# the domino OR's kit tree with A0 as its only live input, as each second deck writes it
TREE = [
    "xlow n0 a0 0 0 0 vdd 0 sg13g2_nor4_1",
    "xhigh n1 0 0 0 0 vdd 0 sg13g2_nor4_1",
    "xout y n0 n1 vdd 0 sg13g2_nand2_1",
    "cload y 0 20f",
    "vsupply vdd 0 {vdd}",
]


def test_delay_against_hand_deck(typical_run, tree_ramp):
    setup, _, folder = typical_run
    case = write_case(CASES, "tree_delay.sp", [
        "* Kit tree of the domino OR, A0 at the pin, delays by hand",
        *TREE,
        "",
        "* 100 ps from 20% to 80% is 166.67 ps from rail to rail",
        "va0 a0 0 pwl(0 0 0.5n 0 0.66667n {vdd} 2.5n {vdd} 2.66667n 0)",
        ".tran 0.5p 4.5n",
        "",
        ".meas tran rise_delay trig v(a0) val='vdd/2' rise=1 targ v(y) val='vdd/2' rise=1",
        ".meas tran fall_delay trig v(a0) val='vdd/2' fall=1 targ v(y) val='vdd/2' fall=1",
    ])
    values = printed(run_case(folder / "hand", "tree_delay", case, setup.netlist, {}))
    for edge in ("rise", "fall"):
        mine, theirs = tree_ramp[f"delay_{edge}"], values[f"{edge}_delay"]
        print(f"{edge}: study {mine * 1e12:.2f} ps, hand deck {theirs * 1e12:.2f} ps")
        assert mine == pytest.approx(theirs, rel=0.02)


def test_energy_against_integrator(typical_run, tree_ramp):
    setup, _, folder = typical_run
    case = write_case(CASES, "tree_energy.sp", [
        "* Kit tree of the domino OR, supply charge integrated on a capacitor",
        *TREE,
        "va0 a0 0 pwl(0 0 1n 0 1.16667n {vdd} 3n {vdd} 3.16667n 0)",
        "",
        "* The supply's current, copied into 1 pF, leaves the delivered charge as a voltage.",
        "fsense q 0 vsupply 1",
        "cq q 0 1p",
        ".ic v(q)=0",
        ".tran 1p 5.5n",
        "",
        ".meas tran q_start find v(q) at=1n",
        ".meas tran q_end find v(q) at=5n",
        ".meas tran cycle_energy param='vdd*(q_end-q_start)*1e-12'",
    ])
    values = printed(run_case(folder / "hand", "tree_energy", case, setup.netlist, {}))
    mine, theirs = tree_ramp["supply_energy"], values["cycle_energy"]
    print(f"cycle energy: study {mine * 1e15:.3f} fJ, integrator {theirs * 1e15:.3f} fJ")
    assert mine == pytest.approx(theirs, rel=0.01)


def test_capacitance_against_known_capacitor(typical_run, tree_ramp):
    setup, _, folder = typical_run
    case = write_case(CASES, "tree_capacitance.sp", [
        "* Kit tree of the domino OR, charge into A0 and into a known 10 fF, each on an integrator",
        *TREE,
        "va0 a0 0 pwl(0 0 1n 0 1.16667n {vdd} 3n {vdd} 3.16667n 0)",
        "vknown known 0 pwl(0 0 1n 0 1.16667n {vdd} 3n {vdd} 3.16667n 0)",
        "cknown known 0 10f",
        "",
        "* each source's current, copied into 1 pF",
        "fgate qgate 0 va0 1",
        "cqgate qgate 0 1p",
        "fknown qknown 0 vknown 1",
        "cqknown qknown 0 1p",
        ".ic v(qgate)=0 v(qknown)=0",
        ".tran 1p 2n",
        "",
        ".meas tran gate_start find v(qgate) at=1n",
        ".meas tran gate_end find v(qgate) at=1.8n",
        ".meas tran known_start find v(qknown) at=1n",
        ".meas tran known_end find v(qknown) at=1.8n",
        ".meas tran gate_farads param='(gate_end-gate_start)*1e-12/vdd'",
        ".meas tran known_farads param='(known_end-known_start)*1e-12/vdd'",
    ])
    values = printed(run_case(folder / "hand", "tree_capacitance", case, setup.netlist, {}))
    print(f"known 10 fF reads {values['known_farads'] * 1e15:.4f} fF")
    assert values["known_farads"] == pytest.approx(10e-15, rel=0.005)
    mine, theirs = tree_ramp["rise_capacitance"], values["gate_farads"]
    print(f"A0 rising: study {mine * 1e15:.4f} fF, integrator {theirs * 1e15:.4f} fF")
    assert mine == pytest.approx(theirs, rel=0.02)


def test_static_against_operating_point(typical_run):
    setup, pool, folder = typical_run
    currents = pool.run(study.static(setup, study.NOR_SIDE))
    case = write_case(CASES, "nor_static.sp", [
        "* Pseudo-NMOS NOR, EN_N low and A3 high, supply current",
        "xdut 0 0 0 a3 0 0 0 0 y 0 0 0 0 0 0 vdd 0 opwor_pseudo_nor8_1",
        "vsupply vdd 0 {vdd}",
        "va3 a3 0 {vdd}",
        ".op",
        ".control",
        "run",
        "let drawn = -i(vsupply)",
        "let level = v(y)",
        "print drawn level",
        ".endc",
    ])
    values = printed(run_case(folder / "hand", "nor_static", case, setup.netlist, {}))
    print(f"EN_N low, A3 high: study {currents['on_a3'] * 1e6:.4f} uA, .op deck {values['drawn'] * 1e6:.4f} uA")
    assert values["level"] < 0.1
    assert currents["on_a3"] == pytest.approx(values["drawn"], rel=0.005)


# picking the worst

@pytest.mark.parametrize("values, expected", [([1, 3, 2], ("A1", 3)), ([3, 1, 2], ("A0", 3)), ([1, 2, 3], ("A2", 3))])
def test_worst_input(values, expected):
    delays = {f"A{index}": value * 1e-12 for index, value in enumerate(values)}
    print(f"delays {values} ps: worst is {expected}")
    key, value = study.worst(delays)
    assert (key, value) == (expected[0], pytest.approx(expected[1] * 1e-12))


def test_worst_refuses_a_gap():
    print("a delay that is not a number: must fail")
    with pytest.raises(study.StudyError, match="A1"):
        study.worst({"A0": 1e-10, "A1": float("nan")})
    with pytest.raises(study.StudyError, match="no values"):
        study.worst({})


def nor_output(currents, order):
    """An operating-point log of the NOR's states in the given order."""
    lines = []
    for state in order:
        low = state.startswith("on_a")
        lines += [f"state {state}", f"i(vvdd) = {-currents.get(state, 2e-10):.10e}",
                  f"v(y) = {0.0 if low or state.startswith('off') else 1.2:.10e}"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_state(reverse):
    expected = {state: high for _, _, states, high in study.NOR_SIDE.static for state, _ in states}
    job = study.Static("nor states", "", study.NOR_SIDE, 1.2, expected)
    order = sorted(job.expected, reverse=reverse)
    currents = {state: 9.0e-5 for state in job.expected if state.startswith("on_a")}
    currents |= {"on_a2": 9.3e-5, "on_a6": 9.2e-5, "off_a5": 3e-10, "off_a1": 2.9e-10}
    print(f"states printed {'backwards' if reverse else 'in order'}: on_a2 and off_a5 draw the most")
    groups = study.static_figures(study.NOR_SIDE, job.collect(None, nor_output(currents, order)))
    assert (groups["on_one"]["at"], groups["on_one"]["value"]) == ("on_a2", pytest.approx(9.3e-5))
    assert (groups["off_one"]["at"], groups["off_one"]["value"]) == ("off_a5", pytest.approx(3e-10))
    assert groups["on_low"]["value"] == pytest.approx(2e-10)


# missing and broken inputs

def test_missing_kit_cell(tmp_path):
    print("sg13g2_nor4_9 is no kit cell: both the area and the extraction must fail")
    with pytest.raises(study.StudyError, match="no cell sg13g2_nor4_9"):
        study.device_box(study.kit_gds(kit()), "sg13g2_nor4_9")
    with pytest.raises(study.StudyError, match="signoff extract failed for sg13g2_nor4_9"):
        study.extract_kit(["sg13g2_nor4_9"], tmp_path / "extracted", tmp_path / "extract")


def test_wrong_kit(tmp_path):
    print("a PDK_ROOT without the kit: must fail")
    with pytest.raises(study.StudyError, match="sg13g2_stdcell.gds is missing"):
        study.kit_gds(tmp_path / "nokit")


def test_missing_extracted_netlist(tmp_path):
    print("no extracted netlist of the domino: must fail")
    with pytest.raises(study.StudyError, match="opwor_domino_or8_1.spice is missing: run make extract"):
        study.own_netlist(study.DOMINO, tmp_path)


def test_netlist_without_cell():
    path = write_case(CASES, "without_nand.spice", [
        "* a netlist that lacks sg13g2_nand2_1",
        ".subckt sg13g2_nor4_1 Y A B C D VDD VSS",
        ".ends",
    ])
    print("sg13g2_nand2_1 is not in the netlist: must fail")
    study.check_ports(path, ["sg13g2_nor4_1"])
    with pytest.raises(study.StudyError, match="no .subckt sg13g2_nand2_1"):
        study.check_ports(path, ["sg13g2_nor4_1", "sg13g2_nand2_1"])


def test_netlist_with_other_ports():
    path = write_case(CASES, "swapped_ports.spice", [
        "* sg13g2_nand2_1 with its inputs first",
        ".subckt sg13g2_nand2_1 A B Y VDD VSS",
        ".ends",
    ])
    print("ports in another order: must fail")
    with pytest.raises(study.StudyError, match="has ports A B Y VDD VSS"):
        study.check_ports(path, ["sg13g2_nand2_1"])


MEASURES = ("delay_rise", "delay_fall")


def test_readings():
    text = "delay_rise          =  1.481227e-10 targ=  1.232e-09 trig=  1.083e-09\n" \
           "delay_fall          =  2.964646e-10 targ=  3.38e-09 trig=  3.083e-09\n"
    assert study.readings(text, MEASURES, "clean") == {"delay_rise": pytest.approx(1.481227e-10),
                                                       "delay_fall": pytest.approx(2.964646e-10)}


@pytest.mark.parametrize("text, message", [
    ("delay_rise          =  1.48e-10 targ=  1.2e-09 trig=  1.0e-09\n"
     "Error: measure  delay_fall  trig(TRIG) : out of interval\n"
     " meas tran delay_fall trig v(A0) val=0.6 fall=1 td=3n targ v(Y) val=0.6 fall=1 td=3n failed!\n",
     "could not measure delay_fall"),
    ("delay_rise = 1.48e-1O\ndelay_fall = 2.9e-10\n", "delay_rise reads '1.48e-1O'"),
    ("delay_rise = nan\ndelay_fall = 2.9e-10\n", "delay_rise reads 'nan'"),
    ("delay_rise = 1.48e-10\n", "no value for delay_fall"),
    ("delay_rise = 1.48e-10\ndelay_rise = 1.48e-10\ndelay_fall = 2.9e-10\n", "delay_rise is printed twice"),
])
def test_garbled_readings(text, message):
    print(f"garbled output, expecting {message!r}")
    with pytest.raises(study.StudyError, match=message):
        study.readings(text, MEASURES, "garbled")


def test_garbled_operating_point():
    good = "state low\ni(vvdd) = -3.8e-10\nv(y) = 7.1e-08\n"
    assert study.operating_points(good, ["low"], "clean") == {"low": (pytest.approx(-3.8e-10), pytest.approx(7.1e-8))}
    print("a current that reads a letter, and a state left out: must fail")
    with pytest.raises(study.StudyError, match="i\\(vvdd\\) reads"):
        study.operating_points(good.replace("-3.8e-10", "-3.8e-1O"), ["low"], "garbled")
    with pytest.raises(study.StudyError, match="state a0 has no supply current"):
        study.operating_points(good, ["low", "a0"], "short")


def test_ignored_nodeset():
    job = study.Static("domino states", "", study.DOMINO_SIDE, 1.2, {"pclk_low": False})
    text = "Warning : Nodeset on non-existent node - xdut.x, ignored\nstate pclk_low\ni(vvdd) = -1.8e-10\nv(y) = 0\n"
    print("a nodeset that ngspice ignores: must fail")
    with pytest.raises(study.StudyError, match="non-existent node"):
        job.collect(None, text)
    assert job.collect(None, text.split("\n", 1)[1]) == {"pclk_low": pytest.approx(1.8e-10)}


def test_bench_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    print("bench without signoff's variables: must exit non-zero")
    result = subprocess.run([sys.executable, "-m", "opwor.study", "bench"], cwd=ROOT, capture_output=True, text=True,
                            env=dict(os.environ), timeout=60)
    print(result.stderr)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
    assert " = " not in result.stdout


# limits

def test_window_limit():
    print("a window that ends on the stop time passes, one 1 fs later fails")
    assert study.window(1e-9, study.STOP_S)
    with pytest.raises(study.StudyError, match="does not lie inside the run"):
        study.window(1e-9, study.STOP_S + 1e-15)
    with pytest.raises(study.StudyError, match="does not lie inside the run"):
        study.window(2e-9, 2e-9)


def test_deck_refuses_late_window(typical_run):
    setup = typical_run[0]
    late = study.STOP_S - study.CHARGE_SPAN_S + 1e-12
    side = dataclasses.replace(study.DOMINO_TREE, input_fall=late)
    print(f"input falls at {late * 1e9:.3f} ns, so its charge window passes the stop: must fail")
    with pytest.raises(study.StudyError, match="does not lie inside the run"):
        study.transient(setup, side, 0, "ramp")

    # a level check past the stop
    side = dataclasses.replace(study.DOMINO_TREE, levels=(("end", study.STOP_S + 1e-12, False),))
    with pytest.raises(study.StudyError, match="outside the run"):
        study.transient(setup, side, 0, "driven")


def test_settled_limit():
    vdd = 1.2
    print("Y at 10% of vdd passes as low, at 10.1% it fails")
    study.settled(0.1 * vdd, False, vdd, "at the limit")
    study.settled(0.9 * vdd, True, vdd, "at the limit")
    with pytest.raises(study.StudyError, match="not within 10% of VSS"):
        study.settled(0.101 * vdd, False, vdd, "past the limit")
    with pytest.raises(study.StudyError, match="not within 10% of VDD"):
        study.settled(0.899 * vdd, True, vdd, "past the limit")


def test_charge_the_wrong_way():
    job = study.Transient("backwards", "", study.DOMINO_TREE, 0, "ramp", 1.2, ())
    values = {f"level_{name}": (1.2 if high else 0.0) for name, _, high in study.DOMINO_TREE.levels}
    values |= {"delay_rise": 1e-10, "delay_fall": 2e-10, "supply_energy": 5e-14, "idle_supply_energy": 1e-18,
               "input_energy": 1e-15, "rise_charge": 3e-15, "fall_charge": 3e-15}
    print("charge flowing into the source on the rising edge: must fail")
    with pytest.raises(study.StudyError, match="rise_capacitance comes from a charge"):
        study.transient_figures(job, values)
