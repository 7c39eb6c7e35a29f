# ============================================================================
# test_afe_model.py  -  Verilog-A model against the conversion equation
# ============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from wurl_ramp import afe_model, agreement, model, trim
from wurl_ramp.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
SWEEP_C = tuple(range(-40, 126, 5))
COMPARATOR_C = (-40, 0, 40, 85, 125)
SWING_V = tuple(step / 10 for step in range(10))
TAU_S = 40e-9
WIDTH_V = 1e-3

# The Verilog-A ramp must agree with the equation to within 1 ns, 0.064 LSB.
# The comparator's tanh and lag meet the equation's delays at codes 0 and 31
# and differ from its straight line in C by a few tenths of a ns between them.
TOLERANCE_S = 1e-9


def slope(blocks, code, temp_c):
    """Ramp slope as it crosses the threshold."""
    level = model.vbe(blocks, temp_c) + model.comparator_offset(blocks, temp_c)
    local = np.interp(level, blocks.swing_v, model.swing_cap(blocks, temp_c))
    excess = local - np.interp(model.HOLD_LEVEL_V, blocks.swing_v, blocks.swing_cap_f)
    return model.ramp_current(blocks, temp_c) / (blocks.cap_f[code] + excess)


def hand_blocks():
    """0.5 uA and 0.65 V at 25 C, 8 pF plus 0.1 pF a code, 10 fF more at 0 V
    falling 33 fF/V through the swing and rising 0.1 fF/K from 27 C with a
    little curvature, 0.2 mV offset rising 1 uV/K, and the delays
    of a 40 ns lag after a 1 mV tanh at the slopes of codes 0 and 31."""
    figures = dict(
        sweep_c=SWEEP_C,
        ramp_current_a=tuple(0.5e-6 * (temp + trim.KELVIN) / (25 + trim.KELVIN) for temp in SWEEP_C),
        vbe_v=tuple(0.65 - 2e-3 * (temp - 25) - 1e-6 * (temp - 25) ** 2 for temp in SWEEP_C),
        cap_f=tuple(8e-12 + 0.1e-12 * code for code in model.CODES),
        swing_v=SWING_V,
        swing_cap_f=tuple(9.6e-12 + 10e-15 * (0.3 - level) / 0.3 for level in SWING_V),
        swing_temp_cap_f=tuple(tuple(9.6e-12 + 10e-15 * (0.3 - level) / 0.3 + 0.1e-15 * (temp - 27) + 2e-18 * (temp - 27) ** 2
                                     for level in SWING_V) for temp in COMPARATOR_C),
        comparator_c=COMPARATOR_C,
        offset_v=tuple(0.2e-3 + 1e-6 * (temp - 25) for temp in COMPARATOR_C),
        delay_low_s=(30e-9,) * 5,
        delay_high_s=(30e-9,) * 5,
    )
    draft = model.Blocks(**figures)
    low, high = [], []
    for temp in COMPARATOR_C:
        low.append(TAU_S * afe_model.lag_delay(WIDTH_V / (slope(draft, 0, temp) * TAU_S)))
        high.append(TAU_S * afe_model.lag_delay(WIDTH_V / (slope(draft, 31, temp) * TAU_S)))
    figures.update(delay_low_s=tuple(low), delay_high_s=tuple(high))
    return model.Blocks(**figures)


# ----------------------------------------------------------------------------
# Comparator lag
# ----------------------------------------------------------------------------

def test_step_through_the_lag_takes_ln2():
    assert afe_model.lag_delay(1e-2) == pytest.approx(math.log(2), rel=1e-4)
    assert afe_model.lag_delay(50) == pytest.approx(1.0, abs=1e-3)


def test_lag_fit_recovers_tau_and_width():
    fast, slow = 0.09e6, 0.05e6
    low = TAU_S * afe_model.lag_delay(WIDTH_V / (fast * TAU_S))
    high = TAU_S * afe_model.lag_delay(WIDTH_V / (slow * TAU_S))
    tau, width = afe_model.comparator_lag(low, fast, high, slow)
    assert tau == pytest.approx(TAU_S, rel=1e-3)
    assert width == pytest.approx(WIDTH_V, rel=1e-2)


def test_lag_fit_takes_the_slopes_in_either_order():
    fast, slow = 0.09e6, 0.05e6
    low = TAU_S * afe_model.lag_delay(WIDTH_V / (fast * TAU_S))
    high = TAU_S * afe_model.lag_delay(WIDTH_V / (slow * TAU_S))
    assert afe_model.comparator_lag(high, slow, low, fast) == pytest.approx(afe_model.comparator_lag(low, fast, high, slow))


def test_equal_slopes_give_the_narrowest_width():
    tau, width = afe_model.comparator_lag(30e-9, 0.05e6, 30e-9, 0.05e6)
    assert tau == pytest.approx(30e-9 / afe_model.lag_delay(afe_model.SPREAD_MIN), rel=1e-6)
    assert width == pytest.approx(afe_model.SPREAD_MIN * 0.05e6 * tau)


def test_lag_fit_refuses_a_bad_delay():
    with pytest.raises(MeasureError):
        afe_model.comparator_lag(0.0, 0.09e6, 32e-9, 0.05e6)
    with pytest.raises(MeasureError):
        afe_model.comparator_lag(30e-9, -0.09e6, 32e-9, 0.05e6)


# ----------------------------------------------------------------------------
# Fit of the coefficients
# ----------------------------------------------------------------------------

def test_fit_by_hand():
    parameters = afe_model.fit(hand_blocks())
    assert parameters["cap0"] == pytest.approx(8e-12)
    for bit in range(afe_model.BITS):
        assert parameters[f"cap_bit{bit}"] == pytest.approx(0.1e-12 * 2 ** bit)
    assert afe_model.ramp_current(parameters, 25) == pytest.approx(0.5e-6, rel=1e-9)
    assert afe_model.threshold(parameters, 25) == pytest.approx(0.6502, rel=1e-6)
    assert afe_model.comparator_law(parameters, "tau", 85) == pytest.approx(TAU_S, rel=1e-3)
    assert afe_model.comparator_law(parameters, "width", -40) == pytest.approx(WIDTH_V, rel=1e-2)


def test_unknown_code_is_refused():
    parameters = afe_model.fit(hand_blocks())
    with pytest.raises(MeasureError):
        afe_model.instances_deck(parameters, [afe_model.Point(32, 25)], 27, 1.2, 3.3)


# ----------------------------------------------------------------------------
# Verilog-A model in ngspice against the equation
# ----------------------------------------------------------------------------

def test_model_matches_the_equation(tmp_path):
    blocks = hand_blocks()
    parameters = afe_model.fit(blocks)
    points = [afe_model.Point(code, temp) for temp in (-40, 25, 125) for code in (0, 16, 31)]
    times = afe_model.simulate(tmp_path, parameters, points, 27, 1.2, 3.3, ROOT)
    for point in points:
        assert times[point] == pytest.approx(model.ramp_time(blocks, point.code, point.temp_c), abs=TOLERANCE_S), point


def test_model_counts_match_the_equation(tmp_path):
    blocks = hand_blocks()
    points = [afe_model.Point(16, temp) for temp in (-40, 25, 125)]
    times = afe_model.simulate(tmp_path, afe_model.fit(blocks), points, 27, 1.2, 3.3, ROOT)
    for point in points:
        assert abs(afe_model.count(times[point]) - model.count(blocks, point.code, point.temp_c)) <= 1


def test_missing_trip_fails(tmp_path):
    points = [afe_model.Point(16, 25), afe_model.Point(0, 25)]
    (tmp_path / "run.log").write_text("release_s = 5.0e-07\ntrip_0 = 1.1e-05\n")
    with pytest.raises(MeasureError):
        afe_model.trip_times(tmp_path, points)


def test_ignored_parameter_fails(tmp_path):
    points = [afe_model.Point(16, 25)]
    (tmp_path / "run.log").write_text("unrecognized parameter (swing5) - ignored\nrelease_s = 5.0e-07\ntrip_0 = 1.1e-05\n")
    with pytest.raises(MeasureError):
        afe_model.trip_times(tmp_path, points)


def test_trip_before_release_fails(tmp_path):
    points = [afe_model.Point(16, 25)]
    (tmp_path / "run.log").write_text("release_s = 5.0e-07\ntrip_0 = 4.0e-07\n")
    with pytest.raises(MeasureError):
        afe_model.trip_times(tmp_path, points)


# ----------------------------------------------------------------------------
# Agreement figures
# ----------------------------------------------------------------------------

def test_kelvin_error_by_hand():
    # the model 10 ns late at -59 ns/K reads 0.169 K cold
    assert agreement.kelvin_error(10.66e-6, 10.65e-6, -59e-9) == pytest.approx(-0.16949, rel=1e-4)
    assert agreement.kelvin_error(10.64e-6, 10.65e-6, -59e-9) == pytest.approx(0.16949, rel=1e-4)
    with pytest.raises(MeasureError):
        agreement.kelvin_error(10.66e-6, 10.65e-6, 0.0)


def test_model_error_is_the_largest_size():
    assert agreement.model_error([0.1, -0.25, 0.2]) == pytest.approx(0.25)
    assert agreement.model_error([0.2, -0.25, 0.1][::-1]) == pytest.approx(0.25)
    assert agreement.model_error([-0.1, 0.3]) == pytest.approx(0.3)
    with pytest.raises(MeasureError):
        agreement.model_error([])


def test_transistor_deck_takes_the_temperature():
    settings = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
    deck = agreement.transistor_deck(ROOT, settings, -40)
    assert "\noption temp = -40\n" in deck
    assert "option temp = 27" not in deck
