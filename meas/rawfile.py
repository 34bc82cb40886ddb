"""Reads ngspice raw files through spicelib and refuses anything incomplete."""
from pathlib import Path

import numpy as np


class RawError(RuntimeError):
    pass


def read(path, names):
    """Returns (axis, {name: array}) for the traces named, from an ngspice raw file."""
    from spicelib import RawRead

    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise RawError(f"{path}: no raw file")
    try:
        raw = RawRead(str(path), verbose=False)
        # spicelib takes no axis from ngspice's "frequency grid=3" line, so the
        # scale is read as the first trace
        scale = raw.get_trace_names()[0]
        if scale.lower() not in ("time", "frequency", "i(i-sweep)", "v(v-sweep)"):
            raise RawError(f"{path}: first trace is {scale}, not time, frequency or a sweep")
        axis = np.asarray(raw.get_trace(0).get_wave())
        traces = {}
        available = {name.lower(): name for name in raw.get_trace_names()}
        for name in names:
            key = available.get(name.lower())
            if key is None:
                raise RawError(f"{path}: no trace {name} (has {sorted(available)})")
            traces[name] = np.asarray(raw.get_trace(key).get_wave())
    except RawError:
        raise
    except Exception as error:
        raise RawError(f"{path}: unreadable raw file ({error})") from error

    axis = np.real(axis) if not np.iscomplexobj(axis) or np.all(np.imag(axis) == 0) else axis
    axis = np.abs(axis) if np.iscomplexobj(axis) else axis
    if axis.size < 2:
        raise RawError(f"{path}: {axis.size} points")
    for name, wave in traces.items():
        if wave.shape != axis.shape or not np.all(np.isfinite(wave)):
            raise RawError(f"{path}: trace {name} is short or not finite")
    return axis, traces
