import importlib.util
import shutil
import struct
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "datasheet"
PLOTS = ("datasheet_vb_va.png", "datasheet_corners.png", "datasheet_mc.png", "datasheet_trim.png")

loader = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(loader)
loader.loader.exec_module(datasheet)


def copy_case(tmp_path):
    root = tmp_path / "case"
    shutil.copytree(CASE, root)
    return root


def generate(root, out):
    return datasheet.main(["--root", str(root), "--build", str(root / "runs"), "--out", str(out)])


def row(text, start):
    return next(line for line in text.splitlines() if line.startswith(start))


def test_known_answers(tmp_path):
    assert generate(CASE, tmp_path) == 0
    text = (tmp_path / "datasheet.md").read_text()
    first = text.splitlines()[0]
    assert "make datasheet" in first and "doc/datasheet.py" in first

    # the low trip at fast is nearer its limit than the high one at slow_highv
    trip = row(text, "| Rising trip, RSEL=0 |")
    assert "| 117 to 133 C | 121.6 C |" in trip
    assert "| tsd_bias and tsd_core extracted | signoff run signoff/tsd.toml, corner fast |" in trip
    assert "corner slow_highv |" in row(text, "| Rising trip, RSEL=1 |")
    assert "| 9.3 us |" in row(text, "| TSD_N valid after a supply ramp |")
    assert "corner slow, temp=165 |" in row(text, "| TSD_N valid after a supply ramp |")
    assert "| not measured |" in row(text, "| Mismatch sigma of the rising trip, RSEL=0 |")
    assert "| not measured |" in row(text, "| Model against transistors, rising trip |")
    assert "met (stretch)" in row(text, "| Rising trip, RSEL=0, within 5 C |")
    assert "SIGNOFF OPEN" in text and "SIGNOFF PASS" in text
    assert "Every row of `signoff/tsd.toml` simulates tsd_bias and tsd_core from their extracted layouts." in text
    assert "not drawn" not in text and "met on the schematic" not in text

    # the load on TSD_N, its worst corner and the corner that gave no value
    load = row(text, "TSD_N drives")
    assert "at most 0.1 C against no load at 4 of 5 corners, the others not measured" in load
    assert "row load_shift, limit 0.2 C at most, tsd_bias and tsd_core extracted, signoff run signoff/tsd.toml, corner fast_lowv" in load

    # the window over the sign-off's corners and over the crossings, each with its run
    assert ("| low | 5 corners of the sign-off | 121.6 C (fast) | 128.3 C (slow_highv) | 117 to 133 C | "
            "tsd_bias and tsd_core extracted | signoff run signoff/tsd.toml, bench sweep |") in text
    assert ("| low | 4 crossings | 121.12 C (tt_res_wcs_hbt_bcs) | 130.88 C (fast_res_bcs_hbt_wcs) | 117 to 133 C | "
            "tsd_bias and tsd_core extracted | signoff run benches/crossings.toml, bench trip |") in text
    assert "| high | 4 crossings | 142.38 C (fast_res_bcs_hbt_wcs) | 150.88 C (tt_res_wcs_hbt_bcs) |" in text
    assert "| tt_res_wcs_hbt_bcs | tt | 3.3 | 27 | wcs | wcs | bcs | 121.12 C | 150.88 C |" in text
    assert "signoff run benches/crossings.toml in build/signoff/crossings, ended SIGNOFF PASS" in text

    # own leakage from the drawn blocks' runs, twice and four times from the main run
    assert "each doubling moved the trip at RSEL low by -0.7 to -1.5 C and at RSEL high by -2.3 to -3.7 C" in text
    assert ("| low | tt | own | 125.4 C |  | tsd_core extracted, tsd_bias schematic | "
            "signoff run signoff/tsd_core.toml, corner tt |") in text
    assert "| low | fast | twice | 122.9 C | -0.7 C | tsd_bias and tsd_core extracted | signoff run signoff/tsd.toml, corner fast |" in text
    assert "| high | tt | four times | 139.9 C | -3.7 C |" in text
    assert "| high | fast | own | 144.9 C |  | tsd_bias and tsd_core extracted | signoff run signoff/tsd_bias.toml, corner fast |" in text

    # model beside transistors, release from trip less hysteresis of bench sweep
    assert "| tt | 0 | 125.3 | 125.5 | -0.2 | 107.4 | 107.2 | 0.2 |" in text

    # 40 samples each at -2, -1, 0, 1 and 2 C: sigma sqrt(400 / 199); chi-square 161.83 and 239.96 at 199
    assert "| 0 | 200 | 125.00 | 1.42 | 1.29 to 1.57 | 123.00 | 127.00 | 2 C at most |" in text
    assert "| 1 | 200 | 146.00 | 0.71 | 0.65 to 0.79 |" in text
    assert "| transistors, 200 seeds | 1.42 | 0.71 | schematic |" in text

    assert ("| tsd_core | 22,575 | pass, no violation | pass, 208 devices and 9 ports match | SIGNOFF PASS | "
            "signoff run signoff/tsd_core.toml |") in text
    assert "| tsd_bias | 12,615 | pass, no violation | pass, 111 devices and 8 ports match |" in text
    assert ("| tsd_core | low | slow | 128.1 C | 117 to 133 C | tsd_core extracted, tsd_bias schematic | "
            "signoff run signoff/tsd_core.toml, corner slow |") in text
    assert ("| tsd_bias | high | slow | 148.4 C | 137 to 153 C | tsd_bias and tsd_core extracted | "
            "signoff run signoff/tsd_bias.toml, corner slow |") in text
    assert "tsd_core_layout.png)" in row(text, "![tsd_core layout]")
    assert "tsd_bias_layout.png)" in row(text, "![tsd_bias layout]")
    assert "estimate" in text
    assert "- `mc_200_seeds`, not completed" in text
    assert "spec sigma_125 (error)" in text
    assert "spec load_shift (error): 1 of 5 runs gave no value" in text

    for name in PLOTS:
        header = (tmp_path / name).read_bytes()[:24]
        assert header[:8] == b"\x89PNG\r\n\x1a\n"
        assert struct.unpack(">II", header[16:24]) == (640, 400)


def test_worst_in_either_order():
    spec = {"min": 117, "max": 133}
    high = datasheet.Line("trip_125", "slow", "slow", "", 128.3, "C", "schematic")
    low = datasheet.Line("trip_125", "fast", "fast", "", 121.6, "C", "schematic")
    middle = datasheet.Line("trip_125", "tt", "tt", "", 125.2, "C", "schematic")
    assert datasheet.worst(spec, [high, low, middle]) is low
    assert datasheet.worst(spec, [middle, low, high]) is low
    assert datasheet.worst({"max": 20}, [middle, high]) is high
    assert datasheet.worst({"min": 0.9}, [high, middle]) is middle


def fails(tmp_path, root, capsys, words):
    out = tmp_path / "out"
    assert generate(root, out) == 1
    message = capsys.readouterr().err
    for word in words:
        assert word in message
    assert not (out / "datasheet.md").exists()


def test_missing_values_fails(tmp_path, capsys):
    root = copy_case(tmp_path)
    (root / "runs" / "signoff" / "tsd" / "spec" / "values.csv").unlink()
    fails(tmp_path, root, capsys, ["values.csv: missing"])


def test_empty_values_fails(tmp_path, capsys):
    root = copy_case(tmp_path)
    (root / "runs" / "signoff" / "tsd" / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    fails(tmp_path, root, capsys, ["values.csv: no values"])


def test_garbled_value_fails(tmp_path, capsys):
    root = copy_case(tmp_path)
    path = root / "runs" / "signoff" / "tsd" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("trip_125,slow,127.9,", "trip_125,slow,hot,"))
    fails(tmp_path, root, capsys, ["trip_125 at slow", "'hot' is not a number"])


def test_unknown_corner_fails(tmp_path, capsys):
    root = copy_case(tmp_path)
    path = root / "runs" / "signoff" / "tsd" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("trip_125,slow,", "trip_125,nokit,"))
    fails(tmp_path, root, capsys, ["'nokit' names no corner"])


def test_values_of_another_run_fail(tmp_path, capsys):
    root = copy_case(tmp_path)
    path = root / "runs" / "signoff" / "tsd" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("trip_125,fast,121.6,", "trip_125,fast,121.9,"))
    fails(tmp_path, root, capsys, ["different runs"])


def test_missing_tt_model_fails(tmp_path, capsys):
    root = copy_case(tmp_path)
    (root / "runs" / "signoff" / "tsd" / "spec" / "model" / "tt" / "model.json").unlink()
    fails(tmp_path, root, capsys, ["tt/model.json: missing"])


def test_short_mismatch_record_fails(tmp_path, capsys):
    root = copy_case(tmp_path)
    path = root / "doc" / "mc" / "trip_tt.csv"
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    fails(tmp_path, root, capsys, ["199 samples, expected 200"])


def test_mismatch_record_without_netlist_fails(tmp_path, capsys):
    root = copy_case(tmp_path)
    path = root / "doc" / "mc" / "trip_tt.csv"
    path.write_text(path.read_text().replace("on the schematics ", ""))
    fails(tmp_path, root, capsys, ["schematic or extracted"])


@pytest.mark.parametrize("name", ["doc/mc/shares.csv", "signoff/pending", "runs/signoff/tsd_core/report.json"])
def test_other_missing_inputs_fail(tmp_path, capsys, name):
    root = copy_case(tmp_path)
    (root / name).unlink()
    fails(tmp_path, root, capsys, [f"{Path(name).name}: missing"])


@pytest.mark.parametrize("name", ["doc/crossings.csv", "doc/tsd_bias_layout.png", "runs/signoff/tsd_bias/report.json",
                                  "runs/signoff/tsd_bias/spec/values.csv", "signoff/tsd_bias.toml", "benches/trip.spice"])
def test_missing_block_or_crossings_input_fails(tmp_path, capsys, name):
    root = copy_case(tmp_path)
    (root / name).unlink()
    fails(tmp_path, root, capsys, [f"{Path(name).name}: missing"])


@pytest.mark.parametrize("old, new, words", [
    ("121.125,150.875", "121.125,cold", ["trip_145", "'cold' is not a number"]),
    ("121.125,150.875", "121.125,", ["trip_145 did not run at tt_res_wcs_hbt_bcs"]),
    ("which ended SIGNOFF PASS, ", "", ["does not name make crossings"]),
    ("trip_145 is trip.trip1_c in C, ", "", ["no figure line names trip_145"]),
    ("trip_145 is trip.trip1_c in C", "trip_145 is trip.trip1_c in K", ["trip_145 in K"]),
    ("tt,tt,3.3,27,typ,typ,typ,125.375,146.125,0", "tt,tt,3.3,27,typ,typ,typ,125.375,146.125", ["9 fields, expected 10"]),
])
def test_garbled_crossings_record_fails(tmp_path, capsys, old, new, words):
    root = copy_case(tmp_path)
    path = root / "doc" / "crossings.csv"
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new))
    fails(tmp_path, root, capsys, words)


def test_failed_crossings_run_is_reported(tmp_path):
    root = copy_case(tmp_path)
    path = root / "doc" / "crossings.csv"
    text = path.read_text().replace("SIGNOFF PASS", "SIGNOFF FAIL").replace("130.875,142.375", "not measured,142.375")
    lines = text.splitlines()
    lines.insert(3, "# failed: spec trip_125 (error): 1 of 4 runs gave no value")
    path.write_text("\n".join(lines) + "\n")
    out = tmp_path / "out"
    assert generate(root, out) == 0
    text = (out / "datasheet.md").read_text()
    assert "ended SIGNOFF FAIL. Its record lists 1 failed check, given under Open items." in text
    assert ("| low | 4 crossings | 121.12 C (tt_res_wcs_hbt_bcs) | 125.38 C (tt), not measured at "
            "fast_res_bcs_hbt_wcs |") in text
    assert "| fast_res_bcs_hbt_wcs | ff | 3.6 | 150 | bcs | bcs | wcs | not measured | 142.38 C |" in text
    assert "- benches/crossings.toml, spec trip_125 (error): 1 of 4 runs gave no value" in text


def test_deck_without_the_other_block_fails(tmp_path, capsys):
    root = copy_case(tmp_path)
    path = root / "benches" / "trip.spice"
    path.write_text(path.read_text().replace(".include build/netlist/tsd_bias.spice\n", ""))
    fails(tmp_path, root, capsys, ["trip.spice: includes no netlist of tsd_bias"])


def test_undrawn_block_is_named(tmp_path):
    root = copy_case(tmp_path)
    path = root / "signoff" / "tsd.toml"
    text = path.read_text()
    start = text.index('[[cell]]\nname = "tsd_bias"')
    path.write_text(text[:start] + text[text.index("[[spec]]", start):])
    out = tmp_path / "out"
    assert generate(root, out) == 0
    text = (out / "datasheet.md").read_text()
    assert "tsd_core is simulated from its extracted layout, and tsd_bias, which is not drawn, from its schematic" in text
    assert "| tsd_core extracted, tsd_bias schematic | signoff run signoff/tsd.toml, corner fast |" in row(
        text, "| Rising trip, RSEL=0 |")
    assert "Every row of" not in text


def test_mismatch_record_names_its_netlists(tmp_path):
    root = copy_case(tmp_path)
    path = root / "doc" / "mc" / "trip_tt.csv"
    lines = path.read_text().splitlines()
    lines[0] = ("# generated by make mc (python3 -m meas.mc): bench trip, corner tt, 200 fixed mismatch seeds, "
                "tsd_bias and tsd_core extracted netlists, runs in build/signoff/tsd.sim.trip/spec/trip")
    path.write_text("\n".join(lines) + "\n")
    out = tmp_path / "out"
    assert generate(root, out) == 0
    text = (out / "datasheet.md").read_text()
    assert "200 fixed mismatch seeds at tt on the tsd_bias and tsd_core extracted netlists (generated by" in text
    assert "| transistors, 200 seeds | 1.42 | 0.71 | tsd_bias and tsd_core extracted |" in text


def test_trim_records(tmp_path):
    assert generate(CASE, tmp_path) == 0
    text = (tmp_path / "datasheet.md").read_text()
    assert ("Over every code at tt the rising trip runs from 113.80 to 135.85 C at RSEL low, in steps of "
            "0.35 to 0.35 C, and from 136.36 to 153.37 C at RSEL high, in steps of 0.27 to 0.27 C") in text
    assert "| trim/slow_cold_bcs | -3 | 124.70 | 145.90 | -0.30 | +0.90 |" in text
    assert "| trim_leak/tt | +2 | 125.15 | 143.70 | +0.15 | -1.30 |" in text
    assert "has no rows on the trimmed trips" in text
    assert (tmp_path / "datasheet_trim.png").read_bytes().startswith(b"\x89PNG")


def test_trim_record_missing_a_code_fails(tmp_path):
    root = copy_case(tmp_path)
    path = root / "doc" / "trim" / "codes.csv"
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("7,")) + "\n")
    assert generate(root, tmp_path / "out") == 1
    assert not (tmp_path / "out" / "datasheet.md").exists()


def test_trim_search_record_without_its_run_fails(tmp_path):
    root = copy_case(tmp_path)
    path = root / "doc" / "trim" / "search.csv"
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("#")) + "\n")
    assert generate(root, tmp_path / "out") == 1
