# ============================================================================
# noise_estimate.py  -  single-conversion noise from .noise spectra
# ============================================================================

import math
import sys

import numpy as np

from .measure import MeasureError, read_wrdata
from .spice_run import log_figures, run_folder

# Ramp capacitance at code 16, the design value. It sets only the length of
# the charge integral, to which the estimate is insensitive.
RAMP_CAP_F = 8.2e-12
SENSE_OHM = 1e6
NEEDED = ("noise_temp_c", "temp_step_k", "i_ramp_a", "vbe_v", "i_ramp_other_a", "vbe_other_v",
          "trip_out_v", "trip_vddd_v")

# A comparator at its trip point has a gain of thousands. The output must sit
# within a tenth of VDDD of mid-supply, or the transfer is that of a rail.
TRIP_WINDOW = 0.1
GAIN_MIN = 100.0

# The sweep must start on the flat part of the transfer, a decade or more
# below its first pole, and end where the output spectrum has fallen, so
# that the part beyond the last point, about f S(f) for a fall of 1/f^2 or
# faster, is a small share of the integral.
FLAT_TOLERANCE = 0.01
TAIL_SHARE = 0.01


def integrate(freq, density_sq):
    """Trapezoidal integral of a power density over frequency."""
    freq = np.asarray(freq, dtype=float)
    density_sq = np.asarray(density_sq, dtype=float)
    if freq.size < 2 or np.any(np.diff(freq) <= 0):
        raise MeasureError("a spectrum needs two or more rising frequencies")
    return float(np.trapezoid(density_sq, freq))


def charge_rms(freq, current_density, ramp_s):
    """RMS charge of a current noise integrated over a ramp of ramp_s.

    The charge is the current through a window of length ramp_s, whose power
    response is (sin(pi f t) / (pi f))^2, and ngspice's densities are one-sided.
    """
    freq = np.asarray(freq, dtype=float)
    window = (np.sin(np.pi * freq * ramp_s) / (np.pi * freq)) ** 2
    return math.sqrt(integrate(freq, np.asarray(current_density) ** 2 * window))


def voltage_rms(freq, voltage_density):
    return math.sqrt(integrate(freq, np.asarray(voltage_density) ** 2))


def band_noise(freq, output_density, input_density):
    """Input-referred RMS noise of a stage over its own band.

    The output noise is integrated and divided by the low-frequency gain,
    which is the input-referred density weighted by |H(f)/H(0)|^2. Returns
    the RMS noise, the low-frequency gain and the noise bandwidth.
    """
    freq = np.asarray(freq, dtype=float)
    output_density = np.asarray(output_density, dtype=float)
    input_density = np.asarray(input_density, dtype=float)
    if output_density.shape != freq.shape or input_density.shape != freq.shape:
        raise MeasureError("the spectra and the frequencies must have one length")
    if np.any(input_density <= 0) or np.any(output_density < 0):
        raise MeasureError("a noise density must be positive")
    gain = output_density / input_density
    total = integrate(freq, output_density**2)

    decade = np.searchsorted(freq, 10 * freq[0])
    if decade >= freq.size:
        raise MeasureError("the sweep spans less than a decade")
    if abs(gain[decade] / gain[0] - 1) > FLAT_TOLERANCE:
        raise MeasureError(f"the gain moves from {gain[0]:.4g} to {gain[decade]:.4g} "
                           "over the sweep's first decade")
    tail = freq[-1] * output_density[-1] ** 2
    if not total > 0 or tail > TAIL_SHARE * total:
        raise MeasureError(f"the spectrum has not fallen by {freq[-1]:.3g} Hz "
                           f"(tail {tail:.3g} against {total:.3g} V^2)")

    bandwidth = integrate(freq, (gain / gain[0]) ** 2)
    return math.sqrt(total) / gain[0], float(gain[0]), bandwidth


def kelvin_rms(i_ramp, vbe, charge, threshold, log_slope_per_k, cap=RAMP_CAP_F):
    """Temperature noise of one reading.

    The ramp time is t = C VBE / I. Charge noise and threshold noise add as
    fractions of C VBE and VBE, and the reading moves by d(ln t)/dT.
    """
    if i_ramp <= 0 or vbe <= 0 or log_slope_per_k == 0:
        raise MeasureError("the ramp current, VBE and the slope must be nonzero")
    fraction = math.hypot(charge / (cap * vbe), threshold / vbe)
    return fraction / abs(log_slope_per_k)


def main():
    folder = run_folder()
    found = log_figures(folder / "run.log", NEEDED)

    i_ramp, vbe = found["i_ramp_a"], found["vbe_v"]
    step = found["temp_step_k"]
    log_slope = (math.log(found["vbe_other_v"] / vbe) - math.log(found["i_ramp_other_a"] / i_ramp)) / step
    ramp_s = RAMP_CAP_F * vbe / i_ramp

    freq, ramp = read_wrdata(folder / "noise_ramp.txt", ["sense"])
    charge = charge_rms(freq, ramp["sense"] / SENSE_OHM, ramp_s)
    freq, threshold = read_wrdata(folder / "noise_vbe.txt", ["vbe"])
    vbe_noise = voltage_rms(freq, threshold["vbe"])

    share = found["trip_out_v"] / found["trip_vddd_v"]
    if not abs(share - 0.5) <= TRIP_WINDOW:
        raise MeasureError(f"the check comparator sits at {found['trip_out_v']:.4g} V "
                           f"of {found['trip_vddd_v']:.4g} V, not at its trip point")
    freq, comparator = read_wrdata(folder / "noise_comparator.txt", ["out", "in"])
    comparator_noise, gain, bandwidth = band_noise(freq, comparator["out"], comparator["in"])
    if gain < GAIN_MIN:
        raise MeasureError(f"comparator gain {gain:.3g} at its trip point, below {GAIN_MIN:g}")
    threshold_noise = math.hypot(vbe_noise, comparator_noise)

    print(f"ramp_charge_fc = {charge * 1e15:.4g}")
    print(f"vbe_noise_uv = {vbe_noise * 1e6:.4g}")
    print(f"comparator_noise_uv = {comparator_noise * 1e6:.4g}")
    print(f"comparator_gain = {gain:.4g}")
    print(f"comparator_band_hz = {bandwidth:.4g}")
    print(f"log_slope_ppm_per_k = {log_slope * 1e6:.4g}")
    print(f"noise_ramp_k = {kelvin_rms(i_ramp, vbe, charge, 0.0, log_slope):.4g}")
    print(f"noise_vbe_k = {kelvin_rms(i_ramp, vbe, 0.0, vbe_noise, log_slope):.4g}")
    print(f"noise_comparator_k = {kelvin_rms(i_ramp, vbe, 0.0, comparator_noise, log_slope):.4g}")
    print(f"noise_k_rms = {kelvin_rms(i_ramp, vbe, charge, threshold_noise, log_slope):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        sys.exit(f"noise_estimate: {error}")
