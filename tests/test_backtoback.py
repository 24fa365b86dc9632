import datetime

import pytest

from benches import backtoback, record
from kilnread.spice import SimulationError

SINGLE = {"single_dark": (16,), "single_lit": (131,)}
NOW = datetime.datetime(2026, 12, 22, 12, 0, tzinfo=datetime.timezone.utc)


def codes(pair_dark=(16, 16), pair_lit=(131, 131), restart_lit=(131,)):
    return SINGLE | {"pair_dark": pair_dark, "pair_lit": pair_lit, "restart_lit": restart_lit}


def test_differences_against_the_single_conversion_of_the_same_input():
    found = backtoback.differences(codes(pair_dark=(16, 18), pair_lit=(131, 129), restart_lit=(134,)))
    assert found == {"pair_dark1": 0, "pair_dark2": 2, "pair_lit1": 0, "pair_lit2": -2, "restart_lit": 3}


@pytest.mark.parametrize("first, second", [(-3, 2), (2, -3)])
def test_worst_keeps_the_largest_magnitude_in_either_order(first, second):
    assert backtoback.worst({"a": first, "b": second}) == -3


def test_worst_of_nothing_is_an_error():
    with pytest.raises(ValueError):
        backtoback.worst({})


def write_log(folder, text):
    log = folder / "spec" / "backtoback" / "ss_hot" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)


@pytest.mark.parametrize("worst, holds", [(1, True), (-1, True), (2, False), (-2, False)])
def test_record_judges_the_worst_difference(tmp_path, worst, holds):
    write_log(tmp_path, f"single_dark1_code = 16\nworst_diff_codes = {worst}\n")
    text, held = record.record("backtoback", "ss_hot", tmp_path, NOW)
    assert held is holds
    assert f"so the check {'holds' if holds else 'fails'}" in text
    assert "2026-12-22 12:00 UTC" in text


def test_record_names_the_extracted_cells_of_its_run(tmp_path):
    write_log(tmp_path, "worst_diff_codes = 0\n")
    for cell in ("kr_ramp", "kr_core"):
        (tmp_path / "cells" / cell).mkdir(parents=True)
    text, _ = record.record("backtoback", "ss_hot", tmp_path, NOW)
    assert "with kr_core, kr_ramp simulated from their extraction and every other cell from its schematic" in text


def test_record_of_a_run_without_extractions_says_so(tmp_path):
    write_log(tmp_path, "worst_diff_codes = 0\n")
    text, _ = record.record("backtoback", "ss_hot", tmp_path, NOW)
    assert "with every cell simulated from its schematic" in text


def test_record_without_a_log_fails(tmp_path):
    with pytest.raises(SimulationError):
        record.record("backtoback", "ss_hot", tmp_path, NOW)


def test_record_without_its_figure_fails(tmp_path):
    write_log(tmp_path, "single_dark1_code = 16\n")
    with pytest.raises(SimulationError):
        record.record("backtoback", "ss_hot", tmp_path, NOW)


def test_record_of_a_garbled_log_fails(tmp_path):
    write_log(tmp_path, "worst_diff_codes = one\n")
    with pytest.raises(SimulationError):
        record.record("backtoback", "ss_hot", tmp_path, NOW)
