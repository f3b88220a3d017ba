| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| first integrator settles to 0.5% of a full-scale step | at most 80 ns | 69.1 | ns | ss_hot | 69.1 | 69.1 | met on the schematic |
| first OTA supply current at the end of every hold phase after full-scale steps, over its idle current | at most 1.1 | 1.013 |  | ff_hot | 1.013 | 1.013 | met on the schematic |
| first OTA DC gain | at least 60 dB | 65.2 | dB | ss_hot | 65.2 | 65.2 | met |
| first integrator differential loop phase margin at idle bias | at least 50 deg | 63.4 | deg | ff_hot | 63.4 | 63.4 | met on the schematic |
| first integrator differential loop phase margin at full boost | at least 50 deg | 68.0 | deg | ss_cold | 68.0 | 68.0 | met on the schematic |
| first OTA common-mode loop phase margin | at least 45 deg | 57.4 | deg | ff_hot | 57.4 | 57.4 | met on the schematic |
| second OTA supply current at the end of every hold phase after full-scale steps, over its idle current | at most 1.1 | 1.013 |  | ff_hot | 1.013 | 1.013 | met on the schematic |
| second OTA DC gain | at least 60 dB | 65.5 | dB | ss_hot | 65.5 | 65.5 | met on the schematic |
| second integrator differential loop phase margin at idle bias | at least 50 deg | 60.7 | deg | ff_hot | 60.7 | 60.7 | met on the schematic |
| second integrator differential loop phase margin at full boost | at least 50 deg | 63.6 | deg | ff_hot | 63.6 | 63.6 | met on the schematic |
| second OTA common-mode loop phase margin | at least 45 deg | 60.1 | deg | ff_hot | 60.1 | 60.1 | met on the schematic |
| 128-cycle sinc2 average at +0.4 FS after 16 settling cycles, error from ideal, typical | at most 1 %FS (tt only) | 0.059 | %FS | tt | 0.059 | 0.059 | met on the schematic |
| 128-cycle sinc2 average at +0.4 FS after 16 settling cycles, error from ideal | at most 1 %FS | 0.107 | %FS | ss_hot | 0.107 | 0.107 | met on the schematic |
| clock cycles after the supply ramp until both integrators' output common modes stay within 50 mV of vcm | at most 16 cycles | 3 | cycles | tt | 3 | 3 | met on the schematic |
| supply power of the running modulator, bias currents included | at most 800 uW (tt only) | 379 | uW | tt | 379 | 379 | met on the schematic |
| supply power, stretch goal | at most 400 uW (tt only, stretch) | 379 | uW | tt | 379 | 379 | met on the schematic (stretch) |
| input-referred offset before trim, within the trim range of the low-capacitance corner (31 steps of 0.46 mV) | -14 to 14 mV (30 samples) | 4.72 | mV | tt_sample_7 | 4.72 | 4.72 | met on the schematic |
| model against transistors on the 128-cycle sinc2 average at +0.4 FS | at most 0.5 %FS | 0.21 | %FS | ss_cold | 0.21 | 0.21 | met on the schematic |
| peak SNDR in 19.5 kHz, model with each corner's parameters | at least 72 dB | 74.1 | dB | ss_hot | 74.1 | 74.1 | met on the schematic |
| peak SNDR, stretch goal | at least 80 dB (stretch) | 74.1 | dB | ss_hot | 74.1 | 74.1 | missed on the schematic (stretch) |
| magnitude of the input-referred offset after calibration, model with the mismatch run's offsets | at most 0.6 mV (30 samples) | 0.41 | mV | tt_sample_12 | 0.41 | 0.41 | met on the schematic |
| failed checks of the self-checking bench around the model | at most 0 (tt only) | 0 |  | tt | 0 | 0 | met on the schematic |
| output bits unknown after reset | at most 0 (tt only) | 0 |  | tt | 0 | 0 | met on the schematic |
| worst setup slack at the slow corner | at least 0 ns (tt only) | 151.2 | ns | tt | 151.2 | 151.2 | met on the schematic |
| worst hold slack at the slow corner | at least 0 ns (tt only) | 0.31 | ns | tt | 0.31 | 0.31 | met on the schematic |
| worst setup slack at the fast corner | at least 0 ns (tt only) | 176.4 | ns | tt | 176.4 | 176.4 | met on the schematic |
| worst hold slack at the fast corner | at least 0 ns (tt only) | 0.12 | ns | tt | 0.12 | 0.12 | met on the schematic |
| detailed-route violations | at most 0 (tt only) | 0 |  | tt | 0 | 0 | met on the schematic |
| antenna violations | at most 0 (tt only) | 0 |  | tt | 0 | 0 | met on the schematic |
| worst on-resistance of the integrator and trim switches over the levels that each passes | at most 1.3 kOhm | 1.14 | kOhm | ss_cold | 1.14 | 1.14 | met on the schematic |
| first amplifier's common-mode control level, where its outputs sit at vcm, from the level that the cmfb refreshes it to, worst of centred and peak-swing outputs | at most 20 mV | 10.1 | mV | ff_cold | 10.1 | 10.1 | met |
| second amplifier's common-mode control level, where its outputs sit at vcm, from the level that the cmfb refreshes it to, worst of centred and peak-swing outputs | at most 20 mV | 18.1 | mV | ff_hot | 18.1 | 18.1 | met on the schematic |
| input-referred offset change per trim code, signed: a positive code raises the offset | 0.46 to 0.55 mV | 0.4606 | mV | ff_cold | 0.4606 | 0.4606 | met on the schematic |
| in-band noise at the modulator input, an estimate from .noise of both integrators in their p2 networks, folded white noise and kT/C; the budget that leaves 72 dB with margin | at most 25 uV (stretch) | 32.8 | uV | ss_hot | 32.8 | 32.8 | missed on the schematic (stretch) |
| first amplifier's rectifier currents, boost and x2 diodes alike, at the end of the hold after every full-scale step over their idle currents from the balanced run, the one furthest from 1 | 0.9 to 1.1 | 1.042 |  | ss_hot | 1.042 | 1.042 | met on the schematic |
| second amplifier's rectifier currents at the end of the hold after every full-scale step over their idle currents, the one furthest from 1 | 0.9 to 1.1 | 0.962 |  | ff_hot | 0.962 | 0.962 | met on the schematic |
| first integrator's slew with the adaptive bias free over its slew with both rectifier outputs held at their idle levels, the same full-scale steps, the slower direction of each | at least 2.5 | 2.71 |  | ss_cold | 2.71 | 2.71 | met on the schematic |
| second integrator's slew with the adaptive bias free over its slew with both rectifier outputs held at their idle levels | at least 2.5 | 2.64 |  | ss_cold | 2.64 | 2.64 | met on the schematic |
| first amplifier's supply current after full-scale steps over its idle current, every mismatch sample: the replica pair and its small mirrors must not hold the bias in boost | at most 1.1 (8 samples) | 1.02 |  | tt_sample_3 | 1.02 | 1.02 | met on the schematic |
| second amplifier's supply current after full-scale steps over its idle current, every mismatch sample | at most 1.1 (8 samples) | 1.018 |  | tt_sample_5 | 1.018 | 1.018 | met on the schematic |
| first amplifier's common-mode control level from its refresh level, every mismatch sample | at most 20 mV (8 samples) | 12.4 | mV | tt_sample_2 | 12.4 | 12.4 | met |
| second amplifier's common-mode control level from its refresh level, every mismatch sample | at most 20 mV (8 samples) | 19.2 | mV | tt_sample_6 | 19.2 | 19.2 | met on the schematic |
| the trim sign bit's weight in the model's parameters, 32 steps of 0.46 to 0.55 mV, negative | at least -17.6 mV, at most -14.72 mV | -15.99 | mV | tt | -15.99 | -15.99 | met |
