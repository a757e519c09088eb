#!/usr/bin/env python3
"""Records of the clovref model: box TC in 1 C steps and VREF noise from 0.1 to 10 Hz."""
import argparse
import concurrent.futures
import math
import os
import shlex
import subprocess
import sys
import time
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
for folder in ("benches", "model", "doc/records"):
    sys.path.insert(0, str(ROOT / folder))

import characterise  # noqa: E402
import measure  # noqa: E402
import summarise  # noqa: E402
from summarise import RecordError, table  # noqa: E402

RANGES = {0: "1.5 V", 1: "2.0 V"}
TEMPERATURES = np.arange(-20.0, 86.0)   # C, 1 C steps
TC_POINTS = summarise.TC_POINTS

NOISE_SOURCES = [ROOT / "model" / "clovref.sv", ROOT / "model" / "noise_tb.sv"]
NOISE_STEP_NS = 1e6
NOISE_SETTLE_MS = 100.0
RECORD_S = 10.0
BAND = (0.1, 10.0)                      # Hz
SEEDS = tuple(range(1, 11))


# RECORD OF VREF

def read_record(path, step, seconds):
    """Times and VREF that noise_tb wrote: one line a step, 'seconds volts', from zero."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise RecordError(f"{path}: missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: unreadable ({error})") from None
    expected = round(seconds / step)
    if len(lines) != expected:
        raise RecordError(f"{path}: {len(lines)} samples, expected {expected}")
    values = np.empty((len(lines), 2))
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        try:
            if len(fields) != 2:
                raise ValueError
            values[number - 1] = [float(fields[0]), float(fields[1])]
        except ValueError:
            raise RecordError(f"{path}:{number}: garbled line '{line}'") from None
        if not np.all(np.isfinite(values[number - 1])):
            raise RecordError(f"{path}:{number}: non-finite value in '{line}'")
    times = values[:, 0]
    if np.max(np.abs(times - step * np.arange(len(times)))) > 1e-6 * step:
        raise RecordError(f"{path}: samples are not {step:g} s apart from zero")
    return values[:, 1]


def band_limited(values, step, low, high):
    """The record with every FFT bin outside low to high Hz, DC with them, set to zero."""
    values = np.asarray(values, dtype=float)
    resolution = 1.0 / (len(values) * step)
    if resolution > low * (1 + 1e-9):
        raise RecordError(f"a record of {len(values) * step:g} s has bins {resolution:g} Hz apart, "
                          f"too coarse for {low:g} Hz")
    if high >= 0.5 / step:
        raise RecordError(f"{high:g} Hz is not below the Nyquist frequency of a {step:g} s step")
    frequency = np.fft.rfftfreq(len(values), step)
    kept = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    return np.fft.irfft(np.where(kept, np.fft.rfft(values), 0.0), len(values))


def noise_figures(values, step, low=BAND[0], high=BAND[1]):
    band = band_limited(values, step, low, high)
    return {"pp": float(band.max() - band.min()), "rms": float(np.sqrt(np.mean(band ** 2)))}


def table_rms(parameters, rsel, count, step, low=BAND[0], high=BAND[1]):
    """RMS that the noise table gives over the same FFT bins, with the model's log-log reading."""
    hz, density = noise_table(parameters, rsel)
    frequency = np.fft.rfftfreq(count, step)
    kept = frequency[(frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))]
    power = np.exp(2 * np.interp(np.log(kept), np.log(hz), np.log(density)))
    return float(np.sqrt(np.sum(power) / (count * step)))


def noise_table(parameters, rsel):
    try:
        count = int(parameters["noise_points"][0])
        hz = np.array([parameters["noise_hz"][index] for index in range(count)])
        density = np.array([parameters[f"noise{rsel}"][index] for index in range(count)])
    except KeyError as error:
        raise RecordError(f"noise table incomplete, no {error}") from None
    if count < 2 or np.any(np.diff(hz) <= 0) or np.any(hz <= 0) or np.any(density <= 0):
        raise RecordError("noise table does not rise in frequency with positive densities")
    return hz, density


def largest(values):
    """Greatest figure and its seed, from (seed, figure) pairs."""
    if not values:
        raise RecordError("no figures")
    return max(values, key=lambda pair: pair[1])


# TEMPERATURE SWEEP

def tc_figures(points, rsel, temperatures=TEMPERATURES):
    """Box TC and VREF at the ends and 27 C of one range, from the model's (range, temperature) points."""
    missing = [float(point) for point in temperatures if (rsel, round(float(point), 3)) not in points]
    if missing:
        raise RecordError(f"range {rsel}: no VREF at {missing[0]:g} C "
                          f"and {len(missing) - 1} more temperatures")
    vref = np.array([points[(rsel, round(float(point), 3))] for point in temperatures])
    found = {point: float(vref[int(np.argmin(np.abs(temperatures - point)))]) for point in TC_POINTS
             if np.min(np.abs(temperatures - point)) < 1e-6}
    found["tc"] = measure.box_tc(temperatures, vref)
    found["least"] = (float(vref.min()), float(temperatures[vref.argmin()]))
    found["greatest"] = (float(vref.max()), float(temperatures[vref.argmax()]))
    return found


# RUNS

class Corner:
    """One model bench run: its corner, supply and parameter file."""

    def __init__(self, run, corners):
        self.run = run
        words = shlex.split(run.facts["command"])
        names = words[words.index("--corner") + 1].split(",") if "--corner" in words else []
        if len(names) != 1 or names[0] not in corners:
            raise RecordError(f"run {run.label}: '{run.facts['command']}' names no single known corner")
        self.name = names[0]
        self.vdd = float(corners[self.name]["vdd"])
        self.temperature = float(corners[self.name]["temp"])
        self.path = run.folder / "spec" / "model" / self.name / "clovref.params"
        self.parameters = None
        self.problem = None
        if not self.path.exists():
            self.problem = f"no parameter file {self.path} (run status {run.facts['status']}, see its log)"
            return
        try:
            self.parameters = characterise.read_parameters(self.path)
        except characterise.ModelError as error:
            raise RecordError(str(error)) from None
        stated = self.parameters.get("vdd_ref", {}).get(0)
        if stated is None or abs(stated - self.vdd) > 1e-9:
            raise RecordError(f"{self.path}: vdd_ref {stated} is not the {self.vdd:g} V of corner {self.name}")

    def label(self):
        return f"{self.name}, {self.vdd:g} V"


def load(arguments, config):
    rows, corners = summarise.read_config(config)
    runs = summarise.load_runs(arguments, corners)
    if not runs:
        raise RecordError("no runs given")
    return rows, [Corner(run, corners) for run in runs]


def run_command(command, log, cwd):
    status = subprocess.run(command, cwd=cwd, stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise RecordError(f"{command[0]} failed (status {status}), see {log.name}")


def run_noise(work, compiled, corner, rsel, seed):
    name = f"{corner.name}_rsel{rsel}_seed{seed}"
    out = work / f"{name}.txt"
    out.unlink(missing_ok=True)
    log_path = work / f"{name}.log"
    with open(log_path, "w") as log:
        run_command(["vvp", "-n", str(compiled), f"+clovref_params={corner.path.resolve()}",
                     f"+clovref_noise_seed={seed}", f"+out={out.name}", f"+vdd={corner.vdd}",
                     f"+rsel={rsel}", f"+temperature={corner.temperature}", f"+seconds={RECORD_S}",
                     f"+settle_ms={NOISE_SETTLE_MS}"], log, work)
    if "FATAL" in log_path.read_text():
        raise RecordError(f"the model stopped, see {log_path}")
    return read_record(out, NOISE_STEP_NS * 1e-9, RECORD_S)


# MARKDOWN

def model_section(command, started, seconds, lines):
    return "\n\n".join([
        "## Model runs",
        "This page is generated by doc/records/model_records.py, with the command below.",
        table(["Command", "Started (UTC)", "Wall time"],
              [[f"`{command}`", started, f"{seconds / 60:.1f} min"]]),
        "\n".join(f"- {line}" for line in lines),
    ])


def misses_section(misses, none):
    if not misses:
        return "## Misses\n\n" + none
    return "## Misses\n\n" + "\n".join(f"- {miss}" for miss in misses)


def netlists(run):
    """Which blocks a run simulated extracted, from the netlists signoff copied into its folder."""
    names = sorted(path.name for path in (run.folder / "netlists").glob("*.spice"))
    if not names:
        return "netlists not found in the run folder"
    extracted = [name.removesuffix(".spice") for name in names if not name.endswith(".schematic.spice")]
    if not extracted:
        return "every block schematic"
    return f"extracted {', '.join(extracted)}, other blocks schematic"


def common_netlists(corners):
    kinds = sorted({netlists(corner.run) for corner in corners})
    return kinds[0] if len(kinds) == 1 else "netlists differ between the runs, see below"


def source_sentence(corner):
    return (f"Model figures, with the parameters that run {corner.run.label} fitted to block "
            f"simulations at corner {corner.name} ({netlists(corner.run)}), read from {corner.path}.")


# PAGES

def tc_page(corners, rows, work, jobs):
    limit = rows["tc"]["max"]
    parts = ["# Temperature coefficient of the model in 1 C steps",
             "These figures come from the real-number model of clovref, not from a transistor-level "
             "run. At each corner the model bench fits the model's parameters to block simulations "
             f"({common_netlists(corners)}), and Icarus Verilog then runs the model "
             "through clovref_tb from -20 to 85 C in 1 C steps at the corner's supply, with a "
             "power-up at every point. The box TC is measure.py's, (max - min) / (mean * 105 C), "
             f"in each range. The specification's limit on the tc row is {limit:g} ppm/C.",
             summarise.runs_section([corner.run for corner in corners])]
    sweeps = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        for corner in corners:
            if corner.parameters is not None:
                folder = work.resolve() / corner.name
                folder.mkdir(parents=True, exist_ok=True)
                sweeps[corner] = pool.submit(characterise.run_model, folder, corner.path.resolve(),
                                             TEMPERATURES, corner.vdd)
    sections = []
    misses = []
    for corner in corners:
        body = []
        if corner.parameters is None:
            misses.append(f"{corner.label()}: MISSING, {corner.problem}")
            sections += [f"## {corner.label()}", f"MISSING: {corner.problem}."]
            continue
        try:
            points = sweeps[corner].result()
        except characterise.ModelError as error:
            raise RecordError(f"{corner.label()}: {error}") from None
        for rsel, nominal in RANGES.items():
            found = tc_figures(points, rsel)
            result = summarise.verdict(found["tc"], rows["tc"])
            if result.startswith("MISS"):
                result += f" by {summarise.margin(found['tc'], rows['tc']):.2f} ppm/C"
                misses.append(f"{corner.label()} rsel={rsel}: {found['tc']:.2f} ppm/C, {result}")
            body.append([f"rsel={rsel} ({nominal})"]
                        + [summarise.fixed(found.get(point), 5) for point in TC_POINTS]
                        + [summarise.extreme(found["least"]), summarise.extreme(found["greatest"]),
                           f"{found['tc']:.2f}", f"{limit:g}", result])
        header = ["Range"] + [f"VREF at {point:g} C (V)" for point in TC_POINTS] \
            + ["Least VREF (V at C)", "Greatest VREF (V at C)", "Box TC (ppm/C)", "Limit", "Result"]
        sections += [f"## {corner.label()}",
                     source_sentence(corner) + f" Icarus run in {work / corner.name}.",
                     table(header, body)]
    return parts, sections, misses, [
        f"Icarus Verilog runs model/clovref.sv with model/clovref_tb.sv, as the model bench does, "
        f"at {len(TEMPERATURES)} temperatures in each range."]


def noise_page(corners, rows, work, jobs):
    step = NOISE_STEP_NS * 1e-9
    count = round(RECORD_S / step)
    parts = ["# VREF noise from 0.1 to 10 Hz, model",
             "These figures come from the real-number model of clovref, not from a transistor-level "
             "run. At each corner the model bench takes the noise density at VREF in each range from "
             f".noise runs of the core and buffer blocks ({common_netlists(corners)}) and "
             "writes it to the model's noise table, and the model's seeded source turns that table "
             "into a waveform.",
             f"noise_tb runs the model with an update step of {NOISE_STEP_NS / 1e6:g} ms, waits "
             f"{NOISE_SETTLE_MS:g} ms after EN and writes VREF at every step for {RECORD_S:g} s. The "
             f"step puts the Nyquist frequency at {0.5 / step:g} Hz, far above the band, and a "
             f"record holds {count} updates. The record's FFT bins ({1 / RECORD_S:g} Hz apart) from "
             f"{BAND[0]:g} to {BAND[1]:g} Hz, both ends included, are kept and every other bin, DC "
             "with them, is set to zero before the inverse transform. The peak-to-peak and the rms "
             f"are read from that waveform for each of the seeds {SEEDS[0]} to {SEEDS[-1]}. The rms "
             "from the table sums the table's density over the same bins, and the measured rms "
             "is the root of the mean square over the seeds. The measured rms runs above the "
             "table's mostly in the 0.1 Hz bin, into which the wander below 0.1 Hz leaks through "
             "the ends of the record. The specification sets no limit in this band. A seed draws the same sequence in both ranges, so the two ranges of one "
             "seed differ mainly in scale.",
             summarise.runs_section([corner.run for corner in corners])]

    # Icarus runs in the work folder, so every path it is given is absolute.
    shown = work
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    compiled = work / "noise_tb.vvp"
    with open(work / "compile.log", "w") as log:
        run_command(["iverilog", "-g2012", f"-Pnoise_tb.STEP_NS={NOISE_STEP_NS:g}", "-o", str(compiled)]
                    + [str(path) for path in NOISE_SOURCES], log, work)

    jobs_list = [(corner, rsel, seed) for corner in corners if corner.parameters is not None
                 for rsel in RANGES for seed in SEEDS]
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {key: pool.submit(run_noise, work, compiled, *key) for key in jobs_list}
        figures = {key: noise_figures(future.result(), step) for key, future in futures.items()}

    summary = []
    each = {seed: [str(seed)] for seed in SEEDS}
    columns = []
    misses = []
    for corner in corners:
        for rsel, nominal in RANGES.items():
            where = f"{corner.label()}, rsel={rsel} ({nominal})"
            if corner.parameters is None:
                misses.append(f"{where}: MISSING, {corner.problem}")
                summary.append([where, "run " + corner.run.label] + ["missing"] * 6)
                continue
            columns.append(f"{corner.name} rsel={rsel}")
            found = [(seed, figures[(corner, rsel, seed)]) for seed in SEEDS]
            seed, top = largest([(seed, value["pp"]) for seed, value in found])
            rms = math.sqrt(np.mean([value["rms"] ** 2 for _, value in found]))
            expected = table_rms(corner.parameters, rsel, count, step)
            for seed_each, value in found:
                each[seed_each].append(f"{value['pp'] * 1e6:.1f}")
            summary.append([where, f"run {corner.run.label}", f"{top * 1e6:.1f}", str(seed),
                            f"{np.mean([value['pp'] for _, value in found]) * 1e6:.1f}",
                            f"{rms * 1e6:.2f}", f"{expected * 1e6:.2f}", f"{rms / expected:.3f}"])
    sections = [
        "## Figures",
        table(["Where", "Parameters", "Largest p-p (uV)", "Seed of largest", "Mean p-p (uV)",
               "RMS over seeds (uV)", "RMS from the table (uV)", "Measured / table"], summary),
        "## Peak-to-peak of each seed (uV)",
        table(["Seed"] + columns, [each[seed] for seed in SEEDS]),
    ]
    return parts, sections, misses, [
        f"Icarus Verilog runs model/clovref.sv with model/noise_tb.sv at STEP_NS "
        f"{NOISE_STEP_NS:g}, once for each corner, range and seed, and leaves the records in {shown}."]


PAGES = {"tc": tc_page, "noise": noise_page}
NONE = {"tc": "None. Every figure above meets its limit.",
        "noise": "None. Every corner and range gave a record for every seed."}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Records of the clovref model from its parameter files.")
    parser.add_argument("record", choices=sorted(PAGES))
    parser.add_argument("runs", nargs="*", help="LABEL=FOLDER, the --out folder of a model bench run")
    parser.add_argument("--config", default="signoff/clovref.toml")
    parser.add_argument("--work", required=True, help="folder for the Icarus runs")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("RECORDS_JOBS", "2")))
    parser.add_argument("--output")
    args = parser.parse_intermixed_args(argv)

    command = " ".join(["python3", "doc/records/model_records.py"]
                       + [shlex.quote(word) for word in (argv if argv is not None else sys.argv[1:])])
    started = datetime.now(timezone.utc).strftime("%Y-%m-%dT%H:%M:%SZ")
    begin = time.monotonic()
    try:
        rows, corners = load(args.runs, args.config)
        parts, sections, misses, lines = PAGES[args.record](corners, rows, Path(args.work), args.jobs)
        parts += [model_section(command, started, time.monotonic() - begin, lines)] + sections \
            + [misses_section(misses, NONE[args.record]),
               summarise.signoff_section([corner.run for corner in corners])]
        summarise.write(args.output, parts)
    except (RecordError, characterise.ModelError, measure.MeasureError) as error:
        print(f"model_records.py {args.record}: error: {error}", file=sys.stderr)
        return 1
    return 1 if misses and any("MISSING" in miss for miss in misses) else 0


if __name__ == "__main__":
    sys.exit(main())
