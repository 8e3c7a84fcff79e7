"""The comparison of a sizes file made afresh with the committed one (make check-sizes)."""

import copy
import json
import subprocess
import sys
from pathlib import Path

import pytest

from ginpix import engine

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = json.loads((ROOT / "sizes" / "sky130.json").read_text())
TOLERANCE = engine.SIZES_TOLERANCE


def changed(edit):
    data = copy.deepcopy(COMMITTED)
    edit(data)
    return data


def test_identical_files_agree():
    assert engine.compare_sizes(COMMITTED, copy.deepcopy(COMMITTED)) == []


@pytest.mark.parametrize("factor, differs", [(1 + 0.9 * TOLERANCE, False), (1 + 1.1 * TOLERANCE, True),
                                             (1 - 0.9 * TOLERANCE, False), (1 - 1.1 * TOLERANCE, True)])
def test_prediction_just_inside_and_past_the_tolerance(factor, differs):
    built = changed(lambda data: data["predictions"]["typical"]["gain"].update(
        figure=data["predictions"]["typical"]["gain"]["figure"] * factor))
    found = engine.compare_sizes(COMMITTED, built)
    assert bool(found) == differs
    if differs:
        assert found[0].startswith("predictions.typical.gain.figure")


def test_sizes_must_match_exactly():
    built = changed(lambda data: data["devices"]["N4"].update(w_um=data["devices"]["N4"]["w_um"] * (1 + TOLERANCE / 10)))
    assert any(line.startswith("devices") for line in engine.compare_sizes(COMMITTED, built))


def test_reference_current_must_match_exactly():
    built = changed(lambda data: data.update(i_ref_ua=data["i_ref_ua"] + 1e-9))
    assert engine.compare_sizes(COMMITTED, built) == [f"i_ref_ua: {COMMITTED['i_ref_ua'] + 1e-9!r}, "
                                                       f"committed {COMMITTED['i_ref_ua']!r}"]


@pytest.mark.parametrize("side", ["committed", "built"])
def test_a_key_on_one_side_only_differs(side):
    trimmed = changed(lambda data: data["predictions"]["slow_hot"].pop("noise"))
    first, second = (trimmed, COMMITTED) if side == "committed" else (COMMITTED, trimmed)
    found = engine.compare_sizes(first, second)
    assert found == [f"predictions.slow_hot.noise: only in the {'built' if side == 'committed' else 'committed'} file"]


def test_a_word_in_place_of_a_number_differs():
    built = changed(lambda data: data["predictions"]["typical"]["gain"].update(figure="10.0"))
    assert engine.compare_sizes(COMMITTED, built)


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "ginpix", "compare-sizes", *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_command_passes_on_the_committed_file():
    result = run("--kit", "sky130", "sizes/sky130.json")
    assert result.returncode == 0
    assert result.stdout.startswith("PASS sizes of sky130")


def test_command_fails_on_a_changed_prediction(tmp_path):
    built = tmp_path / "sky130.json"
    built.write_text(json.dumps(changed(lambda data: data["predictions"]["fast_cold"]["bw"].update(figure=1.0))))
    result = run("--kit", "sky130", str(built))
    assert result.returncode == 1
    assert "FAIL sizes of sky130" in result.stdout


@pytest.mark.parametrize("text", ['{"kit": "sky130", "devices": ', "", "[]"])
def test_command_fails_on_a_garbled_file(tmp_path, text):
    built = tmp_path / "sky130.json"
    built.write_text(text)
    result = run("--kit", "sky130", str(built))
    assert result.returncode == 2
    assert len(result.stderr.strip().splitlines()) == 1


def test_command_fails_on_a_missing_file(tmp_path):
    result = run("--kit", "sky130", str(tmp_path / "none.json"))
    assert result.returncode == 2


def test_command_fails_on_nokit():
    result = run("--kit", "nokit", "sizes/sky130.json")
    assert result.returncode == 2
    assert "nokit" in result.stderr
