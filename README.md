# libdsmon

libdsmon is a second-order, single-bit, fully differential switched-capacitor
delta-sigma modulator for on-die voltage and temperature monitors, on the
SKY130 PDK at 1.8 V. It samples at 5 MHz with an oversampling ratio of 128,
for a 19.5 kHz band and 72 dB of peak SNDR. Full scale is 0.5 V differential
about vcm = 0.9 V. Both integrators use two-stage Miller OTAs whose tail current
comes from a current-subtractor adaptive bias: they idle at a low current and
boost it only while the input pair is unbalanced.

```
             +---------------------+        +---------------------+
  inp ------>| integ1              |  x1p   | integ2              |  x2p   +-----------+
  inn ------>|  sc1 + trim + ota1  |------->|  sc2 + ota2         |------->| quantizer |---+--> bit
             |  Cs 1 pF, Ci 2 pF   |  x1n   |  Cs 0.25 pF, Ci 1 pF|  x2n   | StrongARM |   +--> bitb
  t0..t5 --->|  6-bit trim         |------->|                     |------->| + SR latch|   |
             +---------------------+        +---------------------+        +-----------+   |
                 ^ refp/refn by bit             ^ refp/refn by bit               ^ p1       |
                 |                              |                                |          |
  clk, cal ----> phases: p1 p2 p1d p2d, s1 z1, fbp fbn (gated by bit) <----------+----------+
```

The loop is the Boser-Wooley arrangement of two delaying integrators with the
one-bit DAC fed back to both:

| Stage | Update | Capacitors |
|---|---|---|
| First integrator | x1[n+1] = x1[n] + 0.5 (u[n] - v[n]) | Cs = 1 pF, Ci = 2 pF |
| Second integrator | x2[n+1] = x2[n] + 0.25 (x1[n] - v[n]) | Cs2 = 0.25 pF, Ci2 = 1 pF |
| Quantizer | v[n] = sign(x2[n]) | |

The trim array adds 0.5 mV of input-referred offset per step of its 6-bit
two's-complement code (t5 is the sign), and a positive code raises the offset.

## Cells

| Cell | Contents |
|---|---|
| ota1 | NMOS pair (64 um2 a side), lvt PMOS loads, PMOS second stage with 0.89 pF Miller Cc and nulling resistor, current-subtractor adaptive bias into the tail, the loads and both second-stage sinks, follower keep-alive on the rectifier nodes, switched-capacitor CMFB; 10 uA bias |
| sc1 | Cs and Ci as 250 fF MiM units, lvt transmission gates, DAC, calibration short, top-plate switches |
| trim | 8 fF unit array behind the top-plate switches of sc1; each bit's units are split between both top plates and driven in opposite senses |
| ota2, sc2 | the same topologies at about half the currents, Cs2 = 0.25 pF and Ci2 = 1 pF; ota2 has a 3x subtractor and shorter boost mirrors, because its rectifier nodes must move faster for its smaller load |
| quantizer | StrongARM latch, isolation inverters and NAND SR latch, evaluating in p1 |
| phases | non-overlapping clocks, delayed bottom-plate phases, gated DAC and calibration controls |

The adaptive bias idles at the fixed tail current and boosts only on the
imbalance of a replica of the input pair. The replica's output currents are
subtracted, rectified into two diodes (boost and x2), and mirrored into the
tail, into each first-stage load at a third to three eighths of the tail
boost, and into both second-stage sinks, so both outputs slew on boosted
current. The replica's tail carries no boost, so full boost is a fixed
multiple of the replica current at every corner (about 10 uA in each
rectifier of either amplifier), and the loop benches force that current for
the full-boost margins. A follower on each rectifier node feeds it a
keep-alive current at idle and clamps the node that is switched off, so
neither node keeps a memory of the last step.

The cells are SPICE subcircuits in `cells/`, on the PDK's devices, with the
reasons for their sizes beside the devices. Every cell is hand-written except
`trim`, which `cells/trim.py` types out from its table of bit slices. `levels/` holds
the netlists above them (integ1, integ2 and dsmon), which the benches include.
`benches/` holds the ngspice testbenches, and `measure/` the Python that reduces
their waveforms (sinc2 average, start-up count, supply power, settling,
release ratios and slew).

## Step and slew benches

`integ1_step` and `integ2_step` run each integrator in its own network (the
first with its phases, trim at code 0 and the second integrator as load, the
second with the quantizer) through 4 zero-step cycles and 12 alternating
full-scale steps. Two more steps have p2 stretched to about 1 us, so that each
settles against its own final value. The first follows the train directly,
while the rectifier nodes still hold the last step, and the second follows the
first. A balanced run with the bias free gives the idle levels. Each
rectifier's current is read from a bench transistor of one diode finger's size
whose gate and drain follow that rectifier node.

| Figure | Meaning |
|---|---|
| settle_ns | from the rising edge of p2 to within 0.5 % of full scale, the slower stretched step |
| settle_tail_mv | distance from the final value at twice settle_ns, the larger of the stretched steps |
| release_ratio | supply current at the end of each hold after a step over the idle current, the largest |
| rectifier_release | boost and x2 diode currents at the end of the hold after every step over their idle currents, the ratio furthest from 1 |
| idle_ua | the amplifier's idle supply current |
| cm_excursion_mv | largest distance of the output common mode from vcm over the steps |

The step benches print no boost ratio. The peak supply current was set by the
charging spikes at the phase edges whether the bias boosted or not, so the
slew benches' tail current stands for it.

`integ1_slew` and `integ2_slew` are command benches on the same networks. A
balanced run gives the idle levels of boost, x2 and the tail current. One
full-scale step up and one down are then run twice: with the bias free, and
with boost held at the port and x2 held inside a copy of the amplifier, both at
their idle levels. In every run the copy has a 0 V source between the main
pair's common source and net tail, which senses the tail current. The pair is found
by connectivity (gate on vip or vin, a terminal on tail), so the extracted
`ota1` is handled as well. The characterisation takes its idle slew, boosted
slew and boost threshold from the same runs, and stops with an error where a
step leaves the tail current under twice its idle.

| Figure | Meaning |
|---|---|
| slew_free_v_us, slew_held_v_us | mean slope from 20 % to 80 % of the step's final change, the slower direction |
| slew_boost_ratio | free over held |
| tail_peak_ratio | tail current at its peak during the steps over its idle value, the 5 ns after each p2 edge left out |
| tail_idle_ua, boost_idle_v, x2_idle_v | the balanced run's levels that the held run holds |

## Layout

The core of the first integrator, `ota1` and `sc1`, is drawn by
`layout/integ1.tcl`, a Magic script that places the PDK's device generators
and wires them on fixed tracks. `make layout` writes `build/layout/ota1.gds`
and `build/layout/sc1.gds`, and every row of both configurations runs on the
netlists that Magic extracts from them (capacitance only). The other cells
are schematics with estimated wire loads, and the levels keep theirs for the
wiring between cells.

| Cell | Size | Area |
|---|---|---|
| ota1 | 124.3 um x 129.6 um | 16,118 um2 |
| sc1 | 140.8 um x 150.9 um | 21,241 um2 |

In `ota1` the input pair is drawn ABBA from two-finger pieces with a dummy at
each end, and the replica pair sits beside it. Above the pair come the tail
mirrors with the replica's tail on one side of the fixed tail and a dummy on
the other, the second-stage sinks with their boost units, the rectifiers,
subtractor, keep-alive and CMFB switches, and then the PMOS rows of the subtractor and
boost loads and of the first-stage loads and output devices, so that the rows
that `boost` and `x2` reach lie together.
The first-stage loads and the CMFB diode sit side by side between dummies, the
boost loads are interleaved finger by finger, and the two output devices are
mirror images. Each row has its own substrate or well tap ring. The clock
tracks run at the top of their channels between two supply tracks, and the
clock spines sit on the right, while `cmc`, which only the CMFB capacitors
hold, has its spine on the left behind a vdd spine. The capacitors and
nulling resistors above the rows span 94 um. The rectifier and CMFB switch
row, which holds the four-finger subtractor sinks and the quarter-unit sinks
beside them, is 93 um of devices inside a 95 um tap ring, so it sets the width
of the cell.

The summing nodes `vip` and `vin` have no spines. They take the top tracks of
the pair's channel, each between two vss tracks, rise from their gates on
metal4 between each device's own source and drain risers, and leave through
the bottom edge on metal4 over the pair's end dummies, where their ports are.
The tail reaches the pair's channel straight down from the drain riser of the
fixed tail device.

In `sc1` the 24 units of Cs and Ci form a common-centroid array inside a ring
of 24 shorted dummy units, and the right half mirrors the left, so that the
plate nets of both sides see the same wiring. A vss metal4 screen runs
between each column's bottom-plate tracks and the next column's top-plate
tracks. Above the array the `sump` and `sumn` buses lie nearest the array with
a vss bus beside each. The top-plate tracks of `tpp` and `tpn` cross them over
vss metal3 patches, and the top-plate switches reach them on metal4 over vss
metal3 patches where they pass the `tpp`, `tpn` and `vcmi` buses.

The `couplings` bench reads the extracted netlists and prints, for each cell,
the largest capacitance from a summing node to a switching net and, apart, the
largest to the input devices' own terminals. The rows `summing_coupling_ota1`
and `summing_coupling_sc1` hold the first under 0.5 fF.

| Cell | Worst switching net | Own terminals |
|---|---|---|
| ota1 | 0.20 fF (vin to a1) | 4.24 fF (vip to tail) |
| sc1 | 0.45 fF (sumn to p2b, the gate of its own top-plate switch) | 2.36 fF (sump to tpp) |

The Miller capacitors (21 um square) extract with 39.5 fF of fringe a side.
The wiring of `boost` and `x2` extracts at 63.7 and 65.4 fF, most of it to
vss. On the extracted core `integ1_step` settles in 57.5 ns at tt and 59.4 ns
at ff_hot against 44.7 and 51.9 ns on the schematic, and `integ1_slew` gives
a slew ratio of 2.89 at ff_hot against 3.02 (schematic figures from Design
failures, Idle current of the first amplifier's subtractor). Most of the settling difference
comes from the extracted capacitance on the output nets of `sc1` (Design
failures, Drawn core). The areas come from
`signoff run signoff/integ1.toml --only drc,lvs`, the couplings from
`signoff sim signoff/dsmon.toml couplings`, and the fringe and the wiring of
the rectifier nodes from `signoff extract signoff/integ1.toml ota1`, all on
the drawn core as committed. The extracted step and slew figures come from
`signoff sim signoff/integ1.toml integ1_step` and
`signoff sim signoff/dsmon.toml integ1_slew --samples 0` at each corner named. `make layout-png`
draws the views below with KLayout.

![ota1](doc/ota1_layout.png) ![sc1](doc/sc1_layout.png)

## Model and calibration

`model/dsmon_model.sv` is a real-number SystemVerilog model of the modulator
with the ports that the chip's simulations see (input as real, clock, cal,
trim code and bit). It adds finite gain, settling and slew in the integrating
phase, output clipping, offset, the trim weights and sampled noise to the
loop equations, and `model/README.md` lists its parameters. The
`characterisation` bench measures them at each corner from the block benches,
on the extracted core, and writes the file that the model reads. The
modulator bench runs the model beside the transistors for
`model_agreement_pct_fs`, and the `sndr` bench sweeps the input level with
the model's noise on. Each of the three benches simulates its own
characterisation decks in its own run folder, `DSMON_JOBS` of them at a time
(3 unless set), and the modulator bench runs its transistor run beside them.

`rtl/dsmon_cal.sv` is the start-up calibration. After reset it holds cal
high, filters the bitstream with a sinc2 over 1,024 cycles for each trial
code, searches the six trim bits from the sign bit down, chooses between the
last code and its neighbour, and then releases cal with done high and the
code held. The code is held until the next reset. The calibrated offset is
the residual at the temperature and supply of the calibration, and it drifts
when the temperature moves afterwards. A code found at 27 C leaves more than
0.6 mV at 110 C on the mismatch samples with the largest offsets, so the
calibration is repeated, by a reset, after a large change of temperature. A
whole calibration takes 7,168 cycles (1.43 ms).

| Port | Direction | Meaning |
|---|---|---|
| clk | input | modulator clock |
| rst_n | input | asynchronous reset, active low |
| bitout | input | the modulator's bit |
| cal | output | input short, high during the search |
| trim[5:0] | output | two's-complement trim code, t5 the sign |
| done | output | high once the code is held |

`flow/run.sh` takes it through the PDK's stock OpenROAD flow on
sky130_fd_sc_hd and times the routed block at the slow and fast Liberty
corners with a 5 % derate. The `calibration_logic` bench checks it around the
model in Icarus over offsets across the trim range, with a reset test, and
the `calibration` bench runs it against the model with the offset and trim
weights that each mismatch sample gives on transistors.

## Results

The figures below come from the CI run of commit 5ee9259 from a clean clone
(`signoff run` of both configurations). Each is the worst over the five
corners (tt, ss_hot, ss_cold, ff_cold and ff_hot) or the mismatch samples of
its row, with the bench and where it fell. Transistor rows run on `ota1` and
`sc1` as Magic extracts them from the layout, with the other cells as
schematics. `doc/datasheet.rst`, which `make datasheet` built from the same
run, holds the full table, the error budget and the model's parameters at
each corner.

| Row | Limit | Worst figure | Bench, where |
|---|---|---|---|
| settle | at most 80 ns | 68.9 ns | integ1_step, ss_hot (dsmon and integ1) |
| release_ota1 | at most 1.1 | 0.999 | integ1_step, ss_cold |
| gain_ota1 | at least 60 dB | 66.7 dB | ota1_ac, ss_hot |
| pm_idle_ota1 | at least 50 deg | 52.8 deg | integ1_loop, ff_hot |
| pm_boost_ota1 | at least 50 deg | 58.7 deg | integ1_loop, ss_cold |
| pm_cm_ota1 | at least 45 deg | 65.0 deg | integ1_loop, ff_hot |
| release_ota2 | at most 1.1 | 1.001 | integ2_step, tt |
| gain_ota2 | at least 60 dB | 68.8 dB | ota2_ac, ff_hot |
| pm_idle_ota2 | at least 50 deg | 58.5 deg | integ2_loop, ff_hot |
| pm_boost_ota2 | at least 50 deg | 75.7 deg | integ2_loop, ff_hot |
| pm_cm_ota2 | at least 45 deg | 47.2 deg | integ2_loop, ff_hot |
| function_tt | at most 1 %FS | 0.107 %FS | modulator, tt |
| function | at most 1 %FS | 0.107 %FS | modulator, tt |
| startup | at most 16 cycles | 4 cycles | modulator, ss_cold |
| power | at most 800 uW, typical | 306.8 uW | modulator, tt |
| power_stretch | at most 400 uW, typical | 306.8 uW | modulator, tt |
| offset_untrimmed | within 14 mV, 30 samples | -4.14 to +4.09 mV | offset, tt |
| agreement | at most 0.5 %FS | 0.147 %FS | modulator with the model, ss_hot |
| sndr | at least 72 dB | 76.3 dB | sndr (model), ff_hot |
| sndr_stretch | at least 80 dB | 76.3 dB, open | sndr (model), ff_hot |
| offset_calibrated | at most 0.6 mV, 30 samples | 0.248 mV | calibration (transistors, logic and model), tt, at the calibration's own temperature and supply |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0 and 0 | calibration_logic (RTL) |
| flow_setup_slow, flow_hold_slow | at least 0 ns | 140.3 and 1.006 ns | calibration_flow (routed) |
| flow_setup_fast, flow_hold_fast | at least 0 ns | 146.9 and 0.199 ns | calibration_flow (routed) |
| flow_route, flow_antenna | no violation | 0 and 0 | calibration_flow (routed) |
| switch_ron (own) | at most 1.3 kOhm | 1.14 kOhm | switch_ron, ss_cold |
| cm_op_ota1, cm_op_ota2 (own) | at most 20 mV | 6.98 and 6.60 mV | ota1_ac, ff_cold, and ota2_ac, ss_hot |
| trim_step (own) | 0.46 to 0.55 mV | 0.463 to 0.545 mV | offset, ff_hot and ss_hot |
| noise_budget (own, stretch) | at most 25 uV | 32.8 uV, open | noise, ff_hot |
| slew_boost_ota1, slew_boost_ota2 (own) | at least 2.5 | 2.575 and 3.386 | integ1_slew and integ2_slew, ff_hot |
| rectifier_release_ota1, rectifier_release_ota2 (own) | 0.9 to 1.1 | 0.975 and 0.964 | integ1_step, ss_hot, and integ2_step, ff_hot |
| summing_coupling_ota1, summing_coupling_sc1 (own) | at most 0.5 fF | 0.20 and 0.45 fF | couplings (extracted netlists) |
| release_ota1_mismatch, release_ota2_mismatch (own) | at most 1.1, 8 samples | 1.004 and 1.002 | integ1_step and integ2_step, tt |
| cm_op_ota1_mismatch, cm_op_ota2_mismatch (own) | at most 20 mV, 8 samples | 16.9 and 8.1 mV | ota1_ac and ota2_ac, tt |
| model_sign_weight (own) | -17.6 to -14.72 mV | -16.13 mV | characterisation, tt |

The adaptive bias in the same run, with the idle supply of each amplifier
from the balanced run of its step bench (the amplifier's own supply, its
bias reference apart) and the tail current's peak during a full-scale step
over its idle value from the slew bench:

| Corner | ota1 idle | ota2 idle | ota1 slew ratio, tail peak | ota2 slew ratio, tail peak |
|---|---|---|---|---|
| tt | 81.4 uA | 45.4 uA | 2.72, 2.64 | 3.71, 4.00 |
| ss_hot | 80.4 uA | 44.9 uA | 2.68, 2.65 | 3.80, 4.07 |
| ss_cold | 77.9 uA | 45.6 uA | 2.78, 2.66 | 3.84, 4.31 |
| ff_cold | 83.2 uA | 46.0 uA | 2.68, 2.61 | 3.54, 3.81 |
| ff_hot | 87.4 uA | 45.5 uA | 2.57, 2.62 | 3.39, 3.71 |

Before the redesign `ota1` idled at 121 uA and `ota2` at 60 uA at tt, and the
modulator drew 383 uW at tt. The modulator's 306.8 uW misses the 300 uW that
the redesign aimed at; the subtractors, the keep-alive and the second-stage
sinks hold most of the idle current.

The five planted faults (the trim top plates on the summing nodes, the trim
sign bit on the wrong phase, an inverted calibration search, a unit
capacitor on the wrong plate net and a boost mirror gated from the wrong
replica diode) are each caught. What is still open is listed, with its
reason, in `signoff/pending`, which CI prints. The design reviews are kept in
`doc/design_review.rst`, the crossings of the operating ranges in
`doc/crossings.rst`, and the failures met on the way in `doc/failures.rst`.

## Running

The project needs ngspice, Magic, KLayout, Icarus Verilog, Python 3 with numpy, pytest and matplotlib, the SKY130 PDK
under `PDK_ROOT`, and `signoff`, the sign-off command of the machine, which
runs the benches at every corner and judges each figure against its limit.
Only a last line of SIGNOFF PASS from `signoff` is signed off. SIGNOFF OPEN
means that every failure is on the pending list.

| Command | Action |
|---|---|
| `make` | draws the layout, runs the modulator bench at the typical corner through `signoff sim` on the extracted core and prints its figures; it fails only when the run prints none |
| `make check` | runs the pytest tests, draws the layout, then runs `signoff run` on every configuration in `signoff/` side by side, prints `signoff/pending`, and fails on SIGNOFF FAIL or ERROR |
| `make layout` | draws `ota1` and `sc1` with Magic into `build/layout/` |
| `make layout-png` | draws the layout views in `doc/` from the GDS with KLayout |
| `make crossings` | runs each block's benches at the four crossings of the specification's ranges that the five corners leave out (outside CI, recorded in `doc/crossings.rst`) |
| `make plots` | runs the sndr and integ1_step benches at tt and draws `doc/sndr_sweep.png`, `doc/spectrum.png` and `doc/integ1_step.png` |
| `make records` | runs the calibration bench over 100 mismatch samples at tt, and the sndr bench on a record four times longer over 35 levels at every corner (outside CI, recorded in `doc/records.rst`) |
| `make datasheet` | writes `doc/datasheet.rst` from the signoff runs in `build/signoff/dsmon/` and `build/signoff/integ1/` (`RUN=` and `INTEG1_RUN=` name others), after drawing the three plots above from the first run; it fails, naming every missing figure or file, rather than leave a blank |

The CI run of commit ae2f609 from a clean clone, with an empty HOME, took
53 min on 8 cores (3,169 s, exit 0, SIGNOFF PASS for dsmon and integ1), against
the 30 min that CI aims at. The rows of the dsmon configuration took 2,909 s
and its faults 219 s, while the integ1 configuration ran beside them; the
modulator bench took 15 min at each corner. The datasheet that
`make datasheet` builds from that run differs from the committed one only in
its first line, which names the run: the runs of ae2f609 and 5ee9259 gave
the same figures. Every bench simulates its own decks, and the command benches run
up to `DSMON_JOBS` decks side by side (3 unless set).

`make ron` sweeps the on-resistance of every switch against the level it
passes at ss_cold and ss_hot and writes `doc/switch_ron.txt`. `.ci/run`
installs what CI needs and calls `make check`.
