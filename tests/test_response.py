import numpy as np
import pytest

from meas import rawfile, response


def analytic(f0=1.0e6, q=0.72, gain=1.0, fp=8e6, fz=None):
    """Written out as polynomials in s, apart from response.model."""
    freq = np.logspace(3, 8, 251)
    s = 2j * np.pi * freq
    w0, wp = 2 * np.pi * f0, 2 * np.pi * fp
    numerator = gain * w0**2 * wp * (np.polyval([1 / (2 * np.pi * fz), 1], s) if fz else 1)
    denominator = np.polyval(np.polymul([1, w0 / q, w0**2], [1, wp]), s)
    return freq, numerator / denominator


def test_fit_recovers_biquad_with_extra_pole():
    freq, h = analytic()
    fit = response.fit_lowpass(freq, h)
    assert fit["f0"] == pytest.approx(1.0e6, rel=1e-4)
    assert fit["q"] == pytest.approx(0.72, rel=1e-4)
    assert fit["fp"] == pytest.approx(8e6, rel=1e-3)
    assert fit["gain"] == pytest.approx(1.0, rel=1e-4)


def test_fit_keeps_sign_of_gain():
    freq, h = analytic(gain=-0.98, f0=1.3e6, q=0.6)
    fit = response.fit_lowpass(freq, h)
    assert fit["gain"] == pytest.approx(-0.98, rel=1e-4)
    assert fit["f0"] == pytest.approx(1.3e6, rel=1e-4)
    assert fit["q"] == pytest.approx(0.6, rel=1e-4)


def test_minus_90_degree_point_is_not_f0():
    # the extra pole moves the -90 degree point well below f0, which the fit must not follow
    freq, h = analytic()
    phase = np.unwrap(np.angle(h))
    f90 = np.interp(-np.pi / 2, -phase, freq)
    assert f90 < 0.95e6
    assert response.fit_lowpass(freq, h)["f0"] == pytest.approx(1e6, rel=1e-4)


def test_fit_from_ngspice_raw(biquad_raw):
    freq, traces = rawfile.read(biquad_raw, ["v(d)"])
    fit = response.fit_lowpass(freq, traces["v(d)"])
    assert fit["f0"] == pytest.approx(1.0e6, rel=2e-3)
    assert fit["q"] == pytest.approx(0.72, rel=2e-3)
    assert fit["fp"] == pytest.approx(8e6, rel=1e-2)


@pytest.mark.parametrize("fz", [15e6, -15e6, 40e6, -22e6])
def test_fit_finds_zero_in_either_half_plane(fz):
    freq, h = analytic(f0=0.96e6, q=0.77, fp=9.6e6, fz=fz)
    fit = response.fit_lowpass(freq, h)
    assert fit["fz"] == pytest.approx(fz, rel=1e-3)
    assert fit["f0"] == pytest.approx(0.96e6, rel=1e-5)
    assert fit["q"] == pytest.approx(0.77, rel=1e-5)
    assert fit["rms_error"] < 1e-6


def test_right_half_plane_zero_moves_f0_if_left_out():
    # the old fit without a zero read 1.0 to 1.2% high on such a response
    freq, h = analytic(f0=0.96e6, q=0.77, fp=9.6e6, fz=-16e6)
    assert response.fit_lowpass(freq, h)["f0"] == pytest.approx(0.96e6, rel=1e-5)


def test_no_zero_fits_as_none():
    freq, h = analytic()
    fit = response.fit_lowpass(freq, h)
    assert abs(fit["fz"]) > 1e10


def test_response_of_another_form_fails():
    # Butterworth times a 3 MHz biquad of Q 2: outside the model, must not give an f0
    freq = np.logspace(4, 8, 101)
    s = 2j * np.pi * freq
    w0, w1 = 2 * np.pi * 1e6, 2 * np.pi * 3e6
    h = w0**2 / (s**2 + s * w0 * np.sqrt(2) + w0**2) * w1**2 / (s**2 + s * w1 / 2 + w1**2)
    with pytest.raises(ValueError, match="no low-pass biquad"):
        response.fit_lowpass(freq, h)


def test_fit_error_bound_is_a_parameter():
    freq, h = analytic()
    noisy = h * (1 + 0.02 * np.cos(freq / 1e5))
    with pytest.raises(ValueError):
        response.fit_lowpass(freq, noisy)
    assert response.fit_lowpass(freq, noisy, max_error=0.1)["rms_error"] > response.MAX_FIT_ERROR


def test_fit_rejects_garbage():
    freq, h = analytic()
    with pytest.raises(ValueError):
        response.fit_lowpass(freq[:5], h[:5])
    bad = h.copy()
    bad[10] = np.nan
    with pytest.raises(ValueError):
        response.fit_lowpass(freq, bad)


@pytest.mark.parametrize("f0s, expected", [
    ({0: 0.90e6, 1: 0.97e6, 2: 1.06e6}, 1),
    ({0: 1.06e6, 1: 0.97e6, 2: 0.90e6}, 1),
    ({0: 0.94e6, 1: 1.07e6}, 0),
    ({0: 1.07e6, 1: 0.94e6}, 1),
])
def test_nearest_code_both_orders(f0s, expected):
    assert response.nearest_code(f0s, 1.0e6) == expected


@pytest.mark.parametrize("f0s", [
    {0: 0.96e6, 1: 1.04e6},
    {1: 1.04e6, 0: 0.96e6},
    {3: 1.04e6, 5: 0.96e6},
    {5: 0.96e6, 3: 1.04e6},
])
def test_nearest_code_tie_goes_to_lower_code(f0s):
    assert response.nearest_code(f0s, 1.0e6) == min(f0s)


@pytest.mark.parametrize("f0s, expected", [
    ({0: 1.00, 1: 1.05, 2: 1.15}, 100 * (1.15 / 1.05 - 1)),
    ({0: 1.00, 1: 1.10, 2: 1.155}, 10.0),
])
def test_max_step_both_orders(f0s, expected):
    assert response.max_step_pct(f0s) == pytest.approx(expected, rel=1e-9)


def test_max_step_needs_contiguous_codes():
    with pytest.raises(ValueError):
        response.max_step_pct({0: 1.0, 2: 1.1})


def integrator_with_pole(unity, pole):
    freq = np.logspace(3, 8, 801)
    s = 2j * np.pi * freq
    return freq, (2 * np.pi * unity) / s / (1 + s / (2 * np.pi * pole))


def test_phase_margin_of_integrator_with_pole():
    # |T| = 1 where (f/unity) sqrt(1 + (f/pole)^2) = 1
    freq, loop_gain = integrator_with_pole(0.72e6, 1.39e6)
    margin, crossing = response.phase_margin(freq, loop_gain)
    f = 0.72e6
    for _ in range(50):
        f = 0.72e6 / np.sqrt(1 + (f / 1.39e6) ** 2)
    assert crossing == pytest.approx(f, rel=1e-3)
    assert margin == pytest.approx(90 - np.degrees(np.arctan(f / 1.39e6)), abs=0.1)


@pytest.mark.parametrize("poles", [(1.39e6, 20e6), (20e6, 1.39e6)])
def test_phase_margin_two_poles_both_orders(poles):
    freq = np.logspace(3, 8, 801)
    s = 2j * np.pi * freq
    loop_gain = (2 * np.pi * 0.72e6) / s / (1 + s / (2 * np.pi * poles[0])) / (1 + s / (2 * np.pi * poles[1]))
    margin, crossing = response.phase_margin(freq, loop_gain)
    phase = -90 - np.degrees(np.arctan(crossing / 1.39e6)) - np.degrees(np.arctan(crossing / 20e6))
    assert margin == pytest.approx(180 + phase, abs=0.1)
    assert 40 < margin < 70


def test_phase_margin_sign_matters():
    # a loop gain of the wrong sign has 180 degrees less margin
    freq, loop_gain = integrator_with_pole(0.72e6, 1.39e6)
    good, _ = response.phase_margin(freq, loop_gain)
    bad, _ = response.phase_margin(freq, -loop_gain)
    assert bad == pytest.approx(good - 180, abs=0.1) or bad == pytest.approx(good + 180, abs=0.1)
    assert abs(bad - good) > 170


def test_phase_margin_needs_a_crossing():
    freq, loop_gain = integrator_with_pole(0.72e6, 1.39e6)
    with pytest.raises(ValueError):
        response.phase_margin(freq, loop_gain * 1e6)
