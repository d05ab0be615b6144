"""Figures of every corner of a finished crossings run, as the record doc/crossings.csv."""
import csv
import json
import math
import sys
import tomllib
from pathlib import Path

from meas.netlist import simulated

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
CORNER_KEYS = ("process", "vdd", "temp", "res", "cap", "hbt")
VERDICTS = ("PASS", "OPEN", "FAIL")
NOT_MEASURED = "not measured"


class CrossingsError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise CrossingsError(f"{path}: missing")
    text = path.read_text()
    if not text.strip():
        raise CrossingsError(f"{path}: empty")
    return text


def read_config(path):
    """Corners and rows of the crossings configuration, rows in its order."""
    try:
        data = tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise CrossingsError(f"{path}: not TOML ({error})") from None
    corners = {}
    for corner in data.get("corner", []):
        name = corner.get("name")
        if not name or name in corners:
            raise CrossingsError(f"{path}: a corner is unnamed or given twice")
        for key in ("process", "vdd", "temp"):
            if key not in corner:
                raise CrossingsError(f"{path}: corner {name} has no {key}")
        # a passive or HBT corner left out is the kit's typical one
        corners[name] = {key: corner.get(key, "typ") for key in CORNER_KEYS}
    if not corners:
        raise CrossingsError(f"{path}: no corners")

    rows = {}
    for spec in data.get("spec", []):
        name, figure = spec.get("name"), spec.get("figure", "")
        if not name or name in rows or "." not in figure:
            raise CrossingsError(f"{path}: row {name!r} is unnamed, given twice or has no BENCH.NAME figure")
        where = spec.get("corners", list(corners))
        unknown = [corner for corner in where if corner not in corners]
        if unknown:
            raise CrossingsError(f"{path}: row {name} names unknown corners {', '.join(unknown)}")
        rows[name] = {"figure": figure, "bench": figure.split(".")[0], "unit": spec.get("unit", ""),
                      "corners": list(where)}
    if not rows:
        raise CrossingsError(f"{path}: no rows")
    return corners, rows


def read_values(path, corners, rows):
    """Value of every row at every corner it runs at, None where the run measured nothing."""
    lines = list(csv.reader(read_text(path).splitlines()))
    if lines[0] != VALUES_HEADER:
        raise CrossingsError(f"{path}: header is {lines[0]}, expected {VALUES_HEADER}")
    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        what = f"{path}, line {number}"
        if len(fields) != len(VALUES_HEADER):
            raise CrossingsError(f"{what}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
        row, corner, text, unit = (field.strip() for field in fields[:4])
        if row not in rows:
            raise CrossingsError(f"{what}: row {row!r} is not in the configuration")
        if corner not in rows[row]["corners"]:
            raise CrossingsError(f"{what}: {row} at {corner!r}, which is not one of its corners")
        if (row, corner) in values:
            raise CrossingsError(f"{what}: {row} at {corner} given twice")
        if unit != rows[row]["unit"]:
            raise CrossingsError(f"{what}: unit {unit!r} of {row}, expected {rows[row]['unit']!r}")
        value = None
        if text:
            try:
                value = float(text)
            except ValueError:
                raise CrossingsError(f"{what}: {row} at {corner} is {text!r}, not a number") from None
            if not math.isfinite(value):
                raise CrossingsError(f"{what}: {row} at {corner} is {text!r}, not a number")
        values[row, corner] = value

    missing = [f"{row} at {corner}" for row, spec in rows.items() for corner in spec["corners"]
               if (row, corner) not in values]
    if missing:
        raise CrossingsError(f"{path}: no line for {', '.join(missing)}")
    return values


def read_report(path):
    try:
        report = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise CrossingsError(f"{path}: not JSON ({error})") from None
    if not isinstance(report, dict) or report.get("verdict") not in VERDICTS or not isinstance(report.get("checks"), dict):
        raise CrossingsError(f"{path}: no verdict of a whole run, or no checks")
    return report


def failed_items(report):
    found = []
    for check, result in report["checks"].items():
        for item in result.get("items", []) if isinstance(result, dict) else []:
            if item.get("status") in ("fail", "error"):
                found.append(f"{check} {item.get('name')} ({item.get('status')}): {item.get('text')}")
    return found


def netlists(folder, rows):
    """How the blocks were simulated, the same in every run folder of the record."""
    found = {}
    for row, spec in rows.items():
        for corner in spec["corners"]:
            cells = Path(folder) / "spec" / spec["bench"] / corner / "cells.spice"
            found.setdefault(simulated(read_text(cells)), []).append(str(cells))
    if len(found) != 1:
        raise CrossingsError(f"{folder}: the runs simulate different netlists ({', '.join(sorted(found))})")
    return next(iter(found))


def ordered(corners, rows):
    # rows run at every corner come first, each group in the configuration's order
    return sorted(rows, key=lambda row: len(rows[row]["corners"]) != len(corners))


def number(value):
    return f"{value:g}"


def record(folder, config, corners, rows, values, verdict, failed, simulated_as):
    columns = ordered(corners, rows)
    lines = [f"# generated by make crossings (python3 -m meas.crossings) from signoff run {config}, "
             f"which ended SIGNOFF {verdict}, {simulated_as} netlists, run in {folder}",
             "# figures: " + ", ".join(f"{row} is {rows[row]['figure']} in {rows[row]['unit']}" for row in columns),
             "# an empty field is a row that does not run at that corner"]
    lines += [f"# failed: {item}" for item in failed]
    table = [["corner", *CORNER_KEYS, *columns]]
    for name, corner in corners.items():
        fields = [name, corner["process"], number(corner["vdd"]), number(corner["temp"]),
                  corner["res"], corner["cap"], corner["hbt"]]
        for row in columns:
            if (row, name) not in values:
                fields.append("")
            else:
                fields.append(NOT_MEASURED if values[row, name] is None else number(values[row, name]))
        table.append(fields)
    return "\n".join(lines + [",".join(fields) for fields in table]) + "\n"


def window(corners, rows, values, row):
    """Lowest and highest value of a row with their corners, the first corner of equals, or None
    where no corner measured it."""
    measured = [(values[row, name], name) for name in corners if values.get((row, name)) is not None]
    if not measured:
        return None
    return min(measured, key=lambda pair: pair[0]), max(measured, key=lambda pair: pair[0])


def main(argv):
    if len(argv) not in (3, 5) or (len(argv) == 5 and argv[3] != "--record"):
        print("usage: python3 -m meas.crossings RUN_FOLDER CONFIG [--record CSV]", file=sys.stderr)
        return 2
    folder, config = Path(argv[1]), argv[2]
    try:
        corners, rows = read_config(config)
        values = read_values(folder / "spec" / "values.csv", corners, rows)
        report = read_report(folder / "report.json")
        simulated_as = netlists(folder, rows)
        text = record(folder, config, corners, rows, values, report["verdict"], failed_items(report), simulated_as)
        windows = {row: window(corners, rows, values, row) for row in ordered(corners, rows)}
    except CrossingsError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1

    if len(argv) == 5:
        Path(argv[4]).parent.mkdir(parents=True, exist_ok=True)
        Path(argv[4]).write_text(text)
    print(f"SIGNOFF {report['verdict']}, {simulated_as} netlists, run in {folder}")
    for row, found in windows.items():
        if found is None:
            print(f"{row}: {NOT_MEASURED}")
            continue
        (low, low_corner), (high, high_corner) = found
        print(f"{row}: {number(low)} ({low_corner}) to {number(high)} {rows[row]['unit']} ({high_corner})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
