"""A device of the block read through its width correction: the gds ratio, the scaled noise and gds across V_DS."""

from pathlib import Path

import numpy as np
import pytest

from ginpix import sweeps, tables
from ginpix.devices import GDS_SHARES, Device

ROOT = Path(__file__).resolve().parent.parent
LENGTH_UM = 1.0
WIDTH_UM = 2.0
# gds ratios in weak, moderate and strong inversion, as widths.csv lists them
RISING = (0.9, 1.15, 1.3)
FALLING = (1.3, 1.15, 0.9)
UNCORRECTED = (0.0, 1.0, (1.0, 1.0, 1.0))


@pytest.fixture(scope="module")
def table():
    return tables.load("sky130", "nfet_01v8", "typical", ROOT)


def corrected(table, readings):
    return Device(table, WIDTH_UM, LENGTH_UM, correction=(0.0, 1.0, readings))


def peak_gm_id(device):
    """The peak slope of ln I_D over the device's gate grid at half the table's top V_DS, where widths.csv was read."""
    vds = float(device.vds_axis[np.argmin(np.abs(device.vds_axis - device.vds_axis[-1] / 2))])
    log_current = np.log([device.current(gate, vds) for gate in device.gates])
    return float(np.max(np.gradient(log_current, device.gates)))


@pytest.fixture(scope="module")
def peak(table):
    return peak_gm_id(Device(table, WIDTH_UM, LENGTH_UM))


def test_gds_shares_are_those_of_widths_csv():
    assert GDS_SHARES == tuple(sorted(sweeps.CONDUCTANCE_POINTS.values())) == (0.25, 0.5, 0.85)


@pytest.mark.parametrize("readings", [RISING, FALLING])
def test_gds_ratio_at_each_share_is_its_reading(table, peak, readings):
    device = corrected(table, readings)
    weak, moderate, strong = readings
    assert device.gds_ratio(0.85 * peak) == pytest.approx(weak, abs=1e-9)
    assert device.gds_ratio(0.5 * peak) == pytest.approx(moderate, abs=1e-9)
    assert device.gds_ratio(0.25 * peak) == pytest.approx(strong, abs=1e-9)


@pytest.mark.parametrize("readings", [RISING, FALLING])
def test_gds_ratio_between_shares_is_interpolated(table, peak, readings):
    device = corrected(table, readings)
    weak, moderate, strong = readings
    assert device.gds_ratio(0.375 * peak) == pytest.approx((moderate + strong) / 2, abs=1e-9)
    assert device.gds_ratio(0.675 * peak) == pytest.approx((weak + moderate) / 2, abs=1e-9)


@pytest.mark.parametrize("readings", [RISING, FALLING])
@pytest.mark.parametrize("share, reading", [(0.0, 2), (0.1, 2), (0.2499, 2), (0.8501, 0), (1.0, 0), (2.0, 0)])
def test_gds_ratio_beyond_the_shares_holds_the_end_reading(table, peak, readings, share, reading):
    assert corrected(table, readings).gds_ratio(share * peak) == pytest.approx(readings[reading], abs=1e-9)


# widths.csv takes its shares of the peak of d ln I_D / d V_GS on the width sweep, so the device's
# readings must sit at the same shares of its own current curve
@pytest.mark.parametrize("device_name, length", [("nfet_01v8", 0.5), ("nfet_01v8", 3.0), ("pfet_01v8", 2.0)])
def test_weak_reading_sits_at_its_share_of_the_current_curve_peak(device_name, length):
    device = Device(tables.load("sky130", device_name, "typical", ROOT), 1.0, length, correction=(0.0, 1.0, FALLING))
    vds = 0.9
    log_current = np.log([device.current(gate, vds) for gate in device.gates])
    peak = float(np.max(np.gradient(log_current, device.gates)))
    assert device.gds_ratio(0.85 * peak) == pytest.approx(FALLING[0], abs=0.01)
    assert device.gds_ratio(0.5 * peak) == pytest.approx(FALLING[1], abs=0.01)


@pytest.mark.parametrize("readings", [RISING, FALLING])
@pytest.mark.parametrize("vgs", [0.45, 0.6, 1.2])
def test_small_signal_gds_carries_the_gds_ratio(table, readings, vgs):
    plain = Device(table, WIDTH_UM, LENGTH_UM).small_signal(vgs, 0.9)
    device = corrected(table, readings)
    found = device.small_signal(vgs, 0.9)
    expected = device.gds_ratio(found["gm"] / device.current(vgs, 0.9))
    assert abs(expected - 1) > 0.03
    assert found["gm"] == pytest.approx(plain["gm"], rel=1e-12, abs=0)
    assert found["gds"] / plain["gds"] == pytest.approx(expected, rel=1e-9)


def test_current_ratio_scales_thermal_noise_once_and_flicker_twice(table):
    vgs, vds, ratio = 0.6, 0.9, 1.2
    device = Device(table, WIDTH_UM, LENGTH_UM, correction=(0.0, ratio, (1.0, 1.0, 1.0)))
    thermal = table.value("sid_thermal", LENGTH_UM, vgs, vds)
    flicker = table.value("sid_flicker", LENGTH_UM, vgs, vds)
    exponent = table.value("flicker_exponent", LENGTH_UM, vgs, vds)
    frequencies = np.array([1.0, 1e3, 1e7])
    expected = WIDTH_UM * (thermal * ratio + flicker * ratio ** 2 / frequencies ** exponent)
    assert device.noise(vgs, vds, 0.0, frequencies) == pytest.approx(expected, rel=1e-6, abs=0)


@pytest.mark.parametrize("vgs", [0.3, 0.6, 1.2])
def test_gds_between_two_drain_points_is_their_geometric_mean(table, vgs):
    # halfway between two neighbouring V_DS points of the grid
    device = Device(table, WIDTH_UM, LENGTH_UM, correction=UNCORRECTED)
    low, high = 0.2, 0.35
    assert list(device.vds_axis).count(low) == 1 and list(device.vds_axis).count(high) == 1
    below = device.small_signal(vgs, low)["gds"]
    above = device.small_signal(vgs, high)["gds"]
    middle = device.small_signal(vgs, (low + high) / 2)["gds"]
    assert middle == pytest.approx(np.sqrt(below * above), rel=1e-9, abs=0)
    assert middle != pytest.approx((below + above) / 2, rel=1e-3, abs=0)
