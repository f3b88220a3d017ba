Design review
=============

The plan of the modulator was reviewed before any circuit existed, and a second
review of the plan followed. Each case below held for the plan, and each is
covered by a bench or a run of the project. Where the cover is not built yet,
the item stands in ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Trim capacitors with their top plates on the summing node deliver no net
       charge in a cycle, because the node is a virtual ground in both phases.
       Every trim code gives the same bitstream.
     - blocks calibration
     - The trim array sits on ``tpp`` behind the top-plate switches of ``sc1``
       (vcmi in p1, summing node in p2), with a 504 fF dummy on ``tpn``.
     - ``offset`` bench at codes 0, +1, -1, +16 and -32, row ``trim_step``
       at every corner. The planted fault ``trim_on_summing_node`` moves the
       top plates back onto the summing nodes and fails ``trim_step``.
   * - 2
     - With the boost in the tail only, the first-stage common mode moves
       during slewing and the falling output slews at the idle load current.
     - blocks settling
     - The rectified boost is mirrored into the tail and at half ratio into each
       first-stage load, and into both second-stage sinks.
     - ``integ1_step`` and ``integ2_step`` print ``settle_ns`` and
       ``cm_excursion_mv`` at every corner. In the stretched steps of
       ``integ1_step`` at ss_cold the falling output takes 12.0 and 26.5 ns
       from 10 % to 90 %, the rising one 33.9 and 29.7 ns, read from the
       waveform of one ``signoff sim`` run, so the sink side does not limit.
   * - 3
     - Phase margin checked in the p2 network only misses the hold phase,
       where beta is near 0.9 and the next stage loads the output.
     - costs margin
     - The loop benches hold the clocks in p2 and again in p1, with the next
       stage connected, and print the smaller margin.
     - Rows ``pm_idle``, ``pm_boost`` and ``pm_cm`` of both amplifiers.
   * - 4
     - A two-pole loop at 50 degrees needs 133 ns to settle to 0.5 %.
     - blocks settling
     - Margins aimed at 65 degrees at idle in both phase networks.
     - Row ``settle`` at every corner; the idle margins are printed by the loop
       benches.
   * - 5
     - Regular-Vt transmission gates are nearly off at 0.9 V at ss and 1.62 V.
     - blocks settling and function
     - Low-Vt NMOS and wide low-Vt PMOS in every switch of ``sc1``, ``sc2``
       and ``trim``.
     - Row ``switch_ron`` (at most 1.3 kOhm) at every corner; ``make ron``
       records every switch against level at ss_cold and ss_hot in
       ``doc/switch_ron.txt``.
   * - 6
     - With its clocks stopped a switched-capacitor CMFB does not regulate, so
       an ac operating point leaves the outputs at a rail.
     - breaks the ac benches
     - The ac and loop benches search the level of ``cmc`` that centres the
       outputs and apply it through a 1 GH inductor, open at the analysis
       frequencies.
     - Rows ``cm_op_ota1`` and ``cm_op_ota2`` (at most 20 mV); the loop benches
       print the same figure for every held phase.
   * - 7
     - At a gain of 0.5 the second integrator swings beyond the output range
       for inputs above 0.8 FS.
     - costs SNDR
     - Cs2 = 0.25 pF and Ci2 = 1 pF, a gain of 0.25.
     - ``sc2`` sizes; the model's clip levels from the characterisation, and
       the ``sndr`` row.
   * - 8
     - At the low-capacitance corner the trim reaches only 14.2 mV, so an
       offset of 15 mV would be out of reach.
     - costs margin
     - The offset row is bounded at 14 mV.
     - Row ``offset_untrimmed`` over 30 mismatch samples.
   * - 9
     - The offset estimate used the wrong mismatch coefficient for the pair.
     - costs margin
     - Regular-Vt pair at vcmi = 1.1 V, 32 um2 a device.
     - Row ``offset_untrimmed``; sizing comments of ``ota1``. The 30 samples
       at tt give -4.43 to +4.72 mV with a sigma of 2.51 mV, above the aim of
       2 mV but well inside the row.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A set trim bit moved from trimlo in p1 to trimhi in p2 adds -0.5 mV per
       code, while a calibration that reads a positive average lowers the code.
       The search then walks away from zero.
     - blocks calibration
     - A set magnitude bit is on trimhi while p1d is high and on trimlo
       otherwise, the sign bit on trimhi while p2d is high, so code +1 adds
       +0.5 mV. ``trim_step_mv`` is printed signed.
     - Row ``trim_step`` requires a positive step at every corner. The model
       takes the measured, signed weights, the calibration lowers the code on
       a positive average, and the ``calibration_logic`` and ``calibration``
       benches check both. The planted fault ``cal_search_sign`` inverts the
       search and fails ``logic_bench``.
   * - 2
     - The release ratio divided by the supply current of the zero-step cycles
       of the same run. A bias latched in boost from start-up would be in
       both, and the ratio would pass at 1.0.
     - hides a latch
     - The idle current comes from a second, balanced run at the same corner,
       with inputs and references at vcm and the ``boost`` port held at vss.
     - Rows ``release_ota1`` and ``release_ota2`` at every corner.
   * - 3
     - Settling was taken against the output at the end of the same 94 ns p2,
       so a slow tail or doublet still moving there reads as settled.
     - hides a settling miss
     - Two further steps have p2 stretched to about 1 us; each is timed from
       the rising edge of p2 against the end of its own long p2.
     - Row ``settle`` at every corner; a test of the reduction shows a
       doublet that passes in a 94 ns window and fails in a stretched one.

Cases of the review of the first cut
------------------------------------

The first cut on the schematic was read again, with short runs on copies,
once every row was met at the five corners. Each case below held, and the
figures in the last column come from ``signoff sim`` of the named bench at
the five corners on the schematic of the present cells.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - The gain of ``ota1`` was read with the outputs centred. With them at
       1.30 V and 0.50 V (x1 near 0.8 FS) it was 58.3 dB at ss_hot, because
       Mo1 was left about 0.3 V of source-drain voltage.
     - gain row passes falsely
     - The ac benches read the gain at the centre and at the amplifier's own
       peak swing (0.8 V differential for ``ota1``, 0.5 V for ``ota2``) and
       print the worse. Mo of ``ota1`` is W = 48 um.
     - Rows ``gain_ota1`` (65.2 dB at ff_hot) and ``gain_ota2`` (65.5 dB at
       ss_hot) from ``ota1_ac`` and ``ota2_ac``.
   * - 11
     - The ac benches set ``cmc`` so that the outputs sit at vcm and then
       reported the distance from vcm, near zero by construction.
     - rows cannot fail
     - The rows hold the magnitude of ``cmc_offset_mv``, the distance of the
       centring ``cmc`` level from the level the CMFB refreshes it to, at the
       centre and at the peak swing.
     - Rows ``cm_op_ota1`` (10.1 mV at ff_cold) and ``cm_op_ota2`` (18.1 mV
       at ff_hot), and the same figure over mismatch samples in
       ``cm_op_ota1_mismatch`` and ``cm_op_ota2_mismatch``.
   * - 12
     - The amplifier's in-band noise is multiplied at the input by the top-plate
       factor of the trim array and its dummy, and sampling folds its white
       noise, which puts the total near 36 uV against the plan's 25 uV.
     - costs margin
     - The trim bits are split between both top plates (256 fF a side, no
       dummy) and the input pair has 64 um2. The ``noise`` bench prints the
       estimate with the top-plate factor, the folded term and kT/C.
     - ``noise`` at every corner; the stretch row ``noise_budget`` stays open
       (``doc/failures.rst`` records the three attempts).
   * - 13
     - The nulling resistors and the trim's 1.85 um MIM unit are sizes that
       Magic's generators do not draw.
     - blocks LVS of the drawn core
     - res_high_po_1p41 at l = 14 um in ``ota1`` and res_high_po_0p69 at
       l = 14 um in ``ota2``, both above 1/gm2 at the low-resistance corner.
       The trim array is not drawn, and its unit, now 1.905 um for the drawn
       Cs, is under the generator's 2 um.
     - LVS of ``ota1`` in ``signoff/integ1.toml``; the phase margin rows at
       every corner. The trim unit stands in ``signoff/pending``.
   * - 14
     - The replica pair and the subtractor's small mirrors set the adaptive
       bias's standing imbalance, and no bench ran them under mismatch.
     - may hold the bias in boost
     - Rows on the release ratio of both step benches and on the CMFB level
       of both ac benches over 8 fixed-seed mismatch samples. The first run
       found ``ota2`` at 1.114, and its replica and mirrors now have four
       times their area.
     - Rows ``release_ota1_mismatch``, ``release_ota2_mismatch``,
       ``cm_op_ota1_mismatch`` and ``cm_op_ota2_mismatch``; ``integ2_step``
       over 8 samples at every corner gave 1.056 at most.
   * - 15
     - The five corners leave out the crossings of the supply, temperature and
       passive ranges, where the phases cell and the output swing are most
       exposed.
     - costs margin
     - ``make crossings`` runs every block's benches at the four crossings.
       It found the gain of ``ota1`` at its peak swing at 59.2 dB at ff with
       1.62 V and 110 C, and its first-stage loads were widened.
     - ``doc/crossings.rst``; the peak-swing point of ``ota1_ac`` at every
       corner.
   * - 16
     - The offset deck read x1 at instants typed as numbers, which a changed
       period or segment would move onto the wrong cycle.
     - hides an offset error
     - The read instants are computed from the deck's parameters.
     - ``offset`` at every corner and over 30 mismatch samples.

Cases of the review of the drawn core
-------------------------------------

Once both configurations signed off, the drawn core, the model, the cells and
the project's records were read again, with runs of copied benches (the first
integrator with couplings removed, the model with slipped copies). The cases
below concern the adaptive bias, the drawn core and the benches. Each fix is
covered by the rows and runs named in the last column, at the five corners in
the CI run that the README's results give.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - The adaptive bias barely raised the slew. In a capacitive gain of -1
       ``ota1`` slewed at 14.9 V/us with the bias working and 12.5 V/us with
       both rectifier nodes held at vss (1.19), and the step's peak supply
       current was the output PMOS's. The characterisation found no step that
       doubled the supply current at any corner. ``ota1`` idled at 121 uA.
     - the adaptive bias did not work; the rows passed on class-A current
     - Both amplifiers were redesigned: small fast rectifier units, boost
       mirrors at L = 0.5 um into the tail, the first-stage loads and both
       second-stage sinks, a replica without feedback from the rectifiers, so
       that full boost is a fixed multiple of the replica tail, and a
       follower keep-alive on each rectifier node. The idle currents were then
       cut.
     - Rows ``slew_boost_ota1`` and ``slew_boost_ota2`` from ``integ1_slew``
       and ``integ2_slew`` (free against both rectifier nodes held at their
       idle levels, with the tail current's peak over idle beside it);
       ``idle_ua`` of both step benches; rows ``power``, ``pm_boost_ota1`` and
       ``pm_boost_ota2`` with the loop benches forcing the fully switched
       rectifier current.
   * - 18
     - The rectifier nodes kept the last step for hundreds of ns, and the
       release ratio summed the supply current, so one node's excess and the
       other's deficit cancelled. Settling was read only on steps after four
       zero cycles.
     - settling margin lost unseen
     - The keep-alive followers clamp the node that is switched off and feed
       both at idle. The step benches read each rectifier's current through a
       sense device at the end of every hold phase, and settle also on a
       full-scale step that directly follows an opposite one.
     - Rows ``rectifier_release_ota1`` and ``rectifier_release_ota2`` (0.9 to
       1.1); ``settle`` as the worse of both kinds of step; the release rows
       and their mismatch rows.
   * - 19
     - The drawn ``ota1`` ran its summing-node spines beside ``boost``,
       ``x2``, ``vop`` and ``von`` (up to 9.65 fF), which left a slow tail on
       x1 (1.03 mV at 100 ns at tt). In ``sc1`` the summing-node buses ran
       beside ``tpp`` and the bottom-plate tracks (3.37 fF).
     - settling margin lost, and a memory the model lacks
     - ``vip`` and ``vin`` leave the pair's row on top tracks between vss
       tracks, with no side spines; ``sc1`` has vss buses beside its summing
       buses and screens between its capacitor columns. What remains to the
       input devices' own terminals is the gate fingers' fringe to their own
       source and drain strips, printed apart.
     - Rows ``summing_coupling_ota1`` and ``summing_coupling_sc1`` (under
       0.5 fF) from the ``couplings`` bench on the extracted netlists;
       ``settle_tail_mv`` of ``integ1_step``, the error at twice the settling
       time.
   * - 20
     - Benches shared results: the characterisation's deck outputs were kept
       under build/decks by a hash and copied between the modulator, sndr and
       characterisation benches and across runs.
     - a figure could come from another bench's simulation
     - The store is removed. Every bench simulates its own decks in its own
       run folder, and each command bench runs its decks side by side.
     - ``tests/test_deck.py``; the run folders of every bench.
   * - 21
     - ``make`` on a fresh clone stopped because the layout had not been
       drawn.
     - the main job failed for a new user
     - The main job draws the layout first.
     - ``make`` on a fresh clone with an empty HOME.
   * - 22
     - ``measure/step.py`` returned a settle time of 0.0 for a step that never
       left the band, and ``tests/test_deck.py`` skipped without ngspice.
     - a row and a test that passed without measuring
     - A step that does not move is an error, and the deck test runs ngspice
       or fails.
     - ``tests/test_step.py`` and ``tests/test_deck.py``.
   * - 23
     - The characterisation substituted a 1000 mV boost threshold where no step
       boosted, so the model never used its boosted slew.
     - the model's slew branch was dead
     - The boosted slew and threshold come only from steps whose tail current
       peaks at twice its idle or more, and a step that does not is an error.
     - The ``characterisation``, ``modulator`` and ``sndr`` benches at every
       corner; ``tests/test_blocks.py``.
   * - 24
     - The calibrated offset read as holding at every corner, but the held
       code fits only the calibration's temperature and supply.
     - a warmed monitor may exceed 0.6 mV
     - The documents say so; a reset recalibrates.
     - None: documents only, no bench.

The same review's cases on the trim step of the undrawn unit, the model's
feedback factor, the model rows that cannot fail and the model slips that no
test catches concern the trim array and the model, which are not changed here.
The undrawn trim array stands in ``signoff/pending``.
