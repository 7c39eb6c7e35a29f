# ============================================================================
# test_spice_run.py  -  run-log figures and command-bench decks
# ============================================================================

from pathlib import Path

import pytest

from wurl_ramp import spice_run
from wurl_ramp.measure import MeasureError


def test_figures_of_a_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: test\ncount = 686\ntime_us = 16.8\n")
    assert spice_run.log_figures(log, ["count", "time_us"]) == {"count": 686.0, "time_us": 16.8}


def test_missing_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("count = 686\n")
    with pytest.raises(MeasureError):
        spice_run.log_figures(log, ["count", "time_us"])


def test_log_with_an_error_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("count = 686\nError: no such vector t_trip\n")
    with pytest.raises(MeasureError):
        spice_run.log_figures(log, ["count"])


def test_garbled_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("count = 6x6\n")
    with pytest.raises(MeasureError):
        spice_run.log_figures(log, ["count"])


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError):
        spice_run.log_figures(tmp_path / "run.log", ["count"])


def test_run_folder_must_be_named(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError):
        spice_run.run_folder()


def test_conversion_deck_sets_code_and_temperature(tmp_path):
    root = Path(__file__).resolve().parent.parent
    vvp = root / "build" / "rtl" / "wurl_ramp_seq.vvp"
    if not vvp.is_file():
        pytest.fail(f"{vvp} is missing: run make rtl")
    deck = spice_run.conversion_deck(root, "header.spice", "cells.spice", tmp_path, 7, -40)
    assert ".param code = 7\n" in deck
    assert ".control\noption temp = -40\n" in deck
