"""Holds seven bench figures of the pixel against hand relations and a second simulation."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import runs, startup
from .step import BAND as SETTLE_BAND
from .step import StepError

# stimulus of the thd bench
THD_FREQUENCY_HZ = 10e3
THD_AMPLITUDE_NA = 25.0

NOISE_LOW_HZ = 1.0

# Tolerances are in percent of the hand figure, and in dB for THD. The hand pole
# leaves out gds of N1 and P5 and the poles at X, G4 and E, which cost 0.2 to
# 0.4 % on the tracking-bias sizes. The THD rule takes N1 as exponential and C_in
# as constant, while N1 runs in moderate inversion near 68 nA, which costs 0.6 to
# 0.9 dB. The DC difference spans 100 mV of V_OUT, over which rout bends by about
# 0.15 %. The noise sum integrates the same spectrum as the bench, only by
# trapezoids. The input resistance at 1 kHz is 1 / (gm + gds) of N1 beside the hand's 1 / gm, which the
# SKY130 schematic puts 0.1 to 0.3 % apart. The falling edge of the step bench ends at 50 nA, where the
# input pole is the slowest one: an exponential diode that discharges C_in from far above its final current
# comes within 1 % of it after ln(100) C_in / gm1, to 0.3 %, while N1 near 68 nA is in moderate inversion
# and the poles at X, G4 and E add their own tails, which the SKY130 schematic puts at 3.7 to 4.9 % over the
# hand. The start-up from dark steps I_IN from 0 to 50 nA while IIN is still charging from P5's current, so
# the hand takes N1's current at the step from the bench's own I_OUT there and lets the input pole of the
# final current bring it to 90 %; C_in and gm1 fall with the voltage on the way up, which the hand holds at
# their final values, and the SKY130 schematic reads 8 to 22 % under it. A factor of 2 is 6 dB or 50 to
# 100 %, far outside every tolerance.
TOLERANCES = {"bw_mhz": 3.0, "rout_mohm": 2.0, "thd_db": 1.5, "out_na": 1.0, "rin_kohm": 3.0,
              "settle_fall_us": 15.0, "t90_us": 30.0}

# row of values.csv, suffix of its place, unit
BENCH_ROWS = {
    "bw_mhz": ("bw", "", "MHz"),
    "rout_mohm": ("rout", "", "MOhm"),
    "thd_db": ("thd", " iin=50n", "dB"),
    "out_na": ("noise", "", "nA RMS"),
}

# the start-up bench's run from dark, I_IN = 0 until 20 us and 50 nA after, as signoff names its folder
DARK_START = "_iin_late_1_iin_start_50n"

# figures that no row holds, read from the logs of a bench: bench, what follows the corner in its folder's
# name, log; the step and start-up benches' figures come from their post scripts, whose output signoff keeps
# in post.log
LOG_FIGURES = {"rin_kohm": ("ac", "", "run.log"), "settle_fall_us": ("step", "", "post.log"),
               "t90_us": ("startup", DARK_START, "post.log")}

HAND_FIGURES = ("pole_gm1_us", "pole_cin_pf", "thd_gm1_us", "thd_id1_na", "thd_cin_pf",
                "rout_vlow_v", "rout_ilow_ua", "rout_vhigh_v", "rout_ihigh_ua")



class HandcheckError(runs.RunError):
    pass


@dataclass
class Comparison:
    corner: str
    figure: str
    bench: float
    hand: float

    @property
    def in_db(self):
        return self.figure == "thd_db"

    @property
    def error(self):
        """Difference in dB for THD, otherwise bench over hand less one, in percent."""
        if self.in_db:
            return self.bench - self.hand
        if self.hand == 0:
            return math.inf
        return 100 * (self.bench / self.hand - 1)

    @property
    def tolerance(self):
        return TOLERANCES[self.figure]

    @property
    def passed(self):
        return abs(self.error) <= self.tolerance

    def line(self):
        unit = "dB" if self.in_db else "%"
        verdict = "ok" if self.passed else "FAIL"
        return (f"{self.corner:<10}{self.figure:<15}{self.bench:>12.5g}{self.hand:>12.5g}"
                f"{self.error:>+10.3f} {unit:<3}{self.tolerance:>6g} {unit:<3}{verdict}")


# hand relations


def pole_mhz(gm_us, cin_pf):
    if cin_pf <= 0:
        raise HandcheckError(f"input capacitance of {cin_pf:g} pF is not positive")
    return gm_us / (2 * math.pi * cin_pf)


def settle_us(gm_us, cin_pf, band=SETTLE_BAND):
    """Time for the input pole to bring its current within band of the final value: ln(1/band) C_in / gm1."""
    if gm_us <= 0:
        raise HandcheckError(f"gm1 of {gm_us:g} uS is not positive")
    if cin_pf <= 0:
        raise HandcheckError(f"input capacitance of {cin_pf:g} pF is not positive")
    return math.log(1 / band) * cin_pf / gm_us


def rise_us(gm_us, cin_pf, start_share, share=startup.SHARE):
    """Time for an exponential diode on C_in, fed its final current, to go from start_share of that current to
    share of it: C_in / gm1 (ln(1 / start_share - 1) - ln(1 / share - 1)), gm1 at the final current."""
    if gm_us <= 0:
        raise HandcheckError(f"gm1 of {gm_us:g} uS is not positive")
    if cin_pf <= 0:
        raise HandcheckError(f"input capacitance of {cin_pf:g} pF is not positive")
    if not 0 < start_share < share:
        raise HandcheckError(f"I_OUT at the step is {start_share:g} of its final value, not between 0 and {share:g}")
    return cin_pf / gm_us * (math.log(1 / start_share - 1) - math.log(1 / share - 1))


def rin_kohm(gm_us):
    if gm_us <= 0:
        raise HandcheckError(f"gm1 of {gm_us:g} uS is not positive")
    return 1e3 / gm_us


def thd_coefficient(modulation):
    """THD over f/f_p for an exponential N1 and a sine at this depth of the DC current."""
    if not 0 < modulation < 1:
        raise HandcheckError(f"modulation {modulation:g} at N1 is outside 0 to 1")

    # The k-th harmonic of ln(1 + m sin) has the amplitude 2 r^k / k, and the
    # error current C dV/dt adds a factor k, so the harmonics fall as 2 r^k.
    ratio = (1 - math.sqrt(1 - modulation ** 2)) / modulation
    return 2 / modulation * ratio ** 2 / math.sqrt(1 - ratio ** 2)


def thd_rule_db(gm_us, cin_pf, id_na, frequency_hz=THD_FREQUENCY_HZ, amplitude_na=THD_AMPLITUDE_NA):
    """The THD rule of "Design review of the first plan" (F1), with the depth taken at N1's own current.

    The review's THD = 0.30 f/f_p holds at 50 % depth, where the coefficient is
    0.298. P5's standing current flows through N1 as well, so the 25 nA sine
    modulates 65 to 70 nA and the coefficient falls to about 0.2.
    """
    if id_na <= 0:
        raise HandcheckError(f"N1 carries {id_na:g} nA at the THD point")
    pole_hz = pole_mhz(gm_us, cin_pf) * 1e6
    thd = thd_coefficient(amplitude_na / id_na) * frequency_hz / pole_hz
    return 20 * math.log10(thd)


def rout_mohm(vlow_v, ilow_ua, vhigh_v, ihigh_ua):
    if ihigh_ua == ilow_ua:
        raise HandcheckError("the two operating points of the rout check carry the same current")
    return (vhigh_v - vlow_v) / (ihigh_ua - ilow_ua)


def band_rms(frequency, density, low, high):
    """RMS of a noise density from low to high, by trapezoids on the density squared."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if not low < high:
        raise HandcheckError(f"noise band from {low:g} Hz to {high:g} Hz is empty")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise HandcheckError(f"noise spectrum covers {frequency[0]:g} Hz to {frequency[-1]:g} Hz, "
                             f"not the band from {low:g} Hz to {high:g} Hz")

    # band edges between grid points, interpolated on log-log axes
    inside = (frequency > low) & (frequency < high)
    edges = np.log([low, high])
    edge_power = np.exp(np.interp(edges, np.log(frequency), np.log(power)))
    grid = np.concatenate(([low], frequency[inside], [high]))
    values = np.concatenate(([edge_power[0]], power[inside], [edge_power[1]]))
    return math.sqrt(float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid))))


def hand_figures(hand, frequency, density, bw_mhz):
    return {
        "bw_mhz": pole_mhz(hand["pole_gm1_us"], hand["pole_cin_pf"]),
        "rout_mohm": rout_mohm(hand["rout_vlow_v"], hand["rout_ilow_ua"],
                               hand["rout_vhigh_v"], hand["rout_ihigh_ua"]),
        "thd_db": thd_rule_db(hand["thd_gm1_us"], hand["thd_cin_pf"], hand["thd_id1_na"]),
        "out_na": band_rms(frequency, density, NOISE_LOW_HZ, math.pi / 2 * bw_mhz * 1e6) * 1e9,
        "rin_kohm": rin_kohm(hand["pole_gm1_us"]),
        "settle_fall_us": settle_us(hand["thd_gm1_us"], hand["thd_cin_pf"]),
        "t90_us": rise_us(hand["thd_gm1_us"], hand["thd_cin_pf"], hand["t90_start_share"]),
    }


# readers


def read_bench_figures(path, corner):
    """The four bench figures at this corner, from a values.csv of signoff sim on the schematic."""
    if not Path(path).is_file():
        raise HandcheckError(f"{path} is missing: run the ac, rout, thd and noise benches first")
    wanted = {(row, corner + suffix): figure for figure, (row, suffix, _) in BENCH_ROWS.items()}
    figures = {}
    for value in runs.read_values(path):
        where = f"{path}:{value.line}"
        figure = wanted.get((value.row, value.where))
        if figure is None:
            continue
        if figure in figures:
            raise HandcheckError(f"{where}: {value.row} at {value.where} appears twice")
        if value.unit != BENCH_ROWS[figure][2]:
            raise HandcheckError(f"{where}: {value.row} is in '{value.unit}', expected '{BENCH_ROWS[figure][2]}'")

        # the hand deck reads device figures, which only the schematic has
        if value.netlist != "schematic":
            raise HandcheckError(f"{where}: {value.row} comes from the {value.netlist} netlist, "
                                 "run the benches with --schematic")
        figures[figure] = value.value
    missing = [f"{row} at '{corner + suffix}'" for figure, (row, suffix, _) in BENCH_ROWS.items()
               if figure not in figures]
    if missing:
        raise HandcheckError(f"{path} has no {', '.join(missing)}")
    return figures


def read_log_figures(benches, corner):
    """rin_kohm, settle_fall_us and t90_us at this corner, from the logs of the ac, step and start-up benches."""
    figures = {}
    for figure, (bench, point, log) in LOG_FIGURES.items():
        path = Path(benches) / "spec" / bench / (corner + point) / log
        if not path.is_file():
            raise HandcheckError(f"{path} is missing: run the {bench} bench first")
        figures[figure] = read_run_log(path, (figure,))[figure]
    return figures


def start_share(path):
    """I_OUT on the last sample before I_IN's step, as a share of I_OUT on the last sample, from startup.txt."""
    if not Path(path).is_file():
        raise HandcheckError(f"{path} is missing: run the start-up bench from dark first")
    try:
        time, iin, iout = startup.read(path)
        edge = startup.input_step(time, iin)
    except (StepError, startup.StartupError) as error:
        raise HandcheckError(f"{path}: {error}") from None
    if edge is None:
        raise HandcheckError(f"{path}: I_IN does not step, so this is not the run from dark")
    return iout[edge - 1] / iout[-1]


def read_run_log(path, names=HAND_FIGURES):
    if not Path(path).is_file():
        raise HandcheckError(f"{path} is missing: run the handcheck bench first")
    printed = runs.read_printed(path)
    missing = [name for name in names if name not in printed]
    if missing:
        raise HandcheckError(f"{path} has no {', '.join(missing)}")
    return {name: printed[name] for name in names}


def read_spectrum(path):
    """Frequency and density columns of an ngspice wrdata table with vector names."""
    path = Path(path)
    if not path.is_file():
        raise HandcheckError(f"{path} is missing: run the handcheck bench first")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["frequency", "onoise_spectrum"]:
        raise HandcheckError(f"{path}: expected the header 'frequency onoise_spectrum'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        where = f"{path}:{number}"
        fields = line.split()
        if len(fields) != 2:
            raise HandcheckError(f"{where}: expected 2 columns, found {len(fields)}")
        rows.append([runs.number(field, where) for field in fields])
    if len(rows) < 2:
        raise HandcheckError(f"{path} holds fewer than two points")
    frequency, density = np.array(rows).T
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise HandcheckError(f"{path}: frequencies must be positive and rise")
    if np.any(density <= 0):
        raise HandcheckError(f"{path}: a noise density is not positive")
    return frequency, density


# comparison


def compare(corner, bench, hand):
    return [Comparison(corner, figure, bench[figure], hand[figure]) for figure in TOLERANCES]


def check_corner(runs, benches, corner):
    bench = read_bench_figures(Path(benches) / "spec" / "values.csv", corner)
    bench.update(read_log_figures(benches, corner))
    folder = Path(runs) / "spec" / "handcheck" / corner
    printed = read_run_log(folder / "run.log")
    printed["t90_start_share"] = start_share(Path(benches) / "spec" / "startup" / (corner + DARK_START) / "startup.txt")
    frequency, density = read_spectrum(folder / "onoise.txt")
    return compare(corner, bench, hand_figures(printed, frequency, density, bench["bw_mhz"]))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ginpix.handcheck",
                                     description="Compares bench figures with hand figures, one line a figure.")
    parser.add_argument("runs", help="--out folder of signoff sim that ran the handcheck bench")
    parser.add_argument("--benches", help="--out folder of the ac, rout, thd, noise, step and start-up benches (default: runs)")
    parser.add_argument("--corner", default="typical", help="corners, with commas between them")
    args = parser.parse_args(argv)

    comparisons = []
    try:
        for corner in args.corner.split(","):
            comparisons += check_corner(args.runs, args.benches or args.runs, corner.strip())
    except runs.RunError as error:
        print(f"handcheck: {error}", file=sys.stderr)
        return 2

    print(f"{'corner':<10}{'figure':<15}{'bench':>12}{'hand':>12}{'error':>14}{'tolerance':>10}")
    for comparison in comparisons:
        print(comparison.line())
    failed = [comparison for comparison in comparisons if not comparison.passed]
    if failed:
        print(f"handcheck: {len(failed)} of {len(comparisons)} figures outside their tolerance")
        return 1
    print(f"handcheck: all {len(comparisons)} figures within their tolerance")
    return 0


if __name__ == "__main__":
    sys.exit(main())
