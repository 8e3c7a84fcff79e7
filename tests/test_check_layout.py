"""Layout check of the mirror row, run on synthetic layouts and on the built GDS."""

import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CHECK = ROOT / "layout" / "check_layout.py"
GENERATOR = ROOT / "tests" / "cases" / "make_layouts.py"
BUILT = ROOT / "build" / "gds" / "rccm.gds"
# the synthetic rows are drawn with the first cut's W 3 L 3 unit, so they are checked against it
FIRST_CUT = ROOT / "tests" / "cases" / "layout_sizes_sky130.json"
CHECKS = ("ratio", "row", "dummies", "centroid", "guard ring")


def python_exe():
    return os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")


def run(*args):
    return subprocess.run([python_exe(), *map(str, args)], cwd=ROOT, capture_output=True, text=True, timeout=300)


def check(layout, sizes=FIRST_CUT):
    return run(CHECK, layout, "--sizes", sizes)


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    # A missing interpreter or klayout module must fail the tests, never skip them.
    exe = python_exe()
    if shutil.which(exe) is None:
        pytest.fail(f"PYTHON_EXE {exe} is not an executable")
    probe = run("-c", "import klayout.db")
    if probe.returncode != 0:
        pytest.fail(f"{exe} has no klayout module: {probe.stderr.strip()}")

    folder = tmp_path_factory.mktemp("layouts")
    made = run(GENERATOR, folder)
    assert made.returncode == 0, made.stdout + made.stderr
    return dict(line.split(" ", 1) for line in made.stdout.splitlines())


def failed_checks(output):
    return {name for name in CHECKS if re.search(rf"^FAIL {name}:", output, re.MULTILINE)}


@pytest.mark.parametrize("case", ["good", "good_neighbour", "good_cells", "good_no_copy", "n1_inside_left",
                                  "n1_inside_right"])
def test_good_rows_pass(cases, case):
    result = check(cases[case])
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    for name in CHECKS:
        assert re.search(rf"^PASS {name}:", output, re.MULTILINE), output
    assert output.rstrip().endswith("layout check: PASS")


FAILING = [
    ("no_dummies", {"dummies"}, ["the left end device at x 0.000 um is an N2 unit",
                                 "the right end device at x 70.000 um is an N2 unit"]),
    ("no_left_dummy", {"dummies"}, ["the left end device at x 7.000 um is an N2 unit", "1 dummy in the row"]),
    ("no_right_dummy", {"dummies"}, ["the right end device at x 77.000 um is an N2 unit", "1 dummy in the row"]),
    ("dummy_drain_on_x", {"dummies"}, ["the dummy at x 0.000 um has its drain on X",
                                       "the dummy at x 84.000 um has its drain on X"]),
    ("no_ring", {"guard ring"}, ["no p-tap (tap 65/44 under psdm 94/20)"]),
    ("ring_gap", {"guard ring"}, ["no closed p-tap ring around the row diffusion"]),
    ("ring_implant_gap", {"guard ring"}, ["no closed p-tap ring around the row diffusion"]),
    ("n1_one_left", {"centroid"}, ["4 N2 gates lie left of it and 6 right", "-7.700 um off the N2 centroid"]),
    ("n1_one_right", {"centroid"}, ["6 N2 gates lie left of it and 4 right", "+7.700 um off the N2 centroid"]),
    ("n1_past_left", {"centroid"}, ["N1 is -0.710 um off the N2 centroid, more than the 0.700 um limit"]),
    ("n1_past_right", {"centroid"}, ["N1 is +0.710 um off the N2 centroid, more than the 0.700 um limit"]),
    ("n2_nine", {"ratio", "centroid"}, ["N2 has 9 gates, not 10 times the 1 of N1"]),
    ("n2_narrow", {"ratio"}, ["10 N2 gates are W 1.5 L 3 um, not the unit W 3 L 3 um"]),
    ("n1_drain_on_e", {"ratio", "centroid"}, ["N1 has 0 gates, the sizes ask for 1", "2 tracking copies on IIN",
                                              "needs both N1 and N2 in the layout"]),
]


@pytest.mark.parametrize("case,checks,reasons", FAILING, ids=[case for case, _, _ in FAILING])
def test_faulty_rows_fail_for_their_reason(cases, case, checks, reasons):
    result = check(cases[case])
    output = result.stdout + result.stderr
    assert result.returncode == 1, output
    assert failed_checks(output) == checks, output
    for reason in reasons:
        assert reason in output
    assert output.rstrip().endswith("layout check: FAIL")


def test_one_missing_dummy_names_only_its_own_end(cases):
    for case, other in (("no_left_dummy", "right"), ("no_right_dummy", "left")):
        output = check(cases[case]).stdout
        assert f"the {other} end device" not in output


def test_tracking_copy_stays_out_of_the_mirror(cases):
    output = check(cases["good"]).stdout
    assert "PASS ratio: 10 N2 gates" in output
    assert "1 tracking copy on IIN left out at (42.000, -9.700) um" in output
    assert "tracking cop" not in check(cases["good_no_copy"]).stdout


UNUSABLE = [
    ("missing", "missing.gds: no such file"),
    ("garbled", "garbled.gds: not readable as GDS"),
    ("no_top_cell", "no_top_cell.gds: no top cell"),
    ("no_iin_label", "no IIN label on a conducting shape"),
    ("no_vss_label", "no VSS label on a conducting shape"),
    ("no_devices", "no nfet found"),
]


@pytest.mark.parametrize("case,reason", UNUSABLE, ids=[case for case, _ in UNUSABLE])
def test_unusable_input_never_passes(cases, case, reason):
    result = check(cases[case])
    assert result.returncode == 2, result.stdout + result.stderr
    assert reason in result.stderr
    assert "layout check: FAIL" in result.stdout
    assert "PASS" not in result.stdout


def sizes_copy(tmp_path, change=None):
    data = json.loads(FIRST_CUT.read_text())
    if change:
        change(data)
    path = tmp_path / "sky130.json"
    path.write_text(json.dumps(data))
    return path


def test_dummy_count_comes_from_the_sizes(cases, tmp_path):
    sizes = sizes_copy(tmp_path, lambda data: data["layout"].update(mirror_dummies=4))
    result = check(cases["good"], sizes)
    assert result.returncode == 1
    assert failed_checks(result.stdout) == {"dummies"}
    assert "2 dummies in the row, the sizes ask for 4" in result.stdout


def test_unit_count_comes_from_the_sizes(cases, tmp_path):
    def double(data):
        data["devices"]["N1"]["units"] = 2
        data["devices"]["N2"]["units"] = 20
        data["k"] /= 2

    result = check(cases["good"], sizes_copy(tmp_path, double))
    assert result.returncode == 1
    assert "N1 has 1 gate, the sizes ask for 2" in result.stdout
    assert "N2 has 10 gates, the sizes ask for 20" in result.stdout


@pytest.mark.parametrize("content,reason", [(None, "no sizes file"), ("{", "not valid JSON"),
                                            ('{"kit": "nokit"}', "unknown kit 'nokit'")])
def test_unusable_sizes_never_pass(cases, tmp_path, content, reason):
    sizes = tmp_path / "sky130.json"
    if content is not None:
        sizes.write_text(content)
    result = check(cases["good"], sizes)
    assert result.returncode == 2
    assert reason in result.stderr


def test_help_states_the_centroid_tolerance():
    result = run(CHECK, "--help")
    assert result.returncode == 0
    assert "within 0.1 of the unit pitch" in " ".join(result.stdout.split())


def test_built_layout_passes(cases):
    if not BUILT.is_file():
        pytest.fail(f"{BUILT.relative_to(ROOT)} is missing, build it with make layout")
    result = run(CHECK, BUILT)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.rstrip().endswith("layout check: PASS")
