# ============================================================================
# test_model.py  -  conversion equation, trim and block figures
# ============================================================================

import math

import pytest

from wurl_ramp import model, model_bench, trim
from wurl_ramp.measure import MeasureError

SWEEP_C = tuple(range(-40, 126, 5))
COMPARATOR_C = (-40, 0, 40, 85, 125)


def plain_blocks(**changes):
    """0.5 uA and 0.65 V at 25 C, 8 pF plus 0.1 pF a code, 1 mV offset,
    30 ns delay at code 0 and 40 ns at code 31."""
    figures = dict(
        sweep_c=SWEEP_C,
        ramp_current_a=tuple(0.5e-6 * (temp + trim.KELVIN) / (25 + trim.KELVIN) for temp in SWEEP_C),
        vbe_v=tuple(0.65 - 2e-3 * (temp - 25) for temp in SWEEP_C),
        cap_f=tuple(8e-12 + 0.1e-12 * code for code in model.CODES),
        swing_v=(0.0, 0.3, 0.9),
        swing_cap_f=(9.6e-12,) * 3,
        comparator_c=COMPARATOR_C,
        offset_v=(1e-3,) * 5,
        delay_low_s=(30e-9,) * 5,
        delay_high_s=(40e-9,) * 5,
    )
    figures.update(changes)
    return model.Blocks(**figures)


# ----------------------------------------------------------------------------
# Conversion equation
# ----------------------------------------------------------------------------

def test_ramp_time_by_hand():
    # 9.6 pF x 0.651 V / 0.5 uA = 12.4992 us, delay 30 + 10 x 1.6/3.1 ns
    blocks = plain_blocks()
    delay = 30e-9 + 10e-9 * 1.6 / 3.1
    assert model.comparator_delay(blocks, 16, 25) == pytest.approx(delay)
    assert model.ramp_time(blocks, 16, 25) == pytest.approx(12.4992e-6 + delay, rel=1e-9)
    assert model.count(blocks, 16, 25) == 804


def test_swing_excess_by_hand():
    # 0.3 pF more at 0 V, falling to none at 0.3 V: 0.045 pF V over 0.6 V
    blocks = plain_blocks(swing_v=(0.0, 0.3, 0.9), swing_cap_f=(9.9e-12, 9.6e-12, 9.6e-12))
    assert model.swing_excess(blocks, 0.6) == pytest.approx(0.075e-12)
    assert model.swing_excess(blocks, 0.15) == pytest.approx(0.225e-12)
    assert model.ramp_capacitance(blocks, 0, 0.6) == pytest.approx(8.075e-12)
    # the excess charge 0.045 pC adds 90 ns at 0.5 uA
    extra = model.ramp_time(blocks, 16, 25) - model.ramp_time(plain_blocks(), 16, 25)
    assert extra == pytest.approx(90e-9, rel=1e-6)


def test_swing_over_temperature_by_hand():
    # 0.2 fF/K more at every level: at 125 C the ramp holds 20 fF more than
    # at 25 C, 13 ns at 0.5 uA over the 0.651 V threshold
    rows = tuple(tuple(9.6e-12 + 0.2e-15 * (temp - 25) for _ in range(3)) for temp in COMPARATOR_C)
    blocks = plain_blocks(swing_temp_cap_f=rows)
    assert model.swing_excess(blocks, 0.6, 25) == pytest.approx(0, abs=1e-20)
    assert model.swing_excess(blocks, 0.6, 125) == pytest.approx(20e-15)
    assert model.swing_excess(blocks, 0.6) == pytest.approx(0, abs=1e-20)
    current = model.ramp_current(blocks, 125)
    level = model.vbe(blocks, 125) + model.comparator_offset(blocks, 125)
    extra = model.ramp_time(blocks, 16, 125) - model.ramp_time(plain_blocks(), 16, 125)
    assert extra == pytest.approx(20e-15 * level / current, rel=1e-6)


def test_offset_raises_the_threshold():
    # -1 mV takes 2 mV of ramp off the +1 mV case: 9.6 pF x 2 mV / 0.5 uA
    low = plain_blocks(offset_v=(-1e-3,) * 5)
    shorter = model.ramp_time(plain_blocks(), 16, 25) - model.ramp_time(low, 16, 25)
    assert shorter == pytest.approx(38.4e-9, rel=1e-6)


def test_delay_ends_and_fit():
    rising = plain_blocks(delay_low_s=tuple(30e-9 + 1e-11 * temp for temp in COMPARATOR_C))
    assert model.comparator_delay(rising, 0, 85) == pytest.approx(30.85e-9)
    assert model.comparator_delay(rising, 31, 85) == pytest.approx(40e-9)


def test_interpolation_between_sweep_points():
    blocks = plain_blocks()
    assert model.vbe(blocks, 27) == pytest.approx(0.646)
    with pytest.raises(MeasureError):
        model.vbe(blocks, 130)
    with pytest.raises(MeasureError):
        model.capacitance(blocks, 32)


def test_blocks_refuse_bad_figures():
    with pytest.raises(MeasureError):
        plain_blocks(cap_f=(8e-12,) * 31)
    with pytest.raises(MeasureError):
        plain_blocks(swing_v=(0.1, 0.3, 0.9))
    with pytest.raises(MeasureError):
        plain_blocks(offset_v=(1e-3, 1e-3, math.nan, 1e-3, 1e-3))
    with pytest.raises(MeasureError):
        plain_blocks(sweep_c=SWEEP_C[1:], ramp_current_a=plain_blocks().ramp_current_a[1:], vbe_v=plain_blocks().vbe_v[1:])
    with pytest.raises(MeasureError):
        plain_blocks(ramp_current_a=tuple(reversed(plain_blocks().ramp_current_a)))
    with pytest.raises(MeasureError):
        plain_blocks(comparator_c=(-40, 125), offset_v=(0.0, 0.0), delay_low_s=(3e-8,) * 2, delay_high_s=(4e-8,) * 2)
    with pytest.raises(MeasureError):
        plain_blocks(swing_temp_cap_f=((9.6e-12,) * 3,) * 4)
    with pytest.raises(MeasureError):
        plain_blocks(swing_temp_cap_f=((9.6e-12, 9.6e-12, math.inf),) * 5)


# ----------------------------------------------------------------------------
# Trim on synthetic counts
# ----------------------------------------------------------------------------
# a grows 2 % a code from 3.0e5 at code 0 and b is -480, so 686 is nearest
# at code 8 (687.2 at 25 C).

def synthetic(curvature=0.0):
    kelvin_1 = trim.FIRST_INSERTION_C + trim.KELVIN
    kelvin_2 = trim.SECOND_INSERTION_C + trim.KELVIN

    def count_at(code, temp_c):
        kelvin = temp_c + trim.KELVIN
        slope = 3.0e5 * (1 + 0.02 * code)
        return slope / kelvin - 480 + curvature * (kelvin - kelvin_1) * (kelvin - kelvin_2)

    return count_at


def test_pure_law_trims_to_zero():
    count_at = synthetic()
    fitted = trim.two_insertions(count_at)
    assert fitted.code == 8
    assert fitted.slope == pytest.approx(3.48e5)
    assert fitted.offset == pytest.approx(-480)
    errors = trim.reading_errors(count_at, fitted.code, fitted.slope, fitted.offset, range(-40, 126, 5))
    assert max(abs(error) for error in errors) < 1e-9


def test_known_curvature_gives_its_error():
    # 1e-4 counts/K2 at -40 C: 65 K x 165 K x 1e-4 = 1.0725 counts, and the
    # reading is 3.48e5 / (3.48e5 / 233.15 + 1.0725) = 232.983 K
    count_at = synthetic(curvature=1e-4)
    fitted = trim.two_insertions(count_at)
    assert fitted.slope == pytest.approx(3.48e5)
    errors = trim.reading_errors(count_at, fitted.code, fitted.slope, fitted.offset, [-40, 25, 125])
    assert errors[0] == pytest.approx(3.48e5 / (3.48e5 / 233.15 + 1.0725) - 233.15, rel=1e-6)
    assert errors[0] == pytest.approx(-0.1675, abs=1e-3)
    assert errors[1] == pytest.approx(0, abs=1e-9)
    assert errors[2] == pytest.approx(0, abs=1e-9)


# ----------------------------------------------------------------------------
# Block figures from a run folder
# ----------------------------------------------------------------------------

def write_run(folder, skip=None, garble_sweep=False):
    blocks = plain_blocks()
    lines = ["ota_offset_mv = 0.12"]
    lines += [f"cap_pf_code{code} = {cap * 1e12:.5f}" for code, cap in enumerate(blocks.cap_f)]
    lines += [f"swing_cap_pf_mv{level} = 9.6" for level in model_bench.SWING_MV]
    for point, temp in enumerate(COMPARATOR_C, 1):
        lines += [f"comparator_temp_c_{point} = {temp}", f"comparator_offset_mv_{point} = 1",
                  f"comparator_delay_low_ns_{point} = 30", f"comparator_delay_high_ns_{point} = 40"]
        lines += [f"swing_cap_pf_mv{level}_{point} = 9.6" for level in model_bench.SWING_MV]
    lines = [line for line in lines if not skip or not line.startswith(f"{skip} ")]
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    rows = [f"{temp:.6e} {current:.9e} {temp:.6e} {level:.9e}"
            for temp, current, level in zip(SWEEP_C, blocks.ramp_current_a, blocks.vbe_v)]
    if garble_sweep:
        rows[10] = rows[10].replace("e-07", "x-07", 1)
    (folder / model_bench.SWEEP_FILE).write_text("\n".join(rows) + "\n")


def test_run_folder_gives_the_blocks(tmp_path):
    write_run(tmp_path)
    blocks, ota_offset_mv = model_bench.read_blocks(tmp_path)
    assert ota_offset_mv == pytest.approx(0.12)
    assert model.ramp_time(blocks, 16, 25) == pytest.approx(model.ramp_time(plain_blocks(), 16, 25), rel=1e-6)


@pytest.mark.parametrize("skip", ["cap_pf_code7", "comparator_delay_high_ns_3", "ota_offset_mv", "swing_cap_pf_mv600_4"])
def test_missing_figure_fails(tmp_path, skip):
    write_run(tmp_path, skip=skip)
    with pytest.raises(MeasureError):
        model_bench.read_blocks(tmp_path)


def test_garbled_sweep_fails(tmp_path):
    write_run(tmp_path, garble_sweep=True)
    with pytest.raises(MeasureError):
        model_bench.read_blocks(tmp_path)


def test_missing_sweep_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / model_bench.SWEEP_FILE).unlink()
    with pytest.raises(MeasureError):
        model_bench.read_blocks(tmp_path)
