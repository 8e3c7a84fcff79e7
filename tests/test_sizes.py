"""Sizes loader: every broken sizes file is refused with a message that names the fault."""

import json
import re
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ginpix import kits, sizes, topology

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "sizes" / "sky130.json"


def write_sizes(root, change=None):
    data = json.loads(SOURCE.read_text())
    if change:
        change(data)
    path = root / "sizes" / "sky130.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=2))
    return path


def refused(root, *fragments):
    with pytest.raises(sizes.SizesError) as caught:
        sizes.load("sky130", root)
    message = str(caught.value)
    for fragment in fragments:
        assert fragment in message, message
    return message


def test_copy_of_the_tree_sizes_loads(tmp_path):
    write_sizes(tmp_path)
    data = sizes.load("sky130", tmp_path)
    assert data["devices"]["N2"]["units"] == 10 * data["devices"]["N1"]["units"]


def test_missing_sizes_file(tmp_path):
    refused(tmp_path, "sky130.json", "no sizes file for kit sky130")


def test_garbled_json(tmp_path):
    path = write_sizes(tmp_path)
    path.write_text(path.read_text()[:-20])
    refused(tmp_path, "sky130.json", "not valid JSON")


def test_unknown_kit(tmp_path):
    write_sizes(tmp_path)
    with pytest.raises(kits.KitError, match=r"unknown kit 'nokit' \(known kits: sg13g2, sky130\)"):
        sizes.load("nokit", tmp_path)


def test_missing_device(tmp_path):
    write_sizes(tmp_path, lambda data: data["devices"].pop("N3"))
    refused(tmp_path, "devices missing ['N3']", "unknown []")


def test_unknown_device(tmp_path):
    write_sizes(tmp_path, lambda data: data["devices"].update(N7=dict(data["devices"]["N3"])))
    refused(tmp_path, "devices missing []", "unknown ['N7']")


# the input branch

@pytest.mark.parametrize("device", ["N5", "N6", "P6", "P7"])
def test_missing_input_branch_device(tmp_path, device):
    path = write_sizes(tmp_path, lambda data: data["devices"].pop(device))
    message = refused(tmp_path)
    assert message == f"{path}: devices missing ['{device}'], unknown []"


def test_first_cut_without_the_input_branch_is_refused(tmp_path):
    path = tmp_path / "sizes" / "sky130.json"
    path.parent.mkdir(parents=True)
    path.write_text((ROOT / "tests" / "cases" / "firstcut_sizes_sky130.json").read_text())
    refused(tmp_path, "devices missing ['N5', 'N6', 'P6', 'P7'], unknown []")


# One step either way from the partner, on every quantity that draws the device. Both start 4 um wide,
# so that a narrower or split copy stays above the kit's least finger width.
@pytest.mark.parametrize("copy", sorted(topology.MATCHED))
@pytest.mark.parametrize("key, step", [("w_um", 0.01), ("w_um", -0.01), ("l_um", 0.01), ("l_um", -0.01),
                                       ("fingers", 1), ("units", 1), ("series", 1)])
def test_matched_copy_drawn_otherwise(tmp_path, copy, key, step):
    original = topology.MATCHED[copy]

    def change(data):
        for name in (copy, original):
            data["devices"][name]["w_um"] = 4.0
        size = data["devices"][copy]
        size[key] = size.get(key, 1) + step

    write_sizes(tmp_path, change)
    message = refused(tmp_path, f"{copy} must be drawn exactly as {original}")
    assert message.count("\n") == 0


@pytest.mark.parametrize("wider", ["N6", "N3"])
def test_n6_and_n3_of_unequal_width_fail_in_either_order(tmp_path, wider):
    def change(data):
        data["devices"][wider]["w_um"] = 2 * data["devices"][wider]["w_um"]

    write_sizes(tmp_path, change)
    refused(tmp_path, "N6", "N3", "N6 must be drawn exactly as N3")


@pytest.mark.parametrize("longer", ["P7", "P4"])
def test_p7_and_p4_of_unequal_length_fail_in_either_order(tmp_path, longer):
    write_sizes(tmp_path, lambda data: data["devices"][longer].update(l_um=data["devices"][longer]["l_um"] + 0.5))
    refused(tmp_path, "P7 must be drawn exactly as P4")


def test_p6_differing_from_p2_fails(tmp_path):
    write_sizes(tmp_path, lambda data: data["devices"]["P6"].update(w_um=data["devices"]["P2"]["w_um"] + 0.5))
    refused(tmp_path, "P6 must be drawn exactly as P2")


def test_matched_copies_widened_together_load(tmp_path):
    def change(data):
        for copy, original in topology.MATCHED.items():
            for name in (copy, original):
                data["devices"][name]["w_um"] = 4.0

    write_sizes(tmp_path, change)
    devices = sizes.load("sky130", tmp_path)["devices"]
    for copy, original in topology.MATCHED.items():
        drawn = [(devices[copy].get(key, 1), devices[original].get(key, 1))
                 for key in ("w_um", "l_um", "fingers", "units", "series")]
        assert all(mine == theirs for mine, theirs in drawn)


def test_series_of_one_written_out_matches_a_partner_without_it(tmp_path):
    def change(data):
        data["devices"]["N3"].pop("series", None)
        data["devices"]["N6"]["series"] = 1

    write_sizes(tmp_path, change)
    assert sizes.load("sky130", tmp_path)["devices"]["N6"]["series"] == 1


@pytest.mark.parametrize("device, change, words", [
    ("N6", {"w_um": "0.42um"}, "N6.w_um: expected a number above 0"),
    ("P7", {"l_um": None}, "P7.l_um: expected a number above 0"),
    ("N5", {"fingers": 0}, "N5.fingers: expected a whole number of at least 1"),
    ("N5", {"w_um": 0.8, "fingers": 2}, "N5 finger width 0.4 um is under the kit minimum"),
])
def test_garbled_input_branch_size(tmp_path, device, change, words):
    write_sizes(tmp_path, lambda data: data["devices"][device].update(change))
    refused(tmp_path, words)


def test_input_branch_at_the_least_finger_width_loads(tmp_path):
    write_sizes(tmp_path, lambda data: data["devices"]["N5"].update(w_um=0.84, fingers=2))
    assert sizes.load("sky130", tmp_path)["devices"]["N5"]["w_um"] == 0.84


def test_input_branch_device_that_is_not_an_object(tmp_path):
    write_sizes(tmp_path, lambda data: data["devices"].update(N5=[4.0, 0.5]))
    refused(tmp_path, "N5 must be an object")


@pytest.mark.parametrize("device,key,value", [
    ("N3", "w_um", 0), ("N3", "w_um", -0.5), ("P1", "l_um", 0), ("N4", "l_um", -1.0),
])
def test_non_positive_size(tmp_path, device, key, value):
    write_sizes(tmp_path, lambda data: data["devices"][device].update({key: value}))
    refused(tmp_path, f"{device}.{key}", "expected a number above 0", f"found {value!r}")


@pytest.mark.parametrize("key,value", [("i_ref_ua", 0), ("i_b_ua", -0.5)])
def test_non_positive_current(tmp_path, key, value):
    write_sizes(tmp_path, lambda data: data.update({key: value}))
    refused(tmp_path, key, "expected a number above 0")


@pytest.mark.parametrize("n1_units,n2_units", [(1, 9), (1, 11), (2, 10)])
def test_n2_not_ten_times_n1(tmp_path, n1_units, n2_units):
    def change(data):
        data["devices"]["N1"]["units"] = n1_units
        data["devices"]["N2"]["units"] = n2_units

    write_sizes(tmp_path, change)
    refused(tmp_path, "N2 must hold 10 times the units of N1")


# each change doubles one side of the committed unit, so it holds whatever unit the engine chose
@pytest.mark.parametrize("device,key", [
    ("N2", "w_um"), ("N1", "w_um"), ("N2", "l_um"), ("N1", "l_um"), ("N2", "fingers"),
])
def test_n1_n2_unit_mismatch(tmp_path, device, key):
    write_sizes(tmp_path, lambda data: data["devices"][device].update({key: 2 * data["devices"][device][key]}))
    refused(tmp_path, "N1 and N2 must be built from the same unit device")


@pytest.mark.parametrize("dummies", [1, 3, 0])
def test_odd_or_missing_dummy_count(tmp_path, dummies):
    write_sizes(tmp_path, lambda data: data["layout"].update(mirror_dummies=dummies))
    refused(tmp_path, "layout.mirror_dummies must be an even whole number of at least 2")


def test_missing_layout_section(tmp_path):
    write_sizes(tmp_path, lambda data: data.pop("layout"))
    refused(tmp_path, "'layout' must be an object")


def test_repeated_device_key(tmp_path):
    path = write_sizes(tmp_path)
    text = path.read_text()
    n3 = text[text.index('"N3"'):text.index("}", text.index('"N3"')) + 1]
    path.write_text(text.replace(n3, n3 + ",\n    " + n3, 1))
    refused(tmp_path, "sky130.json", "key 'N3' appears more than once")


def test_render_with_unknown_kit_exits_2_with_one_line(tmp_path):
    write_sizes(tmp_path)
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "-m", "ginpix", "render", "--kit", "nokit", "--root", str(tmp_path)],
                            cwd=tmp_path, env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr.splitlines() == ["ginpix: unknown kit 'nokit' (known kits: sg13g2, sky130)"]
    assert not (tmp_path / "xschem").exists()


def copy_of_the_tree(root, change):
    """sizes/ and xschem/ of the tree under root, the sizes changed."""
    write_sizes(root, change)
    shutil.copytree(ROOT / "xschem", root / "xschem")


def test_render_without_n5_exits_2_with_one_line(tmp_path):
    copy_of_the_tree(tmp_path, lambda data: data["devices"].pop("N5"))
    schematic = (tmp_path / "xschem" / "sky130" / "rccm.sch").read_text()
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "-m", "ginpix", "render", "--kit", "sky130", "--root", str(tmp_path)],
                            cwd=tmp_path, env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr.splitlines() == [
        f"ginpix: {tmp_path / 'sizes' / 'sky130.json'}: devices missing ['N5'], unknown []"]
    assert (tmp_path / "xschem" / "sky130" / "rccm.sch").read_text() == schematic
    assert not (tmp_path / "netlist").exists()


def test_series_stack_is_chained_from_source_to_drain(tmp_path):
    write_sizes(tmp_path, lambda data: data["devices"]["P5"].update(series=3))
    data = sizes.load("sky130", tmp_path)
    stack = [row for row in sizes.instances(data, "sky130") if row["device"].name == "P5"]
    count = data["devices"]["P5"]["series"]
    assert [row["name"] for row in stack] == [f"P5_{k}" for k in range(1, count + 1)]
    assert stack[0]["nets"]["source"] == "VDD"
    assert stack[-1]["nets"]["drain"] == "IIN"
    for upper, lower in zip(stack, stack[1:]):
        assert upper["nets"]["drain"] == lower["nets"]["source"]
        assert upper["nets"]["drain"] not in ("VDD", "IIN")
    assert all(row["nets"]["gate"] == "IBIAS" for row in stack)


def test_units_in_parallel_and_series_together(tmp_path):
    write_sizes(tmp_path, lambda data: data["devices"]["P5"].update(units=2, series=3))
    refused(tmp_path, "P5 can have units in parallel or in series, not both")


@pytest.mark.parametrize("series", [0, 1.5, True])
def test_bad_series_count(tmp_path, series):
    write_sizes(tmp_path, lambda data: data["devices"]["P5"].update(series=series))
    refused(tmp_path, "P5.series", "expected a whole number of at least 1")


@pytest.mark.parametrize("kit_name, other", [("sky130", "sg13g2"), ("sg13g2", "sky130")])
def test_render_of_the_other_kits_sizes_exits_2_with_one_line(tmp_path, kit_name, other):
    # the SKY130 sizes file put where the SG13G2 one belongs, and the reverse
    (tmp_path / "sizes").mkdir()
    shutil.copy(ROOT / "sizes" / f"{other}.json", tmp_path / "sizes" / f"{kit_name}.json")
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "-m", "ginpix", "render", "--kit", kit_name, "--root", str(tmp_path)],
                            cwd=tmp_path, env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr.splitlines() == [
        f"ginpix: {tmp_path / 'sizes' / f'{kit_name}.json'}: kit is '{other}', expected '{kit_name}'"]
    assert not (tmp_path / "xschem").exists()


DEVICE_NAMES = {"sky130": ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"),
                "sg13g2": ("sg13_lv_nmos", "sg13_lv_pmos")}


@pytest.mark.parametrize("kit_name, other", [("sky130", "sg13g2"), ("sg13g2", "sky130")])
def test_netlist_holds_only_its_own_kits_devices(kit_name, other):
    netlist = (ROOT / "netlist" / kit_name / "rccm.spice").read_text()
    instances = [line.split() for line in netlist.splitlines() if line.upper().startswith("X")]
    data = sizes.load(kit_name, ROOT)
    assert len(instances) == len(sizes.instances(data, kit_name))
    for fields in instances:
        assert fields[5] in DEVICE_NAMES[kit_name], fields
    for name in DEVICE_NAMES[other] + ("sky130_fd_pr", "sg13_"):
        if not any(name in own for own in DEVICE_NAMES[kit_name]):
            assert name not in netlist


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_schematic_uses_the_kits_symbols(kit_name):
    schematic = (ROOT / "xschem" / kit_name / "rccm.sch").read_text()
    symbols = {"sky130": "sky130_fd_pr/", "sg13g2": "sg13g2_pr/"}
    other = symbols["sg13g2" if kit_name == "sky130" else "sky130"]
    assert symbols[kit_name] in schematic
    assert other not in schematic
    # every unit its own instance, and no multiplier other than 1 on any of them
    assert not re.search(r"^(m|mult)=(?!1$)", schematic, re.MULTILINE)
