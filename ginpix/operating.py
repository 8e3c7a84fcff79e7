"""ngspice operating point of the sized RCCM at one corner, with an optional sweep of V_OUT."""

import math
import os
from pathlib import Path

import numpy as np

from . import kits, sizes, sweeps, topology
from .render import TEMPLATES

NODES = ("IIN", "Y", "G5", "X", "G4", "A", "B", "C", "IBIAS")
CURRENTS = ("N3", "N6", "P5", "N4")
# Both model families report a drain current that stays positive when the device runs with drain and
# source swapped, so each measured drain goes through a 0 V source, oriented with the normal current.
SAVES = (tuple(f"v({node.lower()})" for node in NODES) + ("i(vout)",)
         + tuple(f"i(vs{name.lower()})" for name in CURRENTS))

# The paper's input (Figure 4): N1 diode-connected, its drain Y tied to IIN by a 0 V source, and no input
# regulation, so N5, N6, P6 and P7 and their nets are left out.
PAPER_LEFT_OUT = ("N5", "N6", "P6", "P7")
PAPER_NODES = tuple(node for node in NODES if node not in ("G5", "C"))
PAPER_CURRENTS = tuple(name for name in CURRENTS if name not in PAPER_LEFT_OUT)
PAPER_SAVES = (tuple(f"v({node.lower()})" for node in PAPER_NODES) + ("i(vout)",)
               + tuple(f"i(vs{name.lower()})" for name in PAPER_CURRENTS))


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


def _block(kit, data, paper=False):
    """Instance lines of the block, and the 0 V sources that carry the measured drain currents.

    A device of several fingers is drawn as one instance a finger, each W / fingers wide, so that every
    line comes from kits.instance as the tables' devices do. With paper=True the input is the paper's."""
    _, currents, _ = _saved(paper)
    lines = ["vdiode Y IIN 0"] if paper else []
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


def _render(kit_name, data, corner, iin_ua, vout, pdk_root, vout_sweep, paper=False):
    kit = kits.kit(kit_name)
    sizes.check(data, kit.name)
    process, temp = kits.corner(corner)
    iin_ua = _number("iin_ua", iin_ua, low=0.0)
    vout = _number("vout", vout)
    sweep = None
    if vout_sweep is not None:
        start, stop, step, _ = _sweep_points(vout_sweep)
        sweep = {"start": _text(start), "stop": _text(stop), "step": _text(step)}

    lines, senses = _block(kit, data, paper)
    text = TEMPLATES.get_template("operating.spice.j2").render(
        kit=kit, corner=corner, temp=temp, models=kits.model_lines(kit, pdk_root, process),
        vdd=_text(kit.vdd), iin=_text(iin_ua), iref=_text(data["i_ref_ua"]), vout=_text(vout), lines=lines,
        senses=senses, saves=_saved(paper)[2], sweep=sweep, paper=paper)
    return kit, text


def deck(kit_name, data, corner, iin_ua, vout, pdk_root, vout_sweep=None, paper=False):
    """The whole block at one corner with I_IN into IIN and IOUT held at vout, as an ngspice deck."""
    return _render(kit_name, data, corner, iin_ua, vout, pdk_root, vout_sweep, paper)[1]


def _read(folder, vout_sweep=None, paper=False):
    """The figures of a finished run in folder. A missing, short or unparsed file fails, never reads as zero."""
    folder = Path(folder)
    nodes, currents, saves = _saved(paper)
    values = dict(zip(saves, sweeps.read_columns(folder / "op.txt", 1 + len(saves), 1)[0, 1:]))
    found = {f"v_{node.lower()}": float(values[f"v({node.lower()})"]) for node in nodes}

    # I(vout) flows from IOUT into the source, against the current the block sinks
    found["i_out"] = -float(values["i(vout)"])
    found.update({f"i_{name.lower()}": float(values[f"i(vs{name.lower()})"]) for name in currents})

    if vout_sweep is not None:
        *_, points = _sweep_points(vout_sweep)
        table = sweeps.read_columns(folder / "sweep.txt", 4, len(points))
        if np.max(np.abs(table[:, 0] - points)) > 1e-6:
            raise sweeps.SweepError(f"{folder}/sweep.txt: the V_OUT column does not follow {tuple(vout_sweep)}")
        found["sweep"] = [(float(row[0]), -float(row[1]), float(row[2]), float(row[3])) for row in table]
    return found


def operating_point(kit_name, data, corner, iin_ua, vout, work, pdk_root=None, vout_sweep=None, paper=False):
    """Node voltages and currents of the block in volts and amperes, each positive in normal operation.

    With paper=True the block has the paper's diode input, and V(G5), V(C) and N6's current are not read."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    kit, text = _render(kit_name, data, corner, iin_ua, vout, pdk_root, vout_sweep, paper)
    sweeps.run_deck(work, text, kit, pdk_root)
    return _read(work, vout_sweep, paper)
