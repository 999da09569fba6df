# ============================================================================
# test_datasheet.py  datasheet inputs, worst picks and output
# ============================================================================

import json
import re
import shutil
import struct
import sys
import types
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from hokanmash import datasheet  # noqa: E402
from hokanmash.datasheet import (InputError, Run, deck_cells, judge, module_ports,  # noqa: E402
                                 open_items, parse_figures, pending_reason, read_config,
                                 read_log, read_model_sndr, read_pending, read_report,
                                 read_sine, read_values, source_of, subckt_ports, worst)

ROOT  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
CORNERS = ["tt_1v8_27c", "ss_1v7_105c", "ss_1v7_m40c", "ff_1v9_m40c"]


@pytest.fixture(scope="module")
def main_config():
    return read_config(ROOT, "hokan_mash")


# ----------------------------------------------------------------------------
# Worst figure
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[(65.0, "a"), (63.0, "b")], [(63.0, "b"), (65.0, "a")]])
def test_lower_limit_picks_the_least_in_either_order(values):
    assert worst(values, minimum=60) == (63.0, ("b",))


@pytest.mark.parametrize("values", [[(23.2, "a"), (38.4, "b")], [(38.4, "b"), (23.2, "a")]])
def test_upper_limit_picks_the_greatest_in_either_order(values):
    assert worst(values, maximum=40) == (38.4, ("b",))


@pytest.mark.parametrize("values", [[(-9.35, "low"), (12.42, "high")],
                                    [(12.42, "high"), (-9.35, "low")]])
def test_two_limits_pick_the_value_nearest_either(values):
    assert worst(values, minimum=-30, maximum=30) == (12.42, ("high",))


@pytest.mark.parametrize("values", [[(-25.0, "low"), (10.0, "high")],
                                    [(10.0, "high"), (-25.0, "low")]])
def test_two_limits_pick_the_low_side_when_it_is_nearer(values):
    assert worst(values, minimum=-30, maximum=30) == (-25.0, ("low",))


def test_a_tie_names_every_place_in_corner_order():
    order = {name: index for index, name in enumerate(CORNERS)}.get
    values = [(0.0625, "ff_1v9_m40c"), (0.0312, "ss_1v7_105c"), (0.0625, "tt_1v8_27c")]
    assert worst(values, maximum=1, order=order) == (0.0625, ("tt_1v8_27c", "ff_1v9_m40c"))


def test_worst_refuses_no_values_and_no_limits():
    with pytest.raises(ValueError):
        worst([], minimum=0)
    with pytest.raises(ValueError):
        worst([(1.0, "a")])


# ----------------------------------------------------------------------------
# Sign-off values and reports
# ----------------------------------------------------------------------------

def test_values_known_answer(main_config):
    values = read_values(CASES / "datasheet_values_hokan_mash.csv", main_config.rows)
    gain = values["ota_dc_gain"]
    assert [(value.value, value.where) for value in gain][:2] == [(68.0901, "tt_1v8_27c"),
                                                                  (63.945, "ss_1v7_105c")]
    assert len(values["int_phase_margin"]) == 8
    assert values["comparator_offset"][1].where == "tt_1v8_27c, 3sigma of 5 samples"
    assert values["comparator_offset"][1].value == pytest.approx(12.424413810669517)
    assert values["logic_bench"][0].netlist == "configured"
    assert [(value.value, value.where) for value in values["logic_setup"]] == [(77.5583, "tt_1v8_27c")]


def test_values_missing_file_fails(main_config, tmp_path):
    with pytest.raises(InputError, match="values.csv: no such file"):
        read_values(tmp_path / "values.csv", main_config.rows)


@pytest.mark.parametrize("line, message", [
    ("ota_dc_gain,tt_1v8_27c,sixty,dB,schematic", "not a number"),
    ("ota_dc_gain,tt_1v8_27c,68.1,dB", "5 are expected"),
    ("ota_dc_gain,tt_1v8_27c,68.1,mV,schematic", "is in 'mV'"),
    ("ota_gain,tt_1v8_27c,68.1,dB,schematic", "in no configuration"),
    ("ota_dc_gain,tt_1v8_27c,nan,dB,schematic", "not a finite"),
    ("ota_dc_gain,,68.1,dB,schematic", "has no corner"),
    ("ota_dc_gain,tt_1v8_27c,68.1,dB,drawn", "unknown netlist"),
])
def test_values_garbled_line_fails_with_its_number(main_config, tmp_path, line, message):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nota_dc_gain,ss_1v7_105c,63.9,dB,schematic\n"
                    + line + "\n")
    with pytest.raises(InputError, match=f":3: .*{message}"):
        read_values(path, main_config.rows)


def test_values_without_header_fails(main_config, tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("ota_dc_gain,ss_1v7_105c,63.9,dB,schematic\n")
    with pytest.raises(InputError, match=":1: the header"):
        read_values(path, main_config.rows)


def test_report_known_answer_and_missing_key(tmp_path):
    report, date = read_report(CASES / "datasheet_report_hokan_mash.json", "hokan_mash")
    assert report["verdict"] == "OPEN"
    assert len(date) == 10 and date[4] == "-"

    broken = dict(report)
    del broken["verdict"]
    path = tmp_path / "report.json"
    path.write_text(json.dumps(broken))
    with pytest.raises(InputError, match="no verdict"):
        read_report(path, "hokan_mash")
    with pytest.raises(InputError, match="not 'int1'"):
        read_report(CASES / "datasheet_report_hokan_mash.json", "int1")
    path.write_text("{\"name\": ")
    with pytest.raises(InputError):
        read_report(path, "hokan_mash")


def test_pending_known_answer():
    pending = read_pending(CASES / "datasheet_pending.txt")
    assert pending[0] == ("hokan_mash:spec:sndr_trimmed", "model_sndr is not built yet")
    assert pending_reason(pending, "hokan_mash", "sndr_trimmed") == "model_sndr is not built yet"
    flow = "the OpenROAD flow is not built yet"
    assert pending_reason(pending, "hokan_mash", "logic_hold") == flow
    assert pending_reason(pending, "int1", "sndr_trimmed") is None
    assert pending_reason(pending, "hokan_mash", "power") is None
    items = open_items(pending, ["hokan_mash", "int1"])
    assert [key for key, _ in items] == ["int1:lvs", "datasheet"]


def test_pending_key_without_reason_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("hokan_mash:spec:power\n")
    with pytest.raises(InputError, match="pending:1: a key with no reason"):
        read_pending(path)


# ----------------------------------------------------------------------------
# Model logs
# ----------------------------------------------------------------------------

def test_model_sndr_log_known_answer():
    figures = read_model_sndr(CASES / "datasheet_model_sndr_ss_1v7_105c.log")
    assert figures["g1"] == 0.500613
    assert figures["leak1_ppm"] == 507.51
    assert figures["noise2_uv"] == 152.21
    assert figures["sndr_code_15_db"] == 66.389
    assert figures["code"] == 2 and isinstance(figures["code"], int)
    assert figures["sndr_trim_db"] == figures["sndr_code_2_db"] == 72.149


def test_model_replay_log_known_answer():
    figures = read_log(CASES / "datasheet_model_replay.log", datasheet.REPLAY_NAMES)
    assert figures["err_pct_fs"] == 0.4752
    assert figures["v2_err_pct_fs"] == 1.5301
    assert figures["cm_max_mv"] == 2.374
    assert figures["leak2_ppm"] == -1.81


def test_log_ignores_other_lines():
    text = "noise_p1 stage1 total = 1e-5\nheader line\ng1 = 0.5\nleak1_ppm = 12\n"
    assert parse_figures(text, ("g1", "leak1_ppm"), "log") == {"g1": 0.5, "leak1_ppm": 12.0}


@pytest.mark.parametrize("text, message", [
    ("g1 = 0.5\n", "no leak1_ppm"),
    ("g1 = 0.5\nleak1_ppm = 12\ng1 = 0.6\n", "g1 is printed twice"),
    ("g1 = 0.5\nleak1_ppm = twelve\n", "leak1_ppm has no number"),
    ("g1 = 0.5\nleak1_ppm = inf\n", "leak1_ppm is not finite"),
])
def test_log_missing_repeated_or_garbled_name_fails(text, message):
    with pytest.raises(InputError, match=message):
        parse_figures(text, ("g1", "leak1_ppm"), "log")


def test_missing_log_fails(tmp_path):
    with pytest.raises(InputError, match="command.log: no such file"):
        read_log(tmp_path / "command.log", ("g1",))


def test_log_code_must_be_a_trim_code(tmp_path):
    path = tmp_path / "command.log"
    path.write_text((CASES / "datasheet_model_sndr_ss_1v7_105c.log").read_text()
                    .replace("code = 2", "code = 17"))
    with pytest.raises(InputError, match="not a trim code"):
        read_model_sndr(path)


# ----------------------------------------------------------------------------
# Sine record
# ----------------------------------------------------------------------------

def test_sine_with_spectrum_known_answer():
    record = read_sine(CASES / "datasheet_sine_spectrum.txt")
    assert record.date == "2026-12-22"
    assert record.netlist == "extracted int1"
    assert list(record.corners) == ["tt_1v8_27c", "ss_1v7_105c"]
    tt = record.corners["tt_1v8_27c"]
    assert tt["record_cycles"] == 4096 and tt["tone_bin"] == 3
    assert tt["hd2_dbc"] == -80.2 and tt["hd3_below_noise"] == 1
    assert tt["sndr_code_2_db"] == 70.51
    assert record.cpu_s["ss_1v7_105c"] == 5120.7
    assert record.spectrum("tt_1v8_27c")


def test_sine_without_spectrum_says_so():
    record = read_sine(CASES / "datasheet_sine_peaks.txt")
    assert record.corners["ss_1v7_105c"]["v1_peak_v"] == 0.5779
    assert not record.spectrum("tt_1v8_27c")
    text = " ".join(datasheet.sine_section(types.SimpleNamespace(sine=record)))
    assert "holds no spectrum yet" in text
    assert "300 cycles at tt_1v8_27c" in text


@pytest.mark.parametrize("change, message", [
    (("hd3_dbc=-78.55, ", ""), "part of a spectrum"),
    (("tt_1v8_27c cpu_s = 5000.1", "tt_1v8_27c cpu_s = soon"), "gives no CPU time"),
    (("tt_1v8_27c cpu_s = 5000.1", ""), "no CPU time for tt_1v8_27c"),
    (("cm2_mv=-1.504", "cm2_mv=-1.504 and 2 more"), "not name=number"),
    (("tone_bin=3", "tone_bin"), "not name=number"),
    (("Not a sign-off.", "Something else."), "unparsed line"),
    (("tt_1v8_27c cpu_s", "Command exited with non-zero status 1\ntt_1v8_27c cpu_s"),
     "a run of make sine failed"),
    (("# modulator_sine, whole", "# sine, whole"), "first header"),
])
def test_sine_garbled_record_fails(tmp_path, change, message):
    path = tmp_path / "sine.txt"
    path.write_text((CASES / "datasheet_sine_spectrum.txt").read_text().replace(*change, 1))
    with pytest.raises(InputError, match=message):
        record = read_sine(path)
        for corner in record.corners:
            record.spectrum(corner)


def test_sine_missing_fails(tmp_path):
    with pytest.raises(InputError, match="written by make sine"):
        read_sine(tmp_path / "sine.txt")


# ----------------------------------------------------------------------------
# Sources, ports and phases
# ----------------------------------------------------------------------------

def test_deck_cells_follow_includes_and_continuations():
    assert deck_cells(ROOT, CASES / "datasheet_deck.spice") == {"comparator", "ota_fc"}


def test_bench_sources_follow_the_decks(main_config):
    assert source_of(ROOT, main_config, "comp_decide") == "schematic"
    assert source_of(ROOT, main_config, "sw_ron") == "schematic"
    assert source_of(ROOT, main_config, "bias_start").startswith("extracted ota_fc")
    assert source_of(ROOT, main_config, "int_loop").startswith("extracted ota_fc and cmfb_sc")
    assert source_of(ROOT, main_config, "ota_dc") == ("extracted first integrator, "
                                                      "other blocks schematic")
    assert source_of(ROOT, main_config, "model_sndr").startswith("model, fitted")
    assert source_of(ROOT, main_config, "logic_bench") == "RTL"
    for bench in main_config.benches:
        assert source_of(ROOT, main_config, bench)


def test_ports_of_the_modulator_and_the_logic():
    assert subckt_ports(ROOT / "ip" / "modulator.spice", "modulator")[:3] == ["vinp", "vinn", "vcm"]
    ports = {port[3]: port for port in module_ports(ROOT / "rtl" / "mash_cancel.sv", "mash_cancel")}
    assert ports["y"] == ("output", 15, True, "y")
    assert ports["k"] == ("input", 4, False, "k")


def test_clock_phases_at_mid_edge():
    phases = datasheet.clock_phases(ROOT / "bench" / "modulator_dc.spice")
    assert phases["p1"]["high_ns"] == pytest.approx((0.0, 46.0), abs=1e-9)
    assert phases["p2d"]["high_ns"] == pytest.approx((50.0, 97.5), abs=1e-9)
    assert phases["p2"]["period_ns"] == pytest.approx(100.0)


# ----------------------------------------------------------------------------
# Judged rows
# ----------------------------------------------------------------------------

def fixture_run(config, values_case, report_case):
    values = read_values(CASES / values_case, config.rows)
    report, date = read_report(CASES / report_case, config.name)
    return Run(config, values, report, date, CASES)


def test_row_without_value_and_not_pending_fails(main_config):
    run = fixture_run(main_config, "datasheet_values_hokan_mash.csv",
                      "datasheet_report_hokan_mash.json")
    del run.values["power"]
    with pytest.raises(InputError, match="row power has no value"):
        judge(ROOT, run, [])


def test_report_and_values_must_agree(main_config):
    run = fixture_run(main_config, "datasheet_values_hokan_mash.csv",
                      "datasheet_report_hokan_mash.json")
    run.report["figures"]["spec.switch_ron"] = 465.428
    with pytest.raises(InputError, match="switch_ron"):
        judge(ROOT, run, read_pending(CASES / "datasheet_pending.txt"))


def test_judged_rows_known_answer(main_config):
    run = fixture_run(main_config, "datasheet_values_hokan_mash.csv",
                      "datasheet_report_hokan_mash.json")
    results = {result.row.name: result for result in
               judge(ROOT, run, read_pending(CASES / "datasheet_pending.txt"))}
    assert results["ota_dc_gain"].worst == (63.945, ("ss_1v7_105c",))
    assert results["comparator_offset"].worst[0] == pytest.approx(12.4244138)
    assert results["int1_offset"].worst == (-0.0275657, ("ff_1v9_m40c",))
    assert results["dc_error"].worst == (0.0625, ("tt_1v8_27c", "ff_1v9_m40c"))
    assert results["sndr_trimmed_stretch"].status == "unmet (stretch)"
    assert results["sndr_untrimmed"].status == "printed"
    assert results["logic_setup"].status == "met"
    assert results["sndr_trimmed"].pending == "model_sndr is not built yet"
    assert results["stage2_model_agreement"].status == "unmet"
    assert results["stage2_model_agreement"].worst[0] == 1.5301


# ----------------------------------------------------------------------------
# Whole datasheet
# ----------------------------------------------------------------------------

def signoff_tree(folder):
    """A sign-off folder of both configurations from the test cases."""
    for name in ("hokan_mash", "int1"):
        (folder / name / "spec").mkdir(parents=True)
        shutil.copy(CASES / f"datasheet_values_{name}.csv", folder / name / "spec" / "values.csv")
        shutil.copy(CASES / f"datasheet_report_{name}.json", folder / name / "report.json")
    for corner in CORNERS:
        for bench, case in (("model_sndr", f"datasheet_model_sndr_{corner}.log"),
                            ("model_replay", "datasheet_model_replay.log")):
            run = folder / "hokan_mash" / "spec" / bench / corner
            run.mkdir(parents=True)
            shutil.copy(CASES / case, run / "command.log")
    return folder


def png_facts(path):
    data = path.read_bytes()
    width, height = struct.unpack(">II", data[16:24])
    texts, index = [], 8
    while index < len(data):
        length, = struct.unpack(">I", data[index:index + 4])
        if data[index + 4:index + 8] == b"tEXt":
            texts.append(data[index + 8:index + 8 + length].decode("latin-1"))
        index += 12 + length
    return width, height, texts


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    base = tmp_path_factory.mktemp("datasheet")
    signoff = signoff_tree(base / "signoff")
    out = base / "doc"
    out.mkdir()
    (out / "int1_layout.png").write_bytes(b"")
    datasheet.make(ROOT, signoff, out, "make datasheet", CASES / "datasheet_sine_spectrum.txt")
    return out


def test_datasheet_sections_and_header(written):
    text = (written / "datasheet.md").read_text()
    assert text.startswith("<!-- generated by make datasheet from ")
    for title in ("1 Description", "2 Ports", "3 Operating conditions",
                  "4 Results over corners and mismatch", "5 Trim procedure", "6 Power",
                  "7 Transistor sine run", "8 Not met"):
        assert f"\n## {title}\n" in text
    assert "![int1 layout](int1_layout.png)" in text


def test_datasheet_figures(written):
    text = (written / "datasheet.md").read_text()
    assert "| `ota_dc_gain` " in text and "63.9 dB" in text
    assert "ss_1v7_105c, the corner of the least trimmed SNDR, with its trim code 2" in text
    assert "| `ss_1v7_105c` | 507.5 " in text
    assert "| SNDR at code 0 " in text and "70.1 dB" in text
    assert "schematic (`comp_decide`)" in text
    assert "| `sndr_trimmed_stretch` | >= 74 dB | 72.1 dB " in text
    assert "| `stage2_model_agreement` | hokan_mash    | <= 1 %FS | 1.53 %FS" in text
    assert re.search(r"\| unmet +\| not on the pending list \|", text)


def test_datasheet_plots(written):
    for name in ("spectrum.png", "sndr_code.png", "sndr_level.png"):
        width, height, texts = png_facts(written / name)
        assert (width, height) == (800, 450)
        assert any(text.startswith("Comment\0generated by make datasheet from ") for text in texts)


def test_missing_model_log_fails(tmp_path):
    signoff = signoff_tree(tmp_path / "signoff")
    (signoff / "hokan_mash" / "spec" / "model_sndr" / "ss_1v7_m40c" / "command.log").unlink()
    (tmp_path / "int1_layout.png").write_bytes(b"")
    with pytest.raises(InputError, match="ss_1v7_m40c/command.log: no such file"):
        datasheet.gather(ROOT, signoff, tmp_path, "make datasheet",
                         CASES / "datasheet_sine_spectrum.txt")


def test_log_that_disagrees_with_values_fails(tmp_path):
    signoff = signoff_tree(tmp_path / "signoff")
    log = signoff / "hokan_mash" / "spec" / "model_sndr" / "tt_1v8_27c" / "command.log"
    log.write_text(log.read_text().replace("sndr_trim_db = 72.920", "sndr_trim_db = 71.920"))
    (tmp_path / "int1_layout.png").write_bytes(b"")
    with pytest.raises(InputError, match="disagree|sndr_trim_db"):
        datasheet.gather(ROOT, signoff, tmp_path, "make datasheet",
                         CASES / "datasheet_sine_spectrum.txt")


def test_missing_values_fails_from_the_command(tmp_path, capsys):
    signoff = signoff_tree(tmp_path / "signoff")
    (signoff / "int1" / "spec" / "values.csv").unlink()
    status = datasheet.main(["--root", str(ROOT), "--signoff", str(signoff),
                             "--out", str(tmp_path)])
    assert status == 1
    assert "int1/spec/values.csv: no such file" in capsys.readouterr().err
