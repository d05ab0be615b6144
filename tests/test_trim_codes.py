"""meas.trim_codes on runs made from tests/cases/trim_steps: code 0 and one other code at both
settings, whose trips that file's docstring in tests/test_trim_steps.py gives."""
import shutil

import pytest

from meas import sweep, trim_codes
from meas.wrdata import WaveError
from tests.test_trim_steps import CASES, TRIPS


def one_code(tmp_path, code):
    folder = tmp_path / f"code_{code}"
    folder.mkdir()
    for setting in (0, 1):
        for swept in {0, code}:
            name = f"code_{setting}_{swept}.txt"
            shutil.copy(CASES / name, folder / name)
    return folder


@pytest.mark.parametrize("code", (-32, 1, 31))
def test_known_trips_and_shifts(tmp_path, code):
    result = trim_codes.figures(one_code(tmp_path, code))
    assert result["code"] == code
    for setting in (0, 1):
        assert result[f"trip{setting}_c"] == pytest.approx(TRIPS[setting][code], abs=1e-6)
        assert result[f"shift{setting}_c"] == pytest.approx(TRIPS[setting][code] - TRIPS[setting][0],
                                                            abs=1e-6)


def test_code_0_alone(tmp_path):
    result = trim_codes.figures(one_code(tmp_path, 0))
    assert result["code"] == 0
    assert result["trip0_c"] == pytest.approx(125.0, abs=1e-6)
    assert result["shift1_c"] == 0


def test_two_other_codes_fail(tmp_path):
    folder = one_code(tmp_path, 1)
    shutil.copy(CASES / "code_0_15.txt", folder / "code_0_15.txt")
    with pytest.raises(sweep.StateError):
        trim_codes.figures(folder)


def test_missing_setting_fails(tmp_path):
    folder = one_code(tmp_path, 16)
    (folder / "code_1_16.txt").unlink()
    with pytest.raises((WaveError, FileNotFoundError, OSError)):
        trim_codes.figures(folder)


def test_garbled_name_fails(tmp_path):
    folder = one_code(tmp_path, 1)
    shutil.copy(CASES / "code_0_1.txt", folder / "code_0_x.txt")
    with pytest.raises(WaveError):
        trim_codes.figures(folder)


def test_garbled_sweep_fails(tmp_path):
    folder = one_code(tmp_path, 15)
    (folder / "code_0_15.txt").write_text("temp-sweep v(tsd_n)\n1 2\n")
    with pytest.raises(WaveError):
        trim_codes.figures(folder)
