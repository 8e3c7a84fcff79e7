"""Limits, verdicts and listed misses of ginpix.opcheck, on hand-made results without ngspice."""

from pathlib import Path

import numpy as np
import pytest

from ginpix import kits, opcheck
from ginpix.opcheck import LIMITS, CheckError, Result

ROOT = Path(__file__).resolve().parent.parent
CASE = Path(__file__).resolve().parent / "cases" / "tables"
SKY130 = kits.kit("sky130")


def result(quantity, table, simulated, kit="sky130", device="nfet_01v8"):
    return Result(kit, device, quantity, f"{device} W=1 L=0.65 moderate", table, simulated, "")


# limits

@pytest.mark.parametrize("quantity, table, simulated, error, missed", [
    ("vgs", 0.50999, 0.5, 9.99, False), ("vgs", 0.51001, 0.5, 10.01, True),
    ("vgs", 0.49001, 0.5, -9.99, False), ("vgs", 0.48999, 0.5, -10.01, True),
    ("gm_id", 10.299, 10.0, 2.99, False), ("gm_id", 10.301, 10.0, 3.01, True),
    ("gm_id", 9.701, 10.0, -2.99, False), ("gm_id", 9.699, 10.0, -3.01, True),
])
def test_table_minus_ngspice_by_hand(quantity, table, simulated, error, missed):
    # V_GS in mV, the rest in percent of ngspice
    found = result(quantity, table, simulated)
    assert found.error == pytest.approx(error, abs=1e-9)
    assert found.missed is missed


@pytest.mark.parametrize("quantity", sorted(LIMITS))
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("offset, missed", [(-0.01, False), (0.01, True)])
def test_each_limit_either_side(quantity, sign, offset, missed):
    error = sign * (LIMITS[quantity] + offset)
    if quantity.endswith("vgs"):
        found = result(quantity, 0.5 + error / 1e3, 0.5)
    else:
        found = result(quantity, 2e-6 * (1 + error / 100), 2e-6)
    assert found.error == pytest.approx(error, abs=1e-6)
    assert found.missed is missed


@pytest.mark.parametrize("name", ["vgs", "gm_id", "gds_id", "cgg", "cgg_ac", "noise"])
def test_width_check_has_the_same_limit(name):
    assert LIMITS[f"width_{name}"] == LIMITS[name]


def test_limits_by_hand():
    assert (LIMITS["vgs"], LIMITS["gm_id"], LIMITS["gds_id"], LIMITS["cgg"], LIMITS["noise"]) == (10, 3, 10, 5, 10)
    assert (LIMITS["mismatch_vth"], LIMITS["mismatch_beta"], LIMITS["sense"]) == (30, 30, 1)


@pytest.mark.parametrize("simulated", [float("nan"), np.float64(0.0), float("inf")])
def test_simulated_value_that_is_not_a_number_misses(simulated):
    with np.errstate(divide="ignore"):
        assert result("gm_id", 10.0, simulated).missed
    assert result("vgs", 0.5, simulated).missed


def test_unknown_quantity_has_no_limit():
    with pytest.raises(KeyError):
        result("gm_over_id", 10.0, 10.0).missed


def test_line_shows_verdict_and_unit():
    assert result("width_vgs", 0.52, 0.5).line(False).startswith("FAIL          sky130 ")
    assert result("width_vgs", 0.52, 0.5).line(True).startswith("MISS (listed) sky130 ")
    assert result("width_vgs", 0.505, 0.5).line(True).startswith("PASS          sky130 ")
    assert "error  +20.00 mV (limit 10 mV)" in result("width_vgs", 0.52, 0.5).line(False)
    assert "error   -4.00 % (limit 3 %)" in result("gm_id", 9.6, 10.0).line(False)


# keys of signoff/pending

def test_keys():
    assert result("width_vgs", 0.5, 0.5).key == "engine:tables_vs_op:sky130:nfet_01v8:width_vgs"
    assert result("noise", 1.0, 1.0, "sg13g2", "sg13_lv_pmos").key == "engine:tables_vs_op:sg13g2:sg13_lv_pmos:noise"
    assert result("mismatch_vth", 1.0, 1.0).key == "engine:mismatch:sky130:nfet_01v8:mismatch_vth"
    assert result("mismatch_beta", 1.0, 1.0, device="pfet_01v8").key == "engine:mismatch:sky130:pfet_01v8:mismatch_beta"
    assert opcheck.sense_check(SKY130, 1.66e-25, 27).key == "engine:tables_vs_op:sky130:sense"


# verdict

MET = result("gm_id", 10.1, 10.0)
MISSED = result("width_vgs", 0.52, 0.5)
MISMATCH_MISSED = result("mismatch_vth", 1.76, 1.19)


def test_unlisted_miss_fails():
    lines, failed = opcheck.judge([MET, MISSED], set())
    assert failed
    assert [line.split()[0] for line in lines] == ["PASS", "FAIL"]


def test_listed_miss_does_not_fail():
    lines, failed = opcheck.judge([MET, MISSED, MISMATCH_MISSED], {MISSED.key, MISMATCH_MISSED.key})
    assert not failed
    assert lines[1].startswith("MISS (listed) ")
    assert lines[2].startswith("MISS (listed) ")
    assert len(lines) == 3


def test_listed_key_with_nothing_missing_fails():
    lines, failed = opcheck.judge([MET, MISSED], {MISSED.key, MET.key})
    assert failed
    assert lines[-1] == ("FAIL          engine:tables_vs_op:sky130:nfet_01v8:gm_id is listed on signoff/pending "
                         "but nothing under it misses")


def test_listed_key_never_checked_fails():
    # a row of the checked kit whose quantity no longer exists
    _, failed = opcheck.judge([MET], {"engine:tables_vs_op:sky130:nfet_01v8:width_gm_over_id"})
    assert failed


@pytest.mark.parametrize("key", ["engine:tables_vs_op:sg13g2:sg13_lv_nmos:width_vgs",
                                 "engine:mismatch:sg13g2:sg13_lv_pmos:mismatch_vth",
                                 "engine:sizing", "predict:*", "stretch:sky130_noise"])
def test_listed_key_outside_the_check_is_ignored(key):
    lines, failed = opcheck.judge([MET], {key})
    assert not failed
    assert len(lines) == 1


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_key_counts_as_missed_when_one_point_under_it_misses(order):
    # the same key at two points, one inside its limit and one past it, in either order
    points = [result("width_vgs", 0.505, 0.5), result("width_vgs", 0.52, 0.5)]
    lines, failed = opcheck.judge([points[index] for index in order], {MISSED.key})
    assert not failed
    assert sorted(line.split()[0] for line in lines) == ["MISS", "PASS"]


# listed misses

def test_listed_misses_skip_comments_and_blank_lines():
    assert opcheck.listed_misses(CASE / "pending") == {"engine:tables_vs_op:sky130:nfet_01v8:width_vgs",
                                                        "engine:mismatch:sky130:pfet_01v8:mismatch_vth",
                                                        "engine:sizing"}


def test_missing_pending_fails(tmp_path):
    with pytest.raises(CheckError, match="pending is missing"):
        opcheck.listed_misses(tmp_path / "pending")


def test_engine_rows_of_signoff_pending_name_what_opcheck_checks():
    for key in opcheck.listed_misses(ROOT / "signoff" / "pending"):
        parts = key.split(":")
        if parts[0] != "engine" or len(parts) < 4:
            continue
        if parts[1:] == ["tables_vs_op", parts[2], "sense"]:
            kits.kit(parts[2])
            continue
        _, group, kit_name, device, quantity = parts
        kit = kits.kit(kit_name)
        kit.device(device)
        assert quantity in LIMITS, key
        assert (group == "mismatch") == quantity.startswith("mismatch"), key


# noise sense chain

def test_sense_against_four_k_t_over_r():
    hand = 4 * 1.380649e-23 * (27 + 273.15) / 1e5
    found = opcheck.sense_check(SKY130, hand, 27)
    assert found.table == pytest.approx(hand, rel=1e-12)
    assert f"{found.table:.3g}" == "1.66e-25"
    assert found.table == pytest.approx(1.6576e-25, rel=1e-4)
    assert not found.missed


def test_sense_uses_the_corner_temperature():
    # 85 C
    hand = 4 * 1.380649e-23 * 358.15 / 1e5
    assert opcheck.sense_check(SKY130, hand, 85).table == pytest.approx(hand, rel=1e-12)


@pytest.mark.parametrize("error, missed", [(0.99, False), (1.01, True), (-0.99, False), (-1.01, True)])
def test_sense_either_side_of_its_limit(error, missed):
    hand = 4 * 1.380649e-23 * 300.15 / 1e5
    found = opcheck.sense_check(SKY130, hand / (1 + error / 100), 27)
    assert found.error == pytest.approx(error, abs=1e-9)
    assert found.missed is missed


@pytest.mark.parametrize("scale, error", [(2.0, -50.0), (0.5, 100.0)])
def test_sense_twice_off_misses(scale, error):
    hand = 4 * 1.380649e-23 * 300.15 / 1e5
    found = opcheck.sense_check(SKY130, scale * hand, 27)
    assert found.missed
    assert found.error == pytest.approx(error, rel=1e-9)


def test_sense_that_is_not_a_number_misses():
    assert opcheck.sense_check(SKY130, float("nan"), 27).missed
