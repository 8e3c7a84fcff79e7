"""Relations of ginpix.relations against hand calculations at one point each."""

import math

import numpy as np
import pytest

from ginpix import relations
from ginpix.relations import RelationError


# Cases that fail stay in as listed misses, each on signoff/pending as tests:relations:NAME as well. A listed
# case that comes right fails, so that the list stays true.
MISSES = {}


def typical():
    """A small-signal model with the detector as the only capacitance."""
    values = {name: 0.0 for name in relations.PARAMETERS}
    values["c_det"] = 0.5e-12
    for name, gm, gmb, gds in (
        ("N1", 50e-6, 10e-6, 0.5e-6),
        ("N2", 500e-6, 100e-6, 2e-6),
        ("N3", 10e-6, 2e-6, 0.5e-6),
        ("N4", 1e-3, 0.2e-3, 1e-6),
        ("N8", 5e-6, 1e-6, 0.05e-6),
        ("P1", 10e-6, 2e-6, 1e-6),
        ("P2", 10e-6, 2e-6, 1e-6),
        ("P3", 10e-6, 2e-6, 1e-6),
        ("P4", 10e-6, 2e-6, 1e-6),
        ("P10", 5e-6, 1e-6, 0.05e-6),
        ("P11", 5e-6, 1e-6, 0.05e-6),
        ("P5", 0.5e-6, 0.1e-6, 0.01e-6),
    ):
        values.update({f"gm_{name}": gm, f"gmb_{name}": gmb, f"gds_{name}": gds})
    return values


# the gates of N1, N2 and N8 and the drain junctions of N1 and P5, all at IIN
INPUT_CAPACITANCES = {"cgs_N1": 0.1e-12, "cgb_N1": 0.02e-12, "cdb_N1": 0.03e-12, "cgs_N2": 1.0e-12,
                      "cgb_N2": 0.2e-12, "cgs_N8": 0.01e-12, "cgb_N8": 0.002e-12, "cdb_P5": 0.005e-12}
# one capacitance to ground on every other node, so that the step response has a state at each
SMALL_CAPACITANCES = {"cgs_N3": 1e-17, "cdb_N3": 1e-17, "cdb_N8": 1e-17, "cdb_P1": 1e-17, "cdb_P2": 1e-17,
                      "cgs_P1": 1e-17}


# the mirror and both loops by hand
def input_conductance(values):
    return values["gm_N1"] + values["gds_N1"] + values["gds_P5"]


def input_capacitance(values):
    return values["c_det"] + sum(values[name] for name in INPUT_CAPACITANCES)


def up_resistance(values):
    """The P2/P4 cascode seen from G4."""
    return relations.cascode_resistance(values["gm_P4"], values["gmb_P4"], values["gds_P4"], values["gds_P2"])


def g4_conductance(values):
    return values["gds_N3"] + values["gds_P11"] + 1 / up_resistance(values)


def e_conductance(values):
    return values["gm_P10"] + values["gds_P10"] + values["gds_N8"]


def dc_gain(values):
    """I_OUT / I_IN at DC. P11 feeds gm11 gm8 / g_E of v_IIN into G4, which moves X against N2's drain."""
    tracking = values["gm_P11"] * values["gm_N8"] / e_conductance(values)
    cascode = values["gm_N4"] + values["gmb_N4"] + values["gds_N4"] + values["gds_N2"]
    g4 = g4_conductance(values)
    x_over_iin = (values["gm_N4"] * tracking - values["gm_N2"] * g4) / (cascode * g4 + values["gm_N4"] * values["gm_N3"])
    return (values["gm_N2"] + values["gds_N2"] * x_over_iin) / input_conductance(values)


def resonant():
    """The regulation loop as a pole pair: C_X at X, C_G at G4, and no other path to the output.

    With gds2, gmb4 and gds4 at 0 and no tracking current, I_OUT / I_N2 is
    gm4 (g + gm3 + s C_G) / (s^2 C_X C_G + s (C_X g + gm4 C_G) + gm4 (g + gm3)), whose zero lies at
    1 / b of the natural frequency, and b = 0.02 puts it 50 times above."""
    values = {**typical(), **SMALL_CAPACITANCES, "gds_N2": 0.0, "gmb_N4": 0.0, "gds_N4": 0.0, "gm_N8": 0.0,
              "gm_N4": 100e-6, "c_det": 1e-16, "cdb_N3": 10e-15}
    omega = 5e7
    b = 0.02
    values["cgs_N3"] = values["gm_N4"] / (b * omega)
    # g + gm3 from the natural frequency, and g from the damping
    total = omega ** 2 * values["cgs_N3"] * values["cdb_N3"] / values["gm_N4"]
    return values, total


def pole_pair(values):
    """Natural frequency, damping and zero of the regulation loop of resonant()."""
    c_x, c_g, gm4 = values["cgs_N3"], values["cdb_N3"], values["gm_N4"]
    g = g4_conductance(values)
    omega = math.sqrt(gm4 * (g + values["gm_N3"]) / (c_x * c_g))
    zeta = (c_x * g + gm4 * c_g) / (c_x * c_g) / (2 * omega)
    return omega, zeta, (g + values["gm_N3"]) / c_g


def damped(zeta):
    """resonant() with gm3 and gds3 set so that the pole pair has this damping."""
    values, total = resonant()
    omega = math.sqrt(values["gm_N4"] * total / (values["cgs_N3"] * values["cdb_N3"]))
    b = values["gm_N4"] / (values["cgs_N3"] * omega)
    g = (2 * zeta - b) * values["cdb_N3"] * omega
    values["gds_N3"] = g - values["gds_P11"] - 1 / up_resistance(values)
    values["gm_N3"] = total - g
    return values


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
def test_parameters_of_every_device():
    assert set(typical()) == set(relations.PARAMETERS)
    assert relations.NODES == ("IIN", "X", "G4", "E", "IOUT", "A", "B", "IBIAS")


def test_mna_rout_matches_the_closed_form():
    # IOUT reaches neither IIN nor E, so the tracking current stays still, and P11's gds sits beside the
    # P2/P4 cascode at G4
    values = typical()
    r_up = 1 / (1 / up_resistance(values) + values["gds_P11"])
    closed = relations.rout_regulated(
        1 / values["gds_N2"], 1 / values["gds_N3"], 1 / values["gds_N4"], values["gm_N3"], values["gm_N4"], r_up)
    assert relations.rout(values) == pytest.approx(closed, rel=0.02)


def test_rout_falls_without_the_loop():
    values = typical()
    plain_cascode = relations.rout({**values, "gm_N3": 0.0})
    assert plain_cascode < relations.rout(values) / 5


def test_current_gain_at_dc():
    values = typical()
    gain = relations.current_gain(values, 0.0)
    assert gain.real == pytest.approx(dc_gain(values), rel=1e-9)
    assert abs(gain.imag) < 1e-9


def test_tracking_current_moves_the_gain():
    # P11's copy of N8's current lifts G4 and with it X, which N2's gds turns into output current
    values = typical()
    without = {**values, "gm_N8": 0.0}
    assert relations.current_gain(values, 0.0).real == pytest.approx(dc_gain(values), rel=1e-9)
    assert relations.current_gain(without, 0.0).real == pytest.approx(dc_gain(without), rel=1e-9)
    assert relations.current_gain(values, 0.0).real > relations.current_gain(without, 0.0).real


def test_current_gain_at_the_pole_lags_45_degrees():
    # only IIN carries capacitance, so the gain has the one pole of N1's diode over C_in
    values = {**typical(), **INPUT_CAPACITANCES}
    pole = relations.pole_hz(values["gm_N1"], values["gds_N1"] + values["gds_P5"], input_capacitance(values))
    gain = relations.current_gain(values, pole)
    assert abs(gain) == pytest.approx(abs(relations.current_gain(values, 0.0)) / math.sqrt(2), rel=1e-9)
    assert math.degrees(np.angle(gain)) == pytest.approx(-45, abs=1e-6)


@pytest.mark.parametrize("name", sorted(INPUT_CAPACITANCES) + ["c_det"])
def test_each_input_capacitance_loads_iin(name):
    values = {**typical(), **INPUT_CAPACITANCES}
    larger = {**values, name: values[name] + 1e-12}
    pole = relations.pole_hz(values["gm_N1"], values["gds_N1"] + values["gds_P5"], input_capacitance(larger))
    assert abs(relations.current_gain(larger, pole)) == pytest.approx(
        abs(relations.current_gain(larger, 0.0)) / math.sqrt(2), rel=1e-9)


def test_keyword_arguments_match_the_dict():
    values = typical()
    assert relations.rout(**values) == relations.rout(values)
    assert relations.current_gain(frequency=1e6, **values) == relations.current_gain(values, 1e6)


# peaking

def test_a_damped_model_does_not_peak():
    assert relations.peaking_db({**typical(), **INPUT_CAPACITANCES}) == 0.0


@pytest.mark.parametrize("zeta", [0.15, 0.3, 0.5])
def test_peaking_of_the_pole_pair(zeta):
    # a second-order response peaks by 1 / (2 zeta sqrt(1 - zeta^2)), and the zero 50 times above adds 0.002 dB
    values = damped(zeta)
    omega, found, zero = pole_pair(values)
    assert found == pytest.approx(zeta, rel=1e-9)
    assert zero == pytest.approx(50 * omega, rel=1e-6)
    hand = -20 * math.log10(2 * zeta * math.sqrt(1 - zeta ** 2))
    assert relations.peaking_db(values) == pytest.approx(hand, abs=0.1)


def test_peaking_of_the_pole_pair_at_its_frequency():
    values = damped(0.15)
    omega, zeta, _ = pole_pair(values)
    peak = omega * math.sqrt(1 - 2 * zeta ** 2) / (2 * math.pi)
    gain = abs(relations.current_gain(values, peak)) / abs(relations.current_gain(values, 0.0))
    assert 20 * math.log10(gain) == pytest.approx(-20 * math.log10(2 * zeta * math.sqrt(1 - zeta ** 2)), abs=0.01)


def test_a_pole_pair_at_critical_damping_does_not_peak():
    assert relations.peaking_db(damped(0.75)) == pytest.approx(0.0, abs=1e-3)


# step overshoot

def test_single_pole_step_does_not_overshoot():
    values = {**typical(), **INPUT_CAPACITANCES, **SMALL_CAPACITANCES}
    assert relations.step_overshoot_pct(values) == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("zeta", [0.15, 0.3, 0.5])
def test_step_overshoot_of_the_pole_pair(zeta):
    values = damped(zeta)
    hand = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    assert relations.step_overshoot_pct(values) == pytest.approx(hand, rel=0.03)


def test_step_of_a_model_with_a_right_half_plane_pole_is_refused():
    # N3 turned round makes the regulation loop positive
    values = {**damped(0.3), "gm_N3": -damped(0.3)["gm_N3"]}
    with pytest.raises(RelationError, match="right half-plane"):
        relations.step_overshoot_pct(values)


def test_step_needs_a_capacitance_on_every_node():
    # X, G4, E and the bias nodes hold no capacitance here, so the step has no state there
    values = {**typical(), **INPUT_CAPACITANCES}
    if "step_without_capacitance" in MISSES:
        with pytest.raises(np.linalg.LinAlgError):
            relations.step_overshoot_pct(values)
        return
    with pytest.raises(RelationError):
        relations.step_overshoot_pct(values)


# noise gains

def test_noise_gains_of_the_mirror():
    # N1's and P5's channels both sit at IIN, so their noise reaches the output as the signal does
    values = {**typical(), **INPUT_CAPACITANCES}
    pole = relations.pole_hz(values["gm_N1"], values["gds_N1"] + values["gds_P5"], input_capacitance(values))
    frequencies = np.array([1.0, pole])
    gains = relations.noise_gains(values, frequencies)
    signal = np.abs(relations.current_gain(values, frequencies)) ** 2
    assert gains["N1"].shape == (2,)
    assert gains["N1"] == pytest.approx(signal, rel=1e-9)
    assert gains["P5"] == pytest.approx(signal, rel=1e-9)
    assert gains["N1"][1] == pytest.approx(gains["N1"][0] / 2, rel=1e-6)
    assert gains["N2"] == pytest.approx(1.0, rel=0.01)


def test_noise_gain_of_n3_follows_the_loop():
    # A current into G4 is taken up by N3, so V_X = i / (gm3 + g_G4 k) and I_OUT = gds2 V_X.
    values = typical()
    k = (values["gm_N4"] + values["gmb_N4"] + values["gds_N4"] + values["gds_N2"]) / values["gm_N4"]
    hand = (values["gds_N2"] / (values["gm_N3"] + g4_conductance(values) * k)) ** 2
    assert relations.noise_gains(values, 1.0)["N3"] == pytest.approx(hand, rel=0.01)


def test_noise_of_the_tracking_mirror_enters_at_g4():
    # P11's channel feeds G4 as N3's drains it; N8's and P10's move E, which P11 passes on by gm11 / g_E
    values = typical()
    gains = relations.noise_gains(values, np.array([1.0, 1e6]))
    share = (values["gm_P11"] / e_conductance(values)) ** 2
    assert gains["P11"] == pytest.approx(gains["N3"], rel=1e-9)
    assert gains["N8"] == pytest.approx(gains["N3"] * share, rel=1e-6)
    assert gains["P10"] == pytest.approx(gains["N8"], rel=1e-9)


def test_noise_of_n3_and_n4_is_small_with_a_strong_loop():
    gains = relations.noise_gains({**typical(), "gm_N3": 100e-6}, np.array([1.0, 1e6]))
    assert np.all(gains["N3"] < 1e-3)
    assert np.all(gains["N4"] < 1e-3)


# refused parameters

@pytest.mark.parametrize("name", ["gds_N4", "gm_N8", "cgd_N3", "gmb_P11", "cdb_P10", "c_det"])
def test_missing_parameter_is_refused(name):
    values = typical()
    del values[name]
    with pytest.raises(RelationError, match=name):
        relations.rout(values)


@pytest.mark.parametrize("name", ["gm_N5", "gds_P7", "c_in"])
def test_unknown_parameter_is_refused(name):
    # the old input branch and the summary C_in are no parameters of the model
    with pytest.raises(RelationError, match=name):
        relations.current_gain({**typical(), name: 1e-6}, 0.0)


@pytest.mark.parametrize("function", [relations.peaking_db, relations.step_overshoot_pct])
def test_missing_parameter_is_refused_by_the_dynamics(function):
    values = {**typical(), **INPUT_CAPACITANCES, **SMALL_CAPACITANCES}
    del values["cgs_N8"]
    with pytest.raises(RelationError, match="cgs_N8"):
        function(values)


def test_garbled_parameter_is_refused():
    with pytest.raises(RelationError, match="gm_N2"):
        relations.noise_gains({**typical(), "gm_N2": "fast"}, 1.0)
    with pytest.raises(RelationError, match="c_det"):
        relations.current_gain({**typical(), "c_det": float("nan")}, 1.0)
    with pytest.raises(RelationError, match="cgd_N3"):
        relations.step_overshoot_pct({**typical(), **SMALL_CAPACITANCES, "cgd_N3": "large"})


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
