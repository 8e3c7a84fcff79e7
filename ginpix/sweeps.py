"""Builds the gm/ID tables and the Pelgrom fit of a kit from its own ngspice sweeps."""

import math
import os
import shutil
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import kits
from .render import TEMPLATES

NOISE_FREQUENCIES = tuple(10.0 ** exponent for exponent in range(8))
# Drawn resistance and gate resistance noise, coupled through the device capacitances, lifts the drain
# noise of a nearly-off device at 10 MHz, so the fit takes 1 Hz to 1 MHz and is held tight only where
# the device carries 1 nA or more a micron of width.
FIT_FREQUENCIES = NOISE_FREQUENCIES[:7]
FIT_LIMIT = 0.05
FIT_HELD_ABOVE_A_PER_UM = 1e-9
FLICKER_EXPONENTS = np.round(np.arange(0.6, 1.41, 0.02), 2)
TABLE_COLUMNS = ("l", "vgs", "vds", "vsb", "id", "gm", "gds", "gmb", "vth", "cgg", "cgs", "cgd", "cdb",
                 "sid_thermal", "sid_flicker", "flicker_exponent")
UNITS = {"l": "um", "vgs": "V", "vds": "V", "vsb": "V", "id": "A", "gm": "S", "gds": "S", "gmb": "S", "vth": "V",
         "cgg": "F", "cgs": "F", "cgd": "F", "cdb": "F", "sid_thermal": "A2/Hz", "sid_flicker": "A2/Hz at 1 Hz",
         "flicker_exponent": ""}
# vectors a save or wrdata line of a deck names, as the templates batch them
SAVE_CHUNK = 40
MISMATCH_PAIRS = 100
CHECK_PAIRS = 30
MISMATCH_SEED = 1
CHECK_SEED = 1001
RUN_LIMIT_S = 1800
# Each SKY130 transistor with mismatch models costs ngspice about 1 MB, so 800 of them in one deck
# take 0.8 GB. Runs start only while the sum of their estimates stays within the budget, which keeps
# a table build under 2 GB on any number of cores.
MEMORY_BUDGET_MB = 1400
MEMORY_MB = {"run": 40, "bsim4": 1.1, "psp": 0.12}


class SweepError(RuntimeError):
    pass


@dataclass
class Run:
    kind: str
    device: str
    corner: str
    folder: Path
    seconds: float = 0.0
    parsed: dict = field(default_factory=dict)


def vgs_values(kit):
    count = int(round(kit.vdd / kit.grid.vgs_step))
    return tuple(round(index * kit.grid.vgs_step, 6) for index in range(count + 1))


def ngspice():
    path = shutil.which("ngspice")
    if path is None:
        raise SweepError("ngspice is not on PATH, so no table can be built")
    return path


def run_deck(folder, deck, kit, pdk_root):
    """Writes a deck into an emptied folder, with the kit's .spiceinit where it needs one, and runs it."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(deck)
    init = kits.spiceinit(kit, pdk_root)
    if init is not None:
        shutil.copy(init, folder / ".spiceinit")
    return run_ngspice(folder, kit, pdk_root)


def sweep_deck(kit, polarity, corner, pdk_root):
    process, temp = kits.corner(corner)
    sign = 1 if polarity == "n" else -1
    devices, saves = [], []
    for index, length in enumerate(kit.grid.lengths_um, start=1):
        line, path = kits.instance(kit, polarity, f"m{index}", f"d{index} g 0 b", kit.grid.width_um, length)
        devices.append({"l": f"{length:g}", "line": line})
        saves += [f"@{path}[{name}]" for name in kits.RAW[kit.family]]
    return TEMPLATES.get_template("sweep.spice.j2").render(
        kit=kit, model=kit.model(polarity), corner=corner, temp=temp,
        models=kits.model_lines(kit, pdk_root, process), devices=devices, saves=saves, chunk=SAVE_CHUNK,
        vsb=[f"{-sign * value + 0.0:g}" for value in kit.grid.vsb],
        vds=[f"{sign * value + 0.0:g}" for value in kit.grid.vds],
        vgs=[f"{sign * value + 0.0:g}" for value in vgs_values(kit)],
        vgs_stop=f"{sign * kit.vdd:g}", vgs_step=f"{sign * kit.grid.vgs_step:g}")


def width_devices(kit):
    return [(w, l) for w in kit.grid.widths_um for l in kit.grid.lengths_um]


def widths_deck(kit, polarity, corner, pdk_root):
    process, temp = kits.corner(corner)
    sign = 1 if polarity == "n" else -1
    devices, saves = [], []
    for index, (w, l) in enumerate(width_devices(kit), start=1):
        line, path = kits.instance(kit, polarity, f"w{index}", "d g 0 0", w, l)
        devices.append({"line": line})
        saves += [f"@{path}[{kits.RAW[kit.family][0]}]", f"@{path}[gds]"]
    return TEMPLATES.get_template("widths.spice.j2").render(
        kit=kit, model=kit.model(polarity), corner=corner, temp=temp,
        models=kits.model_lines(kit, pdk_root, process), devices=devices, saves=saves, chunk=SAVE_CHUNK,
        vds=f"{sign * kit.vdd / 2:g}", vgs_stop=f"{sign * kit.vdd:g}", vgs_step=f"{sign * kit.grid.vgs_step / 5:g}")


def mismatch_pairs(kit, sizes, pairs):
    return [(w, l, pair) for (w, l) in sizes for pair in range(pairs)]


def mismatch_deck(kit, polarity, corner, pdk_root, sizes, pairs, seed):
    process, temp = kits.corner(corner)
    sign = 1 if polarity == "n" else -1
    devices, saves = [], []
    for index, (w, l, pair) in enumerate(mismatch_pairs(kit, sizes, pairs)):
        for side in ("a", "b"):
            line, path = kits.instance(kit, polarity, f"p{index}{side}", "d g 0 0", w, l)
            devices.append({"line": line})
            saves += [f"@{path}[{name}]" for name in kits.RAW[kit.family][:3]]
            saves.append(f"@{path}[vth]")
    return TEMPLATES.get_template("mismatch.spice.j2").render(
        kit=kit, model=kit.model(polarity), corner=corner, temp=temp, pairs=pairs, seed=seed,
        models=kits.model_lines(kit, pdk_root, process, mismatch=True), devices=devices, saves=saves,
        chunk=SAVE_CHUNK, vgs=f"{sign * kit.vdd:g}", vds=f"{sign * kit.vdd / 2:g}")


def run_ngspice(folder, kit, pdk_root, limit_s=RUN_LIMIT_S):
    """One batch ngspice run in its own folder, one thread.

    Any error line fails, and so does an operating point that only the transient fallback found,
    because its state depends on the capacitances rather than on the circuit."""
    env = dict(os.environ, OMP_NUM_THREADS="1", PDK_ROOT=str(pdk_root), PDK=kit.pdk)
    started = time.monotonic()
    with open(folder / "run.log", "w") as log:
        try:
            result = subprocess.run([ngspice(), "-b", "run.sp"], cwd=folder, env=env, stdout=log,
                                    stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, timeout=limit_s)
        except subprocess.TimeoutExpired:
            raise SweepError(f"{folder}: ngspice ran past {limit_s} s") from None
    seconds = time.monotonic() - started
    text = (folder / "run.log").read_text(errors="replace")
    for number, line in enumerate(text.splitlines(), start=1):
        lowered = line.strip().lower()
        if lowered.startswith("error") or "fatal" in lowered or "not available or has zero length" in lowered \
                or "aborted" in lowered or "no such parameter" in lowered or "transient op started" in lowered:
            raise SweepError(f"{folder}/run.log:{number}: {line.strip()}")
    if result.returncode != 0:
        raise SweepError(f"{folder}: ngspice exited with {result.returncode}")
    if not (folder / "done.txt").is_file():
        raise SweepError(f"{folder}: ngspice stopped before the end of its control script")
    return seconds


def read_columns(path, columns, rows):
    if not path.is_file():
        raise SweepError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SweepError(f"{path}: {error}") from None
    if data.shape != (rows, columns):
        raise SweepError(f"{path}: expected {rows} rows of {columns} columns, found {data.shape[0]} of {data.shape[1]}")
    if not np.all(np.isfinite(data)):
        raise SweepError(f"{path}: holds a value that is not a finite number")
    return data


def read_saved(folder, stem, count):
    """Operating-point values that a deck wrote in chunks of SAVE_CHUNK, stem1.txt onwards, as one array."""
    values = []
    for index in range(1, math.ceil(count / SAVE_CHUNK) + 1):
        size = min(SAVE_CHUNK, count - (index - 1) * SAVE_CHUNK)
        values.extend(read_columns(folder / f"{stem}{index}.txt", size + 1, 1)[0, 1:])
    return np.asarray(values)


def fit_noise(frequencies, densities):
    """Thermal floor, flicker density at 1 Hz and flicker exponent of S(f) = a + b / f^x for each spectrum.

    densities holds one spectrum a row, in A/sqrt(Hz). The fit minimises the relative error of S at each
    frequency, keeps a and b non-negative, and returns the largest relative error of each row as well."""
    frequencies = np.asarray(frequencies, dtype=float)
    power = np.atleast_2d(np.asarray(densities, dtype=float)) ** 2
    if np.any(power <= 0) or not np.all(np.isfinite(power)):
        raise SweepError("a noise density is zero, negative or not a number")
    scale = np.max(power, axis=1)
    power = power / scale[:, None]
    weights = 1.0 / power
    best_error = np.full(power.shape[0], np.inf)
    best = np.zeros((power.shape[0], 3))
    for exponent in FLICKER_EXPONENTS:
        flicker = frequencies ** -exponent
        # weighted normal equations of a + b f^-x ~ S, for every row at once
        u, v = weights, weights * flicker
        suu, suv, svv = np.sum(u * u, axis=1), np.sum(u * v, axis=1), np.sum(v * v, axis=1)
        sy_u, sy_v = np.sum(u, axis=1), np.sum(v, axis=1)
        determinant = suu * svv - suv * suv
        with np.errstate(divide="ignore", invalid="ignore"):
            a = (svv * sy_u - suv * sy_v) / determinant
            b = (suu * sy_v - suv * sy_u) / determinant
        only_b = ~(a > 0)
        only_a = ~(b > 0)
        a = np.where(only_b, 0.0, a)
        b = np.where(only_b, sy_v / svv, b)
        a = np.where(only_a & ~only_b, sy_u / suu, a)
        b = np.where(only_a & ~only_b, 0.0, b)
        a, b = np.maximum(a, 0.0), np.maximum(b, 0.0)
        error = np.max(np.abs((a[:, None] + b[:, None] * flicker) / power - 1.0), axis=1)
        better = error < best_error
        best_error = np.where(better, error, best_error)
        best[better] = np.column_stack([a, b, np.full(a.shape, exponent)])[better]
    best[:, 0] *= scale
    best[:, 1] *= scale
    return best_error, best


def parse_sweep(run, kit):
    lengths = kit.grid.lengths_um
    vgs, vds, vsb = vgs_values(kit), kit.grid.vds, kit.grid.vsb
    raw_names = kits.RAW[kit.family]
    count = len(vgs)
    blocks = len(vds) * len(vsb)
    data = read_columns(run.folder / "dc.txt", 1 + len(lengths) * len(raw_names), count * blocks)
    sign = 1 if run.device == kit.nmos else -1
    expected = np.tile(sign * np.asarray(vgs), blocks)
    if np.max(np.abs(data[:, 0] - expected)) > 1e-6:
        raise SweepError(f"{run.folder}/dc.txt: the V_GS column does not follow the grid")

    frequencies = np.asarray(NOISE_FREQUENCIES)
    rows, fit_errors = [], []
    for index, length in enumerate(lengths):
        spectra = read_columns(run.folder / f"noise{index + 1}.txt", 2, count * blocks * len(frequencies))
        scale = np.tile(frequencies, count * blocks)
        if np.max(np.abs(spectra[:, 0] - scale) / scale) > 1e-6:
            raise SweepError(f"{run.folder}/noise{index + 1}.txt: the frequencies do not follow 1 Hz to 10 MHz by decades")
        densities = spectra[:, 1].reshape(count * blocks, len(frequencies))
        errors, fits = fit_noise(FIT_FREQUENCIES, densities[:, :len(FIT_FREQUENCIES)])
        fit_errors.append(errors)
        start = 1 + index * len(raw_names)
        raw = {name: data[:, start + offset] for offset, name in enumerate(raw_names)}
        table = kits.columns(kit.family, raw)
        axes = [(bias, drain, gate) for bias in vsb for drain in vds for gate in vgs]
        for point, (bias, drain, gate) in enumerate(axes):
            rows.append([length, gate, drain, bias] + [float(table[name][point]) for name in
                        ("id", "gm", "gds", "gmb", "vth", "cgg", "cgs", "cgd", "cdb")]
                        + [float(x) for x in fits[point]])

    # the fit is held only where the device carries current enough for the engine to read its noise
    fit_errors = np.concatenate(fit_errors)
    held = np.nonzero(np.array([row[4] for row in rows]) >= FIT_HELD_ABOVE_A_PER_UM * kit.grid.width_um)[0]
    if len(held) == 0:
        raise SweepError(f"{run.folder}: no point of the sweep carries {FIT_HELD_ABOVE_A_PER_UM:g} A a micron")
    worst = int(held[np.argmax(fit_errors[held])])
    if fit_errors[worst] > FIT_LIMIT:
        length, gate, drain, bias = rows[worst][:4]
        raise SweepError(f"{run.folder}: the noise fit misses by {100 * fit_errors[worst]:.2g} % at L = {length:g} um, "
                         f"V_GS = {gate:g} V, V_DS = {drain:g} V, V_SB = {bias:g} V")
    run.parsed = {"rows": rows, "noise_fit_errors": fit_errors[held]}


def width_correction(gates, reference, current):
    """Gate shift and current ratio that map the table's width onto another, from two I_D(V_GS) curves.

    The shift is read in moderate inversion (half the peak gm/I_D of the table's width) and the ratio
    in strong inversion (a quarter of it), so a device of the other width carries
    ratio x I_D(V_GS - shift) of the table's width scaled to its own."""
    log_reference = np.log(np.maximum(reference, 1e-30))
    log_current = np.log(np.maximum(current, 1e-30))
    gm_id = np.gradient(log_reference, gates)
    peak = int(np.argmax(gm_id))
    falling = gm_id[peak:]
    if falling[-1] > 0.25 * falling[0]:
        raise SweepError("the width sweep never reaches strong inversion")
    moderate = peak + int(np.argmax(falling <= 0.5 * falling[0]))
    strong = peak + int(np.argmax(falling <= 0.25 * falling[0]))
    if not np.all(np.diff(log_current[peak:]) > 0):
        raise SweepError("a current of the width sweep does not rise with V_GS")
    # the shift and the ratio each move the other's reading, so both are held together
    shift, ratio = 0.0, 1.0
    for _ in range(60):
        shifted_gate = float(np.interp(log_reference[moderate] + math.log(ratio), log_current[peak:], gates[peak:]))
        shift = shifted_gate - float(gates[moderate])
        ratio = float(np.exp(np.interp(gates[strong] + shift, gates, log_current)) / reference[strong])
    return shift, ratio


# places on the gm/I_D curve, as shares of its peak, where the output conductance of a width is read
CONDUCTANCE_POINTS = {"weak": 0.85, "moderate": 0.5, "strong": 0.25}


def conductance_ratios(gates, reference, current, reference_gds, gds, shift):
    """gds/I_D of the other width over the table's at the same place on the curve (V_GS moved by the
    shift), read in weak, moderate and strong inversion."""
    log_reference = np.log(np.maximum(reference, 1e-30))
    gm_id = np.gradient(log_reference, gates)
    peak = int(np.argmax(gm_id))
    falling = gm_id[peak:]
    ratios = {}
    for name, fraction in CONDUCTANCE_POINTS.items():
        index = peak + int(np.argmax(falling <= fraction * falling[0]))
        table = reference_gds[index] / reference[index]
        other = float(np.interp(gates[index] + shift, gates, gds / np.maximum(current, 1e-30)))
        if not (table > 0 and other > 0):
            raise SweepError("an output conductance of the width sweep is not positive")
        ratios[name] = other / table
    return ratios


def parse_widths(run, kit):
    devices = width_devices(kit)
    gates = np.arange(0, len(vgs_values(kit)) * 5 - 4) * kit.grid.vgs_step / 5
    values = np.abs(read_saved_sweep(run.folder, "widths", 2 * len(devices), len(gates)))
    currents, conductances = values[:, 0::2], values[:, 1::2]
    lengths = kit.grid.lengths_um
    rows = []
    for index, (w, l) in enumerate(devices):
        base = devices.index((kit.grid.width_um, l))
        reference = currents[:, base] / kit.grid.width_um
        try:
            shift, ratio = width_correction(gates, reference, currents[:, index] / w)
            gds = conductance_ratios(gates, reference, currents[:, index] / w,
                                     conductances[:, base] / kit.grid.width_um, conductances[:, index] / w, shift)
        except SweepError as error:
            raise SweepError(f"{run.folder}: W = {w:g} um, L = {l:g} um: {error}") from None
        rows.append({"w_um": w, "l_um": l, "dvgs_mv": 1000 * shift, "current_ratio": ratio,
                     **{f"gds_ratio_{name}": value for name, value in gds.items()}})
    run.parsed = {"widths": rows, "lengths": lengths}


def read_saved_sweep(folder, stem, count, points):
    """DC sweep columns that a deck wrote in chunks of SAVE_CHUNK, stem1.txt onwards, as one array."""
    columns = []
    for index in range(1, math.ceil(count / SAVE_CHUNK) + 1):
        size = min(SAVE_CHUNK, count - (index - 1) * SAVE_CHUNK)
        columns.append(read_columns(folder / f"{stem}{index}.txt", size + 1, points)[:, 1:])
    return np.hstack(columns)


def parse_mismatch(run, kit, sizes, pairs):
    names = list(kits.RAW[kit.family][:3]) + ["vth"]
    instances = len(mismatch_pairs(kit, sizes, pairs)) * 2
    values = read_saved(run.folder, "mismatch", instances * len(names)).reshape(instances, len(names))
    current, gm, vth = np.abs(values[:, 0]), values[:, 1], np.abs(values[:, 3])
    if np.any(current <= 0) or np.any(gm <= 0):
        raise SweepError(f"{run.folder}: a mismatch device carries no current")
    results = []
    for number, (w, l) in enumerate(sizes):
        block = slice(number * pairs * 2, (number + 1) * pairs * 2)
        i, g, v = current[block], gm[block], vth[block]
        delta_vth = v[0::2] - v[1::2]
        mean_current = (i[0::2] + i[1::2]) / 2
        mean_gm_id = (g[0::2] / i[0::2] + g[1::2] / i[1::2]) / 2
        delta_beta = (i[0::2] - i[1::2]) / mean_current + mean_gm_id * delta_vth
        results.append({"w_um": w, "l_um": l, "pairs": pairs,
                        "sigma_dvth_mv": 1e3 * float(np.std(delta_vth, ddof=1)),
                        "sigma_dbeta_pct": 100 * float(np.std(delta_beta, ddof=1))})
    run.parsed = {"sizes": results}


def pelgrom(results, key):
    """A of sigma = A / sqrt(W L), fitted through the origin in relative error, and the worst relative residual."""
    x = np.array([1 / math.sqrt(row["w_um"] * row["l_um"]) for row in results])
    sigma = np.array([row[key] for row in results])
    if np.any(sigma <= 0):
        raise SweepError(f"a mismatch sigma of {key} is not positive")
    coefficient = float(np.sum(x / sigma) / np.sum(x * x / sigma ** 2))
    residual = float(np.max(np.abs(coefficient * x / sigma - 1)))
    return coefficient, residual


def plan(kit, corners):
    runs = []
    for corner in corners:
        for device in (kit.nmos, kit.pmos):
            runs.append(Run("sweep", device, corner, Path(f"{device}_{corner}")))
            if corner in kits.CORNERS:
                runs.append(Run("mismatch", device, corner, Path(f"{device}_{corner}_mismatch")))
            runs.append(Run("widths", device, corner, Path(f"{device}_{corner}_widths")))
    return runs


def mismatch_plan(run, kit):
    """Sizes, pairs a size and seed of a mismatch deck: the fit's, or the 30-pair check's."""
    if run.kind == "mismatch":
        return [(side, side) for side in kit.grid.mismatch_sides_um], MISMATCH_PAIRS, MISMATCH_SEED
    return [kit.grid.mismatch_check_um], CHECK_PAIRS, CHECK_SEED


def execute(run, kit, pdk_root, work):
    polarity = kit.device(run.device)
    run.folder = Path(work) / run.folder
    if run.kind == "sweep":
        run.seconds = run_deck(run.folder, sweep_deck(kit, polarity, run.corner, pdk_root), kit, pdk_root)
        parse_sweep(run, kit)
    elif run.kind == "widths":
        run.seconds = run_deck(run.folder, widths_deck(kit, polarity, run.corner, pdk_root), kit, pdk_root)
        parse_widths(run, kit)
    else:
        sizes, pairs, seed = mismatch_plan(run, kit)
        run.seconds = run_deck(run.folder, mismatch_deck(kit, polarity, run.corner, pdk_root, sizes, pairs, seed),
                               kit, pdk_root)
        parse_mismatch(run, kit, sizes, pairs)
    return run


def memory_mb(run, kit):
    if run.kind in ("sweep", "widths"):
        return MEMORY_MB["run"]
    sizes, pairs, _ = mismatch_plan(run, kit)
    return MEMORY_MB["run"] + 2 * pairs * len(sizes) * MEMORY_MB[kit.family]


class MemoryBudget:
    """Lets a run start while the estimates of the runs under way leave room for it."""

    def __init__(self, budget_mb):
        self.budget = budget_mb
        self.used = 0.0
        self.condition = threading.Condition()

    def run(self, need, action):
        with self.condition:
            self.condition.wait_for(lambda: self.used == 0 or self.used + need <= self.budget)
            self.used += need
        try:
            return action()
        finally:
            with self.condition:
                self.used -= need
                self.condition.notify_all()


def run_all(runs, kit, pdk_root, work, jobs, budget_mb=MEMORY_BUDGET_MB):
    ngspice()
    budget = MemoryBudget(budget_mb)
    # the largest runs go first, so that a long deck never starts last
    ordered = sorted(runs, key=lambda run: -memory_mb(run, kit))
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = [pool.submit(budget.run, memory_mb(run, kit), lambda run=run: execute(run, kit, pdk_root, work))
                   for run in ordered]
        errors = []
        for future in futures:
            try:
                future.result()
            except (SweepError, kits.KitError) as error:
                errors.append(str(error))
    if errors:
        raise SweepError("; ".join(errors))
    return runs


def _format(value):
    return f"{value:.5g}"


def write_table(path, command, kit, device, corner, rows):
    process, temp = kits.corner(corner)
    lines = [f"# made by: {command} (generated, so edit ginpix rather than this file)",
             f"# {kit.model(kit.device(device))} at {corner} ({process}, {temp} C), W = {kit.grid.width_um:g} um, "
             f"magnitudes for either polarity; cgg, cgs and cgd include the overlap and cdb is the drain junction; "
             f"drain noise S(f) = sid_thermal + sid_flicker / f^flicker_exponent, fitted from 1 Hz to 1 MHz",
             "# units: " + ", ".join(f"{name} {unit}" for name, unit in UNITS.items() if unit),
             ",".join(TABLE_COLUMNS)]
    lines += [",".join(_format(value) for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_mismatch(folder, command, kit, runs):
    sizes_lines = [f"# made by: {command} (generated, so edit ginpix rather than this file)",
                   f"# {MISMATCH_PAIRS} pairs a size at seed {MISMATCH_SEED}, V_GS = VDD, V_DS = VDD/2",
                   "device,corner,w_um,l_um,pairs,sigma_dvth_mv,sigma_dbeta_pct"]
    fit_lines = [f"# made by: {command} (generated, so edit ginpix rather than this file)",
                 "# sigma of the pair difference = A / sqrt(W L), fitted over the sizes of mismatch.csv",
                 "device,corner,a_vth_mv_um,a_beta_pct_um,worst_residual_vth_pct,worst_residual_beta_pct"]
    for run in runs:
        if run.kind != "mismatch":
            continue
        for row in run.parsed["sizes"]:
            sizes_lines.append(",".join([run.device, run.corner] + [_format(row[key]) for key in
                               ("w_um", "l_um", "pairs", "sigma_dvth_mv", "sigma_dbeta_pct")]))
        a_vth, residual_vth = pelgrom(run.parsed["sizes"], "sigma_dvth_mv")
        a_beta, residual_beta = pelgrom(run.parsed["sizes"], "sigma_dbeta_pct")
        fit_lines.append(",".join([run.device, run.corner, _format(a_vth), _format(a_beta),
                                   _format(100 * residual_vth), _format(100 * residual_beta)]))
    (folder / "mismatch.csv").write_text("\n".join(sizes_lines) + "\n")
    (folder / "pelgrom.csv").write_text("\n".join(fit_lines) + "\n")


def write_widths(folder, command, kit, runs):
    lines = [f"# made by: {command} (generated, so edit ginpix rather than this file)",
             f"# a device W wide carries current_ratio x (W / {kit.grid.width_um:g} um) x I_D(V_GS - dvgs) of the "
             f"table's width, and gds/I_D gds_ratio times the table's there, read where gm/I_D is 0.85, 0.5 "
             f"and 0.25 of its peak; V_DS = VDD/2, V_SB = 0",
             "device,corner,w_um,l_um,dvgs_mv,current_ratio,gds_ratio_weak,gds_ratio_moderate,gds_ratio_strong"]
    for run in runs:
        if run.kind == "widths":
            for row in run.parsed["widths"]:
                lines.append(",".join([run.device, run.corner] + [_format(row[key]) for key in
                                       ("w_um", "l_um", "dvgs_mv", "current_ratio", "gds_ratio_weak",
                                        "gds_ratio_moderate", "gds_ratio_strong")]))
    (folder / "widths.csv").write_text("\n".join(lines) + "\n")


def build(kit_name, out, work, jobs, pdk_root, corners=tuple(kits.TABLE_CORNERS), command=None):
    """Runs every sweep of one kit and writes its tables to out, all or nothing."""
    kit = kits.kit(kit_name)
    for corner in corners:
        kits.corner(corner)
    kits.pdk_path(kit, pdk_root)
    command = command or f"ginpix tables --kit {kit.name}"
    started = time.monotonic()
    runs = run_all(plan(kit, corners), kit, pdk_root, work, jobs)

    out = Path(out)
    staging = out.with_name(out.name + ".partial")
    if staging.exists():
        shutil.rmtree(staging)
    staging.mkdir(parents=True)
    worst_fit = 0.0
    for run in runs:
        if run.kind == "sweep":
            write_table(staging / f"{run.device}_{run.corner}.csv", command, kit, run.device, run.corner,
                        run.parsed["rows"])
            worst_fit = max(worst_fit, float(np.max(run.parsed["noise_fit_errors"])))
    write_mismatch(staging, command, kit, runs)
    write_widths(staging, command, kit, runs)
    if out.exists():
        shutil.rmtree(out)
    staging.rename(out)
    return {"runs": len(runs), "seconds": time.monotonic() - started, "worst_noise_fit": worst_fit,
            "run_seconds": sum(run.seconds for run in runs)}
