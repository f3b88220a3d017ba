#!/usr/bin/env python3
import argparse
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import blocks, deck, noise, slew, wavefile  # noqa: E402
from measure.wavefile import WaveformError  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import slew as slew_bench  # noqa: E402

CELLS = ("ota1", "sc1", "trim", "ota2", "sc2", "quantizer", "phases")

# decks run side by side, each on one ngspice thread
WORKERS = int(os.environ.get("DSMON_JOBS", "3"))

# the output range ends where the amplifier's incremental gain falls to 40 dB, at which the
# integrator leaks 0.5 % of its state a cycle
RANGE_FLOOR_DB = 40

RANGE_SWEEP = """
* output range: the differential target stepped from the centre to past the rail at the centring cmc level
dc vtarget 0 -2.0 -5m
let drive = -v(target)
let out_diff = v(outp) - v(outn)
let in_diff = v(vip) - v(vin)
set wr_singlescale
set wr_vecnames
wrdata range.dat drive out_diff in_diff
.endc
"""


class Corner(deck.Corner):
    def run(self, name, text):
        folder = self.folder / name
        return folder, deck.run(folder, "run.sp", deck.compose(text, self.header, self.netlist), ROOT)


def bench_text(name):
    return deck.bench_text(ROOT, name)


def amplifier(corner, stage):
    """DC gain with the outputs centred, and the output range from a sweep of the output to the rail."""
    text = deck.edit(bench_text(f"ota{stage}_ac.sp"), "foreach point 0 1\n", "foreach point 0\n")
    text = deck.edit(text, "\n.endc\n", RANGE_SWEEP)
    folder, log = corner.run(f"ota{stage}_ac", text)
    gain = deck.figures(log, ["dc_gain_centre_db"])["dc_gain_centre_db"]
    waves = wavefile.read(folder / "range.dat", ["out_diff", "in_diff"], scale="drive")
    return gain, blocks.output_range(waves["out_diff"], waves["in_diff"], RANGE_FLOOR_DB)


def loop(corner, stage):
    """Loop crossing and low-frequency loop gain in the p2 network at idle."""
    text = bench_text(f"integ{stage}_loop.sp")
    text = deck.edit(text, "foreach phase 2 1\n", "foreach phase 2\n")
    text = deck.edit(text, "foreach boosted 0 1\n", "foreach boosted 0\n")
    text = deck.edit(text, "    let fu = crossing/1e6\n",
                     "    let fu = crossing/1e6\n    meas ac loop_low find loop_db at=1e3\n"
                     "    echo \"loop_low_db = $&loop_low\"\n")
    _, log = corner.run(f"integ{stage}_loop", text)
    values = deck.figures(log, ["fu_p2_idle_mhz", "loop_low_db"])
    return values["fu_p2_idle_mhz"], values["loop_low_db"]


def slewing(corner, stage):
    """Idle slew with both rectifier nodes held at their balanced levels; boosted slew and the boost
    threshold from the free run's steps that raise the tail current to twice its idle, which every
    direction must have. The slew bench's decks run one after the other, beside the other jobs."""
    runs = slew_bench.simulate(corner, stage, workers=1)
    idle_slew = slew_bench.slew_rate(runs["held"])
    free = runs["free"]
    waves, idle_tail = free["waves"], runs["idle"]["itail"]
    steps = slew_bench.steps(free)
    boosting = [window for window in steps
                if slew.tail_peak_ratio(waves["time"], waves["itail"], [window[:2]], idle_tail, slew_bench.EDGE) >= 2]
    if len(boosting) < len(steps):
        raise WaveformError(f"integ{stage}: {len(steps) - len(boosting)} of {len(steps)} full-scale steps leave the "
                            "tail current under twice its idle, so there is no boosted slew to characterise")
    boost_slew = blocks.slew_rate(waves["time"], waves["vdiff"], boosting)
    threshold = blocks.boost_threshold(waves["time"], waves["vsum"], waves["itail"], boosting, idle_tail,
                                       slew_bench.EDGE)
    phase = float(np.median([stop - start for start, stop in free["p2"]]))
    return idle_slew, boost_slew, threshold, phase


def trim_source(bit, codes):
    """Trim bit source over the segments: each code is set in the middle of p1 of its first cycle."""
    levels = [((code & 63) >> bit) & 1 for code in codes]
    volts = ["0", "{vdd}"]
    points = [f"0 {volts[levels[0]]}"]
    for segment in range(1, len(codes)):
        if levels[segment] != levels[segment - 1]:
            edge = f"start+{segment}*segment"
            points.append(f"{{{edge}+50n}} {volts[levels[segment - 1]]} {{{edge}+51n}} {volts[levels[segment]]}")
    return f"Vt{bit} t{bit}_src 0 pwl(" + "\n+ ".join(points) + ")"


def offsets(corner, codes=blocks.TRIM_CODES):
    """Input-referred offset of the first integrator at each trim code, from the offset bench's segments."""
    text = bench_text("offset.sp")
    for bit in range(6):
        text = deck.replace_card(text, f"Vt{bit}", trim_source(bit, codes))
    text = deck.edit(text, ".tran 1n {start+5*segment+100n}", f".tran 1n {{start+{len(codes)}*segment+100n}}")
    text = deck.edit(text, "foreach segment 0 1 2 3 4\n",
                     "foreach segment " + " ".join(str(k) for k in range(len(codes))) + "\n")
    text = deck.cut(text, "let offset_mv = $offset_0\n")
    text += "".join(f'echo "segment{k}_offset_mv = $offset_{k}"\n' for k in range(len(codes))) + ".endc\n.end\n"
    _, log = corner.run("offset", text)
    names = [f"segment{k}_offset_mv" for k in range(len(codes))]
    values = deck.figures(log, names)
    return {code: values[name] for code, name in zip(codes, names)}


def noise_estimate(corner):
    folder, _ = corner.run("noise", bench_text("noise.sp"))
    return noise.estimate(folder, corner.temp)["in_band_noise_uv"]


def characterise(corner, trim=True, noise_term=True):
    """Every parameter of the model at this corner. Without trim the offset comes from code 0 alone and
    the trim weights are the nominal ones; without noise_term the noise is zero. A run at trim code 0
    with the model's noise off reads neither."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {}
        if noise_term:
            jobs["noise"] = pool.submit(noise_estimate, corner)
        for stage in (1, 2):
            jobs[f"slewing{stage}"] = pool.submit(slewing, corner, stage)
            jobs[f"amplifier{stage}"] = pool.submit(amplifier, corner, stage)
            if stage == 1:
                jobs["offsets"] = pool.submit(offsets, corner, blocks.TRIM_CODES if trim else (0,))
        for stage in (1, 2):
            jobs[f"loop{stage}"] = pool.submit(loop, corner, stage)
        results = {name: job.result() for name, job in jobs.items()}

    values = {}
    for stage in (1, 2):
        gain, clip = results[f"amplifier{stage}"]
        bandwidth, loop_db = results[f"loop{stage}"]
        idle_slew, boost_slew, threshold, phase = results[f"slewing{stage}"]
        values.update({
            f"gain{stage}_db": gain,
            f"beta{stage}": blocks.feedback_factor(loop_db, gain),
            f"bandwidth{stage}_mhz": bandwidth,
            f"slew{stage}_idle_v_us": idle_slew,
            f"slew{stage}_boost_v_us": boost_slew,
            f"boost{stage}_threshold_mv": 1e3 * threshold,
            f"clip{stage}_v": clip,
        })
        if stage == 1:
            values["phase_ns"] = 1e9 * phase
    if trim:
        offset, weights = blocks.trim_weights(results["offsets"])
        values.update({f"trim{bit}_mv": weight for bit, weight in enumerate(weights)})
    else:
        offset = results["offsets"][0]
        values.update({f"trim{bit}_mv": blocks.NOMINAL[f"trim{bit}_mv"] for bit in range(6)})
    values["offset_mv"] = offset
    values["noise_in_band_uv"] = results["noise"] if noise_term else 0.0
    return {name: values[name] for name in blocks.PARAMETERS}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--nominal-trim", action="store_true",
                        help="offset at code 0 only, nominal trim weights, for runs at trim code 0")
    args = parser.parse_args(argv)
    try:
        corner = Corner()
        values = characterise(corner, trim=not args.nominal_trim)
        path = corner.folder / "dsmon_params.txt"
        blocks.write_parameters(path, values)
    except (deck.DeckError, ValueError, OSError) as error:
        print(f"characterisation: {error}", file=sys.stderr)
        return 1

    print("note: noise_in_band_uv is an estimate from .noise and kT/C, input-referred and in band")
    if args.nominal_trim:
        print("note: trim weights are nominal, not characterised, because this run holds trim code 0")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print(f"characterisation_cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
