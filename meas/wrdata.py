"""Reader for ngspice wrdata files written with wr_singlescale and wr_vecnames."""
import math
from pathlib import Path


class WaveError(Exception):
    pass


def read(path):
    """Columns of a wrdata file as a dict of name -> list of floats, in file order."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise WaveError(f"{path}: no data")
    names = lines[0]
    if any(_number(word) is not None for word in names):
        raise WaveError(f"{path}: first line is not a header of vector names")
    columns = {name: [] for name in names}
    if len(columns) != len(names):
        raise WaveError(f"{path}: repeated vector name")
    for number, words in enumerate(lines[1:], start=2):
        values = [_number(word) for word in words]
        if len(values) != len(names) or None in values:
            raise WaveError(f"{path}:{number}: cannot parse {' '.join(words)!r}")
        for name, value in zip(names, values):
            columns[name].append(value)
    return columns


def _number(word):
    try:
        value = float(word)
    except ValueError:
        return None
    return value if math.isfinite(value) else None
