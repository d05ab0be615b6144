"""The project's extraction of the drawn core: Magic's netlist as `signoff extract` writes it,
with the schematic's selft=0 on every npn13G2.

The schematic gives each npn13G2 unit selft=0: at a few microwatts a unit heats by millikelvins,
and the card's self-heating node stalled the solver near zero current. Magic's extraction has no
such parameter, so every unit got its thermal node back, and the .dc temperature sweeps stalled at
the hysteresis jump on the extracted core (doc/design_notes.rst). Nothing else is changed.

usage: python3 layout/selft.py EXTRACTED.spice OUT.spice
"""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from meas.netlist import NetlistError, logical_lines  # noqa: E402

DEVICE = re.compile(r"^x\S*\s.*\snpn13g2(\s|$)", re.IGNORECASE)
SELFT = re.compile(r"\sselft\s*=\s*(\S+)", re.IGNORECASE)


def without_self_heating(text):
    """The netlist with selft=0 on each npn13G2 instance, and the number of instances."""
    lines = logical_lines(text)
    subckts = [line for line in lines if line.lower().startswith(".subckt")]
    ends = [line for line in lines if line.lower().startswith(".ends")]
    if not subckts or len(subckts) != len(ends):
        raise NetlistError("not a complete subcircuit netlist (.subckt and .ends do not pair)")
    out, count = [], 0
    for line in lines:
        if DEVICE.match(line):
            count += 1
            found = SELFT.search(line)
            if found and found.group(1) != "0":
                raise NetlistError(f"an npn13G2 already carries selft={found.group(1)}: {line.split()[0]}")
            if not found:
                line = line.rstrip() + " selft=0"
        out.append(line)
    if count == 0:
        raise NetlistError("no npn13G2 instance in the netlist")
    return "\n".join(out) + "\n", count


def main(argv):
    if len(argv) != 3:
        print("usage: selft.py EXTRACTED.spice OUT.spice", file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    try:
        text, count = without_self_heating(source.read_text())
    except (OSError, UnicodeDecodeError, NetlistError) as error:
        print(f"selft.py: {source}: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* written by layout/selft.py from {source}: selft=0 on {count} npn13G2 units\n" + text)
    print(f"selft.py: selft=0 on {count} npn13G2 units, written to {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
