"""Merging an extracted block's parallel units into multi-finger devices (scripts/merge_units.py)."""
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "scripts"))

import merge_units  # noqa: E402

# two units of one mirror side, the second drawn with drain and source swapped,
# one unit of another gate, a dummy tied off, and a parasitic capacitor
LINES = [
    ".subckt blk a b g h vss",
    "X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.4 as=0.3 ps=2.1 w=1 l=2",
    "X1 vss g a vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.7 ps=4 w=1 l=2",
    "X2 b h vss vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.4 as=0.3 ps=2.1 w=1 l=2",
    "X3 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.4 as=0.3 ps=2.1 w=1 l=2",
    "C0 a vss 1.5f",
    ".ends",
]


def parse(line):
    words = line.split()
    return words[:6], dict(word.split("=") for word in words[6:])


def test_parallel_units_become_one_device_with_their_junctions_added():
    written, units, devices, dummies = merge_units.merge(LINES)
    assert (units, devices, dummies) == (4, 2, 1)
    nodes, values = parse(written[1])
    assert nodes == ["X0", "a", "g", "vss", "vss", "sky130_fd_pr__nfet_01v8"]
    assert float(values["w"]) == pytest.approx(2.0)
    assert float(values["nf"]) == 2
    assert float(values["l"]) == pytest.approx(2.0)
    # X1's source is on X0's drain net, so its as and ps count on the drain side
    assert float(values["ad"]) == pytest.approx(0.2 + 0.7)
    assert float(values["as"]) == pytest.approx(0.3 + 0.5)
    assert float(values["pd"]) == pytest.approx(1.4 + 4)
    assert float(values["ps"]) == pytest.approx(2.1 + 3)


def test_other_gates_stay_apart_and_other_lines_are_copied():
    written, _, _, _ = merge_units.merge(LINES)
    assert written[0] == LINES[0]
    assert parse(written[2])[0][:3] == ["X2", "b", "h"]
    assert written[3:] == ["C0 a vss 1.5f", ".ends"]
    assert not any(line.startswith("X3") for line in written)


def test_units_of_another_length_or_finger_width_are_not_merged():
    lines = [LINES[1],
             "X1 vss g a vss sky130_fd_pr__nfet_01v8 w=1 l=4",
             "X2 vss g a vss sky130_fd_pr__nfet_01v8 w=2 l=2"]
    _, units, devices, _ = merge_units.merge(lines)
    assert (units, devices) == (3, 3)


def test_a_multiplier_or_an_unknown_parameter_fails():
    with pytest.raises(ValueError, match="m=2"):
        merge_units.merge(["X0 a g vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=2"])
    with pytest.raises(ValueError, match="parameters beyond"):
        merge_units.merge(["X0 a g vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 mult=2"])
