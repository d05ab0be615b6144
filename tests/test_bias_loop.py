import cmath
import math

import pytest

from meas import bias_loop

CELLS = """* cells
.subckt tsd_bias VDD VSS EN VPB VPC STARTUP E2
+ X1
xmn2 VPB X1 C2 VSS sg13_hv_nmos w=4u l=2u
xmn1_0 X1 X1 VBN VSS sg13_hv_nmos w=4u l=2u
.ends tsd_bias
.subckt tsd_core VDD VSS EN RSEL TEST TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] VPB VPC
+ STARTUP E2 TSD_N X1 w_hysteresis=2.95u
xmp1_0 D1 VPB VDD VDD sg13_hv_pmos w=10u l=10u
xmpc1_0 X1 VPC D1 VDD sg13_hv_pmos w=10u l=2u
.ends tsd_core
"""

# a transconductor from x into y, loaded on both sides of the break: T = gm (Ro || Ri || 1/sC)
GM, RO, RI, CAP = 1e-3, 10e3, 10e3, 1e-9


def known_loop(sign, cap_side):
    source = "g1 y 0 x 0" if sign > 0 else "g1 0 y x 0"
    return f"""small loop
{source} {GM}
ro y 0 {RO}
ri x 0 {RI}
ccap {cap_side} 0 {CAP}
{bias_loop.injection_sources("x", "y")}
.control
set wr_singlescale
set wr_vecnames
{bias_loop.injection_commands("x", "y")}.endc
.end
"""


def expected(sign, frequency):
    admittance = 1 / RO + 1 / RI + 2j * math.pi * frequency * CAP
    return sign * GM / admittance


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("cap_side", ["x", "y"])
def test_known_circuit(tmp_path, sign, cap_side):
    bias_loop.simulate(tmp_path, "loop.sp", known_loop(sign, cap_side))
    frequency, ratios = bias_loop.loop_gain(tmp_path)
    for f, ratio in zip(frequency, ratios):
        assert abs(ratio / expected(sign, f) - 1) < 1e-3
    assert bias_loop.decibels(ratios[0]) == pytest.approx(20 * math.log10(5), abs=0.01)
    assert (ratios[0].real > 0) == (sign > 0)


def test_synthetic_two_port():
    # unilateral loop with complex loads on both sides; the voltage run alone is off by 1 + Zo/Zi
    gm, zo, zi = -2e-3, 4e3 / (1 + 0.5j), 1e3 + 300j
    truth = gm * zo * zi / (zo + zi)
    forward = 1.0
    back = -(gm + 1 / zi) * zo * forward
    node = 1 / (1 / zo + gm + 1 / zi)
    source = -node / zi
    assert bias_loop.return_ratio(forward, back, source) == pytest.approx(truth)
    assert bias_loop.return_ratio(2 * forward, 2 * back, source) == pytest.approx(truth)
    assert bias_loop.return_ratio(forward, back, 2 * source, injected=2.0) == pytest.approx(truth)
    assert abs(-back / forward) != pytest.approx(abs(truth))


def test_middlebrook_values():
    assert bias_loop.middlebrook(11, 11) == pytest.approx(5)
    assert bias_loop.middlebrook(3.0, 1e12) == pytest.approx(3.0, rel=1e-6)
    assert bias_loop.decibels(-1 / (1 + math.log(32))) == pytest.approx(-12.99, abs=0.01)
    assert bias_loop.decibels(0.5) == pytest.approx(-6.02, abs=0.01)


def test_null_response_fails():
    with pytest.raises(bias_loop.LoopError):
        bias_loop.return_ratio(0, 1, 1)
    with pytest.raises(bias_loop.LoopError):
        bias_loop.return_ratio(1, 1, 0)


def test_break_splits_only_x1():
    bias, core = bias_loop.instances(CELLS)
    assert bias == "xbias VDD 0 EN VPB VPC STARTUP E2 X1 tsd_bias"
    assert core == "xcore VDD 0 EN RSEL 0 0 0 0 0 0 0 VPB VPC STARTUP E2 TSD_N X1_DRAIN tsd_core"
    deck = bias_loop.deck("/run/header.spice", "/run/cells.spice", bias, core).splitlines()
    assert "vbreak X1 X1_DRAIN dc 0 ac 1" in deck
    assert "ibreak 0 X1_DRAIN dc 0 ac 0" in deck
    assert deck[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]


def test_break_follows_the_port_order():
    swapped = CELLS.replace("tsd_bias VDD VSS EN VPB VPC STARTUP E2\n+ X1", "tsd_bias X1 VSS VDD EN VPB VPC STARTUP E2")
    assert bias_loop.instances(swapped)[0] == "xbias X1 0 VDD EN VPB VPC STARTUP E2 tsd_bias"


def test_break_needs_x1_on_both_blocks():
    with pytest.raises(bias_loop.LoopError, match="X1 is not a port of tsd_bias"):
        bias_loop.instances(CELLS.replace("+ X1\n", ""))
    with pytest.raises(bias_loop.LoopError, match="X1 is not a port of tsd_core"):
        bias_loop.instances(CELLS.replace("TSD_N X1 w_hysteresis", "TSD_N w_hysteresis"))


def test_core_inputs_are_tied_low_whatever_their_order():
    # TEST and each TRIM bit land on ground, so no gate of the core floats
    reordered = CELLS.replace("TEST TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] VPB VPC\n+ STARTUP",
                              "TRIM[0] VPB TRIM[1] TRIM[2] VPC TRIM[3] TRIM[4] TRIM[5] TEST\n+ STARTUP")
    core = bias_loop.instances(reordered)[1]
    assert core == "xcore VDD 0 EN RSEL 0 VPB 0 0 VPC 0 0 0 0 STARTUP E2 TSD_N X1_DRAIN tsd_core"
    with pytest.raises(bias_loop.LoopError, match="TEST is not a port of tsd_core"):
        bias_loop.instances(CELLS.replace(" TEST ", " "))
    with pytest.raises(bias_loop.LoopError, match=r"TRIM\[3\] is not a port of tsd_core"):
        bias_loop.instances(CELLS.replace(" TRIM[3] ", " "))


def test_break_needs_both_cells_once():
    with pytest.raises(bias_loop.LoopError, match="0 definitions of tsd_core"):
        bias_loop.instances(CELLS.replace("tsd_core", "tsd_core2"))
    with pytest.raises(bias_loop.LoopError, match="2 definitions of tsd_bias"):
        bias_loop.instances(CELLS + CELLS)


def write_sweep(path, names, count=181, stop=1e9, value=0.5):
    header = "frequency " + " ".join(f"{name}_re {name}_im" for name in names)
    rows = []
    for index in range(count):
        frequency = 10 ** (math.log10(stop) * index / (count - 1))
        rows.append(f"{frequency:.8e} " + " ".join(f"{value} 0.0" for _ in names))
    path.write_text(header + "\n" + "\n".join(rows) + "\n")


def good_runs(folder):
    write_sweep(folder / "loop_voltage", ("forward", "back"))
    write_sweep(folder / "loop_current", ("source",), value=-0.5)


def test_runs_parse(tmp_path):
    good_runs(tmp_path)
    frequency, ratios = bias_loop.loop_gain(tmp_path)
    assert len(frequency) == 181
    assert ratios[0] == pytest.approx(bias_loop.middlebrook(-1, 1))


def test_missing_run_fails(tmp_path):
    good_runs(tmp_path)
    (tmp_path / "loop_current").unlink()
    with pytest.raises(bias_loop.LoopError):
        bias_loop.loop_gain(tmp_path)


@pytest.mark.parametrize("spoil", ["nan", "text", "short", "column", "range"])
def test_garbled_run_fails(tmp_path, spoil):
    good_runs(tmp_path)
    path = tmp_path / "loop_voltage"
    if spoil == "range":
        write_sweep(path, ("forward", "back"), stop=1e6)
    else:
        lines = path.read_text().splitlines()
        if spoil == "nan":
            lines[5] = lines[5].replace("0.5", "nan", 1)
        elif spoil == "text":
            lines[5] = "Error: no such vector"
        elif spoil == "short":
            lines = lines[:50]
        else:
            lines = [line.rsplit(" ", 1)[0] for line in lines]
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(bias_loop.LoopError):
        bias_loop.loop_gain(tmp_path)


def test_operating_point_check(tmp_path):
    (tmp_path / "loop_op").write_text(f"x core\n0 {bias_loop.ideal_dvbe(27):.6f}\n")
    assert bias_loop.running(tmp_path, 27) == pytest.approx(0.0913, abs=2e-4)
    with pytest.raises(bias_loop.LoopError, match="not running"):
        bias_loop.running(tmp_path, 150)
    (tmp_path / "loop_op").write_text("x core\n0 1e-9\n")
    with pytest.raises(bias_loop.LoopError, match="not running"):
        bias_loop.running(tmp_path, 27)


def test_simulator_error_fails(tmp_path):
    broken = "broken\nx1 a b nosuchcell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(bias_loop.LoopError, match="ngspice failed"):
        bias_loop.simulate(tmp_path, "broken.sp", broken)


def test_main_without_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert bias_loop.main() == 1
    assert capsys.readouterr().out == ""


def test_main_fails_on_netlist_without_x1(tmp_path, monkeypatch, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS.replace("+ X1\n", ""))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert bias_loop.main() == 1
    assert capsys.readouterr().out == ""
    assert not (tmp_path / "bias_loop.sp").exists()
