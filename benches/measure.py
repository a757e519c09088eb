#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys

import numpy as np

# FUNCTION BENCH SCHEDULE (s)
ENABLE = 10e-6
RANGE_SWITCH = 200e-6
RANGE_RETURN = 230e-6
DISABLE = 260e-6
RESTART = 280e-6
END = 450e-6

# ngspice writes no point at time zero after uic, so the first one only has to
# fall well inside the supply ramp
FIRST_SAMPLE = 1e-6

# AVERAGING WINDOWS (s)
SETTLED_START = (190e-6, RANGE_SWITCH)
SETTLED_OTHER = (225e-6, RANGE_RETURN)
SETTLED_RETURN = (255e-6, DISABLE)
SETTLED_RESTART = (440e-6, END)
IDD_WINDOW = (150e-6, RANGE_SWITCH)

# RESTART BENCH SCHEDULE (s): the edge that ends each disturbance, and the
# window over which VREF has settled before the next one
# Each window ends more than 150 us after its edge, so an event that never
# settles prints at least that much.
RESTART_EVENTS = (
    (151e-6, (310e-6, 320e-6)),         # EN low for 1 us
    (1320e-6, (1480e-6, 1490e-6)),      # EN low for 1 ms
    (1495.1e-6, (1660e-6, 1670e-6)),    # VDD down to 2.0 V for 5 us
)
RESTART_SETTLED = (140e-6, 150e-6)
# The overshoot after the dip is read from the start of the supply's 100 ns
# rise, since with a light load VREF peaks while VDD is still rising.
DIP_RISE = RESTART_EVENTS[-1][0] - 100e-9

# OVERSHOOT BENCH SCHEDULE (s): RSEL rises into the 2.0 V range
OVERSHOOT_EDGE = 150e-6
OVERSHOOT_SETTLED = (175e-6, 180e-6)

# LIMITS OF THE FIGURES
TARGETS = {0: 1.5, 1: 2.0}      # V, by rsel
GUARD = 0.05                    # VREF within 5% of target
START_BAND = 0.01
SETTLE_BAND = 0.001
TC_NOMINAL = 27.0               # C
CORE_TC_RSEL = 0                # range of the core_tc bench
NOISE_TARGET = 2.0              # V, noise bench runs the 2.0 V range
NOISE_SPOT = 100e3              # Hz
NOISE_BAND = (100.0, 1e6)       # Hz
PSRR_SPOT = 10e3                # Hz
PSRR_SPOTS = ((PSRR_SPOT, "10k"), (100e3, "100k"), (1e6, "1m"))
SHARE_SPOTS = ((1e3, "1k"), (100e3, "100k"))

# instance names of the cells in clovref_open, and of the leaves inside the
# periphery while it is a schematic
BLOCKS = {"xcore": "core", "xperiphery": "periphery"}
PERIPHERY_LEAVES = {"xstartup": "startup", "xfilter": "noise_filter", "xbuffer": "buffer",
                    "xladder": "range_ladder", "xenable": "enable"}
EXTRACTED_DEVICE = re.compile(r"^(x|rfloat)\d+$")

NUMBER = re.compile(r"^[-+]?\d\.\d+e[-+]\d+$")
NONFINITE = re.compile(r"^[-+]?(nan|inf|infinity)$", re.IGNORECASE)


class MeasureError(Exception):
    pass


# WRDATA FILES

class Table:
    """Vectors of one wrdata file written with wr_singlescale and wr_vecnames."""

    def __init__(self, path, scale_name, scale, vectors):
        self.path = path
        self.scale_name = scale_name
        self.scale = scale
        self.vectors = vectors

    def expect_scale(self, name):
        if self.scale_name != name:
            raise MeasureError(f"{self.path}: scale is '{self.scale_name}', expected '{name}'")

    def real(self, name):
        vector = self._get(name)
        if np.iscomplexobj(vector):
            raise MeasureError(f"{self.path}: column '{name}' is complex, expected real")
        return vector

    def complex(self, name):
        vector = self._get(name)
        if not np.iscomplexobj(vector):
            raise MeasureError(f"{self.path}: column '{name}' is real, expected complex")
        return vector

    def has(self, name):
        return name in self.vectors

    def _get(self, name):
        if name not in self.vectors:
            found = ", ".join(self.vectors) or "none"
            raise MeasureError(f"{self.path}: no column '{name}' (found {found})")
        return self.vectors[name]


def parse_number(token, where):
    if NUMBER.match(token):
        return float(token)
    if NONFINITE.match(token):
        raise MeasureError(f"{where}: non-finite value '{token}'")
    raise MeasureError(f"{where}: garbled value '{token}'")


def read_wrdata(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except FileNotFoundError:
        raise MeasureError(f"{path}: missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: unreadable ({error})") from None

    lines = text.splitlines()
    if not lines or not text.strip():
        raise MeasureError(f"{path}: empty")

    names = lines[0].split()
    if not names:
        raise MeasureError(f"{path}:1: blank header line")
    for name in names:
        if NUMBER.match(name) or NONFINITE.match(name):
            raise MeasureError(f"{path}:1: header holds a number, so wr_vecnames was not set")
    if len(lines) < 2:
        raise MeasureError(f"{path}: header but no data rows")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        tokens = line.split()
        where = f"{path}:{number}"
        if len(tokens) != len(names):
            raise MeasureError(f"{where}: {len(tokens)} fields, header has {len(names)}")
        rows.append([parse_number(token, where) for token in tokens])
    data = np.array(rows, dtype=float)

    # Complex vectors are written as two columns under the same name (real, imaginary).
    # The first column is the scale, whose name in an operating point is an arbitrary node.
    vectors = {}
    column = 1
    while column < len(names):
        name = names[column]
        if name in vectors:
            raise MeasureError(f"{path}:1: column '{name}' repeated")
        if column + 1 < len(names) and names[column + 1] == name:
            vectors[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            vectors[name] = data[:, column]
            column += 1
    if names[0] in ("time", "frequency", "temperature") and names[0] in vectors:
        raise MeasureError(f"{path}:1: scale repeated, so wr_singlescale was not set")
    return Table(path, names[0], data[:, 0], vectors)


def read_op(directory):
    table = read_wrdata(os.path.join(directory, "op.dat"))
    if len(table.scale) != 1:
        raise MeasureError(f"{table.path}: {len(table.scale)} rows, an operating point has one")
    return {name: float(table.real(name)[0]) for name in ("vref", "vbg", "vbg_raw")}


def read_sweep(directory, name, scale, strict=True):
    """One wrdata file of the bench, checked for its scale and for increasing points."""
    table = read_wrdata(os.path.join(directory, name))
    table.expect_scale(scale)
    check_increasing(table.path, table.scale, strict)
    return table


# SIGNAL MEASUREMENTS

def check_increasing(path, x, strict=True):
    steps = np.diff(x)
    if len(x) < 2 or np.any(steps <= 0 if strict else steps < 0):
        raise MeasureError(f"{path}: scale is not increasing")


def check_covers(path, x, low, high):
    if x[0] > low or x[-1] < high:
        raise MeasureError(f"{path}: data spans {x[0]:.6g} to {x[-1]:.6g}, "
                           f"needs {low:.6g} to {high:.6g}")


def window_mean(t, y, start, stop):
    """Time average of y over start to stop, trapezoidal on the sample grid."""
    inside = (t > start) & (t < stop)
    tt = np.concatenate(([start], t[inside], [stop]))
    yy = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))
    return float(np.sum((yy[1:] + yy[:-1]) * np.diff(tt)) / 2 / (stop - start))


def settle_time(t, y, edge, stop, final, tolerance):
    """Time from edge after which y stays within tolerance * |final| of final up to stop.

    Returns None when y is still outside the band at stop.
    """
    inside = (t > edge) & (t < stop)
    tt = np.concatenate(([edge], t[inside], [stop]))
    error = np.concatenate(([np.interp(edge, t, y)], y[inside], [np.interp(stop, t, y)])) - final
    band = tolerance * abs(final)
    outside = np.nonzero(np.abs(error) > band)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(tt) - 1:
        return None
    limit = band if error[last] > 0 else -band
    fraction = (limit - error[last]) / (error[last + 1] - error[last])
    return float(tt[last] + fraction * (tt[last + 1] - tt[last]) - edge)


def box_tc(temp, v):
    """Box-method temperature coefficient in ppm/K."""
    span = float(np.max(temp) - np.min(temp))
    if span <= 0:
        raise MeasureError("temperature sweep has no span")
    return float((np.max(v) - np.min(v)) / (np.mean(v) * span) * 1e6)


def loglog_at(f, y, point):
    """Value of a positive y at point, interpolated on log-log axes."""
    if point < f[0] or point > f[-1]:
        raise MeasureError(f"{point:.6g} Hz lies outside the sweep {f[0]:.6g} to {f[-1]:.6g} Hz")
    if np.any(y <= 0):
        raise MeasureError("density is not positive")
    return float(np.exp(np.interp(math.log(point), np.log(f), np.log(y))))


def integrated_noise(f, density, low, high):
    """RMS of a noise density integrated from low to high.

    The squared density is taken as a power law between samples, which is exact for white
    and 1/f noise and avoids the large error of a linear trapezoid on a log grid.
    """
    if low < f[0] or high > f[-1]:
        raise MeasureError(f"band {low:.6g} to {high:.6g} Hz exceeds the sweep "
                           f"{f[0]:.6g} to {f[-1]:.6g} Hz")
    inside = (f > low) & (f < high)
    ff = np.concatenate(([low], f[inside], [high]))
    power = np.concatenate(([loglog_at(f, density, low)], density[inside],
                            [loglog_at(f, density, high)])) ** 2
    total = 0.0
    for index in range(len(ff) - 1):
        width = math.log(ff[index + 1] / ff[index])
        exponent = math.log(power[index + 1] / power[index]) / width + 1
        if abs(exponent * width) < 1e-9:
            growth = width
        else:
            growth = math.expm1(exponent * width) / exponent
        total += power[index] * ff[index] * growth
    return math.sqrt(total)


def db_at(f, h, point):
    """20 log10 |h| at point, interpolated on a log frequency axis."""
    if point < f[0] or point > f[-1]:
        raise MeasureError(f"{point:.6g} Hz lies outside the sweep {f[0]:.6g} to {f[-1]:.6g} Hz")
    magnitude = np.abs(h)
    if np.any(magnitude <= 0):
        raise MeasureError("response has a zero magnitude")
    return float(np.interp(math.log(point), np.log(f), 20 * np.log10(magnitude)))


def tian_loop_gain(v_return, v_forward, i_forward):
    """Loop gain from the voltage-injection and current-injection runs of the probe.

    Runs are per unit injection. Voltage run gives Tv = -v_return / v_forward, current run
    gives Ti = 1 / i_forward - 1, and T = (Tv Ti - 1) / (Tv + Ti + 2).
    """
    voltage_gain = -v_return / v_forward
    current_gain = 1 / i_forward - 1
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def wrap_degrees(angle):
    return 180.0 - (180.0 - angle) % 360.0


def phase_margin(f, loop):
    """Phase margin (deg) and unity-gain frequency (Hz) at the first unity crossing."""
    magnitude = np.abs(loop)
    if loop[0].real <= 0:
        raise MeasureError("loop gain is not positive at the lowest frequency")
    if magnitude[0] < 1:
        raise MeasureError("loop gain is below unity at the lowest frequency")
    crossings = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if len(crossings) == 0:
        raise MeasureError(f"loop gain never crosses unity up to {f[-1]:.6g} Hz")
    index = crossings[0]
    pair = slice(index, index + 2)
    log_f = np.log(f[pair])
    log_magnitude = np.log(magnitude[pair])
    crossing = log_f[0] + (0 - log_magnitude[0]) / (log_magnitude[1] - log_magnitude[0]) \
        * (log_f[1] - log_f[0])
    phase = np.degrees(np.unwrap(np.angle(loop)))[pair]
    angle = np.interp(crossing, log_f, phase)
    return wrap_degrees(180.0 + angle), float(math.exp(crossing))


# SUBCOMMANDS

def near_target(value, target):
    return abs(value - target) <= GUARD * target


def error_pct(value, target):
    return abs(value - target) / target * 100


def event_time(t, v, edge, stop, final, target, band):
    """Settling time of one event, and a note when it did not settle.

    An event whose settled value is off target, or which is still outside its band
    at the end of its window, is given the whole window. That is a lower bound of
    its real settling time and longer than any limit it is held to, so the event
    fails its row instead of dropping out of it.
    """
    if not near_target(final, target):
        return stop - edge, f"VREF settles at {final:.6g} V against {target:g} V"
    elapsed = settle_time(t, v, edge, stop, final, band)
    if elapsed is None:
        return stop - edge, f"VREF is still outside the band at {stop * 1e6:g} us"
    return elapsed, None


def measure_function(directory, rsel):
    table = read_sweep(directory, "function.dat", "time", strict=False)
    t = table.scale
    check_covers(table.path, t, FIRST_SAMPLE, END)
    vref = table.real("vref")
    idd = table.real("idd")

    start_target = TARGETS[rsel]
    other_target = TARGETS[1 - rsel]
    settled_start = window_mean(t, vref, *SETTLED_START)
    settled_other = window_mean(t, vref, *SETTLED_OTHER)
    settled_return = window_mean(t, vref, *SETTLED_RETURN)
    settled_restart = window_mean(t, vref, *SETTLED_RESTART)

    figures = [
        ("vref", settled_start),
        ("vref_error_pct", error_pct(settled_start, start_target)),
        ("vref_error_pct", error_pct(settled_other, other_target)),
        ("vref_error_pct", error_pct(settled_restart, start_target)),
    ]

    # start-up, restart, then the two range edges
    events = [
        ("t_start_us", ENABLE, SETTLED_START[1], settled_start, start_target, START_BAND),
        ("t_start_us", RESTART, SETTLED_RESTART[1], settled_restart, start_target, START_BAND),
        ("settle_us", RANGE_SWITCH, SETTLED_OTHER[1], settled_other, other_target, SETTLE_BAND),
        ("settle_us", RANGE_RETURN, SETTLED_RETURN[1], settled_return, start_target,
         SETTLE_BAND),
    ]
    notes = []
    for name, edge, stop, final, target, band in events:
        elapsed, note = event_time(t, vref, edge, stop, final, target, band)
        figures.append((name, elapsed * 1e6))
        if note:
            notes.append(f"{name} at {edge * 1e6:g} us: {note}")

    # An idle circuit draws little current, so idd is reported only once VREF is up.
    if near_target(settled_start, start_target):
        figures.append(("idd_ua", window_mean(t, idd, *IDD_WINDOW) * 1e6))
    else:
        notes.append("idd_ua left out: VREF is off target")
    return figures, notes


def overshoot_pct(t, y, edge, final):
    """Largest excursion of y above final after edge, in percent of final."""
    after = t >= edge
    if not np.any(after):
        raise MeasureError(f"no sample after {edge:g} s")
    if final <= 0:
        raise MeasureError(f"settled value {final:g} is not positive")
    return (np.max(y[after]) - final) / final * 100


def measure_overshoot(directory, rsel):
    table = read_sweep(directory, "overshoot.dat", "time", strict=False)
    t = table.scale
    check_covers(table.path, t, FIRST_SAMPLE, OVERSHOOT_SETTLED[1])
    vref = table.real("vref")
    final = window_mean(t, vref, *OVERSHOOT_SETTLED)
    figures = [("vref", final)]
    if not near_target(final, TARGETS[1]):
        return figures, [f"overshoot_pct left out: VREF settles at {final:.6g} V"]
    figures.append(("overshoot_pct", overshoot_pct(t, vref, OVERSHOOT_EDGE, final)))
    return figures, []


def measure_restart(directory, rsel):
    table = read_sweep(directory, "restart.dat", "time", strict=False)
    t = table.scale
    check_covers(table.path, t, FIRST_SAMPLE, RESTART_EVENTS[-1][1][1])
    vref = table.real("vref")
    target = TARGETS[rsel]

    figures = [("vref", window_mean(t, vref, *RESTART_SETTLED))]
    notes = []
    for edge, window in RESTART_EVENTS:
        final = window_mean(t, vref, *window)
        elapsed, note = event_time(t, vref, edge, window[1], final, target, START_BAND)
        figures.append(("t_restart_us", elapsed * 1e6))
        if note:
            notes.append(f"t_restart_us at {edge * 1e6:g} us: {note}")

    final = window_mean(t, vref, *RESTART_EVENTS[-1][1])
    if near_target(final, target):
        figures.append(("dip_overshoot_pct", overshoot_pct(t, vref, DIP_RISE, final)))
    else:
        notes.append(f"dip_overshoot_pct left out: VREF settles at {final:.6g} V after the dip")
    return figures, notes


def measure_tc(directory, rsel):
    table = read_sweep(directory, "tc.dat", "temperature")
    temp = table.scale
    vref = table.real("vref")
    vbg = table.real("vbg")
    vbg_raw = table.real("vbg_raw")

    nominal = int(np.argmin(np.abs(temp - TC_NOMINAL)))
    figures = [("vbg_raw", vbg_raw[nominal]), ("vbg", vbg[nominal]), ("vref", vref[nominal])]
    notes = []
    if near_target(vref[nominal], TARGETS[rsel]):
        figures.append(("tc_ppm", box_tc(temp, vref)))
    else:
        notes.append(f"tc_ppm left out: VREF is {vref[nominal]:.6g} V at {temp[nominal]:g} C")
    return figures, notes


def measure_core_tc(directory, rsel):
    """Box TC of VBG_RAW, the drawn core's output, with the macro enabled around it.

    The bench holds the 1.5 V range, so VREF is checked against that target.
    """
    rsel = CORE_TC_RSEL
    table = read_sweep(directory, "tc.dat", "temperature")
    temp = table.scale
    vref = table.real("vref")
    vbg_raw = table.real("vbg_raw")

    nominal = int(np.argmin(np.abs(temp - TC_NOMINAL)))
    figures = [("vbg_raw", vbg_raw[nominal]), ("vref", vref[nominal])]
    notes = []
    if near_target(vref[nominal], TARGETS[rsel]):
        figures.append(("tc_ppm", box_tc(temp, vbg_raw)))
    else:
        notes.append(f"tc_ppm left out: VREF is {vref[nominal]:.6g} V at {temp[nominal]:g} C")
    return figures, notes


def measure_op(directory, rsel):
    op = read_op(directory)
    figures = [("vbg_raw", op["vbg_raw"]), ("vbg", op["vbg"])]
    notes = []
    if near_target(op["vref"], TARGETS[rsel]):
        figures.append(("vref", op["vref"]))
    else:
        notes.append(f"vref left out: {op['vref']:.6g} V is off target")
    return figures, notes


def guarded(op, target, names):
    if near_target(op["vref"], target):
        return []
    return [f"{', '.join(names)} left out: VREF is {op['vref']:.6g} V against {target:g} V"]


def read_ascii_raw(path):
    """Variables and points of an ngspice ASCII raw file of real vectors."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: unreadable ({error})") from None

    header = {}
    index = 0
    while index < len(lines) and lines[index] not in ("Variables:", "Binary:"):
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    if index == len(lines) or lines[index] != "Variables:":
        raise MeasureError(f"{path}: no ASCII variable list")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no variable or point count") from None
    if "complex" in header.get("Flags", ""):
        raise MeasureError(f"{path}: complex data, expected real")

    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split("\t")
        if len(fields) < 3 or not fields[1].strip().isdigit():
            raise MeasureError(f"{path}: garbled variable line '{line.strip()}'")
        names.append(fields[2])
    index += 1 + count
    if index >= len(lines) or lines[index] != "Values:":
        raise MeasureError(f"{path}: no Values section after {count} variables")

    tokens = []
    for line in lines[index + 1:]:
        fields = line.split()
        if fields:
            tokens.append(fields[-1])
    if len(tokens) != count * points:
        raise MeasureError(f"{path}: {len(tokens)} values, expected {count * points}")
    data = np.array([parse_number(token, path) for token in tokens]).reshape(points, count)
    return names, data


def device_totals(names):
    """Indices of the per-device totals among ngspice's noise contributions.

    A device's parts are named after its total with a suffix, such as
    onoise_DEVICE_flicker, so a name that extends another by '_' is a part.
    """
    devices = [name[len("onoise_"):] for name in names
               if name.startswith("onoise_") and name != "onoise_spectrum"]
    known = set(devices)
    totals = {}
    for position, name in enumerate(names):
        device = name[len("onoise_"):]
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        stem, _, _ = device.rpartition("_")
        while stem and stem not in known:
            stem, _, _ = stem.rpartition("_")
        if stem:
            continue
        totals.setdefault(device, position)
    return totals


def block_of(device):
    """clovref block that holds a device, or 'bench' for the testbench's own."""
    path = device.split(".")
    if "xblocks" not in path:
        return "bench"
    inner = path[path.index("xblocks") + 1:]
    if inner[0] == "xcore":
        return "core"
    if inner[0] == "xperiphery" and len(inner) > 1:
        if inner[1] in PERIPHERY_LEAVES:
            return PERIPHERY_LEAVES[inner[1]]
        # Magic's extraction is flat, with devices named by number, and
        # signoff ties each floating net to ground through an rfloat
        if EXTRACTED_DEVICE.match(inner[1]):
            return "periphery"
    raise MeasureError(f"noise contribution '{device}' is in no known block")


def noise_shares(path):
    """Share of the output noise power (%) of each block at each spot frequency."""
    names, data = read_ascii_raw(path)
    if not names or names[0] != "frequency":
        raise MeasureError(f"{path}: scale is not frequency")
    f = data[:, 0]
    check_increasing(path, f)
    totals = device_totals(names)
    if not totals:
        raise MeasureError(f"{path}: no per-device noise contributions")

    shares = []
    for spot, label in SHARE_SPOTS:
        power = {}
        for device, position in totals.items():
            block = block_of(device)
            value = loglog_at(f, np.maximum(data[:, position], 1e-30), spot) ** 2
            power[block] = power.get(block, 0.0) + value
        whole = sum(power.values())
        for block in sorted(power):
            shares.append((f"share_{label}_{block}_pct", round(100 * power[block] / whole, 3)))
    return shares


def measure_noise(directory, rsel):
    op = read_op(directory)
    table = read_sweep(directory, "noise.dat", "frequency")
    f = table.scale
    density = table.real("onoise_spectrum")
    shares = noise_shares(os.path.join(directory, "noise_devices.raw"))

    figures = [("vbg_raw", op["vbg_raw"]), ("vbg", op["vbg"]), ("vref", op["vref"])]
    notes = guarded(op, NOISE_TARGET, ["vn_100k_nv", "vn_int_uv"])
    spot = loglog_at(f, density, NOISE_SPOT) * 1e9
    total = integrated_noise(f, density, *NOISE_BAND) * 1e6
    if not notes:
        figures += [("vn_100k_nv", spot), ("vn_int_uv", total)] + shares
    return figures, notes


def measure_psrr(directory, rsel):
    op = read_op(directory)
    table = read_sweep(directory, "psrr.dat", "frequency")
    f = table.scale

    vref = table.complex("vref")
    rejections = [(f"psrr_{label}_db", -db_at(f, vref, spot)) for spot, label in PSRR_SPOTS]
    if table.has("vbg_raw"):
        rejections.append(("psrr_vbg_raw_10k_db", -db_at(f, table.complex("vbg_raw"), PSRR_SPOT)))

    figures = [("vbg_raw", op["vbg_raw"]), ("vbg", op["vbg"]), ("vref", op["vref"])]
    notes = guarded(op, TARGETS[rsel], [name for name, _ in rejections])
    if not notes:
        figures += rejections
    return figures, notes


def read_loop(directory):
    voltage_run = read_sweep(directory, "loop_v.dat", "frequency")
    current_run = read_sweep(directory, "loop_i.dat", "frequency")
    f = voltage_run.scale
    if len(current_run.scale) != len(f) or np.any(np.abs(current_run.scale / f - 1) > 1e-6):
        raise MeasureError(f"{voltage_run.path} and {current_run.path} differ in frequency")
    v_return = voltage_run.complex("v_return")
    v_forward = voltage_run.complex("v_forward")
    i_forward = current_run.complex("i_forward")
    if np.any(np.abs(v_forward - v_return - 1) > 1e-6):
        raise MeasureError(f"{voltage_run.path}: v_forward - v_return is not the 1 V injection")
    return f, tian_loop_gain(v_return, v_forward, i_forward)


def measure_loop(directory, rsel):
    op = read_op(directory)
    f, loop = read_loop(directory)
    margin, unity = phase_margin(f, loop)
    figures = [("vbg_raw", op["vbg_raw"]), ("vbg", op["vbg"]), ("vref", op["vref"])]
    notes = guarded(op, TARGETS[rsel], ["pm_deg", "ugf_hz"])
    if not notes:
        figures += [("pm_deg", margin), ("ugf_hz", unity)]
    return figures, notes


SUBCOMMANDS = {
    "function": (measure_function, True),
    "tc": (measure_tc, True),
    "core_tc": (measure_core_tc, False),
    "op": (measure_op, True),
    "noise": (measure_noise, False),
    "psrr": (measure_psrr, True),
    "loop": (measure_loop, True),
    "restart": (measure_restart, True),
    "overshoot": (measure_overshoot, False),
}


# COMMAND LINE

def parse_rsel(text):
    if text is None or text.strip() == "":
        raise MeasureError("rsel not given (--rsel or SIGNOFF_RSEL)")
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"rsel '{text}' is not 0 or 1") from None
    if value not in (0.0, 1.0):
        raise MeasureError(f"rsel '{text}' is not 0 or 1")
    return int(value)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the clovref benches.")
    parser.add_argument("subcommand", choices=sorted(SUBCOMMANDS))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--rsel", default=os.environ.get("SIGNOFF_RSEL"))
    args = parser.parse_args(argv)

    measure, needs_rsel = SUBCOMMANDS[args.subcommand]
    try:
        if not args.dir:
            raise MeasureError("no data folder (--dir or SIGNOFF_DIR)")
        rsel = parse_rsel(args.rsel) if needs_rsel else None
        figures, notes = measure(args.dir, rsel)
    except MeasureError as error:
        print(f"measure.py {args.subcommand}: error: {error}", file=sys.stderr)
        return 1

    for note in notes:
        print(f"measure.py {args.subcommand}: {note}", file=sys.stderr)
    for name, value in figures:
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
