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


def power_on(time, out, vdd, vdd_ok, bias_en, ready, vdd_final):
    """Figures of a power-up transient in which vdd ramps with pd low.

    The final output is the mean of the last microsecond, and the error after
    ready is the worst distance from it at or after the rise of ready, in
    percent. The supply levels at which vdd_ok and bias_en rise are read from
    vdd at those times.
    """
    time = np.asarray(time, dtype=float)
    half = vdd_final / 2
    ok_rise = crossing_time(time, vdd_ok, half, rising=True)
    bias_rise = crossing_time(time, bias_en, half, rising=True)
    ready_rise = crossing_time(time, ready, half, rising=True)
    if time[-1] - ready_rise < 10e-6:
        raise ValueError("less than 10 us after ready")
    tail = time >= time[-1] - 1e-6
    final = float(np.mean(np.asarray(out, dtype=float)[tail]))
    if final == 0:
        raise ValueError("no output at the end")
    # drift over the last 10 us shows a reference still charging
    early = (time >= time[-1] - 11e-6) & (time < time[-1] - 10e-6)
    drift = final - float(np.mean(np.asarray(out, dtype=float)[early]))
    ramp_end = crossing_time(time, vdd, 0.99 * vdd_final, rising=True)
    return {
        "vdd_at_ok_v": float(np.interp(ok_rise, time, vdd)),
        "vdd_at_bias_v": float(np.interp(bias_rise, time, vdd)),
        "ready_after_ramp_us": (ready_rise - ramp_end) * 1e6,
        "err_after_ready_pct": worst_excursion(time, out, final, ready_rise) / abs(final) * 100,
        "drift_last_10us_na": drift * 1e9,
        "out_final_ua": final * 1e6,
    }


def code_step(time, out, start, end, band):
    """Glitch, settling into a band and slow drift of the output after a trim step at start.

    The level before the step is the mean of the microsecond before it and the
    final level the mean of the last microsecond before end. The glitch is the
    largest distance from the level before, the settling time the time after
    start until the output stays within band of the final level, and the drift
    the change from 5 us after the step to end.
    """
    time = np.asarray(time, dtype=float)
    out = np.asarray(out, dtype=float)
    if time[0] > start - 1e-6 or time[-1] < end - 1e-9:
        raise ValueError("waveform does not cover the step")
    before = float(np.mean(out[(time >= start - 1e-6) & (time < start)]))
    final = float(np.mean(out[(time >= end - 1e-6) & (time < end)]))
    window = (time >= start) & (time < end)
    deviation = out[window] - before
    glitch = float(deviation[np.argmax(np.abs(deviation))])
    inside = (time < end)
    settle = settle_time(time[inside], out[inside], final, band, start)
    early = float(np.interp(start + 5e-6, time, out))
    return {"glitch_na": glitch * 1e9, "settle_us": settle * 1e6, "drift_na": (final - early) * 1e9,
            "shift_na": (final - before) * 1e9}
