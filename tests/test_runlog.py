"""Reading the figures that a command bench prints into its command.log."""
import pytest

from meas import runlog

LOG = """trim tt: searching the code
code 3: f0 0.9537 MHz, Q 0.7851, gain 0.9991, pole 10.5 MHz, zero -17.0 MHz, fit error 4.5e-04
bench time: 48.6 s wall, 46.9 s cpu
f0_mhz = 1.02751
q = 0.777759
code = 4
offset_na = -15.0224
"""


def write_log(tmp_path, text, bench="trim", corner="tt"):
    folder = tmp_path / bench / corner
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)
    return tmp_path


def test_reads_each_figure_line_and_skips_the_prose(tmp_path):
    figures = runlog.bench_figures(write_log(tmp_path, LOG), "trim", "tt", ["code", "f0_mhz"])
    assert figures == {"f0_mhz": 1.02751, "q": 0.777759, "code": 4.0, "offset_na": -15.0224}


def test_a_needed_figure_that_is_missing_fails(tmp_path):
    with pytest.raises(ValueError, match="no f0_code7_mhz"):
        runlog.bench_figures(write_log(tmp_path, LOG), "trim", "tt", ["f0_mhz", "f0_code7_mhz"])


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(ValueError, match="no log of the trim bench"):
        runlog.bench_figures(tmp_path, "trim", "tt")


def test_a_log_with_no_figure_fails(tmp_path):
    with pytest.raises(ValueError, match="no figures"):
        runlog.bench_figures(write_log(tmp_path, "bench time: 1 s wall\n"), "trim", "tt")


def test_a_figure_that_is_not_a_number_fails(tmp_path):
    with pytest.raises(ValueError, match="not a number"):
        runlog.bench_figures(write_log(tmp_path, LOG + "gain = none\n"), "trim", "tt")
