"""Bench input_edge's own measurement, run by ngspice on behavioural stand-ins for the macro
whose answers are known: a current pulse of 300 uA while EN is near mid-supply, TSD_N low only
while hot and enabled, E2 at 70 mV while enabled."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parents[1] / "benches" / "input_edge.spice"
LOAD_UA = 3.3  # 1 MOhm across 3.3 V

GOOD = """.subckt tsd_top VDD VSS EN RSEL TEST TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] TSD_N
rload VDD VSS 1meg
bpulse VDD VSS i = (v(EN) > 0.45 * v(VDD) && v(EN) < 0.55 * v(VDD)) ? 300u : 0
be E2 VSS v = v(EN) > 0.5 * v(VDD) ? 0.07 : 0
bt TSD_N VSS v = (temper > 100 && v(EN) > 0.5 * v(VDD)) ? 0 : v(VDD)
.ends
"""


def run(tmp_path, stand_in, celsius=27):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    (tmp_path / "netlist").mkdir()
    if stand_in is not None:
        (tmp_path / "netlist" / "tsd_top.spice").write_text(stand_in)
    deck = DECK.read_text().replace(".param edge=1m", ".param edge=10u")
    title, rest = deck.split("\n", 1)
    (tmp_path / "run.sp").write_text(f"{title}\n.param vdd=3.3\n.temp {celsius}\n{rest}")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    return {name: float(value) for name, value in
            re.findall(r"^(edge_ok|idd_edge_peak_ua) = (\S+)$", done.stdout, re.MULTILINE)}, done


def test_cold_macro_reads_high_and_the_pulse_is_measured(tmp_path):
    figures, _ = run(tmp_path, GOOD)
    assert figures["edge_ok"] == 1
    assert figures["idd_edge_peak_ua"] == pytest.approx(300 + LOAD_UA, abs=1)


def test_hot_macro_reads_low(tmp_path):
    figures, _ = run(tmp_path, GOOD, celsius=150)
    assert figures["edge_ok"] == 1


def test_a_flag_of_the_wrong_sign_fails(tmp_path):
    # TSD_N low while cold
    figures, _ = run(tmp_path, GOOD.replace("temper > 100", "temper < 100"))
    assert figures["edge_ok"] == 0


def test_a_macro_that_does_not_stop_fails(tmp_path):
    figures, _ = run(tmp_path, GOOD.replace("? 0.07 : 0", "? 0.07 : 0.07"))
    assert figures["edge_ok"] == 0


def test_a_glitch_on_the_rsel_edge_fails(tmp_path):
    glitch = GOOD.replace(": v(VDD)\n", ": (v(RSEL) > 0.45 * v(VDD) && v(RSEL) < 0.55 * v(VDD)) ? 0 : v(VDD)\n")
    figures, _ = run(tmp_path, glitch)
    assert figures["edge_ok"] == 0


def test_a_wrong_state_after_rsel_falls_fails(tmp_path):
    # with 10 us edges RSEL is back low at 77 us and EN starts to fall at 98 us
    late = GOOD.replace(": v(VDD)\n", ": (time > 80u && time < 98u) ? 0 : v(VDD)\n")
    figures, _ = run(tmp_path, late)
    assert figures["edge_ok"] == 0


def test_missing_macro_gives_no_figure(tmp_path):
    figures, done = run(tmp_path, None)
    assert "edge_ok" not in figures
    assert "error" in (done.stdout + done.stderr).lower()
