"""ginpix.inputres on run folders laid out here, and once on the engine of the committed SKY130 sizes."""

import pytest

from ginpix import inputres, runs
from ginpix.inputres import BOUND_PCT, CORNERS, POINTS, InputResistanceError, Point


def lay_out(folder, figures):
    """Run logs of the ac bench as signoff sim leaves them: {(corner, label): kOhm or a raw string}."""
    for (corner, label), value in figures.items():
        log = folder / "spec" / "ac" / f"{corner}_iin_{label}" / "run.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        text = value if isinstance(value, str) else f"rin_kohm = {value:.10e}"
        log.write_text(f"Circuit: * ac bench\npeaking_db = 0.0\n{text}\n")
    return folder


def engine(scale=1.0):
    """Falling with the current, as N1's 1 / gm does."""
    return {(corner, label): scale * 1e-2 / amperes ** 0.8 for corner in CORNERS for label, amperes in POINTS}


@pytest.mark.parametrize("sign", [1, -1])
def test_bound_edges(sign):
    inside = Point("sky130", "typical", "5u", 20 * (1 + sign * (BOUND_PCT - 0.01) / 100), 20)
    outside = Point("sky130", "typical", "5u", 20 * (1 + sign * (BOUND_PCT + 0.01) / 100), 20)
    assert inside.held
    assert not outside.held


@pytest.mark.parametrize("bench", [40.0, 10.0])
def test_factor_of_two_fails(bench):
    assert not Point("sky130", "typical", "5u", bench, 20.0).held


@pytest.mark.parametrize("first, second", [(21.0, 18.5), (18.5, 21.0)])
def test_worst_is_the_furthest_in_either_order(first, second):
    points = [Point("sky130", "typical", "5u", first, 20.0), Point("sky130", "slow_hot", "5u", second, 20.0)]
    assert inputres.worst(points).bench_kohm == 18.5


def test_worst_of_nothing_fails():
    with pytest.raises(InputResistanceError):
        inputres.worst([])


def test_paper_detector():
    # 73 % at 25 kOhm: R_D = 25 * 0.73 / 0.27
    assert inputres.detector_kohm() == pytest.approx(67.5926, rel=1e-5)
    assert inputres.efficiency(25.0) == pytest.approx(0.73, rel=1e-12)
    with pytest.raises(InputResistanceError):
        inputres.efficiency(0.0)


def test_points_read_from_the_logs(tmp_path):
    figures = engine()
    folder = lay_out(tmp_path, {key: 1.02 * value for key, value in figures.items()})
    found = inputres.points("sky130", folder, figures)
    assert len(found) == len(CORNERS) * len(POINTS)
    assert all(point.error_pct == pytest.approx(2.0, rel=1e-6) for point in found)


@pytest.mark.parametrize("text, message", [("rin_kohm = 2.0x1e+01", "not a number"), ("rin_ohm = 20", "has no rin_kohm"),
                                           ("rin_kohm = -5.0", "not positive"),
                                           ("rin_kohm = 1\nrin_kohm = 2", "printed twice"),
                                           ("Error: no such vector iin", "ngspice reported")])
def test_garbled_log_fails(tmp_path, text, message):
    figures = engine()
    laid = {**figures, ("slow_hot", "2u"): text}
    folder = lay_out(tmp_path, laid)
    with pytest.raises(runs.RunError, match=message):
        inputres.points("sky130", folder, figures)


def test_missing_log_fails(tmp_path):
    figures = engine()
    folder = lay_out(tmp_path, {key: value for key, value in figures.items() if key != ("fast_cold", "15u")})
    with pytest.raises(runs.RunError, match="missing"):
        inputres.points("sky130", folder, figures)


def test_page_without_a_corner_fails():
    found = [Point("sky130", corner, label, 10.0, 10.0) for corner in CORNERS[:-1] for label, _ in POINTS]
    with pytest.raises(InputResistanceError, match="no figure"):
        inputres.page({"sky130": found})


def test_summary_takes_the_point_from_which_every_higher_one_is_below():
    # above 25 kOhm at 2 uA and again at 10 uA at one corner, so the crossing is at 15 uA
    values = {"50n": 600, "100n": 300, "200n": 200, "500n": 100, "1u": 60, "2u": 40, "5u": 20, "10u": 26, "15u": 14}
    found = [Point("sky130", corner, label, values[label], values[label]) for corner in CORNERS for label, _ in POINTS]
    assert "from 15uA up" in inputres.summary(found)


def test_bad_run_argument_fails(tmp_path, capsys):
    assert inputres.main(["--run", "sky130", "--out", str(tmp_path / "page.md")]) == 2
    assert inputres.main(["--run", "nokit=somewhere", "--out", str(tmp_path / "page.md")]) == 2
    assert not (tmp_path / "page.md").exists()


@pytest.mark.parametrize("scale, code", [(1.0, 0), (1.0 + (BOUND_PCT + 0.5) / 100, 1), (1.0 - (BOUND_PCT + 0.5) / 100, 1)])
def test_main_against_the_engine(tmp_path, capsys, scale, code):
    figures = inputres.engine_figures("sky130")
    folder = lay_out(tmp_path / "run", {key: scale * value for key, value in figures.items()})
    page = tmp_path / "page.md"
    assert inputres.main(["--run", f"sky130={folder}", "--out", str(page)]) == code
    assert page.is_file()
    output = capsys.readouterr().out
    assert ("FAIL input resistance" in output) == (code == 1)


@pytest.mark.parametrize("order", [(30.0, 20.0, 10.0), (10.0, 20.0, 30.0)])
def test_page_takes_the_highest_corner_in_either_order(order):
    found = [Point("sky130", corner, label, value, value) for corner, value in zip(CORNERS, order)
             for label, _ in POINTS]
    line = next(line for line in inputres.page({"sky130": found}).splitlines() if line.startswith("| 5uA |"))
    assert line.endswith(f"| {100 * inputres.efficiency(30.0):.0f} % |")
