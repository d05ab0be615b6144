"""Block runs of the model: the bias core, the mirror legs, the string, the VA array and the comparator.

Each run is a short ngspice deck on the cells' own netlist at the corner's header. The mirror,
the string and the VA array are copied out of tsd_core by device type and connection, so that a
run sees the sizes and unit counts of the netlist it is given: the schematic, or the extracted
core, whose devices are numbered X0, X1, ... (its wiring capacitors stay out of these DC runs).
"""
import re
import subprocess
from pathlib import Path

import numpy as np

from meas import netlist as reader
from meas.netlist import CORE_TIED_LOW, NetlistError, device
from meas.wrdata import WaveError, read
from model.tsd_model import COLD, HOT, ModelError

STEP = 5.0
COMPARATOR_TEMPERATURES = tuple(range(75, 166, 10))
COMPARATOR_WINDOW_V = 0.03
COMPARATOR_STEP_V = 2e-5
NOISE_START_HZ, NOISE_STOP_HZ = 1.0, 1e4
TIMEOUT_S = 900
PTAT_V_PER_K = 3.0403e-4
RUNNING = (0.95, 1.2)

# blocks copied out of tsd_core: the device types, and the nets a block reaches beyond its own
STRING = (("rppd",), ("E2", "VB", "T1", "VSS"))
# CD is the diode leg's drain ahead of its test switches, CR0 to CR5 the trim units' drains
# ahead of theirs
TRIM_DRAINS = tuple(f"CR{bit}" for bit in range(6))
# the diode leg's PMOS ends on CD, which the TEST switches MNDS and MPDT (outside the mirror)
# carry on to VA or VB, so no mirror device touches VA itself
MIRROR = (("sg13_hv_pmos",), ("VDD", "VPB", "VPC", "VB", "CH", "X1", "CD") + TRIM_DRAINS)
VA_ARRAY = (("npn13g2",), ("VA", "VSS"))
# the nets of tsd_core on tsd_comp's ports VDD VSS ENB INP INN VPB VPC OUT, in that order; the
# extraction flattens the instance XCOMP, whose inner nets become xcomp_*
COMPARATOR_NETS = ("VDD", "VSS", "ENB", "INP", "VA", "VPB", "VPC", "HOT")
COMPARATOR_INNER = "xcomp_"

OPTIONS = """set wr_singlescale
set wr_vecnames
option numdgt=8
option rshunt=1e11"""


def body(text, cell):
    try:
        return reader.subcircuit(text, cell)
    except NetlistError as error:
        raise ModelError(str(error)) from None


def instance(name, text, cell, nets):
    try:
        return reader.instance(name, text, cell, nets)
    except NetlistError as error:
        raise ModelError(str(error)) from None


def extract(text, block, new_name, cell="tsd_core"):
    """A subcircuit of the devices of cell of block's types that stay within block's nets: a
    device is dropped while any of its other nets also meets a device outside the block."""
    types, ports = block
    lines = body(text, cell)
    params = [line for line in lines if line.strip().lower().startswith(".param")]
    parsed = [(line, device(line)) for line in lines]
    parsed = [(line, found) for line, found in parsed if found]
    outside = {port.lower() for port in ports}
    users = {}
    for index, (_, (_, nets, _)) in enumerate(parsed):
        for net in nets:
            users.setdefault(net.lower(), set()).add(index)
    kept = {index for index, (_, (_, _, model)) in enumerate(parsed) if model in types}
    changed = True
    while changed:
        changed = False
        for index in sorted(kept):
            inner = {net.lower() for net in parsed[index][1][1]} - outside
            if any(users[net] - kept for net in inner):
                kept.discard(index)
                changed = True
    devices = [parsed[index][0] for index in sorted(kept)]
    if not devices:
        raise ModelError(f"{new_name}: no {' or '.join(types)} of {cell} stays within {', '.join(ports)}")
    nets = {net.lower() for index in kept for net in parsed[index][1][1]}
    for port in ports:
        if port.lower() not in nets:
            raise ModelError(f"{new_name}: no device of {cell} touches {port}")
    return "\n".join([f".subckt {new_name} {' '.join(ports)}"] + params + devices + [f".ends {new_name}"])


def comparator_cell(text, cell="tsd_core"):
    """tsd_comp out of an extracted tsd_core: the devices on its inner nets or on HOT whose nets
    are all the comparator's. Empty where the netlist defines tsd_comp itself."""
    if re.search(r"^\s*\.subckt\s+tsd_comp\s", text, re.IGNORECASE | re.MULTILINE):
        return ""
    own = {net.lower() for net in COMPARATOR_NETS}
    devices, touched, inner_seen = [], set(), False
    for line in body(text, cell):
        found = device(line)
        if not found:
            continue
        nets = {net.lower() for net in found[1]}
        inner = {net for net in nets if net.startswith(COMPARATOR_INNER)}
        if (inner or "hot" in nets) and nets <= own | inner:
            devices.append(line)
            touched |= nets
            inner_seen = inner_seen or bool(inner)
    if not inner_seen:
        raise ModelError(f"no tsd_comp in the netlist and no {COMPARATOR_INNER}* net in {cell}")
    for net in COMPARATOR_NETS:
        if net.lower() not in touched:
            raise ModelError(f"comparator of {cell}: no device touches {net}")
    return "\n".join([f".subckt tsd_comp {' '.join(COMPARATOR_NETS)}"] + devices + [".ends tsd_comp"])


def pwl(temperatures, values):
    pairs = ", ".join(f"{t:g}, {v:.9g}" for t, v in zip(temperatures, values))
    return f"pwl(temper, {pairs})"


def simulate(folder, name, text):
    """Runs one deck; any error line, a crash or a time-out is a failed block run."""
    folder = Path(folder)
    (folder / name).write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ModelError(f"ngspice did not run {name}: {error}")
    log = result.stdout + result.stderr
    (folder / (Path(name).stem + ".log")).write_text(log)
    errors = [line for line in log.splitlines()
              if re.match(r"\s*error\b", line, re.IGNORECASE) or "simulation(s) aborted" in line]
    if result.returncode or errors:
        raise ModelError(f"ngspice failed on {name}: {errors[0] if errors else f'exit {result.returncode}'}")


def columns(path, names):
    try:
        data = read(path)
    except WaveError as error:
        raise ModelError(str(error)) from None
    for name in names:
        if name not in data:
            raise ModelError(f"{Path(path).name}: no column {name}")
    return {name: np.array(data[name]) for name in names}


def sweep_line():
    return f"dc temp {COLD:g} {HOT:g} {STEP:g}"


def grid():
    return np.arange(COLD, HOT + STEP / 2, STEP)


def check_grid(temperatures, name):
    if len(temperatures) != len(grid()) or np.max(np.abs(temperatures - grid())) > 1e-6:
        raise ModelError(f"{name}: the sweep does not run from {COLD:g} to {HOT:g} C in {STEP:g} C steps")


def bias(folder, header, netlist):
    """The bias core with its reference leg: V(E2), the reference and emitter currents, and the
    bias lines and leg voltages that the other block runs are held at."""
    text = Path(netlist).read_text()
    deck = f"""model block run, bias core
.include {header}
.include {netlist}
vdd VDD 0 {{vdd}}
ven ENS 0 {{vdd}}
ren ENS EN 1k
{instance("xbias", text, "tsd_bias", {"VSS": "0", "VPB": "VPB_BIAS", "E2": "E2_BIAS"})}
{instance("xcore", text, "tsd_core", {"VSS": "0", "RSEL": "0", **CORE_TIED_LOW})}
vreference VPB VPB_BIAS 0
vemitter E2_BIAS E2 0
cload TSD_N 0 2p
.nodeset v(vpb)={{vdd-0.95}} v(vpc)={{vdd-1.35}} v(x1)=1.3 v(xbias.vbn)=0.6
+ v(xbias.vnb)=0.7 v(startup)=0
.control
{OPTIONS}
option temp=27
op
{sweep_line()}
let v_r1 = v(e2)
let reference = i(vreference)
let emitter = i(vemitter)
let vpb = v(vdd) - v(vpb)
let vpc = v(vdd) - v(vpc)
let vb = v(xcore.vb)
let va = v(xcore.va)
let t1 = v(xcore.t1)
let drain = v(x1)
wrdata bias.txt v_r1 reference emitter vpb vpc vb va t1 drain
.endc
.end
"""
    simulate(folder, "bias.sp", deck)
    names = ("temp-sweep", "v_r1", "reference", "emitter", "vpb", "vpc", "vb", "va", "t1", "drain")
    data = columns(Path(folder) / "bias.txt", names)
    temperatures = data["temp-sweep"]
    check_grid(temperatures, "bias")
    running = data["v_r1"] / (PTAT_V_PER_K * (temperatures + 273.15))
    if np.any(running < RUNNING[0]) or np.any(running > RUNNING[1]):
        worst = temperatures[np.argmax(np.abs(running - 1))]
        raise ModelError(f"bias: the core is off its running point at {worst:g} C")
    if np.any(data["emitter"] <= 0) or np.any(data["reference"] <= 0):
        raise ModelError("bias: a leg current is not positive")
    return {"temperature_c": temperatures, "v_r1": data["v_r1"],
            "leakage": data["reference"] / data["emitter"] - 1,
            "reference_a": data["reference"], "vpb_v": data["vpb"], "vpc_v": data["vpc"],
            "vb_v": data["vb"], "va_v": data["va"], "t1_v": data["t1"], "x1_v": data["drain"]}


def string(folder, header, text, current):
    """R1, the whole string and the string below T1, each with the same current."""
    deck = f"""model block run, string
.include {header}
{extract(text, STRING, "model_string")}
x1 E2 VB T1 0 model_string
itop 0 VB {current:.6g}
ir1 0 E2 {current:.6g}
.control
{OPTIONS}
{sweep_line()}
let top = v(vb)
let tap = v(t1)
let r1 = v(e2)
wrdata string.txt top tap r1
.endc
.end
"""
    simulate(folder, "string.sp", deck)
    data = columns(Path(folder) / "string.txt", ("temp-sweep", "top", "tap", "r1"))
    check_grid(data["temp-sweep"], "string")
    return {"temperature_c": data["temp-sweep"], "r0": data["top"] / data["r1"], "r1": data["tap"] / data["r1"],
            "r1_ohm": data["r1"] / current}


def mirror(folder, header, text, vdd, bias_run):
    """Leg currents over the reference leg's, the reference carrying the bias core's current and
    each leg's drain held where the bias core puts it."""
    temperatures = bias_run["temperature_c"]
    trim_holds = "\n".join(f"v{drain.lower()} {drain} SENSE_HOLD 0" for drain in TRIM_DRAINS)
    trim_lets = "\n".join(f"let trim{bit} = i(v{drain.lower()})" for bit, drain in enumerate(TRIM_DRAINS))
    deck = f"""model block run, mirror legs
.include {header}
{extract(text, MIRROR, "model_mirror")}
vdd VDD 0 {vdd:.6g}
xmirror VDD VPB VPC VB CH X1 CD {' '.join(TRIM_DRAINS)} model_mirror
breference VPB 0 i = {pwl(temperatures, bias_run["reference_a"])}
bcascode VPC 0 v = {pwl(temperatures, vdd - bias_run["vpc_v"])}
vsense VB SENSE_HOLD 0
bsense SENSE_HOLD 0 v = {pwl(temperatures, bias_run["vb_v"])}
bdiode DIODE_HOLD 0 v = {pwl(temperatures, bias_run["va_v"])}
vhysteresis CH HYSTERESIS_HOLD 0
bhysteresis HYSTERESIS_HOLD 0 v = {pwl(temperatures, bias_run["t1_v"])}
vswitched CD DIODE_HOLD 0
{trim_holds}
bx1 X1 0 v = {pwl(temperatures, bias_run["x1_v"])}
.control
{OPTIONS}
{sweep_line()}
let sense = i(vsense)
let hysteresis = i(vhysteresis)
let switched = i(vswitched)
{trim_lets}
wrdata mirror.txt sense hysteresis switched {' '.join(f"trim{bit}" for bit in range(6))}
.endc
.end
"""
    simulate(folder, "mirror.sp", deck)
    trims = tuple(f"trim{bit}" for bit in range(6))
    data = columns(Path(folder) / "mirror.txt", ("temp-sweep", "sense", "hysteresis", "switched") + trims)
    check_grid(data["temp-sweep"], "mirror")
    reference = bias_run["reference_a"]
    result = {"temperature_c": data["temp-sweep"], "m": data["sense"] / reference,
              "m_d": data["switched"] / reference, "m_h": data["hysteresis"] / reference}
    for bit, name in enumerate(trims):
        result[f"m_t{bit}"] = data[name] / reference
    return result


def va_array(folder, header, text, bias_run, mirror_run):
    """VA at the diode leg's current, the reference current times m_D."""
    temperatures = bias_run["temperature_c"]
    current = bias_run["reference_a"] * mirror_run["m_d"]
    deck = f"""model block run, VA array
.include {header}
{extract(text, VA_ARRAY, "model_va")}
x1 VA 0 model_va
bdiode 0 VA i = {pwl(temperatures, current)}
.control
{OPTIONS}
{sweep_line()}
let va = v(va)
wrdata va.txt va
.endc
.end
"""
    simulate(folder, "va.sp", deck)
    data = columns(Path(folder) / "va.txt", ("temp-sweep", "va"))
    check_grid(data["temp-sweep"], "va")
    return {"temperature_c": data["temp-sweep"], "va": data["va"], "current_a": current}


def comparator_bench(header, netlist, vdd):
    return f""".include {header}
.include {netlist}
{comparator_cell(Path(netlist).read_text())}
vdd VDD 0 {vdd:.6g}
vpb VPB 0 {vdd:.6g}
vpc VPC 0 {vdd:.6g}
vinn INN 0 0
vinp INP 0 0 ac 1
x1 VDD 0 0 INP INN VPB VPC OUT tsd_comp
cout OUT 0 20f
"""


def bias_lines(bias_run, vdd, celsius):
    temperatures = bias_run["temperature_c"]
    return (vdd - float(np.interp(celsius, temperatures, bias_run["vpb_v"])),
            vdd - float(np.interp(celsius, temperatures, bias_run["vpc_v"])))


def comparator(folder, header, netlist, vdd, bias_run, va):
    """Switching point INP - INN over temperature, at INN = VA and the bias core's bias lines."""
    steps = []
    for celsius in COMPARATOR_TEMPERATURES:
        vpb, vpc = bias_lines(bias_run, vdd, celsius)
        inn = float(va(celsius))
        steps.append(f"""option temp={celsius}
alter vpb dc={vpb:.6g}
alter vpc dc={vpc:.6g}
alter vinn dc={inn:.6g}
dc vinp {inn - COMPARATOR_WINDOW_V:.6g} {inn + COMPARATOR_WINDOW_V:.6g} {COMPARATOR_STEP_V:g}
let input = v(inp) - v(inn)
let out = v(out)
wrdata comparator_{celsius}.txt input out""")
    deck = "model block run, comparator\n" + comparator_bench(header, netlist, vdd) + f""".control
{OPTIONS}
{chr(10).join(steps)}
.endc
.end
"""
    simulate(folder, "comparator.sp", deck)
    switching = []
    for celsius in COMPARATOR_TEMPERATURES:
        data = columns(Path(folder) / f"comparator_{celsius}.txt", ("input", "out"))
        switching.append(switching_point(data["input"], data["out"], vdd, f"comparator at {celsius} C"))
    return {"temperature_c": np.array(COMPARATOR_TEMPERATURES, dtype=float), "v_sw": np.array(switching)}


def switching_point(inputs, outputs, vdd, name):
    """Input where the output rises through mid-supply, once, with both rails reached."""
    half = vdd / 2
    if outputs[0] > 0.1 * vdd or outputs[-1] < 0.9 * vdd:
        raise ModelError(f"{name}: the output does not swing from low to high across the window")
    above = outputs > half
    rises = np.nonzero(~above[:-1] & above[1:])[0]
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(rises) != 1 or len(falls):
        raise ModelError(f"{name}: the output crosses mid-supply {len(rises) + len(falls)} times")
    index = rises[0]
    share = (half - outputs[index]) / (outputs[index + 1] - outputs[index])
    return float(inputs[index] + share * (inputs[index + 1] - inputs[index]))


def comparator_noise(folder, name, header, netlist, vdd, bias_run, va, v_sw, celsius):
    """Rms input noise of the comparator over 1 Hz to 10 kHz, biased at its switching point.
    KLU breaks .noise, so this run goes back to the sparse solver."""
    vpb, vpc = bias_lines(bias_run, vdd, celsius)
    inn = float(va(celsius))
    deck = "model block run, comparator noise\n" + comparator_bench(header, netlist, vdd) + f""".option sparse
.control
{OPTIONS}
option temp={celsius:.4f}
alter vpb dc={vpb:.6g}
alter vpc dc={vpc:.6g}
alter vinn dc={inn:.6g}
alter vinp dc={inn + v_sw:.6g}
noise v(out) vinp dec 20 {NOISE_START_HZ:g} {NOISE_STOP_HZ:g}
setplot noise2
let input_noise = inoise_total
let output_noise = onoise_total
wrdata {name}.txt input_noise output_noise
.endc
.end
"""
    simulate(folder, f"{name}.sp", deck)
    data = columns(Path(folder) / f"{name}.txt", ("input_noise", "output_noise"))
    value = float(data["input_noise"][-1])
    if not np.isfinite(value) or value <= 0:
        raise ModelError("noise: the comparator's input noise is not a positive number")
    return value
