# ============================================================================
# afe_model.py  -  Verilog-A front-end fit, decks and trip times
# ============================================================================

import math
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np
from scipy.signal import lfilter

from . import model, spice_run
from .measure import MeasureError, expected_count

OSDI = Path("build") / "model" / "wurl_ramp_afe.osdi"
MODEL_NAME = "afe"
KELVIN = 273.15
REFERENCE_C = 27.0
CURRENT_ORDER = 4
VBE_ORDER = 4
SWING_ORDER = 5
SWING_TEMP_ORDER = 2
COMPARATOR_ORDER = 2
BITS = 5
RELEASE_S = 0.5e-6
EDGE_S = 0.2e-9
MAX_STEP_S = 5e-9

# Reset switch, output and logic inputs. The switch resistance sets the
# ramp's hold level during reset (I_ramp x 1 Ohm, under a microvolt), and
# logic_width makes every pin a smooth logic level.
SWITCH_OHM = 1.0
OUTPUT_OHM = 100.0
LOGIC_WIDTH_V = 0.05

# Bounds of the comparator fit, as width over (slope x tau)
SPREAD_MIN = 0.05
SPREAD_MAX = 20.0


# ----------------------------------------------------------------------------
# Comparator delay of a tanh followed by a first-order lag
# ----------------------------------------------------------------------------
# With the ramp at slope s through a tanh of width w, the lag tau reaches
# half its swing tau x lag_delay(w / (s tau)) after the ramp crosses the
# threshold: ln 2 for a step, rising towards 1 for a slow tanh.

@lru_cache(maxsize=1)
def _delay_table():
    spreads = np.geomspace(1e-2, 1e2, 161)
    delays = []
    for spread in spreads:
        x, step = np.linspace(-10 * spread - 20.0, 8.0, 100001, retstep=True)
        drive = 0.5 * (1 + np.tanh(x / spread))
        decay = math.exp(-step)
        lagged = lfilter([step / 2, step / 2 * decay], [1, -decay], drive)
        delays.append(float(np.interp(0.5, lagged, x)))
    return spreads, np.array(delays)


def lag_delay(spread):
    """Delay to half swing of the tanh and lag, in units of tau."""
    spreads, delays = _delay_table()
    if not spreads[0] <= spread <= spreads[-1]:
        raise MeasureError(f"comparator spread {spread:g} is outside {spreads[0]:g} to {spreads[-1]:g}")
    return float(np.interp(math.log(spread), np.log(spreads), delays))


def comparator_lag(delay_a_s, slope_a, delay_b_s, slope_b):
    """tau and width of the tanh and lag from the delays at two ramp slopes.

    Two widths can give the same pair of delays, and the narrower is kept.
    The slower slope lengthens the delay by at most about 9 % in this form,
    so a larger measured ratio is met in the least-squares sense, and a
    shorter delay at the slower slope gives the narrowest width allowed."""
    if min(slope_a, slope_b) <= 0:
        raise MeasureError("the comparator fit needs two positive ramp slopes")
    if min(delay_a_s, delay_b_s) <= 0:
        raise MeasureError("a comparator delay is not positive")
    (delay_fast, fast), (delay_slow, slow) = sorted(((delay_a_s, slope_a), (delay_b_s, slope_b)), key=lambda pair: -pair[1])
    ratio = fast / slow
    spreads = np.geomspace(SPREAD_MIN, SPREAD_MAX / ratio, 400)
    gains = np.array([lag_delay(ratio * spread) / lag_delay(spread) for spread in spreads])
    peak = int(np.argmax(gains))
    wanted = delay_slow / delay_fast
    if wanted >= gains[peak]:
        spread = spreads[peak]
    elif wanted <= gains[0]:
        spread = spreads[0]
    else:
        spread = float(np.interp(wanted, gains[:peak + 1], spreads[:peak + 1]))
    low, high = lag_delay(spread), lag_delay(ratio * spread)
    tau = (delay_fast * low + delay_slow * high) / (low ** 2 + high ** 2)
    return tau, spread * fast * tau


# ----------------------------------------------------------------------------
# Fit of the model's coefficients to the block figures
# ----------------------------------------------------------------------------

def _rising(coefficients):
    """numpy's highest-first polynomial as lowest-first coefficients."""
    return [float(value) for value in reversed(coefficients)]


def _swing_coefficients(parameters, temp_c):
    offset_k = temp_c - REFERENCE_C
    return [sum(parameters[f"swing{power}_{order}"] * offset_k ** order for order in range(SWING_TEMP_ORDER + 1))
            for power in range(SWING_ORDER + 1)]


def excess_cap(parameters, level_v, temp_c):
    """Ramp capacitance at level_v and temp_c less its value at the hold level
    and the corner temperature."""
    return sum(value * level_v ** power for power, value in enumerate(_swing_coefficients(parameters, temp_c)))


def swing_charge(parameters, level_v, temp_c):
    """Charge of the excess from 0 V to level_v."""
    return sum(value * level_v ** (power + 1) / (power + 1)
               for power, value in enumerate(_swing_coefficients(parameters, temp_c)))


def _law(parameters, name, order, temp_c):
    offset_k = temp_c - REFERENCE_C
    return sum(parameters[f"{name}{power}"] * offset_k ** power for power in range(order + 1))


def comparator_law(parameters, name, temp_c):
    """offset, width or tau at temp_c."""
    return _law(parameters, name, COMPARATOR_ORDER, temp_c)


def ramp_current(parameters, temp_c):
    return _law(parameters, "iramp", CURRENT_ORDER, temp_c)


def threshold(parameters, temp_c):
    """VBE plus the comparator offset."""
    return _law(parameters, "vbe", VBE_ORDER, temp_c) + comparator_law(parameters, "offset", temp_c)


def code_cap(parameters, code):
    return parameters["cap0"] + sum(parameters[f"cap_bit{bit}"] for bit in range(BITS) if code >> bit & 1)


def fit(blocks):
    """Model card parameters from one corner or sample's block figures."""
    parameters = {"tref": REFERENCE_C + KELVIN}

    # I_ramp and VBE over the sweep
    sweep = np.asarray(blocks.sweep_c) - REFERENCE_C
    for name, values, order in (("iramp", blocks.ramp_current_a, CURRENT_ORDER), ("vbe", blocks.vbe_v, VBE_ORDER)):
        for power, value in enumerate(_rising(np.polyfit(sweep, values, order))):
            parameters[f"{name}{power}"] = value

    # C(code) as C0 plus one weight a bit
    codes = np.array(list(model.CODES))
    design = np.column_stack([np.ones(codes.size)] + [(codes >> bit) & 1 for bit in range(BITS)])
    weights, *_ = np.linalg.lstsq(design, np.asarray(blocks.cap_f), rcond=None)
    parameters["cap0"] = float(weights[0])
    for bit in range(BITS):
        parameters[f"cap_bit{bit}"] = float(weights[bit + 1])

    # excess over the swing at code 16, over temperature where it was taken
    levels = np.asarray(blocks.swing_v)
    hold = np.interp(model.HOLD_LEVEL_V, levels, blocks.swing_cap_f)
    if blocks.swing_temp_cap_f:
        temps = np.asarray(blocks.comparator_c, dtype=float)
        rows = np.asarray(blocks.swing_temp_cap_f)
        temp_order = SWING_TEMP_ORDER
    else:
        temps = np.array([REFERENCE_C])
        rows = np.asarray([blocks.swing_cap_f])
        temp_order = 0
    level_grid, temp_grid = np.meshgrid(levels, temps - REFERENCE_C)
    powers = [(power, order) for power in range(SWING_ORDER + 1) for order in range(temp_order + 1)]
    design = np.column_stack([level_grid.ravel() ** power * temp_grid.ravel() ** order for power, order in powers])
    scale = np.abs(design).max(axis=0)
    solution, *_ = np.linalg.lstsq(design / scale, rows.ravel() - hold, rcond=None)
    for power in range(SWING_ORDER + 1):
        for order in range(SWING_TEMP_ORDER + 1):
            parameters[f"swing{power}_{order}"] = 0.0
    for (power, order), value, size in zip(powers, solution, scale):
        parameters[f"swing{power}_{order}"] = float(value / size)
    parameters["swing_top"] = float(levels[-1])

    # comparator offset, then tau and width at each temperature
    points = np.asarray(blocks.comparator_c) - REFERENCE_C
    for power, value in enumerate(_rising(np.polyfit(points, blocks.offset_v, COMPARATOR_ORDER))):
        parameters[f"offset{power}"] = value
    taus, widths = [], []
    for temp_c, delay_low, delay_high in zip(blocks.comparator_c, blocks.delay_low_s, blocks.delay_high_s):
        current = float(np.interp(temp_c, blocks.sweep_c, blocks.ramp_current_a))
        extra = excess_cap(parameters, threshold(parameters, temp_c), temp_c)
        tau, width = comparator_lag(delay_low, current / (blocks.cap_f[0] + extra),
                                    delay_high, current / (blocks.cap_f[-1] + extra))
        taus.append(tau)
        widths.append(width)
    for name, values in (("tau", taus), ("width", widths)):
        for power, value in enumerate(_rising(np.polyfit(points, values, COMPARATOR_ORDER))):
            parameters[f"{name}{power}"] = value

    parameters.update(ron=SWITCH_OHM, rout=OUTPUT_OHM, logic_width=LOGIC_WIDTH_V)
    return parameters


def model_card(parameters):
    lines = [f".model {MODEL_NAME} wurl_ramp_afe"]
    lines += [f"+ {name:<11} = {value:.10g}" for name, value in parameters.items()]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Deck of many instances and its trip times
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    code: int
    temp_c: float


def ramp_estimate(parameters, point):
    """Release to trip from the equations, for the run's length only."""
    level = threshold(parameters, point.temp_c)
    charge = code_cap(parameters, point.code) * level + swing_charge(parameters, level, point.temp_c)
    return charge / ramp_current(parameters, point.temp_c) + 3 * comparator_law(parameters, "tau", point.temp_c)


def instances_deck(parameters, points, corner_temp_c, vddd, vdda):
    """One deck with an instance of the model at each (code, temperature),
    all released by one edge, printing trip_N for instance N."""
    stop = RELEASE_S + 1.2 * max(ramp_estimate(parameters, point) for point in points) + 0.5e-6
    lines = ["* WURL-RAMP front-end model, trip times", model_card(parameters), f".temp {corner_temp_c:g}",
             ".option method=gear reltol=1e-4", "",
             f"VA   vdda  0 {vdda:g}",
             f"VD   vddd  0 {vddd:g}",
             f"Vrst rst_s 0 pwl(0 {vddd:g} {RELEASE_S:g} {vddd:g} {RELEASE_S + EDGE_S:g} 0)",
             "Rrst rst_s rst 1k",
             f"Vhi  hi_s  0 {vddd:g}",
             "Rhi  hi_s  hi 1k", ""]
    for index, point in enumerate(points):
        if point.code not in model.CODES:
            raise MeasureError(f"code {point.code} is outside 0 to {len(model.CODES) - 1}")
        pins = " ".join("hi" if point.code >> bit & 1 else "0" for bit in range(BITS))
        lines.append(f"N{index} vdda vddd 0 rst {pins} cmp{index} {MODEL_NAME} dtemp={point.temp_c - corner_temp_c:g}")
    lines += ["", ".control", "set num_threads=1",
              "save v(vddd) v(rst) " + " ".join(f"v(cmp{index})" for index in range(len(points))),
              f"tran 1n {stop:.4g} 0 {MAX_STEP_S:g}",
              "let half = v(vddd)[0] / 2",
              "meas tran release_s when v(rst)=half fall=1",
              "print release_s"]
    for index in range(len(points)):
        lines += [f"meas tran trip_{index} when v(cmp{index})=half rise=1", f"print trip_{index}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def trip_times(folder, points):
    """Release to trip in s for each point, from a finished run's log."""
    log = Path(folder) / "run.log"
    names = ["release_s"] + [f"trip_{index}" for index in range(len(points))]
    found = spice_run.log_figures(log, names)
    ignored = re.findall(r"unrecognized parameter \((\w+)\)", log.read_text(errors="replace"))
    if ignored:
        raise MeasureError(f"{log}: the model does not know {', '.join(sorted(set(ignored)))}")
    times = {}
    for index, point in enumerate(points):
        ramp = found[f"trip_{index}"] - found["release_s"]
        if not ramp > 0:
            raise MeasureError(f"instance {index} (code {point.code}, {point.temp_c:g} C) tripped before the release")
        times[point] = ramp
    return times


def simulate(folder, parameters, points, corner_temp_c, vddd, vdda, root=None):
    """Run the model at every point in its own folder; release-to-trip times."""
    osdi = (Path(root or Path.cwd()) / OSDI).resolve()
    if not osdi.is_file():
        raise MeasureError(f"{osdi} is missing: run make views")
    points = list(points)
    deck = instances_deck(parameters, points, corner_temp_c, vddd, vdda)
    process = spice_run.start(folder, deck, None, osdi=[osdi])
    if process.wait() != 0:
        raise MeasureError(f"ngspice exited with {process.returncode} in {folder}")
    return trip_times(folder, points)


def count(ramp_s):
    return expected_count(ramp_s, 0.0)
