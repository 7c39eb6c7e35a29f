# ============================================================================
# sample_table.py  -  figures of every mismatch sample of a run
# ============================================================================

import argparse
import math
import re
import statistics
import sys
from pathlib import Path

from .measure import MeasureError

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
ERROR = re.compile(r"^\s*(?:Error|[a-z_]+:).*$", re.M)
LOGS = ("command.log", "run.log")


def sample_folders(run, bench, corner):
    """Run folders of samples 1 to N in order; the numbering must have no gap."""
    base = Path(run) / "spec" / bench
    found = {}
    for folder in base.glob(f"{corner}_sample_*"):
        match = re.fullmatch(rf"{re.escape(corner)}_sample_(\d+)", folder.name)
        if match:
            found[int(match[1])] = folder
    if not found:
        raise MeasureError(f"no samples of {bench} at {corner} under {base}")
    if sorted(found) != list(range(1, len(found) + 1)):
        raise MeasureError(f"samples of {bench} at {corner} are not numbered 1 to {len(found)}")
    return [found[number] for number in sorted(found)]


def sample_figures(folder, names):
    """The last value of each named figure in a sample's log, and why any is missing."""
    log = next((Path(folder) / name for name in LOGS if (Path(folder) / name).is_file()), None)
    if log is None:
        return {}, "no log"
    text = log.read_text(errors="replace")
    values = {}
    for name, value in FIGURE.findall(text):
        try:
            number = float(value)
        except ValueError:
            continue
        if math.isfinite(number):
            values[name] = number
    figures = {name: values[name] for name in names if name in values}
    missing = [name for name in names if name not in figures]
    if not missing:
        return figures, ""
    errors = [line.strip() for line in ERROR.findall(text)]
    return figures, f"no {', '.join(missing)}" + (f" ({errors[0][:120]})" if errors else "")


def summary(values):
    """Count, worst by size, mean, sigma and 3 sigma about the mean."""
    if not values:
        return None
    worst = max(values, key=abs)
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values) if len(values) > 1 else 0.0
    return len(values), worst, mean, sigma, abs(mean) + 3 * sigma


def table(run, bench, corner, names):
    """Lines of the table and the number of samples that lack a figure."""
    folders = sample_folders(run, bench, corner)
    lines = ["sample  " + "  ".join(f"{name:>24}" for name in names)]
    columns = {name: [] for name in names}
    failed = 0
    for number, folder in enumerate(folders, 1):
        figures, why = sample_figures(folder, names)
        cells = [f"{figures[name]:>24.5g}" if name in figures else f"{'-':>24}" for name in names]
        lines.append(f"{number:>6}  " + "  ".join(cells) + (f"  FAILED: {why}" if why else ""))
        failed += bool(why)
        for name, value in figures.items():
            columns[name].append(value)

    lines.append("")
    for name in names:
        found = summary(columns[name])
        if found is None:
            lines.append(f"{name}: no sample gave a figure")
            continue
        count, worst, mean, sigma, three = found
        lines.append(f"{name}: {count} of {len(folders)} samples, worst {worst:.5g}, mean {mean:.5g}, "
                     f"sigma {sigma:.4g}, |mean| + 3 sigma {three:.5g}")
    lines.append(f"samples without every figure: {failed} of {len(folders)}")
    return lines, failed


def main():
    parser = argparse.ArgumentParser(description="figures of every mismatch sample of a signoff sim run")
    parser.add_argument("run")
    parser.add_argument("bench")
    parser.add_argument("corner")
    parser.add_argument("figures", nargs="+")
    args = parser.parse_args()
    lines, failed = table(args.run, args.bench, args.corner, args.figures)
    print("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        sys.exit(f"sample_table: {error}")
