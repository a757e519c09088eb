#!/usr/bin/env python3
"""Datasheet curves from the data that signoff sim leaves in its run folders."""
import sys
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

RANGES = {0: "1.5 V range", 1: "2.0 V range"}
CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
NETLIST = "core and periphery as extracted"
SIZE = (5, 3.2)
SAMPLES = 30

# EN low and the supply dip in the restart bench (us)
EN_LOW = ((150, 151), (320, 1320))
SUPPLY_DIP = (1490, 1495)

# Blocks whose density stays below this everywhere are named in the legend, not drawn.
NOISE_FLOOR = 1e-9      # V/rtHz


def table(folder, name):
    return measure.read_wrdata(str(folder / name))


def run_folder(runs, bench, name):
    folder = runs / "spec" / bench / name
    if not folder.is_dir():
        raise measure.MeasureError(f"{folder}: no such run")
    return folder


def title(axes, text):
    axes.set_title(f"{text}\n{NETLIST}", fontsize=8)


def finish(figure, path, legend_size=7, legend_place="best"):
    """Grid and legend, with one legend under the panels when there are two."""
    panels = figure.axes
    for axes in panels:
        axes.grid(True, which="both", alpha=0.3)
        axes.tick_params(labelsize=7)
    handles, labels = panels[0].get_legend_handles_labels()
    if len(panels) > 1:
        figure.legend(handles, labels, loc="lower center", ncol=len(labels), fontsize=legend_size)
        figure.tight_layout(rect=(0, 0.07, 1, 1))
    else:
        panels[0].legend(fontsize=legend_size, loc=legend_place)
        figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


# TEMPERATURE

def vref_temperature(typical_runs, corner_runs, out):
    figure, panels = plt.subplots(1, 2, figsize=SIZE, sharex=True)
    for axes, (rsel, label) in zip(panels, RANGES.items()):
        for corner in CORNERS:
            runs = typical_runs if corner == "tt" else corner_runs
            data = table(run_folder(runs, "tc", f"{corner}_rsel_{rsel}_vdd_3.3"), "tc.dat")
            axes.plot(data.scale, data.real("vref"), marker=".", color=COLOURS[corner],
                      label=corner)
        axes.set_title(label, fontsize=8)
        axes.set_xlabel("temperature (C)", fontsize=8)
    panels[0].set_ylabel("VREF (V)", fontsize=8)
    figure.suptitle(f"VREF against temperature, 3.3 V, 10 pF\n{NETLIST}", fontsize=8)
    finish(figure, out / "vref_temperature.png")


def vref_mismatch(runs, out):
    curves = []
    for sample in range(1, SAMPLES + 1):
        data = table(run_folder(runs, "tc", f"tt_rsel_1_vdd_3.3_sample_{sample}"), "tc.dat")
        curves.append(data.real("vref"))
    temp = data.scale
    curves = np.array(curves)
    matched = table(run_folder(runs, "tc", "tt_rsel_1_vdd_3.3"), "tc.dat")

    figure, axes = plt.subplots(figsize=SIZE)
    for curve in curves:
        axes.plot(temp, curve, color="grey", linewidth=0.4, alpha=0.6)
    axes.fill_between(temp, curves.min(axis=0), curves.max(axis=0), color="tab:blue",
                      alpha=0.15, label=f"envelope of {SAMPLES} mismatch samples")
    axes.plot(matched.scale, matched.real("vref"), color="tab:blue", marker=".",
              label="without mismatch")
    axes.set_xlabel("temperature (C)", fontsize=8)
    axes.set_ylabel("VREF (V)", fontsize=8)
    title(axes, "VREF against temperature over mismatch, tt, 2.0 V range, 3.3 V")
    finish(figure, out / "vref_mismatch.png")


# NOISE

def block_densities(path):
    """Output noise density of each block, from the per-device totals of the noise bench."""
    names, data = measure.read_ascii_raw(str(path))
    if not names or names[0] != "frequency":
        raise measure.MeasureError(f"{path}: scale is not frequency")
    totals = measure.device_totals(names)
    if not totals:
        raise measure.MeasureError(f"{path}: no per-device noise contributions")
    power = {}
    for device, position in totals.items():
        block = measure.block_of(device)
        power[block] = power.get(block, 0.0) + data[:, position] ** 2
    return data[:, 0], {block: np.sqrt(value) for block, value in power.items()}


def noise_blocks(runs, out):
    folder = run_folder(runs, "noise", "tt")
    total = table(folder, "noise.dat")
    f, blocks = block_densities(folder / "noise_devices.raw")
    if len(f) != len(total.scale) or np.any(np.abs(f / total.scale - 1) > 1e-6):
        raise measure.MeasureError(f"{folder}: noise.dat and noise_devices.raw differ in frequency")
    summed = np.sqrt(sum(density ** 2 for density in blocks.values()))
    if np.any(np.abs(summed / total.real("onoise_spectrum") - 1) > 1e-4):
        raise measure.MeasureError(f"{folder}: the blocks do not add up to onoise_spectrum")

    figure, axes = plt.subplots(figsize=SIZE)
    axes.loglog(total.scale, total.real("onoise_spectrum") * 1e9, color="black", label="total")
    quiet = []
    lowest = total.real("onoise_spectrum").min()
    for block in sorted(blocks, key=lambda name: -blocks[name].max()):
        if blocks[block].max() < NOISE_FLOOR:
            quiet.append(block)
            continue
        axes.loglog(f, blocks[block] * 1e9, label=block)
        lowest = min(lowest, blocks[block].min())

    # room under the curves for the legend
    axes.set_ylim(bottom=lowest * 1e9 / 30)
    if quiet:
        axes.plot([], [], linestyle="none", label=f"under 1 nV/rtHz: {', '.join(sorted(quiet))}")
    axes.set_xlabel("frequency (Hz)", fontsize=8)
    axes.set_ylabel("noise at VREF (nV/rtHz)", fontsize=8)
    title(axes, "Noise at VREF by block, tt, 2.0 V range, 10 pF")
    finish(figure, out / "noise_blocks.png", legend_size=6, legend_place="lower left")


def noise(runs, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        data = table(run_folder(runs, "noise", corner), "noise.dat")
        axes.loglog(data.scale, data.real("onoise_spectrum") * 1e9, color=COLOURS[corner],
                    label=corner)
    axes.plot([measure.NOISE_SPOT], [150], marker="v", color="grey", linestyle="none",
              label="limit at 100 kHz")
    axes.set_xlabel("frequency (Hz)", fontsize=8)
    axes.set_ylabel("noise at VREF (nV/rtHz)", fontsize=8)
    title(axes, "Noise at VREF, 2.0 V range, 10 pF")
    finish(figure, out / "noise.png")


# SUPPLY REJECTION

def psrr(runs, out):
    figure, axes = plt.subplots(figsize=SIZE)
    styles = {0: "--", 1: "-"}
    for corner in CORNERS:
        for rsel, label in RANGES.items():
            data = table(run_folder(runs, "psrr", f"{corner}_rsel_{rsel}"), "psrr.dat")
            rejection = -20 * np.log10(np.abs(data.complex("vref")))
            axes.semilogx(data.scale, rejection, color=COLOURS[corner], linestyle=styles[rsel],
                          label=f"{corner}, {label}")
    axes.plot([measure.PSRR_SPOT], [45], marker="^", color="grey", linestyle="none",
              label="limit at 10 kHz")
    axes.set_xlabel("frequency (Hz)", fontsize=8)
    axes.set_ylabel("supply rejection at VREF (dB)", fontsize=8)
    title(axes, "Supply rejection, 50 ohm source, 10 pF")
    finish(figure, out / "psrr.png", legend_size=6)


# TRANSIENTS

def power_up(runs, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for rsel, label in RANGES.items():
        data = table(run_folder(runs, "function", f"tt_rsel_{rsel}"), "function.dat")
        axes.plot(data.scale * 1e6, data.real("vref"), label=f"VREF, from the {label}")
    axes.set_xlabel("time (us)", fontsize=8)
    axes.set_ylabel("V", fontsize=8)
    title(axes, "Power-up, range change and restart, tt, 10 pF")
    finish(figure, out / "power_up.png", legend_place="lower right")


def restart(runs, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for number, (start, stop) in enumerate(EN_LOW):
        axes.axvspan(start, stop, color="grey", alpha=0.3, label="EN low" if number == 0 else None)
    axes.axvspan(*SUPPLY_DIP, color="tab:orange", alpha=0.4, label="VDD at 2.0 V")
    for rsel, label in RANGES.items():
        data = table(run_folder(runs, "restart", f"tt_rsel_{rsel}"), "restart.dat")
        axes.plot(data.scale * 1e6, data.real("vref"), label=label)
    axes.set_xlabel("time (us)", fontsize=8)
    axes.set_ylabel("VREF (V)", fontsize=8)
    title(axes, "Restart after EN pulses of 1 us and 1 ms and a supply dip, tt, 10 pF")
    finish(figure, out / "restart.png")


def rsel_step(runs, nominal_runs, out):
    loads = [("2 pF", runs, "tt_cload_2p_rsel_0"), ("10 pF", nominal_runs, "tt_rsel_0"),
             ("20 pF", runs, "tt_cload_20p_rsel_0")]
    edges = [(measure.RANGE_SWITCH, "RSEL rising, 1.5 to 2.0 V"),
             (measure.RANGE_RETURN, "RSEL falling, 2.0 to 1.5 V")]
    figure, panels = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for label, folder, name in loads:
        data = table(run_folder(folder, "function", name), "function.dat")
        for axes, (edge, _) in zip(panels, edges):
            near = (data.scale > edge - 1e-6) & (data.scale < edge + 4e-6)
            axes.plot((data.scale[near] - edge) * 1e6, data.real("vref")[near], label=label)
    for axes, (_, heading) in zip(panels, edges):
        axes.set_title(heading, fontsize=8)
        axes.set_xlabel("time from the edge (us)", fontsize=8)
    panels[0].set_ylabel("VREF (V)", fontsize=8)
    figure.suptitle(f"RSEL step at 2, 10 and 20 pF, tt\n{NETLIST}", fontsize=8)
    finish(figure, out / "rsel_step.png")


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plots.py RUNS OUT")
    runs, out = (Path(argument) for argument in sys.argv[1:3])
    try:
        vref_temperature(runs / "tc", runs / "tc_corners", out)
        vref_mismatch(runs / "tc", out)
        noise_blocks(runs / "corners", out)
        noise(runs / "corners", out)
        psrr(runs / "corners", out)
        power_up(runs / "tt", out)
        restart(runs / "tt", out)
        rsel_step(runs / "cload", runs / "tt", out)
    except measure.MeasureError as error:
        sys.exit(f"plots.py: {error}")


if __name__ == "__main__":
    main()
