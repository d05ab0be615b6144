import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas import startup

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
US = 1e-6
EDGE = 0.01

# stimulus of benches/startup.spice
RAMP_END = 10.0
EN_FALL = 30.0
EN_RISE = 40.0
END = 60.0
EN_MID = EN_RISE + EDGE / 2


def running_e2(temp):
    return 1.018 * 8.617333262e-5 * (temp + 273.15) * math.log(32)


def steps(start, *changes):
    """Breakpoints of a signal that starts at a level and moves to others at given times."""
    points = [(0.0, start)]
    level = start
    for moment, target in changes:
        points += [(moment, level), (moment + EDGE, target)]
        level = target
    return points


def build(tsd_n=None, e2=None, vbn=None, c2_over_e2=None, va=None, temp=27.0, vdd=3.3,
          en_rise=EN_RISE, end=END, grid=0.05):
    """Columns of a start-up run, in microseconds and volts, as the bench writes them."""
    running = running_e2(temp)
    supply = [(0.0, 0.0), (RAMP_END, vdd), (end, vdd)]
    en = [(0.0, 0.0), (RAMP_END, vdd), (EN_FALL, vdd), (EN_FALL + EDGE, 0.0),
          (en_rise, 0.0), (en_rise + EDGE, vdd)]
    if tsd_n is None:
        tsd_n = [(0.0, 0.0), (RAMP_END, vdd)]
    if e2 is None:
        e2 = steps(0.0, (RAMP_END - 2, running), (EN_FALL, 0.0), (en_rise + 1, running))
    vbn = vbn or [(0.0, 0.7)]
    c2_over_e2 = c2_over_e2 or [(0.0, 0.6)]
    va = va or [(0.0, 0.59)]

    signals = [supply, en, tsd_n, [(0.0, temp)], e2, vbn, c2_over_e2, va]
    corners = {t for signal in signals for t, _ in signal if t <= end}
    time = np.union1d(np.arange(0.0, end + grid / 2, grid), sorted(corners))

    def curve(points):
        moments, values = zip(*points)
        return np.interp(time, moments, values)

    columns = [time * US] + [curve(signal) for signal in signals]
    columns[7] = columns[7] + columns[5]
    return columns


def write(path, columns):
    names = ["time"] + list(startup.COLUMNS.values())[1:]
    lines = [" " + "".join(f"{name:<18}" for name in names)]
    for row in zip(*columns):
        lines.append(" " + " ".join(f"{value: .10e}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def run(tmp_path, capsys, **signals):
    status = startup.main([str(write(tmp_path / "waves.txt", build(**signals)))])
    out = capsys.readouterr().out
    figures = {}
    for line in out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return status, figures, out


def test_released_output_reads_high_at_once(tmp_path, capsys):
    status, figures, _ = run(tmp_path, capsys)
    assert status == 0
    assert figures["ramp_us"] == 0
    assert figures["en_us"] == 0
    assert figures["ramp_level"] == pytest.approx(1.0)
    assert figures["en_level"] == pytest.approx(1.0)


def test_tripped_output_settles_low_after_each_phase(tmp_path, capsys):
    tsd_n = [(0.0, 0.0), (RAMP_END, 3.3)] + steps(3.3, (13.0, 0.0), (30.5, 3.3), (42.505, 0.0))[1:]
    status, figures, _ = run(tmp_path, capsys, tsd_n=tsd_n, temp=165.0)
    assert status == 0
    # falling edges cross 10 % of VDD 9 ns after they start
    assert figures["ramp_us"] == pytest.approx(3.009, abs=0.002)
    assert figures["en_us"] == pytest.approx(42.514 - EN_MID, abs=0.002)
    assert figures["ramp_level"] == pytest.approx(0.0, abs=1e-4)
    assert figures["en_level"] == pytest.approx(0.0, abs=1e-4)


def test_late_glitch_moves_the_valid_time(tmp_path, capsys):
    tsd_n = [(0.0, 0.0), (RAMP_END, 3.3)] + steps(3.3, (25.0, 0.0), (25.2, 3.3), (50.0, 1.0), (50.3, 3.3))[1:]
    status, figures, _ = run(tmp_path, capsys, tsd_n=tsd_n)
    assert status == 0
    assert figures["ramp_us"] == pytest.approx(15.209, abs=0.002)
    assert figures["en_us"] == pytest.approx(50.3 + EDGE * 1.97 / 2.3 - EN_MID, abs=0.002)


def test_dip_inside_the_band_is_no_glitch(tmp_path, capsys):
    tsd_n = [(0.0, 0.0), (RAMP_END, 3.3)] + steps(3.3, (25.0, 3.0), (25.2, 3.3))[1:]
    status, figures, _ = run(tmp_path, capsys, tsd_n=tsd_n)
    assert status == 0
    assert figures["ramp_us"] == 0


@pytest.mark.parametrize("after_ramp, after_en", [(4.0, 2.5), (1.5, 3.0)])
def test_bias_time_is_the_later_phase(tmp_path, capsys, after_ramp, after_en):
    running = running_e2(27.0)
    e2 = steps(0.0, (5.0, running / 2), (RAMP_END + after_ramp, running), (EN_FALL, 0.0),
               (EN_RISE + 0.5, running / 2), (EN_RISE + after_en, running))
    status, figures, _ = run(tmp_path, capsys, e2=e2)
    assert status == 0
    # steps from half to full current enter the 2 % band 9.6 ns after they start
    ramp_time = after_ramp + 0.0096
    en_time = EN_RISE + after_en + 0.0096 - EN_MID
    assert figures["bias_us"] == pytest.approx(max(ramp_time, en_time), abs=0.002)


def test_core_running_before_the_ramp_ends_counts_zero(tmp_path, capsys):
    running = running_e2(-40.0)
    e2 = steps(0.0, (9.0, running), (EN_FALL, 0.0), (EN_RISE - 0.5, running))
    status, figures, _ = run(tmp_path, capsys, e2=e2, temp=-40.0)
    assert status == 0
    assert figures["bias_us"] == 0


@pytest.mark.parametrize("q2, va, expected", [(1.2, 0.9, 1.2), (0.8, 1.25, 1.25)])
def test_highest_collector_voltage(tmp_path, capsys, q2, va, expected):
    status, figures, _ = run(tmp_path, capsys,
                             c2_over_e2=[(0.0, 0.6), (50.0, 0.6), (50.5, q2), (51.0, 0.6)],
                             va=[(0.0, 0.59), (45.0, 0.59), (45.5, va), (46.0, 0.59)])
    assert status == 0
    assert figures["vce_max"] == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("share", [0.0, 0.7, 1.3])
def test_core_settled_off_its_running_point_gives_no_bias_time(tmp_path, capsys, share):
    stuck = share * running_e2(27.0)
    e2 = steps(0.0, (8.0, stuck), (EN_FALL, 0.0), (EN_RISE + 1, stuck))
    status, figures, _ = run(tmp_path, capsys, e2=e2)
    assert status == 0
    assert "bias_us" not in figures
    assert figures["ramp_level"] == pytest.approx(1.0)


@pytest.mark.parametrize("share", [0.0, 0.5])
def test_core_off_at_the_end_gives_no_bias_time(tmp_path, capsys, share):
    running = running_e2(27.0)
    e2 = steps(0.0, (8.0, running), (EN_FALL, 0.0), (EN_RISE + 1, share * running))
    status, figures, _ = run(tmp_path, capsys, e2=e2)
    assert status == 0
    assert "bias_us" not in figures
    assert figures["ramp_level"] == pytest.approx(1.0)


def test_core_dead_after_the_ramp_gives_no_bias_time(tmp_path, capsys):
    running = running_e2(27.0)
    e2 = steps(0.0, (8.0, running), (12.0, 0.0), (EN_FALL, 0.0), (EN_RISE + 1, running))
    status, figures, _ = run(tmp_path, capsys, e2=e2)
    assert status == 0
    assert "bias_us" not in figures
    assert figures["ramp_level"] == pytest.approx(1.0)


def test_output_between_rails_gives_nothing(tmp_path, capsys):
    tsd_n = [(0.0, 0.0), (RAMP_END, 3.3), (45.0, 3.3), (45.01, 1.6)]
    status, _, out = run(tmp_path, capsys, tsd_n=tsd_n)
    assert status != 0
    assert out == ""


def test_short_en_low_gives_nothing(tmp_path, capsys):
    status, _, out = run(tmp_path, capsys, en_rise=35.0)
    assert status != 0
    assert out == ""


def test_run_cut_short_gives_nothing(tmp_path, capsys):
    status, _, out = run(tmp_path, capsys, end=50.0)
    assert status != 0
    assert out == ""


def test_coarse_case_reads(capsys):
    assert startup.main([str(CASES / "startup_coarse.txt")]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert sorted(figures) == ["bias_us", "en_level", "en_us", "ramp_level", "ramp_us", "vce_max"]
    assert float(figures["en_us"]) == pytest.approx(2.509, abs=0.002)


@pytest.mark.parametrize("name", ["startup_missing.txt", "startup_truncated.txt", "startup_text.txt"])
def test_broken_file_fails_without_figures(name):
    result = subprocess.run([sys.executable, "-m", "meas.startup", str(CASES / name)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "startup:" in result.stderr


def test_file_found_through_signoff_dir(tmp_path):
    write(tmp_path / startup.WAVES, build())
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "meas.startup"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert "ramp_level = 1" in result.stdout.splitlines()
