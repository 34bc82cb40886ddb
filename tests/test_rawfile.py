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
