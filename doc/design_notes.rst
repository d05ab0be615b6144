Design notes
============

Each entry is a failure met while the circuit was brought up, repaired after its review, or
drawn, with its cause and the fix that went into the circuit, the layout or the benches. Figures
come from schematic simulations at the typical corner unless stated.

Cascode bias held itself off
----------------------------

Symptom
   The sweep's bias check fired at -40 C with RSEL high: V(E2) was 4.3 mV against 70 mV for the
   running core. The start-up bench found the same core dead after the 10 us supply ramp at
   every corner except fast at 165 C, where leakage restarted it 16 us late. Starts from EN
   looked normal.

Cause
   The leg that makes VPC fed its NMOS diode through a PMOS cascode biased by VPC itself. With
   VPC near VDD that cascode, and every other one, was off, so no current could pull VPC down.
   VPC is decoupled to VDD and follows the supply up a ramp, which put the circuit straight into
   that state. The start-up acts on VPB and X1 and cannot open a cascode. With EN low VPC is
   pulled to VSS, which hid the fault on EN starts.

Fix
   MP3 drives the VNB diode directly, without a cascode. As soon as the start-up pulls VPB
   down, MP3 conducts and MN4 pulls VPC down.

Hysteresis smaller at the 145 C setting
---------------------------------------

Symptom
   With the hysteresis current fed into VB, the first typical sweep gave 15.4 C of hysteresis
   at RSEL low and 13.0 C at RSEL high.

Cause
   Each Q2 unit leaks about 2.2 nA from its collector to the substrate at 165 C and about
   0.5 nA at 145 C. The mirror supplies that leakage on top of the emitter current, so I2 and
   VB rise faster than PTAT above about 110 C. VB over V(E2) is 0.5 % above its cold value at
   122 C, 4 % at 145 C and 15 % at 165 C. A steeper VB shrinks the hysteresis in degrees, and
   most at the higher trip.

Fix
   The hysteresis leg feeds tap T1 instead of VB. At RSEL high it then lifts the compared
   voltage by I_H over I_S, and at RSEL low by 0.84 of that (T1 over VB), which gives 18.4 C and 16.6 C at
   typical. The systematic part of the leakage is absorbed by the tap positions, which were set
   from the typical sweep. In this topology the leakage raises VB, so at 165 C the macro stays
   tripped rather than releasing.

False trip after EN below the trip
----------------------------------

Symptom
   The supply-step bench raised EN at trip - 10 C at the typical and fast corners, and TSD_N
   fell 2.6 to 3.5 us later.

Cause
   The start-up overshoot of the bias current lifts VB by up to 0.2 V, and VB settles with the
   time constant of VPB, about 1 us. The power-up hold released HOT after about 4 us, when INP
   was still 4 mV above VA, and the hysteresis leg then latched the trip.

Fix
   MRDP charges CRDY with about 50 nA instead of 250 nA, and the hold inverter's PMOS is made
   weak (0.5/40 um) so that CRDY's slow crossing of its threshold costs little current. In
   transients of the whole macro with EN raised at 1 us, HOT was held for 9.8 us at typical and
   113 C, 7.3 us at the fast corner and 112 C, and 13.0 us at the slow corner and 116 C, and
   TSD_N stayed high in each case. At 165 C the hold lasts 5.2 to 8.8 us, so TSD_N still falls
   well inside 20 us. The step bench now starts its first supply edge at 26 us and checks that
   the hold is off before it.

False shutdown after a supply dropout
-------------------------------------

Symptom
   A review of the changed parts dropped the supply to 0 V for 1 us with EN tied high and the die
   10 C below the trip. TSD_N fell on the return and stayed low, at tt, fast and slow_highv, until
   the die cooled about 8 C more. The dropout run, then bench brownout and now part of bench
   startup_band, gave a final TSD_N of 3e-8 of VDD at tt on the earlier netlists.

Cause
   CRDY kept about 0.45 V through the dropout, held by the drain junction of MRDP, and the hold
   inverter saw that as charged. With no hold, the start-up overshoot of VB tripped the
   comparator and the hysteresis leg latched it.

Fix
   The start-up node leaves tsd_bias as port STARTUP, which is high whenever the core carries no
   current, and MRDS in tsd_core holds RDY at 0 V while it is high. The hold now restarts after
   any dropout that stops the core and counts from the moment the core runs. Bench startup_band
   gives a final TSD_N of 1.0 of VDD at tt and slow, with TSD_N never below 0.999 of VDD after
   the return.

Operating points that are not the running state
-----------------------------------------------

Symptom
   Sweeps started from a fresh operating point sometimes began with V(E2) at 1.3 times its
   running value at 165 C, or failed to converge at -40 C, and the sweep's point check voided
   the run.

Cause
   Newton's method does not converge directly on this circuit: the rppd string's internal
   nodes give singular pivots, and ngspice falls back to gmin stepping and then to a transient
   operating point, which can stop short of a settled state.

Fix
   The sweep deck starts every operating point from node sets on the bias lines, adds 100 GOhm
   from every node to ground (option rshunt, 36 pA at most), and repeats a sweep whose first
   point is off the running bias after an operating point at 27 C. The shunt was 1 TOhm until
   the extracted core came in (entry "DC sweeps stopped at the hysteresis jump" below). The post script still checks
   every point against the running operating points and voids the run when one is off.

npn13G2 self-heating
--------------------

Symptom
   Operating points at 165 C failed with "trouble with npn13g2", and .dc temp sweeps stopped.

Cause
   The card's self-heating network adds a thermal node to each of the 160 units, and the solver
   stalled on it near zero current. At a few microwatts a unit heats by millikelvins.

Fix
   Every npn13G2 instance carries selft=0.

145 C trip late after the leakage share was halved
--------------------------------------------------

Symptom
   With Q2 at 64 units and Q1 at 8 I2 (review item R5-3), the typical sweep gave trips of
   125.5 C and 147.9 C and hysteresis of 18.8 C and 18.6 C, against 124.9 C, 145.1 C, 18.4 C
   and 16.6 C before.

Cause
   The mirror copies Q2's collector-substrate leakage into the sense leg. Halving it made VB
   less steep above about 110 C, so VB reached VA later at the higher tap, where the leakage
   share had been absorbed by the tap position.

Fix
   T1 moved from 73 to 74 units above VSS and the hysteresis width from 3.15 to 2.95 um. The
   typical sweep then gave 125.5 C and 146.3 C with 18.0 C and 17.6 C of hysteresis. With the
   leakage doubled by the trip bench the trips move to 124.6 C and 143.9 C at tt.

False pulse on a supply return without wire capacitance
-------------------------------------------------------

Symptom
   Once the estimated wire capacitors left the schematic of tsd_core (the extraction replaces
   them), bench startup_band at the slow corner showed TSD_N falling to 0.26 of VDD for about
   0.1 us after the 1 us dropout, before the hold restarted. The extracted core gave 0.94.

Cause
   During the return HOT floats: M5's gate N2 is still low, MEN and MHOLD are off, and the
   drain of M6 couples HOT towards the rising VDD through its junction to the n-well. The hold
   restarts only once STARTUP has discharged RDY, about 0.2 us later. The 10 fF estimate on HOT
   had hidden this.

Fix
   MCH, a 2/2 um NMOS gate on HOT, holds HOT against that coupling. On the schematic the lowest
   TSD_N after the return became 0.98 of VDD at the slow corner (1/2 um gave 0.95).

Start-up bench stalled on a 10 ns EN edge at 165 C
--------------------------------------------------

Symptom
   Bench startup at the fast corner and 165 C stopped with "Timestep too small" in an npn13G2
   unit of Q1, 6 ns into the falling edge of EN, on the schematic without wire capacitors.

Cause
   The enable buffers turn every shutdown switch on within a few nanoseconds, and with no
   capacitance on HOT and the bias lines the solver stalled in the npn13G2 card, which is used
   above its stated 125 C.

Fix
   None in the bench. With MCH on HOT and the wiring of the extracted core, which every row
   now simulates, 10 ns edges run clean (TSD_N valid 6.9 us after EN at fast and 165 C).

DC sweeps stopped at the hysteresis jump on the extracted core
---------------------------------------------------------------

Symptom
   With the extracted core, .dc temp sweeps stopped at the release ("Transient op failed",
   trouble in Q1) at tt in bench sweep and at the slow corner in bench step, and 12 of the 30
   mismatch samples gave no figure. Fresh operating points at 165 C failed in some samples. The
   schematic ran clean.

Cause
   At the jump the previous point is no start for Newton's method, and ngspice falls back to
   gmin stepping, then to a transient operating point. Both stalled once the extraction's 1800
   wiring capacitors, some of a few attofarads, were in the matrix: the same decks with the
   wiring capacitors removed ran clean.

Fix
   Every configuration sets gmin to 1e-14 and the pivot threshold pivrel to 1e-2, and runs the
   transient operating point in 10 ns steps. The sweep decks shunt every node with 100 GOhm
   instead of 1 TOhm (36 pA at most), and reach their 165 C anchor by a .dc step from 125 C
   instead of a fresh operating point. Each alone left some mismatch samples failing. Together
   they ran the slow sweep and the four samples that had failed in the last full run, and the
   slow sweep gave the same trips and hysteresis as before to the sweep's 0.1 C resolution.

   This fix did not hold, and the cause above was wrong. Later full runs still stalled at one
   corner (slow in one run, slow_highv in the next) and in 4 of the 30 mismatch samples, and
   signoff/tsd.toml went back to the core's schematic. The next entry gives the cause. No
   configuration sets gmin, pivrel or the transient operating point now. signoff/tsd_core.toml
   kept them until it too simulated the extraction with selft=0, on which its bench trip gave
   the same rising trips at RSEL low with the solver settings of signoff/tsd.toml (125.4,
   128.1 and 123.6 C at tt, slow and fast).

Self-heating came back with the extraction
------------------------------------------

Symptom
   Bench sweep on the extracted core, with the settings of the entry above: at slow_highv the
   second operating point at 125 C failed ("Transient op failed, timestep too small"), and 9 of
   the 30 mismatch samples at slow and 10 at slow_highv gave no figure. Its log warned of a
   singular matrix at the base of an npn13G2 unit of the VA array and of NaN in "the
   temperature limiting function", which checks the card's self-heating.

Cause
   The schematic gives every npn13G2 unit selft=0 (entry "npn13G2 self-heating" above).
   Magic's extraction, as signoff writes it, has no such parameter, so each of the 16 VA units
   had its thermal node back. The wiring capacitors were not the cause.

Fix
   layout/selft.py adds selft=0 to each npn13G2 of signoff's extraction and changes nothing
   else; signoff/tsd.toml simulates that netlist (key extracted, built by make extracted). The
   failed run at slow_highv and samples 3 at slow and 4 and 8 at slow_highv then ran clean on
   their own decks, and a whole sign-off run with the extracted core met all 34 rows the
   configuration then had, with the solver settings of the schematic. The trips on the extraction equal those on the
   schematic to the sweeps' 0.1 C.

Input-edge bench stalled before its first edge
----------------------------------------------

Symptom
   The first version of bench input_edge, with the supply steady at 3.6 V and EN low, gave no
   figure at slow_highv: its first operating point failed ("Transient op failed, timestep too
   small") after warnings of a singular matrix in the comparator's load and on HOT. The four
   other corners ran.

Cause
   With EN low every current of the core is off, so at -40 C nodes such as the comparator's
   inner nets, which the log named, are held only by junction leakage, and Newton's method
   found no start there. Bench idd met the same (R7-2 in doc/design_review.rst).

Fix
   The bench brings the supply up from zero in 1 us with EN low, so the first operating point is
   the trivial one, and raises EN at 5 us. Its 1 ms edges then ran at every corner.

VA would not fit the textbook curve
-----------------------------------

Symptom
   The first model bench stopped at typical: a fit of VA to a + b T + c T ln T over -40 to
   165 C missed the VA array's run by 1.84 mV at 165 C and by 0.6 mV at 140 C, about 0.2 C of
   trip.

Cause
   The diode-connected array loses part of its mirror current to its own collector-substrate
   junctions above 150 C, which bends VA down where the three-term form cannot follow.

Fix
   The model takes VA through a cubic spline of the array's run at 5 C steps, like its other
   block curves. The error against the transistors' trip is then 0.07 to 0.13 C at the five
   corners (signoff sim signoff/tsd.toml model, schematic netlists).

Start-up PMOS below the metal1 area rule
----------------------------------------

Symptom
   The first drawn bias core failed the kit's DRC on M1.d (Metal1 area at least 0.09 um2) at
   the drain and the source of MSP. A pad of 0.3 by 0.52 um centred on each contact then failed
   M1.b (Metal1 space at least 0.18 um) against the gate contact bars.

Cause
   MSP is 0.3 um wide and 60 um long. The generator's drain and source Metal1 is then 0.3 by
   0.21 um (0.063 um2), and the long gate carries Metal1 contact bars along both sides of the
   channel, which begin 0.06 um beside the contact and 0.19 um above and below it.

Fix
   Each contact gets a 0.26 by 0.9 um pad that grows away from the gate, keeping 0.19 um from
   the gate bars and the guard ring (layout/tsd_bias.tcl). DRC is then clean.

Extraction of a drawn block read its own output
-----------------------------------------------

Symptom
   make extracted stopped at `signoff extract signoff/tsd_bias.toml tsd_bias` with "there is
   no file build/pex/tsd_bias.spice". The core's extraction did the same on a fresh clone once
   signoff/tsd_core.toml named its selft=0 extraction.

Cause
   Where a configuration names its own extracted netlist, `signoff extract` checks and copies
   that netlist in place of Magic's extraction. The drawn blocks' configurations name
   build/pex/CELL.spice, which is what layout/selft.py writes from Magic's extraction.

Fix
   Each drawn block's configuration takes the path from its [vars] entry extracted, and make
   extracted runs the extraction with that entry emptied (-D extracted=), so Magic's netlist is
   written to build/extracted/CELL.spice and layout/selft.py adds selft=0 to it.

Bias-loop bench and block runs after MP1 moved
----------------------------------------------

Symptom
   Once MP1 and MPC1 had moved from tsd_bias into the mirror row of tsd_core (R11-1), bench
   bias_loop found no XMP1 in tsd_bias to break the loop at, and the bias block run of bench
   model instanced both cells with their old ports and set a node on xbias.x1, which no longer
   exists.

Cause
   Both scripts were written against the cells' contents: bias_loop broke the loop at XMP1's
   gates in an edited copy of tsd_bias, and the block runs listed each cell's ports in order.
   The mirror run also copied MP1 and MPC1 out of tsd_core with their drain X1 left open.

Fix
   Bench bias_loop breaks the loop on X1, the wire that carries MPC1's drain current from
   tsd_core into MN1 and MN2 in tsd_bias, with Middlebrook's double injection, and changes
   neither cell. The block runs instance both cells by port name and hold X1 in the mirror run
   where the bias core puts it. At tt, on the extracted core beside the bias core's schematic,
   the loop's peak is -12.98 dB (-13.0 dB before the move), and bench model gives trips of
   125.30 C and 146.22 C against the transistors' 125.38 C and 146.12 C, an error of 0.09 C.

State of an operating point inside the hysteresis band
------------------------------------------------------

Symptom
   The first version of bench load started its fine sweeps 0.4 C and 1.5 C inside the
   hysteresis band, with a node set on HOT for the state wanted. At tt every rising sweep began
   tripped. With gmin stepping switched off, source stepping gave the released state in a short
   test, but in the bench it failed at 124.75 C, and the transient operating point that
   followed ran for minutes.

Cause
   Both states exist inside the band, and the one that a fresh operating point finds follows
   the solver's path, not the node set: gmin stepping gave the tripped state at every band
   temperature tried, at both settings. A .dc sweep does not continue from the analysis before
   it, and a nested sweep that switched RSEL or EN in one step to bring the released state into
   the band also landed tripped.

Fix
   Every fine sweep of bench load starts outside the band, where one state exists: the rising
   ones 1.5 C below the coarse release and the falling ones 1.6 C above the coarse trip. One
   nested sweep runs the three pulls on TSD_N, so the 0.1 C grid is the same for each. The
   bench took 4.0 minutes at tt, against 2.0 minutes for bench trip.

False pulse after a shallow dip with the bias core drawn
--------------------------------------------------------

Symptom
   Once every row simulated both extractions, row brownout_shallow failed at slow (0.023 of
   VDD) and fast_lowv (0.047 of VDD), both at 2.7 V: after the 0.5 us dip to 0.25 V at the
   trip - 3 C, HOT rose to 1.6 V about 1.3 us after the supply returned and TSD_N fell for
   about 1 us. The same deck with the bias core's schematic read 1.0 of VDD (make test, then
   bench startup_band at slow on copies of the run).

Cause
   X1 and VNB couple to VPB and VPC over 24 fF and 12 fF of drawn wiring, and both lines jump
   with VDD through their decoupling to VDD. On the supply's return X1 was kicked from 0.28 to
   1.0 V and VNB from 0.28 to 0.54 V, so the bias core kept part of its current, MSN held
   STARTUP below 0.6 V and the hold did not restart. Meanwhile VPC sat 0.57 V below VDD, which
   starved the comparator's tail cascode while M6, with no cascode, charged HOT. A larger MCH
   (4/4 um) or a cascode on M6 only delayed the pulse (0.42 and 0.08 of VDD).

Fix
   A supply-dip detector in tsd_core restarts the hold from the supply itself. MSTD charges
   STORED to a threshold below VDD, and three 10/10 um gates (MCST) hold it when VDD falls.
   When VDD drops more than a PMOS threshold below STORED, the inverter MDIPP and MDIPN, supplied
   from STORED, raises DIP and MRDD empties RDY. MDIPN is weak (0.5/10 um), because with a
   strong one both devices conducted during a dip to 0.5 V and drained STORED before DIP could
   rise (design review, RD-1). MHB, a 4/4 um PMOS gate from HOLD to VDD, lifts HOLD with the
   supply's return while RDY is empty, so the hold acts before HOT can rise (RD-2). With dips to
   0.25, 0.5 and 0.75 V for 0.5 and 1 us, row brownout_shallow reads 1.0 of VDD at the lowest at
   every corner, and the supply steps still give no glitch (benches startup_band and step, both
   blocks extracted). MDIPP's n-well sits on STORED, so it is drawn in a block of its own.

Dummy units slowed every sweep
------------------------------

Symptom
   With both blocks extracted, bench sweep took 120 s at tt against 89 s for the same deck
   without the bias core's 40 dummy npn13G2 units, and make test ran for 29 minutes.

Cause
   Each npn13G2 unit brings a VBIC model with its internal nodes and a substrate network into
   the matrix. The dummy ring's units have collector, base, emitter and substrate on VSS and
   carry nothing, but every Newton step still solved them.

Fix
   layout/selft.py leaves out every npn13G2 unit whose four terminals share one net, as LVS
   drops them. No other device is touched.

Input-edge bench ran eight minutes a corner
-------------------------------------------

Symptom
   Bench input_edge took 8.1 to 8.3 minutes at each corner and ended last in make test.

Cause
   ngspice caps the transient step at the print step when no maximum is given, so the 4 ms
   run with 1 ms edges took at least 200,000 steps of 20 ns.

Fix
   The transient steps at most 200 ns. The peak supply current moved by 0.1 % at
   slow_highv (618.8 to 618.1 uA), every corner still read its state, and the bench took
   under a minute a corner.

Test current short of VA at -40 C
---------------------------------

Symptom
   With TEST high at -40 C the selected tap reached 0.601 V against VA at 0.609 to 0.614 V, and
   TSD_N stayed high at every corner (schematic, RSEL high, 2.5 units of test current besides
   the diode leg's unit).

Cause
   The test current is a mirror leg, so it is PTAT and weakest when the die is cold, where VA
   is highest. The supply limit with every input at 0.7 VDD, TEST included, leaves room for
   about 2.5 units of test current, not the 5 units that a cold tap would need against a full
   VA.

Fix
   TEST also steers the diode leg's unit from VA into VB, and VA is left to QA, which pulls it
   down. At -40 C the tap stands at 0.557 to 0.588 V (schematic, the five corners), and VA falls
   below it 55 to 75 us after TEST rises. M6 idles while HOT is high, which pays for one unit of
   the test current. A keeper of 1/170 unit on VA was tried first; it set VA only 0.1 V lower
   and stalled fresh operating points (entry below).

Test leg's idle nodes left the solver without a start
-----------------------------------------------------

Symptom
   Fresh operating points of the macro failed at -40 C in bench step ("Transient op failed",
   trouble in Q1) once the test units were added, and ran again with them removed.

Cause
   With TEST low, MTSW is off and the test units' cascode drain CT3 had no path but the off
   switch, so CT3 and the mirror drain DT3 were set by subthreshold currents alone.

Fix
   MTPU holds CT3 at VDD while TEST is low, so the idle leg carries no current and has a
   defined state. MTSW is drawn 1 um long, which keeps its leakage into VB at about 1 nA at
   165 C.

Half units of the string lost the operating point
-------------------------------------------------

Symptom
   With the string drawn as 161 rppd units of 3.5 um (T1 at 138), bench step's first .dc
   point at -40 C failed at tt, and 87 units of 3.5 um failed the same way. 161 units of 7 um
   converged.

Cause
   Not found. Only the unit length differed between the decks that failed and the ones that
   ran, so the rppd card at 3.5 um is the suspect.

Fix
   The string is back to 7 um units: 82 units with T1 at 70. The two sense units are 9.8 um
   wide instead of 10 um, so that with the trim's 31 LSB of code 0 the string current times
   its resistance is the same as before the trim, and the trips at code 0 stay at 125 C.

Sweeps slowed and lost the running state
----------------------------------------

Symptom
   Bench sweep on the extracted blocks took over 12 minutes at tt and stopped when a fresh
   operating point at 165 C landed off the running bias. A .dc sweep of the schematic from -40
   to 165 C in 1 C steps took 72 s against 32 s without the new input stages, and the down
   sweeps stopped at the release jump.

Cause
   The input stages were drawn 0.5/40 um (PMOS) and 0.5/80 um (NMOS) to draw 22 nA at 0.7
   VDD. A PMOS that long, on and with no drain current, doubled the Newton iterations of every
   DC point (63,000 against 27,500 over the same sweep). The VA keeper MPK, 0.5/100 um, made
   fresh operating points fail outright, and without it the same extracted deck ran.
   Switching the solver from KLU to Sparse 1.3 let the schematic's jumps through but left the
   extracted core's 145 C sweep on a wrong state, so it was no fix.

Fix
   The input stages are 0.5/8 um and 0.5/32 um (about 0.1 uA at 0.7 VDD, threshold 0.52 VDD at
   every corner), MPK is gone, and the solver is KLU as before. Bench sweep then ran whole on
   the extracted blocks at tt in 187 s. The decks with 1 us TEST or EN edges set trtol=1
   themselves, because at the default truncation tolerance those edges ended in "Timestep too
   small". The diode leg's two test switches (MNDS, MPDT) share one gate so that CD is never
   left open during an edge.

Sweeps still stop in some mismatch samples
------------------------------------------

Symptom
   With the trim and test circuit on both extractions, bench sweep stopped at the release jump
   of RSEL high ("Timestep too small", trouble in Q2) in 3 of the first 20 mismatch samples at
   tt, in the fine falling sweep at 128.8 C, and any ngspice error voids the run. With KLU and
   fixed node sets 8 of the first 17 samples stopped. Bench step stopped the same way at tt, and
   one sweep took 6 to 10 minutes against 3 minutes before.

Cause
   Not found. Fresh operating points of the new circuit start on a singular matrix at the
   string's lowest node, and the fallbacks that follow depend on the solver and the node sets.

Fix
   Partial. Every sweep of benches sweep, trip, load and step now starts from a reset circuit,
   on Sparse, with node sets that follow the sweep's first temperature, as the trim benches do.
   That ran every corner of bench sweep and 17 of its first 20 samples. The rows that still
   lose a sample stand in signoff/pending.

Fresh operating points
----------------------

Symptom
   In the CI run of commit dc9246d, bench trip of signoff/tsd_core.toml had no value at tt: the
   fresh operating point of its fine sweep at RSEL high, 118.5 C, failed through dynamic gmin,
   true gmin and source stepping and the transient operating point ("Timestep too small", trouble
   in Q1). With the same deck, the fresh operating point at 118 C converged in 3,734 iterations,
   and at 118.5 C with KLU, with gmin at 1e-10, or without node sets it converged too.

Cause
   Found in part, from single-deck runs at tt on the extracted core. Every fresh operating point of
   the macro, from node sets on the bias core alone, went through gmin stepping (about 3,700
   iterations; the circuit before the trim, commit 0fb3f51, took about 2,500): its first Newton
   step came out NaN on every node. On the core alone with ideal bias sources the first step was
   NaN with a node shunt of 1e-9 S or less and finite with 1e-6 S, so the matrix of that first step
   is nearly singular; without the new trim, test and hold devices it was finite, and any one of
   those groups brought the NaN back. Which solutions then fail is chaotic: a fresh operating point
   from the exact solution at 110 C as node sets still needed source stepping, and one from the
   solution at 118 C converged at 118.5 C in 15 iterations. Outside the fresh points, the jumps of
   the hysteresis fail the same way: Newton from the last point of the old state did not reach the
   new one in 2,000 iterations, and the fallbacks start afresh. Skipping gmin stepping for source
   stepping alone (gminsteps=0) helped some of those points and left others to the transient
   operating point, whose result need not be a DC solution, so it was dropped.

Fix
   Partial. benches/running_point.inc, typed out by benches/running_point.py from solved points at
   tt, sets the 67 named nodes that both extractions and both schematics share on lines in
   temperature, for the released and the tripped state and either RSEL setting; each analysis of
   the benches sets the temperature and state it starts in. Fresh operating points at tt on the
   extracted core then took 60 to 550 iterations from 0 to 110 C in place of about 3,700 (at -40 C
   gmin stepping failed and source stepping converged), and with the inner nodes of the devices set
   as well, 15 to 30 (single-deck runs; that file is not committed, since each netlist names those
   nodes otherwise and ngspice stops on some names it lacks). Near the trips and at the jumps they
   still fall back on the homotopies. Which runs still fail is listed in signoff/pending.

Sweep run time
--------------

Symptom
   A sweep run of bench sweep took about 11 minutes in CI, bench step up to 22 minutes, and CI
   about 100 minutes on 8 cores. In mismatch sample 18 at tt the coarse rising sweep jumped to
   the tripped state at 122.5 C, inside the band, so the fine sweep, which ended 3 C above the
   coarse trip, saw no trip.

Cause
   Single-deck runs of the tt sweep of the CI run of commit 82ec040 (extracted blocks) counted
   the Newton iterations. One iteration takes about 15 ms. Continued points cost about 5
   iterations each, but every jump of the hysteresis, and the first points above -40 C, cost
   4,000 to 10,000: Newton from the neighbouring point did not converge in 500 iterations (nor in
   5,000), after which ngspice's operating point started again from the junctions' initial
   values for another 500, and then went through dynamic gmin stepping. Looser tolerances,
   another node shunt or gmin changed nothing. That fresh start from the junctions can also land
   on the other state inside the band, as in sample 18.

Fix
   The sweep decks set noopiter and itl2=100, so a point that Newton does not reach from its
   neighbour in 100 iterations goes straight to gmin stepping, which starts from the last
   solution. In single-deck runs of the CI decks of commit 82ec040, the tt sweep ran in 155 s
   against 345 s, and the five corners and samples 9 and 18 gave the same trips, releases and
   hystereses as that CI run to 0.1 C, where sample 18 had failed (124.3 and 145.1 C now). The
   fine sweeps of benches sweep and trip now also end 5 C past the coarse edge.

   Bench step had kept its own node sets on the bias core and swept in 1 C steps over the whole
   range. It now starts from the node sets of benches/running_point.inc, with ns_on = 0 for the
   runs that start with EN low, and finds the trip and release on the coarse grid of bench sweep
   (-40 C plus steps of 2.5 C), over the range the rows allow. On a 1 C grid, the point 129 C at
   tt, 0.15 C above the release at RSEL high, failed every fallback of ngspice with and without
   noopiter. Near the fold of the hysteresis the comparator's loop gain approaches one, so the
   Jacobian is nearly singular there, and the coarse grid keeps its points as far from the folds
   as bench sweep's own coarse sweeps, which ran at every corner.

   Whole CI runs on a clean clone then took 80 minutes (commit d5e963d, with other runs sharing
   the cores) and 62 minutes (commit 49e89f1), against about 100 before, and every step row and
   both sigma rows had values. CI is still far over 30 minutes. Of the 548 core-minutes of
   signoff/tsd.toml's benches in the first of those runs, bench sweep took 194 (35 runs) and
   bench load 115 (five runs of up to 27 minutes, each running 12 fine passes of 200 points).

A pull's pass of bench load started off the running bias
--------------------------------------------------------

Symptom
   In the CI run of commit 49e89f1, bench load gave no value at fast_lowv: in the falling fine
   sweep at RSEL high, the pass with TSD_N pulled to VDD started at 145.3 C with V(E2) at 0.150 V
   against the running 0.132 V, and the post script rejected it. The other four corners gave a
   largest move of 0.09 C.

Cause
   The fine sweep is one nested .dc, temperature inside and the pull outside, so each pull's pass
   starts from a fresh operating point. That one failed gmin and source stepping, and ngspice's
   transient operating point, its last fallback, ended on a state 14 % off the running bias. The
   deck checks the first point against 0.95 to 1.2 times the ideal dVBE, looser than the post
   script's 10 % against the anchors, so it kept the sweep. Which point lands there moved with the
   arming change, as such landings do (entry "Fresh operating points").

Fix
   Not made. A deck that checked the first point of every pass and retried 0.5 C further out on
   a shifted grid landed on the same state at 145.8 C (signoff sim of bench load at fast_lowv,
   both blocks extracted). Row load_shift stands in signoff/pending. A tighter check in the deck
   (the running ratio lies between 1.017 and 1.040 at every point of every fine sweep of that CI
   run) and a start away from this fresh operating point are the next steps.

The model's mirror block lost VA
--------------------------------

Symptom
   In the CI run of commit 7d25687, bench model stopped at every corner: "model_mirror: no device
   of tsd_core touches VA", so rows model_agreement and model_agreement_corners had no value.

Cause
   The model cuts the mirror legs out of the core's netlist as the PMOS devices that stay within
   the mirror's nets, VA among them. Since TEST came in, the diode leg's cascode MPDC ends on CD,
   and only the TEST switch MNDS, an NMOS outside the mirror, reaches VA.

Fix
   The mirror block's nets end on CD, whose current is the diode leg's. Bench model then met
   model_agreement on both extractions: 0.14 C at tt and 0.06 to 0.11 C at the other four
   corners (signoff sim signoff/tsd.toml model, on the files of commit a4db3dc).

The trim fault failed to build
------------------------------

Symptom
   In the same CI run, fault trim_bits_swapped ended with its build failed: the extraction found
   MTRC3 and MTRC4 with each other's width in the layout against the schematic.

Cause
   The layout script draws each trim mirror and its cascode at one width, so the patch swapped
   both there, but it swapped only the mirrors in the schematic.

Fix
   The patch swaps the cascodes' widths in the schematic too. A copy with it applied built and
   extracted (LVS clean), and bench trim_steps at tt on it missed trim_monotonic: the trip at RSEL
   low fell by 5.3 C from code 15 to code 16 (signoff sim signoff/tsd.toml trim_steps, on the
   files of commit a4db3dc).

Trim search read a latched false trip
-------------------------------------

Symptom
   The production search (bench trim) ended on codes up to six steps from the one whose trip
   is nearest 125 C. On the schematic of commit fa2c589 the trimmed 125 C error was +0.55 C at
   tt (code 1), -0.55 C at slow, +2.15 C at fast, -0.35 C at fast_lowv and +0.75 C at
   slow_highv, and the CI run of commit 7d25687 (both blocks extracted) gave -0.95 to +1.45 C.

Cause
   Two effects, both at the end of the power-up hold. During the hold the start-up overshoot
   holds VB_sel - VA at about 30 mV at tt and 95 mV at fast 1 us after EN reaches the supply,
   and the comparator's first stage saturates with N2 near 0.1 V. Once the input returns near
   zero, only the pair's small difference current recharges N2, and M5's 8/8 um gate was most
   of N2's capacitance: at tt, code 0 and 125.17 C, N2 had climbed to 0.35 V of its 0.65 V
   balance when the hold ended, so HOT rose whatever the sign of the input. At fast, VB_sel - VA was still 1.6 mV above its
   final value at the hold's end (schematic). Because the hysteresis leg switched with HOT at
   once, either false HOT lifted the compared voltage by the full hysteresis and latched.

Fix
   M5 is 2/2 um, the same W/L with a sixteenth of the gate area. The hysteresis leg is now
   armed after a delay. MRAR empties ARM while HOLD is high, and MRAP, sized as MRDP (about
   50 nA), then charges it into the 10/10 um gate of MCAR. MARP and MARN, sized as MHP and MHN,
   switch near an NMOS threshold, and MAEP and MAEN sharpen the edge into ARMED. HOTB is
   NAND(HOT, ARMED) and its inverse HOTA drives MPHD, so the leg feeds T1 only when HOT is high
   and armed. At tt and 125.17 C that happens 4.5 us after the hold on the schematic and 6.1 us
   with both blocks extracted. TSD_N still follows HOT from the end of the hold, and TEST's
   fall and a supply dip still restart the hold, which empties ARM. Without MAEP and MAEN,
   ARM's ramp drove the NAND directly and HOTB took about 1 us to cross.

   Bench trim then met its four rows (signoff sim signoff/tsd.toml trim, five corners and 10
   mismatch samples at tt):

   .. list-table::
      :header-rows: 1

      * - netlists
        - trimmed_err0_c
        - trimmed_err1_c
      * - schematic, five corners
        - -0.25 to +0.25 C
        - +0.45 to +0.85 C
      * - both blocks extracted, five corners
        - -0.25 to +0.05 C
        - +0.45 to +0.65 C
      * - both blocks extracted, 10 samples at tt
        - -0.25 to +0.05 C
        - +0.25 to +0.65 C

   At slow the search still ends one code low (-0.25 C): the hold ends about 16 us after EN
   there, and a sub-millivolt overdrive from the cold side has not flipped the comparator by
   the read. With both blocks extracted, TSD_N was valid at most 13.7 us after EN and 11.4 us
   after the supply ramp (slow, 165 C), and the start-up, brownout, dip and test-mode rows
   were met at the five corners (benches startup, startup_band and test_mode). At tt, on the
   schematic and extracted alike, the sweep gave 125.1 and 145.7 C with 17.0 and 16.8 C of
   hysteresis and the supply current was 16.8 uA (19.6 uA with every input at 0.7 VDD). The
   1 ms edges drew at most 439 uA extracted and 464 uA on the schematic (benches sweep, idd
   and input_edge). Extracted at tt, bench model agreed with the transistors to 0.12 C, bench
   trim_steps gave steps of 0.353 C, ranges of +10.97 and -11.24 C and a monotonic trim, and
   bench load moved no trip. The schematic's start-up run at 165 C stops with "Timestep too
   small" in an npn13G2 unit at slow and fast_lowv, where the extracted runs are clean (entry
   "Start-up bench stalled on a 10 ns EN edge at 165 C").
