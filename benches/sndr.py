import argparse
import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import blocks, sndr  # noqa: E402
from measure.wavefile import WaveformError  # noqa: E402

CYCLES = 2 ** 16
SETTLE = 1024
# full scale is refp - refn, and 0 dBFS is a sine whose differential peak equals it
# (0.25 V a side about vcm)
FULL_SCALE = 0.5
SEED = 11

# 61 cycles put the tone at 4.65 kHz, with its third harmonic inside the band
TONE_CYCLES = 61

LEVELS_DBFS = [-60, -50, -40, -30, -20, -14, -10, -8, -7, -6, -5, -4, -3, -2, -1, 0]

# the longer record, outside CI: four times the cycles with the tone at 4.67 kHz, and levels
# from -90 dBFS in 5 dB steps, then in 1 dB steps from -20 dBFS
LONG_CYCLES = 2 ** 18
LONG_TONE_CYCLES = 245
LONG_LEVELS_DBFS = list(range(-90, -20, 5)) + list(range(-20, 1))


class BenchError(Exception):
    pass


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(command, log, what):
    with open(log, "a") as handle:
        handle.write("$ " + " ".join(map(str, command)) + "\n")
        handle.flush()
        result = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"{what} failed (exit {result.returncode}); see {log}")


def characterise(folder):
    script = ROOT / "benches" / "characterise.py"
    if not script.exists():
        raise BenchError(f"{script.relative_to(ROOT)} is missing, so the model has no parameters for "
                         f"corner {os.environ.get('SIGNOFF_CORNER', '?')}")

    # remove the last run's file so that a characterisation that writes nothing is caught
    params = folder / "dsmon_params.txt"
    params.unlink(missing_ok=True)
    run([sys.executable, str(script), "--nominal-trim"], folder / "characterise.log", "the characterisation")
    try:
        blocks.read_parameters(params)
    except WaveformError as error:
        raise BenchError(f"the characterisation's parameter file: {error}") from None
    return params


def sweep(folder, model, params, levels=LEVELS_DBFS, cycles=CYCLES, tone_cycles=TONE_CYCLES):
    vvp = folder / "sndr_tb.vvp"
    log = folder / "model.log"
    log.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-o", vvp, ROOT / "benches" / "sndr_tb.sv", model], log, "iverilog")

    rows = []
    for index, level in enumerate(levels):
        bits = folder / f"bits_{index:02d}.txt"
        bits.unlink(missing_ok=True)
        side = FULL_SCALE / 2 * 10 ** (level / 20)
        run(["vvp", "-n", vvp, f"+amplitude={side:.9g}", f"+cycles={cycles}", f"+settle={SETTLE}",
             f"+tone_cycles={tone_cycles}", f"+bits={bits}", f"+dsmon_params={params}",
             f"+dsmon_seed={SEED + index}", "+dsmon_noise=1"], log, f"the model at {level} dBFS")

        values = sndr.bipolar(sndr.read_bits(bits))
        result = sndr.measure(values, tone_bin=tone_cycles)
        rows.append({"input_dbfs": level, "sndr_db": round(result.sndr_db, 2),
                     "signal_dbfs": round(result.signal_dbfs, 3), "bits": bits.name,
                     "sine_fs": sndr.sine_amplitude(values, tone_cycles)})
    return rows


def check_scale(row):
    # the tone must come back at the level and sign that was applied, or the sweep's axis is wrong
    level, amplitude = row["input_dbfs"], row["sine_fs"]
    expected = 10 ** (level / 20)
    if not 10 ** (-1 / 20) < amplitude / expected < 10 ** (1 / 20):
        raise BenchError(f"at {level} dBFS the bitstream carries a sine of {amplitude:.4f} FS, not "
                         f"{expected:.4f} FS, so the input scale or polarity is wrong")


def figure_name(level):
    return f"sndr_m{-level}_db" if level < 0 else f"sndr_{level}_db"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/sndr.py")
    parser.add_argument("--model", type=Path, default=ROOT / "model" / "dsmon_model.sv")
    parser.add_argument("--long", action="store_true",
                        help=f"{LONG_CYCLES} cycles a level over {len(LONG_LEVELS_DBFS)} levels, for the records")
    args = parser.parse_args(argv)
    levels = LONG_LEVELS_DBFS if args.long else LEVELS_DBFS
    cycles, tone_cycles = (LONG_CYCLES, LONG_TONE_CYCLES) if args.long else (CYCLES, TONE_CYCLES)

    try:
        if "SIGNOFF_DIR" not in os.environ:
            raise BenchError("environment variable SIGNOFF_DIR is not set")
        folder = Path(os.environ["SIGNOFF_DIR"])
        if not args.model.exists():
            raise BenchError(f"the model {args.model} is missing")

        start = children_cpu()
        params = characterise(folder)
        middle = children_cpu()
        rows = sweep(folder, args.model.resolve(), params, levels, cycles, tone_cycles)
        end = children_cpu()

        table = [{name: row[name] for name in sndr.SWEEP_COLUMNS} for row in rows]
        sndr.write_sweep(folder / "sndr_sweep.csv", table)
        peak, peak_level = sndr.peak_sndr([row["input_dbfs"] for row in rows], [row["sndr_db"] for row in rows])
        check_scale(rows[levels.index(peak_level)])
    except (BenchError, ValueError, OSError) as error:
        print(f"sndr: {error}", file=sys.stderr)
        return 1

    print(f"peak_sndr_db = {peak:.2f}")
    print(f"peak_input_dbfs = {peak_level:g}")
    for row in rows:
        print(f"{figure_name(row['input_dbfs'])} = {row['sndr_db']:.2f}")
    print(f"characterise_cpu_s = {middle - start:.1f}")
    print(f"model_cpu_s = {end - middle:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
