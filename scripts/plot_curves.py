# ============================================================================
# plot_curves.py  -  datasheet curves from signoff run folders
# ============================================================================

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
STYLES = {"tt": "-", "ss_cold": "--", "ff_hot": "-"}
LINE = re.compile(r"^([A-Za-z_0-9]+) = (\S+)$")
SIZE_IN = (5.6, 3.4)
DPI = 110
WAVE_FROM_US = 1.8


class CurveError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading run folders
# ----------------------------------------------------------------------------

def printed(log):
    """Every 'name = value' line of a bench's log, as floats."""
    log = Path(log)
    if not log.is_file():
        raise CurveError(f"no log at {log}")
    found = {}
    for line in log.read_text().splitlines():
        match = LINE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return found


def temperature_series(values, prefix):
    """Values named prefix_m40 ... prefix_125, sorted by temperature."""
    pattern = re.compile(rf"^{prefix}_(m?)(\d+)$")
    points = []
    for name, value in values.items():
        match = pattern.match(name)
        if match:
            temp = int(match.group(2)) * (-1 if match.group(1) else 1)
            points.append((temp, value))
    if len(points) < 3:
        raise CurveError(f"fewer than three {prefix}_<temp> figures")
    points.sort()
    return np.array([p[0] for p in points]), np.array([p[1] for p in points])


def model_logs(folder, corner):
    logs = sorted(Path(folder).glob(f"spec/model/{corner}*/command.log"))
    if not logs:
        raise CurveError(f"no model bench logs for {corner} under {folder}")
    return logs


def read_columns(path, names):
    """wrdata table: a time column before every vector."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"no waveform table at {path}")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * len(names):
        raise CurveError(f"{path} has {data.shape} columns, {2 * len(names)} expected")
    return data[:, 0], {name: data[:, 2 * i + 1] for i, name in enumerate(names)}


# ----------------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------------

def finish(figure, out, note):
    figure.text(0.01, 0.005, note, fontsize=5.5, color="0.4", va="bottom")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out, dpi=DPI)
    plt.close(figure)
    print(f"wrote {out}")


def trim_error(corners_folder, samples_folder, out, note):
    figure, axes = plt.subplots(figsize=SIZE_IN)
    for log in model_logs(samples_folder, "tt_sample_"):
        temps, errors = temperature_series(printed(log), "error_k")
        axes.plot(temps, errors, color="0.7", linewidth=0.7)
    axes.plot([], [], color="0.7", linewidth=0.7, label="tt, 16 mismatch samples")
    for corner in CORNERS:
        log = Path(corners_folder) / "spec" / "model" / corner / "command.log"
        temps, errors = temperature_series(printed(log), "error_k")
        axes.plot(temps, errors, color=COLOURS[corner], linewidth=1.4, label=corner)
    axes.axhline(1.5, color="k", linestyle="--", linewidth=0.8)
    axes.axhline(-1.5, color="k", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Temperature (°C)")
    axes.set_ylabel("Reading error after trim (K)")
    axes.set_xlim(-40, 125)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="lower center", ncol=2)
    finish(figure, out, note)


def count_curve(corners_folder, conversion_folder, out, note):
    figure, axes = plt.subplots(figsize=SIZE_IN)
    for corner in CORNERS:
        log = Path(corners_folder) / "spec" / "model" / corner / "command.log"
        temps, counts = temperature_series(printed(log), "count")
        axes.plot(temps, counts, STYLES[corner], color=COLOURS[corner], linewidth=1.4,
                  label=f"{corner}, model, trimmed code")
    points = []
    for log in sorted(Path(conversion_folder).glob("spec/conversion/tt_temp_*/run.log")):
        temp = float(log.parent.name.removeprefix("tt_temp_"))
        points.append((temp, printed(log)["count"]))
    if len(points) != 3:
        raise CurveError(f"{len(points)} conversion runs at tt under {conversion_folder}, 3 expected")
    points.sort()
    axes.plot([p[0] for p in points], [p[1] for p in points], "ko", markersize=4,
              label="tt, transistors, code 16")
    axes.set_xlabel("Temperature (°C)")
    axes.set_ylabel("Count")
    axes.set_xlim(-40, 125)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    finish(figure, out, note)


def conversion_wave(wave_folder, out, note):
    tables = list(Path(wave_folder).glob("spec/conversion_wave/*/conversion_wave.txt"))
    if len(tables) != 1:
        raise CurveError(f"{len(tables)} waveform tables under {wave_folder}, 1 expected")
    bits = [f"c{bit}" for bit in range(11)]
    time, columns = read_columns(tables[0], ["ramp", "vbe", "cmp", "ramp_rst", "vddd"] + bits)
    vddd = columns["vddd"]
    count = sum((columns[name] > vddd / 2).astype(int) << bit for bit, name in enumerate(bits))
    time_us = time * 1e6

    # from the end of the hold; before rst_n rises the sequencer's outputs
    # are those of the co-simulation's start and mean nothing
    shown = time_us >= WAVE_FROM_US
    time_us = time_us[shown]
    count = count[shown]
    columns = {name: values[shown] for name, values in columns.items()}

    figure, (upper, middle, lower) = plt.subplots(3, 1, figsize=(5.6, 4.8), sharex=True,
                                                   gridspec_kw={"height_ratios": [2, 1, 1.3]})
    upper.plot(time_us, columns["ramp"], label="ramp")
    upper.plot(time_us, columns["vbe"], label="vbe (threshold)")
    upper.set_ylabel("V")
    upper.legend(fontsize=7, loc="lower right")
    middle.plot(time_us, columns["ramp_rst"], label="ramp_rst", color="tab:gray")
    middle.plot(time_us, columns["cmp"], label="cmp", color="tab:red")
    middle.set_ylabel("V")
    middle.legend(fontsize=7, loc="center left")
    lower.plot(time_us, count, color="k", drawstyle="steps-post")
    lower.set_ylabel("count")
    lower.set_xlabel("Time (µs)")
    for axes in (upper, middle, lower):
        axes.grid(alpha=0.3)
    finish(figure, out, note)


def ripple_phase(ripple_folder, out, note):
    figure, axes = plt.subplots(figsize=SIZE_IN)
    for corner in CORNERS:
        path = Path(ripple_folder) / f"table_{corner}.txt"
        if not path.is_file():
            raise CurveError(f"no ripple table {path}")
        text = path.read_text()
        if "FAILED" in text:
            raise CurveError(f"{path} lists a failed run")
        rows = re.findall(r"^\s*(\d+(?:\.\d+)?)\s+(-?\d+\.\d+)\s+(\d+\.\d+)\s*$", text, re.M)
        if len(rows) < 20:
            raise CurveError(f"{len(rows)} ripple phases in {path}, 20 expected")
        code = re.search(r"^code = (\d+)\s*$", text, re.M)
        if code is None:
            raise CurveError(f"{path} has no code")
        phases = [float(phase) for phase, _, _ in rows]
        shifts = [float(shift_k) for _, _, shift_k in rows]
        axes.plot(phases, shifts, "o-", color=COLOURS[corner], label=f"{corner}, code {code.group(1)}", markersize=3)
    axes.axhline(0.2, color="k", linestyle="--", linewidth=0.8, label="ripple_shift limit")
    axes.axhline(0.1, color="k", linestyle=":", linewidth=0.8, label="review margin")
    axes.set_xlabel("Ripple phase against the ramp release (degrees)")
    axes.set_ylabel("Reading shift (K)")
    axes.set_xticks(range(0, 360, 45))
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    finish(figure, out, note)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="datasheet curves")
    parser.add_argument("--model", required=True, help="signoff sim folder of the model bench at three corners")
    parser.add_argument("--samples", required=True, help="signoff sim folder of the model bench, 16 samples at tt")
    parser.add_argument("--conversion", required=True, help="signoff sim folder of conversion at tt, three temperatures")
    parser.add_argument("--wave", required=True, help="signoff sim folder of conversion_wave at tt")
    parser.add_argument("--ripple", required=True, help="make ripple-phases folder")
    parser.add_argument("--out", required=True, help="folder for the PNGs")
    parser.add_argument("--run", required=True, help="run description printed under each curve")
    args = parser.parse_args()

    out = Path(args.out)
    note = f"Generated by scripts/plot_curves.py (make curves), {args.run}"
    trim_error(args.model, args.samples, out / "curve_trim_error.png", note)
    count_curve(args.model, args.conversion, out / "curve_count.png", note)
    conversion_wave(args.wave, out / "curve_conversion.png", note)
    ripple_phase(args.ripple, out / "curve_ripple_phase.png",
                 "Generated by scripts/plot_curves.py (make curves) from the tables of make ripple-phases")


if __name__ == "__main__":
    try:
        main()
    except (CurveError, KeyError) as error:
        sys.exit(f"plot_curves: {error}")
