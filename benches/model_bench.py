#!/usr/bin/env python3
"""The model bench: Verilog-A model of Loncaf against the transistors at one corner."""
import json
import os
import re
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from loncaf_bench import BenchError, environment, run_deck, trim_params, trim_search  # noqa: E402
from meas import noise, rawfile, response  # noqa: E402

BOLTZMANN = 1.380649e-23
SOURCE_OHMS = 1e6
SOURCE_FARADS = 2e-12
ADC_OHMS = 20e3
# the f and z admittances are read where the filter works, the conductances
# and gm near DC
CAP_FREQ = 1e6
LOW_FREQ = 1e4
# ramp of z for the OTA's large-signal law, and the span that the fit uses
SWEEP_SPAN = 0.25
FIT_SPAN = 0.15
NOISE_FIT = (1e3, 3e5)


def deck(name):
    return (ROOT / "benches" / "model" / f"{name}.sp").read_text()


def probe_top():
    """The analog top as ip/loncaf.spice has it, with z on a port of its own."""
    text = (ROOT / "ip" / "loncaf.spice").read_text()
    header = re.search(r"^\.subckt loncaf (.*)$", text, re.M)
    if not header or not re.search(r"\bz\b", text):
        raise BenchError("the top has no subckt loncaf with a net z")
    text = text.replace(header.group(0), f".subckt loncaf_probe {header.group(1)} z")
    ends = re.findall(r"^\.ends\b.*$", text, re.M)
    if len(ends) != 1:
        raise BenchError(f"found {len(ends)} .ends in the top, not one")
    return text.replace(ends[0], ".ends loncaf_probe")


def printed(log_text, names):
    """Values that `print` wrote after the line `rest`."""
    _, _, tail = log_text.partition("\nrest\n")
    values = {}
    for name in names:
        match = re.search(rf"^{re.escape(name)} = ([-+0-9.eE]+)\s*$", tail, re.M)
        if not match:
            raise BenchError(f"no rest value of {name}")
        values[name] = float(match.group(1))
    return values


def at(freq, trace, target):
    index = int(np.argmin(np.abs(np.log(freq / target))))
    if abs(np.log(freq[index] / target)) > 0.05:
        raise BenchError(f"no point near {target:g} Hz")
    return trace[index]


def lag(freq, ratio):
    """Time constant of one pole with the phase lag that a ratio shows at CAP_FREQ."""
    value = at(freq, ratio, CAP_FREQ)
    return float(np.tan(-np.angle(value)) / (2 * np.pi * CAP_FREQ))


def ota_law(volts, current, gm, rest):
    """Saturation current of a tanh law through the rest point with the small-signal gm."""
    window = np.abs(volts - rest) <= FIT_SPAN
    if np.count_nonzero(window) < 20:
        raise BenchError("too few points in the OTA sweep")
    offset = np.interp(rest, volts, current)

    def law(v, isat):
        return offset + isat * np.tanh(gm * (v - rest) / isat)

    # fitted in log(isat) and in microamps, so that the solver's tolerances fit the scale
    def residual(params):
        return (law(volts[window], np.exp(params[0])) - current[window]) * 1e6

    solution = least_squares(residual, [np.log(2 * gm * FIT_SPAN / 3)], bounds=([np.log(1e-7)], [np.log(1e-3)]),
                             xtol=1e-12, ftol=1e-12)
    isat = float(np.exp(solution.x[0]))
    error = np.max(np.abs(law(volts[window], isat) - current[window]))
    return float(isat), float(error)


def noise_fit(freq, density):
    """White level (A^2/Hz) and 1 Hz flicker level (A^2/Hz at 1 Hz) of an input-referred spectrum."""
    window = (freq >= NOISE_FIT[0]) & (freq <= NOISE_FIT[1])
    if np.count_nonzero(window) < 10:
        raise BenchError("too few noise points to fit")
    f, power = freq[window], density[window] ** 2

    def residual(params):
        white, flicker = np.exp(params)
        return np.log(white + flicker / f) - np.log(power)

    start = np.log([power[-1], power[0] * f[0] * 0.5])
    solution = least_squares(residual, start)
    white, flicker = np.exp(solution.x)
    return float(white), float(flicker)


def bench_model(env):
    folder = Path(env["SIGNOFF_DIR"])
    notes = []

    # trim search, transistor f0 and Q at the code; the code is a setting here,
    # so a code whose response fits no biquad is left out of the search, as in
    # the other benches, and only the chosen code must fit
    code, fits = trim_search(env, required=False)
    transistor = fits[code]
    if "f0" not in transistor:
        raise BenchError(f"code {code} gives no low-pass response")
    params = trim_params(code, transistor["rest"])

    # rest levels and input-referred noise of the transistors
    run_deck(env, "model_op", deck("op"), params)
    rest = printed((folder / "model_op.log").read_text(), ["v(in)", "v(xdut.z)", "v(out)", "i(v.xadc.vread)"])
    vf_rest, vz_rest = rest["v(in)"], rest["v(xdut.z)"]
    freq, traces = rawfile.read(folder / "op_noise.raw", ["inoise_spectrum"])
    transistor_noise = traces["inoise_spectrum"]
    transistor_rms = noise.integrate_rms(freq, transistor_noise, 1e4, 1e6)
    temp = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    fixture_power = 4 * BOLTZMANN * temp * (1 / SOURCE_OHMS + 1 / ADC_OHMS)
    core_power = np.clip(transistor_noise**2 - fixture_power, 1e-40, None)
    white, flicker = noise_fit(freq, np.sqrt(core_power))

    # block runs with f or z held at rest
    block_params = params + f"\n.param vf_rest={vf_rest:.6g} vz_rest={vz_rest:.6g} span={SWEEP_SPAN}"
    run_deck(env, "model_blocks", deck("blocks"), block_params, probe_top())
    names = ["v(inf)", "i(vzf)", "i(vfz)", "i(vzz)", "i(v.xadcz.vread)", "v(outo)", "i(v.xadco.vread)"]
    freq, ac = rawfile.read(folder / "blocks_ac.raw", names)
    omega = 2 * np.pi * freq

    # f: follower conductance and C1 with z held, and the z copy for the record
    y_f = 1 / ac["v(inf)"]
    g_f = at(freq, y_f, LOW_FREQ).real
    c1 = at(freq, y_f.imag / omega, CAP_FREQ)
    z_copy = -ac["i(vzf)"] / (ac["v(inf)"] * g_f)
    z_copy_low = at(freq, z_copy, LOW_FREQ).real

    # z: gm into f, C2 and the x+ leg with f held
    x_minus = ac["i(vfz)"]
    gm = at(freq, x_minus, LOW_FREQ).real
    y_z = -ac["i(vzz)"]
    c2 = at(freq, y_z.imag / omega, CAP_FREQ)
    gain = -at(freq, ac["i(v.xadcz.vread)"] / x_minus, LOW_FREQ).real

    # mirror poles, from the phase lag of the z copy and of gm where the filter works
    tau_cf = lag(freq, z_copy)
    tau_ota = lag(freq, x_minus)

    # out: admittance seen behind the ADC resistor
    y_out = -ac["i(v.xadco.vread)"] / ac["v(outo)"]
    r_out = 1 / at(freq, y_out, LOW_FREQ).real
    c_out = at(freq, y_out.imag / omega, CAP_FREQ)

    # OTA large-signal law
    run_deck(env, "model_law", deck("law"), block_params, probe_top())
    _, law = rawfile.read(folder / "law.raw", ["v(z)", "i(vf)"])
    order = np.argsort(law["v(z)"])
    isat, law_error = ota_law(law["v(z)"][order], law["i(vf)"][order], gm, vz_rest)

    if min(g_f, gm, c1, c2, gain, r_out, c_out) <= 0 or min(tau_cf, tau_ota) < 0:
        raise BenchError(f"block runs out of sense: G_f {g_f:.3g}, gm {gm:.3g}, C1 {c1:.3g}, "
                         f"C2 {c2:.3g}, gain {gain:.3g}, rout {r_out:.3g}, cout {c_out:.3g}")
    rf = 1 / g_f
    out_rest = rest["i(v.xadc.vread)"]
    model = {
        "rf": rf, "gm": gm, "isat": isat, "c1": c1, "c2": c2, "gain": gain,
        "tau_cf": tau_cf, "tau_ota": tau_ota, "rout": r_out, "cout": c_out,
        "vrf": vf_rest, "vrz": vz_rest, "vout": rest["v(out)"], "ped": 10e-6 - out_rest / gain,
        "noise_white": white, "noise_flicker": flicker,
    }
    notes.append(f"tanh fit error {law_error * 1e9:.1f} nA")
    for f_probe in (1e4, 1e5, 2.5e5, 1e6, 2.5e6, 1e7):
        notes.append(f"{f_probe:9.3g} Hz: Y_f {at(freq, y_f, f_probe):.4g}, gm {at(freq, x_minus, f_probe):.4g}, "
                     f"C1 {at(freq, y_f.imag / omega, f_probe) * 1e12:.3f} pF, "
                     f"C2 {at(freq, y_z.imag / omega, f_probe) * 1e12:.3f} pF, "
                     f"z copy {at(freq, z_copy, f_probe):.4f}, Y_out {at(freq, y_out, f_probe):.4g}")

    # the model in the fixture, same fit
    instance = " ".join(f"{name}={value:.6g}" for name, value in model.items())
    body = deck("model").replace("$PARAMS", instance)
    run_deck(env, "model_model", body, params)
    freq, traces = rawfile.read(folder / "model_ac.raw", ["i(v.xadc.vread)"])
    fit = response.fit_lowpass(freq, traces["i(v.xadc.vread)"])
    freq, traces = rawfile.read(folder / "model_noise.raw", ["inoise_spectrum"])
    model_noise = noise.integrate_rms(freq, traces["inoise_spectrum"], 1e4, 1e6)
    model_rest = printed((folder / "model_model.log").read_text(), ["v(in)", "v(out)", "i(v.xadc.vread)"])

    # the source's 2 pF sits at in beside the core's C1
    by_hand = np.sqrt(gm / (rf * (c1 + SOURCE_FARADS) * c2)) / (2 * np.pi)
    q_hand = np.sqrt(rf * gm * (c1 + SOURCE_FARADS) / c2)
    notes.append(f"by hand with the source's 2 pF: f0 {by_hand / 1e6:.4f} MHz, Q {q_hand:.4f}")
    notes.append(f"model fit: {fit}")
    notes.append(f"model rest: {model_rest}, transistor rest: {rest}")
    notes.append("instance: " + instance)
    (folder / "model_notes.txt").write_text("\n".join(notes) + "\n")

    figures = {
        "f0_err_pct": 100 * abs(fit["f0"] - transistor["f0"]) / transistor["f0"],
        "f0_mhz": transistor["f0"] / 1e6,
        "f0_model_mhz": fit["f0"] / 1e6,
        "q": transistor["q"],
        "q_model": fit["q"],
        "code": code,
        "rf_kohm": rf / 1e3,
        "gm_us": gm * 1e6,
        "isat_ua": isat * 1e6,
        "c1_pf": c1 * 1e12,
        "c2_pf": c2 * 1e12,
        "gain": gain,
        "rout_mohm": r_out / 1e6,
        "z_copy": z_copy_low,
        "cout_pf": c_out * 1e12,
        "tau_cf_ns": tau_cf * 1e9,
        "tau_ota_ns": tau_ota * 1e9,
        "f0_hand_mhz": by_hand / 1e6,
        "q_hand": q_hand,
        "vrf_v": vf_rest,
        "vrz_v": vz_rest,
        "noise_white_pa": np.sqrt(white) * 1e12,
        "noise_1hz_na": np.sqrt(flicker) * 1e9,
        "flicker_corner_khz": flicker / white / 1e3,
        "in_rms_na": transistor_rms * 1e9,
        "in_rms_model_na": model_noise * 1e9,
    }

    # the instance line for the records made outside CI
    (folder / "model.json").write_text(json.dumps(
        {"corner": env["SIGNOFF_CORNER"], "code": code, "params": model, "figures": figures}, indent=1) + "\n")
    return figures


def main():
    import resource
    import time

    start = time.monotonic()
    try:
        figures = bench_model(environment())
    except (BenchError, rawfile.RawError, ValueError, RuntimeError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench time: {time.monotonic() - start:.1f} s wall, {children.ru_utime + children.ru_stime:.1f} s cpu",
          file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
