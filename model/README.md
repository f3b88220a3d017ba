# Real-number model

`dsmon_model.sv` is a real-number SystemVerilog model of the modulator for
the chip's simulations. Each rising clock edge is one cycle of the loop in
differential volts (full scale 0.5 V):

    v[n]    = +0.5 V if x2[n] > 0, else -0.5 V
    x1[n+1] = x1[n] + 0.5  (u[n] + offset + trim + noise - v[n])
    x2[n+1] = x2[n] + 0.25 (x1[n] - v[n])

`bitout` takes the sign of x2[n] on the edge and holds it for the cycle, as
the quantizer and its SR latch do. The input u is inp - inn, or 0 while cal
is high.

Each integrator departs from the ideal update as in the behavioural models
of "Behavioral modeling of switched-capacitor sigma-delta modulators"
(Malcovati et al., IEEE Transactions on Circuits and Systems I, 2003):

1. Finite amplifier gain A gives a leak of g/A of the state (g is 0.5 or
   0.25) and moves 1/(1 + 1/(A β)) of the step.
2. The step settles in a phase of phase_ns with the time constant of the
   loop crossing. Where its initial slope exceeds the slew rate, the
   amplifier slews first and settles linearly for the rest of the phase.
3. The slew rate is the boosted one when β times the step (the initial
   summing-node error) exceeds the adaptive bias's threshold, and the idle
   one below it.
4. The output clips at the amplifier's output range.

The trim adds the weight of every set bit of `trim`, so a positive code
raises the offset and t5 carries a negative weight. The noise is a sample a
cycle from `$dist_normal`, white, with the in-band rms of the noise estimate
(its rms per sample is the in-band figure times √128).

## Ports

| Port | Direction | Type | Meaning |
|---|---|---|---|
| inp, inn | input | real | input in volts, about vcm = 0.9 V |
| clk | input | logic | 5 MHz clock, one cycle per rising edge |
| cal | input | logic | input shorted while high |
| trim | input | logic [5:0] | trim code t5..t0, two's complement |
| bitout | output | logic | 1 when x2 was positive, updated on the rising clock edge |

## Parameters

The model reads its parameters at time 0 from a file of `name value` lines
named by the plusarg `+dsmon_params=FILE`. A file must give every parameter
below, once each. An unknown name, a missing one, a line that is not a name
and a number, or a value out of range stops the simulation with `$fatal`.
Without the plusarg the model says so and uses the nominal column, which is
the ideal loop with the nominal trim.

| Name | Unit | Nominal | Meaning |
|---|---|---|---|
| gain1_db, gain2_db | dB | 1000 | amplifier DC gain, outputs centred |
| beta1, beta2 | | 0.53, 0.6 | feedback factor in the integrating phase |
| bandwidth1_mhz, bandwidth2_mhz | MHz | 1e9 | loop crossing in the integrating phase at idle, the first-order bandwidth |
| phase_ns | ns | 94 | length of the integrating phase p2 |
| slew1_idle_v_us, slew2_idle_v_us | V/µs | 1e9 | differential slew rate at idle bias |
| slew1_boost_v_us, slew2_boost_v_us | V/µs | 1e9 | differential slew rate at full boost |
| boost1_threshold_mv, boost2_threshold_mv | mV | 0 | summing-node differential at which the tail current, falling back after a step, is half boosted, from the steps whose tail current peaks at twice its idle or more; the characterisation stops with an error where a step does not boost that far |
| clip1_v, clip2_v | V | 1.8 | differential output range of each integrator |
| offset_mv | mV | 0 | input-referred offset at trim code 0 |
| trim0_mv to trim4_mv | mV | 0.5 × 2^k | offset added by trim bit k |
| trim5_mv | mV | -16 | offset added by the sign bit t5 |
| noise_in_band_uv | µV | 0 | input-referred in-band noise (an estimate from .noise and kT/C) |

`+dsmon_seed=N` sets the seed of the noise generator (1 by default), and
`+dsmon_noise=0` turns the noise off.

## Characterisation

The `characterisation` bench (`benches/characterise.py`) writes
`dsmon_params.txt` in its run folder at each corner and prints every
parameter. It runs the project's decks with a few lines changed, through the
corner's models and netlist:

| Parameters | Deck | Change |
|---|---|---|
| gain, clip | ota1_ac, ota2_ac | a DC sweep of the output target past the peak swing; the range ends where the incremental gain falls to 40 dB |
| bandwidth, beta | integ1_loop, integ2_loop | the p2 network at idle only; β is the loop gain at 1 kHz over the amplifier gain |
| slew, threshold, phase_ns | integ1_slew, integ2_slew | the slew benches' decks: a balanced run for the idle levels, a run with both rectifier nodes (boost and x2) held at those levels (idle slew), and a free run (boosted slew and threshold); the slew rate is the slower direction's rate from 20 % to 80 % of the step |
| offset, trim | offset | codes 0, +1, +2, +4, +8, +16 and -32, each bit alone |
| noise | noise | unchanged, reduced by `measure.noise` |

The modulator bench runs the same characterisation, then the model with
noise off at +0.4 FS over the 144 cycles of the transistor run, and prints
model_agreement_pct_fs, the difference of the two 128-cycle sinc2 averages.

`make model` compiles the model with its DC testbench (`dsmon_dc_tb.sv`)
into `build/model/`. `verilator --lint-only model/dsmon_model.sv` passes.
With `-Wall` it reports `seed` as unused, because it does not count the
argument of `$dist_normal`.
