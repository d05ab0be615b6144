"""The project's extraction of a drawn block: Magic's netlist as `signoff extract` writes it,
with the schematic's selft=0 on every npn13G2 and without the dummy units.

The schematic gives each npn13G2 unit selft=0: at a few microwatts a unit heats by millikelvins,
and the card's self-heating node stalled the solver near zero current. Magic's extraction has no
such parameter, so every unit got its thermal node back, and the .dc temperature sweeps stalled at
the hysteresis jump on the extracted core (doc/design_notes.rst). The dummy units round the bias
core's array have all four terminals on VSS, so they carry nothing, and LVS drops them as shorted
dummies; left in, their inner nodes cost about a quarter of every sweep's time. Nothing else is
changed.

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


def without_shorted_units(text):
    """The netlist without the npn13G2 units whose collector, base, emitter and substrate are one
    net, and the number left out."""
    out, dropped = [], 0
    for line in logical_lines(text):
        if DEVICE.match(line):
            nets = {net.lower() for net in line.split()[1:5]}
            if len(nets) == 1:
                dropped += 1
                continue
        out.append(line)
    return "\n".join(out) + "\n", dropped


def main(argv):
    if len(argv) != 3:
        print("usage: selft.py EXTRACTED.spice OUT.spice", file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    try:
        text, dropped = without_shorted_units(source.read_text())
        text, count = without_self_heating(text)
    except (OSError, UnicodeDecodeError, NetlistError) as error:
        print(f"selft.py: {source}: {error}", file=sys.stderr)
        return 1
    summary = f"selft=0 on {count} npn13G2 units, {dropped} shorted dummy units left out"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* written by layout/selft.py from {source}: {summary}\n" + text)
    print(f"selft.py: {summary}, written to {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
