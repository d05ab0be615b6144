"""meas.trim_steps on tests/cases/trim_steps: sweeps laid out as benches/trim_steps.spice writes
them (code 0 at RSEL low from 80 to 146 C through its trip, every other code on 14 points 2 C
apart ending 1 C short of 125 C + 20 C x setting + 0.34 or 0.27 C x code), where v(inp) - v(va)
is 3 mV/C x (T - trip) + 0.02 mV/C^2 x (T - trip)^2 about a chosen trip. TSD_N falls, the
hysteresis leg switches and v(inp) jumps by 50 mV at the first point at or above the trip. The
trips are, at RSEL low, -32: 113.8, -1: 124.7, 0: 125.0, +1: 125.4, +15: 130.2, +16: 130.5,
+31: 135.9 C, and at RSEL high 135.0 (its sweep runs through it), 144.75, 145.0, 145.3, 149.0,
149.3 and 153.3 C."""
import shutil
from pathlib import Path

import pytest

from meas import sweep, trim_steps
from meas.wrdata import WaveError

CASES = Path(__file__).parent / "cases" / "trim_steps"
TRIPS = {0: {-32: 113.8, -1: 124.7, 0: 125.0, 1: 125.4, 15: 130.2, 16: 130.5, 31: 135.9},
         1: {-32: 135.0, -1: 144.75, 0: 145.0, 1: 145.3, 15: 149.0, 16: 149.3, 31: 153.3}}


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES, folder)
    return folder


def rewrite(path, change):
    """Rewrites the data rows of a sweep: change(row as a list of floats) returns the new row."""
    lines = path.read_text().splitlines()
    rows = [[float(word) for word in line.split()] for line in lines[1:]]
    path.write_text("\n".join([lines[0]] + [" ".join(f"{value:.10e}" for value in change(row))
                                            for row in rows]) + "\n")


def test_known_trips():
    found = trim_steps.trips(CASES)
    for setting, by_code in TRIPS.items():
        assert set(found[setting]) == set(by_code)
        for code, trip in by_code.items():
            # a parabola through three points of a parabola is exact
            assert found[setting][code] == pytest.approx(trip, abs=1e-6), (setting, code)


def test_known_figures():
    result = trim_steps.figures(CASES)
    assert result["step0_c"] == pytest.approx(0.4, abs=1e-6)
    assert result["range_up0_c"] == pytest.approx(10.9, abs=1e-6)
    assert result["range_down0_c"] == pytest.approx(11.2, abs=1e-6)
    assert result["step1_c"] == pytest.approx(0.3, abs=1e-6)
    assert result["range_up1_c"] == pytest.approx(8.3, abs=1e-6)
    assert result["range_down1_c"] == pytest.approx(10.0, abs=1e-6)
    assert result["bit4_carry0_c"] == pytest.approx(0.3, abs=1e-6)
    assert result["monotonic"] == 1


def fake_trips(monkeypatch, found):
    monkeypatch.setattr(trim_steps, "trips", lambda folder: found)


def test_largest_step_either_side_of_code_0(monkeypatch):
    base = {code: 125.0 + 0.35 * code for code in trim_steps.REQUIRED[0]}
    for below, above, largest in ((0.25, 0.45, 0.45), (0.45, 0.25, 0.45)):
        setting0 = {**base, -1: 125.0 - below, 1: 125.0 + above}
        fake_trips(monkeypatch, {0: setting0, 1: dict(setting0)})
        result = trim_steps.figures("unused")
        assert result["step0_c"] == pytest.approx(largest)
        assert result["step1_c"] == pytest.approx(largest)


def test_a_falling_step_counts_by_its_size_and_breaks_monotonic(monkeypatch):
    setting0 = {code: 125.0 + 0.35 * code for code in trim_steps.REQUIRED[0]}
    fake_trips(monkeypatch, {0: {**setting0, 1: 124.4}, 1: setting0})
    result = trim_steps.figures("unused")
    assert result["step0_c"] == pytest.approx(0.6)
    assert result["monotonic"] == 0


@pytest.mark.parametrize("setting", [0, 1])
def test_carry_that_falls_breaks_monotonic_at_either_setting(monkeypatch, setting):
    good = {code: 125.0 + 0.35 * code for code in trim_steps.REQUIRED[0]}
    bad = {**good, 16: good[15] - 5}
    found = {0: good, 1: good}
    found[setting] = bad
    fake_trips(monkeypatch, found)
    result = trim_steps.figures("unused")
    assert result["monotonic"] == 0
    assert result["bit4_carry0_c"] == pytest.approx(-5.0 if setting == 0 else 0.35)


def test_ranges_take_their_sign_from_the_codes(monkeypatch):
    setting0 = {code: 125.0 + 0.3 * code for code in trim_steps.REQUIRED[0]}
    fake_trips(monkeypatch, {0: setting0, 1: setting0})
    result = trim_steps.figures("unused")
    assert result["range_up0_c"] == pytest.approx(9.3)
    assert result["range_down0_c"] == pytest.approx(9.6)


def test_missing_code_fails(run):
    (run / "code_1_31.txt").unlink()
    with pytest.raises(WaveError, match="code_1_31"):
        trim_steps.figures(run)


def test_garbled_sweep_fails(run):
    (run / "code_0_1.txt").write_text("temp-sweep v(tsd_n)\n120 oops\n")
    assert trim_steps.main(["trim_steps", str(run)]) == 1


def test_missing_column_fails(run):
    lines = (run / "code_0_-1.txt").read_text().splitlines()
    (run / "code_0_-1.txt").write_text("\n".join(line.rsplit(" ", 1)[0] for line in lines) + "\n")
    with pytest.raises(WaveError, match="no column v\\(vdd\\)"):
        trim_steps.figures(run)


def test_bias_off_its_running_point_fails(run):
    rewrite(run / "code_0_15.txt", lambda row: row[:3] + [row[3] * 0.5] + row[4:])
    with pytest.raises(sweep.StateError, match="bias core off its running point"):
        trim_steps.figures(run)


def test_sweep_that_starts_tripped_fails(run):
    rewrite(run / "code_0_16.txt", lambda row: [row[0], 0.0, 3.3] + row[3:])
    with pytest.raises(sweep.StateError, match="not high at the first point"):
        trim_steps.figures(run)


def test_fall_far_from_the_zero_fails(run):
    # TSD_N and the leg switch 4 C before v(inp) - v(va) crosses zero: a state landed tripped
    def early(row):
        tripped = row[0] >= 121.0
        return [row[0], 0.0 if tripped else 3.3, 3.3 if tripped else 0.0, row[3],
                row[4] * (1.2 if tripped else 1.0)] + row[5:]
    rewrite(run / "code_0_0.txt", early)
    with pytest.raises(sweep.StateError, match="away from the zero"):
        trim_steps.figures(run)


def test_zero_too_far_beyond_the_sweep_fails(run):
    # the last six points of code +31 cut off: its zero lies 12 C beyond the new last point
    path = run / "code_0_31.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-6]) + "\n")
    with pytest.raises(sweep.StateError, match="beyond the last released point"):
        trim_steps.figures(run)


def test_parabola_root_known_answers():
    # y = 2 (t - 3) + 0.5 (t - 3)^2 rises through zero at 3; the other root, -1, falls
    points = [(t, 2 * (t - 3) + 0.5 * (t - 3) ** 2) for t in (0.0, 1.0, 2.0)]
    assert trim_steps.quadratic_root(points, "p") == pytest.approx(3.0)
    line = [(t, -4 + 2 * t) for t in (0.0, 1.0, 2.0)]
    assert trim_steps.quadratic_root(line, "l") == pytest.approx(2.0)
    with pytest.raises(sweep.StateError):
        trim_steps.quadratic_root([(t, -1 - t) for t in (0.0, 1.0, 2.0)], "f")
