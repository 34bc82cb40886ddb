#!/usr/bin/env python3
"""Runs one Loncaf bench at the corner that signoff gives, after its own trim search.

Usage: loncaf_bench.py BENCH. Prints the bench's figures as `name = value`.
"""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import distortion, headroom, noise, rawfile, response, settling, transfer  # noqa: E402

TARGET_F0 = 1.0e6
CODES = range(8)
NOMINAL_CODE = 3
# level that the sense mirror's 1 Mohm returns to during the search; the
# benches after it use the rest level of in that the search found at their code
QUIET_LEVEL = 0.85


class BenchError(RuntimeError):
    pass


def log(text):
    print(text, file=sys.stderr, flush=True)


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def trim_params(code, quiet=QUIET_LEVEL):
    bits = " ".join(f"trim_b{bit}={(code >> bit) & 1}" for bit in range(3))
    return f".param {bits} vquiet={quiet:.6g}"


BLOCKS = ("loncaf_bias", "loncaf_cf", "loncaf_ota", "loncaf_caps", "loncaf_wake", "loncaf_vdet")


def subckt_names(path):
    return {line.split()[1].lower() for line in Path(path).read_text().splitlines()
            if line.lower().startswith(".subckt") and len(line.split()) > 1}


def include(path):
    """An include line; quoted, because a clone's folder may have spaces."""
    return f'.include "{path}"'


def schematic_includes(env):
    """Schematics of the blocks that the configuration leaves out of its netlist.

    The drawn-core configuration lists only the drawn blocks, so the bias bank
    and the wake-up network come from their own schematics there.
    """
    missing = [block for block in BLOCKS if block not in subckt_names(env["SIGNOFF_NETLIST"])]
    if missing:
        log(f"schematics from ip/: {', '.join(missing)}")
    return [include(ROOT / "ip" / f"{block}.spice") for block in missing]


def spice_init():
    """The run folder's .spiceinit, with the compiled models that signoff lists.

    ngspice reads the run folder's .spiceinit in place of the one that signoff
    gives through SPICE_USERINIT_DIR, so its osdi lines are carried over.
    """
    lines = ["set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1", "set norefvalue"]
    given = os.environ.get("SPICE_USERINIT_DIR")
    if given and (Path(given) / ".spiceinit").is_file():
        lines += [line for line in (Path(given) / ".spiceinit").read_text().splitlines() if line.startswith("osdi ")]
    return "\n".join(lines) + "\n"


def run_deck(env, name, body, params="", netlist=""):
    """Writes and runs one ngspice deck in the run folder; returns the folder."""
    folder = Path(env["SIGNOFF_DIR"])
    (folder / ".spiceinit").write_text(spice_init())
    if "d_cosim" in body:
        program = ROOT / "build" / "rtl" / "loncaf_seq.vvp"
        if not program.is_file():
            raise BenchError(f"{program}: no compiled sequencer, run make")
        shutil.copyfile(program, folder / "loncaf_seq.vvp")
    title, _, rest = body.partition("\n")
    deck = "\n".join([
        title,
        include(env["SIGNOFF_HEADER"]),
        include(env["SIGNOFF_NETLIST"]),
        *schematic_includes(env),
        include(ROOT / "ip" / "loncaf.spice"),
        include(ROOT / "benches" / "fixture.spice"),
        netlist,
        params,
        rest.replace("$ROOT", str(ROOT)),
    ])
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line
              or "could not find a valid modelname" in line]
    if result.returncode != 0 or errors:
        raise BenchError(f"ngspice failed on {name} (exit {result.returncode}): {errors[:3]}")
    return folder


def deck_text(name):
    return (ROOT / "benches" / f"{name}.sp").read_text()


# trim search

def trim_search(env, required=True):
    """Fits the output response at every code; returns (chosen code, {code: fit}).

    A code whose response is no low-pass biquad is an error. Where the bench
    needs the code only as a setting (required=False), such codes are left out
    of the search, and with none left the nominal code is used and logged, so
    that the bench still measures what it exists for.
    """
    folder = run_deck(env, "trim", deck_text("trim"), trim_params(0))
    fits = {}
    misses = []
    for code in CODES:
        freq, traces = rawfile.read(folder / f"trim_{code}.raw", ["i(v.xadc.vread)"])
        try:
            fits[code] = response.fit_lowpass(freq, traces["i(v.xadc.vread)"])
        except ValueError as error:
            misses.append(code)
            log(f"code {code}: {error}")
            continue
        log(f"code {code}: f0 {fits[code]['f0'] / 1e6:.4f} MHz, Q {fits[code]['q']:.4f}, "
            f"gain {fits[code]['gain']:.4f}, pole {fits[code]['fp'] / 1e6:.2f} MHz, "
            f"zero {fits[code]['fz'] / 1e6:.2f} MHz, fit error {fits[code]['rms_error']:.2e}")
    if misses and required:
        raise BenchError(f"codes {misses} give no low-pass response")
    rest = rest_levels((folder / "trim.log").read_text())
    if fits:
        code = response.nearest_code({c: fit["f0"] for c, fit in fits.items()}, TARGET_F0)
    else:
        code = NOMINAL_CODE
        log(f"no code gives a low-pass response, the bench runs at code {code}")
    for c in CODES:
        fits.setdefault(c, {})["rest"] = rest[c]
    return code, fits


def rest_levels(log_text):
    """The operating point of in after each code's AC run, in code order."""
    import re

    levels = [float(m.group(1)) for m in re.finditer(r"^v\(in\) = ([-+0-9.eE]+)\s*$", log_text, re.M)]
    if len(levels) != len(CODES):
        raise BenchError(f"found {len(levels)} rest levels of in, not {len(CODES)}")
    return dict(zip(CODES, levels))


def searched(env):
    """Trim code by the search, and the deck parameters for it."""
    code, fits = trim_search(env, required=False)
    return code, trim_params(code, fits[code]["rest"])


def bench_trim(env):
    code, fits = trim_search(env)
    every_code = {f"f0_code{c}_mhz": fits[c]["f0"] / 1e6 for c in CODES}
    return {
        "f0_mhz": fits[code]["f0"] / 1e6,
        "q": fits[code]["q"],
        "code": code,
        "f0_untrimmed_mhz": fits[NOMINAL_CODE]["f0"] / 1e6,
        "max_step_pct": response.max_step_pct({c: fit["f0"] for c, fit in fits.items()}),
        "dc_gain": fits[code]["gain"],
        "in_rest_v": fits[code]["rest"],
        "in_rest_code0_v": fits[0]["rest"],
        "in_rest_code7_v": fits[7]["rest"],
        **every_code,
    }


# benches after the search

def bench_noise(env):
    code, params = searched(env)
    folder = run_deck(env, "noise", deck_text("noise"), params)
    freq, traces = rawfile.read(folder / "noise.raw", ["inoise_spectrum"])
    # the reference's noise reaches out as its transfer to out over that of in
    freq_ac, from_in = rawfile.read(folder / "from_in.raw", ["i(v.xadc.vread)"])
    _, from_iref = rawfile.read(folder / "from_iref.raw", ["i(v.xadc.vread)"])
    ratio = np.abs(from_iref["i(v.xadc.vread)"] / from_in["i(v.xadc.vread)"])
    return {"in_rms_na": noise.integrate_rms(freq, traces["inoise_spectrum"], 1e4, 1e6) * 1e9, "code": code,
            "iref_to_in_10k": float(np.interp(4.0, np.log10(freq_ac), ratio)),
            "iref_to_in_1m": float(np.interp(6.0, np.log10(freq_ac), ratio))}


def bench_thd(env):
    code, params = searched(env)
    folder = run_deck(env, "thd", deck_text("thd"), params)
    time, traces = rawfile.read(folder / "thd.raw", ["i(v.xadc.vread)"])
    current = traces["i(v.xadc.vread)"]
    return {"thd_pct": distortion.thd_pct(time, current, 100e3, 4), "code": code,
            "out_peak_ua": distortion.amplitude(time, current, 100e3, 4) * 1e6}


def open_loop_top():
    """The analog top as ip/loncaf.spice has it, with the OTA's x- leg on a port of its own."""
    lines = (ROOT / "ip" / "loncaf.spice").read_text().splitlines()
    inside, opened, out = False, 0, []
    for line in lines:
        words = line.split()
        if words[:2] == [".subckt", "loncaf"]:
            if words[4] != "in":
                raise BenchError("the top's third port is not in")
            line = " ".join(words[:1] + ["loncaf_open"] + words[2:5] + ["xm"] + words[5:])
            inside = True
        elif inside and words and words[0].lower() == ".ends":
            line = ".ends loncaf_open"
            inside = False
        elif inside and words and words[0].lower() == "xota":
            if words[-1] != "loncaf_ota" or words[3] != "in":
                raise BenchError(f"the OTA's x- leg is not on in: {line}")
            words[3] = "xm"
            line = " ".join(words)
            opened += 1
        out.append(line)
    if opened != 1:
        raise BenchError(f"found {opened} OTA instances in the top, not one")
    return "\n".join(out)


def bench_loop(env):
    code, params = searched(env)
    folder = run_deck(env, "loop", deck_text("loop"), params, open_loop_top())
    freq, traces = rawfile.read(folder / "loop.raw", ["i(vloopback)", "i(vinject)"])
    loop_gain = -traces["i(vloopback)"] / traces["i(vinject)"]
    margin, crossing = response.phase_margin(freq, loop_gain)
    return {"pm_deg": margin, "ugf_mhz": crossing / 1e6,
            "dc_loop_gain_db": 20 * np.log10(np.abs(loop_gain[0])), "code": code}


def bench_dc(env):
    code, params = searched(env)
    folder = run_deck(env, "dc", deck_text("dc"), params)
    names = ["i(vinpin)", "i(vrefpin)", "i(v.xadc.vread)", "v(in)", "v(iref)"]
    sweep, traces = rawfile.read(folder / "dc.raw", names)
    net_in = traces["i(vinpin)"] - traces["i(vrefpin)"]
    fit = transfer.fit_line(net_in, traces["i(v.xadc.vread)"])
    middle = int(np.argmin(np.abs(sweep - 10e-6)))
    return {
        "offset_na": fit["offset"] * 1e9,
        "gain": fit["gain"],
        "inl_na": fit["inl"] * 1e9,
        "in_min_v": float(np.min(traces["v(in)"])),
        "in_max_v": float(np.max(traces["v(in)"])),
        "in_mid_v": float(traces["v(in)"][middle]),
        "iref_v": float(traces["v(iref)"][middle]),
        "iref_ua": float(traces["i(vrefpin)"][middle]) * 1e6,
        "code": code,
    }


def edge_times(time, traces, vdd):
    """Fall of pd and the first rise of ready after it."""
    pd_fall = settling.crossing_time(time, traces["v(pd)"], vdd / 2, rising=False)
    ready_rise = settling.crossing_time(time, traces["v(ready)"], vdd / 2, rising=True, after=pd_fall)
    return pd_fall, ready_rise


def bench_wake(env):
    code, params = searched(env)
    folder = run_deck(env, "wake", deck_text("wake"), params)
    time, traces = rawfile.read(folder / "wake.raw", ["i(v.xadc.vread)", "v(pd)", "v(ready)"])
    current = traces["i(v.xadc.vread)"]
    pd_fall, ready_rise = edge_times(time, traces, float(env["SIGNOFF_VDD"]))
    final = float(np.mean(current[time >= time[-1] - 0.5e-6]))
    tolerance = 0.01 * abs(final)
    settle = settling.settle_time(time, current, final, tolerance, pd_fall)
    return {
        "settle_us": max(settle, ready_rise - pd_fall) * 1e6,
        "output_settle_us": settle * 1e6,
        "ready_us": (ready_rise - pd_fall) * 1e6,
        "err_after_ready_pct": settling.worst_excursion(time, current, final, ready_rise) / abs(final) * 100,
        "out_final_ua": final * 1e6,
        "code": code,
    }


def power_on_case(env, params, vccd_first):
    name = f"power_on_{'vccd_first' if vccd_first else 'together'}"
    ramp = float(os.environ.get("SIGNOFF_RAMP_US", "10"))
    body = deck_text("power_on")
    if "tran 5n 45u 0 20n" not in body:
        raise BenchError("the power_on deck has no transient line to lengthen")
    body = body.replace("tran 5n 45u 0 20n", f"tran 5n {35 + ramp:g}u 0 20n")
    folder = run_deck(env, name, body, params + f"\n.param vccd_first={vccd_first} ramp_us={ramp:g}")
    (folder / "power_on.raw").replace(folder / f"{name}.raw")
    names = ["i(v.xadc.vread)", "v(vdd)", "v(vdd_ok)", "v(bias_en)", "v(clamp)", "v(ready)"]
    time, traces = rawfile.read(folder / f"{name}.raw", names)
    return settling.power_on(time, traces["i(v.xadc.vread)"], traces["v(vdd)"], traces["v(vdd_ok)"],
                             traces["v(bias_en)"], traces["v(ready)"], float(env["SIGNOFF_VDD"]))


def bench_power_on(env):
    code, params = searched(env)
    # the ramp is printed, so a run with SIGNOFF_RAMP_US set shows it beside its figures
    figures = {"code": code, "ramp_us": float(os.environ.get("SIGNOFF_RAMP_US", "10"))}
    for vccd_first, label in ((0, "together"), (1, "vccd_first")):
        for key, value in power_on_case(env, params, vccd_first).items():
            figures[f"{key}_{label}"] = value
    figures["err_after_ready_pct"] = max(figures["err_after_ready_pct_together"],
                                         figures["err_after_ready_pct_vccd_first"])
    return figures


STEP_CODES = ((0, 7), (3, 4))


def bench_trim_step(env):
    """The code stepped from a to b and back, at 10 uA in, from the operating point of code a."""
    figures = {}
    for code_a, code_b in STEP_CODES:
        bits = " ".join(f"a_b{bit}={(code_a >> bit) & 1} b_b{bit}={(code_b >> bit) & 1}" for bit in range(3))
        name = f"trim_step_{code_a}{code_b}"
        folder = run_deck(env, name, deck_text("trim_step"), trim_params(code_a) + f"\n.param {bits}")
        (folder / "trim_step.raw").replace(folder / f"{name}.raw")
        time, traces = rawfile.read(folder / f"{name}.raw", ["i(v.xadc.vread)"])
        current = traces["i(v.xadc.vread)"]
        for start, label in ((2e-6, f"{code_a}to{code_b}"), (62e-6, f"{code_b}to{code_a}")):
            step = settling.code_step(time, current, start, start + 60e-6, 200e-9)
            for key, value in step.items():
                figures[f"{key}_{label}"] = value
    return figures


def bench_top(env):
    code, params = searched(env)
    folder = run_deck(env, "top", deck_text("top"), params)
    time, traces = rawfile.read(folder / "top.raw", ["i(v.xadc.vread)", "v(pd)", "v(ready)"])
    pd_fall, ready_rise = edge_times(time, traces, float(env["SIGNOFF_VDD"]))
    if ready_rise > TONE_START:
        raise BenchError(f"ready rose at {ready_rise * 1e6:.2f} us, after the tone started")
    amplitude = distortion.amplitude(time, traces["i(v.xadc.vread)"], 100e3, 2)
    return {"gain": amplitude / TONE_PEAK, "ready_us": (ready_rise - pd_fall) * 1e6, "code": code}


def bench_supply(env):
    code, params = searched(env)
    folder = run_deck(env, "supply", deck_text("supply"), params)
    time, traces = rawfile.read(folder / "supply.raw", ["i(vdd)", "i(vccd)", "i(vref)", "v(pd)", "v(ready)"])
    pd_fall, ready_rise = edge_times(time, traces, float(env["SIGNOFF_VDD"]))
    asleep = (time > pd_fall - 1.5e-6) & (time < pd_fall - 0.1e-6)
    awake = time > ready_rise + 0.5e-6
    if np.count_nonzero(asleep) < 10 or np.count_nonzero(awake) < 10:
        raise BenchError("supply windows too short")

    def average(trace, window):
        return float(-np.trapezoid(trace[window], time[window]) / (time[window][-1] - time[window][0]))

    analog_pd = average(traces["i(vdd)"], asleep)
    logic_pd = average(traces["i(vccd)"], asleep)
    reference_pd = average(traces["i(vref)"], asleep)
    return {
        "idd_pd_ua": (analog_pd + logic_pd + reference_pd) * 1e6,
        "idd_pd_vdd_ua": analog_pd * 1e6,
        "idd_pd_vccd_ua": logic_pd * 1e6,
        "idd_pd_vref_ua": reference_pd * 1e6,
        "idd_active_ua": average(traces["i(vdd)"], awake) * 1e6,
        "idd_active_vccd_ua": average(traces["i(vccd)"], awake) * 1e6,
        "code": code,
    }


def kit_mosfets(text):
    """{subckt: [(instance, nets, model)]} of the kit MOSFETs in a netlist's text."""
    import re

    blocks = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            blocks[current] = []
        elif words[0].lower().startswith(".ends"):
            current = None
        elif current and words[0].lower().startswith("x"):
            position = next((i for i, w in enumerate(words) if re.match(r"sky130_fd_pr__[np]fet_", w)), None)
            if position:
                nets = [w.lower() for w in words[1:position]]
                blocks[current].append((words[0].lower(), nets, words[position].lower()))
    return blocks


def schematic_role(device, schematic):
    """Name in the schematic of an extracted device, matched by its model, gate and channel nets."""
    _, nets, model = device
    for name, sch_nets, sch_model in schematic:
        if sch_model == model and sch_nets[1] == nets[1] and {sch_nets[0], sch_nets[2]} == {nets[0], nets[2]}:
            return name
    raise BenchError(f"extracted device {device[0]} ({' '.join(nets)} {model}) matches no schematic device")


def mosfets(netlist_path):
    """Every kit MOSFET inside the macro: (block, schematic name, full ngspice name).

    An extracted block numbers its devices afresh, so each one takes the name of
    the schematic device whose nets it has, and the rules below still apply.
    """
    blocks = kit_mosfets(Path(netlist_path).read_text())
    instances = {"loncaf_bias": "xbias", "loncaf_cf": "xcf", "loncaf_ota": "xota", "loncaf_wake": "xwake"}
    devices = []
    for block, instance in instances.items():
        schematic = kit_mosfets((ROOT / "ip" / f"{block}.spice").read_text())[block]
        names = {name for name, _, _ in schematic}
        for device in blocks.get(block, schematic):
            name, nets, model = device
            # drawn dummies, drain and source on one net, carry no current
            if nets[0] == nets[2] and name not in names:
                continue
            role = name if name in names else schematic_role(device, schematic)
            devices.append((block, role, f"m.xdut.{instance}.{name}.m{model}"))
    return devices


# Devices that are not meant to saturate in the active state. Off devices, and
# the replica's bias lines that idle while the replica is off, are left out by
# their current: no device of the macro is meant to carry less than 1.3 uA when
# active. Closed switches (names starting as listed, or ending in "off" for
# the power-down and replica pulls), the OTA's two triode devices under its cascode-gate
# replicas (xpct, xnct) and the vrf generator's triode-edge device (xtvrf) are
# left out by name.
SWITCH_PREFIXES = ("xsw", "xpd", "xit", "xie", "xhead", "xnbsw", "xpbsw", "xfc", "xzc", "xpct", "xnct", "xtvrf")
IDLE_CURRENT = 0.5e-6


def bench_headroom(env):
    code, params = searched(env)
    devices = mosfets(env["SIGNOFF_NETLIST"])
    probes = []
    cases = headroom_cases(code)
    for index, (case_code, current, follower) in enumerate(cases):
        for bit in range(3):
            probes.append(f"alterparam trim_b{bit}={(case_code >> bit) & 1}")
        probes.append(f"alterparam iin={current}u")
        probes.append(f"alterparam iz={follower}u")
        probes.append("reset")
        probes.append("op")
        probes.append(f"echo case {index}")
        probes.append("print v(in) v(xdut.z) v(out)")
        for _, _, name in devices:
            probes.append(f"print @{name}[vds] @{name}[vdsat] @{name}[id]")
    text = deck_text("headroom").replace("* @probes", "\n".join(probes))
    folder = run_deck(env, "headroom", text, params)
    log_text = (folder / "headroom.log").read_text()
    return headroom_figures(log_text, devices, cases)


def headroom_cases(code):
    """(code, input uA, uA drawn from z) for codes 0, the searched one and 7.

    Current drawn from z must come out of the follower's z output, so with
    10 uA in the follower carries the full signal, as it does while C2 takes a
    full-scale step before the x- leg answers.
    """
    cases = []
    for case_code in sorted({0, code, 7}):
        cases += [(case_code, 0, 0), (case_code, 20, 0), (case_code, 10, 10), (case_code, 10, -10)]
    return cases


def headroom_figures(log_text, devices, cases):
    values = headroom.print_values(log_text)

    def skipped(label):
        instance = label[1]
        return instance.startswith(SWITCH_PREFIXES) or instance.endswith("off")

    least = None
    ranges = {"in": [], "xdut.z": [], "out": []}
    for index, (case_code, current, follower) in enumerate(cases):
        for node in ranges:
            key = (index, f"v({node})")
            if key not in values:
                raise BenchError(f"no operating point for {node} in case {index}")
            ranges[node].append(values[key])
        # A drawn device is split into units, so its idle test takes the
        # current of all units of the same schematic device together.
        total = {}
        for block, instance, name in devices:
            if (index, f"@{name}[id]") not in values:
                raise BenchError(f"no operating point for {name} in case {index}")
            total[(block, instance)] = total.get((block, instance), 0.0) + abs(values[(index, f"@{name}[id]")])
        points = []
        for block, instance, name in devices:
            try:
                points.append(((block, instance), values[(index, f"@{name}[vds]")],
                               values[(index, f"@{name}[vdsat]")], total[(block, instance)]))
            except KeyError:
                raise BenchError(f"no operating point for {name} in case {index}") from None
        try:
            margin, (block, instance) = headroom.least_margin(points, IDLE_CURRENT, skipped)
        except ValueError:
            raise BenchError(f"no device in saturation was found in case {index}") from None
        if margin < 0.05:
            log(f"margin {margin * 1e3:.1f} mV: {block}/{instance} at code {case_code}, "
                f"{current} uA in, {follower} uA from z")
        if least is None or margin < least[0]:
            least = (margin, f"{block}/{instance}", case_code, current, follower)
    log(f"least margin {least[0] * 1e3:.1f} mV: {least[1]} at code {least[2]}, {least[3]} uA in, "
        f"{least[4]} uA from z")
    return {
        "margin_mv": least[0] * 1e3,
        "f_min_v": min(ranges["in"]), "f_max_v": max(ranges["in"]),
        "z_min_v": min(ranges["xdut.z"]), "z_max_v": max(ranges["xdut.z"]),
        "out_min_v": min(ranges["out"]), "out_max_v": max(ranges["out"]),
    }


TONE_START = 6e-6
TONE_PEAK = 5e-6

BENCHES = {"trim": bench_trim, "dc": bench_dc, "noise": bench_noise, "thd": bench_thd, "loop": bench_loop,
           "wake": bench_wake, "power_on": bench_power_on, "trim_step": bench_trim_step,
           "top": bench_top, "supply": bench_supply, "headroom": bench_headroom}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: loncaf_bench.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    import resource
    import time

    start = time.monotonic()
    try:
        figures = BENCHES[argv[1]](environment())
    except (BenchError, rawfile.RawError, ValueError) as error:
        log(f"{argv[1]}: {error}")
        return 1
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"bench time: {time.monotonic() - start:.1f} s wall, {children.ru_utime + children.ru_stime:.1f} s cpu")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
