"""Sizing sweeps of the wide gates."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from opwor.char import corners
from opwor.char.runner import RunError, ngspice, spiceinit
from opwor.proof.run import header_text
from opwor.template import ROOT

DRIVER = ROOT / "build" / "study" / "extracted" / "sg13g2_buf_1.spice"
OUT = ROOT / "build" / "sizing"

# A sweep deck runs for minutes, so its hang guard is longer than a bench's.
TIMEOUT_S = 3600


class SizingError(Exception):
    pass


def body(path):
    """The deck without its title line and closing .end."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise SizingError(f"{path} is missing") from None
    if not lines or not lines[0].startswith("*"):
        raise SizingError(f"{path} does not begin with a title line")
    lines = lines[1:]
    while lines and lines[-1].strip().lower() in ("", ".end"):
        lines.pop()
    return "\n".join(lines) + "\n"


def own_corners(deck):
    """Whether the deck loads its own models, as one that also runs the skewed corners must."""
    return any(line.strip().lower().startswith(".lib") for line in Path(deck).read_text().splitlines())


def run(cell, deck, corner, pdk_root):
    """One corner of a sweep, or a deck with its own corners, in its own folder; returns the printed sweep lines."""
    name = corner.name if corner else "own"
    folder = OUT / cell / deck.stem / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(corners.osdi_lines(pdk_root)))

    # header and driver, then the deck; a deck with its own corners finds the build folder from here
    if corner:
        text = f"* {cell} {deck.stem} at {name}\n" + header_text(corner, pdk_root)
        text += f'.include "{DRIVER}"\n' + body(deck) + ".end\n"
    else:
        text = Path(deck).read_text().replace("../../build/", f"{ROOT / 'build'}/")
    (folder / "deck.sp").write_text(text)
    print(f"sizing: {cell} {deck.stem} at {name} in {folder}", flush=True)
    try:
        output = ngspice(folder, "deck.sp", f"{deck.stem} {name}", timeout=TIMEOUT_S)
    except RunError as error:
        raise SizingError(f"{error}; see {folder / 'deck.out'}") from None
    lines = [line for line in output.splitlines() if line.startswith("point ")]
    if not lines:
        raise SizingError(f"{deck} printed no sweep point at {name}")
    blank = [line for line in lines if line.split()[-1] in ("", "=")]
    if blank:
        raise SizingError(f"{deck} at {name}: a measure failed in {blank[0]!r}")
    (folder / "points.txt").write_text("\n".join(lines) + "\n")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m opwor.sizing")
    parser.add_argument("cell")
    parser.add_argument("--deck", default="sizing")
    parser.add_argument("--corner", nargs="+", default=["tt", "ss"], help="ignored by a deck that sets its own corners")
    args = parser.parse_args(argv)

    try:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise SizingError("PDK_ROOT is not set")
        if not DRIVER.is_file():
            raise SizingError(f"{DRIVER} is missing; run make study first, which extracts the kit's driver")
        deck = ROOT / "cells" / args.cell / f"{args.deck}.sp"
        known = corners.load()
        chosen = [known[name] for name in args.corner if name in known]
        if len(chosen) != len(args.corner):
            raise SizingError(f"corners {args.corner} are not all in {corners.LIMITS.name}")

        if not deck.is_file():
            raise SizingError(f"{deck} is missing")
        if own_corners(deck):
            chosen = [None]

        # run the corners at once
        with ThreadPoolExecutor(max_workers=len(chosen)) as pool:
            results = list(pool.map(lambda corner: run(args.cell, deck, corner, pdk_root), chosen))
    except (SizingError, corners.CornerError) as error:
        print(f"sizing: {error}", file=sys.stderr, flush=True)
        return 1

    # print every point of every corner
    for corner, lines in zip(chosen, results):
        for line in lines:
            print(f"{corner.name if corner else 'own'} {line}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
