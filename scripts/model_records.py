#!/usr/bin/env python3
"""Records too long for CI, made with the Verilog-A model at the parameters of one model bench run.

Usage: model_records.py RUN [CORNER], where RUN is the --out folder of
`signoff sim signoff/loncaf.toml model thd noise --corner tt`.
"""
import json
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import distortion, noise, rawfile, runlog, settling  # noqa: E402

OSDI = ROOT / "build" / "model" / "loncaf.osdi"
WORK = ROOT / "build" / "records" / "model_work"
DOC = ROOT / "doc" / "model-records.md"
IMG = ROOT / "doc" / "img"

PEDESTAL = 10e-6
LEVELS_UA = [1, 2, 4, 6, 8, 10]
FREQS_KHZ = [10, 20, 50, 100, 200, 500]
THD_FREQ = 100e3
THD_PEAK = 10e-6
STEP = 5e-6
STEP_AT = 2e-6
STEP_EDGE = 10e-9

DECK = """Loncaf model record, {title}
.include "{header}"
.include "{fixture}"
Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
{source}
Xsrc in quiet sense_mirror
Vquiet quiet 0 {rest}
Nmodel vdd 0 in out en loncaf_va {params}
.model loncaf_va loncaf
Xadc out mid 0 adc_model
Vmid mid 0 {{vdd/2}}
.options sparse reltol=1e-5
.control
set num_threads=1
pre_osdi '{osdi}'
{analysis}
.endc
.end
"""


class RecordError(RuntimeError):
    pass


def bench_figures(run, bench, corner):
    try:
        return runlog.bench_figures(run / "spec", bench, corner)
    except ValueError as error:
        raise RecordError(str(error))


def simulate(name, title, header, model, source, analysis):
    params = " ".join(f"{key}={value:.6g}" for key, value in model["params"].items())
    text = DECK.format(title=title, header=header, fixture=ROOT / "benches" / "fixture.spice", source=source,
                       rest=f"{model['params']['vrf']:.6g}", params=params, osdi=OSDI, analysis=analysis)
    path = WORK / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=WORK, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (WORK / f"{name}.log").write_text(output)
    errors = [line for line in output.splitlines() if line.lower().startswith(("error", "fatal"))]
    if result.returncode != 0 or errors:
        raise RecordError(f"ngspice failed on {name} (exit {result.returncode}): {errors[:3]}")
    return WORK / f"{name}.raw"


def thd_point(header, model, peak, freq):
    periods = 4
    stop = 20e-6 + (periods + 1) / freq
    step = min(5e-9, 1 / freq / 512)
    name = f"thd_{peak * 1e6:g}ua_{freq / 1e3:g}khz"
    raw = simulate(name, f"THD, {peak * 1e6:g} uA peak at {freq / 1e3:g} kHz", header, model,
                   f"Iin 0 in dc {PEDESTAL} sin({PEDESTAL} {peak} {freq})",
                   f"tran {step:.4g} {stop:.4g} 0 {step:.4g}\nwrite {name}.raw i(v.xadc.vread)")
    time, traces = rawfile.read(raw, ["i(v.xadc.vread)"])
    current = traces["i(v.xadc.vread)"]
    return distortion.thd_pct(time, current, freq, periods), distortion.amplitude(time, current, freq, periods)


def noise_record(header, model):
    raw = simulate("noise", "input-referred noise", header, model, f"Iin 0 in dc {PEDESTAL} ac 1",
                   "noise v(out) iin dec 40 1k 10meg\nsetplot noise1\nwrite noise.raw inoise_spectrum")
    freq, traces = rawfile.read(raw, ["inoise_spectrum"])
    return freq, traces["inoise_spectrum"]


def step_record(header, model):
    source = (f"Iin 0 in pwl(0 {PEDESTAL} {STEP_AT} {PEDESTAL} {STEP_AT + STEP_EDGE} {PEDESTAL + STEP})")
    raw = simulate("step", "5 uA input step", header, model, source,
                   "tran 1n 8u 0 1n\nwrite step.raw i(v.xadc.vread)")
    time, traces = rawfile.read(raw, ["i(v.xadc.vread)"])
    current = traces["i(v.xadc.vread)"]
    before = float(np.mean(current[(time > STEP_AT - 0.5e-6) & (time < STEP_AT)]))
    final = float(np.mean(current[time > time[-1] - 0.5e-6]))
    height = final - before
    settle = settling.settle_time(time, current, final, 0.01 * abs(height), STEP_AT)
    overshoot = (np.max(current[time > STEP_AT]) - final) / height * 100
    return time, current, {"height_ua": height * 1e6, "settle_us": settle * 1e6, "overshoot_pct": overshoot}


def plots(levels, freqs, spectrum, transistor_spectrum, step, label):
    fig, axes = plt.subplots(1, 2, figsize=(6.4, 2.8), sharey=True)
    axes[0].plot(LEVELS_UA, [thd for thd, _ in levels], "o-")
    axes[0].set_xlabel("input peak at 100 kHz (uA)")
    axes[0].set_ylabel("THD (%)")
    axes[1].semilogx([f * 1e3 for f in FREQS_KHZ], [thd for thd, _ in freqs], "o-")
    axes[1].set_xlabel("frequency at 10 uA peak (Hz)")
    for axis in axes:
        axis.grid(True, which="both", alpha=0.3)
    fig.suptitle(f"THD on the 10 uA pedestal, {label}", fontsize=9)
    fig.tight_layout()
    fig.savefig(IMG / "model_thd.png", dpi=80)
    plt.close(fig)

    freq, density = spectrum
    fig, axis = plt.subplots(figsize=(6.4, 2.8))
    axis.loglog(freq, density * 1e12, label="model")
    axis.loglog(transistor_spectrum[0], transistor_spectrum[1] * 1e12, "--", label="transistors, noise bench")
    axis.legend(fontsize=7)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (pA/rtHz)")
    axis.set_title(f"Input-referred noise density, {label}", fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    fig.tight_layout()
    fig.savefig(IMG / "model_noise.png", dpi=80)
    plt.close(fig)

    time, current = step
    fig, axis = plt.subplots(figsize=(6.4, 2.8))
    axis.plot((time - STEP_AT) * 1e6, current * 1e6)
    axis.set_xlim(-0.5, 4)
    axis.set_xlabel("time after the step (us)")
    axis.set_ylabel("out (uA)")
    axis.set_title(f"Response to a 5 uA input step, {label}", fontsize=9)
    axis.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(IMG / "model_step.png", dpi=80)
    plt.close(fig)


def document(run, corner, model, levels, freqs, spectrum, step, transistor):
    params = model["params"]
    figures = model["figures"]
    freq, density = spectrum
    band = noise.integrate_rms(freq, density, 1e4, 1e6) * 1e9
    wide = noise.integrate_rms(freq, density, 1e3, 1e7) * 1e9
    thd_10 = levels[LEVELS_UA.index(10)][0]
    relative = str(run.relative_to(ROOT)) if run.is_relative_to(ROOT) else str(run)

    lines = [
        "# Model records",
        "",
        "These records use the Verilog-A model (model/loncaf.va), because transistor runs of this length do not fit",
        "in CI. They are generated by scripts/model_records.py (`make model-records`) and every figure here is",
        f"tagged model. The model's parameters come from the `model` bench at {corner}, code {model['code']},",
        f"in the run folder `{relative}`. Its f0 agrees with the transistors within "
        f"{figures['f0_err_pct']:.2f}% there ({figures['f0_model_mhz']:.4f} against {figures['f0_mhz']:.4f} MHz),",
        f"and its Q is {figures['q_model']:.3f} against {figures['q']:.3f}.",
        "",
        "The model is the filter core as node equations. The follower sets Rf to vrf at f and copies its current",
        "out of z, C2 integrates it, and the OTA's tanh law of z against vrz feeds the x- leg back into f and the",
        "x+ leg out. A pole each in the follower's z copy and in the OTA's legs stands for the mirrors.",
        "The only nonlinearity is the OTA's law, and the only noise is input-referred white and flicker current.",
        "",
        "| Parameter | Value |",
        "|---|---|",
        f"| Rf | {params['rf'] / 1e3:.3f} kohm |",
        f"| gm, saturation current of the tanh law | {params['gm'] * 1e6:.2f} uS, {params['isat'] * 1e6:.2f} uA |",
        f"| C1 (core, without the source's 2 pF), C2 | {params['c1'] * 1e12:.3f} pF, {params['c2'] * 1e12:.3f} pF |",
        f"| output leg gain, output resistance | {params['gain']:.4f}, {params['rout'] / 1e6:.1f} Mohm |",
        f"| mirror poles, follower and OTA | {params['tau_cf'] * 1e9:.2f} ns, {params['tau_ota'] * 1e9:.2f} ns |",
        f"| rest levels vrf, vrz | {params['vrf']:.4f} V, {params['vrz']:.4f} V |",
        f"| white noise, density at 1 Hz | {np.sqrt(params['noise_white']) * 1e12:.2f} pA/rtHz, "
        f"{np.sqrt(params['noise_flicker']) * 1e9:.3f} nA/rtHz |",
        "",
        "## Distortion",
        "",
        "The input is the 10 uA pedestal plus a sine through the sense-mirror model, and THD is taken",
        "over the last four periods, up to the ninth harmonic.",
        "",
        "| Peak at 100 kHz (uA) | THD (%) | Output peak (uA) |",
        "|---|---|---|",
    ]
    lines += [f"| {level} | {thd:.4f} | {amplitude * 1e6:.3f} |" for level, (thd, amplitude) in zip(LEVELS_UA, levels)]
    lines += ["", "| Frequency at 10 uA peak (kHz) | THD (%) | Output peak (uA) |", "|---|---|---|"]
    lines += [f"| {f} | {thd:.4f} | {amplitude * 1e6:.3f} |" for f, (thd, amplitude) in zip(FREQS_KHZ, freqs)]
    lines += [
        "",
        f"At 10 uA peak and 100 kHz the model gives {thd_10:.3f}% and the transistor `thd` bench (core extracted) of the same run",
        f"gives {transistor['thd']:.3f}%, {abs(thd_10 / transistor['thd'] - 1) * 100:.0f}% apart. The model's only "
        "nonlinearity is the OTA's law, so the pair's",
        "compression sets most of the transistors' distortion at this point. THD rises with frequency because the",
        "loop gain that divides the pair's distortion falls, and above 200 kHz the filter starts to remove the",
        "harmonics themselves.",
        "",
        "![THD of the model](img/model_thd.png)",
        "",
        "## Noise",
        "",
        "| Band | Input-referred noise (nA rms) |",
        "|---|---|",
        f"| 10 kHz to 1 MHz | {band:.2f} |",
        f"| 1 kHz to 10 MHz | {wide:.2f} |",
        "",
        "| Frequency | Model (pA/rtHz) | Transistors, `noise` bench (pA/rtHz) |",
        "|---|---|---|",
    ]
    other_freq, other_density = transistor["spectrum"]
    for probe in (1e3, 1e4, 1e5, 1e6, 1e7):
        model_density = np.interp(np.log(probe), np.log(freq), density) * 1e12
        other = np.interp(np.log(probe), np.log(other_freq), other_density) * 1e12
        lines.append(f"| {probe:.0e} Hz | {model_density:.2f} | {other:.2f} |")
    lines += [
        "",
        f"From 10 kHz to 1 MHz the transistor `noise` bench (core extracted) of the same run gives {transistor['noise']:.2f} nA, "
        f"{abs(band / transistor['noise'] - 1) * 100:.0f}% from the model.",
        "The model carries all of its noise at the input. In the transistors the noise of the output mirror does",
        "not pass through the filter, so referred back through the falling response it lifts their density above",
        "about 600 kHz. Both curves rise toward 10 MHz for the same reason, from the ADC model's 20 kohm.",
        "",
        "![Noise density of the model](img/model_noise.png)",
        "",
        "## Step response",
        "",
        "A 5 uA step (10 to 15 uA, 10 ns edge) through the sense-mirror model. Settling is to 1% of the step.",
        "",
        "| Step at out (uA) | Overshoot (%) | Settling to 1% (us) |",
        "|---|---|---|",
        f"| {step['height_ua']:.3f} | {step['overshoot_pct']:.2f} | {step['settle_us']:.3f} |",
        "",
        "No transistor bench records a step in the active state. The `wake` bench steps the input through",
        "power-down, so its time includes the wake-up sequence.",
        "",
        "![Step response of the model](img/model_step.png)",
        "",
    ]
    return lines


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 2
    run = Path(argv[1]).resolve()
    corner = argv[2] if len(argv) == 3 else "tt"
    folder = run / "spec" / "model" / corner
    try:
        if not OSDI.is_file():
            raise RecordError(f"{OSDI}: model not built")
        model = json.loads((folder / "model.json").read_text())
        header = folder / "header.spice"
        if not header.is_file():
            raise RecordError(f"{header}: no header")
        transistor = {"thd": bench_figures(run, "thd", corner)["thd_pct"],
                      "noise": bench_figures(run, "noise", corner)["in_rms_na"]}
        freq, traces = rawfile.read(run / "spec" / "noise" / corner / "noise.raw", ["inoise_spectrum"])
        transistor["spectrum"] = (freq, traces["inoise_spectrum"])
        WORK.mkdir(parents=True, exist_ok=True)
        label = f"model, {corner}"

        levels = [thd_point(header, model, level * 1e-6, THD_FREQ) for level in LEVELS_UA]
        freqs = [thd_point(header, model, THD_PEAK, f * 1e3) for f in FREQS_KHZ]
        spectrum = noise_record(header, model)
        time, current, step = step_record(header, model)
        plots(levels, freqs, spectrum, transistor["spectrum"], (time, current), label)
        lines = document(run, corner, model, levels, freqs, spectrum, step, transistor)
    except (RecordError, rawfile.RawError, ValueError, OSError, KeyError) as error:
        print(f"model records: {error}", file=sys.stderr)
        return 1
    DOC.write_text("\n".join(lines))
    print(f"wrote {DOC.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
