import numpy as np
import pytest

from meas import rawfile, response


def analytic(f0=1.0e6, q=0.72, gain=1.0, fp=8e6):
    freq = np.logspace(3, 8, 251)
    return freq, response.model(freq, gain, f0, q, fp)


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
