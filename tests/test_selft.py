import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import selft  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "selft.py"

EXTRACTED = """* tsd_core, extracted by Magic
.subckt tsd_core VDD VSS VA
X0 va va VSS VSS npn13g2 nx=1
X1 VDD VDD va VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=10u l=10u
X2 va va VSS
+ VSS npn13g2 nx=1
X3 a b VSS rppd l=7u w=1u
Cw0 va VSS 1e-15
.ends
"""


def test_every_unit_and_nothing_else():
    text, count = selft.without_self_heating(EXTRACTED)
    lines = text.splitlines()
    assert count == 2
    assert lines[2] == "X0 va va VSS VSS npn13g2 nx=1 selft=0"
    # a continued line is joined before the parameter is added
    assert lines[4] == "X2 va va VSS VSS npn13g2 nx=1 selft=0"
    assert sum("selft" in line for line in lines) == 2
    assert [line for line in lines if "npn13g2" not in line] == \
        [line for line in selft.logical_lines(EXTRACTED) if "npn13g2" not in line]


def test_a_unit_already_without_self_heating_is_kept():
    text, count = selft.without_self_heating(EXTRACTED.replace("X0 va va VSS VSS npn13g2 nx=1",
                                                               "X0 va va VSS VSS npn13g2 nx=1 selft=0"))
    assert count == 2 and text.count("selft=0") == 2


def test_self_heating_switched_on_fails():
    with pytest.raises(selft.NetlistError, match="selft=1"):
        selft.without_self_heating(EXTRACTED.replace("X0 va va VSS VSS npn13g2 nx=1",
                                                     "X0 va va VSS VSS npn13g2 nx=1 selft=1"))


def test_no_unit_or_a_broken_netlist_fails():
    with pytest.raises(selft.NetlistError, match="no npn13G2"):
        selft.without_self_heating(EXTRACTED.replace("npn13g2", "pnpmpa"))
    with pytest.raises(selft.NetlistError, match="pair"):
        selft.without_self_heating(EXTRACTED.replace(".ends\n", ""))


def test_shorted_dummies_and_nothing_else_left_out():
    text, dropped = selft.without_shorted_units(EXTRACTED.replace(
        "X3 a b", "X4 VSS VSS vss\n+ VSS npn13g2 nx=1\nX5 VSS VSS VSS va npn13g2 nx=1\nX3 a b"))
    lines = text.splitlines()
    assert dropped == 1
    assert not any(line.startswith("X4") for line in lines)
    # three terminals on one net and the fourth elsewhere is a working unit
    assert "X5 VSS VSS VSS va npn13g2 nx=1" in lines
    assert [line for line in lines if not line.startswith("X5")] == selft.logical_lines(EXTRACTED)
    assert selft.without_shorted_units(EXTRACTED)[1] == 0


def test_command_writes_and_fails(tmp_path):
    source, target = tmp_path / "in.spice", tmp_path / "out" / "tsd_core.spice"
    source.write_text(EXTRACTED.replace("X3 a b", "X4 VSS VSS VSS VSS npn13g2 nx=1\nX3 a b"))
    done = subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert target.read_text().count("selft=0") == 3  # two units and the header line
    assert "X4" not in target.read_text() and "1 shorted dummy" in done.stdout
    missing = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"), str(target)],
                             capture_output=True, text=True)
    assert missing.returncode == 1
    source.write_bytes(b"\xff\xfe garbled")
    garbled = subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)], capture_output=True, text=True)
    assert garbled.returncode == 1
