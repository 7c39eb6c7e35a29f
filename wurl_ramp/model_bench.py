# ============================================================================
# model_bench.py  -  block runs, Verilog-A model and trim
# ============================================================================

import resource
import sys
import time
from pathlib import Path

from . import afe_model, model, spice_run, trim
from .measure import CLOCK_HZ, MeasureError, read_wrdata, worst

DECK = Path("benches") / "model_blocks.sp"
SWEEP_FILE = "ramp_temp.txt"
SWING_MV = range(0, 901, 100)
COMPARATOR_POINTS = 5
READING_TEMPS_C = range(-40, 126, 5)
CHECK_CODE = 16
CHECK_TEMP_C = 27


# ----------------------------------------------------------------------------
# Block figures from the run
# ----------------------------------------------------------------------------

def figure_names():
    names = ["ota_offset_mv"] + [f"cap_pf_code{code}" for code in model.CODES]
    names += [f"swing_cap_pf_mv{level}" for level in SWING_MV]
    for point in range(1, COMPARATOR_POINTS + 1):
        names += [f"comparator_{name}_{point}" for name in ("temp_c", "offset_mv", "delay_low_ns", "delay_high_ns")]
        names += [f"swing_cap_pf_mv{level}_{point}" for level in SWING_MV]
    return names


def read_blocks(folder):
    """Block figures and the OTA offset in mV from a finished run folder."""
    folder = Path(folder)
    found = spice_run.log_figures(folder / "run.log", figure_names())
    if not (folder / SWEEP_FILE).is_file():
        raise MeasureError(f"the run wrote no {SWEEP_FILE} in {folder}")
    temps, columns = read_wrdata(folder / SWEEP_FILE, ["ramp_current", "vbe"])

    def series(name, scale):
        return tuple(found[f"comparator_{name}_{point}"] * scale for point in range(1, COMPARATOR_POINTS + 1))

    blocks = model.Blocks(
        sweep_c=tuple(float(temp) for temp in temps),
        ramp_current_a=tuple(float(current) for current in columns["ramp_current"]),
        vbe_v=tuple(float(level) for level in columns["vbe"]),
        cap_f=tuple(found[f"cap_pf_code{code}"] * 1e-12 for code in model.CODES),
        swing_v=tuple(level * 1e-3 for level in SWING_MV),
        swing_cap_f=tuple(found[f"swing_cap_pf_mv{level}"] * 1e-12 for level in SWING_MV),
        comparator_c=series("temp_c", 1.0),
        offset_v=series("offset_mv", 1e-3),
        delay_low_s=series("delay_low_ns", 1e-9),
        delay_high_s=series("delay_high_ns", 1e-9),
        swing_temp_cap_f=tuple(tuple(found[f"swing_cap_pf_mv{level}_{point}"] * 1e-12 for level in SWING_MV)
                               for point in range(1, COMPARATOR_POINTS + 1)),
    )
    return blocks, found["ota_offset_mv"]


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def corner_settings():
    settings = spice_run.environment(("SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_VDDD"))
    try:
        return {name: float(value) for name, value in settings.items()}
    except ValueError as error:
        raise MeasureError(f"corner setting: {error}") from None


def blocks_deck(root, settings):
    return spice_run.with_models(spice_run.inline(Path(root) / DECK, root), settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"])


def run_blocks(root, settings):
    """The block deck in its own folder; the block figures and OTA offset."""
    folder = Path(settings["SIGNOFF_DIR"]) / "blocks"
    process = spice_run.start(folder, blocks_deck(root, settings), settings["PDK_ROOT"])
    if process.wait() != 0:
        raise MeasureError(f"ngspice exited with {process.returncode} in {folder}")
    return read_blocks(folder)


def main():
    started = time.monotonic()
    settings = spice_run.environment()
    corner = corner_settings()
    root = Path.cwd()
    blocks, ota_offset_mv = run_blocks(root, settings)
    parameters = afe_model.fit(blocks)

    # Every code at every reading temperature runs at once, which holds both
    # insertions as well, so the trim needs no second run.
    points = [afe_model.Point(code, temp_c) for temp_c in READING_TEMPS_C for code in model.CODES]
    points.append(afe_model.Point(CHECK_CODE, CHECK_TEMP_C))
    times = afe_model.simulate(Path(settings["SIGNOFF_DIR"]) / "model", parameters, points,
                               corner["SIGNOFF_TEMP"], corner["SIGNOFF_VDDD"], corner["SIGNOFF_VDD"], root)

    def ramp_time(code, temp_c):
        return times[afe_model.Point(code, temp_c)]

    def count_at(code, temp_c):
        return afe_model.count(ramp_time(code, temp_c))

    # two insertions, then readings over the range
    fitted = trim.two_insertions(count_at)
    errors = trim.reading_errors(count_at, fitted.code, fitted.slope, fitted.offset, READING_TEMPS_C)
    corrected = trim.corrected_errors(count_at, fitted.code, fitted.slope, fitted.offset, READING_TEMPS_C)

    # This run's own bow, from ramp times without quantisation, gives the
    # constants of the fixed correction when the run is the design at tt.
    def exact_count(code, temp_c):
        return ramp_time(code, temp_c) * CLOCK_HZ

    exact = trim.two_insertions(exact_count)
    bow = trim.fit_bow(READING_TEMPS_C, trim.reading_errors(exact_count, exact.code, exact.slope, exact.offset,
                                                            READING_TEMPS_C))

    # design constants, no trim; the figure is the signed error of largest size
    untrimmed = trim.reading_errors(count_at, trim.NOMINAL_CODE, trim.NOMINAL_SLOPE, trim.NOMINAL_OFFSET, READING_TEMPS_C)

    print(f"code = {fitted.code}")
    below, above = trim.code_spare(fitted.code)
    print(f"codes_below = {below}")
    print(f"codes_above = {above}")
    print(f"code_spare = {min(below, above)}")
    print(f"first_count = {fitted.first_count:.3f}")
    print(f"second_count = {fitted.second_count:.3f}")
    print(f"slope_a = {fitted.slope:.2f}")
    print(f"offset_b = {fitted.offset:.3f}")
    for label, temp_c in (("cold", -40), ("first", 25), ("hot", 125)):
        print(f"ramp_us_{label} = {ramp_time(fitted.code, temp_c) * 1e6:.4f}")
    print(f"ramp_us_code{CHECK_CODE}_{CHECK_TEMP_C}c = {ramp_time(CHECK_CODE, CHECK_TEMP_C) * 1e6:.4f}")
    level = afe_model.threshold(parameters, trim.FIRST_INSERTION_C)
    print(f"swing_excess_ff = {afe_model.swing_charge(parameters, level, trim.FIRST_INSERTION_C) / level * 1e15:.2f}")
    print(f"cap_ratio_0 = {afe_model.code_cap(parameters, 0) / afe_model.code_cap(parameters, CHECK_CODE):.5f}")
    print(f"cap_ratio_31 = {afe_model.code_cap(parameters, 31) / afe_model.code_cap(parameters, CHECK_CODE):.5f}")
    for name, scale, unit in (("tau", 1e9, "ns"), ("width", 1e3, "mv")):
        print(f"comparator_{name}_{unit} = {afe_model.comparator_law(parameters, name, corner['SIGNOFF_TEMP']) * scale:.4f}")
    # reading error and count at every temperature, for the datasheet's curves
    for temp_c, error, corrected_error in zip(READING_TEMPS_C, errors, corrected):
        label = f"m{-temp_c}" if temp_c < 0 else f"{temp_c}"
        print(f"error_k_{label} = {error:.4f}")
        print(f"corrected_k_{label} = {corrected_error:.4f}")
        print(f"count_{label} = {count_at(fitted.code, temp_c)}")

    print(f"bow_linear = {bow[0]:.6e}")
    print(f"bow_quadratic = {bow[1]:.6e}")
    print(f"trim_error_k = {max(abs(error) for error in errors):.4f}")
    print(f"trim_error_corrected_k = {max(abs(error) for error in corrected):.4f}")
    print(f"untrimmed_k = {worst(untrimmed):.4f}")
    print(f"ota_offset_mv = {ota_offset_mv:.5f}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"wall_s = {time.monotonic() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"model_bench: {error}")
