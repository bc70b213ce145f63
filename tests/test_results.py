# ------------------------------------------------------------------------------
# test_results.py  README and datasheet tables from a small report
# ------------------------------------------------------------------------------
import os
import shutil
from pathlib import Path

import pytest

from minga import results

CASE = Path(__file__).resolve().parent / "cases" / "results"
CONFIG = "tests/cases/results/config.toml"


def run_folder(spec, bench, corner, seconds, extracted):
    folder = spec / bench / corner
    folder.mkdir(parents=True)
    marker = "* minga_vga, extracted by the project\n" if extracted else "* minga_bias\n"
    for name, text in (("run.sp", "title\n"), ("cells.spice", marker), ("run.log", "")):
        (folder / name).write_text(text)
    os.utime(folder / "run.sp", (1000.0, 1000.0))
    for name in ("cells.spice", "run.log"):
        os.utime(folder / name, (1000.0 + seconds, 1000.0 + seconds))


@pytest.fixture
def report(tmp_path):
    shutil.copy(CASE / "report.json", tmp_path)
    shutil.copytree(CASE / "spec", tmp_path / "spec")
    run_folder(tmp_path / "spec", "bench_ac", "tt", 5, True)
    run_folder(tmp_path / "spec", "bench_ac", "ss", 7, True)
    run_folder(tmp_path / "spec", "bench_tran", "tt", 100, False)
    return tmp_path


def test_locked_rows_first_with_bench_and_netlist(report):
    text = results.tables(report, CONFIG)
    locked = text[text.index("The locked rows come first.") + 4:]
    assert locked[0] == ("| gain | bench_ac | extracted core | 35.2 | 31.5 to 35.2 | met | "
                         "31.5 dB (at least 30) at ss |")
    assert locked[1].startswith("| gain_900 | bench_ac | extracted core |")
    assert locked[1].endswith("| missed | 31.5 dB (at least 40) at ss (stretch) |")


def test_project_rows_keep_the_count_outside(report):
    text = results.tables(report, CONFIG)
    row = next(line for line in text if line.startswith("| swing |"))
    assert row == "| swing | bench_tran | schematic | 12.0 | 12.0 to 24.0 | missed | 24 mV (at most 20) at ss, 1 outside |"


def test_bench_seconds_from_file_times(report):
    text = results.tables(report, CONFIG)
    assert "| bench_ac | extracted core | 2 | 12 |" in text
    assert "| bench_tran | schematic | 1 | 100 |" in text
    assert "| all | | 3 | 112 |" in text


def test_row_missing_from_report_is_refused(report):
    (report / "report.json").write_text('{"checks": {"spec": {"items": [], "notes": []}}}')
    with pytest.raises(SystemExit, match="not in the report"):
        results.tables(report, CONFIG)


def test_bench_without_runs_is_refused(report):
    (report / "spec" / "bench_empty").mkdir()
    with pytest.raises(SystemExit, match="no run folders"):
        results.tables(report, CONFIG)


def test_listed_miss_reads_open(report):
    data = (report / "report.json").read_text().replace(
        '"status": "fail", "text": "24 mV', '"status": "fail", "pending": "reason", "text": "24 mV')
    (report / "report.json").write_text(data)
    row = next(line for line in results.tables(report, CONFIG) if line.startswith("| swing |"))
    assert "| open, listed |" in row


# ---- Datasheet table ---------------------------------------------------------

SHEET = """\
The rows of the specification are listed below.

========  ====  ====  ====  =====  ====  ============  ========  ==============  ===============
Row       Min   Typ   Max   Limit  Unit  Conditions    Bench     Netlist         State
========  ====  ====  ====  =====  ====  ============  ========  ==============  ===============
gain      31.5  35.2  35.2  ≥ 30   dB    every corner  bench_ac  extracted core  met
gain_900                    ≥ 40   dB    every corner  bench_ac  extracted core  missed, stretch
========  ====  ====  ====  =====  ====  ============  ========  ==============  ===============

The project holds the further rows below.

========  ====  ====  ====  =====  ====  =========================  ==========  =========  ======
Row       Min   Typ   Max   Limit  Unit  Conditions                 Bench       Netlist    State
========  ====  ====  ====  =====  ====  =========================  ==========  =========  ======
swing     12.0  12.0  24.0  ≤ 20   mV    every corner               bench_tran  schematic  missed
swing_mc  9.5         17.0  ≤ 20   mV    3 samples at tt, vdd 1.62  bench_tran  schematic  met
========  ====  ====  ====  =====  ====  =========================  ==========  =========  ======"""


def test_datasheet_table(report):
    assert "\n".join(results.characteristics(report, CONFIG)) == SHEET


def test_datasheet_without_spec_check_is_refused(report):
    (report / "report.json").write_text('{"checks": {"drc": {"items": []}}}')
    with pytest.raises(SystemExit, match="no spec check"):
        results.characteristics(report, CONFIG)


def test_datasheet_without_report_is_refused(report):
    (report / "report.json").unlink()
    with pytest.raises(SystemExit, match="no report"):
        results.characteristics(report, CONFIG)


def test_datasheet_block_is_replaced_between_markers(tmp_path):
    sheet = tmp_path / "datasheet.rst"
    sheet.write_text("Title\n\n.. results.py: begin\nold\n.. results.py: end\n\nAfter\n")
    results.rewrite(sheet, results.SHEET_BEGIN, results.SHEET_END, ["", "new", ""])
    assert sheet.read_text() == ("Title\n\n.. results.py: begin\n\nnew\n\n"
                                 ".. results.py: end\n\nAfter\n")


def test_datasheet_without_markers_is_refused(tmp_path):
    sheet = tmp_path / "datasheet.rst"
    sheet.write_text("Title\n")
    with pytest.raises(SystemExit, match="one block"):
        results.rewrite(sheet, results.SHEET_BEGIN, results.SHEET_END, ["new"])


# ---- Model agreement ---------------------------------------------------------

MODEL_FIGURES = {"amp_model_8mv_mvpp": 196.5, "amp_transistor_8mv_mvpp": 195.1,
                 "amp_model_200mv_mvpp": 196.5, "amp_transistor_200mv_mvpp": 197.7,
                 "amp_err_db": 0.0629, "acquire_model_8mv_ns": 204.9,
                 "acquire_transistor_8mv_ns": 310.3, "cpu_model_s": 1.86, "cpu_transistor_s": 136.8}


def command_folder(spec, corner, figures, seconds=300):
    folder = spec / "model_agreement" / corner
    (folder / "transistor_8mv").mkdir(parents=True)
    (folder / "header.spice").write_text("* header\n")
    (folder / "cells.spice").write_text("* minga_vga, extracted by the project\n")
    (folder / "command.log").write_text("# vga_slope = 0.041\n" + "".join(
        f"{name} = {value}\n" for name, value in figures.items()))
    (folder / "transistor_8mv" / "acquire.dat").write_text("")
    os.utime(folder / "header.spice", (1000.0, 1000.0))
    for path in (folder / "cells.spice", folder / "command.log"):
        os.utime(path, (1000.0 + 10, 1000.0 + 10))
    os.utime(folder / "transistor_8mv" / "acquire.dat", (1000.0 + seconds, 1000.0 + seconds))


def test_model_table_in_corner_order(report):
    command_folder(report / "spec", "ss_hot", dict(MODEL_FIGURES, amp_err_db=0.593))
    command_folder(report / "spec", "tt", MODEL_FIGURES)
    text = results.model_agreement(report)
    rows = [line for line in text if line.startswith(("tt ", "ss_hot "))]
    assert rows[0].startswith("tt ") and rows[1].startswith("ss_hot ")
    assert rows[0].split()[1:6] == ["196.5", "195.1", "196.5", "197.7", "0.0629"]
    assert rows[1].split()[5] == "0.593"


def test_command_bench_seconds_reach_its_subfolders(report):
    command_folder(report / "spec", "tt", MODEL_FIGURES, seconds=300)
    assert results.bench_runs(report / "spec")["model_agreement"]["seconds"] == pytest.approx(300)


def test_model_table_missing_figure_is_refused(report):
    figures = dict(MODEL_FIGURES)
    del figures["amp_err_db"]
    command_folder(report / "spec", "tt", figures)
    with pytest.raises(SystemExit):
        results.model_agreement(report)


def test_model_table_without_runs_is_refused(report):
    with pytest.raises(SystemExit):
        results.model_agreement(report)
