import math

import numpy as np
import pytest

from model import blocks
from model.bench import trip_deck, trip_error
from model.tsd_model import Model, ModelError, in_string

KELVIN = 273.15
TEMPERATURES = np.arange(-40.0, 166.0, 5.0)
PTAT = 3.04e-4
# rppd body coefficients of the kit's card
TC1, TC2 = 170e-6, 0.4e-6
LSB = 0.002


def va(celsius):
    return 0.59 - 1.8e-3 * (celsius - 27)


def synthetic(r0=3.4, r1=2.9, m_h=0.2, v_sw=0.0, leakage=0.0, r_scale=None):
    """Blocks with straight-line curves, so each crossing has a closed form."""
    t = TEMPERATURES
    scale = np.ones_like(t) if r_scale is None else r_scale(t)
    flat = np.ones_like(t)
    # code 0 puts 31 LSB of trim on top of the sense units, so m is 1 at code 0
    mirror = {"temperature_c": t, "m": (1 - 31 * LSB) * flat, "m_h": m_h * flat}
    mirror.update({f"m_t{bit}": 2 ** bit * LSB * flat for bit in range(6)})
    return {
        "bias": {"temperature_c": t, "v_r1": PTAT * (t + KELVIN), "leakage": leakage * flat},
        "mirror": mirror,
        "string": {"temperature_c": t, "r0": r0 * scale, "r1": r1 * scale},
        "va": {"temperature_c": t, "va": va(t)},
        "comparator": {"temperature_c": t, "v_sw": v_sw * flat},
    }


def closed_form(gain, v_sw=0.0):
    """gain * PTAT * (T + 273.15) - v_sw = 0.59 - 1.8e-3 (T - 27)."""
    return (0.59 + 1.8e-3 * 27 + v_sw - gain * PTAT * KELVIN) / (gain * PTAT + 1.8e-3)


def test_known_trip_and_release():
    model = Model(synthetic())
    assert model.trip(0) == pytest.approx(closed_form(3.4), abs=0.01)
    assert model.trip(1) == pytest.approx(closed_form(2.9), abs=0.01)
    assert model.release(0) == pytest.approx(closed_form(3.4 + 0.2 * 2.9), abs=0.01)
    assert model.release(1) == pytest.approx(closed_form(2.9 * 1.2), abs=0.01)
    assert model.release(0) < model.trip(0) - 10


def test_trim_scales_the_sense_leg():
    model = Model(synthetic())
    assert model.trip(0, 0) == pytest.approx(closed_form(3.4), abs=0.01)
    assert model.trip(0, 31) == pytest.approx(closed_form(3.4 * (1 - 31 * LSB)), abs=0.01)
    assert model.trip(0, -32) == pytest.approx(closed_form(3.4 * (1 + 32 * LSB)), abs=0.01)
    assert model.trip(1, 1) == pytest.approx(closed_form(2.9 * (1 - LSB)), abs=0.01)
    # a higher code trips hotter, by about 0.3 C a step here
    step = closed_form(3.4 * (1 - LSB)) - closed_form(3.4)
    assert model.trip(0, 1) - model.trip(0, 0) == pytest.approx(step, abs=0.01)
    assert 0.2 < step < 0.4


def test_trim_code_to_units():
    assert [bit for bit in range(6) if in_string(0, bit)] == [0, 1, 2, 3, 4]
    assert [bit for bit in range(6) if in_string(-1, bit)] == [5]
    assert [bit for bit in range(6) if in_string(31, bit)] == []
    assert [bit for bit in range(6) if in_string(-32, bit)] == [0, 1, 2, 3, 4, 5]
    assert [bit for bit in range(6) if in_string(6, bit)] == [0, 3, 4]
    for code in (32, -33):
        with pytest.raises(ModelError, match="two's complement"):
            in_string(code, 0)


def test_switching_point_moves_the_trip_up():
    base = Model(synthetic()).trip(0)
    shifted = Model(synthetic(v_sw=2e-3)).trip(0)
    assert shifted == pytest.approx(closed_form(3.4, 2e-3), abs=0.01)
    assert shifted - base == pytest.approx(2e-3 / (3.4 * PTAT + 1.8e-3), abs=0.01)


def test_leakage_raises_vb():
    base = Model(synthetic()).trip(0)
    leaky = Model(synthetic(leakage=0.02)).trip(0)
    assert leaky == pytest.approx(closed_form(3.4 * 1.02), abs=0.01)
    assert leaky < base - 2


def test_constant_r1_form_is_off_and_the_model_is_not():
    """rppd's tc1 makes the reference current times a constant R1 fall behind the string's own
    resistance, so that form reads VB low and trips late."""
    truth = closed_form(2.9)
    model = Model(synthetic())
    constant_r1 = Model(synthetic(r_scale=lambda t: 1 / (1 + TC1 * (t - 27) + TC2 * (t - 27) ** 2)))
    assert model.trip(1) == pytest.approx(truth, abs=0.05)
    assert constant_r1.trip(1) - truth > 3


def test_noise_over_slope():
    model = Model(synthetic())
    slope = 3.4 * PTAT + 1.8e-3
    assert model.noise(0, 30e-6) == pytest.approx(30e-6 / slope, rel=1e-3)
    with pytest.raises(ModelError):
        model.noise(0, float("nan"))


def test_missing_block_fails():
    data = synthetic()
    del data["comparator"]
    with pytest.raises(ModelError, match="comparator"):
        Model(data)


def test_garbled_curve_fails():
    data = synthetic()
    data["va"]["va"] = np.array(data["va"]["va"])
    data["va"]["va"][3] = math.nan
    with pytest.raises(ModelError, match="not a number"):
        Model(data)
    data = synthetic()
    data["string"]["temperature_c"] = data["string"]["temperature_c"][::-1]
    with pytest.raises(ModelError, match="rise"):
        Model(data)


def test_no_crossing_fails():
    with pytest.raises(ModelError, match="0 crossings"):
        Model(synthetic(r0=0.1)).trip(0)


def test_worse_setting_in_both_orders():
    measured = {0: 125.0, 1: 145.0}
    assert trip_error({"trip0_c": 126.5, "trip1_c": 144.8}, measured) == pytest.approx(1.5)
    assert trip_error({"trip0_c": 125.2, "trip1_c": 143.5}, measured) == pytest.approx(1.5)


def test_switching_point():
    inputs = np.linspace(-1e-3, 1e-3, 201)
    outputs = np.clip((inputs - 2e-4) * 1e5 + 1.65, 0, 3.3)
    assert blocks.switching_point(inputs, outputs, 3.3, "case") == pytest.approx(2e-4, abs=1e-7)
    with pytest.raises(ModelError, match="swing"):
        blocks.switching_point(inputs, outputs[::-1], 3.3, "case")
    with pytest.raises(ModelError, match="swing"):
        blocks.switching_point(inputs, np.full_like(inputs, 1.65), 3.3, "case")


NETLIST = """.subckt tsd_core VDD VSS VB T1 E2
.param w_hysteresis=3u
XRS[1] VB T1 VSS rppd w=1u l=7u
XRS[0] T1 VSS VSS rppd w=1u l=7u
XR1[0] E2 VSS VSS rppd w=1u l=7u
XMOTHER VB VB VSS VSS sg13_hv_nmos w=1u l=1u
.ends
"""

# an extracted core in miniature: numbered devices, a leg whose inner net DS meets only the
# mirror, a switch whose drain also meets an nmos, the comparator flattened to xcomp_* nets
EXTRACTED = """* tsd_core, extracted by Magic
.subckt tsd_core VDD VSS VB VA VPB VPC CH ENB INP HOT X1
X0 VDD VPB ds VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=10u l=10u
X1 ds VPC VB VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=10u l=2u
X2 VDD ENB sw VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=1u l=0.5u
X3 sw ENB VSS VSS sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=0.5u
X4 VDD VPB VA VDD sg13_hv_pmos w=10u l=10u
X5 VDD VPB CH VDD sg13_hv_pmos w=10u l=10u
X6 VDD VPB VPB VDD sg13_hv_pmos w=10u l=10u
X7 xcomp_tail INP xcomp_n2 xcomp_tail sg13_hv_pmos w=3u l=5u
X8 xcomp_tail VA xcomp_n1 xcomp_tail sg13_hv_pmos w=3u l=5u
X9 VSS xcomp_n1 xcomp_n1 VSS sg13_hv_nmos w=4u l=16u
X10 VSS xcomp_n1 xcomp_n2 VSS sg13_hv_nmos w=4u l=16u
X11 VDD VPB xcomp_dt VDD sg13_hv_pmos w=10u l=10u
X12 xcomp_dt VPC xcomp_tail VDD sg13_hv_pmos w=10u l=2u
X13 VSS xcomp_n2 HOT VSS sg13_hv_nmos w=8u l=8u
X14 VDD VPB HOT VDD sg13_hv_pmos w=10u l=10u
X15 VSS ENB HOT VSS sg13_hv_nmos w=1u l=0.5u
X16 VDD HOT TSD_N VDD sg13_hv_pmos w=2u l=0.5u
X17 VDD VPB d1 VDD sg13_hv_pmos w=10u l=10u
X18 X1 VPC d1 VDD sg13_hv_pmos w=10u l=2u
X19 VDD VPB CD VDD sg13_hv_pmos w=10u l=10u
X20 CD TSTB VA VSS sg13_hv_nmos w=1u l=0.5u
X21 VDD VPB CR0 VDD sg13_hv_pmos w=0.5u l=104u
X22 VDD VPB CR1 VDD sg13_hv_pmos w=0.5u l=52u
X23 VDD VPB CR2 VDD sg13_hv_pmos w=1.25u l=60u
X24 VDD VPB CR3 VDD sg13_hv_pmos w=1.25u l=30u
X25 VDD VPB CR4 VDD sg13_hv_pmos w=2.5u l=30u
X26 VDD VPB CR5 VDD sg13_hv_pmos w=5u l=30u
X27 CR5 TRB VB VDD sg13_hv_pmos w=1u l=0.5u
X28 VSS TRB CR5 VSS sg13_hv_nmos w=1u l=1u
Cw0 VB VSS 1f
Rfloat0 xcomp_dt 0 1e15
.ends
"""


def test_extract_copies_only_the_block():
    text = blocks.extract(NETLIST, blocks.STRING, "model_string")
    lines = text.splitlines()
    assert lines[0] == ".subckt model_string E2 VB T1 VSS"
    assert sum(line.startswith("XR") for line in lines) == 3
    assert ".param w_hysteresis=3u" in lines
    assert "XMOTHER" not in text


def test_extract_keeps_a_leg_and_drops_devices_that_reach_outside():
    text = blocks.extract(EXTRACTED, blocks.MIRROR, "model_mirror")
    names = [line.split()[0] for line in text.splitlines()[1:-1]]
    # the switch X2 meets an nmos on sw; the comparator's tail X11 and X12 meet its input pair;
    # X16's drain TSD_N is no net of the mirror; X17 and X18, MP1 and its cascode, drive X1;
    # the trim switch X27 meets an nmos on its gate; VA is no port of the mirror, so X4 on VA
    # meets the comparator's input X8
    assert names == ["X0", "X1", "X5", "X6", "X17", "X18", "X19", "X21", "X22", "X23", "X24", "X25", "X26"]
    assert text.splitlines()[0] == ".subckt model_mirror VDD VPB VPC VB CH X1 CD CR0 CR1 CR2 CR3 CR4 CR5"


def test_extract_fails_on_a_missing_block_or_port():
    with pytest.raises(ModelError, match="npn13g2"):
        blocks.extract(NETLIST, blocks.VA_ARRAY, "model_va")
    with pytest.raises(ModelError, match="CH"):
        blocks.extract(NETLIST, (("rppd",), ("E2", "VB", "CH")), "model_string")
    with pytest.raises(ModelError, match="definitions"):
        blocks.extract("* nothing\n", blocks.STRING, "model_string")


def test_mirror_needs_the_x1_leg():
    with pytest.raises(ModelError, match="touches X1"):
        blocks.extract(EXTRACTED.replace("X18 X1 VPC", "X18 dx VPC"), blocks.MIRROR, "model_mirror")


def test_block_instances_follow_the_port_names():
    cells = ".subckt tsd_bias VDD VSS EN VPB VPC STARTUP E2 X1\n.ends\n"
    assert blocks.instance("xbias", cells, "tsd_bias", {"VSS": "0", "VPB": "VPB_BIAS"}) == \
        "xbias VDD 0 EN VPB_BIAS VPC STARTUP E2 X1 tsd_bias"
    with pytest.raises(ModelError, match="RSEL is not a port"):
        blocks.instance("xbias", cells, "tsd_bias", {"RSEL": "0"})
    with pytest.raises(ModelError, match="0 definitions of tsd_core"):
        blocks.instance("xcore", cells, "tsd_core", {})


def test_bias_run_ties_the_core_inputs_low(tmp_path, monkeypatch):
    # the bias block run instantiates the whole core: TEST and TRIM[5:0] must sit on ground
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt tsd_bias VDD VSS EN VPB VPC STARTUP E2 X1\n.ends\n"
                       ".subckt tsd_core VDD VSS EN RSEL TEST TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] "
                       "TRIM[0] VPB VPC STARTUP E2 TSD_N X1\n.ends\n")
    decks = []

    def stop(folder, name, deck):
        decks.append(deck)
        raise ModelError("stopped")

    monkeypatch.setattr(blocks, "simulate", stop)
    with pytest.raises(ModelError, match="stopped"):
        blocks.bias(tmp_path, "header.spice", netlist)
    assert "xcore VDD 0 EN 0 0 0 0 0 0 0 0 VPB VPC STARTUP E2 TSD_N X1 tsd_core" in decks[0].splitlines()


def test_comparator_cell_out_of_the_extraction():
    text = blocks.comparator_cell(EXTRACTED).splitlines()
    assert text[0] == ".subckt tsd_comp VDD VSS ENB INP VA VPB VPC HOT"
    # the tail, the pair, the load, the output stage and its enable switch; not X16 on TSD_N
    assert [line.split()[0] for line in text[1:-1]] == [f"X{n}" for n in range(7, 16)]
    assert blocks.comparator_cell(NETLIST.replace("tsd_core VDD", "tsd_comp VDD")) == ""


def test_comparator_cell_fails_without_the_comparator():
    with pytest.raises(ModelError, match="xcomp_"):
        blocks.comparator_cell(NETLIST)
    # the enable switch wired to another net leaves ENB on no comparator device
    with pytest.raises(ModelError, match="touches ENB"):
        blocks.comparator_cell(EXTRACTED.replace("X15 VSS ENB HOT", "X15 VSS EN HOT"))


def test_trip_deck_takes_the_corner_netlist():
    deck = trip_deck("/run/header.spice", "/run/cells.spice").splitlines()
    assert deck[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert not any("build/netlist" in line for line in deck)
    assert any(line.endswith("benches/trip_sweeps.inc") and line.split()[1].startswith("/") for line in deck)
