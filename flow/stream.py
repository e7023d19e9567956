"""Stream the routed block to GDS with every slice's layout."""

import argparse
import os
import re
import sys
from pathlib import Path

import klayout.db as db


class StreamError(Exception):
    pass


def components(def_path):
    """Names of the cells that the DEF places."""
    text = Path(def_path).read_text()
    section = re.search(r"^COMPONENTS\s+\d+\s*;(.*?)^END COMPONENTS", text, re.S | re.M)
    if not section:
        raise StreamError(f"{def_path}: no COMPONENTS section")
    return sorted(set(re.findall(r"^\s*-\s+\S+\s+(\S+)", section.group(1), re.M)))


def stream(def_path, out, lefs, gds_dir, map_file):
    for path in [def_path, map_file, *lefs]:
        if not Path(path).is_file():
            raise StreamError(f"{path} is missing")

    # find each placed slice's layout
    layouts = []
    for cell in components(def_path):
        gds = Path(gds_dir) / f"{cell}.gds"
        if not gds.is_file():
            raise StreamError(f"{def_path} places {cell}, and {gds} is missing")
        layouts.append(str(gds))

    # read the DEF with the slices' layouts in place of their abstracts
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = str(Path(map_file).resolve())
    config.lef_files = [str(Path(path).resolve()) for path in lefs]
    config.read_lef_with_def = False
    config.macro_resolution_mode = 2
    config.macro_layout_files = [str(Path(path).resolve()) for path in layouts]
    layout = db.Layout()
    layout.read(str(def_path), options)

    # check that each slice came from its GDS
    tops = layout.top_cells()
    if len(tops) != 1:
        raise StreamError(f"{def_path}: {len(tops)} top cells after reading")
    top = tops[0]
    for cell in components(def_path):
        index = layout.cell_by_name(cell)
        if index is None or layout.cell(index).is_empty():
            raise StreamError(f"{cell}: no layout was merged in")

    # write
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    print(f"stream: wrote {out} ({top.name}, {len(layouts)} slices merged)")


def main(argv):
    parser = argparse.ArgumentParser(prog="python flow/stream.py")
    parser.add_argument("--def", dest="def_path", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--lef", action="append", default=[])
    parser.add_argument("--gds-dir", default="build/gds")
    parser.add_argument("--map", dest="map_file")
    args = parser.parse_args(argv[1:])

    map_file = args.map_file
    if not map_file:
        if not os.environ.get("FLOW_HOME"):
            print("stream: FLOW_HOME is not set", file=sys.stderr)
            return 1
        map_file = Path(os.environ["FLOW_HOME"]) / "platforms/ihp-sg13g2/sg13g2.map"
    try:
        stream(args.def_path, args.out, args.lef, args.gds_dir, map_file)
    except StreamError as error:
        print(f"stream: {error}", file=sys.stderr)
        Path(args.out).unlink(missing_ok=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
