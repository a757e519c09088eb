#!/usr/bin/env python3
import argparse
import csv
import itertools
import math
import re
import shlex
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
STATISTIC = re.compile(r"^(?P<head>.*), (?P<statistic>[\w/]+) of (?P<count>\d+) samples$")
SAMPLE = re.compile(r"^(?P<head>.*) sample (?P<sample>\d+)$")
TC_POINTS = (-20.0, 27.0, 85.0)     # C, where VREF is quoted from tc.dat


class RecordError(Exception):
    pass


# CONFIGURATION

def read_config(path, root=ROOT, seen=None):
    """Rows and corners of a signoff configuration, following its includes."""
    seen = set() if seen is None else seen
    path = Path(path)
    full = path if path.is_absolute() else root / path
    if full in seen:
        raise RecordError(f"{path}: included twice")
    seen.add(full)
    try:
        with open(full, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise RecordError(f"{path}: missing") from None
    except tomllib.TOMLDecodeError as error:
        raise RecordError(f"{path}: {error}") from None

    rows, corners = {}, {}
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        more_rows, more_corners = read_config(name, root, seen)
        rows.update(more_rows)
        corners.update(more_corners)
    for row in data.get("spec", []):
        rows[row["name"]] = row
    for corner in data.get("corner", []):
        corners[corner["name"]] = corner
    return rows, corners


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    text = " and ".join(parts) or "none"
    if row.get("statistic"):
        text = f"{row['statistic']} {text}"
    return text


def verdict(value, row, corner=None):
    """PASS or MISS of one value against a row's bounds."""
    if value is None:
        return "MISSING"
    if corner is not None and "corners" in row and corner not in row["corners"]:
        return f"not judged (specification: {', '.join(row['corners'])} only)"
    met = ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])
    text = "PASS" if met else "MISS"
    return f"{text} (stretch)" if row.get("stretch") else text


def worst(values, row):
    """The value furthest on the wrong side: the least against a min, else the greatest."""
    if not values:
        return None
    return min(values) if "min" in row and "max" not in row else max(values)


def margin(value, row):
    """Distance past the bound, in the row's unit; positive is a miss."""
    if "max" in row and value > row["max"]:
        return value - row["max"]
    if "min" in row and value < row["min"]:
        return row["min"] - value
    return 0.0


# STATISTICS

def statistics(values):
    """Count, mean, sample sigma (n - 1) and sigma over mean, as signoff states them."""
    count = len(values)
    if count < 2:
        raise RecordError(f"{count} values, a sigma needs at least 2")
    mean = math.fsum(values) / count
    sigma = math.sqrt(math.fsum((value - mean) ** 2 for value in values) / (count - 1))
    return {"count": count, "mean": mean, "sigma": sigma, "ratio": sigma / abs(mean),
            "least": min(values), "greatest": max(values)}


# SIGNOFF OUTPUT

class Where:
    """Corner, conditions and sample of a run, from values.csv or a run folder name."""

    def __init__(self, corner, conditions, sample=None):
        self.corner = corner
        self.conditions = dict(conditions)
        self.sample = sample

    def key(self):
        return (self.corner, tuple(sorted((name, normal(value))
                                          for name, value in self.conditions.items())),
                self.sample)

    def label(self, sample=True):
        parts = [self.corner] + [f"{name}={value}" for name, value in sorted(self.conditions.items())]
        if sample and self.sample is not None:
            parts.append(f"sample {self.sample}")
        return " ".join(parts)

    def folder(self):
        parts = [self.corner] + [f"{name}_{value}" for name, value in sorted(self.conditions.items())]
        if self.sample is not None:
            parts.append(f"sample_{self.sample}")
        return "_".join(parts)


def normal(value):
    try:
        return float(value)
    except (TypeError, ValueError):
        return str(value)


def parse_where(text):
    """Where of a values.csv line: 'tt rsel=0 vdd=3.0', '... sample 4', '..., sigma/mean of 30 samples'."""
    statistic = None
    match = STATISTIC.match(text)
    if match:
        text, statistic = match["head"], (match["statistic"], int(match["count"]))
    sample = None
    match = SAMPLE.match(text)
    if match:
        text, sample = match["head"], int(match["sample"])
    tokens = text.split()
    if not tokens or "=" in tokens[0]:
        raise RecordError(f"where '{text}' names no corner")
    conditions = {}
    for token in tokens[1:]:
        name, equals, value = token.partition("=")
        if not equals or not name or not value:
            raise RecordError(f"where '{text}': '{token}' is not NAME=VALUE")
        conditions[name] = value
    return Where(tokens[0], conditions, sample), statistic


def parse_folder(name, corners):
    """Where of a run folder, such as ss_bcs_hot_rsel_0_temp_85.0_sample_3."""
    for corner in sorted(corners, key=len, reverse=True):
        if name == corner or name.startswith(corner + "_"):
            tokens = name[len(corner) + 1:].split("_") if name != corner else []
            break
    else:
        raise RecordError(f"run folder '{name}' starts with no known corner")
    sample = None
    if len(tokens) >= 2 and tokens[-2] == "sample":
        sample = int(tokens[-1])
        tokens = tokens[:-2]
    if len(tokens) % 2:
        raise RecordError(f"run folder '{name}' is not CORNER_NAME_VALUE...")
    conditions = dict(zip(tokens[0::2], tokens[1::2]))
    return Where(corner, conditions, sample)


class Value:
    def __init__(self, row, where, statistic, value, unit, netlist):
        self.row = row
        self.where = where
        self.statistic = statistic
        self.value = value
        self.unit = unit
        self.netlist = netlist


def read_values(path):
    """Every line of signoff's spec/values.csv, checked."""
    path = Path(path)
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except FileNotFoundError:
        raise RecordError(f"{path}: missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: unreadable ({error})") from None
    if not lines:
        raise RecordError(f"{path}: empty")
    if lines[0] != VALUES_HEADER:
        raise RecordError(f"{path}:1: header is {','.join(lines[0])}, "
                          f"expected {','.join(VALUES_HEADER)}")

    values = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise RecordError(f"{path}:{number}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
        row, where_text, number_text, unit, netlist = fields
        try:
            value = float(number_text)
        except ValueError:
            raise RecordError(f"{path}:{number}: garbled value '{number_text}'") from None
        if not math.isfinite(value):
            raise RecordError(f"{path}:{number}: non-finite value '{number_text}'")
        if not row or not netlist:
            raise RecordError(f"{path}:{number}: no row or no netlist")
        try:
            where, statistic = parse_where(where_text)
        except RecordError as error:
            raise RecordError(f"{path}:{number}: {error}") from None
        values.append(Value(row, where, statistic, value, unit, netlist))
    return values


class Run:
    """One signoff sim: its --out folder, and the log and facts that record.sh keeps beside it."""

    def __init__(self, label, folder, corners):
        self.label = label
        self.folder = Path(folder)
        self.facts = read_facts(self.folder.with_name(self.folder.name + ".run"))
        self.log = read_text(self.folder.with_name(self.folder.name + ".log"))
        words = shlex.split(self.facts["command"])
        self.benches = command_benches(words)
        self.samples = option(words, "--samples")
        spec = self.folder / "spec"
        self.values = read_values(spec / "values.csv") if (spec / "values.csv").exists() else []
        self.from_folders = set()
        self.folders = {}
        for bench in self.benches:
            bench_folder = spec / bench
            found = sorted(bench_folder.iterdir(), key=natural) if bench_folder.is_dir() else []
            self.folders[bench] = [(parse_folder(path.name, corners), path)
                                   for path in found if path.is_dir()]

    def netlist_line(self):
        """signoff's own sentence on which blocks are schematics and which are extracted."""
        for line in self.log.splitlines():
            if line.startswith("Not a sign-off."):
                return line.removeprefix("Not a sign-off.").split("; runs in")[0].strip()
        return "not printed (the run stopped early; see its log)"

    def netlist_kinds(self):
        return sorted({value.netlist for value in self.values}) or ["none (no values)"]

    def block_kinds(self):
        """Blocks by the netlist signoff copied for them: CELL.schematic.spice or the extracted CELL.spice."""
        folder = self.folder / "netlists"
        kinds = {"schematic": [], "extracted": []}
        for path in sorted(folder.glob("*.spice")) if folder.is_dir() else []:
            if path.name.endswith(".schematic.spice"):
                kinds["schematic"].append(path.name.removesuffix(".schematic.spice"))
            else:
                kinds["extracted"].append(path.name.removesuffix(".spice"))
        parts = [f"{kind}: {', '.join(names)}" for kind, names in kinds.items() if names]
        return "; ".join(parts) or "no netlists folder"

    def signoff_lines(self):
        """signoff's row lines and anything else it printed apart from the figures of each run."""
        lines = []
        prefixes = tuple(f"{bench} " for bench in self.benches)
        for line in self.log.splitlines():
            if not line.strip() or line.startswith("Not a sign-off."):
                continue
            if line.startswith(prefixes) and ": " in line and not line.startswith("row "):
                continue
            lines.append(line)
        return lines

    def notes(self, bench, where):
        """Why a run gave no figure: measure.py's own note, else ngspice's first errors."""
        for found, path in self.folders.get(bench, []):
            if found.key() == where.key():
                text = read_text(path / "post.log", missing_ok=True)
                notes = [line for line in text.splitlines() if line.startswith("measure.py ")]
                return notes or simulation_errors(read_text(path / "run.log", missing_ok=True))
        return ["no run folder"]

    def lookup(self, row, where):
        """A row's values at one condition from values.csv, else from the run's own logs.

        signoff leaves every value of a row out of values.csv when one of its runs failed, so
        the runs that did give the figure are read from their folders and marked.
        """
        values = [value.value for value in self.values
                  if value.row == row["name"] and value.statistic is None
                  and value.where.key() == where.key()]
        if values:
            return values
        bench, figure = row["figure"].split(".", 1)
        for found, path in self.folders.get(bench, []):
            if found.key() == where.key():
                for log in ("post.log", "run.log"):
                    values = printed(read_text(path / log, missing_ok=True), figure)
                    if values:
                        self.from_folders.add((row["name"], where.key()))
                        return values
        return []

    def from_folder(self, row, where):
        return (row["name"], where.key()) in self.from_folders

    def statistic(self, row, where):
        for value in self.values:
            if value.row == row and value.statistic and value.where.key() == where.key():
                return value
        return None


FROM_FOLDER = "read from the run folder, as signoff left the row unmeasured"
FIGURE = re.compile(r"^(?P<name>\w+) = (?P<value>[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?)$")


def printed(text, figure):
    """Every value printed as 'figure = number' in a log."""
    values = []
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match["name"] == figure:
            values.append(float(match["value"]))
    return values


def simulation_errors(text):
    """ngspice's first error and the first analysis it aborted, with the temperature of the first."""
    found = {}
    temperature = None
    for line in text.splitlines():
        line = line.strip()
        match = re.match(r"Doing analysis at TEMP = ([-+.\d]+)", line)
        if match and not found:
            temperature = float(match[1])
        for start in ("Error:", "doAnalyses:"):
            if line.startswith(start):
                found.setdefault(start, line)
    where = f"ngspice at {temperature:g} C" if temperature is not None else "ngspice"
    return [f"{where}: {line}" for line in sorted(found.values(), key=text.find)]


def natural(path):
    return natural_key(path.name)


def read_facts(path):
    text = read_text(path)
    facts = {}
    for line in text.splitlines():
        name, tab, value = line.partition("\t")
        if tab:
            facts[name] = value
    for name in ("command", "started", "seconds", "status"):
        if name not in facts:
            raise RecordError(f"{path}: no {name}")
    return facts


def read_text(path, missing_ok=False):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        if missing_ok:
            return ""
        raise RecordError(f"{path}: missing") from None


def command_benches(words):
    """The benches named by 'signoff sim CONFIG BENCH...'."""
    if words[:2] != ["signoff", "sim"] or len(words) < 4:
        raise RecordError(f"'{' '.join(words)}' is not a signoff sim command")
    benches = []
    for word in words[3:]:
        if word.startswith("-"):
            break
        benches.append(word)
    return benches


def option(words, name):
    if name in words:
        index = words.index(name)
        if index + 1 < len(words):
            return int(words[index + 1])
    return None


def row_bench(row):
    return row["figure"].split(".")[0]


def expected_wheres(run, row):
    """Conditions a row must have a figure at: each corner of --corner by each at value.

    A value given by --at replaces the row's own or adds a condition, as signoff does.
    """
    words = shlex.split(run.facts["command"])
    corners = words[words.index("--corner") + 1].split(",") if "--corner" in words \
        else row.get("corners", [])
    dimensions = {name: [str(value) for value in (values if isinstance(values, list) else [values])]
                  for name, values in row.get("at", {}).items()}
    for index, word in enumerate(words[:-1]):
        if word == "--at":
            name, _, values = words[index + 1].partition("=")
            dimensions[name] = values.split(",")
    names = sorted(dimensions)
    return [Where(corner, dict(zip(names, combination)))
            for corner in corners
            for combination in itertools.product(*(dimensions[name] for name in names))]


def row_conditions(run, row, folders):
    """Expected conditions and the run folders found, less repeats, in a stable order."""
    found = {}
    for where in [where for where, _ in folders if where.sample is None
                  and row_applies(row, where, run)] + expected_wheres(run, row):
        found.setdefault(where.key(), where)
    return sorted(found.values(), key=lambda where: natural_key(where.folder()))


def natural_key(text):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", text)]


def run_failures(runs):
    """Runs that stopped before giving any figure, in values.csv or in their run folders."""
    failures = []
    for run in runs:
        if run.facts["status"] != "0" and not run.values and not run.from_folders:
            last = [line for line in run.log.splitlines() if line.strip()][-1:] or ["no output"]
            failures.append(f"run {run.label} stopped with status {run.facts['status']} and "
                            f"gave no figure: {last[0]}")
    return failures


def row_applies(row, where, run):
    """A row holds for a run folder if the folder matches its at values; --at may replace them."""
    overridden = set()
    words = shlex.split(run.facts["command"])
    for index, word in enumerate(words[:-1]):
        if word == "--at":
            overridden.add(words[index + 1].partition("=")[0])
    for name, wanted in row.get("at", {}).items():
        if name in overridden or name not in where.conditions:
            continue
        wanted = wanted if isinstance(wanted, list) else [wanted]
        if normal(where.conditions[name]) not in [normal(value) for value in wanted]:
            return False
    return True


# MARKDOWN

def number(value, digits=5):
    if value is None:
        return "missing"
    return f"{value:.{digits}g}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def runs_section(runs):
    rows = []
    for run in runs:
        minutes = float(run.facts["seconds"]) / 60
        status = "0" if run.facts["status"] == "0" else f"{run.facts['status']} (failed or missed)"
        rows.append([run.label, f"`{run.facts['command']}`", run.facts["started"],
                     f"{minutes:.1f} min", status])
    kinds = []
    for run in runs:
        kinds.append(f"- {run.label}: \"{run.netlist_line()}\" (blocks {run.block_kinds()}; "
                     f"netlist column of values.csv: {', '.join(run.netlist_kinds())})")
    return "\n\n".join([
        "## Runs",
        table(["Run", "Command", "Started (UTC)", "Wall time", "Exit status"], rows),
        "Netlists, as signoff prints them:",
        "\n".join(kinds),
    ])


def signoff_section(runs):
    parts = ["## signoff's own lines", "Row verdicts and messages as signoff printed them."]
    for run in runs:
        lines = run.signoff_lines() or ["(nothing printed)"]
        parts.append(f"{run.label}:\n\n```\n" + "\n".join(lines) + "\n```")
    return "\n\n".join(parts)


def sample_groups(run, row):
    """Each condition of a sample row, with the samples expected and the values found for each.

    Conditions come from values.csv and from the run folders, so a condition at which every
    sample failed still shows.
    """
    heads = {where.key(): where for where in expected_wheres(run, row)}
    for value in run.values:
        if value.row == row["name"] and value.where.sample is not None:
            head = Where(value.where.corner, value.where.conditions)
            heads.setdefault(head.key(), head)
    for where, _ in run.folders.get(row_bench(row), []):
        if where.sample is not None:
            head = Where(where.corner, where.conditions)
            heads.setdefault(head.key(), head)

    expected = run.samples if run.samples is not None else row.get("samples", 0)
    groups = []
    for key in sorted(heads):
        head = heads[key]
        found = {}
        for sample in range(1, expected + 1):
            where = Where(head.corner, head.conditions, sample)
            found[sample] = run.lookup(row, where)
        groups.append((head, found))
    return groups


# RECORDS

def record_mismatch(runs, rows):
    limit_row = rows["mismatch"]
    sample_row = rows["mismatch_vref"]
    body = []
    misses = []
    for run in runs:
        for head, found in sample_groups(run, sample_row):
            values = [found[sample][0] for sample in sorted(found) if found[sample]]
            missing = [sample for sample in sorted(found) if not found[sample]]
            stated = run.statistic(limit_row["name"], head)
            if len(values) >= 2:
                stats = statistics(values)
                check_statistic(stats, stated, head)
                result = verdict(stats["ratio"], limit_row)
                cells = [number(stats["mean"], 6), f"{stats['sigma'] * 1e3:.3f}",
                         f"{stats['ratio'] * 100:.3f}%", number(stats["least"], 6),
                         number(stats["greatest"], 6)]
            else:
                result = "MISSING"
                cells = ["missing"] * 5
            if stated is None:
                result += ", no sigma/mean from signoff"
            if missing:
                result = incomplete(result, missing) + f", samples {spans(missing)} gave no VREF"
            if any(run.from_folder(sample_row, Where(head.corner, head.conditions, sample))
                   for sample in found):
                result += f", VREF {FROM_FOLDER}"
            if not result.startswith("PASS"):
                misses.append(f"{head.label()}: {result}")
            body.append([head.label(), f"{len(values)} of {len(found)}"] + cells
                        + [f"{limit_row['max'] * 100:g}%", result])
    header = ["Where", "Samples", "Mean VREF (V)", "Sigma (mV)", "Sigma/mean", "Least (V)",
              "Greatest (V)", "Limit", "Result"]
    return table(header, body), misses


def incomplete(result, missing):
    """A group with samples that gave no figure is never a pass, whatever the others read."""
    if missing and result.startswith("PASS"):
        return "INCOMPLETE" + result.removeprefix("PASS")
    return result


def spans(numbers):
    """1, 2, 3, 7 as '1-3, 7'."""
    parts = []
    for _, group in itertools.groupby(enumerate(numbers), lambda pair: pair[1] - pair[0]):
        group = [number for _, number in group]
        parts.append(str(group[0]) if len(group) == 1 else f"{group[0]}-{group[-1]}")
    return ", ".join(parts)


def check_statistic(stats, stated, head):
    """Our sigma over mean must be signoff's, or one of the two is reading the wrong values."""
    if stated is None:
        return
    if abs(stats["ratio"] - stated.value) > 1e-4 * stated.value + 1e-9:
        raise RecordError(f"{head.label()}: sigma/mean {stats['ratio']:.6g} from the samples "
                          f"against {stated.value:.6g} from signoff")


def record_tc_samples(runs, rows):
    row = rows["tc_samples"]
    columns = [(run, head, found) for run in runs for head, found in sample_groups(run, row)]

    samples = sorted({sample for _, _, found in columns for sample in found})
    body = []
    for sample in samples:
        cells = [str(sample)]
        for _, _, found in columns:
            values = found.get(sample)
            if values is None:
                cells.append("not run")
            elif not values:
                cells.append("MISSING")
            else:
                cells.append(f"{values[0]:.2f} {verdict(values[0], row)}")
        body.append(cells)

    summary = []
    misses = []
    for run, head, found in columns:
        values = [found[sample][0] for sample in sorted(found) if found[sample]]
        missing = [sample for sample in sorted(found) if not found[sample]]
        bad = worst(values, row)
        at = [sample for sample in sorted(found) if found[sample] and found[sample][0] == bad]
        failing = [sample for sample in sorted(found)
                   if found[sample] and verdict(found[sample][0], row).startswith("MISS")]
        stats = statistics(values) if len(values) >= 2 else None
        result = verdict(bad, row)
        if result.startswith("MISS") and bad is not None:
            result += f" by {margin(bad, row):.2f} ppm/C"
        if failing:
            result += f", samples {spans(failing)} over the limit"
        if missing:
            result = incomplete(result, missing) + f", samples {spans(missing)} gave no TC"
        if any(run.from_folder(row, Where(head.corner, head.conditions, sample)) for sample in found):
            result += f", TC {FROM_FOLDER}"
        if not result.startswith("PASS"):
            misses.append(f"{head.label()}: {result}")
        summary.append([head.label(), f"{len(values)} of {len(found)}", fixed(bad, 2),
                        spans(at) or "none",
                        fixed(stats["mean"], 2) if stats else "missing",
                        fixed(stats["sigma"], 2) if stats else "missing",
                        f"{row['max']:g}", result])

    header = ["Sample"] + [head.label() for _, head, _ in columns]
    worst_table = table(["Where", "Samples", "Worst TC (ppm/C)", "Worst sample", "Mean",
                         "Sigma", "Limit", "Result"], summary)
    return worst_table, table(header, body), misses


def record_tc_fine(runs, rows):
    row = rows["tc_fine"]
    body = []
    misses = []
    for run in runs:
        folders = run.folders.get(row_bench(row), [])
        for where in row_conditions(run, row, folders):
            folder = dict((found.key(), path) for found, path in folders).get(where.key())
            value = worst(run.lookup(row, where), row)
            sweep = tc_sweep(folder) if folder else {}
            result = verdict(value, row)
            if result.startswith("MISS") and value is not None:
                result += f" by {margin(value, row):.2f} ppm/C"
            notes = run.notes(row_bench(row), where)
            if notes:
                result += " (" + "; ".join(notes) + ")"
            if not sweep:
                result += " (no tc.dat)"
            if run.from_folder(row, where):
                result += f" ({FROM_FOLDER})"
            if not result.startswith("PASS"):
                misses.append(f"{where.label()}: {result}")
            body.append([where.label(), fixed(value, 2)]
                        + [fixed(sweep.get(point), 5) for point in TC_POINTS]
                        + [extreme(sweep.get("least")), extreme(sweep.get("greatest")),
                           f"{row['max']:g}", result])
    header = ["Where", "Box TC (ppm/C)"] + [f"VREF at {point:g} C (V)" for point in TC_POINTS] \
        + ["Least VREF (V at C)", "Greatest VREF (V at C)", "Limit", "Result"]
    return table(header, body), misses


def fixed(value, decimals):
    return "missing" if value is None else f"{value:.{decimals}f}"


def extreme(pair):
    return "missing" if pair is None else f"{pair[0]:.5f} at {pair[1]:g}"


def tc_sweep(folder):
    """VREF at the ends and at 27 C, and where it peaks, from the bench's own tc.dat."""
    try:
        data = measure.read_sweep(str(folder), "tc.dat", "temperature")
        vref = data.real("vref")
    except measure.MeasureError:
        return {}
    found = {}
    for point in TC_POINTS:
        index = int(abs(data.scale - point).argmin())
        if abs(data.scale[index] - point) < 1e-6:
            found[point] = float(vref[index])
    found["least"] = (float(vref.min()), float(data.scale[vref.argmin()]))
    found["greatest"] = (float(vref.max()), float(data.scale[vref.argmax()]))
    return found


def record_crossing(run, rows):
    """Every row figure of one crossing run, each against the specification's limit."""
    body = []
    misses = []
    for bench in run.benches:
        for name, row in rows.items():
            if row_bench(row) != bench or "samples" in row:
                continue
            for where in row_conditions(run, row, run.folders.get(bench, [])):
                values = run.lookup(row, where)
                value = worst(values, row)
                result = verdict(value, row, where.corner)
                if result.startswith("MISS") and value is not None:
                    result += f" by {number(margin(value, row), 3)} {row.get('unit', '')}"
                notes = run.notes(bench, where)
                if value is None and notes:
                    result += " (" + "; ".join(notes) + ")"
                if run.from_folder(row, where):
                    result += f" ({FROM_FOLDER})"
                conditions = " ".join(where.label().split()[1:]) or "none"
                if result.startswith("MISS"):
                    misses.append(f"{name} at {where.label()}: {number(value)} "
                                  f"{row.get('unit', '')}, {result}")
                body.append([bench, name, conditions,
                             ", ".join(number(value) for value in values) or "missing",
                             number(value), row.get("unit", ""), limit_text(row), result])
    header = ["Bench", "Row", "Conditions", "Values", "Worst", "Unit", "Limit", "Result"]
    return table(header, body), misses


# COMMAND LINE

def load_runs(arguments, corners):
    runs = []
    for argument in arguments:
        label, equals, folder = argument.partition("=")
        if not equals:
            raise RecordError(f"run '{argument}' is not LABEL=FOLDER")
        runs.append(Run(label, folder, corners))
    return runs


def misses_section(misses, runs):
    misses = run_failures(runs) + misses
    if not misses:
        return "## Misses\n\nNone. Every figure above meets its limit."
    return "## Misses\n\n" + "\n".join(f"- {miss}" for miss in misses)


def write(path, parts):
    text = "\n\n".join(parts).rstrip() + "\n"
    if path:
        Path(path).write_text(text)
    else:
        sys.stdout.write(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Markdown records from signoff sim runs.")
    parser.add_argument("record", choices=["mismatch", "tc_mismatch", "tc_fine", "crossings",
                                           "index"])
    parser.add_argument("runs", nargs="*", help="LABEL=FOLDER, the --out folder of a run")
    parser.add_argument("--config", default="doc/records/crossings.toml")
    parser.add_argument("--output")
    args = parser.parse_intermixed_args(argv)

    try:
        if args.record == "index":
            write(args.output, [index(Path(args.runs[0]) if args.runs else Path(__file__).parent)])
            return 0
        rows, corners = read_config(args.config)
        runs = load_runs(args.runs, corners)
        if not runs:
            raise RecordError("no runs given")
        write(args.output, RECORDS[args.record](runs, rows, corners))
    except RecordError as error:
        print(f"summarise.py {args.record}: error: {error}", file=sys.stderr)
        return 1
    return 0


def figures_page(title, intro, runs, figures, misses):
    """A record of one figures table: runs, figures, misses and signoff's own lines."""
    return [title, intro, runs_section(runs), "## Figures", figures,
            misses_section(misses, runs), signoff_section(runs)]


def mismatch_page(runs, rows, corners):
    figures, misses = record_mismatch(runs, rows)
    return figures_page(
        "# VREF mismatch",
        "VREF is read from the mismatch bench's operating point after a 300 us power-up, "
        "one run a sample with fixed seeds. Sigma is the sample sigma (n - 1), as signoff "
        "states it, and each sigma/mean is checked against signoff's own figure. "
        f"The specification's limit is sigma/mean of at most "
        f"{rows['mismatch']['max'] * 100:g}%.",
        runs, figures, misses)


def tc_mismatch_page(runs, rows, corners):
    summary, samples, misses = record_tc_samples(runs, rows)
    return ["# Temperature coefficient over mismatch",
            "The tc bench (-20 to 80 C in 10 C steps, and 85 C) is run once for each mismatch sample, "
            "with the sample's draws held over the whole sweep. Every sample must meet the "
            f"specification's box TC of at most {rows['tc_samples']['max']:g} ppm/C.",
            runs_section(runs), "## Worst sample", summary, misses_section(misses, runs),
            "## Each sample (ppm/C)", samples, signoff_section(runs)]


def tc_fine_page(runs, rows, corners):
    figures, misses = record_tc_fine(runs, rows)
    return figures_page(
        "# Temperature coefficient in 1 C steps",
        "The tc_fine bench is the tc bench with one operating point a degree from -20 to "
        "85 C (106 points), so a kink between the 10 C points of the tc bench cannot hide. "
        "The box TC is measure.py's, and VREF at the ends and at 27 C is read from the "
        f"bench's tc.dat. The specification's limit is {rows['tc_fine']['max']:g} ppm/C.",
        runs, figures, misses)


def crossings_page(runs, rows, corners):
    parts = ["# Corner crossings",
             "The specification's corners hold process, passives, temperature and supply "
             "together. These runs cross them: temperature or supply alone moves by --at on "
             "the slow and fast corners, and process against the passives takes the corners of "
             "the records configuration. Each block's shortest bench runs at each crossing. "
             "The tc bench sweeps temperature itself and the tc row covers both supplies, so at "
             "the four crossings of temperature or supply it is the tc row of the slow and fast "
             "corners, and it runs here only where process is crossed with the passives.",
             crossing_corners(runs, corners), runs_section(runs),
             "## Worst value at each crossing",
             "Each cell is the worst value of the row over its conditions at that crossing.",
             crossing_summary(runs, rows)]
    misses = []
    for run in runs:
        figures, found = record_crossing(run, rows)
        misses += [f"{run.label}, {miss}" for miss in found]
        parts += [f"## {run.label}", figures]
    parts += [misses_section(misses, runs), signoff_section(runs)]
    return parts


def crossing_summary(runs, rows):
    body = []
    for name, row in rows.items():
        if "samples" in row or not any(row_bench(row) in run.benches for run in runs):
            continue
        cells = [name, f"{limit_text(row)} {row.get('unit', '')}".strip()]
        for run in runs:
            if row_bench(row) not in run.benches:
                cells.append("not run")
                continue
            wheres = row_conditions(run, row, run.folders.get(row_bench(row), []))
            found = [run.lookup(row, where) for where in wheres]
            values = [value for group in found for value in group]
            bad = worst(values, row)
            result = verdict(bad, row, wheres[0].corner if wheres else None)
            if bad is not None and not all(found):
                result = f"{result}, {sum(not group for group in found)} of {len(found)} MISSING"
            cells.append(f"{number(bad)} {result}" if bad is not None else result)
        body.append(cells)
    return table(["Row", "Limit"] + [run.label for run in runs], body)


def crossing_corners(runs, corners):
    body = []
    for run in runs:
        words = shlex.split(run.facts["command"])
        names = words[words.index("--corner") + 1].split(",") if "--corner" in words else []
        moved = dict(words[index + 1].split("=", 1) for index in range(len(words) - 1)
                     if words[index] == "--at")
        for name in names:
            corner = corners.get(name, {})
            source = f"{name}, --at {', '.join(f'{key}={value}' for key, value in moved.items())}" \
                if moved else name
            body.append([run.label, source, corner.get("process", "?"),
                         corner.get("res", "typ"), corner.get("cap", "typ"),
                         corner.get("hbt", "typ"), moved.get("temp", corner.get("temp", "?")),
                         moved.get("vdd", corner.get("vdd", "?"))])
    return "## Crossings\n\n" + table(["Run", "Corner", "Process", "Res", "Cap", "HBT",
                                       "Temp (C)", "VDD (V)"], body)


PAGES = {
    "mismatch.md": "VREF mismatch",
    "tc_mismatch.md": "Temperature coefficient over mismatch",
    "tc_fine.md": "Temperature coefficient in 1 C steps",
    "crossings.md": "Corner crossings",
    "model_tc.md": "Temperature coefficient of the model in 1 C steps",
    "model_noise.md": "VREF noise from 0.1 to 10 Hz, model",
}


def index(folder):
    """README of the records: which command made which file, and when."""
    body = []
    names = list(PAGES) + sorted(page.name for page in folder.glob("*.md")
                                 if page.name not in PAGES and page.name != "README.md")
    for name in names:
        page = folder / name
        if not page.exists():
            body.append([name, PAGES[name], "not run yet", "", ""])
            continue
        text = page.read_text()
        title = text.splitlines()[0].lstrip("# ").strip() if text else name
        for line in runs_table(text):
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            body.append([f"[{name}]({name})", title, cells[1], cells[2], cells[3]])
    return "\n\n".join([
        "# Recorded sweeps",
        "These records hold the long sweeps of clovref that CI does not run: mismatch with 300 "
        "samples and at the slow and fast corners, TC over mismatch, TC in 1 C steps, the "
        "corner crossings, and the model's TC and 0.1 to 10 Hz noise. `make records` runs them "
        "through doc/records/record.sh, which writes the transistor-level files below from "
        "signoff's spec/values.csv with summarise.py and the model's files with "
        "model_records.py, and a stage can be run alone (`bash doc/records/record.sh "
        "crossings`, or `make model-records` for the two model stages). Runs are left in "
        "build/records. Each file quotes the netlist (schematic or extracted) that signoff "
        "reported for its runs.",
        table(["File", "Record", "Command", "Started (UTC)", "Wall time"], body),
    ]) + "\n"


def runs_table(text):
    lines = text.splitlines()
    if "## Runs" not in lines:
        return []
    found = []
    for line in lines[lines.index("## Runs") + 1:]:
        if line.startswith("## "):
            break
        if line.startswith("| ") and not line.startswith("| Run |"):
            found.append(line)
    return found


RECORDS = {
    "mismatch": mismatch_page,
    "tc_mismatch": tc_mismatch_page,
    "tc_fine": tc_fine_page,
    "crossings": crossings_page,
}

if __name__ == "__main__":
    sys.exit(main())
