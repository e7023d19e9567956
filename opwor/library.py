"""The library's cell list and cell sources."""

import sys
import tomllib
from pathlib import Path

from opwor.template import ROOT

CONFIG = Path("signoff/opwor.toml")

# The sources that every cell folder holds, by kind.
SOURCES = {
    "layout": "layout.py",
    "schematic": "{cell}.spice",
    "model": "model.v",
    "char": "char.toml",
}


class LibraryError(Exception):
    pass


def config(path=CONFIG, root=ROOT):
    """The signoff configuration, as TOML."""
    path = Path(root) / path
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise LibraryError(f"{path}: not found") from None
    except tomllib.TOMLDecodeError as error:
        raise LibraryError(f"{path}: cannot be read as TOML ({error})") from None


def cells(path=CONFIG, root=ROOT):
    """The cells that [library] lists, in order."""
    library = config(path, root).get("library")
    names = library.get("cells") if isinstance(library, dict) else None
    if not isinstance(names, list) or not names or not all(isinstance(name, str) for name in names):
        raise LibraryError(f"{Path(root) / path}: [library] cells is missing or not a list of names")
    return names


def source(cell, kind, root=ROOT):
    """Path of one source of a cell; a missing one fails, naming the file and the cell."""
    path = Path(root) / "cells" / cell / SOURCES[kind].format(cell=cell)
    if not path.is_file():
        raise LibraryError(f"{cell}: {kind} {path.relative_to(root)} is missing")
    return path


def main(argv):
    if argv[1:] != ["cells"]:
        print("usage: python -m opwor.library cells", file=sys.stderr)
        return 2
    try:
        print(" ".join(cells()))
    except LibraryError as error:
        print(f"library: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
