#!/usr/bin/env python3
"""Writes small synthetic GDS files of the RCCM mirror row for the layout check tests."""

import argparse
import random
import sys
from pathlib import Path

import klayout.db as db

NWELL, DIFF, TAP, POLY, LICON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44)
LI, MCON, MET1, MET1_LABEL, MET1_PIN = (67, 20), (67, 44), (68, 20), (68, 5), (68, 16)
NSDM, PSDM = (93, 44), (94, 20)

# unit device and row, in um
UNIT_W = 3.0
UNIT_L = 3.0
CONTACT_COLUMN = 1.0
PITCH = 7.0
CUT = 0.17
STRAP = 0.5
RAIL = 0.4
RING = 0.6
IMPLANT = 0.125
RAILS = {"VSS": -2.8, "IIN": -4.2, "X": -5.6, "E": -7.0}

# tracking copy of N1 under the rails, narrower than the unit
COPY_W = 0.6
COPY_Y = -10.0

# centroid tolerance of the check
LIMIT = 0.1 * PITCH

GOOD_ROW = ["D"] + ["N2"] * 5 + ["N1"] + ["N2"] * 5 + ["D"]


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(cell.layout().layer(*layer)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def cut(cell, layer, x, y):
    box(cell, layer, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)


def strap(cell, x, y_end, net):
    """Vertical li strap from a contact to the far side of its met1 rail."""
    rail = RAILS[net]
    far = rail - RAIL / 2 if y_end > rail else rail + RAIL / 2
    box(cell, LI, x - STRAP / 2, y_end, x + STRAP / 2, far)
    cut(cell, MCON, x, rail)


def nfet(cell, x, nets, width=UNIT_W, y=0.0, gate_above=False):
    """Unit nfet with its gate centred on x, source left, drain right, gate contact below unless asked above."""
    half = UNIT_L / 2
    box(cell, DIFF, x - half - CONTACT_COLUMN, y, x + half + CONTACT_COLUMN, y + width)
    box(cell, NSDM, x - half - CONTACT_COLUMN - IMPLANT, y - IMPLANT,
        x + half + CONTACT_COLUMN + IMPLANT, y + width + IMPLANT)
    box(cell, POLY, x - half, y - 1.6, x + half, y + width + 0.5)

    for side, net in ((-1, nets["source"]), (1, nets["drain"])):
        column = x + side * (half + CONTACT_COLUMN / 2)
        for level in (0.25, 0.5, 0.75):
            cut(cell, LICON, column, y + level * width)
        # the strap starts past the contact farthest from its rail, so that it covers all three
        strap(cell, column, y + 0.75 * width + 0.2 if RAILS[net] < y else y + 0.25 * width - 0.2, net)

    if gate_above:
        cut(cell, LICON, x, y + width + 0.3)
        strap(cell, x, y + width + 0.1, nets["gate"])
    else:
        cut(cell, LICON, x, y - 1.3)
        strap(cell, x, y - 1.1, nets["gate"])


def ring(cell, x1, y1, x2, y2, gap=None, implant_gap=None):
    """P-tap ring whose inner edge is the given box; a gap is a y span cut out of its right side."""
    dbu = cell.layout().dbu
    tap = db.Region()
    for side in ((x1 - RING, y1 - RING, x2 + RING, y1), (x1 - RING, y2, x2 + RING, y2 + RING),
                 (x1 - RING, y1, x1, y2), (x2, y1, x2 + RING, y2)):
        tap.insert(db.DBox(*side).to_itype(dbu))
    implant = tap.sized(round(IMPLANT / dbu))

    def notch(span):
        return db.Region(db.DBox(x2 - 1.0, span[0], x2 + RING + 1.0, span[1]).to_itype(dbu))

    if gap:
        tap -= notch(gap)
        implant -= notch(gap)
    if implant_gap:
        implant -= notch(implant_gap)
    cell.shapes(cell.layout().layer(*TAP)).insert(tap)
    cell.shapes(cell.layout().layer(*PSDM)).insert(implant)


def mirror(cell, roles, offsets=None, drop_labels=(), guard="closed", neighbour=False, dummy_drain="VSS",
           narrow=None, cells=False, n1_drain="IIN", copy=True):
    offsets = offsets or {}
    positions = [slot * PITCH for slot in range(len(roles))]
    for slot, role in enumerate(roles):
        if role is None:
            continue
        x = positions[slot] + offsets.get(slot, 0.0)
        if role == "N1":
            nets = dict(source="VSS", gate="IIN", drain=n1_drain)
        elif role == "N2":
            nets = dict(source="VSS", gate="IIN", drain="X")
        else:
            nets = dict(source="VSS", gate="VSS", drain=dummy_drain)
        width = narrow if narrow and role == "N2" else UNIT_W
        if cells:
            unit = cell.layout().create_cell(f"unit_{slot}")
            nfet(unit, 0.0, nets, width=width)
            cell.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(db.DVector(x, 0.0))))
        else:
            nfet(cell, x, nets, width=width)

    # tracking copy from E to VSS with its gate on IIN, as N8
    # Its VSS column sits under N1's source strap, and the two straps meet on the VSS rail.
    if copy:
        nfet(cell, positions[len(roles) // 2], dict(source="VSS", gate="IIN", drain="E"), width=COPY_W,
             y=COPY_Y, gate_above=True)

    # met1 rails with their port labels at the left end
    left = positions[0] - 4.0
    right = positions[-1] + 4.0
    for net, y in RAILS.items():
        box(cell, MET1, left, y - RAIL / 2, right, y + RAIL / 2)
        if net not in drop_labels:
            text = db.DText(net, db.DTrans(db.DVector(left + 0.5, y)))
            cell.shapes(cell.layout().layer(*MET1_LABEL)).insert(text)
            box(cell, MET1_PIN, left + 0.3, y - RAIL / 2, left + 0.7, y + RAIL / 2)

    # guard ring, tied to the VSS rail on its left side
    inner = (left - 0.5, COPY_Y - 2.0, right + 0.5, UNIT_W + 1.5)
    if guard != "none":
        gap = (0.5, 1.5) if guard == "gap" else None
        implant_gap = (0.5, 1.5) if guard == "implant gap" else None
        ring(cell, *inner, gap=gap, implant_gap=implant_gap)
        tie_x = inner[0] - RING / 2
        box(cell, MET1, tie_x - 0.3, RAILS["VSS"] - RAIL / 2, left, RAILS["VSS"] + RAIL / 2)
        box(cell, LI, tie_x - 0.25, RAILS["VSS"] - 0.25, tie_x + 0.25, RAILS["VSS"] + 0.25)
        cut(cell, LICON, tie_x, RAILS["VSS"])
        cut(cell, MCON, tie_x, RAILS["VSS"])

    # second ring sharing the right side, around an N3-like nfet level with the row
    if neighbour:
        outer = inner[2] + RING
        ring(cell, outer, inner[1], outer + 12.0, inner[3])
        x = outer + 6.0
        box(cell, DIFF, x - 3.5, 0.0, x + 3.5, 0.5)
        box(cell, NSDM, x - 3.6, -0.1, x + 3.6, 0.6)
        box(cell, POLY, x - 2.5, -0.5, x + 2.5, 1.0)
        box(cell, NWELL, outer + 14.0, 0.0, outer + 20.0, 6.0)
        box(cell, DIFF, outer + 15.0, 1.0, outer + 19.0, 3.0)
        box(cell, PSDM, outer + 14.9, 0.9, outer + 19.1, 3.1)
        box(cell, POLY, outer + 16.0, 0.5, outer + 18.0, 3.5)


def with_role(roles, slot, role):
    changed = list(roles)
    changed[slot] = role
    return changed


def swapped(roles, a, b):
    changed = list(roles)
    changed[a], changed[b] = changed[b], changed[a]
    return changed


CENTRE = GOOD_ROW.index("N1")
CASES = {
    "good": dict(roles=GOOD_ROW),
    "good_neighbour": dict(roles=GOOD_ROW, neighbour=True),
    "good_cells": dict(roles=GOOD_ROW, cells=True),
    "good_no_copy": dict(roles=GOOD_ROW, copy=False),
    "n1_inside_right": dict(roles=GOOD_ROW, offsets={CENTRE: LIMIT - 0.01}),
    "n1_inside_left": dict(roles=GOOD_ROW, offsets={CENTRE: -(LIMIT - 0.01)}),
    "no_dummies": dict(roles=GOOD_ROW[1:-1]),
    "no_left_dummy": dict(roles=with_role(GOOD_ROW, 0, None)),
    "no_right_dummy": dict(roles=with_role(GOOD_ROW, len(GOOD_ROW) - 1, None)),
    "dummy_drain_on_x": dict(roles=GOOD_ROW, dummy_drain="X"),
    "no_ring": dict(roles=GOOD_ROW, guard="none"),
    "ring_gap": dict(roles=GOOD_ROW, guard="gap"),
    "ring_implant_gap": dict(roles=GOOD_ROW, guard="implant gap"),
    "n1_one_left": dict(roles=swapped(GOOD_ROW, CENTRE, CENTRE - 1)),
    "n1_one_right": dict(roles=swapped(GOOD_ROW, CENTRE, CENTRE + 1)),
    "n1_past_right": dict(roles=GOOD_ROW, offsets={CENTRE: LIMIT + 0.01}),
    "n1_past_left": dict(roles=GOOD_ROW, offsets={CENTRE: -(LIMIT + 0.01)}),
    "n2_nine": dict(roles=with_role(GOOD_ROW, len(GOOD_ROW) - 2, None)),
    "n2_narrow": dict(roles=GOOD_ROW, narrow=1.5),
    "n1_drain_on_e": dict(roles=GOOD_ROW, n1_drain="E"),
    "no_iin_label": dict(roles=GOOD_ROW, drop_labels=("IIN",)),
    "no_vss_label": dict(roles=GOOD_ROW, drop_labels=("VSS",)),
}


def write_case(path, roles, **options):
    layout = db.Layout()
    layout.dbu = 0.001
    mirror(layout.create_cell("rccm"), roles, **options)
    layout.write(str(path))


def write_all(folder):
    folder.mkdir(parents=True, exist_ok=True)
    written = {}
    for name, options in CASES.items():
        written[name] = folder / f"{name}.gds"
        write_case(written[name], **options)

    # rails and labels with no device
    layout = db.Layout()
    cell = layout.create_cell("rccm")
    for net, y in RAILS.items():
        box(cell, MET1, 0.0, y - RAIL / 2, 20.0, y + RAIL / 2)
        cell.shapes(layout.layer(*MET1_LABEL)).insert(db.DText(net, db.DTrans(db.DVector(1.0, y))))
    written["no_devices"] = folder / "no_devices.gds"
    layout.write(str(written["no_devices"]))

    written["no_top_cell"] = folder / "no_top_cell.gds"
    db.Layout().write(str(written["no_top_cell"]))

    written["garbled"] = folder / "garbled.gds"
    written["garbled"].write_bytes(random.Random(20).randbytes(4096))

    written["missing"] = folder / "missing.gds"
    written["missing"].unlink(missing_ok=True)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes the synthetic mirror-row layouts into a folder.")
    parser.add_argument("folder", type=Path)
    args = parser.parse_args(argv)
    for name, path in write_all(args.folder).items():
        print(f"{name} {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
