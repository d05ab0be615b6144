Design review
=============

The plan was reviewed before any circuit existed, by readers who had no part in it and got only
the requirements and the plan. They worked concrete cases through it and reported the faults
below, each with the case that shows it. A second review of the plan added case R2-1. The
status column says what the project's runs show today; a figure names the run that made it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 16 10

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
     - status
   * - DR1
     - Typical, RSEL low, VB(27 C) of 0.53 V: VB meets VA near 70 C, because the plan took VA as
       0.70 V at the trip where the card gives 0.42 V for 16 units at 62.5 nA each.
     - trip rows fail by 55 C
     - VB(27 C) of 0.32 V with 16 VA units. The string, its tap and the hysteresis width were set
       from typical sweeps of the whole macro.
     - rows trip_125, trip_145, hyst_125, hyst_145
     - met on the schematic (sweep, tt: 124.9 C, 145.1 C, 18.4 C, 16.6 C)
   * - DR2
     - Typical, 30 seeds: a 1 + 8 unit pair gives 5.1 % of sigma on dVBE, 9.6 C of trip sigma,
       because the kit draws 10 % of IS for every npn13G2 instance whatever its Nx.
     - sigma rows fail by a factor of 5
     - 16 and 128 repeated units at a 4:1 current ratio and a 16-unit VA array, each unit its own
       instance.
     - rows sigma_125, sigma_145
     - met on the schematic: 1.55 C and 1.07 C over 30 seeds at tt (signoff run); each block's
       share is not recorded yet
   * - DR3
     - Fast corners at 165 C: each Q2 unit leaks about 2.2 nA to the substrate, and with 328
       units the plan lost 30 % of dVBE and released at 165 C.
     - function and start-up rows fail at 165 C
     - 128 Q2 units. In this topology the mirror supplies the leakage, so VB rises above PTAT
       and the macro stays tripped at 165 C. VB over V(E2) is 4 % above its cold value at 145 C
       and 15 % at 165 C (first typical sweep), more than the plan's 5 % at 145 C. The typical
       share is absorbed by the tap positions.
     - rows function, startup_low_ramp, startup_low_en; the sweep's bias check at every point
     - met on the schematic at the five corners (signoff run)
   * - DR4
     - Typical, model agreement: rppd's tc1 of 170 ppm/K makes I2 times R1(27 C) 2 to 2.6 % low
       at 125 to 145 C, so a model with a constant R1 trips 4 to 5 C late.
     - model row fails
     - The model takes V_R1(T) from the bias core's run and the string's ratios from a block
       run of the string over temperature, so rppd's tc1 cancels.
     - row model_agreement; project row model_agreement_corners; the model's unit test of the
       constant-R1 form
     - met: 0.09 C at tt and 0.07 to 0.13 C over the five corners (bench model, signoff run
       signoff/tsd.toml, extracted core); the constant-R1 form is more than 3 C off in the unit test
   * - DR5
     - Any corner, 10 C below the trip: that point lies inside the hysteresis band, so a
       transient starts in whichever state its operating point picks.
     - supply-step row passes or fails by chance
     - The step bench reaches the released state by raising EN at trip - 10 C, and the tripped
       state above the trip, and asserts the state and the bias current before the first edge.
       The tripped state at release + 10 C is stepped as its own figure (glitches_band).
     - row supply_step; project row supply_step_band
     - met on the schematic: no glitch in any case at the five corners (signoff run)
   * - DR6
     - Slow corner at -40 C with a start-up too weak to pull VPB down: the core stays dead,
       TSD_N keeps its forced high level, and a current within 2 % of its own final value is met
       at once.
     - start-up rows pass a dead core
     - bias_us is judged against the running operating point, accepted only within 20 % of
       nf kT/q ln 32, so a dead core gives no bias_us. EN is held low for 10 us first.
     - row bias_startup; planted fault startup_cut (patch startup_gate_grounded: the injector's
       gate on VSS)
     - met on the schematic; with the fault every run leaves bias_us out and the fault is
       caught in each signoff run
   * - DR7
     - At the trip or the release Newton fails from the previous point, ngspice solves afresh and
       may land on the zero-current state or the other comparator state.
     - sweep figures become solver artefacts
     - The sweep's post script checks V(E2) at every point against the running operating points
       (within 10 %), that the hysteresis leg and TSD_N agree, and that VB steps by at least 3 %
       at each transition; a failing point voids the run.
     - the sweep's and the trip bench's unit tests, each with one dead point (V(E2) near zero)
       planted in a recorded sweep; benches sweep and trip
     - The planted point voids the run in both unit tests. The check also fired on two real wrong
       states during bring-up (doc/design_notes.rst, "Cascode bias held itself off" and
       "Operating points that are not the running state"). A start-up cut cannot show here: on a
       copy with the start-up cut the tt sweep found the running state at every point, because
       the DC solution does not need the start-up. The start-up is covered by the transient rows
       (DR6).
   * - DR8
     - Supply ramp to 3.6 V before the cascode bias exists, or EN low with the bases undefined: a
       floating collector rises towards VDD, while the card's vce_max is 1.6 V.
     - device overstress not measured
     - Cascode gate X1 and the npn bases are pulled to VSS with EN low.
     - rows npn_collector_startup, npn_collector_step
     - met on the schematic
   * - DR9
     - The plan read rppd's mismatch as 1.5 % for each instance; the kit's spread is
       1.5 % um / sqrt(WL).
     - budget misread, no row fails by itself
     - R1 and the string hold 959 um2 of rppd in 7 um2 units at W = 1 um, a little under the
       plan's 1000 um2. The ratio of 87 string units to 50 R1 units then has a sigma of about
       0.1 %, or 0.15 C.
     - rows sigma_125, sigma_145
     - met on the schematic, as DR2
   * - DR10
     - Slow corner at -40 C: 5 pF of mirror gates on VPB charged by 0.8 uA takes about 7 us.
     - start-up budget met only on paper
     - Start-up injects until VNB carries current; the core budget is 10 us.
     - rows bias_startup, startup_ramp, startup_en
     - met on the schematic
   * - DR11
     - The Q2 units run near 8 nA and the sweeps reach 165 C, outside the card's stated VBE of
       0.65 to 0.96 V and -40 to 125 C.
     - validity risk, no row fails
     - A unit Gummel run records the ideality relied on.
     - bench gummel
     - recorded below
   * - R2-1
     - Typical, RSEL low, die at 115 C, EN tied to VDD, 10 us supply ramp: VB can pass VA before
       VA has charged, and the hysteresis leg then holds a false shutdown until the die cools
       below the release.
     - the chip may never start in a hot ambient
     - HOT is held low after EN or a supply ramp until CRDY has charged (about 10 us), which
       keeps the hysteresis leg off while VA and VB settle. On a scratch copy with the hold
       disabled (the gate of MHOLD on VSS), bench startup_band at tt ramped at 119.5 C and
       TSD_N latched low (band_level 4e-8); the product gives 1.
     - project row startup_in_band: supply ramp at the measured trip - 5 C, EN tied to VDD,
       TSD_N must read high
     - met on the schematic at every corner

Review of the parts that differ from the plan
---------------------------------------------

Three parts were built differently from the plan: the hysteresis current fed into tap T1, the
power-up hold of HOT, and the cascode bias VPC made without a cascode of its own. They were
reviewed after they were built, by a reader with no part in them, with transients of the whole
macro at the worst corners. One case failed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 16 10

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
     - status
   * - R3-1
     - tt, fast and slow_highv, die 10 C below the trip, EN tied high: the supply drops to 0 V for
       1 us and returns in 100 ns. CRDY keeps about 0.45 V, so no hold follows, the start-up
       overshoot of VB trips the comparator and TSD_N stays low.
     - false shutdown until the die cools 8 C more
     - The start-up node leaves tsd_bias as port STARTUP, and MRDS holds RDY at 0 V while the
       core carries no current (doc/design_notes.rst, "False shutdown after a supply dropout").
     - project rows brownout_release and brownout_glitch (bench startup_band)
     - met on the schematic; the earlier netlists give a final TSD_N of 3e-8 of VDD at tt

The other cases held: EN low pulses from 10 ns to 5 us (the hold lasted 6.3 to 10.7 us), a 1 ms
supply ramp at trip - 5 C, 300 mV steps with 1 ns edges during the hold, the hold against the
20 us limit (EN to TSD_N low in 12.5 us at most, slow corner), RSEL switched while tripped,
hysteresis at crossed process and passive corners (16.0 to 18.5 C), VPC headroom with the core
running (86 mV of margin above saturation at the slow corner and -40 C), the start-up staying off
at 165 C at the fast corners, and npn13G2 collector-emitter voltages of 0.79 V at most. The shoot-
through of the hold inverter peaks at 1.2 uA for a few tens of microseconds after a start and is
zero once CRDY has charged.

The fix for R3-1 adds a port between the blocks, so it was reviewed again in the same way, with
dropouts of 0 to 2 V lasting 0.1 to 10 us at every corner, 300 mV steps at -40 and 165 C, and
1 ms ramps. No case latched, STARTUP stayed below 0.4 V in the running state, so a hot die was
never released, and TSD_N fell within 13.2 us of the supply's return 10 C above the trip. One case
failed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 16 10

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
     - status
   * - R4-1
     - Slow corner, 2.7 V, die at trip - 10 C or trip - 3 C, EN tied high: the supply dips to 0.2 to
       0.3 V for 0.5 to 1 us. STARTUP cannot rise at that supply, CRDY keeps 0.55 to 0.63 V, the
       hold does not restart, and TSD_N pulses low for 0.07 to 0.83 us after the return, then
       reads high again. Dips that leave 0.5 to 2 V also skip the hold, without a fault on TSD_N.
     - a short false pulse after a dip below the operating range; no latch
     - no change of its own. With the present netlists the core's current stops in such a dip,
       STARTUP rises within 0.3 us of the supply's return and MRDS discharges CRDY, so the hold
       restarts. Dips to 0.2, 0.3, 0.6 and 1.2 V for 0.5 and 1 us at slow and fast (trip - 10 C
       and trip - 3 C) and at tt (trip - 10 C) left TSD_N at VDD throughout
       (transients on the schematic netlists). Dips to 0.6 V and above still skip the hold,
       without a fault on TSD_N
     - project row brownout_shallow (bench startup_band, dips to 0.25 V for 0.5 and 1 us at
       trip - 3 C)
     - met on the schematic

Review of the first cut
-----------------------

The first cut met every transistor row on the schematic at the five corners, and was read as at
a design review before anything was drawn: netlists, benches, the sign-off run and its waveforms.
Four faults were found, and the repairs changed the blocks' ports, so they were reviewed again
(R6 below) by a reader with no part in them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 16 10

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - R5-1
     - EN low, tt, 3.3 V, 27 C: MEC pulled VPC to VSS while MPV, the diode PMOS from VDD to VPC,
       stayed connected with VSG = VDD. The macro drew 19.7 uA with EN low against 12.8 uA
       running.
     - shutdown draws more than the running macro
     - MPVE, a PMOS switch driven by ENB, opens MPV's leg. No other EN switch leaves a path:
       MEN lifts VPB to VDD, which turns every mirror off, and the other switches only pull
       nodes to VSS.
     - project row shutdown_current (bench idd), which prints the figure at 150 C too
     - met on the schematic: 3.4e-5 uA at 27 C and 0.015 uA at 150 C, tt (CI run of commit e596c41, signoff run signoff/tsd.toml, schematic)
   * - R5-2
     - Fast corner, 3.6 V, EN at VDD - 0.3 V: MEN's gate was the raw EN pin on VPB, and its
       subthreshold current took 2.9 % off VB at 125 C. The trips moved from 123.3 to 127.1 C
       and from 144.3 to 148.9 C.
     - half of the trip window spent on a logic level
     - an enable buffer in each block, three inverters from the local supply, drives every
       switch on a bias line (MEN, MEX, MEB, MEV, MEC, MPVE, the start-up switches, MRDR and
       the comparator's MEN)
     - project row trip_input_levels (bench trip, second pass with EN at 0.7 VDD)
     - met on the schematic: 0 C of shift at all five corners (CI run of commit e596c41, signoff run signoff/tsd.toml, schematic)
   * - R5-3
     - tt, RSEL high: VB over V(E2) rose 4.3 % from 80 to 145 C from the collector-substrate
       leakage of 128 Q2 units, which the mirror copies into the sense leg. No corner varies
       that leakage. With it doubled the 145 C trip moved from 145.1 to 141.5 C.
     - trip_145 rests on a spread that no corner varies
     - Q2 of 64 units at I2 and Q1 of 16 units at 8 I2 (MP1 of 8 units), density ratio still
       32, which halves the leakage's share of I2. The taps were re-centred (doc/design_notes.rst,
       "145 C trip late after the leakage share was halved").
     - project rows trip_125_leakage and trip_145_leakage (bench trip_leak, 64 more collector
       junctions on Q2's collector) at tt and fast
     - met on the schematic: 124.4 C and 143.6 C at tt, 122.9 C and 142.6 C at fast (CI run of commit e596c41, signoff run signoff/tsd.toml, schematic)
   * - R5-4
     - tt, 30 seeds: 1.55 C of trip sigma with a one-sided 95 % bound of 1.99 C. The comparator's
       4/8 um load gave 0.74 C of it, and the ratios that set VB crossed from tsd_bias into
       tsd_core, where no layout can interdigitate them.
     - sigma row met by chance, matching the layout cannot give
     - comparator load of two 4/16 um units a side and input pair of two 3/5 um units a side,
       placed ABBA; R1 and the reference leg MP2 with its cascode MPC2 moved into tsd_core
       (port E2), so MP2 is interdigitated with the sense units and R1 spread through the
       string's array
     - rows sigma_125, sigma_145; make mc (200 seeds, doc/corners.rst)
     - sigma rows met on the schematic: 1.09 C and 0.84 C over 30 seeds at tt (CI run of commit e596c41, signoff run signoff/tsd.toml, schematic); the 200-seed run is recorded in doc/corners.rst

The repairs were then broken with transients and DC runs at the five corners, on the schematic.
Three cases failed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 16 10

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - R6-1
     - RSEL drove the tap switches MT1N and MT0P from the pin. At the fast corner RSEL at
       0.3 VDD half-turned MT1N on and moved the 125 C trip from 123.6 to 130.9 C (136 C at
       0.35 VDD). RSEL at 0.7 VDD drew 26.9 uA at tt through the range inverter.
     - trip row and supply limit missed at valid logic levels
     - a range buffer like the enable buffer: a long first stage (PMOS 1/8 um, NMOS 0.5/16 um)
       that switches at 0.51 to 0.52 VDD over the corners and draws under 0.5 uA at 0.3 or
       0.7 VDD, then two inverters that drive all four tap switches rail to rail
     - project rows trip_input_levels (RSEL at 0.3 and 0.7 VDD) and supply_current_levels
     - met on the schematic: 0 C of shift at all five corners, 17.1 uA with EN and RSEL at 0.7 VDD at tt (CI run of commit e596c41, signoff run signoff/tsd.toml, schematic)
   * - R6-2
     - The new enable buffer's first stage (PMOS 1/2 um, NMOS 2/0.5 um) switched at 0.23 to
       0.32 VDD. EN at 0.3 VDD left the macro running at four corners, and EN at 0.65 VDD drew
       20.4 uA at tt through the two copies of that stage.
     - a valid logic low does not shut down, and a valid high breaks the supply limit
     - the same long first stage as the range buffer in both blocks
     - project rows shutdown_low_level (EN at 0.3 VDD stops the macro) and
       supply_current_levels
     - met on the schematic: the macro stops with EN at 0.3 VDD at all five corners (CI run of commit e596c41, signoff run signoff/tsd.toml, schematic)
   * - R6-3
     - With the estimated wire capacitors gone from the schematics, HOT rose to 1.29 V on a
       supply return at the slow corner and TSD_N fell to 0.26 of VDD after the dropout. The
       start-up bench stalled at fast and 165 C on the 10 ns falling edge of EN.
     - row brownout_glitch missed, six start-up rows not measured
     - MCH, a 2/2 um NMOS gate on HOT, holds HOT on a supply return whatever the wiring adds
       (doc/design_notes.rst, "False pulse on a supply return without wire capacitance"). E2,
       which now crosses between the blocks, gets a wire estimate in the top level. The
       start-up bench drives EN with 20 ns edges.
     - project row brownout_glitch; rows startup_* at fast and 165 C
     - met on the schematic: lowest TSD_N after the dropout 1.0 of VDD at every corner, start-up rows measured at fast and 165 C (CI run of commit e596c41, signoff run signoff/tsd.toml, schematic); 0.98 of VDD at slow on the extracted core (the third review's run)

The other cases held: EN low at 165 C and 3.6 V at the fast corner drew 52 nA with TSD_N high;
EN low pulses of 3 to 100 ns at trip - 3 C each restarted the hold without a fault on TSD_N; an
open E2 and E2 shorted to VSS left the benches' bias checks without a figure, so neither passes
unseen; MPVE drops 2 to 6 mV, and VB over V(E2) stays within 0.05 % from 2.3 to 3.6 V; Q2's
leakage at four times moved the trips to 122.1 to 123.6 C and 139.9 to 140.4 C, inside their
limits. The layout's own slips (a tap or an E2 connection drawn wrong) are the lvs check's; the
planted fault tap_one_unit_low of signoff/tsd_core.toml is caught there.

The fixes for R6-1 to R6-3 were broken again in the same way, with the extracted core beside
the bias core's schematic and with the schematics alone. Five cases failed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 16 10

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
     - status
   * - R7-1
     - tt, 27 C, EN low: RSEL at 0.3 or 0.7 VDD drew 0.20 uA through the range buffer's first
       stage, and EN at 0.3 VDD drew 0.40 uA through the two enable buffers' first stages,
       against 0.001 uA with both pins on the rails.
     - shutdown current above 0.1 uA with inputs at their logic limits
     - MRPE and MRNE gate the range buffer's first stage with ENI, so RSEL draws nothing with
       EN low. The enable stages cannot be gated by their own input. Their current, 0.2 uA each
       at EN of 0.3 VDD, is stated with the ports in the README, and the 0.1 uA row holds for
       EN at VSS, as the specification states it.
     - project row shutdown_current (EN at VSS); the README's port table
     - range buffer gated; the enable stages' current stated in the README; shutdown_current met on the schematic, 3.4e-5 uA at tt (CI run of commit e596c41, signoff run signoff/tsd.toml, schematic)
   * - R7-2
     - Slow corner, extracted core: bench idd could not solve its starting point with EN low,
       and the 150 C figure came from a failed .dc as -86605 uA.
     - rows not measured, and a figure printed from a failed analysis
     - Every run of the bench starts from zero supply. The 150 C figure comes from a transient
       and is printed only when V(E2) is under 5 mV and TSD_N is high.
     - bench idd at every corner
     - the bench runs at every corner (CI run of commit e596c41, signoff run signoff/tsd.toml, schematic)
   * - R7-3
     - Fast corner, 150 C: EN ramped from 0 to VDD in 1 ms stalled the solver near 0.52 VDD, in
       the bias core's npn13G2 units, on the extracted core and on the schematic. A .dc sweep of
       EN shows one clean threshold each way.
     - behaviour on a slow EN edge unknown
     - The datasheet allows edges of up to 1 ms on EN and RSEL. Bench input_edge drives EN up,
       RSEL up and down, and EN down with that edge, starting from zero supply with EN low, and
       it ran without a stall at every corner. Why the review's ramp stalled was not found. A
       first version of the bench, starting from full supply with EN low, stalled in its first
       operating point at slow_highv; starting from zero supply mended that. No Schmitt stage
       was added: the macro reads its state through such edges without one.
     - project row input_edge, every corner
     - met on the extracted core: 1 ms edges at all five corners (CI run of commit c3e6093,
       signoff run signoff/tsd.toml, extracted core beside the bias core's schematic)
   * - R7-4
     - The same slow ramps: the second inverters of the enable and range buffers conduct while
       the first stage's output passes mid-supply, 293 uA at the peak on EN and 248 uA on RSEL
       at the fast corner.
     - supply spike on a slow input edge
     - kept, bounded and stated: the datasheet gives the peak, highest while EN falls, and the
       project row holds it under 1 mA on 1 ms edges
     - project row input_edge_current, every corner
     - met on the extracted core: 251 to 625 uA on 1 ms edges over the five corners, the
       highest at slow_highv, each while EN falls; 102 to 292 uA while EN rises and 100 to 247 uA
       while RSEL rises or falls (CI run of commit c3e6093, signoff run signoff/tsd.toml,
       extracted core beside the bias core's schematic, read from the bench's waveforms)
   * - R7-5
     - The start-up bench's 20 ns EN edges: with MCH and the wiring of the extracted core, 10 ns
       edges run clean at fast and 165 C (TSD_N valid 6.9 us after EN).
     - the bench said more than was so
     - 10 ns edges restored; the stall of the schematic without wiring is described in
       doc/design_notes.rst
     - rows startup_* at fast and 165 C
     - met on the schematic: TSD_N valid 5.9 us after EN at fast and 165 C (CI run of commit e596c41, signoff run signoff/tsd.toml, schematic)

The other cases held: the trips moved by less than 0.25 C with EN at 0.7 VDD and RSEL at 0.3 or
0.7 VDD at fast, fast_lowv and slow; the input thresholds were 0.51 to 0.52 VDD with one clean
transition each way; EN at 0.3 VDD stopped the macro at every corner tried; the dropout of bench
startup_band left TSD_N at 0.98 and 0.96 of VDD at its lowest at slow and slow_highv on the
extracted core; RSEL toggled with 10 ns edges at 100 to 150 C never moved TSD_N by more than
0.001 of VDD; MCH slows the comparator by about 1 %.

Review of the landed macro
--------------------------

The landed macro, with the core drawn and the bias core still a schematic, was read as at a
design review: netlists, benches, the core's layout script and picture, the extraction step and
the sign-off runs. The findings below were repaired before the bias core was drawn, because the
repairs move devices that its layout draws. R11-9 comes from the review of the plan for the
drawn bias core and applies to every configuration that simulates a drawn block. The status
figures are from the CI run of commit 22bf94a (signoff run of all three configurations, both
blocks extracted) unless stated.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 16 10

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
     - status
   * - R11-1
     - tt, 200 seeds: the Q1:Q2 pair carried 1.11 C of the 1.22 C trip sigma, but tsd_bias had
       no layout, and MP1:MP2, the 8:1 ratio that sets the pair's current density, crossed from
       tsd_bias into tsd_core, where no layout could interdigitate it.
     - the largest error source undrawn; a gradient no run sees
     - MP1 and MPC1 moved into the core's mirror row, four units on each side of MP2 and the
       sense units, so the 8:1 ratio lies in one row (port X1 to tsd_bias). tsd_bias is drawn
       by layout/tsd_bias.tcl: Q1 in four 2 by 2 groups placed symmetrically in a 10 by 8 array
       with Q2, a ring of 40 dummy units, ties on every unit's ring, E2, VBN and C2 on
       symmetric tracks, MN1 and MN2 interdigitated with dummies.
     - tsd_bias's configuration (row trip_145_bias); every row of signoff/tsd.toml on both
       extractions; make mc's shares
     - met: trip_145_bias 146.1, 148.4 and 144.9 C at tt, slow and fast; DRC clean, LVS match.
       200 seeds give 1.40 C and 1.09 C, the pair's share 1.27 C and 0.97 C (make mc on the circuit
       of commit 22bf94a, doc/corners.rst)
   * - R11-2
     - res wcs with hbt bcs, and the reverse, at tt and slow: trips 121.1 and 142.4 C, and up to
       130.6 and 150.9 C. rppd sets VA's current and npn13G2 its IS, and the kit draws them
       apart, while every locked corner pairs wcs with wcs.
     - the untrimmed window is wider than the locked corners show
     - none in the circuit: VA moves by VT ln of two independent spreads, which only a trim
       removes. make crossings adds bench trip at the six crossed corners (tt, slow and fast
       process, supply and temperature, each crossing both ways), and the datasheet gives the
       window over both sets.
     - make crossings (doc/crossings.csv, doc/corners.rst); datasheet trip window
     - recorded: 121.1 to 130.6 C and 142.4 to 150.9 C over the eleven crossings, against
       123.7 to 128.1 C and 144.9 to 148.3 C over the five locked corners. The stretch rows are
       met at the locked corners and would be missed at the crossings
   * - R11-3
     - tt and fast, Q2's collector-substrate leakage doubled and quadrupled: the 145 C trip
       falls by about 3 C a doubling. No kit corner varies that leakage.
     - the 145 C margin rests on an extrapolated leakage
     - bench trip_leak4 beside trip_leak, with 192 extra collector junctions on Q2's collector
       through an ammeter that proves the connection; the datasheet states the move per
       doubling
     - project rows trip_125_leakage4 and trip_145_leakage4 at tt and fast
     - met: 122.9 / 139.9 C at tt and 121.4 / 139.4 C at fast at four times; per doubling the
       125 C trip moves 0.7 to 1.5 C and the 145 C trip 2.3 to 3.7 C
   * - R11-4
     - MPHS, the hysteresis switch, was gated by the TSD_N pin, so the pin's load, leakage or a
       coupling from the board entered the hysteresis loop. The benches loaded TSD_N with
       100 fF only.
     - the hysteresis depended on what the integrator hangs on the pin
     - MHIP and MHIN, an inverter of HOT inside the core, drive MPHS. The datasheet allows up
       to 2 pF with 1 uA pulled to either rail, and every bench loads TSD_N with 2 pF.
     - project row load_shift (bench load: both trips and both hystereses unloaded and with
       1 uA to VDD and to VSS on a 0.1 C grid)
     - met: 0 C of shift at every corner
   * - R11-9
     - signoff's raw extraction gives every npn13G2 its self-heating node back (80 units in
       tsd_bias), and with the 16 VA units alone so the main sweep lost 9 of 30 samples at
       slow.
     - rows of the drawn blocks give no figure
     - every configuration that simulates a drawn block points extracted at build/pex/CELL.spice,
       signoff's extraction with selft=0 restored by layout/selft.py, which also leaves out the
       shorted dummy units
     - rows trip_125_core and trip_145_bias at their three corners; every row of
       signoff/tsd.toml
     - met: no run lost a figure

Review of the supply-dip detector
---------------------------------

With both blocks extracted, row brownout_shallow failed at slow and fast_lowv (doc/design_notes.rst,
"False pulse after a shallow dip with the bias core drawn"), and a supply-dip detector was added
to the core. It changes how the power-up hold starts, so it was broken by a reader with no part in
it, with dips, steps and ramps on the extracted blocks at the worst corners. Three cases failed,
and the repairs were run through the same cases again.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 16 10

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
     - status
   * - RD-1
     - ff, 2.7 V, 120.5 C, a 1 us dip to 0.5 V (and ss, 125.5 C, to 0.6 V): while VDD stayed
       above MDIPN's threshold both devices of the dip inverter conducted and drained STORED
       from 2.16 to 0.76 V, so the detector did not fire, the hold did not restart, and TSD_N
       read 0.024 and 0.015 of VDD after the return.
     - a false pulse after a dip below the operating range
     - STORED held on 300 um2 of gate (three 10/10 um devices) and MDIPN made weak (0.5/10 um),
       so MDIPP raises DIP once VDD is a PMOS threshold below STORED
     - project row brownout_shallow, now with dips to 0.25, 0.5 and 0.75 V for 0.5 and 1 us
     - met: 1.0 of VDD at the lowest at every corner; the same 0.5, 0.6 and 0.75 V dips read 0.99
       to 1.0 of VDD (transients on the extracted blocks)
   * - RD-2
     - ff, 2.7 V, 27 C, a 1 us dip to 0.5 V: the detector emptied RDY, but HOLD charges only
       through MHP (0.5/40 um) and the return edge kicked it to -0.29 V, so HOT rose first and
       TSD_N read 0.034 of VDD for 70 ns.
     - a short false pulse after a dip below the operating range
     - MHB, a 4/4 um PMOS gate from HOLD to VDD, lifts HOLD with the supply's return while RDY
       is empty; MHN holds HOLD down against it once RDY has charged
     - project row brownout_shallow
     - met: 1.0 of VDD at the lowest (transients on the extracted blocks, and the row)
   * - RD-3
     - the dip measurement started at 41.3 us for both widths, 0.6 us after the 0.5 us dip's
       return, so a pulse at 40.81 us (fast_lowv, 0.5 V, 0.5 us) went unseen
     - the bench said more than was so
     - each dip is judged from 0.1 us after its own return, as the dropout is
     - project row brownout_shallow
     - met: 1.0 of VDD at the lowest at every corner

The other cases held: 300 mV steps with 1 ns edges at ff and ss from -40 to 165 C, in the
tripped state and with STORED at its long-term level 0.6 V below a 3.6 V supply, left DIP below
0.13 V and TSD_N unchanged; a fast drop from 3.6 to 2.7 V, outside the specified steps, left DIP
below 0.01 V; 1 ms ramps down to 0 to 1 V and back kept TSD_N at VDD wherever VDD was above
1 V; the start-up rows and the shutdown current stayed within their limits (TSD_N valid 9.8 and
12.5 us after a ramp and after EN at the worst corner, 5.4e-4 uA with EN low at tt); DRC, LVS and
the project's rule scripts passed on the core with the detector.

Review of the trim and test modes
---------------------------------

The plan for TRIM[5:0] and TEST came with four cases of its own (R11-5 to R11-8), which shaped
the circuit. The circuit was then broken by a reader with no part in it, on the schematic, with
trims at the corners, mismatch seeds, the crossings, doubled leakage and TEST pulses; R13-1 to
R13-3 are that reader's cases. R13-4 came from bench trim itself. The status figures name their
runs; "schematic" means the core's schematic with the bias core's, "extracted" both drawn blocks.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 16 10

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
     - status
   * - R11-5
     - one trim code for both settings: a change of VB_sel moves the 145 C trip about 0.77 as
       far as the 125 C trip, so with the untrimmed difference of 21 C the 145 C trip stays
       about 1 C off after a 125 C trim
     - a 145 C target within 1 C is out of reach with one code
     - a ratio trim (the sense current scaled by the code), a 145 C target of 1.5 C, and T1 moved
       so that the typical difference is 20.5 C rather than the plan's 20.0 C (R13-1)
     - rows trim_145 and trim_145_mismatch
     - T1 at 70 of 82 units: 125.38 and 145.88 C at tt (bench model's transistor trips,
       extracted). The trimmed rows are met (R13-4)
   * - R11-6
     - a trim that switches string units puts a 1 to 4 kOhm switch in series with the string
       current, a 0.7 C step is below that resistance, and code 0 moves with the corner
     - trim non-monotonic and corner-dependent
     - fractional sense units (MTR5 to MTR0, 16 LSB = 2.5/30 um) with cascodes, each switched at
       its drain between VB (PMOS) and VSS (NMOS); the two switches of a bit share one gate,
       so the cascode drain is never left open
     - rows trim_step, trim_range_up, trim_range_down, trim_monotonic at the five corners
     - met on the schematic: steps 0.343 to 0.346 C, ranges +10.54 to +10.86 C and -10.98 to
       -11.03 C, monotonic at both settings (bench trim_steps, five corners)
   * - R11-7
     - five bits cannot give at most 0.7 C a step and 9.5 C each way at both trips
     - range or step missed at one setting
     - six bits, about 0.35 C a step at 125 C and 0.27 C at 145 C
     - as R11-6
     - as R11-6
   * - R11-8
     - a probe inside the hysteresis band: once a trial code trips, the hysteresis holds it, so
       a search ends on the lowest code; a TEST pulse at 110 C leaves TSD_N low until the die
       cools by about 3 C
     - trim search and test mode latched by the hysteresis
     - each trial starts with 10 us of EN low and reads TSD_N 20 us after EN rises; HOLD is
       NOR(RDY, TEST), and TEST empties RDY, so TEST's fall restarts the power-up hold
     - bench trim; row test_mode_band
     - test mode met (bench test_mode, five corners, schematic and extracted); the search is
       met (R13-4)
   * - R13-1
     - fast, Q2's leakage doubled: code 8 trims the 125 C trip to 125.14 C and leaves the 145 C
       trip at 143.40 C, 1.60 C low, and 1.67 to 1.84 C low over ten seeds, because the leakage
       pulls the 145 C trip further than a 125 C trim can follow
     - a stated target missed in every sample
     - T1 at 70 of 82 units instead of 6/7 of VB, which moves the typical difference from 20.0
       to 20.5 C and every trimmed 145 C error by about +0.5 C
     - make trim (the search at twice the leakage)
     - the difference is 20.46 C at tt on the schematic (comparator inputs crossing). make trim
       (doc/trim/search.csv, extracted, on the circuit of commit 46fb2c0): with the leakage
       doubled the search ends 0.15 C and 1.05 C off at fast, -0.05 C and 1.45 C off at tt
   * - R13-2
     - the drawn core lacked every new device while tsd_top already passed TEST and TRIM to it
     - every row on the extracted core blocked
     - the core's layout draws the trim units beside the sense units in the mirror row, the
       small units in a row of their own, and the switches, buffers and input stages in blocks
       of their own; TEST and TRIM are labelled at the edge
     - signoff/tsd_core.toml (DRC, LVS, row trip_125_core)
     - met: SIGNOFF PASS, trip_125_core 125.4, 127.9 and 123.6 C at tt, slow and fast
   * - R13-3
     - tt, 110 C, 1 us TEST edges: VPC dips 114 mV at TEST's rise and rises 80 mV at its fall,
       because the test units switch from no current, and the transient stopped with "timestep
       too small" at the bench options
     - robustness and run time, not function
     - none in the circuit: keeping the test units running and dumping them to VSS would cost
       2.5 uA with TEST low. The decks with TEST edges run at trtol=1 and with a 50 ns maximum
       step, and MTPU holds the idle leg at VDD
     - bench test_mode
     - met: TSD_N falls and returns at every corner (bench test_mode)
   * - R13-4
     - the production search at tt reads code 2 (trimmed +0.65 C) where code 0 (124.92 C) is
       nearest: when the hold ends, the comparator's first stage is still recovering from a
       30 mV start-up overdrive, HOT rises although VB_sel - VA is -1.8 mV, and the hysteresis
       latches it. At fast VB_sel - VA is still 16 mV off when the hold ends (trimmed +2.45 C).
       At slow a 1 mV overdrive has not flipped the comparator by the read (-0.75 C)
     - the trimmed rows are missed at every corner
     - M5 at 2/2 um (same W/L, a sixteenth of the gate on N2), so at tt N2 recovers from the
       start-up overdrive within the hold. The hysteresis leg is armed about 5 us after the hold: ARM is
       emptied while HOLD is high and charged by MRAP into MCAR, and HOTB is NAND(HOT, ARMED),
       so a false HOT at the hold's end cannot latch and the input settles before the leg can
       switch. TSD_N still follows HOT from the hold's end
     - rows trim_125, trim_145, trim_125_mismatch, trim_145_mismatch
     - met: trimmed errors -0.25 to +0.05 C at 125 C and +0.45 to +0.65 C at 145 C at the five
       corners, -0.25 to +0.05 C and +0.25 to +0.65 C over 10 samples at tt (bench trim,
       extracted); -0.25 to +0.25 C and +0.45 to +0.85 C on the schematic
   * - R21-1
     - review runs (extracted): TEST at RSEL high, -40 C, tripped only after VA drifted, 48 to
       100 us; hold, start-up and input-edge figures held only under unstated conditions
     - documents overstated
     - README and datasheet narrowed
     - review runs
     - met

Unit Gummel run (DR11)
----------------------

One npn13G2 unit with VCB = 0, typical corner, emitter current from 5 nA to 1 uA, bench gummel
(``make gummel``, schematic). The ideality is the slope between the two currents.

.. list-table::
   :header-rows: 1

   * - temperature
     - VBE at 5 nA
     - VBE at 1 uA
     - ideality
   * - -40 C
     - 649.1 mV
     - 756.9 mV
     - 1.012
   * - 27 C
     - 525.1 mV
     - 665.3 mV
     - 1.024
   * - 125 C
     - 333.0 mV
     - 522.1 mV
     - 1.041
   * - 165 C
     - 251.3 mV
     - 460.7 mV
     - 1.047

The card states nf = 1.018. The slope stays within 3 % of it up to 165 C, with the rise at low
current coming from the card's non-ideal base current. Below 0.65 V and above 125 C these are the
card's extrapolation, not measured silicon.

Review of the arming change
---------------------------

The arming of the hysteresis leg (R13-4) was then put through review runs on both drawn blocks
extracted, each case chosen to break it. The cases ran in decks built from bench startup, with EN
rising at 5 us in 1 us, a 2 pF load on TSD_N and the die at 125.17 C unless stated. Where a case
needs the die a fraction of a degree from the trip, a DC source in series with the gates of the
comparator's INP pair sets the overdrive instead, at 2.76 mV/C (tt). "Hold" is HOLD's fall through
VDD/2 and "armed" is ARMED's rise. On the same files, benches startup (tt, slow and fast),
startup_band (tt) and test_mode (fast) met every row (signoff sim, extracted), with TSD_N valid at
most 13.7 us after EN at slow and 165 C.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 16 10

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
     - status
   * - R13-5
     - tt, INP 0.1 to 0.5 mV above its balance (within 0.2 C of the trip): TSD_N falls, rises and
       falls again between the hold (17.24 us) and arming (23.38 us), at 18.08, 20.17 and 22.15 us
       with 0.5 mV. Fast gives the same three edges at three overdrives spread over 0.6 mV. When HOT
       switches, VPC rises by about 36 mV and VB_sel - VA swings by +10 mV and then -6 mV, so the
       comparator rings. With ARM held empty, TSD_N toggled with a period of about 4.4 us until the
       run ended at 50 us. Slow, die at 125.17 C, code -9 (trip about 0.24 C below the die): TSD_N
       fell, rose and fell again, its last edge more than 20 us after EN rose
     - up to three TSD_N edges at start-up near the trip; at slow the search's read at 20 us can
       see TSD_N high and end one code low. The level after arming is right
     - drive TSD_N from HOTA, so it changes only once armed. That adds the arm delay to the start-up
       rows, and at slow it puts arming 23 us after EN begins to rise, past the 20 us read of the
       trim search, so the delay must be cut first. Otherwise the kick must be kept off VPC. In the
       deck, 50 pF from VPC to VDD left one edge after arming, while 2 pF left all three, so VPC
       carries the kick. The coupling device was not isolated
     - scratch decks from bench startup; at slow, a review deck of one search trial (extracted)
     - open
   * - R13-6
     - the arm delay over process and temperature, from the hold to arming: 11.2, 8.6, 6.1 and 4.9
       us at tt (-40, 27, 125.17 and 165 C), 10.1, 5.5 and 4.4 us at fast (-40, 125.17 and 165 C),
       11.9, 6.4 and 5.0 us at slow. At fast and 165 C ARM reaches 3.599 V of 3.6 V, so MRAP outruns
       the leakage of MRAR
     - none. The delay is bounded and arming never fails. It is about 5 us only when hot
     - none in the circuit. The start-up text should give 4.4 to 11.9 us
     - scratch decks from bench startup (extracted)
     - met
   * - R13-7
     - tt, die 5 mV above the trip, a restart 2 to 3 us after the hold: TEST pulses of 1 us and 0.1
       us, EN low for 0.2 us, and the supply at 1.0 V for 0.5 us. Each raised HOLD again, emptied
       ARM and armed 6.2 us after the new hold. On the dip's return ARMED stayed above VDD/2 for
       0.12 us before HOLD rose, with HOT low
     - none. The leg was never left half armed and never fed T1 during a restart
     - none
     - scratch decks from bench startup (extracted)
     - met
   * - R13-8
     - supply current of the arming logic. With EN low and TEST high, ARM settles at 44 mV and the
       macro draws 0.091 uA against 0.084 uA with TEST low (fast, 165 C, 3.6 V, operating point).
       While arming at tt, MAEP and MAEN draw a 74 uA peak for about 0.3 us at ARMED's edge, and
       MARP adds about 0.6 uA, which falls over the tens of microseconds ARM takes to reach VDD
     - none. No static current remains once ARM is at either rail
     - none
     - scratch decks from bench startup (extracted)
     - met
   * - R13-9
     - tt, white noise of 300 uV rms at 20 ns steps (about 60 nV/sqrt(Hz)) in series with INP, with
       the overdrive at 0 and at 1.2 mV, outside the ringing of R13-5
     - none. TSD_N made no edge beyond the one its overdrive sets
     - none
     - scratch decks from bench startup (extracted)
     - met
