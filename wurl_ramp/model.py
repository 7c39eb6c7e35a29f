# ============================================================================
# model.py  -  conversion equation of the front end
# ============================================================================

import math
from dataclasses import dataclass

import numpy as np

from .measure import TEMP_MAX_C, TEMP_MIN_C, MeasureError, expected_count

CODES = range(32)
HOLD_LEVEL_V = 0.3
SWING_CODE = 16
OFFSET_FIT_ORDER = 2


# ----------------------------------------------------------------------------
# Block figures
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Blocks:
    """Figures of one corner or mismatch sample, from the blocks as transistors.

    sweep_c, ramp_current_a, vbe_v    ramp source current and threshold VBE
    cap_f                             ramp capacitance at every code, 0.3 V
    swing_v, swing_cap_f              ramp capacitance at code 16 from 0 V up
    comparator_c, offset_v            comparator trip level less VBE
    delay_low_s, delay_high_s         comparator delay at the slopes of codes 0 and 31
    swing_temp_cap_f                  the swing again at each comparator temperature
    """

    sweep_c: tuple
    ramp_current_a: tuple
    vbe_v: tuple
    cap_f: tuple
    swing_v: tuple
    swing_cap_f: tuple
    comparator_c: tuple
    offset_v: tuple
    delay_low_s: tuple
    delay_high_s: tuple
    swing_temp_cap_f: tuple = ()

    def __post_init__(self):
        for name, values in vars(self).items():
            if name == "swing_temp_cap_f":
                values = [value for row in values for value in row]
            if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
                raise MeasureError(f"{name} holds a value that is not a finite number: {values}")

        sweep = np.asarray(self.sweep_c)
        if not len(self.ramp_current_a) == len(self.vbe_v) == sweep.size >= 2:
            raise MeasureError("the temperature sweep needs one current and one VBE a temperature")
        if np.any(np.diff(sweep) <= 0) or sweep[0] > TEMP_MIN_C or sweep[-1] < TEMP_MAX_C:
            raise MeasureError(f"the temperature sweep must rise across {TEMP_MIN_C:g} to {TEMP_MAX_C:g} C")
        if min(self.ramp_current_a) <= 0 or min(self.vbe_v) <= 0:
            raise MeasureError("the ramp current and VBE must be positive")
        if np.any(np.diff(self.ramp_current_a) <= 0):
            raise MeasureError("the ramp current does not rise with temperature")

        if len(self.cap_f) != len(CODES) or min(self.cap_f) <= 0:
            raise MeasureError(f"the ramp needs one positive capacitance for each of {len(CODES)} codes")
        swing = np.asarray(self.swing_v)
        if len(self.swing_cap_f) != swing.size or swing.size < 2 or np.any(np.diff(swing) <= 0):
            raise MeasureError("the swing needs one capacitance at each of two or more rising levels")
        if swing[0] != 0 or not swing[0] <= HOLD_LEVEL_V <= swing[-1] or min(self.swing_cap_f) <= 0:
            raise MeasureError(f"the swing must start at 0 V, pass {HOLD_LEVEL_V:g} V and hold positive capacitances")

        points = np.asarray(self.comparator_c)
        if not len(self.offset_v) == len(self.delay_low_s) == len(self.delay_high_s) == points.size:
            raise MeasureError("the comparator needs one offset and two delays a temperature")
        if points.size <= OFFSET_FIT_ORDER or np.any(np.diff(points) <= 0):
            raise MeasureError(f"the comparator needs {OFFSET_FIT_ORDER + 1} rising temperatures or more")
        if points[0] > TEMP_MIN_C or points[-1] < TEMP_MAX_C:
            raise MeasureError(f"the comparator temperatures must span {TEMP_MIN_C:g} to {TEMP_MAX_C:g} C")
        if min(self.delay_low_s + self.delay_high_s) <= 0:
            raise MeasureError("a comparator delay is not positive")
        if self.swing_temp_cap_f:
            if len(self.swing_temp_cap_f) != points.size or any(len(row) != swing.size for row in self.swing_temp_cap_f):
                raise MeasureError("the swing over temperature needs one capacitance a level at each comparator temperature")
            if min(min(row) for row in self.swing_temp_cap_f) <= 0:
                raise MeasureError("a swing capacitance over temperature is not positive")


# ----------------------------------------------------------------------------
# Block laws
# ----------------------------------------------------------------------------
# I_ramp and VBE come from a 5 K sweep and are interpolated in a straight
# line between its points. The comparator is run at a few temperatures only,
# so its offset and delays are fitted with a parabola.

def _inside(temp_c, low, high):
    if not low <= temp_c <= high:
        raise MeasureError(f"{temp_c:g} C is outside the runs, {low:g} to {high:g} C")


def ramp_current(blocks, temp_c):
    _inside(temp_c, blocks.sweep_c[0], blocks.sweep_c[-1])
    return float(np.interp(temp_c, blocks.sweep_c, blocks.ramp_current_a))


def vbe(blocks, temp_c):
    _inside(temp_c, blocks.sweep_c[0], blocks.sweep_c[-1])
    return float(np.interp(temp_c, blocks.sweep_c, blocks.vbe_v))


def capacitance(blocks, code):
    if code not in CODES:
        raise MeasureError(f"code {code} is outside 0 to {len(CODES) - 1}")
    return blocks.cap_f[code]


def swing_cap(blocks, temp_c=None):
    """Ramp capacitance at code 16 at each swing level: at the corner
    temperature, or at temp_c from a parabola through the comparator
    temperatures where the run took the swing there."""
    if temp_c is None or not blocks.swing_temp_cap_f:
        return np.asarray(blocks.swing_cap_f)
    rows = np.asarray(blocks.swing_temp_cap_f)
    return np.array([_comparator_fit(blocks, rows[:, level], temp_c) for level in range(rows.shape[1])])


def swing_excess(blocks, threshold_v, temp_c=None):
    """Mean capacitance over a ramp from 0 V to the threshold, less its value
    at the hold level and the corner temperature. It is taken at code 16 and
    holds for every code, because the trim units add MIM and switch in
    proportion to weight."""
    _inside(threshold_v, 1e-3, blocks.swing_v[-1])
    excess = swing_cap(blocks, temp_c) - np.interp(HOLD_LEVEL_V, blocks.swing_v, blocks.swing_cap_f)
    below = np.asarray(blocks.swing_v) < threshold_v
    levels = np.append(np.asarray(blocks.swing_v)[below], threshold_v)
    values = np.append(excess[below], np.interp(threshold_v, blocks.swing_v, excess))
    return float(np.trapezoid(values, levels)) / threshold_v


def ramp_capacitance(blocks, code, threshold_v, temp_c=None):
    return capacitance(blocks, code) + swing_excess(blocks, threshold_v, temp_c)


def _comparator_fit(blocks, values, temp_c):
    _inside(temp_c, blocks.comparator_c[0], blocks.comparator_c[-1])
    return float(np.polyval(np.polyfit(blocks.comparator_c, values, OFFSET_FIT_ORDER), temp_c))


def comparator_offset(blocks, temp_c):
    return _comparator_fit(blocks, blocks.offset_v, temp_c)


def comparator_delay(blocks, code, temp_c):
    """Delay at the slope of this code, in a straight line in C between codes 0 and 31."""
    low = _comparator_fit(blocks, blocks.delay_low_s, temp_c)
    high = _comparator_fit(blocks, blocks.delay_high_s, temp_c)
    share = (capacitance(blocks, code) - blocks.cap_f[0]) / (blocks.cap_f[-1] - blocks.cap_f[0])
    return low + share * (high - low)


# ----------------------------------------------------------------------------
# Conversion
# ----------------------------------------------------------------------------

def ramp_time(blocks, code, temp_c):
    """t = C(code) (VBE + V_offset) / I_ramp + t_delay, from the release edge,
    with C(code) taken over the ramp's swing at this temperature."""
    threshold = vbe(blocks, temp_c) + comparator_offset(blocks, temp_c)
    charge = ramp_capacitance(blocks, code, threshold, temp_c) * threshold
    return charge / ramp_current(blocks, temp_c) + comparator_delay(blocks, code, temp_c)


def count(blocks, code, temp_c):
    """Sequencer count: whole 64 MHz cycles from the release, plus the synchroniser."""
    return expected_count(ramp_time(blocks, code, temp_c), 0.0)
