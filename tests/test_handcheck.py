"""Hand relations and readers of ginpix.handcheck, on the run laid out from tests/cases/handcheck."""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from ginpix import handcheck
from ginpix.handcheck import Comparison, HandcheckError

CASE = Path(__file__).resolve().parent / "cases" / "handcheck"
VALUES = Path("spec") / "values.csv"
LOG = Path("spec") / "handcheck" / "typical" / "run.log"
SPECTRUM = Path("spec") / "handcheck" / "typical" / "onoise.txt"
AC_LOG = Path("spec") / "ac" / "typical" / "run.log"
STEP_LOG = Path("spec") / "step" / "typical" / "post.log"
START = Path("spec") / "startup" / "typical_iin_late_1_iin_start_50n"
START_LOG = START / "post.log"
START_DATA = START / "startup.txt"


# The case keeps flat names because git ignores spec/ and *.log, and the fixture
# lays it out as signoff sim leaves a run.
@pytest.fixture
def runs(tmp_path):
    folder = tmp_path / "runs"
    for name, path in (("values.csv", VALUES), ("run_log.txt", LOG), ("onoise.txt", SPECTRUM),
                       ("ac_run_log.txt", AC_LOG), ("step_post_log.txt", STEP_LOG),
                       ("startup_post_log.txt", START_LOG), ("startup.txt", START_DATA)):
        (folder / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASE / name, folder / path)
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def run_main(folder, capsys):
    code = handcheck.main([str(folder)])
    return code, capsys.readouterr()


# hand relations


def test_pole():
    # 50 uS / (2 pi 1 pF)
    assert handcheck.pole_mhz(50, 1.0) == pytest.approx(7.957747, rel=1e-6)


def test_thd_coefficient_at_half_modulation():
    # r = 2 - sqrt(3), c = 4 r^2 / sqrt(1 - r^2), the review's 0.298
    assert handcheck.thd_coefficient(0.5) == pytest.approx(0.29809, abs=1e-5)


def test_thd_coefficient_against_fourier_series():
    samples = 4096
    angle = 2 * np.pi * np.arange(samples) / samples
    slope = 0.5 * np.cos(angle) / (1 + 0.5 * np.sin(angle))
    harmonics = np.abs(np.fft.rfft(slope)) * 2 / samples
    assert handcheck.thd_coefficient(0.5) == pytest.approx(math.sqrt(np.sum(harmonics[2:] ** 2)) / 0.5, rel=1e-9)


def test_thd_coefficient_small_modulation():
    # only the second harmonic is left, at m / 2
    assert handcheck.thd_coefficient(0.01) == pytest.approx(0.005, rel=1e-3)


@pytest.mark.parametrize("modulation", [0.0, 1.0, 2.0])
def test_thd_coefficient_outside_range_fails(modulation):
    with pytest.raises(HandcheckError, match="modulation"):
        handcheck.thd_coefficient(modulation)


def test_thd_rule():
    # 1 uS and 1 pF put f_p at 159.155 kHz; 50 nA makes m = 0.5, so
    # THD = 0.29809 * 10 kHz / 159.155 kHz = 0.018730, which is -34.550 dB
    assert handcheck.thd_rule_db(1.0, 1.0, 50.0) == pytest.approx(-34.550, abs=1e-3)


def test_thd_rule_with_standing_current():
    # 25 nA of 65 nA is m = 5/13, so r = 0.2 and the coefficient is 0.208 / sqrt(0.96) = 0.21229
    expected = 20 * math.log10(0.21229 * 10e3 / (1e6 / (2 * math.pi)))
    assert handcheck.thd_rule_db(1.0, 1.0, 65.0) == pytest.approx(expected, abs=1e-3)


def test_rout():
    assert handcheck.rout_mohm(1.225, 10.0, 1.325, 10.0001) == pytest.approx(1000, rel=1e-6)


def test_rout_of_equal_currents_fails():
    with pytest.raises(HandcheckError, match="same current"):
        handcheck.rout_mohm(1.225, 10.0, 1.325, 10.0)


def test_band_rms_white_with_edges_between_points():
    frequency = np.logspace(0, 8, 9)
    density = np.full(9, 1e-11)
    expected = 1e-11 * math.sqrt(3.3e5 - 2.5)
    assert handcheck.band_rms(frequency, density, 2.5, 3.3e5) == pytest.approx(expected, rel=1e-12)


def test_band_rms_flicker():
    # K/f integrates to K ln(high/low)
    frequency = np.logspace(0, 8, 401)
    density = np.sqrt(1e-18 / frequency)
    expected = math.sqrt(1e-18 * math.log(1.2e7))
    assert handcheck.band_rms(frequency, density, 1.0, 1.2e7) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("low, high", [(0.5, 1e6), (1.0, 2e8)])
def test_band_rms_beyond_spectrum_fails(low, high):
    with pytest.raises(HandcheckError, match="not the band"):
        handcheck.band_rms(np.logspace(0, 8, 9), np.full(9, 1e-11), low, high)


# tolerances


@pytest.mark.parametrize("figure, hand", [("bw_mhz", 7.26), ("rout_mohm", 3724.0), ("out_na", 46.17),
                                          ("rin_kohm", 22.6), ("settle_fall_us", 3.02), ("t90_us", 4.9)])
@pytest.mark.parametrize("sign", [1, -1])
def test_relative_tolerance_edges(figure, hand, sign):
    tolerance = handcheck.TOLERANCES[figure]
    inside = Comparison("typical", figure, hand * (1 + sign * (tolerance - 0.01) / 100), hand)
    outside = Comparison("typical", figure, hand * (1 + sign * (tolerance + 0.01) / 100), hand)
    assert inside.passed
    assert not outside.passed


@pytest.mark.parametrize("sign", [1, -1])
def test_thd_tolerance_edges(sign):
    tolerance = handcheck.TOLERANCES["thd_db"]
    assert Comparison("typical", "thd_db", -41.84 + sign * (tolerance - 0.01), -41.84).passed
    assert not Comparison("typical", "thd_db", -41.84 + sign * (tolerance + 0.01), -41.84).passed


@pytest.mark.parametrize("figure, bench, hand", [("bw_mhz", 14.5, 7.26), ("bw_mhz", 3.63, 7.26),
                                                 ("rout_mohm", 3724.0, -3724.0), ("out_na", 92.3, 46.17),
                                                 ("thd_db", -35.8, -41.84), ("thd_db", 41.84, -41.84),
                                                 ("rin_kohm", 45.2, 22.6), ("rin_kohm", 11.3, 22.6),
                                                 ("settle_fall_us", 6.04, 3.02), ("settle_fall_us", 1.51, 3.02),
                                                 ("t90_us", 9.8, 4.9), ("t90_us", 2.45, 4.9)])
def test_factor_of_two_or_swapped_sense_fails(figure, bench, hand):
    assert not Comparison("typical", figure, bench, hand).passed


def test_zero_hand_figure_fails():
    assert not Comparison("typical", "bw_mhz", 7.26, 0.0).passed


# whole runs


def test_case_passes(runs, capsys):
    code, output = run_main(runs, capsys)
    assert code == 0
    lines = output.out.splitlines()
    assert [line.split()[1] for line in lines[1:8]] == ["bw_mhz", "rout_mohm", "thd_db", "out_na", "rin_kohm",
                                                        "settle_fall_us", "t90_us"]
    assert "all 7 figures within" in lines[-1]


def test_case_hand_figures(runs):
    comparisons = {item.figure: item for item in handcheck.check_corner(runs, runs, "typical")}
    assert comparisons["bw_mhz"].hand == pytest.approx(7.957747, rel=1e-6)
    assert comparisons["rout_mohm"].hand == pytest.approx(1000, rel=1e-6)
    assert comparisons["thd_db"].hand == pytest.approx(-34.550, abs=1e-3)
    # white 10 pA/rtHz from 1 Hz to pi/2 times 8 MHz
    assert comparisons["out_na"].hand == pytest.approx(1e-2 * math.sqrt(math.pi / 2 * 8e6 - 1), rel=1e-9)
    # 1 / 50 uS, and ln(100) times 1 pF over 1 uS
    assert comparisons["rin_kohm"].hand == pytest.approx(20.0, rel=1e-12)
    assert comparisons["settle_fall_us"].hand == pytest.approx(4.605170, rel=1e-6)
    # I_OUT at a tenth of its final value at the step: 1 us (ln 9 - ln(1/9))
    assert comparisons["t90_us"].hand == pytest.approx(2 * math.log(9), rel=1e-9)


# The noise band follows the ac bench's figure, so a bandwidth off by itself would fail two lines.
@pytest.mark.parametrize("where, old, new", [(VALUES, "rout,typical,1005.0,", "rout,typical,1025.0,"),
                                             (VALUES, "noise,typical,35.5,", "noise,typical,36.0,"),
                                             (AC_LOG, "rin_kohm = 2.02e+01", "rin_kohm = 2.07e+01"),
                                             (AC_LOG, "rin_kohm = 2.02e+01", "rin_kohm = 1.93e+01"),
                                             (STEP_LOG, "settle_fall_us = 4.8", "settle_fall_us = 5.4"),
                                             (STEP_LOG, "settle_fall_us = 4.8", "settle_fall_us = 3.9"),
                                             (START_LOG, "t90_us = 4.0", "t90_us = 5.8"),
                                             (START_LOG, "t90_us = 4.0", "t90_us = 3.0")])
def test_one_figure_out_fails_wherever_it_stands(runs, capsys, where, old, new):
    edit(runs / where, old, new)
    code, output = run_main(runs, capsys)
    assert code == 1
    assert output.out.count("FAIL") == 1
    assert "1 of 7 figures outside" in output.out


def test_doubled_bandwidth_fails_bandwidth_and_noise(runs, capsys):
    edit(runs / VALUES, "bw,typical,8.0,", "bw,typical,16.0,")
    code, output = run_main(runs, capsys)
    assert code == 1
    failed = [line.split()[1] for line in output.out.splitlines() if line.endswith("FAIL")]
    assert failed == ["bw_mhz", "out_na"]


def test_bench_run_elsewhere(runs, tmp_path, capsys):
    benches = tmp_path / "benches"
    (benches / "spec").mkdir(parents=True)
    for path in (VALUES, AC_LOG, STEP_LOG, START_LOG, START_DATA):
        (benches / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.move(runs / path, benches / path)
    assert handcheck.main([str(runs), "--benches", str(benches)]) == 0
    assert handcheck.main([str(runs)]) == 2


def test_unknown_corner_fails(runs, capsys):
    assert handcheck.main([str(runs), "--corner", "slow_hot"]) == 2
    assert "no bw at 'slow_hot'" in capsys.readouterr().err


# broken inputs


@pytest.mark.parametrize("path", [VALUES, LOG, SPECTRUM, AC_LOG, STEP_LOG, START_LOG, START_DATA])
def test_missing_file_fails(runs, capsys, path):
    (runs / path).unlink()
    code, output = run_main(runs, capsys)
    assert code == 2
    assert f"{runs / path} is missing" in output.err
    assert output.out == ""


@pytest.mark.parametrize("row", ["bw,typical,", "thd,typical iin=50n,", "rout,typical,", "noise,typical,"])
def test_missing_bench_figure_fails(runs, capsys, row):
    path = runs / VALUES
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith(row)))
    code, output = run_main(runs, capsys)
    assert code == 2
    assert "has no " + row.split(",")[0] in output.err


@pytest.mark.parametrize("name", handcheck.HAND_FIGURES)
def test_missing_hand_figure_fails(runs, capsys, name):
    path = runs / LOG
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith(name + " ")))
    code, output = run_main(runs, capsys)
    assert code == 2
    assert f"has no {name}" in output.err


@pytest.mark.parametrize("path, old, new, message", [
    (VALUES, "bw,typical,8.0,", "bw,typical,8.0x,", "'8.0x' is not a number"),
    (VALUES, "rout,typical,1005.0,MOhm,schematic", "rout,typical,1005.0,MOhm", "expected 5 fields"),
    (VALUES, "noise,typical,35.5,", "noise,typical,nan,", "not a finite number"),
    (VALUES, "row,where,value", "row,place,value", "unexpected header"),
    (VALUES, "bw,typical,8.0,MHz", "bw,typical,8.0,kHz", "expected 'MHz'"),
    (VALUES, "bw,typical,8.0,MHz,schematic", "bw,typical,8.0,MHz,layout", "--schematic"),
    (VALUES, "rout,typical", "rout,typical,1005.0,MOhm,schematic\nrout,typical", "appears twice"),
    (LOG, "pole_cin_pf = 1.0000000000e+00", "pole_cin_pf = 1.00000000q0e+00", "is not a number"),
    (LOG, "thd_id1_na = 5.0000000000e+01", "thd_id1_na = ", "thd_id1_na is not a number: ''"),
    (LOG, "rout_vlow_v = 1.2250000000e+00", "rout_vlow_v = 1.225\nrout_vlow_v = 1.225", "printed twice"),
    (LOG, "No. of Data Rows : 9", "Error: no such vector onoise_spectrum", "ngspice reported"),
    (SPECTRUM, " 1.0000000000e+03  1.0000000000e-11 ", " 1.0000000000e+03  1.0000000000e-11 0", "expected 2 columns"),
    (SPECTRUM, " 1.0000000000e+04  1.0000000000e-11 ", " 1.0000000000e+04  1.00000000?0e-11 ", "is not a number"),
    (SPECTRUM, " 1.0000000000e+05 ", " 1.0000000000e+03 ", "must be positive and rise"),
    (SPECTRUM, " 1.0000000000e+06  1.0000000000e-11", " 1.0000000000e+06  0.0000000000e+00", "not positive"),
    (SPECTRUM, "frequency", "time", "expected the header"),
    (AC_LOG, "rin_kohm = 2.02e+01", "rin_kohm = 2.0x2e+01", "rin_kohm is not a number"),
    (AC_LOG, "rin_kohm = 2.02e+01", "rin_ohm = 2.02e+04", "has no rin_kohm"),
    (STEP_LOG, "settle_fall_us = 4.8", "settle_fall_us = ", "settle_fall_us is not a number"),
    (STEP_LOG, "settle_fall_us = 4.8", "settle_rise_us = 4.8", "printed twice"),
    (START_LOG, "t90_us = 4.0", "t90_us = 4.0x", "t90_us is not a number"),
    (START_DATA, "time iin_a iout_a", "time iout_a iin_a", "expected a header"),
    (START_DATA, "3.000000e-06 0.000000e+00 1.000000e-07", "3.000000e-06 0.000000e+00", "expected 3 columns"),
])
def test_garbled_line_fails(runs, capsys, path, old, new, message):
    edit(runs / path, old, new)
    code, output = run_main(runs, capsys)
    assert code == 2
    assert message in output.err
    assert output.out == ""


def test_short_spectrum_fails(runs, capsys):
    path = runs / SPECTRUM
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:8]))
    code, output = run_main(runs, capsys)
    assert code == 2
    assert "not the band" in output.err


def test_thd_point_below_sine_amplitude_fails(runs, capsys):
    edit(runs / LOG, "thd_id1_na = 5.0000000000e+01", "thd_id1_na = 2.0000000000e+01")
    code, output = run_main(runs, capsys)
    assert code == 2
    assert "modulation 1.25" in output.err


@pytest.mark.parametrize("gm_us, cin_pf", [(0.0, 1.0), (-1.0, 1.0), (1.0, 0.0)])
def test_settling_of_a_dead_pole_fails(gm_us, cin_pf):
    with pytest.raises(HandcheckError, match="not positive"):
        handcheck.settle_us(gm_us, cin_pf)


def test_input_resistance_of_no_gm_fails():
    with pytest.raises(HandcheckError, match="not positive"):
        handcheck.rin_kohm(0.0)


def test_start_without_a_step_fails(runs, capsys):
    path = runs / START_DATA
    path.write_text(path.read_text().replace("5.000000e-08", "0.000000e+00"))
    code, output = run_main(runs, capsys)
    assert code == 2
    assert "no input current" in output.err


@pytest.mark.parametrize("share", [0.0, 0.9, 1.2])
def test_rise_from_outside_its_range_fails(share):
    with pytest.raises(HandcheckError, match="not between"):
        handcheck.rise_us(1.0, 1.0, share)


@pytest.mark.parametrize("start, expected", [(0.05, math.log(19) + math.log(9)), (0.3, math.log(7 / 3) + math.log(9))])
def test_rise_of_an_exponential_diode(start, expected):
    # dx/dt = (1 - e^x) / tau for x = ln(I / I_final); from start to 0.9 in tau (ln(1/start - 1) - ln(1/9))
    assert handcheck.rise_us(2.0, 1.0, start) == pytest.approx(0.5 * expected, rel=1e-12)
