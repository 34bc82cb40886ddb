"""THD of a periodic waveform from whole periods."""
import numpy as np


def thd_pct(time, signal, f_fund, periods, harmonics=9, points_per_period=256):
    """THD in percent over the last `periods` whole periods of a transient."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 16:
        raise ValueError("waveform too short")
    span = periods / f_fund
    if time[-1] - time[0] < span * (1 - 1e-9):
        raise ValueError("waveform shorter than the periods asked for")
    if harmonics * 2 >= points_per_period:
        raise ValueError("too few points for the harmonics asked for")

    count = periods * points_per_period
    grid = time[-1] - span + np.arange(count) * span / count
    sampled = np.interp(grid, time, signal)
    spectrum = np.abs(np.fft.rfft(sampled - sampled.mean())) / count * 2
    fundamental = spectrum[periods]
    if fundamental == 0:
        raise ValueError("no fundamental")
    distortion = spectrum[[periods * k for k in range(2, harmonics + 1)]]
    return float(np.sqrt(np.sum(distortion**2)) / fundamental * 100)


def amplitude(time, signal, f_fund, periods):
    """Amplitude of the fundamental over the last `periods` whole periods."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    span = periods / f_fund
    if time.size < 16 or time[-1] - time[0] < span * (1 - 1e-9):
        raise ValueError("waveform shorter than the periods asked for")
    count = periods * 256
    grid = time[-1] - span + np.arange(count) * span / count
    sampled = np.interp(grid, time, signal)
    return float(np.abs(np.fft.rfft(sampled))[periods] / count * 2)
