"""Fits a low-pass biquad times one real pole to a complex current response."""
import numpy as np
from scipy.optimize import least_squares


def model(freq, gain, f0, q, fp):
    s = 2j * np.pi * np.asarray(freq)
    w0 = 2 * np.pi * f0
    return gain * w0**2 / (s**2 + s * w0 / q + w0**2) / (1 + s / (2 * np.pi * fp))


def fit_lowpass(freq, response):
    """Returns dict(gain, f0, q, fp) fitted to a complex low-pass response."""
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    if freq.size < 8 or freq.shape != response.shape:
        raise ValueError("too few points to fit")
    if not np.all(np.isfinite(response)) or not np.all(freq > 0):
        raise ValueError("response is not finite")

    gain0 = response[np.argmin(freq)].real
    if abs(gain0) == 0:
        raise ValueError("no passband gain")

    # starting point from the -90 degree crossing of the normalised response
    phase = np.unwrap(np.angle(response / gain0))
    crossing = np.nonzero(phase < -np.pi / 2)[0]
    if crossing.size == 0:
        raise ValueError("response never reaches -90 degrees")
    f0_start = freq[crossing[0]]
    q_start = max(abs(response[crossing[0]] / gain0), 0.3)

    def residual(params):
        gain, log_f0, q, log_fp = params
        error = (model(freq, gain, np.exp(log_f0), q, np.exp(log_fp)) - response) / abs(gain0)
        # weight the passband and the pole region, where the fit matters
        weight = 1.0 / (1.0 + (freq / (3 * f0_start)) ** 2)
        return np.concatenate([error.real * weight, error.imag * weight])

    start = [gain0, np.log(f0_start), q_start, np.log(20 * f0_start)]
    bounds = ([-np.inf, np.log(freq.min()), 0.05, np.log(freq.min())],
              [np.inf, np.log(freq.max()), 20.0, np.log(1e4 * freq.max())])
    solution = least_squares(residual, start, bounds=bounds, xtol=1e-12, ftol=1e-12, gtol=1e-12)
    gain, log_f0, q, log_fp = solution.x
    fitted = model(freq, gain, np.exp(log_f0), q, np.exp(log_fp))
    rms_error = float(np.sqrt(np.mean(np.abs(fitted - response) ** 2)) / abs(gain0))
    return {"gain": float(gain), "f0": float(np.exp(log_f0)), "q": float(q),
            "fp": float(np.exp(log_fp)), "rms_error": rms_error}


def nearest_code(f0_by_code, target):
    """Code whose f0 lies nearest the target; the lower code wins a tie."""
    if not f0_by_code:
        raise ValueError("no codes")
    return min(sorted(f0_by_code), key=lambda code: abs(f0_by_code[code] - target))


def max_step_pct(f0_by_code):
    """Largest change of f0 between adjacent codes, in percent of the lower code's f0."""
    codes = sorted(f0_by_code)
    if len(codes) < 2 or codes != list(range(codes[0], codes[-1] + 1)):
        raise ValueError("codes must be contiguous")
    steps = [abs(f0_by_code[b] / f0_by_code[a] - 1) * 100 for a, b in zip(codes, codes[1:])]
    return max(steps)


def phase_margin(freq, loop_gain):
    """Phase margin in degrees and unity-gain frequency of a loop gain T (closed loop 1/(1+T))."""
    freq = np.asarray(freq, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if freq.shape != loop_gain.shape or freq.size < 2 or not np.all(np.isfinite(loop_gain)):
        raise ValueError("loop gain is short or not finite")
    magnitude = np.abs(loop_gain)
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("loop gain never crosses unity inside the sweep")
    i = below[0]
    fraction = np.log(magnitude[i - 1]) / (np.log(magnitude[i - 1]) - np.log(magnitude[i]))
    phase = np.unwrap(np.angle(loop_gain))
    crossing_phase = phase[i - 1] + fraction * (phase[i] - phase[i - 1])
    crossing_freq = np.exp(np.log(freq[i - 1]) + fraction * (np.log(freq[i]) - np.log(freq[i - 1])))
    return float(180 + np.degrees(crossing_phase)), float(crossing_freq)
