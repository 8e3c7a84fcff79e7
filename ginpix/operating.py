"""ngspice operating point of the sized RCCM at one corner, with an optional sweep of V_OUT and an AC run."""

import math
import os
from pathlib import Path

import numpy as np

from . import kits, sizes, sweeps, topology
from .render import TEMPLATES

DETECTOR_F = 0.5e-12
NODES = ("IIN", "X", "G4", "E", "A", "B", "IBIAS")
CURRENTS = ("N3", "N8", "P11", "P5", "N4")
# Both model families report a drain current that stays positive when the device runs with drain and
# source swapped, so each measured drain goes through a 0 V source, oriented with the normal current.
SAVES = (tuple(f"v({node.lower()})" for node in NODES) + ("i(vout)",)
         + tuple(f"i(vs{name.lower()})" for name in CURRENTS))

# The paper's fixed bias (k = 0): the tracking mirror N8, P10, P11 and its net E are left out, so N3
# runs on the P2/P4 stack's I_B0 alone.
PAPER_LEFT_OUT = ("N8", "P10", "P11")
PAPER_NODES = tuple(node for node in NODES if node != "E")
PAPER_CURRENTS = tuple(name for name in CURRENTS if name not in PAPER_LEFT_OUT)
PAPER_SAVES = (tuple(f"v({node.lower()})" for node in PAPER_NODES) + ("i(vout)",)
               + tuple(f"i(vs{name.lower()})" for name in PAPER_CURRENTS))

# devices on IIN, read one instance each: the input pole needs their gm and capacitances, and the gain
# by hand needs gds/I_D of N1 and N2
PROBED = ("N1", "N2", "N8", "P5")
QUANTITIES = ("id", "gm", "gds", "cgg", "cdb")


def _saved(paper):
    return (PAPER_NODES, PAPER_CURRENTS, PAPER_SAVES) if paper else (NODES, CURRENTS, SAVES)


def _number(where, value, low=None):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or (low is not None and value < low):
        bound = "" if low is None else f" of at least {low:g}"
        raise ValueError(f"{where}: expected a finite number{bound}, found {value!r}")
    return float(value)


def _text(value):
    return f"{value:.9g}"


def _sweep_points(vout_sweep):
    try:
        start, stop, step = (_number("vout_sweep", value) for value in vout_sweep)
    except (TypeError, ValueError):
        raise ValueError(f"vout_sweep: expected (start, stop, step) in volts, found {vout_sweep!r}") from None
    if step <= 0 or stop <= start:
        raise ValueError(f"vout_sweep: expected start < stop and a positive step, found {vout_sweep!r}")
    count = int(math.floor((stop - start) / step + 1e-9)) + 1
    return start, stop, step, start + step * np.arange(count)


def _ac_points(ac_sweep):
    """Frequencies of an AC run of (start, stop, points a decade), as ngspice's dec sweep places them."""
    try:
        start, stop, per_decade = ac_sweep
        start, stop = _number("ac_sweep", start), _number("ac_sweep", stop)
    except (TypeError, ValueError):
        raise ValueError(f"ac_sweep: expected (start, stop, points a decade), found {ac_sweep!r}") from None
    if isinstance(per_decade, bool) or not isinstance(per_decade, int) or per_decade < 1 \
            or not 0 < start < stop:
        raise ValueError(f"ac_sweep: expected 0 < start < stop and a whole number of points a decade, "
                         f"found {ac_sweep!r}")
    count = int(math.floor(per_decade * math.log10(stop / start) + 1e-9)) + 1
    return start, stop, per_decade, start * 10 ** (np.arange(count) / per_decade)


def _probes(kit, rows, paper):
    """The instance read for each probed device: the first finger of the one whose drain is the device's.

    Every parallel unit and finger sits at the same bias, so the device's figure is that instance's times
    their count. Of P5's series chain only the last unit has its drain on IIN."""
    probes = {}
    for row in rows:
        device = row["device"]
        if device.name not in PROBED or (paper and device.name in PAPER_LEFT_OUT):
            continue
        if row["nets"]["drain"] != device.drain:
            continue
        if device.name not in probes:
            name = row["name"] if row["fingers"] == 1 else f"{row['name']}_F1"
            path = kits.instance(kit, device.polarity, name, "d g s b", 1.0, 1.0)[1]
            probes[device.name] = {"path": path, "instances": 0}
        probes[device.name]["instances"] += row["fingers"]
    return probes


def _block(kit, data, paper=False):
    """Instance lines of the block, and the 0 V sources that carry the measured drain currents.

    A device of several fingers is drawn as one instance a finger, each W / fingers wide, so that every
    line comes from kits.instance as the tables' devices do. With paper=True the tracking mirror is left
    out."""
    _, currents, _ = _saved(paper)
    lines = []
    for row in sizes.instances(data, kit.name):
        device = row["device"]
        if paper and device.name in PAPER_LEFT_OUT:
            continue
        nets = dict(row["nets"])
        if device.name in currents and nets["drain"] == device.drain:
            nets["drain"] = f"{device.name}_D"
        nodes = " ".join("0" if nets[pin] == "VSS" else nets[pin] for pin in ("drain", "gate", "source", "body"))
        fingers = row["fingers"]
        for finger in range(fingers):
            name = row["name"] if fingers == 1 else f"{row['name']}_F{finger + 1}"
            lines.append(kits.instance(kit, device.polarity, name, nodes, row["w"] / fingers, row["l"])[0])

    senses = []
    for name in currents:
        device = topology.BY_NAME[name]
        ends = (device.drain, f"{name}_D") if device.polarity == "n" else (f"{name}_D", device.drain)
        senses.append(f"vs{name.lower()} {ends[0]} {ends[1]} 0")
    return lines, senses


def _device_saves(kit, probes):
    return [f"@{probes[name]['path']}[{quantity}]" for name in PROBED if name in probes
            for quantity in kits.RAW[kit.family]]


def _render(kit_name, data, corner, iin_ua, vout, pdk_root, vout_sweep, paper=False, ac_sweep=None):
    kit = kits.kit(kit_name)
    sizes.check(data, kit.name)
    process, temp = kits.corner(corner)
    iin_ua = _number("iin_ua", iin_ua, low=0.0)
    vout = _number("vout", vout)
    sweep = None
    if vout_sweep is not None:
        start, stop, step, _ = _sweep_points(vout_sweep)
        sweep = {"start": _text(start), "stop": _text(stop), "step": _text(step)}
    ac = None
    if ac_sweep is not None:
        start, stop, per_decade, _ = _ac_points(ac_sweep)
        ac = {"start": _text(start), "stop": _text(stop), "per_decade": per_decade}

    lines, senses = _block(kit, data, paper)
    probes = _probes(kit, sizes.instances(data, kit.name), paper)
    text = TEMPLATES.get_template("operating.spice.j2").render(
        kit=kit, corner=corner, temp=temp, models=kits.model_lines(kit, pdk_root, process),
        vdd=_text(kit.vdd), iin=_text(iin_ua), detector=_text(DETECTOR_F), iref=_text(data["i_ref_ua"]), vout=_text(vout), lines=lines,
        senses=senses, saves=_saved(paper)[2], device_saves=_device_saves(kit, probes),
        chunk=sweeps.SAVE_CHUNK, sweep=sweep, ac=ac, paper=paper)
    return kit, probes, text


def deck(kit_name, data, corner, iin_ua, vout, pdk_root, vout_sweep=None, paper=False, ac_sweep=None):
    """The whole block at one corner with I_IN into IIN and IOUT held at vout, as an ngspice deck."""
    return _render(kit_name, data, corner, iin_ua, vout, pdk_root, vout_sweep, paper, ac_sweep)[2]


def _read(folder, kit, probes, vout_sweep=None, paper=False, ac_sweep=None):
    """The figures of a finished run in folder. A missing, short or unparsed file fails, never reads as zero."""
    folder = Path(folder)
    nodes, currents, saves = _saved(paper)
    values = dict(zip(saves, sweeps.read_columns(folder / "op.txt", 1 + len(saves), 1)[0, 1:]))
    found = {f"v_{node.lower()}": float(values[f"v({node.lower()})"]) for node in nodes}

    # I(vout) flows from IOUT into the source, against the current the block sinks
    found["i_out"] = -float(values["i(vout)"])
    found.update({f"i_{name.lower()}": float(values[f"i(vs{name.lower()})"]) for name in currents})

    raw_names = kits.RAW[kit.family]
    raw = sweeps.read_saved(folder, "devices", len(raw_names) * len(probes))
    found["devices"] = {}
    for index, name in enumerate(name for name in PROBED if name in probes):
        chunk = raw[index * len(raw_names):(index + 1) * len(raw_names)]
        columns = kits.columns(kit.family, dict(zip(raw_names, chunk)))
        found["devices"][name] = {quantity: float(columns[quantity]) for quantity in QUANTITIES}
        found["devices"][name]["instances"] = probes[name]["instances"]

    if vout_sweep is not None:
        *_, points = _sweep_points(vout_sweep)
        table = sweeps.read_columns(folder / "sweep.txt", 4, len(points))
        if np.max(np.abs(table[:, 0] - points)) > 1e-6:
            raise sweeps.SweepError(f"{folder}/sweep.txt: the V_OUT column does not follow {tuple(vout_sweep)}")
        found["sweep"] = [(float(row[0]), -float(row[1]), float(row[2]), float(row[3])) for row in table]

    if ac_sweep is not None:
        *_, points = _ac_points(ac_sweep)
        table = sweeps.read_columns(folder / "ac.txt", 3, len(points))
        if np.max(np.abs(table[:, 0] / points - 1)) > 1e-6:
            raise sweeps.SweepError(f"{folder}/ac.txt: the frequency column does not follow {tuple(ac_sweep)}")
        # 1 A of AC current goes into IIN, so -I(vout) is I_OUT / I_IN
        found["ac"] = (table[:, 0].copy(), -(table[:, 1] + 1j * table[:, 2]))
    return found


def operating_point(kit_name, data, corner, iin_ua, vout, work, pdk_root=None, vout_sweep=None, paper=False,
                    ac_sweep=None):
    """Node voltages and currents of the block in volts and amperes, each positive in normal operation.

    devices holds id, gm, gds, cgg and cdb of one instance of each device on IIN, with the count of
    instances at that bias. With paper=True the block has the paper's fixed bias, and V(E), N8's and
    P11's currents and N8's figures are not read. With ac_sweep = (start, stop, points a decade), ac holds
    the frequencies and the complex I_OUT / I_IN."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    kit, probes, text = _render(kit_name, data, corner, iin_ua, vout, pdk_root, vout_sweep, paper, ac_sweep)
    sweeps.run_deck(work, text, kit, pdk_root)
    return _read(work, kit, probes, vout_sweep, paper, ac_sweep)


# figures of an AC run

class ResponseError(ValueError):
    pass


def _response(frequencies, gains):
    frequencies = np.asarray(frequencies, dtype=float)
    magnitudes = np.abs(np.asarray(gains, dtype=complex))
    if frequencies.ndim != 1 or frequencies.shape != magnitudes.shape or frequencies.size < 2:
        raise ResponseError(f"expected two or more frequencies and one gain each, found {frequencies.shape} "
                            f"and {magnitudes.shape}")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(magnitudes))):
        raise ResponseError("the response holds a value that is not a finite number")
    if frequencies[0] <= 0 or np.any(np.diff(frequencies) <= 0):
        raise ResponseError("the frequencies must be positive and rise strictly")
    if magnitudes[0] <= 0:
        raise ResponseError("the response is zero at its first frequency")
    return frequencies, magnitudes


def bandwidth_hz(frequencies, gains):
    """f-3dB: where |gain| first falls below its value at the first frequency by 3 dB, log-interpolated."""
    frequencies, magnitudes = _response(frequencies, gains)
    target = magnitudes[0] / math.sqrt(2)
    below = np.nonzero(magnitudes < target)[0]
    if below.size == 0:
        raise ResponseError(f"the gain does not fall 3 dB below its first value by {frequencies[-1]:.4g} Hz")
    index = below[0]
    low, high = np.log10(frequencies[index - 1:index + 1])
    upper, lower = np.log10(magnitudes[index - 1:index + 1])
    return float(10 ** (low + (upper - math.log10(target)) / (upper - lower) * (high - low)))


def peaking_db(frequencies, gains):
    """The largest rise of |gain| above its value at the first frequency, in dB (0 where it never rises)."""
    _, magnitudes = _response(frequencies, gains)
    return max(0.0, float(20 * np.log10(np.max(magnitudes) / magnitudes[0])))


def input_pole_hz(point):
    """gm1 / (2 pi C_in) from a run's own devices: C_in is the detector, the gates on IIN and the drains
    of N1 and P5."""
    devices = point["devices"]
    for name in ("N1", "N2", "N8", "P5"):
        if name not in devices:
            raise ResponseError(f"the operating point has no figures of {name}")

    def total(name, quantity):
        return devices[name][quantity] * devices[name]["instances"]

    capacitance = (DETECTOR_F + total("N1", "cgg") + total("N2", "cgg") + total("N8", "cgg")
                   + total("N1", "cdb") + total("P5", "cdb"))
    return total("N1", "gm") / (2 * math.pi * capacitance)
