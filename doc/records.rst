Longer records
==============

Records too long for CI are make targets, run once and kept here with the run
that made them.

Calibration over 100 mismatch samples
-------------------------------------

``make records`` runs the calibration bench at tt over 100 fixed-seed
mismatch samples, against the 30 of CI. Each sample measures the first
integrator's offset and trim weights on the extracted core, runs the
calibration logic against the model with them, and prints the residual
input-referred offset. The figures come from the run at commit 728e437.

.. list-table::
   :header-rows: 1

   * - Figure
     - Least
     - Greatest
     - Sigma
   * - calibrated_offset_mv (row: at most 0.6 mV)
     - 0.0002 mV
     - 0.272 mV
     - 0.072 mV
   * - offset_mv before calibration
     - -4.93 mV
     - +3.68 mV
     - 1.47 mV
   * - final_code
     - -8
     - +10
     - 2.9
   * - trim0_mv, weight of bit 0
     - 0.423 mV
     - 0.554 mV
     - 0.012 mV
   * - trim5_mv, weight of the sign bit
     - -16.40 mV
     - -16.10 mV
     - 0.032 mV

Every one of the 100 samples meets the row, and the largest residual is
about half a trim step, as the final choice between neighbouring codes
allows. The bit-0 weight spreads by 2.4 % (sigma), and this run does not
separate the unit's mismatch from the error of the 2-cycle drift reading
(``doc/failures.rst``, calibration bench run time).

SNDR over a longer record
-------------------------

``make records`` also runs the sndr bench with ``--long`` at the five corners
(``records/dsmon.toml``): the characterisation at each corner, then the model
with noise on over 262,144 cycles a level, four times the CI record, with the
tone at 4.67 kHz (bin 245). The levels run from -90 dBFS in 5 dB steps and in
1 dB steps from -20 dBFS, 35 in all. The figures come from the run at commit
c1a86a9, which took 7 min with the five corners side by side.

The dynamic range is the mean of SNDR minus input level over the levels from
-90 to -40 dBFS, where SNDR rises 1 dB for every dB of input. It is the input
range from full scale down to the level at which SNDR falls to 0 dB.

.. list-table::
   :header-rows: 1

   * - Corner
     - Peak SNDR
     - At
     - SNDR at -20 dBFS
     - SNDR at 0 dBFS
     - Dynamic range
   * - tt
     - 77.06 dB
     - -3 dBFS
     - 61.60 dB
     - 48.29 dB
     - 81.7 dB
   * - ss_hot
     - 76.07 dB
     - -4 dBFS
     - 60.79 dB
     - 48.54 dB
     - 80.8 dB
   * - ss_cold
     - 77.17 dB
     - -4 dBFS
     - 62.26 dB
     - 48.81 dB
     - 82.1 dB
   * - ff_cold
     - 77.79 dB
     - -4 dBFS
     - 62.27 dB
     - 48.16 dB
     - 82.1 dB
   * - ff_hot
     - 76.39 dB
     - -4 dBFS
     - 60.74 dB
     - 48.10 dB
     - 80.7 dB

Every corner meets the 72 dB row with 4 dB or more to spare, and at each
corner the peak lies within 0.35 dB of the one that the shorter record gave
in the CI run of commit 817fe10. No corner reaches the 80 dB stretch row. Above
-3 dBFS the loop overloads, and SNDR falls to about 48 dB at full scale.
