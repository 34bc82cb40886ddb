import pytest

from meas import headroom


def never(label):
    return False


@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_in_either_order(order):
    devices = [("a", 0.40, 0.20, 5e-6), ("b", 0.30, 0.22, 5e-6), ("c", 0.50, 0.10, 5e-6)][::order]
    assert headroom.least_margin(devices, 0.5e-6, never) == pytest.approx((0.08, "b"))


def test_polarity_does_not_matter():
    devices = [("n", 0.40, 0.20, 5e-6), ("p", -0.35, -0.25, -5e-6)]
    assert headroom.least_margin(devices, 0.5e-6, never) == pytest.approx((0.10, "p"))


def test_negative_margin_is_least():
    devices = [("a", 0.40, 0.20, 5e-6), ("b", 0.10, 0.25, 5e-6)]
    assert headroom.least_margin(devices, 0.5e-6, never) == pytest.approx((-0.15, "b"))


def test_idle_and_skipped_devices_left_out():
    devices = [("idle", 0.01, 0.20, 0.1e-6), ("switch", 0.01, 0.20, 5e-6), ("a", 0.40, 0.20, 5e-6)]
    assert headroom.least_margin(devices, 0.5e-6, lambda label: label == "switch") == pytest.approx((0.2, "a"))


def test_nothing_in_saturation_fails():
    with pytest.raises(ValueError):
        headroom.least_margin([("idle", 0.4, 0.2, 0.0)], 0.5e-6, never)


def test_print_values_by_case():
    text = "case 0\nv(in) = 7.1e-01\n@m.x[vds] = 2.0e-01\ncase 1\nv(in) = 7.5e-01\nnot a value\n"
    values = headroom.print_values(text)
    assert values == {(0, "v(in)"): 0.71, (0, "@m.x[vds]"): 0.2, (1, "v(in)"): 0.75}
