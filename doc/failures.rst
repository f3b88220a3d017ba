Design failures
===============

Each entry gives what failed, its cause and its fix. Figures name the bench and
corner that showed them. They come from schematic simulations until the core
was drawn, and from the extracted core where an entry says so, as in the
layout entries and those after the first CI run.

Amplifiers
----------

Regular-Vt PMOS loads and mirrors
   A pfet_01v8 diode of W/L = 4/2 needed 1.40 V of source-gate voltage for
   10 uA at tt and 1.45 V at ss_cold (a diode sweep at both corners), which
   leaves no headroom at 1.62 V. The kit's regular PMOS has a threshold near
   1 V at long channel. Every PMOS of the amplifiers is now pfet_01v8_lvt.

DC gain of 48.5 dB at ff_hot
   An early ``ota1`` had a second stage of pfet_01v8_lvt at L = 0.5 um. Its
   output conductance (12 uS at 40 uA) dominated, and at ff_hot the low
   threshold lifted the first-stage outputs to 1.59 V, which pushed the loads
   towards triode. The second stage now has L = 1 um (W = 16 um) and the loads
   W = 8 um, L = 2 um. ``ota1_ac`` gives 70.6 to 74 dB over the corners.

Right-half-plane zero at the fast corners
   With a 3.6 kOhm nulling resistor the differential margin fell to 51 degrees
   at ff_hot, because 1/gm2 is 4.7 kOhm there and the low-resistance corner
   lowers the resistor. The resistor is now 6.9 kOhm, above 1/gm2 at every
   corner.

Common-mode loop margin of 38.6 degrees at ff_hot
   ``integ1_loop`` found the common-mode loop crossing at 18 to 23 MHz, above
   the differential loop, with 38.6 degrees at ff_hot and 42.6 at ff_cold. The
   CMFB device carried the whole load current, so the common-mode gain was
   high, and the load diode adds a pole near 50 MHz. The CMFB device was cut
   to 3 of the 10 uA of each load, and later set to half (see the entry on the
   common-mode offset). With half, ``integ1_loop`` gives 57.4 degrees or more
   and ``integ2_loop`` 60.1 degrees or more at every corner.

Mirror ratios off by 10 % at bin edges
   The first sizing had boost mirrors of one wide device against narrow
   diodes, and some finger widths fell on a boundary of the kit's model bins.
   Ratios then differed from the drawn ones by up to 10 %, and by a different
   amount at each corner, because each bin has its own narrow-width fit. Every
   mirror is now built from equal fingers (``nf``) of one width, chosen inside
   a bin: 2.5 um at L = 2 um for the bias mirrors and 1.5 um at L = 1 um for
   the boost mirrors of ``ota1``, half of each in ``ota2``.

Common-mode offset and a failed start-up at ss_cold
   The modulator at ss_cold reported no start-up, because the second
   integrator's output common mode settled 53 mV from vcm. The switched
   capacitor CMFB centres the outputs only as far as ``cmc`` at balance equals
   the ibias level, and the load mirrors at L = 1 um and the control device
   carrying 3 of 10 uA left up to 35 mV between the two (``cmc_offset_mv`` of
   the ac benches). The load, tail and control mirrors now have L = 2 um, the
   control device carries half the load current, and the mirrors use equal
   fingers. ``cmc_offset_mv`` is -8.2 mV for ``ota1`` and -10.2 mV for
   ``ota2`` at tt, and the modulator starts in 3 cycles at every corner.

Hold-phase crossing of the second amplifier near 250 MHz
   ``integ2_loop`` in the hold-phase network, where only the quantizer loads
   the output, found the loop gain crossing unity again near 250 MHz, with
   too little phase there. The nulling resistor of ``ota2`` now has
   W = 0.5 um and L = 10 um (7.2 kOhm), which keeps the loop below unity
   above the first crossing. The margins are 60.7 degrees at idle and 63.6
   at full boost, or more, at every corner.

Load boost latching the second amplifier's outputs
   At full boost the operating point of ``integ2_loop`` put both outputs of
   ``ota2`` at a rail. The load boost of each first-stage side was half the
   tail boost, so a small error between the two mirror ratios let the loads
   source more than half of the tail boost, and the CMFB, which can only add
   load current, could not pull the first stage back. The load boost is now 2.5 times the
   boost diode against 6 times in the tail, a little under half, so the CMFB
   always adds current.

Input-referred noise of 38 uV
   ``ota1_ac`` gave 38 uV in band (10 Hz to 19.5 kHz) with an 8 um2 input pair,
   almost all of it the pair's flicker noise. The pair is now W = 16 um,
   L = 2 um, which gives 19 to 21 uV over the corners and halves the pair's
   offset.

DC gain of 58.3 dB at the peak swing
   ``ota1_ac`` read the gain with the outputs centred. With the outputs held
   at 1.30 V and 0.50 V, the swing that x1 reaches near 0.8 FS, the gain at
   ss_hot was 58.3 dB against 70.7 dB centred, because Mo1 (W = 16 um) needed
   0.33 V of vdsat and was left 0.31 V. The ac benches now read the gain at
   the centre and at each amplifier's peak swing and print the worse. Mo is
   now W = 48 um in 8 fingers (vdsat 0.20 V at ss_hot), which gives 65.2 dB
   or more at every corner.

Phase margin at full boost after the wider output stage
   With Mo at W = 48 um and the pair at 64 um2, the hold-phase loop at full
   boost fell to 32 to 36 degrees with a 1.41 um wide nulling resistor of
   l = 28 um. Mo's gate capacitance on a1 and the larger resistor put a pole
   near the crossing. Short runs of ``integ1_loop`` at ss_cold gave 67.1
   degrees at l = 14 um and 54.7 at l = 18 um; a W = 16 um, L = 4 um pair gave
   82.8 degrees but lowered the idle crossing to 13.9 MHz at tt, too slow for
   settling. With l = 14 um the five corners then gave 49.7 degrees at ff_hot.
   Cc was raised from 0.81 to 1.16 pF, which gives 62.7 degrees or more
   at ff_hot, ff_cold and ss_hot (``integ1_loop``) and a settling time of
   61.8 ns at ss_hot (``integ1_step``).

Nulling resistors at widths that no generator draws
   ``ota1`` had res_high_po at w = 1 um and ``ota2`` at w = 0.5 um. Magic's
   generator draws only the widths with their own models (0.35, 0.69, 1.41,
   2.85 and 5.73 um). ``ota1`` now has res_high_po_1p41 at l = 14 um
   (3.5 kOhm at tt) and ``ota2`` res_high_po_0p69 at l = 14 um (7.3 kOhm).

In-band noise above the plan's budget
   The first ``noise`` bench gave about 36 uV at the input at tt against a
   budget of 25 uV: the amplifier's 19.3 uV, nearly all pair flicker noise,
   multiplied by a top-plate factor of 1.53 for the 504 fF trim array and
   dummy, 15 uV of folded white noise and 13 uV of kT/C. Three attempts were
   recorded. First, the trim bits were split between both top plates and
   driven in opposite senses, which gives the same differential step with
   256 fF a side and no 504 fF dummy, so the factor fell to 1.28. Second, the
   pair went from 32 to 64 um2 at W = 32 um, L = 2 um, for 30.9 uV in all at
   tt. Third, the same area at W = 16 um, L = 4 um gave 32.4 uV, more folded
   noise and a slower idle loop, and was dropped. The folded white noise,
   now the largest term, comes from the second-stage sinks, the pair, Mo and
   the top-plate switches, and only more current would lower it. The larger
   Cc that the phase margin later asked for lowered it a little: ``noise``
   gives 29.2 uV at tt and 27.0 to 32.8 uV over the corners on the schematic,
   and 26.2 to 31.6 uV on the extracted core in the CI run of commit fe6ee08.
   The stretch row ``noise_budget`` stays open with these figures.

Trim step under its bound on the drawn Cs
   ``offset`` on the extracted core gave a trim step of 0.439 mV at ff_hot
   against 0.461 mV on the schematic, because Magic finds about 12 fF of plate
   fringe on each 250 fF unit, so Cs is 4.2 % larger than drawn. The trim's
   own spread over the cap corners (0.439 to 0.519 mV) nearly fills the 0.46
   to 0.55 mV window, so the unit was scaled to its centre: 1.905 um square
   (8.4 fF) gives 0.465 to 0.547 mV (``offset`` at tt, ss_hot and ff_hot, on
   the extracted core).

Second amplifier held partly boosted under mismatch
   The mismatch run of ``integ2_step`` (8 samples at tt) gave release ratios
   up to 1.114. The replica pair of ``ota2`` had 0.5 um2 a device and the
   subtractor mirrors 0.5 to 1 um2, so their standing imbalance, amplified
   by the subtractor's loop gain of 0.75, left a boost current in the tail
   at idle. The replica and the mirrors now have four times the area at the
   same W/L.

Gain of 59.2 dB at the peak swing at ff, 1.62 V and 110 C
   ``make crossings`` (commit 7abb16f, extracted core) gave 59.2 dB for
   ``ota1`` with its outputs at 1.30 V and 0.50 V at that crossing, against
   65.4 dB centred. The first-stage loads (W = 8 um, L = 2 um) had 0.35 V of
   vdsat against their 0.42 V of source-drain voltage, which is Mo's
   source-gate voltage. A wider Mo (W = 64 um) gave only 59.5 dB on the
   schematic and cost 1.4 dB at ff_hot. The loads are now W = 16 um, which
   gives 62.9 dB there on the extracted core (``doc/crossings.rst``).

Benches
-------

Operating point of the loop benches at full boost
   A servo on ``cmc`` (a controlled source with a gain of 100 behind a large
   inductor) found no operating point at ss_cold and ff_cold with the boost
   forced, and ngspice fell back to a transient operating point that failed.
   The output common mode moves 1.8 V for 10 mV of ``cmc``, and Newton's
   method did not converge through the servo. The benches then bisected the
   level of ``cmc`` with operating points at a fixed bench source.

Second common-mode solution in the bisection
   The bisection sometimes landed on an operating point with both outputs at
   a rail, because the open-loop common mode has a second, latched solution
   above the centring level of ``cmc``, and an operating point computed from
   scratch may find either. The benches now sweep ``cmc`` upwards in 5 mV and
   then 5 uV steps, so that every point continues from the one below,
   interpolate the centring level, and sweep up to it once more before the
   final operating point.

ngspice crash on .nodeset
   ngspice 45 crashed (signal 11) on any ``.nodeset`` in the loop bench, whose
   nodes are tied to controlled sources through inductors. The benches use no
   ``.nodeset``.

Control script through source
   ``source`` of a file holding only a ``.control`` block ran it against an
   empty circuit, so the shared bisection found no device. The bisection is
   written into each bench.

Release ratio biased by the integration method
   ``integ1_step`` gave a release ratio of 1.045 with trapezoidal integration
   and a 2 ns step limit, against 0.999 with a 0.5 ns limit: the supply current
   rang numerically at the end of each hold phase. The step benches now use
   Gear integration, which gives 1.000 at 2 ns and takes 47 s of CPU at tt
   instead of 190 s.

Offset bench run time
   The first ``offset`` bench ran one transient for each trim code, each with
   its own start-up, which made 30 mismatch samples the longest part of CI.
   The bench now holds the five codes in 17-cycle segments of one transient,
   with each code changed in the middle of p1.

Settling measured against the end of p2
   ``integ1_step`` first took the final value of each step from the end of
   its own p2, 94 ns after the edge. A loop that is still moving at that point
   (a slow pole or doublet) then reads as settled, because the error is taken
   against a value that is itself unsettled. The bench now adds two full-scale
   steps whose p2 lasts about 1 us, and times the settling from the rising
   edge of p2 against the end of that long p2. The stretched steps give
   56.3 ns at tt and 69.1 ns at ss_hot, the slowest corner.

Release ratio against a boosted idle level
   The release ratio divided by the supply current of the zero-step cycles of
   the same run. If the adaptive bias latched in boost during start-up, both
   levels would be boosted and the ratio would still read 1.0. The step
   benches now take the idle current from a second, balanced run at the same
   corner (inputs and references at vcm, the ``boost`` port held at vss).
   The worst ratio over the corners is 1.013 (``integ1_step`` and
   ``integ2_step`` at ff_hot).

Start-up count of 144 cycles
   The first run of the modulator reported no start-up within the record. The
   output common modes stay within 15 mV of their final level from the fourth
   cycle, but spike by up to 80 mV for 10 to 20 ns after every phase edge and
   every large step (``integ1_step``: 81 mV at tt). The reduction counted those
   spikes. The start-up count now reads the common modes at the end of every
   phase, where the integrators hold their outputs, and the step benches keep
   reporting the excursion while slewing.

Run time of the ac and loop benches
   ``ota1_ac`` took 287 s at tt once it read the gain at two output points,
   because the fine search of ``cmc`` stepped 5 uV at a time, 1,000 points a
   sweep. A 50 uV step, with the same interpolation, gives 73.25 dB against
   73.27 dB and a ``cmc`` offset 2 uV apart at tt, in 63 s. The loop benches
   use the same step.

Settling read against a kicked final value
   One mismatch sample of ``integ2_step`` at tt reported 997 ns of settling
   although its output was within 0.1 mV of its final value after 100 ns.
   The reduction took the final value at the last point of the p2 window,
   where the falling clock edge had already kicked the output by more than
   the tolerance. The final value is now read 2 ns before the window's end
   (``--guard``), which gives 44.5 ns for that sample.

Fine cmc search ending short of its bracket
   One mismatch sample of ``ota1_ac`` at tt stopped with an ngspice error at
   the peak-swing point: the fine 50 uV sweep ended just short of the coarse
   point where the centring error changed sign, so no crossing was found
   inside it. The fine sweep now runs 0.5 mV past the coarse crossing in
   every bench that searches ``cmc``.

Switch on-resistance bench blind to the drawn sc1
   With ``sc1`` extracted, ``switch_ron`` found none of its switches, because
   the extracted netlist keeps no instance names (first ``make crossings``
   run). A cell with no named switches is now read from its schematic, whose
   sizes LVS holds the layout to, and the bench says so in a note.

Settle row of the drawn integrator judged on the schematic
   ``signoff run signoff/integ1.toml`` failed its settle row, because the
   configuration listed phases, trim, ota2 and sc2, which have no layout.
   The drawn configuration now lists only ``ota1`` and ``sc1`` and its deck
   includes the other cells' schematics, sharing the step bench's body with
   the modulator configuration. On the extracted core the row reads 57.9 to
   71.6 ns, against 42 to 62 ns on the schematic.

CI run time of 49 minutes
   From a clean clone of commit fe6ee08, CI took 49 min on 8 cores (277 CPU
   minutes). At the peak-swing point the ``cmc`` search swept from 0.3 V with
   the outputs near the rails, at about 330 Newton iterations a point, and its
   fine sweeps held 110 points each. The peak-swing sweep now starts 25 mV
   under the centre's level, and each bracket is narrowed in 0.5 mV and then
   50 uV steps. ``ota1_ac`` gives the same gain and ``cmc`` offset (73.041 dB
   and 7.8085 mV at tt, 69.118 dB and 10.966 mV at ff_hot) in 19 s of CPU
   instead of 100 s, and ``noise`` at ss_cold the same 26.164 uV. The
   modulator, sndr and characterisation benches each characterised the
   blocks at the same corner, so a characterisation deck's outputs are now
   kept under build/decks, keyed by the sha256 of the deck and of every file
   it includes, and copied to the next bench that runs the same deck; three
   decks run at a time. The offset bench reads four cycles a code instead of
   six, which moves trim_step by less than 0.4 uV (0.50607 against
   0.50644 mV at tt, 0.547472 against 0.547467 mV at ss_hot). The two
   configurations now run side by side. CI from a clean clone of commit
   817fe10 took 25 min.

Gain at the peak swing read with the outputs off vcm
   After the ``cmc`` search was narrowed, ``ota1_ac`` at ss_hot read 68.58 dB
   at the peak swing in the CI run of commit a38677a, against 67.00 dB before,
   with the centring levels 19 uV apart. Every level passed from one analysis
   to the next through a string keeps six digits, 1 uV at ``vcmc``, and at the
   peak swing 1 uV of ``cmc`` moves the output common mode by tens of mV (a
   copy of the deck printed 40 mV off vcm). The fine search now steps a second
   source in series with ``vcmc``, whose small values keep their digits, and
   halves the last 50 uV bracket ten times. The ac benches print the outputs'
   common-mode error at each point (``out_cm_centre_mv``, ``out_cm_swing_mv``,
   under 0.12 mV at tt and ss_hot) and stop when it exceeds 5 mV. ``ota1_ac``
   at ss_hot then reads 67.18 dB.

Characterisation outputs shared between benches
   The modulator, sndr and characterisation benches kept each deck's outputs
   under build/decks, keyed by a hash of the deck and its included files, and
   copied them from one another and from earlier runs, so one bench's figures
   could come from another's simulation. The store is removed and every bench
   simulates its own decks in its own run folder. CI time is found instead by
   running each bench's decks side by side (``DSMON_JOBS``, 3 unless set)
   and the modulator's transistor run beside its characterisation.

Main job on a fresh clone
   ``make`` on a fresh clone stopped after 0.7 s, because the modulator bench
   reads build/layout/ota1.gds, which only ``make layout`` writes. The main
   job now draws the layout first.

Tail peak read at the phase edges
   The first reduction of the slew benches took the tail current's peak over
   the whole p2 and gave 2.16 in ``integ2_slew`` at tt, with the bias free and
   held alike. The summing nodes jump at both p2 edges and charge the tail
   node through the pair for about 3 ns. The peak is now read from 5 ns after
   the rising edge to 5 ns before the falling one (1.04).

Balanced run before the rectifiers had settled
   The balanced run of the step benches ended 14 cycles after the supply ramp,
   where the idle rectifier currents of ``ota2`` were still rising by 10 %
   over four cycles (5.16 to 5.78 nA, tt). It now runs to the first stretched
   step and records its last five cycles, where they agree within 0.2 %.

Release ratio against a shorted boost port
   The balanced run of ``integ1_step`` holds ``boost`` at vss through 1 Ohm.
   The keep-alive follower then drives its source into that short, so the
   idle current of the balanced run is inflated and ``release_ratio`` reads
   0.35 at tt and 0.5 at ss_hot, a figure that cannot fail. The ratio read
   against a balanced run with ``boost`` free is 0.997 to 0.999 at every
   corner. The row needs the balanced run with ``boost`` free.

Common-mode search at the peak swing at ss_cold
   ``ota1_ac`` at ss_cold stopped on a zero-width sweep. The 50 uV sweep
   starts from its own operating point, lands on the latched solution with the
   outputs already under vcm, and the bracket it returns has no width. Each
   sweep now checks that it starts above vcm and ends below it, runs again
   from the coarse level when it starts below, and each halving run starts
   from the 50 uV sweep's first point. At ss_cold the peak-swing point still
   does not measure: the final operating point at the level found sits
   500 mV from vcm, so the bench stops with that message. tt and ff_hot give
   the same figures as before.

Common-mode search under mismatch
   With the redesigned amplifiers, ``ota1_ac`` stopped in two or three of its
   eight mismatch samples at tt and ``ota2_ac`` in two. At the peak swing
   1 uV of cmc moves the open-loop output common mode by tens of mV. A sweep
   point whose iteration fails restarts from a fresh operating point, which
   can land on the latched solution or fall back to a transient one in which
   the large inductors still hold a voltage. The final operating point sat
   50 mV under vcm or 738 to 818 mV above it, or the 0.5 mV sweep stayed
   above vcm. Both benches now close a unit-gain loop on cmc at dc only,
   through an inductor into a 1 F capacitor, so cmc sees only the cmfb's own
   network at the analysis frequencies. Its reference comes from the 5 mV
   open-loop sweep, which skips the points whose inductors hold a voltage,
   and a second pass moves it to the level of the first. The bench stops
   when the closed-loop point has not converged or lies outside the sweep's
   bracket, and the 5 mV check on the outputs is kept. ``signoff sim`` at tt
   with 8 samples measured every sample of both benches, with the same
   figures in two runs (``cmc_offset_mv`` 1.33 to 12.40 for ``ota1_ac`` and
   0.94 to 5.43 for ``ota2_ac``). At the five corners without mismatch the
   figures agree with those of the earlier search within 0.002 dB and
   0.1 uV.

Boost threshold read on the p2 edge
   The modulator bench's characterisation of the second integrator stopped
   with "the supply current stays above half boost to the end of the step".
   At the lower idle current (51 uA) the ringing at the falling edge of p2
   reaches 109 uA, more than twice the idle, and the search takes that last
   sample as the boost peak, with nothing after it. The search skips the
   ringing after the rising edge only. It is not mended in this revision, so
   the modulator's rows were not measured by the bench.

Slew ratio on the slew bench
   On ``integ2_slew`` the present bias gives 24.82 V/us free and 10.30 V/us
   with both rectifier nodes held at their idle levels (tt, schematic), a
   ratio of 2.41 under the row's 2.5, with the tail peaking at 2.67 times its
   idle. The other corners give 2.32 (ss_hot), 2.78 (ss_cold), 2.04 (ff_hot)
   and 2.42 (ff_cold). The rectifier node needs about 10 ns to reach its boosted level and
   the tail peaks 12 ns after the rising edge of p2, when most of the
   transition is over. It is not mended in this revision.

Centring search on a latched solution
   In the failing mismatch samples of ``ota2_ac`` the sweep at the peak swing
   ends with the outputs at 1.74 and 1.53 V, the differential feedback
   saturated, the replica fully switched and ``boost`` at 0.73 V (tt, sample
   3, with the doubled subtractor copies above). The sweep starts 25 mV below
   the level found for the centred outputs, where the common mode of the
   swinging outputs is already at the rail, and the fully boosted bias then
   holds it there. The dead zone alone cut such draws from 7 to 2 of 13 in
   the open-loop network. It is not mended in this revision.

Common-mode search landing off its bracket
   In the CI run of commit 2fc75d1, ``ota1_ac`` at ff_cold and in one of the
   8 mismatch samples stopped because the closed loop's level lay below the
   bracket of the coarse sweep. A copy of the deck printed the state there:
   at the peak swing the coarse sweep had bracketed 0.6866 to 0.6916 V, while
   the closed loop found 0.6816 V, the centre's own level, with both
   rectifier nodes at 0.578 V, so the coarse sweep had jumped branches and
   the level found was the idle one. The benches now judge the solution by
   the bias itself: the closed loop is taken when boost and x2 sit within
   20 mV of each other, and starts again from the bracket's upper end and
   middle when they do not. A level with one rectifier boosted is an error.

Modulator bench time-out in CI
   From a clean clone of commit 0085b1b, CI failed because the ``modulator``
   bench's transistor run at tt and ff_cold had not finished within the
   bench's 20-minute limit (tt had reached 28.9 of 29.8 us), while the other
   corners ended after 19 minutes. The five corners run side by side, each
   with three characterisation decks beside its transistor run, so about 20
   ngspice runs share the 8 cores. The bench's limit is now 40 minutes; the
   deck is unchanged.

Model and logic
---------------

Model agreement of 20 %FS from a latched output range
   The first characterisation took the first integrator's clip level from an
   open-loop sweep of the output target, which now and then landed on the
   amplifier's second, latched solution (an output of 0.02 V at an input of
   0.22 V). The clip level read 0.22 V and the model missed the transistors
   by 20 %FS. The reduction now drops every point whose output falls below
   an earlier one, and the model agrees within 0.05 %FS at tt.

Output range beyond the sweep at the fast corners
   The first CI run of the modulator and sndr benches failed at ff_cold and
   ff_hot, because the characterisation's open-loop sweep of the output
   target stopped at 1.7 V differential while the amplifiers at 1.98 V still
   had 40 dB there. The sweep now runs to 2.0 V, past the rails, and finds
   1.83 V and 1.76 V at ff_cold.

Slew of the adaptive bias not seen in the step bench
   The characterisation read the same slew rate (17.0 and 17.3 V/us at tt)
   with the boost port held and free, and no step doubled the supply current
   in the summing-node window that it reads. The boost threshold then takes
   a value above any step, so the model slews at the measured idle rate,
   which is the one the transistors showed. The cause was not established.

Every slack read 0.000
   The first timing script of the flow printed ``sta::worst_slack_cmd``,
   which is in seconds, with three decimals, so every slack read 0.000 and
   met its row whatever the design did. The script now uses ``worst_slack``
   with ``-max`` and ``-min``, which returns ns.

Near-tie offsets in the logic bench
   Offsets within about 3 uV of the midpoint between two codes chose the
   farther code, which leaves up to 6 uV more than the best code. That is
   the sinc2 error of the ideal loop, and the bench accepts a code up to
   10 uV beyond the best residual.

Offset drift read low after start-up
   With 6 settling cycles the drift at code 0 read 20 to 50 uV low for about
   four more cycles, because the first integrator was still settling, and
   every trim weight is read against code 0. The calibration bench waits 10
   cycles.

Calibration bench run time on the extracted core
   The offset deck's form took 165 CPU s a sample on the extracted core, at
   about 1.6 CPU s a clock cycle. The calibration bench reads seven codes in
   4-cycle segments, every cycle read, in 66 to 72 s. Its weights then differ
   from the 17-cycle deck's by up to 37 uV, because the two-cycle drift at a
   fixed code scatters by 30 to 80 uV with the level where x1 sits; this is
   not mended, and the row keeps 0.5 mV of margin. For CI time the segments
   were then cut to 2 cycles, 49 CPU s a sample against 105 s at 4 cycles
   under the same load; on two samples at tt the weights moved by up to
   60 uV and the residual by 3 uV (0.2125 against 0.2122 mV).

Layout
------

First integrator's common mode 57 mV high in p1
   On the extracted ``ota1`` the modulator at ff_hot held the first
   integrator's output common mode 57 mV above vcm through p1, against 3 mV on
   the schematic, and start-up failed at ff_cold and ff_hot. The ``cmc`` spine
   ran beside the p2 spine, which coupled 6.2 fF of p2 into a node that only
   the two 100 fF sense capacitors hold. The clock tracks now run at the top
   of their channels between two supply tracks, with the clock spines on one
   side and ``cmc`` on the other behind a vdd spine. This leaves 0.5 fF from
   ``cmc`` to the clocks, most of it inside the two p2 switches on ``cmc``,
   and the modulator starts in 3 cycles at ff_hot with the common mode 7 to
   13 mV above vcm in p1.

Device generator offset
   With the lower gate contacts turned off, the transistor generator centres
   the cell's bounding box, so the diffusion sits 0.155 um (NMOS) or 0.18 um
   (PMOS) below the cell origin. Straps placed from the origin missed the
   0.5 um switches and gave 116 metal1 spacing errors. The origin is now
   raised by those amounts.

MIM plates too close to metal3
   Magic requires 1.34 um between a MIM plate and unrelated metal3, and a
   1.0 um gap between neighbouring capacitors broke that in 54 places. The
   gaps are now 1.6 um, with 2 um between the capacitor channel and the
   plates.

Metal3 notches at the risers
   Risers of 0.3 um between 0.5 um via pads left short notches where a strap
   and its track came close, which both decks flagged as metal3 spacing
   errors. The risers are now as wide as the pads.

Magic's exit status
   Magic in batch mode exits 0 after an error in its script, so ``make
   layout`` would have passed a broken build. The script now catches the
   error, prints it and exits with 1.

Adaptive bias of the first amplifier
------------------------------------

Adaptive bias that does not boost
   With the bias free and with both rectifier nodes held at their idle levels,
   the same full-scale steps slew alike: ``integ1_slew`` at tt gives 16.84 and
   17.02 V/us on the schematic (ratio 0.99) and 15.02 and 15.20 V/us on the
   extracted core, ``integ2_slew`` 16.43 and 16.28 V/us. The tail current
   peaks at 1.33 times its idle (1.24 extracted, 1.04 in ota2). During a step
   boost rises only from 0.46 to 0.58 V (tt, schematic), which leaves the tail
   mirrors in weak inversion next to the fixed 20 uA tail. The
   characterisation therefore finds no step that boosts and stops with an
   error. The rows ``slew_boost_ota1`` and ``slew_boost_ota2`` ask for a slew
   ratio of at least 2.5.

Rectifier nodes that remember the last step
   At the end of the hold after each step of the alternating train one
   rectifier diode carries 0.58 nA against its idle 20.2 nA and the other
   32 nA (``integ1_step``, tt, schematic), so ``rectifier_release`` is 0.029.
   On the extracted core it is 2.07, and 2.06 in ``integ2_step``. The summed
   supply current hides it (release ratio 1.001). The step that follows the
   train settles in 51.6 ns against 44.6 ns for the step after a stretched
   one (tt, schematic), and in 69.1 ns against 61.4 ns at ss_hot (65.5 and
   60.3 ns on the extracted core). The rows ``rectifier_release_ota1`` and
   ``rectifier_release_ota2`` hold each diode within 0.9 to 1.1 of idle.

Boost arriving after the step
   The first ``ota1`` raised its slew by only 1.12 times at tt. This was
   read on the stretched steps of a copy of the ``integ1_step`` deck, once
   with the bias working and once with ``boost`` and ``x2`` held at their
   balanced-run levels. Each rectifier node carried the gates of about
   100 um2 of L = 1 um mirrors and got at most 1.4 uA, so ``boost`` rose by
   0.12 V over the first 30 ns, after most of the step. The rectifier is now
   a unit of W/L = 2/0.5 um, and every boost mirror is made of such units (12
   into the tail, 6 into each sink from each rectifier, 2 into the load-boost
   diode). The subtractor mirrors give twice the replica current, so the
   direct rectifier current of a full switch is about 5 uA. The same copies
   then give 3.37 at tt and 3.0 to 3.15 at the other corners.

Rectifier nodes holding the last step
   With no idle current of their own, the diodes carried 0.08 uA in the
   balanced run at tt. After a full-scale step the node that was switched off
   sat near 0.22 V and took hundreds of ns to come back, and the diode
   currents read 0.03 to 1.7 times idle at the end of the next p1. Each node
   is now held by an NMOS follower whose gate sits one follower above a copy
   of the rectifier diode. The follower feeds about 0.35 uA at idle, turns off
   as its node boosts, and clamps the node that is switched off. Every diode
   current is within 0.99 to 1.01 of idle at the end of each p1 at the five
   corners, steps that follow an opposite one included.

Nulling resistor against settling and the boosted margin
   With Cc at 0.89 pF and a 5.5 kOhm nulling resistor (l = 22 um),
   ``integ1_step`` settled in 65.5 ns at tt and the idle margin in p1 was 55.5
   degrees. At l = 30 um settling fell to 46.7 ns, but the full-boost margin
   in p1 fell to 48.0 degrees, with the crossing at 121 MHz. Raising Cc to
   1.02 pF at l = 30 um left that margin at 49.5 degrees. The resistor is now
   l = 28 um (61 ns, 63.6 and 52.1 degrees at tt). At ss_cold the full-boost
   margin in p1 is 47.1 degrees (crossing at 153 MHz), which is not mended.

Full-boost margin read at half the rectifier current
   ``integ1_loop`` forced 6 uA into the ``boost`` diode for its full-boost
   runs. In an operating point of the amplifier alone with the replica pair
   fully switched (0.3 V across its gates), the diode carries 8.0 uA at
   ss_cold and 12.5 uA at ff_cold in the compatibility mode that signoff
   runs, and 9.3, 6.8 and 12.1 uA at tt, ss_hot and ff_hot in ngspice's
   default mode. The bench read the margin at about half the real current
   at the fast corners. The
   replica's boost mirrors (a quarter unit each) close a positive loop whose
   gain is about 0.6 at ff and 0.38 at ss, which spreads the current. At
   12.5 uA the margin in p1 is 30.0 degrees at ss_cold (crossing 243 MHz)
   and 32.7 degrees at ff_cold, against 47.1 and 53.2 at 6 uA. The bench now
   forces 12.5 uA, the ff_cold figure, and ``pm_boost_ota1`` is not met
   with this amplifier.

Replica boost mirrors, Miller capacitor and nulling resistor against the slew
   Lengthening the replica's boost mirrors to l = 2 um narrows the
   full-switch current to 6.4 to 7.5 uA over the corners. With Cc at
   w = l = 23 um (1.07 pF) and the nulling resistor at l = 24 um, the
   copied ``integ1_loop`` at 7.5 uA gives at least 51.2 degrees at full
   boost (ss_cold) and 53.1 degrees idle (ff_hot). The slew ratio of
   ``integ1_slew`` then falls from 3.19 to 2.80 at ss_cold and from 3.05 to
   2.69 at ff_hot, so the change was not kept. The nulling resistor sets both
   ends: a smaller one lifts the full-boost margin at ss_cold, where the
   resistor is high and 1/gm2 at boost is low, and lowers the idle margin
   at ff_hot, where the resistor is low and 1/gm2 is high (l = 20 um: 61.2
   and 43.0 degrees). More sink units lower 1/gm2 at boost and pull the
   crossing up (10 units a side: 34.1 degrees at ss_cold).

Full-boost margin against the slew ratio
   With the replica's own tail boost, the full-switch current followed the
   loop gain of the subtractor and spread from 7 to 12.5 uA, and the 24
   tail units took gm1 at full boost to a p1 crossing of 243 MHz. The
   replica tail boost is removed, so a fully switched replica gives each
   rectifier twice its tail current, 9.8 to 10.5 uA over the corners from
   an operating point with 0.3 V across the replica's gates, and
   ``integ1_loop`` forces 11 uA. The tail, not the sinks, then sets the
   margin. ``signoff sim`` of ``integ1_slew`` and ``integ1_loop`` at ss_cold
   on the schematic gave, with a 5 uA replica tail and Rz at l = 28 um:
   6 tail units a side, slew ratio 3.64 and 40.8 degrees at full boost; 4
   units, 3.16 and 47.0 degrees; 3 units, 2.71 and 52.5 degrees. With 2.5 uA
   in the replica and 6 units the ratio was 2.22 at 59.5 degrees. The
   nulling resistor then moves the full-boost margin without the slew: with
   4 units, l = 24 um gives 58.5 degrees at ss_cold and 55.3 degrees idle at
   ff_hot, and l = 21 um gives 69.3 and 52.6. The amplifier keeps 4 units
   and l = 24 um.

Idle current of the first amplifier's subtractor
   With a 5 uA replica tail and pmos copies at twice the diodes, the
   subtractor of ``ota1`` drew 25 uA at idle, and ``integ1_step`` printed
   92 uA of idle supply at tt. A 2.5 uA replica tail with the source copies
   at four times and the sinking copies at one, and the 4x ratio in the nmos
   copies, gives the rectifier the same 9.9 to 10.8 uA at full switch for
   15 uA. A quarter unit more sink than source at balance lets the keep-alive
   follower set the idle rectifier current. On the schematic ``integ1_step``
   then prints 75.1 uA at tt (settle 44.7 ns, 51.9 ns at ff_hot),
   ``integ1_slew`` 3.02 at ff_hot, ``integ1_loop`` 60.9 degrees at full
   boost at ss_cold, and ``ota1_ac`` over 8 samples a cmc offset of 0.7 to
   10.5 mV. Without the dead zone the idle supply was 80.6 uA and the cmc
   offset reached 13.3 mV.

Rectifier release on the extracted core
   In the CI run of commit 2fc75d1, ``integ1_step`` on the extracted core
   read a rectifier release of 1.167 at ss_hot (0.989 on the schematic): the
   x2 diode still carried 11 to 17 % more than its idle current at the end of
   each hold of the alternating train. The drawn rectifier nodes carry about
   64 fF of wiring that the schematic leaves out, and at the idle current of
   about 0.2 uA the diode's transconductance discharges them slowly. The
   keep-alive source XNk0 is 1.5 um wide instead of 1 um, which gives
   0.975 at ss_hot (``signoff sim`` of ``integ1_step`` on the redrawn core)
   for 6 uA more idle supply. Twice the width gave 0.992 for 13 uA more.

Drawn core
----------

Summing-node spines beside switching nets
   The drawn ``ota1`` ran ``vip`` and ``vin`` up the sides on metal3 spines
   0.9 um from the spines of ``vop``, ``boost``, ``von`` and ``x2``, and the
   replica's boost mirrors sat beside the replica pair. The extracted core
   had 9.60 fF from ``vip`` to ``boost``, 9.65 fF from ``vin`` to ``x2`` and
   7.73 fF from each summing node to its output. In ``sc1`` the ``sumn`` bus
   lay beside the ``tpp`` bus (3.37 fF), and the Ci top-plate tracks ran
   0.3 um from the Cs bottom-plate tracks of the next column (2.27 fF to
   ``bp_p`` and ``bp_n``). The summing nodes of ``ota1`` now leave through
   the bottom edge from the top tracks of the pair's channel, each between
   two vss tracks, and the replica's boost mirrors sit in the tail row. In
   ``sc1`` vss buses lie beside the summing-node buses, vss metal4 screens
   run between the columns, and vss metal3 patches lie where a top-plate
   track crosses a summing-node bus and where a switch's summing-node wire
   passes the ``tpp``, ``tpn`` and ``vcmi`` buses. ``signoff sim signoff/dsmon.toml couplings`` gives
   0.20 fF (``vin`` to ``a1``) and 0.45 fF (``sumn`` to ``p2b``, the gate of
   its own top-plate switch), and ``integ1_step`` at tt gives a
   ``settle_tail_mv`` of 0.0024 on the extracted core.

Unequal tail coupling of the input pair
   The first redraw gave 5.30 fF from ``vip`` to ``tail`` and 3.96 fF from
   ``vin``. The tail track ran to a spine on the left past the replica's
   gate riser and the ``vip`` drop, and in the ABBA row every gate riser of
   the outer pieces stood beside a tail riser of the inner ones. Metal4 gate
   risers gave 4.54 and 3.80 fF. The tail now comes straight down from the
   fixed tail's drain riser, and each gate riser of the pair sits between its
   own source and drain risers (4.24 and 3.93 fF). The rest comes from the
   order of the two summing-node tracks, which is not mended.

Wider plate track gap in sc1
   Raising the gap between the plate tracks of a column from 0.5 to 1.2 um
   lowered ``outp`` to ``outn`` from 23.7 to 18.4 fF and ``sump`` to
   ``sumn`` from 15.4 to 10.4 fF, and ``integ1_step`` on the extracted core
   went from 74.9 to 74.4 ns at tt and from 76.5 to 76.0 ns at ff_hot. It
   cost 9.8 um of width, so it was not kept.

Order of the boost spines
   With the ``boost`` and ``x2`` spines outermost, ``vop`` to ``boost`` fell
   from 12.0 to 4.5 fF, but the longer tracks raised the wiring of ``boost``
   from 64.9 to 66.9 fF. ``integ1_step`` at tt gave 75.6 ns against 74.9 ns
   and ``integ1_slew`` a ratio of 2.96 against 3.04 (extracted core). With
   them innermost the wiring fell to 61.6 fF, but 6.1 fF of it went to
   ``a1`` (75.9 ns, 2.98). Both orders were dropped.

Extracted settling margin
   On the extracted core ``integ1_step`` settles in 74.9 ns at tt and
   76.5 ns at ff_hot (69.2 ns at ss_hot), against 60.9 ns on the schematic at
   tt. Copies of the deck at tt with classes of extracted capacitors removed
   (74.7 ns with all of them) gave 66.7 ns without those of ``ota1`` and
   66.7 ns without those of ``sc1``. Within ``sc1``, the wiring of ``outp``
   and ``outn`` is worth 4.0 ns, and all of its wiring but the plate fringes
   5.2 ns. Within ``ota1``, ``boost`` and ``x2`` are worth
   1.9 ns, ``a1`` and ``a2`` (with 39.5 fF of Miller capacitor fringe a side)
   2.1 ns and ``vop`` and ``von`` 1.1 ns. This is not mended.

Extracted settling of the redesigned core
   Drawn to the schematic with four tail boost units a side and no replica
   tail boost, the extracted core settles ``integ1_step`` in 52.3 ns at tt
   against 26.6 ns on the schematic (``signoff sim`` with and without
   ``--schematic``). The extracted step overshoots by about 6 mV 30 to 40 ns
   after the rising edge of p2 and leaves the 2.5 mV band late, where the
   schematic overshoots by 1.4 mV. Copies of the tt deck gave 47.3 ns without
   the extracted capacitors of ``ota1``, 30.5 ns without those of ``sc1`` and
   32.6 ns without only those of ``sc1`` on ``outp`` and ``outn``. These hold
   94 fF of Ci plate fringe to each summing node, 43 fF to vss and 24 fF
   between the outputs. The smaller tail boost lowered the wiring of
   ``boost`` from 64.9 to 59.7 fF and of ``x2`` from 66.4 to 61.2 fF. The
   load on the outputs of ``sc1`` is not mended.

Extracted settling with the 4x subtractor
   Drawn to the schematic with the 2.5 uA replica, the 4x subtractor copies
   and the quarter-unit sinks, the extracted core settles ``integ1_step`` in
   57.5 ns at tt and 59.4 ns at ff_hot against 44.7 and 51.9 ns on the
   schematic, and ``integ1_slew`` gives 2.89 at ff_hot against 3.02. The
   four-finger copies and the two added sinks widen the rectifier row to
   93 um and raise the wiring of ``boost`` from 59.7 to 63.7 fF and of
   ``x2`` from 61.2 to 65.4 fF. Copies of the extracted tt deck gave 53.5 ns
   without the extracted capacitors of ``ota1`` and 40.2 ns without those of
   ``sc1``, so the load on the outputs of ``sc1`` still sets most of the
   difference. This is not mended.

Adaptive bias of the second amplifier
-------------------------------------

Boost arriving after the slew
   In the second integrator's step network at tt the slew of ``x2`` on a
   full-scale step was 24.7 V/us with the bias working and 24.7 V/us with
   ``boost`` and ``x2`` held at their balanced-run levels. The rectifier node
   carried about 400 fF of mirror gates at L = 1 um and sat in weak inversion,
   and the 1.25 uA replica took about 20 ns to lift it, after the slew had
   ended. The boost mirrors are now short (L = 0.5 um) beside a small diode,
   the replica carries 4.1 uA, and each node idles at a keep-alive current,
   so the diode current rises within about 5 ns.

Rectifier node pulled to vss on the losing side
   After a full-scale step the node on the losing side ended the next hold at
   0.30 of its idle current (``x2`` at 8.8 nA against 29.8 nA, tt). The
   subtractor's NMOS copy pulls that node to vss while the other side is
   boosted, and only nanoamperes recharge it. A source follower from a
   two-device stack that copies the diode now holds each node near its idle
   level and supplies its 0.14 uA idle current, with a PMOS limit of about
   1.4 uA for a node held at vss.

Replica current too low for the boost
   With the replica tail cut to 1.4 uA and 15 uA sinks the slew ratio fell to
   1.9 at tt. The replica current is what charges the rectifier nodes, so the
   tail was set back to 4.1 uA and the saving was found in the sinks and the
   keep-alive current instead.

Settling tail from a one-sided sink boost
   With ``boost`` driving only the sink of ``von`` and ``x2`` only that of
   ``vop``, ``integ2_step`` settled in 81.0 ns at tt. The unequal sinks need a
   differential first-stage output, an input-referred offset that decays with
   the rectifier, and it kept the error near 1 mV from 60 to 80 ns. Each output
   now has a sink from both rectifiers, and settle is 49.7 ns at tt.

Mirror ratios from the kit's width bins
   From the 5 uA reference (w = 5 um, nf = 4, L = 2 um) a device of
   w = 20 um, nf = 16 carries 30 uA, not 20 uA, and w = 15 um, nf = 12 carries
   22.6 uA. At L = 0.5 um a w = 6 um, nf = 6 device stops ngspice's parameter
   check. Mirrors from ``ibias`` are now repeated reference units, and the
   other ratios are set from simulated currents. The first cut of ``XMcm``
   (w = 3 um, nf = 2) carried 1 uA too much and put ``cmc`` 26.4 mV from its
   refresh level at tt (``ota2_ac``). It is now w = 2.2 um with one finger.

Full-boost operating point with replica feedback
   With the rectifiers fed back into the replica tail at a loop gain of 0.5, a
   fully switched replica gave the rectifier 8 uA. Forced into ``boost`` in
   ``integ2_loop`` this boosted the sinks past what the output PMOS can
   supply, and the cmc search failed at tt and ss_hot. At a loop gain of 0.3
   (5.8 uA) the search still failed at ff_hot and ff_cold, and the
   common-mode margin in p1 at full boost was 40.1 degrees at tt. The replica
   tail now has no feedback, so a fully switched replica gives 4.3 uA. The
   transient peak of the rectifier current was about 4 uA in every case, so
   the slew hardly moved.

Load boost at half of what the tail needs
   The load-boost PMOS were w = 5 um, nf = 5 against a w = 2 um, nf = 2
   diode, meant as 2.5 times, but they carried 1.28 times its current. At full
   boost the cmc device then had to supply most of the boosted load current,
   which put the common-mode loop's crossing near 0.5 MHz with 30.7 degrees at
   ff_hot. Each load boost is now two copies of the diode's own geometry.

Sinks of 10 uA
   Two reference units a side brought the supply current of the step bench's
   balanced run to 42 uA at tt, but ``integ2_step`` settled in 73.8 ns and
   the common-mode margin fell to 46.0 degrees, too little for the slow
   corners. The sinks are three units (15 uA).

Release ratio and cmc search under mismatch
   With eight mismatch samples at tt, ``integ2_step`` gave release ratios of
   0.993 to 1.163 (sample 6 over the row's 1.1), and ``ota2_ac`` found no
   centring cmc level in two samples (outputs 741 and 818 mV from vcm). The
   subtractor's mismatch (PMOS at w = 2 um, l = 1 um and NMOS at
   w = 1 um, l = 1 um, about 0.3 uA of imbalance) is twice the 0.14 uA
   keep-alive current, so one rectifier can idle several times higher, and
   that current is mirrored about 15 times into the tail, loads and sinks.
   This revision does not mend it. Larger subtractor devices, or a keep-alive
   current above the imbalance with the mirror ratios cut to match, are the
   next step.

Dead zone in the subtractor
   The subtractor devices were enlarged (PMOS w = 3 um, l = 1.5 um, NMOS
   w = 2 um, l = 2 um) and the NMOS copies made 1.4 times their diodes, so
   that each rectifier node sits 0.8 uA below balance and only its follower
   holds it. Over 13 mismatch draws at tt in the open-loop p2 network of
   ``ota2_ac`` the idle rectifier currents spread from 41 to 234 nA, against
   13 to 628 nA for the present cell. The larger gates on ``r1`` and ``r2``
   and the lower idle level of the rectifier nodes slowed the boost, and
   ``integ2_slew`` fell to 1.86 at tt. The change was not kept.

Subtractor copies at twice the replica
   With the dead zone above, the PMOS copies into the rectifier nodes were
   doubled (w = 6 um, nf = 2) and the NMOS copies set to 2.5 times their
   diodes. With the tail and sink boosts halved ``integ2_slew`` gave 2.21 at
   tt. With the tail boost back at w = 10 um, nf = 10 and the sink boosts at
   w = 6 um, nf = 6 it gave 2.59 at tt and 2.56 at ss_hot but 2.11 at
   ff_hot, and the idle supply of ``integ2_step`` rose from 51.0 to 54.5 uA
   at tt. ``ota2_ac`` still found no centring level in one of eight
   mismatch samples at tt. The change was not kept.

Release ratio under mismatch, remeasured
   With the balanced run of ``integ2_step`` taken to the first stretched
   step, the eight mismatch samples at tt give release ratios of 1.0000 to
   1.0004 on the present cell, so the spread of 0.993 to 1.163 recorded above
   came from rectifier nodes still settling in the balanced run. The idle
   supply still spreads from 48.3 to 59.6 uA over the same samples, and
   ``ota2_ac`` still finds no centring level in samples 2 and 3.

Second amplifier's boost arriving late
   With a 1:1 subtractor the rectifier node of ``ota2`` took about 10 ns to
   reach its boosted level, and ``integ2_slew`` read 2.04 to 2.42 at four
   corners. More sink units only added gate load (12 units a rectifier
   gave 2.34 at ff_hot against 2.45 with 8), and boost mirrors at
   L = 0.25 um alone gave 2.46. A 3x subtractor charges the node with three
   times the replica current (9.2 to 10.0 uA at full switch), and at
   L = 0.25 um it gives 2.95 at ff_hot and 3.35 to 3.67 at the other
   corners (``signoff sim`` on the schematic). Its nmos copies take the 3x
   ratio and the sinking branch's pmos stays 1:1, and the idle sinks are
   two units instead of three, which brings the idle supply of the second
   integrator to 47.7 to 51.7 uA against 59.7 uA before the redesign at tt.
   The whole load current on the cmc device raised the common-mode crossing
   (pm_cm 44.7 degrees at ff_hot), so 50 fF on cmc lowers it again
   (50.4 degrees).

Common-mode offset of the second amplifier under mismatch
   With the 3x subtractor, ``ota2_ac`` over 8 samples at tt gave a cmc offset
   of up to 17.0 mV, and two samples did not centre (the level found lay
   below the coarse sweep's bracket). The subtractor's mismatch sets a
   standing current in both rectifiers, and the tail takes three units of it
   where the loads take two, so the cmfb makes up the rest. Load boost
   mirrors at the full half of the tail boost made it worse (five samples did
   not centre), and subtractor pmos of twice the area left 16.2 mV and one
   sample that did not centre. A small extra nmos copy (w = 0.5 um,
   l = 2 um) on each rectifier node sinks about a quarter unit more than the
   pmos sources at balance, so the keep-alive follower, not the subtractor,
   sets the idle rectifier current. The 8 samples then give 2.1 to 8.1 mV,
   and ``integ2_slew`` 3.39 to 3.84 over the corners.
