"""SPICE netlist reading shared by the measurement scripts, the model's block runs and the
extraction step: continuation lines, one subcircuit's ports and body, and device lines."""
import re


class NetlistError(Exception):
    pass


# tsd_core's test and trim inputs, tied to ground wherever a script instantiates the core on its
# own: TEST low and TRIM[5:0] at code 0, as in every bench that does not exercise them
CORE_TIED_LOW = {"TEST": "0", **{f"TRIM[{bit}]": "0" for bit in range(6)}}


def logical_lines(text):
    """Netlist lines with '+' continuations joined onto the line they continue."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _definition(lines, cell):
    starts = [index for index, line in enumerate(lines)
              if re.match(rf"\.subckt\s+{re.escape(cell)}(\s|$)", line.strip(), re.IGNORECASE)]
    if len(starts) != 1:
        raise NetlistError(f"{len(starts)} definitions of {cell} in the netlist")
    for index in range(starts[0] + 1, len(lines)):
        if lines[index].strip().lower().startswith(".ends"):
            return starts[0], index
    raise NetlistError(f"{cell} has no .ends")


def ports(text, cell):
    """Port names of one .subckt, in order, without its parameters."""
    lines = logical_lines(text)
    start, _ = _definition(lines, cell)
    return [word for word in lines[start].split()[2:] if "=" not in word]


def subcircuit(text, cell):
    """Body lines of one .subckt, without its header and .ends."""
    lines = logical_lines(text)
    start, end = _definition(lines, cell)
    return lines[start + 1:end]


def device(line):
    """Name, nets and model of a device line (X, M, Q or R), or None for anything else. The
    extraction's Rfloat lines are signoff's shunts on floating nets, no device of a block."""
    tokens = line.split()
    if not tokens or tokens[0][0].lower() not in "xmqr" or tokens[0].lower().startswith("rfloat"):
        return None
    if tokens[0][0].lower() == "r":
        return tokens[0], tokens[1:3], "resistor"
    named = [index for index, token in enumerate(tokens) if "=" in token]
    last = (named[0] if named else len(tokens)) - 1
    return tokens[0], tokens[1:last], tokens[last].lower()


def instance(name, text, cell, nets=None):
    """An instance line of cell with each port on the net of its own name, or on nets[port]
    (ports matched without regard to case)."""
    renamed = {port.upper(): net for port, net in (nets or {}).items()}
    found = ports(text, cell)
    missing = set(renamed) - {port.upper() for port in found}
    if missing:
        raise NetlistError(f"{', '.join(sorted(missing))} is not a port of {cell}")
    return " ".join([name] + [renamed.get(port.upper(), port) for port in found] + [cell])


def simulated(text):
    """How a run's cells.spice holds its blocks, from signoff's '* CELL, extracted by' lines:
    "tsd_bias and tsd_core extracted", or "schematic" where none is extracted."""
    names = sorted(set(re.findall(r"^\*\s*(\S+), extracted by", text, re.MULTILINE)))
    return f"{' and '.join(names)} extracted" if names else "schematic"
