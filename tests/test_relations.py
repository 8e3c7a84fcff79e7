"""Relations of ginpix.relations against hand calculations at one point each."""

import math

import numpy as np
import pytest

from ginpix import relations
from ginpix.relations import RelationError


def typical():
    values = {"c_in": 0.5e-12}
    for name, gm, gmb, gds in (
        ("N1", 50e-6, 10e-6, 0.5e-6),
        ("N2", 500e-6, 100e-6, 2e-6),
        ("N3", 10e-6, 2e-6, 0.5e-6),
        ("N4", 1e-3, 0.2e-3, 1e-6),
        ("P1", 10e-6, 2e-6, 1e-6),
        ("P2", 10e-6, 2e-6, 1e-6),
        ("P3", 10e-6, 2e-6, 1e-6),
        ("P4", 10e-6, 2e-6, 1e-6),
        ("P5", 0.5e-6, 0.1e-6, 0.01e-6),
    ):
        values.update({f"gm_{name}": gm, f"gmb_{name}": gmb, f"gds_{name}": gds})
    return values


def input_admittance(values, frequency):
    return values["gm_N1"] + values["gds_N1"] + values["gds_P5"] + 2j * math.pi * frequency * values["c_in"]


# paper's relations
def test_eq1_sides_follow_the_drain_voltages():
    assert relations.gain_eq1(10, 0.1, 0.5, 0.5) == pytest.approx(10)
    assert relations.gain_eq1(10, 0.1, 0.5, 0.6) == pytest.approx(10 * 1.06 / 1.05, rel=1e-12)
    assert relations.gain_eq1(10, 0.1, 0.6, 0.5) == pytest.approx(10 * 1.05 / 1.06, rel=1e-12)
    assert relations.gain_eq1(10, 0.1, 0.5, 0.6) > 10 > relations.gain_eq1(10, 0.1, 0.6, 0.5)


def test_square_law_drain_voltage():
    # 1 uA, W/L = 4, K' = 50 uA/V2: overdrive 0.1 V
    assert relations.vds_square_law(1e-6, 1.0, 4.0, 50e-6, 0.5) == pytest.approx(0.6, rel=1e-9)


def test_eq5_and_the_tables_bound():
    # overdrives 0.2 V for N3 and 0.4 V for N4, less V_T of 0.5 V
    assert relations.vout_min_eq5(1e-6, 1.0, 1.0, 40e-6, 1.0, 10.0, 50e-6, 0.5) == pytest.approx(0.1, rel=1e-9)
    assert relations.vout_min_tables(0.62, 0.11) == pytest.approx(0.73)


def test_eq7_ratio_uses_gm2_over_gm1():
    noise_n, noise_p, total = relations.noise_paper(
        1e-24, 0, 0, 0, 0, 0, 0, 0,
        1e-6, 10e-6, 1e-3, 10e-6, 10e-6, 10e-6, 10e-6, 1e6, 1e6, 1e6)
    assert noise_n == pytest.approx(100e-24, rel=1e-12, abs=0)
    assert noise_p == 0
    assert total == pytest.approx(100e-24, rel=1e-12, abs=0)


def test_eqs_6_to_8_as_printed():
    # factor gm4^2 ro3^2 / (ro2 (gm4 + 1/ro4) + 1) = 1e6 / 1002
    factor = 1e6 / 1002
    noise_n, noise_p, total = relations.noise_paper(
        1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0,
        10e-6, 100e-6, 1e-3, 10e-6, 20e-6, 10e-6, 30e-6, 1e6, 1e6, 1e6)
    assert noise_n == pytest.approx(2 + 4 + 100 * 1 + factor * 3, rel=1e-12)
    assert noise_p == pytest.approx(factor * (6 + 8 + 4 * 5 + 9 * 7), rel=1e-12)
    assert total == pytest.approx(noise_n + noise_p, rel=1e-12)


# closed forms
def test_cascode_resistance():
    # ro (1 + (gm + gmb) r_lower) + r_lower with 1 MOhm each and 12 uS
    assert relations.cascode_resistance(10e-6, 2e-6, 1e-6, 1e-6) == pytest.approx(14e6, rel=1e-12)


def test_rout_regulated():
    # 1 MOhm || 1 MOhm = 0.5 MOhm, gm3 times that is 5, gm4 ro2 is 1000
    assert relations.rout_regulated(1e6, 1e6, 1e6, 10e-6, 1e-3, 1e6) == pytest.approx(1e6 * 6001, rel=1e-12)


def test_pole():
    assert relations.pole_hz(99e-6, 1e-6, 0.5e-12) == pytest.approx(1e-4 / (math.pi * 1e-12), rel=1e-12)


# small-signal model
def test_mna_rout_matches_the_closed_form():
    values = typical()
    r_up = relations.cascode_resistance(values["gm_P4"], values["gmb_P4"], values["gds_P4"], values["gds_P2"])
    closed = relations.rout_regulated(
        1 / values["gds_N2"], 1 / values["gds_N3"], 1 / values["gds_N4"], values["gm_N3"], values["gm_N4"], r_up)
    assert relations.rout(values) == pytest.approx(closed, rel=0.02)


def test_rout_falls_without_the_loop():
    values = typical()
    plain_cascode = relations.rout({**values, "gm_N3": 0.0})
    assert plain_cascode < relations.rout(values) / 5


def test_current_gain_at_dc():
    values = typical()
    hand = values["gm_N2"] / input_admittance(values, 0.0)
    gain = relations.current_gain(values, 0.0)
    assert gain.real == pytest.approx(hand, rel=1e-3)
    assert abs(gain.imag) < 1e-6


def test_current_gain_at_the_pole_lags_45_degrees():
    values = typical()
    pole = relations.pole_hz(values["gm_N1"], values["gds_N1"] + values["gds_P5"], values["c_in"])
    gain = relations.current_gain(values, pole)
    assert abs(gain) == pytest.approx(abs(relations.current_gain(values, 0.0)) / math.sqrt(2), rel=1e-3)
    assert math.degrees(np.angle(gain)) == pytest.approx(-45, abs=0.1)


def test_keyword_arguments_match_the_dict():
    values = typical()
    assert relations.rout(**values) == relations.rout(values)
    assert relations.current_gain(frequency=1e6, **values) == relations.current_gain(values, 1e6)


def test_noise_gains_of_the_mirror():
    values = typical()
    pole = relations.pole_hz(values["gm_N1"], values["gds_N1"] + values["gds_P5"], values["c_in"])
    frequencies = np.array([1.0, pole])
    gains = relations.noise_gains(values, frequencies)
    hand = np.abs(values["gm_N2"] / input_admittance(values, frequencies)) ** 2
    assert gains["N1"].shape == (2,)
    assert gains["N1"] == pytest.approx(hand, rel=0.01)
    assert gains["N1"][1] == pytest.approx(gains["N1"][0] / 2, rel=0.01)
    assert gains["N2"] == pytest.approx(1.0, rel=0.01)


def test_noise_gain_of_n3_follows_the_loop():
    # A current into G4 is taken up by N3, so V_X = i / (gm3 + g_G4 k) and I_OUT = gds2 V_X.
    values = typical()
    r_up = relations.cascode_resistance(values["gm_P4"], values["gmb_P4"], values["gds_P4"], values["gds_P2"])
    k = (values["gm_N4"] + values["gmb_N4"] + values["gds_N4"] + values["gds_N2"]) / values["gm_N4"]
    hand = (values["gds_N2"] / (values["gm_N3"] + (values["gds_N3"] + 1 / r_up) * k)) ** 2
    assert relations.noise_gains(values, 1.0)["N3"] == pytest.approx(hand, rel=0.01)


def test_noise_of_n3_and_n4_is_small_with_a_strong_loop():
    gains = relations.noise_gains({**typical(), "gm_N3": 100e-6}, np.array([1.0, 1e6]))
    assert np.all(gains["N3"] < 1e-3)
    assert np.all(gains["N4"] < 1e-3)


def test_missing_parameter_is_refused():
    values = typical()
    del values["gds_N4"]
    with pytest.raises(RelationError, match="gds_N4"):
        relations.rout(values)


def test_unknown_parameter_is_refused():
    with pytest.raises(RelationError, match="gm_N9"):
        relations.current_gain({**typical(), "gm_N9": 1e-6}, 0.0)


def test_garbled_parameter_is_refused():
    with pytest.raises(RelationError, match="gm_N2"):
        relations.noise_gains({**typical(), "gm_N2": "fast"}, 1.0)
    with pytest.raises(RelationError, match="c_in"):
        relations.current_gain({**typical(), "c_in": float("nan")}, 1.0)


# noise band
def test_noise_band_of_a_2_mhz_pole():
    assert relations.noise_band_hz(2e6) == pytest.approx(3.1416e6, rel=1e-5)


def test_single_pole_fraction():
    assert relations.single_pole_fraction(math.pi / 2) == pytest.approx(0.639, abs=5e-4)
    assert relations.single_pole_fraction(1.0) == pytest.approx(math.pi / 4, rel=1e-12)


def test_integrated_single_pole():
    f3db = 2e6
    frequencies = np.logspace(0, math.log10(math.pi / 2 * f3db), 2001)
    density = 1e-24 / (1 + (frequencies / f3db) ** 2)
    hand = 1e-24 * f3db * math.atan(math.pi / 2)
    assert relations.integrate_spectrum(frequencies, density) == pytest.approx(hand, rel=0.005)


@pytest.mark.parametrize("frequencies, density", [
    ([1.0, 2.0, 3.0], [1.0, 1.0]),
    ([1.0], [1.0]),
    ([1.0, 3.0, 2.0], [1.0, 1.0, 1.0]),
    ([1.0, 1.0, 2.0], [1.0, 1.0, 1.0]),
    ([1.0, 2.0, 3.0], [1.0, float("nan"), 1.0]),
])
def test_garbled_spectrum_is_refused(frequencies, density):
    with pytest.raises(RelationError):
        relations.integrate_spectrum(frequencies, density)


# THD rule
def test_thd_weak_inversion():
    # 10 kHz against a pole at 1 uS / (2 pi 0.5 pF) = 318.3 kHz
    assert relations.thd_weak_inversion(10e3, 0.5e-12, 1e-6) == pytest.approx(0.30 * 10e3 / 318309.886, rel=1e-6)
