# ============================================================================
# test_trim.py  -  known-answer tests of the trim procedure
# ============================================================================

import pytest

from wurl_ramp import trim
from wurl_ramp.measure import MeasureError


def test_code_fit_and_choice():
    # 20 counts a code from 400 at code 0: 686 is nearest at code 14 (680)
    codes = [0, 16, 31]
    counts = [400 + 20 * code for code in codes]
    slope, intercept = trim.fit_codes(codes, counts)
    assert slope == pytest.approx(20)
    assert intercept == pytest.approx(400)
    code, count = trim.choose_code(codes, counts)
    assert code == 14
    assert count == pytest.approx(680)


def test_code_fit_refuses_one_code():
    with pytest.raises(MeasureError):
        trim.fit_codes([16, 16], [600, 601])


def test_two_point_reading_recovers_temperature():
    slope, offset = 2.0e5, -20.0
    count_25 = slope / (25 + trim.KELVIN) + offset
    count_125 = slope / (125 + trim.KELVIN) + offset
    a, b = trim.two_point(count_25, 25, count_125, 125)
    assert a == pytest.approx(slope)
    assert b == pytest.approx(offset)
    count_cold = slope / (-40 + trim.KELVIN) + offset
    assert trim.reading(count_cold, a, b) == pytest.approx(-40)


def test_two_point_order_of_insertions_does_not_matter():
    first = trim.two_point(700, 25, 450, 125)
    second = trim.two_point(450, 125, 700, 25)
    assert first == pytest.approx(second)


def test_two_point_refuses_one_temperature():
    with pytest.raises(MeasureError):
        trim.two_point(700, 25, 690, 25)


# ----------------------------------------------------------------------------
# Curvature correction
# ----------------------------------------------------------------------------

DESIGN_BOW = (5.37e-5, 3.26e-7)
TEMPS_C = range(-40, 126, 5)


def bowed_counts(scale, slope=3.3e5, offset=-430.0):
    """Counts whose two-point reading is T + scale * bow(T), without quantisation."""
    def count_at(code, temp_c):
        shown = temp_c + scale * trim.bow(temp_c, DESIGN_BOW)
        return slope / (shown + trim.KELVIN) + offset + 0.01 * (code - 15)
    return count_at


def test_bow_passes_through_both_insertions():
    assert trim.bow(trim.FIRST_INSERTION_C, DESIGN_BOW) == 0
    assert trim.bow(trim.SECOND_INSERTION_C, DESIGN_BOW) == 0
    assert trim.bow(-40, DESIGN_BOW) == pytest.approx(0.436, abs=0.002)


def test_fit_bow_recovers_its_coefficients():
    errors = [trim.bow(temp_c, DESIGN_BOW) for temp_c in TEMPS_C]
    assert trim.fit_bow(TEMPS_C, errors) == pytest.approx(DESIGN_BOW, rel=1e-6)
    flipped = [-error for error in errors]
    assert trim.fit_bow(TEMPS_C, flipped) == pytest.approx(tuple(-value for value in DESIGN_BOW), rel=1e-6)


def test_design_curvature_corrects_to_zero():
    count_at = bowed_counts(1.0)
    fitted = trim.two_insertions(count_at)
    plain = trim.reading_errors(count_at, fitted.code, fitted.slope, fitted.offset, TEMPS_C)
    assert max(map(abs, plain)) == pytest.approx(0.436, abs=0.002)
    corrected = trim.corrected_errors(count_at, fitted.code, fitted.slope, fitted.offset, TEMPS_C, DESIGN_BOW)
    assert max(map(abs, corrected)) < 0.005


def test_double_curvature_leaves_one_bow():
    count_at = bowed_counts(2.0)
    fitted = trim.two_insertions(count_at)
    corrected = trim.corrected_errors(count_at, fitted.code, fitted.slope, fitted.offset, TEMPS_C, DESIGN_BOW)
    assert max(map(abs, corrected)) == pytest.approx(0.436, abs=0.01)
    assert corrected[0] > 0


def test_fit_bow_refuses_short_or_garbled_curves():
    with pytest.raises(MeasureError):
        trim.fit_bow([-40, 125], [0.4, 0.0])
    with pytest.raises(MeasureError):
        trim.fit_bow([-40, 0, 125], [0.4, float("nan"), 0.0])
    with pytest.raises(MeasureError):
        trim.fit_bow([-40, 0, 40, 125], [0.4, 0.1, 0.0])


def test_code_spare_at_both_ends():
    assert trim.code_spare(0) == (0, 31)
    assert trim.code_spare(31) == (31, 0)
    assert trim.code_spare(8) == (8, 23)


@pytest.mark.parametrize("code", [-1, 32, 7.5])
def test_code_spare_refuses_a_code_off_the_array(code):
    with pytest.raises(MeasureError):
        trim.code_spare(code)
