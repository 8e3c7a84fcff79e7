"""Bench decks against ideal stand-ins for rccm, with figures known by hand."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ginpix import startup, step

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "build" / "benches" / "sky130"
CASES = Path(__file__).resolve().parent / "cases"

BOLTZMANN = 1.380649e-23
KELVIN = 300.15
VMID = (0.75 + 1.8) / 2

MIRROR = {"gain": 10, "fpole": 7e6, "shelf": 0, "square": 0, "i0": 1e-6, "rout": 1e15, "rnoise": 1e15}
KNEE = {"gain": 10, "vmid": VMID, "tilt": 0, "bow": 0, "droop": 0, "knee": 0.5,
        "dip": 0, "dip_at": 1.0, "dip_width": 0.03}

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$", re.IGNORECASE)
CELL = re.compile(r"^\.subckt\s+rccm\b.*?^\.ends\b[^\n]*\n", re.IGNORECASE | re.MULTILINE | re.DOTALL)
END = re.compile(r"^\.end\s*$", re.IGNORECASE | re.MULTILINE)


class BenchError(Exception):
    pass


def load_deck(name):
    path = DECKS / f"{name}.spice"
    if not path.is_file():
        raise BenchError(f"{path} is missing: run make benches")
    return path.read_text()


def run_deck(deck, standin, params, folder):
    """Runs a bench deck with the rccm cell swapped for a stand-in and returns its figures."""
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not installed")
    body, count = CELL.subn("", deck)
    if count != 1:
        raise BenchError(f"expected one .subckt rccm in the deck, found {count}")
    ends = list(END.finditer(body))
    if not ends:
        raise BenchError("the deck has no .end line")

    # The parameters are written after the deck as well, as signoff writes them, so that
    # a default .param in the deck gives way to them. ngspice keeps the last one.
    settings = "".join(f".param {name}={value!r}\n" for name, value in params.items())
    head = "* bench against a stand-in\n.param vdd=1.8 iref=0.5u\n" + settings + (CASES / standin).read_text()
    end = ends[-1].start()
    (folder / "run.sp").write_text(head + "\n" + body[:end] + settings + body[end:])

    # one thread for every ngspice run
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        raise BenchError(log[-3000:])
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


def bench(name, standin, params, folder, *wanted, deck=None):
    figures = run_deck(load_deck(name) if deck is None else deck, standin, params, folder)
    missing = [figure for figure in wanted if figure not in figures]
    if missing:
        raise BenchError(f"{name} printed no {', '.join(missing)}: {figures}")
    return figures


def mirror(**changes):
    return {**MIRROR, **changes}


def knee(**changes):
    return {**KNEE, **changes}


def minus_3db(fpole, shelf=0.0):
    """Frequency where gain*(shelf + (1 - shelf)/(1 + jf/fpole)) is 3 dB down, by bisection."""
    target = 10 ** (-3 / 20)
    low, high = 0.0, 1e4 * fpole
    for _ in range(200):
        middle = (low + high) / 2
        response = abs(shelf + (1 - shelf) / complex(1, middle / fpole))
        low, high = (middle, high) if response > target else (low, middle)
    return low


# harness


def test_missing_deck_fails(tmp_path):
    with pytest.raises(BenchError):
        bench("nodeck", "rccm_mirror.spice", mirror(), tmp_path, "bw_mhz")


@pytest.mark.parametrize("garble", [("meas ac bw_hz when", "meas ac bw_hz whenn"), ("ac dec 50 1k 10G", "ac dec 50 1k"),
                                    ("print gain_db bw_mhz", "print gain_db")])
def test_garbled_deck_fails(tmp_path, garble):
    deck = load_deck("ac").replace(*garble)
    with pytest.raises(BenchError):
        bench("ac", "rccm_mirror.spice", mirror(), tmp_path, "gain_db", "bw_mhz", deck=deck)


def test_deck_without_cell_fails(tmp_path):
    deck = CELL.sub("", load_deck("ac"))
    with pytest.raises(BenchError):
        run_deck(deck, "rccm_mirror.spice", mirror(), tmp_path)


# ac


def test_ac_single_pole(tmp_path):
    figures = bench("ac", "rccm_mirror.spice", mirror(), tmp_path, "gain_db", "bw_mhz")
    assert figures["gain_db"] == pytest.approx(20.0, abs=1e-3)
    assert figures["bw_mhz"] == pytest.approx(minus_3db(7e6) / 1e6, rel=2e-3)


def test_ac_shelf_just_below_3db_sets_bandwidth(tmp_path):
    shelf = 10 ** (-3.1 / 20)
    figures = bench("ac", "rccm_mirror.spice", mirror(shelf=shelf), tmp_path, "bw_mhz")
    assert figures["bw_mhz"] == pytest.approx(minus_3db(7e6, shelf) / 1e6, rel=5e-3)


def test_ac_shelf_just_above_3db_never_passes(tmp_path):
    with pytest.raises(BenchError):
        bench("ac", "rccm_mirror.spice", mirror(shelf=10 ** (-2.9 / 20)), tmp_path, "bw_mhz")


# thd


@pytest.mark.parametrize("iin", [50e-9, 10e-6])
@pytest.mark.parametrize("thd_db", [-39.9, -40.1])
def test_thd_second_harmonic(tmp_path, iin, thd_db):
    # square law: the second harmonic is square * modulation / 2, at 50 % modulation
    square = 4 * 10 ** (thd_db / 20)
    figures = bench("thd", "rccm_mirror.spice", mirror(square=square, i0=iin, iin=iin), tmp_path, "thd_db")
    assert figures["thd_db"] == pytest.approx(thd_db, abs=0.02)


def test_thd_of_a_linear_mirror_is_low(tmp_path):
    figures = bench("thd", "rccm_mirror.spice", mirror(iin=10e-6), tmp_path, "thd_db")
    assert figures["thd_db"] < -100


def default_input(deck):
    match = re.search(r"^\.param\s+iin\s*=\s*(\S+)\s*$", deck, re.IGNORECASE | re.MULTILINE)
    if match is None:
        raise BenchError("the thd bench has no default .param iin")
    return match.group(1)


def test_thd_default_input_is_50na(tmp_path):
    deck = load_deck("thd")
    assert default_input(deck) == "50n"

    # the stand-in's square term is centred on i0, so the figure holds only at an input of 50 nA
    square = 4 * 10 ** (-40 / 20)
    figures = bench("thd", "rccm_mirror.spice", mirror(square=square, i0=50e-9), tmp_path, "thd_db", deck=deck)
    assert figures["thd_db"] == pytest.approx(-40, abs=0.02)


def test_thd_without_default_input_fails(tmp_path):
    deck = re.sub(r"^\.param\s+iin\s*=.*\n", "", load_deck("thd"), flags=re.IGNORECASE | re.MULTILINE)
    with pytest.raises(BenchError):
        default_input(deck)
    with pytest.raises(BenchError):
        bench("thd", "rccm_mirror.spice", mirror(), tmp_path, "thd_db", deck=deck)


# rout


@pytest.mark.parametrize("gain, mirroring", [(10.31, False), (10.29, True), (9.69, False), (9.71, True)])
def test_rout_checks_its_operating_point(tmp_path, gain, mirroring):
    figures = bench("rout", "rccm_mirror.spice", mirror(gain=gain, rout=1e9), tmp_path, "rout_mohm", "iout_ua")
    assert figures["iout_ua"] == pytest.approx(gain + VMID / 1e9 / 1e-6, rel=1e-5)
    if mirroring:
        assert figures["rout_mohm"] == pytest.approx(1000, rel=1e-4)
    else:
        assert figures["rout_mohm"] == 0


# compliance


def test_compliance_knee(tmp_path):
    figures = bench("compliance", "rccm_knee.spice", knee(droop=0.16), tmp_path,
                    "err_pct", "vout_low_v", "vout_high_v")
    assert figures["err_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["vout_low_v"] == pytest.approx(0.5 - 0.01 / 0.16, abs=1e-4)
    assert figures["vout_high_v"] == pytest.approx(1.8, abs=1e-6)


@pytest.mark.parametrize("tilt", [0.01, -0.01])
def test_compliance_error_picks_the_larger_end(tmp_path, tilt):
    # the bow makes the two ends unequal, the tilt's sign picks which one is larger
    figures = bench("compliance", "rccm_knee.spice", knee(tilt=tilt, bow=0.01), tmp_path, "err_pct")
    span = 1.8 - VMID
    assert figures["err_pct"] == pytest.approx(100 * (0.01 * span + 0.01 * span ** 2), rel=1e-4)


@pytest.mark.parametrize("dip_at, low", [(0.602, 0.617), (0.3, 0.4375)])
def test_compliance_low_edge_is_the_highest_miss(tmp_path, dip_at, low):
    figures = bench("compliance", "rccm_knee.spice", knee(droop=0.16, dip=0.02, dip_at=dip_at),
                    tmp_path, "vout_low_v")
    assert figures["vout_low_v"] == pytest.approx(low, abs=1e-4)


def test_compliance_top_just_inside(tmp_path):
    tilt = 0.0099 / (1.8 - VMID)
    figures = bench("compliance", "rccm_knee.spice", knee(tilt=tilt), tmp_path,
                    "err_pct", "vout_low_v", "vout_high_v")
    assert figures["err_pct"] == pytest.approx(0.99, rel=1e-4)
    assert figures["vout_high_v"] == pytest.approx(1.8, abs=1e-6)
    assert figures["vout_low_v"] == pytest.approx(VMID - 0.01 / tilt, abs=1e-4)


def test_compliance_top_just_outside(tmp_path):
    tilt = 0.0101 / (1.8 - VMID)
    figures = bench("compliance", "rccm_knee.spice", knee(tilt=tilt), tmp_path,
                    "err_pct", "vout_low_v", "vout_high_v")
    assert figures["err_pct"] == pytest.approx(1.01, rel=1e-4)
    assert figures["vout_high_v"] == pytest.approx(VMID + 0.01 / tilt, abs=1e-4)
    assert figures["vout_low_v"] == pytest.approx(1.8, abs=1e-6)


# noise


@pytest.mark.parametrize("fpole", [7e6, 3.5e6])
def test_noise_band_follows_the_pole(tmp_path, fpole):
    rnoise = 1800.0
    figures = bench("noise", "rccm_mirror.spice", mirror(fpole=fpole, rnoise=rnoise), tmp_path, "out_na")
    band = math.pi / 2 * minus_3db(fpole) - 1
    expected = math.sqrt(4 * BOLTZMANN * KELVIN / rnoise * band) * 1e9
    assert figures["out_na"] == pytest.approx(expected, rel=5e-3)


# ac peaking


def resonance_peak_db(q):
    """Peak of a second-order low-pass above its DC gain, in dB; 0 where q is at most 1/sqrt(2)."""
    if q * q <= 0.5:
        return 0.0
    return 20 * math.log10(q / math.sqrt(1 - 1 / (4 * q * q)))


def q_for_peak(peak_db):
    """The quality factor whose peak is peak_db, from q^4 - M^2 q^2 + M^2 / 4 = 0."""
    square = 10 ** (peak_db / 10)
    return math.sqrt((square + math.sqrt(square * square - square)) / 2)


def test_ac_single_pole_has_no_peaking(tmp_path):
    figures = bench("ac", "rccm_mirror.spice", mirror(), tmp_path, "peaking_db")
    assert figures["peaking_db"] == 0


@pytest.mark.parametrize("peak_db", [0.95, 1.05, 3.0])
def test_ac_peaking_of_a_resonance(tmp_path, peak_db):
    # a case each side of the 1 dB row, and one well past it
    q = q_for_peak(peak_db)
    assert resonance_peak_db(q) == pytest.approx(peak_db, abs=1e-9)
    figures = bench("ac", "rccm_resonant.spice", {"gain": 10, "f0": 1e6, "q": q}, tmp_path, "peaking_db")
    assert figures["peaking_db"] == pytest.approx(peak_db, abs=0.01)


@pytest.mark.parametrize("rin", [20e3, 640e3])
def test_ac_reads_the_input_resistance(tmp_path, rin):
    # the detector's 0.5 pF beside rin takes 1 / (1 + (2 pi 1 kHz rin 0.5 pF)^2) of it, 4e-6 at 640 kOhm
    figures = bench("ac", "rccm_input.spice", {"gain": 10, "rin": rin}, tmp_path, "rin_kohm", "gain_db")
    shunt = (2 * math.pi * 1e3 * rin * 0.5e-12) ** 2
    assert figures["rin_kohm"] == pytest.approx(rin / 1e3 / (1 + shunt), rel=1e-6)
    assert figures["gain_db"] == pytest.approx(20 - 10 * math.log10(1 + shunt), abs=1e-4)


def test_ac_damped_resonance_has_no_peaking(tmp_path):
    figures = bench("ac", "rccm_resonant.spice", {"gain": 10, "f0": 1e6, "q": 0.6}, tmp_path, "peaking_db")
    assert figures["peaking_db"] == pytest.approx(0, abs=1e-6)


# dc


@pytest.mark.parametrize("rout", [1e7, 5e7])
def test_dc_reads_the_dark_output(tmp_path, rout):
    # with I_IN = 0 only Rout to VSS at V_OUT carries current, as a dark current does
    figures = bench("dc", "rccm_mirror.spice", mirror(rout=rout), tmp_path, "gain", "dark_na")
    assert figures["dark_na"] == pytest.approx(1e9 * VMID / rout, rel=1e-6)
    assert figures["gain"] == pytest.approx(10 + VMID / rout / 5e-6, rel=1e-6)


@pytest.mark.parametrize("garble", [("let dark_na", "let dark"), ("alter iin dc = 0", "alter iin dcc = 0")])
def test_garbled_dc_deck_fails(tmp_path, garble):
    deck = load_deck("dc").replace(*garble)
    with pytest.raises(BenchError):
        bench("dc", "rccm_mirror.spice", mirror(rout=1e7), tmp_path, "dark_na", deck=deck)


# range


@pytest.mark.parametrize("rout", [1e7, 2e7])
def test_range_reads_each_current_with_the_dark_current(tmp_path, rout):
    # Rout to VSS at V_OUT adds a fixed current, as a dark current does, so the two gains differ by
    # that current over 1 uA and over 10 uA
    figures = bench("range", "rccm_mirror.spice", mirror(rout=rout), tmp_path, "gain_1u", "gain_10u")
    dark = VMID / rout
    assert figures["gain_1u"] == pytest.approx(10 + dark / 1e-6, rel=1e-6)
    assert figures["gain_10u"] == pytest.approx(10 + dark / 10e-6, rel=1e-6)


# step


def step_figures(tmp_path, standin, params):
    run_deck(load_deck("step"), standin, params, tmp_path)
    return step.figures(*step.read(tmp_path / "step.txt"))


def second_order_overshoot_pct(q):
    zeta = 1 / (2 * q)
    return 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta * zeta))


def q_for_overshoot(percent):
    shrink = math.log(percent / 100)
    zeta = -shrink / math.sqrt(math.pi ** 2 + shrink ** 2)
    return 1 / (2 * zeta)


@pytest.mark.parametrize("percent", [9.9, 10.1])
def test_step_overshoot_of_a_resonance(tmp_path, percent):
    # a linear stand-in overshoots by the same share on both edges; one case each side of the 10 % row
    q = q_for_overshoot(percent)
    assert second_order_overshoot_pct(q) == pytest.approx(percent, rel=1e-9)
    figures = step_figures(tmp_path, "rccm_resonant.spice", {"gain": 10, "f0": 1e6, "q": q})
    assert figures["overshoot_rise_pct"] == pytest.approx(percent, abs=0.03)
    assert figures["overshoot_fall_pct"] == pytest.approx(percent, abs=0.03)
    assert figures["overshoot_pct"] == max(figures["overshoot_rise_pct"], figures["overshoot_fall_pct"])


def test_step_settling_of_a_single_pole(tmp_path):
    # I_OUT approaches each level as exp(-t / tau); it leaves the 1 % band of the final value when the
    # remaining step is 1 % of that value, so the fall, against a final value 200 times smaller, takes longer
    fpole = 1e6
    tau = 1 / (2 * math.pi * fpole)
    figures = step_figures(tmp_path, "rccm_mirror.spice", mirror(fpole=fpole))
    low, high = 10 * 50e-9, 10 * 10e-6
    assert figures["overshoot_pct"] == pytest.approx(0, abs=1e-3)
    assert figures["settle_rise_us"] == pytest.approx(1e6 * tau * math.log((high - low) / (0.01 * high)), abs=0.015)
    assert figures["settle_fall_us"] == pytest.approx(1e6 * tau * math.log((high - low) / (0.01 * low)), abs=0.015)


@pytest.mark.parametrize("low, high", [(50e-9, 1e-6), (1e-6, 15e-6)])
def test_step_at_the_edges_of_the_range(tmp_path, low, high):
    # the levels come from step_low and step_high, and a single pole settles by the same rule at each
    fpole = 1e6
    tau = 1 / (2 * math.pi * fpole)
    figures = step_figures(tmp_path, "rccm_mirror.spice", mirror(fpole=fpole, step_low=low, step_high=high))
    assert figures["settle_rise_us"] == pytest.approx(1e6 * tau * math.log((high - low) / (0.01 * high)), abs=0.015)
    assert figures["settle_fall_us"] == pytest.approx(1e6 * tau * math.log((high - low) / (0.01 * low)), abs=0.015)


# start-up


@pytest.mark.parametrize("tau", [5e-6, 20e-6])
def test_startup_reads_the_gain_50us_after_the_ramp(tmp_path, tau):
    # the stand-in's gain follows VDD through a lag of tau; after a ramp of 10 us it has reached
    # 1 - (tau / 10 us) (exp(10 us / tau) - 1) exp(-t / tau) of its full value at time t
    ramp, read_at = 10e-6, 60e-6
    share = 1 - tau / ramp * (math.exp(ramp / tau) - 1) * math.exp(-read_at / tau)
    figures = bench("startup", "rccm_supply.spice", {"gain": 10, "vfull": 1.8, "tau": tau}, tmp_path,
                    "gain_startup")
    assert figures["gain_startup"] == pytest.approx(10 * share, rel=2e-4)


@pytest.mark.parametrize("tau", [5e-6, 20e-6])
def test_startup_error_against_the_operating_point(tmp_path, tau):
    # op takes the sources' dc values, where the stand-in's gain is 10, so the error is the share left
    ramp, read_at = 10e-6, 60e-6
    share = 1 - tau / ramp * (math.exp(ramp / tau) - 1) * math.exp(-read_at / tau)
    figures = bench("startup", "rccm_supply.spice", {"gain": 10, "vfull": 1.8, "tau": tau}, tmp_path,
                    "startup_err_pct")
    assert figures["startup_err_pct"] == pytest.approx(100 * (share - 1), rel=2e-3)


def test_startup_from_dark_reads_t90(tmp_path):
    # I_IN goes from 0 to 50 nA at 20 us in 10 ns, and the stand-in's output follows through one pole,
    # so I_OUT reaches 90 % of its final value tau ln(10) after the ramp's middle
    fpole = 1e5
    tau = 1 / (2 * math.pi * fpole)
    params = mirror(fpole=fpole, iin_start=50e-9, iin_late=1)
    figures = bench("startup", "rccm_mirror.spice", params, tmp_path, "gain_startup", "startup_err_pct")
    assert figures["gain_startup"] == pytest.approx(10, rel=1e-4)
    assert figures["startup_err_pct"] == pytest.approx(0, abs=1e-2)
    found = startup.t90(*startup.read(tmp_path / "startup.txt"))
    assert found == pytest.approx(tau * math.log(10), abs=20e-9)


def test_startup_without_late_input_has_no_t90(tmp_path):
    bench("startup", "rccm_mirror.spice", mirror(iin_start=50e-9), tmp_path, "gain_startup")
    assert startup.t90(*startup.read(tmp_path / "startup.txt")) is None


# both kits


def bench_without_cell(kit_name, name):
    path = ROOT / "build" / "benches" / kit_name / f"{name}.spice"
    if not path.is_file():
        raise BenchError(f"{path} is missing: run make benches")
    text = CELL.sub("", path.read_text())
    return [line for line in text.splitlines() if not line.startswith("** s")]


@pytest.mark.parametrize("name", sorted(path.stem for path in (ROOT / "xschem" / "benches").glob("*.sch")))
def test_each_bench_is_the_same_deck_on_both_kits(name):
    # drawn once in xschem/benches/, so only the cell and the paths that xschem notes differ
    assert bench_without_cell("sky130", name) == bench_without_cell("sg13g2", name)


def test_sg13g2_benches_have_the_kits_spiceinit():
    spiceinit = ROOT / "build" / "benches" / "sg13g2" / ".spiceinit"
    assert spiceinit.is_file(), "run make benches"
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    assert spiceinit.read_bytes() == kit.read_bytes()
