"""The engine's DC loop and small-signal model held against ngspice operating points and AC runs of the same sizes."""

import copy
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from ginpix import kits, operating, predict, relations, sizes
from ginpix.dcloop import Block

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = "/opt/pdk"
# devices and tables read once for the whole module
CACHE = {}
KITS = ("sky130", "sg13g2")
CORNERS = tuple(kits.CORNERS)
# ngspice runs at once, one thread each
JOBS = 3


def held(error, bound, key, misses, where):
    """None when the case holds as listed, or the line that says why not.

    A case that misses its bound is listed in misses and on signoff/pending, and a listed case that comes
    back within its bound fails too, so that both lists stay true."""
    if key in misses:
        if abs(error) <= bound:
            return f"listed miss now within its bound, so drop it here and on signoff/pending: {where}"
        return None
    return None if abs(error) <= bound else where


# DC loop against an ngspice operating point, at every corner and input current

LOOP_CURRENTS_UA = (0.05, 1.0, 5.0, 10.0, 15.0)
# node voltages in mV, currents and gain in percent of ngspice
BOUNDS = {"v_iin": 10, "v_x": 15, "v_g4": 25, "v_e": 15, "x_minus_iin": 10, "i_n3": 10, "i_n8": 10, "i_s": 25,
          "gain": 0.3}
VOLTAGES = {"v_iin", "v_x", "v_g4", "v_e", "x_minus_iin"}
# the paper's fixed bias has no tracking mirror
PAPER_BOUNDS = {f"paper_{name}": bound for name, bound in BOUNDS.items() if name not in ("v_e", "i_n8")}
# (kit, corner, I_IN in uA, figure): the loop minus ngspice, each on signoff/pending as
# tests:engine:dc_loop:KIT:CORNER:CURRENT:FIGURE
LOOP_MISSES = {
    ("sky130", "fast_cold", 0.05, "gain"): "-0.61 %, from P5's current 2.4 % low, a third of I_N1 here",
    ("sg13g2", "typical", 0.05, "gain"): "+0.58 %, from P5's current 4.1 % high",
    ("sg13g2", "slow_hot", 0.05, "gain"): "+1.08 %, from P5's current 2.5 % high and V(X) - V(IIN)",
    ("sky130", "fast_cold", 0.05, "paper_gain"): "-0.60 %",
    ("sky130", "typical", 15.0, "paper_gain"): "-0.31 %, N2 far under V(IIN)",
    ("sky130", "slow_hot", 10.0, "paper_gain"): "-0.47 %",
    ("sky130", "slow_hot", 15.0, "paper_gain"): "-1.08 %",
    ("sg13g2", "typical", 0.05, "paper_gain"): "+0.59 %",
    ("sg13g2", "slow_hot", 0.05, "paper_gain"): "+1.09 %",
    ("sg13g2", "slow_hot", 5.0, "paper_gain"): "-0.48 %",
    ("sg13g2", "slow_hot", 10.0, "paper_gain"): "-1.17 %",
    ("sg13g2", "slow_hot", 15.0, "paper_gain"): "-1.39 %",
}


def loop_against_ngspice(kit_name, data, corner, current_ua, work, paper=False):
    """{figure: loop minus ngspice}, voltages in mV and the rest in percent of ngspice."""
    vout = predict.vout_mid(kits.kit(kit_name))
    solution = Block(kit_name, data, corner, ROOT, CACHE).solve(current_ua * 1e-6, vout, paper=paper)
    point = operating.operating_point(kit_name, data, corner, current_ua, vout, work, PDK_ROOT, paper=paper)
    simulated = {"v_iin": point["v_iin"], "v_x": point["v_x"], "v_g4": point["v_g4"],
                 "x_minus_iin": point["v_x"] - point["v_iin"], "i_n3": point["i_n3"], "i_s": point["i_p5"],
                 "gain": point["i_out"] / (current_ua * 1e-6)}
    loop = {"v_iin": solution.v_iin, "v_x": solution.v_x, "v_g4": solution.v_g4,
            "x_minus_iin": solution.v_x - solution.v_iin, "i_n3": solution.i_n3, "i_s": solution.i_s,
            "gain": solution.gain}
    if not paper:
        simulated.update(v_e=point["v_e"], i_n8=point["i_n8"])
        loop.update(v_e=solution.v_e, i_n8=solution.i_n8)
    errors = {name: 1e3 * (loop[name] - simulated[name]) if name in VOLTAGES
              else 100 * (loop[name] / simulated[name] - 1) for name in loop}
    return {f"paper_{name}": error for name, error in errors.items()} if paper else errors


@pytest.fixture(scope="module")
def loop_errors(tmp_path_factory):
    found = {}
    work = tmp_path_factory.mktemp("loop")

    def errors(kit_name, corner, paper):
        """Every current of one kit, corner and bias, run JOBS at a time on the first call."""
        key = (kit_name, corner, paper)
        if key not in found:
            data = sizes.load(kit_name, ROOT)
            # the tables are read once here, so that the threads share them
            Block(kit_name, data, corner, ROOT, CACHE).bias()

            def one(current_ua):
                folder = work / f"{kit_name}_{corner}_{'paper' if paper else 'tracking'}_{current_ua:g}"
                return loop_against_ngspice(kit_name, data, corner, current_ua, folder, paper)

            with ThreadPoolExecutor(JOBS) as pool:
                found[key] = dict(zip(LOOP_CURRENTS_UA, pool.map(one, LOOP_CURRENTS_UA)))
        return found[key]
    return errors


def loop_problems(errors, bounds, kit_name, corner, current_ua):
    problems = []
    for name, bound in bounds.items():
        error = errors[name]
        where = f"{kit_name} {corner} {current_ua:g} uA {name}: loop minus ngspice {error:+.3g}, bound {bound}"
        problem = held(error, bound, (kit_name, corner, current_ua, name), LOOP_MISSES, where)
        if problem:
            problems.append(problem)
    return problems


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("current_ua", LOOP_CURRENTS_UA)
def test_dc_loop_against_ngspice(loop_errors, kit_name, corner, current_ua):
    errors = loop_errors(kit_name, corner, False)[current_ua]
    problems = loop_problems(errors, BOUNDS, kit_name, corner, current_ua)
    assert not problems, "\n".join(problems)


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("current_ua", LOOP_CURRENTS_UA)
def test_paper_bias_against_ngspice(loop_errors, kit_name, corner, current_ua):
    # ginpix.operating's paper=True and the loop's must be the same circuit, k = 0 with P11 left out
    errors = loop_errors(kit_name, corner, True)[current_ua]
    problems = loop_problems(errors, PAPER_BOUNDS, kit_name, corner, current_ua)
    assert not problems, "\n".join(problems)


def test_listed_misses_name_cases_that_run():
    figures = set(BOUNDS) | set(PAPER_BOUNDS)
    for kit_name, corner, current_ua, name in LOOP_MISSES:
        assert kit_name in KITS and corner in CORNERS and current_ua in LOOP_CURRENTS_UA and name in figures


@pytest.mark.parametrize("error, bound, listed, expected", [
    (10.01, 10, False, "where"), (-10.01, 10, False, "where"), (9.99, 10, False, None), (-9.99, 10, False, None),
    (10.01, 10, True, None), (-10.01, 10, True, None), (9.99, 10, True, "listed miss now within its bound"),
    (-9.99, 10, True, "listed miss now within its bound"),
])
def test_held_just_each_side_of_a_bound(error, bound, listed, expected):
    misses = {("key",): "listed"} if listed else {}
    found = held(error, bound, ("key",), misses, "where")
    assert found == expected if expected is None else found.startswith(expected)


@pytest.mark.parametrize("corner", CORNERS)
def test_narrow_sg13g2_n3_against_ngspice(tmp_path, corner):
    """N3 at the kit's least width, where the narrow-width effect moves its V_th most and the width
    correction of the tables carries the loop. The loop must follow ngspice there too."""
    data = copy.deepcopy(sizes.load("sg13g2", ROOT))
    data["devices"]["N3"].update(w_um=sizes.MIN_WIDTH_UM["sg13g2"], fingers=1)
    errors = loop_against_ngspice("sg13g2", sizes.check(data, "sg13g2"), corner, 5.0, tmp_path / "narrow")
    for name in ("v_x", "v_g4", "x_minus_iin", "gain"):
        assert abs(errors[name]) <= BOUNDS[name], f"{corner} {name}: loop minus ngspice {errors[name]:+.3g}"


# small-signal model against AC runs

AC_SWEEP = (1e3, 1e10, 20)
BW_CURRENT = predict.GAIN_CURRENT
BW_BOUND_PCT = 10
PEAKING_BOUND_DB = 0.5
# (kit, design, corner, figure), each on signoff/pending as tests:engine:ac:KIT:DESIGN:CORNER:FIGURE
AC_MISSES = {}


def unit_variant(data):
    """A mirror unit 1.2 times as wide and 0.5 um shorter, with N3 and N8 following it."""
    data = copy.deepcopy(data)
    devices = data["devices"]
    width, length = round(devices["N1"]["w_um"] * 1.2, 3), devices["N1"]["l_um"] - 0.5
    scale = width / devices["N1"]["w_um"]
    for name in ("N1", "N2"):
        devices[name].update(w_um=width, l_um=length)
    devices["N8"].update(w_um=round(width * data["k"] / devices["N8"]["units"], 4), l_um=length)
    devices["N3"].update(w_um=round(devices["N3"]["w_um"] * scale, 4), l_um=length)
    return data


def tracking_variant(data):
    """k doubled, with N3 twice as wide."""
    data = copy.deepcopy(data)
    devices = data["devices"]
    data["k"] = 2 * data["k"]
    devices["N8"].update(w_um=round(devices["N1"]["w_um"] * devices["N1"]["units"] * data["k"]
                                    / devices["N8"]["units"], 4))
    devices["N3"].update(w_um=round(devices["N3"]["w_um"] * 2, 4))
    return data


DESIGNS = {"committed": lambda data: data, "unit": unit_variant, "tracking": tracking_variant}


def design(kit_name, name):
    return sizes.check(DESIGNS[name](sizes.load(kit_name, ROOT)), kit_name, f"{kit_name} {name}")


@pytest.fixture(scope="module")
def responses(tmp_path_factory):
    found = {}
    work = tmp_path_factory.mktemp("ac")

    def runs(kit_name, name, corner):
        """{I_IN: (model, ngspice point)} at every peaking current, run JOBS at a time on the first call."""
        key = (kit_name, name, corner)
        if key not in found:
            data = design(kit_name, name)
            block = Block(kit_name, data, corner, ROOT, CACHE)
            vout = predict.vout_mid(block.kit)
            models = {current: predict.parameters(block, block.solve(current, vout))[1]
                      for current in predict.PEAKING_CURRENTS}

            def one(current):
                folder = work / f"{kit_name}_{name}_{corner}_{current:g}"
                return operating.operating_point(kit_name, data, corner, current * 1e6, vout, folder, PDK_ROOT,
                                                 ac_sweep=AC_SWEEP)

            with ThreadPoolExecutor(JOBS) as pool:
                points = dict(zip(predict.PEAKING_CURRENTS, pool.map(one, predict.PEAKING_CURRENTS)))
            found[key] = {current: (models[current], points[current]) for current in predict.PEAKING_CURRENTS}
        return found[key]
    return runs


def relative_pct(found, expected):
    return 100 * (found / expected - 1)


def ac_bandwidth(point):
    return operating.bandwidth_hz(*point["ac"])


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("name", DESIGNS)
@pytest.mark.parametrize("corner", CORNERS)
def test_bandwidth_against_ac(responses, kit_name, name, corner):
    values, point = responses(kit_name, name, corner)[BW_CURRENT]
    error = relative_pct(predict.bandwidth(values), ac_bandwidth(point))
    where = f"{kit_name} {name} {corner} bw: model minus ngspice {error:+.2f} %, bound {BW_BOUND_PCT} %"
    problem = held(error, BW_BOUND_PCT, (kit_name, name, corner, "bw"), AC_MISSES, where)
    assert problem is None, problem


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("name", DESIGNS)
@pytest.mark.parametrize("corner", CORNERS)
def test_peaking_against_ac(responses, kit_name, name, corner):
    # each current, and the row's figure, the worst of them
    runs = responses(kit_name, name, corner)
    model = {current: relations.peaking_db(predict.model(values)) for current, (values, _) in runs.items()}
    simulated = {current: operating.peaking_db(*point["ac"]) for current, (_, point) in runs.items()}
    problems = []
    for current in runs:
        error = model[current] - simulated[current]
        where = (f"{kit_name} {name} {corner} {current:g} A peaking: model {model[current]:.2f} dB, ngspice "
                 f"{simulated[current]:.2f} dB, bound {PEAKING_BOUND_DB} dB")
        problems.append(held(error, PEAKING_BOUND_DB, (kit_name, name, corner, f"peaking_{current:g}"), AC_MISSES,
                             where))
    error = max(model.values()) - max(simulated.values())
    problems.append(held(error, PEAKING_BOUND_DB, (kit_name, name, corner, "peaking"), AC_MISSES,
                         f"{kit_name} {name} {corner} peaking, worst current: model minus ngspice {error:+.2f} dB"))
    problems = [problem for problem in problems if problem]
    assert not problems, "\n".join(problems)


# The input pole by hand, gm1 / (2 pi C_in) from the run's own devices, holds the AC run's f-3dB to the
# model's bound: the tracking and output loops sit well above it at 5 uA.
@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("name", DESIGNS)
@pytest.mark.parametrize("corner", CORNERS)
def test_bandwidth_against_the_input_pole(responses, kit_name, name, corner):
    _, point = responses(kit_name, name, corner)[BW_CURRENT]
    error = relative_pct(ac_bandwidth(point), operating.input_pole_hz(point))
    where = f"{kit_name} {name} {corner} bw: ngspice against gm1 / (2 pi C_in) {error:+.2f} %, bound {BW_BOUND_PCT} %"
    problem = held(error, BW_BOUND_PCT, (kit_name, name, corner, "input_pole"), AC_MISSES, where)
    assert problem is None, problem


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_input_pole_bound_catches_a_factor_of_two(responses, kit_name, factor):
    _, point = responses(kit_name, "committed", "typical")[BW_CURRENT]
    bandwidth, pole = ac_bandwidth(point), operating.input_pole_hz(point)
    assert abs(relative_pct(bandwidth, pole)) <= BW_BOUND_PCT
    assert abs(relative_pct(bandwidth, factor * pole)) > BW_BOUND_PCT
    assert abs(relative_pct(factor * bandwidth, pole)) > BW_BOUND_PCT
