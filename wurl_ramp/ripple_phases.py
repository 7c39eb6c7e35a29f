# ============================================================================
# ripple_phases.py  -  ripple shift over the phase of the ripple
# ============================================================================

import argparse
import math
import re
import sys
from pathlib import Path

from .measure import MeasureError, slope_points, worst

BENCH = "ripple_run"
PERIOD_DEG = 360.0
STEP_DEG = 22.5
FINE_STEP_DEG = 5.625
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
FAILED = re.compile(r"^\s*(?:Error\b|error:|\.?meas(?:ure)?\s+\w+\s+\S+.*failed!)|Timestep too small", re.M | re.I)
RUN_FIGURES = ("phase_deg", "slope_run", "code", "ripple_mv", "temp_c", "ramp_us")


def coarse_phases():
    return [index * STEP_DEG for index in range(round(PERIOD_DEG / STEP_DEG))]


def phase_text(phase):
    return f"{phase:g}"


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

def read_run(folder):
    """Figures of one ripple run, or the reason it gave none."""
    log = Path(folder) / "run.log"
    if not log.is_file():
        return None, f"{folder}: no run.log"
    text = log.read_text(errors="replace")
    failed = FAILED.search(text)
    if failed:
        return None, f"{folder}: {failed.group(0).strip()[:120]}"
    found = {}
    for name, value in FIGURE.findall(text):
        try:
            found[name] = float(value)
        except ValueError:
            continue
    missing = [name for name in RUN_FIGURES if name not in found or not math.isfinite(found[name])]
    if missing:
        return None, f"{folder}: no {', '.join(missing)}"
    return found, ""


def read_runs(run, corner):
    """Every ripple run of a corner under a signoff sim folder, and the failures."""
    base = Path(run) / "spec" / BENCH
    folders = sorted(path for path in base.glob(f"{corner}*") if path.is_dir()
                     and (path.name == corner or path.name.startswith(corner + "_")))
    if not folders:
        raise MeasureError(f"no {BENCH} runs at {corner} under {base}")
    runs, failures = [], []
    for folder in folders:
        figures, why = read_run(folder)
        if figures is None:
            failures.append(why)
        else:
            runs.append(figures)
    return runs, failures


def ripple_shifts(runs):
    """Trip time in us for each phase of the ripple runs."""
    times = {}
    for figures in runs:
        if figures["ripple_mv"] > 0:
            times[round(figures["phase_deg"] % PERIOD_DEG, 6)] = figures["ramp_us"]
    return times


def quiet_times(runs):
    """Trip times of the quiet run and the two slope runs, with their temperatures."""
    quiet = {}
    for figures in runs:
        if figures["ripple_mv"] == 0:
            quiet[round(figures["slope_run"])] = (figures["ramp_us"], figures["temp_c"])
    return quiet


# ----------------------------------------------------------------------------
# Phases and the worst shift
# ----------------------------------------------------------------------------

def largest_step(shifts_ns):
    """The two neighbouring phases, around the circle, whose shifts differ most."""
    phases = sorted(shifts_ns)
    if len(phases) < 2:
        raise MeasureError("fewer than two phases to compare")
    pairs = [(phases[index], phases[(index + 1) % len(phases)]) for index in range(len(phases))]
    steps = [abs(shifts_ns[second] - shifts_ns[first]) for first, second in pairs]
    return pairs[steps.index(worst(steps))]


def fine_phases(first, second):
    """Four phases a fine step either side of the two neighbours."""
    return [(phase + offset) % PERIOD_DEG
            for phase in (first, second) for offset in (-FINE_STEP_DEG, FINE_STEP_DEG)]


def corner_result(runs, expected_phases):
    """Shifts in ns by phase, the worst in ns and K, and the slope in us/K."""
    quiet = quiet_times(runs)
    missing = [name for index, name in enumerate(("quiet", "cool", "warm")) if index not in quiet]
    if missing:
        raise MeasureError(f"no {', '.join(missing)} run")
    times = ripple_shifts(runs)
    absent = [phase_text(phase) for phase in expected_phases if round(phase % PERIOD_DEG, 6) not in times]
    if absent:
        raise MeasureError(f"no figure at {', '.join(absent)} degrees")
    codes = {figures["code"] for figures in runs}
    if len(codes) != 1:
        raise MeasureError(f"the runs used codes {sorted(codes)}")

    ramp_quiet = quiet[0][0]
    (time_cool, temp_cool), (time_warm, temp_warm) = quiet[1], quiet[2]
    if (temp_cool, temp_warm) != slope_points(quiet[0][1]):
        raise MeasureError(f"slope runs at {temp_cool:g} and {temp_warm:g} C, not 4 K apart at {quiet[0][1]:g} C")
    us_per_k = (time_warm - time_cool) / (temp_warm - temp_cool)
    if us_per_k == 0:
        raise MeasureError("the trip time does not move with temperature")
    shifts_ns = {phase: (time - ramp_quiet) * 1e3 for phase, time in sorted(times.items())}
    worst_phase = max(shifts_ns, key=lambda phase: abs(shifts_ns[phase]))
    worst_ns = shifts_ns[worst_phase]
    return dict(code=round(codes.pop()), ramp_us_quiet=ramp_quiet, us_per_k=us_per_k, shifts_ns=shifts_ns,
                worst_phase=worst_phase, worst_ns=worst_ns, worst_k=abs(worst_ns) * 1e-3 / abs(us_per_k))


def table(corner, result, failures):
    lines = [f"Ripple shift at {corner}, code {result['code']}", "",
             f"{'phase_deg':>10}  {'shift_ns':>9}  {'shift_k':>8}"]
    for phase, shift in result["shifts_ns"].items():
        lines.append(f"{phase_text(phase):>10}  {shift:>9.3f}  {abs(shift) * 1e-3 / abs(result['us_per_k']):>8.4f}")
    lines += ["",
              f"ramp_us_quiet = {result['ramp_us_quiet']:.6g}",
              f"us_per_k = {result['us_per_k']:.6g}",
              f"worst_phase_deg = {phase_text(result['worst_phase'])}",
              f"shift_ns = {result['worst_ns']:.4g}",
              f"shift_k = {result['worst_k']:.4g}",
              f"code = {result['code']}"]
    lines += [f"FAILED: {why}" for why in failures]
    return lines


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def model_code(run, corner):
    """The first-insertion code that the model bench printed at a corner."""
    log = Path(run) / "spec" / "model" / corner / "command.log"
    if not log.is_file():
        raise MeasureError(f"no model log at {log}")
    codes = re.findall(r"^code = (\S+)\s*$", log.read_text(errors="replace"), re.M)
    if not codes:
        raise MeasureError(f"{log} has no code")
    try:
        code = float(codes[-1])
    except ValueError:
        raise MeasureError(f"{log}: code '{codes[-1]}' is not a number") from None
    if code != round(code) or not 0 <= code <= 31:
        raise MeasureError(f"{log}: code {codes[-1]} is not a trim code")
    return int(code)


def main(argv=None):
    parser = argparse.ArgumentParser(description="ripple shift over the phase of the ripple")
    commands = parser.add_subparsers(dest="command", required=True)
    code = commands.add_parser("code", help="print a corner's first-insertion code from a model run")
    code.add_argument("run")
    code.add_argument("corner")
    commands.add_parser("phases", help="print the sixteen coarse phases")
    extra = commands.add_parser("extra", help="print the four fine phases around the largest step")
    extra.add_argument("run")
    extra.add_argument("corner")
    write = commands.add_parser("table", help="write a corner's table")
    write.add_argument("output")
    write.add_argument("corner")
    write.add_argument("runs", nargs="+", help="signoff sim folders of the corner's runs")
    args = parser.parse_args(argv)

    if args.command == "code":
        print(model_code(args.run, args.corner))
        return 0
    if args.command == "phases":
        print(",".join(phase_text(phase) for phase in coarse_phases()))
        return 0
    if args.command == "extra":
        runs, failures = read_runs(args.run, args.corner)
        if failures:
            raise MeasureError("; ".join(failures))
        shifts = ripple_shifts(runs)
        absent = [phase_text(phase) for phase in coarse_phases() if phase not in shifts]
        if absent:
            raise MeasureError(f"no figure at {', '.join(absent)} degrees")
        print(",".join(phase_text(phase) for phase in fine_phases(*largest_step(shifts))))
        return 0

    runs, failures = [], []
    for folder in args.runs:
        found, failed = read_runs(folder, args.corner)
        runs += found
        failures += failed
    expected = coarse_phases()
    result = corner_result(runs, expected)
    if len(result["shifts_ns"]) < len(expected) + 4:
        failures.append(f"{len(result['shifts_ns'])} phases, {len(expected) + 4} expected")
    lines = table(args.corner, result, failures)
    Path(args.output).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        sys.exit(f"ripple_phases: {error}")
