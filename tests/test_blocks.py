import numpy as np
import pytest

from measure import blocks
from measure.wavefile import WaveformError


def test_feedback_factor():
    assert blocks.feedback_factor(67.0, 73.0) == pytest.approx(10 ** (-6 / 20))
    with pytest.raises(ValueError, match="not between 0 and 1"):
        blocks.feedback_factor(75.0, 73.0)


def amplifier_sweep(limit, gain=3000.0):
    # a tanh output stage: the incremental gain is gain at the centre and falls as the output nears limit
    inputs = np.linspace(0.6 / gain, 5 * limit / gain, 400)
    return limit * np.tanh(gain * inputs / limit), inputs


def test_output_range_known_answer():
    outputs, inputs = amplifier_sweep(1.2)
    # d(out)/d(in) = gain (1 - (out/limit)^2) reaches 100 at out = limit sqrt(1 - 100/3000)
    assert blocks.output_range(outputs, inputs, 40) == pytest.approx(1.2 * np.sqrt(1 - 1 / 30), abs=0.01)
    assert blocks.output_range(outputs, inputs, 20) > blocks.output_range(outputs, inputs, 40)


def test_output_range_skips_latched_points():
    outputs, inputs = amplifier_sweep(1.2)
    expected = blocks.output_range(outputs, inputs, 40)
    outputs[[40, 41, 90]] = [0.02, 0.05, 0.07]
    inputs[[40, 41, 90]] = [0.22, 0.2, 0.33]
    assert blocks.output_range(outputs, inputs, 40) == expected


def test_output_range_needs_both_ends():
    outputs, inputs = amplifier_sweep(1.2)
    with pytest.raises(WaveformError, match="ends inside the range"):
        blocks.output_range(outputs[:50], inputs[:50], 40)
    with pytest.raises(WaveformError, match="start of the sweep"):
        blocks.output_range(outputs[-50:], inputs[-50:], 40)
    with pytest.raises(WaveformError, match="outputs against"):
        blocks.output_range(outputs, inputs[:-1], 40)


def ramp_steps(rates, kick=0.1):
    """Alternating steps of 0.5 V, each ramping at its rate from the start of a 100 ns window and kicked
    against its direction 0.5 ns later."""
    time = np.arange(0, 100e-9 * len(rates) + 1e-9, 0.1e-9)
    level = np.zeros_like(time)
    value, windows = 0.0, []
    for k, rate in enumerate(rates):
        start, target = 100e-9 * k, 0.5 if k % 2 == 0 else 0.0
        direction = np.sign(target - value)
        elapsed = time - start
        inside = (elapsed >= 0) & (elapsed < 100e-9)
        ramp = np.minimum(rate * elapsed[inside], 0.5)
        late = np.clip(elapsed[inside] - 0.5e-9, 0, None)
        kicked = np.where(elapsed[inside] >= 0.5e-9, kick * np.exp(-late / 0.2e-9), 0)
        level[inside] = value + direction * (ramp - kicked)
        value = target
        windows.append((start, start + 99e-9))
    return time, level, windows


@pytest.mark.parametrize("rising, falling", [(40e6, 90e6), (90e6, 40e6)])
def test_slew_rate_takes_the_slower_direction(rising, falling):
    time, level, windows = ramp_steps([rising, falling, rising, falling])
    steps = blocks.step_windows(time, level, windows)
    assert [direction for _, _, direction in steps] == [1, -1, 1, -1]
    # the kick has decayed to under 1 uV by the 20 % level of the slower steps
    assert blocks.slew_rate(time, level, steps) == pytest.approx(40, rel=1e-3)


def test_transition_rate_of_an_exponential():
    time = np.linspace(0, 100e-9, 10001)
    level = 0.5 * (1 - np.exp(-time / 10e-9))
    # 20 % to 80 % of an exponential takes tau ln 4
    expected = 0.6 * 0.5 * (1 - np.exp(-10)) / (10e-9 * np.log(4))
    assert blocks.transition_rate(time, level, 0, 100e-9, 1) == pytest.approx(expected, rel=1e-3)
    with pytest.raises(WaveformError, match="does not move in its direction"):
        blocks.transition_rate(time, level, 0, 100e-9, -1)


def test_slew_rate_needs_both_directions():
    time, level, windows = ramp_steps([40e6, 90e6])
    steps = blocks.step_windows(time, level, windows[:1])
    with pytest.raises(WaveformError, match="1 rising and 0 falling"):
        blocks.slew_rate(time, level, steps)


def test_boost_threshold_known_answer():
    # the summing node decays from 0.3 V with a 10 ns time constant and the tail current follows it
    # above 50 mV: half boost (idle 20 uA, peak 80 uA) is passed where the node is back at 50 + 75 mV
    time = np.arange(0, 200e-9, 0.01e-9)
    summing = 0.3 * np.exp(-time / 10e-9)
    current = 20e-6 + 60e-6 * np.clip((summing - 0.05) / 0.15, 0, 1)
    # a second step that peaks under twice idle must not count
    later = time >= 100e-9
    summing[later] = -0.3 * np.exp(-(time[later] - 100e-9) / 10e-9)
    current[later] = 20e-6 + 18e-6 * np.clip((np.abs(summing[later]) - 0.05) / 0.15, 0, 1)
    # ringing spikes at both edges, which the first and last ns leave out
    current[time < 0.5e-9] = 500e-6
    current[(time > 98.6e-9) & (time < 99e-9)] = 500e-6
    steps = [(0.0, 99e-9, 1), (100e-9, 199e-9, -1)]
    assert blocks.boost_threshold(time, summing, current, steps, 20e-6, 1e-9) == pytest.approx(0.125, abs=1e-4)
    assert blocks.boost_threshold(time, summing, current, steps[::-1], 20e-6, 1e-9) == pytest.approx(0.125, abs=1e-4)
    with pytest.raises(WaveformError, match="no step raises the tail current"):
        blocks.boost_threshold(time, summing, current, steps, 50e-6, 1e-9)


def test_trim_weights():
    offsets = {0: 1.2, 1: 1.7, 2: 2.2, 4: 3.2, 8: 5.2, 16: 9.2, -32: -14.8}
    base, weights = blocks.trim_weights(offsets)
    assert base == 1.2
    assert weights == pytest.approx([0.5, 1.0, 2.0, 4.0, 8.0, -16.0])
    del offsets[4]
    with pytest.raises(ValueError, match=r"no offset at code \+4"):
        blocks.trim_weights(offsets)


def test_parameter_file_round_trip(tmp_path):
    values = {name: float(index) + 0.5 for index, name in enumerate(blocks.PARAMETERS)}
    path = tmp_path / "dsmon_params.txt"
    blocks.write_parameters(path, values)
    assert blocks.read_parameters(path) == values
    with pytest.raises(ValueError, match="missing"):
        blocks.write_parameters(path, {name: 1.0 for name in list(blocks.PARAMETERS)[1:]})


@pytest.mark.parametrize("text, message", [
    ("gain1_db 70\ngain1_db 71\n", "not a new parameter"),
    ("gain1_db seventy\n", "not a number"),
    ("gain1_db 70\n", "no gain2_db"),
])
def test_parameter_file_garbled(tmp_path, text, message):
    path = tmp_path / "dsmon_params.txt"
    path.write_text(text)
    with pytest.raises(WaveformError, match=message):
        blocks.read_parameters(path)
    with pytest.raises(WaveformError, match="cannot read"):
        blocks.read_parameters(tmp_path / "absent.txt")
