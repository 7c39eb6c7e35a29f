# ============================================================================
# trim_samples.py  -  first-insertion codes over mismatch at each corner
# ============================================================================

import argparse
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

from .measure import MeasureError
from .sample_table import sample_figures, sample_folders
from .trim import CODES, code_spare

BENCH = "model"
FIGURES = ("code", "codes_below", "codes_above")
MIN_SPARE = 2


@dataclass(frozen=True)
class Coverage:
    samples: int
    lowest: int
    highest: int
    mean: float
    sigma: float
    low_3sigma: float
    high_3sigma: float
    spare: int

    @property
    def spare_ok(self):
        return self.spare >= MIN_SPARE

    @property
    def spread_ok(self):
        return CODES[0] <= self.low_3sigma and self.high_3sigma <= CODES[-1]


def coverage(codes):
    """Spread of the first-insertion codes of one corner's samples."""
    codes = list(codes)
    if len(codes) < 2:
        raise MeasureError("the code spread needs two samples or more")
    for code in codes:
        if isinstance(code, bool) or not float(code).is_integer() or int(code) not in CODES:
            raise MeasureError(f"code {code!r} is not one of {CODES[0]} to {CODES[-1]}")
    codes = [int(code) for code in codes]
    mean = statistics.fmean(codes)
    sigma = statistics.stdev(codes)
    spare = min(min(code_spare(code)) for code in codes)
    return Coverage(len(codes), min(codes), max(codes), mean, sigma, mean - 3 * sigma, mean + 3 * sigma, spare)


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def corner_codes(run, corner):
    """Codes of the corner's samples in order, the sample lines, and the failed count."""
    lines = [f"### {corner}", "", "| Sample | Code | Codes below | Codes above |", "|---|---|---|---|"]
    codes = []
    failed = 0
    for number, folder in enumerate(sample_folders(run, BENCH, corner), 1):
        figures, why = sample_figures(folder, FIGURES)
        if why:
            lines.append(f"| {number} | FAILED: {why} | - | - |")
            failed += 1
            continue
        code = figures["code"]
        if (figures["codes_below"], figures["codes_above"]) != tuple(float(side) for side in code_spare(int(code))):
            lines.append(f"| {number} | {code:g} | FAILED: codes below and above disagree with the code | |")
            failed += 1
            continue
        codes.append(int(code))
        lines.append(f"| {number} | {int(code)} | {int(figures['codes_below'])} | {int(figures['codes_above'])} |")
    return codes, lines + [""], failed


def verdict(passed):
    return "yes" if passed else "NO"


def report(runs):
    """Markdown lines for every corner and whether every check held."""
    lines = ["## First-insertion code over mismatch (model bench)", ""]
    rows = []
    good = True
    for corner, run in runs:
        codes, corner_lines, failed = corner_codes(run, corner)
        lines += corner_lines
        total = len(codes) + failed
        if failed or len(codes) < 2:
            rows.append(f"| {corner} | {len(codes)} of {total} | - | - | - | - | - | - | NO | NO |")
            good = False
            continue
        found = coverage(codes)
        good = good and found.spare_ok and found.spread_ok
        rows.append(f"| {corner} | {found.samples} of {total} | {found.lowest} to {found.highest} | {found.mean:.2f} | "
                    f"{found.sigma:.2f} | {found.low_3sigma:.2f} | {found.high_3sigma:.2f} | {found.spare} | "
                    f"{verdict(found.spare_ok)} | {verdict(found.spread_ok)} |")
    lines += ["### Summary", "",
              f"| Corner | Samples | Codes | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma | Fewest spare | "
              f"Every sample {MIN_SPARE} spare | 3 sigma within {CODES[0]} to {CODES[-1]} |",
              "|---|---|---|---|---|---|---|---|---|---|"] + rows
    return lines, good


def main():
    parser = argparse.ArgumentParser(description="first-insertion codes of the model bench's mismatch samples")
    parser.add_argument("table", help="markdown file to write")
    parser.add_argument("runs", nargs="+", help="CORNER=RUN, a signoff sim output folder for each corner")
    args = parser.parse_args()
    runs = []
    for entry in args.runs:
        corner, separator, run = entry.partition("=")
        if not separator or not corner or not run:
            raise MeasureError(f"'{entry}' is not CORNER=RUN")
        runs.append((corner, Path(run)))
    lines, good = report(runs)
    text = "\n".join(lines) + "\n"
    Path(args.table).write_text(text)
    print(text, end="")
    return 0 if good else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        sys.exit(f"trim_samples: {error}")
