"""ginpix.area against layouts that Magic drew from the recorded sizes in tests/cases/area."""

import copy
import json
from pathlib import Path

import pytest

from ginpix import area
from ginpix.area import AreaError
from ginpix.kits import KitError
from ginpix.sizes import SizesError

CASES = Path(__file__).resolve().parent / "cases" / "area"
NAMES = ("committed", "compact", "varied", "large", "small", "fingered", "tall", "shifted")
TOLERANCE = 0.10
# the script snaps every edge to the 5 nm grid and the prediction does not
GRID = 0.005


def case(name):
    return json.loads((CASES / f"{name}.json").read_text())


def sizes(name="committed"):
    return copy.deepcopy(case(name)["sizes"])


def error(predicted, measured):
    return abs(predicted / measured - 1)


# against the drawn layouts


def test_every_case_is_held():
    assert sorted(path.stem for path in CASES.glob("*.json")) == sorted(NAMES)


@pytest.mark.parametrize("name", NAMES)
def test_prediction_matches_magic_box(name):
    measured = case(name)["box_um"]
    predicted = area.predict("sky130", sizes(name))
    assert predicted["width_um"] == pytest.approx(measured["width"], abs=GRID)
    assert predicted["height_um"] == pytest.approx(measured["height"], abs=GRID)


@pytest.mark.parametrize("name", NAMES)
def test_prediction_within_tolerance_of_gds_box(name):
    measured = case(name)["gds_box_um"]
    predicted = area.predict("sky130", sizes(name))
    assert error(predicted["area_um2"], measured["width"] * measured["height"]) <= TOLERANCE


def test_committed_box_to_the_grid():
    # these sizes land on the grid, so the prediction is the box itself
    predicted = area.predict("sky130", sizes())
    assert predicted["width_um"] == pytest.approx(58.41, abs=1e-9)
    assert predicted["height_um"] == pytest.approx(22.14, abs=1e-9)
    assert predicted["area_um2"] == pytest.approx(predicted["width_um"] * predicted["height_um"])


def test_two_missing_dummies_fall_outside_tolerance():
    data = sizes("varied")
    assert data["layout"]["mirror_dummies"] == 4
    data["layout"]["mirror_dummies"] = 2
    assert error(area.predict("sky130", data)["width_um"], case("varied")["box_um"]["width"]) > TOLERANCE


# which part sets the box


def test_mirror_row_sets_width_and_nmos_ring_height():
    parts = area.predict("sky130", sizes("varied"))["parts"]
    assert parts["mirror_ring"][2] > parts["nwell"][2]
    assert parts["nmos_ring"][3] > parts["nwell"][3]


def test_nwell_sets_width_and_height():
    predicted = area.predict("sky130", sizes("compact"))
    parts = predicted["parts"]
    assert parts["nwell"][2] > parts["mirror_ring"][2]
    assert parts["nwell"][3] > parts["nmos_ring"][3]
    assert predicted["width_um"] == pytest.approx(parts["nwell"][2] - parts["channel"][0])
    assert predicted["height_um"] == pytest.approx(parts["nwell"][3])


def test_nmos_ring_steps_clear_of_n1_stubs():
    # the shifted case puts N3's gate pad, on X, beside N1's source column until the ring has moved two steps
    assert area.predict("sky130", sizes("shifted"))["parts"]["nmos_shift_um"] == pytest.approx(1.0)
    assert area.predict("sky130", sizes("compact"))["parts"]["nmos_shift_um"] == pytest.approx(0.5)
    assert area.predict("sky130", sizes("committed"))["parts"]["nmos_shift_um"] == 0.0


def test_shift_widens_the_box_by_its_steps():
    data = sizes("shifted")
    unshifted = area.predict("sky130", data)
    data["devices"]["N4"].update(w_um=64.0, fingers=16)
    fewer = area.predict("sky130", data)
    assert fewer["parts"]["nmos_shift_um"] == 0.0
    finger = 0.29 + 0.25
    assert unshifted["width_um"] - fewer["width_um"] == pytest.approx(1.0 + finger)


# SG13G2 values in the same arrangement


def test_sg13g2_widens_each_mirror_slot_by_its_columns():
    data = sizes()
    data["kit"] = "sg13g2"
    sky130 = area.predict("sky130", sizes())["parts"]["mirror_ring"]
    sg13g2 = area.predict("sg13g2", data)["parts"]["mirror_ring"]
    slots = 2 + 1 + 10
    assert sg13g2[2] - sky130[2] == pytest.approx(slots * 2 * (0.38 - 0.29))


# inputs it refuses


def test_unknown_kit_fails():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        area.predict("nokit", sizes())


def test_sizes_of_another_kit_fail():
    with pytest.raises(SizesError, match="kit is 'sky130'"):
        area.predict("sg13g2", sizes())


def test_missing_device_fails():
    data = sizes()
    del data["devices"]["N3"]
    with pytest.raises(SizesError, match=r"missing \['N3'\]"):
        area.predict("sky130", data)


def test_garbled_width_fails():
    data = sizes()
    data["devices"]["P5"]["w_um"] = "0.42"
    with pytest.raises(SizesError, match="P5.w_um"):
        area.predict("sky130", data)


def test_sizes_with_the_input_branch_fail():
    data = sizes()
    data["devices"]["N5"] = dict(data["devices"]["N4"])
    with pytest.raises(SizesError, match="N5 of the regulated input branch"):
        area.predict("sky130", data)


def test_missing_layout_fails():
    data = sizes()
    del data["layout"]
    with pytest.raises(SizesError, match="mirror_dummies"):
        area.predict("sky130", data)


@pytest.mark.parametrize("device, key", [("N4", "units"), ("N3", "units"), ("P1", "series"), ("P5", "units")])
def test_count_the_script_does_not_draw_fails(device, key):
    data = sizes()
    data["devices"][device][key] = 2
    if key == "units" and device == "P5":
        data["devices"][device]["series"] = 1
    with pytest.raises(AreaError, match=f"{device} has {key} 2"):
        area.predict("sky130", data)


def test_fingered_mirror_unit_fails():
    data = sizes()
    for name in ("N1", "N2"):
        data["devices"][name]["fingers"] = 2
    with pytest.raises(AreaError, match="N1 has fingers 2"):
        area.predict("sky130", data)
