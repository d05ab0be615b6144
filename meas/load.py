"""Rising trips and hysteresis with TSD_N unloaded and pulled to either rail, from the sweeps of
benches/load.spice."""
import sys
from pathlib import Path

from meas import sweep
from meas.wrdata import WaveError, read

LOAD = "i(vload)"
# the pull of each pass of a fine sweep, as vload reads it, and its name
PULLS = {-1e-6: "vdd", 0.0: "none", 1e-6: "vss"}
PULL_TOLERANCE = 0.05e-6
COARSE_STEP = 2.5


def passes(columns, name):
    """The fine sweep's three passes, one for each pull, on one temperature grid."""
    if LOAD not in columns:
        raise WaveError(f"{name}: no column {LOAD}")
    temperatures = columns[sweep.TEMP]
    starts = [0] + [index for index in range(1, len(temperatures))
                    if (temperatures[index] - temperatures[index - 1]) * (temperatures[1] - temperatures[0]) < 0]
    found = {}
    for number, start in enumerate(starts):
        stop = starts[number + 1] if number + 1 < len(starts) else len(temperatures)
        part = {key: values[start:stop] for key, values in columns.items()}
        pulls = [pull for pull in PULLS if all(abs(value - pull) < PULL_TOLERANCE for value in part[LOAD])]
        if len(pulls) != 1 or PULLS[pulls[0]] in found:
            raise sweep.StateError(f"{name}: pass {number + 1} is no single, new pull of TSD_N")
        found[PULLS[pulls[0]]] = part
    if len(found) != len(PULLS):
        raise sweep.StateError(f"{name}: {len(found)} passes, expected {len(PULLS)}")
    if any(part[sweep.TEMP] != found["none"][sweep.TEMP] for part in found.values()):
        raise sweep.StateError(f"{name}: the passes do not share one temperature grid")
    return found


def edges(folder, direction, setting, points):
    """One edge of one setting for every pull, each pass checked point by point and against the
    unloaded coarse sweep."""
    falling = direction == "up"
    coarse_name = f"coarse_{direction}_{setting}"
    coarse = sweep.sweep(folder, f"{coarse_name}.txt", points)
    if not sweep.rails_ok(coarse):
        raise sweep.StateError(f"{coarse_name}: TSD_N is not at its rails at -40 C and 165 C")
    rough = sweep.crossing(coarse, coarse_name, falling)
    name = f"fine_{direction}_{setting}"
    result = {}
    for pull, part in passes(read(Path(folder) / f"{name}.txt"), name).items():
        label = f"{name}, pull {pull}"
        result[pull] = sweep.crossing(sweep.check(part, label, points), label, falling)
        if abs(result[pull] - rough) > COARSE_STEP:
            raise sweep.StateError(f"{label}: {result[pull]:.2f} C against {rough:.2f} C coarse")
    return result


def figures(folder):
    folder = Path(folder)
    points = sweep.anchors(folder)
    result = {}
    shifts = []
    for setting in sweep.SETTINGS:
        trips = edges(folder, "up", setting, points)
        releases = edges(folder, "down", setting, points)
        for pull in ("none", "vdd", "vss"):
            suffix = "" if pull == "none" else f"_{pull}"
            result[f"trip{setting}{suffix}_c"] = trips[pull]
            result[f"hyst{setting}{suffix}_c"] = trips[pull] - releases[pull]
        for pull in ("vdd", "vss"):
            for figure in (f"trip{setting}", f"hyst{setting}"):
                shifts.append(abs(result[f"{figure}_{pull}_c"] - result[f"{figure}_c"]))
    result["load_shift_c"] = max(shifts)
    return result


def main(argv):
    return sweep.post("load", figures, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
