# ============================================================================
# datasheet.py  datasheet of the macro from its sign-off runs
# ============================================================================

import argparse
import csv
import datetime
import fnmatch
import json
import math
import os
import re
import shlex
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .cancel import POLE_SCALE, cancel
from .modulator import Stage1, Stage2, run
from .spectrum import CLOCK_HZ, OSR, analyse, harmonic_dbc, power_spectrum
from .trim import CODES, MIN_CYCLES

CONFIG        = "hokan_mash"
DRAWN_CONFIG  = "int1"
MODEL_BENCHES = ("model_sndr", "model_replay")

# The record of bench/model_sndr.py, which the curves must repeat
MODEL_CYCLES = MIN_CYCLES
TONE_BIN     = 523
MODEL_SEED   = 64

LEVELS_DBFS = (-80, -70, -60, -50, -40, -30, -20, -12, -9, -6, -3, 0)
TEST_DBFS   = -6

# Power of a full-scale sine in the cancelled output, y / 4096
FULL_SCALE_POWER = 0.5

# A curve redrawn from the rounded figures of a log lands a few tenths of a
# dB from the logged SNDR, because the loops are chaotic. A wider gap means
# that the model or the log has changed.
REDRAW_TOLERANCE_DB = 1.0

FIT_NAMES = ("g1", "g1_dac", "leak1_ppm", "offset1_uv", "fit1_residual_uv", "g2_v1", "g2_dac",
             "leak2_ppm", "offset2_uv", "fit2_residual_uv", "fit_v1_peak_v", "fit_v2_peak_v")
SNDR_NAMES = (FIT_NAMES + ("noise1_uv", "noise2_uv")
              + tuple(f"sndr_code_{code}_db" for code in CODES)
              + ("code", "sndr_untrim_db", "sndr_trim_db", "bench_cpu_s"))
REPLAY_NAMES = FIT_NAMES + ("err_pct_fs", "v2_err_pct_fs", "cm1_mv", "cm2_mv", "cm_max_mv")
SINE_SPECTRUM_NAMES = (tuple(f"sndr_code_{code}_db" for code in CODES)
                       + ("tone_bin", "hd2_dbc", "hd2_below_noise", "hd3_dbc", "hd3_below_noise"))

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS      = ("schematic", "layout", "configured")
REPORT_KEYS   = ("version", "name", "top", "verdict", "release", "not_run", "figures", "checks",
                 "inputs")
VERDICTS      = ("PASS", "OPEN", "PARTIAL", "FAIL", "ERROR")

MODEL_SOURCE = "model, fitted to transistor runs with the extracted first integrator"
COMMAND_SOURCES = {
    "logic_bench": "RTL",
    "logic_reset": "RTL",
    "logic_flow":  "OpenROAD flow",
}

MODULATOR_PORTS = {
    "vinp":  ("analog input",   "Input, positive side"),
    "vinn":  ("analog input",   "Input, negative side"),
    "vcm":   ("analog input",   "Common mode of the input, top plates in p1 and CMFB target"),
    "vrefp": ("analog input",   "Upper DAC reference"),
    "vrefn": ("analog input",   "Lower DAC reference"),
    "p1":    ("digital input",  "Sampling phase, top plates to vcm, CMFB refresh"),
    "p1d":   ("digital input",  "Delayed p1, bottom plates to the input"),
    "p2":    ("digital input",  "Integrating phase, top plates to the summing nodes"),
    "p2d":   ("digital input",  "Delayed p2, bottom plates to the references, "
                                "comparators strobe as it falls"),
    "d1":    ("digital output", "Decision of the first stage, held until the next strobe"),
    "d2":    ("digital output", "Decision of the second stage, held until the next strobe"),
    "vdd":   ("supply",         "Analog and clock supply"),
    "vss":   ("supply",         "Ground"),
}

CANCEL_PORTS = {
    "clk":   "Clock (p2), which registers d1 and d2 on its rising edge",
    "rst_n": "Asynchronous reset, active low, clears every register and holds y at 0",
    "k":     "Trim code of the differentiator pole, p_d = 1 - k/4096",
    "d1":    "Decision of the first stage",
    "d2":    "Decision of the second stage",
    "y":     "Cancelled output, signed, 4096 counts for full scale",
}

PHASE_ROLES = {
    "p1":  "top plates to vcm, CMFB refresh, samples as it falls",
    "p1d": "bottom plates to the input (Cs1), to v1 (Cs2) and Cd to vcm",
    "p2":  "top plates to the summing nodes, integration",
    "p2d": "bottom plates to vrefp or vrefn by the decisions, comparator strobe as it falls",
}


class InputError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Configurations and rows
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Row:
    name:      str
    figure:    str
    bench:     str
    minimum:   float = None
    maximum:   float = None
    unit:      str = ""
    about:     str = ""
    stretch:   bool = False
    corners:   tuple = ()
    samples:   int = 0
    statistic: str = ""
    reason:    str = ""
    origin:    str = "specification"

    @property
    def limited(self):
        return self.minimum is not None or self.maximum is not None

    def within(self, value):
        return ((self.minimum is None or value >= self.minimum)
                and (self.maximum is None or value <= self.maximum))


@dataclass
class Config:
    name:    str
    path:    Path
    limits:  Path
    corners: list
    rows:    list
    benches: dict
    drawn:   tuple


def load_toml(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: {error}") from None


def read_rows(entries, path, origin):
    rows = []
    for entry in entries:
        try:
            name, figure = entry["name"], entry["figure"]
        except KeyError as error:
            raise InputError(f"{path}: a [[spec]] row has no {error.args[0]}") from None
        bench, dot, _ = figure.partition(".")
        if not dot:
            raise InputError(f"{path}: row {name} names no bench in its figure {figure!r}")
        limit = {key: float(entry[key]) if key in entry else None for key in ("min", "max")}
        rows.append(Row(name=name, figure=figure, bench=bench,
                        minimum=limit["min"], maximum=limit["max"],
                        unit=entry.get("unit", ""), about=entry.get("about", ""),
                        stretch=bool(entry.get("stretch", False)),
                        corners=tuple(entry.get("corners", ())),
                        samples=int(entry.get("samples", 0)),
                        statistic=entry.get("statistic", ""),
                        reason=entry.get("reason", ""), origin=origin))
    return rows


def read_config(root, name):
    """Corners, rows, benches and drawn cells of signoff/NAME.toml."""
    root = Path(root)
    path = root / "signoff" / f"{name}.toml"
    data = load_toml(path)
    if "include" not in data:
        raise InputError(f"{path}: no include of a locked limits file")
    limits_path = root / data["include"]
    limits = load_toml(limits_path)

    corners = limits.get("corner", []) + data.get("corner", [])
    if not corners:
        raise InputError(f"{limits_path}: no [[corner]]")
    for corner in corners:
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in corner]
        if missing:
            raise InputError(f"{limits_path}: a corner has no {', '.join(missing)}")

    rows = (read_rows(limits.get("spec", []), limits_path, "specification")
            + read_rows(data.get("spec", []), path, "project"))
    if not rows:
        raise InputError(f"{path}: no [[spec]] rows")
    names = [row.name for row in rows]
    if len(set(names)) != len(names):
        raise InputError(f"{path}: a row name is given twice")

    benches = {bench["name"]: bench for bench in data.get("bench", [])}
    library = data.get("library", {})
    drawn = [cell["name"] for cell in data.get("cell", []) if "layout" in cell]
    if "layout" in library:
        drawn += [cell for cell in library.get("cells", []) if cell not in drawn]
    return Config(name, path, limits_path, corners, rows, benches, drawn)


def read_pending(path):
    """(key, reason) pairs of signoff/pending, in file order."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    entries = []
    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split(None, 1)
        if len(fields) != 2:
            raise InputError(f"{path}:{line_number}: a key with no reason: {line.strip()!r}")
        entries.append((fields[0], fields[1].strip()))
    return entries


def pending_reason(pending, config, row):
    """The reason that signoff/pending gives for a row, or None."""
    for key, reason in pending:
        parts = key.split(":")
        if len(parts) != 3 or parts[1] != "spec":
            continue
        item = parts[2].split("/")[0]
        if fnmatch.fnmatchcase(config, parts[0]) and fnmatch.fnmatchcase(row, item):
            return reason
    return None


def open_items(pending, configs):
    """Entries of signoff/pending that hold no specification row."""
    items = []
    for key, reason in pending:
        parts = key.split(":")
        held = (len(parts) == 3 and parts[1] == "spec"
                and any(fnmatch.fnmatchcase(name, parts[0]) for name in configs))
        if not held:
            items.append((key, reason))
    return items


# ----------------------------------------------------------------------------
# Sign-off runs
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Value:
    value:   float
    where:   str
    netlist: str


def read_values(path, rows):
    """Values of each row from a values.csv, checked against the rows."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file (it is left by signoff run)")
    known = {row.name: row for row in rows}
    values = {}
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUES_HEADER:
        raise InputError(f"{path}:1: the header must be {','.join(VALUES_HEADER)}")
    for line_number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(VALUES_HEADER):
            raise InputError(f"{path}:{line_number}: {len(fields)} fields where 5 are expected")
        name, where, text, unit, netlist = fields
        if name not in known:
            raise InputError(f"{path}:{line_number}: row {name!r} is in no configuration file")
        if not where.strip():
            raise InputError(f"{path}:{line_number}: row {name} has no corner")
        try:
            value = float(text)
        except ValueError:
            raise InputError(f"{path}:{line_number}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise InputError(f"{path}:{line_number}: {text!r} is not a finite number")
        if unit != known[name].unit:
            raise InputError(f"{path}:{line_number}: row {name} is in {unit!r}, "
                             f"its row says {known[name].unit!r}")
        if netlist not in NETLISTS:
            raise InputError(f"{path}:{line_number}: unknown netlist {netlist!r}")
        values.setdefault(name, []).append(Value(value, where, netlist))
    return values


def read_report(path, name):
    """report.json of a run, and the date of the file."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file (it is left by signoff run)")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise InputError(f"{path}: {error}") from None
    if not isinstance(report, dict):
        raise InputError(f"{path}: not a JSON object")
    missing = [key for key in REPORT_KEYS if key not in report]
    if missing:
        raise InputError(f"{path}: no {', '.join(missing)}")
    if report["name"] != name:
        raise InputError(f"{path}: the report is of {report['name']!r}, not {name!r}")
    if report["verdict"] not in VERDICTS:
        raise InputError(f"{path}: unknown verdict {report['verdict']!r}")
    stamp = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
    return report, stamp.date().isoformat()


@dataclass
class Run:
    config: Config
    values: dict
    report: dict
    date:   str
    folder: Path

    @property
    def label(self):
        return f"`{self.config.name}`, {self.date}"


def read_run(signoff, config):
    folder = Path(signoff) / config.name
    values = read_values(folder / "spec" / "values.csv", config.rows)
    report, date = read_report(folder / "report.json", config.name)
    return Run(config, values, report, date, folder)


# ----------------------------------------------------------------------------
# Logs of the model benches
# ----------------------------------------------------------------------------

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def parse_figures(text, names, source):
    """The named figures of `name = number` lines. Other lines are ignored."""
    found = {}
    for line_number, line in enumerate(text.splitlines(), 1):
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        if name in found:
            raise InputError(f"{source}:{line_number}: {name} is printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise InputError(f"{source}:{line_number}: {name} has no number: "
                             f"{line.strip()!r}") from None
        if not math.isfinite(value):
            raise InputError(f"{source}:{line_number}: {name} is not finite")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise InputError(f"{source}: no {', '.join(missing)}")
    return found


def read_log(path, names):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file (the model bench left no log at this corner)")
    return parse_figures(path.read_text(), names, path)


def read_model_sndr(path):
    figures = read_log(path, SNDR_NAMES)
    code = figures["code"]
    if code != int(code) or int(code) not in CODES:
        raise InputError(f"{path}: code = {code:g} is not a trim code")
    figures["code"] = int(code)
    return figures


def model_logs(run, bench, names):
    """Each corner's figures of a model bench in a sign-off run."""
    logs = {}
    for corner in run.config.corners:
        path = run.folder / "spec" / bench / corner["name"] / "command.log"
        if bench == "model_sndr":
            logs[corner["name"]] = read_model_sndr(path)
        else:
            logs[corner["name"]] = read_log(path, names)
    return logs


def stages(figures):
    """The model's two stages from the fitted figures of a log."""
    stage1 = Stage1(gain=figures["g1"], gain_dac=figures["g1_dac"],
                    pole=1 - figures["leak1_ppm"] * 1e-6,
                    offset=figures["offset1_uv"] * 1e-6, noise=figures["noise1_uv"] * 1e-6)
    stage2 = Stage2(gain_v1=figures["g2_v1"], gain_dac=figures["g2_dac"],
                    pole=1 - figures["leak2_ppm"] * 1e-6,
                    offset=figures["offset2_uv"] * 1e-6, noise=figures["noise2_uv"] * 1e-6)
    return stage1, stage2


def check_logs_against_values(run, bench, logs):
    """Every value.csv figure of a model bench must be the log's figure."""
    for row in run.config.rows:
        if row.bench != bench:
            continue
        name = row.figure.split(".", 1)[1]
        for value in run.values.get(row.name, []):
            corner = value.where.split()[0].rstrip(",")
            if corner not in logs:
                raise InputError(f"{run.folder}: row {row.name} at {value.where} "
                                 f"has no {bench} log")
            logged = logs[corner].get(name)
            if logged is None or not math.isclose(logged, value.value, rel_tol=1e-6, abs_tol=1e-9):
                raise InputError(f"{run.folder}: values.csv gives {row.name} = {value.value:g} at "
                                 f"{corner}, and the {bench} log gives {name} = {logged}")


# ----------------------------------------------------------------------------
# Record of the transistor sine run
# ----------------------------------------------------------------------------

@dataclass
class SineRecord:
    path:    Path
    date:    str
    netlist: str
    corners: dict = field(default_factory=dict)
    cpu_s:   dict = field(default_factory=dict)

    def spectrum(self, corner):
        """True when the corner's line holds the spectrum figures."""
        figures = self.corners[corner]
        held = [name for name in SINE_SPECTRUM_NAMES if name in figures]
        if held and len(held) != len(SINE_SPECTRUM_NAMES):
            missing = [name for name in SINE_SPECTRUM_NAMES if name not in figures]
            raise InputError(f"{self.path}: {corner} holds part of a spectrum, "
                             f"without {', '.join(missing)}")
        return bool(held)


SINE_LINE = re.compile(r"^modulator_sine (\S+): (.*)$")
CPU_LINE  = re.compile(r"^(\S+) cpu_s = (\S+)$")


def read_sine(path):
    """Figures of each corner of runs/sine.txt, with the run's date."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file (it is written by make sine)")
    record = None
    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("Not a sign-off."):
            continue
        if line.startswith("#"):
            parts = line[1:].strip().split(", ")
            if record is None:
                if parts[0] != "modulator_sine" or len(parts) < 4 or \
                        not re.fullmatch(r"\d{4}-\d{2}-\d{2}", parts[-1]):
                    raise InputError(f"{path}:{line_number}: the first header must be "
                                     f"'# modulator_sine, ..., NETLIST, DATE'")
                record = SineRecord(path, parts[-1], parts[-2])
            continue
        if record is None:
            raise InputError(f"{path}:{line_number}: a figure before the header line")
        match = SINE_LINE.match(line)
        if match:
            corner, text = match.groups()
            if corner in record.corners:
                raise InputError(f"{path}:{line_number}: {corner} is recorded twice")
            figures = {}
            for word in text.split(", "):
                name, equals, value = word.partition("=")
                try:
                    figures[name] = float(value)
                except ValueError:
                    raise InputError(f"{path}:{line_number}: {word!r} is not name=number") from None
                if not equals or not re.fullmatch(r"[A-Za-z_]\w*", name):
                    raise InputError(f"{path}:{line_number}: {word!r} is not name=number")
            record.corners[corner] = figures
            continue
        if line.startswith("Command exited with non-zero status"):
            raise InputError(f"{path}:{line_number}: a run of make sine failed ({line!r}), and "
                             f"only a record of runs that passed can be used")
        match = CPU_LINE.match(line)
        if match:
            try:
                record.cpu_s[match.group(1)] = float(match.group(2))
            except ValueError:
                raise InputError(f"{path}:{line_number}: {line!r} gives no CPU time") from None
            continue
        raise InputError(f"{path}:{line_number}: unparsed line {line!r}")
    if record is None or not record.corners:
        raise InputError(f"{path}: no corner is recorded")
    missing = [corner for corner in record.corners if corner not in record.cpu_s]
    if missing:
        raise InputError(f"{path}: no CPU time for {', '.join(missing)}")
    return record


def read_deck_param(path, name):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    match = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", path.read_text(), re.M | re.I)
    if not match:
        raise InputError(f"{path}: no .param {name}")
    return float(match.group(1))


# ----------------------------------------------------------------------------
# Worst figures
# ----------------------------------------------------------------------------

def worst(values, minimum=None, maximum=None, order=str):
    """The figure nearest its limits and every place where it falls.

    values holds (value, where) pairs. A row with a lower limit alone picks
    the least value, one with an upper limit alone the greatest, and one with
    both the value with the least margin to either. Equal margins on both
    sides go to the greater value.
    """
    values = list(values)
    if not values:
        raise ValueError("no values to pick from")
    if minimum is None and maximum is None:
        raise ValueError("a row without limits has no worst figure")

    def margin(value):
        margins = []
        if minimum is not None:
            margins.append(value - minimum)
        if maximum is not None:
            margins.append(maximum - value)
        return min(margins)

    least = min(margin(value) for value, _ in values)
    picked = max(value for value, _ in values if margin(value) == least)
    wheres = sorted({where for value, where in values if value == picked}, key=order)
    return picked, tuple(wheres)


def spread(values):
    """Least and greatest (value, where) pairs."""
    values = list(values)
    if not values:
        raise ValueError("no values")
    return min(values, key=lambda pair: pair[0]), max(values, key=lambda pair: pair[0])


# ----------------------------------------------------------------------------
# Sources of the figures
# ----------------------------------------------------------------------------

def joined_lines(text):
    """SPICE lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def deck_cells(root, deck, seen=None):
    """Cells of ip/ that a deck holds, through its includes and instances."""
    root = Path(root)
    deck = Path(deck).resolve()
    top = seen is None
    seen = set() if seen is None else seen
    cells = set()
    if deck in seen:
        return cells
    seen.add(deck)
    if not deck.is_file():
        raise InputError(f"{deck}: no such file")

    # The first line of a deck is its title, never an instance
    lines = joined_lines(deck.read_text())
    for line in lines[1:] if top else lines:
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword in (".include", ".inc") and len(fields) >= 2:
            cells |= deck_cells(root, deck.parent / fields[1].strip("'\""), seen)
        elif keyword.startswith("x"):
            names = [word for word in fields[1:] if "=" not in word]
            if names and (root / "ip" / f"{names[-1]}.spice").is_file():
                cells.add(names[-1])
                cells |= deck_cells(root, root / "ip" / f"{names[-1]}.spice", seen)
    return cells


def source_of(root, config, bench_name):
    """Model, RTL, flow, schematic or extracted, for one bench."""
    bench = config.benches.get(bench_name)
    if bench is None:
        return None
    if bench_name in MODEL_BENCHES:
        cells = bench.get("cell", [])
        cells = [cells] if isinstance(cells, str) else cells
        if "int1" not in cells or "int1" not in config.drawn:
            raise InputError(f"{config.path}: {bench_name} does not fit the drawn int1")
        return MODEL_SOURCE
    if bench_name in COMMAND_SOURCES:
        return COMMAND_SOURCES[bench_name]
    if "deck" not in bench:
        raise InputError(f"{config.path}: bench {bench_name} has no deck and no known source")

    cells = deck_cells(root, Path(root) / bench["deck"])
    drawn = [cell for cell in config.drawn if cell in cells]
    rest = "" if cells <= set(config.drawn) else ", other blocks schematic"
    if not drawn:
        return "schematic"
    if "int1" in drawn:
        return "extracted first integrator" + rest
    return "extracted " + " and ".join(drawn) + rest


# ----------------------------------------------------------------------------
# Ports, phases and the block diagram
# ----------------------------------------------------------------------------

def subckt_ports(path, name):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    for line in joined_lines(path.read_text()):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            return fields[2:]
    raise InputError(f"{path}: no .subckt {name}")


def module_ports(path, name):
    """(direction, width, signed, name) of a SystemVerilog module's ports."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    match = re.search(rf"\bmodule\s+{name}\s*\((.*?)\);", path.read_text(), re.S)
    if not match:
        raise InputError(f"{path}: no module {name}")
    ports = []
    for text in match.group(1).split(","):
        port = re.fullmatch(r"\s*(input|output)\s+logic\s+(signed\s+)?"
                            r"(?:\[(\d+):(\d+)\]\s*)?(\w+)\s*", text)
        if not port:
            raise InputError(f"{path}: unparsed port {text.strip()!r}")
        direction, signed, high, low, port_name = port.groups()
        width = int(high) - int(low) + 1 if high else 1
        ports.append((direction, width, bool(signed), port_name))
    return ports


def described(ports, descriptions, source):
    names = list(ports)
    missing = [name for name in names if name not in descriptions]
    extra = [name for name in descriptions if name not in names]
    if missing or extra:
        raise InputError(f"{source}: ports without a description: {', '.join(missing) or 'none'}, "
                         f"descriptions without a port: {', '.join(extra) or 'none'}")


def engineering(text):
    """A SPICE number with its scale suffix, in base units."""
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * scales.get(match.group(2), 1.0)


def clock_phases(path):
    """High window of each phase within the period, at mid-edge, in ns."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    phases = {}
    for line in joined_lines(path.read_text()):
        match = re.match(r"^V(P[12]D?)\s+\S+\s+\S+\s+PULSE\((.*)\)", line, re.I)
        if not match:
            continue
        words = match.group(2).split()
        if len(words) != 7:
            raise InputError(f"{path}: unparsed pulse {line.strip()!r}")
        try:
            delay, rise, fall, width, period = (engineering(word) for word in words[2:])
        except ValueError:
            raise InputError(f"{path}: unparsed pulse {line.strip()!r}") from None
        edge_one = delay + rise / 2
        edge_two = delay + rise + width + fall / 2
        if words[0] == "0":
            high = (edge_one, edge_two)
        else:
            high = (edge_two - period, edge_one)
        phases[match.group(1).lower()] = {"high_ns": (high[0] * 1e9, high[1] * 1e9),
                                          "period_ns": period * 1e9, "edge_ns": rise * 1e9}
    missing = [name for name in PHASE_ROLES if name not in phases]
    if missing:
        raise InputError(f"{path}: no PULSE source for {', '.join(missing)}")
    return phases


def block_diagram(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    match = re.search(r"^#+ .*[Bb]lock diagram.*?^```\n(.*?)^```", path.read_text(), re.M | re.S)
    if not match:
        raise InputError(f"{path}: no block diagram under a 'Block diagram' heading")
    return match.group(1).rstrip("\n")


# ----------------------------------------------------------------------------
# Model curves
# ----------------------------------------------------------------------------

def dbfs_amplitude(level_dbfs, vref):
    return vref * 10 ** (level_dbfs / 20)


def model_record(stage1, stage2, vref, amplitude, cycles=MODEL_CYCLES, tone=TONE_BIN, warm=0):
    """Bitstreams of the model under a tone coherent with the record after warm cycles."""
    n = np.arange(warm + cycles)
    x = amplitude * np.sin(2 * np.pi * tone * n / cycles)
    result = run(x, stage1, stage2, vref, seed=MODEL_SEED)
    return result["d1"][warm:], result["d2"][warm:]


def spectrum_dbfs(d1, d2, code):
    """Bin frequencies and power a bin in dBFS of the cancelled output."""
    y = cancel(d1, d2, code) / POLE_SCALE
    power = power_spectrum(y)
    bins = np.arange(1, len(power))
    return bins * CLOCK_HZ / len(y), 10 * np.log10(np.maximum(power[1:], 1e-30) / FULL_SCALE_POWER)


def sndr_by_level(stage1, stage2, vref, code, levels=LEVELS_DBFS):
    sndr = {}
    for level in levels:
        d1, d2 = model_record(stage1, stage2, vref, dbfs_amplitude(level, vref))
        result = analyse(cancel(d1, d2, code) / POLE_SCALE)
        if result["tone_bin"] != TONE_BIN:
            raise InputError(f"the model's tone at {level} dBFS is lost in its noise")
        sndr[level] = result["sndr_db"]
    return sndr


def short_record(stage1, stage2, vref, cycles, tone, warm, codes):
    """The transistor sine record's figures, from the model on the same record."""
    if cycles != int(cycles) or tone != int(tone):
        raise InputError(f"the sine record of {cycles:g} cycles with its tone at bin {tone:g} "
                         f"is not a whole record")
    d1, d2 = model_record(stage1, stage2, vref, vref / 2, int(cycles), int(tone), int(warm))
    figures = {}
    for code in codes:
        result = analyse(cancel(d1, d2, code) / POLE_SCALE, lobe=1, dc=1)
        figures[f"sndr_code_{code}_db"] = result["sndr_db"]
        if code == 0:
            figures["tone_bin"] = result["tone_bin"]
            for order in (2, 3):
                level, bound = harmonic_dbc(result, order)
                figures[f"hd{order}_dbc"] = level
                figures[f"hd{order}_below_noise"] = int(bound)
    return figures


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def new_figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    figure, axes = pyplot.subplots(figsize=(8, 4.5), dpi=100)
    axes.grid(True, which="both", color="#dddddd", linewidth=0.6)
    return pyplot, figure, axes


def save_figure(pyplot, figure, path, note):
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Comment": note, "Software": None})
    pyplot.close(figure)


def plot_spectrum(path, frequency, level, code, corner, band_hz, note):
    pyplot, figure, axes = new_figure()
    axes.semilogx(frequency, level, linewidth=0.5, color="#1f4e79")
    axes.axvline(band_hz, color="#c00000", linestyle="--", linewidth=1)
    axes.text(band_hz * 1.08, -10, f"band edge {band_hz / 1e3:g} kHz", color="#c00000")
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_ylim(-180, 0)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Power a bin (dBFS, Hann window)")
    axes.set_title(f"Model output at {TEST_DBFS} dBFS, {corner}, trim code {code}")
    save_figure(pyplot, figure, path, note)


def plot_sndr_code(path, logs, limit, note):
    pyplot, figure, axes = new_figure()
    codes = list(CODES)
    for corner, figures in logs.items():
        curve = [figures[f"sndr_code_{code}_db"] for code in codes]
        line, = axes.plot(codes, curve, marker="o", markersize=3, label=corner)
        axes.plot(figures["code"], figures[f"sndr_code_{figures['code']}_db"], marker="*",
                  markersize=12, color=line.get_color(), linestyle="none")
    if limit is not None:
        axes.axhline(limit, color="#c00000", linestyle="--", linewidth=1,
                     label=f"limit {limit:g} dB")
    axes.set_xticks(codes)
    axes.set_xlabel("Trim code k")
    axes.set_ylabel(f"SNDR at {TEST_DBFS} dBFS (dB)")
    axes.set_title("Model SNDR against trim code (star: chosen code)")
    axes.legend(loc="lower left", fontsize=8)
    save_figure(pyplot, figure, path, note)


def plot_sndr_level(path, sndr, code, corner, note):
    pyplot, figure, axes = new_figure()
    levels = list(sndr)
    axes.plot(levels, [sndr[level] for level in levels], marker="o", color="#1f4e79")
    axes.set_xlabel("Input level (dBFS)")
    axes.set_ylabel("SNDR (dB)")
    axes.set_title(f"Model SNDR against input level, {corner}, trim code {code}")
    save_figure(pyplot, figure, path, note)


# ----------------------------------------------------------------------------
# Text helpers
# ----------------------------------------------------------------------------

def number(value):
    """Three significant digits, never fewer integer digits."""
    if value == 0:
        return "0"
    if value == int(value) and abs(value) >= 100:
        return f"{int(value)}"
    places = max(0, 2 - math.floor(math.log10(abs(value))))
    return f"{value:.{places}f}"


def with_unit(value, unit):
    return f"{number(value)} {unit}".strip()


def limit_text(row):
    if row.minimum is not None and row.maximum is not None:
        return f"{row.minimum:g} to {row.maximum:g} {row.unit}".strip()
    if row.minimum is not None:
        return f">= {row.minimum:g} {row.unit}".strip()
    if row.maximum is not None:
        return f"<= {row.maximum:g} {row.unit}".strip()
    return "none"


def plain(value):
    """A set value as written, with float noise and negative zero rounded off."""
    return f"{round(value, 6) + 0:g}"


def table(header, rows):
    """A markdown table with its columns padded to line up."""
    cells = [[str(cell) for cell in header]] + [[str(cell) for cell in row] for row in rows]
    widths = [max(3, *(len(row[column]) for row in cells)) for column in range(len(header))]
    lines = ["| " + " | ".join(cell.ljust(width) for cell, width in zip(row, widths)) + " |"
             for row in cells]
    lines.insert(1, "|" + "|".join("-" * (width + 2) for width in widths) + "|")
    return "\n".join(lines)


def corner_order(corners):
    names = [corner["name"] for corner in corners]

    def order(where):
        first = where.split()[0].rstrip(",")
        return (names.index(first) if first in names else len(names), where)
    return order


def place(wheres, corners, count):
    """Where a worst figure falls, or 'every corner' when it falls at each one."""
    names = [corner["name"] for corner in corners]
    if len(wheres) > 1 and len(wheres) == count and sorted(wheres) == sorted(names):
        return "every corner"
    return ", ".join(wheres)


# ----------------------------------------------------------------------------
# Judged rows
# ----------------------------------------------------------------------------

@dataclass
class Result:
    row:     Row
    run:     Run
    values:  list
    worst:   tuple = None
    status:  str = ""
    pending: str = None
    source:  str = None


def judge(root, run, pending):
    """Worst figure, status and source of every row of a run."""
    config = run.config
    order = corner_order(config.corners)
    results = []
    for row in config.rows:
        values = [(value.value, value.where) for value in run.values.get(row.name, [])]
        reason = pending_reason(pending, config.name, row.name)
        result = Result(row, run, values, pending=reason, source=source_of(root, config, row.bench))
        if not values:
            if reason is None and not row.stretch:
                raise InputError(f"{run.folder}: row {row.name} has no value in values.csv "
                                 f"and is not on the pending list")
            result.status = "no figure"
        elif not row.limited:
            result.status = "printed"
        else:
            result.worst = worst(values, row.minimum, row.maximum, order)
            met = all(row.within(value) for value, _ in values)
            result.status = ("met" if met else "unmet") + (" (stretch)" if row.stretch else "")
            figure = run.report["figures"].get(f"spec.{row.name}")
            if figure is not None and not math.isclose(figure, result.worst[0],
                                                        rel_tol=1e-6, abs_tol=1e-12):
                raise InputError(f"{run.folder}: report.json gives {row.name} = {figure:g}, "
                                 f"values.csv gives a worst of {result.worst[0]:g}")
        results.append(result)
    return results


def figure_text(result):
    row = result.row
    if result.worst is not None:
        return with_unit(result.worst[0], row.unit)
    if result.values:
        low, high = spread(result.values)
        return f"{number(low[0])} to {with_unit(high[0], row.unit)}"
    return "none"


def where_text(result):
    corners = result.run.config.corners
    if result.worst is not None:
        return place(result.worst[1], corners, len(result.values))
    if result.values:
        low, high = spread(result.values)
        return f"least at {low[1]}, greatest at {high[1]}"
    return ""


# ----------------------------------------------------------------------------
# Datasheet
# ----------------------------------------------------------------------------

@dataclass
class Inputs:
    root:        Path
    signoff:     Path
    out:         Path
    command:     str
    main:        Run
    drawn:       Run
    pending:     list
    sndr_logs:   dict
    replay_logs: dict
    sine:        SineRecord
    sine_warm:   float
    phases:      dict
    diagram:     str
    modulator:   list
    cancel:      list


def gather(root, signoff, out, command, sine_path=None):
    """Every input of the datasheet, read and checked."""
    root, signoff, out = Path(root), Path(signoff), Path(out)
    main_config = read_config(root, CONFIG)
    drawn_config = read_config(root, DRAWN_CONFIG)
    pending = read_pending(root / "signoff" / "pending")
    main = read_run(signoff, main_config)
    drawn = read_run(signoff, drawn_config)

    sndr_logs = model_logs(main, "model_sndr", SNDR_NAMES)
    replay_logs = model_logs(main, "model_replay", REPLAY_NAMES)
    check_logs_against_values(main, "model_sndr", sndr_logs)
    check_logs_against_values(main, "model_replay", replay_logs)

    sine_record = read_sine(sine_path or root / "runs" / "sine.txt")
    unknown = [corner for corner in sine_record.corners if corner not in sndr_logs]
    if unknown:
        raise InputError(f"{sine_record.path}: {', '.join(unknown)} is no corner of the model runs")
    sine_warm = read_deck_param(root / "bench" / "modulator_sine.spice", "warm")

    phases = clock_phases(root / "bench" / "modulator_dc.spice")
    periods = sorted(phase["period_ns"] for phase in phases.values())
    if not all(math.isclose(period, 1e9 / CLOCK_HZ, rel_tol=1e-9) for period in periods):
        raise InputError(f"bench/modulator_dc.spice: the phases run at periods of "
                         f"{', '.join(f'{period:g}' for period in periods)} ns, "
                         f"the model at {1e9 / CLOCK_HZ:g} ns")

    modulator = subckt_ports(root / "ip" / "modulator.spice", "modulator")
    described(modulator, MODULATOR_PORTS, root / "ip" / "modulator.spice")
    cancel_ports = module_ports(root / "rtl" / "mash_cancel.sv", "mash_cancel")
    described([port[3] for port in cancel_ports], CANCEL_PORTS, root / "rtl" / "mash_cancel.sv")

    if not (out / "int1_layout.png").is_file():
        raise InputError(f"{out / 'int1_layout.png'}: no such file (make layout-plot draws it)")
    if "int1.area_um2" not in drawn.report["figures"]:
        raise InputError(f"{drawn.folder / 'report.json'}: no int1.area_um2 figure")

    return Inputs(root, signoff, out, command, main, drawn, pending, sndr_logs, replay_logs,
                  sine_record, sine_warm, phases, block_diagram(root / "README.md"),
                  modulator, cancel_ports)


def corner_params(corner):
    params = corner.get("params", {})
    missing = [name for name in ("vcm", "vrefp", "vrefn") if name not in params]
    if missing:
        raise InputError(f"corner {corner['name']} has no {', '.join(missing)}")
    return params


def vref_of(config, corner_name):
    corner = next(corner for corner in config.corners if corner["name"] == corner_name)
    params = corner_params(corner)
    return params["vrefp"] - params["vrefn"]


class Writer:
    """Paragraphs of datasheet.md, in order."""

    def __init__(self):
        self.lines = []

    def add(self, *paragraphs):
        for paragraph in paragraphs:
            self.lines.append(paragraph)
            self.lines.append("")

    def text(self):
        return "\n".join(self.lines).rstrip("\n") + "\n"


def rows_table(results):
    rows = []
    for result in results:
        source = result.source or "no bench yet"
        if result.source:
            source += f" (`{result.row.bench}`)"
        rows.append([f"`{result.row.name}`", result.row.about, limit_text(result.row),
                     figure_text(result), where_text(result), result.status, source,
                     result.run.label])
    return table(["Row", "Description", "Limit", "Worst figure", "Where", "Status",
                  "Source", "Run"], rows)


def write_datasheet(inputs, curves):
    main, drawn = inputs.main, inputs.drawn
    config = main.config
    results = judge(inputs.root, main, inputs.pending)
    drawn_results = judge(inputs.root, drawn, inputs.pending)
    by_name = {result.row.name: result for result in results}
    corners = config.corners
    vref = vref_of(config, corners[0]["name"])
    band_hz = CLOCK_HZ / (2 * OSR)
    out = Writer()

    # The model logs and values.csv must agree on the worst corner
    trimmed = by_name["sndr_trimmed"]
    if trimmed.worst is not None and curves["corner"] not in trimmed.worst[1]:
        raise InputError(f"the model logs put the least trimmed SNDR at {curves['corner']}, "
                         f"values.csv at {', '.join(trimmed.worst[1])}")

    out.lines.append(f"<!-- generated by {inputs.command} from {generated_from(inputs)} -->")
    out.add("# hokan-mash datasheet")

    # 1 Description
    out.add("## 1 Description",
            f"hokan-mash is a SKY130 hard macro that contains a fully differential "
            f"switched-capacitor 1-1 cascade (MASH) delta-sigma modulator. It is clocked at "
            f"{CLOCK_HZ / 1e6:g} MHz with an oversampling ratio of {OSR}, for a band of "
            f"{band_hz / 1e3:g} kHz, and full scale is {plain(vref)} V differential peak. Each stage is a first-order loop of one "
            f"integrator and one 1-bit comparator, and the second stage integrates the "
            f"quantization error of the first. The cancellation logic (`mash_cancel`) combines "
            f"the two bitstreams through the differentiator 1 - p_d z^-1, with "
            f"p_d = 1 - k/{POLE_SCALE}, so that the leak of the first integrator is matched by "
            f"the 4-bit trim code k.",
            "The blocks are connected as shown below.",
            "```\n" + inputs.diagram + "\n```")
    area = drawn.report["figures"]["int1.area_um2"]
    checks = drawn.report["checks"]
    statuses = ", ".join(f"{name.upper()} {checks[name].get('status', 'not reported')}"
                         for name in ("drc", "lvs", "pex") if name in checks)
    out.add(f"The first integrator (`int1`, its OTA and CMFB) is drawn and covers "
            f"{area:,.0f} um2. The `signoff run` of `int1` ({drawn.date}) reports "
            f"{statuses or 'no layout checks'}, with the verdict {drawn.report['verdict']}. "
            f"The other blocks are schematics.",
            "![int1 layout](int1_layout.png)")

    # 2 Ports
    levels = corner_params(corners[0])
    supply = sorted({corner["vdd"] for corner in corners})
    level_of = {"vcm": f"{plain(levels['vcm'])} V", "vrefp": f"{plain(levels['vrefp'])} V",
                "vrefn": f"{plain(levels['vrefn'])} V",
                "vdd": f"{plain(supply[0])} to {plain(supply[-1])} V", "vss": "0 V",
                "vinp": f"vcm +- {plain(vref / 2)} V at full scale",
                "vinn": f"vcm -+ {plain(vref / 2)} V at full scale"}
    out.add("## 2 Ports",
            "The analog modulator (`modulator`, ip/modulator.spice) has the ports below. "
            "Inputs and references are differential about vcm.",
            table(["Port", "Type", "Level", "Function"],
                  [[f"`{name}`", MODULATOR_PORTS[name][0], level_of.get(name, "vdd logic"),
                    MODULATOR_PORTS[name][1]] for name in inputs.modulator]),
            "The cancellation logic (`mash_cancel`, rtl/mash_cancel.sv) has the ports below.",
            table(["Port", "Direction", "Width", "Function"],
                  [[f"`{name}" + (f"[{width - 1}:0]" if width > 1 else "") + "`", direction,
                    f"{width}" + (" signed" if signed else ""), CANCEL_PORTS[name]]
                   for direction, width, signed, name in inputs.cancel]))

    # 3 Operating conditions
    corner_rows = []
    for corner in corners:
        params = corner_params(corner)
        passives = (f"{corner['res']} / {corner['cap']}" if "res" in corner else "typical")
        corner_rows.append([f"`{corner['name']}`", corner["process"], f"{plain(corner['vdd'])} V",
                            f"{plain(corner['temp'])} C", passives, f"{plain(params['vcm'])} V",
                            f"{plain(params['vrefp'])} V", f"{plain(params['vrefn'])} V"])
    phases = inputs.phases
    period = phases["p1"]["period_ns"]
    edge = phases["p1"]["edge_ns"]
    out.add("## 3 Operating conditions",
            "Every figure is taken at the corners of the locked limits file, listed below with "
            "the levels that the testbenches apply.",
            table(["Corner", "Process", "vdd", "Temperature", "R / C", "vcm", "vrefp", "vrefn"],
                  corner_rows),
            f"The clock period is {plain(period)} ns ({plain(1e3 / period)} MHz). The testbench "
            f"drives the four phases below with {plain(edge)} ns edges (`modulator_dc`), and "
            f"the times are taken at mid-edge.",
            table(["Phase", "High (ns)", "Role"],
                  [[f"`{name}`", f"{plain(phases[name]['high_ns'][0])} to "
                    f"{plain(phases[name]['high_ns'][1])}", PHASE_ROLES[name]]
                   for name in PHASE_ROLES]))

    # 4 Results
    verdict = main.report["verdict"]
    not_run = main.report["not_run"]
    out.add("## 4 Results over corners and mismatch",
            f"The figures come from `signoff run signoff/{config.name}.toml` "
            f"(verdict {verdict}, {main.date}) and `signoff run signoff/{drawn.config.name}.toml` "
            f"(verdict {drawn.report['verdict']}, {drawn.date}). The worst figure is the least "
            f"for a lower limit, the greatest for an upper limit, and the one nearest its limit "
            f"for a row with both. The source column says whether a figure comes from the "
            f"model, the schematic or the extracted layout, with its bench, and the run column "
            f"names the configuration and the date of its run.")
    if not_run:
        out.add(f"The run of `{config.name}` left these checks out: "
                f"{', '.join(str(item) for item in not_run)}.")
    out.add("The rows of the specification are listed below.",
            rows_table([result for result in results if result.row.origin == "specification"]),
            "The project adds the rows below.",
            rows_table([result for result in results if result.row.origin == "project"]),
            f"The drawn first integrator is also signed by its own configuration "
            f"(`{drawn.config.name}`), whose rows are listed below.",
            rows_table(drawn_results))

    out.add("### 4.1 Model fits",
            "The model's stages are fitted at each corner to transistor runs of the extracted "
            "first integrator, and its replay of the transistor bitstream is compared with the "
            "integrator outputs. The noise is an estimate from .noise, since ngspice has no "
            "periodic noise analysis. The figures below come from the `model_sndr` and "
            f"`model_replay` logs of the `{config.name}` run ({main.date}).",
            fits_table(inputs))

    worst_corner, code = curves["corner"], curves["code"]
    logged = inputs.sndr_logs[worst_corner]["sndr_trim_db"]
    out.add("### 4.2 Model spectrum and input level",
            f"The spectrum below is the model's output at {TEST_DBFS} dBFS at {worst_corner}, "
            f"the corner of the least trimmed SNDR, with its trim code {code}. It is redrawn from "
            f"the fitted figures of that corner's log ({MODEL_CYCLES:,} cycles, tone at bin "
            f"{TONE_BIN}, seed {MODEL_SEED}). The log rounds the fit, so the SNDR of the redrawn "
            f"record ({curves['redrawn_db']:.2f} dB) can differ slightly from the logged "
            f"{logged:.2f} dB.",
            "![Model output spectrum](spectrum.png)",
            "The SNDR against input level at the same corner and code, from the model, is "
            "given below.",
            table(["Level (dBFS)"] + [f"{level}" for level in curves["levels"]],
                  [["SNDR (dB)"] + [f"{value:.1f}" for value in curves["levels"].values()]]),
            "![Model SNDR against input level](sndr_level.png)")

    # 5 Trim
    out.add("## 5 Trim procedure",
            f"The trim code is found on each part from a capture of d1 and d2 of at least "
            f"{MIN_CYCLES:,} cycles with a {TEST_DBFS} dBFS test tone at the input. The capture "
            f"is passed through the cancellation, bit-exact with `mash_cancel`, for each of the "
            f"{len(CODES)} codes, and the in-band noise of y is computed with DC and the tone's "
            f"lobe left out. The code of least noise is chosen, and equal noise goes to the lower "
            f"code. A shorter capture, or one whose two bitstreams differ in length, is "
            f"refused.",
            "The search is run as `PYTHONPATH=model python3 -m hokanmash.trim CAPTURE` on a file "
            "with the header `d1 d2` and one row of bits a cycle, and prints the noise of every "
            "code and the chosen code. `make trim CORNER=NAME` runs the model bench at one "
            "corner of the locked file and prints the code with the model SNDR with and "
            "without it.",
            f"The code that the model chooses at each corner is given below, from the "
            f"`model_sndr` logs of the `{config.name}` run ({main.date}), with the SNDR at "
            f"{TEST_DBFS} dBFS over the band on {MODEL_CYCLES:,} cycles.",
            table(["Corner", "Leak 1 - p1 (ppm)", "Code", "SNDR at code 0 (dB)",
                   "SNDR trimmed (dB)"],
                  [[f"`{corner}`", f"{figures['leak1_ppm']:.1f}", figures["code"],
                    f"{figures['sndr_untrim_db']:.2f}", f"{figures['sndr_trim_db']:.2f}"]
                   for corner, figures in inputs.sndr_logs.items()]),
            "![Model SNDR against trim code](sndr_code.png)")

    # 6 Power
    power = by_name["power"]
    power_corner = power.worst[1][0] if power.worst else None
    out.add("## 6 Power")
    if power.worst is None:
        out.add(f"The `power` row has no figure yet ({power.pending or 'no reason given'}).")
    else:
        vdd = next(corner["vdd"] for corner in corners if corner["name"] == power_corner)
        held = "The row is judged at every corner."
        if power.row.corners:
            held = (f"The row is judged at {', '.join(power.row.corners)} alone, because "
                    f"{power.row.reason}.")
        out.add(f"The supply power of the running modulator is given below. {held}",
                table(["Row", "Limit", "Figure", "Where", "Source", "Run"],
                      [["`power`", limit_text(power.row), figure_text(power), where_text(power),
                        f"{power.source} (`{power.row.bench}`)", power.run.label]]),
                f"At {plain(vdd)} V this is a supply current of "
                f"{number(power.worst[0] / vdd)} mA.")

    # 7 Sine run
    out.add("## 7 Transistor sine run", *sine_section(inputs))

    # 8 Not met
    out.add("## 8 Not met", *not_met_section(inputs, results + drawn_results))
    return out.text()


FIT_TABLE = (
    ("g1, stage 1 gain",                 "model_sndr",   "g1",               ".4f"),
    ("g1 of the DAC",                    "model_sndr",   "g1_dac",           ".4f"),
    ("1 - p1, stage 1 leak (ppm)",       "model_sndr",   "leak1_ppm",        ".1f"),
    ("Stage 1 offset (uV)",              "model_sndr",   "offset1_uv",       ".1f"),
    ("Stage 1 fit residual (uV rms)",    "model_sndr",   "fit1_residual_uv", ".1f"),
    ("Stage 1 noise, estimate (uV rms)", "model_sndr",   "noise1_uv",        ".1f"),
    ("g2 of v1",                         "model_sndr",   "g2_v1",            ".4f"),
    ("g2 of the DAC",                    "model_sndr",   "g2_dac",           ".4f"),
    ("1 - p2, stage 2 leak (ppm)",       "model_sndr",   "leak2_ppm",        ".1f"),
    ("Stage 2 offset (uV)",              "model_sndr",   "offset2_uv",       ".1f"),
    ("Stage 2 fit residual (uV rms)",    "model_sndr",   "fit2_residual_uv", ".1f"),
    ("Stage 2 noise, estimate (uV rms)", "model_sndr",   "noise2_uv",        ".1f"),
    ("Replay error of v1 (%FS rms)",     "model_replay", "err_pct_fs",       ".3f"),
    ("Replay error of v2 (%FS rms)",     "model_replay", "v2_err_pct_fs",    ".3f"),
    ("Replay common mode, worst (mV)",   "model_replay", "cm_max_mv",        ".2f"),
)


def fits_table(inputs):
    logs = {"model_sndr": inputs.sndr_logs, "model_replay": inputs.replay_logs}
    corners = list(inputs.sndr_logs)
    return table(["Figure"] + [f"`{corner}`" for corner in corners],
                 [[label] + [format(logs[bench][corner][name], style) for corner in corners]
                  for label, bench, name, style in FIT_TABLE])


def sine_section(inputs):
    record = inputs.sine
    paragraphs = []
    spectral = [corner for corner in record.corners if record.spectrum(corner)]
    plain_corners = [corner for corner in record.corners if corner not in spectral]
    if plain_corners:
        cycles = ", ".join(f"{record.corners[corner].get('record_cycles', 0):.0f} cycles "
                           f"at {corner}" for corner in plain_corners)
        paragraphs.append(f"The record of `make sine` (runs/sine.txt, {record.netlist}, "
                          f"{record.date}) holds no spectrum yet at {', '.join(plain_corners)}. "
                          f"It holds integrator peaks and decision checks only ({cycles}), so no "
                          f"SNDR or harmonic is given here from the transistors.")
    if not spectral:
        return paragraphs

    def harmonic(source, order):
        bound = "< " if source[f"hd{order}_below_noise"] else ""
        return f"{bound}{source[f'hd{order}_dbc']:.1f} dBc"

    columns, rows, long_record = ["Figure"], [[] for _ in range(4)], []
    for corner in spectral:
        figures = record.corners[corner]
        logs = inputs.sndr_logs[corner]
        code = logs["code"]
        stage1, stage2 = stages(logs)
        model = short_record(stage1, stage2, vref_of(inputs.main.config, corner),
                             figures["record_cycles"], figures["tone_bin"], inputs.sine_warm,
                             sorted({0, code}))
        if model["tone_bin"] != figures["tone_bin"]:
            raise InputError(f"{record.path}: the tone of {corner} is at bin "
                             f"{figures['tone_bin']:g}, the model's at {model['tone_bin']}")
        columns += [f"{corner}, transistors", f"{corner}, model"]
        for source in (figures, model):
            rows[0].append(f"{source['sndr_code_0_db']:.1f} dB")
            rows[1].append(f"{source[f'sndr_code_{code}_db']:.1f} dB (k = {code})")
            rows[2].append(harmonic(source, 2))
            rows[3].append(harmonic(source, 3))
        long_record.append(f"{logs['sndr_untrim_db']:.2f} and {logs['sndr_trim_db']:.2f} dB "
                           f"at {corner}")

    lengths = sorted({f"{record.corners[corner]['record_cycles']:.0f}" for corner in spectral})
    tones = sorted({f"{record.corners[corner]['tone_bin']:.0f}" for corner in spectral})
    cpu = ", ".join(f"{record.cpu_s[corner]:,.0f} s at {corner}" for corner in spectral)
    labels = ["SNDR at code 0", "SNDR at the model's trim code", "HD2 at code 0", "HD3 at code 0"]
    paragraphs += [
        f"The whole modulator on transistors ({record.netlist}) was run under a {TEST_DBFS} dBFS "
        f"sine for {' or '.join(lengths)} cycles with the tone at bin {' or '.join(tones)} "
        f"(`make sine`, runs/sine.txt, {record.date}, CPU time {cpu}). Its figures are set "
        f"below against the model at the same corner, on a record of the same length, tone "
        f"and warm-up. The second SNDR is taken at the code that the model's trim chooses at "
        f"that corner. A harmonic that does not stand above the noise of its bins is given as "
        f"that noise, an upper bound (<).",
        table(columns, [[label] + cells for label, cells in zip(labels, rows)]),
        f"A record this short leaves few bins of the band for noise, and its SNDR is a rough "
        f"estimate. On {MODEL_CYCLES:,} cycles the model gives, at code 0 and at the trim "
        f"code, {', and '.join(long_record)}."]
    return paragraphs


def not_met_section(inputs, results):
    paragraphs = []
    gating = [result for result in results if not result.row.stretch
              and (result.pending is not None or not result.status.startswith("met"))]
    if gating:
        rows = [[f"`{result.row.name}`", result.run.config.name, limit_text(result.row),
                 figure_text(result), where_text(result), result.status,
                 result.pending or "not on the pending list"] for result in gating]
        paragraphs += ["The rows below are unmet, or stand on the pending list of the project "
                       "(signoff/pending) with the reason given there. The figure is the worst "
                       "over the corners, where there is one.",
                       table(["Row", "Configuration", "Limit", "Figure", "Where", "Status",
                              "Reason"], rows)]
    else:
        paragraphs.append("Every row is met, and no row is on the pending list.")

    stretch = [result for result in results if result.row.stretch]
    if stretch:
        paragraphs += ["The stretch rows below are printed and gate nothing.",
                       table(["Row", "Target", "Figure", "Where", "Status"],
                             [[f"`{result.row.name}`", limit_text(result.row), figure_text(result),
                               where_text(result), result.status] for result in stretch])]

    items = open_items(inputs.pending, [inputs.main.config.name, inputs.drawn.config.name])
    if items:
        paragraphs += ["The project's own open items, from the same list, are given below.",
                       table(["Item", "Reason"], [[f"`{key}`", reason] for key, reason in items])]
    return paragraphs


def generated_from(inputs):
    signoff = inputs.signoff
    return (f"{signoff}/{CONFIG}/ and {signoff}/{DRAWN_CONFIG}/ (values.csv, report.json, "
            f"model logs), signoff/*.toml, signoff/pending, {inputs.sine.path}, bench/, "
            f"ip/modulator.spice, rtl/mash_cancel.sv and README.md")


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def model_curves(inputs):
    """The worst corner's spectrum and level sweep, from the model."""
    config = inputs.main.config
    logs = inputs.sndr_logs
    sndr_row = next(row for row in config.rows if row.name == "sndr_trimmed")
    picked, wheres = worst([(figures["sndr_trim_db"], corner) for corner, figures in logs.items()],
                           sndr_row.minimum, sndr_row.maximum, corner_order(config.corners))
    corner = wheres[0]
    code = logs[corner]["code"]
    stage1, stage2 = stages(logs[corner])
    vref = vref_of(config, corner)

    d1, d2 = model_record(stage1, stage2, vref, vref / 2)
    redrawn = analyse(cancel(d1, d2, code) / POLE_SCALE)["sndr_db"]
    if abs(redrawn - picked) > REDRAW_TOLERANCE_DB:
        raise InputError(f"the model redrawn at {corner} gives {redrawn:.2f} dB at code {code}, "
                         f"its log {picked:.2f} dB: the model or the log has changed")
    frequency, level = spectrum_dbfs(d1, d2, code)
    return {"corner": corner, "code": code, "redrawn_db": redrawn,
            "frequency": frequency, "level": level,
            "levels": sndr_by_level(stage1, stage2, vref, code)}


def make(root, signoff, out, command, sine_path=None):
    inputs = gather(root, signoff, out, command, sine_path)
    curves = model_curves(inputs)
    text = write_datasheet(inputs, curves)

    out = Path(out)
    model_logs_path = f"{inputs.signoff}/{CONFIG}/spec/model_sndr"
    band_hz = CLOCK_HZ / (2 * OSR)
    corner, code = curves["corner"], curves["code"]
    sndr_row = next(row for row in inputs.main.config.rows if row.name == "sndr_trimmed")
    plot_spectrum(out / "spectrum.png", curves["frequency"], curves["level"], code, corner,
                  band_hz, f"generated by {command} from {model_logs_path}/{corner}/command.log, "
                  f"with the hokanmash model")
    plot_sndr_code(out / "sndr_code.png", inputs.sndr_logs, sndr_row.minimum,
                   f"generated by {command} from {model_logs_path}/*/command.log")
    plot_sndr_level(out / "sndr_level.png", curves["levels"], code, corner,
                    f"generated by {command} from {model_logs_path}/{corner}/command.log, "
                    f"with the hokanmash model")

    temporary = out / "datasheet.md.part"
    temporary.write_text(text)
    os.replace(temporary, out / "datasheet.md")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description="Datasheet of hokan-mash from its sign-off runs")
    parser.add_argument("--signoff", default="build/signoff", help="folder of the signoff runs")
    parser.add_argument("--out", default="doc", help="folder for datasheet.md and its plots")
    parser.add_argument("--root", default=".", help="the project's root")
    parser.add_argument("--sine", help="record of make sine (default ROOT/runs/sine.txt)")
    arguments = parser.parse_args(argv)
    command = shlex.join(["PYTHONPATH=model", "python3", "-m", "hokanmash.datasheet"] + list(argv))
    try:
        make(arguments.root, arguments.signoff, arguments.out, command, arguments.sine)
    except ValueError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
