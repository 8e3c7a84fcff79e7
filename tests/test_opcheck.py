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
    assert found.table == pytest.approx(hand, rel=1e-12, abs=0)
    assert f"{found.table:.3g}" == "1.66e-25"
    assert found.table == pytest.approx(1.6576e-25, rel=1e-4, abs=0)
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


# wide device through the width correction

class LawTable:
    """A 1 um device of I_D/W = 1 uA exp(V_GS / 50 mV), with every other quantity rising with V_GS."""

    def id_w(self, l, vgs, vds):
        return 1e-6 * np.exp(vgs / 0.05)

    def vgs_for_current(self, id_w, l, vds):
        return 0.05 * np.log(id_w / 1e-6)

    def peak_gm_id(self, l, vds):
        return 20.0, 0.1

    def vgs_at(self, gm_id, l, vds):
        return (20.0 - gm_id) / 20.0

    def gm_id(self, l, vgs, vds):
        return 10.0 + vgs

    def gds_id(self, l, vgs, vds):
        return 0.1 + vgs

    def cgg_w(self, l, vgs, vds):
        return 1e-15 * (1 + vgs)

    def value(self, quantity, l, vgs, vds):
        return {"sid_thermal": 1e-24 * (1 + vgs), "sid_flicker": 1e-22 * (1 + vgs), "flicker_exponent": 1.0}[quantity]


def law_noise(vgs, frequency, ratio=1.0):
    """Drain noise a micron of LawTable, thermal scaled by the current ratio and flicker by its square."""
    return 1e-24 * (1 + vgs) * ratio + 1e-22 * (1 + vgs) * ratio ** 2 / frequency


class Corrections(dict):
    """A fixed (shift, ratio, gds ratios) a device, with every width and length asked for kept."""

    def __init__(self, values):
        super().__init__()
        self.asked = []
        for device, value in values.items():
            self[device] = self._kept(value)

    def _kept(self, value):
        def correction(w, l):
            self.asked.append((w, l))
            return value
        return correction


# gds ratios in weak, moderate and strong inversion, rising on one device and falling on the other
CORRECTION = {"nfet_01v8": (0.02, 1.1, (1.3, 1.2, 1.1)), "pfet_01v8": (-0.03, 0.9, (0.8, 0.9, 0.95))}
LEVELS = ("weak", "moderate", "strong")


def test_points_place_the_wide_device_through_its_correction():
    corrections = Corrections(CORRECTION)
    chosen = opcheck.points(SKY130, LawTable(), LawTable(), corrections)
    assert corrections.asked == [(4.0, 2.5), (4.0, 2.5)]
    assert len(chosen) == 2 * 3 * 3
    for point in chosen:
        table_gate = (20.0 - point.gm_id) / 20.0
        if point.w_um == 4.0:
            shift, ratio, gds = CORRECTION[point.device]
            gds_ratio = gds[LEVELS.index(point.inversion)]
        else:
            shift, ratio, gds_ratio = 0.0, 1.0, 1.0
        assert (point.shift, point.ratio, point.gds_ratio) == (shift, ratio, gds_ratio)
        assert point.vgs == pytest.approx(table_gate + shift, abs=1e-12)
        assert point.current == pytest.approx(1e-6 * np.exp(table_gate / 0.05) * point.w_um * ratio,
                                              rel=1e-12, abs=0)


def simulated_as_corrected(point, shift, ratio, gds_ratio, current=2e-6):
    """ngspice figures of a device that follows the corrected law exactly."""
    table_gate = 0.05 * np.log(current / (point.w_um * ratio * 1e-6))
    return {"vgs": table_gate + shift, "id": current, "gm": current * (10.0 + table_gate),
            "gds": current * (0.1 + table_gate) * gds_ratio, "cgg": 1e-15 * (1 + table_gate) * point.w_um,
            "cgg_ac": 1e-15 * (1 + table_gate) * point.w_um,
            "noise": {frequency: law_noise(table_gate, frequency, ratio) * point.w_um
                      for frequency in opcheck.NOISE_CHECK_HZ}}


def wide_point(device, gds_ratio=None, corrected=True):
    shift, ratio, gds = CORRECTION[device]
    if not corrected:
        return opcheck.Point(device, "n", 4.0, 2.5, "moderate", 15.0, 0.3, 0.75, 2e-6)
    return opcheck.Point(device, "n", 4.0, 2.5, "moderate", 15.0, 0.3, 0.75, 2e-6, shift, ratio,
                         gds[1] if gds_ratio is None else gds_ratio)


@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8"])
def test_wide_device_read_through_its_correction_agrees(device):
    shift, ratio, gds = CORRECTION[device]
    point = wide_point(device)
    results = opcheck.compare(SKY130, {device: LawTable()}, [point],
                              [simulated_as_corrected(point, shift, ratio, gds[1])])
    assert [found.quantity for found in results] == ["width_vgs", "width_gm_id", "width_gds_id", "width_cgg",
                                                     "width_cgg_ac", "width_noise", "width_noise"]
    for found in results:
        assert found.error == pytest.approx(0.0, abs=1e-9), found.quantity


@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8"])
def test_wide_device_read_without_its_correction_misses(device):
    # the same device with the correction left out: V_GS is off by the shift and more
    shift, ratio, gds = CORRECTION[device]
    point = wide_point(device, corrected=False)
    results = opcheck.compare(SKY130, {device: LawTable()}, [point],
                              [simulated_as_corrected(point, shift, ratio, gds[1])])
    vgs = results[0]
    assert vgs.quantity == "width_vgs" and vgs.missed
    assert vgs.error == pytest.approx(-1e3 * (shift - 0.05 * np.log(ratio)), abs=1e-6)


def test_wide_device_without_its_gds_ratio_misses():
    shift, ratio, gds = CORRECTION["nfet_01v8"]
    point = wide_point("nfet_01v8", gds_ratio=1.0)
    results = opcheck.compare(SKY130, {"nfet_01v8": LawTable()}, [point],
                              [simulated_as_corrected(point, shift, ratio, gds[1])])
    assert [found.quantity for found in results if found.missed] == ["width_gds_id"]
    assert results[2].error == pytest.approx(100 * (1 / 1.2 - 1), abs=1e-9)


@pytest.mark.parametrize("frequency", opcheck.NOISE_CHECK_HZ)
@pytest.mark.parametrize("ratio", [0.5, 2.0])
def test_noise_scales_thermal_by_the_ratio_and_flicker_by_its_square(frequency, ratio):
    point = opcheck.Point("nfet_01v8", "n", 4.0, 2.5, "moderate", 15.0, 0.3, 0.75, 2e-6, 0.0, ratio, 1.0)
    found = opcheck._noise(LawTable(), point, 0.3, frequency)
    assert found == pytest.approx(1.3e-24 * ratio + 1.3e-22 * ratio ** 2 / frequency, rel=1e-12, abs=0)


def test_unit_width_point_is_read_as_it_stands():
    point = opcheck.Point("nfet_01v8", "n", 1.0, 0.65, "weak", 20.0, 0.3, 0.75, 2e-6)
    results = opcheck.compare(SKY130, {"nfet_01v8": LawTable()}, [point],
                              [simulated_as_corrected(point, 0.0, 1.0, 1.0)])
    assert results[0].quantity == "vgs"
    assert all(found.error == pytest.approx(0.0, abs=1e-9) for found in results)


def test_corrections_used_name_each_wide_device_once():
    chosen = opcheck.points(SKY130, LawTable(), LawTable(), Corrections(CORRECTION))
    assert opcheck.corrections_used(SKY130, chosen) == [
        "WIDTH         sky130 nfet_01v8 W=4 L=2.5 read through dvgs +20.00 mV and current ratio 1.1000 (widths.csv)",
        "WIDTH         sky130 pfet_01v8 W=4 L=2.5 read through dvgs -30.00 mV and current ratio 0.9000 (widths.csv)"]


@pytest.fixture
def no_simulation(monkeypatch):
    """Tables of any device load as LawTable, and a run of ngspice fails the test."""
    monkeypatch.setattr(opcheck.tables, "load", lambda *args: LawTable())

    def simulate(*args):
        raise AssertionError("ngspice would run")

    monkeypatch.setattr(opcheck, "simulate", simulate)


def test_check_without_widths_fails_before_ngspice(no_simulation, tmp_path, capsys):
    assert opcheck.main(["--kit", "sky130", "--root", str(tmp_path)]) == 2
    assert capsys.readouterr().out == f"ERROR {tmp_path}/tables/sky130/widths.csv is missing\n"


def test_check_with_widths_of_one_device_fails(no_simulation, tmp_path, capsys):
    folder = tmp_path / "tables" / "sky130"
    folder.mkdir(parents=True)
    lines = (CASE / "widths.csv").read_text().splitlines()
    (folder / "widths.csv").write_text("\n".join(line for line in lines if not line.startswith("pfet")) + "\n")
    assert opcheck.main(["--kit", "sky130", "--root", str(tmp_path)]) == 2
    assert capsys.readouterr().out.endswith("widths.csv: no rows for pfet_01v8 at typical\n")
