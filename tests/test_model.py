import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))

import model_bench  # noqa: E402
from meas import rawfile, response  # noqa: E402


# measurement helpers of the model bench

def test_noise_fit_finds_white_and_flicker():
    freq = np.logspace(3, 7, 81)
    white, flicker = 1e-22, 4e-18
    found = model_bench.noise_fit(freq, np.sqrt(white + flicker / freq))
    assert found[0] == pytest.approx(white, rel=1e-3)
    assert found[1] == pytest.approx(flicker, rel=1e-3)


def test_noise_fit_keeps_white_and_flicker_apart():
    freq = np.logspace(3, 7, 81)
    low = model_bench.noise_fit(freq, np.sqrt(4e-22 + 1e-18 / freq))
    high = model_bench.noise_fit(freq, np.sqrt(1e-22 + 4e-18 / freq))
    assert low[0] > high[0] and low[1] < high[1]


def test_noise_fit_needs_points():
    freq = np.logspace(6, 7, 11)
    with pytest.raises(model_bench.BenchError):
        model_bench.noise_fit(freq, np.full_like(freq, 1e-11))


def test_ota_law_finds_saturation_current():
    volts = np.linspace(0.55, 1.05, 251)
    gm, isat, rest = 180e-6, 35e-6, 0.8
    current = -10e-6 + isat * np.tanh(gm * (volts - rest) / isat)
    found, error = model_bench.ota_law(volts, current, gm, rest)
    assert found == pytest.approx(isat, rel=1e-3)
    assert error < 1e-9


def test_ota_law_orders_by_compression():
    volts = np.linspace(0.55, 1.05, 251)
    soft = model_bench.ota_law(volts, 20e-6 * np.tanh(180e-6 * (volts - 0.8) / 20e-6), 180e-6, 0.8)[0]
    hard = model_bench.ota_law(volts, 60e-6 * np.tanh(180e-6 * (volts - 0.8) / 60e-6), 180e-6, 0.8)[0]
    assert soft < hard


def test_ota_law_needs_the_span():
    volts = np.linspace(0.79, 0.81, 11)
    with pytest.raises(model_bench.BenchError):
        model_bench.ota_law(volts, 180e-6 * (volts - 0.8), 180e-6, 0.8)


def test_lag_of_one_pole():
    freq = np.logspace(4, 7, 31)
    tau = 10e-9
    ratio = -0.99 / (1 + 2j * np.pi * freq * tau)
    # the sign of the ratio is the circuit's, the lag is what counts
    assert model_bench.lag(freq, -ratio) == pytest.approx(tau, rel=1e-6)
    assert model_bench.lag(freq, np.conj(-ratio)) == pytest.approx(-tau, rel=1e-6)


def test_value_away_from_grid_fails():
    freq = np.logspace(4, 7, 4)
    with pytest.raises(model_bench.BenchError):
        model_bench.at(freq, freq, 3e5)


def test_rest_values_are_read_after_the_marker():
    text = "v(in) = 9.0\nrest\nv(in) = 7.145632e-01\nv(out) = 9.0e-01\n"
    assert model_bench.printed(text, ["v(in)", "v(out)"]) == {"v(in)": 0.7145632, "v(out)": 0.9}
    with pytest.raises(model_bench.BenchError):
        model_bench.printed(text, ["v(xdut.z)"])


# the model's own equations

MODEL_DECK = """model equations
Vdd vdd 0 1.8
Ven en 0 {enable}
Iin 0 in dc 10u ac 1
Nmodel vdd 0 in out en loncaf_va rf=10k gm=200u c1=10p c2=40p gain=0.98 vrf=0.7 vrz=0.8
.model loncaf_va loncaf
Vread out mid 0
Vmid mid 0 0.9
.control
pre_osdi {osdi}
op
print v(in) i(vread)
ac dec 25 10k 100meg
write model.raw i(vread)
.endc
.end
"""


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    if shutil.which("openvaf") is None or shutil.which("ngspice") is None:
        pytest.fail("openvaf or ngspice is not installed")
    folder = tmp_path_factory.mktemp("model")
    target = folder / "loncaf.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "loncaf.va"), "-o", str(target)], check=True,
                   capture_output=True, timeout=120)
    return target


def run_model(osdi, enable):
    folder = osdi.parent
    (folder / "model.sp").write_text(MODEL_DECK.format(enable=enable, osdi=osdi))
    result = subprocess.run(["ngspice", "-b", "model.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    return result.stdout, folder / "model.raw"


def test_model_follows_its_equations(osdi):
    log, raw = run_model(osdi, 1.8)
    freq, traces = rawfile.read(raw, ["i(vread)"])
    fit = response.fit_lowpass(freq, traces["i(vread)"])
    # w0 = sqrt(gm/(Rf C1 C2)), Q = sqrt(Rf gm C1/C2)
    assert fit["f0"] == pytest.approx(np.sqrt(200e-6 / (10e3 * 10e-12 * 40e-12)) / (2 * np.pi), rel=1e-3)
    assert fit["q"] == pytest.approx(np.sqrt(10e3 * 200e-6 * 10e-12 / 40e-12), rel=1e-3)
    assert fit["gain"] == pytest.approx(0.98, rel=1e-3)
    # at rest f sits at vrf and the pedestal takes the whole 10 uA
    assert "v(in) = 7.000000e-01" in log


def test_model_is_off_with_enable_low(osdi):
    log, raw = run_model(osdi, 0)
    freq, traces = rawfile.read(raw, ["i(vread)"])
    assert np.max(np.abs(traces["i(vread)"])) < 1e-3
