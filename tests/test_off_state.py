import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "tests/cases/en_low.toml"
FIGURES = {"mismatch": ["vref"], "noise": ["vn_100k_nv", "vn_int_uv"]}


def simulate(bench, corner):
    """The names that one bench printed at one corner of the EN test configuration."""
    assert shutil.which("signoff"), "signoff is not installed"
    for cell in ("ptat_core", "error_amp", "startup", "buffer"):
        assert (ROOT / "build" / "netlist" / f"{cell}.spice").is_file(), "run make netlist first"
    result = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner], cwd=ROOT,
                            capture_output=True, text=True, timeout=600)
    line = re.search(rf"(?m)^{bench} {corner}: (.*)$", result.stdout)
    assert line, result.stdout + result.stderr
    return {item.split("=")[0] for item in line[1].split(", ")}


@pytest.mark.parametrize("bench", sorted(FIGURES))
def test_enabled_prints_figures(bench):
    names = simulate(bench, "tt_en_high")
    assert {"vbg_raw", "vbg", *FIGURES[bench]} <= names


@pytest.mark.parametrize("bench", sorted(FIGURES))
def test_disabled_prints_no_figure(bench):
    names = simulate(bench, "tt_en_low")
    assert {"vbg_raw", "vbg"} <= names
    assert not names & set(FIGURES[bench])
