"""Writes the SKY130 case of ginpix predict: a sizes file predicted from trial sizes, and a synthetic run.

Run from the work tree as
    PYTHONPATH=. .venv/bin/python tests/cases/predictcheck/make_case.py --sizes sizes/sky130.json
The bench figures are the predictions moved by the chosen errors of DEVIATIONS, not measured ones."""

import argparse
import csv
import json
from pathlib import Path

from ginpix import engine, predict, sizes

HERE = Path(__file__).resolve().parent
CORNERS = ("typical", "slow_hot", "fast_cold")
NETLIST = "layout"
THD_LABELS = ("50n", "70n", "100n", "130n", "160n", "200n", "300n", "500n", "1u", "2u", "5u", "10u")
PEAKING_LABELS = ("50n", "100n", "200n", "500n", "1u", "2u", "5u", "10u", "15u")
SAMPLES = 30

# predicted over measured less one, in percent, at typical, slow_hot and fast_cold
DEVIATIONS = {
    "gain": (0.04, -0.05, 0.02),
    "gain_1u": (0.3, 0.4, 0.2),
    "gain_10u": (0.06, 0.05, 0.07),
    "gain_mc": (8.0, 5.0, 12.0),
    "bw": (-3.0, -2.0, -4.0),
    "rout": (40.0, 52.0, 12.0),
    "compliance": (-20.0, 10.0, 60.0),
    "compliance_low": (5.0, 4.0, 6.0),
    "iq": (2.0, 2.5, 1.5),
    "noise": (3.0, 3.5, 2.0),
}
# measured over predicted in dB: every THD point, and the one point moved further
THD_SHIFT_DB = 0.5
THD_OUTLIER = ("slow_hot", "50n", 1.5)
# measured peaking where the bench reads a rise; every other point reads 0 dB
PEAKING_MEASURED = {("slow_hot", "50n"): 0.3}
AREA_MEASURED = 1305.0
OVERSHOOT_MEASURED = (0.28, 0.47, 0.2)


def amperes(label):
    return float(label[:-1]) * {"n": 1e-9, "u": 1e-6}[label[-1]]


def sized(source, out):
    data = sizes.read(source)
    rows = engine.limits("signoff/rccm_sky130.limits.toml")
    figures, box = predict.predict("sky130", data, ".")
    return engine.write("sky130", data, figures, box, rows, out,
                        f"tests/cases/predictcheck/make_case.py on the devices of {source}")


def bench(written):
    lines = []
    for index, corner in enumerate(CORNERS):
        entries = written["predictions"][corner]

        def measured(row):
            return entries[row]["figure"] / (1 + DEVIATIONS[row][index] / 100)

        lines.append(["gain", corner, measured("gain"), ""])
        mean = entries["gain_mc"]["from"]["mean_pct"]
        spread = (measured("gain_mc") - abs(mean)) / 3
        for edge in (mean - 3 * spread, mean + 3 * spread):
            lines.append(["gain_mc", f"{corner}, 3sigma of {SAMPLES} samples", edge, "%"])
        lines.append(["bw", corner, measured("bw"), "MHz"])
        for label in THD_LABELS:
            figure = entries["thd"][f"{amperes(label):g}"]["figure"] + THD_SHIFT_DB
            if THD_OUTLIER[:2] == (corner, label):
                figure += THD_OUTLIER[2]
            lines.append(["thd", f"{corner} iin={label}", figure, "dB"])
        for row, unit in (("rout", "MOhm"), ("compliance", "%"), ("compliance_low", "V"), ("iq", "uA"),
                          ("noise", "nA RMS")):
            lines.append([row, corner, measured(row), unit])
        lines.append(["gain_1u", corner, measured("gain_1u"), ""])
        lines.append(["gain_10u", corner, measured("gain_10u"), ""])
        for label in PEAKING_LABELS:
            lines.append(["peaking", f"{corner} iin={label}", PEAKING_MEASURED.get((corner, label), 0.0), "dB"])
        lines.append(["overshoot", corner, OVERSHOOT_MEASURED[index], "%"])
        lines.append(["startup", corner, measured("gain"), ""])
        if index == 0:
            lines.append(["area", "the bounding box of rccm", AREA_MEASURED, "um2"])
    return [[row, where, float(f"{value:.10g}"), unit, NETLIST] for row, where, value, unit in lines]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sizes", default="sizes/sky130.json")
    args = parser.parse_args()

    written = sized(args.sizes, HERE / "sky130_sizes.json")
    with (HERE / "sky130_values.csv").open("w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        writer.writerows(bench(written))
    report = {"name": "rccm_sky130", "verdict": "PASS", "figures": {"rccm.area_um2": AREA_MEASURED}}
    (HERE / "sky130_report.json").write_text(json.dumps(report, indent=1) + "\n")


if __name__ == "__main__":
    main()
