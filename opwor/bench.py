"""Bench runner."""

import math
import re
from pathlib import Path

from opwor.char.runner import RunError, fatal_lines, ngspice

# match a figure and its window
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)(.*)$")
WINDOW = re.compile(r"\b(from|to)=\s*(\S*)")

# match a printed number
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class BenchError(Exception):
    pass


def printed(text):
    """Each 'name = value' line of the output as its name, value and the rest of the line."""
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            yield match[1], match[2], match[3]


def number(raw):
    """The value of raw if it is a finite number as ngspice prints it, else None."""
    if not NUMBER.fullmatch(raw):
        return None
    value = float(raw)
    return value if math.isfinite(value) else None


def same(first, second):
    if first == second:
        return True
    return number(first) is not None and number(first) == number(second)


def parse_figures(text):
    """The printed value of each figure; a figure printed twice with different values fails."""
    found = {}
    for name, raw, _ in printed(text):
        if name in found and not same(found[name], raw):
            raise BenchError(f"figure {name} is printed twice, as {found[name]!r} and {raw!r}")
        found.setdefault(name, raw)
    return found


def check(text):
    """Fail on any ngspice error, failed measure or measure window outside the run."""
    fatal = fatal_lines(text)
    if fatal:
        raise BenchError(f"ngspice reported {fatal[0]!r}")

    # check every measure, asked for or not
    for name, raw, rest in printed(text):
        if raw.lower() == "failed":
            raise BenchError(f"measure {name} failed")
        for edge, value in WINDOW.findall(rest):
            if number(value) is None:
                raise BenchError(f"measure {name} has {edge}= {value!r}, outside the run")


def figures(text, names):
    check(text)
    found = parse_figures(text)

    # read each figure as a finite number
    values = {}
    for name in names:
        if name not in found:
            raise BenchError(f"figure {name} is missing from the bench output")
        values[name] = number(found[name])
        if values[name] is None:
            raise BenchError(f"figure {name} has no finite number: {found[name]!r}")
    return values


def figure(text, name):
    return figures(text, [name])[name]


def wrap(deck, netlist, folder, params=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    params = {"vdd": 1.2} if params is None else params

    # write the run deck
    lines = [f"* {Path(deck).stem} bench, run by opwor.bench"]
    lines += [f".param {name}={value}" for name, value in params.items()]
    lines += [f".include {Path(netlist).resolve()}", f".include {Path(deck).resolve()}", ".end"]
    run = folder / "run.sp"
    run.write_text("\n".join(lines) + "\n")

    # keep ngspice on one thread
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    return run


def run_ngspice(run, timeout=60):
    run = Path(run)
    log = run.parent / "run.out"
    log.unlink(missing_ok=True)
    print(f"bench: ngspice -b {run.name} in {run.parent}", flush=True)

    # run, keeping the output as run.out whatever the outcome
    try:
        return ngspice(run.parent, run.name, "bench", timeout=timeout)
    except RunError as error:
        raise BenchError(f"{error}; see {log}") from None
    finally:
        written = run.parent / "deck.out"
        if written.exists():
            written.replace(log)


def run_bench(deck, netlist, folder, names, params=None):
    output = run_ngspice(wrap(deck, netlist, folder, params))
    values = figures(output, names)
    print("bench: " + ", ".join(f"{name} = {value:.5g}" for name, value in values.items()), flush=True)
    return values
