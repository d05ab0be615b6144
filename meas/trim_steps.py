"""Rising trips at several codes of TRIM[5:0] from the sweeps of benches/trim_steps.spice: the
steps near code 0, the range each way and whether the trip rises with the code.

A code's trip is where v(inp) - v(va) crosses zero in the released state, on the parabola
through the first point at or above zero and the two before it, or through the last three
released points where the sweep stops short of the zero (or the comparator flips first). On the
2 C grid of the bench a parabola found the zero to 0.02 C from 3 C beyond the last point at RSEL
high, where a straight line was 0.15 C off (slow corner, against a 1 C sweep through the zero).
Where TSD_N falls within a sweep, that zero must lie within OFFSET_C of the step where it falls,
the hysteresis leg must switch there, and no point after it may be used.
"""
import math
import sys
from pathlib import Path

from meas import sweep
from meas.wrdata import WaveError, read

INP, VA, HOT = "v(x1.xcore.inp)", "v(x1.xcore.va)", "v(x1.xcore.hot)"
COLUMNS = (sweep.TEMP, sweep.OUT, HOT, sweep.R1, sweep.VB, INP, VA, sweep.SUPPLY)
# the codes that every run must hold, by RSEL setting
REQUIRED = {0: (-32, -1, 0, 1, 15, 16, 31), 1: (-32, -1, 0, 1, 15, 16, 31)}
# V(R1) against nf kT/q ln(32), as the deck checks at each sweep's first point
RUNNING = (0.95, 1.2)
# a zero extrapolated further than this from the last released point is not trusted. the bench
# ends each grid about 1 C short of the expected trip, so only a trip far from its expected place
# (a code whose weight is wrong) lies past 3 C, where the parabola's error was not measured
EXTRAPOLATION_C = 6.0
# the comparator's offset, as temperature, that a fall of TSD_N may show against the zero
OFFSET_C = 0.5


def code_sweep(folder, setting, code):
    """The columns of one code's sweep, checked point by point: the bias core running and the
    hysteresis leg on exactly while TSD_N is low."""
    name = f"code_{setting}_{code}.txt"
    columns = read(Path(folder) / name)
    for key in COLUMNS:
        if key not in columns:
            raise WaveError(f"{name}: no column {key}")
    temperatures = columns[sweep.TEMP]
    if len(temperatures) < 3 or any(b <= a for a, b in zip(temperatures, temperatures[1:])):
        raise sweep.StateError(f"{name}: temperatures do not rise over at least three points")
    for index, celsius in enumerate(temperatures):
        ratio = columns[sweep.R1][index] / sweep.ideal_dvbe(celsius)
        if not RUNNING[0] < ratio < RUNNING[1]:
            raise sweep.StateError(f"{name} at {celsius:.2f} C: bias core off its running point "
                                   f"(V(R1) {ratio:.3f} of nf kT/q ln 32)")
        half = columns[sweep.SUPPLY][index] / 2
        if (columns[HOT][index] > half) != (columns[sweep.OUT][index] < half):
            raise sweep.StateError(f"{name} at {celsius:.2f} C: hysteresis leg and TSD_N disagree")
    return columns


def quadratic_root(points, name):
    """Where the parabola through three (temperature, difference) points rises through zero: the
    root at which its slope is positive."""
    (t0, y0), (t1, y1), (t2, y2) = points
    # y = y1 + b (t - t1) + a (t - t1)^2, from divided differences
    first, second = (y1 - y0) / (t1 - t0), (y2 - y1) / (t2 - t1)
    a = (second - first) / (t2 - t0)
    b = first + a * (t1 - t0)
    if abs(a) * (t2 - t0) ** 2 < 1e-9 * max(abs(y0), abs(y1), abs(y2), 1e-12):
        if b <= 0:
            raise sweep.StateError(f"{name}: v(inp) - v(va) does not rise with temperature")
        return t1 - y1 / b
    discriminant = b * b - 4 * a * y1
    if discriminant < 0:
        raise sweep.StateError(f"{name}: v(inp) - v(va) turns back before it reaches zero")
    for root in sorted(((-b + sign * math.sqrt(discriminant)) / (2 * a) for sign in (1, -1)),
                       key=lambda x: abs(x - (t2 - t1))):
        if b + 2 * a * root > 0:
            return t1 + root
    raise sweep.StateError(f"{name}: v(inp) - v(va) does not rise through zero")


def zero_crossing(temperatures, difference, name):
    """Temperature where difference rises through zero, on the parabola through the first point
    at or above zero and the two before it, or, where every point is below zero, through the last
    three points, at most EXTRAPOLATION_C beyond the last."""
    if len(difference) < 3:
        raise sweep.StateError(f"{name}: fewer than three released points")
    if difference[0] >= 0:
        raise sweep.StateError(f"{name}: v(inp) - v(va) is not negative at the first released point")
    above = next((index for index, value in enumerate(difference) if value >= 0), None)
    last = above if above is not None else len(difference) - 1
    last = max(last, 2)
    points = list(zip(temperatures[last - 2:last + 1], difference[last - 2:last + 1]))
    zero = quadratic_root(points, name)
    if above is not None:
        if not temperatures[above - 1] <= zero <= temperatures[above]:
            raise sweep.StateError(f"{name}: the zero of v(inp) - v(va) leaves the points around it")
    elif zero < temperatures[-1]:
        raise sweep.StateError(f"{name}: v(inp) - v(va) is below zero at every point yet its parabola "
                               f"crosses before the last")
    elif zero - temperatures[-1] > EXTRAPOLATION_C:
        raise sweep.StateError(f"{name}: the zero of v(inp) - v(va) lies {zero - temperatures[-1]:.1f} C "
                               f"beyond the last released point")
    return zero


def code_trip(columns, name):
    """Rising trip of one code's sweep: the zero of v(inp) - v(va) over its released points."""
    supply = columns[sweep.SUPPLY]
    if columns[sweep.OUT][0] < 0.9 * supply[0]:
        raise sweep.StateError(f"{name}: TSD_N is not high at the first point")
    found = sweep.transitions(columns)
    if len(found) > 1:
        raise sweep.StateError(f"{name}: {len(found)} transitions of TSD_N, expected one at most")
    released = found[0] + 1 if found else len(columns[sweep.TEMP])
    temperatures = columns[sweep.TEMP][:released]
    difference = [inp - va for inp, va in zip(columns[INP][:released], columns[VA][:released])]
    zero = zero_crossing(temperatures, difference, name)
    if found:
        # checks the direction and the switch of the hysteresis leg
        sweep.crossing(columns, name, falling=True)
        last, first_tripped = columns[sweep.TEMP][found[0]], columns[sweep.TEMP][found[0] + 1]
        if not last - OFFSET_C <= zero <= first_tripped + OFFSET_C:
            raise sweep.StateError(f"{name}: TSD_N falls between {last:.2f} and {first_tripped:.2f} C, "
                                   f"away from the zero of v(inp) - v(va) at {zero:.2f} C")
    elif zero <= temperatures[-1]:
        raise sweep.StateError(f"{name}: v(inp) - v(va) crosses zero at {zero:.2f} C and TSD_N stays high")
    return zero


def trips(folder):
    """{setting: {code: trip}} for every code_SETTING_CODE.txt, with the required codes present."""
    folder = Path(folder)
    result = {}
    for setting, required in REQUIRED.items():
        codes = set(required)
        for path in folder.glob(f"code_{setting}_*.txt"):
            try:
                codes.add(int(path.stem.split("_")[-1]))
            except ValueError:
                raise WaveError(f"{path.name}: no code in the name") from None
        result[setting] = {code: code_trip(code_sweep(folder, setting, code), f"code_{setting}_{code}")
                           for code in sorted(codes)}
    return result


def figures(folder):
    found = trips(folder)
    result = {}
    for setting, by_code in found.items():
        result[f"step{setting}_c"] = max(abs(by_code[0] - by_code[-1]), abs(by_code[1] - by_code[0]))
        result[f"range_up{setting}_c"] = by_code[31] - by_code[0]
        result[f"range_down{setting}_c"] = by_code[0] - by_code[-32]
    result["bit4_carry0_c"] = found[0][16] - found[0][15]
    rising = all(b > a for by_code in found.values()
                 for a, b in zip([by_code[code] for code in sorted(by_code)],
                                 [by_code[code] for code in sorted(by_code)][1:]))
    result["monotonic"] = int(rising)
    for setting, by_code in found.items():
        for code, trip in by_code.items():
            print(f"trim_steps: RSEL {setting}, code {code:+d}: trip {trip:.3f} C", file=sys.stderr)
    return result


def main(argv):
    return sweep.post("trim_steps", figures, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
