#!/usr/bin/env python3
"""Layout check of the RCCM mirror row."""

import argparse
import statistics
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CENTROID_TOLERANCE = 0.1
SIZE_TOLERANCE_UM = 0.005

# sky130 GDS layers as Magic writes them, drawing and pin purposes
CONDUCTORS = {
    "poly": [(66, 20), (66, 16)],
    "licon": [(66, 44)],
    "li": [(67, 20), (67, 16)],
    "mcon": [(67, 44)],
    "met1": [(68, 20), (68, 16)],
    "via": [(68, 44)],
    "met2": [(69, 20), (69, 16)],
    "via2": [(69, 44)],
    "met3": [(70, 20), (70, 16)],
    "via3": [(70, 44)],
    "met4": [(71, 20), (71, 16)],
    "via4": [(71, 44)],
    "met5": [(72, 20), (72, 16)],
}
STACK = ["li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4", "via4", "met5"]
NWELL, DIFF, TAP, NSDM, PSDM = (64, 20), (65, 20), (65, 44), (93, 44), (94, 20)

# text layers and the conductors a label on them names
LABELS = {
    (64, 5): ["nwell"], (64, 16): ["nwell"],
    (64, 59): ["psub"], (122, 16): ["psub"],
    (65, 5): ["ptap", "ntap"], (65, 44): ["ptap", "ntap"],
    (65, 6): ["nsd", "psd"], (65, 16): ["nsd", "psd"],
    (66, 5): ["poly"], (66, 16): ["poly"], (66, 20): ["poly"],
}
LABELS.update({(number, datatype): [name]
               for name, number in (("li", 67), ("met1", 68), ("met2", 69), ("met3", 70), ("met4", 71), ("met5", 72))
               for datatype in (5, 16, 20)})


class CheckError(Exception):
    """The check cannot run on this input."""


@dataclass
class Unit:
    sizes_path: Path
    n1_gates: int
    n2_gates: int
    gain: int
    width: float
    length: float
    dummies: int


@dataclass(eq=False)
class Fet:
    width: float
    length: float
    gate: int
    source: int
    drain: int
    gate_box: object
    diff_box: object

    @property
    def x(self):
        return self.gate_box.center().x

    def same_size(self, width, length):
        return abs(self.width - width) <= SIZE_TOLERANCE_UM and abs(self.length - length) <= SIZE_TOLERANCE_UM


@dataclass
class Result:
    name: str
    passed: bool
    text: str


def load_unit(path):
    sys.path.insert(0, str(ROOT))
    try:
        from ginpix import kits, sizes, topology
    except ImportError as error:
        raise CheckError(f"cannot import the ginpix sizes loader from {ROOT} ({error})") from None
    try:
        data = sizes.read(path)
        if not isinstance(data, dict):
            raise sizes.SizesError(f"{path}: expected a JSON object at the top")
        kit = kits.kit(data.get("kit"))
        sizes.check(data, kit.name, str(path))
    except (kits.KitError, sizes.SizesError) as error:
        raise CheckError(str(error)) from None

    n1, n2 = data["devices"]["N1"], data["devices"]["N2"]
    return Unit(sizes_path=path, n1_gates=n1["units"] * n1["fingers"], n2_gates=n2["units"] * n2["fingers"],
                gain=topology.GAIN, width=n1["w_um"] / n1["fingers"], length=n1["l_um"],
                dummies=data["layout"]["mirror_dummies"])


def read_layout(db, path, top_name):
    if not path.exists():
        raise CheckError(f"{path}: no such file")
    if not path.is_file():
        raise CheckError(f"{path}: not a file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else "unknown reader error"
        raise CheckError(f"{path}: not readable as GDS ({reason})") from None
    tops = list(layout.top_cells())
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise CheckError(f"{path}: no cell named {top_name}")
    elif not tops:
        raise CheckError(f"{path}: no top cell")
    elif len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise CheckError(f"{path}: {len(tops)} top cells ({names}), name one with --top")
    else:
        top = tops[0]
    if top.bbox().empty():
        raise CheckError(f"{path}: top cell {top.name} is empty")
    return layout, top


class Extraction:
    def __init__(self, db, layout, top):
        self.db = db
        self.layout = layout
        self.top = top

        # Flatten first, so that every device and net lands in the top circuit.
        top.flatten(True)
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.regions = {}
        for name, layers in CONDUCTORS.items():
            self.regions[name] = self._layer(name, layers)
        nwell = self._layer("nwell", [NWELL])
        diff = self._layer("diff", [DIFF])
        tap = self._layer("tap", [TAP])
        nsdm = self._layer("nsdm", [NSDM])
        psdm = self._layer("psdm", [PSDM])
        poly = self.regions["poly"]

        # device and well layers
        ndiff = (diff & nsdm) - nwell
        pdiff = (diff & psdm) & nwell
        self.regions["nwell"] = nwell
        derived = {
            "ngate": ndiff & poly,
            "pgate": pdiff & poly,
            "nsd": ndiff - poly,
            "psd": pdiff - poly,
            "ptap": (tap & psdm) - nwell,
            "ntap": (tap & nsdm) & nwell,
            "psub": db.Region(top.bbox().enlarged(1000, 1000)) - nwell,
        }
        for name, region in derived.items():
            self.l2n.register(region, name)
            self.regions[name] = region

        nmos = db.DeviceExtractorMOS4Transistor("NMOS")
        self.l2n.extract_devices(nmos, {"SD": derived["nsd"], "G": derived["ngate"], "P": poly, "W": derived["psub"]})
        pmos = db.DeviceExtractorMOS4Transistor("PMOS")
        self.l2n.extract_devices(pmos, {"SD": derived["psd"], "G": derived["pgate"], "P": poly, "W": nwell})

        # connectivity
        for name in ["poly", "licon", "nsd", "psd", "ptap", "ntap", "psub", "nwell"] + STACK:
            self.l2n.connect(self.regions[name])
        for name in ("nsd", "psd", "ptap", "ntap", "poly"):
            self.l2n.connect(self.regions[name], self.regions["licon"])
        self.l2n.connect(self.regions["licon"], self.regions["li"])
        for lower, upper in zip(STACK, STACK[1:]):
            self.l2n.connect(self.regions[lower], self.regions[upper])
        self.l2n.connect(self.regions["ptap"], self.regions["psub"])
        self.l2n.connect(self.regions["ntap"], self.regions["nwell"])
        self.l2n.extract_netlist()

        errors = [entry.message for entry in self.l2n.each_log_entry()
                  if entry.severity == db.Severity.Error]
        if errors:
            raise CheckError(f"extraction reported {len(errors)} errors, first: {errors[0]}")
        self.circuit = self.l2n.netlist().circuit_by_name(top.name)
        if self.circuit is None:
            raise CheckError(f"extraction gave no circuit for top cell {top.name}")

    def _layer(self, name, layers):
        region = None
        for number, datatype in layers:
            index = self.layout.layer(number, datatype)
            part = self.l2n.make_polygon_layer(index, f"{name}.{number}.{datatype}")
            region = part if region is None else region + part
        if len(layers) > 1:
            self.l2n.register(region, name)
        return region

    def labels(self):
        """Label text to the set of net keys it sits on, and the labels that sit on nothing."""
        found, loose = {}, []
        for (number, datatype), targets in LABELS.items():
            index = self.layout.find_layer(number, datatype)
            if index is None:
                continue
            for shape in self.top.shapes(index).each(self.db.Shapes.STexts):
                text = shape.text
                point = self.db.Point(text.x, text.y)
                net = None
                for target in targets:
                    net = self.l2n.probe_net(self.regions[target], point)
                    if net is not None:
                        break
                if net is None:
                    loose.append(f"{text.string} at ({text.x * self.layout.dbu:.3f}, "
                                 f"{text.y * self.layout.dbu:.3f}) um on {number}/{datatype}")
                else:
                    found.setdefault(text.string, set()).add(net.cluster_id)
        return found, loose

    def fets(self, class_name):
        mos = self.db.DeviceClassMOS4Transistor
        dbu = self.layout.dbu
        found = []
        for device in self.circuit.each_device():
            if device.device_class().name != class_name:
                continue
            nets, boxes = {}, {}
            for terminal in (mos.TERMINAL_S, mos.TERMINAL_G, mos.TERMINAL_D):
                net = device.net_for_terminal(terminal)
                nets[terminal] = net.cluster_id
                box = self.db.Box()
                for reference in net.each_terminal():
                    if reference.device().id() == device.id() and reference.terminal_id() == terminal:
                        for region in self.l2n.shapes_of_terminal(reference).values():
                            box += region.bbox()
                boxes[terminal] = box
            if boxes[mos.TERMINAL_G].empty():
                raise CheckError(f"no gate shape found for device {device.expanded_name()}")
            diff_box = boxes[mos.TERMINAL_S] + boxes[mos.TERMINAL_G] + boxes[mos.TERMINAL_D]
            found.append(Fet(width=device.parameter("W"), length=device.parameter("L"),
                             gate=nets[mos.TERMINAL_G], source=nets[mos.TERMINAL_S], drain=nets[mos.TERMINAL_D],
                             gate_box=boxes[mos.TERMINAL_G].to_dtype(dbu), diff_box=diff_box.to_dtype(dbu)))
        return found

    def ring_holes(self):
        """Holes of the merged p-tap (tap AND psdm) polygons, and the p-tap polygon count."""
        db = self.db
        tap = db.Region(self.top.begin_shapes_rec(self.layout.layer(*TAP)))
        psdm = db.Region(self.top.begin_shapes_rec(self.layout.layer(*PSDM)))
        ptap = (tap & psdm).merged()
        holes = []
        for polygon in ptap.each():
            for index in range(polygon.holes()):
                holes.append(db.Polygon(list(polygon.each_point_hole(index))))
        return holes, ptap.count()


def plural(number, one, many):
    return f"{number} {one if number == 1 else many}"


def span(box):
    return f"x {box.left:.3f} to {box.right:.3f} um, y {box.bottom:.3f} to {box.top:.3f} um"


def check(db, extraction, unit):
    labels, loose = extraction.labels()
    for required in ("IIN", "VSS"):
        if required not in labels:
            where = f" (labels on no shape: {'; '.join(loose)})" if loose else ""
            raise CheckError(f"no {required} label on a conducting shape{where}")
        if len(labels[required]) > 1:
            raise CheckError(f"the {required} labels sit on {len(labels[required])} nets that are not connected")
    iin, vss = labels["IIN"], labels["VSS"]
    names = {}
    for text, keys in sorted(labels.items()):
        for key in keys:
            names.setdefault(key, text)

    fets = extraction.fets("NMOS")
    if not fets:
        raise CheckError("no nfet found (an nfet gate is poly over diff 65/20 under nsdm 93/44, outside nwell 64/20)")
    on_iin = [fet for fet in fets if fet.gate in iin]
    if not on_iin:
        raise CheckError(f"{len(fets)} nfets found, none with its gate on IIN")

    # N1 is diode-connected, so a channel end of it sits on IIN
    n1 = [fet for fet in on_iin if fet.source in iin or fet.drain in iin]

    # N2 units and tracking copies
    # The N2 units are the other nfets on IIN that drain into the net most of them share. A tracking
    # copy such as N8 drains into a net of its own and stays out of the mirror.
    def output(fet):
        return fet.drain if fet.source in vss else fet.source

    others = [fet for fet in on_iin if fet not in n1]
    shared = Counter(output(fet) for fet in others).most_common(1)
    n2 = [fet for fet in others if shared and output(fet) == shared[0][0]]
    copies = [fet for fet in others if fet not in n2]
    mirror = n1 + n2

    def describe(fet):
        if fet in n1:
            return "N1"
        if fet in n2:
            return "an N2 unit"
        if fet in copies:
            return "a tracking copy on IIN"
        return f"an nfet with its gate on {names.get(fet.gate, 'an unlabelled net')}"

    # mirror devices, W and L
    results = []
    wrong = [fet for fet in mirror if not fet.same_size(unit.width, unit.length)]
    problems = []
    if len(n1) != unit.n1_gates:
        problems.append(f"N1 has {plural(len(n1), 'gate', 'gates')}, the sizes ask for {unit.n1_gates}")
    if len(n2) != unit.gain * len(n1):
        problems.append(f"N2 has {plural(len(n2), 'gate', 'gates')}, not {unit.gain} times the {len(n1)} of N1")
    if len(n2) != unit.n2_gates:
        problems.append(f"N2 has {plural(len(n2), 'gate', 'gates')}, the sizes ask for {unit.n2_gates}")
    groups = {}
    for fet in wrong:
        role = "N1" if fet in n1 else "N2"
        groups.setdefault((role, round(fet.width, 3), round(fet.length, 3)), []).append(fet)
    for (role, width, length), group in sorted(groups.items()):
        where = ", ".join(f"{fet.x:.3f}" for fet in sorted(group, key=lambda fet: fet.x))
        problems.append(f"{len(group)} {role} gates are W {width:g} L {length:g} um, not the unit "
                        f"W {unit.width:g} L {unit.length:g} um (x {where} um)")
    apart = ""
    if copies:
        where = ", ".join(f"({fet.x:.3f}, {fet.gate_box.center().y:.3f}) um" for fet in copies)
        apart = f"; {plural(len(copies), 'tracking copy', 'tracking copies')} on IIN left out at {where}"
    if problems:
        results.append(Result("ratio", False, "; ".join(problems) + apart))
    else:
        results.append(Result("ratio", True, f"{len(n2)} N2 gates, {unit.gain} times the {len(n1)} of N1, "
                                             f"all W {unit.width:g} L {unit.length:g} um as in "
                                             f"{unit.sizes_path.name}{apart}"))

    # the row is every nfet in N1's band, mirror devices of any size and other devices of unit size
    anchor = n1 or n2
    band_bottom = min(fet.gate_box.bottom for fet in anchor)
    band_top = max(fet.gate_box.top for fet in anchor)

    def in_band(fet):
        return fet.gate_box.bottom < band_top and fet.gate_box.top > band_bottom

    row = [fet for fet in fets if in_band(fet) and (fet in mirror or fet.same_size(unit.width, unit.length))]
    row.sort(key=lambda fet: fet.x)
    off_row = [fet for fet in mirror if not in_band(fet)]
    dummies = [fet for fet in row if fet not in mirror and fet.gate in vss]
    band = f"y {band_bottom:.3f} to {band_top:.3f} um"
    if off_row:
        where = ", ".join(f"{describe(fet)} at ({fet.x:.3f}, {fet.gate_box.center().y:.3f}) um" for fet in off_row)
        results.append(Result("row", False, f"{len(off_row)} mirror devices lie outside the row at {band}: {where}"))
    else:
        results.append(Result("row", True, f"{len(row)} devices in one row at {band} "
                                           f"({len(n1)} N1, {len(n2)} N2, {plural(len(dummies), 'dummy', 'dummies')})"))

    # end dummies
    per_end = unit.dummies // 2
    problems = []
    if len(row) < 2 * per_end:
        problems.append(f"only {len(row)} devices in the row")
    else:
        for side, group in (("left", row[:per_end]), ("right", row[len(row) - per_end:])):
            for fet in group:
                if fet not in dummies:
                    problems.append(f"the {side} end device at x {fet.x:.3f} um is {describe(fet)}, not a dummy")
    for fet in dummies:
        for terminal, key in (("source", fet.source), ("drain", fet.drain)):
            if key not in vss:
                problems.append(f"the dummy at x {fet.x:.3f} um has its {terminal} on "
                                f"{names.get(key, 'an unlabelled net')}, not VSS")
    if len(dummies) != unit.dummies:
        problems.append(f"{plural(len(dummies), 'dummy', 'dummies')} in the row, the sizes ask for {unit.dummies}")
    if problems:
        results.append(Result("dummies", False, "; ".join(problems)))
    else:
        ends = ", ".join(f"x {fet.x:.3f} um" for fet in (row[0], row[-1]))
        results.append(Result("dummies", True, f"{plural(len(dummies), 'dummy', 'dummies')} with gate, source "
                                               f"and drain on VSS, outermost at {ends}"))

    # centroid and middle place of N1
    if not n1 or not n2:
        results.append(Result("centroid", False, "needs both N1 and N2 in the layout"))
    elif len(row) < 2:
        results.append(Result("centroid", False, "a row of one device has no pitch"))
    else:
        positions = [fet.x for fet in row]
        pitch = statistics.median(b - a for a, b in zip(positions, positions[1:]))
        limit = CENTROID_TOLERANCE * pitch
        n1_x = statistics.fmean(fet.x for fet in n1)
        n2_x = statistics.fmean(fet.x for fet in n2)
        offset = n1_x - n2_x
        left = sum(fet.x < min(f.x for f in n1) for fet in n2)
        right = sum(fet.x > max(f.x for f in n1) for fet in n2)
        problems = []
        if abs(offset) > limit + 1e-9:
            problems.append(f"N1 is {offset:+.3f} um off the N2 centroid, more than the {limit:.3f} um limit")
        if left != right or left + right != len(n2):
            problems.append(f"N1 is not in the middle of the row, {left} N2 gates lie left of it and {right} right")
        text = (f"N1 at x {n1_x:.3f} um, N2 centroid at x {n2_x:.3f} um, offset {offset:+.3f} um "
                f"(limit {limit:.3f} um, {CENTROID_TOLERANCE:g} of the {pitch:.3f} um pitch), "
                f"{left} N2 gates left and {right} right")
        results.append(Result("centroid", not problems, "; ".join(problems + [text]) if problems else text))

    # guard ring
    row_box = db.DBox()
    for fet in row + off_row:
        row_box += fet.diff_box
    dbu = extraction.layout.dbu
    row_region = db.Region(row_box.to_itype(dbu))
    holes, count = extraction.ring_holes()
    around = [hole for hole in holes if (row_region - db.Region(hole)).is_empty()]
    if around:
        hole = around[0].bbox().to_dtype(dbu)
        results.append(Result("guard ring", True, f"closed p-tap ring around the row diffusion ({span(row_box)}), "
                                                  f"opening {span(hole)}"))
    elif count == 0:
        results.append(Result("guard ring", False, "no p-tap (tap 65/44 under psdm 94/20) in the layout"))
    else:
        results.append(Result("guard ring", False, f"no closed p-tap ring around the row diffusion ({span(row_box)}), "
                                                   f"the p-tap ({plural(count, 'shape', 'shapes')}) leaves it open"))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Checks the RCCM mirror row in a GDS: the N2 to N1 ratio, a dummy at each end, "
                    "N1 at the N2 centroid and a closed p-tap guard ring.",
        epilog="N1 is the nfet with its gate and its drain on IIN. The N2 units are the other nfets with "
               "their gate on IIN that share the drain net most of them reach, and one with its gate on IIN "
               "and its drain elsewhere, as the tracking copy N8, is no part of the mirror. "
               f"N1 passes the centroid check when its x centroid lies within {CENTROID_TOLERANCE:g} of the "
               "unit pitch (the median spacing of neighbouring gates in the row) of the N2 centroid, and "
               "as many N2 units lie on its left as on its right. Exit status 0 on a pass, 1 when a check "
               "fails, 2 when the check cannot run.")
    parser.add_argument("gds", type=Path, help="GDS file, for example build/gds/rccm.gds")
    parser.add_argument("--sizes", type=Path, default=ROOT / "sizes" / "sky130.json",
                        help="sizes file with the unit counts (default: sizes/sky130.json of this tree)")
    parser.add_argument("--top", help="top cell (default: the only top cell)")
    args = parser.parse_args(argv)

    try:
        try:
            import klayout.db as db
        except ImportError as error:
            raise CheckError(f"the klayout module is missing from {sys.executable} ({error})") from None
        unit = load_unit(args.sizes)
        layout, top = read_layout(db, args.gds, args.top)
        results = check(db, Extraction(db, layout, top), unit)
    except CheckError as error:
        print(f"check_layout: {error}", file=sys.stderr)
        print("layout check: FAIL")
        return 2

    print(f"{args.gds}, top cell {top.name}")
    for result in results:
        print(f"{'PASS' if result.passed else 'FAIL'} {result.name}: {result.text}")
    passed = all(result.passed for result in results)
    print(f"layout check: {'PASS' if passed else 'FAIL'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
