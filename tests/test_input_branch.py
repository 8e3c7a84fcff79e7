"""The regulated input branch: the engine's rows for it, its predictions by hand, and the crossing corners."""

import copy
import csv
import dataclasses
import functools
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from ginpix import engine, kits, operating, predict, sizes, tables
from ginpix.dcloop import G4_STEP, Block, LoopError
from ginpix.devices import WidthCorrection
from ginpix.tables import TableError

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = "/opt/pdk"
CASES = ROOT / "tests" / "cases"
ROWS = engine.limits(ROOT / "signoff" / "rccm_sky130.limits.toml")
CROSSING = ("ss_cold", "ff_hot")

# devices and tables read once for the whole module
CACHE = {}


def case(name):
    path = CASES / f"{name}_sizes_sky130.json"
    return sizes.check(sizes.read(path), "sky130", str(path))


# the first cut with the input branch, whose cascodes P4 and P7 run in triode at 5 uA
@pytest.fixture(scope="module")
def layout():
    return Block("sky130", case("layout"), "typical", ROOT, CACHE)


# N3, N6 and the bias cascodes made for the input branch, which then regulates from below 0.2 uA up
@pytest.fixture(scope="module")
def regulated():
    return Block("sky130", case("regulated"), "typical", ROOT, CACHE)


def vout(block):
    return predict.vout_mid(block.kit)


# engine rows of the window

@pytest.mark.parametrize("point", ["ss_cold_low_vdd", "typical"])
@pytest.mark.parametrize("row", ["y_window", "pull_up"])
@pytest.mark.parametrize("figure, expected", [(0.001, 0.001), (-0.001, -0.001), (0.0, 0.0)])
def test_window_row_margin_either_side_of_zero(point, row, figure, expected):
    found = engine.margins({point: {row: figure}}, ROWS)
    assert found == {(row, point): pytest.approx(expected, abs=1e-12)}


@pytest.mark.parametrize("ratio, expected", [(9.69, -0.01), (9.71, 0.01), (10.29, 0.01), (10.31, -0.01)])
def test_rout_window_margin_at_a_window_point(ratio, expected):
    found = engine.margins({"ff_hot_low_vdd": {"rout_window": ratio}}, ROWS)
    assert found == {("rout_window", "ff_hot_low_vdd"): pytest.approx(expected, abs=1e-9)}


@pytest.mark.parametrize("row, figure, expected", [
    ("y_window", 0.0303, 0.01), ("y_window", 0.0297, -0.01),
    ("pull_up", 0.0202, 0.01), ("pull_up", 0.0198, -0.01),
])
def test_window_row_shortfall_either_side_of_its_target(row, figure, expected):
    found = engine.shortfalls({"ss_cold_low_vdd": {row: figure}}, ROWS)
    assert found == {row: pytest.approx(expected, abs=1e-9)}


@pytest.mark.parametrize("row", ["y_window", "pull_up"])
@pytest.mark.parametrize("order", [("ss_cold_low_vdd", "ff_hot_low_vdd"), ("ff_hot_low_vdd", "ss_cold_low_vdd")])
def test_least_window_point_sets_the_shortfall(row, order):
    # ff_hot at 90 % VDD sits 10 mV inside the limit, ss_cold 50 mV
    figures = {"ss_cold_low_vdd": {row: 0.05}, "ff_hot_low_vdd": {row: 0.01}}
    ordered = {point: figures[point] for point in order}
    target = engine.MARGINS[row]
    assert engine.shortfalls(ordered, ROWS) == {row: pytest.approx((0.01 - target) / target, abs=1e-9)}
    assert engine.margins(ordered, ROWS) == {(row, "ss_cold_low_vdd"): pytest.approx(0.05, abs=1e-12),
                                             (row, "ff_hot_low_vdd"): pytest.approx(0.01, abs=1e-12)}


@pytest.mark.parametrize("order", [("typical", "slow_hot"), ("slow_hot", "typical")])
def test_one_window_point_outside_fails_whichever_comes_first(order):
    points = {"typical": {"y_window": 0.2}, "slow_hot": {"y_window": -0.001}}
    found = engine.shortfalls({name: points[name] for name in order}, ROWS)
    assert found["y_window"] == pytest.approx((-0.001 - 0.03) / 0.03, abs=1e-9)


@pytest.mark.parametrize("low, high", [(0.05, -0.002), (-0.002, 0.05), (0.004, 0.003), (0.003, 0.004)])
def test_window_rows_take_the_nearer_edge(low, high):
    found = engine.window_rows({"margin_low": low, "margin_high": high, "margin_pull_up": 0.07})
    assert found == {"y_window": min(low, high), "pull_up": 0.07}


@pytest.mark.parametrize("missing", ["margin_low", "margin_high", "margin_pull_up"])
def test_window_without_a_margin_fails(missing):
    window = {"margin_low": 0.1, "margin_high": 0.1, "margin_pull_up": 0.1}
    del window[missing]
    with pytest.raises(KeyError, match=missing):
        engine.window_rows(window)


def is_refused_or_missed(action, row):
    """True when a figure is refused, or when it is held as a miss of its row."""
    try:
        found = action()
    except (engine.EngineError, ValueError, TypeError):
        return True
    return not found[row] >= 0


# A figure that is not a number must never read as met. NaN compares false both ways, so min() of a
# margin and NaN keeps whichever came first.
@pytest.mark.parametrize("window", [
    {"margin_low": float("nan"), "margin_high": 0.1, "margin_pull_up": 0.1},
    {"margin_low": 0.1, "margin_high": float("nan"), "margin_pull_up": 0.1},
])
def test_window_with_a_margin_that_is_not_a_number_is_not_met(window):
    assert is_refused_or_missed(
        lambda: engine.shortfalls({"ff_hot_low_vdd": engine.window_rows(window)}, ROWS), "y_window")


@pytest.mark.parametrize("row", sorted(engine.OWN_ROWS))
@pytest.mark.parametrize("figure", [float("nan"), "0.1", None])
def test_own_row_figure_that_is_not_a_number_is_not_met(row, figure):
    assert is_refused_or_missed(lambda: engine.shortfalls({"ss_cold_low_vdd": {row: figure}}, ROWS), row)


# engine helpers of the input branch

def test_matched_draws_the_copies_as_their_partners(regulated):
    data = copy.deepcopy(regulated.data)
    data["devices"]["N3"].update(w_um=6.0, l_um=2.0)
    data["devices"]["P4"].update(w_um=1.0)
    with pytest.raises(sizes.SizesError, match="N6 must be drawn exactly as N3"):
        sizes.check(copy.deepcopy(data), "sky130")

    data = engine.matched(data)
    sizes.check(data, "sky130")
    assert data["devices"]["N6"] == data["devices"]["N3"]
    assert data["devices"]["P7"] == data["devices"]["P4"]

    # each copy is a dict of its own
    data["devices"]["N6"]["w_um"] = 1.0
    assert data["devices"]["N3"]["w_um"] == 6.0


@pytest.mark.parametrize("option", [(20.0, 2), (10.0, 1)])
def test_with_standing_sets_p5_alone(regulated, option):
    before = copy.deepcopy(regulated.data)
    data = engine.with_standing(regulated.data, option)
    assert (data["devices"]["P5"]["l_um"], data["devices"]["P5"]["series"]) == option
    assert regulated.data == before
    assert {name: size for name, size in data["devices"].items() if name != "P5"} == \
        {name: size for name, size in before["devices"].items() if name != "P5"}


@pytest.mark.parametrize("option", [20.0, (20.0,), None])
def test_with_standing_of_a_garbled_option_fails(regulated, option):
    with pytest.raises((TypeError, ValueError)):
        engine.with_standing(regulated.data, option)


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_standing_options_give_the_most_current_first(kit_name):
    # P5 passes a current about inverse to its total channel length, so that length rises along the options
    options = engine.STANDING_OPTIONS[kit_name]
    totals = [length * series for length, series in options]
    assert all(shorter < longer for shorter, longer in zip(totals, totals[1:]))
    assert all(length >= sizes.MIN_LENGTH_UM[kit_name] and series >= 1 for length, series in options)


def test_with_regulator_centres_the_threshold_in_its_band(regulated):
    data = engine.with_regulator(regulated.data, 1.0, CACHE, ROOT)
    assert data["devices"]["N6"] == data["devices"]["N3"]
    assert data["devices"]["N3"]["l_um"] == 1.0

    # V(Y) as far above the regulating level at the band's middle at one point as below it at another,
    # within a bisection step, and the threshold inside its band at every window point
    targets = engine.y_targets("sky130", data, ROOT, CACHE)
    levels = engine.regulated_y("sky130", data, ROOT, CACHE)
    offsets = [levels[point] - target for point, target in targets.items()]
    assert max(offsets) + min(offsets) == pytest.approx(0, abs=0.01)
    low, high = predict.THRESHOLD_BAND
    for point in predict.WINDOW_POINTS:
        threshold = predict.regulation_threshold(predict.window_block("sky130", data, point, ROOT, CACHE))
        assert low < threshold < high, f"{point}: {threshold:.3g} A"


# the pull-up's ceiling

def stack_saturated(block, gate):
    """P4 at a V_SD of at least 2 I / gm read in saturation (V_SD of 0.3 V), and the stack passing at
    least PULL_UP_SHARE of the current it gives into a drain at mid-supply."""
    gates, currents, middles = block.pull_up()
    index = int(round(gate / G4_STEP))
    assert gates[index] == pytest.approx(gate, abs=1e-9)
    middle = middles[index]
    vsg, vsd, vsb = middle - block.bias()["v_ibias"], middle - gate, block.vdd - middle
    p4 = block["P4"]
    saturated = 2 * p4.current(vsg, 0.3, vsb) / p4.small_signal(vsg, 0.3, vsb)["gm"]
    middle_current = float(np.interp(block.vdd / 2, gates, currents))
    return vsd >= saturated and currents[index] >= predict.PULL_UP_SHARE * middle_current


@pytest.mark.parametrize("name", ["layout", "regulated"])
def test_ceiling_lies_between_ibias_and_vdd(name, layout, regulated):
    block = {"layout": layout, "regulated": regulated}[name]
    ceiling = predict.pull_up_ceiling(block)
    assert block.bias()["v_ibias"] < ceiling < block.vdd


@pytest.mark.parametrize("name", ["layout", "regulated"])
def test_cascode_saturated_at_the_ceiling_and_not_one_step_above(name, layout, regulated):
    block = {"layout": layout, "regulated": regulated}[name]
    ceiling = predict.pull_up_ceiling(block)
    assert ceiling + G4_STEP < block.vdd
    assert stack_saturated(block, ceiling)
    assert not stack_saturated(block, ceiling + G4_STEP)

    # and below it all the way down, so the search found the one edge
    assert all(stack_saturated(block, gate) for gate in np.arange(0.0, ceiling, 0.1))


def test_ceiling_follows_vdd(layout):
    # the whole bias stack hangs from VDD at fixed currents, so at 90 % VDD the ceiling falls by 0.18 V
    lowered = Block("sky130", layout.data, "typical", ROOT, CACHE, vdd=0.9 * layout.vdd)
    drop = predict.pull_up_ceiling(layout) - predict.pull_up_ceiling(lowered)
    assert drop == pytest.approx(0.1 * layout.vdd, abs=0.01)


def test_ceiling_of_a_garbled_supply_fails(layout):
    with pytest.raises(LoopError, match="the reference stack"):
        predict.pull_up_ceiling(Block("sky130", layout.data, "typical", ROOT, {}, vdd=float("nan")))


# the drop across N5

V_Y = 0.7


@pytest.mark.parametrize("currents", [(0.5e-6, 2e-6), (2e-6, 0.5e-6)])
def test_n5_drop_rises_with_the_current(layout, currents):
    ceiling = predict.pull_up_ceiling(layout)
    drops = {current: predict.n5_drop(layout, current, ceiling, V_Y) for current in currents}
    assert drops[max(currents)] > drops[min(currents)] > 0

    # N5 at each drop passes its current
    for current, drop in drops.items():
        assert layout["N5"].current(ceiling - V_Y, drop, V_Y) == pytest.approx(current, rel=1e-4)


@pytest.mark.parametrize("gates", [(1.46, 1.49), (1.49, 1.46)])
def test_n5_drop_rises_as_its_gate_falls(layout, gates):
    drops = {gate: predict.n5_drop(layout, 1e-6, gate, V_Y) for gate in gates}
    assert drops[min(gates)] > drops[max(gates)]


def test_n5_drop_either_side_of_the_largest_current(layout):
    ceiling = predict.pull_up_ceiling(layout)
    largest = layout["N5"].current(ceiling - V_Y, layout.vdd - V_Y, V_Y)
    assert predict.n5_drop(layout, 0.999 * largest, ceiling, V_Y) < layout.vdd - V_Y
    with pytest.raises(LoopError, match="N5 can't pass"):
        predict.n5_drop(layout, 1.001 * largest, ceiling, V_Y)
    with pytest.raises(LoopError, match="N5 can't pass"):
        predict.n5_drop(layout, 1e-3, ceiling, V_Y)


@pytest.mark.parametrize("current, gate, source", [
    (float("nan"), 1.49, V_Y), (-1e-6, 1.49, V_Y), (1e-6, float("nan"), V_Y), (1e-6, 1.49, float("nan")),
])
def test_n5_drop_of_a_garbled_bias_fails(layout, current, gate, source):
    with pytest.raises(ValueError):
        predict.n5_drop(layout, current, gate, source)


# V(Y) and its window

def test_window_of_the_layout_case(layout):
    window = predict.window(layout)
    assert 0 < window["low"] < window["high"] < layout.vdd

    # The layout case holds Y near V_GS3 of its 0.5/5 um N3, about 0.73 V, above V_GS1 at 1 uA (0.63 V),
    # so 1 uA is not regulated and the window is missed from above.
    assert window["v_y"] > window["high"]
    assert window["margin_high"] < 0 < window["margin_low"]

    # the edges by hand: V_GS1 at 1 uA is N1's gate in the loop at 1 uA, less the drop of N5 at the ceiling
    one = layout.solve(predict.ROUT_CURRENT, vout(layout))
    assert window["vgs1_low"] == pytest.approx(one.v_iin, abs=0.005)
    assert window["high"] == pytest.approx(window["vgs1_low"] - window["n5_drop"], abs=1e-9)
    assert window["margin_high"] == pytest.approx(window["high"] - window["v_y"], abs=1e-9)
    top = layout.solve(predict.TOP_CURRENT, vout(layout))
    assert window["margin_low"] == pytest.approx(min(top.v_y, top.v_x) - window["low"], abs=1e-9)


def test_window_of_the_regulated_case(regulated):
    window = predict.window(regulated)
    assert 0 < window["low"] < window["v_y"] < window["high"] < regulated.vdd
    assert window["margin_low"] > 0 and window["margin_high"] > 0 and window["margin_pull_up"] > 0


def shifted(block, changes):
    """The block with its solution at the top current changed, to set the order of the nodes it compares."""
    solve = block.solve

    def fake(iin, vout, paper=False):
        solution = solve(iin, vout, paper)
        return dataclasses.replace(solution, **changes) if iin == predict.TOP_CURRENT else solution

    trial = copy.copy(block)
    trial.solve = fake
    return trial


def saturated_figure(device, vgs, vds):
    """2 I / gm with both read at V_DS of at least 0.3 V, where the unit is saturated."""
    vds = max(vds, 0.3)
    return 2 * device.current(vgs, vds) / device.small_signal(vgs, vds)["gm"]


@pytest.mark.parametrize("v_y, v_x", [(0.60, 0.55), (0.55, 0.60), (0.02, 0.5), (0.5, 0.02)])
def test_window_takes_the_lower_of_y_and_x(regulated, v_y, v_x):
    # a device in triode still reads its saturated figure, and the lower drain sets the margin
    window = predict.window(shifted(regulated, {"v_y": v_y, "v_x": v_x}))
    top = regulated.solve(predict.TOP_CURRENT, vout(regulated))
    low = max(saturated_figure(regulated["N1"], top.v_iin, v_y), saturated_figure(regulated["N2"], top.v_iin, v_x))
    assert window["low"] == pytest.approx(low, rel=1e-9)
    assert window["margin_low"] == pytest.approx(min(v_y, v_x) - low, rel=1e-9)
    if min(v_y, v_x) < 0.1:
        assert window["margin_low"] < -0.2


@pytest.mark.parametrize("v_g4, v_g5", [(1.3, 1.5), (1.5, 1.3)])
def test_window_takes_the_higher_of_g4_and_g5(regulated, v_g4, v_g5):
    window = predict.window(shifted(regulated, {"v_g4": v_g4, "v_g5": v_g5}))
    assert window["margin_pull_up"] == pytest.approx(predict.pull_up_ceiling(regulated) - 1.5, abs=1e-12)


@pytest.mark.parametrize("step", [-0.001, 0.001])
@pytest.mark.parametrize("node", ["v_g4", "v_g5"])
def test_pull_up_margin_either_side_of_the_ceiling(regulated, step, node):
    ceiling = predict.pull_up_ceiling(regulated)
    other = "v_g5" if node == "v_g4" else "v_g4"
    window = predict.window(shifted(regulated, {node: ceiling + step, other: ceiling - 0.2}))
    assert window["margin_pull_up"] == pytest.approx(-step, abs=1e-9)


def test_window_points_and_their_supply():
    assert predict.WINDOW_POINTS == {
        "typical": ("typical", 1.0), "slow_hot": ("slow_hot", 1.0), "fast_cold": ("fast_cold", 1.0),
        "ss_cold_low_vdd": ("ss_cold", 0.9), "ff_hot_low_vdd": ("ff_hot", 0.9)}
    block = predict.window_block("sky130", case("layout"), "ff_hot_low_vdd", ROOT, CACHE)
    assert (block.corner, block.vdd) == ("ff_hot", pytest.approx(1.62, abs=1e-12))


@pytest.mark.parametrize("point", ["ss_cold", "nocorner_low_vdd", ""])
def test_unknown_window_point_fails(point):
    with pytest.raises(KeyError):
        predict.window_block("sky130", case("layout"), point, ROOT, CACHE)


# where the input stops regulating

def test_threshold_of_the_regulated_case(regulated):
    ceiling = predict.pull_up_ceiling(regulated)
    threshold = predict.regulation_threshold(regulated)
    assert predict.THRESHOLD_RANGE[0] < threshold < predict.ROUT_CURRENT
    assert regulated.input_branch(threshold).v_g5 == pytest.approx(ceiling, abs=0.003)

    # G5 passes the ceiling just below it, and the branch regulates under it just above and at 1 uA
    assert regulated.input_branch(threshold / 1.02).v_g5 > ceiling
    assert regulated.input_branch(threshold * 1.02).v_g5 < ceiling
    assert regulated.input_branch(predict.ROUT_CURRENT).v_g5 < ceiling


def test_threshold_of_the_layout_case(layout):
    # G5 stays above the 1.49 V ceiling of the 0.5/2 um cascodes up to the top current, so no current regulates
    ceiling = predict.pull_up_ceiling(layout)
    assert layout.input_branch(predict.TOP_CURRENT).v_g5 > ceiling
    assert predict.regulation_threshold(layout) == math.inf


# gain over the input range against the paper's diode input

def test_input_range_of_the_regulated_case(regulated):
    found = predict.input_range(regulated)
    currents = [f"{current:g}" for current in predict.RANGE_CURRENTS]
    assert list(found["ours"]) == list(found["paper"]) == currents
    assert list(found["y_minus_x_mv"]) == [f"{current:g}" for current in predict.OFFSET_CURRENTS]

    # With Y held at X the gain is 10 (1 + I_P5 / I_IN) at every current.
    for current in predict.RANGE_CURRENTS:
        standing = regulated.solve(current, vout(regulated)).i_s
        assert found["ours"][f"{current:g}"] == pytest.approx(10 * (1 + standing / current), rel=1e-3)
    assert all(abs(offset) < 3 for offset in found["y_minus_x_mv"].values())

    # The diode runs N1 at V_GS1, above V(X) from 0.5 uA up, so eq. 1 puts the paper's gain under ours by
    # (1 + lambda V_X) / (1 + lambda V_GS1), and it falls as I_IN raises V_GS1.
    ours = regulated.solve(1e-6, vout(regulated))
    paper = regulated.solve(1e-6, vout(regulated), paper=True)
    lam = regulated.small_signal(ours)["N1"]["gds"] / ours.i_n1
    eq1 = (1 + lam * ours.v_x) / (1 + lam * paper.v_iin)
    assert paper.v_iin > ours.v_x
    assert found["paper"]["1e-06"] < found["ours"]["1e-06"]
    assert 1 - found["paper"]["1e-06"] / found["ours"]["1e-06"] == pytest.approx(1 - eq1, rel=0.2)
    falling = [found["paper"][current] / found["ours"][current] for current in currents]
    assert all(higher > lower for higher, lower in zip(falling, falling[1:]))


def test_input_range_of_the_layout_case(layout):
    found = predict.input_range(layout)

    # At 1 uA G5 is near VDD and Y follows IIN, so the input is the paper's diode and the two agree.
    one = layout.input_branch(1e-6)
    assert one.v_iin - one.v_y < 0.005
    assert found["paper"]["1e-06"] == pytest.approx(found["ours"]["1e-06"], rel=5e-4)

    # At 10 uA V_GS1 is above V(X) and the branch regulates, so the diode's gain is the lower.
    ten = layout.solve(10e-6, vout(layout))
    assert ten.v_iin > ten.v_x
    assert found["paper"]["1e-05"] < found["ours"]["1e-05"]
    paper = [found["paper"][f"{current:g}"] for current in predict.RANGE_CURRENTS]
    assert all(higher > lower for higher, lower in zip(paper, paper[1:]))


# mismatch between Y and X by hand

def pelgrom_row(device, corner):
    with (ROOT / "tables" / "sky130" / "pelgrom.csv").open() as handle:
        lines = [line for line in handle if not line.startswith("#")]
    rows = [row for row in csv.DictReader(lines) if (row["device"], row["corner"]) == (device, corner)]
    assert len(rows) == 1
    return float(rows[0]["a_vth_mv_um"]), float(rows[0]["a_beta_pct_um"])


@pytest.mark.parametrize("name", ["layout", "regulated"])
def test_y_offset_term_of_mismatch_by_hand(name, layout, regulated):
    block = {"layout": layout, "regulated": regulated}[name]
    figure, quantities = predict.mismatch(block, ROOT)
    solution = block.solve(predict.GAIN_CURRENT, vout(block))
    small = block.small_signal(solution)
    points = block.bias_points(solution)
    devices = block.data["devices"]

    # N3 against N6 as a pair, V_th only
    a_vth, _ = pelgrom_row("nfet_01v8", "typical")
    pair = a_vth * 1e-3 / math.sqrt(devices["N3"]["w_um"] * devices["N3"]["l_um"])

    # P2 against P6 as a pair, as a share of the current, and referred to N3's gate by its gm / I_D
    a_vth_p, a_beta_p = pelgrom_row("pfet_01v8", "typical")
    bias_area = devices["P2"]["w_um"] * devices["P2"]["l_um"]
    p2_current = block["P2"].current(*points["P2"])
    n3_current = block["N3"].current(*points["N3"])
    share = math.hypot(small["P2"]["gm"] / p2_current * a_vth_p * 1e-3, a_beta_p / 100) / math.sqrt(bias_area)
    offset = math.hypot(pair, share / (small["N3"]["gm"] / n3_current))

    # an offset of Y from X moves N1's current by gds1 / I_D1 a volt
    sensitivity = small["N1"]["gds"] / (solution.iin + solution.i_s)
    assert quantities["gds_id_n1"] == pytest.approx(sensitivity, rel=0.01)
    assert quantities["y_offset_sigma_mv"] == pytest.approx(1e3 * offset, rel=0.01)
    assert quantities["y_offset_sigma_pct"] == pytest.approx(100 * sensitivity * offset, rel=0.01)

    # the two parts add in power, and the figure is the mean and three sigma
    assert quantities["sigma_pct"] == pytest.approx(
        math.hypot(quantities["mirror_sigma_pct"], quantities["y_offset_sigma_pct"]), rel=1e-9)
    assert figure == pytest.approx(abs(quantities["mean_pct"]) + 3 * quantities["sigma_pct"], rel=1e-9)


@pytest.mark.parametrize("corner", CROSSING)
def test_mismatch_at_a_crossing_corner_fails(layout, corner):
    block = Block("sky130", layout.data, corner, ROOT, CACHE)
    with pytest.raises(TableError, match=f"0 rows for nfet_01v8 at {corner}"):
        predict.mismatch(block, ROOT)


# the input branch's DC loop against ngspice

@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    data = case("regulated")
    found = {}
    for iin_ua in (1, 5):
        work = tmp_path_factory.mktemp("input_branch") / f"typical_{iin_ua}ua"
        found[iin_ua] = operating.operating_point("sky130", data, "typical", iin_ua, 1.275, work, PDK_ROOT)
    return found


@pytest.mark.parametrize("iin_ua", [1, 5])
def test_input_branch_against_ngspice(regulated, simulated, iin_ua):
    point = simulated[iin_ua]
    solution = regulated.solve(iin_ua * 1e-6, 1.275)

    # the bounds of the DC loop's own check, with G5 held like G4
    assert 1e3 * abs(solution.v_y - point["v_y"]) <= 15
    assert 1e3 * abs(solution.v_g5 - point["v_g5"]) <= 25
    assert solution.i_n6 == pytest.approx(point["i_n6"], rel=0.10)
    assert solution.gain == pytest.approx(point["i_out"] / (iin_ua * 1e-6), rel=0.005)

    # N6 copies N3 at the same current, so Y sits at X but for their drain voltages, a few mV
    assert 1e3 * abs(point["v_y"] - point["v_x"]) <= 3
    assert point["i_n6"] == pytest.approx(point["i_n3"], rel=0.02)


# tables at the crossing corners

TEMPERATURES = {corner: temp for corner, (_, temp) in kits.TABLE_CORNERS.items()}


@functools.cache
def committed_table(kit_name, device, corner):
    return tables.load(kit_name, device, corner, ROOT)


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_committed_tables_hold_the_crossing_corners(kit_name):
    kit = kits.kit(kit_name)
    for device in (kit.nmos, kit.pmos):
        for corner in CROSSING:
            path = tables.path_for(kit.name, device, corner, ROOT)
            process, temp = kits.corner(corner)
            assert f" at {corner} ({process}, {temp} C)," in path.read_text().splitlines()[1]
            table = committed_table(kit.name, device, corner)
            assert table.id_w(1.0, kit.vdd / 2, kit.vdd / 2) > 0
            correction = WidthCorrection(path.with_name("widths.csv"), device, corner)
            assert math.isfinite(correction(2.0, 1.0)[1])
            with pytest.raises(TableError, match=f"0 rows for {device} at {corner}"):
                tables.pelgrom(kit.name, device, corner, ROOT)


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
@pytest.mark.parametrize("cold, hot", [("ss_cold", "slow_hot"), ("fast_cold", "ff_hot")])
def test_crossing_tables_run_at_their_own_temperature(kit_name, cold, hot):
    # Peak gm / I_D is 1 / (n kT/q), so the same process reads T_hot / T_cold times higher cold, and
    # V_th falls as it warms. A crossing table that copied a specification corner would fail both.
    kit = kits.kit(kit_name)
    ratio = (TEMPERATURES[hot] + 273.15) / (TEMPERATURES[cold] + 273.15)
    for device in (kit.nmos, kit.pmos):
        cold_table = committed_table(kit.name, device, cold)
        hot_table = committed_table(kit.name, device, hot)
        peaks = [table.peak_gm_id(1.0, kit.vdd / 2)[0] for table in (cold_table, hot_table)]
        assert peaks[0] / peaks[1] == pytest.approx(ratio, rel=0.05)
        thresholds = [table.value("vth", 1.0, kit.vdd / 2, kit.vdd / 2) for table in (cold_table, hot_table)]
        assert thresholds[0] > thresholds[1] + 0.04


def copy_tables(root, names):
    folder = root / "tables" / "sky130"
    folder.mkdir(parents=True)
    for name in names:
        shutil.copy(ROOT / "tables" / "sky130" / name, folder / name)
    return folder


@pytest.mark.parametrize("corner", CROSSING)
def test_missing_crossing_table_fails(tmp_path, corner):
    copy_tables(tmp_path, [f"nfet_01v8_{corner}.csv", "widths.csv"])
    with pytest.raises(TableError, match=f"pfet_01v8_{corner}.csv is missing"):
        tables.load("sky130", "pfet_01v8", corner, tmp_path)
    with pytest.raises(TableError, match=f"pfet_01v8_{corner}.csv is missing"):
        Block("sky130", case("layout"), corner, tmp_path, {})


def test_garbled_crossing_table_fails(tmp_path):
    path = copy_tables(tmp_path, ["nfet_01v8_ff_hot.csv"]) / "nfet_01v8_ff_hot.csv"
    lines = path.read_text().splitlines()
    lines[10] = lines[10].replace(",", ",x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(TableError, match="nfet_01v8_ff_hot.csv"):
        tables.load("sky130", "nfet_01v8", "ff_hot", tmp_path)


@pytest.mark.parametrize("point", ["ss_cold_low_vdd", "ff_hot_low_vdd"])
def test_window_at_the_crossing_points(regulated, point):
    block = predict.window_block("sky130", regulated.data, point, ROOT, CACHE)
    window = predict.window(block)
    assert 0 < window["low"] < window["v_y"] < window["high"] < window["ceiling"] < block.vdd


# the regulation threshold's band, in decades

BAND_UA = tuple(1e6 * current for current in predict.THRESHOLD_BAND)


def test_threshold_band_lies_between_the_thd_swings():
    # the thd bench at 50 nA swings to 75 nA, at 500 nA down to 250 nA
    assert BAND_UA == pytest.approx((0.075, 0.25))


@pytest.mark.parametrize("figure, expected", [
    (0.075 * 1.01, math.log10(1.01)), (0.075 / 1.01, -math.log10(1.01)),
    (0.25 / 1.01, math.log10(1.01)), (0.25 * 1.01, -math.log10(1.01))])
def test_threshold_margin_in_decades_either_side_of_its_band(figure, expected):
    margin = engine.margins({"typical": {"threshold": figure}}, {})[("threshold", "typical")]
    assert margin == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("figure", [0.0, -0.1, float("nan"), float("inf")])
def test_threshold_that_is_no_current_is_not_met(figure):
    assert engine.margins({"typical": {"threshold": figure}}, {})[("threshold", "typical")] == -math.inf


@pytest.mark.parametrize("order", [("typical", "ff_hot_low_vdd"), ("ff_hot_low_vdd", "typical")])
def test_worst_threshold_sets_the_shortfall(order):
    figures = {order[0]: {"threshold": 0.137}, order[1]: {"threshold": 0.08}}
    expected = (math.log10(0.08 / 0.075) - engine.MARGINS["threshold"]) / engine.MARGINS["threshold"]
    assert engine.shortfalls(figures, {})["threshold"] == pytest.approx(expected)


@pytest.mark.parametrize("current", [0.1e-6, 0.2e-6])
def test_regulating_y_is_where_the_branch_just_regulates(regulated, current):
    # with Y held a little under that level the input branch regulates at the current, a little over it not
    block = regulated
    present = block.solve(predict.GAIN_CURRENT, vout(block)).v_y
    level = predict.regulating_y(block, current, present)
    ceiling = predict.pull_up_ceiling(block)
    v_iin = block["N1"].vgs_for(current + block.standing_current(level), level)
    assert level < v_iin
    for shift, regulates in ((-0.01, True), (0.01, False)):
        v_y = level + shift
        total = current + block.standing_current(v_iin)
        gate = block["N1"].vgs_for(total, v_y)
        try:
            drop = predict.n5_drop(block, total, ceiling, v_y)
        except LoopError:
            drop = math.inf
        assert (gate - v_y >= drop) == regulates


# a candidate that holds every limit of the specification comes first

@pytest.mark.parametrize("reverse", [False, True])
def test_candidate_within_every_limit_beats_one_nearer_our_own_row(reverse):
    # gain_mc at -1 share is on its limit, y_window far short; the other misses gain_mc's limit but not y_window
    within = {"data": "within", "area": 2.0, "short": {"gain_mc": -0.9, "y_window": -5.0}}
    beyond = {"data": "beyond", "area": 1.0, "short": {"gain_mc": -1.2, "y_window": 0.5}}
    scored = [within, beyond][::-1] if reverse else [within, beyond]
    assert engine.choose(scored)[0]["data"] == "within"


@pytest.mark.parametrize("reverse", [False, True])
def test_unreachable_limit_row_counts_before_an_unreachable_own_row(reverse):
    # both miss gain_mc's target and y_window; the one nearer on gain_mc wins whatever y_window says
    nearer = {"data": "nearer", "area": 2.0, "short": {"gain_mc": -0.2, "y_window": -9.0, "bw": 1.0}}
    farther = {"data": "farther", "area": 1.0, "short": {"gain_mc": -0.6, "y_window": -1.0, "bw": 1.0}}
    scored = [nearer, farther][::-1] if reverse else [nearer, farther]
    assert engine.choose(scored)[0]["data"] == "nearer"
