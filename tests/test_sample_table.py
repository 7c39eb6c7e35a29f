# ============================================================================
# test_sample_table.py  -  per-sample figures of a mismatch run
# ============================================================================

import pytest

from wurl_ramp import sample_table
from wurl_ramp.measure import MeasureError


def write_sample(run, number, text, log="command.log"):
    folder = run / "spec" / "model" / f"tt_sample_{number}"
    folder.mkdir(parents=True)
    (folder / log).write_text(text)


def test_table_lists_every_sample_and_its_worst(tmp_path):
    write_sample(tmp_path, 1, "trim_error_k = 0.40\nota_offset_mv = 0.3\n")
    write_sample(tmp_path, 2, "trim_error_k = 0.80\nota_offset_mv = -0.5\n", log="run.log")
    write_sample(tmp_path, 3, "trim_error_k = 0.60\nota_offset_mv = 0.1\n")
    lines, failed = sample_table.table(tmp_path, "model", "tt", ["trim_error_k", "ota_offset_mv"])
    assert failed == 0
    assert "trim_error_k: 3 of 3 samples, worst 0.8, mean 0.6" in "\n".join(lines)
    assert "ota_offset_mv: 3 of 3 samples, worst -0.5" in "\n".join(lines)


def test_worst_is_picked_in_either_order(tmp_path):
    assert sample_table.summary([0.2, -0.9, 0.5])[1] == -0.9
    assert sample_table.summary([0.5, -0.9, 0.2])[1] == -0.9
    assert sample_table.summary([-0.2, 0.9])[1] == 0.9


def test_sample_without_figures_fails_and_stays_in(tmp_path):
    write_sample(tmp_path, 1, "trim_error_k = 0.40\n")
    write_sample(tmp_path, 2, "Error: Transient op failed, timestep too small\n")
    write_sample(tmp_path, 3, "trim_error_k = nan\n")
    lines, failed = sample_table.table(tmp_path, "model", "tt", ["trim_error_k"])
    assert failed == 2
    text = "\n".join(lines)
    assert "FAILED: no trim_error_k (Error: Transient op failed" in text
    assert "trim_error_k: 1 of 3 samples" in text


def test_gap_in_numbering_or_no_samples_fails(tmp_path):
    with pytest.raises(MeasureError):
        sample_table.sample_folders(tmp_path, "model", "tt")
    write_sample(tmp_path, 1, "trim_error_k = 0.4\n")
    write_sample(tmp_path, 3, "trim_error_k = 0.4\n")
    with pytest.raises(MeasureError):
        sample_table.sample_folders(tmp_path, "model", "tt")
