"""ngspice operating points of the whole block on either kit, and the ways a run or its output can fail."""

import math
from pathlib import Path

import pytest

from ginpix import operating, sizes
from ginpix.kits import KitError
from ginpix.sizes import SizesError
from ginpix.sweeps import SweepError

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = "/opt/pdk"
# the first cut with the input branch, as the layout draws it
LAYOUT_CASE = ROOT / "tests" / "cases" / "layout_sizes_sky130.json"
SKY130_VOUT = (0.75 + 1.8) / 2
SG13G2_VOUT = (0.75 + 1.2) / 2
# 0.475 V is under the compliance edge of the layout case, and 1.275 V is the mid point
SWEEP = (0.475, 1.775, 0.1)


def sg13g2_sizes():
    """A made-up SG13G2 block for 1 uA, with N3 at N1's current a square and a finger count above one on N4
    and N5."""
    return {
        "kit": "sg13g2",
        "i_ref_ua": 0.5,
        "i_b_ua": 0.5,
        "devices": {
            "N1": {"w_um": 2.0, "l_um": 2.0, "fingers": 1, "units": 1},
            "N2": {"w_um": 2.0, "l_um": 2.0, "fingers": 1, "units": 10},
            "N3": {"w_um": 1.0, "l_um": 2.0, "fingers": 1, "units": 1},
            "N4": {"w_um": 10.0, "l_um": 0.5, "fingers": 2, "units": 1},
            "N5": {"w_um": 4.0, "l_um": 0.5, "fingers": 2, "units": 1},
            "N6": {"w_um": 1.0, "l_um": 2.0, "fingers": 1, "units": 1},
            "P1": {"w_um": 2.0, "l_um": 2.0, "fingers": 1, "units": 1},
            "P3": {"w_um": 0.5, "l_um": 2.0, "fingers": 1, "units": 1},
            "P2": {"w_um": 2.0, "l_um": 2.0, "fingers": 1, "units": 1},
            "P4": {"w_um": 0.5, "l_um": 2.0, "fingers": 1, "units": 1},
            "P6": {"w_um": 2.0, "l_um": 2.0, "fingers": 1, "units": 1},
            "P7": {"w_um": 0.5, "l_um": 2.0, "fingers": 1, "units": 1},
            "P5": {"w_um": 0.15, "l_um": 10.0, "fingers": 1, "units": 1, "series": 4},
        },
        "layout": {"mirror_dummies": 2},
    }


@pytest.fixture(scope="module")
def sky130():
    return sizes.load("sky130", ROOT)


# the windows below describe the hand first cut with the input branch, so they run on it and not on the
# committed sizes
@pytest.fixture(scope="module")
def layout_sizes():
    return sizes.check(sizes.read(LAYOUT_CASE), "sky130", str(LAYOUT_CASE))


@pytest.fixture(scope="module")
def layout_point(layout_sizes, tmp_path_factory):
    work = tmp_path_factory.mktemp("operating") / "sky130_typical"
    return operating.operating_point("sky130", layout_sizes, "typical", 5, SKY130_VOUT, work, PDK_ROOT,
                                     vout_sweep=SWEEP)


# decks

def instance_lines(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def test_sky130_deck_draws_every_unit_and_finger(layout_sizes):
    text = operating.deck("sky130", layout_sizes, "typical", 5, SKY130_VOUT, PDK_ROOT)
    drawn = instance_lines(text)

    # 1 + 10 + 1 units of N1 to N3, four fingers of N4, two of N5, N6, P1 to P4, P6, P7 and four P5 in series
    assert len(drawn) == 1 + 10 + 1 + 4 + 2 + 1 + 4 + 2 + 4
    assert [line.split()[0] for line in drawn if line.startswith("XN4")] == [f"XN4_F{n}" for n in range(1, 5)]
    assert all(" L=0.5 W=5 nf=1 " in line for line in drawn if line.startswith("XN4"))
    assert [line.split()[:5] for line in drawn if line.startswith("XN5")] == [
        [f"XN5_F{n}", "IIN", "G5", "Y", "0"] for n in (1, 2)]
    assert all(" L=0.5 W=2 nf=1 " in line for line in drawn if line.startswith("XN5"))
    assert [line.split()[:5] for line in drawn if line.startswith(("XN1", "XN6", "XP6", "XP7"))] == [
        ["XN1", "Y", "IIN", "0", "0"], ["XN6", "N6_D", "Y", "0", "0"],
        ["XP6", "C", "IBIAS", "VDD", "VDD"], ["XP7", "G5", "IBIAS", "C", "VDD"]]
    assert all(line.endswith(" mult=1 m=1") for line in drawn)
    assert [line.split()[1:5] for line in drawn if line.startswith("XP5")] == [
        ["P5_A1", "IBIAS", "VDD", "VDD"], ["P5_A2", "IBIAS", "P5_A1", "VDD"],
        ["P5_A3", "IBIAS", "P5_A2", "VDD"], ["P5_D", "IBIAS", "P5_A3", "VDD"]]


def test_sky130_deck_sources(sky130):
    lines = operating.deck("sky130", sky130, "slow_hot", 5, SKY130_VOUT, PDK_ROOT).splitlines()
    for expected in ("vdd VDD 0 dc 1.8", "iin 0 IIN dc 5u", "cin IIN 0 0.5p", f"iref IBIAS 0 dc {sky130['i_ref_ua']:g}u",
                     "vout IOUT 0 dc 1.275", "vsn3 G4 N3_D 0", "vsn6 G5 N6_D 0", "vsp5 P5_D IIN 0",
                     "vsn4 IOUT N4_D 0", ".temp 85",
                     f".include {PDK_ROOT}/sky130A/libs.tech/combined/corners/ss.spice"):
        assert expected in lines
    assert not any(line.startswith("dc ") for line in lines)


def test_sg13g2_deck_uses_the_kit_devices():
    text = operating.deck("sg13g2", sg13g2_sizes(), "fast_cold", 1, SG13G2_VOUT, PDK_ROOT, vout_sweep=(0, 1.2, 0.3))
    lines = text.splitlines()
    drawn = instance_lines(text)
    assert len(drawn) == 1 + 10 + 1 + 2 + 2 + 1 + 4 + 2 + 4
    assert all(" sg13_lv_nmos " in line for line in drawn if line.startswith("XN"))
    assert all(" sg13_lv_pmos " in line for line in drawn if line.startswith("XP"))
    assert "XN4_F1 N4_D G4 X 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=1" in lines
    assert "XN5_F2 IIN G5 Y 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1" in lines
    assert "XN6 N6_D Y 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1" in lines
    assert f".lib {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff" in lines
    assert "vdd VDD 0 dc 1.2" in lines and "vout IOUT 0 dc 0.975" in lines and ".temp -40" in lines
    assert "dc vout 0 1.2 0.3" in lines


# runs

def test_sky130_layout_case_at_typical(layout_point):
    # with N1's drain on Y, the 30 mV that held X to IIN at 5 uA now holds X to Y, where N6 regulates
    assert 9.9 <= layout_point["i_out"] / 5e-6 <= 10.2
    assert abs(layout_point["v_x"] - layout_point["v_y"]) <= 0.030
    assert 10e-9 <= layout_point["i_p5"] <= 25e-9
    assert 0.3e-6 <= layout_point["i_n3"] <= 0.55e-6
    assert 0.3e-6 <= layout_point["i_n6"] <= 0.55e-6


def test_sky130_layout_case_is_consistent(layout_point):
    # N4 alone carries I_OUT, and the bias mirror's output sits above G4
    assert layout_point["i_n4"] == pytest.approx(layout_point["i_out"], rel=1e-9)
    assert layout_point["v_b"] > layout_point["v_g4"] > layout_point["v_x"] > 0
    assert 1.8 > layout_point["v_a"] > layout_point["v_ibias"] > 0

    # the input side repeats it, and N5 needs some V_DS between IIN and Y
    assert layout_point["v_c"] > layout_point["v_g5"] > layout_point["v_y"] > 0
    assert layout_point["v_iin"] > layout_point["v_y"]
    assert set(layout_point) == {"v_iin", "v_y", "v_g5", "v_x", "v_g4", "v_a", "v_b", "v_c", "v_ibias", "i_out",
                                 "i_n3", "i_n6", "i_p5", "i_n4", "sweep"}


def test_sky130_sweep_of_vout(layout_point):
    sweep = layout_point["sweep"]
    assert [point[0] for point in sweep] == pytest.approx([0.475 + 0.1 * n for n in range(14)])
    middle = sweep[8]
    assert middle[0] == pytest.approx(SKY130_VOUT)
    assert middle[1] == pytest.approx(layout_point["i_out"], rel=1e-5)
    assert middle[2] == pytest.approx(layout_point["v_x"], abs=1e-3)
    assert middle[3] == pytest.approx(layout_point["v_g4"], abs=1e-3)

    # below the compliance edge the loop drives G4 to the rail and the gain sags by more than 1 %
    assert sweep[0][1] < 0.99 * layout_point["i_out"]
    assert sweep[0][3] > layout_point["v_g4"] + 0.1


def test_sg13g2_made_up_block_runs(tmp_path):
    found = operating.operating_point("sg13g2", sg13g2_sizes(), "typical", 1, SG13G2_VOUT, tmp_path / "run", PDK_ROOT)
    assert math.isfinite(found["i_out"]) and found["i_out"] > 0
    assert (tmp_path / "run" / ".spiceinit").is_file()


# failures

OP_VALUES = "0 0.75 0.731 1.64 0.749 1.59 1.76 1.77 1.771 0.6 -5e-05 4.5e-07 3.9e-07 1.6e-08 5e-05\n"


def fake_run(files):
    def run_deck(folder, deck, kit, pdk_root):
        folder = Path(folder)
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text(deck)
        for name, text in files.items():
            (folder / name).write_text(text)
        return 0.0
    return run_deck


def test_fake_output_reads_back(sky130, tmp_path, monkeypatch):
    monkeypatch.setattr(operating.sweeps, "run_deck", fake_run({"op.txt": OP_VALUES}))
    found = operating.operating_point("sky130", sky130, "typical", 5, SKY130_VOUT, tmp_path / "run", PDK_ROOT)
    assert found == {"v_iin": 0.75, "v_y": 0.731, "v_g5": 1.64, "v_x": 0.749, "v_g4": 1.59, "v_a": 1.76,
                     "v_b": 1.77, "v_c": 1.771, "v_ibias": 0.6, "i_out": 5e-05, "i_n3": 4.5e-07, "i_n6": 3.9e-07,
                     "i_p5": 1.6e-08, "i_n4": 5e-05}


@pytest.mark.parametrize("files, sweep, message", [
    ({}, None, "op.txt is missing"),
    ({"op.txt": OP_VALUES.replace("0.749", "v(x)")}, None, "op.txt"),
    ({"op.txt": OP_VALUES.replace(" 1.6e-08", "")}, None, "op.txt: expected 1 rows of 15 columns"),
    ({"op.txt": OP_VALUES.replace("1.6e-08", "nan")}, None, "op.txt: holds a value that is not a finite number"),
    ({"op.txt": ""}, None, "op.txt"),
    ({"op.txt": OP_VALUES}, (0, 1.8, 0.9), "sweep.txt is missing"),
    ({"op.txt": OP_VALUES, "sweep.txt": "0 -5e-05 0.7 1.8\n0.9 -5e-05 0.75 1.6\n"}, (0, 1.8, 0.9),
     "sweep.txt: expected 3 rows of 4 columns"),
    ({"op.txt": OP_VALUES, "sweep.txt": "0 -5e-05 0.7 1.8\n0.9 -5e-05 0.75 1.6\n1.7 -5e-05 0.75 1.6\n"},
     (0, 1.8, 0.9), "sweep.txt: the V_OUT column does not follow"),
])
@pytest.mark.filterwarnings("ignore:loadtxt")
def test_garbled_output_fails(sky130, tmp_path, monkeypatch, files, sweep, message):
    monkeypatch.setattr(operating.sweeps, "run_deck", fake_run(files))
    with pytest.raises(SweepError, match=message):
        operating.operating_point("sky130", sky130, "typical", 5, SKY130_VOUT, tmp_path / "run", PDK_ROOT,
                                  vout_sweep=sweep)


def test_failed_run_fails(sky130, tmp_path):
    # a length that no model bin covers stops ngspice with an error line; N6 follows N3 to pass sizes.check
    long_n3 = {**sky130["devices"]["N3"], "l_um": 200.0}
    broken = {**sky130, "devices": {**sky130["devices"], "N3": long_n3, "N6": dict(long_n3)}}
    with pytest.raises(SweepError, match="run.log"):
        operating.operating_point("sky130", broken, "typical", 5, SKY130_VOUT, tmp_path / "run", PDK_ROOT)


def test_nokit_fails(sky130, tmp_path):
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        operating.operating_point("nokit", sky130, "typical", 5, SKY130_VOUT, tmp_path / "run", PDK_ROOT)
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        operating.deck("nokit", sky130, "typical", 5, SKY130_VOUT, PDK_ROOT)
    assert not (tmp_path / "run").exists()


def test_sizes_of_the_other_kit_fail(sky130, tmp_path):
    with pytest.raises(SizesError, match="kit is 'sky130', expected 'sg13g2'"):
        operating.operating_point("sg13g2", sky130, "typical", 1, SG13G2_VOUT, tmp_path / "run", PDK_ROOT)


@pytest.mark.parametrize("change, error, message", [
    (dict(corner="hot"), KitError, "unknown corner 'hot'"),
    (dict(iin_ua=-0.1), ValueError, "iin_ua: expected a finite number of at least 0"),
    (dict(iin_ua=float("nan")), ValueError, "iin_ua"),
    (dict(vout="1.2"), ValueError, "vout: expected a finite number"),
    (dict(vout_sweep=(1.8, 0.0, 0.1)), ValueError, "vout_sweep: expected start < stop"),
    (dict(vout_sweep=(0.0, 1.8, 0.0)), ValueError, "vout_sweep: expected start < stop and a positive step"),
    (dict(vout_sweep=(0.0, 1.8)), ValueError, r"vout_sweep: expected \(start, stop, step\)"),
])
def test_bad_arguments_fail(sky130, tmp_path, change, error, message):
    arguments = dict(corner="typical", iin_ua=5, vout=SKY130_VOUT, vout_sweep=None) | change
    with pytest.raises(error, match=message):
        operating.operating_point("sky130", sky130, work=tmp_path / "run", pdk_root=PDK_ROOT, **arguments)
    assert not (tmp_path / "run").exists()


# the paper's diode input, for the input-range study


def test_paper_deck_leaves_the_input_branch_out(sky130):
    lines = operating.deck("sky130", sky130, "typical", 1, SKY130_VOUT, PDK_ROOT, paper=True).splitlines()
    names = {line.split()[0].upper() for line in lines if line and line[0].upper() in "XMV"}
    assert "VDIODE" in names
    for left_out in ("XN5", "XN6", "XP6", "XP7", "VSN6"):
        assert not any(name == left_out or name.startswith(left_out + "_F") for name in names), left_out
    assert "XN1" in names and "XP5" in names
    # ours keeps the branch and has no diode link
    ours = operating.deck("sky130", sky130, "typical", 1, SKY130_VOUT, PDK_ROOT).splitlines()
    assert not any(line.upper().startswith("VDIODE") for line in ours)
    assert any(line.upper().startswith("XN6 ") for line in ours)


def test_paper_input_runs_with_its_drain_on_its_gate(tmp_path, sky130):
    # at 10 uA the diode input puts N1's drain on V_GS1, far above X, so N1 takes more of the current and
    # the gain falls below ours, whose Y sits on X
    paper = operating.operating_point("sky130", sky130, "typical", 10, SKY130_VOUT, tmp_path / "paper", PDK_ROOT,
                                      paper=True)
    ours = operating.operating_point("sky130", sky130, "typical", 10, SKY130_VOUT, tmp_path / "ours", PDK_ROOT)
    assert paper["v_y"] == pytest.approx(paper["v_iin"], abs=1e-9)
    assert paper["v_y"] - paper["v_x"] > 0.2
    assert abs(ours["v_y"] - ours["v_x"]) < 0.002
    assert paper["i_out"] < ours["i_out"]
    assert "v_g5" not in paper and "i_n6" not in paper


def test_paper_run_read_as_ours_fails(tmp_path, sky130):
    # the paper's op.txt has fewer columns than ours, so reading it as ours must fail, not shift columns
    operating.operating_point("sky130", sky130, "typical", 1, SKY130_VOUT, tmp_path / "run", PDK_ROOT, paper=True)
    with pytest.raises(SweepError):
        operating._read(tmp_path / "run")
