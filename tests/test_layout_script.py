"""The Magic script's own guard against met1 stubs of different nets running into each other."""

import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MAGICRC = PDK_ROOT / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
ANCHOR = "# a stub may cross only tracks and stubs of its own net\n"
# The stub offsets below were measured on the first-cut geometry, so the script draws the first cut
# rather than whatever the engine last wrote.
FIRST_CUT = ROOT / "tests" / "cases" / "layout_sizes_sky130.json"
AREA_CASES = ROOT / "tests" / "cases" / "area"

# stubs are 0.3 um wide and need 0.14 um between them, so 0.44 um apart is the least clear distance
# The extra stub starts under the X track, beside the first N2 drain stub, and runs up to IOUT.
EXTRA_STUB = ("stub IOUT [expr {{[lindex $track_x(X) 0] + {offset}}}] "
              "[expr {{$track(X) - 0.6}}]\n")


def run_script(tmp_path, offset=None, sizes=None):
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    if not MAGICRC.is_file():
        pytest.fail(f"{MAGICRC} is missing")
    for folder in ("mag", "sizes"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    if sizes is None:
        shutil.copy(FIRST_CUT, tmp_path / "sizes" / "sky130.json")
    else:
        (tmp_path / "sizes" / "sky130.json").write_text(json.dumps(sizes))
    script = tmp_path / "mag" / "sky130" / "rccm.tcl"
    text = script.read_text()
    assert ANCHOR in text
    if offset is not None:
        text = text.replace(ANCHOR, EXTRA_STUB.format(offset=offset) + ANCHOR)
    script.write_text(text)
    return subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "mag/sky130/rccm.tcl"],
                          cwd=tmp_path, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)


def test_clean_script_draws_without_collision(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert "collide" not in result.stderr
    assert "rccm: 0 Magic DRC errors" in result.stdout
    assert (tmp_path / "build" / "gds" / "rccm.gds").stat().st_size > 0


@pytest.mark.parametrize("offset", [0.43, -0.43])
def test_stub_just_inside_the_spacing_collides(tmp_path, offset):
    result = run_script(tmp_path, offset)
    assert result.returncode != 0
    assert "stubs of IOUT and X collide" in result.stderr or "stubs of X and IOUT collide" in result.stderr


@pytest.mark.parametrize("offset", [0.45, -0.45])
def test_stub_just_clear_does_not_collide(tmp_path, offset):
    result = run_script(tmp_path, offset)
    assert "collide" not in result.stderr


@pytest.mark.parametrize("name", sorted(path.stem for path in AREA_CASES.glob("*.json")))
def test_area_case_draws_clean_to_its_recorded_box(tmp_path, name):
    case = json.loads((AREA_CASES / f"{name}.json").read_text())
    result = run_script(tmp_path, sizes=case["sizes"])
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert "rccm: 0 Magic DRC errors" in result.stdout
    box = re.search(r"^rccm: ([\d.]+) um x ([\d.]+) um$", result.stdout, re.MULTILINE)
    assert box, result.stdout[-2000:]
    assert float(box[1]) == pytest.approx(case["box_um"]["width"], abs=1e-6)
    assert float(box[2]) == pytest.approx(case["box_um"]["height"], abs=1e-6)


@pytest.mark.parametrize("text", ['{"kit": "sky130", "devices": ', ""])
def test_garbled_sizes_leave_no_layout(tmp_path, text):
    for folder in ("mag", "sizes"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    (tmp_path / "sizes" / "sky130.json").write_text(text)
    stale = tmp_path / "build" / "gds" / "rccm.gds"
    stale.parent.mkdir(parents=True)
    stale.write_text("left from an earlier build")
    result = subprocess.run(["make", "-s", "layout"], cwd=tmp_path, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode != 0
    assert not stale.exists()
