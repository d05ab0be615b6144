Design notes
============

Each entry is a failure met while the first cut was brought up, with its cause and the fix that
went into the circuit or the benches. Figures come from schematic simulations at the typical
corner unless stated.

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
   The sweep deck starts every operating point from node sets on the bias lines, adds 1 TOhm
   from every node to ground (option rshunt, 3 pA at most), and repeats a sweep whose first
   point is off the running bias after an operating point at 27 C. The post script still checks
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
