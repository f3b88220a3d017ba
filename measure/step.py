import argparse
import sys

import numpy as np

from measure import wavefile
from measure.wavefile import WaveformError


def _crossing(time, signal, index, level):
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def phase_windows(time, phase_voltage, vdd):
    threshold = vdd / 2
    high = phase_voltage > threshold
    windows = []
    rise = None
    for index in np.nonzero(high[1:] != high[:-1])[0]:
        edge = _crossing(time, phase_voltage, index, threshold)
        if high[index + 1]:
            rise = edge
        elif rise is not None:
            windows.append((rise, edge))
            rise = None
    return windows


def settle_times(time, signal, windows, tolerance, guard=0.0):
    if tolerance <= 0 or guard < 0:
        raise ValueError(f"tolerance must be positive and guard not negative, not {tolerance} and {guard}")
    results = []
    for start, stop in windows:
        # the falling clock edge kicks the output before the window's threshold crossing, so the
        # final value is read a guard time earlier
        times, values = wavefile.interval(time, signal, start, stop - guard, "settling window")
        final = values[-1]
        outside = np.nonzero(np.abs(values - final) > tolerance)[0]
        if len(outside) == 0:
            raise WaveformError(f"the output never leaves the {tolerance * 1e3:.4g} mV band in the window "
                                f"at {start * 1e9:.1f} ns, so the step did not move")

        # the next point is inside, so the signal crosses the band edge on its own side
        last = outside[-1]
        edge = final + np.sign(values[last] - final) * tolerance
        results.append(float(_crossing(times, values, last, edge) - start))
    return results


def settle_tail(time, signal, windows, delay, guard=0.0):
    """Largest distance from the final value, delay after the start of each window, in V."""
    errors = []
    for start, stop in windows:
        if not 0 < delay < stop - guard - start:
            raise ValueError(f"a delay of {delay * 1e9:.4g} ns does not fit the window at {start * 1e9:.1f} ns")
        _, values = wavefile.interval(time, signal, start, stop - guard, "settling window")
        errors.append(abs(float(np.interp(start + delay, time, signal)) - values[-1]))
    return max(errors)


def window_means(time, signal, windows):
    return [wavefile.interval_mean(time, signal, start, stop, "window") for start, stop in windows]


def _tail_levels(time, supply_current, windows, tail):
    levels = []
    for start, stop in windows:
        if not 0 < tail <= stop - start:
            raise ValueError(f"tail of {tail:.4g} s does not fit a hold window of {stop - start:.4g} s")
        levels.append(-wavefile.interval_mean(time, supply_current, stop - tail, stop, "hold window"))
    return levels


def _idle_level(time, supply_current, windows, tail):
    if not windows:
        raise ValueError("no idle hold windows")
    idle = float(np.mean(_tail_levels(time, supply_current, windows, tail)))
    if idle <= 0:
        raise WaveformError(
            f"idle supply current is {idle * 1e6:.4g} uA delivered; expected the current through "
            "the supply source, which is negative while it delivers power")
    return idle


def release_ratio(time, supply_current, hold_windows_idle, hold_windows_checked, tail,
                  idle_time=None, idle_current=None):
    """Worst supply current at the end of a checked hold over the idle one; the idle holds come
    from idle_time and idle_current (a separate balanced run) where given, else from the same run."""
    if not hold_windows_checked:
        raise ValueError("no hold windows to check")
    if idle_time is None:
        idle_time, idle_current = time, supply_current
    idle = _idle_level(idle_time, idle_current, hold_windows_idle, tail)
    return max(_tail_levels(time, supply_current, hold_windows_checked, tail)) / idle


def rectifier_release(time, currents, holds, idle_time, idle_currents, idle_holds, tail):
    """Each rectifier's current at the end of every hold over its idle level from the balanced run; the
    ratio furthest from 1 over all rectifiers and holds. Currents are positive while the diode conducts."""
    if not holds or not idle_holds:
        raise ValueError("no hold windows to check")
    worst = None
    for name in currents:
        idle = -float(np.mean(_tail_levels(idle_time, idle_currents[name], idle_holds, tail)))
        if idle <= 0:
            raise WaveformError(f"idle current of {name} is {idle * 1e9:.4g} nA; a conducting diode "
                                "sense gives a positive current")
        for level in _tail_levels(time, currents[name], holds, tail):
            ratio = -level / idle
            if worst is None or abs(ratio - 1) > abs(worst - 1):
                worst = ratio
    return worst


def cycle_windows(p1_windows, p2_windows, cycles):
    if len(p1_windows) < cycles:
        raise WaveformError(f"{len(p1_windows)} complete p1 pulses, the bench needs {cycles}")
    p1 = p1_windows[:cycles]

    # a spurious pulse during the supply ramp would shift every cycle, so stop on uneven spacing
    spacing = np.diff([rise for rise, _ in p1])
    if len(spacing) and (np.abs(spacing - np.median(spacing)) > 0.1 * np.median(spacing)).any():
        raise WaveformError("p1 pulses are not evenly spaced, so the cycles cannot be counted")

    p2 = []
    for k, (_, fall) in enumerate(p1):
        limit = p1_windows[k + 1][0] if k + 1 < len(p1_windows) else np.inf
        following = [window for window in p2_windows if fall < window[0] < limit]
        p2.append(following[0] if following else None)
    return p1, p2


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise WaveformError(f"arguments: {message}")


def stretched_windows(p2_windows, last_normal, count):
    """The p2 windows after the normal cycles, which must be at least four times the normal p2."""
    normal = [window for window in p2_windows if window[1] <= last_normal[1]]
    stretched = [window for window in p2_windows if window[0] >= last_normal[1]]
    if len(stretched) != count:
        raise WaveformError(f"{len(stretched)} complete p2 pulses after the recorded cycles, "
                            f"the bench needs {count} stretched ones")
    length = np.median([stop - start for start, stop in normal])
    for start, stop in stretched:
        if stop - start < 4 * length:
            raise WaveformError(f"p2 at {start * 1e9:.1f} ns lasts {(stop - start) * 1e9:.1f} ns, "
                                f"not stretched beyond 4 times the normal {length * 1e9:.1f} ns")
    return stretched


def idle_windows(time, phase_voltage, vdd):
    """The hold windows of the balanced run; the first is left out as the end of start-up."""
    windows = phase_windows(time, phase_voltage, vdd)
    if len(windows) < 3:
        raise WaveformError(f"{len(windows)} complete p1 pulses in the balanced run, the bench needs 3")
    return windows[1:]


RECTIFIERS = ("i(vrboost)", "i(vrx2)")


def main(argv=None):
    parser = _Parser(prog="python3 -m measure.step")
    parser.add_argument("--data", required=True)
    parser.add_argument("--idle-data", required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--zero-before", type=int, required=True)
    parser.add_argument("--steps", type=int, required=True)
    parser.add_argument("--stretched", type=int, required=True)
    parser.add_argument("--tolerance", type=float, required=True)
    parser.add_argument("--guard", type=float, default=0.0)
    parser.add_argument("--tail", type=float, required=True)
    parser.add_argument("--vcm", type=float, required=True)

    try:
        args = parser.parse_args(argv)
        if args.zero_before < 1 or args.steps < 1 or args.stretched < 2:
            raise ValueError("need at least 1 zero-step cycle before the steps, 1 step and 2 stretched steps")
        waves = wavefile.read(args.data, ["v(p1)", "v(p2)", "vdiff", "cm", "i(vamp)", *RECTIFIERS])
        idle_waves = wavefile.read(args.idle_data, ["v(p1)", "i(vamp)", *RECTIFIERS])
        time = waves["time"]
        cycles = args.zero_before + args.steps
        p1_all = phase_windows(time, waves["v(p1)"], args.vdd)
        p2_all = phase_windows(time, waves["v(p2)"], args.vdd)
        p1, p2 = cycle_windows(p1_all, p2_all, cycles)
        if p2[-1] is None:
            raise WaveformError(f"no p2 pulse in recorded cycle {cycles - 1}")

        # settling: the first stretched step follows the last of the train, the others a stretched one;
        # each against the end of its own p2, from the rising edge of p2
        stretched = stretched_windows(p2_all, p2[-1], args.stretched)
        settle = max(settle_times(time, waves["vdiff"], stretched, args.tolerance, args.guard))
        tail_error = settle_tail(time, waves["vdiff"], stretched, 2 * settle, args.guard)

        # the hold after every full-scale step against the holds of the balanced run
        first = args.zero_before
        holds = [window for window in p1_all if window[0] > p2[first][0]]
        if len(holds) != args.steps + args.stretched:
            raise WaveformError(f"{len(holds)} complete p1 pulses after the first step, the bench needs "
                                f"{args.steps + args.stretched}, one after each step")
        idle = idle_windows(idle_waves["time"], idle_waves["v(p1)"], args.vdd)
        release = release_ratio(time, waves["i(vamp)"], idle, holds, args.tail,
                                idle_time=idle_waves["time"], idle_current=idle_waves["i(vamp)"])
        rectifiers = rectifier_release(time, {name: waves[name] for name in RECTIFIERS}, holds,
                                       idle_waves["time"], {name: idle_waves[name] for name in RECTIFIERS},
                                       idle, args.tail)
        idle_current = _idle_level(idle_waves["time"], idle_waves["i(vamp)"], idle, args.tail)
        _, cm = wavefile.interval(time, waves["cm"], p1[first][0], stretched[-1][1], "step cycles")
        excursion = float(np.max(np.abs(cm - args.vcm)))
    except (ValueError, OSError) as error:
        print(f"measure.step: {error}", file=sys.stderr)
        return 1

    print(f"settle_ns = {settle * 1e9:.3f}")
    print(f"settle_tail_mv = {tail_error * 1e3:.4f}")
    print(f"release_ratio = {release:.4f}")
    print(f"rectifier_release = {rectifiers:.4f}")
    print(f"idle_ua = {idle_current * 1e6:.3f}")
    print(f"cm_excursion_mv = {excursion * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
