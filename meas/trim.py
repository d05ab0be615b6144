"""The production trim of benches/trim.spice: the code that its successive approximation found,
checked trial by trial, and the trimmed rising trips at both RSEL settings.

trials.txt holds one line a trial (trial, code, TSD_N and VDD read 20 us after EN rose, V(R1)
there, and the die temperature); each read must be at a rail with the bias core running, and
each trial code must follow from the reads before it. trimmed_SETTING.txt are rising .dc temp
sweeps with that code, checked point by point as in meas.trim_steps; a trip is midway between
the points where TSD_N falls, with the hysteresis leg switching there.
"""
import sys
from pathlib import Path

from meas import sweep, trim_steps
from meas.wrdata import WaveError, read

PROBE_C = 125.17
TARGETS = {0: 125.0, 1: 145.0}
WEIGHTS = (32, 16, 8, 4, 2, 1)
TRIAL_COLUMNS = ("trial", "code", "tsd_n", "vdd", "e2", "temp")
RAIL_HIGH, RAIL_LOW = 0.9, 0.1
SWEEP_COLUMNS = (sweep.TEMP, sweep.OUT, trim_steps.HOT, sweep.R1, sweep.VB, sweep.SUPPLY)


def search(folder):
    """The code that the trials lead to, once every trial is checked."""
    columns = read(Path(folder) / "trials.txt")
    for key in TRIAL_COLUMNS:
        if key not in columns:
            raise WaveError(f"trials.txt: no column {key}")
    if len(columns["trial"]) != len(WEIGHTS):
        raise sweep.StateError(f"trials.txt: {len(columns['trial'])} trials, expected {len(WEIGHTS)}")
    found = 0
    for index, weight in enumerate(WEIGHTS):
        trial, code, out, supply, r1, celsius = (columns[key][index] for key in TRIAL_COLUMNS)
        expected = found + weight - 32
        if int(trial) != index or code != expected:
            raise sweep.StateError(f"trials.txt: trial {index} is code {code:g}, expected {expected}")
        if abs(celsius - PROBE_C) > 1e-6:
            raise sweep.StateError(f"trials.txt: trial {index} at {celsius:g} C, not {PROBE_C} C")
        ratio = r1 / sweep.ideal_dvbe(celsius)
        if not trim_steps.RUNNING[0] < ratio < trim_steps.RUNNING[1]:
            raise sweep.StateError(f"trials.txt: trial {index} reads with the bias core off its running "
                                   f"point (V(R1) {ratio:.3f} of nf kT/q ln 32)")
        if out <= RAIL_LOW * supply:
            found += weight
        elif out < RAIL_HIGH * supply:
            raise sweep.StateError(f"trials.txt: trial {index} reads TSD_N at {out / supply:.2f} of VDD, "
                                   f"off both rails")
    return found - 32


def trimmed_trip(folder, setting):
    """Rising trip of one trimmed sweep, from its one fall of TSD_N."""
    name = f"trimmed_{setting}.txt"
    columns = read(Path(folder) / name)
    for key in SWEEP_COLUMNS:
        if key not in columns:
            raise WaveError(f"{name}: no column {key}")
    for index, celsius in enumerate(columns[sweep.TEMP]):
        ratio = columns[sweep.R1][index] / sweep.ideal_dvbe(celsius)
        if not trim_steps.RUNNING[0] < ratio < trim_steps.RUNNING[1]:
            raise sweep.StateError(f"{name} at {celsius:.2f} C: bias core off its running point "
                                   f"(V(R1) {ratio:.3f} of nf kT/q ln 32)")
        half = columns[sweep.SUPPLY][index] / 2
        if (columns[trim_steps.HOT][index] > half) != (columns[sweep.OUT][index] < half):
            raise sweep.StateError(f"{name} at {celsius:.2f} C: hysteresis leg and TSD_N disagree")
    if columns[sweep.OUT][0] < RAIL_HIGH * columns[sweep.SUPPLY][0]:
        raise sweep.StateError(f"{name}: TSD_N is not high at the first point")
    return sweep.crossing(columns, name, falling=True)


def figures(folder):
    code = search(folder)
    result = {"code": code}
    for setting, target in TARGETS.items():
        trip = trimmed_trip(folder, setting)
        result[f"trimmed{setting}_c"] = trip
        result[f"trimmed_err{setting}_c"] = trip - target
    return result


def main(argv):
    return sweep.post("trim", figures, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
