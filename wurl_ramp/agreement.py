# ============================================================================
# agreement.py  -  Verilog-A model against the transistors
# ============================================================================

import re
import resource
import sys
import time
from pathlib import Path

from . import afe_model, model_bench, spice_run
from .measure import MeasureError, slope_points, worst

DECK = Path("benches") / "agreement.sp"
CODE = 16
TEMPS_C = (-40, 27, 125)
PARALLEL = 2
POLL_S = 0.5


def label(temp_c):
    return f"m{-temp_c:g}c" if temp_c < 0 else f"{temp_c:g}c"


def kelvin_error(model_s, transistor_s, seconds_per_kelvin):
    """Model reading less transistor reading, in K, from the two ramp times
    and the local slope dt/dT."""
    if seconds_per_kelvin == 0:
        raise MeasureError("the ramp time does not move with temperature")
    return (model_s - transistor_s) / seconds_per_kelvin


def model_error(errors):
    """Worst |error| in K."""
    return abs(worst(errors))


# ----------------------------------------------------------------------------
# Runs, at most two at a time
# ----------------------------------------------------------------------------

def transistor_deck(root, settings, temp_c):
    body = spice_run.inline(Path(root) / DECK, root)
    body, found = re.subn(r"(?m)^option temp = \S+$", f"option temp = {temp_c:g}", body)
    if found != 1:
        raise MeasureError(f"{DECK} has no single 'option temp =' line")
    return spice_run.with_models(body, settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"])


def run_limited(jobs, limit=PARALLEL):
    """Start (folder, deck) jobs with at most `limit` ngspice processes at
    once; every one must exit cleanly."""
    waiting = list(jobs)
    running = []
    while waiting or running:
        while waiting and len(running) < limit:
            folder, deck = waiting.pop(0)
            running.append((folder, spice_run.start(folder, deck, spice_run.environment(("PDK_ROOT",))["PDK_ROOT"])))
        for folder, process in list(running):
            if process.poll() is None:
                continue
            running.remove((folder, process))
            if process.returncode != 0:
                for _, other in running:
                    other.kill()
                raise MeasureError(f"ngspice exited with {process.returncode} in {folder}")
        time.sleep(POLL_S)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    started = time.monotonic()
    settings = spice_run.environment()
    corner = model_bench.corner_settings()
    root = Path.cwd()
    base = Path(settings["SIGNOFF_DIR"])

    # block runs beside the longest, cold transistor run first
    jobs = [(base / "blocks", model_bench.blocks_deck(root, settings))]
    jobs += [(base / f"transistors_{label(temp_c)}", transistor_deck(root, settings, temp_c)) for temp_c in TEMPS_C]
    run_limited(jobs)

    transistor_s = {}
    for temp_c in TEMPS_C:
        found = spice_run.log_figures(base / f"transistors_{label(temp_c)}" / "run.log", ["ramp_s"])
        transistor_s[temp_c] = found["ramp_s"]
    blocks, _ = model_bench.read_blocks(base / "blocks")
    parameters = afe_model.fit(blocks)

    # model at each temperature and at the slope points beside it
    temps = sorted({temp for temp_c in TEMPS_C for temp in (temp_c, *slope_points(temp_c))})
    points = [afe_model.Point(CODE, temp_c) for temp_c in temps]
    times = afe_model.simulate(base / "model", parameters, points, corner["SIGNOFF_TEMP"],
                               corner["SIGNOFF_VDDD"], corner["SIGNOFF_VDD"], root)

    errors = []
    for temp_c in TEMPS_C:
        low, high = slope_points(temp_c)
        slope = (times[afe_model.Point(CODE, high)] - times[afe_model.Point(CODE, low)]) / (high - low)
        model_s = times[afe_model.Point(CODE, temp_c)]
        error = kelvin_error(model_s, transistor_s[temp_c], slope)
        errors.append(error)
        name = label(temp_c)
        print(f"ramp_us_transistors_{name} = {transistor_s[temp_c] * 1e6:.5f}")
        print(f"ramp_us_model_{name} = {model_s * 1e6:.5f}")
        print(f"difference_ns_{name} = {(model_s - transistor_s[temp_c]) * 1e9:.3f}")
        print(f"slope_ns_per_k_{name} = {slope * 1e9:.3f}")
        print(f"error_k_{name} = {error:.4f}")
    print(f"model_error_k = {model_error(errors):.4f}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"wall_s = {time.monotonic() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"agreement: {error}")
