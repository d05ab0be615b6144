# Bamvane thermal-shutdown macro

Bamvane is a thermal-shutdown macro for 3.3 V microcontrollers on IHP SG13G2, built from the
kit's sg13_hv devices. Its active-low flag TSD_N falls when the die rises past 125 C, or past
145 C with RSEL high, and rises again on cooling 10 to 25 C lower. It runs from 2.7 to 3.6 V and
is specified from -40 to 150 C, with its sweeps carried to 165 C. Every trip figure is untrimmed
(TRIM at code 0) unless it says otherwise.

A PTAT current from a dVBE core on npn13G2 arrays flows into an rppd string and gives VB, which
rises with temperature. A comparator with a PMOS input pair compares the selected tap with VA,
the base-emitter voltage of 16 diode-connected npn13G2 units, which falls. When the comparator
trips, it steers an extra mirror leg into the string, which lifts the compared voltage and sets
the release below the trip. Because VB is a resistor ratio times dVBE, the sheet resistance of
rppd drops out of the trip. Both blocks are drawn, and every figure below is taken from their
extractions.

```
 VDD ──┬───────────────────┬────────────────────────────────────────────────────┐
       │ tsd_bias (drawn)  │ tsd_core (drawn)                                   │
  EN ──┤ Q1: 16 units      │ mirror row on VPB, VPC:                            │
       │ Q2: 64 units      │   MP1 x8 ──► X1 ──────────────────────────────┐    │
       │ one array, common │   MP2 ──► E2 ── R1                            │    │
       │ centroid          │   sense leg 2 I2 ──► VB ── rppd string ── T1  │    │
       │ MN1, MN2 ◄── X1 ◄─┼───────────────────────────────────────────────┘    │
       │ start-up, VPC     │   hysteresis leg ──► T1 while HOT                  │
       │ EN buffer         │   diode leg I2 ──► VA (16 npn13G2)                 │
       │  VPB, VPC ───────►│ STARTUP, supply dip ──► power-up hold of HOT       │
       │  E2 ◄─────────────┤ RSEL buffer: VB or T1 ──► INP                      │
       │  STARTUP ────────►│ tsd_comp: INP against VA ──► HOT ──► inverter ──► TSD_N
 VSS ──┴───────────────────┴────────────────────────────────────────────────────┘
```

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 2.7 to 3.6 V |
| EN | input | high runs the macro; low stops every current, holds TSD_N high |
| RSEL | input | low selects the 125 C trip, high the 145 C trip |
| TRIM[5:0] | input | trim code, two's complement: about 0.35 C a step at 125 C, code 0 untrimmed, a higher code trips hotter |
| TEST | input | high trips the macro at any temperature from -40 C through a test current into the string; its fall restarts the power-up hold |
| TSD_N | output | low while the die is hot; CMOS, rail to rail, up to 2 pF with 1 uA pulled to either rail |

TRIM[5:0] scales the sense current, and so both taps, through fractional units of the sense leg
(MTR5 to MTR0, 16 LSB is a 2.5/30 um device) with their own cascodes, each switched at its drain
between VB and VSS, so no switch sits in series with a current that sets VB. The string gets
31 - code LSB of trim current, about 0.35 C a step at 125 C and 0.27 C at 145 C, and about 11 C
each way at 125 C. TEST steers 2.5 units of test current and the diode leg's unit into VB and
leaves VA to QA, so the selected tap rises above VA at any temperature from -40 C; TEST also
empties RDY and holds HOLD low, so its fall restarts the power-up hold. The production search
reads TSD_N 20 us after EN rises at 125.17 C and ends on a code whose trip lies within 0.25 C of
125 C at the five corners (doc/design_review.rst R13-4).

EN, RSEL, TRIM[5:0] and TEST are 3.3 V CMOS inputs. Each enters a buffer whose first stage
switches at 0.51 to 0.52 VDD over the corners and draws about 0.1 to 0.2 uA with its input at
0.7 VDD, so levels of 0.3 and 0.7 VDD are read correctly. Each edge of EN and RSEL may take up to
1 ms from rail to rail. The buffers
have no hysteresis, so while a slow edge passes the threshold the supply current rises for a
while, most while EN falls (rows input_edge and input_edge_current). The shutdown current is
stated with EN at VSS. With EN at 0.3 VDD the two enable stages draw a little current (not
measured since the core's stage was narrowed), and with EN low the range buffer draws nothing
whatever the level of RSEL. After EN rises, after a supply ramp
with EN tied high, or after the supply dips below about 1.3 V, HOT is held low for about 10 us
from the moment the core runs, while VA and VB settle, so TSD_N reads high until then. The
hysteresis leg is armed 4.4 to 11.9 us after the hold ends (shorter when hot), so a false HOT
while the comparator recovers from its start-up overdrive cannot latch. With the die within about
0.2 C of the trip when EN rises, TSD_N can fall, rise and fall again before the leg is armed
(doc/design_review.rst, R13-5; signoff/pending). The hysteresis switch is driven from HOT
inside the core, so nothing hung on the TSD_N pin enters the hysteresis loop (row load_shift).

## Results

The table below was made before TRIM and TEST were added, and its own run has not been repeated
on the present circuit: the core's string, sense units and input stages have changed since. On
the present circuit, the CI run of commit 7d25687 (both blocks extracted, the five corners of the
table) gave rising trips of 123.5 to 127.9 C at RSEL low and 144.5 to 147.9 C at RSEL high,
hystereses of 17.0 C (RSEL low, tt) and 16.0 to 17.2 C (RSEL high), 16.8 uA at tt, 19.6 uA with
every input at 0.7 VDD (TEST included, so in test mode), 5.5e-4 uA with EN low, at most 0.09 C of
trip move from the TSD_N load, and trips of 122.6 / 142.1 C and 121.4 / 138.9 C at fast with Q2's
leakage doubled and four times. The trim steps were 0.35 C at 125 C, with 10.8 C up and 11.2 C
down at the worst corner, monotonic at both settings; TEST tripped the macro at 27 and -40 C and
released it within the hold. Bench model met model_agreement at 0.14 C at tt and at most 0.11 C
at the other corners on the files of commit a4db3dc. In that CI run, the trimmed trips of the
production search, the mismatch sigma and the supply-step rows had no value or were missed; they
stand in signoff/pending with their reasons, and doc/design_review.rst (R11-5 to R13-4) holds the
trim and test review.

The extracted columns come from `signoff run signoff/tsd.toml` in the CI run of commit 22bf94a,
at the five corners of the locked limits: tt (3.3 V), slow (ss, 2.7 V), fast (ff, 3.6 V),
fast_lowv (ff, 2.7 V) and slow_highv (ss, 3.6 V). Every row there simulates both drawn blocks
from their extractions (`make extracted`). The start-up rows run at -40, 27 and 165 C at every
corner. The crossings column comes from `make crossings` (doc/crossings.csv, doc/corners.rst): the
five corners where process, passives and HBT pull against temperature and supply, and the six
where rppd and MIM are crossed against npn13G2 at the process, supply and temperature of tt, slow
and fast. The model column comes from bench model in the CI run, and the 200-seed row and its
block shares from `make mc` (doc/corners.rst).

| figure | limit | extracted, tt | extracted, five corners | crossings, eleven corners | model, tt / five corners |
|---|---|---|---|---|---|
| rising trip, RSEL low | 117 to 133 C | 125.3 C | 123.7 to 128.1 C | 121.1 to 130.6 C | 125.3 C / 123.6 to 128.0 C |
| rising trip, RSEL high | 137 to 153 C | 146.3 C | 144.9 to 148.3 C | 142.4 to 150.9 C | 146.2 C / 144.9 to 148.3 C |
| hysteresis, RSEL low | 10 to 25 C | 18.0 C | 17.8 to 18.0 C | not run | 18.0 C / 17.9 to 18.0 C |
| hysteresis, RSEL high | 10 to 25 C | 17.8 C | 17.0 to 18.0 C | not run | 17.7 C / 17.1 to 18.1 C |
| trip sigma from mismatch, 30 seeds, RSEL low / high | 2 C at most | 1.29 C / 1.01 C | typical only | not run | in the 200-seed row |
| trip sigma from mismatch, 200 seeds (make mc), RSEL low / high | 2 C at most | 1.40 C / 1.09 C | typical only | not run | 1.45 C / 1.13 C, block shares in quadrature over 100 seeds |
| model against the transistors, rising trip, worse setting | 2 C at most | 0.09 C | 0.07 to 0.13 C | not run | not applicable |
| trip noise, 1 Hz to 10 kHz, RSEL low / high (estimate) | none | not simulated | not simulated | not run | 0.009 C / 0.008 C rms |
| trips and releases rail to rail, both settings, both directions | yes | yes | yes | not run | not modelled |
| glitches from a 300 mV, 1 ns supply step, trip - 10 C and + 10 C | none | 0 | 0 | 0 at five | not modelled |
| supply current, 27 C, 3.3 V | 20 uA at most | 16.5 uA | typical only | not run | not modelled |
| supply current with EN low, 27 C | 0.1 uA at most | 5.4e-4 uA | typical only | not run | not modelled |
| TSD_N valid after a 10 us supply ramp, at -40, 27 and 165 C | 20 us at most | 0, 0, 5.5 us | 9.8 us at most | 6.8 us at most, at five | not modelled |
| TSD_N valid after EN rises, at -40, 27 and 165 C | 20 us at most | 0, 0, 9.6 us | 12.5 us at most | 10.3 us at most, at five | not modelled |
| bias core within 2 % after ramp or EN, at -40, 27 and 165 C | 20 us at most | 3.2, 2.9, 0.8 us | 8.0 us at most | 7.0 us at most, at five | not modelled |
| bias loop return ratio, peak | -3 dB at most | -13.0 dB | -13.3 to -13.0 dB | -14.0 to -13.0 dB, at five | not modelled |
| npn13G2 collector-emitter voltage, start-up and steps | 1.5 V at most | 0.76 V | 0.77 V at most | 0.74 V at most, at five | not modelled |
| TSD_N after a supply ramp at trip - 5 C, EN tied high | high | high | high | not run | not modelled |
| TSD_N after a 1 us dropout to 0 V at trip - 10 C, EN tied high | high, no glitch | high, lowest 1.0 of VDD | high, lowest 1.0 of VDD | not run | not modelled |
| TSD_N after dips to 0.25, 0.5 and 0.75 V for 0.5 and 1 us at trip - 3 C, EN tied high | no glitch (0.5 of VDD) | lowest 1.0 of VDD | lowest 1.0 of VDD | not run | not modelled |
| trip move with EN at 0.7 VDD and RSEL at 0.3 or 0.7 VDD | 0.5 C at most | 0 C | 0 C | not run | not modelled |
| supply current with EN and RSEL at 0.7 VDD | 20 uA at most | 17.2 uA | typical only | not run | not modelled |
| EN at 0.3 VDD stops the macro | yes | yes | yes | not run | not modelled |
| 1 ms edges on EN and RSEL: state read, macro stopped by EN | yes | yes | yes | not run | not modelled |
| highest supply current on those 1 ms edges | 1000 uA at most | 498 uA | 298 to 619 uA | not run | not modelled |
| trip move with 2 pF and 1 uA to either rail on TSD_N, both trips and hystereses | 0.2 C at most | 0 C | 0 C | not run | not modelled |
| trips with Q2's collector leakage doubled, RSEL low / high | 117 to 133 C / 137 to 153 C | 124.4 / 143.6 C | fast: 122.9 / 142.6 C | not run | not modelled |
| trips with Q2's collector leakage four times its own, RSEL low / high | 117 to 133 C / 137 to 153 C | 122.9 / 139.9 C | fast: 121.4 / 139.4 C | not run | not modelled |

Each doubling of Q2's collector-substrate leakage, which no kit corner varies, lowers the 125 C
trip by 1.0 to 1.5 C and the 145 C trip by 2.5 to 3.7 C at tt, the second doubling more than the
first (benches trip, trip_leak and trip_leak4 at tt; 0.7 to 1.5 C and 2.3 to 3.2 C at fast). The
stretch rows (trips within 5 C) are met at the five locked corners and missed at the crossings,
where rppd against npn13G2 spreads the 125 C trip over 9.5 C: the untrimmed trip cannot get much
narrower, because VA moves by VT ln of both spreads, which are independent.

In the CI run of commit 7d25687 the two drawn blocks' own configurations, of kind analog, which
hold DRC, LVS and one trip row each on their extraction, ended SIGNOFF PASS. The main one, of kind
models as locked, does not: `signoff/pending`, which `make test` prints, lists the whole macro
drawn as one, which is not built yet, and the rows of the trim search, the mismatch sigma and the
supply step named above.

## Model

`model/tsd_model.py` predicts the trip and the release from curves that short block simulations
give at the same corner. The comparator sees

    VB_sel = m r (1 + lambda) V_R1            released
    VB_sel = (m r + m_H r_T1) (1 + lambda) V_R1   tripped

against VA, and it switches where VB_sel + Vos = VA. The rising trip and the falling release are
found with brentq between -40 and 165 C. Because r is a ratio of rppd units taken from the string's
own run over temperature, rppd's tc1 cancels, which a constant R1 would not (DR4, where that form
is more than 3 C off).

| quantity | block run (`model/blocks.py`) |
|---|---|
| V_R1(T), lambda(T) | bias core: tsd_bias with tsd_core, ammeters on VPB and E2 between the blocks; lambda is the reference current over Q2's emitter current less one (2.2 % at 146 C, tt) |
| m, m_H | mirror legs copied out of tsd_core, the reference leg fed with the bias core's current and every drain held where the bias core puts it |
| r, r_T1 | the string and R1 copied out of tsd_core, each fed with the same current |
| VA(T) | the VA array copied out of tsd_core, fed with m_D times the reference current |
| Vos | tsd_comp at the bias core's VPB and VPC, INN at VA, INP swept through the switching point at 75 to 165 C |
| noise | tsd_comp's .noise at its switching point, 1 Hz to 10 kHz, on the sparse solver, divided by the slope of VB_sel - VA at the trip |

Bench model (`python3 -m model.bench`) runs the block runs, the model, and bench trip's own deck on
the transistors at the same corner, and prints the model's figures beside trip_err_c, the error of
the rising trip at the worse RSEL setting. The noise figure is an estimate: ngspice devices make
no noise in a transient. `make mc` reruns the block runs with the kit's mismatch sections over
fixed seeds (`model/shares.py`), and a block's share of the trip sigma is the sigma of the
model's trip with only that block mismatched.

## Drawn blocks

Both blocks are drawn by short Magic scripts, `layout/tsd_core.tcl` and `layout/tsd_bias.tcl`,
which place the kit's devices and wire them with the procedures of `layout/draw.tcl` (rectangles,
vias, pins, straps, tie rings, and rows of MOS devices strapped to channel tracks). `make layout`
writes `build/gds/tsd_core.gds` and `build/gds/tsd_bias.gds`, and adds to the core the EXTBlock
layer that Magic leaves off rppd (`layout/extblock.py`). The core measures 496.0 by 293.0 um
(145,346 um2) and the bias core 177.4 by 71.1 um (12,615 um2).

![drawn core](doc/tsd_core_layout.png)

| tsd_core group | arrangement |
|---|---|
| PMOS mirror row on VPB | dummy, MT, MPD, MPT x2, MP1 x4, MTR5, MPS, MTR4, MP2, MTR3, MPS, MTR5, MP1 x4, MPT x2, MPH, M6, dummy: MP2 at the centroid of the sense units, of MP1's eight, of the test units and of MTR5's two, so the 8:1 ratio of the pair's currents and the larger trim steps lie in one row; the cascodes in a second row in the same order |
| trim row | MTR2, MTR1, MTR0 (52 to 104 um long) in a row of their own, their cascodes below |
| comparator | input pair and load each split in two and placed ABBA, with dummies, the pair in its own n-well on TAIL |
| rppd string and R1 | one array of 82 and 50 units with dummies in three rows, each group mirrored through the array's centre, T1 taken inside the array |
| VA array | 16 npn13G2 in a 4 by 4 block inside a substrate tie ring |
| logic and supply-dip detector | the tap switches, the hold and the output in two rows; the trim and test switches, and the trim and test buffers, in two blocks of two rows; the input stages of EN, RSEL, TEST and TRIM in a block of one PMOS and two NMOS rows; the dip inverter in a block of its own, its n-well on STORED; the hysteresis arming delay in a block of two rows |
| capacitors | CINP, CRDY and CVA stacked over the VA array |

![drawn bias core](doc/tsd_bias_layout.png)

| tsd_bias group | arrangement |
|---|---|
| Q1 and Q2 | one array of 10 by 8 npn13G2 units inside a ring of 40 dummy units (collector, base and emitter on VSS); Q1's 16 units in four 2 by 2 groups placed symmetrically about the centre, Q2's 64 round them |
| substrate ties | each unit's P+ ring contacted and joined on Metal1 into one VSS grid with a Metal2 frame |
| E2, VBN, C2 | one Metal3 track of each per row, joined by Metal4 spines on the array's centre line and taken out from its centre |
| MN1 and MN2 | one row: dummy, MN1 x4, MN2, MN1 x4, dummy |
| VPC bias, start-up, shutdown switches, EN buffer | PMOS rows over NMOS rows beside the array, every MOS in its own guard ring |
| capacitors | CDB above CDC, beside the rows |

Each drawn block has its own configuration of kind analog: `signoff/tsd_core.toml` holds the
kit's DRC, LVS with netgen and the rising trip at RSEL low on the extracted core beside the bias
core's schematic, and `signoff/tsd_bias.toml` the same checks and the rising trip at RSEL high on
the extracted bias core beside the extracted core. `make rules` measures two of the kit's rules
with the project's own scripts on both GDS files: LU.b (`layout/check_latchup.py`) and the
wide-metal spacing (`layout/check_wide_metal.py`). The planted fault
`tests/faults/layout_tap_one_unit_low.patch` draws T1 one unit low and is caught by LVS.

## Use

Two commands do the set-up and the checks on a fresh machine:

```
make typ     # netlists the schematics, draws and extracts both blocks, then the sweep at the typical corner
make test    # draws both blocks, unit tests and rule scripts, signoff run on every configuration, the open items
```

`make corners CORNER=slow` repeats the sweep at one corner (tt, slow, fast, fast_lowv,
slow_highv). `make model` runs bench model at tt, or at `CORNER=`, and prints the model's trips,
releases, hysteresis, noise estimate and its error against the transistors. `make mc` runs bench
trip on both extractions over 200 fixed mismatch seeds at tt, prints the mean, the sigma with its
95 % interval and the extreme samples, then each block's share of the sigma from the model; both
records are written to `doc/mc/`. `make datasheet` writes `doc/datasheet.md` and its plots from
the last sign-off runs (it starts them where `build/` has none), the model's records,
`doc/mc/` and `doc/crossings.csv`. `make extracted` writes the netlists that every row simulates,
`build/pex/tsd_core.spice` and `build/pex/tsd_bias.spice`: signoff's extraction of each drawn
block with the schematic's selft=0 added to each npn13G2 unit and the shorted dummy units left
out (`layout/selft.py`). `make pex` writes them and runs bench trip on them at tt. `make
crossings` runs the benches at the crossings of the ranges and writes `doc/crossings.csv`
(doc/corners.rst), and `make gummel` records the unit npn13G2 Gummel run.

## Tools

| tool | use |
|---|---|
| IHP SG13G2 kit under `$PDK_ROOT` | device models, xschem symbols, Magic generators and npn13G2 cell |
| xschem 3.4 | netlists the schematics under `xschem/` |
| Magic 8.3 | draws both blocks from `layout/tsd_core.tcl` and `layout/tsd_bias.tcl` |
| ngspice 45 | every bench |
| signoff | the project's sign-off: `signoff run signoff/tsd.toml`; only a last line of SIGNOFF PASS is signed off |
| Python 3 with numpy, scipy, matplotlib, pytest and klayout | measurement scripts under `meas/`, the model under `model/`, the datasheet and its plots, the layout's EXTBlock step and rule scripts, and their tests |
| make, rsync | the targets above and the copy of the locked limits |

`.ci/run` installs the Python packages and make, sets an empty home and calls `make test`.

## Layout of the repository

| path | contents |
|---|---|
| `xschem/` | tsd_bias, tsd_comp and tsd_core schematics and symbols |
| `netlist/tsd_top.spice` | the top level, written by hand |
| `benches/` | ngspice decks: sweep, trip, trip_leak, trip_leak4, load, step, idd, startup, startup_band, input_edge, trim, trim_steps, test_mode, gummel; the crossings configuration |
| `meas/` | the measurement scripts that the benches call, the netlist reader, the bias-loop bench and the crossings record |
| `model/` | the trip model, its block runs, bench model and the mismatch shares |
| `layout/` | the blocks' Magic scripts and their shared drawing procedures, the EXTBlock step, the extraction step and the rule scripts |
| `signoff/` | the configurations of the macro and of the two drawn blocks, the locked limits and the open items (`pending`) |
| `doc/` | design notes, the design review, corners and mismatch, the datasheet with its generator and plots, the mismatch and crossings records (`doc/mc/`, `doc/crossings.csv`), the pictures of the drawn blocks and their generator |
| `tests/` | unit tests of the measurement scripts, their inputs and the planted faults |
