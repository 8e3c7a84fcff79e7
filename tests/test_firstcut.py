"""The first-cut figures against hand calculations on hand-written logs in tests/cases/firstcut."""

import math
import shutil
from pathlib import Path

import pytest

from ginpix import firstcut
from ginpix.firstcut import FirstCutError
from ginpix.runs import RunError

CASE = Path(__file__).resolve().parent / "cases" / "firstcut"
MIRROR_2X2 = "spec/mirror/fast_cold_lunit_2_wunit_2_sample_{}/run.log"


@pytest.fixture
def out(tmp_path):
    # the cases are kept as text files, because git leaves out spec/ folders and logs
    cases = sorted(CASE.glob("*/*.txt"))
    assert len(cases) == 17, f"expected 17 hand-written logs under {CASE}"
    for case in cases:
        log = tmp_path / "firstcut" / "spec" / case.parent.name / case.stem / "run.log"
        log.parent.mkdir(parents=True)
        shutil.copy(case, log)
    return tmp_path / "firstcut"


def replace(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# arithmetic

def test_input_capacitance_is_detector_plus_eleven_units():
    # 0.5 pF + 11 x 50 fF
    assert firstcut.input_capacitance(50e-15) == pytest.approx(1.05e-12, rel=1e-9, abs=0)


def test_input_pole_by_hand():
    # gm = 10 x 5 uA = 50 uS into 1.05 pF
    assert firstcut.input_pole_hz(10, 5e-6, 50e-15) == pytest.approx(7.5788068e6, rel=1e-6)


def test_thd_rule_by_hand():
    # 0.30 x 10 kHz / 169.31 kHz = 0.017719
    assert firstcut.thd_rule_db(169313.77) == pytest.approx(-35.0314, abs=1e-3)
    assert firstcut.thd_rule_db(1693137.7) == pytest.approx(-55.0314, abs=1e-3)


def test_spread_uses_sample_deviation():
    # mean 3, deviations -2 -1 0 3, sigma = sqrt(14 / 3)
    row = firstcut.spread([1, 2, 3, 6])
    assert row["mean"] == pytest.approx(3)
    assert row["three_sigma"] == pytest.approx(6.480741, rel=1e-6)
    assert row["low"] == pytest.approx(-3.480741, rel=1e-6)
    assert row["high"] == pytest.approx(9.480741, rel=1e-6)


@pytest.mark.parametrize("values, worst", [([1, 2, 3, 6], 9.480741), ([-1, -2, -3, -6], -9.480741)])
def test_worst_edge_is_the_one_farther_from_zero(values, worst):
    assert firstcut.spread(values)["worst"] == pytest.approx(worst, rel=1e-6)


def test_spread_of_one_sample_fails():
    with pytest.raises(FirstCutError, match="two samples"):
        firstcut.spread([1.0])


@pytest.mark.parametrize("by_corner, low, high", [({"a": 1.0, "b": 2.0}, "a", "b"), ({"a": 2.0, "b": 1.0}, "b", "a")])
def test_least_and_greatest_in_both_orders(by_corner, low, high):
    assert firstcut.least(by_corner)[0] == low
    assert firstcut.greatest(by_corner)[0] == high


@pytest.mark.parametrize("by_corner, corner", [({"a": -12.0, "b": 5.0}, "a"), ({"a": 5.0, "b": -12.0}, "b")])
def test_greatest_by_magnitude_in_both_orders(by_corner, corner):
    assert firstcut.greatest(by_corner, key=abs) == (corner, -12.0)


# unit

def test_unit_points_by_hand(out):
    points = firstcut.unit_points(out)
    assert points["typical"]["5u"]["c_in_pf"] == pytest.approx(1.05)
    assert points["typical"]["5u"]["pole_hz"] == pytest.approx(7.5788068e6, rel=1e-6)
    assert points["slow_hot"]["5u"]["pole_hz"] == pytest.approx(6.0630455e6, rel=1e-6)
    assert points["typical"]["50n"]["c_in_pf"] == pytest.approx(0.94)
    assert points["typical"]["50n"]["pole_hz"] == pytest.approx(169313.77, rel=1e-6)
    assert points["typical"]["50n"]["thd_db"] == pytest.approx(-35.0314, abs=1e-3)
    assert points["slow_hot"]["50n"]["thd_db"] == pytest.approx(-34.3220, abs=1e-3)


def test_unit_tables_name_the_slowest_corner(out):
    text = "\n".join(firstcut.unit_tables(firstcut.unit_points(out)))
    assert "Lowest pole at 5 uA: 6.06 MHz (slow_hot)." in text
    assert "Lowest pole at 50 nA: 156.0 kHz (slow_hot)." in text
    assert "Worst THD rule at 50 nA: -34.3 dB (slow_hot)." in text


def test_unit_tables_follow_a_slower_fast_cold(out):
    replace(out / "spec/unit/fast_cold/run.log", "gm_id_50n = 2.8000000000e+01", "gm_id_50n = 1.0000000000e+01")
    text = "\n".join(firstcut.unit_tables(firstcut.unit_points(out)))
    # 0.5 uS into 0.951 pF
    assert "Lowest pole at 50 nA: 83.7 kHz (fast_cold)." in text
    assert "Worst THD rule at 50 nA: -28.9 dB (fast_cold)." in text


# mirror

def test_mirror_spreads_by_hand(out):
    spreads = firstcut.mirror_spreads(out, 4)
    assert list(spreads) == [("fast_cold", 2, 2), ("fast_cold", 3, 3)]
    assert spreads[("fast_cold", 2, 2)]["three_sigma"] == pytest.approx(6.480741, rel=1e-6)
    assert spreads[("fast_cold", 2, 2)]["worst"] == pytest.approx(9.480741, rel=1e-6)
    # mean -1.5, sigma = sqrt(3.5 / 3)
    assert spreads[("fast_cold", 3, 3)]["worst"] == pytest.approx(-1.5 - 3 * math.sqrt(3.5 / 3), rel=1e-6)


def test_one_sample_short_fails(out):
    with pytest.raises(FirstCutError, match="2 x 2 um unit at fast_cold has 4 samples, expected 5"):
        firstcut.mirror_spreads(out, 5)


def test_one_sample_over_fails(out):
    shutil.copytree(out / Path(MIRROR_2X2.format(4)).parent, out / Path(MIRROR_2X2.format(5)).parent)
    with pytest.raises(FirstCutError, match="has 5 samples, expected 4"):
        firstcut.mirror_spreads(out, 4)


def test_mirror_without_samples_fails(out):
    shutil.rmtree(out / "spec/mirror")
    (out / "spec/mirror").mkdir()
    with pytest.raises(FirstCutError, match="no Monte Carlo samples"):
        firstcut.mirror_spreads(out, 4)


# rccm

def test_rccm_points_by_hand(out):
    points = firstcut.rccm_points(out)
    assert points["typical"]["vx_offset_mv"] == pytest.approx(-10.0)
    assert points["slow_hot"]["vx_offset_mv"] == pytest.approx(12.0)
    assert points["fast_cold"]["vout_low_v"] == pytest.approx(0.57)


@pytest.mark.parametrize("vx, corner, offset", [("7.4000000000e-01", "slow_hot", "12.0"),
                                                ("7.3500000000e-01", "typical", "-15.0")])
def test_largest_vx_offset_in_both_orders(out, vx, corner, offset):
    replace(out / "spec/op/typical/run.log", "vx = 7.4000000000e-01", f"vx = {vx}")
    text = "\n".join(firstcut.rccm_table(firstcut.rccm_points(out)))
    assert f"Largest V_X - V_GS1: {offset} mV ({corner})." in text


@pytest.mark.parametrize("p5, fails", [("1.5149000000e+01", False), ("1.5152000000e+01", True),
                                       ("1.4851000000e+01", False), ("1.4848000000e+01", True)])
def test_p5_current_within_one_percent(out, p5, fails):
    # N1 carries 5015 nA at I_IN = 5000 nA, so P5 must carry 15 nA +- 0.15 nA
    replace(out / "spec/op/slow_hot/run.log", "ip5_na = 1.5000000000e+01", f"ip5_na = {p5}")
    if fails:
        with pytest.raises(FirstCutError, match="P5 carries"):
            firstcut.rccm_points(out)
    else:
        firstcut.rccm_points(out)


# bad inputs

def test_missing_log_fails(out):
    (out / "spec/op/slow_hot/run.log").unlink()
    with pytest.raises(RunError, match=r"op/slow_hot/run.log is missing"):
        firstcut.rccm_points(out)


def test_missing_compliance_log_fails(out):
    shutil.rmtree(out / "spec/compliance")
    with pytest.raises(RunError, match=r"compliance/typical/run.log is missing"):
        firstcut.rccm_points(out)


def test_missing_figure_fails(out):
    replace(out / "spec/unit/fast_cold/run.log", "cgg_50n_ff = 4.1000000000e+01\n", "")
    with pytest.raises(FirstCutError, match="has no cgg_50n_ff"):
        firstcut.unit_points(out)


@pytest.mark.parametrize("garbled", ["1.00000e+0l", "nan", "", "10 fF"])
def test_garbled_figure_fails(out, garbled):
    replace(out / "spec/unit/typical/run.log", "gm_id_5u = 1.0000000000e+01", f"gm_id_5u = {garbled}")
    with pytest.raises(RunError, match=r"run.log:\d+: gm_id_5u is not a number"):
        firstcut.unit_points(out)


def test_figure_printed_twice_fails(out):
    path = out / MIRROR_2X2.format(1)
    path.write_text(path.read_text() + "gain_err_pct = 2.0\n")
    with pytest.raises(RunError, match="gain_err_pct is printed twice"):
        firstcut.mirror_spreads(out, 4)


# command line

def test_main_prints_the_tables(out, capsys):
    assert firstcut.main([str(out), "--samples", "4"]) == 0
    text = capsys.readouterr().out
    assert "| typical | 0.750 | 10.00 | 50.0 | 1.050 | 7.58 |" in text
    assert "| fast_cold | 2 x 2 | 4 | 3.00 | 6.48 | -3.48 | 9.48 | 9.48 |" in text
    assert "| V_X - V_GS1 (mV) | -10.0 | 12.0 | -5.0 |" in text


def test_main_reports_a_missing_folder(tmp_path, capsys):
    assert firstcut.main([str(tmp_path / "nothing"), "--samples", "4"]) == 2
    assert "firstcut:" in capsys.readouterr().err
