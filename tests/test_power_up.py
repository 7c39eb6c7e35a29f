# ============================================================================
# test_power_up.py  -  raw file reader and conversion finder
# ============================================================================

import numpy as np
import pytest

from wurl_ramp.measure import MeasureError
from wurl_ramp.power_up import conversions, read_raw, reset_timing

VDDD = 1.2
STEP = 1e-9


def write_raw(path, vectors, flags="real", points=None, cut=0):
    names = list(vectors)
    table = np.column_stack([vectors[name] for name in names]).astype("<f8")
    header = [
        "Title: test",
        "Plotname: Transient Analysis",
        f"Flags: {flags}",
        f"No. Variables: {len(names)}",
        f"No. Points: {points if points is not None else len(table)}",
        "Variables:",
    ] + [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    body = table.tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body[:len(body) - cut])


def pulse(time, start, stop):
    return np.where((time >= start) & (time < stop), VDDD, 0.0)


def waves(count=40, trip_cycles=37.3, early=False):
    """rst_n at 1 us, two conversions released on clock edges, 64 MHz clock."""
    period = 1 / 64e6
    time = np.arange(0, 4e-6, STEP / 4)
    clock = np.where((time % period) < period / 2, VDDD, 0.0)
    edges = [1.6e-6, 2.8e-6]
    ramp_rst = np.full(time.shape, VDDD)
    cmp = np.zeros(time.shape)
    done = np.zeros(time.shape)
    level = np.zeros(time.shape)
    for edge in edges:
        release = np.ceil(edge / period) * period
        trip = release + trip_cycles * period
        finish = trip + 3 * period
        ramp_rst[(time >= release) & (time < finish)] = 0
        cmp[(time >= (release - 10 * period if early else trip)) & (time < finish + period)] = VDDD
        done[(time >= finish) & (time < finish + 0.5e-6)] = VDDD
        level[time >= finish] = count
    return {
        "time": time,
        "v(vdda)": np.minimum(time / 0.5e-6, 1.0) * 3.3,
        "v(vddd)": np.full(time.shape, VDDD),
        "v(rst_n)": np.where(time >= 1e-6, VDDD, 0.0),
        "v(done)": done,
        "v(overflow)": np.zeros(time.shape),
        "v(early_trip)": np.where(done > 0, VDDD, 0.0) if early else np.zeros(time.shape),
        "v(xmacro.ramp_rst_x)": ramp_rst,
        "v(xmacro.clk_i)": clock,
        "v(xmacro.cmp_i)": cmp,
        "count_level": level,
    }


def test_raw_file_round_trip(tmp_path):
    vectors = {"time": np.array([0.0, 1e-9, 2e-9]), "v(a)": np.array([0.0, 0.5, 1.2])}
    write_raw(tmp_path / "a.raw", vectors)
    read = read_raw(tmp_path / "a.raw")
    assert list(read) == ["time", "v(a)"]
    assert np.array_equal(read["v(a)"], vectors["v(a)"])


@pytest.mark.parametrize("fault", ["short", "complex", "points"])
def test_garbled_raw_file_fails(tmp_path, fault):
    vectors = {"time": np.array([0.0, 1e-9]), "v(a)": np.array([0.0, 1.0])}
    if fault == "short":
        write_raw(tmp_path / "a.raw", vectors, cut=8)
    elif fault == "complex":
        write_raw(tmp_path / "a.raw", vectors, flags="complex")
    else:
        write_raw(tmp_path / "a.raw", vectors, points=3)
    with pytest.raises(MeasureError):
        read_raw(tmp_path / "a.raw")


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_raw(tmp_path / "none.raw")


def test_counts_against_trip_time():
    wave = waves(count=39, trip_cycles=37.3)
    found, running = conversions(wave["time"], wave, 1e-6)
    assert not running
    assert len(found) == 2
    for conversion in found:
        assert conversion.expected == 39
        assert conversion.count == 39
        assert conversion.good
        assert conversion.trip_s - conversion.release_s == pytest.approx(37.3 / 64e6, abs=2e-10)


def test_count_two_off_is_bad():
    wave = waves(count=41, trip_cycles=37.3)
    found, _ = conversions(wave["time"], wave, 1e-6)
    assert [conversion.error_lsb for conversion in found] == [2, 2]
    assert not any(conversion.good for conversion in found)


def test_early_trip_is_bad():
    wave = waves(count=0, early=True)
    found, _ = conversions(wave["time"], wave, 1e-6)
    assert all(conversion.early_trip and not conversion.good for conversion in found)


def test_conversion_cut_by_the_end_of_the_run():
    wave = waves()
    keep = wave["time"] < 2.9e-6
    wave = {name: value[keep] for name, value in wave.items()}
    found, running = conversions(wave["time"], wave, 1e-6)
    assert len(found) == 1 and running


def test_count_level_between_counts_fails():
    wave = waves()
    wave["count_level"] = wave["count_level"] + 0.5
    with pytest.raises(MeasureError):
        conversions(wave["time"], wave, 1e-6)


def test_reset_release_after_the_supplies():
    wave = waves()
    release, lead = reset_timing(wave["time"], wave)
    assert release == pytest.approx(1e-6, abs=STEP)
    assert lead == pytest.approx(1e-6 - 0.5e-6 * 3.0 / 3.3, abs=STEP)


def test_done_while_reset_fails():
    wave = waves()
    wave["v(done)"] = wave["v(done)"] + pulse(wave["time"], 0.3e-6, 0.4e-6)
    with pytest.raises(MeasureError):
        reset_timing(wave["time"], wave)
