"""Datasheet of the Bamvane macro from the last sign-off runs, the model, the crossings record and
the mismatch record."""
import argparse
import csv
import json
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import matplotlib
import numpy

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

PROJECT = Path(__file__).resolve().parents[1]

# python3 doc/datasheet.py puts only doc/ on the path, and meas/ sits beside it
sys.path.insert(0, str(PROJECT))
from meas.mc import statistics  # noqa: E402

MAIN_CONFIG = "signoff/tsd.toml"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VERDICTS = ("PASS", "OPEN", "FAIL")
SETTINGS = ("0", "1")
SETTING_NAMES = {"0": "low", "1": "high"}
MC_SAMPLES = 200
MC_HEADER = ["sample", "trip0_c", "trip1_c"]
SHARES_HEADER = ["block", "share0_c", "share1_c"]
SHARE_TOTALS = ("model_total", "transistors")

MAIN_ROWS = ["trip_125", "trip_145", "hyst_125", "hyst_145", "sigma_125", "sigma_145",
             "supply_current", "shutdown_current", "startup_ramp", "startup_en", "bias_startup"]
TRIP_ROWS = {"0": "trip_125", "1": "trip_145"}
HYST_ROWS = {"0": "hyst_125", "1": "hyst_145"}
LOAD_ROW = "load_shift"
FIGURE_HEADER = ["figure", "limit", "worst", "all runs", "source", "run of the worst", "sign-off status"]

BLOCKS = {
    "pair": "dVBE pair, Q1 and Q2",
    "va_array": "VA array",
    "string_ratio": "rppd string ratio",
    "mirror_ratio": "PMOS mirror ratio",
    "comparator": "comparator offset",
    "model_total": "model, all blocks",
    "quadrature_sum": "blocks in quadrature",
    "transistors": "transistors, 200 seeds",
}

PLOT_SIZE = (6.4, 4.0)
PLOT_DPI = 100
VB_PLOT = "datasheet_vb_va.png"
CORNER_PLOT = "datasheet_corners.png"
MC_PLOT = "datasheet_mc.png"
TRIM_PLOT = "datasheet_trim.png"
TRIM_CODES_RECORD = "doc/trim/codes.csv"
TRIM_SEARCH_RECORD = "doc/trim/search.csv"
TRIM_CODES_HEADER = ["code", "trip0_c", "trip1_c", "shift0_c", "shift1_c"]
TRIM_SEARCH_HEADER = ["run", "code", "trimmed0_c", "trimmed1_c", "trimmed_err0_c", "trimmed_err1_c"]
TRIM_CODES = list(range(-32, 32))
TRIM_ROWS = ("trim_125", "trim_145", "trim_125_mismatch", "trim_145_mismatch")

# each drawn block's configuration, its one row with the RSEL setting of that row, and its picture
DRAWN_BLOCKS = {
    "tsd_core": ("signoff/tsd_core.toml", "trip_125_core", "0", "doc/tsd_core_layout.png"),
    "tsd_bias": ("signoff/tsd_bias.toml", "trip_145_bias", "1", "doc/tsd_bias_layout.png"),
}
BLOCK_TEXT = {
    "tsd_core": "holds the comparator, the PMOS mirror row (MP1, MPC1 and MP2), the rppd string with R1, "
                "the VA array of 16 npn13G2 units, the hysteresis leg with its switch MPHS and the inverter "
                "of HOT that drives it, the power-up hold and the supply-dip detector.",
    "tsd_bias": "holds the dVBE core, with Q1 and Q2 (16 and 64 npn13G2 units) placed common-centroid in "
                "one 10 by 8 array inside a ring of 40 dummy units, the interdigitated MN1 and MN2, the "
                "cascode bias, the start-up circuit and the MIM decoupling of VPB and VPC.",
}

# bench trip, which the leakage benches copy, runs in the drawn blocks' own configurations
LEAKAGE_ROWS = {"0": ("trip_125_leakage", "trip_125_leakage4"), "1": ("trip_145_leakage", "trip_145_leakage4")}
LEAKAGE_CORNERS = ("tt", "fast")
LEAKAGE_STEPS = ("own", "twice", "four times")

CROSSINGS_RECORD = "doc/crossings.csv"
CROSSINGS_COLUMNS = ["corner", "process", "vdd", "temp", "res", "cap", "hbt"]
CROSSINGS_RUN = re.compile(r"from signoff run (\S+), which ended SIGNOFF (\w+), (.+?) netlists, run in (\S+)$")
CROSSINGS_FIGURE = re.compile(r"^(\w+) is (\w+)\.(\w+) in (.+)$")
NOT_MEASURED = "not measured"

PORTS = [
    ("VDD, VSS", "supply", "2.7 to 3.6 V"),
    ("EN", "input", "high runs the macro, low stops every current and holds TSD_N high"),
    ("RSEL", "input", "low selects the 125 C trip, high the 145 C trip"),
    ("TRIM[5:0]", "input", "trim code, two's complement; 0 is the untrimmed macro, a higher code trips hotter"),
    ("TEST", "input", "with RSEL low, high trips the macro at any temperature from -40 C through a test current "
                      "into the string"),
    ("TSD_N", "output", "low while the die is hot, CMOS, rail to rail, at most 2 pF with 1 uA to either rail"),
]


class InputError(Exception):
    pass


@dataclass
class Config:
    path: str
    corners: list
    specs: dict
    # cells simulated from their drawn layout, and those from their schematic alone
    drawn: tuple = ()
    undrawn: tuple = ()
    benches: dict = None
    # netlist files of the [[cell]] entries, each to its cell and "extracted" or "schematic"
    netlists: dict = None


@dataclass
class Line:
    row: str
    where: str
    corner: str
    settings: str
    value: float | None
    unit: str
    source: str


@dataclass
class Figure:
    spec: dict
    lines: list
    worst: Line | None
    status: str


# readers

def read_text(path):
    if not path.is_file():
        raise InputError(f"{path}: missing")
    text = path.read_text()
    if not text.strip():
        raise InputError(f"{path}: empty")
    return text


def read_toml(path):
    try:
        return tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: not TOML ({error})") from None


def read_json(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise InputError(f"{path}: not JSON ({error})") from None


def finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise InputError(f"{what}: {value!r} is not a number")
    return float(value)


def parse_number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise InputError(f"{what}: {text!r} is not a number")
    return value


def read_config(root, relative):
    path = root / relative
    data = read_toml(path)
    includes = data.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    parts = [read_toml(root / include) for include in includes] + [data]

    corners, specs = [], {}
    for part in parts:
        corners += part.get("corner", [])
        for spec in part.get("spec", []):
            name = spec.get("name")
            if not name or name in specs:
                raise InputError(f"{path}: spec {name!r} is unnamed or given twice")
            if "min" not in spec and "max" not in spec:
                raise InputError(f"{path}: spec {name} has no limit")
            specs[name] = spec
    names = [corner.get("name") for corner in corners]
    if not corners or len(set(names)) != len(names) or None in names:
        raise InputError(f"{path}: no corners, or a corner without a name or given twice")
    for corner in corners:
        for key in ("process", "vdd", "temp"):
            if key not in corner:
                raise InputError(f"{path}: corner {corner['name']} has no {key}")
    library = data.get("library", {})
    cells = {cell.get("name"): cell for cell in data.get("cell", [])}
    drawn, undrawn, netlists = [], [], {}
    for name in library.get("cells", []):
        entry = cells.get(name, {})
        layout = entry.get("layout", library.get("layout", ""))
        (drawn if layout else undrawn).append(name)
        schematic = entry.get("schematic", library.get("schematic", ""))
        for kind, pattern in (("extracted", entry.get("extracted", "")), ("schematic", schematic)):
            if pattern:
                netlists[pattern.replace("{cell}", name)] = (name, kind)
    benches = {bench.get("name"): bench for bench in data.get("bench", [])}
    return Config(relative, corners, specs, tuple(drawn), tuple(undrawn), benches, netlists)


def blocks_text(extracted, schematic):
    """How a run holds the blocks, as "tsd_bias and tsd_core extracted" or
    "tsd_core extracted, tsd_bias schematic"."""
    parts = [f"{' and '.join(sorted(names))} {kind}"
             for names, kind in ((extracted, "extracted"), (schematic, "schematic")) if names]
    return ", ".join(parts)


def main_sources(config):
    # signoff writes "configured" for a run on the netlists that the [[cell]] entries name
    return {"schematic": "schematic", "configured": blocks_text(config.drawn, config.undrawn)}


def block_sources(root, config, row, main):
    """Sources of a drawn block's own row: its extraction, and the other blocks as its bench deck
    includes them, matched against the netlists that the main configuration names."""
    bench = config.benches.get(config.specs[row].get("figure", "").split(".")[0]) or {}
    if "deck" not in bench:
        raise InputError(f"{root / config.path}: row {row} has no bench with a deck")
    deck = root / bench["deck"]
    found = {}
    for line in read_text(deck).splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".include":
            cell = main.netlists.get(words[1].strip("'\""))
            if cell:
                found[cell[0]] = cell[1]
    own = [name for name in main.drawn + main.undrawn if name in config.drawn]
    others = [name for name in main.drawn + main.undrawn if name not in own]
    if not own:
        raise InputError(f"{root / config.path}: draws no block of {main.path}")
    missing = [name for name in others if name not in found]
    if missing:
        raise InputError(f"{deck}: includes no netlist of {', '.join(missing)}")
    extracted = own + [name for name in others if found[name] == "extracted"]
    schematic = [name for name in others if found[name] == "schematic"]
    return {"schematic": "schematic", "layout": blocks_text(extracted, schematic)}


def read_values(path, config, sources):
    rows = list(csv.reader(read_text(path).splitlines()))
    if rows[0] != VALUES_HEADER:
        raise InputError(f"{path}: header is {rows[0]}, expected {VALUES_HEADER}")
    if len(rows) < 2:
        raise InputError(f"{path}: no values")
    corners = {corner["name"] for corner in config.corners}

    lines, seen = {}, set()
    for number, fields in enumerate(rows[1:], start=2):
        what = f"{path}, line {number}"
        if len(fields) != len(VALUES_HEADER):
            raise InputError(f"{what}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
        row, where, text, unit, netlist = (field.strip() for field in fields)
        if row not in config.specs:
            raise InputError(f"{what}: row {row!r} is not in {config.path}")
        # a statistic row reads "tt, sigma of 30 samples"
        head, _, statistic = where.partition(",")
        corner, _, settings = head.partition(" ")
        settings = " ".join(part for part in (settings.strip(), statistic.strip()) if part)
        if corner not in corners:
            raise InputError(f"{what}: {where!r} names no corner of {config.path}")
        if (row, where) in seen:
            raise InputError(f"{what}: {row} at {where} given twice")
        seen.add((row, where))
        if unit != config.specs[row].get("unit", ""):
            raise InputError(f"{what}: unit {unit!r} of {row}, expected {config.specs[row].get('unit', '')!r}")
        if netlist not in sources:
            raise InputError(f"{what}: netlist {netlist!r}, expected one of {', '.join(sources)}")
        value = parse_number(text, f"{what}, {row} at {where}") if text else None
        lines.setdefault(row, []).append(
            Line(row, where, corner, settings.strip(), value, unit, sources[netlist]))
    return lines


def read_table(path, config):
    """Status of each row as the sign-off printed it, in the configuration's order."""
    body = [line.strip() for line in read_text(path).splitlines() if line.strip()]
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in body]
    if len(cells) < 2 or cells[0] != TABLE_HEADER:
        raise InputError(f"{path}: no table with the columns {', '.join(TABLE_HEADER)}")
    rows = cells[2:]
    if len(rows) != len(config.specs):
        printed = {fields[0] for fields in rows}
        missing = [name for name, spec in config.specs.items() if spec.get("about", name) not in printed]
        raise InputError(f"{path}: {len(rows)} rows, but {config.path} has {len(config.specs)}"
                         + (f" (not in the table: {', '.join(missing)})" if missing else ""))

    table = {}
    for fields, (name, spec) in zip(rows, config.specs.items()):
        if len(fields) != len(TABLE_HEADER) or fields[0] != spec.get("about", name):
            raise InputError(f"{path}: row {fields[0]!r} does not match {name} of {config.path}")
        table[name] = dict(zip(TABLE_HEADER, fields))
    return table


def read_report(path):
    report = read_json(path)
    if not isinstance(report, dict):
        raise InputError(f"{path}: not a sign-off report")
    for key, kind in (("verdict", str), ("figures", dict), ("checks", dict)):
        if not isinstance(report.get(key), kind):
            raise InputError(f"{path}: no {key}")
    if report["verdict"] not in VERDICTS:
        raise InputError(f"{path}: verdict {report['verdict']!r} is not one of a whole run")
    for name, value in report["figures"].items():
        finite(value, f"{path}, figure {name}")
    return report


def read_model(path, corner):
    data = read_json(path)
    what = str(path)
    if not isinstance(data, dict):
        raise InputError(f"{what}: not a model record")
    if data.get("corner") != corner:
        raise InputError(f"{what}: corner {data.get('corner')!r}, expected {corner}")

    def series(values, name):
        if not isinstance(values, list) or len(values) < 2:
            raise InputError(f"{what}: {name} is not a list of values")
        return [finite(value, f"{what}, {name}") for value in values]

    def pair(name):
        values = data.get(name)
        if not isinstance(values, dict) or sorted(values) != list(SETTINGS):
            raise InputError(f"{what}: {name} needs the settings 0 and 1")
        return {setting: finite(values[setting], f"{what}, {name}") for setting in SETTINGS}

    temperature = series(data.get("temperature_c"), "temperature_c")
    if any(later <= earlier for earlier, later in zip(temperature, temperature[1:])):
        raise InputError(f"{what}: temperature_c does not rise")
    model = {"temperature_c": temperature, "va_v": series(data.get("va_v"), "va_v"), "vb_v": {}}
    vb = data.get("vb_v")
    if not isinstance(vb, dict) or sorted(vb) != list(SETTINGS):
        raise InputError(f"{what}: vb_v needs the settings 0 and 1")
    for setting in SETTINGS:
        states = vb[setting] if isinstance(vb[setting], dict) else {}
        model["vb_v"][setting] = {state: series(states.get(state), f"vb_v {setting} {state}")
                                  for state in ("released", "tripped")}
    lengths = {len(model["va_v"])} | {len(curve) for states in model["vb_v"].values() for curve in states.values()}
    if lengths != {len(temperature)}:
        raise InputError(f"{what}: the curves and temperature_c differ in length")
    for name in ("trip_c", "release_c", "transistor_trip_c", "noise_c"):
        model[name] = pair(name)
    for name in ("vos_v", "noise_input_uv"):
        model[name] = finite(data.get(name), f"{what}, {name}")
    return model


def read_models(folder, config):
    if not folder.is_dir():
        raise InputError(f"{folder / 'tt' / 'model.json'}: missing, the model bench has not run")
    known = [corner["name"] for corner in config.corners]
    found = {entry.name for entry in folder.iterdir() if entry.is_dir()}
    if "tt" not in found:
        raise InputError(f"{folder / 'tt' / 'model.json'}: missing, the model bench has not run at tt")
    return {name: read_model(folder / name / "model.json", name) for name in known if name in found}


def split_record(path):
    """The comment lines, which come first, and the data rows of a CSV record."""
    comments, rows = [], []
    for line in read_text(path).splitlines():
        if line.startswith("#"):
            if rows:
                raise InputError(f"{path}: comment after the data")
            comments.append(line.lstrip("#").strip())
        elif line.strip():
            rows.append(next(csv.reader([line])))
    return comments, rows


def read_record(path, header):
    """Comment lines and data rows of a CSV record written by make mc."""
    comments, rows = split_record(path)
    comment = " ".join(text for text in comments if text)
    if not comment:
        raise InputError(f"{path}: no comment lines naming the run")
    if not rows or [field.strip() for field in rows[0]] != header:
        raise InputError(f"{path}: header is not {','.join(header)}")
    for index, fields in enumerate(rows[1:], start=1):
        if len(fields) != len(header):
            raise InputError(f"{path}: data line {index} has {len(fields)} fields")
    return comment, rows[1:]


def record_source(path, comment):
    """Schematic or extracted, in the record's own words where it names its netlists, as make mc
    writes "tsd_bias and tsd_core extracted netlists"."""
    words = comment.lower()
    found = [source for source, stem in (("schematic", "schematic"), ("extracted", "extract")) if stem in words]
    if len(found) != 1:
        raise InputError(f"{path}: the comment lines must say whether the run was on the schematic or extracted")
    named = re.search(r",\s*([^,]*\bextracted\b[^,]*?) netlists\b", comment)
    return named.group(1) if named else found[0]


def read_trips(path):
    comment, rows = read_record(path, MC_HEADER)
    source = record_source(path, comment)
    if len(rows) != MC_SAMPLES:
        raise InputError(f"{path}: {len(rows)} samples, expected {MC_SAMPLES}")
    samples = [parse_number(fields[0], f"{path}, sample") for fields in rows]
    if samples != [float(number) for number in range(1, MC_SAMPLES + 1)]:
        raise InputError(f"{path}: samples are not numbered 1 to {MC_SAMPLES} in order")
    trips = {setting: [parse_number(fields[1 + index], f"{path}, sample {fields[0]}")
                       for fields in rows] for index, setting in enumerate(SETTINGS)}
    return comment, source, trips


def read_shares(path):
    comment, rows = read_record(path, SHARES_HEADER)
    shares = {}
    for block, *values in rows:
        block = block.strip()
        if not block or block in shares:
            raise InputError(f"{path}: block {block!r} is unnamed or given twice")
        shares[block] = [parse_number(value, f"{path}, {block}") for value in values]
    missing = [name for name in SHARE_TOTALS if name not in shares]
    if missing or len(shares) == len(SHARE_TOTALS):
        raise InputError(f"{path}: needs the blocks and the lines {', '.join(SHARE_TOTALS)}")
    return comment, shares


def read_trim_codes(path):
    """The trips of every trim code at one corner, as make trim records them."""
    comment, rows = read_record(path, TRIM_CODES_HEADER)
    source = record_source(path, comment)
    codes = [parse_number(fields[0], f"{path}, code") for fields in rows]
    if codes != [float(code) for code in TRIM_CODES]:
        raise InputError(f"{path}: codes are not -32 to 31 in order")
    trips = {setting: [parse_number(fields[1 + index], f"{path}, code {fields[0]}") for fields in rows]
             for index, setting in enumerate(SETTINGS)}
    return comment, source, trips


def read_trim_search(path):
    """The production search at the crossings and with Q2's leakage doubled, as make trim records it."""
    comment, rows = read_record(path, TRIM_SEARCH_HEADER)
    source = record_source(path, comment)
    if not rows:
        raise InputError(f"{path}: no runs")
    runs = [(fields[0].strip(), *(parse_number(field, f"{path}, {fields[0]}") for field in fields[1:]))
            for fields in rows]
    return comment, source, runs


def read_crossings(path):
    """The crossings record of make crossings: its run, and each corner with its trips."""
    comments, rows = split_record(path)
    rows = [[field.strip() for field in fields] for fields in rows]
    run = CROSSINGS_RUN.search(comments[0]) if comments else None
    if not run or not comments[0].startswith("generated by make crossings"):
        raise InputError(f"{path}: the first line does not name make crossings, its run, verdict and netlists")
    config, verdict, netlists, folder = run.groups()
    if verdict not in VERDICTS:
        raise InputError(f"{path}: verdict {verdict!r} is not one of a whole run")
    figures = {}
    for comment in comments[1:]:
        if comment.startswith("figures:"):
            for entry in comment.partition(":")[2].split(","):
                match = CROSSINGS_FIGURE.match(entry.strip())
                if not match:
                    raise InputError(f"{path}: unreadable figure {entry.strip()!r}")
                figures[match.group(1)] = {"bench": match.group(2), "unit": match.group(4)}
    failed = [comment.partition(":")[2].strip() for comment in comments[1:] if comment.startswith("failed:")]

    missing = [row for row in TRIP_ROWS.values() if row not in figures]
    if missing:
        raise InputError(f"{path}: no figure line names {', '.join(missing)}")
    header = CROSSINGS_COLUMNS + list(figures)
    if not rows or rows[0] != header:
        raise InputError(f"{path}: header is not {','.join(header)}")
    corners = []
    for number, fields in enumerate(rows[1:], start=1):
        what = f"{path}, data line {number}"
        if len(fields) != len(header):
            raise InputError(f"{what}: {len(fields)} fields, expected {len(header)}")
        corner = dict(zip(header, fields))
        if not corner["corner"] or corner["corner"] in [known["corner"] for known in corners]:
            raise InputError(f"{what}: corner {corner['corner']!r} is unnamed or given twice")
        corner["vdd"] = parse_number(corner["vdd"], f"{what}, vdd")
        corner["temp"] = parse_number(corner["temp"], f"{what}, temp")
        corner["trips"] = {}
        for setting, row in TRIP_ROWS.items():
            text = corner[row]
            if not text:
                raise InputError(f"{what}: {row} did not run at {corner['corner']}")
            corner["trips"][setting] = None if text == NOT_MEASURED else parse_number(text, f"{what}, {row}")
        corners.append(corner)
    if not corners:
        raise InputError(f"{path}: no corners")
    return {"config": config, "verdict": verdict, "netlists": netlists, "folder": folder,
            "figures": figures, "failed": failed, "corners": corners}


def read_pending(path):
    items = []
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise InputError(f"{path}, line {number}: {key} has no reason")
        items.append((key, reason.strip()))
    return items


def read_picture(path):
    if not path.is_file() or path.read_bytes()[:8] != b"\x89PNG\r\n\x1a\n":
        raise InputError(f"{path}: missing or not a PNG")
    return path


# figures

def worst(spec, lines):
    """Measured line nearest its limit; the first of equals in file order."""
    measured = [line for line in lines if line.value is not None]
    if not measured:
        return None

    def margin(line):
        margins = []
        if "min" in spec:
            margins.append(line.value - spec["min"])
        if "max" in spec:
            margins.append(spec["max"] - line.value)
        return min(margins)

    return min(measured, key=margin)


def collect_figures(config, values, printed, report, report_path):
    """Worst of every row, checked against the figures and the table of the same run."""
    result = {}
    for name, spec in config.specs.items():
        lines = values.get(name, [])
        line = worst(spec, lines)
        recorded = report["figures"].get(f"spec.{name}")
        if line is None and recorded is not None:
            raise InputError(f"{report_path}: gives {name} = {recorded}, but the values hold none")
        if line is not None:
            if recorded is None:
                raise InputError(f"{report_path}: gives no {name}, but the values hold {line.value} at {line.where}")
            if not math.isclose(line.value, recorded, rel_tol=1e-6, abs_tol=1e-12):
                raise InputError(f"{report_path}: gives {name} = {recorded}, the values {line.value} "
                                 f"at {line.where}, so they come from different runs")
            if printed and printed[name]["Where"] != line.where:
                raise InputError(f"table.md puts the worst of {name} at {printed[name]['Where']}, "
                                 f"the values at {line.where}")
        status = printed[name]["Status"] if printed else ""
        result[name] = Figure(spec, lines, line, status)
    return result


# text

def number(value):
    return f"{value:.5g}"


def with_unit(value, unit):
    return f"{number(value)} {unit}".strip()


def limit_text(spec):
    unit = spec.get("unit", "")
    low, high = spec.get("min"), spec.get("max")
    if unit == "flag" and low == 1 and high is None:
        return "yes"
    if unit == "count" and high == 0 and low is None:
        return "none"
    if low is not None and high is not None:
        return f"{number(low)} to {with_unit(high, unit)}"
    if high is not None:
        return f"{with_unit(high, unit)} at most"
    return f"{with_unit(low, unit)} at least"


def value_text(value, unit):
    if unit == "flag" and value in (0, 1):
        return "yes" if value == 1 else "no"
    if unit == "count":
        return number(value)
    return with_unit(value, unit)


def run_text(config, line=None, bench=None):
    text = f"signoff run {config.path}"
    if bench:
        text += f", bench {bench}"
    if line is not None:
        text += f", corner {line.corner}"
        if line.settings:
            text += f", {line.settings}"
    return text


def spread_text(figure):
    unit = figure.spec.get("unit", "")
    measured = [line.value for line in figure.lines if line.value is not None]
    if not measured:
        return ""
    parts = []
    if len(measured) > 1 and min(measured) == max(measured):
        parts.append(f"{value_text(measured[0], unit)} in all {len(measured)} runs")
    elif len(measured) > 1:
        parts.append(f"{number(min(measured))} to {with_unit(max(measured), unit)} over {len(measured)} runs")
    missing = len(figure.lines) - len(measured)
    if missing:
        parts.append(f"{missing} of {len(figure.lines)} runs not measured")
    return ", ".join(parts)


def figure_rows(config, figures, names):
    rows = []
    for name in names:
        figure = figures[name]
        about = figure.spec.get("about", name)
        unit = figure.spec.get("unit", "")
        line = figure.worst
        if line is None:
            rows.append([about, limit_text(figure.spec), "not measured", spread_text(figure), "none",
                         run_text(config), figure.status])
        else:
            rows.append([about, limit_text(figure.spec), value_text(line.value, unit), spread_text(figure),
                         line.source, run_text(config, line), figure.status])
    return rows


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def corner_rows(config):
    rows = []
    for corner in config.corners:
        rows.append([corner["name"], corner["process"], number(corner["vdd"]), number(corner["temp"]),
                     corner.get("res", "typical"), corner.get("cap", "typical"), corner.get("hbt", "typical")])
    return rows


def failed_items(config_path, report):
    items = []
    for check, result in report["checks"].items():
        for item in result.get("items", []):
            if item.get("status") in ("fail", "error"):
                items.append(f"{config_path}, {check} {item.get('name')} ({item.get('status')}): {item.get('text')}")
    return items


def value_at(lines, corner):
    for line in lines:
        if line.corner == corner and not line.settings and line.value is not None:
            return line.value
    return None


def fixed(value):
    # adding 0.0 turns a rounded -0.0 into 0.0
    return "not measured" if value is None else f"{round(value, 1) + 0.0:.1f}"


def model_rows(models, values):
    rows = []
    for corner, model in models.items():
        for setting in SETTINGS:
            trip = model["trip_c"][setting]
            transistor_trip = model["transistor_trip_c"][setting]
            release = model["release_c"][setting]
            sweep_trip = value_at(values.get(TRIP_ROWS[setting], []), corner)
            hysteresis = value_at(values.get(HYST_ROWS[setting], []), corner)
            transistor_release = None if sweep_trip is None or hysteresis is None else sweep_trip - hysteresis
            release_error = None if transistor_release is None else release - transistor_release
            rows.append([corner, setting, fixed(trip), fixed(transistor_trip), fixed(trip - transistor_trip),
                         fixed(release), fixed(transistor_release), fixed(release_error)])
    return rows


def sources_of(values, rows):
    found = sorted({line.source for row in rows for line in values.get(row, [])})
    return " and ".join(found) if found else "not measured"


def line_at(lines, corner):
    for line in lines:
        if line.corner == corner and not line.settings:
            return line
    return None


def extremes(pairs):
    """Lowest and highest of (value, corner) pairs, the first of equals, or None where none was measured."""
    measured = [(value, corner) for value, corner in pairs if value is not None]
    if not measured:
        return None
    return min(measured, key=lambda pair: pair[0]), max(measured, key=lambda pair: pair[0])


def at_corner(pair, unit):
    return f"{with_unit(pair[0], unit)} ({pair[1]})"


def window_row(setting, where, pairs, spec, source, run):
    found = extremes(pairs)
    unmeasured = [corner for value, corner in pairs if value is None]
    if found is None:
        low, high = NOT_MEASURED, NOT_MEASURED
    else:
        low, high = at_corner(found[0], "C"), at_corner(found[1], "C")
    if found is not None and unmeasured:
        high += f", not measured at {', '.join(unmeasured)}"
    return [SETTING_NAMES[setting], where, low, high, limit_text(spec), source, run]


def window_rows(main, figures, crossings):
    rows = []
    for setting, name in TRIP_ROWS.items():
        figure = figures[name]
        lines = [line for line in figure.lines if not line.settings]
        bench = figure.spec["figure"].split(".")[0]
        rows.append(window_row(setting, f"{len(lines)} corners of the sign-off",
                               [(line.value, line.corner) for line in lines], figure.spec,
                               " and ".join(sorted({line.source for line in lines})) or "not measured",
                               f"signoff run {main.path}, bench {bench}"))
        rows.append(window_row(setting, f"{len(crossings['corners'])} crossings",
                               [(corner["trips"][setting], corner["corner"]) for corner in crossings["corners"]],
                               figure.spec, crossings["netlists"],
                               f"signoff run {crossings['config']}, bench {crossings['figures'][name]['bench']}"))
    return rows


def crossing_rows(crossings):
    def kit_corner(name):
        return "typical" if name == "typ" else name

    return [[corner["corner"], corner["process"], number(corner["vdd"]), number(corner["temp"]),
             kit_corner(corner["res"]), kit_corner(corner["cap"]), kit_corner(corner["hbt"])]
            + [NOT_MEASURED if corner["trips"][setting] is None else with_unit(corner["trips"][setting], "C")
               for setting in SETTINGS]
            for corner in crossings["corners"]]


def leakage_steps(main, figures, blocks):
    """The trip at each leakage step, as (setting, corner, step, line, config), own leakage first."""
    steps = []
    for setting in SETTINGS:
        block = next(name for name, entry in DRAWN_BLOCKS.items() if entry[2] == setting)
        own = blocks[block]
        for corner in LEAKAGE_CORNERS:
            sources = [(own["figures"][DRAWN_BLOCKS[block][1]], own["config"])]
            sources += [(figures[name], main) for name in LEAKAGE_ROWS[setting]]
            for step, (figure, config) in zip(LEAKAGE_STEPS, sources):
                steps.append((setting, corner, step, line_at(figure.lines, corner), config))
    return steps


def leakage_rows(steps):
    rows, moves, before = [], {setting: [] for setting in SETTINGS}, None
    for setting, corner, step, line, config in steps:
        value = None if line is None else line.value
        move = ""
        if step != LEAKAGE_STEPS[0]:
            if value is None or before is None:
                move = NOT_MEASURED
            else:
                moves[setting].append(value - before)
                move = with_unit(value - before, "C")
        before = value
        rows.append([SETTING_NAMES[setting], corner, step, NOT_MEASURED if value is None else with_unit(value, "C"),
                     move, "none" if line is None else line.source,
                     run_text(config) if line is None else run_text(config, line)])
    return rows, moves


def move_text(moves):
    parts = []
    for setting in SETTINGS:
        if not moves[setting]:
            parts.append(f"at RSEL {SETTING_NAMES[setting]} no doubling was measured")
        elif min(moves[setting]) == max(moves[setting]):
            parts.append(f"at RSEL {SETTING_NAMES[setting]} by {with_unit(moves[setting][0], 'C')}")
        else:
            parts.append(f"at RSEL {SETTING_NAMES[setting]} by {number(max(moves[setting]))} to "
                         f"{with_unit(min(moves[setting]), 'C')}")
    return " and ".join(parts)


def check_text(result):
    details = "; ".join(item.get("text", "") for item in result.get("items", [])) or "no item"
    return f"{result.get('status')}, {details}"


def write_markdown(inputs, out):
    main = inputs["main"]
    figures_main = inputs["figures"]
    models, values = inputs["models"], inputs["values"]
    trip_run, trip_source, trips = inputs["trips"]
    share_run, shares = inputs["shares"]
    crossings, blocks = inputs["crossings"], inputs["blocks"]
    text = []

    def put(*lines):
        text.extend(lines)

    put("<!-- Generated by make datasheet from doc/datasheet.py. Do not edit by hand. -->",
        "# Bamvane thermal-shutdown macro", "")

    put("## Function", "",
        "Bamvane is a thermal-shutdown macro for 3.3 V microcontrollers on IHP SG13G2, built from the "
        "PDK's sg13_hv devices. A PTAT current from a dVBE core on npn13G2 arrays flows into an rppd "
        "string and gives VB, which rises with temperature. A comparator with a PMOS input pair compares "
        "the selected tap with VA, the base-emitter voltage of 16 diode-connected npn13G2 units, which "
        "falls. The active-low flag TSD_N is asserted when the die rises past 125 C, or past 145 C with "
        "RSEL high. On a trip the comparator's output, through an inverter inside the core, switches an "
        "extra mirror leg into the string, which sets the release 10 to 25 C below the trip. Because VB is "
        "a resistor ratio times dVBE, the sheet resistance of rppd drops out of the trip. Every trip figure "
        "is untrimmed.", "")

    load = figures_main[LOAD_ROW]
    if load.worst is None:
        load_text = (f"Row {LOAD_ROW}, the move of the trip and the hysteresis with that load against none, "
                     f"was not measured in signoff run {main.path}.")
    else:
        measured = len([line for line in load.lines if line.value is not None])
        corners = (f"all {measured} corners" if measured == len(load.lines)
                   else f"{measured} of {len(load.lines)} corners, the others not measured")
        load_text = (f"With that load the rising trip and the hysteresis of either setting moved by at most "
                     f"{value_text(load.worst.value, load.worst.unit)} against no load at {corners} (row "
                     f"{LOAD_ROW}, limit {limit_text(load.spec)}, {load.worst.source}, "
                     f"{run_text(main, load.worst)}).")

    put("## Ports", "", table(["port", "direction", "function"], PORTS), "",
        "EN, RSEL, TRIM[5:0] and TEST are 3.3 V CMOS inputs and are read correctly at 0.3 and 0.7 VDD, and "
        "none draws current while it sits at a rail. Each edge of EN and RSEL "
        "may take up to 1 ms from rail to rail (rows input_edge and input_edge_current). Their buffers have "
        "no hysteresis, so while a slow edge passes the threshold the supply current rises for a while, "
        "most while EN falls. The figure of row input_edge_current is taken with RSEL low while EN falls, "
        "since the bench brings RSEL back low before EN falls; with RSEL held high the peak while EN falls is "
        "higher. After EN rises or the supply comes up, HOT is held low for about 10 us from the moment the "
        "core runs, while VA and VB settle, so TSD_N reads high until then; counted from EN's rise, the hold "
        "ends well over 10 us later at slow. A dip of the supply below about 1.3 V (at 125 C) restarts that "
        "hold.", "",
        "TSD_N drives a load of up to 2 pF with 1 uA pulled to VDD or to VSS, and every testbench loads it "
        f"with 2 pF. {load_text}", "")

    code_run, code_source, code_trips = inputs["trim_codes"]
    low, high = SETTINGS
    code_steps = {setting: [b - a for a, b in zip(trips, trips[1:])] for setting, trips in code_trips.items()}
    search_run, search_source, search_runs = inputs["trim_search"]
    search_rows = [[label, f"{code:+.0f}", f"{trip0:.2f}", f"{trip1:.2f}", f"{error0:+.2f}", f"{error1:+.2f}"]
                   for label, code, trip0, trip1, error0, error1 in search_runs]
    trim_rows = [name for name in TRIM_ROWS if name in figures_main]
    unmet = [name for name in trim_rows if figures_main[name].status != "met"]
    if not trim_rows:
        trim_status = f"`{main.path}` has no rows on the trimmed trips."
    elif unmet:
        trim_status = (f"In signoff run {main.path} the trimmed rows {', '.join(unmet)} were not met (targets "
                       "0.5 C at 125 C and 1.5 C at 145 C); the rows are listed under Further rows, and "
                       "signoff/pending gives the reason.")
    else:
        trim_status = (f"In signoff run {main.path} the trimmed trips met their rows {', '.join(trim_rows)} at "
                       "every corner and mismatch sample (targets 0.5 C at 125 C and 1.5 C at 145 C).")
    put("## Trim and test", "",
        "TRIM[5:0] scales the sense current, and so VB and both taps, by fractional units of the sense "
        "leg, each switched at its drain between the string and VSS. A step of the code moves the 125 C "
        "trip by about 0.35 C and the 145 C trip by about 0.27 C, monotonically, and the codes reach about "
        "11 C each way at 125 C (bench trim_steps at the five corners). Code 0 is the macro that every "
        "untrimmed row judges. A product is trimmed at one probe temperature near 125 C: for each trial "
        "code EN is held low for 10 us and TSD_N is read 20 us after EN rises, and a successive "
        "approximation ends on a code whose trip lies near 125 C; one code serves both RSEL settings. "
        f"{trim_status} At slow, with the die a fraction of a degree above a code's trip, TSD_N can still "
        "read high at 20 us, so the search can end one code low.", "",
        f"Over every code at tt the rising trip runs from {code_trips[low][0]:.2f} to {code_trips[low][-1]:.2f} C "
        f"at RSEL low, in steps of {min(code_steps[low]):.2f} to {max(code_steps[low]):.2f} C, and from "
        f"{code_trips[high][0]:.2f} to {code_trips[high][-1]:.2f} C at RSEL high, in steps of "
        f"{min(code_steps[high]):.2f} to {max(code_steps[high]):.2f} C ({code_run}).", "",
        f"![Rising trip by trim code]({TRIM_PLOT})", "",
        f"The search was also run at the crossings and with Q2's leakage doubled ({search_run}).", "",
        table(["run", "code", "trimmed 125 C trip (C)", "trimmed 145 C trip (C)", "error at 125 C (C)",
               "error at 145 C (C)"], search_rows), "",
        "TEST steers 2.5 mirror units of test current and the VA leg's own unit into the string, so with "
        "RSEL low the selected tap rises above VA at any temperature from -40 C and TSD_N falls within about "
        "4 us (bench test_mode, which runs RSEL low only). With RSEL high at -40 C the 145 C tap stays below "
        "VA, and TSD_N falls only after VA, left without bias by TEST, has drifted down, far later than 4 us, "
        "so test mode is run with RSEL low. TEST falling restarts the power-up hold, which clears the "
        "hysteresis that the test switched on, so TSD_N reads the die again after about 10 us. In test mode, "
        "with every input at 0.7 VDD, the supply current is that of row supply_current_levels.", "")

    put("## Operating conditions", "",
        "The macro runs from 2.7 to 3.6 V and is specified from -40 to 150 C. The temperature sweeps are "
        f"carried to 165 C. The sign-off ({main.path}) runs every row at the corners below. The sweeps set "
        "their own temperature, and the other benches run at the temperature given here unless the row "
        "names another.", "",
        table(["corner", "MOS", "VDD (V)", "temperature (C)", "rppd", "MIM", "npn13G2"], corner_rows(main)), "")

    if main.undrawn:
        netlist_text = (f" In `{main.path}` {' and '.join(main.drawn) or 'no block'} is simulated from its "
                        f"extracted layout, and {' and '.join(main.undrawn)}, which is not drawn, from its "
                        f"schematic. The sign-off status of its rows reads 'met on the schematic' because "
                        f"{' and '.join(main.undrawn)} has no layout.")
    else:
        netlist_text = (f" Every row of `{main.path}` simulates {' and '.join(sorted(main.drawn))} from their "
                        "extracted layouts.")
    verdicts = [f"`signoff run {main.path}` ended SIGNOFF {inputs['report']['verdict']}"]
    verdicts += [f"that of `{entry['config'].path}` SIGNOFF {entry['report']['verdict']}" for entry in blocks.values()]
    put("## Sign-off", "",
        f"The last run of {', '.join(verdicts[:-1])} and {verdicts[-1]}. Only a run that ends "
        "SIGNOFF PASS is signed off. Every figure below gives its source (the model, the schematic or the "
        "extracted layout) and the run that made it. The worst value is the one nearest its limit."
        + netlist_text, "")

    put("## Main figures", "", table(FIGURE_HEADER, figure_rows(main, figures_main, MAIN_ROWS)), "",
        "The start-up times after the supply ramp run from the end of the ramp, when VDD reaches its final "
        "value, not from its start; those after EN run from EN's rise through VDD/2.", "",
        f"![Trip and release at each corner]({CORNER_PLOT})", "",
        f"The plot shows the rising trip and the release (trip less hysteresis) at each corner, from "
        f"signoff run {main.path} on the {sources_of(values, TRIP_ROWS.values())} netlists.", "")

    count = len(crossings["failed"])
    failed = "" if not count else (
        f" Its record lists {count} failed {'check' if count == 1 else 'checks'}, given under Open items.")
    put("## Trip window", "",
        "The table gives the window of the untrimmed rising trip over the corners of the sign-off and over "
        "the crossings of the ranges. The crossings pair MOS, supply and temperature extremes with rppd, "
        "MIM and npn13G2 corners that pull the other way, and set rppd and MIM at one extreme with "
        "npn13G2 at the other, which the PDK allows because it varies them independently. They are run "
        "once outside CI by make crossings, and no datasheet is written "
        f"without their record. Their last run, signoff run {crossings['config']} in {crossings['folder']}, "
        f"ended SIGNOFF {crossings['verdict']}.{failed}", "",
        table(["RSEL", "corners", "lowest trip", "highest trip", "limit", "source", "run"],
              window_rows(main, figures_main, crossings)), "",
        f"The trip at each crossing, from signoff run {crossings['config']} on the {crossings['netlists']} "
        "netlists:", "",
        table(["corner", "MOS", "VDD (V)", "temperature (C)", "rppd", "MIM", "npn13G2",
               "trip, RSEL low", "trip, RSEL high"], crossing_rows(crossings)), "")

    leakage, moves = leakage_rows(leakage_steps(main, figures_main, blocks))
    put("## Collector leakage of Q2", "",
        "No corner of the PDK varies the collector-substrate saturation current of npn13G2, which "
        "dominates the leakage of Q2's small units above 125 C. Benches trip_leak and trip_leak4 add "
        "collector junctions on Q2's collector, which double its leakage and make it four times its own. "
        f"At tt and fast each doubling moved the trip {move_text(moves)}. The trip with Q2's own leakage "
        "comes from bench trip, which the leakage benches copy, in the drawn blocks' own runs.", "",
        table(["RSEL", "corner", "Q2's leakage", "rising trip", "move from the step before", "source", "run"],
              leakage), "")

    others = [name for name, spec in main.specs.items() if name not in MAIN_ROWS and not spec.get("stretch")]
    stretch = [name for name, spec in main.specs.items() if name not in MAIN_ROWS and spec.get("stretch")]
    put("## Further rows", "", table(FIGURE_HEADER, figure_rows(main, figures_main, others)), "")
    if stretch:
        put("### Stretch goals", "", "Stretch rows are printed and gate nothing.", "",
            table(FIGURE_HEADER, figure_rows(main, figures_main, stretch)), "")

    tt = models["tt"]
    put("## Trip model", "",
        "The model predicts the trip and the release from VA, the voltage across R1, the string and mirror "
        "ratios and the comparator offset, each taken from block simulations at the same corner. Its figures are set "
        "beside those of the transistors. The transistors' trip is the one that the model bench simulates "
        "at that corner, and their release is the rising trip less the hysteresis from bench sweep of the "
        "same sign-off run. An error is the model less the transistors.", "",
        f"The model figures come from {run_text(main, bench='model')} (source model) at the corner of each "
        f"line, and the transistor figures from the same run on the {sources_of(values, TRIP_ROWS.values())} "
        "netlists.", "",
        table(["corner", "RSEL", "trip, model (C)", "trip, transistors (C)", "error (C)",
               "release, model (C)", "release, transistors (C)", "error (C)"], model_rows(models, values)), "")

    noise_rows = [[corner, f"{model['noise_c']['0']:.3f}", f"{model['noise_c']['1']:.3f}",
                   f"{model['noise_input_uv']:.1f}", f"{model['vos_v'] * 1e3:.2f}"]
                  for corner, model in models.items()]
    put("The trip noise is an estimate from the comparator's .noise over 1 Hz to 10 kHz, referred to "
        "temperature by the model. ngspice devices make no noise in a transient, so the noise is not "
        "simulated on the trip itself. The comparator offset is the one the model used.", "",
        table(["corner", "trip noise, RSEL low (C rms, estimate)", "trip noise, RSEL high (C rms, estimate)",
               "comparator input noise (uV rms)", "comparator offset (mV)"], noise_rows), "",
        f"![VB_sel and VA against temperature at tt]({VB_PLOT})", "",
        f"The plot shows VA and VB_sel in both states for both RSEL settings at tt, from "
        f"{run_text(main, bench='model')}, corner tt (source model). The model's trip at RSEL low is "
        f"{tt['trip_c']['0']:.1f} C and its release {tt['release_c']['0']:.1f} C.", "")

    put("### npn13G2 above 125 C", "",
        "The npn13G2 model card is stated for -40 to 125 C and a VBE of 0.65 to 0.96 V. The Q2 units run "
        "near 0.54 V and the sweeps reach 165 C, so every figure above 125 C rests on an extrapolation of "
        "the card. The Gummel run of one unit (bench gummel, `make gummel`) checks the card there.", "")

    sigma_limit = {setting: main.specs[name].get("max") for setting, name in (("0", "sigma_125"), ("1", "sigma_145"))}
    mc_rows = []
    for setting in SETTINGS:
        count, mean, sigma, low, high = statistics(trips[setting])
        mc_rows.append([setting, count, f"{mean:.2f}", f"{sigma:.2f}", f"{low:.2f} to {high:.2f}",
                        f"{min(trips[setting]):.2f}", f"{max(trips[setting]):.2f}",
                        "none" if sigma_limit[setting] is None else f"{number(sigma_limit[setting])} C at most"])
    share_rows = [[BLOCKS.get(block, block), f"{sigma[0]:.2f}", f"{sigma[1]:.2f}",
                   trip_source if block == "transistors" else "model"] for block, sigma in shares.items()]
    put("## Mismatch", "",
        f"The rising trip was simulated over {MC_SAMPLES} fixed mismatch seeds at tt on the {trip_source} "
        f"netlists ({trip_run}). The "
        "95 % interval of the sigma is the chi-square interval with n - 1 degrees of freedom, in the "
        "Wilson-Hilferty approximation. The limit on the sigma applies at tt.", "",
        table(["RSEL", "samples", "mean (C)", "sigma (C)", "sigma, 95 % interval (C)", "lowest (C)",
               "highest (C)", "limit on sigma"], mc_rows), "",
        f"Each block's share of the trip sigma comes from the model with only that block mismatched "
        f"({share_run}). The last line is the sigma of the transistors over the {MC_SAMPLES} seeds.", "",
        table(["block", "share, RSEL low (C)", "share, RSEL high (C)", "source"], share_rows), "",
        f"![Rising trips over {MC_SAMPLES} mismatch seeds]({MC_PLOT})", "")

    block_rows, trip_rows = [], []
    for block, entry in blocks.items():
        config, report = entry["config"], entry["report"]
        figure = entry["figures"][DRAWN_BLOCKS[block][1]]
        block_rows.append([block, f"{report['figures'][f'{block}.area_um2']:,.0f}", check_text(report["checks"]["drc"]),
                           check_text(report["checks"]["lvs"]), f"SIGNOFF {report['verdict']}",
                           f"signoff run {config.path}"])
        for line in figure.lines:
            trip_rows.append([block, SETTING_NAMES[DRAWN_BLOCKS[block][2]], line.corner,
                              NOT_MEASURED if line.value is None else value_text(line.value, line.unit),
                              limit_text(figure.spec), line.source, run_text(config, line)])
    put("## Drawn blocks", "",
        "Both blocks are drawn in Magic. "
        + " ".join(f"{block} {BLOCK_TEXT[block]}" for block in blocks)
        + " Each block's own configuration runs the PDK's DRC, LVS with netgen, the extraction and the "
        "rising trip of one RSEL setting on its extracted layout at tt, slow and fast. The other block is "
        "simulated as the bench includes it, as the source column shows.", "",
        table(["block", "area (um2)", "DRC", "LVS", "verdict", "run"], block_rows), "",
        table(["block", "RSEL", "corner", "rising trip", "limit", "source", "run"], trip_rows), "")
    for block, entry in blocks.items():
        put(f"![{block} layout]({os.path.relpath(entry['picture'], out)})", "")

    put("## Open items", "", "The sign-off lists these items as open in signoff/pending.", "")
    put(*([f"- `{key}`, {reason}" for key, reason in inputs["pending"]] or ["- none"]), "")
    unmet = failed_items(main.path, inputs["report"])
    for entry in blocks.values():
        unmet += failed_items(entry["config"].path, entry["report"])
    unmet += [f"{crossings['config']}, {item}" for item in crossings["failed"]]
    put("These checks failed or gave no value in the last runs.", "")
    put(*([f"- {item}" for item in unmet] or ["- none"]), "")
    return "\n".join(text)


# plots

def new_plot():
    figure, axes = plt.subplots(figsize=PLOT_SIZE, dpi=PLOT_DPI, layout="constrained")
    axes.grid(True, linewidth=0.4, alpha=0.5)
    return figure, axes


def save(figure, path):
    figure.savefig(path, dpi=PLOT_DPI, metadata={"Software": None})
    plt.close(figure)


def plot_vb_va(model, path):
    figure, axes = new_plot()
    temperature = model["temperature_c"]
    axes.plot(temperature, model["va_v"], color="black", label="VA")
    for setting, colour in zip(SETTINGS, ("tab:blue", "tab:red")):
        curves = model["vb_v"][setting]
        axes.plot(temperature, curves["released"], color=colour, label=f"VB_sel, RSEL={setting}, released")
        axes.plot(temperature, curves["tripped"], color=colour, linestyle="--",
                  label=f"VB_sel, RSEL={setting}, tripped")
        for name, marker, offset in (("trip_c", "v", (6, -12)), ("release_c", "^", (-40, 6))):
            celsius = model[name][setting]
            level = float(numpy.interp(celsius, temperature, model["va_v"]))
            axes.plot([celsius], [level], marker=marker, color=colour, markersize=7, linestyle="none")
            axes.annotate(f"{celsius:.1f} C", (celsius, level), textcoords="offset points",
                          xytext=offset, fontsize=7, color=colour)
    axes.plot([], [], marker="v", color="grey", linestyle="none", label="trip")
    axes.plot([], [], marker="^", color="grey", linestyle="none", label="release")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("voltage (V)")
    axes.set_title("VA and VB_sel at tt, model", fontsize=10)
    axes.legend(fontsize=7, loc="upper right")
    save(figure, path)


def plot_corners(config, figures, path):
    figure, axes = new_plot()
    names = [corner["name"] for corner in config.corners]
    positions = range(len(names))
    for setting, colour, offset in (("0", "tab:blue", -0.1), ("1", "tab:red", 0.1)):
        spec = figures[TRIP_ROWS[setting]].spec
        axes.axhspan(spec["min"], spec["max"], color=colour, alpha=0.08)
        for position, name in zip(positions, names):
            trip = value_at(figures[TRIP_ROWS[setting]].lines, name)
            hysteresis = value_at(figures[HYST_ROWS[setting]].lines, name)
            if trip is None:
                continue
            axes.plot([position + offset], [trip], marker="v", color=colour, linestyle="none",
                      label=f"trip, RSEL={setting}" if position == 0 else None)
            if hysteresis is not None:
                axes.plot([position + offset] * 2, [trip - hysteresis, trip], color=colour, linewidth=1)
                axes.plot([position + offset], [trip - hysteresis], marker="^", color=colour, linestyle="none",
                          markerfacecolor="white", label=f"release, RSEL={setting}" if position == 0 else None)
    axes.set_xticks(list(positions), names)
    axes.set_ylabel("temperature (C)")
    axes.set_title(f"Trip and release by corner, {config.path} (shaded: trip limits)", fontsize=10)
    figure.legend(fontsize=7, loc="outside lower center", ncols=4)
    save(figure, path)


def plot_mc(trips, source, path):
    figure, axes = new_plot()
    for setting, colour in zip(SETTINGS, ("tab:blue", "tab:red")):
        _, mean, sigma, _, _ = statistics(trips[setting])
        # the trips come from 0.25 C sweep steps, so narrower bins only show that grid
        edges = numpy.arange(math.floor(min(trips[setting]) * 2) / 2, max(trips[setting]) + 1.0, 0.5)
        axes.hist(trips[setting], bins=edges, color=colour, alpha=0.6,
                  label=f"RSEL={setting}: mean {mean:.2f} C, sigma {sigma:.2f} C")
    axes.set_xlabel("rising trip (C)")
    axes.set_ylabel("samples")
    axes.set_title(f"Rising trip over {MC_SAMPLES} mismatch seeds at tt, {source}", fontsize=10)
    axes.legend(fontsize=7)
    save(figure, path)


def plot_trim(trips, source, path):
    figure, axes = new_plot()
    for setting, colour in zip(SETTINGS, ("tab:blue", "tab:red")):
        axes.plot(TRIM_CODES, trips[setting], marker=".", markersize=3, color=colour, linewidth=0.8,
                  label=f"RSEL={setting}")
    axes.axvline(0, color="grey", linewidth=0.6)
    axes.set_xlabel("TRIM[5:0] code")
    axes.set_ylabel("rising trip (C)")
    axes.set_title(f"Rising trip by trim code at tt, {source}", fontsize=10)
    axes.legend(fontsize=7)
    save(figure, path)


# main

def gather(root, build):
    inputs, problems = {}, []

    def load(key, reader, *arguments):
        try:
            inputs[key] = reader(*arguments)
        except InputError as error:
            problems.append(str(error))

    load("main", read_config, root, MAIN_CONFIG)
    spec = build / "signoff" / "tsd" / "spec"
    if "main" in inputs:
        load("values", read_values, spec / "values.csv", inputs["main"], main_sources(inputs["main"]))
        load("table", read_table, spec / "table.md", inputs["main"])
        load("models", read_models, spec / "model", inputs["main"])
    load("report", read_report, build / "signoff" / "tsd" / "report.json")
    load("trips", read_trips, root / "doc" / "mc" / "trip_tt.csv")
    load("shares", read_shares, root / "doc" / "mc" / "shares.csv")
    load("crossings", read_crossings, root / CROSSINGS_RECORD)
    load("trim_codes", read_trim_codes, root / TRIM_CODES_RECORD)
    load("trim_search", read_trim_search, root / TRIM_SEARCH_RECORD)
    load("pending", read_pending, root / "signoff" / "pending")

    if "main" in inputs:
        main = inputs["main"]
        missing = [name for name in MAIN_ROWS + [LOAD_ROW] + [row for rows in LEAKAGE_ROWS.values() for row in rows]
                   if name not in main.specs]
        if missing:
            problems.append(f"{root / MAIN_CONFIG}: no rows {', '.join(missing)}")
        absent = [name for name in DRAWN_BLOCKS if name not in main.drawn + main.undrawn]
        if absent:
            problems.append(f"{root / MAIN_CONFIG}: [library] cells lack {', '.join(absent)}")
    if {"main", "crossings"} <= inputs.keys():
        for row in TRIP_ROWS.values():
            unit = inputs["crossings"]["figures"][row]["unit"]
            if unit != inputs["main"].specs.get(row, {}).get("unit"):
                problems.append(f"{root / CROSSINGS_RECORD}: {row} in {unit}, not in the unit of {MAIN_CONFIG}")
    if {"main", "values", "table", "report"} <= inputs.keys():
        load("figures", collect_figures, inputs["main"], inputs["values"], inputs["table"], inputs["report"],
             build / "signoff" / "tsd" / "report.json")

    # each drawn block's own configuration and run
    blocks = {}
    for block, (relative, row, _, picture) in DRAWN_BLOCKS.items():
        run = build / "signoff" / Path(relative).stem
        entry = blocks[block] = {}
        try:
            entry["picture"] = read_picture(root / picture)
        except InputError as error:
            problems.append(str(error))
        try:
            report = entry["report"] = read_report(run / "report.json")
            for name in ("drc", "lvs"):
                if not isinstance(report["checks"].get(name), dict):
                    raise InputError(f"{run / 'report.json'}: no {name} check")
            if f"{block}.area_um2" not in report["figures"]:
                raise InputError(f"{run / 'report.json'}: no figure {block}.area_um2")
        except InputError as error:
            problems.append(str(error))
        try:
            config = entry["config"] = read_config(root, relative)
            if row not in config.specs:
                raise InputError(f"{root / relative}: no row {row}")
            if "main" in inputs:
                values = read_values(run / "spec" / "values.csv", config,
                                     block_sources(root, config, row, inputs["main"]))
                if not values.get(row):
                    raise InputError(f"{run / 'spec' / 'values.csv'}: no {row}")
                if "report" in entry:
                    entry["figures"] = collect_figures(config, values, None, entry["report"], run / "report.json")
        except InputError as error:
            problems.append(str(error))
    inputs["blocks"] = blocks
    return inputs, problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write doc/datasheet.md and its plots.")
    parser.add_argument("--root", type=Path, default=PROJECT, help="project folder with signoff/ and doc/")
    parser.add_argument("--build", type=Path, help="folder holding the sign-off runs (default ROOT/build)")
    parser.add_argument("--out", type=Path, help="folder for the datasheet and plots (default ROOT/doc)")
    arguments = parser.parse_args(argv)
    root = arguments.root
    build = arguments.build or root / "build"
    out = arguments.out or root / "doc"

    inputs, problems = gather(root, build)
    if problems:
        print("datasheet: no datasheet written, because of these inputs:", file=sys.stderr)
        for problem in problems:
            print(f"  {problem}", file=sys.stderr)
        return 1

    out.mkdir(parents=True, exist_ok=True)
    markdown = write_markdown(inputs, out)
    plot_vb_va(inputs["models"]["tt"], out / VB_PLOT)
    plot_corners(inputs["main"], inputs["figures"], out / CORNER_PLOT)
    plot_mc(inputs["trips"][2], inputs["trips"][1], out / MC_PLOT)
    plot_trim(inputs["trim_codes"][2], inputs["trim_codes"][1], out / TRIM_PLOT)
    (out / "datasheet.md").write_text(markdown + "\n")
    print(f"datasheet: wrote {out / 'datasheet.md'}, {VB_PLOT}, {CORNER_PLOT}, {MC_PLOT} and {TRIM_PLOT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
