import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.step import (phase_windows, rectifier_release, release_ratio, settle_tail, settle_times,
                          window_means)
from measure.wavefile import WaveformError
from waves import write_wrdata

ROOT = Path(__file__).resolve().parents[1]
NS = 1e-9
UA = 1e-6
PERIOD = 200 * NS
T_FIRST = 0.5e-6
VDD = 1.8
VCM = 0.9
TOLERANCE = 2.5e-3


def pulses(time, edges):
    points = [(0.0, 0.0)]
    for rise, fall in edges:
        points += [(rise - 0.5 * NS, 0.0), (rise + 0.5 * NS, VDD)]
        if fall is not None:
            points += [(fall - 0.5 * NS, VDD), (fall + 0.5 * NS, 0.0)]
    times, levels = zip(*points)
    return np.interp(time, times, levels)


def settle_expected(tau, step=0.5, window=94 * NS):
    return -tau * np.log(TOLERANCE / step + np.exp(-window / tau))


def test_phase_windows_skip_partial_pulses():
    time = np.arange(0, 1000 * NS, 0.1 * NS)
    voltage = pulses(time, [(-5 * NS, 20 * NS), (103 * NS, 197 * NS), (303 * NS, 397 * NS), (903 * NS, None)])
    windows = phase_windows(time, voltage, VDD)
    assert np.allclose(windows, [(103 * NS, 197 * NS), (303 * NS, 397 * NS)], atol=1e-3 * NS)


def test_settle_times_of_exponential_steps():
    time = np.arange(0, 400 * NS, 0.1 * NS)
    windows = [(3 * NS, 97 * NS), (103 * NS, 197 * NS), (203 * NS, 297 * NS)]
    signal = np.zeros_like(time)
    for (start, stop), tau, step in zip(windows[:2], [10 * NS, 6 * NS], [0.5, -0.5]):
        inside = (time >= start) & (time < stop)
        base = signal[np.argmax(inside) - 1]
        signal[inside] = base + step * (1 - np.exp(-(time[inside] - start) / tau))
        signal[time >= stop] = signal[inside][-1]

    settle = settle_times(time, signal, windows[:2], TOLERANCE)
    assert settle[0] == pytest.approx(settle_expected(10 * NS), abs=0.02 * NS)
    assert settle[1] == pytest.approx(settle_expected(6 * NS), abs=0.02 * NS)
    assert settle[0] == pytest.approx(10 * NS * np.log(0.5 / TOLERANCE), abs=0.5 * NS)

    # a step that never leaves the band did not move, which is no settling time
    with pytest.raises(WaveformError, match="did not move"):
        settle_times(time, signal, windows, TOLERANCE)


def test_window_means():
    time = np.array([0.0, 0.3, 0.35, 1.0, 2.0])
    assert window_means(time, 1 + time, [(0.1, 0.9), (1.0, 2.0)]) == pytest.approx([1.5, 2.5])


@pytest.mark.parametrize("levels, expected", [([-23, -21], 23 / 20), ([-21, -23], 23 / 20)])
def test_release_ratio_picks_the_worst_hold(levels, expected):
    # a kick at the start of each hold lies outside the tail and must not count
    time = np.arange(0, 400 * NS, 0.5 * NS)
    windows = [(0 * NS, 90 * NS), (100 * NS, 190 * NS), (200 * NS, 290 * NS), (300 * NS, 390 * NS)]
    current = np.full_like(time, -60 * UA)
    for (start, stop), level in zip(windows, [-19, -21, *levels]):
        current[(time > start + 20 * NS) & (time < stop + 5 * NS)] = level * UA
    assert release_ratio(time, current, windows[:2], windows[2:], 30 * NS) == pytest.approx(expected)
    with pytest.raises(WaveformError, match="negative while it delivers"):
        release_ratio(time, -current, windows[:2], windows[2:], 30 * NS)
    with pytest.raises(ValueError, match="does not fit"):
        release_ratio(time, current, windows[:2], windows[2:], 100 * NS)


STRETCH = 1e-6


def test_slow_doublet_is_caught_only_in_a_stretched_p2():
    # a fast step with a 1.5% doublet of 200 ns: inside a 94 ns p2 the end of the window hides it
    time = np.arange(0, 1200 * NS, 0.1 * NS)
    step, doublet = 0.5, 0.015 * 0.5
    signal = step * (1 - np.exp(-time / (8 * NS))) + doublet * (1 - np.exp(-time / (200 * NS)))
    short = settle_times(time, signal, [(0.0, 94 * NS)], TOLERANCE)[0]
    stretched = settle_times(time, signal, [(0.0, STRETCH)], TOLERANCE)[0]
    assert short < 80 * NS
    expected = -200 * NS * np.log((TOLERANCE + doublet * np.exp(-STRETCH / (200 * NS))) / doublet)
    assert stretched == pytest.approx(expected, rel=1e-3)
    assert stretched > 200 * NS


def _step_response(time, vdiff, start, stop, level, target, tau, tail=0.0, tail_tau=1.0):
    inside = time >= start

    def value(elapsed):
        return (level + (target - level) * (1 - np.exp(-elapsed / tau))
                - np.sign(target - level) * tail * np.exp(-elapsed / tail_tau))

    vdiff[inside] = value(time[inside] - start)
    end = value(stop - start)
    vdiff[time >= stop] = end
    return end


SLOW_TAU, FAST_TAU = 12 * NS, 8 * NS
TAIL, TAIL_TAU = 1.5e-3, 300 * NS


def integrator_bench(slow_step, high_hold, rectifiers=(1.5, 0.7), cycles=16, stretch=STRETCH, frozen=False):
    """16 recorded cycles (4 zero-step, 12 alternating steps), then two steps with p2 stretched and a last
    p1, as the step benches write.

    The zero-step holds before the steps sit at the checked level, as if the bias had latched in
    boost from the start, so the ratio is only right when idle comes from the balanced run. The
    rectifier currents after each step are the idle 20 nA times rectifiers, one node above and the
    other below, swapping from step to step; the slow step also carries a slow tail."""
    starts = [T_FIRST + k * PERIOD for k in range(17)]
    long_starts = [starts[16], starts[16] + PERIOD / 2 + stretch, starts[16] + PERIOD + 2 * stretch]
    stop = long_starts[2] + 150 * NS
    time = np.arange(0, stop, 0.1 * NS)
    p1 = [(s + 1 * NS, s + 97 * NS) for s in starts[:16]] + [(s + 1 * NS, s + 97 * NS) for s in long_starts]
    p2 = ([(0.2e-6, T_FIRST - 3 * NS)] + [(s + 103 * NS, s + 197 * NS) for s in starts[:16]]
          + [(s + 103 * NS, s + PERIOD / 2 + stretch - 3 * NS) for s in long_starts[:2]])
    p1 = [window for window in p1 if window[1] < stop][:cycles] + p1[16:]

    holds = [-50, -23, -23, -23, -23] + [-20.4] * 11
    holds[5], holds[15] = (-23, -22) if high_hold == "first" else (-22, -23)
    current = [(0.0, -20.0)]
    boost, x2 = [(0.0, 20.0)], [(0.0, 20.0)]
    for k, s in enumerate(list(starts[:16]) + long_starts):
        level = holds[k] if k < 16 else -20.4
        current += [(s + 1 * NS, -20), (s + 2 * NS, -40), (s + 20 * NS, -40), (s + 22 * NS, level),
                    (s + 99 * NS, level), (s + 101 * NS, -20)]
        peak = 100 if k == 0 else 80 if k == 7 else 60 if 4 <= k < 16 else 20
        current += [(s + 113 * NS, -peak), (s + 115 * NS, -peak), (s + 140 * NS, -20)]

        # after the steps one rectifier node holds excess current and the other a deficit
        high, low = (rectifiers if k == 9 else (1.05, 0.97)) if k > 4 else (1.0, 1.0)
        first, second = (high, low) if k % 2 else (low, high)
        for column, ratio in [(boost, first), (x2, second)]:
            column += [(s + 1 * NS, 20), (s + 2 * NS, 90), (s + 20 * NS, 90), (s + 22 * NS, 20 * ratio),
                       (s + 99 * NS, 20 * ratio), (s + 101 * NS, 20)]

    cm = [(0.0, VCM)]
    for k, s in enumerate(starts[:16]):
        bump = {1: 40, 3: 30, 7: -12}.get(k, 8 if k >= 4 else 0) * 1e-3
        cm += [(s + 104 * NS, VCM), (s + 108 * NS, VCM + bump), (s + 110 * NS, VCM + bump), (s + 120 * NS, VCM)]

    # normal steps are fast; the stretched ones carry the figure
    vdiff = np.full_like(time, -0.25)
    level = -0.25
    for k in range(4, 16):
        start, end = p2[k + 1]
        level = _step_response(time, vdiff, start, end, level, 0.25 if k % 2 == 0 else -0.25, 6 * NS)
    for k, (start, end) in enumerate(p2[17:]):
        slow = k == (0 if slow_step == "first" else 1)
        target = level if frozen else 0.25 if k == 0 else -0.25
        level = _step_response(time, vdiff, start, end, level, target, SLOW_TAU if slow else FAST_TAU,
                               TAIL if slow else 0.0, TAIL_TAU)

    return {
        "time": time,
        "v(p1)": pulses(time, p1),
        "v(p2)": pulses(time, p2),
        "vdiff": vdiff,
        "cm": np.interp(time, *zip(*cm)),
        "i(vamp)": np.interp(time, *zip(*current)) * UA,
        "i(vrboost)": np.interp(time, *zip(*boost)) * 1e-9,
        "i(vrx2)": np.interp(time, *zip(*x2)) * 1e-9,
    }


def balanced_bench(level=-20.0, pulses_wanted=5):
    """The balanced run: idle holds at one level, with a kick at the start of each p1."""
    starts = [T_FIRST + k * PERIOD for k in range(pulses_wanted)]
    time = np.arange(0, starts[-1] + PERIOD, 0.1 * NS)
    current, rectifier = [(0.0, level)], [(0.0, 20.0)]
    for s in starts:
        current += [(s + 1 * NS, level), (s + 2 * NS, -40), (s + 20 * NS, -40), (s + 22 * NS, level)]
        rectifier += [(s + 1 * NS, 20), (s + 2 * NS, 90), (s + 20 * NS, 90), (s + 22 * NS, 20)]
    return {
        "time": time,
        "v(p1)": pulses(time, [(s + 1 * NS, s + 97 * NS) for s in starts]),
        "i(vamp)": np.interp(time, *zip(*current)) * UA,
        "i(vrboost)": np.interp(time, *zip(*rectifier)) * 1e-9,
        "i(vrx2)": np.interp(time, *zip(*rectifier)) * 1e-9,
    }


def run_cli(path, idle_path):
    command = [sys.executable, "-m", "measure.step", "--data", str(path), "--idle-data", str(idle_path),
               "--vdd", "1.8", "--zero-before", "4", "--steps", "12", "--stretched", "2",
               "--tolerance", str(TOLERANCE), "--guard", "2e-9", "--tail", "30e-9", "--vcm", "0.9"]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def slow_step_expected():
    """Settling time and the error at twice it of the slow step: 0.5 V with SLOW_TAU, less a tail."""
    def error(elapsed):
        return 0.5 * np.exp(-elapsed / SLOW_TAU) + TAIL * np.exp(-elapsed / TAIL_TAU)

    final = error(STRETCH - 5 * NS)
    low, high = 0.0, 500 * NS
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if error(middle) - final > TOLERANCE else (low, middle)
    return low, error(2 * low) - final


@pytest.mark.parametrize("slow_step, high_hold, rectifiers, worst", [
    ("first", "last", (1.5, 0.7), 1.5), ("last", "first", (1.2, 0.6), 0.6)])
def test_command_line(tmp_path, slow_step, high_hold, rectifiers, worst):
    path, idle_path = tmp_path / "step.dat", tmp_path / "idle.dat"
    write_wrdata(path, integrator_bench(slow_step, high_hold, rectifiers))
    write_wrdata(idle_path, balanced_bench())
    result = run_cli(path, idle_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(figures) == ["settle_ns", "settle_tail_mv", "release_ratio", "rectifier_release", "idle_ua",
                             "cm_excursion_mv"]
    settle, tail = slow_step_expected()
    assert float(figures["settle_ns"]) == pytest.approx(settle * 1e9, abs=0.05)
    # by hand: the tail holds 1.2 mV of the band at 71 ns, so the step settles to 1.3 mV there
    assert 70 * NS < settle < 72 * NS
    assert float(figures["settle_tail_mv"]) == pytest.approx(tail * 1e3, abs=2e-3)
    assert 0.8 < float(figures["settle_tail_mv"]) < 1.2
    assert float(figures["release_ratio"]) == pytest.approx(1.15, abs=1e-4)
    assert float(figures["rectifier_release"]) == pytest.approx(worst, abs=1e-4)
    assert float(figures["idle_ua"]) == pytest.approx(20.0, abs=1e-3)
    assert float(figures["cm_excursion_mv"]) == pytest.approx(12.0, abs=1e-3)


def test_command_line_failures(tmp_path):
    columns = integrator_bench("first", "last")
    idle_columns = balanced_bench()
    idle_path = tmp_path / "idle.dat"
    write_wrdata(idle_path, idle_columns)
    truncated = tmp_path / "short.dat"
    write_wrdata(truncated, integrator_bench("first", "last", cycles=15))
    unstretched = tmp_path / "unstretched.dat"
    write_wrdata(unstretched, integrator_bench("first", "last", stretch=200 * NS))
    frozen = tmp_path / "frozen.dat"
    write_wrdata(frozen, integrator_bench("last", "last", frozen=True))
    no_current = tmp_path / "no_current.dat"
    write_wrdata(no_current, {name: columns[name] for name in columns if name != "i(vamp)"})
    no_rectifier = tmp_path / "no_rectifier.dat"
    write_wrdata(no_rectifier, {name: columns[name] for name in columns if name != "i(vrx2)"})
    good = tmp_path / "step.dat"
    write_wrdata(good, columns)
    short_idle = tmp_path / "short_idle.dat"
    write_wrdata(short_idle, balanced_bench(pulses_wanted=2))
    reversed_idle = tmp_path / "reversed_idle.dat"
    write_wrdata(reversed_idle, {**idle_columns, "i(vrboost)": -idle_columns["i(vrboost)"]})

    for path, idle, problem in [(tmp_path / "missing.dat", idle_path, "cannot read"),
                                (good, tmp_path / "missing_idle.dat", "cannot read"),
                                (truncated, idle_path, "p1 pulses are not evenly spaced"),
                                (unstretched, idle_path, "not stretched beyond 4 times"),
                                (frozen, idle_path, "the step did not move"),
                                (no_current, idle_path, "no column 'i(vamp)'"),
                                (no_rectifier, idle_path, "no column 'i(vrx2)'"),
                                (good, reversed_idle, "a conducting diode sense gives a positive current"),
                                (good, short_idle, "2 complete p1 pulses in the balanced run")]:
        result = run_cli(path, idle)
        assert result.returncode != 0, problem
        assert result.stdout == ""
        assert len(result.stderr.splitlines()) == 1
        assert problem in result.stderr


def test_guard_keeps_the_closing_edge_kick_out_of_the_final_value():
    # a settled step whose last 1 ns carries a 5 mV kick from the falling clock edge
    time = np.arange(0, 300 * NS, 0.1 * NS)
    signal = 0.5 * (1 - np.exp(-time / (8 * NS)))
    signal[time > 299 * NS] += 5e-3
    kicked = settle_times(time, signal, [(0.0, 299.9 * NS)], TOLERANCE)[0]
    guarded = settle_times(time, signal, [(0.0, 299.9 * NS)], TOLERANCE, guard=2 * NS)[0]
    assert kicked > 290 * NS
    assert guarded == pytest.approx(-8 * NS * np.log(TOLERANCE / 0.5), rel=1e-2)
    with pytest.raises(ValueError):
        settle_times(time, signal, [(0.0, 299.9 * NS)], TOLERANCE, guard=-1 * NS)


def test_settle_tail_reads_the_error_at_the_delay():
    time = np.arange(0, 500 * NS, 0.1 * NS)
    rising = 0.5 - 0.5 * np.exp(-time / (10 * NS)) - 2e-3 * np.exp(-time / (100 * NS))
    falling = -rising
    windows = [(0.0, 499 * NS)]
    expected = 0.5 * np.exp(-8) + 2e-3 * (np.exp(-0.8) - np.exp(-4.99))
    assert settle_tail(time, rising, windows, 80 * NS) == pytest.approx(expected, rel=1e-3)
    assert settle_tail(time, falling, windows, 80 * NS) == pytest.approx(expected, rel=1e-3)
    with pytest.raises(ValueError, match="does not fit"):
        settle_tail(time, rising, windows, 600 * NS)
