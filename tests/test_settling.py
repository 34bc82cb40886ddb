import numpy as np
import pytest

from meas import settling


def step(tau=0.3e-6, t0=1e-6, final=5e-6, sign=1):
    time = np.linspace(0, 6e-6, 60001)
    signal = np.where(time < t0, 0.0, final * (1 - np.exp(-(time - t0) / tau)))
    return time, sign * signal


def test_exponential_settling():
    time, signal = step()
    expected = 1e-6 + 0.3e-6 * np.log(100)
    assert settling.settle_time(time, signal, 5e-6, 0.05e-6, 0.0) == pytest.approx(expected, abs=2e-9)


def test_negative_step():
    time, signal = step(sign=-1)
    expected = 1e-6 + 0.3e-6 * np.log(100)
    assert settling.settle_time(time, signal, -5e-6, 0.05e-6, 0.0) == pytest.approx(expected, abs=2e-9)


def test_late_excursion_counts():
    time, signal = step()
    signal = signal + np.where((time > 4e-6) & (time < 4.2e-6), 0.2e-6, 0.0)
    assert settling.settle_time(time, signal, 5e-6, 0.05e-6, 0.0) == pytest.approx(4.2e-6, abs=2e-9)


def test_start_is_subtracted():
    time, signal = step()
    expected = 0.3e-6 * np.log(100)
    assert settling.settle_time(time, signal, 5e-6, 0.05e-6, 1e-6) == pytest.approx(expected, abs=2e-9)


def test_never_settles_fails():
    time, signal = step(tau=3e-6)
    with pytest.raises(ValueError):
        settling.settle_time(time, signal, 5e-6, 0.05e-6, 0.0)


@pytest.mark.parametrize("rising, expected", [(True, 1.0e-6 + 0.3e-6 * np.log(2)), (False, None)])
def test_crossing_direction(rising, expected):
    time, signal = step()
    if expected is None:
        with pytest.raises(ValueError):
            settling.crossing_time(time, signal, 2.5e-6, rising=rising)
    else:
        assert settling.crossing_time(time, signal, 2.5e-6, rising=rising) == pytest.approx(expected, abs=2e-9)


@pytest.mark.parametrize("bumps, expected", [((0.1e-6, 0.3e-6), 0.3e-6), ((0.3e-6, 0.1e-6), 0.3e-6)])
def test_worst_excursion_both_orders(bumps, expected):
    time = np.linspace(0, 4e-6, 4001)
    signal = np.full_like(time, 5e-6)
    signal[(time > 1e-6) & (time < 1.1e-6)] += bumps[0]
    signal[(time > 2e-6) & (time < 2.1e-6)] -= bumps[1]
    assert settling.worst_excursion(time, signal, 5e-6, 0.5e-6) == pytest.approx(expected)


def square(edges=(1e-6, 3e-6, 5e-6), width=1e-6, high=1.8):
    time = np.linspace(0, 7e-6, 7001)
    signal = np.zeros_like(time)
    for edge in edges:
        signal[(time >= edge) & (time < edge + width)] = high
    return time, signal


@pytest.mark.parametrize("after, expected", [(None, 1e-6), (0.5e-6, 1e-6), (1.5e-6, 3e-6), (3.5e-6, 5e-6)])
def test_rising_crossing_after_a_time(after, expected):
    time, signal = square()
    assert settling.crossing_time(time, signal, 0.9, rising=True, after=after) == pytest.approx(expected, abs=2e-9)


@pytest.mark.parametrize("after, expected", [(None, 2e-6), (2.5e-6, 4e-6), (4.5e-6, 6e-6)])
def test_falling_crossing_after_a_time(after, expected):
    time, signal = square()
    assert settling.crossing_time(time, signal, 0.9, rising=False, after=after) == pytest.approx(expected, abs=2e-9)


def test_no_crossing_after_the_last_edge():
    time, signal = square()
    with pytest.raises(ValueError):
        settling.crossing_time(time, signal, 0.9, rising=True, after=5.5e-6)


def test_worst_excursion_before_start_is_ignored():
    time = np.linspace(0, 4e-6, 4001)
    signal = np.full_like(time, 5e-6)
    signal[(time > 0.2e-6) & (time < 0.3e-6)] += 1e-6
    signal[(time > 2e-6) & (time < 2.1e-6)] += 0.1e-6
    assert settling.worst_excursion(time, signal, 5e-6, 1e-6) == pytest.approx(0.1e-6)
