import csv
import importlib.util
import json
import shutil
from pathlib import Path

import pytest
import yaml

from ginpix import cace, cacecheck

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("typical", "slow_hot", "fast_cold")


# datasheet and templates

@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_datasheet_limits_come_from_the_locked_rows(kit):
    rows, _ = cace.limits(ROOT, kit)
    data = cace.datasheet(kit, ROOT)
    spec = data["parameters"]["gain"]["spec"]["gain"]
    assert spec["minimum"]["value"] == rows["gain"]["min"]
    assert spec["maximum"]["value"] == rows["gain"]["max"]
    assert data["parameters"]["compliance"]["spec"]["vout_low_v"]["maximum"]["value"] == rows["compliance_low"]["max"]
    assert data["parameters"]["gain_mc"]["spec"]["gain_mc_low"]["minimum"]["value"] == rows["gain_mc"]["min"]
    assert data["parameters"]["peaking"]["conditions"]["iin"]["enumerate"] == rows["peaking"]["at"]["iin"]
    assert data["parameters"]["thd"]["conditions"]["iin"]["enumerate"] == list(cace.THD_POINTS)
    assert data["parameters"]["gain_mc"]["conditions"]["seed"]["enumerate"] == list(range(1, 31))


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_committed_datasheet_is_the_rendered_one(kit):
    committed = (ROOT / "cace" / kit / "rccm.yaml").read_text()
    assert committed == cace.HEADER.format(kit=kit) + yaml.safe_dump(
        cace.datasheet(kit, ROOT), sort_keys=False, width=110, default_flow_style=None)


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_gain_mc_names_its_input_current(kit):
    about = cace.datasheet(kit, ROOT)["parameters"]["gain_mc"]["description"]
    assert "at I_IN = 5 uA DC" in about
    assert "grows as the input current falls below 5 uA" in about
    assert "grows" not in cace.datasheet(kit, ROOT)["parameters"]["gain"]["description"]


def test_every_row_has_one_parameter():
    members = [row for rows in cace.PARAMETERS.values() for row in rows]
    assert sorted(members) == sorted(cace.ROWS)
    assert cace.parameter_of("gain_10u") == "range"


def test_stretch_rows_are_printed_and_never_failed():
    data = cace.datasheet("sky130", ROOT)
    assert data["parameters"]["noise"]["spec"]["out_na"]["maximum"] == {"value": 10, "fail": False}
    assert "fail" not in data["parameters"]["gain"]["spec"]["gain"]["maximum"]


def copy_root(tmp_path):
    for folder in ("signoff", "sizes", "xschem/benches"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    return tmp_path


def test_missing_row_fails(tmp_path):
    root = copy_root(tmp_path)
    path = root / "signoff" / "rccm_sky130.limits.toml"
    path.write_text(path.read_text().replace('name = "gain_10u"', 'name = "gain_12u"'))
    with pytest.raises(cace.CaceError, match="gain_10u"):
        cace.datasheet("sky130", root)


def test_garbled_limits_fail(tmp_path):
    root = copy_root(tmp_path)
    (root / "signoff" / "rccm_sky130.limits.toml").write_text("[[spec]\nname =")
    with pytest.raises(cace.CaceError, match="not valid TOML"):
        cace.datasheet("sky130", root)


def test_bench_that_prints_no_figure_fails(tmp_path):
    root = copy_root(tmp_path)
    path = root / "xschem" / "benches" / "rout.sch"
    path.write_text(path.read_text().replace("print rout_mohm", "print iout_ua"))
    with pytest.raises(cace.CaceError, match="prints no rout_mohm"):
        cace.datasheet("sky130", root)


def test_unknown_kit_fails():
    assert cace.main(["--kit", "nokit", "--root", str(ROOT), "--out", "/nonexistent"]) == 1


def test_template_keeps_every_printed_figure(tmp_path):
    text = cace.template(ROOT / "xschem" / "benches" / "dc.sch", "dc", "sky130")
    lines = text.splitlines()
    assert lines.index("set cace_gain = $&gain") == lines.index("print gain gain_err_pct") + 1
    echo = next(line for line in lines if line.startswith("echo "))
    assert echo.split()[1:5] == ["$cace_gain", "$cace_gain_err_pct", "$cace_iq_ua", "$cace_dark_na"]
    assert lines.index(echo) == lines.index(".endc") - 1
    assert ".param iin=CACE\\{iin\\}" not in text
    assert ".include CACE\\{DUT_path\\}" in text
    assert "CACE\\{root\\}/build/cace/sky130/corners/CACE\\{corner\\}.spice" in text


def test_template_of_a_swept_bench_sets_its_input():
    text = cace.template(ROOT / "xschem" / "benches" / "thd.sch", "thd", "sg13g2")
    assert ".param iin=CACE\\{iin\\}" in text
    # the condition comes after the bench's own default, and the last .param wins
    assert text.index(".param iin=CACE") > text.index(".param iin=50n")


def test_template_without_control_end_fails(tmp_path):
    bench = tmp_path / "dc.sch"
    bench.write_text((ROOT / "xschem" / "benches" / "dc.sch").read_text().replace(".endc", ".end"))
    with pytest.raises(cace.CaceError, match="no .endc"):
        cace.template(bench, "dc", "sky130")


def test_corner_files(tmp_path):
    out = cace.build("sg13g2", ROOT, tmp_path, "/opt/pdk")
    text = (out / "corners" / "slow_hot_mismatch.spice").read_text()
    assert "mos_ss_mismatch" in text and ".temp 85" in text and ".param vdd=1.2" in text
    assert "mismatch" not in (out / "corners" / "fast_cold.spice").read_text().split("\n", 1)[1]
    assert sorted(path.name for path in (out / "templates").iterdir()) == sorted(
        path.name for path in (ROOT / "xschem" / "benches").glob("*.sch"))


# CACE's scripts

def script(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "cace" / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_mismatch_script_against_hand_figures():
    # mean 2.5, sample sigma sqrt(5/3) = 1.29099
    found = script("mismatch").postprocess({"gain_err_pct": [1.0, 2.0, 3.0, 4.0]}, {})
    assert found["gain_mc_low"][0] == pytest.approx(2.5 - 3 * 1.290994, abs=1e-5)
    assert found["gain_mc_high"][0] == pytest.approx(2.5 + 3 * 1.290994, abs=1e-5)


def test_mismatch_script_needs_two_seeds():
    with pytest.raises(ValueError, match="no sigma"):
        script("mismatch").postprocess({"gain_err_pct": [1.0]}, {})


def test_step_script_reads_the_run_folder(tmp_path):
    times = [i * 1e-6 for i in range(100)]
    iin = [10e-6 if 20 <= i < 60 else 50e-9 for i in range(100)]
    iout = [10 * value for value in iin]
    iout[21] = 10 * 10e-6 * 1.02
    lines = ["time iin_a iout_a"] + [f"{t:.6e} {a:.6e} {b:.6e}" for t, a, b in zip(times, iin, iout)]
    (tmp_path / "step.txt").write_text("\n".join(lines) + "\n")
    found = script("step").postprocess({}, {"simpath": str(tmp_path)})
    assert found["overshoot_rise_pct"][0] == pytest.approx(100 * 0.02 * 100e-6 / (100e-6 - 0.5e-6), rel=1e-3)


# the check against the sign-off

FIGURES = {"gain": 10.0, "bw": 6.0, "rout": 20000.0, "compliance": 0.005, "compliance_low": 0.5, "iq": 0.4,
           "noise": 40.0, "gain_1u": 10.15, "gain_10u": 9.97, "overshoot": 0.03, "startup": 10.0}
FIGURE_NAMES = {"gain": "gain", "bw": "bw_mhz", "rout": "rout_mohm", "compliance": "err_pct",
                "compliance_low": "vout_low_v", "iq": "iq_ua", "noise": "out_na", "gain_1u": "gain_1u",
                "gain_10u": "gain_10u", "overshoot": "overshoot_pct", "startup": "gain_startup"}


def write_summary(run, parameter, header, lines):
    folder = run / "parameters" / parameter
    folder.mkdir(parents=True, exist_ok=True)
    with (folder / "simulation_summary.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(lines)


def make_runs(tmp_path, changes=None, drop=()):
    """A CACE run and sign-off values that agree everywhere but for the changes {(row, corner): factor}."""
    changes = changes or {}
    run = tmp_path / "runs" / "RUN_2026-12-23_00-00-00"
    values = [["row", "where", "value", "unit", "netlist"]]
    by_parameter = {}
    for row, figure in FIGURES.items():
        for corner in CORNERS:
            values.append([row, corner, repr(figure), "", "schematic"])
            found = figure * changes.get((row, corner), 1.0)
            by_parameter.setdefault(cace.parameter_of(row), {}).setdefault(corner, {})[FIGURE_NAMES[row]] = found
    for parameter, corners in by_parameter.items():
        if parameter in drop:
            continue
        names = sorted({name for figures in corners.values() for name in figures})
        write_summary(run, parameter, ["run", "corner"] + names,
                      [[f"run_{i}", corner] + [repr(corners[corner][name]) for name in names]
                       for i, corner in enumerate(CORNERS)])
    thd, peaking = [], []
    for corner in CORNERS:
        for i, point in enumerate(cace.THD_POINTS):
            values.append(["thd", f"{corner} iin={point}", "-50.0", "dB", "schematic"])
            thd.append([f"run_{len(thd)}", corner, point, repr(-50.0 * changes.get(("thd", corner), 1.0))])
        for point in ("50n", "5u"):
            values.append(["peaking", f"{corner} iin={point}", "0", "dB", "schematic"])
            peaking.append([f"run_{len(peaking)}", corner, point, repr(0.0 + changes.get(("peaking", corner), 0.0))])
        values.append(["gain_mc", f"{corner}, 3sigma of 30 samples", "-3.5", "%", "schematic"])
        values.append(["gain_mc", f"{corner}, 3sigma of 30 samples", "3.4", "%", "schematic"])
    if "thd" not in drop:
        write_summary(run, "thd", ["run", "corner", "iin", "thd_db"], thd)
    write_summary(run, "peaking", ["run", "corner", "iin", "peaking_db"], peaking)
    write_summary(run, "gain_mc", ["run", "corner", "gain", "gain_mc_low", "gain_mc_high"],
                  [[f"run_{i}", f"{corner}_mismatch", "[10.0, 10.1, …]",
                    repr(-3.5 * changes.get(("gain_mc", corner), 1.0)), "3.4"] for i, corner in enumerate(CORNERS)])
    path = tmp_path / "values.csv"
    with path.open("w", newline="") as handle:
        csv.writer(handle).writerows(values)
    return tmp_path / "runs", path


def run_check(tmp_path, pending="", **kwargs):
    runs, values = make_runs(tmp_path, **kwargs)
    (tmp_path / "pending").write_text(pending)
    return cacecheck.main(["--kit", "sky130", "--root", str(ROOT), "--pending", str(tmp_path / "pending"),
                           "--run", f"schematic={runs},{values}", "--report", str(tmp_path / "report.json")])


def test_all_held(tmp_path, capsys):
    assert run_check(tmp_path) == 0
    out = capsys.readouterr().out
    assert "PASS cace sky130: 14 of 14 rows held" in out
    report = json.loads((tmp_path / "report.json").read_text())
    assert {entry["row"] for entry in report["rows"]} == set(cace.ROWS)
    assert all(entry["held"] for entry in report["rows"])


@pytest.mark.parametrize("row,factor,held", [
    ("gain", 1.0049, True), ("gain", 1.0051, False), ("gain", 0.9951, True), ("gain", 0.9949, False),
    ("gain_10u", 1.0051, False), ("startup", 0.9949, False),
    ("bw", 1.049, True), ("bw", 1.051, False), ("bw", 0.951, True), ("bw", 0.949, False),
    ("thd", 1.051, False), ("thd", 0.951, True), ("gain_mc", 1.051, False), ("gain_mc", 0.951, True),
])
def test_tolerance_just_past_each_edge(tmp_path, row, factor, held):
    assert (run_check(tmp_path, changes={(row, "slow_hot"): factor}) == 0) is held


def test_zero_against_zero_is_held_and_anything_else_is_not(tmp_path):
    assert run_check(tmp_path, changes={("peaking", "typical"): 1e-6}) == 1


@pytest.mark.parametrize("order", [("typical", "fast_cold"), ("fast_cold", "typical")])
def test_worst_difference_is_reported_in_either_order(tmp_path, capsys, order):
    small, large = order
    run_check(tmp_path, changes={("bw", small): 1.01, ("bw", large): 0.97})
    line = next(line for line in capsys.readouterr().out.splitlines() if line.startswith("held bw"))
    assert f"at {large} (-3 %" in line


def test_missing_cace_figure_names_the_fallback_and_fails(tmp_path, capsys):
    assert run_check(tmp_path, drop=("thd",)) == 1
    out = capsys.readouterr().out
    assert "MISS thd on the schematic: signoff sim (CACE gave no figure" in out
    report = json.loads((tmp_path / "report.json").read_text())
    entry = next(entry for entry in report["rows"] if entry["row"] == "thd")
    assert entry["tool"] == "signoff sim" and entry["cace"] is None and not entry["held"]


def test_listed_miss_passes_and_listed_hold_fails(tmp_path, capsys):
    listed = "tests:cace:sky130:schematic:bw   reason\n"
    assert run_check(tmp_path, pending=listed, changes={("bw", "typical"): 1.2}) == 0
    assert "MISS (listed on signoff/pending) bw" in capsys.readouterr().out
    assert run_check(tmp_path, pending=listed) == 1
    assert "held but listed as a miss" in capsys.readouterr().out


def test_listing_of_another_kit_does_not_count(tmp_path):
    assert run_check(tmp_path, pending="tests:cace:sg13g2:schematic:bw   reason\n",
                     changes={("bw", "typical"): 1.2}) == 1


def test_missing_signoff_point_fails(tmp_path, capsys):
    runs, values = make_runs(tmp_path)
    text = values.read_text().splitlines()
    values.write_text("\n".join(line for line in text if not line.startswith("rout,slow_hot")) + "\n")
    (tmp_path / "pending").write_text("")
    assert cacecheck.main(["--kit", "sky130", "--root", str(ROOT), "--pending", str(tmp_path / "pending"),
                           "--run", f"schematic={runs},{values}"]) == 1
    assert "the sign-off has no figure at slow_hot" in capsys.readouterr().out


@pytest.mark.parametrize("garble", ["header", "number", "summary", "fields"])
def test_garbled_inputs_fail(tmp_path, capsys, garble):
    runs, values = make_runs(tmp_path)
    summary = next(runs.glob("RUN_*")) / "parameters" / "bw" / "simulation_summary.csv"
    if garble == "header":
        values.write_text("name,corner,figure\n" + values.read_text().split("\n", 1)[1])
    elif garble == "number":
        values.write_text(values.read_text().replace("20000.0", "2O000"))
    elif garble == "summary":
        summary.write_text("not a summary\n")
    else:
        summary.write_text(summary.read_text() + "run_9,typical\n")
    (tmp_path / "pending").write_text("")
    assert cacecheck.main(["--kit", "sky130", "--root", str(ROOT), "--pending", str(tmp_path / "pending"),
                           "--run", f"schematic={runs},{values}"]) == 1
    assert "FAIL cace" in capsys.readouterr().out


def test_missing_values_and_unknown_kit_fail(tmp_path):
    runs, _ = make_runs(tmp_path)
    (tmp_path / "pending").write_text("")
    common = ["--root", str(ROOT), "--pending", str(tmp_path / "pending")]
    assert cacecheck.main(["--kit", "sky130", *common, "--run", f"schematic={runs},{tmp_path / 'none.csv'}"]) == 1
    assert cacecheck.main(["--kit", "nokit", *common, "--run", f"schematic={runs},{tmp_path / 'values.csv'}"]) == 1
    assert cacecheck.main(["--kit", "sky130", *common]) == 1


def test_only_a_kit_with_a_layout_names_one():
    # CACE's default source extracts paths.layout, so SG13G2 must not point at the SKY130 GDS
    assert cace.datasheet("sky130", ROOT)["paths"]["layout"] == "build/gds"
    assert "layout" not in cace.datasheet("sg13g2", ROOT)["paths"]
