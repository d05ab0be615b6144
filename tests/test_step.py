import pytest

from meas import step
from meas.wrdata import WaveError

SUPPLY, OTHER = 3.3, 3.6
TRIP = {0: 123.5, 1: 139.5}
RELEASE = {0: 108.5, 1: 126.5}
FIRST_EDGE, HOLD, STOP = 4e-6, 3e-6, 10e-6


def supply_at(t, first_edge=FIRST_EDGE, other=OTHER):
    def ramp(start, low, high):
        share = min(max((t - start) / 1e-9, 0.0), 1.0)
        return low + share * (high - low)

    if t < first_edge + HOLD:
        return ramp(first_edge, SUPPLY, other)
    return ramp(first_edge + HOLD, other, SUPPLY)


def write_sweep(path, setting, rising):
    temperatures = list(range(-40, 166))
    if not rising:
        temperatures.reverse()
    edge = TRIP[setting] if rising else RELEASE[setting]
    lines = ["temp-sweep v(vdd) v(tsd_n)"]
    for celsius in temperatures:
        out = 0.0 if celsius > edge else SUPPLY
        lines.append(f"{celsius} {SUPPLY} {out}")
    path.write_text("\n".join(lines) + "\n")


def run_columns(celsius, tripped, first_edge=FIRST_EDGE, stop=STOP, other=OTHER, glitch=None,
                bias=1.0, headroom=0.4, collectors=(0.50, 0.55, 0.45), hold=0.0):
    times = sorted({round(index * 20e-9, 12) for index in range(int(stop / 20e-9) + 1)}
                   | {first_edge + 1e-9, first_edge + HOLD + 1e-9})
    q1, c2, va = collectors
    columns = {name: [] for name in step.RUN_COLUMNS}
    for t in times:
        supply = supply_at(t, first_edge, other)
        out = 0.0 if tripped else supply
        if glitch and glitch[0] <= t <= glitch[1]:
            out = supply - out
        values = (t, celsius, supply, out, supply - out, supply - headroom,
                  step.ideal_dvbe(celsius) * bias, q1, c2, va, hold * supply)
        for name, value in zip(step.RUN_COLUMNS, values):
            columns[name].append(value)
    return columns


def write_run(path, columns):
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(repr(v) for v in row) for row in rows) + "\n")


def make_folder(folder, spoil=None):
    """All ten files of one corner; spoil maps (case, setting) to run_columns arguments."""
    spoil = spoil or {}
    for setting in step.SETTINGS:
        write_sweep(folder / f"step_up_r{setting}", setting, True)
        write_sweep(folder / f"step_down_r{setting}", setting, False)
        cases = (("released", TRIP[setting] - 10, False, 16e-6, 22e-6),
                 ("tripped", TRIP[setting] + 10, True, FIRST_EDGE, STOP),
                 ("band", RELEASE[setting] + 10, True, FIRST_EDGE, STOP))
        for case, celsius, tripped, first_edge, stop in cases:
            arguments = dict(first_edge=first_edge, stop=stop)
            arguments.update(spoil.get((case, setting), {}))
            arguments.setdefault("celsius", celsius)
            arguments.setdefault("tripped", tripped)
            write_run(folder / f"step_{case}_r{setting}", run_columns(**arguments))
    return folder


def printed(capsys):
    lines = capsys.readouterr().out.splitlines()
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


def test_quiet_runs(tmp_path, capsys):
    assert step.main(["step", str(make_folder(tmp_path))]) == 0
    figures = printed(capsys)
    assert figures == {"glitches": 0, "glitches_band": 0, "vce_max": pytest.approx(0.5)}


def test_glitch_is_two_crossings(tmp_path):
    pulse = (FIRST_EDGE + 100e-9, FIRST_EDGE + 300e-9)
    folder = make_folder(tmp_path, {("tripped", 1): {"glitch": pulse}})
    figures, problems = step.measure(folder)
    assert problems == []
    assert figures["glitches"] == 2
    assert figures["glitches_band"] == 0


def test_band_glitches_kept_apart(tmp_path):
    pulse = (FIRST_EDGE + HOLD + 50e-9, FIRST_EDGE + HOLD + 80e-9)
    folder = make_folder(tmp_path, {("band", 0): {"glitch": pulse}, ("released", 1): {"glitch": (17e-6, 18e-6)}})
    figures, _ = step.measure(folder)
    assert figures["glitches_band"] == 2
    assert figures["glitches"] == 2


def test_threshold_follows_the_supply():
    columns = run_columns(130.0, False)
    columns[step.OUT] = [1.7] * len(columns[step.TIME])
    assert step.glitches(columns, 0) == 2


def test_crossings():
    assert step.crossings([1, 0.5, 1], [0.5] * 3) == []
    assert step.crossings([1, 0.5, 0], [0.5] * 3) == [2]
    assert step.crossings([0, 1, 0, 1], [0.5] * 4) == [1, 2, 3]


def test_sweep_edge_interpolates():
    columns = {step.TEMP: [122, 123, 124, 125], step.SUPPLY: [SUPPLY] * 4, step.OUT: [3.3, 3.3, 1.1, 0.0]}
    assert step.sweep_edge(columns, falling=True) == pytest.approx(123.75)
    with pytest.raises(step.StateError):
        step.sweep_edge(columns, falling=False)
    columns[step.OUT] = [3.3, 0.0, 3.3, 0.0]
    with pytest.raises(step.StateError):
        step.sweep_edge(columns, falling=True)


def test_wrong_release_state_withholds_glitches(tmp_path, capsys):
    folder = make_folder(tmp_path, {("released", 0): {"tripped": True}})
    assert step.main(["step", str(folder)]) == 0
    output = capsys.readouterr()
    names = [line.split(" = ")[0] for line in output.out.splitlines()]
    assert names == ["glitches_band", "vce_max"]
    assert "RSEL=0, released: not released" in output.err


def test_wrong_band_state_withholds_band_figure(tmp_path):
    figures, problems = step.measure(make_folder(tmp_path, {("band", 1): {"tripped": False}}))
    assert "glitches_band" not in figures
    assert figures["glitches"] == 0
    assert len(problems) == 1 and "band" in problems[0]


@pytest.mark.parametrize("bias, good", [(1.15, True), (0.85, True), (1.25, False), (0.75, False)])
def test_bias_check(bias, good):
    columns = run_columns(133.5, True, bias=bias)
    if good:
        step.check_state(columns, tripped=True)
    else:
        with pytest.raises(step.StateError, match="not running"):
            step.check_state(columns, tripped=True)


def test_bias_check_uses_the_run_temperature():
    columns = run_columns(133.5, True)
    columns[step.R1] = [step.ideal_dvbe(27.0)] * len(columns[step.R1])
    with pytest.raises(step.StateError):
        step.check_state(columns, tripped=True)


def test_dead_hysteresis_leg():
    with pytest.raises(step.StateError, match="hysteresis leg"):
        step.check_state(run_columns(133.5, True, headroom=0.05), tripped=True)
    step.check_state(run_columns(113.5, False, headroom=0.05), tripped=False)


def test_released_state_needs_the_hold_off():
    with pytest.raises(step.StateError, match="hold still on"):
        step.check_state(run_columns(113.5, False, hold=1.0), tripped=False)
    step.check_state(run_columns(113.5, False, hold=0.02), tripped=False)


def test_supply_step_size():
    for other in (3.9, 3.5):
        with pytest.raises(step.StateError, match="300 mV"):
            step.check_state(run_columns(133.5, True, other=other), tripped=True)
    step.check_state(run_columns(133.5, True, other=3.0), tripped=True)


def test_state_needs_settled_stretch():
    with pytest.raises(step.StateError, match="too few samples"):
        step.check_state(run_columns(133.5, True, first_edge=1e-6), tripped=True)


@pytest.mark.parametrize("collectors, highest", [((0.50, 0.70, 0.45), 0.70 - step.ideal_dvbe(100.0)),
                                                 ((0.50, 0.55, 0.62), 0.62),
                                                 ((0.66, 0.55, 0.45), 0.66)])
def test_collector_max(collectors, highest):
    columns = run_columns(100.0, False, collectors=collectors)
    assert step.collector_max(columns) == pytest.approx(highest)


def test_run_at_wrong_temperature_fails(tmp_path, capsys):
    folder = make_folder(tmp_path, {("tripped", 0): {"celsius": TRIP[0] + 5}})
    assert step.main(["step", str(folder)]) == 1
    assert capsys.readouterr().out == ""


def test_missing_file_fails(tmp_path, capsys):
    folder = make_folder(tmp_path)
    (folder / "step_band_r1").unlink()
    assert step.main(["step", str(folder)]) == 1
    assert capsys.readouterr().out == ""


def test_garbled_file_fails(tmp_path, capsys):
    folder = make_folder(tmp_path)
    path = folder / "step_tripped_r0"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace(" ", " nan ", 1)
    path.write_text("\n".join(lines) + "\n")
    assert step.main(["step", str(folder)]) == 1
    assert capsys.readouterr().out == ""


def test_missing_column_fails(tmp_path):
    folder = make_folder(tmp_path)
    path = folder / "step_released_r1"
    lines = [line.rsplit(" ", 1)[0] for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveError):
        step.measure(folder)


def test_no_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert step.main(["step"]) == 1
    assert capsys.readouterr().out == ""
