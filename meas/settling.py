"""Settling and edge times of transient waveforms."""
import numpy as np


def crossing_time(time, signal, level, rising=True, after=None):
    """First time after `after` at which the signal crosses `level` in the given direction."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2:
        raise ValueError("waveform too short")
    above = signal > level
    edges = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    if after is not None:
        edges = edges[time[edges + 1] > after]
    if edges.size == 0:
        raise ValueError("no such crossing")
    i = edges[0]
    return float(time[i] + (level - signal[i]) * (time[i + 1] - time[i]) / (signal[i + 1] - signal[i]))


def settle_time(time, signal, final, tolerance, start):
    """Time from `start` until the signal stays within final plus or minus tolerance."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2:
        raise ValueError("waveform too short")
    if tolerance <= 0:
        raise ValueError("tolerance must be positive")
    window = time >= start
    if not np.any(window):
        raise ValueError("start lies after the waveform")
    outside = np.nonzero(window & (np.abs(signal - final) > tolerance))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == time.size - 1:
        raise ValueError("still outside the band at the end")
    return float(time[last + 1] - start)


def worst_excursion(time, signal, final, start):
    """Largest distance from final at or after `start`."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    window = time >= start
    if time.shape != signal.shape or not np.any(window):
        raise ValueError("nothing after start")
    return float(np.max(np.abs(signal[window] - final)))
