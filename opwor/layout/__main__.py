"""Write the GDS of one or more slices."""

import argparse
import importlib.util
import sys
import traceback
from pathlib import Path

from opwor import library
from opwor import template as slice_template
from opwor.template import ROOT


class RecipeError(Exception):
    pass


def fault(path, shown, error):
    """One line for an error raised in a recipe: the recipe's last line in the traceback, the type and the message."""
    line = None
    for frame in traceback.extract_tb(error.__traceback__):
        if Path(frame.filename).resolve() == path.resolve():
            line = frame.lineno
    place = f"{shown}:{line}" if line else str(shown)
    return RecipeError(f"{place}: {type(error).__name__}: {error}")


def build(cell, template):
    """The canvas of one cell; a fault in its recipe becomes one line with the recipe's path and line."""
    try:
        path = library.source(cell, "layout")
    except library.LibraryError as error:
        raise RecipeError(str(error)) from None
    shown = path.relative_to(ROOT)

    # load the recipe
    spec = importlib.util.spec_from_file_location(f"opwor_cells_{cell}", path)
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
    except SyntaxError as error:
        raise RecipeError(f"{shown}:{error.lineno}: {error.msg}") from None
    except Exception as error:
        raise fault(path, shown, error) from None

    # draw it
    if not hasattr(module, "build"):
        raise RecipeError(f"{shown}: no build(template) function")
    try:
        return module.build(template)
    except Exception as error:
        raise fault(path, shown, error) from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m opwor.layout")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("--template", default=str(slice_template.DEFAULT))
    args = parser.parse_args(argv)

    template = slice_template.load_or_exit(args.template)

    # draw every cell, then report the ones that failed
    failed = []
    for cell in args.cells:
        output = Path(args.out) / f"{cell}.gds"
        output.unlink(missing_ok=True)
        try:
            canvas = build(cell, template)
        except RecipeError as error:
            print(f"layout: {cell}: {error}", file=sys.stderr, flush=True)
            failed.append(cell)
            continue
        path = canvas.write(output)
        print(f"layout: wrote {path}", flush=True)
    if failed:
        raise SystemExit(1)


if __name__ == "__main__":
    sys.exit(main())
