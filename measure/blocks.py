"""Reductions of the block simulations into the parameters of the real-number model."""
import math

import numpy as np

from measure import wavefile
from measure.wavefile import WaveformError

# model parameters in the order of the file, each with its unit
PARAMETERS = {
    "gain1_db": "dB", "gain2_db": "dB", "beta1": "", "beta2": "",
    "bandwidth1_mhz": "MHz", "bandwidth2_mhz": "MHz", "phase_ns": "ns",
    "slew1_idle_v_us": "V/us", "slew1_boost_v_us": "V/us", "boost1_threshold_mv": "mV",
    "slew2_idle_v_us": "V/us", "slew2_boost_v_us": "V/us", "boost2_threshold_mv": "mV",
    "clip1_v": "V", "clip2_v": "V", "offset_mv": "mV",
    "trim0_mv": "mV", "trim1_mv": "mV", "trim2_mv": "mV", "trim3_mv": "mV", "trim4_mv": "mV", "trim5_mv": "mV",
    "noise_in_band_uv": "uV",
}

TRIM_CODES = (0, 1, 2, 4, 8, 16, -32)

# the ideal loop with the trim's nominal 0.5 mV steps, as the model takes it without a file
NOMINAL = {
    "gain1_db": 1000.0, "gain2_db": 1000.0, "beta1": 0.53, "beta2": 0.6,
    "bandwidth1_mhz": 1.0e9, "bandwidth2_mhz": 1.0e9, "phase_ns": 94.0,
    "slew1_idle_v_us": 1.0e9, "slew1_boost_v_us": 1.0e9, "boost1_threshold_mv": 0.0,
    "slew2_idle_v_us": 1.0e9, "slew2_boost_v_us": 1.0e9, "boost2_threshold_mv": 0.0,
    "clip1_v": 1.8, "clip2_v": 1.8, "offset_mv": 0.0,
    "trim0_mv": 0.5, "trim1_mv": 1.0, "trim2_mv": 2.0, "trim3_mv": 4.0, "trim4_mv": 8.0, "trim5_mv": -16.0,
    "noise_in_band_uv": 0.0,
}


def feedback_factor(loop_db, amplifier_db):
    """Loop gain over the amplifier's own gain, both at low frequency."""
    beta = 10 ** ((loop_db - amplifier_db) / 20)
    if not 0 < beta <= 1:
        raise ValueError(f"feedback factor {beta:.4g} from a loop gain of {loop_db:.4g} dB and an amplifier "
                         f"gain of {amplifier_db:.4g} dB is not between 0 and 1")
    return beta


def output_range(out_diff, in_diff, floor_db):
    """Output at which the incremental gain d(out)/d(in) of a sweep towards the rail first falls under floor_db.
    Points whose output is below one before it are left out: a DC sweep of the open-loop amplifier
    lands now and then on its second, latched solution, and the output never falls along the sweep."""
    out_diff = np.asarray(out_diff, dtype=float)
    in_diff = np.asarray(in_diff, dtype=float)
    if len(out_diff) < 3 or len(out_diff) != len(in_diff):
        raise WaveformError(f"output range: {len(out_diff)} outputs against {len(in_diff)} inputs")
    kept = out_diff >= np.maximum.accumulate(out_diff)
    out_diff, in_diff = out_diff[kept], in_diff[kept]
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = np.abs(np.diff(out_diff) / np.diff(in_diff))
    below = np.nonzero(~(gain >= 10 ** (floor_db / 20)))[0]
    if len(below) == 0:
        raise WaveformError(f"output range: the gain stays above {floor_db} dB up to {abs(out_diff[-1]):.4g} V, "
                            "so the sweep ends inside the range")
    if below[0] == 0:
        raise WaveformError(f"output range: the gain is under {floor_db} dB at the start of the sweep "
                            f"({abs(out_diff[0]):.4g} V)")
    return float(abs(out_diff[below[0]]))


def step_windows(time, difference, windows):
    """Each window with the sign of the output's move across it."""
    result = []
    for start, stop in windows:
        move = np.interp(stop, time, difference) - np.interp(start, time, difference)
        result.append((start, stop, 1 if move > 0 else -1))
    return result


def _last_crossing(time, signal, level, direction):
    """Last time the signal passes level in the direction of the step."""
    before = np.nonzero(direction * (signal - level) < 0)[0]
    if len(before) == 0:
        return time[0]
    index = before[-1]
    if index + 1 >= len(signal):
        raise WaveformError(f"the step does not pass {level:.4g} V before the end of its window")
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def transition_rate(time, signal, start, stop, direction):
    """Rate from 20 % to 80 % of the move from the start of the window to its end, in V/s; each level is
    taken where it is passed for the last time, after any kick against the step at the phase edge."""
    times, values = wavefile.interval(time, signal, start, stop, "slew window")
    move = values[-1] - values[0]
    if move * direction <= 0:
        raise WaveformError(f"the step at {start * 1e9:.1f} ns does not move in its direction")
    low = _last_crossing(times, values, values[0] + 0.2 * move, direction)
    high = _last_crossing(times, values, values[0] + 0.8 * move, direction)
    if high <= low:
        raise WaveformError(f"the step at {start * 1e9:.1f} ns passes 80 % before 20 %")
    return abs(0.6 * move) / (high - low)


def slew_rate(time, difference, steps):
    """Slowest direction's mean 20 to 80 % rate, in V/us, over steps of both directions."""
    by_direction = {1: [], -1: []}
    for start, stop, direction in steps:
        by_direction[direction].append(transition_rate(time, difference, start, stop, direction))
    if not by_direction[1] or not by_direction[-1]:
        raise WaveformError(f"slew: {len(by_direction[1])} rising and {len(by_direction[-1])} falling steps, "
                            "both directions are needed")
    return 1e-6 * min(float(np.mean(rates)) for rates in by_direction.values())


def boost_threshold(time, summing, tail_current, steps, idle_tail, edge):
    """Summing-node magnitude at which the tail current, falling back after a step, passes half its
    boost above idle; the median over the steps whose tail peaks at twice its idle. Both phase edges
    ring, so an edge time after the start and before the end of each step is left out."""
    levels = []
    for start, stop, _ in steps:
        times, current = wavefile.interval(time, np.abs(tail_current), start + edge, stop - edge, "boost window")
        peak = int(np.argmax(current))
        if current[peak] < 2 * idle_tail:
            continue
        half = idle_tail + 0.5 * (current[peak] - idle_tail)
        after = np.nonzero(current[peak:] < half)[0]
        if len(after) == 0:
            raise WaveformError(f"boost: the tail current stays above half boost to the end of the step "
                                f"at {start * 1e9:.1f} ns")
        index = peak + int(after[0])
        fraction = (half - current[index - 1]) / (current[index] - current[index - 1])
        instant = times[index - 1] + fraction * (times[index] - times[index - 1])
        levels.append(abs(float(np.interp(instant, time, summing))))
    if not levels:
        raise WaveformError(f"boost: no step raises the tail current to twice its idle {idle_tail * 1e6:.4g} uA, "
                            "so there is no boosted slew to characterise")
    return float(np.median(levels))


def trim_weights(offsets):
    """Input-referred offset at code 0 and the weight of each trim bit, from the offsets (mV) at codes 0,
    each positive bit alone and -32 (the sign bit alone)."""
    missing = [code for code in TRIM_CODES if code not in offsets]
    if missing:
        raise ValueError(f"trim: no offset at code{'s' if len(missing) > 1 else ''} "
                         f"{', '.join(f'{code:+d}' for code in missing)}")
    base = offsets[0]
    weights = [offsets[1 << bit] - base for bit in range(5)] + [offsets[-32] - base]
    return base, weights


def write_parameters(path, values):
    missing = [name for name in PARAMETERS if name not in values]
    extra = [name for name in values if name not in PARAMETERS]
    if missing or extra:
        raise ValueError(f"parameters missing: {missing}, unknown: {extra}")
    for name, value in values.items():
        if not math.isfinite(value):
            raise ValueError(f"parameter {name} is {value}")
    with open(path, "w") as handle:
        for name in PARAMETERS:
            handle.write(f"{name} {values[name]:.6g}\n")


def read_parameters(path):
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise WaveformError(f"{path}: cannot read parameter file ({error.strerror})") from None
    values = {}
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 or fields[0] not in PARAMETERS or fields[0] in values:
            raise WaveformError(f"{path}: line {number} is not a new parameter and its value: {line!r}")
        try:
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise WaveformError(f"{path}: line {number}: {fields[1]!r} is not a number") from None
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise WaveformError(f"{path}: no {', '.join(missing)}")
    return values
