"""Characterise cells into build/char/CORNER/NAME.json."""

import argparse
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from opwor.char import cell as cell_description
from opwor.char import corners as corner_table
from opwor.char.characterise import Context, characterise
from opwor.char.runner import Pool


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m opwor.char")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", action="append", help="a corner of the specification; default every one")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--out", default="build/char")
    parser.add_argument("--workers", type=int, default=None)
    args = parser.parse_args(argv)

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SystemExit("char: PDK_ROOT is not set")
    try:
        corners = corner_table.load()
    except corner_table.CornerError as error:
        raise SystemExit(f"char: {error}")
    names = args.corner or list(corners)
    unknown = [name for name in names if name not in corners]
    if unknown:
        raise SystemExit(f"char: no corner {', '.join(unknown)} in {corner_table.LIMITS}")

    # read every description first, so a bad one stops the run before any deck
    try:
        cells = [cell_description.load(name) for name in args.cells]
    except cell_description.CellError as error:
        raise SystemExit(f"char: {error}")
    for cell in cells:
        netlist = Path(args.extracted) / f"{cell.name}.spice"
        if not netlist.is_file():
            raise SystemExit(f"char: {cell.name}: {netlist} is missing; run make extract first")

    # remove the old results, so a failure leaves none behind
    out = Path(args.out)
    for name in names:
        for cell in cells:
            (out / name / f"{cell.name}.json").unlink(missing_ok=True)

    # The corners run at once, so that one corner's runs fill the cores that the other's bisections leave idle.
    def corner_run(name):
        corner = corners[name]
        pool = Pool(out / "run" / name, corner_table.osdi_lines(pdk_root), args.workers)
        models = corner.model_lines(pdk_root)
        for cell in cells:
            start = time.monotonic()
            context = Context(cell, corner, str((Path(args.extracted) / f"{cell.name}.spice").resolve()), models, pool)
            try:
                result = characterise(context)
            except Exception as error:
                raise SystemExit(f"char: {cell.name} at {name}: {error}")

            # write atomically
            path = out / name / f"{cell.name}.json"
            path.parent.mkdir(parents=True, exist_ok=True)
            partial = path.with_suffix(".partial")
            partial.write_text(json.dumps(result, indent=1) + "\n")
            partial.replace(path)
            seconds = time.monotonic() - start
            print(f"char: {name} {cell.name}: {result['transients']} transients, "
                  f"{len(result['leakage'])} leakage states, {seconds:.1f} s", flush=True)
        print(f"char: {name}: {pool.count} transients in all", flush=True)
        return pool.count

    with ThreadPoolExecutor(max_workers=len(names)) as executor:
        futures = [executor.submit(corner_run, name) for name in names]
        total = sum(future.result() for future in futures)
    print(f"char: {total} transients over {len(names)} corners", flush=True)


if __name__ == "__main__":
    sys.exit(main())
