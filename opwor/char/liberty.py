"""Liberty writer."""

import argparse
import json
import sys
from pathlib import Path

from opwor.char import corners as corner_table
from opwor.char import deck, units


CHECKS = ("setup_rising", "hold_rising", "recovery_rising", "removal_rising", "non_seq_setup_rising",
          "non_seq_hold_rising", "min_pulse_width")


class LibertyError(Exception):
    pass


def number(value):
    return f"{value:.6g}"


def row(values):
    return ", ".join(number(value) for value in values)


def rows(values):
    body = [f'            "{row(line)}"' for line in values]
    return ", \\\n".join(body) + " \\"


def table(rows, cell):
    lines = [f'          index_1 ("{row(cell["slews"])}");', f'          index_2 ("{row(cell["loads"])}");',
             "          values ( \\"]
    body = [f'            "{row(values)}"' for values in rows]
    lines.append(", \\\n".join(body) + " \\")
    lines.append("          );")
    return "\n".join(lines)


def check(cell, corner, path):
    """Refuse results of another corner or with a value that is no Liberty figure."""
    if cell.get("corner") != corner.name or cell.get("library") != corner.library:
        raise LibertyError(f"{path} is for corner {cell.get('corner')!r}, not {corner.name}")
    if abs(cell.get("vdd", 0) - corner.vdd) > 1e-9 or abs(cell.get("temp", 1e9) - corner.temp) > 1e-9:
        raise LibertyError(f"{path}: supply or temperature differs from corner {corner.name}")
    for name, pin in cell["pins"].items():
        for key in ("rise_capacitance", "fall_capacitance"):
            units.check(pin[key], "capacitance", f"{cell['cell']} {name} {key}")
        slews = pin.get("energy_slews")
        ratioed = cell.get("kind") == "ratioed"
        for energy in pin["energies"]:
            for edge in ("rise", "fall"):
                what = f"{cell['cell']} {name} {edge}_energy"
                values, drawn = energy[f"{edge}_energy"], energy[f"{edge}_drawn"]
                if not slews:
                    units.pin_energy(values, drawn, ratioed, what)
                    continue
                for series in (values, drawn):
                    units.check_shape([series], what, (1, len(slews)))
                for value, supply in zip(values, drawn):
                    units.pin_energy(value, supply, ratioed, what)
    shape = (len(cell["slews"]), len(cell["loads"]))
    for arc in cell["arcs"]:
        for edge in ("rise", "fall"):
            if edge in arc:
                what = f"{cell['cell']} {arc['related']} to {arc['pin']} {edge}"
                units.check_table(arc[edge]["delay"], "time", what, shape)
                units.check_table(arc[edge]["transition"], "time", what, shape)
                units.check_table(arc[edge]["energy"], "energy", what, shape)
    checks = cell.get("constraints")
    if checks:
        size = len(checks["slews"])
        setup = checks["setup_falling_input"]
        units.check_table(setup["measured"], "time", f"{cell['cell']} setup of a falling input", (size, size))
        units.check_table(setup["liberty"], "time", f"{cell['cell']} setup in Liberty", (size, size), clamped=True)
        if any(value < 0 for line in setup["liberty"] for value in line):
            raise LibertyError(f"{cell['cell']}: a setup in Liberty is negative; it must be clamped to 0")
        units.check_table([checks["low_width"]["values"]], "time", f"{cell['cell']} low width", (1, size))
        if any(value <= 0 for value in checks["low_width"]["values"]):
            raise LibertyError(f"{cell['cell']}: a minimum pulse width is not positive")
    for entry in cell.get("checks", []):
        what = f"{cell['cell']} {entry['type']} of {entry['pin']}"
        size = len(cell["constraint_slews"])
        shape = (1, size) if entry["type"] == "min_pulse_width" else (size, size)
        edges = [edge for edge in ("rise", "fall") if edge in entry]
        if not edges or entry["type"] not in CHECKS:
            raise LibertyError(f"{what}: no table, or a timing type that the writer does not know")
        for edge in edges:
            table = [entry[edge]] if entry["type"] == "min_pulse_width" else entry[edge]
            units.check_table(table, "time", f"{what} {edge}", shape, clamped=True)
            if entry["type"] == "min_pulse_width" and any(value <= 0 for value in entry[edge]):
                raise LibertyError(f"{what}: a minimum pulse width is not positive")
    for state in cell["leakage"]:
        units.check(state["value"], "leakage", f"{cell['cell']} leakage {state['when']}")


def render(corner, cells):
    slews = next((cell["slews"] for cell in cells if cell["slews"]), [0.02, 0.1])
    loads = next((cell["loads"] for cell in cells if cell["loads"]), [0.001, 0.01])
    for cell in cells:
        cell.setdefault("constraints", None)
        cell.setdefault("checks", [])
        cell["inputs"] = [port for port in cell["ports"] if port in cell["pins"]]
        values = [state["value"] for state in cell["leakage"]]
        cell["leakage_mean"] = sum(values) / len(values) if values else 0.0
    environment = deck.ENVIRONMENT
    environment.filters["num"] = number
    environment.filters["row"] = row
    template = environment.get_template("liberty.lib.j2")
    return template.render(
        library=corner.library, corner=corner.name, vdd=corner.vdd, temp=corner.temp, slews=slews, loads=loads,
        max_transition=max([cell["slews"][-1] for cell in cells if cell["slews"]] or [1.0]), cells=cells,
        table=table, rows=rows,
        constraint_slews=next((cell["constraints"]["slews"] if cell.get("constraints") else cell["constraint_slews"]
                               for cell in cells if cell.get("constraints") or cell.get("checks")), None),
        energy_slews=next((pin["energy_slews"] for cell in cells for pin in cell["pins"].values()
                           if pin.get("energy_slews")), None),
    )


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m opwor.char.liberty")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", action="append")
    parser.add_argument("--char", default="build/char")
    parser.add_argument("--out", default="build/lib")
    args = parser.parse_args(argv)

    try:
        corners = corner_table.load()
    except corner_table.CornerError as error:
        raise SystemExit(f"liberty: {error}")
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in args.corner or list(corners):
        if name not in corners:
            raise SystemExit(f"liberty: no corner {name}")
        corner = corners[name]
        path = out / f"{corner.library}.lib"
        path.unlink(missing_ok=True)

        # read every cell's results
        cells = []
        for cell in args.cells:
            source = Path(args.char) / name / f"{cell}.json"
            try:
                data = json.loads(source.read_text())
            except FileNotFoundError:
                raise SystemExit(f"liberty: {source} is missing; run make char first")
            except json.JSONDecodeError as error:
                raise SystemExit(f"liberty: {source}: {error}")
            try:
                check(data, corner, source)
            except (LibertyError, units.UnitError, KeyError, TypeError) as error:
                raise SystemExit(f"liberty: {source}: {error}")
            cells.append(data)

        # write atomically
        partial = path.with_suffix(".partial")
        partial.write_text(render(corner, cells))
        partial.replace(path)
        print(f"liberty: wrote {path}", flush=True)


if __name__ == "__main__":
    sys.exit(main())
