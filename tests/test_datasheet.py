# ============================================================================
# test_datasheet.py  datasheet from signoff's reports
# ============================================================================

import json
from pathlib import Path

import pytest

from hokanmash import datasheet
from hokanmash.datasheet import CONFIGS, LAYOUT_CELLS, InputError, config_rows, read_sine, write

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["tt_1v8_27c", "ss_1v7_105c", "ss_1v7_m40c", "ff_1v9_m40c"]

SINE = """\
# modulator_sine record
[tt_1v8_27c]
date = 20261222
status = 0
record_cycles = 4096
sndr_code_0_db = 70.50
sndr_code_1_db = 70.58
best_code = 1
hd2_dbc = -80.8
hd2_below_noise = 1
hd3_dbc = -79.1
hd3_below_noise = 0
cpu_s = 3500.5
"""

LEAK = ("int1_leak tt_1v8_27c: level_0v2_v=0.24, leak_0v2_ppm=38.6, leak_gain_0v2_ppm=83.8, "
        "level_0v4_v=0.42, leak_0v4_ppm=41.2, leak_gain_0v4_ppm=86, level_0v6_v=0.61, "
        "leak_0v6_ppm=46.0, leak_gain_0v6_ppm=89.2\n")


def model_log(corner, trimmed):
    lines = [f"leak1_ppm = 45.0", "code = 1", "sndr_untrim_db = 71.9",
             f"sndr_trim_db = {trimmed}"]
    lines += [f"sndr_code_{code}_db = {72 - 0.1 * code:.3f}" for code in range(16)]
    lines += ["sndr_m60dbfs_db = 14.0", "sndr_m6dbfs_db = 72.0"]
    return "\n".join(lines) + "\n"


def signoff_tree(tmp_path, worst="ss_1v7_105c", not_run=(), drop=None):
    """The runs that a whole signoff run leaves, with every row met."""
    signoff = tmp_path / "signoff"
    for config in CONFIGS:
        rows, _, _ = config_rows(ROOT, config)
        items = [{"name": name, "status": "pass",
                  "text": f"1.5 (row {name}) at {worst}; 4 values from 1 to 1.5"}
                 for name, row in rows.items() if name != drop and not row.get("stretch")]
        table = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |",
                 "|---|---|---|---|---|---|---|---|"]
        table += [f"| {row['about']} | x | 72.5 | dB | {worst} | 72.5 | 72.8 | "
                  f"missed on the schematic (stretch) |"
                  for row in rows.values() if row.get("stretch")]
        report = {"verdict": "PASS", "not_run": list(not_run),
                  "checks": {"spec": {"status": "pass", "seconds": 900.0, "items": items}},
                  "figures": {f"{cell}.{kind}": 100.0 for cell in LAYOUT_CELLS
                              for kind in ("area_um2", "wiring_fF")}}
        run = signoff / config
        (run / "spec").mkdir(parents=True)
        (run / "report.json").write_text(json.dumps(report))
        (run / "spec" / "table.md").write_text("\n".join(table) + "\n")
    run = signoff / "hokan_mash" / "spec"
    for corner in CORNERS:
        folder = run / "model_sndr" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(model_log(corner, 72.5 if corner != worst else 71.0))
    for bench, cells in (("ota_dc", "* int1, extracted by Magic\n* ota_fc, extracted by Magic\n"),
                         ("comp_decide", "* comparator\n")):
        folder = run / bench / "tt_1v8_27c"
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(f"* The cells of bench {bench}\n{cells}")
    return signoff


@pytest.fixture
def project(tmp_path):
    """A copy of the project's inputs with a sine record and pending list of its own."""
    root = tmp_path / "project"
    for part in ("signoff", "ip"):
        (root / part).mkdir(parents=True)
        for path in (ROOT / part).iterdir():
            if path.is_file():
                (root / part / path.name).write_text(path.read_text())
    (root / "runs").mkdir()
    (root / "runs" / "sine.txt").write_text(SINE)
    (root / "runs" / "leak.txt").write_text(LEAK)
    (root / "signoff" / "pending").write_text("")
    return root


def datasheet_text(project, signoff, tmp_path):
    out = tmp_path / "doc"
    out.mkdir()
    write(project, signoff, out, plots=False)
    return (out / "datasheet.md").read_text()


def test_rows_carry_signoff_texts_and_sources(project, tmp_path):
    text = datasheet_text(project, signoff_tree(tmp_path), tmp_path)
    assert "1.5 (row ota_dc_gain) at ss_1v7_105c; 4 values from 1 to 1.5" in text
    assert "1.5 (row int1_settling) at ss_1v7_105c" in text
    line = next(line for line in text.splitlines() if line.startswith("| ota_dc_gain |"))
    assert "extracted int1, ota_fc" in line and "| pass |" in line
    line = next(line for line in text.splitlines() if line.startswith("| comparator_decision |"))
    assert "| schematic, signoff run signoff/hokan_mash.toml" in line
    line = next(line for line in text.splitlines() if line.startswith("| sndr_trimmed |"))
    assert "model fitted on the extracted integrators" in line
    line = next(line for line in text.splitlines() if line.startswith("| sndr_trimmed_stretch |"))
    assert f"| 72.5 dB at ss_1v7_105c | missed on the schematic (stretch) |" in line
    assert "every row is met" in text
    assert "| tt_1v8_27c | 45 | 41 and 86 | 1 |" in text
    assert "At tt_1v8_27c the transistor record and the model both prefer code 1." in text


def test_a_drawn_cell_is_signed_by_its_own_configuration(project, tmp_path):
    # Every report of the tree gives the area of every cell, as int1.toml
    # does for int2, so the row names the cell's own configuration.
    text = datasheet_text(project, signoff_tree(tmp_path), tmp_path)
    assert "| int2 | 100 | 100 | `signoff/int2.toml` |" in text
    assert "| bias1 | 100 | 100 | `signoff/int1.toml` |" in text
    assert "| ota_fc | 100 | 100 | `signoff/int1.toml` |" in text


@pytest.mark.parametrize("worst", ["ss_1v7_105c", "ff_1v9_m40c"])
def test_worst_corner_is_signoffs(project, tmp_path, worst):
    text = datasheet_text(project, signoff_tree(tmp_path, worst=worst), tmp_path)
    assert f"The worst corner is {worst}." in text


def test_pending_items_are_listed(project, tmp_path):
    (project / "signoff" / "pending").write_text(
        "# open\nhokan_mash:spec:sndr_trimmed 67.2 dB at ss_1v7_105c after three attempts\n")
    text = datasheet_text(project, signoff_tree(tmp_path), tmp_path)
    assert "| hokan_mash:spec:sndr_trimmed | 67.2 dB at ss_1v7_105c after three attempts |" in text


def test_missing_or_partial_runs_name_the_command(project, tmp_path):
    with pytest.raises(InputError, match="make test"):
        write(project, tmp_path / "nothing", tmp_path, plots=False)
    signoff = signoff_tree(tmp_path / "partial", not_run=("spec",))
    with pytest.raises(InputError, match="not whole"):
        write(project, signoff, tmp_path, plots=False)
    signoff = signoff_tree(tmp_path / "garbled")
    (signoff / "int1" / "report.json").write_text("{not json")
    with pytest.raises(InputError, match="not a signoff report"):
        write(project, signoff, tmp_path, plots=False)


def test_a_row_missing_from_the_report_fails(project, tmp_path):
    signoff = signoff_tree(tmp_path, drop="power")
    with pytest.raises(InputError, match="no row power"):
        write(project, signoff, tmp_path, plots=False)


def test_sine_record_known_answer_and_refusals(tmp_path):
    path = tmp_path / "sine.txt"
    path.write_text(SINE)
    record = read_sine(path)
    assert record["tt_1v8_27c"]["sndr_code_0_db"] == 70.5
    assert record["tt_1v8_27c"]["best_code"] == 1
    assert record["tt_1v8_27c"]["cpu_s"] == 3500.5
    path.write_text(SINE.replace("best_code = 1", "best_code = one"))
    with pytest.raises(InputError, match="no number"):
        read_sine(path)
    path.write_text(SINE.replace("status = 0", "status = 1"))
    with pytest.raises(InputError, match="failed"):
        read_sine(path)
    path.write_text(SINE + "garbage\n")
    with pytest.raises(InputError, match="cannot read"):
        read_sine(path)
    with pytest.raises(InputError, match="make sine"):
        read_sine(tmp_path / "none.txt")


def test_model_log_with_a_bad_number_fails(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("code = x1\n")
    with pytest.raises(InputError, match="no number"):
        datasheet.read_figures(path)


def test_leak_record_known_answer_and_refusals(tmp_path):
    path = tmp_path / "leak.txt"
    path.write_text(LEAK)
    assert datasheet.read_leak(path) == {"tt_1v8_27c": (41.2, 86.0)}
    path.write_text(LEAK.replace("leak_0v4_ppm=41.2", "leak_0v4_ppm=x"))
    with pytest.raises(InputError, match="cannot read"):
        datasheet.read_leak(path)
    path.write_text("Not a sign-off.\n")
    with pytest.raises(InputError, match="no int1_leak"):
        datasheet.read_leak(path)
    with pytest.raises(InputError, match="make leak"):
        datasheet.read_leak(tmp_path / "none.txt")


def test_a_cell_without_layout_figures_fails(project, tmp_path):
    signoff = signoff_tree(tmp_path)
    for name in CONFIGS:
        path = signoff / name / "report.json"
        report = json.loads(path.read_text())
        report["figures"].pop("sw2.area_um2")
        path.write_text(json.dumps(report))
    with pytest.raises(InputError, match="area of sw2"):
        datasheet_text(project, signoff, tmp_path)



def test_sine_code_apart_from_the_model(project, tmp_path):
    sine = project / "runs" / "sine.txt"
    sine.write_text(sine.read_text().replace("best_code = 1", "best_code = 0"))
    text = datasheet_text(project, signoff_tree(tmp_path), tmp_path)
    assert "At tt_1v8_27c the transistor record is best at code 0" in text
    assert "where the model chose code 1" in text
