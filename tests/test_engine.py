"""The sizing engine against ngspice, hand calculations and broken inputs, without running the search."""

import copy
import csv
import math
import subprocess
import sys
from pathlib import Path

import pytest

from ginpix import cli, engine, predict, relations, sizes
from ginpix.dcloop import Block, LoopError
from ginpix.engine import EngineError

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = "/opt/pdk"
LIMITS = ROOT / "signoff" / "rccm_sky130.limits.toml"
ROWS = engine.limits(LIMITS)

# devices and tables read once for the whole module
CACHE = {}


@pytest.fixture(scope="module")
def sky130():
    return sizes.load("sky130", ROOT)


@pytest.fixture(scope="module")
def typical(sky130):
    block = Block("sky130", sky130, "typical", ROOT, CACHE)
    solution = block.solve(predict.GAIN_CURRENT, predict.vout_mid(block.kit))
    small, values = predict.parameters(block, solution)
    return block, solution, small, values


def test_gain_at_1ua_by_hand(sky130):
    """At 1 uA the gain reads high by P5's share, and by V(X) against V(IIN) through gds/I_D of N2.

    P5's standing current puts the gain well above 10 at 1 uA, several times the 0.3 % bound on the gain
    against ngspice, so the bound catches P5's current wrong by a fraction of itself."""
    block = Block("sky130", sky130, "typical", ROOT, CACHE)
    solution = block.solve(1e-6, predict.vout_mid(block.kit))
    small = block.small_signal(solution)
    share = solution.i_s / solution.iin
    offset = small["N2"]["gds"] / solution.i_out * (solution.v_x - solution.v_iin)
    by_hand = 10 * (1 + share) * (1 + offset)
    assert share > 3 * 0.3 / 100
    assert abs(solution.gain / by_hand - 1) <= 0.002


# THD of the input node with an exponential device

SLOPE_FACTOR = 1.3
THERMAL_VOLTAGE = 0.02585
THD_CURRENT = 50e-9
THD_TOLERANCE = 0.05
V_DC = 0.5


def gm_exponential():
    return THD_CURRENT / (SLOPE_FACTOR * THERMAL_VOLTAGE)


def exponential_thd(capacitance):
    scale = THD_CURRENT * math.exp(-V_DC / (SLOPE_FACTOR * THERMAL_VOLTAGE))

    def current(voltage):
        return scale * math.exp(voltage / (SLOPE_FACTOR * THERMAL_VOLTAGE))

    return predict.input_dynamics(current, lambda voltage: capacitance, lambda voltage: 10 * current(voltage),
                                  THD_CURRENT, v_start=V_DC)


def agrees(found, expected):
    return abs(found / expected - 1) <= THD_TOLERANCE


def test_thd_follows_the_weak_inversion_rule():
    rule = relations.thd_weak_inversion(predict.THD_FREQUENCY, 0.7e-12, gm_exponential())
    assert rule == pytest.approx(0.30 * 2 * math.pi * 1e4 * 0.7e-12 / gm_exponential(), rel=1e-12)
    assert agrees(exponential_thd(0.7e-12), rule)


def test_thd_doubles_with_the_capacitance():
    assert agrees(exponential_thd(1.4e-12) / exponential_thd(0.7e-12), 2.0)


def test_thd_tolerance_catches_a_factor_of_two():
    found = exponential_thd(0.7e-12)
    rule = relations.thd_weak_inversion(predict.THD_FREQUENCY, 0.7e-12, gm_exponential())
    assert not agrees(found, 2 * rule)
    assert not agrees(found, rule / 2)
    assert not agrees(exponential_thd(1.4e-12), rule)


# noise band, mismatch and bandwidth on the committed sky130 sizes

def test_noise_is_integrated_to_pi_over_2_f3db(typical, monkeypatch):
    block, solution, small, values = typical
    f3db = predict.bandwidth(values)
    bands = []
    integrate = relations.integrate_spectrum

    def watched(frequencies, density):
        bands.append((frequencies[0], frequencies[-1]))
        return integrate(frequencies, density)

    monkeypatch.setattr(relations, "integrate_spectrum", watched)
    rms, quantities = predict.noise(block, values, small, solution, f3db)

    assert quantities["band_hz"] == pytest.approx(math.pi / 2 * f3db, rel=1e-12)
    assert quantities["band_hz"] == pytest.approx(relations.noise_band_hz(f3db), rel=1e-12)
    assert len(bands) == len(quantities["parts_na"]) + 1
    for low, high in bands:
        assert low == pytest.approx(predict.NOISE_START_HZ, rel=1e-9)
        assert high == pytest.approx(math.pi / 2 * f3db, rel=1e-9)

    # each device's part is integrated over the same band, so the parts add in power
    parts = quantities["parts_na"].values()
    assert 1e9 * rms == pytest.approx(math.sqrt(sum(part ** 2 for part in parts)), rel=1e-9)


def pelgrom_row(device, corner):
    with (ROOT / "tables" / "sky130" / "pelgrom.csv").open() as handle:
        lines = [line for line in handle if not line.startswith("#")]
    rows = [row for row in csv.DictReader(lines) if (row["device"], row["corner"]) == (device, corner)]
    assert len(rows) == 1
    return float(rows[0]["a_vth_mv_um"]), float(rows[0]["a_beta_pct_um"])


def test_mismatch_at_fast_cold_by_hand(sky130):
    block = Block("sky130", sky130, "fast_cold", ROOT, CACHE)
    figure, quantities = predict.mismatch(block, ROOT)

    solution = block.solve(predict.GAIN_CURRENT, predict.vout_mid(block.kit))
    gm_id = block.small_signal(solution)["N1"]["gm"] / solution.i_n1
    a_vth, a_beta = pelgrom_row("nfet_01v8", "fast_cold")
    unit = sky130["devices"]["N1"]
    gate_area = unit["w_um"] * unit["l_um"]
    sigma_vth = a_vth * 1e-3 / math.sqrt(2 * gate_area)
    sigma_beta = a_beta / 100 / math.sqrt(2 * gate_area)
    sigma = math.sqrt(1.1) * math.hypot(gm_id * sigma_vth, sigma_beta)
    mean = 100 * (solution.gain / 10 - 1)
    hand = 3 * 100 * sigma + abs(mean)

    assert figure == pytest.approx(hand, rel=0.02)
    assert quantities["sigma_pct"] == pytest.approx(100 * sigma, rel=0.02)
    assert quantities["mean_pct"] == pytest.approx(mean, rel=1e-9)


def test_bandwidth_is_the_input_pole(typical):
    block, solution, small, values = typical
    pole = relations.pole_hz(small["N1"]["gm"], small["N1"]["gds"], values["c_in"])
    assert predict.bandwidth(values) == pytest.approx(pole, rel=0.02)


# limits files

def test_locked_limits_read_back():
    assert ROWS["gain"] == (9.7, 10.3)
    assert ROWS["bw"] == (5, None)
    assert ROWS["thd"] == (None, -40)
    assert ROWS["compliance_low"] == (None, 0.75)
    assert set(engine.BINDING + engine.OWN_LOCKED + engine.STRETCH) <= set(ROWS)
    assert ROWS["gain_1u"] == (9.7, 10.3)
    assert ROWS["peaking"] == (None, 1)
    assert engine.limits(ROOT / "signoff" / "rccm_sg13g2.limits.toml")["gain"] == (9.7, 10.3)


def without_row(text, name):
    blocks = text.split("\n[[spec]]\n")
    return "\n[[spec]]\n".join(block for block in blocks if not block.startswith(f'name = "{name}"\n'))


THD_ROW = 'name = "thd"\nfigure = "thd.thd_db"\nmax = -40\n'


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("[[spec]]", "[[spec]", 1), "not valid TOML"),
    (lambda text: text.replace(THD_ROW, 'name = "thd"\nfigure = "thd.thd_db"\n'), "row thd has neither min nor max"),
    (lambda text: without_row(text, "thd"), "rows thd are missing"),
    (lambda text: text.replace(THD_ROW, THD_ROW.replace("-40", '"-40"')), "row thd has a bound that is not a number"),
    (lambda text: text.replace(THD_ROW, THD_ROW.replace("-40", "true")), "row thd has a bound that is not a number"),
    (lambda text: text.replace('name = "bw"\n', ""), "a \\[\\[spec\\]\\] row has no name"),
])
def test_broken_limits_fail(tmp_path, change, message):
    text = LIMITS.read_text()
    assert THD_ROW in text
    broken = change(text)
    assert broken != text
    path = tmp_path / "rccm_sky130.limits.toml"
    path.write_text(broken)
    with pytest.raises(EngineError, match=message):
        engine.limits(path)


def test_missing_limits_fail(tmp_path):
    with pytest.raises(EngineError, match="no limits file"):
        engine.limits(tmp_path / "rccm_sky130.limits.toml")


# ginpix size fails before its search

def ginpix_size(*arguments):
    return subprocess.run([sys.executable, "-m", "ginpix", "size", *arguments], cwd=ROOT, capture_output=True,
                          text=True, timeout=60)


def test_size_of_nokit_fails(tmp_path):
    out = tmp_path / "nokit.json"
    run = ginpix_size("--kit", "nokit", "--out", str(out))
    assert run.returncode == 2
    assert len(run.stderr.strip().splitlines()) == 1
    assert "nokit" in run.stderr
    assert run.stdout == ""
    assert not out.exists()


def test_size_with_garbled_limits_fails(tmp_path):
    limits = tmp_path / "garbled.toml"
    limits.write_text(LIMITS.read_text().replace("[[spec]]", "[[spec]", 1))
    out = tmp_path / "sky130.json"
    run = ginpix_size("--kit", "sky130", "--limits", str(limits), "--out", str(out))
    assert run.returncode == 2
    assert run.stderr.startswith(f"ginpix: {limits}: not valid TOML")
    assert not out.exists()


@pytest.mark.parametrize("arguments", [["--kit", "nokit"], ["--kit", "sky130", "--limits", "garbled.toml"]])
def test_size_stops_before_the_search(tmp_path, monkeypatch, capsys, arguments):
    (tmp_path / "garbled.toml").write_text("[[spec]\n")

    def search(*_, **__):
        raise AssertionError("the search started")

    monkeypatch.setattr(engine, "search", search)
    monkeypatch.chdir(tmp_path)
    assert cli.main(["size", *arguments, "--out", str(tmp_path / "out.json")]) == 2
    assert capsys.readouterr().err.startswith("ginpix: ")
    assert not (tmp_path / "out.json").exists()


# broken sizes

def missing_n3(data):
    del data["devices"]["N3"]


def garbled_width(data):
    data["devices"]["N1"]["w_um"] = data["devices"]["N2"]["w_um"] = "1.5um"


# Block does no checking of its own, so sizes from a file go through sizes.check
# first (sizes.load does that).
@pytest.mark.parametrize("change, message", [(missing_n3, r"devices missing \['N3'\]"),
                                             (garbled_width, "N1.w_um: expected a number above 0")])
def test_broken_sizes_fail_before_the_block(sky130, change, message):
    data = copy.deepcopy(sky130)
    change(data)
    with pytest.raises(sizes.SizesError, match=message):
        Block("sky130", sizes.check(data, "sky130"), "typical", ROOT, CACHE)


@pytest.mark.parametrize("change", [missing_n3, garbled_width])
def test_broken_sizes_give_the_block_no_solution(sky130, change):
    data = copy.deepcopy(sky130)
    change(data)
    with pytest.raises((KeyError, TypeError, ValueError, LoopError)):
        Block("sky130", data, "typical", ROOT, {}).solve(predict.GAIN_CURRENT, 1.275)


# margins

@pytest.mark.parametrize("row, figure, expected", [
    ("bw", 4.99, -0.01), ("bw", 5.01, 0.01),
    ("compliance", 1.01, -0.01), ("compliance", 0.99, 0.01),
    ("gain", 9.69, -0.01), ("gain", 9.71, 0.01), ("gain", 10.29, 0.01), ("gain", 10.31, -0.01),
])
def test_margin_either_side_of_a_limit(row, figure, expected):
    found = engine.margins({"typical": {row: figure}}, ROWS)
    assert found == {(row, "typical"): pytest.approx(expected, abs=1e-9)}


@pytest.mark.parametrize("figures, expected", [
    ({"5e-08": -39.99, "5e-06": -45.0}, -0.01),
    ({"5e-06": -45.0, "5e-08": -39.99}, -0.01),
    ({"5e-08": -40.01, "5e-06": -52.0}, 0.01),
    ({"5e-06": -52.0, "5e-08": -40.01}, 0.01),
])
def test_thd_margin_takes_the_worst_current(figures, expected):
    assert engine.margins({"slow_hot": {"thd": figures}}, ROWS)[("thd", "slow_hot")] == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("ratio, expected", [(9.69, -0.01), (9.71, 0.01), (10.29, 0.01), (10.31, -0.01)])
def test_rout_window_margin(ratio, expected):
    found = engine.margins({"typical": {"rout_window": ratio}}, ROWS)
    assert found[("rout_window", "typical")] == pytest.approx(expected, abs=1e-9)


# shortfalls against our targets

@pytest.mark.parametrize("order", [("typical", "slow_hot"), ("slow_hot", "typical")])
def test_shortfall_takes_the_worst_corner_against_its_target(order):
    # bw sits 0.1 MHz short of its 0.5 MHz target at slow_hot, gain 0.2 past its 0.1 target at typical
    figures = {"typical": {"gain": 10.0, "bw": 6.0}, "slow_hot": {"gain": 10.0, "bw": 5.4}}
    found = engine.shortfalls({corner: figures[corner] for corner in order}, ROWS)
    assert found == {"gain": pytest.approx(2.0, abs=1e-9), "bw": pytest.approx(-0.2, abs=1e-9)}


@pytest.mark.parametrize("row, figure, expected", [
    ("bw", 5.5, 0.0), ("bw", 5.49, -0.02), ("bw", 5.51, 0.02),
    ("gain", 10.2, 0.0), ("gain", 10.21, -0.1), ("gain", 9.79, -0.1), ("gain", 9.81, 0.1),
    ("compliance", 0.5, 0.0), ("compliance", 0.51, -0.02), ("compliance", 0.49, 0.02),
    ("compliance_low", 0.71, -0.2), ("compliance_low", 0.69, 0.2),
    ("rout", 9.99, -0.01 / 9), ("rout", 10.01, 0.01 / 9),
    ("rout_window", 10.27, 0.0), ("rout_window", 10.28, -1 / 3), ("rout_window", 9.72, -1 / 3),
])
def test_shortfall_either_side_of_its_target(row, figure, expected):
    assert engine.shortfalls({"typical": {row: figure}}, ROWS) == {row: pytest.approx(expected, abs=1e-9)}


@pytest.mark.parametrize("row, figure, expected", [
    ("gain_1u", 10.2, 0.0), ("gain_1u", 10.21, -0.1), ("gain_10u", 9.79, -0.1), ("gain_10u", 9.81, 0.1),
    ("peaking", 0.5, 0.0), ("peaking", 0.51, -0.02), ("peaking", 0.49, 0.02),
    ("overshoot", 5.0, 0.0), ("overshoot", 5.1, -0.02), ("overshoot", 4.9, 0.02),
])
def test_shortfall_of_our_own_rows(row, figure, expected):
    assert engine.shortfalls({"typical": {row: figure}}, ROWS) == {row: pytest.approx(expected, abs=1e-9)}


@pytest.mark.parametrize("kit_name, figure, expected", [
    ("sky130", 4.0, 0.0), ("sky130", 4.02, -0.01), ("sky130", 3.98, 0.01),
    ("sg13g2", 4.5, 0.0), ("sg13g2", 4.53, -0.02), ("sg13g2", 4.47, 0.02),
])
def test_gain_mc_target_of_each_kit(kit_name, figure, expected):
    found = engine.shortfalls({"fast_cold": {"gain_mc": figure}}, ROWS, kit_name)
    assert found == {"gain_mc": pytest.approx(expected, abs=1e-9)}


def test_nokit_takes_the_common_targets():
    assert engine.targets("nokit") == engine.MARGINS


@pytest.mark.parametrize("figures, expected", [
    ({"5e-08": -40.99, "5e-06": -45.0}, -0.01), ({"5e-06": -45.0, "5e-08": -40.99}, -0.01),
    ({"5e-08": -41.01, "5e-06": -52.0}, 0.01), ({"5e-06": -52.0, "5e-08": -41.01}, 0.01),
])
def test_thd_shortfall_takes_the_worst_current(figures, expected):
    assert engine.shortfalls({"slow_hot": {"thd": figures}}, ROWS) == {"thd": pytest.approx(expected, abs=1e-9)}


def test_stretch_rows_have_no_shortfall():
    figures = {"typical": {"iq": 5.0, "noise": 20.0, "gain": 10.0}}
    assert set(engine.margins(figures, ROWS)) == {("iq", "typical"), ("noise", "typical"), ("gain", "typical")}
    assert set(engine.shortfalls(figures, ROWS)) == {"gain"}


# choice among the candidates of a group

def candidate(name, area, **short):
    return {"data": name, "short": short, "area": area}


def chosen_name(scored):
    chosen, _, _ = engine.choose(scored)
    return chosen["data"]


@pytest.mark.parametrize("reverse", [False, True])
def test_candidate_just_missing_a_row_loses_to_a_larger_one_just_meeting_it(reverse):
    scored = [candidate("meets", 100.0, bw=0.0, gain=1.0), candidate("misses", 50.0, bw=-1e-3, gain=1.0)]
    chosen, passing, unreachable = engine.choose(scored[::-1] if reverse else scored)
    assert chosen["data"] == "meets"
    assert [entry["data"] for entry in passing] == ["meets"]
    assert unreachable == set()


@pytest.mark.parametrize("reverse", [False, True])
def test_smallest_of_the_passing_candidates_wins(reverse):
    scored = [candidate("large", 120.0, bw=0.8, gain=2.0), candidate("small", 80.0, bw=0.01, gain=0.3),
              candidate("tiny", 40.0, bw=0.5, gain=-0.4)]
    chosen, passing, _ = engine.choose(scored[::-1] if reverse else scored)
    assert chosen["data"] == "small"
    assert sorted(entry["data"] for entry in passing) == ["large", "small"]


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("first, second, best", [
    ({"bw": 0.5, "gain": -0.2}, {"bw": -0.3, "gain": 0.4}, "first"),
    ({"bw": -0.3, "gain": 0.4}, {"bw": 0.5, "gain": -0.2}, "second"),
    ({"bw": -0.2, "gain": 0.5}, {"bw": 0.4, "gain": -0.3}, "first"),
])
def test_with_none_passing_the_least_worst_shortfall_wins(reverse, first, second, best):
    # every row is met by one of the two, so both rows are within reach and neither candidate passes
    scored = [candidate("first", 10.0, **first), candidate("second", 500.0, **second)]
    chosen, passing, unreachable = engine.choose(scored[::-1] if reverse else scored)
    assert chosen["data"] == best
    assert passing == [] and unreachable == set()
    assert chosen["worst"] == pytest.approx(max(min(first.values()), min(second.values())), abs=1e-12)


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("nearest, chosen", [(-0.59, "smaller"), (-0.61, "best_thd")])
def test_row_none_meets_keeps_the_best_on_it_among_the_passing(reverse, nearest, chosen):
    # thd is missed by all; among the passing ones those within 0.1 of the best thd stay, smallest first
    scored = [candidate("best_thd", 100.0, thd=-0.5, gain=0.2), candidate("smaller", 80.0, thd=nearest, gain=0.3),
              candidate("smallest", 50.0, thd=-1.0, gain=0.5), candidate("failing", 10.0, thd=-0.2, gain=-0.1)]
    found, passing, unreachable = engine.choose(scored[::-1] if reverse else scored)
    assert unreachable == {"thd"}
    assert found["data"] == chosen
    kept = {"best_thd", "smaller"} if nearest > -0.6 else {"best_thd"}
    assert {entry["data"] for entry in passing} == kept


@pytest.mark.parametrize("reverse", [False, True])
def test_unreachable_row_does_not_stop_a_candidate_passing(reverse):
    scored = [candidate("met", 90.0, thd=-0.4, gain=0.0), candidate("missed", 30.0, thd=-0.3, gain=-0.01)]
    found, passing, unreachable = engine.choose(scored[::-1] if reverse else scored)
    assert unreachable == {"thd"}
    assert found["data"] == "met"
    assert [entry["data"] for entry in passing] == ["met"]


def test_candidates_that_fail_to_solve_are_passed_over():
    scored = [{"data": "unsolved", "short": None, "area": 1.0}, candidate("solved", 200.0, bw=-0.5, gain=-1.0)]
    assert chosen_name(scored) == "solved"
    assert chosen_name(scored[::-1]) == "solved"


def test_every_candidate_failing_to_solve_raises():
    scored = [{"data": name, "short": None, "area": area} for name, area in (("a", 10.0), ("b", 20.0))]
    with pytest.raises(EngineError, match="every candidate of the group falls outside the tables or the loop"):
        engine.choose(scored)
    with pytest.raises(EngineError):
        engine.choose([])
