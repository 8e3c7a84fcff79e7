"""Figures of the first-cut note, worked out from the runs of char/sky130/char.toml that signoff sim leaves."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from . import runs


class FirstCutError(runs.RunError):
    pass


CORNERS = ("typical", "slow_hot", "fast_cold")

# input node: the detector and eleven mirror units (N1 and ten N2)
DETECTOR_F = 0.5e-12
MIRROR_UNITS = 11

# THD rule of finding F1, THD = 0.30 f / f_p at the 10 kHz test tone
THD_SLOPE = 0.30
TONE_HZ = 10e3

# P5's drain current must equal what N1 carries beyond I_IN, or the probe is wrong
P5_TOLERANCE = 0.01

SAMPLE = re.compile(r"^(.+)_sample_(\d+)$")

UNIT_FIGURES = {"5u": ("vgs_5u", "id_5u_ua", 1e-6, "gm_id_5u", "cgg_5u_ff"),
                "50n": ("vgs_50n", "id_50n_na", 1e-9, "gm_id_50n", "cgg_50n_ff")}
OP_FIGURES = ("vgs1", "vx", "vg4", "vsd_p2_mv", "in3_ua", "vibias", "vdsat_n4", "iin_na", "in1_na", "ip5_na",
              "gain", "iin_dark_na", "in1_dark_na", "ip5_dark_na")


# reading the logs

def figures(path, *names):
    found = runs.read_printed(path)
    missing = [name for name in names if name not in found]
    if missing:
        raise FirstCutError(f"{path} has no {', '.join(missing)}")
    return [found[name] for name in names]


def corner_logs(out, bench):
    return {corner: Path(out) / "spec" / bench / corner / "run.log" for corner in CORNERS}


# arithmetic

def input_capacitance(cgg):
    return DETECTOR_F + MIRROR_UNITS * cgg


def input_pole_hz(gm_id, drain_current, cgg):
    return gm_id * drain_current / (2 * math.pi * input_capacitance(cgg))


def thd_rule_db(pole_hz):
    return 20 * math.log10(THD_SLOPE * TONE_HZ / pole_hz)


def spread(values):
    """Mean and 3 sigma (sample deviation) of Monte Carlo figures, with the edge farther from zero."""
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise FirstCutError(f"3 sigma needs at least two samples, got {values.size}")
    mean = float(values.mean())
    three_sigma = 3 * float(values.std(ddof=1))
    low, high = mean - three_sigma, mean + three_sigma
    return {"mean": mean, "three_sigma": three_sigma, "low": low, "high": high,
            "worst": low if abs(low) > abs(high) else high}


def least(by_corner, key=float):
    corner = min(by_corner, key=lambda name: key(by_corner[name]))
    return corner, by_corner[corner]


def greatest(by_corner, key=float):
    corner = max(by_corner, key=lambda name: key(by_corner[name]))
    return corner, by_corner[corner]


def check_p5(path, current_in, n1, p5):
    standing = n1 - current_in
    if abs(p5 - standing) > P5_TOLERANCE * abs(standing):
        raise FirstCutError(f"{path}: P5 carries {p5:g} nA but N1 carries {standing:g} nA beyond I_IN")


# the three runs

def unit_points(out):
    points = {}
    for corner, path in corner_logs(out, "unit").items():
        points[corner] = {}
        for level, (vgs_name, current_name, scale, gm_id_name, cgg_name) in UNIT_FIGURES.items():
            vgs, current, gm_id, cgg_ff = figures(path, vgs_name, current_name, gm_id_name, cgg_name)
            pole = input_pole_hz(gm_id, current * scale, cgg_ff * 1e-15)
            points[corner][level] = {"vgs": vgs, "gm_id": gm_id, "cgg_ff": cgg_ff,
                                     "c_in_pf": input_capacitance(cgg_ff * 1e-15) * 1e12,
                                     "pole_hz": pole, "thd_db": thd_rule_db(pole)}
    return points


def mirror_spreads(out, samples):
    folder = Path(out) / "spec" / "mirror"
    if not folder.is_dir():
        raise FirstCutError(f"{folder} is missing")
    errors = {}
    for run in sorted(folder.iterdir()):
        match = SAMPLE.match(run.name)
        if not match:
            continue
        corner = next((name for name in CORNERS if match.group(1).startswith(name + "_")), None)
        if corner is None:
            raise FirstCutError(f"{run}: no corner of {', '.join(CORNERS)} in the folder name")
        width, length, error = figures(run / "run.log", "w_um", "l_um", "gain_err_pct")
        errors.setdefault((corner, round(width, 3), round(length, 3)), []).append(error)
    if not errors:
        raise FirstCutError(f"{folder} holds no Monte Carlo samples")
    for (corner, width, length), values in errors.items():
        if len(values) != samples:
            raise FirstCutError(f"{folder}: the {width:g} x {length:g} um unit at {corner} has {len(values)} samples,"
                                f" expected {samples}")
    return {key: spread(values) for key, values in sorted(errors.items(), key=lambda item: item[0][1] * item[0][2])}


def rccm_points(out):
    points = {}
    low_edges = corner_logs(out, "compliance")
    for corner, path in corner_logs(out, "op").items():
        point = dict(zip(OP_FIGURES, figures(path, *OP_FIGURES)))
        check_p5(path, point["iin_na"], point["in1_na"], point["ip5_na"])
        check_p5(path, point["iin_dark_na"], point["in1_dark_na"], point["ip5_dark_na"])
        point["vx_offset_mv"] = (point["vx"] - point["vgs1"]) * 1e3
        point["vout_low_v"], = figures(low_edges[corner], "vout_low_v")
        points[corner] = point
    return points


# the tables

def unit_tables(points):
    lines = ["## Diode-connected unit, W 3 L 3", ""]
    for level, title, pole_unit, pole_scale, pole_form in (("5u", "5 uA", "MHz", 1e6, "{:.2f}"),
                                                          ("50n", "50 nA", "kHz", 1e3, "{:.1f}")):
        with_thd = level == "50n"
        lines += [f"At {title}:", "",
                  f"| Corner | V_GS (V) | gm/I_D (1/V) | Cgg (fF) | C_in (pF) | Hand pole ({pole_unit}) |"
                  + (" THD rule (dB) |" if with_thd else ""),
                  "|---|---|---|---|---|---|" + ("---|" if with_thd else "")]
        for corner, point in points.items():
            row = point[level]
            pole = pole_form.format(row["pole_hz"] / pole_scale)
            lines.append(f"| {corner} | {row['vgs']:.3f} | {row['gm_id']:.2f} | {row['cgg_ff']:.1f} | "
                         f"{row['c_in_pf']:.3f} | {pole} |" + (f" {row['thd_db']:.1f} |" if with_thd else ""))
        corner, pole = least({name: point[level]["pole_hz"] for name, point in points.items()})
        lines += ["", f"Lowest pole at {title}: {pole_form.format(pole / pole_scale)} {pole_unit} ({corner}).", ""]
    corner, thd = greatest({name: point["50n"]["thd_db"] for name, point in points.items()})
    lines += [f"Worst THD rule at 50 nA: {thd:.1f} dB ({corner}).", ""]
    return lines


def mirror_table(spreads):
    lines = ["## Bare mirror Monte Carlo at 5 uA, N2 drains held at V_GS1", "",
             "| Corner | Unit W x L (um) | Area (um2) | Mean (%) | 3 sigma (%) | Mean - 3 sigma (%) | Mean + 3 sigma (%) |"
             " Worst edge (%) |",
             "|---|---|---|---|---|---|---|---|"]
    for (corner, width, length), row in spreads.items():
        lines.append(f"| {corner} | {width:g} x {length:g} | {width * length:g} | {row['mean']:.2f} | "
                     f"{row['three_sigma']:.2f} | {row['low']:.2f} | {row['high']:.2f} | {row['worst']:.2f} |")
    return lines + [""]


def rccm_table(points):
    rows = (("V_GS1 (V)", "vgs1", "{:.3f}"), ("V_X (V)", "vx", "{:.3f}"), ("V_X - V_GS1 (mV)", "vx_offset_mv", "{:.1f}"),
            ("V_G4 (V)", "vg4", "{:.3f}"), ("V_SD of P2 (mV)", "vsd_p2_mv", "{:.1f}"),
            ("Current in N3 (uA)", "in3_ua", "{:.3f}"), ("V(IBIAS) (V)", "vibias", "{:.3f}"),
            ("V_DSsat of N4 (V)", "vdsat_n4", "{:.3f}"), ("P5 current into IIN, I_IN = 5 uA (nA)", "ip5_na", "{:.1f}"),
            ("P5 current into IIN, I_IN = 0 (nA)", "ip5_dark_na", "{:.1f}"), ("Gain at 5 uA", "gain", "{:.3f}"),
            ("Lowest V_OUT within 1 % (V)", "vout_low_v", "{:.3f}"))
    lines = ["## rccm schematic with P5, I_IN = 5 uA", "",
             "| Figure | " + " | ".join(points) + " |", "|---" * (len(points) + 1) + "|"]
    for title, name, form in rows:
        lines.append(f"| {title} | " + " | ".join(form.format(point[name]) for point in points.values()) + " |")
    corner, offset = greatest({name: point["vx_offset_mv"] for name, point in points.items()}, key=abs)
    return lines + ["", f"Largest V_X - V_GS1: {offset:.1f} mV ({corner}).", ""]


def report(out, samples):
    lines = unit_tables(unit_points(out))
    lines += mirror_table(mirror_spreads(out, samples))
    lines += rccm_table(rccm_points(out))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ginpix.firstcut",
                                     description="Tables of the first-cut note from a signoff sim --out folder.")
    parser.add_argument("out", help="the --out folder of signoff sim char/sky130/char.toml unit mirror op compliance")
    parser.add_argument("--samples", type=int, default=100, help="Monte Carlo samples expected for each unit shape")
    args = parser.parse_args(argv)
    if args.samples < 2:
        parser.error("--samples must be at least 2")
    try:
        print(report(args.out, args.samples))
    except runs.RunError as error:
        print(f"firstcut: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
