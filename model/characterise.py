#!/usr/bin/env python3
"""Parameters of the clovref model from block simulations, and its agreement with the whole circuit."""
import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from measure import MeasureError, read_wrdata, settle_time, window_mean  # noqa: E402

MODEL_SOURCES = [ROOT / "model" / "clovref.sv", ROOT / "model" / "clovref_tb.sv"]
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

TC_STEP = 10              # C, the tc bench's grid from -20 to 85 C
INPUT_STEP = 0.01         # V, VBG step of the buffer's gain points
VBG_ORDER = 4
GAIN_ORDER = 1
OFFSET_ORDER = 2

# Event times, passed to the decks as parameters
EN_RISE = 10e-6           # core_start.sp
SUPPLY_FALL = 300e-6
RSEL_RISE = 5e-6          # buffer_step.sp
RSEL_FALL = 15e-6
EN_FALL = 25e-6


class ModelError(Exception):
    pass


# FITS

def polynomial(x, y, order, tolerance, what):
    """Least-squares coefficients, lowest order first; the worst residual must stay within tolerance."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) != len(y) or len(x) < order + 2:
        raise ModelError(f"{what}: {len(x)} points for a fit of order {order}")
    coefficients = np.polynomial.polynomial.polyfit(x, y, order)
    residual = float(np.max(np.abs(np.polynomial.polynomial.polyval(x, coefficients) - y)))
    if residual > tolerance:
        raise ModelError(f"{what}: fit of order {order} misses by {residual:.3g}, over {tolerance:.3g}")
    return coefficients, residual


def first_crossing(t, y, level, after, rising):
    """First time after 'after' at which y reaches level, interpolated."""
    start = int(np.searchsorted(t, after, side="right"))
    reached = (y[start:] >= level) if rising else (y[start:] <= level)
    if not np.any(reached):
        raise ModelError(f"never {'rises to' if rising else 'falls to'} {level:.6g} after {after:.6g} s")
    index = start + int(np.argmax(reached))
    if index == 0:
        return float(t[0])
    t0, t1, y0, y1 = t[index - 1], t[index], y[index - 1], y[index]
    return max(float(after), float(t0 + (level - y0) * (t1 - t0) / (y1 - y0)))


def first_order(t, y, edge, initial, final, early, late, until):
    """Delay and time constant of a delayed first-order step from initial to final.

    early is the share of the step first reached, late the share after which y
    stays settled; tau = (t_late - t_early) / ln((1 - early) / (1 - late)).
    """
    span = final - initial
    if abs(span) < 1e-9:
        raise ModelError(f"step at {edge:.6g} s has no height")
    t_early = first_crossing(t, y, initial + early * span, edge, span > 0)
    # measure.py's settling time takes its band as a share of the final value,
    # so the signal is shifted to end at |span|
    settled = settle_time(t, y - final + abs(span), edge, until, abs(span), 1 - late)
    if settled is None:
        raise ModelError(f"step at {edge:.6g} s has not settled by {until:.6g} s")
    t_late = edge + settled
    if t_late <= t_early:
        raise ModelError(f"step at {edge:.6g} s settles before it crosses {early:.0%}")
    tau = (t_late - t_early) / math.log((1 - early) / (1 - late))
    delay = max(0.0, t_early - edge - tau * math.log(1 / (1 - early)))
    return delay, tau


def dropout_supply(supply, vbg, t, start, settled, share):
    """Supply at which VBG first falls below share of its settled value after start."""
    when = first_crossing(t, vbg, share * settled, start, rising=False)
    return float(np.interp(when, t, supply))


def agreement(model, circuit):
    """Largest |model - circuit| (V) over matching (range, temperature) points, and where."""
    if not circuit:
        raise ModelError("no transistor-level points")
    missing = sorted(set(circuit) - set(model))
    if missing:
        raise ModelError(f"model has no point at (range, temperature) {missing[0]}")
    worst_key = max(circuit, key=lambda key: abs(model[key] - circuit[key]))
    return abs(model[worst_key] - circuit[worst_key]), worst_key


# PARAMETER FILE

def write_parameters(path, parameters, header):
    with open(path, "w") as handle:
        for line in header:
            handle.write(f"# {line}\n")
        for name, values in parameters.items():
            values = np.atleast_1d(values)
            for index, value in enumerate(values):
                if not math.isfinite(value):
                    raise ModelError(f"parameter {name} {index} is not finite")
                handle.write(f"{name} {index} {value:.12g}\n")


def read_rows(path, types):
    """Line number and converted fields of each line that is neither blank nor a comment."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ModelError(f"{path}: unreadable ({error})") from None
    rows = []
    for number, line in enumerate(lines, start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            if len(fields) != len(types):
                raise ValueError
            rows.append((number, [kind(field) for kind, field in zip(types, fields)]))
        except ValueError:
            raise ModelError(f"{path}:{number}: garbled line '{line}'") from None
    if not rows:
        raise ModelError(f"{path}: no data")
    return rows


def read_parameters(path):
    parameters = {}
    for _, (name, index, value) in read_rows(path, (str, int, float)):
        parameters.setdefault(name, {})[index] = value
    return parameters


# DECKS

def spiceinit(directory):
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in OSDI:
        if not (osdi / name).is_file():
            raise ModelError(f"{osdi / name} not found")
        lines.append(f"osdi {osdi / name}")
    (directory / ".spiceinit").write_text("\n".join(lines) + "\n")


def top_level(directory, source):
    """The top level's subcircuits alone; the blocks come from the sign-off netlist."""
    text = Path(source).read_text()
    kept = [line for line in text.splitlines() if not line.lower().startswith(".include")]
    if not any(line.lower().startswith(".subckt clovref ") for line in kept):
        raise ModelError(f"{source}: no .subckt clovref")
    path = directory / "clovref_top.spice"
    path.write_text("\n".join(kept) + "\n")
    return path


def make_deck(directory, name, body, parameters, header, netlist, points=None):
    lines = body.splitlines()
    title, rest = lines[0], lines[1:]
    if points is not None:
        marker = "* POINTS FROM THE CORE RUN"
        if marker not in rest:
            raise ModelError(f"{name}: no line '{marker}'")
        at = rest.index(marker) + 1
        rest = rest[:at] + points + rest[at:]
    text = [title, f".include {header}", f".include {netlist}"]
    for key, value in parameters.items():
        if key != "vdd":
            text.append(f".param {key}={value}")
        text.append(f".csparam {key}={{{key}}}")
    path = directory / f"{name}.sp"
    path.write_text("\n".join(text + rest) + "\n")
    return path


def whole_circuit_deck(directory, top, rsel, header, netlist):
    """The tc bench's deck, for the whole circuit in one range."""
    lines = (ROOT / "benches" / "tc.sp").read_text().splitlines()
    out = []
    for line in lines:
        if line.startswith(".include ") and line.endswith("clovref.spice"):
            out += [f".include {header}", f".include {netlist}", f".include {top}"]
        elif line.startswith(".param vdd="):
            if not re.fullmatch(r"\.param vdd=\S+ rsel=\S+ en=\S+ tstep=\S+", line):
                raise ModelError(f"benches/tc.sp: unexpected parameter line '{line}'")
            out.append(f".param rsel={rsel} en=1 tstep={TC_STEP}")
        else:
            out.append(line.replace("wrdata tc.dat", f"wrdata whole_tc_{rsel}.dat"))
    if sum(1 for line in out if line.startswith(".include")) != 3 or not any(
            line.startswith(".param rsel=") for line in out):
        raise ModelError("benches/tc.sp: no .include of clovref.spice or no .param line")
    path = directory / f"whole_tc_{rsel}.sp"
    path.write_text("\n".join(out) + "\n")
    return path


def run_ngspice(directory, deck):
    log = deck.with_suffix(".log")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(directory))
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, stdout=handle,
                                stderr=subprocess.STDOUT, env=environment).returncode
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if status != 0 or errors:
        reason = errors[0] if errors else f"exit status {status}"
        raise ModelError(f"{deck.name}: ngspice failed ({reason}), see {log}")


def run_all(directory, decks, jobs):
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        for future in [pool.submit(run_ngspice, directory, deck) for deck in decks]:
            future.result()


def compose(name, values):
    return f"compose {name} values " + " ".join(f"({value:.12g})" for value in values)


def supply_span(limits):
    """Least and greatest supply of the specification, as the tc row holds it."""
    try:
        with open(limits, "rb") as handle:
            rows = tomllib.load(handle).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ModelError(f"{limits}: unreadable ({error})") from None
    supplies = [row.get("at", {}).get("vdd") for row in rows if row.get("name") == "tc"]
    if len(supplies) != 1 or not isinstance(supplies[0], list) or len(supplies[0]) < 2:
        raise ModelError(f"{limits}: no tc row with a list of supplies")
    return float(min(supplies[0])), float(max(supplies[0]))


# BLOCK FIGURES

def temperature_grid():
    return np.append(np.arange(-20, 85, TC_STEP, dtype=float), 85.0)


def core_figures(directory, vdd, corner_temp):
    tc = read_wrdata(str(directory / "core_tc.dat"))
    tc.expect_scale("temperature")
    grid = temperature_grid()
    if len(tc.scale) != len(grid) or np.any(np.abs(tc.scale - grid) > 1e-6):
        raise ModelError(f"{tc.path}: temperatures differ from the grid")
    vbg = tc.real("vbg")
    if np.any(np.abs(vbg - 1.04) > 0.1):
        raise ModelError(f"{tc.path}: VBG {vbg.min():.4f} to {vbg.max():.4f} V, the core did not start")

    supply = read_wrdata(str(directory / "core_supply.dat"))
    volts = supply.scale
    vbg_supply = supply.real("vbg_raw")
    if len(volts) != 3 or np.any(np.abs(vbg_supply - 1.04) > 0.1):
        raise ModelError(f"{supply.path}: three enabled points expected")
    per_vdd = (vbg_supply[1] - vbg_supply[0]) / (volts[1] - volts[0])

    start = read_wrdata(str(directory / "core_start.dat"))
    start.expect_scale("time")
    t = start.scale
    settled = window_mean(t, start.real("vbg"), SUPPLY_FALL - 20e-6, SUPPLY_FALL)
    if abs(settled - vbg_supply[2]) > 2e-3:
        raise ModelError(f"{start.path}: VBG settles at {settled:.5f} V, the operating point reads "
                         f"{vbg_supply[2]:.5f} V")
    delay, tau = first_order(t, start.real("vbg"), EN_RISE, 0.0, settled, 0.5, 0.99, SUPPLY_FALL)
    minimum = dropout_supply(start.real("supply"), start.real("vbg_raw"), t, SUPPLY_FALL,
                             window_mean(t, start.real("vbg_raw"), SUPPLY_FALL - 20e-6, SUPPLY_FALL), 0.99)

    noise = read_wrdata(str(directory / "core_noise.dat"))
    noise.expect_scale("frequency")
    return {
        "grid": grid, "vbg": vbg, "ibias": tc.real("ibias"),
        "vbg_corner": float(np.interp(corner_temp, grid, vbg)),
        "ibias_corner": float(np.interp(corner_temp, grid, tc.real("ibias"))),
        "per_vdd": per_vdd, "start_delay": delay, "start_tau": tau, "vdd_min": minimum,
        "noise_hz": noise.scale, "noise_vbg": noise.real("onoise_spectrum"),
    }


def buffer_figures(directory, core):
    dc = read_wrdata(str(directory / "buffer_dc.dat"))
    dc.expect_scale("temperature")
    if len(dc.scale) != len(core["grid"]) or np.any(np.abs(dc.scale - core["grid"]) > 1e-6):
        raise ModelError(f"{dc.path}: temperatures differ from the core run")
    figures = {}
    for rsel, nominal in ((0, 1.5), (1, 2.0)):
        base = dc.real(f"vref_low_{rsel}")
        stepped = dc.real(f"vref_high_{rsel}")
        if np.any(np.abs(base - nominal) > 0.05 * nominal):
            raise ModelError(f"{dc.path}: VREF {base.min():.4f} to {base.max():.4f} V in range {rsel}")
        gain = (stepped - base) / INPUT_STEP
        figures[f"gain{rsel}"] = gain
        figures[f"offset{rsel}"] = base / gain - dc.real("vbg")

        ac = read_wrdata(str(directory / f"buffer_ac_{rsel}.dat"))
        noise = read_wrdata(str(directory / f"buffer_noise_{rsel}.dat"))
        for table in (ac, noise):
            table.expect_scale("frequency")
            if len(table.scale) != len(core["noise_hz"]) or np.any(
                    np.abs(table.scale / core["noise_hz"] - 1) > 1e-6):
                raise ModelError(f"{table.path}: frequencies differ from the core noise run")
        transfer = np.abs(ac.complex("v(vref)"))
        figures[f"noise{rsel}"] = np.sqrt((transfer * core["noise_vbg"]) ** 2
                                          + noise.real("onoise_spectrum") ** 2)

    step = read_wrdata(str(directory / "buffer_step.dat"))
    step.expect_scale("time")
    t, vref = step.scale, step.real("vref")
    low = window_mean(t, vref, RSEL_RISE - 1e-6, RSEL_RISE)
    high = window_mean(t, vref, RSEL_FALL - 1e-6, RSEL_FALL)
    low_again = window_mean(t, vref, EN_FALL - 1e-6, EN_FALL)
    up = first_order(t, vref, RSEL_RISE, low, high, 0.5, 0.999, RSEL_FALL)
    down = first_order(t, vref, RSEL_FALL, high, low_again, 0.5, 0.999, EN_FALL)
    slower = max(up, down, key=lambda fit: fit[0] + fit[1] * math.log(1000))
    off = first_order(t, vref, EN_FALL, low_again, 0.0, 0.5, 0.99, t[-1])
    figures.update({"rsel_delay": slower[0], "rsel_tau": slower[1], "off_tau": off[1]})
    return figures


def fit_parameters(core, buffer, vdd, corner_temp):
    t_ref = 27.0
    x = core["grid"] - t_ref
    parameters = {"t_ref": t_ref, "vdd_ref": vdd}
    parameters["vbg_poly"], vbg_residual = polynomial(x, core["vbg"], VBG_ORDER, 0.2e-3, "VBG")
    parameters["vbg_per_vdd"] = core["per_vdd"]
    parameters["vdd_min"] = core["vdd_min"]
    residuals = [vbg_residual]
    for rsel in (0, 1):
        parameters[f"gain{rsel}_poly"], residual = polynomial(
            x, buffer[f"gain{rsel}"], GAIN_ORDER, 1e-3, f"gain of range {rsel}")
        parameters[f"offset{rsel}_poly"], residual_offset = polynomial(
            x, buffer[f"offset{rsel}"], OFFSET_ORDER, 0.2e-3, f"offset of range {rsel}")
        residuals.append(residual_offset)
    parameters["start_delay_ns"] = core["start_delay"] * 1e9
    parameters["start_tau_ns"] = core["start_tau"] * 1e9
    parameters["rsel_delay_ns"] = buffer["rsel_delay"] * 1e9
    parameters["rsel_tau_ns"] = buffer["rsel_tau"] * 1e9
    parameters["off_tau_ns"] = buffer["off_tau"] * 1e9
    parameters["noise_points"] = len(core["noise_hz"])
    parameters["noise_hz"] = core["noise_hz"]
    parameters["noise0"] = buffer["noise0"]
    parameters["noise1"] = buffer["noise1"]
    return parameters, max(residuals)


# MODEL IN ICARUS

def run_model(directory, parameters_path, temperatures, vdd):
    listing = directory / "model_temperatures.txt"
    listing.write_text("".join(f"{value:g}\n" for value in temperatures))
    compiled = directory / "clovref_model.vvp"
    out = directory / "model_vref.txt"
    out.unlink(missing_ok=True)
    commands = [
        ["iverilog", "-g2012", "-o", str(compiled)] + [str(path) for path in MODEL_SOURCES],
        ["vvp", "-n", str(compiled), f"+clovref_params={parameters_path}",
         f"+temperatures={listing}", f"+vdd={vdd}", f"+out={out}"],
    ]
    with open(directory / "model.log", "w") as log:
        for command in commands:
            status = subprocess.run(command, cwd=directory, stdout=log, stderr=subprocess.STDOUT).returncode
            if status != 0:
                raise ModelError(f"{command[0]} failed (status {status}), see {directory / 'model.log'}")
    if "FATAL" in (directory / "model.log").read_text():
        raise ModelError(f"the model stopped, see {directory / 'model.log'}")
    return read_model_points(out)


def read_model_points(path):
    points = {}
    for number, (rsel, temperature, vref) in read_rows(path, (int, float, float)):
        if rsel not in (0, 1) or not math.isfinite(vref):
            raise ModelError(f"{path}:{number}: garbled line")
        points[(rsel, round(temperature, 3))] = vref
    return points


def read_circuit_points(directory):
    points = {}
    for rsel in (0, 1):
        table = read_wrdata(str(directory / f"whole_tc_{rsel}.dat"))
        table.expect_scale("temperature")
        for temperature, vref in zip(table.scale, table.real("vref")):
            points[(rsel, round(float(temperature), 3))] = float(vref)
    return points


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(description="clovref model parameters and agreement")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("MODEL_JOBS", "2")))
    args = parser.parse_args(argv)
    try:
        names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP",
                 "SIGNOFF_CORNER", "PDK_ROOT"]
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise ModelError(f"not set: {', '.join(missing)}")
        directory = Path(os.environ["SIGNOFF_DIR"]).resolve()
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner_temp = float(os.environ["SIGNOFF_TEMP"])
        corner = os.environ["SIGNOFF_CORNER"]

        spiceinit(directory)
        top = top_level(directory, ROOT / "circuits" / "clovref.spice")
        low, high = supply_span(ROOT / "signoff" / "clovref.limits.toml")
        common = {"vdd": vdd, "corner_temp": corner_temp, "tc_step": TC_STEP,
                  "vdd_low": low, "vdd_high": high, "en_rise": EN_RISE, "supply_fall": SUPPLY_FALL,
                  "rsel_rise": RSEL_RISE, "rsel_fall": RSEL_FALL, "en_fall": EN_FALL}
        read = lambda name: (ROOT / "model" / name).read_text()  # noqa: E731

        # core and whole circuit, then the buffer with the core's VBG and IBIAS
        decks = [make_deck(directory, "core_dc", read("core_dc.sp"), common, header, netlist),
                 whole_circuit_deck(directory, top, 0, header, netlist),
                 whole_circuit_deck(directory, top, 1, header, netlist),
                 make_deck(directory, "core_start", read("core_start.sp"), common, header, netlist)]
        run_all(directory, decks, args.jobs)
        core = core_figures(directory, vdd, corner_temp)

        at_corner = dict(common, vbg_corner=core["vbg_corner"], ibias_corner=core["ibias_corner"])
        points = [compose("temperature", core["grid"]), compose("vbg_in", core["vbg"]),
                  compose("ibias_in", core["ibias"])]
        decks = [make_deck(directory, "buffer_dc", read("buffer_dc.sp"), at_corner, header, netlist, points),
                 make_deck(directory, "buffer_step", read("buffer_step.sp"), at_corner, header, netlist)]
        run_all(directory, decks, args.jobs)
        buffer = buffer_figures(directory, core)

        parameters, residual = fit_parameters(core, buffer, vdd, corner_temp)
        parameters_path = directory / "clovref.params"
        write_parameters(parameters_path, parameters, [
            f"clovref model parameters at corner {corner}, written by model/characterise.py",
            "from block simulations: core_dc, core_start, buffer_dc and buffer_step"])

        circuit = read_circuit_points(directory)
        model = run_model(directory, parameters_path, temperature_grid(), vdd)
        error, (worst_rsel, worst_temp) = agreement(model, circuit)
    except (ModelError, MeasureError, OSError) as failure:
        print(f"characterise.py: error: {failure}", file=sys.stderr)
        return 1

    figures = [
        ("vref_error_mv", error * 1e3),
        ("worst_rsel", worst_rsel),
        ("worst_temp", worst_temp),
        ("fit_residual_mv", residual * 1e3),
        ("vbg_27", parameters["vbg_poly"][0]),
        ("gain_low", parameters["gain0_poly"][0]),
        ("gain_high", parameters["gain1_poly"][0]),
        ("offset_low_uv", parameters["offset0_poly"][0] * 1e6),
        ("offset_high_uv", parameters["offset1_poly"][0] * 1e6),
        ("start_delay_us", parameters["start_delay_ns"] / 1e3),
        ("start_tau_us", parameters["start_tau_ns"] / 1e3),
        ("rsel_tau_ns", parameters["rsel_tau_ns"]),
        ("vdd_min", parameters["vdd_min"]),
    ]
    for name, value in figures:
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
