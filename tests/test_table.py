"""The size table printed by make, against a hand sum of the gate areas of the layout case with the tracking bias."""

import shutil
from pathlib import Path

import pytest

from ginpix import cli

ROOT = Path(__file__).resolve().parent.parent
FIRST_CUT = ROOT / "tests" / "cases" / "layout_sizes_sky130.json"


@pytest.fixture
def first_cut(tmp_path):
    """A root whose sizes/sky130.json is the layout case, so the hand sums hold whatever the engine last wrote."""
    (tmp_path / "sizes").mkdir()
    shutil.copy(FIRST_CUT, tmp_path / "sizes" / "sky130.json")
    return tmp_path


def test_total_gate_area_matches_hand_sum(first_cut):
    # N1 9 + N2 10 x 9 + N3, N8 1.8 each + N4 10 + P1, P2, P10, P11 4 each + P3, P4 1 each + P5 4 x 0.42 x 20
    hand = 9 + 90 + 1.8 + 1.8 + 10 + 4 + 4 + 4 + 4 + 1 + 1 + 4 * 0.42 * 20
    table = cli.size_table("sky130", first_cut)
    total = float(table.splitlines()[-1].split()[-1])
    assert abs(total - hand) < 0.01


def test_series_stack_counts_every_device(first_cut):
    table = cli.size_table("sky130", first_cut)
    p5 = next(line for line in table.splitlines() if line.startswith("P5"))
    assert p5.split()[-2:] == ["4", "33.60"]


def test_committed_sizes_make_a_table():
    table = cli.size_table("sky130", ROOT).splitlines()
    assert table[0].startswith("RCCM sizes for sky130 (ginpix size --kit sky130")
    assert [line.split()[0] for line in table[3:]] == ["N1", "N2", "N3", "N4", "N8", "P1", "P3", "P2", "P4",
                                                       "P10", "P11", "P5", "total"]
    parts = [float(line.split()[-1]) for line in table[3:-1]]
    assert float(table[-1].split()[-1]) == pytest.approx(sum(parts), abs=0.01)
