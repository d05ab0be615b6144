"""Return ratio of the bias core's positive-feedback loop, broken on X1 between the blocks.

X1 carries MPC1's drain current out of tsd_core into MN1's diode and MN2's gate in tsd_bias,
and the loop through MN2, VPB and MP1 passes it. Middlebrook's double injection (a series voltage, then a
shunt current at the break) keeps the loading of both sides, so T is exact, and neither cell is
changed, so the same deck serves the schematic and the extraction.
"""
import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from meas.netlist import CORE_TIED_LOW, NetlistError, instance
from meas.wrdata import WaveError, read

BIAS_CELL = "tsd_bias"
CORE_CELL = "tsd_core"
# the break: tsd_bias's side of X1 drives the loop, tsd_core's side returns to it
FORWARD, BACK = "X1", "X1_DRAIN"

NF = 1.018
DENSITY_RATIO = 32
BOLTZMANN_OVER_Q = 8.617333e-5
CURRENT_TOLERANCE = 0.2
START_HZ, STOP_HZ, POINTS_PER_DECADE = 1.0, 1e9, 20
TIMEOUT_S = 600


class LoopError(Exception):
    pass


def instances(text):
    """The two blocks wired as in tsd_top, except for X1, which the break splits; the core's TEST
    and TRIM inputs are tied low, as every bench ties them."""
    try:
        return (instance("xbias", text, BIAS_CELL, {"VSS": "0", "X1": FORWARD}),
                instance("xcore", text, CORE_CELL, {"VSS": "0", "X1": BACK, **CORE_TIED_LOW}))
    except NetlistError as error:
        raise LoopError(str(error)) from None


def injection_sources(forward, back):
    return f"vbreak {forward} {back} dc 0 ac 1\nibreak 0 {back} dc 0 ac 0\n"


def injection_commands(forward, back):
    """The two AC runs: series voltage at the break, then shunt current into its back side."""
    sweep = f"ac dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}"
    return f"""{sweep}
let forward_re = real(v({forward}))
let forward_im = imag(v({forward}))
let back_re = real(v({back}))
let back_im = imag(v({back}))
wrdata loop_voltage forward_re forward_im back_re back_im
alter @vbreak[acmag]=0
alter @ibreak[acmag]=1
{sweep}
let source_re = real(i(vbreak))
let source_im = imag(i(vbreak))
wrdata loop_current source_re source_im
"""


def deck(header, netlist, bias_instance, core_instance):
    return f"""bias core loop broken on X1 between the blocks
.include {header}
.include {netlist}
vdd VDD 0 {{vdd}}
ven EN_DRV 0 {{vdd}}
ren EN_DRV EN 1k
rrsel RSEL 0 1k
cload TSD_N 0 2p
{bias_instance}
{core_instance}
{injection_sources(FORWARD, BACK)}
.control
set wr_singlescale
set wr_vecnames
op
let core = v(e2)
wrdata loop_op core
{injection_commands(FORWARD, BACK)}.endc
.end
"""


def simulate(folder, name, text):
    """Runs ngspice on one deck; any error, crash or time-out is a failed simulation."""
    folder = Path(folder)
    (folder / name).write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise LoopError(f"ngspice did not run: {error}")
    log = result.stdout + result.stderr
    (folder / (Path(name).stem + ".log")).write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*error\b", line, re.IGNORECASE)]
    if result.returncode or errors:
        raise LoopError(f"ngspice failed on {name}: {errors[0] if errors else f'exit {result.returncode}'}")


def read_columns(path):
    try:
        return read(path)
    except WaveError as error:
        raise LoopError(str(error)) from None


def sweep(path, names):
    """Frequencies and complex vectors of one AC run, checked to cover START_HZ to STOP_HZ."""
    columns = read_columns(path)
    for name in ["frequency"] + [f"{base}_{part}" for base in names for part in ("re", "im")]:
        if name not in columns:
            raise LoopError(f"{Path(path).name}: no column {name}")
    frequency = columns["frequency"]
    decades = math.log10(STOP_HZ / START_HZ)
    if (abs(frequency[0] / START_HZ - 1) > 1e-3 or abs(frequency[-1] / STOP_HZ - 1) > 1e-3
            or len(frequency) < decades * POINTS_PER_DECADE
            or any(b <= a for a, b in zip(frequency, frequency[1:]))):
        raise LoopError(f"{Path(path).name}: the sweep does not run from {START_HZ:g} to {STOP_HZ:g} Hz")
    vectors = {base: [complex(re_, im) for re_, im in zip(columns[f"{base}_re"], columns[f"{base}_im"])]
               for base in names}
    return frequency, vectors


def middlebrook(voltage_ratio, current_ratio):
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def return_ratio(forward, back, source, injected=1.0):
    """T from the two runs: forward and back are the break's node voltages with the series source
    on, source is i(vbreak) with the shunt current on. T is positive for negative feedback."""
    if forward == 0 or source == 0:
        raise LoopError("a null response at the break")
    voltage_ratio = -back / forward
    into_forward = -source
    current_ratio = (injected - into_forward) / into_forward
    denominator = voltage_ratio + current_ratio + 2
    if denominator == 0:
        raise LoopError("the two injections do not determine T")
    return middlebrook(voltage_ratio, current_ratio)


def loop_gain(folder):
    """Frequencies and T from the two AC runs that injection() leaves in folder."""
    folder = Path(folder)
    frequency, voltages = sweep(folder / "loop_voltage", ("forward", "back"))
    current_frequency, currents = sweep(folder / "loop_current", ("source",))
    if len(frequency) != len(current_frequency) or any(
            abs(a / b - 1) > 1e-6 for a, b in zip(frequency, current_frequency)):
        raise LoopError("the two AC runs have different frequencies")
    ratios = [return_ratio(f, b, s) for f, b, s in zip(voltages["forward"], voltages["back"], currents["source"])]
    return frequency, ratios


def decibels(value):
    return 20 * math.log10(abs(value))


def ideal_dvbe(celsius):
    return NF * BOLTZMANN_OVER_Q * (celsius + 273.15) * math.log(DENSITY_RATIO)


def running(folder, celsius):
    """Checks that the operating point under the AC runs carries the core's PTAT current."""
    columns = read_columns(Path(folder) / "loop_op")
    if "core" not in columns or len(columns["core"]) != 1:
        raise LoopError("loop_op: no operating point of V(E2)")
    core = columns["core"][0]
    expected = ideal_dvbe(celsius)
    if abs(core / expected - 1) > CURRENT_TOLERANCE:
        raise LoopError(f"bias core is not running: V(E2) = {core:.4f} V, expected {expected:.4f} V")
    return core


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        celsius = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"bias_loop: environment not set by signoff: {error}", file=sys.stderr)
        return 1
    try:
        simulate(folder, "bias_loop.sp", deck(header, netlist, *instances(netlist.read_text())))
        running(folder, celsius)
        _, ratios = loop_gain(folder)
    except (LoopError, OSError) as error:
        print(f"bias_loop: {error}", file=sys.stderr)
        return 1
    levels = [decibels(ratio) for ratio in ratios]
    print(f"peak_db = {max(levels):.3f}")
    print(f"dc_db = {levels[0]:.3f}")
    print(f"dc_phase_deg = {math.degrees(cmath.phase(ratios[0])):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
