"""The noise prediction check on written values.csv cases and hand-made predictions."""

import re
from pathlib import Path

import pytest

from ginpix import noisecheck, runs

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "noisecheck"


# reading the bench

def test_corners_read_back():
    assert noisecheck.read_noise(CASES / "corners.csv") == {"typical": 40.0, "slow_hot": 36.0, "fast_cold": 44.0}


def test_other_rows_are_passed_over():
    assert noisecheck.read_noise(CASES / "typical.csv") == {"typical": 40.0}


@pytest.mark.parametrize("case, words", [
    ("not_there", "is missing"),
    ("empty", "unexpected header on an empty file"),
    ("no_header", "unexpected header"),
    ("bad_header", "unexpected header"),
    ("garbled_value", "'forty' is not a number"),
    ("short_line", "expected 5 fields, found 4"),
    ("no_noise", "no noise row"),
    ("repeated_corner", "noise at typical appears twice"),
    ("zero_noise", "noise at typical is 0"),
])
def test_bad_values_fail(case, words):
    with pytest.raises(runs.RunError, match=re.escape(words)):
        noisecheck.read_noise(CASES / f"{case}.csv")


# comparison

MEASURED = {"typical": 40.0, "slow_hot": 36.0, "fast_cold": 44.0}


def predicted_with(error_pct, corner="typical"):
    return {name: value * (1 + error_pct / 100) if name == corner else value for name, value in MEASURED.items()}


@pytest.mark.parametrize("error, held", [(24.99, True), (25.01, False), (-24.99, True), (-25.01, False)])
def test_either_side_of_the_limit(error, held):
    lines, (corner, worst), found = noisecheck.compare(predicted_with(error), MEASURED)
    assert found is held
    assert corner == "typical"
    assert worst == pytest.approx(error, abs=1e-9)
    assert len(lines) == 3


@pytest.mark.parametrize("order", [("typical", "slow_hot", "fast_cold"), ("fast_cold", "slow_hot", "typical")])
def test_worst_corner_in_either_order(order):
    # +10 % at typical and -20 % at fast_cold: the larger error in size is the worst
    predicted = {"typical": 44.0, "slow_hot": 36.0, "fast_cold": 35.2}
    measured = {corner: MEASURED[corner] for corner in order}
    lines, (corner, worst), held = noisecheck.compare(predicted, measured)
    assert (corner, held) == ("fast_cold", True)
    assert worst == pytest.approx(-20.0, abs=1e-9)
    assert [line.split(":")[0] for line in lines] == list(order)


def test_its_own_limit_is_used():
    _, _, held = noisecheck.compare(predicted_with(15.0), MEASURED, limit_pct=10.0)
    assert not held


@pytest.mark.parametrize("predicted", [
    {"typical": 40.0, "slow_hot": 36.0},
    {**MEASURED, "crossing": 40.0},
    {"typical": 40.0, "slow_hot": 36.0, "hot": 44.0},
])
def test_corners_that_differ_fail(predicted):
    with pytest.raises(runs.RunError, match="differ in corners"):
        noisecheck.compare(predicted, MEASURED)


# command

@pytest.fixture
def predicted(monkeypatch):
    figures = dict(MEASURED)
    monkeypatch.setattr(noisecheck, "noise_figure", lambda kit_name, data, corner, root=".": (figures[corner], {}))
    return figures


def test_main_passes_inside_the_limit(predicted, capsys):
    predicted["slow_hot"] = 36.0 * 1.2
    code = noisecheck.main([str(CASES / "corners.csv"), "--kit", "sky130", "--root", str(ROOT)])
    out = capsys.readouterr().out
    assert code == 0
    assert out.splitlines()[-1] == "PASS noise prediction: worst +20.0 % at slow_hot (limit 25 %)"


def test_main_fails_past_the_limit(predicted, capsys):
    predicted["fast_cold"] = 44.0 * 0.7
    code = noisecheck.main([str(CASES / "corners.csv"), "--kit", "sky130", "--root", str(ROOT)])
    out = capsys.readouterr().out
    assert code == 1
    assert out.splitlines()[-1] == "FAIL noise prediction: worst -30.0 % at fast_cold (limit 25 %)"


@pytest.mark.parametrize("arguments, words", [
    ([str(CASES / "no_noise.csv"), "--kit", "sky130"], "no noise row"),
    ([str(CASES / "corners.csv"), "--kit", "nokit"], "unknown kit 'nokit'"),
])
def test_main_errors_are_never_a_verdict(predicted, capsys, arguments, words):
    code = noisecheck.main([*arguments, "--root", str(ROOT)])
    out = capsys.readouterr().out
    assert code == 2
    assert out.startswith("ERROR noise prediction") and words in out
    assert "PASS" not in out and "FAIL" not in out


def test_main_on_the_committed_sizes(capsys):
    # the engine's own prediction at typical, whatever the verdict against the case's 40 nA
    code = noisecheck.main([str(CASES / "typical.csv"), "--kit", "sky130", "--root", str(ROOT)])
    lines = capsys.readouterr().out.splitlines()
    assert code in (0, 1)
    assert len(lines) == 2
    assert re.fullmatch(r"typical: predicted \d+\.\d\d nA, bench 40\.00 nA, [+-]\d+\.\d %", lines[0])
    assert re.fullmatch(r"(PASS|FAIL) noise prediction: worst [+-]\d+\.\d % at typical \(limit 25 %\)", lines[1])
