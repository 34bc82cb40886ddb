import numpy as np
import pytest

from meas import distortion


def tone(h2=0.0, h3=0.0, f=100e3, periods=10, points=4000, offset=10e-6, jitter=False):
    time = np.linspace(0, periods / f, points)
    if jitter:
        rng = np.random.default_rng(7)
        time = np.sort(np.concatenate([[0, periods / f], rng.uniform(0, periods / f, points - 2)]))
    w = 2 * np.pi * f * time
    signal = offset + 10e-6 * (np.sin(w) + h2 * np.sin(2 * w + 0.3) + h3 * np.sin(3 * w - 1.1))
    return time, signal


def test_known_thd():
    time, signal = tone(h2=0.01, h3=0.005)
    assert distortion.thd_pct(time, signal, 100e3, 4) == pytest.approx(100 * np.hypot(0.01, 0.005), rel=1e-3)


def test_uneven_time_steps():
    time, signal = tone(h2=0.003, points=20000, jitter=True)
    assert distortion.thd_pct(time, signal, 100e3, 4) == pytest.approx(0.3, rel=2e-2)


def test_pure_tone_is_clean():
    time, signal = tone()
    assert distortion.thd_pct(time, signal, 100e3, 4) < 1e-3


def test_amplitude():
    time, signal = tone(h2=0.02)
    assert distortion.amplitude(time, signal, 100e3, 4) == pytest.approx(10e-6, rel=1e-4)


def test_too_short_fails():
    time, signal = tone(periods=2)
    with pytest.raises(ValueError):
        distortion.thd_pct(time, signal, 100e3, 4)


def tone_with_start_up(periods=10, f=100e3):
    """A clean tone whose first four periods carry a decaying offset and a large second harmonic."""
    time = np.linspace(0, periods / f, 40001)
    w = 2 * np.pi * f * time
    start_up = np.exp(-time * f / 0.4)
    signal = 10e-6 * (np.sin(w) + 0.3 * start_up * np.sin(2 * w)) + 5e-6 * start_up
    return time, signal


def test_thd_from_last_periods():
    time, signal = tone_with_start_up()
    assert distortion.thd_pct(time, signal, 100e3, 4) < 1e-3
    # the first four periods carry a strong second harmonic
    first = time <= 4 / 100e3
    assert distortion.thd_pct(time[first], signal[first], 100e3, 4) > 1.0


def test_amplitude_from_last_periods():
    time, signal = tone_with_start_up()
    ramp = 10e-6 * np.minimum(1, time * 100e3 / 5)
    shaped = ramp * np.sin(2 * np.pi * 100e3 * time)
    assert distortion.amplitude(time, shaped, 100e3, 4) == pytest.approx(10e-6, rel=1e-3)
    assert distortion.amplitude(time, signal, 100e3, 4) == pytest.approx(10e-6, rel=1e-3)
