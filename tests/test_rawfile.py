import numpy as np
import pytest

from meas import rawfile


def test_reads_values(biquad_raw):
    freq, traces = rawfile.read(biquad_raw, ["v(d)"])
    assert freq[0] == pytest.approx(1e3)
    assert freq[-1] == pytest.approx(1e8)
    # passband unity and -20*log10(0.72) dB of peaking neighbourhood is not asked; check DC and sign
    assert traces["v(d)"][0].real == pytest.approx(1.0, rel=1e-3)
    assert np.abs(traces["v(d)"][-1]) < 1e-3


def test_missing_file_fails(tmp_path):
    with pytest.raises(rawfile.RawError):
        rawfile.read(tmp_path / "absent.raw", ["v(d)"])


def test_empty_file_fails(tmp_path):
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(rawfile.RawError):
        rawfile.read(empty, ["v(d)"])


def test_truncated_file_fails(biquad_raw, tmp_path):
    cut = tmp_path / "cut.raw"
    data = biquad_raw.read_bytes()
    cut.write_bytes(data[: len(data) // 2])
    with pytest.raises(rawfile.RawError):
        rawfile.read(cut, ["v(d)"])


def test_garbled_header_fails(biquad_raw, tmp_path):
    garbled = tmp_path / "garbled.raw"
    data = biquad_raw.read_bytes().replace(b"No. Points", b"No. Pionts")
    garbled.write_bytes(data)
    with pytest.raises(rawfile.RawError):
        rawfile.read(garbled, ["v(d)"])


def test_missing_trace_fails(biquad_raw):
    with pytest.raises(rawfile.RawError):
        rawfile.read(biquad_raw, ["v(nowhere)"])


def test_reads_dc_sweep(tmp_path):
    import shutil
    import subprocess
    from pathlib import Path

    deck = tmp_path / "divider_dc.sp"
    shutil.copy(Path(__file__).parent / "cases" / "divider_dc.sp", deck)
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, check=True, capture_output=True, timeout=60)
    sweep, traces = rawfile.read(tmp_path / "divider_dc.raw", ["v(a)"])
    assert sweep[0] == pytest.approx(0.0, abs=1e-15)
    assert sweep[-1] == pytest.approx(20e-6)
    assert traces["v(a)"][-1] == pytest.approx(20e-3, rel=1e-6)
    assert sweep.size == 21
