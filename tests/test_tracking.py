"""The tracking bias of the DC loop on the committed sizes and tables, without ngspice."""

import copy
import functools
from pathlib import Path

import pytest
from scipy.optimize import brentq

from ginpix import kits, predict, sizes
from ginpix.dcloop import Block, LoopError

ROOT = Path(__file__).resolve().parent.parent
KITS = ("sky130", "sg13g2")
CORNERS = tuple(kits.CORNERS)
CURRENTS = (50e-9, 1e-6, 5e-6, 10e-6)
# brentq stops within 0.1 uV, and the P2/P4 stack is read from a table on 5 mV steps of V(G4)
CURRENT_TOLERANCE = 1e-5
# the hand gain at 1 uA leaves out V(X) against V(IIN), which moves N2's current through its gds
HAND_GAIN_PCT = 0.3

# Cases that fail stay in as listed misses, each on signoff/pending as a tests:tracking row as well. A listed
# case that comes within its bound fails, so that the list stays true.
GAIN_MISSES = {
    ("sg13g2", "typical"): "+0.94 % against 10 (1 + I_P5 / I_IN), V(X) 16 mV above V(IIN)",
    ("sg13g2", "slow_hot"): "+0.89 % against 10 (1 + I_P5 / I_IN), V(X) 16 mV above V(IIN)",
    ("sg13g2", "fast_cold"): "+1.07 % against 10 (1 + I_P5 / I_IN), V(X) 17 mV above V(IIN)",
}

# P11's current against N8's, as a share
COPY_TOLERANCE = 0.1
COPY_MISSES = {
    ("sky130", "typical", 10e-6): "P11 gives 0.823 of N8, its V_SD 0.194 V",
    ("sky130", "slow_hot", 10e-6): "P11 gives 0.816 of N8, its V_SD 0.206 V",
    ("sky130", "fast_cold", 10e-6): "P11 gives 0.787 of N8, its V_SD 0.171 V",
}

# devices and tables read once for the whole module
CACHE = {}


@functools.cache
def committed(kit_name):
    return sizes.load(kit_name, ROOT)


@functools.cache
def block(kit_name, corner):
    return Block(kit_name, committed(kit_name), corner, ROOT, CACHE)


@functools.cache
def solved(kit_name, corner, current, paper=False):
    found = block(kit_name, corner)
    return found.solve(current, predict.vout_mid(found.kit), paper=paper)


def stack_current(found, v_g4, v_ibias):
    """The P2/P4 stack's current at V(G4), with V(B) solved afresh rather than read from the table."""
    p2, p4, vdd = found["P2"], found["P4"], found.vdd

    def offset(v_b):
        return p2.current(vdd - v_ibias, vdd - v_b) - p4.current(v_b - v_ibias, v_b - v_g4, vdd - v_b)

    v_b = brentq(offset, max(v_g4, v_ibias), vdd, xtol=1e-10)
    return p2.current(vdd - v_ibias, vdd - v_b)


points = pytest.mark.parametrize("kit_name, corner, current", [
    (kit_name, corner, current) for kit_name in KITS for corner in CORNERS for current in CURRENTS])


# the tracking mirror

@points
def test_e_balances_p10_against_n8(kit_name, corner, current):
    found, solution = block(kit_name, corner), solved(kit_name, corner, current)
    p10 = found["P10"].current(found.vdd - solution.v_e, found.vdd - solution.v_e)
    n8 = found["N8"].current(solution.v_iin, solution.v_e)
    assert p10 == pytest.approx(n8, rel=CURRENT_TOLERANCE)
    assert solution.i_n8 == pytest.approx(n8, rel=1e-12)


@points
def test_n3_carries_the_standing_current_and_p11s(kit_name, corner, current):
    found, solution = block(kit_name, corner), solved(kit_name, corner, current)
    standing = stack_current(found, solution.v_g4, solution.v_ibias)
    assert solution.i_p11 > 0
    assert solution.i_n3 == pytest.approx(standing + solution.i_p11, rel=CURRENT_TOLERANCE)


@points
def test_p11_copies_n8(kit_name, corner, current):
    # P11 is drawn as P10, so it copies N8 for as long as V(G4) leaves it in saturation
    solution = solved(kit_name, corner, current)
    ratio = solution.i_p11 / solution.i_n8
    where = f"{kit_name} {corner} {current:g} A: P11 gives {ratio:.4f} of N8, V_SD of P11 {solution.vsd_p11:.3f} V"
    if (kit_name, corner, current) in COPY_MISSES:
        assert abs(ratio - 1) > COPY_TOLERANCE, f"listed miss now within its bound, so drop it here and on signoff/pending: {where}"
    else:
        assert abs(ratio - 1) <= COPY_TOLERANCE, where


# the paper's fixed bias

@points
def test_paper_bias_leaves_p11_out(kit_name, corner, current):
    found, solution = block(kit_name, corner), solved(kit_name, corner, current, paper=True)
    assert solution.i_p11 == 0
    assert solution.i_n8 == 0
    assert not solution.tracking
    standing = stack_current(found, solution.v_g4, solution.v_ibias)
    assert solution.i_n3 == pytest.approx(standing, rel=CURRENT_TOLERANCE)


@pytest.mark.parametrize("kit_name", KITS)
def test_paper_bias_has_no_small_signal_model(kit_name):
    found, solution = block(kit_name, "typical"), solved(kit_name, "typical", 5e-6, paper=True)
    with pytest.raises(LoopError, match="the paper's fixed bias leaves N8, P10 and P11 out"):
        found.bias_points(solution)
    with pytest.raises(LoopError):
        found.small_signal(solution)


@pytest.mark.parametrize("kit_name", KITS)
def test_tracking_bias_has_a_small_signal_model(kit_name):
    found = block(kit_name, "typical")
    points = found.bias_points(solved(kit_name, "typical", 5e-6))
    assert set(points) == set(committed(kit_name)["devices"])


# N3's width

@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("factors", [(1.0, 2.0), (2.0, 1.0)])
def test_wider_n3_lowers_x_and_the_gain(kit_name, factors):
    found = []
    for factor in factors:
        data = copy.deepcopy(committed(kit_name))
        data["devices"]["N3"]["w_um"] = round(factor * data["devices"]["N3"]["w_um"], 4)
        wider = Block(kit_name, data, "typical", ROOT, CACHE)
        found.append(wider.solve(predict.GAIN_CURRENT, predict.vout_mid(wider.kit)))
    first, second = found
    if factors[0] > factors[1]:
        first, second = second, first
    assert second.v_x < first.v_x - 1e-3
    assert second.gain < first.gain


# the gain at 1 uA

@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("corner", CORNERS)
def test_gain_at_1ua_reads_high_by_the_standing_current(kit_name, corner):
    solution = solved(kit_name, corner, 1e-6)
    hand = 10 * (1 + solution.i_s / solution.iin)
    error = 100 * (solution.gain / hand - 1)
    where = (f"{kit_name} {corner}: gain {solution.gain:.5g} against {hand:.5g} ({error:+.3f} %), "
             f"V(X) - V(IIN) {1e3 * (solution.v_x - solution.v_iin):+.1f} mV")
    if (kit_name, corner) in GAIN_MISSES:
        assert abs(error) > HAND_GAIN_PCT, f"listed miss now within its bound, so drop it here and on signoff/pending: {where}"
    else:
        assert abs(error) <= HAND_GAIN_PCT, where
