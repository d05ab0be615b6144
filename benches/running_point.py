"""Types out benches/running_point.inc: node sets on the named nodes of the macro.

Every fresh operating point of the macro starts from the models' junction initialisation. With node
sets on the bias core alone, the first Newton step of the whole circuit came out NaN and each fresh
operating point went through gmin stepping (about 3,700 iterations), which failed outright at some
temperatures of some corners and samples. With node sets on the 67 named nodes that this file sets,
fresh operating points at tt on the extracted core converged in 60 to 550 iterations from 0 to 110
C, some without gmin stepping (at -40 C source stepping had to follow); with the inner nodes of the
devices set as well (which the schematics and the extractions name differently), in 15 to 30. Near
the trips, and at the jumps of the hysteresis, they still fall back on gmin or source stepping
(doc/design_notes.rst, "Fresh operating points").

This script runs ngspice at tt on the pairs of netlists that the configurations simulate and
writes, for each node, a line in temperature through two solved operating points of the released
state (RSEL high, 30 and 115 C) and two of the tripped state (RSEL low, 140 and 165 C), and the
stopped state of EN low at 27 C. Nodes above mid-supply are written relative to vdd, so that they
follow the supply corners. Parameters select the state at each reset: t_ns (temperature), ns_rs
(1 for RSEL high), ns_hot (1 for tripped), ns_on (0 for EN low, 1 by default). The nodes of the
RSEL buffer follow ns_rs, and the comparator input INP follows the tap
that ns_rs selects. The TRIM and TEST buffers are set for code 0 and TEST low.

    make netlist extracted && python3 benches/running_point.py
"""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COLD = (30.0, 115.0)   # released state, RSEL high
HOT = (140.0, 165.0)   # tripped state, RSEL low
OFF = 27.0             # EN low, RSEL low
VDD = 3.3

RSEL_NODES = {
    "x1.xcore.rseli": "{ns_rs*vdd}",
    "x1.xcore.rselb": "{(1-ns_rs)*vdd}",
    "x1.xcore.rselx": "{(1-ns_rs)*vdd}",
    "x1.xcore.rseln": "0",
}
# sources and inputs, which the bench sets, and the nets and inner nodes that the extraction
# names by place or by instance number
SKIP = re.compile(r"^(encheck|vdd|ens|en|rsels|rsel|tsd_n|test|trim\d)$|\.net_|\.\d+$")


# the pairs of netlists that the configurations simulate: both extractions (signoff/tsd.toml), and
# one block's extraction with the other's schematic (signoff/tsd_core.toml, signoff/tsd_bias.toml).
# the extraction names the inner nodes of devices otherwise than the schematic
VARIANTS = (
    ("build/pex/tsd_core.spice", "build/pex/tsd_bias.spice"),
    ("build/pex/tsd_core.spice", "build/netlist/tsd_bias.spice"),
    ("build/netlist/tsd_core_lvs.spice", "build/pex/tsd_bias.spice"),
)


def deck(kit, folder, core, bias):
    lines = [
        "running point of the macro at tt",
        f".lib {kit}/models/cornerMOSlv.lib mos_tt",
        f".lib {kit}/models/cornerMOShv.lib mos_tt",
        f".lib {kit}/models/cornerRES.lib res_typ",
        f".lib {kit}/models/cornerCAP.lib cap_typ",
        f".lib {kit}/models/cornerHBT.lib hbt_typ",
        f".lib {kit}/models/cornerDIO.lib dio_tt",
        ".option method=gear reltol=1e-4 itl1=500 itl2=500",
        f".param vdd={VDD}",
        f".include {ROOT}/netlist/tsd_top.spice",
        f".include {ROOT / bias}",
        f".include {ROOT / core}",
        "vdd VDD 0 {vdd}",
        "ven EN 0 {vdd}",
        "vrsel RSEL 0 0",
        "x1 VDD 0 EN RSEL 0 0 0 0 0 0 0 TSD_N tsd_top",
        # the bias core's running point alone, which these operating points start from
        ".param t_ns=27",
        ".nodeset v(x1.vpb)={vdd-0.900+0.31m*(t_ns-80)} v(x1.vpc)={vdd-1.255-0.83m*(t_ns-80)}",
        "+ v(x1.x1)={1.367-2.33m*(t_ns-80)} v(x1.xbias.c2)={0.575-1.43m*(t_ns-80)}",
        "+ v(x1.e2)={3.09e-4*(t_ns+273.15)} v(x1.startup)=0.015",
        ".option sparse",
        ".control",
        "option rshunt=1e11",
    ]
    for state, temps, rsel in (("cold", COLD, VDD), ("hot", HOT, 0)):
        for temp in temps:
            lines += [
                f"alterparam t_ns = {temp:g}",
                "reset",
                "option rshunt=1e11",
                f"alter vrsel dc = {rsel:g}",
                f"option temp={temp:g}",
                "op",
                f"wrnodev {folder}/{state}_{temp:g}.txt",
            ]
    lines += [
        f"alterparam t_ns = {OFF:g}",
        "reset",
        "option rshunt=1e11",
        "alter ven dc = 0",
        f"option temp={OFF:g}",
        "op",
        f"wrnodev {folder}/off.txt",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_nodes(path):
    nodes = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\.ic v\((.*)\) = (\S+)$", line)
        if match and "#" not in match.group(1):
            nodes[match.group(1)] = float(match.group(2))
    if not nodes:
        raise SystemExit(f"running_point: no node voltages in {path}")
    return nodes


def line_through(low, high, temps):
    """The expression of a line through two node voltages, relative to vdd above mid-supply."""
    slope = (high - low) / (temps[1] - temps[0])
    if abs(low) < 1e-3 and abs(high) < 1e-3:
        return "0"
    term = f"{slope:+.5g}*(t_ns-{temps[0]:g})" if abs(slope) > 1e-7 else ""
    if low > VDD / 2:
        return f"vdd{low - VDD:+.5g}{term}" if abs(low - VDD) > 1e-4 else f"vdd{term}"
    return f"{low:.5g}{term}"


def solve(kit, core, bias):
    """The node voltages of the five operating points, from one ngspice run."""
    with tempfile.TemporaryDirectory() as folder:
        init = ["set num_threads=1"] + [f"osdi {path}" for path in sorted((kit / "osdi").glob("*.osdi"))]
        Path(folder, ".spiceinit").write_text("\n".join(init) + "\n")
        Path(folder, "run.sp").write_text(deck(kit, folder, core, bias))
        run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
        if run.returncode != 0 or re.search(r"^\s*Error|Timestep too small", run.stdout + run.stderr, re.M):
            sys.stderr.write(run.stdout[-3000:] + run.stderr[-3000:])
            raise SystemExit(f"running_point: ngspice failed on {core} and {bias}")
        cold = [read_nodes(f"{folder}/cold_{t:g}.txt") for t in COLD]
        hot = [read_nodes(f"{folder}/hot_{t:g}.txt") for t in HOT]
        off = read_nodes(f"{folder}/off.txt")
    return cold, hot, off


def stopped(value, off):
    """A running node set blended with the node's voltage at EN low: ns_on = 1 gives the running
    value exactly, ns_on = 0 the stopped one."""
    low = "0" if abs(off) < 1e-3 else ("vdd" if abs(off - VDD) < 1e-4 else
                                         (f"vdd{off - VDD:+.5g}" if off > VDD / 2 else f"{off:.5g}"))
    if value == "0" and low == "0":
        return "0"
    return f"{{ns_on*({value.strip('{}')})+(1-ns_on)*({low})}}"


def node_sets(cold, hot, off):
    """Each node's name and its node set."""
    sets = {}
    for name in sorted(cold[0]):
        if SKIP.search(name) or not all(name in nodes for nodes in cold + hot + [off]):
            continue
        if name in RSEL_NODES:
            value = RSEL_NODES[name]
        elif name == "x1.xcore.inp" or all(
                abs(nodes[name] - nodes["x1.xcore.inp"]) < 1e-5 for nodes in cold + hot):
            # INP, and the inner node of its capacitor, follow the tap that RSEL selects: T1 at
            # RSEL high, VB at RSEL low
            parts = []
            for nodes, temps, weight in ((cold, COLD, "(1-ns_hot)"), (hot, HOT, "ns_hot")):
                tap = f"ns_rs*({line_through(nodes[0]['x1.xcore.t1'], nodes[1]['x1.xcore.t1'], temps)})"
                top = f"(1-ns_rs)*({line_through(nodes[0]['x1.xcore.vb'], nodes[1]['x1.xcore.vb'], temps)})"
                parts.append(f"{weight}*({tap}+{top})")
            value = "{" + "+".join(parts) + "}"
        else:
            released = line_through(cold[0][name], cold[1][name], COLD)
            tripped = line_through(hot[0][name], hot[1][name], HOT)
            value = "0" if released == tripped == "0" else f"{{(1-ns_hot)*({released})+ns_hot*({tripped})}}"
        sets[name] = stopped(value, off[name])
    return sets


def main():
    kit = Path(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.tech/ngspice")
    needed = [kit] + [ROOT / path for pair in VARIANTS for path in pair]
    for path in needed:
        if not path.exists():
            raise SystemExit(f"running_point: {path} is missing (make netlist extracted)")
    variants = [node_sets(*solve(kit, core, bias)) for core, bias in VARIANTS]
    # ngspice stops on some node sets whose node the circuit lacks (x1.xcore.xcomp.dt in the
    # extracted core, x1.xcore.r1n[10], x1.xbias.x1.1), so only names that every pair has are
    # written; the inner nodes of devices, named otherwise in each, are left out
    merged = {name: value for name, value in variants[0].items()
              if all(name in other for other in variants[1:])}
    if len(merged) < 50:
        raise SystemExit(f"running_point: only {len(merged)} nodes")
    out = [
        "* GENERATED by benches/running_point.py at tt; do not edit.",
        "* node sets on the named nodes that both extractions and both schematics share: a line in",
        "* temperature t_ns through two operating points of the released state (RSEL high) and two of",
        "* the tripped state (RSEL low); ns_rs = 1 for RSEL high, ns_hot = 1 for the tripped state,",
        "* which every analysis sets before its reset; ns_on = 0 blends in the stopped state of EN low",
        ".param t_ns=27 ns_rs=0 ns_hot=0 ns_on=1",
    ] + [f".nodeset v({name}) = {value}" for name, value in merged.items()]
    (ROOT / "benches/running_point.inc").write_text("\n".join(out) + "\n")
    print(f"running_point: wrote benches/running_point.inc, {len(merged)} nodes")


if __name__ == "__main__":
    main()
