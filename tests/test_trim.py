"""meas.trim on tests/cases/trim: a search whose trials read tripped at codes 0, +4 and +5 and
released at +16, +8 and +6, so it ends on code +5; trimmed sweeps on a 0.1 C grid whose TSD_N
falls between 125.3 and 125.4 C (RSEL low) and between 144.2 and 144.3 C (RSEL high), with the
hysteresis leg switching there."""
import shutil
from pathlib import Path

import pytest

from meas import sweep, trim
from meas.wrdata import WaveError

CASES = Path(__file__).parent / "cases" / "trim"
HEADER = "trial code tsd_n vdd e2 temp"
RUNNING_E2 = sweep.ideal_dvbe(125.17) * 1.02


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES, folder)
    return folder


def write_trials(folder, reads, e2=RUNNING_E2, codes=None, levels=None):
    """Trials of a search whose reads are given as True (tripped) or False, as the deck writes them."""
    rows, found = [HEADER], 0
    for index, (weight, tripped) in enumerate(zip(trim.WEIGHTS, reads)):
        code = codes[index] if codes else found + weight - 32
        level = levels[index] if levels else (1.8e-7 if tripped else 3.3)
        rows.append(f"{index} {code} {level} 3.3 {e2} 125.17")
        found += weight if tripped else 0
    (folder / "trials.txt").write_text("\n".join(rows) + "\n")


def test_known_answer():
    result = trim.figures(CASES)
    assert result["code"] == 5
    assert result["trimmed0_c"] == pytest.approx(125.35, abs=1e-6)
    assert result["trimmed_err0_c"] == pytest.approx(0.35, abs=1e-6)
    assert result["trimmed1_c"] == pytest.approx(144.25, abs=1e-6)
    assert result["trimmed_err1_c"] == pytest.approx(-0.75, abs=1e-6)


def test_printed_figures(capsys):
    assert trim.main(["trim", str(CASES)]) == 0
    out = capsys.readouterr().out
    assert "code = 5\n" in out
    assert "trimmed_err0_c = 0.350" in out
    assert "trimmed_err1_c = -0.750" in out


@pytest.mark.parametrize("reads, code", [
    ([True] * 6, 31),            # every trial trips: the trip lies below the die at every code
    ([False] * 6, -32),          # none trips
    ([False, True, True, True, True, True], -1),
    ([True, False, False, False, False, False], 0),
])
def test_search_ends(run, reads, code):
    write_trials(run, reads)
    assert trim.search(run) == code


def test_trial_code_that_does_not_follow_the_reads_fails(run):
    # trial 1 tried code +8 where the read of code 0 (tripped) leads to +16
    write_trials(run, [True, False, False, True, False, True], codes=[0, 8, 4, 6, 5, 5])
    with pytest.raises(sweep.StateError, match="trial 1 is code 8, expected 16"):
        trim.search(run)


def test_read_off_both_rails_fails(run):
    write_trials(run, [True] * 6, levels=[1.8e-7, 1.6, 1.8e-7, 1.8e-7, 1.8e-7, 1.8e-7])
    with pytest.raises(sweep.StateError, match="off both rails"):
        trim.search(run)


def test_read_with_the_core_stopped_fails(run):
    write_trials(run, [True] * 6, e2=1e-6)
    with pytest.raises(sweep.StateError, match="bias core off its running point"):
        trim.search(run)


def test_too_few_trials_fail(run):
    lines = (run / "trials.txt").read_text().splitlines()
    (run / "trials.txt").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(sweep.StateError, match="5 trials, expected 6"):
        trim.search(run)


def test_trial_at_another_temperature_fails(run):
    text = (run / "trials.txt").read_text().replace(" 125.17\n", " 125.0\n", 1)
    (run / "trials.txt").write_text(text)
    with pytest.raises(sweep.StateError, match="not 125.17 C"):
        trim.search(run)


def test_missing_sweep_fails(run):
    (run / "trimmed_1.txt").unlink()
    with pytest.raises(WaveError, match="trimmed_1.txt"):
        trim.figures(run)


def test_garbled_trials_fail(run):
    (run / "trials.txt").write_text(HEADER + "\n0 0 low 3.3 0.12 125.17\n")
    assert trim.main(["trim", str(run)]) == 1


def test_rising_sweep_that_rises_fails(run):
    # TSD_N low below the step and high above it: the wrong way
    path = run / "trimmed_0.txt"
    lines = path.read_text().splitlines()
    rows = []
    for line in lines[1:]:
        words = line.split()
        tripped = float(words[1]) < 1.65
        words[1], words[2] = ("3.3", "0") if tripped else ("0", "3.3")
        rows.append(" ".join(words))
    path.write_text("\n".join([lines[0]] + rows) + "\n")
    with pytest.raises(sweep.StateError):
        trim.figures(run)


def test_second_transition_fails(run):
    path = run / "trimmed_1.txt"
    lines = path.read_text().splitlines()
    # the last point reads high again
    words = lines[-1].split()
    words[1], words[2] = "3.3", "0"
    path.write_text("\n".join(lines[:-1] + [" ".join(words)]) + "\n")
    with pytest.raises(sweep.StateError, match="2 transitions"):
        trim.figures(run)
