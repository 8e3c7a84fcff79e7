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


# the old topology

@pytest.mark.parametrize("device", topology.REMOVED)
def test_device_of_the_old_input_branch_is_refused(tmp_path, device):
    path = write_sizes(tmp_path, lambda data: data["devices"].update({device: dict(data["devices"]["N4"])}))
    message = refused(tmp_path)
    assert message == (f"{path}: holds {device} of the regulated input branch, which the block no longer has; "
                       f"size it again with ginpix size")


def test_sizes_of_the_regulated_input_branch_are_refused_with_one_error(tmp_path):
    path = tmp_path / "sizes" / "sky130.json"
    path.parent.mkdir(parents=True)
    data = json.loads((ROOT / "tests" / "cases" / "regulated_sizes_sky130.json").read_text())
    data["k"] = 0.1
    path.write_text(json.dumps(data))
    message = refused(tmp_path, "holds N5, N6, P6, P7 of the regulated input branch")
    assert message.count("\n") == 0
    assert "missing" not in message


def test_first_cut_without_k_is_refused(tmp_path):
    path = tmp_path / "sizes" / "sky130.json"
    path.parent.mkdir(parents=True)
    path.write_text((ROOT / "tests" / "cases" / "firstcut_sizes_sky130.json").read_text())
    refused(tmp_path, "k: expected a number above 0, found None")


# the tracking bias

@pytest.mark.parametrize("value", [None, 0, -0.1, "0.1", True])
def test_k_missing_or_garbled(tmp_path, value):
    def change(data):
        if value is None:
            data.pop("k")
        else:
            data["k"] = value

    write_sizes(tmp_path, change)
    refused(tmp_path, "k: expected a number above 0", f"found {value!r}")


def tracking_width(share):
    """N8 at `share` times the width that k asks of it, on a unit 5 um wide with k = 0.2, so that N8
    stays above the kit's least width whatever unit the engine chose."""
    def change(data):
        for name in ("N1", "N2"):
            data["devices"][name]["w_um"] = 5.0
        data["k"] = 0.2
        data["devices"]["N8"]["w_um"] = 5.0 * data["devices"]["N1"]["units"] * 0.2 * share
    return change


@pytest.mark.parametrize("share", [1.0049, 0.9951, 1.0])
def test_n8_within_its_width_tolerance_loads(tmp_path, share):
    write_sizes(tmp_path, tracking_width(share))
    data = sizes.load("sky130", tmp_path)
    assert data["devices"]["N8"]["w_um"] == pytest.approx(5.0 * 0.2 * share, rel=1e-12)


@pytest.mark.parametrize("share", [1.0051, 0.9949, 2.0, 0.5])
def test_n8_past_its_width_tolerance_is_refused(tmp_path, share):
    write_sizes(tmp_path, tracking_width(share))
    message = refused(tmp_path, "N8 is", "times as wide as N1, but k is")
    assert message.count("\n") == 0


@pytest.mark.parametrize("factor", [1.5, 0.5])
def test_k_changed_without_n8_is_refused(tmp_path, factor):
    write_sizes(tmp_path, lambda data: data.update(k=factor * data["k"]))
    refused(tmp_path, "times as wide as N1, but k is")


@pytest.mark.parametrize("device", ["N3", "N8"])
@pytest.mark.parametrize("step", [0.5, -0.5])
def test_n3_and_n8_off_n1_length_are_refused(tmp_path, device, step):
    write_sizes(tmp_path, lambda data: data["devices"][device].update(l_um=data["devices"]["N1"]["l_um"] + step))
    refused(tmp_path, "N3 and N8 must be drawn at N1's length")


def test_n3_of_another_width_loads(tmp_path):
    # N3's width centres the gain, so only its length is tied to N1
    write_sizes(tmp_path, lambda data: data["devices"]["N3"].update(w_um=2 * data["devices"]["N3"]["w_um"]))
    sizes.load("sky130", tmp_path)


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


@pytest.mark.parametrize("wider", ["P11", "P10"])
def test_p11_and_p10_of_unequal_width_fail_in_either_order(tmp_path, wider):
    write_sizes(tmp_path, lambda data: data["devices"][wider].update(w_um=2 * data["devices"][wider]["w_um"]))
    refused(tmp_path, "P11 must be drawn exactly as P10")


@pytest.mark.parametrize("longer", ["P11", "P10"])
def test_p11_and_p10_of_unequal_length_fail_in_either_order(tmp_path, longer):
    write_sizes(tmp_path, lambda data: data["devices"][longer].update(l_um=data["devices"][longer]["l_um"] + 0.5))
    refused(tmp_path, "P11 must be drawn exactly as P10")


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
        data["devices"]["P10"].pop("series", None)
        data["devices"]["P11"]["series"] = 1

    write_sizes(tmp_path, change)
    assert sizes.load("sky130", tmp_path)["devices"]["P11"]["series"] == 1


@pytest.mark.parametrize("device, change, words", [
    ("P10", {"w_um": "0.42um"}, "P10.w_um: expected a number above 0"),
    ("P11", {"l_um": None}, "P11.l_um: expected a number above 0"),
    ("N8", {"fingers": 0}, "N8.fingers: expected a whole number of at least 1"),
    ("P11", {"w_um": 0.8, "fingers": 2}, "P11 finger width 0.4 um is under the kit minimum"),
])
def test_garbled_tracking_size(tmp_path, device, change, words):
    write_sizes(tmp_path, lambda data: data["devices"][device].update(change))
    refused(tmp_path, words)


def test_tracking_mirror_at_the_least_finger_width_loads(tmp_path):
    write_sizes(tmp_path, lambda data: [data["devices"][name].update(w_um=0.84, fingers=2) for name in ("P10", "P11")])
    assert sizes.load("sky130", tmp_path)["devices"]["P11"]["w_um"] == 0.84


def test_tracking_device_that_is_not_an_object(tmp_path):
    write_sizes(tmp_path, lambda data: data["devices"].update(N8=[0.6, 3.5]))
    refused(tmp_path, "N8 must be an object")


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


def render(root, kit_name="sky130"):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "ginpix", "render", "--kit", kit_name, "--root", str(root)],
                          cwd=root, env=environment, capture_output=True, text=True, timeout=60)


def test_render_without_n8_exits_2_with_one_line(tmp_path):
    copy_of_the_tree(tmp_path, lambda data: data["devices"].pop("N8"))
    schematic = (tmp_path / "xschem" / "sky130" / "rccm.sch").read_text()
    result = render(tmp_path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr.splitlines() == [
        f"ginpix: {tmp_path / 'sizes' / 'sky130.json'}: devices missing ['N8'], unknown []"]
    assert (tmp_path / "xschem" / "sky130" / "rccm.sch").read_text() == schematic
    assert not (tmp_path / "netlist").exists()


def test_render_of_the_old_topology_exits_2_with_one_line(tmp_path):
    copy_of_the_tree(tmp_path, lambda data: data["devices"].update(N5=dict(data["devices"]["N4"])))
    result = render(tmp_path)
    assert result.returncode == 2
    assert result.stderr.splitlines() == [
        f"ginpix: {tmp_path / 'sizes' / 'sky130.json'}: holds N5 of the regulated input branch, which the block "
        f"no longer has; size it again with ginpix size"]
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
