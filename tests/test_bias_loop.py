import cmath
import math

import pytest

from meas import bias_loop

BIAS = """* cells
.subckt tsd_other VDD VSS VPB
xmp1_0 D1 VPB VDD VDD sg13_hv_pmos w=10u l=10u
.ends tsd_other
.subckt tsd_bias VDD VSS EN VPB VPC
xmn2 VPB X1 C2 VSS sg13_hv_nmos w=4u l=2u
xmp2 D2 VPB VDD VDD sg13_hv_pmos w=10u l=10u
xmpc2 VPB VPC D2 VDD sg13_hv_pmos w=10u l=2u
xmp1_0 D1 VPB VDD VDD sg13_hv_pmos w=10u l=10u
XMP1[1] D1 VPB VDD VDD sg13_hv_pmos
+ w=10u l=10u
xmpc1_0 X1 VPC D1 VDD sg13_hv_pmos w=10u l=2u
xcdb VPB VDD cap_cmim l=20u w=20u
.ends tsd_bias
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


def test_rewrite_moves_only_unit_gates():
    text = bias_loop.open_loop(BIAS)
    lines = text.splitlines()
    assert lines[0] == ".subckt tsd_bias_open VDD VSS EN VPB VPC VPB_LOOP"
    assert lines[-1] == ".ends tsd_bias_open"
    moved = [line for line in lines if "VPB_LOOP" in line.split()[1:3]]
    assert [line.split()[0] for line in moved] == ["xmp1_0", "XMP1[1]"]
    assert "XMP1[1] D1 VPB_LOOP VDD VDD sg13_hv_pmos w=10u l=10u" in lines
    original = bias_loop.logical_lines(BIAS)
    kept = original[original.index(".subckt tsd_bias VDD VSS EN VPB VPC") + 1:-1]
    for before, after in zip(kept, lines[1:-1]):
        if before.split()[0].lower().startswith("xmp1"):
            assert before.replace(" VPB ", " VPB_LOOP ", 1) == after
        else:
            assert before == after
    assert "tsd_other" not in text


def test_rewrite_needs_units():
    with pytest.raises(bias_loop.LoopError, match="no XMP1 unit"):
        bias_loop.open_loop(BIAS.replace("xmp1_0", "xmpa_0").replace("XMP1[1]", "XMPA[1]"))


def test_rewrite_needs_gate_on_vpb():
    with pytest.raises(bias_loop.LoopError, match="gate"):
        bias_loop.open_loop(BIAS.replace("xmp1_0 D1 VPB", "xmp1_0 D1 VPC"))


def test_rewrite_needs_the_cell():
    with pytest.raises(bias_loop.LoopError):
        bias_loop.open_loop(BIAS.replace("tsd_bias", "tsd_bias2"))
    with pytest.raises(bias_loop.LoopError):
        bias_loop.open_loop(BIAS + BIAS)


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


def test_main_fails_on_netlist_without_units(tmp_path, monkeypatch, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(BIAS.replace("xmp1_0", "xmpa_0").replace("XMP1[1]", "XMPA[1]"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert bias_loop.main() == 1
    assert capsys.readouterr().out == ""


def test_instance_follows_the_ports():
    text = bias_loop.open_loop(BIAS.replace("tsd_bias VDD VSS EN VPB VPC\n", "tsd_bias VDD VSS EN VPB VPC STARTUP\n"))
    assert bias_loop.instance(text) == "x1 VDD 0 EN VPB VPC STARTUP VPB_LOOP tsd_bias_open"
