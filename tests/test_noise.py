# ============================================================================
# test_noise.py  -  known-answer tests of the noise estimate
# ============================================================================

import math

import numpy as np
import pytest

from wurl_ramp import noise_estimate
from wurl_ramp.measure import MeasureError


def test_white_current_noise_charge():
    # One-sided white density S over a window t gives a charge variance S t / 2
    density = 1e-15
    ramp = 10e-6
    freq = np.logspace(0, 10, 20001)
    charge = noise_estimate.charge_rms(freq, np.full(freq.size, density), ramp)
    assert charge == pytest.approx(math.sqrt(density**2 * ramp / 2), rel=0.02)
    doubled = noise_estimate.charge_rms(freq, np.full(freq.size, 2 * density), ramp)
    assert doubled == pytest.approx(2 * charge, rel=1e-6)


def test_flat_voltage_noise():
    freq = np.linspace(0, 1e6, 101)
    assert noise_estimate.voltage_rms(freq, np.full(101, 1e-6)) == pytest.approx(1e-3)


def test_kelvin_from_fractions():
    # 1e-4 of the threshold with a 3300 ppm/K slope is 0.0303 K
    kelvin = noise_estimate.kelvin_rms(0.5e-6, 0.65, 0.0, 65e-6, -3.3e-3)
    assert kelvin == pytest.approx(1e-4 / 3.3e-3)
    assert noise_estimate.kelvin_rms(0.5e-6, 0.65, 0.0, 65e-6, 3.3e-3) == pytest.approx(kelvin)


def test_bad_spectrum_and_slope_fail():
    with pytest.raises(MeasureError):
        noise_estimate.integrate([1, 1], [1, 1])
    with pytest.raises(MeasureError):
        noise_estimate.kelvin_rms(0.5e-6, 0.65, 1e-15, 1e-5, 0.0)


def one_pole(freq, density, gain, pole_hz):
    output = density * gain / np.sqrt(1 + (freq / pole_hz) ** 2)
    return output, np.full(freq.size, density)


def test_one_pole_band():
    # White S through one pole at fp integrates to S * pi/2 * fp at the input
    density = 50e-9
    pole = 2e6
    freq = np.logspace(3, 10, 1401)
    output, source = one_pole(freq, density, 3e4, pole)
    noise, gain, band = noise_estimate.band_noise(freq, output, source)
    assert gain == pytest.approx(3e4)
    assert band == pytest.approx(math.pi / 2 * pole, rel=0.02)
    assert noise == pytest.approx(math.sqrt(density**2 * math.pi / 2 * pole), rel=0.02)

    wider, _, _ = noise_estimate.band_noise(freq, *one_pole(freq, density, 3e4, 4 * pole))
    assert wider == pytest.approx(2 * noise, rel=0.02)


def test_band_needs_rising_frequencies():
    freq = np.logspace(3, 10, 1401)
    output, source = one_pole(freq, 50e-9, 3e4, 2e6)
    with pytest.raises(MeasureError):
        noise_estimate.band_noise(freq[::-1], output[::-1], source[::-1])


def test_band_needs_flat_start_and_fallen_end():
    freq = np.logspace(3, 10, 1401)
    output, source = one_pole(freq, 50e-9, 3e4, 2e6)
    with pytest.raises(MeasureError):
        noise_estimate.band_noise(freq[freq > 1e6], output[freq > 1e6], source[freq > 1e6])
    with pytest.raises(MeasureError):
        noise_estimate.band_noise(freq[freq < 2e7], output[freq < 2e7], source[freq < 2e7])
    with pytest.raises(MeasureError):
        noise_estimate.band_noise(freq, output[:-1], source)


def write_run(folder, trip_out_v):
    freq = np.logspace(0, 10, 2001)
    figures = dict(noise_temp_c=27, temp_step_k=4, i_ramp_a=0.5e-6, vbe_v=0.65, i_ramp_other_a=0.51e-6,
                   vbe_other_v=0.644, trip_out_v=trip_out_v, trip_vddd_v=1.2)
    (folder / "run.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
    silent = np.full(freq.size, 1e-30)
    np.savetxt(folder / "noise_ramp.txt", np.column_stack([freq, silent]))
    np.savetxt(folder / "noise_vbe.txt", np.column_stack([freq, silent]))
    output, source = one_pole(freq, 50e-9, 3e4, 2e6)
    np.savetxt(folder / "noise_comparator.txt", np.column_stack([freq, output, freq, source]))


def test_estimate_from_run_folder(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, 0.6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    noise_estimate.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["comparator_noise_uv"]) == pytest.approx(50e-3 * math.sqrt(math.pi / 2 * 2e6), rel=0.02)
    assert float(printed["comparator_gain"]) == pytest.approx(3e4, rel=1e-3)


def test_estimate_refuses_comparator_at_a_rail(tmp_path, monkeypatch):
    write_run(tmp_path, 1.19)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        noise_estimate.main()
