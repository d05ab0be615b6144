import math

import pytest

from meas import load, sweep
from meas.wrdata import WaveError

SUPPLY = 3.3
TRIP = {0: 125.37, 1: 146.11}
RELEASE = {0: 107.41, 1: 128.46}
HEADER = "temp-sweep v(tsd_n) v(x1.xcore.hot) v(x1.e2) v(x1.xcore.vb) v(x1.xcore.va) v(vdd)"
PULLS = {"vdd": -1e-6, "none": 0.0, "vss": 1e-6}


def grid(start, stop, step):
    count = int(round(abs(stop - start) / step))
    sign = 1 if stop > start else -1
    return [round(start + sign * index * step, 6) for index in range(count + 1)]


def rows(edge, temperatures, pull=None, dead=None):
    lines = []
    for celsius in temperatures:
        tripped = celsius > edge
        r1 = 1e-6 if celsius == dead else sweep.ideal_dvbe(celsius)
        out, hot = (0.0, SUPPLY) if tripped else (SUPPLY, 0.0)
        vb = r1 * 3.5 * (1.12 if tripped else 1.0)
        line = f"{celsius} {out} {hot} {r1} {vb} {0.9 - 0.002 * celsius} {SUPPLY}"
        lines.append(line if pull is None else f"{line} {pull}")
    return lines


def fine_grid(setting, rising):
    low = math.floor(10 * RELEASE[setting]) / 10 - 1.5
    high = math.floor(10 * TRIP[setting]) / 10 + 1.6
    return grid(low, high, 0.1) if rising else grid(high, low, 0.1)


def make_run(folder, shifts=None, order=("vdd", "none", "vss"), dead=None):
    """Sweeps on the deck's grids; shifts maps (pull, direction, setting) to a move in C."""
    shifts = shifts or {}
    for celsius in sweep.ANCHORS:
        (folder / f"anchor_{celsius}.txt").write_text(
            f"v(x1.e2) v(x1.xcore.va) v(vdd)\n{sweep.ideal_dvbe(celsius)} {0.9 - 0.002 * celsius} {SUPPLY}\n")
    for setting in (0, 1):
        for direction, edges in (("up", TRIP), ("down", RELEASE)):
            rising = direction == "up"
            coarse = grid(-40, 165, 2.5) if rising else grid(165, -40, 2.5)
            (folder / f"coarse_{direction}_{setting}.txt").write_text(
                "\n".join([HEADER] + rows(edges[setting], coarse)) + "\n")
            lines = [HEADER + " i(vload)"]
            for pull in order:
                moved = edges[setting] + shifts.get((pull, direction, setting), 0.0)
                lines += rows(moved, fine_grid(setting, rising), PULLS[pull],
                              dead if (pull, direction, setting) == ("vss", "down", 0) else None)
            (folder / f"fine_{direction}_{setting}.txt").write_text("\n".join(lines) + "\n")
    return folder


def test_known_figures(tmp_path):
    result = load.figures(make_run(tmp_path))
    assert result["trip0_c"] == pytest.approx(TRIP[0], abs=0.051)
    assert result["trip1_c"] == pytest.approx(TRIP[1], abs=0.051)
    assert result["hyst0_c"] == pytest.approx(TRIP[0] - RELEASE[0], abs=0.11)
    assert result["hyst1_c"] == pytest.approx(TRIP[1] - RELEASE[1], abs=0.11)
    assert result["trip1_vss_c"] == result["trip1_c"]
    assert result["load_shift_c"] == pytest.approx(0.0, abs=1e-9)


def test_the_passes_may_come_in_any_order(tmp_path):
    shifted = {("vss", "up", 1): 0.3}
    first = load.figures(make_run(tmp_path, shifted))
    again = load.figures(make_run(tmp_path, shifted, order=("vss", "none", "vdd")))
    assert first == again
    assert first["trip1_vss_c"] - first["trip1_c"] == pytest.approx(0.3, abs=0.11)


def test_a_release_move_is_a_hysteresis_shift(tmp_path):
    # the release rising by 0.5 C shrinks the hysteresis by as much; the trip stays
    result = load.figures(make_run(tmp_path, {("vdd", "down", 1): 0.5}))
    assert result["trip1_vdd_c"] == result["trip1_c"]
    assert result["hyst1_vdd_c"] - result["hyst1_c"] == pytest.approx(-0.5, abs=0.11)
    assert result["load_shift_c"] == pytest.approx(0.5, abs=0.11)


@pytest.mark.parametrize("order", [(0.3, -0.8), (-0.8, 0.3)])
def test_worst_shift_in_both_orders(tmp_path, order):
    pull_up, pull_down = order
    result = load.figures(make_run(tmp_path, {("vdd", "up", 0): pull_up, ("vss", "up", 0): pull_down}))
    assert result["load_shift_c"] == pytest.approx(0.8, abs=0.11)
    assert result["trip0_vdd_c"] - result["trip0_c"] == pytest.approx(pull_up, abs=0.11)


def test_a_missing_or_repeated_pass_fails(tmp_path):
    make_run(tmp_path, order=("vdd", "none"))
    with pytest.raises(sweep.StateError, match="2 passes"):
        load.figures(tmp_path)
    make_run(tmp_path, order=("vdd", "none", "none"))
    with pytest.raises(sweep.StateError, match="pass 3"):
        load.figures(tmp_path)


def test_a_pass_on_its_own_grid_fails(tmp_path):
    make_run(tmp_path)
    path = tmp_path / "fine_up_0.txt"
    lines = path.read_text().splitlines()
    lines = lines[:-1]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(sweep.StateError, match="grid"):
        load.figures(tmp_path)


def test_a_sweep_that_starts_tripped_voids_the_run(tmp_path):
    make_run(tmp_path)
    path = tmp_path / "fine_up_1.txt"
    lines = path.read_text().splitlines()
    first = lines[1].split()
    first[1:3] = ["0.0", str(SUPPLY)]
    lines[1] = " ".join(first)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(sweep.StateError, match="fine_up_1, pull vdd: 2 transitions"):
        load.figures(tmp_path)


def test_swapped_direction_fails(tmp_path):
    make_run(tmp_path)
    (tmp_path / "fine_down_1.txt").write_text((tmp_path / "fine_up_1.txt").read_text())
    with pytest.raises(sweep.StateError, match="wrong way"):
        load.figures(tmp_path)


def test_dead_point_voids_the_run(tmp_path):
    make_run(tmp_path, dead=110.0)
    with pytest.raises(sweep.StateError, match="pull vss at 110.00 C: bias core off"):
        load.figures(tmp_path)


def test_missing_or_garbled_sweep_fails(tmp_path, capsys):
    make_run(tmp_path)
    (tmp_path / "fine_down_1.txt").unlink()
    with pytest.raises(WaveError):
        load.figures(tmp_path)
    make_run(tmp_path)
    path = tmp_path / "fine_up_0.txt"
    path.write_text(path.read_text().replace(" i(vload)", ""))
    with pytest.raises(WaveError):
        load.figures(tmp_path)
    (tmp_path / "coarse_up_0.txt").write_text(HEADER + "\n124.0 3.3 oops\n")
    assert load.main(["load", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""
