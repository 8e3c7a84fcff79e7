"""Lookup in gm/ID tables written from a closed-form device law, and the readers of ginpix.tables."""

import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from ginpix import kits, sweeps, tables
from ginpix.devices import WidthCorrection
from ginpix.tables import Table, TableError

CASE = Path(__file__).resolve().parent / "cases" / "tables"

# grid of the written tables
LENGTHS = (0.2, 0.5, 1.0, 2.0, 4.0)
GATES = tuple(round(0.1 * step, 1) for step in range(11))
DRAINS = (0.1, 0.5, 1.0)
BULKS = (0.0, 0.5)

# EKV channel plus a leakage floor, so that gm/I_D peaks inside the V_GS range
THERMAL_VOLTAGE = 0.02585
SLOPE = 1.3
SPECIFIC_A = 1e-6
LEAKAGE_A = 1e-10
THERMAL = 2e-24
FLICKER = 3e-20
PER_DEVICE = {"vth", "flicker_exponent"}


def threshold(l, vsb, shift):
    return shift + 0.05 / l + 0.1 * vsb


def device(l, vgs, vds, vsb=0.0, shift=0.4):
    """Every table column of a 1 um wide device at one bias."""
    x = (vgs - threshold(l, vsb, shift)) / (2 * SLOPE * THERMAL_VOLTAGE)
    soft = math.log1p(math.exp(x))
    drain = math.exp(0.05 * vds / l)
    current = (SPECIFIC_A / l * soft ** 2 + LEAKAGE_A) * drain
    gm = SPECIFIC_A / l * soft / (1 + math.exp(-x)) / (SLOPE * THERMAL_VOLTAGE) * drain
    cgg = 1e-15 * l * (1 + vgs)
    return {"id": current, "gm": gm, "gds": 0.05 / l * current, "gmb": 0.2 * gm, "vth": threshold(l, vsb, shift),
            "cgg": cgg, "cgs": 0.6 * cgg, "cgd": 0.2 * cgg, "cdb": 5e-16, "sid_thermal": THERMAL,
            "sid_flicker": FLICKER / l, "flicker_exponent": 0.8 + 0.4 * vgs}


def write(path, width=1.0, shift=0.4, lengths=LENGTHS):
    rows = []
    for l in lengths:
        for vgs in GATES:
            for vds in DRAINS:
                for vsb in BULKS:
                    values = device(l, vgs, vds, vsb, shift)
                    rows.append([l, vgs, vds, vsb] + [values[name] * (1.0 if name in PER_DEVICE else width)
                                                      for name in sweeps.TABLE_COLUMNS[4:]])
    path.parent.mkdir(parents=True, exist_ok=True)
    sweeps.write_table(path, "tests", kits.kit("sky130"), "nfet_01v8", "typical", rows)
    return path


def lines_of(path):
    """The file's lines and the index of its header line."""
    lines = path.read_text().splitlines()
    return lines, next(index for index, line in enumerate(lines) if not line.startswith("#"))


def set_field(path, row, column, text):
    # row 1 is the first line under the header
    lines, header = lines_of(path)
    fields = lines[header + row].split(",")
    fields[lines[header].split(",").index(column)] = text
    lines[header + row] = ",".join(fields)
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture
def table(tmp_path):
    return Table(write(tmp_path / "nfet_01v8_typical.csv"), width_um=1.0)


# interpolation

def test_grid_point_holds_the_written_values(table):
    values = device(1.0, 0.6, 0.5, 0.5)
    assert table.id_w(1.0, 0.6, 0.5, 0.5) == pytest.approx(values["id"], rel=1e-4)
    assert table.gm_id(1.0, 0.6, 0.5, 0.5) == pytest.approx(values["gm"] / values["id"], rel=1e-4)
    assert table.value("vth", 1.0, 0.6, 0.5, 0.5) == pytest.approx(values["vth"], rel=1e-4)


def test_off_grid_point_follows_the_law(table):
    # between lengths 0.5 and 1, gates 0.6 and 0.7, drains 0.1 and 0.5
    values = device(0.7, 0.65, 0.3)
    assert table.id_w(0.7, 0.65, 0.3) == pytest.approx(values["id"], rel=0.03)
    assert table.gm_id(0.7, 0.65, 0.3) == pytest.approx(values["gm"] / values["id"], rel=0.03)
    assert table.gds_id(0.7, 0.65, 0.3) == pytest.approx(0.05 / 0.7, rel=0.03)
    assert table.cgg_w(0.7, 0.65, 0.3) == pytest.approx(values["cgg"], rel=0.03)


def test_drain_interpolation_is_linear_in_log_current(table):
    # ln I_D is linear in V_DS by the law, so between two drains the current is exact
    values = device(1.0, 0.6, 0.3)
    assert table.id_w(1.0, 0.6, 0.3) == pytest.approx(values["id"], rel=1e-4)


def test_per_micron_values_divide_by_the_width(tmp_path):
    path = write(tmp_path / "nfet_01v8_typical.csv")
    narrow, wide = Table(path, width_um=1.0), Table(path, width_um=2.0)
    point = (0.7, 0.65, 0.3, 0.25)
    assert wide.id_w(*point) == pytest.approx(narrow.id_w(*point) / 2, rel=1e-9, abs=0)
    assert wide.cgg_w(*point) == pytest.approx(narrow.cgg_w(*point) / 2, rel=1e-9, abs=0)
    assert wide.noise_w(*point, 1e3) == pytest.approx(narrow.noise_w(*point, 1e3) / 2, rel=1e-9, abs=0)

    # ratios and per-device values stay
    assert wide.gm_id(*point) == pytest.approx(narrow.gm_id(*point), rel=1e-9)
    assert wide.gds_id(*point) == pytest.approx(narrow.gds_id(*point), rel=1e-9)
    assert wide.value("vth", *point) == pytest.approx(narrow.value("vth", *point), rel=1e-9)
    assert wide.value("flicker_exponent", *point) == pytest.approx(narrow.value("flicker_exponent", *point),
                                                                   rel=1e-9)


def test_table_of_a_wider_device_reads_the_same_per_micron(tmp_path):
    narrow = Table(write(tmp_path / "narrow.csv", width=1.0), width_um=1.0)
    wide = Table(write(tmp_path / "wide.csv", width=2.0), width_um=2.0)
    point = (0.7, 0.65, 0.3, 0.25)
    for quantity in ("id", "gm", "gds", "gm_id", "gds_id", "cgg", "vth", "sid_thermal", "sid_flicker",
                     "flicker_exponent"):
        assert wide.value(quantity, *point) == pytest.approx(narrow.value(quantity, *point), rel=1e-4), quantity


def test_unknown_quantity_fails(table):
    with pytest.raises(TableError, match="no quantity 'gm_over_id'"):
        table.value("gm_over_id", 1.0, 0.5, 0.5)


# grid edges

MIDDLE = {"l": 1.0, "vgs": 0.5, "vds": 0.5, "vsb": 0.0}


def query(table, axis, value):
    point = dict(MIDDLE, **{axis: value})
    return table.id_w(point["l"], point["vgs"], point["vds"], point["vsb"])


@pytest.mark.parametrize("axis, value, words", [
    ("l", 0.1999, "L = 0.1999 um"), ("l", 4.0001, "L = 4.0001 um"),
    ("vgs", -0.0001, "V_GS = -0.0001 V"), ("vgs", 1.0001, "V_GS = 1.0001 V"),
    ("vds", 0.0999, "V_DS = 0.0999 V"), ("vds", 1.0001, "V_DS = 1.0001 V"),
    ("vsb", -0.0001, "V_SB = -0.0001 V"), ("vsb", 0.5001, "V_SB = 0.5001 V"),
])
def test_just_past_an_edge_names_axis_and_value(table, axis, value, words):
    with pytest.raises(TableError, match="is outside the table") as error:
        query(table, axis, value)
    assert words in str(error.value)


@pytest.mark.parametrize("axis, value", [
    ("l", 0.2), ("l", 0.2001), ("l", 4.0), ("l", 3.9999),
    ("vgs", 0.0), ("vgs", 0.0001), ("vgs", 1.0), ("vgs", 0.9999),
    ("vds", 0.1), ("vds", 0.1001), ("vds", 1.0), ("vds", 0.9999),
    ("vsb", 0.0), ("vsb", 0.0001), ("vsb", 0.5), ("vsb", 0.4999),
])
def test_edge_and_just_inside_pass(table, axis, value):
    assert query(table, axis, value) > 0


@pytest.mark.parametrize("axis", ["l", "vgs", "vds", "vsb"])
def test_query_that_is_not_a_number_fails(table, axis):
    with pytest.raises(TableError, match=tables.AXIS_NAMES[axis]):
        query(table, axis, float("nan"))


# V_GS at a gm/I_D

def scan(table, l, vds):
    """Peak gm/I_D of the interpolated curve, its V_GS, and the gm/I_D at the top of the range."""
    gates = np.linspace(0.0, 1.0, 1001)
    curve = np.array([table.gm_id(l, gate, vds) for gate in gates])
    return curve.max(), gates[np.argmax(curve)], curve[-1]


@pytest.mark.parametrize("vgs", [0.45, 0.6, 0.85])
def test_vgs_at_round_trip(table, vgs):
    assert table.vgs_at(table.gm_id(0.7, vgs, 0.3), 0.7, 0.3) == pytest.approx(vgs, abs=1e-5)


def test_vgs_at_peak_and_just_below_pass(table):
    peak, gate, _ = scan(table, 1.0, 0.5)
    assert table.vgs_at(peak, 1.0, 0.5) == pytest.approx(gate, abs=1e-9)
    assert table.vgs_at(0.999 * peak, 1.0, 0.5) > gate


def test_vgs_at_just_above_peak_fails(table):
    peak, _, _ = scan(table, 1.0, 0.5)
    with pytest.raises(TableError, match="is above the largest"):
        table.vgs_at(1.001 * peak, 1.0, 0.5)


def test_vgs_at_just_above_smallest_passes(table):
    _, _, smallest = scan(table, 1.0, 0.5)
    assert table.vgs_at(1.001 * smallest, 1.0, 0.5) == pytest.approx(1.0, abs=0.01)


def test_vgs_at_just_below_smallest_fails(table):
    _, _, smallest = scan(table, 1.0, 0.5)
    with pytest.raises(TableError, match="is below the smallest"):
        table.vgs_at(0.999 * smallest, 1.0, 0.5)


@pytest.mark.parametrize("shift, peak_vgs", [(0.35, 0.227), (0.65, 0.527)])
def test_vgs_at_takes_the_side_above_the_peak(tmp_path, shift, peak_vgs):
    # peak_vgs from the law at L = 1 um; half the peak is met once on each side of it
    table = Table(write(tmp_path / "table.csv", shift=shift), width_um=1.0)
    peak, gate, _ = scan(table, 1.0, 0.5)
    assert gate == pytest.approx(peak_vgs, abs=0.02)
    assert table.gm_id(1.0, gate - 0.15, 0.5) < 0.5 * peak

    found = table.vgs_at(0.5 * peak, 1.0, 0.5)
    assert found > gate + 0.05
    assert table.gm_id(1.0, found, 0.5) == pytest.approx(0.5 * peak, rel=1e-6)


@pytest.mark.parametrize("shift, peak_vgs", [(0.35, 0.227), (0.65, 0.527)])
def test_peak_gm_id_early_and_late(tmp_path, shift, peak_vgs):
    table = Table(write(tmp_path / "table.csv", shift=shift), width_um=1.0)
    peak, gate, _ = scan(table, 1.0, 0.5)
    found, found_gate = table.peak_gm_id(1.0, 0.5)
    assert found == pytest.approx(peak, rel=1e-4)
    assert found_gate == pytest.approx(gate, abs=2e-3)
    assert found_gate == pytest.approx(peak_vgs, abs=0.02)


def test_vgs_at_checks_its_axes(table):
    with pytest.raises(TableError, match="L = 4.0001 um"):
        table.vgs_at(10.0, 4.0001, 0.5)
    with pytest.raises(TableError, match="V_DS = 0.0999 V"):
        table.vgs_at(10.0, 1.0, 0.0999)


# V_GS at a current

@pytest.mark.parametrize("vgs", [0.1, 0.25, 0.45, 0.95])
def test_vgs_for_current_round_trip(table, vgs):
    assert table.vgs_for_current(table.id_w(0.7, vgs, 0.3), 0.7, 0.3) == pytest.approx(vgs, abs=1e-5)


def test_vgs_for_current_at_the_ends_of_the_range(table):
    low, high = table.id_w(0.7, 0.0, 0.3), table.id_w(0.7, 1.0, 0.3)
    assert table.vgs_for_current(low, 0.7, 0.3) == pytest.approx(0.0, abs=1e-6)
    assert table.vgs_for_current(high, 0.7, 0.3) == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("scale, gate", [(0.99, 0.0), (1.01, 1.0)])
def test_vgs_for_current_outside_the_range_fails(table, scale, gate):
    with pytest.raises(TableError, match="I_D/W = .* is outside"):
        table.vgs_for_current(scale * table.id_w(0.7, gate, 0.3), 0.7, 0.3)


@pytest.mark.parametrize("current", [0.0, -1e-6, float("nan")])
def test_vgs_for_current_of_no_current_fails(table, current):
    with pytest.raises(TableError, match="is outside"):
        table.vgs_for_current(current, 0.7, 0.3)


# noise

def test_noise_by_hand(table):
    # 2e-24 + 3e-20 / 0.7 / 1e4^(0.8 + 0.4 x 0.35); every part of the law is exact in the spline
    hand = 2e-24 + 3e-20 / 0.7 / 1e4 ** 0.94
    assert table.noise_w(0.7, 0.35, 0.3, 0.25, 1e4) == pytest.approx(hand, rel=1e-4)


def test_noise_of_a_wider_table_by_hand(tmp_path):
    table = Table(write(tmp_path / "wide.csv", width=2.0), width_um=2.0)
    # 2e-24 + 3e-20 / 1 / 10^1.2
    assert table.noise_w(1.0, 1.0, 0.5, 0.0, 10.0) == pytest.approx(2e-24 + 3e-20 / 10 ** 1.2, rel=1e-4)


@pytest.mark.parametrize("frequency", [0.0, -10.0, float("nan")])
def test_noise_at_no_frequency_fails(table, frequency):
    with pytest.raises(TableError, match="is not positive"):
        table.noise_w(1.0, 0.5, 0.5, 0.0, frequency)


# garbled and missing tables

def drop_row(path, row=5):
    lines, header = lines_of(path)
    del lines[header + row]
    path.write_text("\n".join(lines) + "\n")


def repeat_row(path):
    lines, header = lines_of(path)
    lines[header + 5] = lines[header + 6]
    path.write_text("\n".join(lines) + "\n")


def short_row(path, row=5):
    lines, header = lines_of(path)
    lines[header + row] = lines[header + row].rsplit(",", 1)[0]
    path.write_text("\n".join(lines) + "\n")


def swap_header(path):
    path.write_text(path.read_text().replace("gm,gds", "gds,gm", 1))


GARBLES = {
    "missing": (lambda path: path.unlink(), "is missing"),
    "empty": (lambda path: path.write_text(""), "the header is not"),
    "comments_only": (lambda path: path.write_text("# no table\n"), "the header is not"),
    "wrong_header": (swap_header, "the header is not"),
    "header_only": (lambda path: path.write_text(",".join(sweeps.TABLE_COLUMNS) + "\n"), "every row must hold"),
    "not_a_number": (lambda path: set_field(path, 3, "gm", "1.2e-5x"), "could not convert"),
    "nan": (lambda path: set_field(path, 3, "gm", "nan"), "not a finite number"),
    "row_missing": (drop_row, "rows do not fill the grid of 5 x 11 x 3 x 2"),
    "row_repeated": (repeat_row, "does not follow a full grid"),
    "short_row": (short_row, "nfet_01v8_typical.csv"),
    "negative_current": (lambda path: set_field(path, 3, "id", "-1e-9"), "a negative current"),
    "no_gate_capacitance": (lambda path: set_field(path, 3, "cgg", "0"), "not positive"),
}


@pytest.mark.parametrize("case", sorted(GARBLES))
def test_garbled_table_fails(tmp_path, case):
    path = write(tmp_path / "nfet_01v8_typical.csv")
    garble, words = GARBLES[case]
    garble(path)
    with pytest.raises(TableError, match=words):
        Table(path, width_um=1.0)


def test_three_lengths_fail_and_four_pass(tmp_path):
    Table(write(tmp_path / "four.csv", lengths=LENGTHS[:4]), width_um=1.0)
    with pytest.raises(TableError, match="L needs at least four points"):
        Table(write(tmp_path / "three.csv", lengths=LENGTHS[:3]), width_um=1.0)


# load by kit

def test_load_reads_the_kit_table(tmp_path):
    write(tables.path_for("sky130", "nfet_01v8", "typical", tmp_path))
    table = tables.load("sky130", "nfet_01v8", "typical", tmp_path)
    assert table.width_um == 1.0
    assert table.id_w(1.0, 0.6, 0.5) == pytest.approx(device(1.0, 0.6, 0.5)["id"], rel=1e-4)


@pytest.mark.parametrize("kit, name, corner, words", [
    ("nokit", "nfet_01v8", "typical", "unknown kit 'nokit'"),
    ("sky130", "sg13_lv_nmos", "typical", "has no device 'sg13_lv_nmos'"),
    ("sky130", "nfet_01v8", "nocorner", "unknown corner 'nocorner'"),
])
def test_load_of_an_unknown_name_fails(tmp_path, kit, name, corner, words):
    write(tables.path_for("sky130", "nfet_01v8", "typical", tmp_path))
    with pytest.raises(kits.KitError, match=words):
        tables.load(kit, name, corner, tmp_path)


def test_load_of_a_missing_corner_fails(tmp_path):
    write(tables.path_for("sky130", "nfet_01v8", "typical", tmp_path))
    with pytest.raises(TableError, match="nfet_01v8_slow_hot.csv is missing"):
        tables.load("sky130", "nfet_01v8", "slow_hot", tmp_path)


# Pelgrom coefficients

@pytest.fixture
def pelgrom_root(tmp_path):
    folder = tmp_path / "tables" / "sky130"
    folder.mkdir(parents=True)
    shutil.copy(CASE / "pelgrom.csv", folder / "pelgrom.csv")
    return tmp_path


def test_pelgrom_reads_the_device_row(pelgrom_root):
    assert tables.pelgrom("sky130", "nfet_01v8", "typical", pelgrom_root) == (5.27, 0.215)
    assert tables.pelgrom("sky130", "pfet_01v8", "typical", pelgrom_root) == (8.13, 0.169)


def replace(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


PELGROM_GARBLES = {
    "wrong_header": ("a_vth_mv_um,a_beta_pct_um", "a_beta_pct_um,a_vth_mv_um", "the header is not"),
    "no_row": ("nfet_01v8,typical", "nfet_01v8,slow_hot", "0 rows for nfet_01v8 at typical"),
    "two_rows": ("pfet_01v8,typical", "nfet_01v8,typical", "2 rows for nfet_01v8 at typical"),
    "not_a_number": ("5.27", "5.27mV", "is not two numbers"),
    "short_row": (",5.27,0.215,13.9,16.9", ",5.27", "is not two numbers"),
    "zero_vth": ("5.27", "0", "are not positive numbers"),
    "negative_beta": ("0.215", "-0.215", "are not positive numbers"),
    "nan": ("5.27", "nan", "are not positive numbers"),
}


@pytest.mark.parametrize("case", sorted(PELGROM_GARBLES))
def test_garbled_pelgrom_fails(pelgrom_root, case):
    old, new, words = PELGROM_GARBLES[case]
    replace(pelgrom_root / "tables" / "sky130" / "pelgrom.csv", old, new)
    with pytest.raises(TableError, match=words):
        tables.pelgrom("sky130", "nfet_01v8", "typical", pelgrom_root)


def test_missing_pelgrom_fails(tmp_path):
    with pytest.raises(TableError, match="pelgrom.csv is missing"):
        tables.pelgrom("sky130", "nfet_01v8", "typical", tmp_path)


def test_pelgrom_of_unknown_kit_fails(pelgrom_root):
    with pytest.raises(kits.KitError, match="nokit"):
        tables.pelgrom("nokit", "nfet_01v8", "typical", pelgrom_root)


# rebuilt against committed

TABLE = "nfet_01v8_typical.csv"


def names(difference, file, words):
    # file, a line number, then column and values
    return re.fullmatch(rf"{re.escape(file)}:\d+: {re.escape(words)}", difference) is not None


@pytest.fixture
def folders(tmp_path):
    committed, built = tmp_path / "committed", tmp_path / "built"
    for folder in (committed, built):
        folder.mkdir()
        shutil.copy(CASE / "small_table.csv", folder / TABLE)
        shutil.copy(CASE / "pelgrom.csv", folder / "pelgrom.csv")
    return committed, built


def test_identical_folders_agree(folders):
    assert tables.compare(*folders) == []


# row 2 holds id = 1e-05, held to its relative tolerance; row 1 holds id = 1e-14, where the floor of 1e-15 A is the larger
@pytest.mark.parametrize("row, committed, built", [
    (2, "1e-05", "1.000199e-05"), (2, "1.000199e-05", "1e-05"),
    (2, "1e-05", "0.999801e-05"), (2, "0.999801e-05", "1e-05"),
    (1, "1e-14", "1.099e-14"), (1, "1.099e-14", "1e-14"),
])
def test_just_inside_the_tolerance_agrees(folders, row, committed, built):
    set_field(folders[0] / TABLE, row, "id", committed)
    set_field(folders[1] / TABLE, row, "id", built)
    assert tables.compare(*folders) == []


@pytest.mark.parametrize("row, committed, built", [
    (2, "1e-05", "1.000201e-05"), (2, "1.000201e-05", "1e-05"),
    (2, "1e-05", "0.999799e-05"), (2, "0.999799e-05", "1e-05"),
    (1, "1e-14", "1.101e-14"), (1, "1.101e-14", "1e-14"),
])
def test_just_past_the_tolerance_differs(folders, row, committed, built):
    set_field(folders[0] / TABLE, row, "id", committed)
    set_field(folders[1] / TABLE, row, "id", built)
    differences = tables.compare(*folders)
    assert len(differences) == 1
    assert names(differences[0], TABLE, f"id is {built}, committed {committed}")


def test_floor_of_the_flicker_exponent(folders):
    # 0.84 moves by 0.019, then by 0.021, against the floor of 0.02
    set_field(folders[1] / TABLE, 2, "flicker_exponent", "0.859")
    assert tables.compare(*folders) == []
    set_field(folders[1] / TABLE, 2, "flicker_exponent", "0.861")
    differences = tables.compare(*folders)
    assert len(differences) == 1
    assert names(differences[0], TABLE, "flicker_exponent is 0.861, committed 0.84")


def test_difference_names_the_file_line(folders):
    # the first row under the header is line 3 of small_table.csv
    set_field(folders[1] / TABLE, 1, "gm", "3e-12")
    assert tables.compare(*folders) == [f"{TABLE}:3: gm is 3e-12, committed 2.5e-12"]


def test_key_column_is_held_as_written(folders):
    set_field(folders[1] / TABLE, 2, "vgs", "0.95")
    differences = tables.compare(*folders)
    assert len(differences) == 1
    assert names(differences[0], TABLE, "vgs is 0.95, committed 0.9")


def test_device_column_of_pelgrom_is_held(folders):
    replace(folders[1] / "pelgrom.csv", "pfet_01v8", "nfet_01v8")
    differences = tables.compare(*folders)
    assert len(differences) == 1
    assert names(differences[0], "pelgrom.csv", "device is nfet_01v8, committed pfet_01v8")


def test_missing_and_extra_files_are_reported(folders):
    committed, built = folders
    (built / TABLE).rename(built / "pfet_01v8_typical.csv")
    assert tables.compare(committed, built) == [f"{TABLE}: not rebuilt",
                                                "pfet_01v8_typical.csv: rebuilt but not committed"]


def test_other_columns_are_reported(folders):
    swap_header(folders[1] / TABLE)
    assert tables.compare(*folders) == [f"{TABLE}: the columns differ"]


def test_missing_row_is_reported(folders):
    drop_row(folders[1] / TABLE, row=3)
    assert tables.compare(*folders) == [f"{TABLE}: 3 rows committed, 2 rebuilt"]


@pytest.mark.parametrize("text, words", [("1.2e-5x", "gm is not a number"), ("nan", "gm is not a finite number"),
                                         ("", "gm is not a number")])
def test_garbled_number_fails(folders, text, words):
    set_field(folders[1] / TABLE, 2, "gm", text)
    with pytest.raises(TableError, match=words):
        tables.compare(*folders)


def test_short_row_fails(folders):
    short_row(folders[1] / TABLE, row=2)
    with pytest.raises(TableError, match="expected 16 fields"):
        tables.compare(*folders)


def test_empty_rebuilt_table_fails(folders):
    (folders[1] / TABLE).write_text("")
    with pytest.raises(TableError, match="holds no header"):
        tables.compare(*folders)


@pytest.mark.parametrize("which", [0, 1])
def test_missing_folder_fails(folders, which):
    shutil.rmtree(folders[which])
    with pytest.raises(TableError, match=f"{folders[which].name} is missing"):
        tables.compare(*folders)


def test_empty_committed_folder_fails(folders):
    committed, built = folders
    for path in committed.iterdir():
        path.unlink()
    with pytest.raises(TableError, match="holds no table"):
        tables.compare(committed, built)


# width correction

@pytest.fixture
def widths(tmp_path):
    path = tmp_path / "widths.csv"
    shutil.copy(CASE / "widths.csv", path)
    return path


def flat(correction):
    shift, ratio, gds = correction
    return (shift, ratio, *gds)


@pytest.mark.parametrize("device, w, l, shift, ratio, gds", [
    ("nfet_01v8", 0.5, 0.5, 0.020, 0.9, (1.3, 1.2, 1.1)), ("nfet_01v8", 4.0, 2.0, -0.008, 1.2, (0.7, 0.85, 0.9)),
    ("nfet_01v8", 1.0, 2.0, 0.0, 1.0, (1.0, 1.0, 1.0)), ("pfet_01v8", 0.5, 2.0, -0.040, 0.96, (1.3, 1.15, 1.05)),
    ("pfet_01v8", 4.0, 0.5, 0.060, 1.04, (0.9, 0.95, 0.98)),
])
def test_width_correction_at_grid_points(widths, device, w, l, shift, ratio, gds):
    found = WidthCorrection(widths, device, "typical")(w, l)
    assert flat(found) == pytest.approx((shift, ratio, *gds), abs=1e-12)


@pytest.mark.parametrize("w, l, shift_mv, ratio, gds", [
    # halfway in log W and log L between four grid points: the mean of the four
    (2.0, 1.0, (0 + 0 - 16 - 8) / 4, (1 + 1 + 1.1 + 1.2) / 4,
     ((1 + 1 + 0.8 + 0.7) / 4, (1 + 1 + 0.9 + 0.85) / 4, (1 + 1 + 0.95 + 0.9) / 4)),
    # halfway in log W at a grid length
    (2.0, 2.0, -4.0, 1.1, (0.85, 0.925, 0.95)), (math.sqrt(0.5), 0.5, 10.0, 0.95, (1.15, 1.1, 1.05)),
    # a quarter of the way from 1 to 4 um in log W
    (math.sqrt(2), 0.5, -4.0, 1.025, (0.95, 0.975, 0.9875)),
])
def test_width_correction_between_grid_points(widths, w, l, shift_mv, ratio, gds):
    found = WidthCorrection(widths, "nfet_01v8", "typical")(w, l)
    assert flat(found) == pytest.approx((shift_mv / 1000, ratio, *gds), abs=1e-12)


def test_width_correction_reads_rows_in_any_order(widths):
    lines = widths.read_text().splitlines()
    header = next(index for index, line in enumerate(lines) if not line.startswith("#"))
    widths.write_text("\n".join(lines[:header + 1] + lines[:header:-1]) + "\n")
    found = WidthCorrection(widths, "pfet_01v8", "typical")(2.0, 1.0)
    assert flat(found) == pytest.approx(((0 + 0 + 60 + 70) / 4000, (1 + 1 + 1.04 + 1.02) / 4,
                                         (1 + 1 + 0.9 + 0.6) / 4, (1 + 1 + 0.95 + 0.75) / 4,
                                         (1 + 1 + 0.98 + 0.85) / 4), abs=1e-12)


WIDE_ROW = "nfet_01v8,typical,4,2,-8,1.2,0.7,0.85,0.9"
WIDTH_GARBLES = {
    "wrong_header": ("dvgs_mv,current_ratio", "current_ratio,dvgs_mv", "the header is not"),
    "swapped_gds_header": ("gds_ratio_weak,gds_ratio_moderate", "gds_ratio_moderate,gds_ratio_weak",
                           "the header is not"),
    "old_header": (",gds_ratio_weak,gds_ratio_moderate,gds_ratio_strong", "", "the header is not"),
    "not_a_number": ("-8,1.2", "-8mV,1.2", "could not convert"),
    "gds_not_a_number": ("0.7,0.85,0.9", "0.7,0.85x,0.9", "could not convert"),
    "nan": ("-8,1.2", "nan,1.2", "do not fill a grid"),
    "gds_nan": ("0.7,0.85,0.9", "0.7,nan,0.9", "do not fill a grid"),
    "row_missing": (WIDE_ROW + "\n", "", "do not fill a grid"),
    "row_repeated": (WIDE_ROW, "nfet_01v8,typical,0.5,0.5,20,0.9,1.3,1.2,1.1", "do not fill a grid"),
    "row_twice": (WIDE_ROW, WIDE_ROW + "\n" + WIDE_ROW, "do not fill a grid"),
    "row_short_of_gds": (WIDE_ROW, "nfet_01v8,typical,4,2,-8,1.2,0.7,0.85", "widths.csv"),
}


@pytest.mark.parametrize("case", sorted(WIDTH_GARBLES))
def test_garbled_width_correction_fails(widths, case):
    old, new, words = WIDTH_GARBLES[case]
    replace(widths, old, new)
    with pytest.raises(TableError, match=words):
        WidthCorrection(widths, "nfet_01v8", "typical")


@pytest.mark.parametrize("device, corner", [("nfet_01v8", "slow_hot"), ("sg13_lv_nmos", "typical")])
def test_width_correction_of_a_missing_device_or_corner_fails(widths, device, corner):
    with pytest.raises(TableError, match=f"no rows for {device} at {corner}"):
        WidthCorrection(widths, device, corner)


def test_missing_width_correction_fails(tmp_path):
    with pytest.raises(TableError, match="widths.csv is missing"):
        WidthCorrection(tmp_path / "widths.csv", "nfet_01v8", "typical")


def test_written_width_correction_reads_back(tmp_path):
    kit = kits.kit("sky130")
    rows = [{"w_um": w, "l_um": l, "dvgs_mv": 10 * math.log2(w) + l, "current_ratio": 1 + 0.01 * l,
             "gds_ratio_weak": 1 + 0.02 * l, "gds_ratio_moderate": 1 - 0.01 * l, "gds_ratio_strong": 1 + 0.005 * w}
            for w in kit.grid.widths_um for l in kit.grid.lengths_um]
    run = sweeps.Run("widths", kit.nmos, "typical", tmp_path, parsed={"widths": rows})
    sweeps.write_widths(tmp_path, "tests", kit, [run])
    correction = WidthCorrection(tmp_path / "widths.csv", kit.nmos, "typical")
    assert flat(correction(2.0, 12.0)) == pytest.approx((0.022, 1.12, 1.24, 0.88, 1.01), rel=1e-4)
    assert flat(correction(0.42, 0.15)) == pytest.approx(
        ((10 * math.log2(0.42) + 0.15) / 1000, 1.0015, 1.003, 0.9985, 1.0021), rel=1e-4)
