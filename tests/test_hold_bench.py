"""Hold bench tests."""

import math
import re
import tomllib
from pathlib import Path

import pytest

from opwor.bench import BenchError, figures, parse_figures, run_bench
from opwor.char.runner import fatal_lines
from opwor.netlist import number
from tests.extracted_run import run_case, write_case

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "hold.sp"
CASES = ROOT / "tests" / "cases" / "hold"
EXTRACTED = ROOT / "build" / "extracted" / "opwor_domino_or8_1.spice"
LIMITS = ROOT / "signoff" / "opwor.limits.toml"

CELL = "opwor_domino_or8_1"
PORTS = ["A0", "A1", "A2", "A3", "A4", "A5", "A6", "A7", "Y", "PCLK",
         "CK", "RD", "HCLR_N", "RST_N", "EN_N", "VDD", "VSS"]
FIGURES = ["node_min_pct", "y_max_pct"]

# synthetic precharged node
CAPACITANCE = 1e-12
THRESHOLD = 0.5


def deck_params():
    params = {}
    for line in DECK.read_text().splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)=([^\s{}]+)(?=\s|$)", line):
                params[name] = number(value)
    return params


def limits():
    rows = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}
    assert rows["domino_hold"]["figure"] == "hold.node_min_pct"
    assert rows["domino_hold_output"]["figure"] == "hold.y_max_pct"
    return rows["domino_hold"]["min"], rows["domino_hold_output"]["max"]


def decay_time(vdd):
    # The switch opens when PCLK passes vdd less its threshold, part way up the edge.
    params = deck_params()
    return params["hold"] + params["tr"] * THRESHOLD / vdd


def leak_for(level, vdd):
    return decay_time(vdd) / (CAPACITANCE * math.log(1 / level))


def hand_level(resistance, vdd):
    return 100 * math.exp(-decay_time(vdd) / (resistance * CAPACITANCE))


def synthetic(name, resistance, node="X"):
    pre = deck_params()["pre"]
    lines = [
        "* synthetic domino OR: switched precharge, RC leak, Y as VDD less the node",
        f".subckt {CELL} {' '.join(PORTS)}",
        f"sprecharge {node} VDD VDD PCLK precharge",
        f".model precharge sw vt={THRESHOLD} vh=0 ron=1 roff=1e15",
        f"cnode {node} VSS {CAPACITANCE}",
        f"rleak {node} VSS {resistance}",
        f"by Y VSS v = v(VDD) - v({node}) + (time < {pre / 2} ? v(VDD) : 0)",
        f".ends {CELL}",
    ]

    # write the case
    print(f"synthetic {name}: leak {resistance} ohm on {node}")
    return write_case(CASES, f"{name}.spice", lines)


def close(value, expected):
    return value == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("vdd", [1.2, 1.08])
def test_rc_decay(tmp_path, vdd):
    resistance = f"{leak_for(0.8, vdd):.6g}"
    netlist = synthetic(f"decay_{int(vdd * 100)}", resistance)
    expected = hand_level(float(resistance), vdd)
    print(f"hand: X ends at {expected:.4f}% of {vdd} V, Y peaks at {100 - expected:.4f}%")

    # run and compare both figures
    # Y sits at VDD through the first half of the precharge, which the window must leave out.
    values = run_bench(DECK, netlist, tmp_path, FIGURES, {"vdd": vdd})
    assert close(values["node_min_pct"], expected)
    assert close(values["y_max_pct"], 100 - expected)


@pytest.mark.parametrize("level, over", [(0.895, True), (0.905, False)])
def test_limit_edge(tmp_path, level, over):
    node_min, y_max = limits()
    resistance = f"{leak_for(level, 1.2):.6g}"
    netlist = synthetic(f"edge_{int(level * 1000)}", resistance)
    print(f"X ends near {100 * level}% against {node_min}%, Y near {100 - 100 * level:.1f}% against {y_max}%")

    # run and judge against both limits
    values = run_bench(DECK, netlist, tmp_path, FIGURES)
    assert close(values["node_min_pct"], hand_level(float(resistance), 1.2))
    assert (values["node_min_pct"] < node_min) is over
    assert (values["y_max_pct"] > y_max) is over


def test_missing_node_fails(tmp_path):
    netlist = synthetic("no_node_x", f"{leak_for(0.95, 1.2):.6g}", node="Z")

    # run and expect no figure
    with pytest.raises(BenchError) as error:
        run_bench(DECK, netlist, tmp_path, FIGURES)
    print(f"raised: {str(error.value).splitlines()[0]}")
    found = parse_figures((tmp_path / "run.out").read_text())
    print(f"printed: node_min_pct = {found.get('node_min_pct')}")
    assert found.get("node_min_pct") in (None, "failed")


def test_extracted_netlist(tmp_path):
    assert EXTRACTED.exists(), f"{EXTRACTED} is missing: run `make` to build and extract the cells"
    node_min, y_max = limits()
    print(f"netlist {EXTRACTED.relative_to(ROOT)} at tt")

    # run and judge against both limits
    output = run_case(tmp_path, "hold", DECK, EXTRACTED, {})
    fatal = fatal_lines(output)
    assert not fatal, f"ngspice reported {fatal[0]!r}"
    values = figures(output, FIGURES)
    print(f"node_min_pct = {values['node_min_pct']:.4f}, y_max_pct = {values['y_max_pct']:.4f}")
    assert values["node_min_pct"] >= node_min
    assert values["y_max_pct"] <= y_max
