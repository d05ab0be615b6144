"""Each block's share of the trip's mismatch sigma, from fixed-seed block runs at typical.

The block runs of a finished model bench (its folder holds header.spice, cells.spice and
blocks.json) are repeated with the kit's mismatch sections and seeds 1 to N, offset by
SEED_STRIDE for each block. Every run takes its
inputs (reference current, bias lines, leg voltages and VA) from the nominal runs, so each block's
draw stays its own. A block's share is the sigma of the model's trip with that block's curves
from the seeds and every other block's nominal, which is its sensitivity times its own sigma.
"""
import argparse
import json
import math
import re
import shutil
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from meas.mc import statistics
from meas.netlist import simulated
from model import blocks
from model.tsd_model import BLOCK_CURVES, SETTINGS, Model, ModelError

# the kit's mismatch sections exist for these typical sections
MISMATCH = {"mos_tt": "mos_tt_mismatch", "res_typ": "res_typ_mismatch",
            "hbt_typ": "hbt_typ_mismatch", "cap_typ": "cap_typ_mismatch"}
SEED_STRIDE = 100000
NAMES = {"bias": "pair", "va": "va_array", "string": "string_ratio", "mirror": "mirror_ratio",
         "comparator": "comparator"}


def mismatch_header(text, seed):
    """The typical header with the mismatch sections and one seed."""
    lines = []
    swapped = set()
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib" and words[2] in MISMATCH:
            swapped.add(words[2])
            line = f"{words[0]} {words[1]} {MISMATCH[words[2]]}"
        elif re.match(r"\s*\.option", line, re.IGNORECASE):
            if not re.search(r"\bseed=\d+", line):
                raise ModelError("the header's .option line has no seed")
            line = re.sub(r"\bseed=\d+", f"seed={seed}", line)
        lines.append(line)
    if swapped != set(MISMATCH):
        missing = ", ".join(sorted(set(MISMATCH) - swapped))
        raise ModelError(f"the header is not the typical corner's: no {missing}")
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    """signoff's .spiceinit (kit models and one thread), from the run's configuration folder."""
    for parent in Path(folder).resolve().parents:
        candidate = parent / "spice" / ".spiceinit"
        if candidate.is_file():
            return candidate
    raise ModelError(f"no spice/.spiceinit above {folder}")


def as_arrays(data):
    return {block: {name: np.asarray(values, dtype=float) for name, values in curves.items()}
            for block, curves in data.items()}


def seed_run(job):
    """One seed's block runs, each driven from the nominal runs. Each block takes its own seed,
    so that no two blocks share a draw."""
    folder, nominal_folder, seed, vdd = job
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit(nominal_folder), folder / ".spiceinit")
    text = (Path(nominal_folder) / "header.spice").read_text()
    headers = {}
    for index, block in enumerate(BLOCK_CURVES):
        headers[block] = folder / f"header_{block}.spice"
        headers[block].write_text(mismatch_header(text, seed + SEED_STRIDE * index))
    netlist = Path(nominal_folder) / "cells.spice"
    cells = netlist.read_text()
    nominal = as_arrays(json.loads((Path(nominal_folder) / "blocks.json").read_text()))
    va = Model(nominal).curves["va"]
    current = float(np.interp(125.0, nominal["bias"]["temperature_c"], nominal["bias"]["reference_a"]))
    result = {
        "bias": blocks.bias(folder, headers["bias"], netlist),
        "string": blocks.string(folder, headers["string"], cells, current),
        "mirror": blocks.mirror(folder, headers["mirror"], cells, vdd, nominal["bias"]),
        "va": blocks.va_array(folder, headers["va"], cells, nominal["bias"], nominal["mirror"]),
        "comparator": blocks.comparator(folder, headers["comparator"], netlist, vdd, nominal["bias"], va),
    }
    (folder / "blocks.json").write_text(json.dumps(
        {block: {name: np.asarray(values).tolist() for name, values in curves.items()}
         for block, curves in result.items()}))
    return result


def trips(data):
    model = Model(data)
    return [model.trip(setting) for setting in SETTINGS]


def shares(nominal, samples):
    """Sigma of each setting's trip: each block alone, then every block together."""
    rows = {}
    for block in BLOCK_CURVES:
        values = [trips({**nominal, block: sample[block]}) for sample in samples]
        rows[NAMES[block]] = [statistics([value[s] for value in values])[2] for s in SETTINGS]
    together = [trips(sample) for sample in samples]
    rows["model_total"] = [statistics([value[s] for value in together])[2] for s in SETTINGS]
    rows["quadrature_sum"] = [math.sqrt(sum(rows[NAMES[b]][s] ** 2 for b in BLOCK_CURVES))
                              for s in range(len(SETTINGS))]
    return rows


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m model.shares")
    parser.add_argument("folder", help="a model bench run at tt")
    parser.add_argument("seeds", type=int)
    parser.add_argument("--vdd", type=float, default=3.3)
    parser.add_argument("-j", "--jobs", type=int, default=1)
    parser.add_argument("--record", help="CSV of the shares, written after the table")
    parser.add_argument("--transistors", help="CSV of the transistors' trips over seeds (meas.mc --record)")
    options = parser.parse_args(argv[1:])
    folder = Path(options.folder)
    if options.seeds < 3:
        print("shares: at least 3 seeds", file=sys.stderr)
        return 2
    try:
        nominal = as_arrays(json.loads((folder / "blocks.json").read_text()))
        jobs = [(folder / "mismatch" / f"seed_{seed}", folder, seed, options.vdd)
                for seed in range(1, options.seeds + 1)]
        with ProcessPoolExecutor(max_workers=options.jobs) as pool:
            samples = list(pool.map(seed_run, jobs))
        rows = shares(nominal, samples)
        transistors = read_transistors(options.transistors) if options.transistors else None
    except (ModelError, OSError, ValueError, KeyError) as error:
        print(f"shares: {error}", file=sys.stderr)
        return 1

    print(f"| block | trip sigma, RSEL=0 (C) | trip sigma, RSEL=1 (C) |")
    print("|---|---|---|")
    for name, values in rows.items():
        print(f"| {name} | {values[0]:.3f} | {values[1]:.3f} |")
    if transistors:
        print(f"| transistors, {transistors[2]} seeds | {transistors[0]:.3f} | {transistors[1]:.3f} |")
    if options.record:
        netlists = simulated((folder / "cells.spice").read_text())
        lines = [f"# generated by make mc (python3 -m model.shares): model block runs of {folder}, "
                 f"seeds 1 to {options.seeds}, offset by {SEED_STRIDE} for each block, at tt, {netlists} netlists",
                 "block,share0_c,share1_c"]
        lines += [f"{name},{values[0]:.4f},{values[1]:.4f}" for name, values in rows.items()]
        if transistors:
            lines.append(f"transistors,{transistors[0]:.4f},{transistors[1]:.4f}")
        Path(options.record).parent.mkdir(parents=True, exist_ok=True)
        Path(options.record).write_text("\n".join(lines) + "\n")
    return 0


def read_transistors(path):
    """Sigma of both settings from the transistors' per-seed record."""
    rows = [line for line in Path(path).read_text().splitlines() if line and not line.startswith("#")]
    if not rows or rows[0] != "sample,trip0_c,trip1_c":
        raise ModelError(f"{path}: not a record of trips over seeds")
    values = [[float(word) for word in row.split(",")[1:]] for row in rows[1:]]
    if len(values) < 3 or any(len(value) != 2 for value in values):
        raise ModelError(f"{path}: too few or garbled samples")
    return (statistics([value[0] for value in values])[2], statistics([value[1] for value in values])[2],
            len(values))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
