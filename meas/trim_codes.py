"""Rising trips of one code of TRIM[5:0] and of code 0, both RSEL settings, from the sweeps of
benches/trim_codes.spice, measured as bench trim_steps measures its codes."""
import sys
from pathlib import Path

from meas import sweep
from meas.trim_steps import code_sweep, code_trip
from meas.wrdata import WaveError

SETTINGS = (0, 1)


def run_code(folder):
    """The one code other than 0 that the run swept, or 0 where it swept code 0 alone."""
    codes = set()
    for path in Path(folder).glob("code_*_*.txt"):
        parts = path.stem.split("_")
        try:
            setting, code = int(parts[1]), int(parts[2])
        except (IndexError, ValueError):
            raise WaveError(f"{path.name}: no setting and code in the name") from None
        if setting not in SETTINGS:
            raise WaveError(f"{path.name}: no RSEL setting {setting}")
        codes.add(code)
    others = codes - {0}
    if 0 not in codes or len(others) > 1:
        raise sweep.StateError(f"codes {sorted(codes)} swept, expected code 0 and at most one other")
    return others.pop() if others else 0


def figures(folder):
    code = run_code(folder)
    result = {"code": code}
    for setting in SETTINGS:
        zero = code_trip(code_sweep(folder, setting, 0), f"code_{setting}_0")
        trip = code_trip(code_sweep(folder, setting, code), f"code_{setting}_{code}")
        result[f"trip{setting}_c"] = trip
        result[f"shift{setting}_c"] = trip - zero
    return result


def main(argv):
    return sweep.post("trim_codes", figures, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
