"""Tests of the channel model"""

import math

import pytest

from jinpeak import model
from jinpeak.model import (Channel, ELECTRON_C, crrc_peak_factor, crrc_pulse, enc_electrons,
                           fit_noise, fwhm_kev, read_columns, read_points, shaper_shape,
                           window_leakage, worst)

TAU = 250e-9


def ideal_step_response(gain, step, start=1e-6, end=8e-6, dt=2e-9, baseline=0.8):
    times = [k * dt for k in range(int(end / dt))]
    values = [baseline - step * gain * crrc_pulse(t - start, TAU) for t in times]
    return times, values


def test_peak_factor_of_crrc4():
    # Convention: the peak of the step response per unit midband gain, n^n e^-n / n!
    assert crrc_peak_factor(4) == pytest.approx(0.1954, abs=1e-4)


def test_shape_of_an_ideal_pulse():
    times, values = ideal_step_response(5.5, 0.1)
    shape = shaper_shape(times, values, 1e-6, 0.1)
    assert shape["gain"] == pytest.approx(5.5, rel=0.01)
    assert shape["peaking_s"] == pytest.approx(4 * TAU, rel=0.01)
    assert shape["peak_factor"] == pytest.approx(0.1954, rel=0.01)
    assert shape["peak_per_volt"] == pytest.approx(5.5 * 0.1954, rel=0.01)


def test_shape_of_a_rising_pulse_fails():
    times, values = ideal_step_response(5.5, -0.1)
    with pytest.raises(ValueError):
        shaper_shape(times, values, 1e-6, 0.1)


def test_enc_of_parallel_white_noise():
    # Closed form: ENC^2 = c0 tau / (2 pi) * (pi/2) (7!!/8!!) / (q pf)^2
    c0 = 2 * ELECTRON_C * 50e-12
    expected = math.sqrt(c0 * TAU / (2 * math.pi) * math.pi / 2 * 105 / 384) / (ELECTRON_C * 0.19537)
    assert enc_electrons(c0, 0, 0, TAU) == pytest.approx(expected, rel=0.005)
    assert expected == pytest.approx(16.7, abs=0.2)
    assert enc_electrons(2 * c0, 0, 0, TAU) == pytest.approx(math.sqrt(2) * expected, rel=0.005)


def test_enc_of_series_white_noise():
    # Closed form: ENC^2 = c2 / (8 pi^3 tau) * (pi/2) (5!!/6!! - 7!!/8!!) / (q pf)^2
    c2 = (2 * math.pi * 7e-12) ** 2 * (3e-9) ** 2
    integral = math.pi / 2 * (15 / 48 - 105 / 384)
    expected = math.sqrt(c2 / (8 * math.pi ** 3 * TAU) * integral) / (ELECTRON_C * 0.19537)
    assert enc_electrons(0, 0, c2, TAU) == pytest.approx(expected, rel=0.005)
    # Series noise falls with a longer time constant, parallel noise rises
    assert enc_electrons(0, 0, c2, 2 * TAU) < expected
    assert enc_electrons(1e-28, 0, 0, 2 * TAU) > enc_electrons(1e-28, 0, 0, TAU)


def test_negative_noise_fails():
    with pytest.raises(ValueError):
        enc_electrons(-1e-27, 0, 0, TAU)


def test_fit_recovers_the_noise_terms():
    c0, c1, c2 = 6e-28, 2e-33, 5e-38
    frequencies = [10 ** (4 + 0.05 * k) for k in range(45)]
    densities = [math.sqrt(c0 + c1 * f + c2 * f * f) for f in frequencies]
    fitted = fit_noise(frequencies, densities, 1e4, 2e6)
    for got, want in zip(fitted, (c0, c1, c2)):
        assert got == pytest.approx(want, rel=0.01)


def test_fit_drops_a_negative_term():
    frequencies = [10 ** (4 + 0.05 * k) for k in range(45)]
    densities = [math.sqrt(6e-28 - 1e-34 * f + 5e-38 * f * f) for f in frequencies]
    fitted = fit_noise(frequencies, densities, 1e4, 2e6)
    assert fitted[1] == 0
    assert fitted[0] > 0 and fitted[2] > 0


def test_fit_needs_the_band():
    with pytest.raises(ValueError):
        fit_noise([1e2, 1e3], [1e-13, 1e-13])


def test_line_width_statistics_alone():
    # 20 fC in germanium: N = 124830 pairs, sigma = sqrt(F N) pairs of 2.96 eV
    pairs = 20e-15 / ELECTRON_C
    expected = 2.3548 * math.sqrt(0.083 * pairs) * 2.96e-3
    assert fwhm_kev(20, 0, 1.0) == pytest.approx(expected, rel=0.001)
    assert fwhm_kev(20, 0, 1.0) == pytest.approx(0.71, abs=0.01)


def test_line_width_with_noise_and_slope():
    width = fwhm_kev(10, 300, 1.0)
    assert width > fwhm_kev(10, 0, 1.0)
    assert fwhm_kev(10, 300, 0.5) == pytest.approx(width / 2, rel=1e-9)
    with pytest.raises(ValueError):
        fwhm_kev(-1, 300, 1.0)


def test_worst_in_both_orders():
    assert worst([1.0, -3.0]) == -3.0
    assert worst([-3.0, 1.0]) == -3.0
    assert worst([3.0, -1.0]) == 3.0
    assert worst([-1.0, 3.0]) == 3.0
    with pytest.raises(ValueError):
        worst([])


def test_window_leakage_both_edges():
    rows = [(0, 1.2, 1.8), (100e-12, 1.15, 1.8), (200e-12, 0.5, 1.8)]
    assert window_leakage(rows) == 200e-12
    rows = [(0, 1.2, 1.8), (100e-12, 1.45, 1.8), (200e-12, 0.5, 1.8)]
    assert window_leakage(rows) == 100e-12
    assert window_leakage(rows[:1]) is None


def synthetic_channel(error_mv=0.0, offset_mv=2.0, return_mv_us=0.0):
    charges = model.CHARGES_FC
    csa = {"points": [(q, 23.0 * q, return_mv_us, 24.0 * q) for q in charges],
           "recovery_us": 200.0, "recovery_pa": 100.0, "rout_ohm": 800.0,
           "leakage": [(0, 1.2, 1.8), (300e-12, 0.5, 1.8)]}
    shaper = {"points": [(s, 1.1 * s, 1.0) for s in model.SHAPER_STEPS_MV],
              "shape": {"area_to_peak_s": 0.5e-6, "tau_s": TAU}, "baseline_v": 0.8}
    pdh = {"hold_offset_mv": offset_mv, "points": [(a, error_mv, 0.001) for a in (10, 100, 300, 700)]}
    return Channel(csa, shaper, pdh, None)


def test_channel_gain_and_its_signs():
    # 10 fC: 230 mV of B, 253 mV at the shaper, less the 2 mV hold offset
    channel = synthetic_channel()
    assert channel.gain_mv_fc() == pytest.approx(25.1, rel=1e-6)
    assert channel.inl_pct() == pytest.approx(0, abs=1e-6)
    # A held value 1 mV below the shaper minimum adds 1 mV of amplitude
    assert synthetic_channel(error_mv=-1.0).held_mv(10) == pytest.approx(252.0, rel=1e-6)
    # B returning at 2 mV/us over 0.5 us of area to the peak takes 1 mV off the shaper peak
    assert synthetic_channel(return_mv_us=2.0).shaper_amplitude_mv(10) == pytest.approx(252.0, rel=1e-6)


def test_channel_rate_and_leakage():
    channel = synthetic_channel()
    # 100 pA carries 20 fC away 5000 times a second
    assert channel.rate_khz() == pytest.approx(5.0, rel=1e-6)
    assert channel.rate_khz(100e-12) == pytest.approx(2.5, rel=1e-6)
    assert channel.leakage_limit_pa() == (pytest.approx(150.0), pytest.approx(300.0))


def test_garbled_point_fails():
    with pytest.raises(ValueError):
        read_points(["csa_point 1 22.8 1.3"], "csa_point", 4, 1)
    with pytest.raises(ValueError):
        read_points(["csa_point 1 22.8 nan 23"], "csa_point", 4, 1)
    with pytest.raises(ValueError):
        read_points(["csa_point 1 22.8 1.3 23"], "csa_point", 4, 2)


def test_missing_or_garbled_data_file_fails(tmp_path):
    with pytest.raises(OSError):
        read_columns(tmp_path / "absent.txt", 1)
    path = tmp_path / "short.txt"
    path.write_text("1 2\n3 4 5\n6 7\n")
    with pytest.raises(ValueError):
        read_columns(path, 1)


def test_bench_without_its_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert model.main(["model"]) != 0
    assert model.main(["model", "--garbled"]) != 0
