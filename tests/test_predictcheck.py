"""ginpix predict: the engine's predictions against the figures of a sign-off run."""

import csv
import json
import math
import re
import shutil
from pathlib import Path

import pytest

from ginpix import cli, predictcheck, runs
from ginpix.predictcheck import PredictError

CASES = Path(__file__).resolve().parent / "cases" / "predictcheck"
# synthetic run beside the engine's sizes file of the tracking-bias topology, made by make_case.py
CASE_VALUES = CASES / "sky130_values.csv"
CASE_REPORT = CASES / "sky130_report.json"
CASE_SIZES = CASES / "sky130_sizes.json"
CASE_PENDING = CASES / "sky130_pending"

FIGURES = {
    "typical": {"gain": 10.0, "gain_1u": 10.2, "gain_10u": 10.02, "gain_mc": 4.0, "bw": 6.0, "rout": 6000.0,
                "thd": {"5e-08": -42.0, "1.3e-07": -46.0, "5e-06": -72.0},
                "peaking": {"5e-08": 0.0, "1e-06": 0.8, "1.5e-05": 0.2}},
    "slow_hot": {"gain": 10.1, "gain_1u": 10.25, "gain_10u": 10.03, "gain_mc": 3.5, "bw": 5.5, "rout": 7000.0,
                 "thd": {"5e-08": -41.0, "1.3e-07": -45.0, "5e-06": -71.0},
                 "peaking": {"5e-08": 0.0, "1e-06": 0.6, "1.5e-05": 0.0}},
}
AREA = 1300.0
LABELS = {"5e-08": "50n", "1.3e-07": "130n", "1e-06": "1u", "5e-06": "5u", "1.5e-05": "15u"}
# every figure of FIGURES and the area
HELD = 25


def predictions(figures=FIGURES, area=AREA):
    """Predictions shaped as ginpix.engine.write writes them."""
    found = {}
    for corner, rows in figures.items():
        entries = {}
        for row, figure in rows.items():
            if row == "thd":
                entries[row] = {current: {"figure": value, "from": {"gm1": 2e-6}} for current, value in figure.items()}
            elif row == "peaking":
                worst = max(figure, key=figure.get)
                entries[row] = {"figure": figure[worst], "from": {"at": worst, "points_db": dict(figure)}}
            elif row == "gain_mc":
                entries[row] = {"figure": figure, "from": {"mean_pct": 0.5, "sigma_pct": (figure - 0.5) / 3}}
            else:
                entries[row] = {"figure": figure, "from": {}}
        entries["input_range"] = {"ours": {"1e-06": rows["gain_1u"], "5e-06": rows["gain"], "1e-05": rows["gain_10u"]},
                                  "paper": {"1e-06": 10.3, "5e-06": 10.0, "1e-05": 9.9},
                                  "x_minus_iin_mv": {"1e-06": 50.0, "5e-06": 20.0, "1e-05": 10.0}}
        entries["overshoot"] = {"figure": 0.2, "from": {"at": "1e-05", "linear_step_pct": {"5e-08": 0.0, "1e-05": 0.2}}}
        if area is not None:
            entries["area"] = {"figure": area, "from": {"area_um2": area}}
        found[corner] = entries
    return found


def bench_rows(figures=FIGURES, area=AREA, netlist="layout"):
    """values.csv lines that measure exactly what `figures` predicts."""
    rows = []
    for corner, entries in figures.items():
        for row, figure in entries.items():
            unit = predictcheck.UNITS[row]
            if isinstance(figure, dict):
                rows += [[row, f"{corner} iin={LABELS[current]}", value, unit, netlist]
                         for current, value in figure.items()]
            elif row == "gain_mc":
                rows += [[row, f"{corner}, 3sigma of 30 samples", value, unit, netlist] for value in (-2.0, figure)]
            else:
                rows.append([row, corner, figure, unit, netlist])
        rows.append(["overshoot", corner, 0.3, "%", netlist])
        rows.append(["startup", corner, 10.0, "", netlist])
    if area is not None:
        rows.append(["area", "the bounding box of rccm", area, "um2", netlist])
    return rows


def write_values(folder, rows, header=runs.HEADER):
    path = Path(folder) / "values.csv"
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)
    return path


def write_pending(folder, rows=()):
    path = Path(folder) / "pending"
    lines = ["# open items", "", "stretch:sky130_area       not yet met"]
    lines += [f"predict:sky130:{row}    predicted and measured figures differ" for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def changed(rows, row, where, value):
    """`rows` with the figure of `row` at `where` replaced."""
    return [[name, place, value if (name, place) == (row, where) else figure, unit, netlist]
            for name, place, figure, unit, netlist in rows]


def held(tmp_path, rows, listed=(), report=None, figures=FIGURES, area=AREA, found=None):
    found = predictions(figures, area) if found is None else found
    return predictcheck.check("sky130", found, write_values(tmp_path, rows), report, write_pending(tmp_path, listed))


def line_of(lines, label):
    found = [line for line in lines if f" {label}:" in line]
    assert len(found) == 1, lines
    return found[0]


# everything held

def test_exact_figures_pass(tmp_path):
    lines, failed = held(tmp_path, bench_rows())
    assert not failed
    assert lines[0].startswith("predictions of sky130 against the layout netlist (the R/C extraction)")
    assert lines[1] == ("not held, because the engine predicts them only from a linear model (overshoot) "
                        "or not at all (startup)")
    assert lines[-1].startswith(f"PASS predict sky130: {HELD} of {HELD} figures held, 0 missed")
    assert line_of(lines, "gain_10u slow_hot").startswith("PASS gain_10u slow_hot: predicted 10.03, measured 10.03")
    assert line_of(lines, "thd slow_hot iin=130n").startswith("PASS")
    assert line_of(lines, "peaking typical iin=1u") == ("PASS peaking typical iin=1u: predicted 0.8 dB, measured "
                                                        "0.8 dB (+0.00 dB, bound 0.5 dB)")
    assert line_of(lines, "area") == "PASS area: predicted 1300 um2, measured 1300 um2 (+0.00 %, bound 25 %)"
    assert not any(" overshoot " in line for line in lines[2:])


def test_schematic_netlist_is_named(tmp_path):
    lines, failed = held(tmp_path, bench_rows(netlist="schematic"))
    assert not failed
    assert lines[0].startswith("predictions of sky130 against the schematic netlist")


def test_only_the_unpredicted_row_is_named(tmp_path):
    rows = [row for row in bench_rows() if row[0] != "overshoot"]
    lines, failed = held(tmp_path, rows)
    assert not failed
    assert lines[1] == "not held, because the engine predicts them not at all (startup)"


def test_overshoot_is_not_held(tmp_path):
    # the bench's step swings far beyond the linear model, so even a wide gap is no miss
    lines, failed = held(tmp_path, changed(bench_rows(), "overshoot", "typical", 40.0))
    assert not failed
    assert lines[-1].startswith(f"PASS predict sky130: {HELD} of {HELD}")


# bounds either side, in both signs

@pytest.mark.parametrize("row, bound", [("gain", 2.0), ("gain_1u", 2.0), ("gain_10u", 2.0), ("bw", 25.0),
                                        ("rout", 25.0)])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("offset, missed", [(-0.01, False), (0.01, True)])
def test_either_side_of_the_bound(tmp_path, row, bound, sign, offset, missed):
    error = sign * (bound + offset)
    measured = FIGURES["typical"][row] / (1 + error / 100)
    lines, failed = held(tmp_path, changed(bench_rows(), row, "typical", measured))
    line = line_of(lines, f"{row} typical")
    assert failed is missed
    assert line.startswith("FAIL" if missed else "PASS")
    assert f"({error:+.2f} %, bound {bound:g} %)" in line
    assert lines[-1].startswith("FAIL predict sky130" if missed else "PASS predict sky130")


# THD as a ratio, at a point between 50 nA and 5 uA

@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("offset, missed", [(-0.01, False), (0.01, True)])
def test_thd_either_side_of_its_bound_as_a_ratio(tmp_path, sign, offset, missed):
    error = sign * (25.0 + offset)
    measured = FIGURES["typical"]["thd"]["1.3e-07"] - 20 * math.log10(1 + error / 100)
    lines, failed = held(tmp_path, changed(bench_rows(), "thd", "typical iin=130n", measured))
    line = line_of(lines, "thd typical iin=130n")
    assert failed is missed
    assert line.startswith("FAIL" if missed else "PASS")
    assert f"({error:+.2f} % as a ratio, bound 25 %)" in line


def test_thd_two_db_off_is_within_the_ratio(tmp_path):
    # a prediction 1.9 dB above the bench is a ratio 24.45 % high, which a share of the dB figure reads as 4.3 %
    lines, failed = held(tmp_path, changed(bench_rows(), "thd", "typical iin=50n", -42.0 - 1.9))
    assert not failed
    assert "(+24.45 % as a ratio, bound 25 %)" in line_of(lines, "thd typical iin=50n")


def test_thd_is_held_at_each_current(tmp_path):
    lines, failed = held(tmp_path, changed(bench_rows(), "thd", "slow_hot iin=5u", -65.0))
    assert failed
    assert line_of(lines, "thd slow_hot iin=5u").startswith("FAIL")
    assert line_of(lines, "thd slow_hot iin=130n").startswith("PASS")
    assert line_of(lines, "thd slow_hot iin=50n").startswith("PASS")


# peaking in dB, point by point

@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("offset, missed", [(-0.01, False), (0.01, True)])
def test_peaking_either_side_of_half_a_db(tmp_path, sign, offset, missed):
    error = sign * (0.5 + offset)
    measured = FIGURES["typical"]["peaking"]["1e-06"] - error
    lines, failed = held(tmp_path, changed(bench_rows(), "peaking", "typical iin=1u", measured))
    line = line_of(lines, "peaking typical iin=1u")
    assert failed is missed
    assert line.startswith("FAIL" if missed else "PASS")
    assert f"({error:+.2f} dB, bound 0.5 dB)" in line
    assert line_of(lines, "peaking typical iin=50n").startswith("PASS")


@pytest.mark.parametrize("measured, missed", [(0.49, False), (0.51, True)])
def test_peaking_where_none_is_predicted(tmp_path, measured, missed):
    # a share of 0 dB is no bound, so the rise is held in dB
    lines, failed = held(tmp_path, changed(bench_rows(), "peaking", "slow_hot iin=50n", measured))
    assert failed is missed
    assert f"predicted 0 dB, measured {measured:g} dB ({-measured:+.2f} dB, bound 0.5 dB)" \
        in line_of(lines, "peaking slow_hot iin=50n")


@pytest.mark.parametrize("points", [{"5e-08": 0.3, "1e-06": 0.8}, {"5e-08": 0.8, "1e-06": 0.3}])
def test_peaking_figure_is_the_worst_point(tmp_path, points):
    figures = {corner: {**rows, "peaking": points} for corner, rows in FIGURES.items()}
    rows = bench_rows(figures)
    lines, failed = held(tmp_path, rows, figures=figures)
    assert not failed
    found = predictions(figures)
    found["slow_hot"]["peaking"]["figure"] = 0.3
    with pytest.raises(PredictError, match=r"peaking at slow_hot: figure 0.3 dB is not the worst of its points "
                                           r"\(0.8 dB\)"):
        held(tmp_path, rows, found=found)


def test_peaking_without_its_points_fails(tmp_path):
    found = predictions()
    del found["typical"]["peaking"]["from"]["points_db"]
    with pytest.raises(PredictError, match="peaking at typical: no points_db under 'from'"):
        held(tmp_path, bench_rows(), found=found)


@pytest.mark.parametrize("row, where", [("thd", "typical iin=130n"), ("peaking", "slow_hot iin=15u")])
def test_missing_point_fails(tmp_path, row, where):
    lines, failed = held(tmp_path, [line for line in bench_rows() if line[:2] != [row, where]])
    assert failed
    assert "no figure in" in line_of(lines, f"{row} {where}")


# gain_mc: the larger edge in size

@pytest.mark.parametrize("edges", [(-4.0, 2.0), (2.0, -4.0), (-2.0, 4.0), (4.0, -2.0)])
def test_gain_mc_holds_the_larger_edge(tmp_path, edges):
    rows = [row for row in bench_rows() if row[:2] != ["gain_mc", "typical, 3sigma of 30 samples"]]
    rows += [["gain_mc", "typical, 3sigma of 30 samples", edge, "%", "layout"] for edge in edges]
    lines, failed = held(tmp_path, rows)
    line = line_of(lines, "gain_mc typical")
    assert not failed
    assert "measured 4 %" in line and "(+0.00 %" in line
    assert f"as the larger of {min(edges):+.5g} and {max(edges):+.5g}" in line


def test_gain_mc_needs_both_edges(tmp_path):
    rows = [row for row in bench_rows() if row[:3] != ["gain_mc", "typical, 3sigma of 30 samples", -2.0]]
    with pytest.raises(PredictError, match="gain_mc typical has 1 lines, expected the two edges"):
        held(tmp_path, rows)


# the sizes file

@pytest.mark.parametrize("row, current", [("gain_1u", None), ("gain_10u", None), ("thd", "1.3e-07"),
                                          ("peaking", "1.5e-05")])
def test_row_missing_at_one_corner_fails(tmp_path, row, current):
    found = predictions()
    entry = found["slow_hot"]
    if row == "peaking":
        del entry[row]["from"]["points_db"][current]
    elif current:
        del entry[row][current]
    else:
        del entry[row]
    with pytest.raises(PredictError, match="is predicted at typical but not at slow_hot"):
        held(tmp_path, bench_rows(), found=found)


@pytest.mark.parametrize("entry, words", [
    ({"from": {"v_x": 0.6}}, "gain at typical: holds neither a figure nor a figure at each input current"),
    ({"figure": "ten"}, "gain at typical: figure is 'ten', expected a number"),
    ({"figure": float("nan")}, "gain at typical: figure is nan, expected a number"),
    (10.0, "gain at typical: expected an object holding a figure, found 10.0"),
])
def test_garbled_prediction_fails(tmp_path, entry, words):
    found = predictions()
    found["typical"]["gain"] = entry
    with pytest.raises(PredictError, match=re.escape(words)):
        held(tmp_path, bench_rows(), found=found)


def test_garbled_thd_current_fails(tmp_path):
    found = predictions()
    found["typical"]["thd"]["fifty"] = {"figure": -40.0}
    with pytest.raises(PredictError, match="'fifty' is not an input current"):
        held(tmp_path, bench_rows(), found=found)


def test_no_predictions_fail(tmp_path):
    with pytest.raises(PredictError, match="no predictions"):
        held(tmp_path, bench_rows(), found={})


# what the bench does not give

@pytest.mark.parametrize("row, where, label", [("rout", "slow_hot", "rout slow_hot"),
                                               ("thd", "typical iin=5u", "thd typical iin=5u")])
def test_missing_figure_fails(tmp_path, row, where, label):
    rows = [line for line in bench_rows() if line[:2] != [row, where]]
    lines, failed = held(tmp_path, rows)
    assert failed
    assert line_of(lines, label).startswith("FAIL") and "no figure in" in line_of(lines, label)
    assert "1 not measured" in lines[-1]


def test_missing_figure_fails_even_when_listed(tmp_path):
    rows = [line for line in bench_rows() if line[:2] != ["rout", "slow_hot"]]
    lines, failed = held(tmp_path, rows, listed=["rout"])
    assert failed
    assert not any("must be removed" in line for line in lines)


def test_missing_corner_fails(tmp_path):
    rows = [line for line in bench_rows() if not line[1].startswith("slow_hot")]
    lines, failed = held(tmp_path, rows)
    assert failed
    assert "12 not measured" in lines[-1]


def test_unpredicted_corner_is_named(tmp_path):
    rows = bench_rows() + [["bw", "ss_cold", 5.0, "MHz", "layout"]]
    lines, failed = held(tmp_path, rows)
    assert not failed
    assert "not held, because the engine predicts no figure there: bw ss_cold" in lines


# area

def test_area_from_the_report(tmp_path):
    report = tmp_path / "report.json"
    report.write_text('{"figures": {"rccm.area_um2": 1350.0}}')
    lines, failed = held(tmp_path, bench_rows(area=None), report=report)
    assert not failed
    assert f"measured 1350 um2 (rccm.area_um2 of {report})" in line_of(lines, "area")


@pytest.mark.parametrize("report_text, words", [(None, "no report given"),
                                                ('{"figures": {}}', "no rccm.area_um2 in")])
def test_area_without_a_measurement_fails(tmp_path, report_text, words):
    report = None
    if report_text is not None:
        report = tmp_path / "report.json"
        report.write_text(report_text)
    lines, failed = held(tmp_path, bench_rows(area=None), report=report)
    assert failed
    assert line_of(lines, "area").startswith("FAIL") and words in line_of(lines, "area")
    assert not lines[-1].startswith("PASS")


@pytest.mark.parametrize("listed, fails", [(("area",), False), ((), True)])
def test_area_of_a_schematic_run_must_be_listed(tmp_path, listed, fails):
    # a run of the schematic has no layout, so its area is open until it is listed
    lines, failed = held(tmp_path, bench_rows(area=None, netlist="schematic"), listed=listed)
    assert failed is fails
    line = line_of(lines, "area")
    assert line.startswith("FAIL" if fails else "NOT MEASURED (listed)")
    assert "the run holds the schematic, which has no layout" in line
    assert f"1 not measured ({0 if fails else 1} of them listed)" in lines[-1]


def test_area_of_a_layout_run_is_never_excused(tmp_path):
    lines, failed = held(tmp_path, bench_rows(area=None), listed=("area",))
    assert failed
    assert line_of(lines, "area").startswith("FAIL")


def test_area_of_another_run_is_refused(tmp_path):
    report = tmp_path / "report.json"
    report.write_text('{"figures": {"rccm.area_um2": 1400.0}}')
    with pytest.raises(PredictError, match="not of the same run"):
        held(tmp_path, bench_rows(), report=report)


def test_area_must_agree_between_corners(tmp_path):
    data = predictions()
    data["slow_hot"]["area"]["figure"] = 1301.0
    with pytest.raises(PredictError, match="area is a figure of the whole block"):
        predictcheck.check("sky130", data, write_values(tmp_path, bench_rows()), None, write_pending(tmp_path))


# garbled and mixed files

@pytest.mark.parametrize("header, rows, words", [
    (["row", "where", "value", "unit"], [["gain", "typical", "10", ""]], "unexpected header"),
    (runs.HEADER, [["gain", "typical", "ten", "", "layout"]], "'ten' is not a number"),
    (runs.HEADER, [["gain", "typical", "10", "layout"]], "expected 5 fields, found 4"),
])
def test_garbled_values_fail(tmp_path, header, rows, words):
    with pytest.raises(runs.RunError, match=words):
        predictcheck.check("sky130", predictions(), write_values(tmp_path, rows, header), None,
                           write_pending(tmp_path))


def test_missing_values_fail(tmp_path):
    with pytest.raises(runs.RunError, match="is missing"):
        predictcheck.check("sky130", predictions(), tmp_path / "values.csv", None, write_pending(tmp_path))


def test_mixed_netlists_fail(tmp_path):
    rows = bench_rows()
    rows[3][4] = "schematic"
    with pytest.raises(PredictError, match="mixes figures of the layout netlist .* and of the schematic"):
        held(tmp_path, rows)


def test_unknown_netlist_fails(tmp_path):
    with pytest.raises(PredictError, match="unknown netlist 'extracted'"):
        held(tmp_path, bench_rows(netlist="extracted"))


def test_other_unit_fails(tmp_path):
    rows = [[row, where, value, "kOhm" if row == "rout" else unit, netlist]
            for row, where, value, unit, netlist in bench_rows()]
    with pytest.raises(PredictError, match="rout is in 'kOhm', the engine predicts it in 'MOhm'"):
        held(tmp_path, rows)


def test_repeated_figure_fails(tmp_path):
    with pytest.raises(PredictError, match="bw typical appears 2 times"):
        held(tmp_path, bench_rows() + [["bw", "typical", 6.0, "MHz", "layout"]])


# misses and signoff/pending

def far_rout(tmp_path):
    return changed(bench_rows(), "rout", "slow_hot", 4000.0)


def test_unlisted_miss_fails(tmp_path):
    lines, failed = held(tmp_path, far_rout(tmp_path))
    assert failed
    assert line_of(lines, "rout slow_hot").startswith("FAIL rout slow_hot: predicted 7000 MOhm, measured 4000 MOhm")
    assert "1 missed in 1 rows (1 of them not listed)" in lines[-1]


def test_listed_miss_passes(tmp_path):
    lines, failed = held(tmp_path, far_rout(tmp_path), listed=["rout"])
    assert not failed
    assert line_of(lines, "rout slow_hot").startswith("MISS (listed) rout slow_hot")
    assert line_of(lines, "rout typical").startswith("PASS")
    assert lines[-1].startswith(f"PASS predict sky130: {HELD - 1} of {HELD} figures held, 1 missed in 1 rows (0 of them not")


def test_listed_row_without_a_miss_fails(tmp_path):
    lines, failed = held(tmp_path, far_rout(tmp_path), listed=["rout", "bw"])
    assert failed
    assert "FAIL predict:sky130:bw is listed on" in "\n".join(lines)
    assert any(line.endswith("but nothing under it misses, so the row must be removed") for line in lines)
    assert "1 listed rows with no miss" in lines[-1]


def test_listed_row_of_no_prediction_is_noted(tmp_path):
    lines, failed = held(tmp_path, bench_rows(), listed=["startup"])
    assert not failed
    assert any(line.startswith("note: predict:sky130:startup is listed") for line in lines)


def test_missing_pending_fails(tmp_path):
    with pytest.raises(PredictError, match="is missing"):
        predictcheck.check("sky130", predictions(), write_values(tmp_path, bench_rows()), None, tmp_path / "none")


# the command on the case of make_case.py

def case_root(tmp_path):
    (tmp_path / "sizes").mkdir()
    shutil.copy(CASE_SIZES, tmp_path / "sizes" / "sky130.json")
    return tmp_path


def predict(root, pending, values=CASE_VALUES, report=CASE_REPORT):
    arguments = ["predict", "--kit", "sky130", "--values", str(values), "--pending", str(pending), "--root", str(root)]
    return cli.main(arguments + (["--report", str(report)] if report else []))


def test_case_with_the_rows_it_needs(tmp_path, capsys):
    assert predict(case_root(tmp_path), CASE_PENDING) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("predictions of sky130 against the layout netlist (the R/C extraction)")
    assert lines[1] == ("not held, because the engine predicts them only from a linear model (overshoot) "
                        "or not at all (startup)")
    assert line_of(lines, "gain_10u fast_cold") == ("PASS gain_10u fast_cold: predicted 9.9718, measured 9.9648 "
                                                    "(+0.07 %, bound 2 %)")
    assert line_of(lines, "rout slow_hot") == ("MISS (listed) rout slow_hot: predicted 49600 MOhm, "
                                               "measured 32632 MOhm (+52.00 %, bound 25 %)")
    assert line_of(lines, "thd slow_hot iin=50n") == ("PASS thd slow_hot iin=50n: predicted -41.231 dB, measured "
                                                      "-39.231 dB (-20.57 % as a ratio, bound 25 %)")
    assert line_of(lines, "peaking slow_hot iin=50n") == ("PASS peaking slow_hot iin=50n: predicted 0 dB, "
                                                          "measured 0.3 dB (-0.30 dB, bound 0.5 dB)")
    assert "measured 2.9611 % as the larger of -2.9486 and +2.9611" in line_of(lines, "gain_mc typical")
    assert line_of(lines, "area").startswith("PASS area: predicted 1214.5 um2, measured 1305 um2")
    assert lines[-1] == ("PASS predict sky130: 91 of 94 figures held, 3 missed in 2 rows (0 of them not listed), "
                         "0 not measured (0 of them listed), 0 listed rows with no miss")


def test_case_fails_on_a_stale_list(tmp_path, capsys):
    pending = write_pending(tmp_path, ["gain", "rout", "compliance"])
    assert predict(case_root(tmp_path), pending) == 1
    lines = capsys.readouterr().out.splitlines()
    assert any(line.startswith("FAIL predict:sky130:gain is listed") for line in lines)
    assert lines[-1].startswith("FAIL predict sky130:")


def test_case_fails_on_an_unlisted_miss(tmp_path, capsys):
    pending = write_pending(tmp_path, ["rout"])
    assert predict(case_root(tmp_path), pending) == 1
    lines = capsys.readouterr().out.splitlines()
    assert line_of(lines, "compliance fast_cold").startswith("FAIL")
    assert "(1 of them not listed)" in lines[-1]


def test_case_fails_without_a_thd_point(tmp_path, capsys):
    text = [line for line in CASE_VALUES.read_text().splitlines() if not line.startswith("thd,fast_cold iin=130n,")]
    values = tmp_path / "short.csv"
    values.write_text("\n".join(text) + "\n")
    assert predict(case_root(tmp_path), CASE_PENDING, values=values) == 1
    lines = capsys.readouterr().out.splitlines()
    assert line_of(lines, "thd fast_cold iin=130n").startswith("FAIL thd fast_cold iin=130n: predicted -48.288 dB")
    assert "1 not measured" in lines[-1]


def test_command_reports_a_garbled_file_without_a_traceback(tmp_path, capsys):
    values = write_values(tmp_path, [["gain", "typical", "ten", "", "layout"]])
    assert predict(case_root(tmp_path), CASE_PENDING, values=values) == 2
    captured = capsys.readouterr()
    assert captured.err.strip() == f"ginpix: {values}:2: 'ten' is not a number"
    assert "Traceback" not in captured.err


def test_command_reports_a_mixed_file(tmp_path, capsys):
    text = CASE_VALUES.read_text().splitlines()
    text[5] = text[5].replace(",layout", ",schematic")
    values = tmp_path / "mixed.csv"
    values.write_text("\n".join(text) + "\n")
    assert predict(case_root(tmp_path), CASE_PENDING, values=values) == 2
    assert "mixes figures of the layout netlist (first on line 2) and of the schematic (first on line 6)" \
        in capsys.readouterr().err


def test_command_refuses_a_sizes_file_of_the_old_topology(tmp_path, capsys):
    root = case_root(tmp_path)
    path = root / "sizes" / "sky130.json"
    data = json.loads(path.read_text())
    data["devices"]["N5"] = dict(data["devices"]["N4"])
    path.write_text(json.dumps(data))
    assert predict(root, CASE_PENDING) == 2
    assert "holds N5 of the regulated input branch" in capsys.readouterr().err
