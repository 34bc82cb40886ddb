"""Integrates a noise density over a band."""
import numpy as np


def integrate_rms(freq, density, f_low, f_high):
    """RMS of an amplitude density (unit/rtHz) from f_low to f_high, trapezoids on the sampled grid."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.shape != density.shape or freq.size < 2:
        raise ValueError("density and frequency differ in length")
    if not np.all(np.diff(freq) > 0):
        raise ValueError("frequency is not increasing")
    if freq[0] > f_low * (1 + 1e-9) or freq[-1] < f_high * (1 - 1e-9):
        raise ValueError(f"band {f_low:g} to {f_high:g} Hz not covered by {freq[0]:g} to {freq[-1]:g} Hz")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ValueError("density is not finite and positive")

    grid = np.unique(np.concatenate([[f_low, f_high], freq[(freq > f_low) & (freq < f_high)]]))
    # interpolate the power on a log-frequency axis, as ngspice samples it
    power = np.interp(np.log(grid), np.log(freq), density**2)
    return float(np.sqrt(np.trapezoid(power, grid)))
