# ============================================================================
# trim.py  -  two-insertion trim and the reading
# ============================================================================

from dataclasses import dataclass

import numpy as np

from .measure import MeasureError

KELVIN = 273.15
TARGET_COUNT = 686
CODES = range(32)
FIRST_INSERTION_C = 25
SECOND_INSERTION_C = 125

# Design constants for an untrimmed reading, from the model bench at tt
# without mismatch, Verilog-A model fitted to the extracted core and the
# schematic blocks: code 14, N1 = 692.147 at 25 C and N2 = 408.169 at 125 C.
NOMINAL_CODE   = 14
NOMINAL_SLOPE  = 337106.68
NOMINAL_OFFSET = -438.514

# Curvature of the design after the two-point trim, bow(T) of the reading in
# K with T in C; see bow() below. Fitted to the ramp times, without counts,
# of the model bench at tt without mismatch.
BOW = (5.1416e-05, 3.2427e-07)


def fit_codes(codes, counts):
    """Straight line of count against trim code: (slope, intercept)."""
    codes = np.asarray(codes, dtype=float)
    counts = np.asarray(counts, dtype=float)
    if codes.shape != counts.shape or codes.size < 2:
        raise MeasureError("the code fit needs two codes or more, with one count each")
    if np.unique(codes).size < 2:
        raise MeasureError("the code fit needs two different codes")
    slope, intercept = np.polyfit(codes, counts, 1)
    return float(slope), float(intercept)


def choose_code(codes, counts, target=TARGET_COUNT):
    """First insertion: the code whose fitted count is nearest the target, and that count."""
    slope, intercept = fit_codes(codes, counts)
    fitted = [slope * code + intercept for code in CODES]
    best = int(np.argmin([abs(count - target) for count in fitted]))
    return best, fitted[best]


def code_spare(code):
    """Codes left below and above a chosen code."""
    if code not in CODES:
        raise MeasureError(f"code {code} is outside {CODES[0]} to {CODES[-1]}")
    return code - CODES[0], CODES[-1] - code


def two_point(count_1, temp_1_c, count_2, temp_2_c):
    """Slope a and offset b of N = a/T + b from two insertions."""
    inverse_1 = 1.0 / (temp_1_c + KELVIN)
    inverse_2 = 1.0 / (temp_2_c + KELVIN)
    if inverse_1 == inverse_2:
        raise MeasureError("the two insertions are at one temperature")
    slope = (count_1 - count_2) / (inverse_1 - inverse_2)
    return slope, count_1 - slope * inverse_1


def reading(count, slope, offset):
    """Temperature in C from a count."""
    if count == offset:
        raise MeasureError("the count equals the offset")
    return slope / (count - offset) - KELVIN


# ----------------------------------------------------------------------------
# Two insertions over every code
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Trim:
    code: int
    first_count: float
    second_count: float
    slope: float
    offset: float


def two_insertions(count_at, codes=CODES):
    """Trim from count_at(code, temp_c): the code and N1 at 25 C, N2 at 125 C,
    both counts taken from a straight line over the codes."""
    codes = list(codes)
    code, first = choose_code(codes, [count_at(code, FIRST_INSERTION_C) for code in codes])
    slope, intercept = fit_codes(codes, [count_at(code, SECOND_INSERTION_C) for code in codes])
    second = slope * code + intercept
    a, b = two_point(first, FIRST_INSERTION_C, second, SECOND_INSERTION_C)
    return Trim(code, first, second, a, b)


def reading_errors(count_at, code, slope, offset, temps_c):
    """Reading less true temperature, in K, at each temperature."""
    return [reading(count_at(code, temp_c), slope, offset) - temp_c for temp_c in temps_c]


# ----------------------------------------------------------------------------
# Curvature-corrected reading
# ----------------------------------------------------------------------------
# VBE's curvature leaves a bow that a/T + b cannot follow, zero at both
# insertions and of one shape at every corner and sample. A cubic through
# both insertion temperatures holds it, so the correction needs no third
# insertion.

def bow(temp_c, coefficients=BOW):
    """Reading less true temperature that the fixed correction expects, in K."""
    linear, quadratic = coefficients
    return (temp_c - FIRST_INSERTION_C) * (temp_c - SECOND_INSERTION_C) * (linear + quadratic * temp_c)


def fit_bow(temps_c, errors_k):
    """Least-squares coefficients of bow() for a reading error curve."""
    temps = np.asarray(temps_c, dtype=float)
    errors = np.asarray(errors_k, dtype=float)
    if temps.shape != errors.shape or np.unique(temps).size < 3:
        raise MeasureError("the bow fit needs three temperatures or more, with one error each")
    if not np.all(np.isfinite(errors)):
        raise MeasureError("the bow fit needs finite errors")
    base = (temps - FIRST_INSERTION_C) * (temps - SECOND_INSERTION_C)
    basis = np.column_stack([base, base * temps])
    (linear, quadratic), *_ = np.linalg.lstsq(basis, errors, rcond=None)
    return float(linear), float(quadratic)


def corrected(reading_c, coefficients=BOW):
    """Reading with the fixed curvature correction, in C."""
    return reading_c - bow(reading_c, coefficients)


def corrected_errors(count_at, code, slope, offset, temps_c, coefficients=BOW):
    """Corrected reading less true temperature, in K, at each temperature."""
    return [corrected(reading(count_at(code, temp_c), slope, offset), coefficients) - temp_c for temp_c in temps_c]
