"""Tap bench tests."""

import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from opwor.bench import BenchError, figure, run_bench

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "tap.sp"
FIXTURE = ROOT / "tests" / "fixtures" / "opwor_tap_1.extracted.spice"
LIMITS = ROOT / "signoff" / "opwor.limits.toml"

PORTS = ["PCLK", "CK", "RD", "HCLR_N", "RST_N", "EN_N", "VDD", "VSS"]
BUSES = PORTS[:6]
NAMES = {
    "PCLK": "cap_pclk_ff",
    "CK": "cap_ck_ff",
    "RD": "cap_rd_ff",
    "HCLR_N": "cap_hclr_n_ff",
    "RST_N": "cap_rst_n_ff",
    "EN_N": "cap_en_n_ff",
    "VDD": "rail_vdd_ff",
    "VSS": "rail_vss_ff",
}
FIGURES = list(NAMES.values()) + ["bus_cap_ff"]
SCALE = {"t": 1e27, "g": 1e24, "meg": 1e21, "k": 1e18, "m": 1e12, "u": 1e9, "n": 1e6, "p": 1e3, "f": 1.0, "a": 1e-3}


def tap_netlist(capacitors, name="opwor_tap_1"):
    lines = ["* synthetic tap", f".subckt {name} {' '.join(PORTS)}"]
    lines += [f"C{index} {a} {b} {value}" for index, (a, b, value) in enumerate(capacitors)]
    lines += [f".ends {name}"]
    return "\n".join(lines) + "\n"


def femtofarads(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?", text.lower())
    if not match:
        raise ValueError(f"not a capacitance: {text!r}")
    number, suffix = match.groups()
    return float(number) * 1e15 if suffix is None else float(number) * SCALE[suffix]


def port_loads(text):
    loads = dict.fromkeys(PORTS, 0.0)
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1] == "opwor_tap_1"
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside:
            continue

        # add each capacitor to both its nets
        if not keyword.startswith("c") or len(words) < 4:
            raise ValueError(f"not a capacitor between two ports: {line!r}")
        a, b = words[1].upper(), words[2].upper()
        if a not in loads or b not in loads:
            raise ValueError(f"net off the ports: {line!r}")
        value = femtofarads(words[3])
        if a != b:
            loads[a] += value
            loads[b] += value
    return loads


def write(folder, text):
    path = Path(folder) / "opwor_tap_1.spice"
    path.write_text(text)
    return path


def limit():
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    row = next(row for row in rows if row["name"] == "tap_bus_load")
    assert row["figure"] == "tap.bus_cap_ff"
    return row["max"]


def close(value, expected):
    return value == pytest.approx(expected, rel=0.01, abs=1e-4)


# known capacitors, fF
HAND = [
    ("PCLK", "CK", "1.10f"),
    ("CK", "RD", "0.7e-15"),
    ("RD", "HCLR_N", "0.45f"),
    ("HCLR_N", "RST_N", "300a"),
    ("RST_N", "EN_N", "0.90f"),
    ("pclk", "VSS", "0.25f"),
    ("CK", "VDD", "0.15f"),
    ("RD", "VSS", "0.60f"),
    ("HCLR_N", "VDD", "0.05f"),
    ("EN_N", "VSS", "1.35f"),
    ("EN_N", "VDD", "0.20f"),
    ("VDD", "VSS", "2.0f"),
]
HAND_LOADS = {
    "PCLK": 1.35,
    "CK": 1.95,
    "RD": 1.75,
    "HCLR_N": 0.80,
    "RST_N": 1.20,
    "EN_N": 2.45,
    "VDD": 2.40,
    "VSS": 4.20,
}


@pytest.mark.parametrize("vdd", [1.2, 1.08])
def test_hand_calculation(tmp_path, vdd):
    text = tap_netlist(HAND)
    print(f"hand netlist at vdd {vdd}:\n{text}")

    # check the summing helper itself
    for port, load in port_loads(text).items():
        assert close(load, HAND_LOADS[port]), port

    # run and compare every bus and rail
    values = run_bench(DECK, write(tmp_path, text), tmp_path, FIGURES, {"vdd": vdd})
    for port, expected in HAND_LOADS.items():
        print(f"{port}: bench {values[NAMES[port]]:.4f} fF, hand {expected:.4f} fF")
        assert close(values[NAMES[port]], expected), port
    assert close(values["bus_cap_ff"], 2.45)


def test_extracted_netlist(tmp_path):
    assert FIXTURE.exists(), f"{FIXTURE} is missing: run `make extract` and copy build/extracted/opwor_tap_1.spice"
    text = FIXTURE.read_text()
    print(f"fixture {FIXTURE.name}: {text.splitlines()[0]}")

    # sum the capacitors on each port
    loads = port_loads(text)
    largest = max(loads[bus] for bus in BUSES)
    print("port sums: " + ", ".join(f"{port} {load:.4f}" for port, load in loads.items()))
    assert largest > 0

    # run the bench on the fixture
    values = run_bench(DECK, FIXTURE, tmp_path, FIGURES)
    for port, load in loads.items():
        assert close(values[NAMES[port]], load), port
    assert close(values["bus_cap_ff"], largest)


ORDERS = {
    "PCLK": [("PCLK", "VSS", "2.2f"), ("EN_N", "VSS", "1.3f")],
    "EN_N": [("PCLK", "VSS", "1.3f"), ("EN_N", "VSS", "2.2f")],
}


@pytest.mark.parametrize("heaviest", list(ORDERS))
def test_largest_in_either_order(tmp_path, heaviest):
    capacitors = ORDERS[heaviest] + [("CK", "VDD", "0.4f"), ("RD", "VSS", "0.5f"),
                                     ("HCLR_N", "VSS", "0.6f"), ("RST_N", "VDD", "0.7f")]
    print(f"{heaviest} carries 2.2 fF")

    # run and check the pick
    values = run_bench(DECK, write(tmp_path, tap_netlist(capacitors)), tmp_path, FIGURES)
    assert close(values[NAMES[heaviest]], 2.2)
    assert close(values["bus_cap_ff"], 2.2)


@pytest.mark.parametrize("load, over", [(3.05, True), (2.95, False)])
def test_limit_edge(tmp_path, load, over):
    bar = limit()
    rest = round(load - 2 * 1.24, 3)
    capacitors = [("CK", "PCLK", "1.24f"), ("CK", "RD", "1.24f"), ("CK", "VSS", f"{rest}f")]
    print(f"CK carries {load} fF against a limit of {bar} fF")

    # run and judge against the limit
    values = run_bench(DECK, write(tmp_path, tap_netlist(capacitors)), tmp_path, FIGURES)
    assert close(values["bus_cap_ff"], load)
    assert (values["bus_cap_ff"] > bar) is over


def test_negative_load_not_hidden(tmp_path):
    capacitors = [("PCLK", "VSS", "-5f"), ("CK", "VSS", "1f")]
    print("PCLK carries -5 fF")

    # run and check the magnitude wins
    values = run_bench(DECK, write(tmp_path, tap_netlist(capacitors)), tmp_path, FIGURES)
    assert close(values["cap_pclk_ff"], -5.0)
    assert close(values["bus_cap_ff"], 5.0)
    assert values["bus_cap_ff"] > limit()


BROKEN = {
    "no subckt": "* nothing here\n",
    "other subckt": tap_netlist([("CK", "VSS", "1f")], name="opwor_tap_2"),
    "too few nodes": tap_netlist([("CK", "VSS", "1f")]).replace("C0 CK VSS 1f", "C0 CK"),
    "garbled value": tap_netlist([("CK", "PCLK", "1.2xq-15")]),
}


@pytest.mark.parametrize("case", list(BROKEN))
def test_broken_netlist_fails(tmp_path, case):
    print(f"broken netlist: {case}")
    with pytest.raises(BenchError) as error:
        run_bench(DECK, write(tmp_path, BROKEN[case]), tmp_path, FIGURES)
    print(f"raised: {str(error.value).splitlines()[0]}")


def test_absent_netlist_fails(tmp_path):
    print("netlist file absent")
    with pytest.raises(BenchError):
        run_bench(DECK, tmp_path / "absent.spice", tmp_path, FIGURES)


@pytest.mark.parametrize("text", [
    "cap_ck_ff = 1.0\n",
    "bus_cap_ff = failed\n",
    "bus_cap_ff = nan\n",
    "bus_cap_ff =\n",
])
def test_parser_raises(text):
    print(f"parse {text!r}")
    with pytest.raises(BenchError):
        figure(text, "bus_cap_ff")


def test_parser_reads_measure_line():
    text = "bus_cap_ff          =  2.74862e+00\nq_ck  =  -3.29762e-15 from=  2.05e-09 to=  2.4e-09\n"
    print(f"parse {text!r}")
    assert figure(text, "bus_cap_ff") == 2.74862
    assert figure(text, "q_ck") == -3.29762e-15


def test_fixture_matches_extraction():
    built = ROOT / "build" / "extracted" / "opwor_tap_1.spice"
    assert built.exists(), f"{built} is missing: run `make extract` first"
    kept = FIXTURE.read_text().split("\n", 1)[1]
    print(f"fixture: comparing with {built}")
    assert kept == built.read_text(), "the tap's extraction changed: copy it into the fixture again"


def cut_deck(folder, periods, guarded=True):
    text = DECK.read_text()
    if not guarded:
        text = re.sub(r"^\.meas tran reach .*\n", "", text.replace("+0*reach", ""), flags=re.MULTILINE)
        assert "reach" not in text.split("* convert to fF", 1)[1]
    full = ".tran 1p {8*tw} 0 5p"
    assert text.count(full) == 1, "the tap deck's transient changed"
    path = Path(folder) / f"tap_{periods}.sp"
    path.write_text(text.replace(full, f".tran 1p {{{periods}*tw}} 0 5p"))
    return path


@pytest.mark.parametrize("periods", ["6.5", "7.2"])
def test_cut_short_fails(tmp_path, periods):
    deck = cut_deck(tmp_path, periods)
    print(f"tap deck cut to {periods} periods: {deck.name}")

    # run through the bench runner
    with pytest.raises(BenchError) as error:
        run_bench(deck, FIXTURE, tmp_path / "bench", FIGURES)
    print(f"raised: {str(error.value).splitlines()[0]}")

    # run the deck text as signoff does, without the bench runner
    plain = tmp_path / "plain"
    plain.mkdir()
    (plain / ".spiceinit").write_text("set num_threads=1\n")
    lines = ["* cut tap deck", ".param vdd=1.2", f".include {FIXTURE}", f".include {deck}", ".end"]
    (plain / "run.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=plain, capture_output=True, text=True, timeout=60)
    printed = re.findall(r"^\s*rail_vss_ff\s*=\s*(\S*)", result.stdout + "\n" + result.stderr, re.MULTILINE)
    print(f"plain ngspice: rail_vss_ff = {printed}")
    assert printed == ["failed"]


def test_cut_short_unguarded_fails(tmp_path):
    deck = cut_deck(tmp_path, "6.5", guarded=False)
    print(f"tap deck without its probe, cut to 6.5 periods: {deck.name}")

    # run and expect the empty window to fail it
    with pytest.raises(BenchError, match="q_vss") as error:
        run_bench(deck, FIXTURE, tmp_path, FIGURES)
    print(f"raised: {error.value}")
