import argparse
import csv
import datetime
import importlib.util
import json
import math
import os
import re
import struct
import sys
import tomllib
import zlib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import blocks, deck, sndr  # noqa: E402

# the sndr bench's record (cycles, settling and tone bin), for the quantization estimate
_spec = importlib.util.spec_from_file_location("sndr_bench", ROOT / "benches" / "sndr.py")
sndr_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(sndr_bench)

FULL_SCALE = 0.5
SINE_RMS = FULL_SCALE / math.sqrt(2)
GAIN1 = 0.5
GAIN2 = 0.25
SETTLE_TOLERANCE = 5e-3
DC_INPUT_FS = 0.4

NOISE_TERMS = ["top_plate_factor", "amplifier1_in_band_uv", "amplifier1_folded_uv", "amplifier2_uv", "ktc_uv",
               "in_band_noise_uv"]
MODULATOR_FIGURES = ["sinc2_error_pct_fs", "x1_peak_v", "model_agreement_pct_fs"]

VIEWS = {"sndr": "model", "calibration": "model", "calibration_logic": "RTL", "calibration_flow": "routed"}
MODEL_FIGURES = {"modulator.model_agreement_pct_fs"}

# signoff writes configured for a models run and layout for an analog one when no cell stayed a schematic
NETLISTS = {"schematic": "schematic", "configured": "extracted", "layout": "extracted"}
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]

# the calibration runs once after reset and holds its code, so its residual holds where the code was found
HELD_CODE = ("The code is held until the next reset. The calibrated offset is the residual at the temperature "
             "and supply of the calibration, and it drifts when the temperature moves afterwards. A code found "
             "at 27 C leaves more than 0.6 mV at 110 C on the mismatch samples with the largest offsets, so the "
             "calibration is repeated, by a reset, after a large change of temperature.")
# conditions printed beside a row's corner where the row holds at fewer conditions than the corner's
WHERE_NOTES = {"offset_calibrated": "at the calibration's own temperature and supply"}

FIGURES = [
    ("sndr_sweep.png", "Peak SNDR of the model against input level at tt"),
    ("spectrum.png", "Output spectrum of the model at the level of peak SNDR at tt"),
    ("integ1_step.png", "Stretched full-scale steps of the first integrator at tt"),
]
LAYOUTS = [
    ("ota1_layout.png", "Layout of ota1", "ota1"),
    ("sc1_layout.png", "Layout of sc1", "sc1"),
]


class DatasheetError(Exception):
    pass


class Problems:
    """Collects every missing or unreadable input, so that one run names them all."""

    def __init__(self):
        self.messages = []

    def add(self, message):
        self.messages.append(message)

    def attempt(self, function, *args):
        try:
            return function(*args)
        except (DatasheetError, deck.DeckError, ValueError, OSError, KeyError) as error:
            self.add(str(error))
            return None

    def check(self):
        if self.messages:
            raise DatasheetError("cannot build the datasheet:\n  " + "\n  ".join(self.messages))


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{shown(path)}: {error.strerror}") from None


# configuration

def load_config(path):
    path = ROOT / path
    try:
        config = tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{shown(path)}: {error}") from None
    include = config.get("include", [])
    for name in [include] if isinstance(include, str) else include:
        included = load_config(name)
        for key in ("corner", "spec"):
            config[key] = included.get(key, []) + config.get(key, [])
    return config


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}{unit}"
    elif "max" in row:
        text = f"at most {row['max']:g}{unit}"
    else:
        text = f"at least {row['min']:g}{unit}"
    extras = []
    if row.get("samples"):
        extras.append(f"{row['samples']} samples")
    if row.get("corners"):
        extras.append(", ".join(row["corners"]) + " only")
    if row.get("stretch"):
        extras.append("stretch")
    return text + (f" ({', '.join(extras)})" if extras else "")


# run folder

def read_values(path):
    """Every figure of the run, by row and then by corner or sample."""
    text = read_text(path)
    path = shown(path)
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}: header is {header}, not row,where,value,unit,netlist")
    values = {}
    for number, fields in enumerate(reader, 2):
        if not fields:
            continue
        if len(fields) != 5 or not all(fields[index].strip() for index in (0, 1, 2, 4)):
            raise DatasheetError(f"{path}: line {number} is {','.join(fields)!r}, not five fields")
        row, where, value, unit, netlist = fields
        try:
            number_value = float(value)
        except ValueError:
            raise DatasheetError(f"{path}: line {number}: value {value!r} of {row} is not a number") from None
        if not math.isfinite(number_value):
            raise DatasheetError(f"{path}: line {number}: value of {row} is {value}")
        if netlist not in NETLISTS:
            raise DatasheetError(f"{path}: line {number}: netlist {netlist!r} is none of {', '.join(NETLISTS)}")
        if where in values.setdefault(row, {}):
            raise DatasheetError(f"{path}: row {row} is given twice at {where}")
        values[row][where] = {"value": value, "unit": unit, "netlist": netlist}
    if not values:
        raise DatasheetError(f"{path}: no rows")
    return values


def read_table(path):
    """Worst figure, its place and the status of each row, keyed by the row's words (about, or its name)."""
    text = read_text(path)
    path = shown(path)
    lines = text.splitlines()
    if len(lines) < 2 or [cell.strip() for cell in re.split(r"(?<!\\)\|", lines[0])[1:-1]] != TABLE_HEADER:
        raise DatasheetError(f"{path}: not the table that signoff writes")
    rows = {}
    for number, line in enumerate(lines[2:], 3):
        cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line)[1:-1]]
        if len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}: line {number} has {len(cells)} cells, not {len(TABLE_HEADER)}")
        rows[cells[0].replace("\\|", "|")] = dict(zip(TABLE_HEADER, cells))
    return rows


def item_statuses(report, path):
    """signoff's items of the spec check, by name."""
    check = report.get("checks", {}).get("spec")
    if check is None:
        raise DatasheetError(f"{path}: the run has no spec check (not run: {', '.join(report.get('not_run', []))})")
    items = {}
    for item in check.get("items", []):
        if item.get("status") not in ("pass", "fail", "error"):
            raise DatasheetError(f"{path}: spec item {item.get('name')!r} has status {item.get('status')!r}")
        items[item.get("name")] = item
    return items


def report_date(report, path):
    for key in ("date", "finished", "started", "time"):
        if report.get(key):
            return str(report[key])
    stamp = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
    return "report.json written " + stamp.strftime("%Y-%m-%d %H:%M UTC")


class Run:
    def __init__(self, folder, problems):
        self.folder = Path(folder).resolve()
        self.path = self.folder / "report.json"
        self.name = self.folder.name
        self.verdict = self.date = None
        self.items = {}
        self.values = problems.attempt(read_values, self.folder / "spec" / "values.csv") or {}
        self.table = problems.attempt(read_table, self.folder / "spec" / "table.md") or {}
        if not self.path.exists():
            problems.add(f"{shown(self.path)} is missing; the datasheet needs the folder of a signoff run, "
                         "and signoff sim leaves no report.json")
            return
        try:
            report = json.loads(read_text(self.path))
        except (json.JSONDecodeError, DatasheetError) as error:
            problems.add(f"{shown(self.path)}: not a report ({error})")
            return
        if not isinstance(report, dict) or "verdict" not in report:
            problems.add(f"{shown(self.path)}: no verdict")
            return
        self.name = str(report.get("name", self.name))
        self.verdict = str(report["verdict"])
        self.date = report_date(report, self.path)
        self.items = problems.attempt(item_statuses, report, shown(self.path)) or {}

    def label(self):
        return f"{shown(self.folder)} ({self.name}, verdict {self.verdict}, {self.date})"

    def bench(self, bench, corner):
        return self.folder / "spec" / bench / corner

    def figures(self, bench, corner, log, names):
        path = self.bench(bench, corner) / log
        try:
            return deck.figures(read_text(path), names)
        except deck.DeckError as error:
            raise DatasheetError(f"{shown(path)}: {error}") from None

    def worst(self, spec):
        """signoff's worst figure of a row, with its place, view and status."""
        name = spec["name"]
        table = self.table.get(spec.get("about") or name)
        if table is None or table["Status"] == "not measured" or name not in self.values:
            raise DatasheetError(f"{shown(self.folder / 'spec')}: no figure for row {name} ({spec['figure']})")
        entry = self.values[name].get(table["Where"])
        if entry is None:
            raise DatasheetError(f"{shown(self.folder / 'spec' / 'values.csv')}: row {name} has no figure at "
                                 f"{table['Where']}, where table.md puts its worst")
        words = table["Status"].removesuffix(" (stretch)")
        if spec.get("stretch"):
            status = words.split()[0]
        else:
            item = self.items.get(name)
            if item is None:
                raise DatasheetError(f"{shown(self.path)}: no status for row {name}")
            status = "met" if item["status"] == "pass" else "pending" if "pending" in item else "missed"
        if status not in ("met", "missed", "pending"):
            raise DatasheetError(f"{shown(self.folder / 'spec' / 'table.md')}: row {name} has status {words!r}")
        if words.startswith(status):
            status = words
        else:
            status += f" ({words})"
        return entry, table["Where"], status


def shown(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def drawn_cells(run, bench):
    """Cells that signoff simulated from their extraction in a bench's runs, read from the cells file
    of the first run that has one."""
    for cells in sorted(run.bench(bench, "tt").parent.glob("*/cells.spice")):
        return re.findall(r"^\* (\w+), extracted by Magic$", cells.read_text(), re.M)
    return []


def result_rows(config, run, problems):
    rows = []
    for spec in config["spec"]:
        bench = spec["figure"].split(".")[0]
        found = problems.attempt(run.worst, spec)
        if found is None:
            continue
        entry, where, status = found
        if spec["figure"] in MODEL_FIGURES:
            view = "model"
        else:
            view = VIEWS.get(bench, NETLISTS[entry["netlist"]])
            drawn = drawn_cells(run, bench) if view == "schematic" else []
            if drawn:
                view = f"extracted {', '.join(drawn)}"
        unit = f" {entry['unit']}" if entry["unit"] else ""
        if spec["name"] in WHERE_NOTES:
            where = f"{where}, {WHERE_NOTES[spec['name']]}"
        rows.append([spec["name"], limit_text(spec), entry["value"] + unit, where, view, status,
                     f"{bench}, {run.name}"])
    return rows


# error budget

def leaky_loop(amplitude, leak1, leak2):
    """Bitstream of the loop with integrator leaks and no other fault, for a sine of the given FS amplitude."""
    cycles = sndr_bench.CYCLES + sndr_bench.SETTLE
    phase = 2 * np.pi * sndr_bench.TONE_CYCLES * (np.arange(cycles) - sndr_bench.SETTLE) / sndr_bench.CYCLES
    inputs = (amplitude * np.sin(phase)).tolist()
    keep1, keep2 = 1 - leak1, 1 - leak2
    x1 = x2 = 0.0
    stream = [0.0] * cycles
    for n, u in enumerate(inputs):
        v = 1.0 if x2 > 0 else -1.0
        stream[n] = v
        x1, x2 = keep1 * x1 + GAIN1 * (u - v), keep2 * x2 + GAIN2 * (x1 - v)
    return np.array(stream[sndr_bench.SETTLE:])


def corner_budget(run, corner):
    noise = run.figures("noise", corner, "post.log", NOISE_TERMS)
    settle = run.figures("integ1_step", corner, "post.log", ["settle_ns"])["settle_ns"]
    modulator = run.figures("modulator", corner, "command.log", MODULATOR_FIGURES)
    # the sndr bench characterises every corner with the trim weights nominal, since it holds code 0
    path = run.bench("sndr", corner) / "dsmon_params.txt"
    try:
        params = blocks.read_parameters(path)
    except ValueError as error:
        raise DatasheetError(str(error)) from None
    sweep_path = run.bench("sndr", corner) / "sndr_sweep.csv"
    sweep = sndr.read_sweep(sweep_path)
    peak, level = sndr.peak_sndr(sweep["input_dbfs"], sweep["sndr_db"])

    terms = [noise[name] for name in NOISE_TERMS[1:5]]
    circuit = math.sqrt(sum(term ** 2 for term in terms))

    # the noise bench prints its own total; a term that disagrees with it means a garbled log
    if abs(circuit - noise["in_band_noise_uv"]) > 0.01 * noise["in_band_noise_uv"] + 0.002:
        raise DatasheetError(f"{shown(run.bench('noise', corner) / 'post.log')}: terms add to {circuit:.3f} uV, "
                             f"not in_band_noise_uv = {noise['in_band_noise_uv']:.3f}")

    gain1 = 10 ** (params["gain1_db"] / 20)
    gain2 = 10 ** (params["gain2_db"] / 20)
    leak1, leak2 = GAIN1 / gain1, GAIN2 / gain2
    signal = SINE_RMS * 10 ** (level / 20)
    stream = leaky_loop(10 ** (level / 20), leak1, leak2)
    quantization_db = sndr.measure(stream, tone_bin=sndr_bench.TONE_CYCLES).sndr_db
    quantization = 1e6 * signal / 10 ** (quantization_db / 20)
    total = math.hypot(circuit, quantization)

    # past the 0.5 % point the error is taken to decay at the loop crossing of the p2 network
    tau = 1e3 / (2 * math.pi * params["bandwidth1_mhz"])
    residual = SETTLE_TOLERANCE * math.exp(-max(params["phase_ns"] - settle, 0.0) / tau)

    return {
        "noise": noise, "circuit": circuit, "gain1_db": params["gain1_db"], "gain2_db": params["gain2_db"],
        "leak1": leak1, "leak2": leak2, "level": level, "quantization": quantization, "total": total,
        "budget_sndr": 20 * math.log10(1e6 * signal / total), "model_sndr": peak,
        "snr_full_scale": 20 * math.log10(1e6 * SINE_RMS / circuit),
        "settle": settle, "phase": params["phase_ns"], "bandwidth": params["bandwidth1_mhz"],
        "residual": residual,
        "leak_error": 100 * modulator["x1_peak_v"] / gain1 / FULL_SCALE, "x1_peak": modulator["x1_peak_v"],
        "sinc2_error": modulator["sinc2_error_pct_fs"], "agreement": modulator["model_agreement_pct_fs"],
        "params": params,
    }


# png metadata

def png_source(path):
    """The 'Source' text that doc/plots.py writes into each drawing."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise DatasheetError(f"{shown(path)}: {error.strerror}; make plots or make datasheet draws it") from None
    if data[:8] != b"\x89PNG\r\n\x1a\n":
        raise DatasheetError(f"{shown(path)}: not a PNG file")
    offset = 8
    while offset + 8 <= len(data):
        length, kind = struct.unpack(">I4s", data[offset:offset + 8])
        body = data[offset + 8:offset + 8 + length]
        if kind == b"tEXt":
            key, _, value = body.partition(b"\0")
            if key == b"Source":
                return value.decode("latin-1")
        elif kind == b"zTXt":
            key, _, rest = body.partition(b"\0")
            if key == b"Source":
                return zlib.decompress(rest[1:]).decode("latin-1")
        elif kind == b"iTXt":
            key, _, rest = body.partition(b"\0")
            if key == b"Source":
                compressed, rest = rest[0], rest[2:]
                _, _, rest = rest.partition(b"\0")
                _, _, text = rest.partition(b"\0")
                return (zlib.decompress(text) if compressed else text).decode("utf-8")
        offset += 12 + length
    raise DatasheetError(f"{shown(path)}: names no source run; make plots or make datasheet draws it again")


# rst

def table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return lines + [""]


def section(title, mark="-"):
    return [title, mark * len(title), ""]


def number(value, digits=3):
    return f"{value:.{digits}g}"


PORTS = [
    ("inp, inn", "input", "Differential input about vcm"),
    ("refp, refn", "input", "DAC references, which set full scale"),
    ("vcm", "input", "Input and output common mode"),
    ("vcmi", "input", "Amplifier input common mode, applied through the top-plate switches"),
    ("trimlo, trimhi", "input", "Levels that the trim array switches between"),
    ("t0 to t5", "input", "Trim code in two's complement with t5 as the sign, 0.5 mV of input-referred offset "
                          "a step (a positive code raises the offset)"),
    ("cal", "input", "Shorts the input to vcm while high, for the offset calibration"),
    ("clk", "input", "Sampling clock"),
    ("ibias1", "input", "Bias current of the first amplifier"),
    ("ibias2", "input", "Bias current of the second amplifier"),
    ("bit, bitb", "output", "Bitstream and its complement, with bit high when x2 was positive"),
    ("vdd, vss", "supply", "Supply and ground"),
]

SUPPLIES = [
    ("vdd", "1.8 V ± 10 % (1.62 to 1.98 V)"),
    ("vcm", "0.9 V"),
    ("vcmi", "1.1 V"),
    ("refp, refn", "vcm ± 0.25 V"),
    ("trimlo, trimhi", "vcm ∓ 31.25 mV"),
    ("ibias1", "10 uA"),
    ("ibias2", "5 uA"),
    ("clk", "5 MHz square wave between vss and vdd"),
    ("temperature", "-20 to 110 C"),
]


def draw(run, folder):
    """The sweep, spectrum and step drawings from the run's own records at tt."""
    sys.path.insert(0, str(ROOT / "doc"))
    import plots

    sweep_path = run.bench("sndr", "tt") / "sndr_sweep.csv"
    step_path = run.bench("integ1_step", "tt") / "step.dat"
    sweep = sndr.read_sweep(sweep_path)
    _, level = sndr.peak_sndr(sweep["input_dbfs"], sweep["sndr_db"])
    bits = sweep_path.parent / sweep["bits"][sweep["input_dbfs"].index(level)]
    plots.plot_sweep(sweep, folder / "sndr_sweep.png", str(sweep_path))
    plots.plot_spectrum(sndr.read_bits(bits), folder / "spectrum.png", str(bits))
    plots.plot_step(step_path, 1.8, 2.5e-3, 16, 2, folder / "integ1_step.png")


def build(run, integ1, config, integ1_config, drawing, problems, folder=ROOT / "doc",
          out=ROOT / "doc" / "datasheet.rst"):
    corners = [corner["name"] for corner in config["corner"]]

    results = result_rows(config, run, problems)
    settle_rows = [spec for spec in integ1_config["spec"] if spec["name"] == "settle"]
    if not settle_rows:
        problems.add("signoff/integ1.toml holds no settle row")
    else:
        results += result_rows({"spec": settle_rows}, integ1, problems)

    budgets = {corner: problems.attempt(corner_budget, run, corner) for corner in corners}
    calibrated = None
    calibration_rows = [spec for spec in config["spec"] if spec["name"] == "offset_calibrated"]
    if not calibration_rows:
        problems.add("the configuration holds no offset_calibrated row")
    elif not problems.messages:
        calibrated = problems.attempt(run.worst, calibration_rows[0])

    # draw only once every other input has been read, so a failed build leaves the old drawings
    if drawing:
        problems.check()
        problems.attempt(draw, run, folder)

    figures = []
    for name, caption in FIGURES:
        source = problems.attempt(png_source, folder / name)
        if source is not None:
            source = shown(source) if Path(source).is_absolute() else source
            figures.append((os.path.relpath(folder / name, out.parent),
                            f"{caption}, drawn by doc/plots.py from {source}."))
    for name, caption, cell in LAYOUTS:
        if not (folder / name).exists():
            problems.add(f"{shown(folder / name)} is missing; make layout-png draws it")
        figures.append((os.path.relpath(folder / name, out.parent),
                        f"{caption} as drawn by layout/integ1.tcl, rendered by make layout-png from "
                        f"build/layout/{cell}.gds."))
    problems.check()

    lines = [
        f".. Generated by make datasheet from doc/datasheet.py, with the signoff runs in {run.label()} "
        f"and {integ1.label()}. Do not edit.",
        "",
        "libdsmon datasheet",
        "==================",
        "",
        "libdsmon is a second-order, single-bit, fully differential switched-capacitor delta-sigma modulator "
        "for on-die voltage and temperature monitors, on the SKY130 PDK at 1.8 V. It samples at 5 MHz with an "
        "oversampling ratio of 128, for a 19.5 kHz band, and full scale is 0.5 V differential about vcm. The "
        "loop holds two delaying integrators in the Boser-Wooley arrangement, with the one-bit DAC fed back to "
        "both (x1 gains 0.5 from Cs = 1 pF on Ci = 2 pF, x2 gains 0.25 from 0.25 pF on 1 pF). Both amplifiers "
        "are two-stage Miller OTAs with a current-subtractor adaptive bias, which idles at a low tail current "
        "and boosts only while the input pair is unbalanced. At start-up the calibration logic raises cal, "
        "which shorts the input, filters the bitstream with a sinc2 over 1,024 cycles for each trial code and "
        "binary-searches the 6-bit trim code of the first integrator. " + HELD_CODE,
        "",
    ]

    lines += section("Ports")
    lines += table(["Port", "Direction", "Meaning"], [list(port) for port in PORTS], [14, 10, 60])

    lines += section("Supplies and references")
    lines += ["Every reference and bias comes from outside the block.", ""]
    lines += table(["Input", "Level"], [list(item) for item in SUPPLIES], [20, 50])

    lines += section("Operating conditions")
    lines += ["Every row of the results is held at the five corners below, unless its limit names fewer.", ""]
    corner_rows = [[corner["name"], corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C",
                    f"{corner.get('res', 'typical')} / {corner.get('cap', 'typical')}"]
                   for corner in config["corner"]]
    lines += table(["Corner", "Process", "vdd", "Temperature", "Resistors / capacitors"], corner_rows)

    lines += section("Results")
    lines += [
        f"The figures come from {run.name} ({shown(run.folder)}) and, for the settle row of the drawn first "
        f"integrator, from {integ1.name} ({shown(integ1.folder)}). Each is the worst over the corners and "
        "samples of its row, with the corner or sample where it occurred. The view of a transistor figure "
        "(extracted or schematic) is the netlist that signoff names for it in the run. Figures of the "
        "real-number model, the logic benches and the hardened calibration block are marked model, RTL and "
        "routed. The status is the one that signoff gave the row, and a stretch row gates nothing.",
        "",
    ]
    lines += table(["Row", "Limit", "Worst figure", "Where", "View", "Status", "Run"], results,
                   [14, 20, 12, 10, 9, 8, 18])

    lines += section("Error budget")
    lines += [
        "The budget adds the circuit's in-band noise and the quantization noise of the loop at the level of "
        "peak SNDR, and compares the result with the model's peak SNDR at each corner. Noise terms are added "
        "as a sum of squares. The amplifier terms are an estimate from .noise of both integrators in their p2 "
        "networks, because ngspice has no periodic noise analysis. The first amplifier's summing-node noise is "
        "multiplied by the top-plate factor, its white noise above 2.5 MHz folds into the band by 1/OSR, and "
        "kT/C is 4kT(Cs + Ctop)/Cs² over OSR. The quantization noise comes from a numpy run of the ideal loop "
        "with each integrator leaking Cs/(A Ci) of its state, A being the corner's DC gain, over the sndr "
        f"bench's record ({sndr_bench.CYCLES:,} cycles, tone in bin {sndr_bench.TONE_CYCLES}). The SNR of a sine "
        "is 20 log10(signal rms / noise rms), "
        "and a full-scale sine (0 dBFS, 0.25 V amplitude a side) has 0.354 V rms differential.",
        "",
    ]
    header = ["Term"] + corners
    column = [budgets[corner] for corner in corners]
    noise_rows = [
        ["Top-plate factor"] + [f"{b['noise']['top_plate_factor']:.3f}" for b in column],
        ["First amplifier, in band (uV)"] + [f"{b['noise']['amplifier1_in_band_uv']:.2f}" for b in column],
        ["First amplifier, folded (uV)"] + [f"{b['noise']['amplifier1_folded_uv']:.2f}" for b in column],
        ["Second amplifier (uV)"] + [f"{b['noise']['amplifier2_uv']:.2f}" for b in column],
        ["kT/C (uV)"] + [f"{b['noise']['ktc_uv']:.2f}" for b in column],
        ["Circuit noise, sum of squares (uV)"] + [f"{b['circuit']:.2f}" for b in column],
        ["SNR at 0 dBFS from circuit noise (dB)"] + [f"{b['snr_full_scale']:.1f}" for b in column],
        ["DC gain A1, A2 (dB)"] + [f"{b['gain1_db']:.1f}, {b['gain2_db']:.1f}" for b in column],
        ["Leak Cs/(A Ci), first and second"] + [f"{b['leak1']:.2e}, {b['leak2']:.2e}" for b in column],
        ["Level of peak SNDR (dBFS)"] + [f"{b['level']:g}" for b in column],
        ["Quantization noise of the leaky loop (uV)"] + [f"{b['quantization']:.2f}" for b in column],
        ["Total, sum of squares (uV)"] + [f"{b['total']:.2f}" for b in column],
        ["SNDR from the budget (dB)"] + [f"{b['budget_sndr']:.1f}" for b in column],
        ["Peak SNDR of the model (dB)"] + [f"{b['model_sndr']:.1f}" for b in column],
    ]
    lines += table(header, noise_rows)
    lines += [
        "The model's figure also holds slewing, incomplete settling and clipping, which the budget leaves "
        "out, so the two differ by what those cost.",
        "",
        "Settling is taken from the integ1_step bench, which times a full-scale step to 0.5 % in a stretched "
        "p2. Past that point the error is assumed to decay with the time constant of the model's loop crossing "
        "(bandwidth1_mhz), which gives the residual at the end of the normal p2 (phase_ns). The residual scales "
        "the input and the DAC charge alike, so it acts as a small gain error of the integrator. It is listed, "
        "and enters neither the noise nor the average.",
        "",
    ]
    settle_rows = [
        ["settle_ns (ns)"] + [f"{b['settle']:.1f}" for b in column],
        ["p2 length, phase_ns (ns)"] + [f"{b['phase']:.1f}" for b in column],
        ["Loop crossing, bandwidth1_mhz (MHz)"] + [f"{b['bandwidth']:.1f}" for b in column],
        ["Residual at the end of p2 (ppm of the step)"] + [f"{1e6 * b['residual']:.3g}" for b in column],
    ]
    lines += table(header, settle_rows)

    worst_leak = max(corners, key=lambda corner: budgets[corner]["leak_error"])
    worst_sinc2 = max(corners, key=lambda corner: budgets[corner]["sinc2_error"])
    worst_agreement = max(corners, key=lambda corner: budgets[corner]["agreement"])
    calibrated, calibrated_where, _ = calibrated
    offset_pct = 100 * abs(float(calibrated["value"])) / (1e3 * FULL_SCALE)
    leak_pct = budgets[worst_leak]["leak_error"]
    lines += [
        f"The accuracy of the average at +{DC_INPUT_FS:g} FS adds the error terms linearly. A leaking first "
        "integrator moves the average by x1/A at the input, bounded here with the peak of x1 that the "
        "modulator bench records. The calibrated offset is the largest magnitude over the mismatch samples of the "
        "calibration bench. The transistor figure is the modulator bench's sinc2 average at trim code 0, "
        "which also holds the uncalibrated offset of the nominal circuit and the error of a 128-cycle sinc2.",
        "",
    ]
    accuracy_rows = [
        ["Offset after calibration", f"{offset_pct:.4f}", calibrated_where,
         f"calibrated_offset_mv = {calibrated['value']} mV"],
        ["Finite-gain leakage", f"{leak_pct:.4f}", worst_leak,
         f"x1 of {budgets[worst_leak]['x1_peak']:.3f} V over A1 of {budgets[worst_leak]['gain1_db']:.1f} dB"],
        ["Sum of the terms", f"{offset_pct + leak_pct:.4f}", f"{calibrated_where}, {worst_leak}", "linear sum"],
        ["Transistors, sinc2 average", f"{budgets[worst_sinc2]['sinc2_error']:.4f}", worst_sinc2,
         "modulator bench, worst corner"],
        ["Model against transistors", f"{budgets[worst_agreement]['agreement']:.4f}", worst_agreement,
         "modulator bench, worst corner"],
    ]
    lines += table(["Term", "Error (%FS)", "Where", "From"], accuracy_rows, [24, 10, 10, 40])

    lines += section("Model parameters")
    lines += [
        "The real-number model takes these parameters from the characterisation that the sndr bench runs at "
        "each corner of the run. It holds trim code 0, so its trim weights are the nominal ones. "
        "noise_in_band_uv is the estimate from .noise and kT/C above.",
        "",
    ]
    parameter_rows = []
    for name, unit in blocks.PARAMETERS.items():
        parameter_rows.append([name + (f" ({unit})" if unit else "")]
                              + [number(budgets[corner]["params"][name], 4) for corner in corners])
    lines += table(["Parameter"] + corners, parameter_rows)

    lines += section("Figures")
    for name, caption in figures:
        lines += [f".. figure:: {name}", "", f"   {caption}", ""]

    return "\n".join(lines).rstrip("\n") + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/datasheet.py")
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "signoff" / "dsmon",
                        help="folder of a signoff run of signoff/dsmon.toml")
    parser.add_argument("--integ1-run", type=Path, default=ROOT / "build" / "signoff" / "integ1",
                        help="folder of a signoff run of signoff/integ1.toml")
    parser.add_argument("--config", default="signoff/dsmon.toml")
    parser.add_argument("--integ1-config", default="signoff/integ1.toml")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "datasheet.rst")
    parser.add_argument("--figures", type=Path, default=ROOT / "doc", help="folder of the drawings")
    parser.add_argument("--draw", action="store_true",
                        help="draw doc/sndr_sweep.png, spectrum.png and integ1_step.png from the run first")
    args = parser.parse_args(argv)

    problems = Problems()
    run = Run(args.run, problems)
    integ1 = Run(args.integ1_run, problems)
    config = problems.attempt(load_config, args.config)
    integ1_config = problems.attempt(load_config, args.integ1_config)
    try:
        if config is None or integ1_config is None:
            problems.check()
        text = build(run, integ1, config, integ1_config, args.draw, problems, args.figures, args.out)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    print(f"datasheet: wrote {shown(args.out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
