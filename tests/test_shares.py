import numpy as np
import pytest

from model.shares import mismatch_header, read_transistors, shares
from model.tsd_model import ModelError
from tests.test_model import synthetic

HEADER = """* tt
.lib /kit/cornerMOShv.lib mos_tt
.lib /kit/cornerRES.lib res_typ
.lib /kit/cornerCAP.lib cap_typ
.lib /kit/cornerHBT.lib hbt_typ
.lib /kit/cornerDIO.lib dio_tt
.option seed=1 method=gear klu
.temp 27
"""


def test_mismatch_sections_and_seed():
    text = mismatch_header(HEADER, 17).splitlines()
    assert ".lib /kit/cornerMOShv.lib mos_tt_mismatch" in text
    assert ".lib /kit/cornerHBT.lib hbt_typ_mismatch" in text
    assert ".lib /kit/cornerDIO.lib dio_tt" in text
    assert ".option seed=17 method=gear klu" in text


def test_other_corner_or_no_seed_fails():
    with pytest.raises(ModelError, match="mos_tt"):
        mismatch_header(HEADER.replace("mos_tt", "mos_ss"), 2)
    with pytest.raises(ModelError, match="seed"):
        mismatch_header(HEADER.replace("seed=1 ", ""), 2)


def test_share_falls_on_the_block_that_moves():
    nominal = synthetic()
    samples = []
    for offset in (-2e-3, 0.0, 2e-3, 1e-3):
        sample = synthetic()
        sample["comparator"] = synthetic(v_sw=offset)["comparator"]
        samples.append(sample)
    rows = shares(nominal, samples)
    slope = 3.4 * 3.04e-4 + 1.8e-3
    expected = np.std([-2e-3, 0.0, 2e-3, 1e-3], ddof=1) / slope
    assert rows["comparator"][0] == pytest.approx(expected, rel=0.01)
    assert rows["pair"][0] == pytest.approx(0, abs=1e-6)
    assert rows["model_total"][0] == pytest.approx(expected, rel=0.01)


def test_transistor_record(tmp_path):
    path = tmp_path / "trip.csv"
    path.write_text("# run\nsample,trip0_c,trip1_c\n1,124,145\n2,126,147\n3,125,146\n")
    sigma0, sigma1, count = read_transistors(path)
    assert (sigma0, sigma1, count) == (pytest.approx(1.0), pytest.approx(1.0), 3)
    path.write_text("# run\nsample,trip0_c\n1,124\n")
    with pytest.raises(ModelError):
        read_transistors(path)
    path.write_text("# run\nsample,trip0_c,trip1_c\n1,124,x\n2,1,2\n3,1,2\n")
    with pytest.raises(ValueError):
        read_transistors(path)
