# ============================================================================
# datasheet.py  datasheet of the macro from the last sign-off runs
# ============================================================================

import argparse
import datetime
import json
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from .cancel import POLE_SCALE, cancel
from .spectrum import spectrum_dbfs
from .trim import CODES, read_capture

DRAWN        = ("int1", "int2", "comparator", "sw1", "sw2", "bias")
CONFIGS      = ("hokan_mash",) + DRAWN
PICTURED     = DRAWN + ("bias1",)
LAYOUT_CELLS = ("ota_fc", "cmfb_sc") + PICTURED
MODEL_BENCH  = "model_sndr"
LEVEL_NAME   = re.compile(r"^sndr_m(\d+)dbfs_db$")
FIGURE_LINE  = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
WORST_CORNER = re.compile(r" at (\w+)(?:;|$)")
RUN_FIRST    = "run 'make test' (or 'signoff run' on each configuration in signoff/) first"
SIM_LINE     = re.compile(r"^(\w+) (\w+): (.*)$")

# Figures of the model benches that the model makes; their others are the
# transistors' own
MODEL_FIGURES = {"sndr_trim_db", "sndr_untrim_db", "err_pct_fs", "v2_err_pct_fs"}

MODULATOR_PORTS = {
    "vinp":  ("analog in",  "Input, positive side"),
    "vinn":  ("analog in",  "Input, negative side"),
    "vcm":   ("analog in",  "Input common mode, top plates in p1, CMFB target"),
    "vrefp": ("analog in",  "Upper DAC reference"),
    "vrefn": ("analog in",  "Lower DAC reference"),
    "p1":    ("clock in",   "Sampling phase, samples as it falls"),
    "p1d":   ("clock in",   "Delayed p1, bottom plates to the input"),
    "p2":    ("clock in",   "Integrating phase"),
    "p2d":   ("clock in",   "Delayed p2, DAC switches, comparators strobe as it falls"),
    "d1":    ("logic out",  "First-stage decision, held until the next strobe"),
    "d2":    ("logic out",  "Second-stage decision, held until the next strobe"),
    "vdd":   ("supply",     "Analog and clock supply"),
    "vss":   ("supply",     "Ground"),
}

CANCEL_PORTS = {
    "clk":   "Clock (p2), registers d1 and d2 on its rising edge",
    "rst_n": "Asynchronous reset, active low, holds y at 0",
    "k":     "Trim code of the pole, p_d = 1 - k/4096",
    "d1":    "First-stage decision",
    "d2":    "Second-stage decision",
    "y":     "Cancelled output, 4096 counts for full scale",
}


class InputError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def load_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise InputError(f"{path}: {error}") from None


def config_rows(root, name):
    """Rows of a configuration and the file it includes, by name."""
    config = load_toml(root / "signoff" / f"{name}.toml")
    limits = load_toml(root / config["include"])
    rows = {row["name"]: row for row in limits.get("spec", []) + config.get("spec", [])}
    return rows, limits.get("corner", []), config


def read_report(run):
    """signoff's report of a whole run, refused if the run was partial."""
    path = run / "report.json"
    if not path.is_file():
        raise InputError(f"{path} is missing: {RUN_FIRST}")
    try:
        report = json.loads(path.read_text())
        items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
        verdict, not_run = report["verdict"], report["not_run"]
    except (ValueError, KeyError, TypeError) as error:
        raise InputError(f"{path}: not a signoff report ({error})") from None
    if not_run or verdict not in ("PASS", "OPEN", "FAIL"):
        raise InputError(f"{path}: the run was not whole (verdict {verdict}): {RUN_FIRST}")
    stamp = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
    return {"verdict": verdict, "items": items, "checks": report["checks"],
            "figures": report.get("figures", {}), "date": stamp.strftime("%Y-%m-%d")}


def read_figures(path):
    """The 'name = number' lines of a bench log, the last of each name."""
    if not path.is_file():
        raise InputError(f"{path} is missing: {RUN_FIRST}")
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise InputError(f"{path}: {line.strip()!r} has no number") from None
    return figures


def read_sine(path):
    """Figures of each corner in the record of make sine."""
    if not path.is_file():
        raise InputError(f"{path} is missing: run 'make sine' (about an hour a corner)")
    corners, corner = {}, None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        if line.startswith("[") and line.endswith("]"):
            corner = corners.setdefault(line[1:-1], {})
            continue
        match = FIGURE_LINE.match(line)
        if corner is None or not match:
            raise InputError(f"{path}:{number}: cannot read {line!r}")
        try:
            corner[match.group(1)] = float(match.group(2))
        except ValueError:
            raise InputError(f"{path}:{number}: {line!r} has no number") from None
    if not corners:
        raise InputError(f"{path}: no modulator_sine record")
    for name, figures in corners.items():
        missing = {"status", "sndr_code_0_db", "best_code", "hd2_dbc", "hd3_dbc"} - set(figures)
        if missing or figures["status"] != 0:
            raise InputError(f"{path}: the record of {name} is incomplete or failed")
    return corners


def read_leak(path):
    """The leak probe's figures at 0.4 V, by corner, from the record of make leak."""
    if not path.is_file():
        raise InputError(f"{path} is missing: run 'make leak'")
    leak = {}
    for line in path.read_text().splitlines():
        match = SIM_LINE.match(line)
        if match and match.group(1) == "int1_leak":
            try:
                pairs = dict(field.split("=") for field in match.group(3).split(", "))
                leak[match.group(2)] = (float(pairs["leak_0v4_ppm"]),
                                        float(pairs["leak_gain_0v4_ppm"]))
            except (KeyError, ValueError):
                raise InputError(f"{path}: cannot read {line!r}") from None
    if not leak:
        raise InputError(f"{path}: no int1_leak record")
    return leak


def extracted_cells(run, bench):
    """Cells that the bench's runs simulated from their extraction."""
    cells = set()
    for path in (run / "spec" / bench).glob("*/cells.spice"):
        for line in path.read_text().splitlines():
            if line.startswith("* ") and line.endswith(", extracted by Magic"):
                cells.add(line[2:].split(",")[0])
    return cells


def read_pending(path):
    if not path.is_file():
        raise InputError(f"{path} is missing")
    rows = []
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.strip().partition(" ")
            rows.append((key, reason.strip()))
    return rows


# ----------------------------------------------------------------------------
# Sources and tables
# ----------------------------------------------------------------------------

def source_of(row, run, date, config):
    """Model, schematic or extracted, with the run that made the figure."""
    bench, figure = row["figure"].split(".")
    command = f"signoff run signoff/{config}.toml, {date}"
    if figure in MODEL_FIGURES:
        return f"model fitted on the extracted integrators, {command}"
    if bench.startswith("logic_"):
        return f"RTL and routed logic, {command}"
    drawn = extracted_cells(run, bench)
    kind = f"extracted {', '.join(sorted(drawn))}" if drawn else "schematic"
    return f"{kind}, {command}"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f">= {row['min']:g}{unit}"
    if "max" in row:
        return f"<= {row['max']:g}{unit}"
    return "printed"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def read_table(run):
    """signoff's own table of a run, by row description: worst, unit, where, status."""
    path = run / "spec" / "table.md"
    if not path.is_file():
        raise InputError(f"{path} is missing: {RUN_FIRST}")
    rows = {}
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise InputError(f"{path}: cannot read {line!r}")
        rows[cells[0]] = {"worst": cells[2], "unit": cells[3], "where": cells[4],
                          "status": cells[7]}
    return rows


def results_table(rows, report, run, config):
    """Every row with signoff's text, from its report or, for stretch rows
    that the report leaves out, from its table."""
    body = []
    table_rows = None
    for name, row in rows.items():
        item = report["items"].get(name)
        if item is not None:
            text, status = item["text"], item["status"]
        elif row.get("stretch"):
            table_rows = table_rows or read_table(run)
            entry = table_rows.get(row.get("about", ""))
            if entry is None:
                raise InputError(f"signoff's table of {config} has no row {name}")
            text = f"{entry['worst']} {entry['unit']} at {entry['where']}"
            status = entry["status"]
        else:
            raise InputError(f"signoff's report of {config} has no row {name}")
        body.append((name, row.get("about", ""), limit_text(row), text, status,
                     source_of(row, run, report["date"], config)))
    return table(("Row", "Description", "Limit", "Worst figure (signoff)", "Status", "Source"),
                 body)


def worst_corner(report, row):
    """The corner where signoff found a row's worst figure."""
    match = WORST_CORNER.search(report["items"][row]["text"].split(";")[0])
    if not match:
        raise InputError(f"signoff's text of {row} names no corner")
    return match.group(1)


def ports_table(root):
    line = next((line for line in (root / "ip" / "modulator.spice").read_text().splitlines()
                 if line.startswith(".subckt modulator")), None)
    if line is None:
        raise InputError("ip/modulator.spice has no .subckt modulator")
    body = []
    for port in line.split()[2:]:
        if port not in MODULATOR_PORTS:
            raise InputError(f"port {port} of the modulator has no description")
        body.append((f"`{port}`",) + MODULATOR_PORTS[port])
    return table(("Port", "Kind", "Function"), body)


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def plot_model(out, logs, capture, worst):
    from .plots import new_axes, save_figure, spectrum_axes

    generator = "python3 -m hokanmash.datasheet, from the model_sndr runs of signoff"
    figure, axes = new_axes("Model SNDR at -6 dBFS against trim code", "Code k", "SNDR (dB)")
    for corner, figures in logs.items():
        axes.plot(list(CODES), [figures[f"sndr_code_{code}_db"] for code in CODES],
                  marker="o", markersize=3, linewidth=0.8, label=corner)
    axes.axhline(68, color="grey", linewidth=0.8, linestyle="--")
    axes.legend(fontsize=7)
    save_figure(figure, out / "sndr_code.png", generator)

    figure, axes = new_axes(f"Model SNDR against input level, {worst}, chosen code",
                            "Input (dBFS)", "SNDR (dB)")
    levels = sorted((-int(LEVEL_NAME.match(name).group(1)), value)
                    for name, value in logs[worst].items() if LEVEL_NAME.match(name))
    axes.plot(*zip(*levels), marker="o", markersize=3, linewidth=0.8)
    save_figure(figure, out / "sndr_level.png", generator)

    d1, d2 = capture
    code = int(logs[worst]["code"])
    figure, axes = spectrum_axes(f"Model output at -6 dBFS, {worst}, 262,144 cycles")
    for each in sorted({0, code}):
        frequency, level = spectrum_dbfs(cancel(d1, d2, each) / POLE_SCALE)
        axes.semilogx(frequency[1:], level[1:], linewidth=0.6, label=f"code {each}")
    axes.legend(fontsize=7, loc="lower right")
    save_figure(figure, out / "model_spectrum.png", generator)


# ----------------------------------------------------------------------------
# Datasheet
# ----------------------------------------------------------------------------

def write(root, signoff, out, plots=True):
    runs = {name: signoff / name for name in CONFIGS}
    reports = {name: read_report(run) for name, run in runs.items()}
    rows = {name: config_rows(root, name)[0] for name in CONFIGS}
    _, corners, _ = config_rows(root, "hokan_mash")
    run = runs["hokan_mash"]
    logs = {corner["name"]: read_figures(run / "spec" / MODEL_BENCH / corner["name"] / "command.log")
            for corner in corners}
    sine = read_sine(root / "runs" / "sine.txt")
    leak = read_leak(root / "runs" / "leak.txt")
    pending = read_pending(root / "signoff" / "pending")
    worst = worst_corner(reports["hokan_mash"], "sndr_trimmed")
    date = reports["hokan_mash"]["date"]
    if plots:
        capture = read_capture(run / "spec" / MODEL_BENCH / worst / "trim_capture.txt")
        plot_model(out, logs, capture, worst)

    text = ["# hokan-mash datasheet", "",
            f"This datasheet is written by `make datasheet` from the whole `signoff run` of "
            f"each configuration on {date}, from `runs/sine.txt` and from `signoff/pending`. "
            f"Every verdict and worst figure below is signoff's own.", ""]

    text += ["## 1 Description", "",
             "hokan-mash is a SKY130 hard macro: a fully differential switched-capacitor 1-1 "
             "cascade (MASH) delta-sigma modulator clocked at 10 MHz with an oversampling ratio "
             "of 64, for a band of 78.125 kHz. Each stage is a first-order loop of one integrator "
             "and one comparator, and the cancellation logic `mash_cancel` combines the two "
             "bitstreams through 1 - p_d z^-1, whose pole p_d = 1 - k/4096 is set by the 4-bit "
             "trim code k to match the leak of the first integrator.", ""]

    text += ["## 2 Ports", "", "The analog macro `modulator` has the ports below.", "",
             ports_table(root), "",
             "The cancellation logic `mash_cancel` has the ports below.", "",
             table(("Port", "Function"), [(f"`{port}`", what) for port, what in CANCEL_PORTS.items()]),
             ""]

    text += ["## 3 Operating conditions", "",
             "Every row is held at the corners below, with vcm = 0.9 V, vrefp = 1.3 V and "
             "vrefn = 0.5 V from the bench, each driven through at most 20 ohm as in every "
             "bench that holds the switch cells. Full scale is 0.8 V differential peak.", "",
             table(("Corner", "Process", "Supply (V)", "Temperature (C)", "Resistors and capacitors"),
                   [(c["name"], c["process"], c["vdd"], c["temp"], c.get("res", "typical"))
                    for c in corners]), ""]

    text += ["## 4 Results", "",
             "The modulator's rows are listed below, with signoff's worst figure and the corner "
             "where it falls. Rows with mismatch samples hold the five fixed-seed samples at the "
             "typical corner. The source says whether the figure comes from the model, from "
             "schematics or from the extraction of the drawn cells that the bench holds.", "",
             results_table(rows["hokan_mash"], reports["hokan_mash"], run, "hokan_mash"), "",
             "Every drawn cell is also signed by a configuration of its own, on its extraction "
             "at the same corners."]
    for name in DRAWN:
        text += ["", f"The rows of `signoff/{name}.toml` are listed below.", "",
                 results_table(rows[name], reports[name], runs[name], name)]
    text += [""]

    trim_rows = [(corner, f"{figures['leak1_ppm']:.0f}",
                  " and ".join(f"{value:.0f}" for value in leak.get(corner, ())) or "not run",
                  int(figures["code"]), f"{figures['sndr_untrim_db']:.2f}",
                  f"{figures['sndr_trim_db']:.2f}")
                 for corner, figures in logs.items()]
    text += ["## 5 Trim", "",
             "The first integrator leaks because its OTA's gain is finite, and the trim sets the "
             "cancellation pole p_d = 1 - k/4096 to match, one code for each 244 ppm of leak. "
             "The trim procedure (`python3 -m hokanmash.trim CAPTURE`) takes a capture of at "
             "least 262,144 cycles of d1 and d2 with a -6 dBFS tone in the band, fits the tone "
             "out of the cancelled output for each code 0 to 15, and returns the code of least "
             "in-band noise, the lower of equal codes. The model runs it at each corner on its "
             "own capture of a tone off the bin grid. The table gives the leak that the fit of "
             "the extracted first integrator finds, and the leak that `int1_leak` reads from "
             "the integrator's own decay at +-0.4 V beside the leak that its summing-node error "
             "alone would cause (`make leak`, `runs/leak.txt`). The leak is far below Cs/(Cf A0) "
             "from the DC gain of `ota_dc`, because the OTA's input error is still rising toward "
             "its DC value when each integrating phase ends, and because part of that error is "
             "returned to the integrator, by an element not traced, most at the fast corner.", "",
             table(("Corner", "Fitted leak (ppm)", "Probe: decay and summing-node error (ppm)",
                    "Chosen code", "SNDR, code 0 (dB)", "SNDR, chosen code (dB)"), trim_rows), "",
             f"The worst corner is {worst}. The plots below give the SNDR against code at "
             f"every corner, and the output spectrum and the SNDR against input level at "
             f"{worst}, all from the model. The model clips nothing, so its SNDR near full "
             f"scale holds only while the integrators stay within their range (v1 reaches "
             f"0.6 V at -6 dBFS on transistors, section 6).", "",
             "![SNDR against code](sndr_code.png)", "",
             "![Model spectrum](model_spectrum.png)", "",
             "![SNDR against level](sndr_level.png)", ""]

    sine_rows = []
    for corner, figures in sine.items():
        model = logs.get(corner, {})
        sine_rows.append((corner, f"{figures['sndr_code_0_db']:.2f}", int(figures["best_code"]),
                          f"{figures['hd2_dbc']:.1f}{' (bound)' if figures['hd2_below_noise'] else ''}",
                          f"{figures['hd3_dbc']:.1f}{' (bound)' if figures['hd3_below_noise'] else ''}",
                          f"{model.get('sndr_untrim_db', float('nan')):.2f}",
                          int(model.get("code", -1))))
    text += ["## 6 Transistor sine records", "",
             "The whole modulator ran on transistors, with its drawn cells extracted, under "
             "a -6 dBFS sine for 4,096 cycles after 40 of warm-up (`make sine`, recorded in "
             "`runs/sine.txt`, outside CI). Transient devices are silent in ngspice, so these "
             "records hold quantization and distortion but no thermal noise, while the model "
             "adds the noise estimated from .noise. Over 4,096 cycles the band holds 32 bins, so "
             "adjacent codes differ by less than the record resolves, and a trim on a part uses "
             "its own 262,144-cycle capture.", "",
             table(("Corner", "SNDR, code 0 (dB)", "Best code", "HD2 (dBc)", "HD3 (dBc)",
                    "Model SNDR, code 0 (dB)", "Model code"), sine_rows), "",
             "A harmonic marked as a bound does not stand 10 dB above the noise that a fit "
             "at its frequency picks up, and its level is that bound.", ""]
    for corner, figures in sine.items():
        best, model = int(figures["best_code"]), int(logs.get(corner, {}).get("code", -1))
        gain = figures[f"sndr_code_{best}_db"] - figures["sndr_code_0_db"]
        if best == model:
            text += [f"At {corner} the transistor record and the model both prefer code "
                     f"{best}.", ""]
            continue
        text += [f"At {corner} the transistor record is best at code {best}, {gain:.2f} dB "
                 f"above code 0, where the model chose code {model}. The held-level leak of "
                 f"`int1_leak` changes by only a few ppm from 0.2 to 0.6 V, so it does not "
                 f"explain the difference, and a record of 4,096 cycles resolves the codes "
                 f"coarsely. A trim on a part, from the part's own 262,144-cycle capture, finds "
                 f"the code that the part's own record prefers, here about code {best}.", ""]
    text += [
             "![Transistor sine spectrum](sine_spectrum.png)", ""]

    check_rows = [(name, check, f"{data['seconds']:.0f}") for name, report in reports.items()
                  for check, data in report["checks"].items()
                  if data.get("status") in ("pass", "fail", "open")]
    layout_rows = []
    for cell in LAYOUT_CELLS:
        # A cell's own configuration first, since another may list it too
        candidates = [cell] * (cell in DRAWN) + list(DRAWN)
        signed = next((name for name in candidates
                       if f"{cell}.area_um2" in reports[name]["figures"]), None)
        if signed is None:
            raise InputError(f"no configuration gives the area of {cell}")
        figures = reports[signed]["figures"]
        layout_rows.append((cell, f"{figures[f'{cell}.area_um2']:.0f}",
                            f"{figures[f'{cell}.wiring_fF']:.0f}", f"`signoff/{signed}.toml`"))
    text += ["## 7 Layout", "",
             "Every analog leaf cell is drawn in Magic from the kit's device generators, and "
             "only the top level `modulator` is a schematic of wires with estimated loads. The "
             "cells' areas and extracted wiring are listed below, from the configuration that "
             "signs each.", "",
             table(("Cell", "Area (um2)", "Extracted wiring (fF)", "Signed by"), layout_rows), ""]
    text += [f"![{cell} layout]({cell}_layout.png)" for cell in PICTURED] + [""]

    text += ["## 8 Run times", "",
             "The wall times of the checks of each signoff run are listed below.", "",
             table(("Configuration", "Check", "Seconds"), check_rows), ""]

    text += ["## 9 Open items", ""]
    if pending:
        text += ["The items below are not met or not built yet (`signoff/pending`).", "",
                 table(("Item", "Reason and best figure"), pending), ""]
    else:
        text += ["`signoff/pending` lists no item: every row is met.", ""]

    (out / "datasheet.md").write_text("\n".join(text))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet from the last sign-off runs")
    parser.add_argument("--signoff", default="build/signoff", help="folder of the signoff runs")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args(argv)
    root = Path(__file__).resolve().parents[2]
    try:
        write(root, Path(arguments.signoff), Path(arguments.out))
    except (InputError, ValueError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
