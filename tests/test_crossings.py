# Crossings record tests
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import crossings  # noqa: E402

CASE = Path(__file__).parent / "cases/crossings/deskew_ss_cold"


# printed figures
def test_printed_figures_are_read_with_their_values():
    figures = crossings.printed_figures(CASE, "deskew", "ss_cold")
    assert figures["range_ps"] == pytest.approx(1300.5)
    assert figures["min_step_ps"] == pytest.approx(-0.125)
    assert figures["ramp_added_edges"] == 2
    assert figures["probe_in"] == pytest.approx(4.3642e-9)


def test_garbled_and_prose_lines_are_not_figures():
    figures = crossings.printed_figures(CASE, "deskew", "ss_cold")
    assert "garbled_ps" not in figures and "not_a_number" not in figures
    assert "deskew" not in figures and len(figures) == 6


def test_missing_log_gives_none(tmp_path):
    assert crossings.printed_figures(tmp_path, "deskew", "ss_cold") is None


# rows as signoff judged them
def test_rows_keep_signoff_status_in_order():
    rows = crossings.row_status(CASE)
    assert rows[0] == ("per-bit clock delay range", "at least 600", "1300.5", "ps", "met on the schematic")
    assert rows[1][2] == "-0.125" and rows[1][4] == "missed on the schematic"


def test_missing_table_gives_no_rows(tmp_path):
    assert crossings.row_status(tmp_path) == []


# the record
def fake_results(tmp_path, missing=()):
    results = {}
    for bench in crossings.BENCHES:
        for name, *_ in crossings.CROSSINGS:
            out = tmp_path / f"{bench}_{name}"
            if bench == "deskew" and name == "ss_cold":
                shutil.copytree(CASE, out)
            code = 1 if (bench, name) in missing else 0
            results[(bench, name)] = (code, out)
    return results


def test_record_shows_figures_misses_and_missing_runs(tmp_path):
    results = fake_results(tmp_path, missing=[("deskew", "ff_hot")])
    path = tmp_path / "crossings.md"
    crossings.record(tmp_path, results, "abc1234", "2026-12-20 12:00 UTC", path)
    text = path.read_text()
    print(text[:400])
    assert "commit abc1234" in text
    line = next(row for row in text.splitlines() if row.startswith("| smallest delay step"))
    cells = [cell.strip() for cell in line.strip("|").split("|")]
    assert cells[2] == "-0.125 (missed)" and cells[3] == "none"
    line = next(row for row in text.splitlines() if row.startswith("| min_step_ps"))
    assert "| -0.125 | none |" in line
    assert "Runs that exited non-zero: ff_hot (exit 1)." in text
    assert text.count("Runs that exited non-zero: none.") == len(crossings.BENCHES) - 1


def test_command_log_is_read_when_there_is_no_run_log(tmp_path):
    folder = tmp_path / "spec/model/ss_cold"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("lane: model at CTLE code 7\nxtalk_penalty_pct = 15.5\n")
    assert crossings.printed_figures(tmp_path, "model", "ss_cold") == {"xtalk_penalty_pct": 15.5}


def test_failure_reason_is_the_line_that_says_why(tmp_path):
    (tmp_path / "model_ff_hot.log").write_text("model ff_hot: the command of bench model exited with 1: lane: model: "
                                               "trim window 0: decisions never changed\nNot a sign-off.\n")
    reason = crossings.failure_reason(tmp_path, "model", "ff_hot")
    assert reason.startswith("model ff_hot: the command of bench model exited with 1") and "trim window 0" in reason
    assert crossings.failure_reason(tmp_path, "model", "ss_cold") == "no output"


def test_missed_row_is_a_reason(tmp_path):
    (tmp_path / "match_ss_cold.log").write_text("match ss_cold: return_loss_db=-8.5595\n"
                                                "row return_loss, missed on the schematic: -8.559501 dB (at most -10)\n")
    assert crossings.failure_reason(tmp_path, "match", "ss_cold").startswith("row return_loss, missed")


def test_figures_line_with_error_in_a_name_is_not_the_reason(tmp_path):
    (tmp_path / "lane_ff.log").write_text("lane ff: bit_errors=0, model_height_error_pct=28.7\n"
                                          "row model_height_error, missed on the schematic: 28.7 % (at most 20)\n")
    assert crossings.failure_reason(tmp_path, "lane", "ff").startswith("row model_height_error, missed")


def test_record_names_a_case_run_again(tmp_path):
    results = fake_results(tmp_path)
    path = tmp_path / "crossings.md"
    crossings.record(tmp_path, results, "abc1234", "2026-12-20 12:00 UTC", path,
                     reruns=[["lane", "fs_hot", 0, "def5678", "2026-12-20 14:00 UTC"]])
    text = path.read_text()
    assert "commit abc1234." in text
    assert "lane at fs_hot ran again on its own, started 2026-12-20 14:00 UTC on commit def5678 (exit 0)" in text
    crossings.record(tmp_path, results, "abc1234", "2026-12-20 12:00 UTC", path)
    assert "ran again" not in path.read_text()


def test_a_measure_that_found_nothing_is_a_reason(tmp_path):
    (tmp_path / "clock_ss_passives_low.log").write_text(
        "clock ss_passives_low: the measure first_rise found nothing, and other figures rest on it; see run.log\n"
        "Not a sign-off.\n")
    assert "first_rise found nothing" in crossings.failure_reason(tmp_path, "clock", "ss_passives_low")
