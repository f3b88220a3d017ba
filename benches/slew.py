#!/usr/bin/env python3
import argparse
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import blocks, deck, slew, step, wavefile  # noqa: E402
from measure.wavefile import WaveformError  # noqa: E402

WARMUP_CYCLES = 8
IDLE_CYCLES = 2
COLUMNS = ["v(p1)", "v(p2)", "vdiff", "vsum", "itail", "vboost", "vx2"]

# the summing nodes jump at both p2 edges and charge the tail node through the pair for about 3 ns,
# whether the bias boosts or not, so the tail peak is read between them
EDGE = 5e-9

# decks run side by side, each on one ngspice thread
WORKERS = int(os.environ.get("DSMON_JOBS", "3"))


def slew_deck(stage, balanced):
    """The step bench's network with warm-up cycles, one step up and one step down, and a short record."""
    text = deck.bench_text(ROOT, "integ1_step.sp" if stage == 1 else "integ2_step.sp")
    text = deck.edit(text, "start={ramp+10*period} stretch=1u bal=0",
                     f"start={{ramp+{WARMUP_CYCLES}*period}} stretch=1u bal={int(balanced)}")
    text = deck.replace_card(text, "Vclk", f"Vclk clk_a 0 pulse(0 {{vdd}} {{ramp}} 1n 1n {{period/2-1n}} {{period}} "
                                           f"{WARMUP_CYCLES + 3})")
    text = deck.replace_card(text, "Vclk2", "Vclk2 clk_src clk_a 0")
    text = deck.replace_card(text, "Vinp", "Vinp inp_src 0 pwl(0 {hi} {start+period-50n} {hi} {start+period-49n} {lo}"
                                           " {start+2*period-50n} {lo} {start+2*period-49n} {hi})")
    text = deck.replace_card(text, "Vinn", "Vinn inn_src 0 pwl(0 {lo} {start+period-50n} {lo} {start+period-49n} {hi}"
                                           " {start+2*period-50n} {hi} {start+2*period-49n} {lo})")
    text = deck.replace_card(text, "Vv", "Vv v_src 0 pwl(0 {vdd} {start+50n} {vdd} {start+51n} 0"
                                         " {start+period+50n} 0 {start+period+51n} {vdd})")
    text = deck.edit(text, ".tran 1n {s3+150n} {start-20n} 2n uic",
                     f".tran 1n {{start+2*period+20n}} {{start-{IDLE_CYCLES}*period-20n}} 2n uic")
    amplifier = f"xinteg{stage}.xota"
    control = (".control\n"
               f"save v(p1) v(p2) v(x{stage}p) v(x{stage}n) v(xinteg{stage}.sump) v(xinteg{stage}.sumn)"
               f" v(boost{stage}) v({amplifier}.x2) {slew.tail_current_name(amplifier)}\n"
               "set wr_singlescale\nset wr_vecnames\nrun\n"
               f"let vdiff = v(x{stage}p) - v(x{stage}n)\n"
               f"let vsum = v(xinteg{stage}.sump) - v(xinteg{stage}.sumn)\n"
               f"let itail = {slew.tail_current_name(amplifier)}\n"
               f"let vboost = v(boost{stage})\n"
               f"let vx2 = v({amplifier}.x2)\n"
               f"wrdata slew.dat {' '.join(COLUMNS)}\n"
               ".endc\n.end\n")
    return deck.cut(text, ".control\n") + control


def run_deck(corner, stage, name, text, netlist):
    folder = corner.folder / f"integ{stage}_{name}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(netlist)
    deck.run(folder, "run.sp", deck.compose(text, corner.header, str(folder / "cells.spice")), ROOT)
    waves = wavefile.read(folder / "slew.dat", COLUMNS)
    time = waves["time"]
    p1 = step.phase_windows(time, waves["v(p1)"], corner.vdd)
    p2 = step.phase_windows(time, waves["v(p2)"], corner.vdd)
    if len(p1) < IDLE_CYCLES + 2 or len(p2) < IDLE_CYCLES + 2:
        raise WaveformError(f"{name} run: {len(p1)} p1 and {len(p2)} p2 pulses, "
                            f"the bench records {IDLE_CYCLES + 2} of each")
    return {"waves": waves, "p1": p1[-IDLE_CYCLES - 2:], "p2": p2[-2:], "idle_span": (p1[0][0], p2[IDLE_CYCLES - 1][1])}


def simulate(corner, stage, workers=WORKERS):
    """The balanced run beside the free one, then the run with both rectifier nodes held at their
    balanced levels: boost by the bench at the port, x2 inside a copy of the amplifier."""
    cell = f"ota{stage}"
    netlist = Path(corner.netlist).read_text()
    sensed = slew.amplifier_copy(netlist, cell)
    with ThreadPoolExecutor(max_workers=max(1, min(2, workers))) as pool:
        balanced_job = pool.submit(run_deck, corner, stage, "balanced", slew_deck(stage, True), sensed)
        free_job = pool.submit(run_deck, corner, stage, "free", slew_deck(stage, False), sensed)
        balanced = balanced_job.result()
        free = free_job.result()

    idle = slew.idle_levels(balanced["waves"]["time"], balanced["waves"], *balanced["idle_span"],
                            ["vboost", "vx2", "itail"])
    held_text = deck.edit(slew_deck(stage, False), "Xphases clk",
                          f"Vhold_boost boost{stage} vss dc {idle['vboost']:.6g}\nXphases clk")
    held = run_deck(corner, stage, "held", held_text, slew.amplifier_copy(netlist, cell, idle["vx2"]))
    return {"idle": idle, "free": free, "held": held}


def steps(run):
    return blocks.step_windows(run["waves"]["time"], run["waves"]["vdiff"], run["p2"])


def slew_rate(run):
    return blocks.slew_rate(run["waves"]["time"], run["waves"]["vdiff"], steps(run))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--stage", type=int, choices=(1, 2), required=True)
    args = parser.parse_args(argv)
    try:
        corner = deck.Corner()
        runs = simulate(corner, args.stage)
        free, held = slew_rate(runs["free"]), slew_rate(runs["held"])
        waves = runs["free"]["waves"]
        tail = slew.tail_peak_ratio(waves["time"], waves["itail"], runs["free"]["p2"], runs["idle"]["itail"],
                                    EDGE)
    except (deck.DeckError, ValueError, OSError) as error:
        print(f"slew: {error}", file=sys.stderr)
        return 1

    print(f"slew_free_v_us = {free:.4g}")
    print(f"slew_held_v_us = {held:.4g}")
    print(f"slew_boost_ratio = {free / held:.4f}")
    print(f"tail_peak_ratio = {tail:.4f}")
    print(f"tail_idle_ua = {runs['idle']['itail'] * 1e6:.4g}")
    print(f"boost_idle_v = {runs['idle']['vboost']:.4f}")
    print(f"x2_idle_v = {runs['idle']['vx2']:.4f}")
    print(f"slew_cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
