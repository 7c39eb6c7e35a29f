# ============================================================================
# startup_checks.py  -  tables of the start-up runs made outside CI
# ============================================================================

import argparse
import re
import sys
import tomllib
from pathlib import Path

from .measure import MeasureError
from .spice_run import log_figures

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "wurl_ramp.limits.toml"
ANALYSIS_TIME = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$", re.M)
STARTUP_FIGURES = ("startup_us", "final_error_pct", "start_branch_pct", "ref_model_pct", "ref_balance_mv", "i_ref_ua")
POWER_UP_FIGURES = ("conversions", "bad_conversions", "count_error_lsb", "first_count", "last_count",
                    "first_release_us", "rstn_after_supplies_us", "still_running")
RESET_LOW_US = 5.0


def row_max(name, limits=LIMITS):
    """The max of a locked row."""
    try:
        rows = tomllib.loads(Path(limits).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"{limits}: {error}") from None
    for row in rows:
        if row.get("name") == name and "max" in row:
            return float(row["max"])
    raise MeasureError(f"{limits} has no row {name} with a max")


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_folders(folder, bench, corner, samples=0, at=""):
    """The run folders that one corner must have left: the nominal run and
    samples 1 to N. A run made with --at carries its values after the corner's
    name, so exactly one such folder must exist, or the one named by `at`.
    Missing ones come back as paths that do not exist."""
    base = Path(folder) / "spec" / bench
    if at:
        return [base / f"{corner}_{at}"]
    if samples:
        names = [corner] + [f"{corner}_sample_{k}" for k in range(1, samples + 1)]
        return [base / name for name in names]
    exact = base / corner
    if exact.is_dir():
        return [exact]
    found = sorted(path for path in base.glob(f"{corner}_*") if path.is_dir() and "_sample_" not in path.name)
    if len(found) > 1:
        raise MeasureError(f"{base}: {len(found)} runs for {corner}, expected one")
    return found or [exact]


def logs(folder):
    """The deck's log, and the post script's where the bench has one."""
    post = Path(folder) / "post.log"
    return [Path(folder) / "run.log"] + ([post] if post.is_file() else [])


def read_run(folder, names):
    """Figures of one run and its ngspice analysis time, or the reason it gave none."""
    figures = {}
    try:
        for log in logs(folder):
            figures.update(log_figures(log, ()))
    except MeasureError as error:
        return None, str(error)
    missing = [name for name in names if name not in figures]
    if missing:
        return None, f"{folder} has no {', '.join(missing)}"
    times = ANALYSIS_TIME.findall((Path(folder) / "run.log").read_text(errors="replace"))
    figures["cpu_s"] = sum(float(value) for value in times) if times else None
    return figures, ""


def cpu(figures):
    return "not printed" if figures.get("cpu_s") is None else f"{figures['cpu_s']:.1f}"


def startup_row(name, figures):
    return (f"| {name} | {figures['startup_us']:.3f} | {figures['final_error_pct']:.4f} | "
            f"{figures['start_branch_pct']:.2e} | {figures['i_ref_ua']:.4f} | {figures['ref_model_pct']:.2f} | "
            f"{figures['ref_balance_mv']:.3f} | {cpu(figures)} |")


STARTUP_HEAD = [
    "| Run | startup_us | Final against reference, % | Start-up branch, % | Reference, uA | "
    "Reference against NF·kT/q·ln 8/R, % | OTA balance, mV | ngspice s |",
    "|---|---|---|---|---|---|---|---|",
]


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def samples(output, folders, count, limit):
    """Every sample and the nominal run must meet the startup row."""
    lines = [f"# Start-up over {count} mismatch samples", "",
             f"A run passes when startup_us is at most {limit:g} us.", ""]
    failed = []
    for corner, folder in folders:
        lines += [f"## {corner}", ""] + STARTUP_HEAD
        values = []
        for run in run_folders(folder, "startup", corner, count):
            figures, reason = read_run(run, STARTUP_FIGURES)
            if figures is None:
                failed.append(f"{run}: no figure ({reason})")
                lines.append(f"| {run.name} | no figure | | | | | | |")
                continue
            lines.append(startup_row(run.name, figures))
            values.append(figures["startup_us"])
            if not figures["startup_us"] <= limit:
                failed.append(f"{run}: startup_us {figures['startup_us']:g}")
        if values:
            lines += ["", f"startup_us from {min(values):.3f} to {max(values):.3f} us over {len(values)} runs."]
        lines.append("")
    return lines, failed


def half_on(output, released, held, corners, limit):
    """A core released from half its current must meet the row; one held
    there must miss it."""
    lines = ["# Start-up from half current", "",
             f"A released core passes at startup_us of at most {limit:g} us; a held core must miss it.",
             "The last column settles against the run's own end instead of the reference, and gates nothing.", ""]
    failed = []
    head = [STARTUP_HEAD[0] + " Against own end, us |", STARTUP_HEAD[1] + "---|"]
    for title, folder, must_pass in (("Released", released, True), ("Held to the end", held, False)):
        lines += [f"## {title}", ""] + head
        for corner in corners:
            for run in run_folders(folder, "startup", corner):
                figures, reason = read_run(run, STARTUP_FIGURES + ("own_end_settle_us",))
                if figures is None:
                    failed.append(f"{run}: no figure ({reason})")
                    lines.append(f"| {run.name} | no figure | | | | | | | |")
                    continue
                lines.append(startup_row(run.name, figures) + f" {figures['own_end_settle_us']:.3f} |")
                if (figures["startup_us"] <= limit) != must_pass:
                    failed.append(f"{run}: startup_us {figures['startup_us']:g}, "
                                  f"expected to {'meet' if must_pass else 'miss'} the row")
        lines.append("")
    return lines, failed


def power_up(output, folder, runs, steady, corners, limit_lsb):
    """Every conversion after a slow power-up must count its trip time, and
    the first must agree with a steady conversion. `runs` pairs each supply
    order's title with the --at values that name its run folders."""
    lines = ["# Conversions through a 100 us VDDA ramp", "",
             f"Each conversion must count its trip time within {limit_lsb:g} LSB, and the first after the hold",
             f"must be within {limit_lsb:g} LSB of the conversion bench at the same corner, started at 40.4 us.", ""]
    failed = []
    steady_counts = {}
    lines += ["## Steady conversions", "", "| Corner | Count | Count against trip, LSB | ngspice s |", "|---|---|---|---|"]
    for corner in corners:
        for run in run_folders(steady, "conversion", corner):
            figures, reason = read_run(run, ("count", "count_error_lsb"))
            if figures is None:
                failed.append(f"{run}: no figure ({reason})")
                lines.append(f"| {corner} | no figure | | |")
                continue
            steady_counts[corner] = figures["count"]
            lines.append(f"| {corner} | {figures['count']:.0f} | {figures['count_error_lsb']:.0f} | {cpu(figures)} |")
            if not figures["count_error_lsb"] <= limit_lsb:
                failed.append(f"{run}: steady count_error_lsb {figures['count_error_lsb']:g}")
    lines.append("")

    for label, at in runs:
        lines += [f"## {label}", "",
                  "| Corner | rst_n after supplies, us | Conversions | Bad | Worst count against trip, LSB | "
                  "First count | Steady count | Last count | ngspice s |",
                  "|---|---|---|---|---|---|---|---|---|"]
        details = []
        for corner in corners:
            for run in run_folders(folder, "power_up", corner, at=at):
                figures, reason = read_run(run, POWER_UP_FIGURES)
                if figures is None:
                    failed.append(f"{run}: no figure ({reason})")
                    lines.append(f"| {corner} | no figure | | | | | | | |")
                    continue
                reference = steady_counts.get(corner)
                lines.append(
                    f"| {corner} | {figures['rstn_after_supplies_us']:.2f} | {figures['conversions']:.0f} | "
                    f"{figures['bad_conversions']:.0f} | {figures['count_error_lsb']:.0f} | {figures['first_count']:.0f} | "
                    f"{'none' if reference is None else f'{reference:.0f}'} | {figures['last_count']:.0f} | {cpu(figures)} |")
                text = (run / "post.log").read_text(errors="replace")
                details += [f"{corner}, {line}" for line in text.splitlines() if line.startswith("conversion ")]
                if figures["bad_conversions"] > 0:
                    failed.append(f"{run}: {figures['bad_conversions']:.0f} conversions off their trip time or flagged")
                if figures["rstn_after_supplies_us"] < RESET_LOW_US - 0.01:
                    failed.append(f"{run}: rst_n rose {figures['rstn_after_supplies_us']:g} us after the supplies")
                if reference is None:
                    failed.append(f"{run}: no steady count at {corner}")
                elif abs(figures["first_count"] - reference) > limit_lsb:
                    failed.append(f"{run}: first count {figures['first_count']:.0f} against steady {reference:.0f}")
        lines += ["", "The conversions of each run are listed below.", ""]
        lines += [f"- {line}" for line in details] + [""]
    return lines, failed


def write(output, lines, failed):
    lines = list(lines) + ["## Failed runs", ""] + ([f"- {item}" for item in failed] or ["None."]) + [""]
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text("\n".join(lines))
    print("\n".join(lines))


def pairs(values):
    result = []
    for value in values:
        name, sep, folder = value.partition("=")
        if not sep or not name or not folder:
            raise MeasureError(f"'{value}' is not NAME=FOLDER")
        result.append((name, folder))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="startup_checks")
    commands = parser.add_subparsers(dest="command", required=True)
    sampled = commands.add_parser("samples")
    sampled.add_argument("output")
    sampled.add_argument("--samples", type=int, required=True)
    sampled.add_argument("runs", nargs="+", help="CORNER=FOLDER")
    halved = commands.add_parser("half-on")
    halved.add_argument("output")
    halved.add_argument("--released", required=True)
    halved.add_argument("--held", required=True)
    halved.add_argument("--corners", required=True)
    powered = commands.add_parser("power-up")
    powered.add_argument("output")
    powered.add_argument("--steady", required=True)
    powered.add_argument("--runs", required=True)
    powered.add_argument("--corners", required=True)
    powered.add_argument("orders", nargs="+", help="LABEL=AT, AT as in the run folder's name")
    args = parser.parse_args(argv)

    if args.command == "samples":
        if args.samples < 1:
            raise MeasureError("--samples must be 1 or more")
        lines, failed = samples(args.output, pairs(args.runs), args.samples, row_max("startup"))
    elif args.command == "half-on":
        corners = args.corners.split(",")
        lines, failed = half_on(args.output, args.released, args.held, corners, row_max("startup"))
    else:
        corners = args.corners.split(",")
        lines, failed = power_up(args.output, args.runs, pairs(args.orders), args.steady, corners,
                                 row_max("conversion"))
    write(args.output, lines, failed)
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        sys.exit(f"startup_checks: {error}")
