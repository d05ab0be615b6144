import importlib.util
import shutil
import struct
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "datasheet"
PLOTS = ("datasheet_vb_va.png", "datasheet_corners.png", "datasheet_mc.png")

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
    assert "| schematic | signoff run signoff/tsd.toml, corner fast |" in trip
    assert "corner slow_highv |" in row(text, "| Rising trip, RSEL=1 |")
    assert "| 9.3 us |" in row(text, "| TSD_N valid after a supply ramp |")
    assert "corner slow, temp=165 |" in row(text, "| TSD_N valid after a supply ramp |")
    assert "| not measured |" in row(text, "| Mismatch sigma of the rising trip, RSEL=0 |")
    assert "| not measured |" in row(text, "| Model against transistors, rising trip |")
    assert "met on the schematic (stretch)" in row(text, "| Rising trip, RSEL=0, within 5 C |")
    assert "SIGNOFF OPEN" in text and "SIGNOFF PASS" in text

    # model beside transistors, release from trip less hysteresis of bench sweep
    assert "| tt | 0 | 125.3 | 125.5 | -0.2 | 107.4 | 107.2 | 0.2 |" in text

    # 40 samples each at -2, -1, 0, 1 and 2 C: sigma sqrt(400 / 199); chi-square 161.83 and 239.96 at 199
    assert "| 0 | 200 | 125.00 | 1.42 | 1.29 to 1.57 | 123.00 | 127.00 | 2 C at most |" in text
    assert "| 1 | 200 | 146.00 | 0.71 | 0.65 to 0.79 |" in text
    assert "| transistors, 200 seeds | 1.42 | 0.71 | schematic |" in text

    assert "| DRC | pass | no violation |" in text
    assert "| LVS | pass | 208 devices and 9 ports match |" in text
    assert "| slow | 128.1 C | 117 to 133 C | extracted | signoff run signoff/tsd_core.toml, corner slow |" in text
    assert "22,575 um2" in text
    assert "estimate" in text
    assert "- `mc_200_seeds`, not completed" in text
    assert "spec sigma_125 (error)" in text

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
