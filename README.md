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
| TEST | input | with RSEL low, high trips the macro at any temperature from -40 C through a test current into the string; its fall restarts the power-up hold |
| TSD_N | output | low while the die is hot; CMOS, rail to rail, up to 2 pF with 1 uA pulled to either rail |

TRIM[5:0] scales the sense current, and so both taps, through fractional units of the sense leg
(MTR5 to MTR0, 16 LSB is a 2.5/30 um device) with their own cascodes, each switched at its drain
between VB and VSS, so no switch sits in series with a current that sets VB. The string gets
31 - code LSB of trim current, about 0.35 C a step at 125 C and 0.27 C at 145 C, and about 11 C
each way at 125 C. TEST steers 2.5 units of test current and the diode leg's unit into VB and
leaves VA to QA, so with RSEL low the selected tap rises above VA at any temperature from -40 C;
TEST also empties RDY and holds HOLD low, so its fall restarts the power-up hold. With RSEL high
at -40 C the 145 C tap stays below VA, and TSD_N falls only after VA, left without bias by TEST,
has drifted down, far later than with RSEL low, so test mode is run with RSEL low; bench
test_mode runs RSEL low only. The production search reads TSD_N 20 us after EN rises at
125.17 C; in the CI run of commit 49e89f1 and in make trim it ended on a code that met the 0.5 C
target of row trim_125 (doc/design_review.rst R13-4). At slow, with the die a fraction of a
degree above a code's trip, TSD_N can still read high at 20 us, so the search can end one code
low.

EN, RSEL, TRIM[5:0] and TEST are 3.3 V CMOS inputs. Each enters a buffer whose first stage
switches at 0.51 to 0.52 VDD over the corners and draws about 0.1 to 0.2 uA with its input at
0.7 VDD, so levels of 0.3 and 0.7 VDD are read correctly. Each edge of EN and RSEL may take up to
1 ms from rail to rail. The buffers
have no hysteresis, so while a slow edge passes the threshold the supply current rises for a
while, most while EN falls (rows input_edge and input_edge_current). The figure of row
input_edge_current is taken with RSEL low while EN falls, since bench input_edge brings RSEL back
low before EN falls; with RSEL held high the peak while EN falls is higher. The shutdown current is
stated with EN at VSS. With EN at 0.3 VDD the two enable stages draw a little current (not
measured since the core's stage was narrowed), and with EN low the range buffer draws nothing
whatever the level of RSEL. After EN rises, after a supply ramp
with EN tied high, or after the supply dips below about 1.3 V, HOT is held low for about 10 us
from the moment the core runs, while VA and VB settle, so TSD_N reads high until then. The
hysteresis leg is armed 4.4 to 11.9 us after the hold ends (shorter when hot), so a false HOT
while the comparator recovers from its start-up overdrive cannot latch. With the die within about
0.2 C of the trip when EN rises, TSD_N can fall, rise and fall again before the leg is armed,
and at slow its last edge can come more than 20 us after EN rises (doc/design_review.rst, R13-5;
signoff/pending). The hysteresis switch is driven from HOT
inside the core, so nothing hung on the TSD_N pin enters the hysteresis loop (row load_shift).

## Results

The table gives every row of `signoff/tsd.toml` from its run in the CI run of commit 49e89f1 (62
minutes on 8 cores), with both drawn blocks simulated from their extractions, at the five corners
of the locked limits: tt (3.3 V), slow (ss, 2.7 V), fast (ff, 3.6 V), fast_lowv (ff, 2.7 V) and
slow_highv (ss, 3.6 V). The start-up rows run at -40, 27 and 165 C at every corner, and the
mismatch rows over fixed seeds at tt. The start-up times after the supply ramp (rows startup_ramp
and bias_startup) run from the end of the ramp, when VDD reaches its final value, not from its
start; those after EN (rows startup_en and bias_startup) run from EN's rise through VDD/2. The tt
column lists each of the row's runs at tt.

| row | figure | limit | tt | every run of the row | status |
|---|---|---|---|---|---|
| function_typ | Whole macro trips and releases, typical corner | yes | yes | yes in 1 runs | met |
| function | Whole macro trips and releases, every corner | yes | yes | yes in 5 runs | met |
| trip_125 | Rising trip, RSEL=0, untrimmed, mismatch excluded, core extracted | 117 to 133 C | 125.1 C | 123.5 C to 127.9 C over 5 runs | met |
| trip_145 | Rising trip, RSEL=1, untrimmed, mismatch excluded, core extracted | 137 to 153 C | 145.7 C | 144.5 C to 147.9 C over 5 runs | met |
| hyst_125 | Hysteresis, RSEL=0: rising trip less falling release | 10 to 25 C | 17 C | 17 C in 5 runs | met |
| hyst_145 | Hysteresis, RSEL=1: rising trip less falling release | 10 to 25 C | 16.8 C | 16.2 C to 17.2 C over 5 runs | met |
| sigma_125 | Mismatch sigma of the rising trip, RSEL=0, typical | 2 C at most | 1.503 C | sigma of 30 samples | met |
| sigma_145 | Mismatch sigma of the rising trip, RSEL=1, typical | 2 C at most | 1.192 C | sigma of 30 samples | met |
| supply_step | Glitches on TSD_N from a 300 mV, 1 ns supply step at trip -10 C and +10 C | none | 0 | 0 in 5 runs | met |
| supply_current | Supply current at 27 C and 3.3 V, taken from a transient, worse RSEL setting | 20 uA at most | 16.82 uA | 16.82 uA in 1 runs | met |
| startup_ramp | TSD_N valid after a 10 us supply ramp | 20 us at most | 0 us, 0 us, 6.729 us | 0 us to 11.41 us over 15 runs | met |
| startup_en | TSD_N valid after EN rises | 20 us at most | 0 us, 0 us, 10.39 us | 0 us to 13.68 us over 15 runs | met |
| startup_high_ramp | TSD_N reads high after the supply ramp at -40 C and 27 C | 0.9 of VDD at least | 1 of VDD, 1 of VDD | 1 of VDD in 10 runs | met |
| startup_low_ramp | TSD_N reads low after the supply ramp at 165 C | 0.1 of VDD at most | 0 of VDD | 0 of VDD in 5 runs | met |
| startup_high_en | TSD_N reads high after EN rises at -40 C and 27 C | 0.9 of VDD at least | 1 of VDD, 1 of VDD | 1 of VDD in 10 runs | met |
| startup_low_en | TSD_N reads low after EN rises at 165 C | 0.1 of VDD at most | 0 of VDD | 0 of VDD in 5 runs | met |
| bias_startup | Bias core within 2 % of its running current, the later of ramp and EN | 20 us at most | 3.962 us, 3.324 us, 2.77 us | 0.997 us to 12.34 us over 15 runs | met |
| bias_stability | Peak magnitude over frequency of the bias core's positive-feedback return ratio | -3 dB at most | -12.98 dB | -13.28 dB to -12.98 dB over 5 runs | met |
| npn_collector_startup | Highest npn13G2 collector-emitter voltage, supply ramp and EN cycle | 1.5 V at most | 0.7573 V, 0.6696 V, 0.4646 V | 0.4505 V to 0.77 V over 15 runs | met |
| npn_collector_step | Highest npn13G2 collector-emitter voltage, supply steps | 1.5 V at most | 0.5414 V | 0.5395 V to 0.5545 V over 5 runs | met |
| model_agreement | Model against transistors, rising trip, worse RSEL setting, absolute error | 2 C at most | 0.1211 C | 0.1211 C in 1 runs | met |
| trip_125_tight | Rising trip, RSEL=0, within 5 C over all corners, extracted | 120 to 130 C | 125.1 C | 123.5 C to 127.9 C over 5 runs | met (stretch) |
| trip_145_tight | Rising trip, RSEL=1, within 5 C over all corners, extracted | 140 to 150 C | 145.7 C | 144.5 C to 147.9 C over 5 runs | met (stretch) |
| input_edge | With 1 ms edges, TSD_N reads its state after EN rises and through RSEL rising and falling, and EN falling stops the macro | yes | yes | yes in 5 runs | met |
| input_edge_current | Highest supply current while EN or RSEL passes its threshold on a 1 ms edge | 1000 uA at most | 439.2 uA | 296.8 uA to 685.7 uA over 5 runs | met |
| load_shift | Largest move of a rising trip or a hysteresis, either RSEL setting, with 2 pF and 1 uA pulled to VDD or to VSS on TSD_N against none | 0.2 C at most | 0 C | 0 to 0.09 C over 4 runs, fast_lowv without a value | not measured (pending) |
| shutdown_current | Supply current with EN low at 27 C and 3.3 V, from a transient | 0.1 uA at most | 0.0005596 uA | 0.0005596 uA in 1 runs | met |
| trip_input_levels | Largest move of a rising trip with EN at 0.7 VDD and RSEL at 0.3 or 0.7 VDD against the rails | 0.5 C at most | 0 C | 0 C in 5 runs | met |
| supply_current_levels | Supply current at 27 C and 3.3 V with EN, RSEL, TEST and TRIM[5:0] at 0.7 VDD, which is test mode: TSD_N low, core running | 20 uA at most | 19.56 uA | 19.56 uA in 1 runs | met |
| shutdown_low_level | The macro stops, V(E2) under 5 mV and TSD_N high, with EN at 0.3 VDD | yes | yes | yes in 5 runs | met |
| trip_125_leakage | Rising trip, RSEL=0, with Q2's collector-substrate leakage doubled | 117 to 133 C | 124.4 C | 122.6 C to 124.4 C over 2 runs | met |
| trip_145_leakage | Rising trip, RSEL=1, with Q2's collector-substrate leakage doubled | 137 to 153 C | 143.1 C | 142.1 C to 143.1 C over 2 runs | met |
| trip_125_leakage4 | Rising trip, RSEL=0, with Q2's collector-substrate leakage four times its own | 117 to 133 C | 122.6 C | 121.4 C to 122.6 C over 2 runs | met |
| trip_145_leakage4 | Rising trip, RSEL=1, with Q2's collector-substrate leakage four times its own | 137 to 153 C | 139.6 C | 138.9 C to 139.6 C over 2 runs | met |
| startup_in_band | TSD_N reads high after a 10 us supply ramp at the measured trip - 5 C, EN tied to VDD | 0.9 of VDD at least | 1 of VDD | 1 of VDD in 5 runs | met |
| brownout_release | TSD_N reads high 39 us after a 1 us supply dropout at the measured trip - 10 C, EN tied to VDD | 0.9 of VDD at least | 1 of VDD | 1 of VDD in 5 runs | met |
| brownout_glitch | Lowest TSD_N over VDD after the supply returns from that dropout | 0.5 of VDD at least | 1 of VDD | 0.9989 of VDD to 1 of VDD over 5 runs | met |
| brownout_shallow | Lowest TSD_N over VDD from 0.1 us after the supply returns from dips to 0.25, 0.5 and 0.75 V for 0.5 and 1 us at the measured trip - 3 C, EN tied to VDD | 0.5 of VDD at least | 1 of VDD | 1 of VDD to 1 of VDD over 5 runs | met |
| supply_step_band | Glitches on TSD_N from the supply step, tripped state at the release + 10 C | none | 0 | 0 in 5 runs | met |
| sweep_op_agreement | V(E2) and VA at a .dc temp point against a plain .op at that temperature | 1 mV at most | 0.001 mV | 0.001 mV to 0.006 mV over 5 runs | met |
| model_agreement_corners | Model against transistors, rising trip, worse RSEL setting, absolute error, every corner | 2 C at most | 0.1211 C | 0.0395 C to 0.1437 C over 5 runs | met |
| trim_125 | Rising trip at RSEL low less 125 C, with the code that the production search at 125.17 C finds | -0.5 to 0.5 C | -0.15 C | -0.25 C to 0.05 C over 5 runs | met |
| trim_145 | Rising trip at RSEL high less 145 C, with the code that the production search at 125.17 C finds | -1.5 to 1.5 C | 0.45 C | 0.45 C to 0.65 C over 5 runs | met |
| trim_125_mismatch | Rising trip at RSEL low less 125 C after the production search, each of 10 mismatch samples, typical | -0.5 to 0.5 C | samples only | -0.25 C to 0.05 C over 10 samples | met |
| trim_145_mismatch | Rising trip at RSEL high less 145 C after the production search at 125.17 C, each of 10 mismatch samples, typical | -1.5 to 1.5 C | samples only | 0.25 C to 0.65 C over 10 samples | met |
| trim_step | Larger move of the rising trip at RSEL low from code -1 to 0 and from 0 to +1 | 0.5 C at most | 0.353 C | 0.351 C to 0.354 C over 5 runs | met |
| trim_range_up | Rising trip at RSEL low, code +31 less code 0 | 9.5 C at least | 10.97 C | 10.75 C to 11.09 C over 5 runs | met |
| trim_range_down | Rising trip at RSEL low, code 0 less code -32 | 9.5 C at least | 11.24 C | 11.2 C to 11.25 C over 5 runs | met |
| trim_monotonic | The rising trip rises with the code over every measured code, at both RSEL settings | yes | yes | yes in 5 runs | met |
| test_mode_trips | At 27 C and at -40 C, TSD_N reads high before TEST and low 140 us after TEST rises, with the core running | yes | yes | yes in 5 runs | met |
| test_mode_release | At 27 C and at -40 C, TSD_N stays high from 3 us to 30 us after TEST falls | yes | yes | yes in 5 runs | met |
| test_mode_band | At the measured trip - 15 C, RSEL low, inside the hysteresis band, a TEST pulse pulls TSD_N low and it stays high from 3 us to 30 us after TEST falls | yes | yes | yes in 5 runs | met |

In that run `signoff/tsd_core.toml` and `signoff/tsd_bias.toml`, which hold DRC, LVS and one trip
row each on their own extraction, ended SIGNOFF PASS, and the three planted faults of
`signoff/tsd.toml` were each caught by their row. `signoff/tsd.toml` itself ended SIGNOFF FAIL on
row load_shift alone, which had no value at fast_lowv. That row now stands in `signoff/pending`
with its reason, and the CI run of commit eaa3f78 (58 minutes), with the same netlists and
benches, gave the same figures and ended SIGNOFF OPEN. The list also holds the whole macro drawn
as one, which is not built yet, and the chatter of TSD_N before the hysteresis is armed
(doc/design_review.rst, R13-5). The arming change raised the trip sigma at RSEL low from 1.19 C
(CI run of commit d5e963d, before it) to 1.50 C.

`make trim` recorded every code at tt and the production search at the eleven crossings and with
Q2's leakage doubled at tt and fast (doc/trim, both blocks extracted, on the circuit of commit
46fb2c0). The trip rises with the code in steps of 0.28 to 0.39 C at RSEL low and 0.23 to 0.33 C
at RSEL high, over 113.9 to 136.2 C and 136.5 to 154.0 C. The search ended within 0.35 C of 125 C
and within 1.45 C of 145 C in every one of those runs.

Each doubling of Q2's collector-substrate leakage, which no kit corner varies, lowers the 125 C
trip by 0.7 to 1.8 C and the 145 C trip by 2.4 to 3.5 C at tt and fast (rows trip_125_leakage to
trip_145_leakage4 above).

Older records, made before TRIM and TEST were added and not repeated on the present circuit: the
crossings of `make crossings` (doc/crossings.csv, doc/corners.rst) put the untrimmed 125 C trip at
121.1 to 130.6 C over eleven corners where rppd and npn13G2 pull against process, supply and
temperature, and the 200 seeds of `make mc` (doc/mc) gave trip sigmas of 1.40 and 1.09 C.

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
records are written to `doc/mc/`. `make trim` runs bench trim_codes for every code at tt, the
production search at the crossings and bench trim_leak (the search with Q2's leakage doubled) at
tt and fast, and records them in `doc/trim/`. `make datasheet` writes `doc/datasheet.md` and its
plots from the last sign-off runs (it starts them where `build/` has none), the model's records,
`doc/mc/`, `doc/trim/` and `doc/crossings.csv`. `make extracted` writes the netlists that every row simulates,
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
