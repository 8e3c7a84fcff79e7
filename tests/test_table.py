"""The size table printed by make, against a hand sum of the first-cut gate areas."""

from pathlib import Path

from ginpix import cli

ROOT = Path(__file__).resolve().parent.parent


def test_total_gate_area_matches_hand_sum():
    # N1 9 + N2 10 x 9 + N3 2.5 + N4 10 + P1, P2 4 each + P3, P4 1 each + P5 4 x 0.42 x 20
    hand = 9 + 90 + 2.5 + 10 + 4 + 4 + 1 + 1 + 4 * 0.42 * 20
    table = cli.size_table("sky130", ROOT)
    total = float(table.splitlines()[-1].split()[-1])
    assert abs(total - hand) < 0.01


def test_series_stack_counts_every_device():
    table = cli.size_table("sky130", ROOT)
    p5 = next(line for line in table.splitlines() if line.startswith("P5"))
    assert p5.split()[-2:] == ["4", "33.60"]
