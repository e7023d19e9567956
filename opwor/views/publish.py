"""Copy the built views over the committed ones."""

import argparse
import shutil
import sys
from pathlib import Path

from opwor import library
from opwor.template import ROOT


def committed(root=ROOT):
    """The committed views that signoff/opwor.toml names: LEF and Verilog of each listed cell, Liberty of each corner."""
    data = library.config(root=root)
    names = library.cells(root=root)
    section = data["library"]
    patterns = section.get("lef", [])
    patterns = [patterns] if isinstance(patterns, str) else list(patterns)
    patterns.append(section.get("verilog", ""))

    # expand each pattern for every cell
    paths = []
    for pattern in patterns:
        if not pattern:
            continue
        for name in names if "{cell}" in pattern else [None]:
            paths.append(pattern.format(cell=name) if name else pattern)
    for corner in data.get("corner", []):
        libs = corner.get("lib", [])
        paths += [libs] if isinstance(libs, str) else libs

    # refuse anything that is not a plain view path
    for path in paths:
        if "*" in path or "$" in path or Path(path).is_absolute() or ".." in Path(path).parts:
            raise library.LibraryError(f"view {path!r} in signoff/opwor.toml is not a plain path in the project")
    return list(dict.fromkeys(paths))


def publish(root=ROOT, build="build"):
    """Copy build/PATH to PATH for every committed view; nothing is copied unless all are built."""
    root = Path(root)
    pairs = [(root / build / path, root / path) for path in committed(root)]
    missing = [str(source.relative_to(root)) for source, _ in pairs if not source.is_file()]
    if missing:
        raise library.LibraryError(f"not built: {', '.join(missing)}; run make lef lib verilog first")

    # copy
    for source, target in pairs:
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(source, target)
        print(f"views: {source.relative_to(root)} -> {target.relative_to(root)}", flush=True)
    return [target for _, target in pairs]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m opwor.views.publish")
    parser.add_argument("--root", default=str(ROOT))
    args = parser.parse_args(argv)
    try:
        publish(args.root)
    except library.LibraryError as error:
        raise SystemExit(f"views: {error}")


if __name__ == "__main__":
    sys.exit(main())
