import concurrent.futures
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "doc" / "records"))

import model_records  # noqa: E402
from summarise import RecordError  # noqa: E402

STEP = 1e-3
TIMES = np.arange(10000) * STEP
AMPLITUDE = 40e-6


def tone(frequency, amplitude, phase=0.0):
    return amplitude * np.sin(2 * np.pi * frequency * TIMES + phase)


# PEAK-TO-PEAK AND RMS IN THE BAND

def test_band_keeps_an_inside_tone_and_drops_the_rest():
    values = 1.5 + tone(1.0, AMPLITUDE) + tone(50.0, 5 * AMPLITUDE, 0.3) \
        + tone(200.0, 3 * AMPLITUDE, 1.1) + tone(10.5, 2 * AMPLITUDE)
    figures = model_records.noise_figures(values, STEP)
    assert figures["pp"] == pytest.approx(2 * AMPLITUDE, rel=0.01)
    assert figures["rms"] == pytest.approx(AMPLITUDE / math.sqrt(2), rel=0.01)


@pytest.mark.parametrize("frequency, kept", [(0.1, True), (10.0, True), (10.1, False), (30.0, False)])
def test_band_edges(frequency, kept):
    figures = model_records.noise_figures(2.0 + tone(frequency, AMPLITUDE), STEP)
    assert figures["pp"] == pytest.approx(2 * AMPLITUDE if kept else 0.0, rel=0.01, abs=1e-12)


def test_band_needs_a_record_of_ten_seconds():
    with pytest.raises(RecordError, match="too coarse"):
        model_records.noise_figures(np.ones(5000), STEP)


def test_table_rms_of_a_flat_density():
    parameters = model_records.characterise.read_parameters(CASES / "model_flat.params")
    # 100 bins of 0.1 Hz, 0.1 to 10 Hz
    assert model_records.table_rms(parameters, 0, 10000, STEP) == pytest.approx(1e-6 * math.sqrt(10), rel=1e-9)
    assert model_records.table_rms(parameters, 1, 10000, STEP) == pytest.approx(2e-6 * math.sqrt(10), rel=1e-9)


@pytest.mark.parametrize("pairs", [[(1, 3.0), (2, 7.0), (3, 5.0)], [(3, 5.0), (2, 7.0), (1, 3.0)]])
def test_largest_over_seeds(pairs):
    assert model_records.largest(pairs) == (2, 7.0)


# BOX TC

def test_tc_of_known_slopes():
    points = {}
    for temperature in model_records.TEMPERATURES:
        points[(0, round(temperature, 3))] = 1.5 + 30e-6 * (temperature - 27)
        points[(1, round(temperature, 3))] = 2.0 - 80e-6 * (temperature - 27)
    rising = model_records.tc_figures(points, 0)
    assert rising["tc"] == pytest.approx(30e-6 * 105 / (1.500165 * 105) * 1e6, rel=1e-9)
    assert rising[-20.0] == pytest.approx(1.49859, abs=1e-9)
    assert rising[85.0] == pytest.approx(1.50174, abs=1e-9)
    assert rising["least"][1] == -20.0 and rising["greatest"][1] == 85.0
    falling = model_records.tc_figures(points, 1)
    assert falling["tc"] == pytest.approx(80e-6 * 105 / (1.99956 * 105) * 1e6, rel=1e-9)
    assert falling["least"][1] == 85.0 and falling["greatest"][1] == -20.0


def test_tc_with_a_missing_temperature_fails():
    points = {(0, round(temperature, 3)): 1.5 for temperature in model_records.TEMPERATURES}
    del points[(0, 40.0)]
    with pytest.raises(RecordError, match="no VREF at 40 C"):
        model_records.tc_figures(points, 0)


# RECORD OF VREF

def write_record(path, lines):
    path.write_text("".join(line + "\n" for line in lines))
    return path


def good_lines(count=10000):
    return [f"{index * STEP:.9f} {1.5 + 1e-6 * math.sin(index):.12f}" for index in range(count)]


def test_record_reads_back(tmp_path):
    values = model_records.read_record(write_record(tmp_path / "r.txt", good_lines()), STEP, 10.0)
    assert len(values) == 10000
    assert values[3] == pytest.approx(1.5 + 1e-6 * math.sin(3), abs=1e-12)


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:-1], "9999 samples, expected 10000"),
    (lambda lines: lines[:5] + ["0.005000000 1.5x"] + lines[6:], ":6: garbled line"),
    (lambda lines: lines[:5] + ["0.005000000"] + lines[6:], ":6: garbled line"),
    (lambda lines: lines[:5] + ["0.005000000 nan"] + lines[6:], ":6: non-finite"),
    (lambda lines: lines[:5] + ["0.006000000 1.5"] + lines[6:], "not 0.001 s apart"),
])
def test_garbled_record_fails(tmp_path, change, message):
    path = write_record(tmp_path / "r.txt", change(good_lines()))
    with pytest.raises(RecordError, match=message):
        model_records.read_record(path, STEP, 10.0)


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError, match="missing"):
        model_records.read_record(tmp_path / "nothing.txt", STEP, 10.0)


# PAGES FROM A HAND-MADE RUN

def fake_run(folder, parameters, corner="tt"):
    """A model bench run folder as signoff leaves it, with record.sh's .run and .log beside it."""
    run = folder / f"model_{corner}"
    (run / "spec" / "model" / corner).mkdir(parents=True)
    (run / "netlists").mkdir()
    (run / "netlists" / "core.spice").write_text("")
    (run / "netlists" / "buffer.schematic.spice").write_text("")
    if parameters:
        shutil.copy(parameters, run / "spec" / "model" / corner / "clovref.params")
    (folder / f"model_{corner}.run").write_text(
        f"command\tsignoff sim signoff/clovref.toml model --corner {corner} -j 2 "
        f"--out build/records/model_{corner}\nstarted\t2026-12-25T12:00:00Z\nseconds\t200\nstatus\t0\n")
    (folder / f"model_{corner}.log").write_text("Not a sign-off. Schematic of buffer; runs in x\n")
    return run


def records(*arguments, cwd=ROOT):
    command = [sys.executable, str(ROOT / "doc" / "records" / "model_records.py"), *map(str, arguments)]
    return subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=120)


def test_noise_page_meets_a_flat_table(tmp_path):
    run = fake_run(tmp_path, CASES / "model_flat.params")
    output = tmp_path / "model_noise.md"
    # a work folder relative to the caller, as record.sh gives it
    result = records("noise", f"tt={run}", "--work", "work", "--output", output, "--jobs", "4",
                     cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    rows = {}
    for line in output.read_text().splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if cells[0].startswith("tt, 3.3 V, rsel="):
            rows[cells[0]] = cells
    low, high = rows["tt, 3.3 V, rsel=0 (1.5 V)"], rows["tt, 3.3 V, rsel=1 (2.0 V)"]
    assert low[6] == "3.16" and high[6] == "6.32"
    assert float(low[7]) == pytest.approx(1.0, abs=0.1)
    assert float(high[7]) == pytest.approx(1.0, abs=0.1)
    # Gaussian noise over 200 independent points runs to about 6 rms peak to peak.
    assert 4.5 < float(low[2]) / float(low[5]) < 9
    assert "extracted core, other blocks schematic" in output.read_text()


def test_garbled_parameters_fail(tmp_path):
    garbled = tmp_path / "garbled.params"
    garbled.write_text((CASES / "model_flat.params").read_text().replace("noise0 1 1e-06", "noise0 1 1e-06x"))
    run = fake_run(tmp_path, garbled)
    result = records("noise", f"tt={run}", "--work", tmp_path / "work")
    assert result.returncode == 1
    assert "garbled line 'noise0 1 1e-06x'" in result.stderr


def test_parameters_of_another_supply_fail(tmp_path):
    run = fake_run(tmp_path, CASES / "model_flat.params", corner="slow")
    result = records("tc", f"slow={run}", "--work", tmp_path / "work")
    assert result.returncode == 1
    assert "vdd_ref 3.3 is not the 3 V of corner slow" in result.stderr


def test_run_without_parameters_is_a_miss(tmp_path):
    run = fake_run(tmp_path, None)
    output = tmp_path / "model_noise.md"
    result = records("noise", f"tt={run}", "--work", tmp_path / "work", "--output", output)
    assert result.returncode == 1
    misses = output.read_text().split("## Misses")[1]
    assert "tt, 3.3 V, rsel=0 (1.5 V): MISSING, no parameter file" in misses
    assert "None." not in misses


def test_missing_run_fails(tmp_path):
    result = records("tc", f"tt={tmp_path / 'nothing'}", "--work", tmp_path / "work")
    assert result.returncode == 1
    assert "nothing.run: missing" in result.stderr


# NOISE SOURCE OF THE MODEL IN ICARUS

def compile_bench(folder, step_ns):
    compiled = folder / f"noise_{step_ns:g}.vvp"
    subprocess.run(["iverilog", "-g2012", f"-Pnoise_tb.STEP_NS={step_ns:g}", "-o", str(compiled),
                    str(ROOT / "model" / "clovref.sv"), str(ROOT / "model" / "noise_tb.sv")],
                   check=True, capture_output=True, timeout=60)
    return compiled


def simulate(compiled, folder, parameters, rsel, seed, seconds, step_ns, settle_ms=100.0):
    out = folder / f"{compiled.stem}_{rsel}_{seed}.txt"
    result = subprocess.run(["vvp", "-n", str(compiled), f"+clovref_params={parameters}",
                             f"+clovref_noise_seed={seed}", f"+out={out}", "+vdd=3.3", f"+rsel={rsel}",
                             f"+seconds={seconds}", f"+settle_ms={settle_ms}"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0 and "FATAL" not in result.stdout, result.stdout
    return model_records.read_record(out, step_ns * 1e-9, seconds)


def averaged_periodogram(values, step, length):
    """One-sided density (V^2/Hz), Hann window, half-overlapping segments."""
    window = np.hanning(length)
    starts = range(0, len(values) - length + 1, length // 2)
    power = np.mean([np.abs(np.fft.rfft((values[start:start + length] - values[start:start + length].mean())
                                        * window)) ** 2 for start in starts], axis=0)
    return np.fft.rfftfreq(length, step), power * 2 * step / np.sum(window ** 2)


def flicker(frequency, at_tenth):
    return at_tenth * np.sqrt(0.1 / frequency)


# The tables hold 1 uV/rtHz flat and 10 uV/rtHz at 0.1 Hz falling as 1/f, and
# the 2.0 V range twice that; each band's mean density must land within 10% of
# the table's, so a factor of 2 in amplitude, or a swapped range, is caught.
@pytest.mark.parametrize("case, rsel, step_ns, bands", [
    ("model_flat", 0, 1e6, [(3, 10), (20, 100), (100, 400)]),
    ("model_flat", 1, 1e6, [(3, 10), (20, 100), (100, 400)]),
    ("model_flicker", 1, 1e6, [(3, 10), (20, 100), (100, 400)]),
    ("model_flicker", 0, 1e7, [(0.3, 1), (1, 5), (5, 40)]),
])
def test_noise_source_meets_its_table(tmp_path, case, rsel, step_ns, bands):
    compiled = compile_bench(tmp_path, step_ns)
    step = step_ns * 1e-9
    values = simulate(compiled, tmp_path, CASES / f"{case}.params", rsel, seed=7,
                      seconds=60000 * step, step_ns=step_ns)
    frequency, density = averaged_periodogram(values, step, 1000)
    scale = 2.0 if rsel else 1.0
    for low, high in bands:
        inside = (frequency >= low) & (frequency <= high)
        table = 1e-6 * scale * np.ones(inside.sum()) if case == "model_flat" \
            else flicker(frequency[inside], 1e-5 * scale)
        ratio = math.sqrt(np.mean(density[inside]) / np.mean(table ** 2))
        assert ratio == pytest.approx(1.0, abs=0.1), f"{low} to {high} Hz: {ratio:.3f} of the table"


def test_noise_starts_at_its_full_spread(tmp_path):
    """Across seeds, VREF just after power-up spreads as widely as two minutes later."""
    text = (CASES / "model_flicker.params").read_text()
    low = text.replace("noise_hz 0 0.1\n", "noise_hz 0 0.001\n").replace(
        "noise0 0 1e-05\n", "noise0 0 0.0001\n").replace("noise1 0 2e-05\n", "noise1 0 0.0002\n")
    assert low.count("0.001\n") == 1 and "noise0 0 0.0001" in low
    parameters = tmp_path / "low.params"
    parameters.write_text(low)
    compiled = compile_bench(tmp_path, 1e8)
    with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
        runs = list(pool.map(lambda seed: simulate(compiled, tmp_path, parameters, 0, seed, 120.0, 1e8,
                                                      settle_ms=300.0), range(1, 61)))
    first = np.var([values[0] for values in runs])
    late = np.var([values[-1] for values in runs])
    assert 0.6 < first / late < 1.7
