import copy
import json
import math
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from ginpix import model, sizes
from ginpix.predict import DETECTOR_F

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("typical", "slow_hot", "fast_cold")


def data(kit="sky130"):
    return sizes.load(kit, ROOT)


# parameters from the engine

def test_ratio_points_give_the_engine_gain_at_every_input_point():
    found = data()
    values = model.parameters(found, "typical", 1.8)
    standing = values["istand"]
    for index, text in enumerate(model.INPUT_POINTS, start=2):
        current = float(text)
        assert values[f"i{index}"] == pytest.approx(current + standing)
        gain = values[f"m{index}"] * (current + standing) / current
        assert gain == pytest.approx(found["predictions"]["typical"]["input_range"]["ours"][text], rel=1e-12)
    dark = found["predictions"]["typical"]["iq"]["from"]["dark_output_na"] * 1e-9
    assert values["m1"] * values["i1"] == pytest.approx(dark, rel=1e-12)


def test_input_pole_against_hand_figures():
    found = data()
    values = model.parameters(found, "slow_hot", 1.8)
    bw = found["predictions"]["slow_hot"]["bw"]["from"]
    assert values["cin"] + DETECTOR_F == pytest.approx(bw["c_in_pf"] * 1e-12)
    pole_mhz = values["gin"] / (2 * math.pi * (values["cin"] + DETECTOR_F)) / 1e6
    assert pole_mhz == pytest.approx(bw["pole_mhz"], rel=1e-9)
    # gds1 is a few percent of gm1 in saturation
    assert 1 < values["gin"] / (bw["gm1_us"] * 1e-6) < 1.1


def test_missing_engine_figure_fails():
    found = copy.deepcopy(data())
    del found["predictions"]["fast_cold"]["bw"]["from"]["pole_mhz"]
    with pytest.raises(model.ModelError, match="bw.from.pole_mhz at fast_cold"):
        model.parameters(found, "fast_cold", 1.8)


def test_garbled_engine_figure_fails():
    found = copy.deepcopy(data())
    found["predictions"]["typical"]["rout"]["figure"] = "high"
    with pytest.raises(model.ModelError, match="not a number"):
        model.parameters(found, "typical", 1.8)


def test_capacitance_below_the_detector_fails():
    found = copy.deepcopy(data())
    found["predictions"]["typical"]["bw"]["from"]["c_in_pf"] = 0.4
    with pytest.raises(model.ModelError, match="not above the detector"):
        model.parameters(found, "typical", 1.8)


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_committed_library_is_the_generated_one(kit, tmp_path):
    for folder in ("signoff", "sizes"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    path = model.library(kit, tmp_path)
    assert path.read_text() == (ROOT / "va" / kit / "rccm.lib").read_text()


def test_unknown_kit_fails(capsys):
    assert model.main(["--kit", "nokit", "--root", str(ROOT)]) == 1
    assert "FAIL model" in capsys.readouterr().out


# OpenVAF

def test_model_compiles(tmp_path):
    assert model.compile_model(ROOT / model.SOURCE, tmp_path / "rccm.osdi").is_file()


def test_model_that_does_not_compile_fails(tmp_path):
    broken = tmp_path / "rccm.va"
    broken.write_text((ROOT / model.SOURCE).read_text().replace("I(IIN, VSS) <+ in1;", "I(IIN, VSS) <+ in2;"))
    with pytest.raises(model.ModelError, match="did not compile"):
        model.compile_model(broken, tmp_path / "rccm.osdi")
    assert not (tmp_path / "rccm.osdi").exists()


# decks

DECK = """** sch_path: xschem/benches/dc.sch
x1 iin iout ibias vdd GND rccm
Vdd vdd GND {vdd}
.subckt rccm IIN IOUT IBIAS VDD VSS
XN1 IIN IIN VSS VSS nfet
.ends
.end
"""


def test_deck_takes_out_the_transistors(tmp_path):
    path = tmp_path / "dc.spice"
    path.write_text(DECK)
    corner = {"name": "slow_hot", "vdd": 1.8, "temp": 85}
    lines = model.model_deck(path, "sky130", corner, ROOT).splitlines()
    assert lines[0] == "** sch_path: xschem/benches/dc.sch"
    assert lines[1].endswith("va/sky130/rccm.lib slow_hot") and ".temp 85" in lines and ".param vdd=1.8" in lines
    assert not any(line.startswith(("XN1", ".subckt", ".ends")) for line in lines)
    assert "x1 iin iout ibias vdd GND rccm" in lines


@pytest.mark.parametrize("text", [DECK.replace(".subckt rccm", ".subckt other"), DECK.replace(".ends\n", ""), ""])
def test_deck_without_the_subcircuit_fails(tmp_path, text):
    path = tmp_path / "dc.spice"
    path.write_text(text)
    with pytest.raises(model.ModelError):
        model.model_deck(path, "sky130", {"name": "typical", "vdd": 1.8, "temp": 27}, ROOT)


# the comparison

def figures(**changes):
    base = {"gain": 10.0, "gain_1u": 10.15, "gain_10u": 9.97, "bw_mhz": 6.0, "vout_low_v": 0.5, "dark_na": 180.0}
    return {corner: dict(base) for corner in CORNERS}, {corner: {**base, **changes} for corner in CORNERS}


@pytest.mark.parametrize("name,value,held", [
    ("gain", 10.0 * 1.0049, True), ("gain", 10.0 * 1.0051, False), ("gain", 10.0 * 0.9951, True),
    ("gain", 10.0 * 0.9949, False), ("gain_1u", 10.15 * 1.0051, False), ("gain_10u", 9.97 * 0.9949, False),
    ("bw_mhz", 6.0 * 1.099, True), ("bw_mhz", 6.0 * 1.101, False), ("bw_mhz", 6.0 * 0.901, True),
    ("bw_mhz", 6.0 * 0.899, False), ("vout_low_v", 0.549, True), ("vout_low_v", 0.551, False),
    ("vout_low_v", 0.451, True), ("vout_low_v", 0.449, False), ("dark_na", 180 * 1.101, False),
    ("dark_na", 180 * 0.899, False), ("dark_na", 180 * 1.099, True),
])
def test_tolerance_just_past_each_edge(name, value, held):
    ours, theirs = figures(**{name: value})
    results, missing = model.compare(theirs, ours)
    _, passed = model.report_lines("sky130", results, missing)
    assert passed is held


def test_missing_figure_fails():
    ours, theirs = figures()
    del theirs["slow_hot"]["dark_na"]
    results, missing = model.compare(theirs, ours)
    lines, passed = model.report_lines("sky130", results, missing)
    assert not passed and missing == ["dark at slow_hot (model)"]


def write_run(tmp_path, dark="dark_na = 178.5"):
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"]
    for corner in CORNERS:
        lines += [f"gain,{corner},9.99,,layout", f"bw,{corner},5.9,MHz,layout", f"gain_1u,{corner},10.1,,layout",
                  f"gain_10u,{corner},9.96,,layout", f"compliance_low,{corner},0.49,V,layout"]
        (run / "spec" / "dc" / corner).mkdir(parents=True)
        (run / "spec" / "dc" / corner / "run.log").write_text(f"gain = 9.99\n{dark}\n")
    (run / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    return run


def test_transistor_figures_from_a_run(tmp_path):
    found = model.transistor_figures(write_run(tmp_path), CORNERS)
    assert found["slow_hot"] == {"gain": 9.99, "bw_mhz": 5.9, "gain_1u": 10.1, "gain_10u": 9.96,
                                 "vout_low_v": 0.49, "dark_na": 178.5}


def test_garbled_transistor_log_fails(tmp_path):
    with pytest.raises(model.ModelError, match="not a number"):
        model.transistor_figures(write_run(tmp_path, dark="dark_na = lots"), CORNERS)


def test_missing_transistor_run_fails(tmp_path):
    with pytest.raises(model.ModelError, match="missing"):
        model.transistor_figures(tmp_path / "none", CORNERS)


# the model in ngspice, against hand figures

# needs make model and make benches, which make test runs before the tests
def test_model_dc_and_ac_against_hand_figures(tmp_path):
    found = model.run_model("sky130", ROOT, tmp_path, jobs=2)["typical"]
    values = model.parameters(data(), "typical", 1.8)
    assert found["gain"] == pytest.approx(values["m6"] * values["i6"] / 5e-6, rel=1e-4)
    assert found["dark_na"] == pytest.approx(1e9 * values["m1"] * values["i1"], rel=1e-4)
    pole_mhz = values["gin"] / (2 * math.pi * (values["cin"] + DETECTOR_F)) / 1e6
    assert found["bw_mhz"] == pytest.approx(pole_mhz, rel=0.01)
    assert found["vout_low_v"] == pytest.approx(values["vlow"], abs=0.005)
