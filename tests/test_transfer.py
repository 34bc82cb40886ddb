import numpy as np
import pytest

from meas import transfer


def sweep(gain=0.998, offset=150e-9, bow=0.0):
    net = np.linspace(-10e-6, 10e-6, 21)
    return net, gain * net + offset + bow * (1 - (net / 10e-6) ** 2)


def test_known_line():
    net, out = sweep()
    fit = transfer.fit_line(net, out)
    assert fit["gain"] == pytest.approx(0.998, rel=1e-9)
    assert fit["offset"] == pytest.approx(150e-9, rel=1e-6)
    assert fit["inl"] < 1e-15


def test_negative_offset_and_inverted_gain():
    net, out = sweep(gain=-1.002, offset=-80e-9)
    fit = transfer.fit_line(net, out)
    assert fit["gain"] == pytest.approx(-1.002, rel=1e-9)
    assert fit["offset"] == pytest.approx(-80e-9, rel=1e-6)


def test_offset_is_at_zero_net_input_not_at_the_first_point():
    net, out = sweep(offset=0.0)
    shifted = net + 10e-6
    fit = transfer.fit_line(shifted, out)
    assert fit["offset"] == pytest.approx(-0.998 * 10e-6, rel=1e-9)


def test_bow_gives_inl_either_order():
    net, out = sweep(bow=6e-9)
    forward = transfer.fit_line(net, out)
    backward = transfer.fit_line(net[::-1], out[::-1])
    # a parabola of height h about its own chord leaves h/2 at the centre after a line fit over it
    assert forward["inl"] == pytest.approx(backward["inl"])
    assert 2e-9 < forward["inl"] < 6e-9


def test_short_or_bad_input_fails():
    with pytest.raises(ValueError):
        transfer.fit_line([1e-6, 2e-6], [1e-6, 2e-6])
    with pytest.raises(ValueError):
        transfer.fit_line([1e-6, 2e-6, 3e-6], [1e-6, np.nan, 3e-6])
    with pytest.raises(ValueError):
        transfer.fit_line([1e-6, 1e-6, 1e-6], [1e-6, 2e-6, 3e-6])
    with pytest.raises(ValueError):
        transfer.fit_line([1e-6, 2e-6, 3e-6], [1e-6, 2e-6])
