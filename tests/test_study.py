"""ginpix.study's hand calculation, held figures and page, on points made here."""

import math
from pathlib import Path

import pytest

from ginpix import kits, predict, sizes, study
from ginpix.dcloop import Block

ROOT = Path(__file__).resolve().parent.parent


def made_point(gain=10.0, iin_ua=1.0, i_p5=20e-9, v_x=0.50, v_iin=0.55, lam_n1=0.3, lam_n2=0.1):
    devices = {"N1": {"gds": lam_n1 * 1e-6, "id": 1e-6}, "N2": {"gds": lam_n2 * 1e-6, "id": 1e-6}}
    return {"i_out": gain * iin_ua * 1e-6, "i_p5": i_p5, "v_x": v_x, "v_iin": v_iin, "i_n3": 0.2e-6,
            "devices": devices}


def test_hand_gain_by_hand():
    # 20 nA of P5 at 1 uA, and V(X) 50 mV under V(IIN) with lambda = (0.3 + 0.1) / 2 = 0.2 / V
    assert study.hand_gain(made_point(), 1) == pytest.approx(10 * 1.02 * math.exp(-0.01), rel=1e-12)
    assert study.hand_gain(made_point(), 10) == pytest.approx(10 * 1.002 * math.exp(-0.01), rel=1e-12)
    assert study.hand_gain(made_point(v_x=0.6), 1) == pytest.approx(10 * 1.02 * math.exp(0.01), rel=1e-12)


def test_hand_gain_takes_the_mean_of_both_slopes():
    assert study.hand_gain(made_point(lam_n1=0.1, lam_n2=0.3), 1) == study.hand_gain(made_point(), 1)


@pytest.mark.parametrize("change", [dict(i_p5=-1e-9), dict(i_p5=math.nan), dict(i_p5=math.inf), dict(v_x=math.nan),
                                    dict(v_iin=None), dict(lam_n2=-0.1), dict(lam_n1=math.nan)])
def test_hand_gain_of_a_bad_figure_fails(change):
    with pytest.raises(study.StudyError):
        study.hand_gain(made_point(**change), 1)


@pytest.mark.parametrize("current", [0.0, -1.0, math.nan])
def test_hand_gain_at_no_current_fails(current):
    with pytest.raises(study.StudyError):
        study.hand_gain(made_point(), current)


@pytest.mark.parametrize("missing", ["i_p5", "v_x", "devices"])
def test_hand_gain_without_a_figure_fails(missing):
    point = made_point()
    del point[missing]
    with pytest.raises(study.StudyError, match="has no"):
        study.hand_gain(point, 1)


@pytest.mark.parametrize("device", ["N1", "N2"])
def test_hand_gain_without_a_device_fails(device):
    point = made_point()
    del point["devices"][device]
    with pytest.raises(study.StudyError, match=f"has no '{device}'"):
        study.hand_gain(point, 1)


def test_hand_gain_of_a_device_without_current_fails():
    point = made_point()
    point["devices"]["N2"]["id"] = 0.0
    with pytest.raises(study.StudyError, match="give no lambda"):
        study.hand_gain(point, 1)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("error, ok", [(0.299, True), (0.301, False)])
def test_held_just_each_side_of_the_bound(sign, error, ok):
    found, line = study.held("gain", 10 * (1 + sign * error / 100), 10.0)
    assert found is ok
    assert line.startswith("PASS" if ok else "FAIL")


@pytest.mark.parametrize("measured, expected", [(math.nan, 10.0), (10.0, math.inf), (10.0, 0.0), ("10", 10.0),
                                                (None, 10.0), (True, 10.0)])
def test_held_of_a_garbled_figure_fails(measured, expected):
    with pytest.raises(study.StudyError):
        study.held("gain", measured, expected)


# the held figures of a kit, on points made here around the engine's own gain

@pytest.fixture(scope="module")
def engine_gain():
    corner, iin_ua = study.ENGINE_POINT
    block = Block("sky130", sizes.load("sky130", ROOT), corner, ROOT)
    return block.solve(iin_ua * 1e-6, predict.vout_mid(block.kit)).gain


def made_found(engine_gain, engine_error_pct=0.0, hand_error_pct=0.0):
    """Every point of sky130, the one at typical and 10 uA off the engine's gain and those at 1 uA off the hand
    figure by the given shares."""
    points = {}
    for corner in kits.CORNERS:
        for bias in study.BIASES:
            for current in study.CURRENTS_UA:
                points[(corner, bias, current)] = made_point(10.0, current)
        hand = study.hand_gain(made_point(), study.HAND_CURRENT_UA)
        points[(corner, "tracking", study.HAND_CURRENT_UA)] = made_point(hand * (1 + hand_error_pct / 100))
    corner, current = study.ENGINE_POINT
    points[(corner, "tracking", current)] = made_point(engine_gain * (1 + engine_error_pct / 100), current)
    return {"sky130": points}


@pytest.mark.parametrize("error, ok", [(0.299, True), (0.301, False), (-0.299, True), (-0.301, False)])
def test_engine_figure_just_each_side_of_its_bound(engine_gain, error, ok):
    results = study.checks(made_found(engine_gain, engine_error_pct=error), "sky130", ROOT)
    assert [found for found, _ in results] == [ok, True, True, True]
    assert "against the engine's DC loop" in results[0][1]


@pytest.mark.parametrize("error, ok", [(0.299, True), (0.301, False), (-0.299, True), (-0.301, False)])
def test_hand_figure_just_each_side_of_its_bound(engine_gain, error, ok):
    results = study.checks(made_found(engine_gain, hand_error_pct=error), "sky130", ROOT)
    assert [found for found, _ in results] == [True, ok, ok, ok]


def test_missing_point_fails(engine_gain):
    found = made_found(engine_gain)
    del found["sky130"][("slow_hot", "tracking", study.HAND_CURRENT_UA)]
    with pytest.raises(study.StudyError, match="no operating point of the tracking bias at slow_hot and 1 uA"):
        study.checks(found, "sky130", ROOT)
    with pytest.raises(study.StudyError, match="no operating point"):
        study.report(found, ROOT)


def test_garbled_point_fails(engine_gain):
    found = made_found(engine_gain)
    found["sky130"][study.ENGINE_POINT[:1] + ("tracking",) + study.ENGINE_POINT[1:]]["i_out"] = "5e-5"
    with pytest.raises(study.StudyError, match="I_OUT is '5e-5'"):
        study.checks(found, "sky130", ROOT)


def test_nokit_fails(engine_gain):
    found = {"nokit": made_found(engine_gain)["sky130"]}
    with pytest.raises(kits.KitError, match="unknown kit 'nokit'"):
        study.checks(found, "nokit", ROOT)


@pytest.mark.parametrize("results, passed", [([(True, "PASS a"), (True, "PASS b")], True),
                                             ([(True, "PASS a"), (False, "FAIL b")], False),
                                             ([(False, "FAIL a"), (True, "PASS b")], False)])
def test_report_fails_when_any_held_figure_fails(monkeypatch, engine_gain, results, passed):
    monkeypatch.setattr(study, "checks", lambda found, kit_name, root: results)
    text, found = study.report(made_found(engine_gain), ROOT)
    assert found is passed
    assert text.startswith("<!-- Generated by `make input-study`")
    assert "| typical | paper's fixed | 10.0000 |" in text
    assert "| slow_hot | tracking | 10.0000 | 10.0000 | 10.0985 |" in text
    assert "| fast_cold | paper's fixed | -50.0 |" in text


def test_main_with_no_jobs_fails(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        study.main(["--out", str(tmp_path / "page.md"), "--jobs", "0"])
    assert stop.value.code == 2
    assert not (tmp_path / "page.md").exists()


def test_main_of_nokit_fails(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        study.main(["--out", str(tmp_path / "page.md"), "--kit", "nokit"])
    assert stop.value.code == 2
    assert "nokit" in capsys.readouterr().err
