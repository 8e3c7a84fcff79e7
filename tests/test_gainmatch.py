"""The extracted-gain match against the schematic, on written cases and on the runs of the first R/C sign-off."""

from pathlib import Path

import pytest

from ginpix import gainmatch

CASES = Path(__file__).resolve().parent / "cases" / "gainmatch"
FIXTURES = Path(__file__).resolve().parent / "fixtures" / "gainmatch"


def run(schematic, extracted, capsys):
    code = gainmatch.main([str(schematic), str(extracted)])
    return code, capsys.readouterr().out


def test_signoff_runs_hold(capsys):
    code, out = run(FIXTURES / "schematic.csv", FIXTURES / "extracted.csv", capsys)
    assert code == 0
    # hand: 10.026106451 / 10.030012352 - 1 = -0.0389 %
    assert "PASS gain match: worst -0.039 % at fast_cold" in out


@pytest.mark.parametrize("case, code", [("inside_high", 0), ("outside_high", 1),
                                        ("inside_low", 0), ("outside_low", 1)])
def test_just_either_side_of_the_limit(case, code, capsys):
    result, out = run(CASES / "schematic_flat.csv", CASES / f"{case}.csv", capsys)
    assert result == code
    assert ("PASS" if code == 0 else "FAIL") + " gain match" in out


@pytest.mark.parametrize("case, corner", [("worst_first", "typical"), ("worst_last", "fast_cold")])
def test_worst_corner_in_either_order(case, corner, capsys):
    code, out = run(CASES / "schematic_flat.csv", CASES / f"{case}.csv", capsys)
    assert code == 1
    assert f"FAIL gain match: worst +0.400 % at {corner}" in out


@pytest.mark.parametrize("case, words", [
    ("missing_corner", "differ in corners: fast_cold"),
    ("garbled_value", "'ten' is not a number"),
    ("short_line", "expected 5 fields"),
    ("repeated_corner", "appears twice"),
    ("schematic_as_extracted", "from the schematic netlist, expected layout"),
    ("no_gain", "no gain row"),
    ("no_header", "header"),
    ("empty", "header"),
    ("not_there", "is missing"),
])
def test_bad_input_is_an_error_never_a_pass(case, words, capsys):
    code, out = run(CASES / "schematic_flat.csv", CASES / f"{case}.csv", capsys)
    assert code == 2
    assert out.startswith("ERROR gain match")
    assert words in out
    assert "PASS" not in out and "FAIL" not in out


def test_swapped_files_are_refused(capsys):
    code, out = run(FIXTURES / "extracted.csv", FIXTURES / "schematic.csv", capsys)
    assert code == 2
    assert "expected schematic" in out
