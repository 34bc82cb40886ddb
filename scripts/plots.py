#!/usr/bin/env python3
"""Draws the README's and the datasheet's plots from the raw files of a signoff run.

Usage: plots.py [RUN_FOLDER], by default build/signoff/loncaf of the checkout.
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import rawfile, response, runlog  # noqa: E402

RUN = ROOT / "build" / "signoff" / "loncaf" / "spec"
LABEL = "every block extracted, CI run"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
OUT = ROOT / "doc" / "img"


def chosen_code(corner):
    try:
        return int(runlog.bench_figures(RUN, "trim", corner, ["code"])["code"])
    except ValueError as error:
        raise SystemExit(str(error))


def response_plot():
    fig, axis = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        code = chosen_code(corner)
        freq, traces = rawfile.read(RUN / "trim" / corner / f"trim_{code}.raw", ["i(v.xadc.vread)"])
        gain = np.abs(traces["i(v.xadc.vread)"])
        fit = response.fit_lowpass(freq, traces["i(v.xadc.vread)"])
        axis.semilogx(freq, 20 * np.log10(gain), label=f"{corner}, code {code}, f0 {fit['f0'] / 1e6:.3f} MHz")
    response_axes(axis, (1e4, 1e8), (-60, 5), f"Trimmed current response, {LABEL}", 1)
    fig.tight_layout()
    fig.savefig(OUT / "response.png", dpi=90)


def response_axes(axis, xlim, ylim, title, columns):
    axis.set_xlim(*xlim)
    axis.set_ylim(*ylim)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("out / in (dB)")
    axis.set_title(title, fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, ncol=columns)


def wake_plot():
    fig, axes = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    for corner in CORNERS:
        time, traces = rawfile.read(RUN / "wake" / corner / "wake.raw", ["i(v.xadc.vread)", "v(ready)"])
        axes[0].plot(time * 1e6, traces["i(v.xadc.vread)"] * 1e6, label=corner, linewidth=1)
        axes[1].plot(time * 1e6, traces["v(ready)"], linewidth=1)
    axes[0].set_ylim(-4, 10)
    axes[0].set_ylabel("out (uA)")
    axes[0].set_title(f"Wake-up with 15 uA in (pd falls at 1.5 us), {LABEL}", fontsize=9)
    axes[0].legend(fontsize=7, ncol=5)
    axes[1].set_ylabel("ready (V)")
    axes[1].set_xlabel("time (us)")
    for axis in axes:
        axis.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(OUT / "wake.png", dpi=90)


def codes_plot():
    fig, axis = plt.subplots(figsize=(6, 3.6))
    for code in range(8):
        freq, traces = rawfile.read(RUN / "trim" / "tt" / f"trim_{code}.raw", ["i(v.xadc.vread)"])
        fit = response.fit_lowpass(freq, traces["i(v.xadc.vread)"])
        gain = np.abs(traces["i(v.xadc.vread)"])
        axis.semilogx(freq, 20 * np.log10(gain), linewidth=1, label=f"code {code}, f0 {fit['f0'] / 1e6:.3f} MHz")
    response_axes(axis, (1e5, 1e7), (-30, 5), f"Current response at every trim code, tt, {LABEL}", 2)
    fig.tight_layout()
    fig.savefig(OUT / "codes.png", dpi=90)


def noise_plot():
    fig, axis = plt.subplots(figsize=(6, 3.4))
    for corner in CORNERS:
        freq, traces = rawfile.read(RUN / "noise" / corner / "noise.raw", ["inoise_spectrum"])
        axis.loglog(freq, traces["inoise_spectrum"] * 1e12, linewidth=1, label=corner)
    axis.axvspan(1e4, 1e6, color="0.92", zorder=0)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (pA/rtHz)")
    axis.set_title(f"Input-referred noise, 10 kHz to 1 MHz shaded, {LABEL}", fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(OUT / "noise.png", dpi=90)


if __name__ == "__main__":
    if len(sys.argv) > 1:
        RUN = Path(sys.argv[1]) / "spec"
    OUT.mkdir(parents=True, exist_ok=True)
    response_plot()
    codes_plot()
    noise_plot()
    wake_plot()
