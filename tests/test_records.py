import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "doc" / "records"))

import summarise  # noqa: E402

CONFIG = "doc/records/crossings.toml"


def run(*arguments):
    command = [sys.executable, str(ROOT / "doc" / "records" / "summarise.py"), *arguments]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)


def copy_case(name, folder):
    """A case's run folder with its .log and .run beside it, in a scratch folder."""
    shutil.copytree(CASES / name, folder / name)
    for suffix in (".log", ".run"):
        shutil.copy(CASES / (name + suffix), folder / (name + suffix))
    return folder / name


def figures_row(text, where):
    line = next(line for line in text.splitlines() if line.startswith(f"| {where} |"))
    return [cell.strip() for cell in line.strip("|").split("|")]


# STATISTICS

def test_statistics_of_known_values():
    stats = summarise.statistics([1.49, 1.52, 1.50, 1.51])
    assert stats["count"] == 4
    assert stats["mean"] == pytest.approx(1.505, abs=1e-12)
    assert stats["sigma"] == pytest.approx(math.sqrt(5e-4 / 3), rel=1e-9)
    assert stats["ratio"] == pytest.approx(0.008578036, rel=1e-6)


def test_statistics_need_two_values():
    with pytest.raises(summarise.RecordError):
        summarise.statistics([1.5])


@pytest.mark.parametrize("values", [[5.0, 70.0, -10.0], [-10.0, 70.0, 5.0]])
def test_worst_against_a_max_is_the_greatest(values):
    assert summarise.worst(values, {"max": 60}) == 70.0


@pytest.mark.parametrize("values", [[50.0, 44.0, 60.0], [60.0, 44.0, 50.0]])
def test_worst_against_a_min_is_the_least(values):
    assert summarise.worst(values, {"min": 45}) == 44.0


def test_verdict_and_margin_sides():
    assert summarise.verdict(61.0, {"max": 60}) == "MISS"
    assert summarise.verdict(-61.0, {"max": 60}) == "PASS"
    assert summarise.verdict(44.0, {"min": 45}) == "MISS"
    assert summarise.margin(61.5, {"max": 60}) == pytest.approx(1.5)
    assert summarise.margin(44.0, {"min": 45}) == pytest.approx(1.0)
    assert summarise.verdict(None, {"max": 60}) == "MISSING"
    assert summarise.verdict(130.0, {"max": 120, "stretch": True}) == "MISS (stretch)"
    assert summarise.verdict(250.0, {"max": 200, "corners": ["tt"]}, "slow").startswith(
        "not judged")


# WHERE

def test_where_of_values_and_folders_agree():
    where, statistic = summarise.parse_where("ss_bcs_hot rsel=0 temp=85.0 sample 12")
    folder = summarise.parse_folder("ss_bcs_hot_rsel_0_temp_85.0_sample_12",
                                    ["ss_bcs_hot", "slow"])
    assert statistic is None
    assert where.key() == folder.key()
    assert where.folder() == "ss_bcs_hot_rsel_0_temp_85.0_sample_12"

    head, statistic = summarise.parse_where("tt rsel=1, sigma/mean of 300 samples")
    assert statistic == ("sigma/mean", 300)
    assert head.key() == summarise.parse_where("tt rsel=1.0")[0].key()


# RECORDS FROM A KNOWN VALUES.CSV

def mismatch_record(tmp_path, case):
    """The mismatch record of one case's run, which must be written."""
    output = tmp_path / "mismatch.md"
    result = run("mismatch", "--config", CONFIG, "--output", str(output), f"tt={CASES / case}")
    assert result.returncode == 0, result.stderr
    return output.read_text()


def test_mismatch_record(tmp_path):
    text = mismatch_record(tmp_path, "records_mismatch")
    assert figures_row(text, "tt rsel=0") == [
        "tt rsel=0", "4 of 4", "1.505", "12.910", "0.858%", "1.49", "1.52", "1.5%", "PASS"]
    assert figures_row(text, "tt rsel=1")[1:5] == ["3 of 4", "2.00333", "25.166", "1.256%"]
    assert "samples 4 gave no VREF" in text
    assert '"Schematic of enable, core, startup, noise_filter, buffer and 1 more"' in text
    assert "`signoff sim doc/records/crossings.toml mismatch --corner tt --samples 4" in text


def test_mismatch_record_refuses_a_sigma_unlike_signoffs(tmp_path):
    folder = copy_case("records_mismatch", tmp_path)
    values = folder / "spec" / "values.csv"
    values.write_text(values.read_text().replace("0.008578036204224631", "0.017156072408449262"))
    result = run("mismatch", "--config", CONFIG, f"tt={folder}")
    assert result.returncode == 1
    assert "against 0.0171561 from signoff" in result.stderr


@pytest.mark.parametrize("reverse", [False, True])
def test_tc_mismatch_worst_sample(tmp_path, reverse):
    folder = copy_case("records_tc_mismatch", tmp_path)
    values = folder / "spec" / "values.csv"
    lines = values.read_text().splitlines()
    if reverse:
        values.write_text("\n".join(lines[:1] + lines[:0:-1]) + "\n")
    output = tmp_path / "tc_mismatch.md"
    result = run("tc_mismatch", "--config", CONFIG, "--output", str(output), f"slow={folder}")
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    cells = figures_row(text, "slow rsel=1")
    assert cells[1:6] == ["4 of 5", "61.00", "2", "19.69", "28.31"]
    assert cells[7].startswith("MISS by 1.00 ppm/C, samples 2 over the limit")
    assert "samples 4 gave no TC" in cells[7]
    assert figures_row(text, "4") == ["4", "MISSING"]
    assert "netlist column of values.csv: extracted" in text


def test_tc_mismatch_missing_sample_is_not_a_pass(tmp_path):
    folder = copy_case("records_tc_mismatch", tmp_path)
    values = folder / "spec" / "values.csv"
    values.write_text(values.read_text().replace("sample 2,61,", "sample 2,31,"))
    output = tmp_path / "tc_mismatch.md"
    result = run("tc_mismatch", "--config", CONFIG, "--output", str(output), f"slow={folder}")
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    assert figures_row(text, "slow rsel=1")[7].startswith("INCOMPLETE, samples 4 gave no TC")
    misses = text.split("## Misses")[1].split("## ")[0]
    assert "slow rsel=1: INCOMPLETE, samples 4 gave no TC" in misses
    assert "None. Every figure" not in text


# BAD INPUT

def test_garbled_values_fail():
    with pytest.raises(summarise.RecordError, match="records_garbled.csv:3: garbled value '4x.0'"):
        summarise.read_values(CASES / "records_garbled.csv")


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("row,where,value,unit\npsrr,tt,46.5,dB\n", "header"),
    ("row,where,value,unit,netlist\npsrr,tt,46.5,dB\n", "4 fields"),
    ("row,where,value,unit,netlist\npsrr,tt,nan,dB,schematic\n", "non-finite"),
    ("row,where,value,unit,netlist\npsrr,rsel=1,46.5,dB,schematic\n", "names no corner"),
])
def test_bad_values_fail(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(summarise.RecordError, match=message):
        summarise.read_values(path)


def test_missing_run_fails(tmp_path):
    result = run("mismatch", "--config", CONFIG, f"tt={tmp_path / 'nothing'}")
    assert result.returncode == 1
    assert "nothing.run: missing" in result.stderr


def test_garbled_run_fails(tmp_path):
    folder = copy_case("records_mismatch", tmp_path)
    shutil.copy(CASES / "records_garbled.csv", folder / "spec" / "values.csv")
    result = run("mismatch", "--config", CONFIG, f"tt={folder}")
    assert result.returncode == 1
    assert "garbled value" in result.stderr


# INDEX

def test_index_lists_each_command(tmp_path):
    output = tmp_path / "mismatch.md"
    assert run("mismatch", "--config", CONFIG, "--output", str(output),
               f"tt={CASES / 'records_mismatch'}").returncode == 0
    result = run("index", str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert "| [mismatch.md](mismatch.md) | VREF mismatch | `signoff sim doc/records/crossings.toml " \
        "mismatch --corner tt --samples 4 -j 2 --out build/records/mismatch_tt` | " \
        "2026-12-25T12:00:00Z | 1.5 min |" in result.stdout


def test_run_that_stopped_is_written_down(tmp_path):
    text = mismatch_record(tmp_path, "records_failed")
    assert "run tt stopped with status 2 and gave no figure: SIGNOFF ERROR" in text
    assert figures_row(text, "tt rsel=0")[1] == "0 of 300"
    assert "samples 1-300 gave no VREF" in text
    assert "None. Every figure" not in text


def test_simulation_errors_name_the_failed_analysis():
    text = "\n".join([
        "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000",
        "Doing analysis at TEMP = -20.000000 and TNOM = 27.000000",
        "Note: Transient op started",
        "Error: Transient op failed, timestep too small",
        "Error: The operating point could not be simulated successfully.",
        "doAnalyses: OP:  Timestep too small; trouble with xdut.xcore.x212",
        "doAnalyses: AC:  Timestep too small; frequency = 0",
    ])
    assert summarise.simulation_errors(text) == [
        "ngspice at -20 C: Error: Transient op failed, timestep too small",
        "ngspice at -20 C: doAnalyses: OP:  Timestep too small; trouble with xdut.xcore.x212",
    ]
    assert summarise.simulation_errors("Note: Transient op finished successfully") == []


# CROSSINGS

def test_crossing_record_keeps_every_figure(tmp_path):
    output = tmp_path / "crossings.md"
    result = run("crossings", "--config", CONFIG, "--output", str(output),
                 f"Slow, hot={CASES / 'records_crossing'}")
    assert result.returncode == 0, result.stderr
    rows = {}
    for line in output.read_text().splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) == 8 and cells[0] in ("psrr", "noise"):
            rows[(cells[1], cells[2])] = cells
    assert rows[("psrr", "rsel=0 temp=85.0")][3:5] == ["46.09", "46.09"]
    assert rows[("psrr", "rsel=0 temp=85.0")][7].startswith("PASS (read from the run folder")
    assert rows[("psrr", "rsel=1 temp=85.0")][7] == (
        "MISSING (ngspice at 85 C: Error: Transient op failed, timestep too small; "
        "ngspice at 85 C: doAnalyses: OP:  Timestep too small; trouble with xdut.xcore.x212)")
    assert rows[("noise_100k", "temp=85.0")][7] == "MISS by 1.5 nV/rtHz"
    assert rows[("noise_integrated", "temp=85.0")][7] == "PASS (stretch)"
    assert '"Schematic of enable, startup, noise_filter, buffer, range_ladder"' in output.read_text()
