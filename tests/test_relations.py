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
        ("N5", 40e-6, 8e-6, 1e-6),
        ("N6", 10e-6, 2e-6, 0.5e-6),
        ("P1", 10e-6, 2e-6, 1e-6),
        ("P2", 10e-6, 2e-6, 1e-6),
        ("P3", 10e-6, 2e-6, 1e-6),
        ("P4", 10e-6, 2e-6, 1e-6),
        ("P6", 10e-6, 2e-6, 1e-6),
        ("P7", 10e-6, 2e-6, 1e-6),
        ("P5", 0.5e-6, 0.1e-6, 0.01e-6),
    ):
        values.update({f"gm_{name}": gm, f"gmb_{name}": gmb, f"gds_{name}": gds})
    return values


# input branch by hand
def g5_conductance(values):
    """N6's gds beside the P6/P7 cascode at G5."""
    return values["gds_N6"] + 1 / relations.cascode_resistance(
        values["gm_P7"], values["gmb_P7"], values["gds_P7"], values["gds_P6"])


def loop_conductance(values):
    """Y's conductance through the regulation. A move v_Y sets v_G5 = -gm6 v_Y / g_G5, and N5 then takes
    gm5 v_G5 - (gm5 + gmb5 + gds5) v_Y from Y. With N1's gds added, Y follows IIN as
    v_Y = -(gm1 - gds5) v_IIN / loop."""
    return (values["gm_N5"] * values["gm_N6"] / g5_conductance(values)
            + values["gm_N5"] + values["gmb_N5"] + values["gds_N5"] + values["gds_N1"])


def input_admittance(values, frequency):
    """The signal's admittance at IIN. N1 carries gm1 v_IIN + gds1 v_Y and Y moves against IIN, so the
    diode's gds1 gives way to a small negative term."""
    loop = loop_conductance(values)
    return (values["gm_N1"] + values["gds_P5"] - values["gds_N1"] * (values["gm_N1"] - values["gds_N5"]) / loop
            + 2j * math.pi * frequency * values["c_in"])


def n1_noise_admittance(values, frequency):
    """IIN's admittance to a current that N1 draws from Y. N5 must feed it from IIN, and Y moves by
    (gds5 + gds_P5 + s C_in) v_IIN / (loop - gds1), which adds that share of gds1 to the input."""
    node = values["gds_P5"] + 2j * math.pi * frequency * values["c_in"]
    loop = loop_conductance(values)
    return values["gm_N1"] + node + values["gds_N1"] * (values["gds_N5"] + node) / (loop - values["gds_N1"])


def n5_noise_gain(values, frequency):
    """Power gain of a current from IIN to Y inside N5. It reaches IIN only through gds1 over the loop."""
    node = values["gds_P5"] + 2j * math.pi * frequency * values["c_in"]
    loop = loop_conductance(values)
    return np.abs(values["gm_N2"] * values["gds_N1"] / (
        (loop - values["gds_N1"]) * (values["gm_N1"] + node) + values["gds_N1"] * (values["gds_N5"] + node))) ** 2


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
    # IOUT reaches neither IIN nor the input branch, so the input side stays still and the closed form
    # holds as before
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
    # Y and G5 carry no capacitance, so the input stays one pole at its real admittance over 2 pi C_in
    values = typical()
    conductance = input_admittance(values, 0.0).real
    pole = relations.pole_hz(values["gm_N1"], conductance - values["gm_N1"], values["c_in"])
    gain = relations.current_gain(values, pole)
    assert abs(gain) == pytest.approx(abs(relations.current_gain(values, 0.0)) / math.sqrt(2), rel=1e-3)
    assert math.degrees(np.angle(gain)) == pytest.approx(-45, abs=0.1)


def test_keyword_arguments_match_the_dict():
    values = typical()
    assert relations.rout(**values) == relations.rout(values)
    assert relations.current_gain(frequency=1e6, **values) == relations.current_gain(values, 1e6)


def test_noise_gains_of_the_mirror():
    values = typical()
    # the pole of N1's own noise path, where its power gain halves
    conductance = n1_noise_admittance(values, 0.0).real
    capacitance = n1_noise_admittance(values, 1.0).imag / (2 * math.pi)
    pole = relations.pole_hz(values["gm_N1"], conductance - values["gm_N1"], capacitance)
    frequencies = np.array([1.0, pole])
    gains = relations.noise_gains(values, frequencies)
    hand = np.abs(values["gm_N2"] / n1_noise_admittance(values, frequencies)) ** 2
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


# noise of the input branch
def test_noise_gain_of_n5_is_held_down_by_the_loop():
    values = typical()
    frequencies = np.array([1.0, 1e6])
    gains = relations.noise_gains(values, frequencies)
    assert gains["N5"] == pytest.approx(n5_noise_gain(values, frequencies), rel=0.01)
    assert np.all(gains["N5"] < 1e-3)


def test_noise_of_n6_reaches_the_output_as_n5_current():
    # N6's current at G5 moves G5 by i / g_G5, which N5 turns into gm5 / g_G5 times the current
    values = typical()
    gains = relations.noise_gains(values, np.array([1.0, 1e6]))
    ratio = (values["gm_N5"] / g5_conductance(values)) ** 2
    assert gains["N6"] == pytest.approx(gains["N5"] * ratio, rel=1e-6)
    assert gains["N6"] == pytest.approx(n5_noise_gain(values, np.array([1.0, 1e6])) * ratio, rel=0.01)


def test_noise_of_p6_and_p7_reaches_g5_through_the_cascode():
    # P7's own current divides between its channel and gds of P6, while P6's passes P7 but for that share
    values = typical()
    gains = relations.noise_gains(values, np.array([1.0, 1e6]))
    source = values["gm_P7"] + values["gmb_P7"] + values["gds_P7"] + values["gds_P6"]
    assert gains["P7"] == pytest.approx(gains["N6"] * (values["gds_P6"] / source) ** 2, rel=1e-6)
    assert gains["P6"] == pytest.approx(gains["N6"] * ((source - values["gds_P6"]) / source) ** 2, rel=1e-6)


def test_noise_of_p5_enters_as_the_input_current():
    values = typical()
    frequencies = np.array([1.0, 1e6])
    gains = relations.noise_gains(values, frequencies)
    assert gains["P5"] == pytest.approx(np.abs(relations.current_gain(values, frequencies)) ** 2, rel=1e-9)


@pytest.mark.parametrize("name", ["gds_N4", "gm_N5", "gds_N6", "gmb_P7"])
def test_missing_parameter_is_refused(name):
    values = typical()
    del values[name]
    with pytest.raises(RelationError, match=name):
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
