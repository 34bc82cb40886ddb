import numpy as np
import pytest

from meas import noise


def test_white_noise_band():
    freq = np.logspace(3, 8, 501)
    density = np.full_like(freq, 10e-12)
    # 10 pA/rtHz over 990 kHz
    assert noise.integrate_rms(freq, density, 1e4, 1e6) == pytest.approx(10e-12 * np.sqrt(990e3), rel=1e-3)


def test_flicker_noise_band():
    freq = np.logspace(3, 8, 2001)
    density = np.sqrt(1e-20 / freq)
    expected = np.sqrt(1e-20 * np.log(100))
    assert noise.integrate_rms(freq, density, 1e4, 1e6) == pytest.approx(expected, rel=1e-3)


def test_band_edges_are_respected():
    freq = np.logspace(3, 8, 501)
    density = np.where(freq > 2e6, 1e-9, 1e-12)
    assert noise.integrate_rms(freq, density, 1e4, 1e6) == pytest.approx(1e-12 * np.sqrt(990e3), rel=1e-3)


def test_band_not_covered_fails():
    freq = np.logspace(4.5, 8, 101)
    with pytest.raises(ValueError):
        noise.integrate_rms(freq, np.ones_like(freq), 1e4, 1e6)


def test_bad_density_fails():
    freq = np.logspace(3, 8, 101)
    density = np.ones_like(freq)
    density[3] = np.nan
    with pytest.raises(ValueError):
        noise.integrate_rms(freq, density, 1e4, 1e6)
