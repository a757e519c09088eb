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
import measure  # noqa: E402
from measure import MeasureError, read_wrdata, settle_time, window_mean  # noqa: E402

MODEL_SOURCES = [ROOT / "model" / "clovref.sv", ROOT / "model" / "clovref_tb.sv"]
FUNCTION_SOURCES = [ROOT / "model" / "clovref.sv", ROOT / "model" / "function_tb.sv"]
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

TC_STEP = 10              # C, the tc bench's grid from -20 to 85 C
INPUT_STEP = 0.01         # V, VBG_RAW step of the gain points
VBG_ORDER = 4
GAIN_ORDER = 1
OFFSET_ORDER = 2
FUNCTION_STEP_NS = 10     # update interval of the model in the function schedule
DECK_EDGE = 10e-9         # s, EN and RSEL edges of benches/function.sp

# Event times, passed to the decks as parameters
EN_RISE = 10e-6           # core_start.sp
SUPPLY_FALL = 300e-6
RSEL_RISE = 5e-6          # buffer_step.sp
RSEL_FALL = 15e-6
EN_FALL = 25e-6
FILTER_STEP = 5e-6        # filter_step.sp
FILTER_END = 205e-6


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


def low_pass(t, x, tau):
    """Output of a first-order low pass with time constant tau, exact for x linear between samples.

    The output starts at the first sample of x.
    """
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if len(t) != len(x) or len(t) < 2 or not tau > 0:
        raise ModelError(f"low pass: {len(t)} times, {len(x)} values, tau {tau}")
    step = np.diff(t)
    if np.any(step <= 0):
        raise ModelError("low pass: times do not rise")
    decay = np.exp(-step / tau)
    slope = np.diff(x) / step
    y = np.empty_like(x)
    y[0] = x[0]
    for index in range(len(step)):
        y[index + 1] = (x[index + 1] - slope[index] * tau
                        + (y[index] - x[index] + slope[index] * tau) * decay[index])
    return y


def dropout_supply(supply, vbg, t, start, settled, share):
    """Supply at which VBG first falls below share of its settled value after start."""
    when = first_crossing(t, vbg, share * settled, start, rising=False)
    return float(np.interp(when, t, supply))


def agreement(model, circuit):
    """Largest |model - circuit| (V) over matching points, and the point's key."""
    if not circuit:
        raise ModelError("no transistor-level points")
    missing = sorted(set(circuit) - set(model))
    if missing:
        raise ModelError(f"model has no point at {missing[0]}")
    worst_key = max(circuit, key=lambda key: abs(model[key] - circuit[key]))
    return abs(model[worst_key] - circuit[worst_key]), worst_key


def off_grid_temperatures(grid):
    """Midpoints of the grid's first, middle and last intervals, where the fit has no point."""
    grid = np.asarray(grid, dtype=float)
    if len(grid) < 3 or np.any(np.diff(grid) <= 0):
        raise ModelError(f"temperature grid {list(grid)} is too short or does not rise")
    middle = (grid[:-1] + grid[1:]) / 2
    return [float(middle[0]), float(middle[len(middle) // 2]), float(middle[-1])]


# FUNCTION SCHEDULE
# The function bench's events and windows, taken from measure.py, so that the
# model and the circuit are read as the startup and rsel_settling rows read
# the circuit.

def function_events(rsel):
    """(figure, edge, settled window, target) of each event of the function bench."""
    start, other = measure.TARGETS[rsel], measure.TARGETS[1 - rsel]
    return [
        ("startup_us", measure.ENABLE, measure.SETTLED_START, start, measure.START_BAND),
        ("startup_us", measure.RESTART, measure.SETTLED_RESTART, start, measure.START_BAND),
        ("settle_us", measure.RANGE_SWITCH, measure.SETTLED_OTHER, other, measure.SETTLE_BAND),
        ("settle_us", measure.RANGE_RETURN, measure.SETTLED_RETURN, start, measure.SETTLE_BAND),
    ]


def function_figures(t, vref, rsel, what):
    """Worst start-up and RSEL settling time (us) of one run of the function schedule, and notes."""
    measure.check_covers(what, t, measure.FIRST_SAMPLE, measure.END)
    figures = {}
    notes = []
    for name, edge, window, target, band in function_events(rsel):
        final = window_mean(t, vref, *window)
        elapsed, note = measure.event_time(t, vref, edge, window[1], final, target, band)
        figures[name] = max(figures.get(name, 0.0), elapsed * 1e6)
        if note:
            notes.append(f"{what}: {name} at {edge * 1e6:g} us: {note}")
    return figures, notes


def worst_of(runs):
    """Largest value of each figure over a list of figure dictionaries."""
    if not runs:
        raise ModelError("no runs of the function schedule")
    return {name: max(run[name] for run in runs) for name in runs[0]}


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


def make_deck(directory, name, body, parameters, includes, points=None):
    lines = body.splitlines()
    title, rest = lines[0], lines[1:]
    if points is not None:
        marker = "* POINTS FROM THE CORE RUN"
        if marker not in rest:
            raise ModelError(f"{name}: no line '{marker}'")
        at = rest.index(marker) + 1
        rest = rest[:at] + points + rest[at:]
    text = [title] + [f".include {path}" for path in includes]
    for key, value in parameters.items():
        if key != "vdd":
            text.append(f".param {key}={value}")
        text.append(f".csparam {key}={{{key}}}")
    path = directory / f"{name}.sp"
    path.write_text("\n".join(text + rest) + "\n")
    return path


def function_deck(directory, rsel, includes, source=ROOT / "benches" / "function.sp"):
    """The function bench's deck with VREF alone saved, for the whole circuit in one range."""
    try:
        lines = Path(source).read_text().splitlines()
    except OSError as error:
        raise ModelError(f"{source}: unreadable ({error})") from None
    if ".control" not in lines:
        raise ModelError(f"{source}: no .control")
    circuit = lines[:lines.index(".control")]
    control = lines[lines.index(".control"):]
    out = []
    for line in circuit:
        if line.startswith(".include ") and line.endswith("clovref.spice"):
            out += [f".include {path}" for path in includes]
        elif line.startswith(".param vdd="):
            match = re.fullmatch(r"\.param vdd=\S+ rsel=\S+ (cload=\S+)", line)
            if not match:
                raise ModelError(f"{source}: unexpected parameter line '{line}'")
            out.append(f".param rsel={rsel} {match.group(1)}")
        else:
            out.append(line)
    transients = [line for line in control if line.startswith("tran ")]
    if len(transients) != 1 or not re.fullmatch(r"tran \S+ \S+( uic)?", transients[0]):
        raise ModelError(f"{source}: expected one tran line, found {transients}")
    if sum(1 for line in out if line.startswith(".include")) != len(includes) or not any(
            line.startswith(".param rsel=") for line in out):
        raise ModelError(f"{source}: no .include of clovref.spice or no .param line")
    if not any(re.fullmatch(r"xdut \S+ \S+ \S+ \S+ vref clovref", line) for line in out):
        raise ModelError(f"{source}: no xdut instance of clovref driving vref")
    out += [".control", "set wr_singlescale", "set wr_vecnames", "save v(vref)", transients[0],
            "let vref = v(vref)", f"wrdata function_{rsel}.dat vref", ".endc", ".end"]
    path = directory / f"function_{rsel}.sp"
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


def supply_tag(volts):
    return f"{volts:.1f}".replace(".", "v")


# BLOCK FIGURES

def temperature_grid():
    return np.append(np.arange(-20, 85, TC_STEP, dtype=float), 85.0)


def check_enabled(path, what, vref, nominal):
    vref = np.atleast_1d(vref)
    if np.any(np.abs(vref - nominal) > measure.GUARD * nominal):
        raise ModelError(f"{path}: VREF {vref.min():.4f} to {vref.max():.4f} V {what}, "
                         f"not near {nominal:g} V")


def core_figures(directory, corner_temp):
    tc = read_wrdata(str(directory / "core_tc.dat"))
    tc.expect_scale("temperature")
    grid = temperature_grid()
    if len(tc.scale) != len(grid) or np.any(np.abs(tc.scale - grid) > 1e-6):
        raise ModelError(f"{tc.path}: temperatures differ from the grid")
    vbg = tc.real("vbg_raw")
    if np.any(np.abs(vbg - 1.04) > 0.1):
        raise ModelError(f"{tc.path}: VBG_RAW {vbg.min():.4f} to {vbg.max():.4f} V, the core did not start")
    check_enabled(tc.path, "over temperature", tc.real("vref"), measure.TARGETS[0])

    supply = read_wrdata(str(directory / "core_supply.dat"))
    volts = supply.scale
    vbg_supply = supply.real("vbg_raw")
    if len(volts) != 3 or np.any(np.abs(vbg_supply - 1.04) > 0.1):
        raise ModelError(f"{supply.path}: three enabled points expected")

    operating = read_wrdata(str(directory / "core_noise_op.dat"))
    if len(operating.scale) != 2:
        raise ModelError(f"{operating.path}: two operating points expected")
    figures = {}
    for rsel in (0, 1):
        check_enabled(operating.path, f"before .noise in range {rsel}", operating.real("vref")[rsel],
                      measure.TARGETS[rsel])
        noise = read_wrdata(str(directory / f"core_noise_{rsel}.dat"))
        noise.expect_scale("frequency")
        if rsel and (len(noise.scale) != len(figures["noise_hz"]) or np.any(
                np.abs(noise.scale / figures["noise_hz"] - 1) > 1e-6)):
            raise ModelError(f"{noise.path}: frequencies differ from range 0")
        figures["noise_hz"] = noise.scale
        figures[f"noise{rsel}"] = noise.real("onoise_spectrum")

    ibias = tc.real("ibias")
    pg = tc.real("pg")
    figures.update({
        "grid": grid, "vbg": vbg, "ibias": ibias, "pg": pg, "vref0": tc.real("vref"),
        "vbg_corner": float(np.interp(corner_temp, grid, vbg)),
        "ibias_corner": float(np.interp(corner_temp, grid, ibias)),
        "pg_corner": float(np.interp(corner_temp, grid, pg)),
        "per_vdd": (vbg_supply[1] - vbg_supply[0]) / (volts[1] - volts[0]),
        "vbg_vdd": float(vbg_supply[2]),
    })
    return figures


def start_figures(directory, core, filter_tau):
    """Delay and time constant of VBG at power-up, and the drop-out supply.

    VBG is VBG_RAW through the filter's first-order time constant, because the
    filter's output is not a port.
    """
    start = read_wrdata(str(directory / "core_start.dat"))
    start.expect_scale("time")
    t = start.scale
    vbg_raw = start.real("vbg_raw")
    settled = window_mean(t, vbg_raw, SUPPLY_FALL - 20e-6, SUPPLY_FALL)
    if abs(settled - core["vbg_vdd"]) > 2e-3:
        raise ModelError(f"{start.path}: VBG_RAW settles at {settled:.5f} V, the operating point reads "
                         f"{core['vbg_vdd']:.5f} V")
    vbg = low_pass(t, vbg_raw, filter_tau)
    delay, tau = first_order(t, vbg, EN_RISE, 0.0, settled, 0.5, 0.99, SUPPLY_FALL)
    minimum = dropout_supply(start.real("supply"), vbg_raw, t, SUPPLY_FALL, settled, 0.99)
    return {"start_delay": delay, "start_tau": tau, "vdd_min": minimum}


def buffer_figures(directory, core):
    dc = read_wrdata(str(directory / "buffer_dc.dat"))
    dc.expect_scale("temperature")
    if len(dc.scale) != len(core["grid"]) or np.any(np.abs(dc.scale - core["grid"]) > 1e-6):
        raise ModelError(f"{dc.path}: temperatures differ from the core run")
    figures = {}
    for rsel in (0, 1):
        base = dc.real(f"vref_low_{rsel}")
        stepped = dc.real(f"vref_high_{rsel}")
        check_enabled(dc.path, f"in range {rsel}", base, measure.TARGETS[rsel])
        gain = (stepped - base) / INPUT_STEP
        figures[f"gain{rsel}"] = gain
        figures[f"offset{rsel}"] = base / gain - dc.real("vbg")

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
    figures["filter_tau"] = filter_tau(directory, float(np.mean(figures["gain0"])))
    return figures


def filter_tau(directory, gain):
    """Time constant of VREF after the VBG_RAW step, which is the filter's with the buffer's lag in it."""
    step = read_wrdata(str(directory / "filter_step.dat"))
    step.expect_scale("time")
    t, vref = step.scale, step.real("vref")
    before = window_mean(t, vref, FILTER_STEP - 2e-6, FILTER_STEP)
    after = window_mean(t, vref, FILTER_END - 2e-6, FILTER_END)
    expected = gain * INPUT_STEP
    if abs((after - before) / expected - 1) > 0.1:
        raise ModelError(f"{step.path}: VREF steps by {(after - before) * 1e3:.3f} mV, "
                         f"the gain gives {expected * 1e3:.3f} mV")
    return first_order(t, vref, FILTER_STEP, before, after, 0.5, 0.99, FILTER_END)[1]


def fit_parameters(core, start, buffer, vdd):
    t_ref = 27.0
    x = core["grid"] - t_ref
    parameters = {"t_ref": t_ref, "vdd_ref": vdd}
    parameters["vbg_poly"], vbg_residual = polynomial(x, core["vbg"], VBG_ORDER, 0.2e-3, "VBG")
    parameters["vbg_per_vdd"] = core["per_vdd"]
    parameters["vdd_min"] = start["vdd_min"]
    residuals = [vbg_residual]
    for rsel in (0, 1):
        parameters[f"gain{rsel}_poly"], residual = polynomial(
            x, buffer[f"gain{rsel}"], GAIN_ORDER, 1e-3, f"gain of range {rsel}")
        parameters[f"offset{rsel}_poly"], residual_offset = polynomial(
            x, buffer[f"offset{rsel}"], OFFSET_ORDER, 0.2e-3, f"offset of range {rsel}")
        residuals.append(residual_offset)
    parameters["start_delay_ns"] = start["start_delay"] * 1e9
    parameters["start_tau_ns"] = start["start_tau"] * 1e9
    parameters["rsel_delay_ns"] = buffer["rsel_delay"] * 1e9
    parameters["rsel_tau_ns"] = buffer["rsel_tau"] * 1e9
    parameters["off_tau_ns"] = buffer["off_tau"] * 1e9
    parameters["noise_points"] = len(core["noise_hz"])
    parameters["noise_hz"] = core["noise_hz"]
    parameters["noise0"] = core["noise0"]
    parameters["noise1"] = core["noise1"]
    return parameters, max(residuals)


# MODEL IN ICARUS

def run_commands(directory, commands, log_name):
    log_path = directory / log_name
    with open(log_path, "w") as log:
        for command in commands:
            status = subprocess.run(command, cwd=directory, stdout=log, stderr=subprocess.STDOUT).returncode
            if status != 0:
                raise ModelError(f"{command[0]} failed (status {status}), see {log_path}")
    if "FATAL" in log_path.read_text():
        raise ModelError(f"the model stopped, see {log_path}")


def run_model(directory, parameters_path, temperatures, vdd):
    listing = directory / "model_temperatures.txt"
    listing.write_text("".join(f"{value:g}\n" for value in temperatures))
    compiled = directory / "clovref_model.vvp"
    out = directory / "model_vref.txt"
    out.unlink(missing_ok=True)
    run_commands(directory, [
        ["iverilog", "-g2012", "-o", str(compiled)] + [str(path) for path in MODEL_SOURCES],
        ["vvp", "-n", str(compiled), f"+clovref_params={parameters_path}",
         f"+temperatures={listing}", f"+vdd={vdd}", f"+out={out}"],
    ], "model.log")
    return read_model_points(out)


def run_model_function(directory, parameters_path, rsel, vdd, temperature):
    """Times and VREF of the model through the function bench's schedule."""
    compiled = directory / "function_model.vvp"
    out = directory / f"model_function_{rsel}.txt"
    out.unlink(missing_ok=True)
    # EN and RSEL change at the end of the deck's edges, so that VREF is still
    # settled at the edge's start, where measure.py's windows end.
    edges = {"enable_ns": measure.ENABLE, "switch_ns": measure.RANGE_SWITCH,
             "return_ns": measure.RANGE_RETURN, "disable_ns": measure.DISABLE,
             "restart_ns": measure.RESTART}
    events = {"ramp_ns": measure.ENABLE, "end_ns": measure.END}
    events.update({name: seconds + DECK_EDGE for name, seconds in edges.items()})
    run_commands(directory, [
        ["iverilog", "-g2012", f"-Pfunction_tb.STEP_NS={FUNCTION_STEP_NS}", "-o", str(compiled)]
        + [str(path) for path in FUNCTION_SOURCES],
        ["vvp", "-n", str(compiled), f"+clovref_params={parameters_path}", f"+out={out}",
         f"+vdd={vdd}", f"+rsel={rsel}", f"+temperature={temperature}"]
        + [f"+{name}={seconds * 1e9:.6f}" for name, seconds in events.items()],
    ], f"model_function_{rsel}.log")
    return read_trace(out)


def read_trace(path):
    rows = read_rows(path, (float, float))
    values = np.array([fields for _, fields in rows])
    if not np.all(np.isfinite(values)):
        raise ModelError(f"{path}: non-finite value")
    if np.any(np.diff(values[:, 0]) <= 0):
        raise ModelError(f"{path}: times do not rise")
    return values[:, 0], values[:, 1]


def read_model_points(path):
    points = {}
    for number, (rsel, temperature, vref) in read_rows(path, (int, float, float)):
        if rsel not in (0, 1) or not math.isfinite(vref):
            raise ModelError(f"{path}:{number}: garbled line")
        points[(rsel, round(temperature, 3))] = vref
    return points


def read_circuit_points(path, temperatures):
    """VREF of the whole circuit by (range, temperature) from one whole_dc run."""
    table = read_wrdata(str(path))
    table.expect_scale("temperature")
    if len(table.scale) != len(temperatures) or np.any(np.abs(table.scale - temperatures) > 1e-6):
        raise ModelError(f"{path}: temperatures {list(table.scale)}, expected {list(temperatures)}")
    points = {}
    for rsel in (0, 1):
        vref = table.real(f"vref_{rsel}")
        # A circuit in the off state fails here, while one in the wrong range is
        # left to the agreement figure.
        if not all(any(measure.near_target(value, target) for target in measure.TARGETS.values())
                   for value in vref):
            raise ModelError(f"{path}: VREF {vref.min():.4f} to {vref.max():.4f} V in range {rsel}, "
                             "near neither range")
        for temperature, value in zip(table.scale, vref):
            points[(rsel, round(float(temperature), 3))] = float(value)
    return points


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(description="clovref model parameters and agreement")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("MODEL_JOBS", "2")))
    args = parser.parse_args(argv)
    notes = []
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
        cells = [header, netlist]
        whole = [header, netlist, top]
        low, high = supply_span(ROOT / "signoff" / "clovref.limits.toml")
        grid = temperature_grid()
        off_grid = off_grid_temperatures(grid)
        common = {"vdd": vdd, "corner_temp": corner_temp, "tc_step": TC_STEP,
                  "vdd_low": low, "vdd_high": high, "en_rise": EN_RISE, "supply_fall": SUPPLY_FALL,
                  "rsel_rise": RSEL_RISE, "rsel_fall": RSEL_FALL, "en_fall": EN_FALL,
                  "filter_step": FILTER_STEP, "filter_end": FILTER_END}
        read = lambda name: (ROOT / "model" / name).read_text()  # noqa: E731

        # core, whole circuit at the agreement points and through the function schedule
        decks = [make_deck(directory, "core_dc", read("core_dc.sp"), common, cells)]
        decks += [function_deck(directory, rsel, whole) for rsel in (0, 1)]
        decks.append(make_deck(directory, "core_start", read("core_start.sp"), common, cells))
        for supply in (low, high):
            tag = supply_tag(supply)
            decks.append(make_deck(directory, f"whole_dc_{tag}", read("whole_dc.sp"),
                                   dict(common, supply=supply), whole,
                                   [compose("temperature", off_grid), f"set datafile = whole_dc_{tag}.dat"]))
        run_all(directory, decks, args.jobs)
        core = core_figures(directory, corner_temp)

        # periphery driven by sources at the core's VBG_RAW, IBIAS and PG
        at_corner = dict(common, vbg_corner=core["vbg_corner"], ibias_corner=core["ibias_corner"],
                         pg_corner=core["pg_corner"])
        points = [compose("temperature", core["grid"]), compose("vbg_in", core["vbg"]),
                  compose("ibias_in", core["ibias"]), compose("pg_in", core["pg"])]
        decks = [make_deck(directory, "buffer_dc", read("buffer_dc.sp"), at_corner, cells, points),
                 make_deck(directory, "buffer_step", read("buffer_step.sp"), at_corner, cells),
                 make_deck(directory, "filter_step", read("filter_step.sp"), at_corner, cells)]
        run_all(directory, decks, args.jobs)
        buffer = buffer_figures(directory, core)
        start = start_figures(directory, core, buffer["filter_tau"])

        parameters, residual = fit_parameters(core, start, buffer, vdd)
        parameters_path = directory / "clovref.params"
        write_parameters(parameters_path, parameters, [
            f"clovref model parameters at corner {corner}, written by model/characterise.py",
            "from block simulations: core_dc, core_start, buffer_dc, buffer_step and filter_step"])

        # agreement at points the fit never used
        circuit, model = {}, {}
        for supply in (low, high):
            tag = supply_tag(supply)
            folder = directory / f"model_{tag}"
            folder.mkdir(exist_ok=True)
            found = read_circuit_points(directory / f"whole_dc_{tag}.dat", off_grid)
            circuit.update({(rsel, supply, temp): value for (rsel, temp), value in found.items()})
            found = run_model(folder, parameters_path, off_grid, supply)
            model.update({(rsel, supply, temp): value for (rsel, temp), value in found.items()})
        error, (worst_rsel, worst_vdd, worst_temp) = agreement(model, circuit)

        # the fit's own points, range 0 at the corner's supply
        folder = directory / "model_grid"
        folder.mkdir(exist_ok=True)
        found = run_model(folder, parameters_path, grid, vdd)
        consistency, _ = agreement(
            {temp: found[(0, round(temp, 3))] for temp in grid},
            {temp: value for temp, value in zip(grid, core["vref0"])})

        # start-up and RSEL settling, read as the function bench reads them
        dynamics = {}
        for side in ("circuit", "model"):
            runs = []
            for rsel in (0, 1):
                if side == "circuit":
                    table = read_wrdata(str(directory / f"function_{rsel}.dat"))
                    table.expect_scale("time")
                    t, vref, what = table.scale, table.real("vref"), table.path
                else:
                    t, vref = run_model_function(directory, parameters_path, rsel, vdd, corner_temp)
                    what = f"model_function_{rsel}.txt"
                figures, found_notes = function_figures(t, vref, rsel, what)
                runs.append(figures)
                notes += found_notes
            dynamics[side] = worst_of(runs)
    except (ModelError, MeasureError, OSError) as failure:
        print(f"characterise.py: error: {failure}", file=sys.stderr)
        return 1

    for note in notes:
        print(f"characterise.py: {note}", file=sys.stderr)
    figures = [
        ("vref_error_mv", error * 1e3),
        ("worst_rsel", worst_rsel),
        ("worst_vdd", worst_vdd),
        ("worst_temp", worst_temp),
        ("grid_error_mv", consistency * 1e3),
        ("fit_residual_mv", residual * 1e3),
        ("startup_us_model", dynamics["model"]["startup_us"]),
        ("startup_us_circuit", dynamics["circuit"]["startup_us"]),
        ("settle_us_model", dynamics["model"]["settle_us"]),
        ("settle_us_circuit", dynamics["circuit"]["settle_us"]),
        ("vbg_27", parameters["vbg_poly"][0]),
        ("gain_low", parameters["gain0_poly"][0]),
        ("gain_high", parameters["gain1_poly"][0]),
        ("offset_low_uv", parameters["offset0_poly"][0] * 1e6),
        ("offset_high_uv", parameters["offset1_poly"][0] * 1e6),
        ("filter_tau_us", buffer["filter_tau"] * 1e6),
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
