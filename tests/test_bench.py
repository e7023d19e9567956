"""Bench runner tests."""

import pytest

from opwor.bench import BenchError, figure, figures, run_bench
from opwor.char import runner

# a deck whose ngspice run ends well but prints a message on stderr
STDERR_DECK = """* stderr message
v1 a 0 1
r1 a 0 1k
.tran 1n 10n
.meas tran level find v(a) at=5n
.control
print v(nosuch)
.endc
"""


@pytest.mark.parametrize("raw", ["2.7e-15", "-3.81451e-15", "1.77636e+00", "2.7", ".5"])
def test_number_accepted(raw):
    print(f"parse {raw!r}")
    assert figure(f"x = {raw}\n", "x") == float(raw)


@pytest.mark.parametrize("raw", ["2.7f", "2_7", "", "failed", "nan", "inf", "-inf", "1e999"])
def test_number_rejected(raw):
    print(f"parse {raw!r}")
    with pytest.raises(BenchError) as error:
        figure(f"x = {raw}\n", "x")
    print(f"raised: {error.value}")


@pytest.mark.parametrize("first, second", [("2.7", "2.7"), ("2.7", "2.70000e+00")])
def test_repeat_equal_accepted(first, second):
    text = f"x = {first}\nx = {second}\n"
    print(f"parse {text!r}")
    assert figure(text, "x") == 2.7


@pytest.mark.parametrize("first, second", [("nan", "2.7"), ("2.7", "nan"), ("2.7", "2.8"), ("2.8", "2.7")])
def test_repeat_unequal_rejected(first, second):
    text = f"x = {first}\nx = {second}\n"
    print(f"parse {text!r}")
    with pytest.raises(BenchError) as error:
        figure(text, "x")
    print(f"raised: {error.value}")


def test_missing_figure_fails():
    text = "cap_ck_ff = 2.7\n"
    print(f"ask bus_cap_ff of {text!r}")
    with pytest.raises(BenchError, match="missing"):
        figures(text, ["cap_ck_ff", "bus_cap_ff"])


def test_error_mid_line_caught():
    text = "bus_cap_ff = 2.7\n    Simulation interrupted due to error!\n"
    print(f"parse {text!r}")
    with pytest.raises(BenchError, match="interrupted"):
        figure(text, "bus_cap_ff")


def test_streams_kept_apart():
    stdout, stderr = "Circuit: * bench title", "Error: unknown subckt: x1 a 0 nosub\n"
    print(f"join {stdout!r} and {stderr!r}")

    # keep the message off the title line
    text = runner.joined(stdout, stderr)
    assert text.splitlines() == [stdout, stderr.strip()]
    assert runner.fatal_lines(text) == [stderr.strip()]
    assert runner.joined("a\n", "b\n") == "a\nb\n"


def test_stderr_message_caught(tmp_path):
    deck = tmp_path / "stderr.sp"
    deck.write_text(STDERR_DECK)
    netlist = tmp_path / "empty.spice"
    netlist.write_text("* no cells\n")
    print("deck prints a figure and a message on stderr")

    # run and expect the message to fail it
    with pytest.raises(BenchError, match="not available") as error:
        run_bench(deck, netlist, tmp_path, ["level"])
    print(f"raised: {error.value}")
    assert "level" in (tmp_path / "run.out").read_text()


def test_window_outside_run_fails():
    text = "q_vss = 0.00000e+00 from= nan to= 6.50000e-09\nrail_vss_ff = 0.00000e+00\ncap_ck_ff = 2.7\n"
    print(f"ask cap_ck_ff of {text!r}")
    with pytest.raises(BenchError, match="q_vss"):
        figures(text, ["cap_ck_ff"])


def test_failed_measure_fails():
    text = "cap_ck_ff = 2.7\nbus_cap_ff = failed\n"
    print(f"ask cap_ck_ff of {text!r}")
    with pytest.raises(BenchError, match="bus_cap_ff"):
        figures(text, ["cap_ck_ff"])


def test_measure_window_read():
    line = "q_ck = -3.29762e-15 from= 2.05000e-09 to= 2.40000e-09\n"
    text = line + line
    print(f"parse {text!r}")
    assert figure(text, "q_ck") == -3.29762e-15
