# Bamvane thermal-shutdown macro

Bamvane is a thermal-shutdown macro for 3.3 V microcontrollers on IHP SG13G2, built from the
kit's sg13_hv devices. Its active-low flag TSD_N falls when the die rises past 125 C, or past
145 C with RSEL high, and rises again on cooling 10 to 25 C lower. It runs from 2.7 to 3.6 V and
is specified from -40 to 150 C, with its sweeps carried to 165 C. Every trip figure is untrimmed.

A PTAT current from a dVBE core on npn13G2 arrays flows into an rppd string and gives VB, which
rises with temperature. A comparator with a PMOS input pair compares the selected tap with VA,
the base-emitter voltage of 16 diode-connected npn13G2 units, which falls. When the comparator
trips, it steers an extra mirror leg into the string, which lifts the compared voltage and sets
the release below the trip. Because VB is a resistor ratio times dVBE, the sheet resistance of
rppd drops out of the trip.

```
 VDD ──┬───────────────┬────────────────────────────────────────────────┐
       │ tsd_bias      │ tsd_core                                       │
  EN ──┤ dVBE core     │ VPB,VPC  sense leg 2 I2 ──► VB ── rppd string ─┤ tap T1
       │ Q1: 16 units  ├────────► hysteresis leg ──► T1 (while HOT)     │
       │ Q2: 128 units │          diode leg I2 ───► VA (16 npn13G2)     │
       │ R1, start-up  │          RSEL gates: VB or T1 ─► INP           │
       │ EN shutdown   │          tsd_comp: INP against VA ─► HOT ─► inverter ─► TSD_N
 VSS ──┴───────────────┴────────────────────────────────────────────────┘
```

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 2.7 to 3.6 V |
| EN | input | high runs the macro; low stops every current, holds TSD_N high |
| RSEL | input | low selects the 125 C trip, high the 145 C trip |
| TSD_N | output | low while the die is hot; CMOS, rail to rail |

EN and RSEL are static 3.3 V CMOS inputs. After EN rises, or after a supply ramp with EN tied
high, HOT is held low for about 10 us while VA and VB settle, so TSD_N reads high until then.

## Results

RESULTS_TABLE

## Use

Two commands do the set-up and the checks on a fresh machine:

```
make typ     # netlists the schematics, then the sweep at the typical corner
make test    # unit tests, then signoff run on every configuration, then the open items
```

`make corners CORNER=slow` repeats the sweep at one corner (tt, slow, fast, fast_lowv,
slow_highv), `make mc` runs the 30 fixed-seed mismatch samples of the sweep, and `make gummel`
records the unit npn13G2 Gummel run.

## Tools

| tool | use |
|---|---|
| IHP SG13G2 kit under `$PDK_ROOT` | device models and xschem symbols |
| xschem 3.4 | netlists the schematics under `xschem/` |
| ngspice 45 | every bench |
| signoff | the project's sign-off: `signoff run signoff/tsd.toml`; only a last line of SIGNOFF PASS is signed off |
| Python 3 with numpy and pytest | measurement scripts under `meas/` and their tests |
| make, rsync | the targets above and the copy of the locked limits |

`.ci/run` installs the Python packages and make, sets an empty home and calls `make test`.

## Layout of the repository

| path | contents |
|---|---|
| `xschem/` | tsd_bias, tsd_comp and tsd_core schematics and symbols |
| `netlist/tsd_top.spice` | the top level, written by hand |
| `benches/` | ngspice decks: sweep, step, idd, startup, startup_band, gummel |
| `meas/` | the measurement scripts that the benches call, and the bias-loop bench |
| `signoff/` | the configuration, the locked limits and the open items (`pending`) |
| `doc/` | design notes and the design review |
| `tests/` | unit tests of the measurement scripts, their inputs and the planted faults |
