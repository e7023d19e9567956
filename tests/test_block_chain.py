"""Block path against ngspice."""

import subprocess
import sys
from pathlib import Path

import pytest

from opwor import netlist
from opwor.block import chain
from opwor.block.chain import ChainError, compare
from tests.extracted_run import built, kit, printed, run_case

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "block_chain"
EXTRACTED = ROOT / "build" / "extracted"
SDC = ROOT / "blocks" / "column_block.sdc"
VERILOG = ROOT / "blocks" / "column_block.v"

FF = 1e-15
MID = "u_or6/Y"
OUT = "ANY_N"
EDGES = {MID: "rise", OUT: "fall"}

# Port order that chain_written_out.sp uses.
PORTS = "A0 A1 A2 A3 A4 A5 A6 A7 Y PCLK CK RD HCLR_N RST_N EN_N VDD VSS".split()


def command(path, out, spef=CASES / "chain.spef", sdc=SDC, extracted=EXTRACTED):
    arguments = [sys.executable, "-m", "opwor.block.chain", "--path", str(path), "--spef", str(spef),
                 "--sdc", str(sdc), "--verilog", str(VERILOG), "--extracted", str(extracted), "--out", str(out)]
    result = subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True, timeout=300)
    print(f"chain: exit {result.returncode}\n{result.stdout.strip()}\n{result.stderr.strip()}")
    return result


def table(path):
    rows = {}
    for line in path.read_text().splitlines():
        name, _, value = line.partition(" = ")
        rows[name] = value
    return rows


# comparison

@pytest.mark.parametrize("share, passed", [(1.1499, True), (1.1501, False), (0.8501, True), (0.8499, False)])
def test_tolerance_edges(share, passed):
    ngspice_ns = 0.2912
    verdict = compare(share * ngspice_ns, ngspice_ns, EDGES, dict(EDGES))
    print(f"STA at {share} of ngspice: {verdict}")
    assert verdict.passed is passed
    assert verdict.ratio == pytest.approx(share)


@pytest.mark.parametrize("share", [2.0, 0.5])
def test_factor_of_two(share):
    verdict = compare(share * 0.2912, 0.2912, EDGES, dict(EDGES))
    print(f"STA at {share} of ngspice: {verdict}")
    assert not verdict.passed
    assert "beyond 15%" in verdict.reason


@pytest.mark.parametrize("node, moved", [(OUT, "rise"), (MID, "fall"), (OUT, None)])
def test_swapped_edge(node, moved):
    seen = dict(EDGES, **{node: moved})
    verdict = compare(0.2841, 0.2841, EDGES, seen)
    print(f"{node} {moved} in ngspice: {verdict}")
    assert not verdict.passed
    assert verdict.reason.startswith(f"swapped edge: {node}")


def test_no_delay_is_a_miss():
    verdict = compare(0.2841, None, EDGES, dict(EDGES))
    print(verdict)
    assert not verdict.passed


def test_tolerance_is_stated_once():
    assert chain.TOLERANCE == 0.15


# path file

def test_path_read():
    path = chain.read_path(CASES / "path_tt.txt")
    print(path)
    assert path.corner == "tt"
    assert [point.pin for point in path.points] == ["HIT48", "u_or6/A0", "u_or6/Y", "u_nor/A6", "u_nor/Y", "ANY_N"]
    assert [point.edge for point in path.points] == ["rise", "rise", "rise", "rise", "fall", "fall"]
    assert path.arrival_ns == 0.2841


@pytest.mark.parametrize("name, message", [
    ("path_no_arrival.txt", "no arrival_ns line"),
    ("path_garbled.txt", "a point is 'point PIN rise|fall ARRIVAL_NS'"),
    ("path_empty.txt", "the path has no points"),
    ("path_absent.txt", "is missing"),
])
def test_bad_path(name, message):
    with pytest.raises(ChainError) as error:
        chain.read_path(CASES / name)
    print(error.value)
    assert message in str(error.value)


# SDC

def test_sdc_read():
    slew, load = chain.read_sdc(SDC, "ANY_N")
    print(f"slew {slew} ns, load {load} pF")
    assert (slew, load) == (0.1, 0.02)


@pytest.mark.parametrize("name, message", [
    ("sdc_two_loads.sdc", "2 set_load lines on ANY_N"),
    ("sdc_no_load.sdc", "0 set_load lines on ANY_N"),
])
def test_bad_sdc(name, message):
    with pytest.raises(ChainError) as error:
        chain.read_sdc(CASES / name, "ANY_N")
    print(error.value)
    assert message in str(error.value)


# SPEF

def test_hand_spef():
    nets = chain.read_spef(CASES / "hand.spef", ["any6", "ANY_N"])

    # hand sums of the *CAP entries, in fF
    any6 = 1.5 + 4.25 + 0.5 + 2.0 + 1.5
    any_n = 2.5 + 3.5
    print(f"any6 {nets['any6'].total / FF} fF against {any6}, ANY_N {nets['ANY_N'].total / FF} fF against {any_n}")
    assert nets["any6"].total == pytest.approx(any6 * FF, rel=1e-12)
    assert nets["ANY_N"].total == pytest.approx(any_n * FF, rel=1e-12)
    assert nets["any6"].connections == {"u_or6:Y", "u_nor:A6"}


def test_block_spef():
    nets = chain.read_spef(CASES / "chain.spef", ["any6", "ANY_N"])
    print({name: net.total / FF for name, net in nets.items()})
    assert nets["any6"].total == pytest.approx(14.2202 * FF, rel=1e-9)
    assert nets["ANY_N"].total == pytest.approx(14.4853 * FF, rel=1e-9)


@pytest.mark.parametrize("name, message", [
    ("spef_missing_net.spef", "no *D_NET for net any6"),
    ("spef_garbled_total.spef", "'0.01422O2' is not a number"),
    ("hand_mismatch.spef", "its *CAP entries add to 9.75 fF"),
    ("hand_pin_cap.spef", "PIN_CAP NONE"),
])
def test_bad_spef(name, message):
    with pytest.raises(ChainError) as error:
        chain.read_spef(CASES / name, ["any6", "ANY_N"])
    print(error.value)
    assert message in str(error.value)


# command line

@pytest.mark.parametrize("path, options, message", [
    ("path_garbled.txt", {}, "a point is"),
    ("path_absent.txt", {}, "is missing"),
    ("path_tt.txt", {"sdc": CASES / "sdc_two_loads.sdc"}, "2 set_load lines"),
    ("path_tt.txt", {"spef": CASES / "spef_garbled_total.spef"}, "is not a number"),
    ("path_tt.txt", {"extracted": CASES / "no_such_folder"}, "run make extract first"),
])
def test_bad_input_is_one_line(tmp_path, path, options, message):
    result = command(CASES / path, tmp_path, **options)
    assert result.returncode == 1
    assert result.stderr.count("\n") == 1 and result.stderr.startswith("chain: ")
    assert message in result.stderr
    assert not (tmp_path / "chain.txt").exists()


# ngspice

def test_chain_against_written_deck(tmp_path):
    kit()
    for cell in ("opwor_domino_or8_1", "opwor_pseudo_nor8_1"):
        built(EXTRACTED / f"{cell}.spice", "extract")
        assert netlist.subckt_ports(EXTRACTED / f"{cell}.spice", cell) == PORTS, f"{cell}: port order changed"

    # run the chain
    result = command(CASES / "path_tt.txt", tmp_path / "chain")
    rows = table(tmp_path / "chain" / "chain.txt")
    assert result.returncode == 0, result.stderr
    assert rows["verdict"] == "pass"
    assert (rows["y_net"], rows["y_net_ff"], rows["out_net"], rows["out_net_ff"], rows["load_ff"]) == \
        ("any6", "14.2202", "ANY_N", "14.4853", "20.0000")
    ngspice_ns = float(rows["ngspice_ns"])

    # run the deck written out with its loads as numbers
    cells = tmp_path / "written" / "cells.spice"
    cells.parent.mkdir(parents=True)
    cells.write_text("".join(f'.include "{EXTRACTED / name}.spice"\n'
                             for name in ("opwor_domino_or8_1", "opwor_pseudo_nor8_1")))
    output = run_case(tmp_path / "written", "chain_written_out", CASES / "chain_written_out.sp", cells, {})
    written_ns = printed(output)["delay"] * 1e9
    print(f"chain: STA {rows['sta_ns']} ns, ngspice {ngspice_ns} ns; written-out deck {written_ns:.5f} ns")
    assert abs(written_ns - ngspice_ns) <= 0.001


def test_swapped_edge_run(tmp_path):
    kit()
    built(EXTRACTED / "opwor_pseudo_nor8_1.spice", "extract")
    result = command(CASES / "path_swapped_out.txt", tmp_path)
    rows = table(tmp_path / "chain.txt")
    assert result.returncode == 1
    assert rows["verdict"] == "fail"
    assert rows["ngspice_ns"] == "none"
    assert rows["reason"] == "swapped edge: ANY_N falls in ngspice where the path has rise"
