"""benches/running_point.py: the node-set lines it types out, evaluated as ngspice would with
chosen t_ns, vdd, ns_rs and ns_hot, and its reading of wrnodev files."""
import importlib.util
import re
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "running_point", Path(__file__).parent.parent / "benches" / "running_point.py")
running_point = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(running_point)


def value(expression, t_ns, vdd=3.3, ns_rs=0, ns_hot=0, ns_on=1):
    """An expression of the file, braces dropped, at the given parameters."""
    text = expression.strip("{}")
    assert re.fullmatch(r"[\d.e+\-*/() a-z_]*", text), text
    return eval(text, {}, {"t_ns": t_ns, "vdd": vdd, "ns_rs": ns_rs, "ns_hot": ns_hot,
                             "ns_on": ns_on})


def test_line_through_two_points():
    line = running_point.line_through(0.5, 0.6, (30.0, 130.0))
    assert value(line, 30) == pytest.approx(0.5)
    assert value(line, 80) == pytest.approx(0.55)
    assert value(line, -40) == pytest.approx(0.43)


def test_falling_line_keeps_its_sign():
    line = running_point.line_through(0.6, 0.5, (30.0, 130.0))
    assert value(line, 130) == pytest.approx(0.5)
    assert value(line, 80) == pytest.approx(0.55)


def test_node_above_mid_supply_follows_vdd():
    line = running_point.line_through(3.0, 2.9, (30.0, 130.0))
    assert line.startswith("vdd")
    assert value(line, 30) == pytest.approx(3.0)
    assert value(line, 30, vdd=3.6) == pytest.approx(3.3)
    assert value(line, 130, vdd=2.7) == pytest.approx(2.3)


def test_node_at_ground_is_zero():
    assert running_point.line_through(2e-8, -1e-9, (30.0, 130.0)) == "0"


def nodes(**voltages):
    names = {"inp": "x1.xcore.inp", "t1": "x1.xcore.t1", "vb": "x1.xcore.vb", "va": "x1.xcore.va",
             "rseli": "x1.xcore.rseli", "cap": "x1.xcore.xcinp.1", "ext": "x1.xcore.x206"}
    return {names[key]: volts for key, volts in voltages.items()}


def states():
    """Released at RSEL high (INP on T1) and tripped at RSEL low (INP on VB), at two temperatures
    each; VA falls 2 mV/C."""
    cold = [nodes(inp=0.30, t1=0.30, vb=0.36, va=0.60, rseli=3.3, ext=0.30),
            nodes(inp=0.39, t1=0.39, vb=0.46, va=0.43, rseli=3.3, ext=0.39)]
    hot = [nodes(inp=0.55, t1=0.47, vb=0.55, va=0.38, rseli=0, ext=0.55),
           nodes(inp=0.65, t1=0.55, vb=0.65, va=0.33, rseli=0, ext=0.65)]
    off = nodes(inp=0, t1=0, vb=0, va=3.2, rseli=0, ext=0, cap=0)
    return cold, hot, off


def test_node_sets_follow_state_and_setting():
    sets = running_point.node_sets(*states())
    va = sets["x1.xcore.va"]
    assert value(va, 30) == pytest.approx(0.60)
    assert value(va, 115) == pytest.approx(0.43)
    assert value(va, 140, ns_hot=1) == pytest.approx(0.38)
    # INP is T1 at RSEL high and VB at RSEL low, in either state
    inp = sets["x1.xcore.inp"]
    assert value(inp, 30, ns_rs=1) == pytest.approx(0.30)
    assert value(inp, 30, ns_rs=0) == pytest.approx(0.36)
    assert value(inp, 140, ns_rs=0, ns_hot=1) == pytest.approx(0.55)
    assert value(inp, 140, ns_rs=1, ns_hot=1) == pytest.approx(0.47)
    # a node that tracks INP in every state takes INP's line
    assert sets["x1.xcore.x206"] == inp
    assert value(sets["x1.xcore.rseli"], 30, ns_rs=1) == pytest.approx(3.3)
    assert value(sets["x1.xcore.rseli"], 30, ns_rs=0) == 0
    # a name ending in a number (a device's inner node) is left out
    assert "x1.xcore.xcinp.1" not in sets


def test_read_nodes(tmp_path):
    path = tmp_path / "nodes.txt"
    path.write_text("* Intermediate Transient Solution\n.ic v(vdd) = 3.3\n.ic v(x1.xcore.va) = 0.4442\n"
                    ".ic v(n.x1.xm1.nsg13_hv_pmos#di) = 1\n")
    assert running_point.read_nodes(path) == {"vdd": 3.3, "x1.xcore.va": 0.4442}


def test_read_nodes_rejects_an_empty_file(tmp_path):
    path = tmp_path / "nodes.txt"
    path.write_text("* Intermediate Transient Solution\nno nodes here\n")
    with pytest.raises(SystemExit):
        running_point.read_nodes(path)


def test_read_nodes_rejects_a_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        running_point.read_nodes(tmp_path / "absent.txt")


def test_stopped_state_blends_in_at_ns_on_zero():
    sets = running_point.node_sets(*states())
    va = sets["x1.xcore.va"]
    assert value(va, 30, ns_on=1) == pytest.approx(0.60)
    # VA sits near the supply with EN low, and follows it
    assert value(va, 30, ns_on=0) == pytest.approx(3.2)
    assert value(va, 30, vdd=2.7, ns_on=0) == pytest.approx(2.6)
    assert value(sets["x1.xcore.inp"], 30, ns_rs=1, ns_on=0) == 0
    assert value(sets["x1.xcore.rseli"], 30, ns_rs=1, ns_on=0) == 0


def test_running_value_is_unchanged_by_the_blend():
    # ns_on = 1 must give the running expression's value exactly, so that the decks that never
    # set ns_on see the same node sets as before
    expression = "{(1-ns_hot)*(0.092701+0.00032579*(t_ns-30))+ns_hot*(0.12913+0.00045532*(t_ns-140))}"
    blended = running_point.stopped(expression, 0.7)
    for t_ns in (-40, 27, 125.17, 165):
        assert value(blended, t_ns) == value(expression, t_ns)
