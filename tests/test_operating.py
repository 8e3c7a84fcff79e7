"""ngspice operating points and AC runs of the whole block on either kit, and the ways a run or its output can fail."""

import math
from pathlib import Path

import numpy as np
import pytest

from ginpix import operating, sizes
from ginpix.kits import KitError
from ginpix.operating import ResponseError
from ginpix.sizes import SizesError
from ginpix.sweeps import SweepError

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = "/opt/pdk"
SKY130_VOUT = (0.75 + 1.8) / 2
SG13G2_VOUT = (0.75 + 1.2) / 2
# 0.275 V is under V(X), so N4 is off its cascode there, and 1.275 V is the mid point
SWEEP = (0.275, 1.775, 0.1)
AC_SWEEP = (1e3, 1e10, 10)


def device(width, length, fingers=1, units=1, series=1):
    size = {"w_um": width, "l_um": length, "fingers": fingers, "units": units}
    if series > 1:
        size["series"] = series
    return size


def sky130_sizes():
    """A made-up SKY130 block for 5 uA: the architecture's first cut with N4 in four fingers and P5 as two
    devices in series."""
    return {
        "kit": "sky130", "i_ref_ua": 0.25, "i_b_ua": 0.0625, "k": 0.1,
        "devices": {
            "N1": device(5.0, 3.0), "N2": device(5.0, 3.0, units=10), "N3": device(0.5, 3.0),
            "N4": device(20.0, 0.5, fingers=4), "N8": device(0.5, 3.0),
            "P1": device(4.0, 2.0), "P3": device(4.0, 1.0), "P2": device(1.0, 2.0), "P4": device(1.0, 1.0),
            "P10": device(2.0, 2.0), "P11": device(2.0, 2.0), "P5": device(1.0, 10.0, series=2),
        },
        "layout": {"mirror_dummies": 2},
    }


def sg13g2_sizes():
    """A made-up SG13G2 block with the mirror unit in two fingers, N4 in two and P5 as four in series."""
    return {
        "kit": "sg13g2", "i_ref_ua": 0.5, "i_b_ua": 0.0625, "k": 0.1,
        "devices": {
            "N1": device(5.0, 2.75, fingers=2), "N2": device(5.0, 2.75, fingers=2, units=10),
            "N3": device(0.5, 2.75), "N4": device(10.0, 0.5, fingers=2), "N8": device(0.5, 2.75),
            "P1": device(2.0, 2.0), "P3": device(0.5, 2.0), "P2": device(0.25, 2.0), "P4": device(0.25, 2.0),
            "P10": device(2.0, 2.0), "P11": device(2.0, 2.0), "P5": device(1.0, 8.0, series=4),
        },
        "layout": {"mirror_dummies": 2},
    }


@pytest.fixture(scope="module")
def sky130():
    return sizes.load("sky130", ROOT)


@pytest.fixture(scope="module")
def made_up():
    return sizes.check(sky130_sizes(), "sky130")


@pytest.fixture(scope="module")
def made_up_point(made_up, tmp_path_factory):
    work = tmp_path_factory.mktemp("operating") / "sky130_typical"
    return operating.operating_point("sky130", made_up, "typical", 5, SKY130_VOUT, work, PDK_ROOT, vout_sweep=SWEEP,
                                     ac_sweep=AC_SWEEP)


# decks

def instance_lines(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def test_sky130_deck_draws_every_unit_and_finger(made_up):
    drawn = instance_lines(operating.deck("sky130", made_up, "typical", 5, SKY130_VOUT, PDK_ROOT))

    # 1 + 10 units of N1 and N2, N3, four fingers of N4, N8, P1 to P4, P10, P11 and two P5 in series
    assert len(drawn) == 1 + 10 + 1 + 4 + 1 + 4 + 2 + 2
    assert [line.split()[0] for line in drawn if line.startswith("XN4")] == [f"XN4_F{n}" for n in range(1, 5)]
    assert all(" L=0.5 W=5 nf=1 " in line for line in drawn if line.startswith("XN4"))
    assert [line.split()[:5] for line in drawn if line.startswith(("XN1 ", "XN3 ", "XN8 ", "XP10 ", "XP11 "))] == [
        ["XN1", "IIN", "IIN", "0", "0"], ["XN3", "N3_D", "X", "0", "0"], ["XN8", "N8_D", "IIN", "0", "0"],
        ["XP10", "E", "E", "VDD", "VDD"], ["XP11", "P11_D", "E", "VDD", "VDD"]]
    assert [line.split()[:5] for line in drawn if line.startswith("XN2")][0] == ["XN2_1", "X", "IIN", "0", "0"]
    assert all(line.endswith(" mult=1 m=1") for line in drawn)
    assert [line.split()[1:5] for line in drawn if line.startswith("XP5")] == [
        ["P5_A1", "IBIAS", "VDD", "VDD"], ["P5_D", "IBIAS", "P5_A1", "VDD"]]


def test_sky130_deck_sources(sky130):
    lines = operating.deck("sky130", sky130, "slow_hot", 5, SKY130_VOUT, PDK_ROOT).splitlines()
    for expected in ("vdd VDD 0 dc 1.8", "iin 0 IIN dc 5u", "cin IIN 0 5e-13", f"iref IBIAS 0 dc {sky130['i_ref_ua']:g}u",
                     "vout IOUT 0 dc 1.275", "vsn3 G4 N3_D 0", "vsn8 E N8_D 0", "vsp11 P11_D G4 0", "vsp5 P5_D IIN 0",
                     "vsn4 IOUT N4_D 0", ".temp 85", f".include {PDK_ROOT}/sky130A/libs.tech/combined/corners/ss.spice"):
        assert expected in lines
    assert not any(line.startswith(("dc ", "ac ")) for line in lines)


def test_sg13g2_deck_uses_the_kit_devices():
    text = operating.deck("sg13g2", sg13g2_sizes(), "fast_cold", 1, SG13G2_VOUT, PDK_ROOT, vout_sweep=(0, 1.2, 0.3),
                          ac_sweep=(1e3, 1e9, 10))
    lines = text.splitlines()
    drawn = instance_lines(text)
    assert len(drawn) == 2 + 20 + 1 + 2 + 1 + 4 + 2 + 4
    assert all(" sg13_lv_nmos " in line for line in drawn if line.startswith("XN"))
    assert all(" sg13_lv_pmos " in line for line in drawn if line.startswith("XP"))
    assert "XN4_F1 N4_D G4 X 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=1" in lines
    assert "XN1_F2 IIN IIN 0 0 sg13_lv_nmos w=2.5u l=2.75u ng=1 m=1" in lines
    assert "XP11 P11_D E VDD VDD sg13_lv_pmos w=2u l=2u ng=1 m=1" in lines
    assert f".lib {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff" in lines
    assert "vdd VDD 0 dc 1.2" in lines and "vout IOUT 0 dc 0.975" in lines and ".temp -40" in lines
    assert "iin 0 IIN dc 1u ac 1" in lines
    assert "dc vout 0 1.2 0.3" in lines and "ac dec 10 1000 1e+09" in lines


@pytest.mark.parametrize("kit_name, data, probes", [
    ("sky130", sky130_sizes(), ["m.xn1.msky130_fd_pr__nfet_01v8", "m.xn2_1.msky130_fd_pr__nfet_01v8",
                                "m.xn8.msky130_fd_pr__nfet_01v8", "m.xp5_2.msky130_fd_pr__pfet_01v8"]),
    ("sg13g2", sg13g2_sizes(), ["n.xn1_f1.nsg13_lv_nmos", "n.xn2_1_f1.nsg13_lv_nmos", "n.xn8.nsg13_lv_nmos",
                                "n.xp5_4.nsg13_lv_pmos"]),
])
def test_deck_reads_one_instance_of_each_device_on_iin(kit_name, data, probes):
    # of P5's chain only the last device has its drain on IIN
    vout = SKY130_VOUT if kit_name == "sky130" else SG13G2_VOUT
    text = operating.deck(kit_name, data, "typical", 5, vout, PDK_ROOT)
    written = " ".join(line for line in text.splitlines() if line.startswith("wrdata devices"))
    named = sorted({word.split("[")[0][1:] for word in written.split() if word.startswith("@")})
    assert named == sorted(probes)
    assert written.count("@") == 4 * (12 if kit_name == "sky130" else 11)


# runs

def test_sky130_made_up_block_at_typical(made_up_point):
    assert 9.9 <= made_up_point["i_out"] / 5e-6 <= 10.2
    assert made_up_point["i_n4"] == pytest.approx(made_up_point["i_out"], rel=1e-9)
    assert abs(made_up_point["v_x"] - made_up_point["v_iin"]) <= 0.05
    assert 10e-9 <= made_up_point["i_p5"] <= 40e-9

    # P11 copies N8's current into G4, and N3 sinks it with the stack's I_B0
    assert made_up_point["i_p11"] == pytest.approx(made_up_point["i_n8"], rel=0.05)
    assert made_up_point["i_n8"] == pytest.approx(0.1 * 5e-6, rel=0.3)
    assert made_up_point["i_n3"] > made_up_point["i_p11"] > 0


def test_sky130_made_up_block_is_consistent(made_up_point):
    assert made_up_point["v_b"] > made_up_point["v_g4"] > made_up_point["v_x"] > 0
    assert 1.8 > made_up_point["v_a"] > made_up_point["v_ibias"] > 0
    assert 1.8 > made_up_point["v_e"] > 0
    assert set(made_up_point) == {"v_iin", "v_x", "v_g4", "v_e", "v_a", "v_b", "v_ibias", "i_out", "i_n3", "i_n8",
                                  "i_p11", "i_p5", "i_n4", "devices", "sweep", "ac"}

    devices = made_up_point["devices"]
    assert {name: devices[name]["instances"] for name in devices} == {"N1": 1, "N2": 10, "N8": 1, "P5": 1}
    assert devices["N1"]["id"] == pytest.approx(5e-6 + made_up_point["i_p5"], rel=1e-4)
    assert devices["N2"]["id"] * 10 == pytest.approx(made_up_point["i_out"], rel=1e-4)
    assert devices["P5"]["id"] == pytest.approx(made_up_point["i_p5"], rel=1e-4)
    assert all(devices[name][quantity] > 0 for name in devices for quantity in operating.QUANTITIES)


def test_sky130_sweep_of_vout(made_up_point):
    sweep = made_up_point["sweep"]
    assert [point[0] for point in sweep] == pytest.approx([0.275 + 0.1 * n for n in range(16)])
    middle = sweep[10]
    assert middle[0] == pytest.approx(SKY130_VOUT)
    assert middle[1] == pytest.approx(made_up_point["i_out"], rel=1e-5)
    assert middle[2] == pytest.approx(made_up_point["v_x"], abs=1e-3)
    assert middle[3] == pytest.approx(made_up_point["v_g4"], abs=1e-3)

    # below V(X) the loop drives G4 to the rail and the gain sags by more than 1 %
    assert sweep[0][1] < 0.99 * made_up_point["i_out"]
    assert sweep[0][3] > made_up_point["v_g4"] + 0.1


def test_sky130_ac_run(made_up_point):
    frequencies, gains = made_up_point["ac"]
    assert frequencies == pytest.approx(1e3 * 10 ** (np.arange(71) / 10), rel=1e-6)
    assert 9.7 <= gains[0].real <= 10.3 and abs(gains[0].imag) < 0.01
    assert abs(gains[-1]) < 1
    assert 1e6 <= operating.bandwidth_hz(frequencies, gains) <= 50e6


def test_sg13g2_made_up_block_runs(tmp_path):
    found = operating.operating_point("sg13g2", sg13g2_sizes(), "typical", 1, SG13G2_VOUT, tmp_path / "run", PDK_ROOT)
    assert math.isfinite(found["i_out"]) and found["i_out"] > 0
    assert {name: found["devices"][name]["instances"] for name in found["devices"]} == {
        "N1": 2, "N2": 20, "N8": 1, "P5": 1}
    assert (tmp_path / "run" / ".spiceinit").is_file()


# failures

OP_VALUES = "0 0.75 0.77 1.59 0.72 1.76 1.77 0.6 -5e-05 5.5e-07 4.1e-07 4e-07 2.3e-08 5e-05\n"
# raw figures of one SKY130 instance: id gm gds gmbs vth cgg cgs cgd cgso cgdo cgbo capbd
RAW = (5e-06, 6e-05, 2.5e-07, 1.4e-05, 0.54, 8e-14, -7e-14, -7e-17, 1.2e-15, 1.3e-15, 3e-19, 2.4e-15)


def devices_files(raw=RAW):
    values = [str(value) for value in raw * 4]
    return {"devices1.txt": "0 " + " ".join(values[:40]) + "\n", "devices2.txt": "0 " + " ".join(values[40:]) + "\n"}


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
    monkeypatch.setattr(operating.sweeps, "run_deck", fake_run({"op.txt": OP_VALUES, **devices_files()}))
    found = operating.operating_point("sky130", sky130, "typical", 5, SKY130_VOUT, tmp_path / "run", PDK_ROOT)
    devices = found.pop("devices")
    assert found == {"v_iin": 0.75, "v_x": 0.77, "v_g4": 1.59, "v_e": 0.72, "v_a": 1.76, "v_b": 1.77, "v_ibias": 0.6,
                     "i_out": 5e-05, "i_n3": 5.5e-07, "i_n8": 4.1e-07, "i_p11": 4e-07, "i_p5": 2.3e-08, "i_n4": 5e-05}

    # cgg takes the three overlaps back in, and cdb is BSIM4's capbd
    one = {"id": 5e-06, "gm": 6e-05, "gds": 2.5e-07, "cgg": 8e-14 + 1.2e-15 + 1.3e-15 + 3e-19, "cdb": 2.4e-15}
    assert set(devices) == {"N1", "N2", "N8", "P5"}
    for name in devices:
        size = sky130["devices"][name]
        instances = size["fingers"] * (1 if name == "P5" else size["units"])
        assert devices[name] == pytest.approx({**one, "instances": instances}, rel=1e-12)


AC_TEXT = "1000 -10 0.001\n10000 -9.9 0.01\n100000 -5 5\n"


@pytest.mark.parametrize("files, sweep, ac, message", [
    ({}, None, None, "op.txt is missing"),
    ({"op.txt": OP_VALUES.replace("0.77", "v(x)")}, None, None, "op.txt"),
    ({"op.txt": OP_VALUES.replace(" 2.3e-08", "")}, None, None, "op.txt: expected 1 rows of 14 columns"),
    ({"op.txt": OP_VALUES.replace("2.3e-08", "nan")}, None, None, "op.txt: holds a value that is not a finite number"),
    ({"op.txt": ""}, None, None, "op.txt"),
    ({"op.txt": OP_VALUES}, None, None, "devices1.txt is missing"),
    ({"op.txt": OP_VALUES, **devices_files(), "devices2.txt": "0 1e-6\n"}, None, None,
     "devices2.txt: expected 1 rows of 9 columns"),
    ({"op.txt": OP_VALUES, **devices_files()}, (0, 1.8, 0.9), None, "sweep.txt is missing"),
    ({"op.txt": OP_VALUES, **devices_files(), "sweep.txt": "0 -5e-05 0.7 1.8\n0.9 -5e-05 0.75 1.6\n"}, (0, 1.8, 0.9),
     None, "sweep.txt: expected 3 rows of 4 columns"),
    ({"op.txt": OP_VALUES, **devices_files(), "sweep.txt": "0 -5e-05 0.7 1.8\n0.9 -5e-05 0.75 1.6\n1.7 -5e-05 0.75 1.6\n"},
     (0, 1.8, 0.9), None, "sweep.txt: the V_OUT column does not follow"),
    ({"op.txt": OP_VALUES, **devices_files()}, None, (1e3, 1e5, 1), "ac.txt is missing"),
    ({"op.txt": OP_VALUES, **devices_files(), "ac.txt": AC_TEXT}, None, (1e3, 1e6, 1), "ac.txt: expected 4 rows of 3"),
    ({"op.txt": OP_VALUES, **devices_files(), "ac.txt": AC_TEXT.replace("100000 ", "200000 ")}, None, (1e3, 1e5, 1),
     "ac.txt: the frequency column does not follow"),
    ({"op.txt": OP_VALUES, **devices_files(), "ac.txt": AC_TEXT.replace(" 5\n", " inf\n")}, None, (1e3, 1e5, 1),
     "ac.txt: holds a value that is not a finite number"),
])
@pytest.mark.filterwarnings("ignore:loadtxt")
def test_garbled_output_fails(sky130, tmp_path, monkeypatch, files, sweep, ac, message):
    monkeypatch.setattr(operating.sweeps, "run_deck", fake_run(files))
    with pytest.raises(SweepError, match=message):
        operating.operating_point("sky130", sky130, "typical", 5, SKY130_VOUT, tmp_path / "run", PDK_ROOT,
                                  vout_sweep=sweep, ac_sweep=ac)


def test_fake_ac_reads_back(sky130, tmp_path, monkeypatch):
    monkeypatch.setattr(operating.sweeps, "run_deck",
                        fake_run({"op.txt": OP_VALUES, **devices_files(), "ac.txt": AC_TEXT}))
    found = operating.operating_point("sky130", sky130, "typical", 5, SKY130_VOUT, tmp_path / "run", PDK_ROOT,
                                      ac_sweep=(1e3, 1e5, 1))
    frequencies, gains = found["ac"]
    assert list(frequencies) == [1e3, 1e4, 1e5]
    assert list(gains) == [10 - 0.001j, 9.9 - 0.01j, 5 - 5j]


def test_failed_run_fails(sky130, tmp_path):
    # a length that no model bin covers stops ngspice with an error line; N2, N3 and N8 follow N1 to pass
    # sizes.check
    broken = {**sky130, "devices": {name: {**size, "l_um": 200.0} if name in ("N1", "N2", "N3", "N8") else size
                                    for name, size in sky130["devices"].items()}}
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


def test_sizes_of_the_old_input_branch_fail(tmp_path):
    old = sky130_sizes()
    old["devices"]["N5"] = device(2.0, 0.5)
    with pytest.raises(SizesError, match="N5 of the regulated input branch"):
        operating.operating_point("sky130", old, "typical", 1, SKY130_VOUT, tmp_path / "run", PDK_ROOT)
    assert not (tmp_path / "run").exists()


@pytest.mark.parametrize("change, error, message", [
    (dict(corner="hot"), KitError, "unknown corner 'hot'"),
    (dict(iin_ua=-0.1), ValueError, "iin_ua: expected a finite number of at least 0"),
    (dict(iin_ua=float("nan")), ValueError, "iin_ua"),
    (dict(vout="1.2"), ValueError, "vout: expected a finite number"),
    (dict(vout_sweep=(1.8, 0.0, 0.1)), ValueError, "vout_sweep: expected start < stop"),
    (dict(vout_sweep=(0.0, 1.8, 0.0)), ValueError, "vout_sweep: expected start < stop and a positive step"),
    (dict(vout_sweep=(0.0, 1.8)), ValueError, r"vout_sweep: expected \(start, stop, step\)"),
    (dict(ac_sweep=(1e3, 1e10)), ValueError, r"ac_sweep: expected \(start, stop, points a decade\)"),
    (dict(ac_sweep=(1e10, 1e3, 10)), ValueError, "ac_sweep: expected 0 < start < stop"),
    (dict(ac_sweep=(0.0, 1e3, 10)), ValueError, "ac_sweep: expected 0 < start < stop"),
    (dict(ac_sweep=(1e3, 1e10, 10.5)), ValueError, "a whole number of points a decade"),
    (dict(ac_sweep=(1e3, 1e10, 0)), ValueError, "a whole number of points a decade"),
    (dict(ac_sweep=(1e3, "1e10", 10)), ValueError, r"ac_sweep: expected \(start, stop, points a decade\)"),
])
def test_bad_arguments_fail(sky130, tmp_path, change, error, message):
    arguments = dict(corner="typical", iin_ua=5, vout=SKY130_VOUT, vout_sweep=None, ac_sweep=None) | change
    with pytest.raises(error, match=message):
        operating.operating_point("sky130", sky130, work=tmp_path / "run", pdk_root=PDK_ROOT, **arguments)
    assert not (tmp_path / "run").exists()


# the paper's fixed bias, k = 0

def test_paper_deck_leaves_the_tracking_mirror_out(sky130):
    lines = operating.deck("sky130", sky130, "typical", 1, SKY130_VOUT, PDK_ROOT, paper=True).splitlines()
    names = {line.split()[0].upper() for line in lines if line and line[0].upper() in "XMV"}
    for left_out in ("XN8", "XP10", "XP11", "VSN8", "VSP11"):
        assert not any(name == left_out or name.startswith(left_out + "_") for name in names), left_out
    assert {"XN1", "XN3", "XP5", "VSN3", "VSP5", "VSN4"} <= names
    drawn = [line.split() for line in lines if line[:1] in ("X", "v")]
    assert not any("E" in words[1:5] or "N8_D" in words or "P11_D" in words for words in drawn)

    # ours has the mirror
    ours = operating.deck("sky130", sky130, "typical", 1, SKY130_VOUT, PDK_ROOT).splitlines()
    assert any(line.startswith("XN8 ") for line in ours) and any(line.startswith("XP11 ") for line in ours)


def test_paper_bias_runs_n3_on_the_standing_current(tmp_path, made_up):
    # at 10 uA the fixed bias leaves V(X) at V_GS3 of I_B0, far under V(IIN), while the tracking bias holds
    # it near V(IIN); the lower V_DS of N2 takes the gain down
    paper = operating.operating_point("sky130", made_up, "typical", 10, SKY130_VOUT, tmp_path / "paper", PDK_ROOT,
                                      paper=True)
    ours = operating.operating_point("sky130", made_up, "typical", 10, SKY130_VOUT, tmp_path / "ours", PDK_ROOT)
    assert paper["v_iin"] == pytest.approx(ours["v_iin"], abs=1e-6)
    assert paper["v_iin"] - paper["v_x"] > 0.1
    assert abs(ours["v_x"] - ours["v_iin"]) < 0.03
    assert paper["i_n3"] < 0.5 * ours["i_n3"]
    assert paper["i_out"] < ours["i_out"]
    assert not {"v_e", "i_n8", "i_p11"} & set(paper) and set(paper["devices"]) == {"N1", "N2", "P5"}


def test_paper_run_read_as_ours_fails(tmp_path, sky130):
    # the paper's op.txt has fewer columns than ours, so reading it as ours must fail, not shift columns
    operating.operating_point("sky130", sky130, "typical", 1, SKY130_VOUT, tmp_path / "run", PDK_ROOT, paper=True)
    kit = operating.kits.kit("sky130")
    probes = operating._probes(kit, sizes.instances(sky130, "sky130"), False)
    with pytest.raises(SweepError):
        operating._read(tmp_path / "run", kit, probes)


# figures of an AC run

def decades(start, stop, per_decade):
    return start * 10 ** (np.arange(int(round(per_decade * math.log10(stop / start))) + 1) / per_decade)


def one_pole(frequencies, pole, gain=10.0):
    return gain / (1 + 1j * frequencies / pole)


@pytest.mark.parametrize("pole", [3.3e6, 7.7e4])
def test_bandwidth_of_one_pole(pole):
    frequencies = decades(1e3, 1e10, 20)
    assert operating.bandwidth_hz(frequencies, one_pole(frequencies, pole)) == pytest.approx(pole, rel=2e-3)


@pytest.mark.parametrize("factor, found", [(1 - 1e-6, True), (1 + 1e-6, False)])
def test_bandwidth_just_each_side_of_3db(factor, found):
    magnitudes = [10.0, 9.0, 10 / math.sqrt(2) * factor]
    frequencies = [1e3, 1e4, 1e5]
    if found:
        assert operating.bandwidth_hz(frequencies, magnitudes) == pytest.approx(1e5, rel=1e-4)
    else:
        with pytest.raises(ResponseError, match="does not fall 3 dB below its first value by 1e\\+05 Hz"):
            operating.bandwidth_hz(frequencies, magnitudes)


def test_bandwidth_takes_the_first_crossing():
    frequencies = [1e3, 1e4, 1e5, 1e6, 1e7]
    assert operating.bandwidth_hz(frequencies, [1.0, 0.5, 1.0, 0.5, 0.1]) < 1e5
    assert operating.bandwidth_hz(frequencies, [1.0, 1.0, 1.0, 0.5, 0.1]) > 1e5


def test_peaking_of_a_second_order_response():
    quality, natural = 2.0, 1e6
    frequencies = decades(1e3, 1e9, 200)
    s = 1j * frequencies / natural
    expected = 20 * math.log10(quality / math.sqrt(1 - 1 / (4 * quality ** 2)))
    assert operating.peaking_db(frequencies, 10 / (s ** 2 + s / quality + 1)) == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("magnitudes", [[1.0, 1.2, 1.0, 1.5, 0.1], [1.0, 1.5, 1.0, 1.2, 0.1]])
def test_peaking_takes_the_highest_rise(magnitudes):
    assert operating.peaking_db([1e3, 1e4, 1e5, 1e6, 1e7], magnitudes) == pytest.approx(20 * math.log10(1.5))


def test_a_falling_response_has_no_peaking():
    frequencies = decades(1e3, 1e10, 10)
    assert operating.peaking_db(frequencies, one_pole(frequencies, 5e6)) == 0.0


@pytest.mark.parametrize("frequencies, gains, message", [
    ([1e3, 1e4, 1e5], [10.0, math.nan, 1.0], "not a finite number"),
    ([1e3, 1e4, math.inf], [10.0, 5.0, 1.0], "not a finite number"),
    ([1e3, 1e5, 1e4], [10.0, 5.0, 1.0], "rise strictly"),
    ([1e3, 1e3, 1e4], [10.0, 5.0, 1.0], "rise strictly"),
    ([-1e3, 1e4, 1e5], [10.0, 5.0, 1.0], "positive"),
    ([1e3, 1e4], [10.0, 5.0, 1.0], "one gain each"),
    ([1e3], [10.0], "two or more"),
    ([1e3, 1e4, 1e5], [0.0, 5.0, 1.0], "zero at its first frequency"),
])
@pytest.mark.parametrize("figure", [operating.bandwidth_hz, operating.peaking_db])
def test_garbled_response_fails(figure, frequencies, gains, message):
    with pytest.raises(ResponseError, match=message):
        figure(frequencies, gains)


def made_up_devices():
    return {"N1": {"gm": 60e-6, "cgg": 80e-15, "cdb": 2e-15, "instances": 1},
            "N2": {"gm": 60e-6, "cgg": 80e-15, "cdb": 2e-15, "instances": 10},
            "N8": {"gm": 6e-6, "cgg": 8e-15, "cdb": 0.2e-15, "instances": 1},
            "P5": {"gm": 0.3e-6, "cgg": 60e-15, "cdb": 0.4e-15, "instances": 1}}


def test_input_pole_by_hand():
    # 0.5 pF + 80 fF + 800 fF + 8 fF + 2 fF + 0.4 fF = 1390.4 fF against 60 uS
    found = operating.input_pole_hz({"devices": made_up_devices()})
    assert found == pytest.approx(60e-6 / (2 * math.pi * 1390.4e-15), rel=1e-12)


@pytest.mark.parametrize("name", ["N1", "N2", "N8", "P5"])
def test_input_pole_without_a_device_fails(name):
    devices = made_up_devices()
    del devices[name]
    with pytest.raises(ResponseError, match=f"no figures of {name}"):
        operating.input_pole_hz({"devices": devices})
