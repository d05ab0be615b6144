Corners, crossings and mismatch
===============================

The five corners of the specification are run by ``signoff run signoff/tsd.toml`` with both
blocks, tsd_bias and tsd_core, extracted. Each drawn block's own configuration runs one rising
trip at tt, slow and fast: ``signoff run signoff/tsd_core.toml`` at RSEL low on the extracted
core, whose bench includes the bias core's schematic, and ``signoff run signoff/tsd_bias.toml``
at RSEL high with both blocks extracted. Two further sets of runs close the corners and the
mismatch: the crossings of the ranges, run once outside CI, and 200 fixed mismatch seeds of the
rising trip.

Crossings
---------

Each block's shortest benches ran at five corners where process, supply and temperature pull
against the passives and the HBT: the bias core with benches bias_loop and startup, and the core
with its comparator with benches trip and step. Bench trip ran at six more, where rppd and the MIM
take one extreme and npn13G2 the other (res and cap wcs with hbt bcs, and the reverse), each at
the MOS corner, supply and temperature of tt, slow and fast. The PDK varies rppd and npn13G2
independently, so such a pair is a legal corner. ``make crossings J=8`` ran ``signoff run
benches/crossings.toml`` (a configuration outside signoff/, so CI does not run it) on both blocks
extracted, as signoff/tsd.toml simulates them (selft=0 on each npn13G2 unit, the shorted dummy
units left out), and wrote every corner's figures to ``doc/crossings.csv``. That run, on the
circuit of commit 22bf94a, ended SIGNOFF PASS, and every figure in the table comes from it (run folder
build/signoff/crossings, tsd_bias and tsd_core extracted). The trip sweeps step 0.25 C, and the
record keeps the figures as printed.

.. list-table::
   :header-rows: 1

   * - corner
     - rising trip, RSEL low / high
     - bias loop peak
     - bias start-up
     - TSD_N valid after ramp / EN
     - supply-step glitches
     - highest npn13G2 VCE, start-up / steps
   * - tt, 3.3 V, 27 C
     - 125.4 C / 146.1 C
     - -13.0 dB
     - 2.9 us
     - 0 / 0 us
     - 0
     - 0.67 / 0.54 V
   * - ss, 2.7 V, -40 C, passives and HBT bcs
     - 123.6 C / 144.9 C
     - -13.0 dB
     - 7.0 us
     - 0 / 0 us
     - 0
     - 0.74 / 0.54 V
   * - ff, 2.7 V, 165 C, passives and HBT wcs
     - 128.1 C / 148.4 C
     - -14.0 dB
     - 3.1 us
     - 6.8 / 10.3 us
     - 0
     - 0.46 / 0.54 V
   * - tt, 3.3 V, 27 C, passives and HBT bcs
     - 123.6 C / 144.9 C
     - -13.0 dB
     - 2.7 us
     - 0 / 0 us
     - 0
     - 0.66 / 0.54 V
   * - tt, 3.3 V, 27 C, passives and HBT wcs
     - 127.9 C / 148.4 C
     - -13.0 dB
     - 3.1 us
     - 0 / 0 us
     - 0
     - 0.68 / 0.55 V
   * - tt, 3.3 V, 27 C, passives wcs, HBT bcs
     - 121.1 C / 142.4 C
     - not run
     - not run
     - not run
     - not run
     - not run
   * - tt, 3.3 V, 27 C, passives bcs, HBT wcs
     - 130.4 C / 150.9 C
     - not run
     - not run
     - not run
     - not run
     - not run
   * - ss, 2.7 V, -40 C, passives wcs, HBT bcs
     - 121.1 C / 142.4 C
     - not run
     - not run
     - not run
     - not run
     - not run
   * - ss, 2.7 V, -40 C, passives bcs, HBT wcs
     - 130.6 C / 150.9 C
     - not run
     - not run
     - not run
     - not run
     - not run
   * - ff, 3.6 V, 150 C, passives wcs, HBT bcs
     - 121.1 C / 142.4 C
     - not run
     - not run
     - not run
     - not run
     - not run
   * - ff, 3.6 V, 150 C, passives bcs, HBT wcs
     - 130.4 C / 150.9 C
     - not run
     - not run
     - not run
     - not run
     - not run

The limits are those of the specification: trips 117 to 133 C and 137 to 153 C, a loop peak
of -3 dB at most, 20 us for the start-up figures, no glitch, and 1.5 V of collector-emitter
voltage. TSD_N read high after the ramp at every crossing below the trip and low at 165 C. No
block stopped working or missed a row.

At the five older crossings the trip follows the passive and HBT corner and hardly the MOS corner,
as expected of a comparison of VBE with a resistor ratio times dVBE. At tt, npn13G2 wcs against
bcs raised the trip by 6.75 C at RSEL low and 6.0 C at RSEL high, and rppd with the MIM wcs
against bcs lowered it by 2.5 C at both. The locked corners move the two together, so the effects
partly cancel there, and the crossed pairs add them. With rppd and the MIM wcs and npn13G2 bcs the
trips were 121.1 C and 142.4 C at all three MOS corners, 4.3 C and 3.8 C below tt, and with the
reverse 130.4 to 130.6 C and 150.9 C, up to 5.3 C and 4.8 C above. Over the eleven corners the
trips span 121.1 to 130.6 C and 142.4 to 150.9 C, inside the specification's limits. The highest
lie 0.6 C and 0.9 C above the 130 C and 150 C of the stretch rows, which are judged at the five
corners of the specification only.

Mismatch
--------

The sigma rows of the specification take 30 fixed seeds of bench sweep at tt, with both blocks
extracted (seeds 1 to 30, every sample's mismatch drawn by the kit's models). The CI run of
commit 22bf94a gave a trip sigma of 1.29 C at RSEL low and 1.01 C at RSEL high. With 30 samples
the 95 % interval of a sigma runs from 0.80 to 1.34 times the estimate, so the upper bounds are
1.73 C and 1.36 C, both under the 2 C limit.

``make mc`` runs bench trip over 200 fixed seeds at tt, with both blocks extracted, and prints the
mean, the sigma with its 95 % interval (chi-square) and the lowest and highest sample of each
setting. All 200 samples gave a trip. The per-seed trips are kept in ``doc/mc/trip_tt.csv``. The
table gives the run on the circuit of commit 22bf94a (``make mc J=8``, runs in
build/signoff/tsd.sim.trip/spec/trip).

.. list-table::
   :header-rows: 1

   * - setting
     - mean
     - sigma
     - sigma, 95 % interval
     - lowest (seed)
     - highest (seed)
   * - RSEL low
     - 125.26 C
     - 1.40 C
     - 1.28 to 1.56 C
     - 121.62 C (81)
     - 129.62 C (144)
   * - RSEL high
     - 146.16 C
     - 1.09 C
     - 0.99 to 1.21 C
     - 143.38 C (81)
     - 149.38 C (144)

The same seeds gave 1.22 C and 0.94 C with the core extracted beside the bias core's schematic,
and 1.32 C and 1.03 C with both blocks extracted before the supply-dip detector was drawn. The kit
draws each instance's mismatch in netlist order, so every netlist that adds, drops or reorders
devices draws different samples from the same seeds. The three intervals at RSEL low (1.11 to
1.36 C, 1.20 to 1.46 C and 1.28 to 1.56 C) overlap, and the drift lies mostly in the pair's
share, which the model puts at 1.11 C on the older netlists and 1.27 C here.

The same recipe then reruns the model's block runs with the kit's mismatch sections over seeds 1
to 100, each block with its own seeds (``python3 -m model.shares``, kept in
``doc/mc/shares.csv``). A block's share is the sigma of the model's trip with only that block
mismatched. The bias block's run holds tsd_bias and the core's reference mirror, so the pair's
share includes MN1:MN2 and MP1:MP2 beside Q1:Q2. The shares add in quadrature to 3 % and 4 %
above the transistors' 200-seed sigma, well within the standard error of the difference (a sigma
from 100 seeds is known to about 7 %, from 200 to about 5 %), and the pair dominates.

.. list-table::
   :header-rows: 1

   * - block
     - share, RSEL low
     - share, RSEL high
   * - dVBE pair (bias core)
     - 1.27 C
     - 0.97 C
   * - comparator offset
     - 0.47 C
     - 0.40 C
   * - mirror ratio (sense and hysteresis legs against MP2)
     - 0.39 C
     - 0.28 C
   * - VA array
     - 0.29 C
     - 0.26 C
   * - string ratio
     - 0.16 C
     - 0.14 C
   * - all blocks in quadrature
     - 1.45 C
     - 1.13 C
   * - model, all blocks mismatched together
     - 1.44 C
     - 1.12 C
   * - transistors, 200 seeds
     - 1.40 C
     - 1.09 C

Both sigmas lie under the 2 C limit.
