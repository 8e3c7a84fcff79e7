"""Holds the tables against ngspice operating points of devices drawn off the grid, and the Pelgrom fit
against a direct 30-pair Monte Carlo."""

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kits, runs, sweeps, tables
from .devices import WidthCorrection
from .render import TEMPLATES

CORNER = "typical"
# lengths of the checked devices, between two table lengths, at the table's width. The last is
# drawn a second time four times wider, read through the width correction of widths.csv.
LENGTHS_UM = (0.65, 2.5)
WIDE_UM = 4.0
# bias points as fractions of the peak gm/I_D at the device's length
INVERSION = (("weak", 0.85), ("moderate", 0.5), ("strong", 0.25))
# V_DS of the check, between two table values on each kit
VDS = {"sky130": 0.75, "sg13g2": 0.5}
NOISE_CHECK_HZ = (10.0, 1e5)
BOLTZMANN = 1.380649e-23
ITERATIONS = 8
SENSE_OHMS = 1e5

# Limits: V_GS in mV, the rest in percent of the simulated value. gds/I_D is interpolated
# linearly in V_DS and is the least exact quantity of the table, and the sampling error of a
# 30-pair standard deviation alone is 13 % (one sigma).
LIMITS = {"vgs": 10.0, "gm_id": 3.0, "gds_id": 10.0, "cgg": 5.0, "cgg_ac": 5.0, "noise": 10.0,
          "mismatch_vth": 30.0, "mismatch_beta": 30.0, "sense": 1.0}
LIMITS.update({f"width_{name}": LIMITS[name] for name in ("vgs", "gm_id", "gds_id", "cgg", "cgg_ac", "noise")})


class CheckError(RuntimeError):
    pass


@dataclass
class Point:
    device: str
    polarity: str
    w_um: float
    l_um: float
    inversion: str
    gm_id: float
    vgs: float
    vds: float
    current: float
    # width correction the table is read through, none at the table's own width
    shift: float = 0.0
    ratio: float = 1.0
    gds_ratio: float = 1.0

    @property
    def label(self):
        return f"{self.device} W={self.w_um:g} L={self.l_um:g} {self.inversion}"


@dataclass
class Result:
    kit: str
    device: str
    quantity: str
    where: str
    table: float
    simulated: float
    unit: str

    @property
    def error(self):
        if self.quantity.endswith("vgs"):
            return 1e3 * (self.table - self.simulated)
        if self.simulated == 0:
            return math.inf
        return 100 * (self.table / self.simulated - 1)

    @property
    def limit(self):
        return LIMITS[self.quantity]

    @property
    def missed(self):
        return not abs(self.error) <= self.limit

    @property
    def key(self):
        group = "mismatch" if self.quantity.startswith("mismatch") else "tables_vs_op"
        if self.quantity == "sense":
            return f"engine:tables_vs_op:{self.kit}:sense"
        return f"engine:{group}:{self.kit}:{self.device}:{self.quantity}"

    def line(self, listed):
        unit = "mV" if self.quantity.endswith("vgs") else "%"
        verdict = ("MISS (listed)" if listed else "FAIL") if self.missed else "PASS"
        return (f"{verdict:<13} {self.kit} {self.where:<36} {self.quantity:<14} table {self.table:<11.5g} "
                f"ngspice {self.simulated:<11.5g} {self.unit:<5} error {self.error:+7.2f} {unit} (limit {self.limit:g} {unit})")


def points(kit, table_n, table_p, corrections):
    """Bias points of each device. The wide one is placed and forced through its width correction."""
    vds = VDS[kit.name]
    chosen = []
    for device, polarity, table in ((kit.nmos, "n", table_n), (kit.pmos, "p", table_p)):
        for w, l in [(kit.grid.width_um, length) for length in LENGTHS_UM] + [(WIDE_UM, LENGTHS_UM[-1])]:
            shift, ratio, gds_ratios = (0.0, 1.0, (1.0, 1.0, 1.0)) if w == kit.grid.width_um \
                else corrections[device](w, l)
            peak, _ = table.peak_gm_id(l, vds)
            for name, fraction in INVERSION:
                target = fraction * peak
                vgs = table.vgs_at(target, l, vds)
                current = table.id_w(l, vgs, vds) * w * ratio
                gds_ratio = dict(zip(("weak", "moderate", "strong"), gds_ratios))[name]
                chosen.append(Point(device, polarity, w, l, name, target, vgs + shift, vds, current, shift, ratio,
                                    gds_ratio))
    return chosen


def deck(kit, chosen, gates, pdk_root, iteration, final):
    process, temp = kits.corner(CORNER)
    rendered, saves = [], []
    for index, (point, vgs) in enumerate(zip(chosen, gates), start=1):
        sign = 1 if point.polarity == "n" else -1
        line, path = kits.instance(kit, point.polarity, f"m{index}", f"d{index} g{index} 0 0", point.w_um, point.l_um)
        rendered.append({"label": point.label, "vds": f"{sign * point.vds:g}", "vgs": f"{sign * vgs:.7f}",
                         "line": line})
        saves += [f"@{path}[{name}]" for name in kits.RAW[kit.family]]
    text = TEMPLATES.get_template("opcheck.spice.j2").render(
        kit=kit, corner=CORNER, temp=temp, models=kits.model_lines(kit, pdk_root, process), points=rendered,
        saves=saves, chunk=sweeps.SAVE_CHUNK, sense_ohms=f"{SENSE_OHMS:g}", iteration=iteration, final=final)
    return text, saves


def _operating_points(kit, folder, saves, count):
    values = sweeps.read_saved(folder, "op", len(saves))
    per_point = len(kits.RAW[kit.family])
    return [kits.columns(kit.family, dict(zip(kits.RAW[kit.family], values[index * per_point:(index + 1) * per_point])))
            for index in range(count)]


def simulate(kit, chosen, pdk_root, work):
    """Operating point, gate capacitance and drain noise of each device at its forced current.

    The gate voltage is found by Newton steps on ln I_D, one ngspice run a step, so that no ideal
    feedback element enters the deck."""
    gates = [point.vgs for point in chosen]
    for iteration in range(1, ITERATIONS + 1):
        folder = Path(work) / f"op{iteration}"
        text, saves = deck(kit, chosen, gates, pdk_root, iteration, final=False)
        sweeps.run_deck(folder, text, kit, pdk_root)
        found = _operating_points(kit, folder, saves, len(chosen))
        steps = [math.log(point.current / op["id"]) / (op["gm"] / op["id"]) for point, op in zip(chosen, found)]
        if max(abs(step) for step in steps) < 1e-5:
            break
        gates = [gate + step for gate, step in zip(gates, steps)]
    else:
        raise CheckError(f"the forced currents are not reached in {ITERATIONS} passes")

    folder = Path(work) / "op"
    text, saves = deck(kit, chosen, gates, pdk_root, iteration, final=True)
    sweeps.run_deck(folder, text, kit, pdk_root)
    found = _operating_points(kit, folder, saves, len(chosen))
    ac = sweeps.read_columns(folder / "ac.txt", 1 + len(chosen), 1)[0]
    simulated = []
    for index, (gate, op) in enumerate(zip(gates, found)):
        spectrum = sweeps.read_columns(folder / f"noise{index + 1}.txt", 2, len(sweeps.NOISE_FREQUENCIES))
        simulated.append({"vgs": gate, "id": op["id"], "gm": op["gm"], "gds": op["gds"], "cgg": op["cgg"],
                          "cgg_ac": abs(ac[1 + index]) / (2 * math.pi * 1e3),
                          "noise": dict(zip(sweeps.NOISE_FREQUENCIES, spectrum[:, 1] ** 2))})
    sense = sweeps.read_columns(folder / "noise_sense.txt", 2, len(sweeps.NOISE_FREQUENCIES))
    return simulated, float(np.mean(sense[:, 1] ** 2))


def compare(kit, table_by_device, chosen, simulated):
    results = []
    for point, sim in zip(chosen, simulated):
        table = table_by_device[point.device]
        where = f"{point.device} W={point.w_um:g} L={point.l_um:g} {point.inversion}"
        prefix = "" if point.w_um == kit.grid.width_um else "width_"

        # The table is read at its own gate, before the shift. The current ratio scales the current and
        # the noise but not the capacitance, and gds/I_D takes its own ratio, as devices.Device does.
        scale = point.w_um
        vgs = table.vgs_for_current(sim["id"] / (scale * point.ratio), point.l_um, point.vds)
        rows = [("vgs", vgs + point.shift, sim["vgs"], "V"),
                ("gm_id", table.gm_id(point.l_um, vgs, point.vds), sim["gm"] / sim["id"], "/V"),
                ("gds_id", table.gds_id(point.l_um, vgs, point.vds) * point.gds_ratio, sim["gds"] / sim["id"], "/V"),
                ("cgg", table.cgg_w(point.l_um, vgs, point.vds) * scale, sim["cgg"], "F"),
                ("cgg_ac", table.cgg_w(point.l_um, vgs, point.vds) * scale, sim["cgg_ac"], "F")]
        results += [Result(kit.name, point.device, prefix + quantity, where, expected, found, unit)
                    for quantity, expected, found, unit in rows]
        for frequency in NOISE_CHECK_HZ:
            results.append(Result(kit.name, point.device, prefix + "noise", f"{where} {frequency:g} Hz",
                                  _noise(table, point, vgs, frequency) * scale,
                                  sim["noise"][frequency], "A2/Hz"))
    return results


def _noise(table, point, vgs, frequency):
    """Drain noise a micron, with the width's current ratio on the thermal part and its square on flicker."""
    thermal = table.value("sid_thermal", point.l_um, vgs, point.vds)
    flicker = table.value("sid_flicker", point.l_um, vgs, point.vds)
    exponent = table.value("flicker_exponent", point.l_um, vgs, point.vds)
    return thermal * point.ratio + flicker * point.ratio ** 2 / frequency ** exponent


def corrections_used(kit, chosen):
    """One line for each corrected device, for the report."""
    lines, seen = [], set()
    for point in chosen:
        key = (point.device, point.w_um, point.l_um)
        if point.w_um == kit.grid.width_um or key in seen:
            continue
        seen.add(key)
        lines.append(f"WIDTH         {kit.name} {point.device} W={point.w_um:g} L={point.l_um:g} read through "
                     f"dvgs {1e3 * point.shift:+.2f} mV and current ratio {point.ratio:.4f} (widths.csv)")
    return lines


def sense_check(kit, density, temp_c):
    """The noise sense chain on a plain resistor against 4 k T / R."""
    hand = 4 * BOLTZMANN * (temp_c + 273.15) / SENSE_OHMS
    return Result(kit.name, "resistor", "sense", f"{SENSE_OHMS:g} ohm against 4kT/R", hand, density, "A2/Hz")


def mismatch(kit, pdk_root, work, root):
    results = []
    w, l = kit.grid.mismatch_check_um
    for device in (kit.nmos, kit.pmos):
        run = sweeps.Run("check", device, CORNER, Path(f"{device}_{CORNER}_check"))
        sweeps.execute(run, kit, pdk_root, work)
        found = run.parsed["sizes"][0]
        a_vth, a_beta = tables.pelgrom(kit.name, device, CORNER, root)
        where = f"{device} W={w:g} L={l:g} {sweeps.CHECK_PAIRS} pairs"
        results.append(Result(kit.name, device, "mismatch_vth", where, a_vth / math.sqrt(w * l),
                              found["sigma_dvth_mv"], "mV"))
        results.append(Result(kit.name, device, "mismatch_beta", where, a_beta / math.sqrt(w * l),
                              found["sigma_dbeta_pct"], "%"))
    return results


def listed_misses(path):
    try:
        return runs.pending_keys(path)
    except runs.RunError as error:
        raise CheckError(str(error)) from None


def judge(results, listed):
    """Printed lines and the exit status: an unlisted miss fails, and so does a listed row that is met."""
    lines = []
    failed = False
    missed_keys = {result.key for result in results if result.missed}
    for result in results:
        is_listed = result.key in listed
        lines.append(result.line(is_listed))
        failed |= result.missed and not is_listed
    kits_checked = {result.kit for result in results}
    for key in sorted(listed):
        parts = key.split(":")
        if len(parts) >= 4 and parts[0] == "engine" and parts[1] in ("tables_vs_op", "mismatch") \
                and parts[2] in kits_checked and key not in missed_keys:
            lines.append(f"FAIL          {key} is listed on signoff/pending but nothing under it misses")
            failed = True
    return lines, failed


def check(kit_name, root=".", work=None, pdk_root=None, pending=None):
    kit = kits.kit(kit_name)
    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    work = Path(work or Path(root) / "build" / "opcheck" / kit.name)
    table_n = tables.load(kit.name, kit.nmos, CORNER, root)
    table_p = tables.load(kit.name, kit.pmos, CORNER, root)
    widths = Path(root) / "tables" / kit.name / "widths.csv"
    corrections = {device: WidthCorrection(widths, device, CORNER) for device in (kit.nmos, kit.pmos)}
    chosen = points(kit, table_n, table_p, corrections)
    simulated, sense = simulate(kit, chosen, pdk_root, work)
    results = compare(kit, {kit.nmos: table_n, kit.pmos: table_p}, chosen, simulated)
    results.append(sense_check(kit, sense, kits.corner(CORNER)[1]))
    results += mismatch(kit, pdk_root, work, root)
    listed = listed_misses(pending or Path(root) / "signoff" / "pending")
    lines, failed = judge(results, listed)
    return corrections_used(kit, chosen) + lines, failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ginpix.opcheck")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--root", default=".")
    parser.add_argument("--work")
    args = parser.parse_args(argv)
    try:
        lines, failed = check(args.kit, args.root, args.work)
    except (kits.KitError, tables.TableError, sweeps.SweepError, CheckError) as error:
        print(f"ERROR {error}")
        return 2
    report = Path(args.work or Path(args.root) / "build" / "opcheck" / args.kit) / "report.txt"
    report.write_text("\n".join(lines) + "\n")
    shown = [line for line in lines if not line.startswith("PASS")]
    compared = [line for line in lines if not line.startswith("WIDTH")]
    print("\n".join(shown))
    print(f"{'FAIL' if failed else 'PASS'} tables against ngspice on {args.kit}: "
          f"{len(lines) - len(shown)} of {len(compared)} comparisons within their limits, every line in {report}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
