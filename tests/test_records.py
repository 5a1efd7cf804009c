"""The records made outside CI: crossings table, calibrated offset statistics and the whole-circuit records."""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "corners"))

import crossings  # noqa: E402
import offset_record  # noqa: E402
import records  # noqa: E402

CASES = ROOT / "tests" / "cases" / "records"


# offset statistics

def test_statistics_known_answer():
    mean, sigma, worst = offset_record.statistics([-30.0, 10.0, 50.0])
    assert mean == pytest.approx(10.0)
    assert sigma == pytest.approx(40.0)
    assert worst == 50.0


def test_worst_is_the_largest_magnitude_in_either_order():
    assert offset_record.statistics([-120.0, 80.0])[2] == -120.0
    assert offset_record.statistics([80.0, -120.0])[2] == -120.0
    assert offset_record.statistics([120.0, -80.0])[2] == 120.0
    assert offset_record.statistics([-80.0, 120.0])[2] == 120.0


def test_sigma_is_the_sample_sigma():
    values = [1.0, 2.0, 3.0, 4.0]
    assert offset_record.statistics(values)[1] == pytest.approx(math.sqrt(5.0 / 3.0))


def test_one_sample_has_no_sigma():
    with pytest.raises(ValueError):
        offset_record.statistics([100.0])


def test_figures_read_from_a_log():
    figures = offset_record.read_figures(CASES / "calibrate_run.log")
    assert figures["offset_signed_uv"] == pytest.approx(-57.8)
    assert figures["offset_uv"] == pytest.approx(57.8)
    assert figures["code"] == 33
    assert figures["done_us"] == pytest.approx(14.50012)


def test_a_log_without_the_offset_fails():
    with pytest.raises(ValueError, match="offset"):
        offset_record.read_figures(CASES / "calibrate_no_offset.log")


def test_a_missing_log_fails():
    with pytest.raises(FileNotFoundError):
        offset_record.read_figures(CASES / "no_such.log")


def test_margin_takes_the_larger_of_worst_and_three_sigma():
    figures = [{"offset_signed_uv": value, "offset_uv": abs(value), "code": 32, "done_us": 15.0}
               for value in (-200.0, 0.0, 0.0, 0.0)]
    text = offset_record.document({"tt": figures}, 4)
    mean, sigma, _ = offset_record.statistics([-200.0, 0.0, 0.0, 0.0])
    bound = abs(mean) + 3 * sigma
    assert bound > 200.0
    assert f"{250.0 - bound:.1f}" in text


# crossings table

def test_table_rows_in_order():
    rows = crossings.read_table(CASES / "table.md")
    assert [row["Where"] for row in rows] == ["ff_hot_low", "ss_passives_fast"]
    assert rows[0]["Worst"] == "61.08"
    assert rows[1]["Status"].startswith("missed")


def test_a_missed_row_is_counted():
    table = crossings.read_table(CASES / "table.md")
    text, failures = crossings.document([("Core", "trim", "ss_passives_fast", table, None)])
    assert "1 missed" in text
    assert failures == []


def test_a_row_not_measured_is_a_failure():
    table = crossings.read_table(CASES / "table.md") + [
        {"Row": "Gain", "Limit": "at least 19.7", "Worst": "", "Unit": "V/V", "Where": "",
         "Least": "", "Greatest": "", "Status": "not measured"}]
    text, failures = crossings.document([("Network", "transfer", "ff_hot_low", table, None)])
    assert failures == ["Gain (transfer at ff_hot_low)"]
    assert "1 not measured" in text


def test_a_run_without_figures_is_a_failure():
    text, failures = crossings.document([("Core", "loop", "ff_hot_low", None, "signoff sim exited 1")])
    assert failures == ["loop at ff_hot_low"]
    assert "not measured" in text


def test_a_garbled_table_fails():
    with pytest.raises(ValueError):
        crossings.read_table(CASES / "table_garbled.md")
    with pytest.raises(ValueError):
        crossings.read_table(CASES / "table_short_row.md")


# whole-circuit records

def pulse_results(with_reference=True):
    runs = {0: records.read_run(CASES / "pd_pulse_run.log", records.FIGURES["pd_pulse"])}
    rows = crossings.read_table(CASES / "pd_pulse_table.md")
    results = {("pd_pulse", "ss_cold"): (runs, rows, [])}
    if with_reference:
        reference = {0: records.read_run(CASES / "calibrate_ss_cold.log", records.FIGURES["calibrate"])}
        results[("calibrate", "ss_cold")] = (reference, [], [])
    return results


def test_run_figures_and_cpu_time():
    values, cpu = records.read_run(CASES / "pd_pulse_run.log", records.FIGURES["pd_pulse"])
    assert values["code_restart"] == 32
    assert values["bits_after_pulse"] == 6
    assert values["done_us"] == pytest.approx(18.5025)
    assert cpu == pytest.approx(164.776)


def test_a_run_that_did_not_finish_fails():
    with pytest.raises(ValueError, match="analysis time"):
        records.read_run(CASES / "pd_pulse_cut_short.log", records.FIGURES["pd_pulse"])


def test_a_run_without_a_figure_fails():
    with pytest.raises(ValueError, match="rstn_release_us"):
        records.read_run(CASES / "pd_pulse_run.log", records.FIGURES["slow_ramp"])


def test_pulse_row_beside_its_run_without_pulse():
    text, failures, missed = records.document(pulse_results(), 2)
    row = next(line for line in text.splitlines() if line.startswith("ss_cold"))
    assert row.split()[:13] == ["ss_cold", "nominal", "103", "32", "32", "6", "18.50", "31", "31",
                                "-46.2", "-51.0", "1.74", "2.7"]
    assert failures == []
    assert missed == ["pd_pulse at ss_cold: DONE after the start of a 1 us ramp with a 300 ns PD pulse in bit 5 missed"]


def test_a_pulse_without_its_calibrate_run_says_so():
    text, _, _ = records.document(pulse_results(with_reference=False), 2)
    row = next(line for line in text.splitlines() if line.startswith("ss_cold"))
    assert "not run" in row


def test_an_unreadable_run_is_a_failure():
    results = {("slow_ramp", "ff_hot"): ({}, [], ["slow_ramp at ff_hot, sample 0: no rstn_release_us"])}
    _, failures, _ = records.document(results, 2)
    assert failures == ["slow_ramp at ff_hot, sample 0: no rstn_release_us"]


def test_the_page_says_it_is_generated():
    text, _, _ = records.document(pulse_results(), 2)
    assert text.startswith(".. Generated by corners/records.py")
