"""Rising trips from the temperature sweeps of benches/trip.spice, each checked point by point."""
import argparse
import os
import sys
from pathlib import Path

from meas import sweep
from meas.wrdata import WaveError, read

COARSE_STEP = 2.5
LEAK_FILE = "leak_125.txt"
LEAK_CURRENT = "i(vleak)"
# an added unit leaks about 0.12 nA at 125 C (bench trip_leak at tt and fast); a hundredth of
# that is the least accepted
LEAK_FLOOR_A = 1e-12


def trips(folder, drive, points):
    """Rising trip of each setting for one EN drive, from the fine sweep, checked against the coarse."""
    result = {}
    for setting in sweep.SETTINGS:
        coarse = sweep.sweep(folder, f"{drive}_coarse_{setting}.txt", points)
        if not sweep.rails_ok(coarse):
            raise sweep.StateError(f"{drive}_coarse_{setting}: TSD_N is not at its rails at -40 C and 165 C")
        fine = sweep.sweep(folder, f"{drive}_fine_{setting}.txt", points)
        trip = sweep.crossing(fine, f"{drive}_fine_{setting}", falling=True)
        coarse_trip = sweep.crossing(coarse, f"{drive}_coarse_{setting}", falling=True)
        if abs(trip - coarse_trip) > COARSE_STEP:
            raise sweep.StateError(f"setting {setting}: fine trip {trip:.2f} C and coarse trip "
                                   f"{coarse_trip:.2f} C disagree")
        result[setting] = trip
    return result


def added_leakage(folder, units):
    """Current into the added units at 125 C, which shows that they hang on Q2's collector: a
    node name that the netlist does not hold would leave them on a net of their own."""
    current = read(Path(folder) / LEAK_FILE).get(LEAK_CURRENT)
    if not current:
        raise WaveError(f"{LEAK_FILE}: no column {LEAK_CURRENT}")
    if current[-1] < units * LEAK_FLOOR_A:
        raise sweep.StateError(f"the {units} added units draw {current[-1]:.3g} A at 125 C, "
                               f"not on Q2's collector")
    return current[-1]


def figures(folder, leak_units=0):
    folder = Path(folder)
    points = sweep.anchors(folder)
    high = trips(folder, "high", points)
    result = {f"trip{setting}_c": high[setting] for setting in sweep.SETTINGS}
    if any(folder.glob("low_*.txt")):
        low = trips(folder, "low", points)
        result["level_shift_c"] = max(abs(low[setting] - high[setting]) for setting in sweep.SETTINGS)
    if leak_units:
        result["leak_added_na"] = 1e9 * added_leakage(folder, leak_units)
    return result


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m meas.trip")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--leak-units", type=int, default=0,
                        help="npn13G2 units the deck adds on Q2's collector")
    options = parser.parse_args(argv[1:])
    if not options.folder:
        print("trip: no folder given and SIGNOFF_DIR unset", file=sys.stderr)
        return 2
    try:
        result = figures(options.folder, options.leak_units)
    except (WaveError, sweep.StateError, KeyError, IndexError) as error:
        print(f"trip: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
