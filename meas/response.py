"""Fits a low-pass biquad with one real zero and one real pole to a complex current response."""
import numpy as np
from scipy.optimize import least_squares

# Largest rms distance, relative to the passband gain, between a response and
# its fit. The transistor responses fit within about 4e-4 (`trim` bench at tt); a
# response of another form (a second biquad, a resonance) lies far above it.
MAX_FIT_ERROR = 5e-3


def model(freq, gain, f0, q, fp, fz=np.inf):
    """Biquad times one pole, with a real zero at fz (positive: left half-plane, negative: right)."""
    s = 2j * np.pi * np.asarray(freq)
    w0 = 2 * np.pi * f0
    zero = 1 + s / (2 * np.pi * fz) if np.isfinite(fz) else 1
    return gain * w0**2 * zero / (s**2 + s * w0 / q + w0**2) / (1 + s / (2 * np.pi * fp))


def fit_lowpass(freq, response, max_error=MAX_FIT_ERROR):
    """Returns dict(gain, f0, q, fp, fz, rms_error) fitted to a complex low-pass response.

    Raises ValueError when the fit misses the response by more than max_error,
    so that a response of another form never yields an f0.
    """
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
    q_start = min(max(abs(response[crossing[0]] / gain0), 0.3), 10.0)
    w_start = 2 * np.pi * f0_start

    # The zero enters as its time constant in units of 1/w_start, so that no
    # zero (0) lies inside the bounds and both half-planes are reached smoothly.
    def evaluate(params):
        gain, log_f0, q, log_fp, zero = params
        s = 2j * np.pi * freq
        w0 = np.exp(log_f0) * 2 * np.pi
        return (gain * w0**2 * (1 + s * zero / w_start) / (s**2 + s * w0 / q + w0**2)
                / (1 + s / (2 * np.pi * np.exp(log_fp))))

    def residual(params):
        error = (evaluate(params) - response) / abs(gain0)
        # weight the passband and the pole region, where the fit matters
        weight = 1.0 / (1.0 + (freq / (3 * f0_start)) ** 2)
        return np.concatenate([error.real * weight, error.imag * weight])

    start = [gain0, np.log(f0_start), q_start, np.log(20 * f0_start), 0.0]
    bounds = ([-np.inf, np.log(freq.min()), 0.05, np.log(freq.min()), -1.0],
              [np.inf, np.log(freq.max()), 20.0, np.log(1e4 * freq.max()), 1.0])
    solution = least_squares(residual, start, bounds=bounds, xtol=1e-12, ftol=1e-12, gtol=1e-12)
    gain, log_f0, q, log_fp, zero = solution.x
    rms_error = float(np.sqrt(np.mean(np.abs(evaluate(solution.x) - response) ** 2)) / abs(gain0))
    if not rms_error <= max_error:
        raise ValueError(f"response is no low-pass biquad: fit error {rms_error:.2e} over {max_error:.0e} "
                         f"(fitted f0 {np.exp(log_f0):.4g} Hz, Q {q:.3g})")
    fz = w_start / zero / (2 * np.pi) if zero != 0 else np.inf
    return {"gain": float(gain), "f0": float(np.exp(log_f0)), "q": float(q),
            "fp": float(np.exp(log_fp)), "fz": float(fz), "rms_error": rms_error}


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
