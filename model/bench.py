"""Bench model: the block runs, the model's trips and releases, and the transistors' own trip
from bench trip's deck at the same corner, for trip_err_c."""
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

from meas import sweep
from meas import trip as transistor_trip
from meas.wrdata import WaveError
from model import blocks
from model.tsd_model import CODES, SETTINGS, Model, ModelError, fit_va

ROOT = Path(__file__).resolve().parents[1]
TRIP_DECK = ROOT / "benches" / "trip.spice"
STRING_CURRENT_AT_C = 125.0


def run_blocks(folder, header, netlist, vdd):
    """Every block run at one corner, as plain lists for the model and for blocks.json."""
    text = Path(netlist).read_text()
    bias = blocks.bias(folder, header, netlist)
    current = float(np.interp(STRING_CURRENT_AT_C, bias["temperature_c"], bias["reference_a"]))
    string = blocks.string(folder, header, text, current)
    mirror = blocks.mirror(folder, header, text, vdd, bias)
    va = blocks.va_array(folder, header, text, bias, mirror)
    return {"bias": bias, "string": string, "mirror": mirror, "va": va}


def add_comparator(folder, header, netlist, vdd, data):
    """The comparator is biased at VA, so it follows the other blocks."""
    va = fit_va(data["va"]["temperature_c"], data["va"]["va"])
    data["comparator"] = blocks.comparator(folder, header, netlist, vdd, data["bias"], va)
    return data


def plain(data):
    return {block: {name: np.asarray(values).tolist() for name, values in curves.items()}
            for block, curves in data.items()}


def trip_deck(header, netlist):
    """Bench trip's deck with the corner's header and netlist in place of its own cell includes."""
    lines = TRIP_DECK.read_text().splitlines()
    deck = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match and match.group(1).startswith("build/netlist/"):
            continue
        if match:
            line = f".include {ROOT / match.group(1)}"
        deck.append(line)
    return "\n".join(deck) + "\n"


def transistors(folder, header, netlist):
    """Rising trips of the whole macro, from bench trip's sweeps with their point checks."""
    blocks.simulate(folder, "trip.sp", trip_deck(header, netlist))
    try:
        figures = transistor_trip.figures(folder)
    except (WaveError, sweep.StateError, KeyError, IndexError) as error:
        raise ModelError(f"transistor trip: {error}") from None
    return {setting: figures[f"trip{setting}_c"] for setting in SETTINGS}


def evaluate(folder, header, netlist, vdd, data):
    """The model's figures at this corner, and the curves for the datasheet's plot."""
    model = Model(data)
    result = {}
    for setting in SETTINGS:
        result[f"trip{setting}_c"] = model.trip(setting)
        result[f"release{setting}_c"] = model.release(setting)
        result[f"hyst{setting}_c"] = result[f"trip{setting}_c"] - result[f"release{setting}_c"]
        result[f"k{setting}"] = model.k(result[f"trip{setting}_c"], setting)
    for setting in SETTINGS:
        result[f"trim_up{setting}_c"] = model.trip(setting, max(CODES)) - result[f"trip{setting}_c"]
        result[f"trim_down{setting}_c"] = result[f"trip{setting}_c"] - model.trip(setting, min(CODES))
        result[f"trim_step{setting}_c"] = max(model.trip(setting, code + 1) - model.trip(setting, code)
                                            for code in (-2, -1, 0))
    hottest = max(result[f"trip{setting}_c"] for setting in SETTINGS)
    result["leakage_at_trip"] = model.value("leakage", hottest)
    result["vos_mv"] = -1e3 * model.value("v_sw", result["trip0_c"])

    noise = {}
    for setting in SETTINGS:
        celsius = result[f"trip{setting}_c"]
        input_rms = blocks.comparator_noise(folder, f"noise{setting}", header, netlist, vdd,
                                            data["bias"], model.curves["va"], model.value("v_sw", celsius), celsius)
        noise[setting] = (input_rms, model.noise(setting, input_rms))
    return model, result, noise


def trip_error(result, measured):
    """Absolute error of the model's rising trip at the worse RSEL setting."""
    return max(abs(result[f"trip{setting}_c"] - measured[setting]) for setting in SETTINGS)


def curves(model):
    temperatures = np.arange(model.low, model.high + 0.5, 1.0)
    return {
        "temperature_c": temperatures.tolist(),
        "va_v": [model.value("va", t) for t in temperatures],
        "vb_v": {str(setting): {"released": [model.vb(t, setting, False) for t in temperatures],
                                "tripped": [model.vb(t, setting, True) for t in temperatures]}
                 for setting in SETTINGS},
    }


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ["SIGNOFF_CORNER"]
    except (KeyError, ValueError) as error:
        print(f"model: environment not set by signoff: {error}", file=sys.stderr)
        return 1
    try:
        data = add_comparator(folder, header, netlist, vdd, run_blocks(folder, header, netlist, vdd))
        (folder / "blocks.json").write_text(json.dumps(plain(data)))
        model, result, noise = evaluate(folder, header, netlist, vdd, data)
        measured = transistors(folder, header, netlist)
    except (ModelError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    result["trip_err_c"] = trip_error(result, measured)
    for setting in SETTINGS:
        result[f"transistor_trip{setting}_c"] = measured[setting]
        result[f"noise{setting}_c"] = noise[setting][1]
    result["noise_input_uv"] = 1e6 * max(value for value, _ in noise.values())

    record = {"corner": corner, **curves(model),
              "vos_v": -model.value("v_sw", result["trip0_c"]),
              "trip_c": {str(s): result[f"trip{s}_c"] for s in SETTINGS},
              "release_c": {str(s): result[f"release{s}_c"] for s in SETTINGS},
              "trim_trip_c": {str(s): {str(code): model.trip(s, code) for code in CODES} for s in SETTINGS},
              "transistor_trip_c": {str(s): measured[s] for s in SETTINGS},
              "noise_c": {str(s): noise[s][1] for s in SETTINGS},
              "noise_input_uv": result["noise_input_uv"]}
    (folder / "model.json").write_text(json.dumps(record, indent=1))
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
