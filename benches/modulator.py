import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import blocks, deck, model, sinc2, wavefile  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import characterise  # noqa: E402

RAMP = 1e-6
PERIOD = 200e-9
CYCLES = 144
SETTLE = 16
INPUT_FS = 0.4
VCM = 0.9
STARTUP_TOLERANCE = 0.05


def main():
    try:
        corner = characterise.Corner()
    except deck.DeckError as error:
        print(f"modulator: {error}", file=sys.stderr)
        return 1
    folder, vdd = corner.folder, corner.vdd

    deck_text = deck.compose((ROOT / "benches" / "modulator.sp").read_text(), corner.header, corner.netlist)
    (folder / "run.sp").write_text(deck_text)
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
        f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")

    # the transistor run goes beside the characterisation, which reads its own decks
    data = folder / "modulator.dat"
    data.unlink(missing_ok=True)
    with open(folder / "run.log", "w") as log:
        transistor_run = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                          stderr=subprocess.STDOUT)
    try:
        values = characterise.characterise(corner, trim=False, noise_term=False)
    except (deck.DeckError, ValueError, OSError) as error:
        transistor_run.wait()
        print(f"modulator: characterisation: {error}", file=sys.stderr)
        return 1
    returncode = transistor_run.wait()
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    if returncode != 0 or not data.exists():
        print(f"modulator: ngspice failed (exit {returncode}); see {folder / 'run.log'}", file=sys.stderr)
        return 1

    status = sinc2.main([
        "--data", str(data), "--vdd", str(vdd), "--first-edge", str(RAMP), "--period", str(PERIOD),
        "--cycles", str(CYCLES), "--settle", str(SETTLE), "--input", str(INPUT_FS), "--vcm", str(VCM),
        "--tolerance", str(STARTUP_TOLERANCE)])
    print(f"ngspice_cpu_s = {cpu:.1f}")  # transistor run and characterisation decks
    if status != 0:
        return status

    # the model at the same corner, from the same start and over the same cycles, without noise
    try:
        waves = wavefile.read(data, ["v(bit)"], until=RAMP + CYCLES * PERIOD)
        bits = sinc2.sample_bits(waves["time"], waves["v(bit)"], RAMP, PERIOD, CYCLES, vdd)
        transistors = sinc2.sinc2_average(bits, SETTLE)
        parameters = folder / "dsmon_params.txt"
        blocks.write_parameters(parameters, values)
        image = model.compile_model(folder / "model")
        model_bits = model.run_dc(image, folder / "model", INPUT_FS, CYCLES, parameters=parameters)
        average = sinc2.sinc2_average(model_bits, SETTLE)
    except (deck.DeckError, model.ModelError, ValueError, OSError) as error:
        print(f"modulator: model stage: {error}", file=sys.stderr)
        return 1

    print("note: the model runs without noise, with the parameters of the characterisation at this corner;"
          " at trim code 0 it needs neither the trim weights nor the noise, which are left out")
    print(f"model_sinc2_average = {average:.6f}")
    print(f"model_agreement_pct_fs = {100 * abs(average - transistors):.4f}")
    print(f"model_cycles_differing = {int(np.sum(model_bits[SETTLE:] != bits[SETTLE:]))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
