"""Straight-line fit of a DC transfer between pin currents."""
import numpy as np


def fit_line(net_in, out):
    """Gain, offset and INL of out against the net input current.

    The offset is the output where the net input is zero, so it is read at the
    pedestal, and the INL is the largest distance from the fitted line.
    """
    net_in = np.asarray(net_in, dtype=float)
    out = np.asarray(out, dtype=float)
    if net_in.shape != out.shape or net_in.ndim != 1 or net_in.size < 3:
        raise ValueError("transfer needs at least three points of equal length")
    if not (np.all(np.isfinite(net_in)) and np.all(np.isfinite(out))):
        raise ValueError("transfer has values that are not finite")
    if np.ptp(net_in) == 0:
        raise ValueError("input does not move")
    gain, offset = np.polyfit(net_in, out, 1)
    residual = out - (gain * net_in + offset)
    return {"gain": float(gain), "offset": float(offset), "inl": float(np.max(np.abs(residual)))}
