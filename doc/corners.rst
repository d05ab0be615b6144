Corners, crossings and mismatch
===============================

The five corners of the specification are run by ``signoff run signoff/tsd.toml`` on the
schematics, and the rising trip at RSEL low on the extracted core by ``signoff run
signoff/tsd_core.toml`` at tt, slow and fast. Two further sets of runs close the corners and the
mismatch: the crossings of the ranges, run once outside CI, and 200 fixed mismatch seeds of the
rising trip.

Crossings
---------

Each block's shortest benches ran where process, supply and temperature pull against the
passives and the HBT: the bias core with benches bias_loop and startup, and the core with its
comparator with benches trip and step. ``make crossings`` runs ``signoff run
benches/crossings.toml`` (a configuration outside signoff/, so CI does not run it), with the
extracted core beside the bias core's schematic. The table gives its last run, on the design as
committed. That run ended SIGNOFF FAIL on one case only: bench step at ff, 2.7 V, 165 C with
wcs passives and HBT gave no figure, because its .dc temp sweep stalled at the hysteresis jump
on the extracted core (doc/design_notes.rst, "DC sweeps stopped at the hysteresis jump on the
extracted core"). The same bench met its rows at that crossing in an earlier run of the
extracted core, before the input buffers and MCH were added.

.. list-table::
   :header-rows: 1

   * - corner
     - rising trip, RSEL low / high
     - bias loop peak
     - bias start-up
     - TSD_N valid after ramp / EN
     - supply-step glitches
     - highest npn13G2 VCE
   * - tt, 3.3 V, 27 C
     - 125.4 C / 146.1 C
     - -13.0 dB
     - 2.6 us
     - 0 / 0 us
     - 0
     - 0.67 V
   * - ss, 2.7 V, -40 C, passives and HBT bcs
     - 123.6 C / 144.9 C
     - -13.0 dB
     - 7.0 us
     - 0 / 0 us
     - 0
     - 0.74 V
   * - ff, 2.7 V, 165 C, passives and HBT wcs
     - 128.1 C / 148.4 C
     - -14.0 dB
     - 2.7 us
     - 6.2 / 9.5 us
     - not measured (solver)
     - 0.46 V (start-up only)
   * - tt, 3.3 V, 27 C, passives and HBT bcs
     - 123.6 C / 144.9 C
     - -13.0 dB
     - 2.4 us
     - 0 / 0 us
     - 0
     - 0.67 V
   * - tt, 3.3 V, 27 C, passives and HBT wcs
     - 127.9 C / 148.4 C
     - -13.0 dB
     - 2.8 us
     - 0 / 0 us
     - 0
     - 0.68 V

The limits are those of the specification: trips 117 to 133 C and 137 to 153 C, a loop peak
of -3 dB at most, 20 us for the start-up figures, no glitch, and 1.5 V of collector-emitter
voltage. TSD_N read high after the ramp at every crossing below the trip and low at 165 C. The
trip follows the HBT and passive corner and hardly the MOS corner, as expected of a comparison
of VBE with a resistor ratio times dVBE. No block stopped working or missed a row. The step case
that gave no figure stands in signoff/pending with the other solver stalls (rows_on_schematic).

Mismatch
--------

The sigma rows of the specification take 30 fixed seeds of bench sweep at tt on the schematics
(seeds 1 to 30, every sample's mismatch drawn by the kit's models). The last CI run gave a trip
sigma of 1.09 C at RSEL low and 0.84 C at RSEL high, against the 1.55 C and 1.07 C of the first
cut. With 30 samples the 95 % interval of a sigma runs from 0.80 to 1.34 times the estimate, so
the upper bounds are 1.47 C and 1.14 C, both under the 2 C limit.

``make mc`` runs bench trip over 200 fixed seeds at tt on the schematics and prints the mean,
the sigma with its 95 % interval (chi-square) and the lowest and highest sample of each setting.
All 200 samples gave a trip. The per-seed trips are kept in ``doc/mc/trip_tt.csv``.

.. list-table::
   :header-rows: 1

   * - setting
     - mean
     - sigma
     - sigma, 95 % interval
     - lowest (seed)
     - highest (seed)
   * - RSEL low
     - 125.12 C
     - 1.32 C
     - 1.20 to 1.46 C
     - 121.62 C (165)
     - 128.62 C (42)
   * - RSEL high
     - 146.05 C
     - 1.04 C
     - 0.94 to 1.15 C
     - 143.38 C (165)
     - 148.88 C (42)

The same recipe then reruns the model's block runs with the kit's mismatch sections over seeds 1
to 100, each block with its own seeds (``python3 -m model.shares``, kept in
``doc/mc/shares.csv``). A block's share is the sigma of the model's trip with only that block
mismatched. The shares add in quadrature to within 3 % of the transistors' sigma, and the bias
core's pair dominates.

.. list-table::
   :header-rows: 1

   * - block
     - share, RSEL low
     - share, RSEL high
   * - dVBE pair (bias core)
     - 1.10 C
     - 0.85 C
   * - comparator offset
     - 0.56 C
     - 0.48 C
   * - mirror ratio (sense and hysteresis legs against MP2)
     - 0.39 C
     - 0.28 C
   * - VA array
     - 0.29 C
     - 0.26 C
   * - string ratio
     - 0.19 C
     - 0.15 C
   * - all blocks in quadrature
     - 1.34 C
     - 1.06 C
   * - model, all blocks mismatched together
     - 1.37 C
     - 1.08 C
   * - transistors, 200 seeds
     - 1.31 C
     - 1.04 C

Both sigmas lie under the 1.8 C at which the dominant array would have been enlarged. The
200-seed trips ran as the first step of ``make mc J=5``. The records and the shares came from the
recipe's later commands, run by hand after it: ``python3 -m meas.mc`` with ``--record``, the model
bench at tt (``signoff sim signoff/tsd.toml model --corner tt``) and ``python3 -m model.shares``
with 100 seeds on 6 cores.
