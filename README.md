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
 VDD ──┬───────────────┬───────────────────────────────────────────────────┐
       │ tsd_bias      │ tsd_core                                          │
  EN ──┤ dVBE core     │ VPB, VPC ─► sense leg 2 I2 ──► VB ── rppd string ─┤ tap T1
       │ Q1: 16 units  │             hysteresis leg ──► T1 (while HOT)     │
       │ Q2: 128 units │             diode leg I2 ───► VA (16 npn13G2)     │
       │ R1, start-up  │ STARTUP ──► power-up hold of HOT                  │
       │ EN shutdown   │ RSEL gates: VB or T1 ─► INP                       │
       │               │ tsd_comp: INP against VA ─► HOT ─► inverter ─► TSD_N
 VSS ──┴───────────────┴───────────────────────────────────────────────────┘
```

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 2.7 to 3.6 V |
| EN | input | high runs the macro; low stops every current, holds TSD_N high |
| RSEL | input | low selects the 125 C trip, high the 145 C trip |
| TSD_N | output | low while the die is hot; CMOS, rail to rail |

EN and RSEL are static 3.3 V CMOS inputs. After EN rises, after a supply ramp with EN tied high,
or after a supply dropout that stops the bias core, HOT is held low for about 10 us from the
moment the core runs, while VA and VB settle, so TSD_N reads high until then.

## Results

Every figure below comes from one run of `signoff run signoff/tsd.toml` on the schematic
netlists (no layout is drawn yet), at the five corners of the locked limits: tt (3.3 V), slow
(ss, 2.7 V), fast (ff, 3.6 V), fast_lowv (ff, 2.7 V) and slow_highv (ss, 3.6 V). The typical
column is the tt run; the start-up rows run at -40, 27 and 165 C at every corner, and their
typical column lists those three.

| figure | limit | typical | all corners |
|---|---|---|---|
| rising trip, RSEL low | 117 to 133 C | 124.9 C | 123.3 to 127.3 C |
| rising trip, RSEL high | 137 to 153 C | 145.1 C | 144.3 to 146.7 C |
| hysteresis, RSEL low | 10 to 25 C | 18.4 C | 18.0 to 18.4 C |
| hysteresis, RSEL high | 10 to 25 C | 16.6 C | 15.8 to 17.2 C |
| trip sigma from mismatch, 30 seeds, RSEL low / high | 2 C at most | 1.55 C / 1.07 C | typical only |
| trips and releases rail to rail, both settings, both directions | yes | yes | yes |
| glitches from a 300 mV, 1 ns supply step, trip - 10 C and + 10 C | none | 0 | 0 |
| supply current, 27 C, 3.3 V | 20 uA at most | 12.6 uA | typical only |
| TSD_N valid after a 10 us supply ramp | 20 us at most | 0, 0, 2.8 us | 6.3 us at most |
| TSD_N valid after EN rises | 20 us at most | 0, 0, 7.0 us | 9.1 us at most |
| bias core within 2 % after ramp or EN | 20 us at most | 2.2, 2.1, 0.4 us | 5.2 us at most |
| bias loop return ratio, peak | -3 dB at most | -13.0 dB | -13.6 to -13.0 dB |
| npn13G2 collector-emitter voltage, start-up and steps | 1.5 V at most | 0.88 V | 0.90 V at most |
| TSD_N after a supply ramp at trip - 5 C, EN tied high | high | high | high |
| TSD_N after a 1 us dropout to 0 V at trip - 10 C, EN tied high | high, no glitch | high, no glitch | high, no glitch |

The specification asks for the trip rows on the extracted core and for the model's agreement
with the transistors; neither the layout nor the model exists yet, and both stand in
`signoff/pending`, which `make test` prints. One known weakness is open there as well: at the
slow corner a supply dip to 0.2 to 0.3 V for about 1 us, below the operating range, skips the
power-up hold, and TSD_N can pulse low for up to 0.8 us below the trip without latching. The current verdict of the run is SIGNOFF OPEN, so
nothing is signed off yet.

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
