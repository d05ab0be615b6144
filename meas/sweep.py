"""Trip, release and hysteresis from the temperature sweeps of benches/sweep.spice."""
import math
import os
import sys
from pathlib import Path

from meas.wrdata import WaveError, read

NF = 1.018
DENSITY_RATIO = 32
BOLTZMANN_OVER_Q = 8.617333e-5
ANCHORS = (-40, 30, 85, 125, 165)
# anchors from a plain .op; the one at 165 C comes from a .dc step from 125 C
OP_ANCHORS = (-40, 30, 85, 125)
SETTINGS = (0, 1)

# bias check tolerances
ANCHOR_TOLERANCE = 0.2
POINT_TOLERANCE = 0.1
# VB over V(R1) must jump by this much when the hysteresis leg switches
LEG_STEP = 0.03
RAIL_HIGH = 0.9
RAIL_LOW = 0.1
COLD, HOT_END = -40.0, 165.0

TEMP = "temp-sweep"
OUT, COMPARATOR, R1, VB, VA, SUPPLY = ("v(tsd_n)", "v(x1.xcore.hot)", "v(x1.e2)", "v(x1.xcore.vb)",
                                        "v(x1.xcore.va)", "v(vdd)")


class StateError(Exception):
    pass


def ideal_dvbe(celsius):
    return NF * BOLTZMANN_OVER_Q * (celsius + 273.15) * math.log(DENSITY_RATIO)


def anchors(folder):
    """Running operating points: temperature -> (V(R1), VA), each checked to be the running state."""
    points = {}
    for celsius in ANCHORS:
        columns = read(folder / f"anchor_{celsius}.txt")
        r1, va = columns[R1][-1], columns[VA][-1]
        if abs(r1 / ideal_dvbe(celsius) - 1) > ANCHOR_TOLERANCE:
            raise StateError(f"operating point at {celsius} C is not the running state: V(R1) = {r1:.4f} V")
        points[celsius] = (r1, va)
    return points


def expected_r1(points, celsius):
    """V(R1) of the running state at any temperature, interpolated between operating points."""
    temperatures = sorted(points)
    if not temperatures[0] <= celsius <= temperatures[-1]:
        raise StateError(f"{celsius} C lies outside the operating points")
    for low, high in zip(temperatures, temperatures[1:]):
        if low <= celsius <= high:
            share = (celsius - low) / (high - low)
            return points[low][0] + share * (points[high][0] - points[low][0])


def sweep(folder, name, points):
    """One sweep's columns, checked point by point."""
    return check(read(folder / name), name, points)


def check(columns, name, points):
    """The columns of a sweep, once every point is found on the running bias with the hysteresis
    leg on exactly while TSD_N is low."""
    for key in (TEMP, OUT, COMPARATOR, R1, VB, SUPPLY):
        if key not in columns:
            raise WaveError(f"{name}: no column {key}")
    temperatures = columns[TEMP]
    for index, celsius in enumerate(temperatures):
        half = columns[SUPPLY][index] / 2
        expected = expected_r1(points, celsius)
        if abs(columns[R1][index] / expected - 1) > POINT_TOLERANCE:
            raise StateError(f"{name} at {celsius:.2f} C: bias core off its running point "
                             f"(V(R1) {columns[R1][index]:.4f} V, expected {expected:.4f} V)")
        if (columns[COMPARATOR][index] > half) != (columns[OUT][index] < half):
            raise StateError(f"{name} at {celsius:.2f} C: hysteresis leg and TSD_N disagree")
    return columns


def transitions(columns):
    """Indices i where TSD_N crosses VDD/2 between point i and point i + 1."""
    low = [out < supply / 2 for out, supply in zip(columns[OUT], columns[SUPPLY])]
    return [index for index in range(len(low) - 1) if low[index] != low[index + 1]]


def crossing(columns, name, falling):
    """Temperature of the one crossing, midway between the points on either side of it."""
    found = transitions(columns)
    if len(found) != 1:
        raise StateError(f"{name}: {len(found)} transitions of TSD_N, expected one")
    index = found[0]
    half = columns[SUPPLY][index] / 2
    if (columns[OUT][index] > half) != falling:
        raise StateError(f"{name}: TSD_N moves the wrong way")
    before = columns[VB][index] / columns[R1][index]
    after = columns[VB][index + 1] / columns[R1][index + 1]
    step = after / before - 1 if falling else before / after - 1
    if step < LEG_STEP:
        raise StateError(f"{name}: VB moves {step:+.1%} at the transition, the hysteresis leg did not switch")
    return (columns[TEMP][index] + columns[TEMP][index + 1]) / 2


def rails_ok(columns):
    """1 when TSD_N sits at its rails at both ends of a whole sweep, with one transition."""
    by_temperature = dict(zip(columns[TEMP], zip(columns[OUT], columns[SUPPLY])))
    if COLD not in by_temperature or HOT_END not in by_temperature:
        raise StateError("a whole sweep must reach -40 C and 165 C")
    cold_out, cold_supply = by_temperature[COLD]
    hot_out, hot_supply = by_temperature[HOT_END]
    return (cold_out >= RAIL_HIGH * cold_supply and hot_out <= RAIL_LOW * hot_supply
            and len(transitions(columns)) == 1)


def operating_point_difference(points, whole):
    """Largest difference in mV between a .dc temp point and a plain .op at that temperature."""
    worst = None
    for columns in whole:
        for celsius, (r1, va) in points.items():
            if celsius in OP_ANCHORS and celsius in columns[TEMP]:
                index = columns[TEMP].index(celsius)
                difference = 1e3 * max(abs(columns[R1][index] - r1), abs(columns[VA][index] - va))
                worst = difference if worst is None else max(worst, difference)
    if worst is None:
        raise StateError("no sweep point falls on an operating-point temperature")
    return worst


def figures(folder):
    folder = Path(folder)
    points = anchors(folder)
    result, function_ok, whole = {}, True, []
    for setting in SETTINGS:
        up = sweep(folder, f"coarse_up_{setting}.txt", points)
        down = sweep(folder, f"coarse_down_{setting}.txt", points)
        whole.append(up)
        function_ok = function_ok and rails_ok(up) and rails_ok(down)
        trip = crossing(sweep(folder, f"fine_up_{setting}.txt", points), f"fine_up_{setting}", falling=True)
        release = crossing(sweep(folder, f"fine_down_{setting}.txt", points), f"fine_down_{setting}", falling=False)
        coarse_trip = crossing(up, f"coarse_up_{setting}", falling=True)
        coarse_release = crossing(down, f"coarse_down_{setting}", falling=False)
        if abs(trip - coarse_trip) > 2.5 or abs(release - coarse_release) > 2.5:
            raise StateError(f"setting {setting}: fine and coarse sweeps disagree")
        result[f"trip{setting}_c"] = trip
        result[f"release{setting}_c"] = release
        result[f"hyst{setting}_c"] = trip - release
    result["function_ok"] = int(function_ok)
    result["dc_op_mv"] = operating_point_difference(points, whole)
    return result


def post(name, measure, argv):
    """A post script's run: the folder from argv or SIGNOFF_DIR, measure(folder), and its figures
    printed as name = value."""
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{name}: no folder given and SIGNOFF_DIR unset", file=sys.stderr)
        return 2
    try:
        result = measure(folder)
    except (WaveError, StateError, KeyError, IndexError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for figure, value in result.items():
        print(f"{figure} = {value:.3f}" if isinstance(value, float) else f"{figure} = {value}")
    return 0


def main(argv):
    return post("sweep", figures, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
