import math

import pytest

from meas import sweep, trip
from meas.wrdata import WaveError

SUPPLY = 3.3
TRIP = {0: 125.1, 1: 144.7}


def grid(start, stop, step):
    count = int(round((stop - start) / step))
    return [round(start + index * step, 6) for index in range(count + 1)]


def write_rising(path, trip_c, temperatures, dead=None):
    lines = ["temp-sweep v(tsd_n) v(x1.xcore.hot) v(x1.e2) v(x1.xcore.vb) v(x1.xcore.va) v(vdd)"]
    for celsius in temperatures:
        tripped = celsius > trip_c
        r1 = 1e-6 if celsius == dead else sweep.ideal_dvbe(celsius)
        out, hot = (0.0, SUPPLY) if tripped else (SUPPLY, 0.0)
        vb = r1 * 3.5 * (1.12 if tripped else 1.0)
        lines.append(f"{celsius} {out} {hot} {r1} {vb} {0.9 - 0.002 * celsius} {SUPPLY}")
    path.write_text("\n".join(lines) + "\n")


def make_run(folder, drives=("high",), shift=0.0, dead=None):
    for celsius in sweep.ANCHORS:
        (folder / f"anchor_{celsius}.txt").write_text(
            f"v(x1.e2) v(x1.xcore.va) v(vdd)\n{sweep.ideal_dvbe(celsius)} {0.9 - 0.002 * celsius} {SUPPLY}\n")
    for drive in drives:
        for setting in (0, 1):
            trip_c = TRIP[setting] + (shift if drive == "low" else 0.0)
            fine = grid(math.floor(trip_c) - 27.5, math.floor(trip_c) + 3, 0.25)
            write_rising(folder / f"{drive}_coarse_{setting}.txt", trip_c, grid(-40, 165, 2.5))
            write_rising(folder / f"{drive}_fine_{setting}.txt", trip_c, fine,
                         dead if (drive, setting) == ("high", 1) else None)
    return folder


def test_known_trips(tmp_path):
    result = trip.figures(make_run(tmp_path))
    assert result["trip0_c"] == pytest.approx(TRIP[0], abs=0.13)
    assert result["trip1_c"] == pytest.approx(TRIP[1], abs=0.13)
    assert "level_shift_c" not in result


def test_level_shift_is_the_larger_move(tmp_path):
    result = trip.figures(make_run(tmp_path, drives=("high", "low"), shift=-0.8))
    assert result["level_shift_c"] == pytest.approx(0.8, abs=0.26)


def test_dead_point_voids_the_run(tmp_path):
    make_run(tmp_path, dead=140.0)
    with pytest.raises(sweep.StateError, match="at 140.00 C: bias core off"):
        trip.figures(tmp_path)


def test_missing_low_sweep_fails(tmp_path):
    make_run(tmp_path, drives=("high", "low"))
    (tmp_path / "low_fine_1.txt").unlink()
    with pytest.raises(WaveError):
        trip.figures(tmp_path)


def test_garbled_file_fails(tmp_path):
    make_run(tmp_path)
    (tmp_path / "high_fine_0.txt").write_text("temp-sweep v(tsd_n)\n120 oops\n")
    assert trip.main(["trip", str(tmp_path)]) == 1


def write_leak(folder, amperes):
    (folder / "leak_125.txt").write_text(f"i(vleak) v(x1.xbias.c2)\n{amperes} 0.61\n")


def test_added_leakage_is_reported(tmp_path, capsys):
    make_run(tmp_path)
    write_leak(tmp_path, 6.4e-9)
    result = trip.figures(tmp_path, leak_units=64)
    assert result["leak_added_na"] == pytest.approx(6.4)
    assert trip.main(["trip", str(tmp_path), "--leak-units", "64"]) == 0
    assert "leak_added_na = 6.400" in capsys.readouterr().out


def test_units_on_a_net_of_their_own_fail(tmp_path):
    make_run(tmp_path)
    # a node name that misses q2's collector leaves the units with no current at all
    write_leak(tmp_path, 3e-15)
    with pytest.raises(sweep.StateError, match="not on Q2's collector"):
        trip.figures(tmp_path, leak_units=64)
    # the floor scales with the units: 100 pA is enough for 64, not for 192
    write_leak(tmp_path, 1e-10)
    assert trip.figures(tmp_path, leak_units=64)["leak_added_na"] == pytest.approx(0.1)
    with pytest.raises(sweep.StateError):
        trip.figures(tmp_path, leak_units=192)


def test_missing_leak_record_fails(tmp_path):
    make_run(tmp_path)
    with pytest.raises(WaveError):
        trip.figures(tmp_path, leak_units=64)
    (tmp_path / "leak_125.txt").write_text("v(x1.xbias.c2)\n0.61\n")
    with pytest.raises(WaveError, match="no column"):
        trip.figures(tmp_path, leak_units=64)
    assert "leak_added_na" not in trip.figures(tmp_path)
