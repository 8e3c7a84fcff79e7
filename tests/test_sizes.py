"""Sizes loader: every broken sizes file is refused with a message that names the fault."""

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from ginpix import kits, sizes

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
    write_sizes(tmp_path, lambda data: data["devices"].update(N5=dict(data["devices"]["N3"])))
    refused(tmp_path, "devices missing []", "unknown ['N5']")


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


def test_series_stack_is_chained_from_source_to_drain(tmp_path):
    write_sizes(tmp_path)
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
    write_sizes(tmp_path, lambda data: data["devices"]["P5"].update(units=2))
    refused(tmp_path, "P5 can have units in parallel or in series, not both")


@pytest.mark.parametrize("series", [0, 1.5, True])
def test_bad_series_count(tmp_path, series):
    write_sizes(tmp_path, lambda data: data["devices"]["P5"].update(series=series))
    refused(tmp_path, "P5.series", "expected a whole number of at least 1")
