"""Fits, readers and decks of ginpix.sweeps, the kit descriptions, and the table commands without ngspice."""

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ginpix import cli, kits, opcheck, sweeps
from ginpix.kits import KitError
from ginpix.sweeps import SweepError

ROOT = Path(__file__).resolve().parent.parent
CASE = Path(__file__).resolve().parent / "cases" / "tables"
PDK_ROOT = "/opt/pdk"


# noise fit

def spectrum(thermal, flicker, exponent):
    """Density in A/sqrt(Hz) at the fit frequencies."""
    frequencies = np.asarray(sweeps.FIT_FREQUENCIES)
    return np.sqrt(thermal + flicker / frequencies ** exponent)


ROWS = {"early": (1e-24, 1e-20, 0.8), "late": (2e-24, 5e-21, 1.2)}


@pytest.mark.parametrize("order", [("early", "late"), ("late", "early")])
def test_fit_noise_recovers_each_row(order):
    errors, fits = sweeps.fit_noise(sweeps.FIT_FREQUENCIES, [spectrum(*ROWS[name]) for name in order])
    assert np.all(errors < 1e-9)
    for fit, name in zip(fits, order):
        thermal, flicker, exponent = ROWS[name]
        assert fit[0] == pytest.approx(thermal, rel=1e-6)
        assert fit[1] == pytest.approx(flicker, rel=1e-6)
        assert fit[2] == exponent


def test_fit_noise_of_pure_thermal_and_pure_flicker():
    errors, fits = sweeps.fit_noise(sweeps.FIT_FREQUENCIES, [spectrum(3e-24, 0.0, 1.0), spectrum(0.0, 4e-21, 1.0)])
    assert np.all(errors < 1e-9)

    # thermal row: no flicker, whatever the exponent
    assert fits[0, 0] == pytest.approx(3e-24, rel=1e-9, abs=0)
    assert fits[0, 1] == 0.0

    # flicker row
    assert fits[1, 0] < 1e-9 * 4e-21
    assert fits[1, 1] == pytest.approx(4e-21, rel=1e-9)
    assert fits[1, 2] == 1.0


def test_fit_noise_reports_its_relative_error():
    # a density 1 % high at 1 MHz only: S is 2.01 % high there
    density = spectrum(1e-24, 1e-20, 1.0)
    density[-1] *= 1.01
    errors, _ = sweeps.fit_noise(sweeps.FIT_FREQUENCIES, [density])
    assert 0.005 < errors[0] < 0.0201


@pytest.mark.parametrize("bad", [0.0, float("nan"), float("inf")])
def test_fit_noise_of_a_bad_density_fails(bad):
    density = spectrum(1e-24, 1e-20, 1.0)
    density[3] = bad
    with pytest.raises(SweepError, match="a noise density is zero, negative or not a number"):
        sweeps.fit_noise(sweeps.FIT_FREQUENCIES, [spectrum(1e-24, 1e-20, 1.0), density])


# Pelgrom fit

SIDES_UM = (1.0, 2.0, 3.0, 5.0)


def sizes(a, high=None):
    """Rows of sigma = a / sqrt(W L) at W = L; high names the side drawn 20 % above the law."""
    return [{"w_um": side, "l_um": side, "sigma_dvth_mv": a / side * (1.2 if side == high else 1.0)}
            for side in SIDES_UM]


def test_pelgrom_on_the_law():
    coefficient, residual = sweeps.pelgrom(sizes(5.0), "sigma_dvth_mv")
    assert coefficient == pytest.approx(5.0, rel=1e-12)
    assert residual == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("high", [SIDES_UM[0], SIDES_UM[-1]])
def test_pelgrom_with_one_point_high_first_or_last(high):
    # x / sigma is 1 / A at three sizes and 1 / (1.2 A) at one, so the fit through
    # the origin in relative error is A (3 + 1 / 1.2) / (3 + 1 / 1.44) = 1.037594 A,
    # and the high point's residual 1.037594 / 1.2 - 1 = -0.135338 is the worst
    rows = sizes(5.0, high)
    coefficient, residual = sweeps.pelgrom(rows, "sigma_dvth_mv")
    assert coefficient == pytest.approx(5.0 * (3 + 1 / 1.2) / (3 + 1 / 1.44), rel=1e-12)
    assert coefficient == pytest.approx(5.0 * 1.037594, rel=1e-6)
    assert residual == pytest.approx(1 - 1.037594 / 1.2, rel=1e-5)

    # same fit with the rows in the other order
    assert sweeps.pelgrom(rows[::-1], "sigma_dvth_mv") == pytest.approx((coefficient, residual), rel=1e-12)


@pytest.mark.parametrize("bad", [0.0, -0.5])
def test_pelgrom_of_a_sigma_that_is_not_positive_fails(bad):
    rows = sizes(5.0)
    rows[2]["sigma_dvth_mv"] = bad
    with pytest.raises(SweepError, match="sigma_dvth_mv is not positive"):
        sweeps.pelgrom(rows, "sigma_dvth_mv")


# ngspice output readers

def test_read_columns(tmp_path):
    path = tmp_path / "dc.txt"
    path.write_text(" 0 1.5e-06\n 0.05 3e-06\n 0.1 6e-06\n")
    data = sweeps.read_columns(path, 2, 3)
    assert data[2, 1] == 6e-06


@pytest.mark.parametrize("text, words", [
    (None, "is missing"),
    ("", "expected 3 rows of 2 columns"),
    (" 0 1.5e-06\n 0.05 3e-06\n", "expected 3 rows of 2 columns, found 2 of 2"),
    (" 0 1.5e-06 1\n 0.05 3e-06 1\n 0.1 6e-06 1\n", "found 3 of 3"),
    (" 0 1.5e-06\n 0.05 nan\n 0.1 6e-06\n", "not a finite number"),
    (" 0 1.5e-06\n 0.05 inf\n 0.1 6e-06\n", "not a finite number"),
    (" 0 1.5e-06\n 0.05 3e-06x\n 0.1 6e-06\n", "3e-06x"),
    (" 0 1.5e-06\n 0.05\n 0.1 6e-06\n", "dc.txt"),
])
@pytest.mark.filterwarnings("ignore:loadtxt")
def test_read_columns_of_a_bad_file_fails(tmp_path, text, words):
    path = tmp_path / "dc.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SweepError, match=words):
        sweeps.read_columns(path, 2, 3)


# table columns from raw operating points

# pfet-like values, so that I_D and V_th come negative
BSIM4 = {"id": -2e-6, "gm": 3e-5, "gds": 1e-7, "gmbs": 6e-6, "vth": -0.45, "cgg": 1.0e-15, "cgs": -6e-16,
         "cgd": -1e-16, "cgso": 2e-16, "cgdo": 1.5e-16, "cgbo": 5e-17, "capbd": 4e-16}
PSP = {"ids": -2e-6, "gm": 3e-5, "gds": 1e-7, "gmb": 6e-6, "vth": -0.45, "cgg": 1.0e-15, "cgs": 6e-16,
       "cgd": 1e-16, "cgsol": 2e-16, "cgdol": 1.5e-16, "cjd": 4e-16}


def test_columns_of_bsim4():
    table = kits.columns("bsim4", BSIM4)
    assert table["id"] == 2e-6
    assert table["vth"] == 0.45
    assert (table["gm"], table["gds"], table["gmb"]) == (3e-5, 1e-7, 6e-6)

    # 1.0 + 0.2 + 0.15 + 0.05 fF
    assert table["cgg"] == pytest.approx(1.4e-15, rel=1e-12)
    # dQg/dV comes negative: 0.6 + 0.2 fF and 0.1 + 0.15 fF
    assert table["cgs"] == pytest.approx(8e-16, rel=1e-12)
    assert table["cgd"] == pytest.approx(2.5e-16, rel=1e-12)
    assert table["cdb"] == 4e-16


def test_columns_of_psp():
    table = kits.columns("psp", PSP)
    assert table["id"] == 2e-6
    assert table["vth"] == 0.45
    assert (table["gm"], table["gds"], table["gmb"]) == (3e-5, 1e-7, 6e-6)

    # 1.0 + 0.2 + 0.15 fF, no bulk overlap
    assert table["cgg"] == pytest.approx(1.35e-15, rel=1e-12)
    # -dQg/dV comes positive: 0.6 + 0.2 fF and 0.1 + 0.15 fF
    assert table["cgs"] == pytest.approx(8e-16, rel=1e-12)
    assert table["cgd"] == pytest.approx(2.5e-16, rel=1e-12)
    assert table["cdb"] == 4e-16


def test_columns_of_arrays_take_each_magnitude():
    raw = {name: np.array([value, -value]) for name, value in BSIM4.items()}
    table = kits.columns("bsim4", raw)
    assert list(table["id"]) == [2e-6, 2e-6]
    assert list(table["vth"]) == [0.45, 0.45]


@pytest.mark.parametrize("family, raw", [("bsim4", BSIM4), ("psp", PSP)])
def test_columns_of_a_missing_quantity_fail(family, raw):
    with pytest.raises(KeyError):
        kits.columns(family, {name: value for name, value in raw.items() if name != "cgs"})


def test_every_raw_quantity_is_read():
    for family, raw in (("bsim4", BSIM4), ("psp", PSP)):
        assert set(kits.RAW[family]) == set(raw)


# kits and corners

def test_unknown_kit_names_the_known_ones():
    with pytest.raises(KitError, match=r"unknown kit 'nokit' \(known kits: sg13g2, sky130\)"):
        kits.kit("nokit")


KNOWN_CORNERS = r"\(corners: typical, slow_hot, fast_cold, ss_cold, ff_hot\)"


@pytest.mark.parametrize("name", ["nocorner", "ss_cold ", "SS_COLD", "ff-hot", "", None])
def test_unknown_corner_names_the_known_ones(name):
    with pytest.raises(KitError, match=rf"unknown corner '{name}' {KNOWN_CORNERS}"):
        kits.corner(name)


@pytest.mark.parametrize("name, expected", [
    ("typical", ("tt", 27)), ("slow_hot", ("ss", 85)), ("fast_cold", ("ff", -40)),
    ("ss_cold", ("ss", -40)), ("ff_hot", ("ff", 85)),
])
def test_corner_gives_process_and_temperature(name, expected):
    assert kits.corner(name) == expected


def test_crossing_corners_stay_out_of_the_specification_corners():
    assert tuple(kits.CORNERS) == ("typical", "slow_hot", "fast_cold")
    assert tuple(kits.TABLE_CORNERS) == ("typical", "slow_hot", "fast_cold", "ss_cold", "ff_hot")
    assert not set(kits.CROSSING_CORNERS) & set(kits.CORNERS)


def test_unknown_device_names_the_kit_devices():
    with pytest.raises(KitError, match=r"kit sky130 has no device 'sg13_lv_nmos' \(devices: nfet_01v8, pfet_01v8\)"):
        kits.kit("sky130").device("sg13_lv_nmos")


def test_missing_pdk_fails(tmp_path):
    with pytest.raises(KitError, match="sky130A is missing"):
        sweeps.sweep_deck(kits.kit("sky130"), "n", "typical", tmp_path)


def test_gate_values_run_from_zero_to_the_supply():
    gates = sweeps.vgs_values(kits.kit("sky130"))
    assert (len(gates), gates[0], gates[1], gates[-1]) == (37, 0.0, 0.05, 1.8)
    gates = sweeps.vgs_values(kits.kit("sg13g2"))
    assert (len(gates), gates[-1]) == (25, 1.2)


# decks

def statement(deck, start):
    """Values of the one deck line that begins with start."""
    found = [line.strip() for line in deck.splitlines() if line.strip().startswith(start)]
    assert len(found) == 1, start
    return [float(value) for value in found[0][len(start):].split()]


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
@pytest.mark.parametrize("corner, temp", [("typical", 27), ("slow_hot", 85), ("fast_cold", -40), ("ss_cold", -40),
                                         ("ff_hot", 85)])
def test_sweep_deck_holds_every_length_and_the_temperature(kit_name, corner, temp):
    kit = kits.kit(kit_name)
    deck = sweeps.sweep_deck(kit, "n", corner, PDK_ROOT)
    assert f".temp {temp}" in deck.splitlines()
    for index, length in enumerate(kit.grid.lengths_um, start=1):
        assert f"* L = {length:g} um" in deck
        drawn = f"L={length:g} W=1 " if kit.family == "bsim4" else f"w=1u l={length:g}u "
        assert f"Xm{index} d{index} g 0 b {kit.model('n')} {drawn}" in deck
        assert f"wrdata noise{index}.txt onoise_spectrum" in deck
    assert f"Xm{len(kit.grid.lengths_um) + 1} " not in deck


@pytest.mark.parametrize("corner, process", [("typical", "tt"), ("slow_hot", "ss"), ("fast_cold", "ff"),
                                             ("ss_cold", "ss"), ("ff_hot", "ff")])
def test_sg13g2_decks_load_the_corner_section(corner, process):
    kit = kits.kit("sg13g2")
    library = f".lib {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
    sweep = sweeps.sweep_deck(kit, "n", corner, PDK_ROOT).splitlines()
    assert f"{library} mos_{process}" in sweep
    mismatch = sweeps.mismatch_deck(kit, "n", corner, PDK_ROOT, [(1.0, 1.0)], 2, 7).splitlines()
    assert f"{library} mos_{process}_mismatch" in mismatch


@pytest.mark.parametrize("corner, process", [("typical", "tt"), ("fast_cold", "ff"), ("ss_cold", "ss")])
def test_sky130_decks_switch_mismatch(corner, process):
    kit = kits.kit("sky130")
    combined = f"{PDK_ROOT}/sky130A/libs.tech/combined"
    sweep = sweeps.sweep_deck(kit, "n", corner, PDK_ROOT).splitlines()
    assert ".param MC_MM_SWITCH=0" in sweep
    assert f".include {combined}/continuous/parameters_fet_{process}.spice" in sweep
    assert f".include {combined}/corners/{process}.spice" in sweep
    mismatch = sweeps.mismatch_deck(kit, "n", corner, PDK_ROOT, [(1.0, 1.0)], 2, 7).splitlines()
    assert ".param MC_MM_SWITCH=1" in mismatch
    assert ".param MC_MM_SWITCH=0" not in mismatch


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_pfet_sweep_runs_negative(kit_name):
    kit = kits.kit(kit_name)
    deck = sweeps.sweep_deck(kit, "p", "typical", PDK_ROOT)
    assert statement(deck, "dc vg") == [0.0, -kit.vdd, -kit.grid.vgs_step]
    gates = statement(deck, "foreach vgs")
    assert all(gate <= 0 for gate in gates) and min(gates) == -kit.vdd
    assert statement(deck, "foreach vds") == [-value for value in kit.grid.vds]
    # bulk above the grounded source
    assert statement(deck, "foreach vsb") == list(kit.grid.vsb)


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_nfet_sweep_runs_positive(kit_name):
    kit = kits.kit(kit_name)
    deck = sweeps.sweep_deck(kit, "n", "typical", PDK_ROOT)
    assert statement(deck, "dc vg") == [0.0, kit.vdd, kit.grid.vgs_step]
    assert statement(deck, "foreach vgs") == list(sweeps.vgs_values(kit))
    assert statement(deck, "foreach vds") == list(kit.grid.vds)
    # bulk below the grounded source
    assert statement(deck, "foreach vsb") == [-value for value in kit.grid.vsb]


@pytest.mark.parametrize("polarity, sign", [("n", 1), ("p", -1)])
def test_mismatch_deck_draws_every_pair(polarity, sign):
    kit = kits.kit("sky130")
    deck = sweeps.mismatch_deck(kit, polarity, "slow_hot", PDK_ROOT, [(1.0, 1.0), (2.0, 3.0)], 3, 7)
    lines = deck.splitlines()
    assert ".temp 85" in lines and ".option seed=7" in lines
    assert statement(deck, "vg g 0 dc") == [sign * 1.8]
    assert statement(deck, "vd d 0 dc") == [sign * 0.9]

    # two sizes, three pairs, two sides
    drawn = [line for line in lines if line.startswith("Xp")]
    assert len(drawn) == 12
    assert sum(" L=3 W=2 " in line for line in drawn) == 6
    assert drawn[0].startswith("Xp0a ") and drawn[-1].startswith("Xp5b ")


# table grid

@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_drain_grid_starts_in_triode_and_ends_at_the_supply(kit_name):
    kit = kits.kit(kit_name)
    assert kit.grid.vds[:3] == (0.01, 0.025, 0.05)
    assert kit.grid.vds[-1] == kit.vdd
    assert list(kit.grid.vds) == sorted(set(kit.grid.vds))


def test_longest_table_device_of_each_kit():
    # SG13G2 stops at 8 um, where its noise fit still holds
    assert kits.kit("sky130").grid.lengths_um[-3:] == (8.0, 12.0, 20.0)
    assert kits.kit("sg13g2").grid.lengths_um[-1] == 8.0


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_width_grid_holds_the_table_width(kit_name):
    grid = kits.kit(kit_name).grid
    assert grid.width_um in grid.widths_um
    assert list(grid.widths_um) == sorted(set(grid.widths_um))


# width runs

@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
@pytest.mark.parametrize("polarity, sign", [("n", 1), ("p", -1)])
def test_widths_deck_draws_every_width_at_every_length(kit_name, polarity, sign):
    kit = kits.kit(kit_name)
    deck = sweeps.widths_deck(kit, polarity, "typical", PDK_ROOT)
    lines = deck.splitlines()
    drawn = [line for line in lines if line.startswith("Xw")]
    assert len(drawn) == len(kit.grid.widths_um) * len(kit.grid.lengths_um)
    for index, (w, l) in enumerate(sweeps.width_devices(kit), start=1):
        size = f"L={l:g} W={w:g} " if kit.family == "bsim4" else f"w={w:g}u l={l:g}u "
        assert drawn[index - 1].startswith(f"Xw{index} d g 0 0 {kit.model(polarity)} {size}")
    assert statement(deck, "vd d 0 dc") == [sign * kit.vdd / 2]

    # the current and the output conductance of each device, in that order, device after device
    vectors = []
    for index, (w, l) in enumerate(sweeps.width_devices(kit), start=1):
        _, path = kits.instance(kit, polarity, f"w{index}", "d g 0 0", w, l)
        vectors += [f"@{path}[{kits.RAW[kit.family][0]}]", f"@{path}[gds]"]
    saved = [line.split()[1:] for line in lines if line.startswith("save ")]
    written = [line.split()[2:] for line in lines if line.startswith("wrdata")]
    assert [vector for chunk in saved for vector in chunk] == vectors
    assert written == saved

    # one gate sweep a chunk of saved vectors, at a fifth of the table's step
    chunks = math.ceil(2 * len(drawn) / sweeps.SAVE_CHUNK)
    gate_sweeps = [line.split()[2:] for line in lines if line.startswith("dc vg")]
    assert len(gate_sweeps) == chunks
    for start, stop, step in gate_sweeps:
        assert (float(start), float(stop)) == (0.0, sign * kit.vdd)
        assert float(step) == pytest.approx(sign * kit.grid.vgs_step / 5, rel=1e-12)
    assert [line.split()[1] for line in lines if line.startswith("wrdata")] == \
        [f"widths{index}.txt" for index in range(1, chunks + 1)]


def test_plan_holds_a_widths_run_a_device_and_corner():
    kit = kits.kit("sky130")
    runs = sweeps.plan(kit, ("typical", "slow_hot"))
    assert len(runs) == 12
    widths = [run for run in runs if run.kind == "widths"]
    assert [str(run.folder) for run in widths] == ["nfet_01v8_typical_widths", "pfet_01v8_typical_widths",
                                                   "nfet_01v8_slow_hot_widths", "pfet_01v8_slow_hot_widths"]
    assert all(sweeps.memory_mb(run, kit) == sweeps.MEMORY_MB["run"] for run in widths)


def runs_by_kind(runs):
    found = {}
    for run in runs:
        found.setdefault(run.kind, set()).add((run.device, run.corner))
    return found


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
@pytest.mark.parametrize("reverse", [False, True])
def test_plan_fits_mismatch_only_at_the_specification_corners(kit_name, reverse):
    kit = kits.kit(kit_name)
    corners = tuple(kits.TABLE_CORNERS)
    found = runs_by_kind(sweeps.plan(kit, corners[::-1] if reverse else corners))
    devices = (kit.nmos, kit.pmos)
    assert set(found) == {"sweep", "widths", "mismatch"}
    assert found["sweep"] == found["widths"] == {(device, corner) for device in devices for corner in corners}
    assert found["mismatch"] == {(device, corner) for device in devices for corner in kits.CORNERS}


@pytest.mark.parametrize("corners", [("ss_cold",), ("ff_hot",), ("ff_hot", "ss_cold")])
def test_plan_at_crossing_corners_alone_makes_no_mismatch_run(corners):
    runs = sweeps.plan(kits.kit("sky130"), corners)
    assert len(runs) == 4 * len(corners)
    assert {run.kind for run in runs} == {"sweep", "widths"}
    assert {str(run.folder) for run in runs} == {f"{device}_{corner}{suffix}" for device in ("nfet_01v8", "pfet_01v8")
                                                 for corner in corners for suffix in ("", "_widths")}


def test_tables_are_built_at_all_five_corners(tmp_path, monkeypatch):
    planned = []

    def run_all(runs, *_, **__):
        planned.extend(runs)
        raise SweepError("stopped before ngspice")

    monkeypatch.setattr(sweeps, "run_all", run_all)
    with pytest.raises(SweepError, match="stopped before ngspice"):
        sweeps.build("sky130", tmp_path / "out", tmp_path / "work", 1, PDK_ROOT)
    assert {run.corner for run in planned if run.kind == "sweep"} == set(kits.TABLE_CORNERS)
    assert {run.corner for run in planned if run.kind == "mismatch"} == set(kits.CORNERS)
    assert not (tmp_path / "out").exists()


def test_tables_of_an_unknown_corner_fail_before_any_run(tmp_path, monkeypatch):
    def run_all(*_, **__):
        raise AssertionError("a run started")

    monkeypatch.setattr(sweeps, "run_all", run_all)
    with pytest.raises(KitError, match=rf"unknown corner 'nocorner' {KNOWN_CORNERS}"):
        sweeps.build("sky130", tmp_path / "out", tmp_path / "work", 1, PDK_ROOT, corners=("ss_cold", "nocorner"))
    assert not (tmp_path / "out").exists()


# width correction

STEP = 0.01
GATES = np.round(np.arange(181) * STEP, 6)


def drain_current(gates, shift=0.0, ratio=1.0):
    """EKV channel with a leakage floor, so that gm/I_D peaks inside the sweep."""
    x = (np.asarray(gates) - shift - 0.45) / (2 * 1.3 * 0.02585)
    return ratio * (1e-6 * np.log1p(np.exp(x)) ** 2 + 1e-12)


# shifts off the 10 mV gate grid
CORRECTIONS = [(0.037, 1.0), (-0.052, 1.0), (0.037, 1.06), (-0.052, 0.95)]


@pytest.mark.parametrize("shift, ratio", CORRECTIONS)
def test_width_correction_recovers_shift_and_ratio(shift, ratio):
    found_shift, found_ratio = sweeps.width_correction(GATES, drain_current(GATES),
                                                       drain_current(GATES, shift, ratio))
    assert found_shift == pytest.approx(shift, abs=1e-3)
    assert found_ratio == pytest.approx(ratio, rel=0.01)


@pytest.mark.parametrize("shift", [0.037, -0.052])
def test_width_correction_of_swapped_curves_turns_the_sign(shift):
    reference, other = drain_current(GATES), drain_current(GATES, shift)
    forward, _ = sweeps.width_correction(GATES, reference, other)
    backward, ratio = sweeps.width_correction(GATES, other, reference)
    assert np.sign(forward) == np.sign(shift) == -np.sign(backward)
    assert backward == pytest.approx(-shift, abs=1e-3)
    assert ratio == pytest.approx(1.0, rel=0.01)


def test_width_correction_of_equal_curves_is_none():
    shift, ratio = sweeps.width_correction(GATES, drain_current(GATES), drain_current(GATES))
    assert shift == 0.0
    assert ratio == pytest.approx(1.0, rel=1e-12)


def test_width_correction_below_strong_inversion_fails():
    # the sweep stops at 0.6 V, where gm/I_D is still above a quarter of its peak
    short = GATES[GATES <= 0.6]
    with pytest.raises(SweepError, match="never reaches strong inversion"):
        sweeps.width_correction(short, drain_current(short), drain_current(short, 0.02))
    assert sweeps.width_correction(GATES, drain_current(GATES), drain_current(GATES, 0.02))[0] > 0


def test_width_correction_of_a_current_that_stalls_fails():
    other = drain_current(GATES, 0.02)
    other[120:] = other[120]
    with pytest.raises(SweepError, match="does not rise with V_GS"):
        sweeps.width_correction(GATES, drain_current(GATES), other)


# output conductance of a width

def channel_conductance(gates):
    """gds/I_D of the table's width in /V, falling from weak to strong inversion."""
    return 0.2 - 0.1 * np.asarray(gates)


# On drain_current the three readings fall at 0.40, 0.55 and 0.72 V, so a level that changes at
# 0.475 and 0.635 V gives each reading its own value.
def stepped(gates, weak, moderate, strong):
    gates = np.asarray(gates)
    return np.where(gates < 0.475, weak, np.where(gates < 0.635, moderate, strong))


def conductance_ratios(shift, ratio, levels):
    """The readings of a width whose gds/I_D is `levels` times the table's at the same place on the curve."""
    reference, other = drain_current(GATES), drain_current(GATES, shift, ratio)
    moved = GATES - shift
    return sweeps.conductance_ratios(GATES, reference, other, channel_conductance(GATES) * reference,
                                     stepped(moved, *levels) * channel_conductance(moved) * other, shift)


def test_conductance_points_are_the_check_inversion_levels():
    # opcheck hands each bias point the reading of its own level by name
    assert sweeps.CONDUCTANCE_POINTS == dict(opcheck.INVERSION) == {"weak": 0.85, "moderate": 0.5, "strong": 0.25}


@pytest.mark.parametrize("shift, ratio", CORRECTIONS)
@pytest.mark.parametrize("level", [0.8, 1.25])
def test_conductance_ratio_is_recovered(shift, ratio, level):
    found = conductance_ratios(shift, ratio, (level, level, level))
    assert list(found) == ["weak", "moderate", "strong"]
    for value in found.values():
        assert value == pytest.approx(level, rel=1e-4)


@pytest.mark.parametrize("levels", [(1.3, 1.1, 0.9), (0.9, 1.1, 1.3)])
@pytest.mark.parametrize("shift", [0.037, -0.052])
def test_each_conductance_ratio_is_read_at_its_own_level(levels, shift):
    found = conductance_ratios(shift, 1.0, levels)
    assert [found[name] for name in ("weak", "moderate", "strong")] == pytest.approx(list(levels), rel=1e-4)


def test_equal_conductances_give_a_ratio_of_one():
    current = drain_current(GATES)
    found = sweeps.conductance_ratios(GATES, current, current, 0.05 * current, 0.05 * current, 0.0)
    assert found == {"weak": 1.0, "moderate": 1.0, "strong": 1.0}


@pytest.mark.parametrize("which", ["table", "other"])
@pytest.mark.parametrize("value", [0.0, -1e-9])
def test_conductance_that_is_not_positive_fails(which, value):
    reference, other = drain_current(GATES), drain_current(GATES, 0.02)
    conductances = {"table": 0.05 * reference, "other": 0.05 * other}
    conductances[which][GATES >= 0.5] = value
    with pytest.raises(SweepError, match="output conductance of the width sweep is not positive"):
        sweeps.conductance_ratios(GATES, reference, other, conductances["table"], conductances["other"], 0.02)


# width outputs without ngspice

def output_conductance(w):
    """gds/I_D of a width in /V, (W / 1 um)^0.1 times that of the table's 1 um width."""
    return 0.05 * w ** 0.1


def write_width_outputs(folder, kit, sign=1):
    """widths1.txt onwards as the deck writes them, every width 10 mV x log2(W) above the table's width."""
    devices = sweeps.width_devices(kit)
    gates = np.round(np.arange(int(round(kit.vdd / (kit.grid.vgs_step / 5))) + 1) * kit.grid.vgs_step / 5, 6)
    columns = []
    for w, _ in devices:
        current = w * drain_current(gates, 0.01 * math.log2(w))
        columns += [current, output_conductance(w) * current]
    values = np.column_stack(columns)
    folder.mkdir(parents=True, exist_ok=True)
    for index in range(math.ceil(2 * len(devices) / sweeps.SAVE_CHUNK)):
        chunk = values[:, index * sweeps.SAVE_CHUNK:(index + 1) * sweeps.SAVE_CHUNK]
        np.savetxt(folder / f"widths{index + 1}.txt", np.column_stack([sign * gates, -sign * chunk]))
    return devices


@pytest.fixture
def width_run(tmp_path):
    kit = kits.kit("sky130")
    write_width_outputs(tmp_path / "run", kit, sign=-1)
    return kit, sweeps.Run("widths", kit.pmos, "typical", tmp_path / "run")


def test_width_outputs_give_a_row_for_every_width_and_length(width_run):
    kit, run = width_run
    sweeps.parse_widths(run, kit)
    rows = run.parsed["widths"]
    assert [(row["w_um"], row["l_um"]) for row in rows] == sweeps.width_devices(kit)
    assert kit.grid.width_um == 1.0
    for row in rows:
        assert row["dvgs_mv"] == pytest.approx(10 * math.log2(row["w_um"]), abs=1.0)
        assert row["current_ratio"] == pytest.approx(1.0, rel=0.01)
        for name in ("weak", "moderate", "strong"):
            assert row[f"gds_ratio_{name}"] == pytest.approx(row["w_um"] ** 0.1, rel=1e-6)
        if row["w_um"] == kit.grid.width_um:
            assert row["dvgs_mv"] == 0.0
            assert row["current_ratio"] == pytest.approx(1.0, rel=1e-12)


def test_written_widths_hold_the_rows(width_run, tmp_path):
    kit, run = width_run
    sweeps.parse_widths(run, kit)
    sweeps.write_widths(tmp_path, "tests", kit, [run])
    lines = (tmp_path / "widths.csv").read_text().splitlines()
    assert lines[0] == "# made by: tests (generated, so edit ginpix rather than this file)"
    assert lines[2] == ("device,corner,w_um,l_um,dvgs_mv,current_ratio,gds_ratio_weak,gds_ratio_moderate,"
                        "gds_ratio_strong")
    assert len(lines) == 3 + len(kit.grid.widths_um) * len(kit.grid.lengths_um)
    assert lines[3].startswith("pfet_01v8,typical,0.42,0.15,")


def drop_last_line(path):
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:-1]))


def garble_value(path):
    text = path.read_text().splitlines(keepends=True)
    text[50] = text[50].replace("e-", "x-", 1)
    path.write_text("".join(text))


WIDTH_GARBLES = {
    "missing": (lambda folder: (folder / "widths4.txt").unlink(), "widths4.txt is missing"),
    "short": (lambda folder: drop_last_line(folder / "widths2.txt"), "widths2.txt: expected 181 rows of 41 columns"),
    "garbled": (lambda folder: garble_value(folder / "widths3.txt"), "widths3.txt"),
    "empty": (lambda folder: (folder / "widths1.txt").write_text(""), "widths1.txt: expected 181 rows"),
}


@pytest.mark.parametrize("case", sorted(WIDTH_GARBLES))
@pytest.mark.filterwarnings("ignore:loadtxt")
def test_garbled_width_output_fails(width_run, case):
    kit, run = width_run
    garble, words = WIDTH_GARBLES[case]
    garble(run.folder)
    with pytest.raises(SweepError, match=words):
        sweeps.parse_widths(run, kit)


def last_chunk(run, kit):
    """The output file that holds the last device, its current and then its conductance."""
    return run.folder / f"widths{math.ceil(2 * len(sweeps.width_devices(kit)) / sweeps.SAVE_CHUNK)}.txt"


def test_width_output_that_fails_its_correction_names_the_device(width_run):
    # the last device, W = 5 um and L = 20 um, carries one current at every gate
    kit, run = width_run
    path = last_chunk(run, kit)
    data = np.loadtxt(path)
    data[:, -2] = data[0, -2]
    np.savetxt(path, data)
    with pytest.raises(SweepError, match="W = 5 um, L = 20 um: a current of the width sweep does not rise"):
        sweeps.parse_widths(run, kit)


def test_width_output_of_a_dead_conductance_names_the_device(width_run):
    # the same device with no output conductance at any gate
    kit, run = width_run
    path = last_chunk(run, kit)
    data = np.loadtxt(path)
    data[:, -1] = 0.0
    np.savetxt(path, data)
    with pytest.raises(SweepError, match="W = 5 um, L = 20 um: an output conductance of the width sweep is not"):
        sweeps.parse_widths(run, kit)


def test_width_output_reads_the_conductance_beside_its_own_current(width_run):
    # the conductances of the last device doubled: only its row moves, and only its gds ratios
    kit, run = width_run
    sweeps.parse_widths(run, kit)
    before = run.parsed["widths"]
    path = last_chunk(run, kit)
    data = np.loadtxt(path)
    data[:, -1] *= 2
    np.savetxt(path, data)
    sweeps.parse_widths(run, kit)
    after = run.parsed["widths"]
    assert after[:-1] == before[:-1]
    assert (after[-1]["dvgs_mv"], after[-1]["current_ratio"]) == (before[-1]["dvgs_mv"], before[-1]["current_ratio"])
    for name in ("weak", "moderate", "strong"):
        assert after[-1][f"gds_ratio_{name}"] == pytest.approx(2 * before[-1][f"gds_ratio_{name}"], rel=1e-9)


# without ngspice

@pytest.fixture
def no_ngspice(tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    return empty


def test_ngspice_off_path_fails(no_ngspice):
    with pytest.raises(SweepError, match="ngspice is not on PATH"):
        sweeps.ngspice()


def test_run_without_ngspice_fails(no_ngspice, tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    with pytest.raises(SweepError, match="ngspice is not on PATH"):
        sweeps.run_ngspice(folder, kits.kit("sky130"), PDK_ROOT)


def test_tables_command_without_ngspice_leaves_nothing(no_ngspice, tmp_path):
    out, work = tmp_path / "out", tmp_path / "work"
    env = {"PATH": str(no_ngspice), "PYTHONPATH": str(ROOT), "PDK_ROOT": PDK_ROOT}
    result = subprocess.run([sys.executable, "-m", "ginpix", "tables", "--kit", "sky130", "--out", str(out),
                             "--work", str(work)], cwd=tmp_path, env=env, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.splitlines() == ["ginpix: ngspice is not on PATH, so no table can be built"]
    assert not out.exists() and not work.exists()
    assert not (tmp_path / "out.partial").exists()


def test_tables_command_of_unknown_kit(tmp_path, capsys):
    code = cli.main(["tables", "--kit", "nokit", "--out", str(tmp_path / "out"), "--work", str(tmp_path / "work")])
    output = capsys.readouterr()
    assert code == 2
    assert output.out == ""
    assert output.err == "ginpix: unknown kit 'nokit' (known kits: sg13g2, sky130)\n"
    assert list(tmp_path.iterdir()) == []


# compare-tables

@pytest.fixture
def tree(tmp_path):
    """A root with committed tables of sky130, and a rebuilt copy of them."""
    committed, built = tmp_path / "root" / "tables" / "sky130", tmp_path / "built"
    for folder in (committed, built):
        folder.mkdir(parents=True)
        shutil.copy(CASE / "small_table.csv", folder / "nfet_01v8_typical.csv")
    return tmp_path / "root", built


def compare_tables(tree, capsys, kit="sky130"):
    root, built = tree
    code = cli.main(["compare-tables", "--kit", kit, "--root", str(root), str(built)])
    return code, capsys.readouterr()


def garble(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def test_compare_tables_of_a_copy_passes(tree, capsys):
    code, output = compare_tables(tree, capsys)
    assert code == 0
    assert output.out.startswith("PASS tables of sky130")


def test_compare_tables_of_a_changed_value_fails(tree, capsys):
    garble(tree[1] / "nfet_01v8_typical.csv", "0.0001,0.00018", "0.0001,0.00019")
    code, output = compare_tables(tree, capsys)
    assert code == 1
    assert "gm is 0.00019, committed 0.00018" in output.out
    assert "FAIL tables of sky130: 1 values differ" in output.out


def test_compare_tables_of_a_garbled_table_is_an_error(tree, capsys):
    garble(tree[1] / "nfet_01v8_typical.csv", "0.0001,0.00018", "0.0001,O.00018")
    code, output = compare_tables(tree, capsys)
    assert code == 2
    assert output.out == ""
    assert len(output.err.splitlines()) == 1
    assert re.fullmatch(r"ginpix: nfet_01v8_typical.csv:\d+: gm is not a number\n", output.err)


def test_compare_tables_of_unknown_kit_is_an_error(tree, capsys):
    code, output = compare_tables(tree, capsys, kit="nokit")
    assert code == 2
    assert "unknown kit 'nokit'" in output.err


def test_compare_tables_without_committed_tables_is_an_error(tree, capsys):
    shutil.rmtree(tree[0] / "tables")
    code, output = compare_tables(tree, capsys)
    assert code == 2
    assert output.err.startswith("ginpix: ") and "sky130 is missing" in output.err
