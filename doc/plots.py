#!/usr/bin/env python3
"""Datasheet curves from the data that signoff sim leaves in its run folders."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

RANGES = {0: "1.5 V range", 1: "2.0 V range"}


def table(folder, name):
    return measure.read_wrdata(str(folder / name))


def finish(figure, axes, xlabel, ylabel, title, path, legend_size=8):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=legend_size)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def vref_temperature(runs, out):
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for rsel, label in RANGES.items():
        data = table(runs / "tc" / f"tt_rsel_{rsel}_vdd_3.0", "tc.dat")
        vref = data.real("vref")
        axes.plot(data.scale, (vref - vref.mean()) * 1e3, marker=".", label=label)
    finish(figure, axes, "temperature (C)", "VREF - mean (mV)",
           "VREF against temperature, tt, 3.0 V, schematic", out / "vref_temperature.png")


def noise(runs, out):
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for corner in ("tt", "slow", "fast"):
        data = table(runs / "noise" / corner, "noise.dat")
        axes.loglog(data.scale, data.real("onoise_spectrum") * 1e9, label=corner)
    axes.axhline(150, color="grey", linestyle="--", linewidth=0.8)
    finish(figure, axes, "frequency (Hz)", "noise at VREF (nV/rtHz)",
           "Noise at VREF, 2.0 V range, 10 pF, schematic", out / "noise.png")


def power_up(runs, out):
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for rsel, label in RANGES.items():
        data = table(runs / "function" / f"tt_rsel_{rsel}", "function.dat")
        axes.plot(data.scale * 1e6, data.real("vref"), label=f"VREF, from the {label}")
    data = table(runs / "function" / "tt_rsel_0", "function.dat")
    axes.plot(data.scale * 1e6, data.real("vbg"), label="VBG", linewidth=0.8)
    finish(figure, axes, "time (us)", "V", "Power-up, range change and restart, tt, 10 pF, schematic",
           out / "power_up.png", legend_size=7)


def main():
    tt_runs, corner_runs, out = (Path(argument) for argument in sys.argv[1:4])
    vref_temperature(tt_runs, out)
    power_up(tt_runs, out)
    noise(corner_runs, out)


if __name__ == "__main__":
    main()
