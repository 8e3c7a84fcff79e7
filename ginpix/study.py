"""The gain over the input range: our regulated input beside the paper's diode input, on both kits.

Every figure is an ngspice operating point of the sized block (ginpix.operating, one instance a finger,
as the engine's DC-loop tests draw it) at the three locked corners, V_OUT midway between the compliance floor and VDD. The
current below which the input branch stops regulating is found by bisection on those operating points:
the input current at which N6 carries PULL_UP_SHARE of N3's current, the share the engine's own threshold
uses. Two figures are held, and the run fails where either misses its bound:

- the gain of our circuit at typical and 10 uA against the engine's DC loop (ginpix.dcloop), to the 0.3 %
  that tests/test_engine.py holds the loop to;
- the gain of our circuit at 1 uA against a hand calculation from P5's share, 10 (1 + I_P5 / I_IN), to
  0.3 %: at 1 uA Y sits at X, so the gain leaves 10 only by the standing current that P5 adds to I_IN.

    python -m ginpix.study --out doc/input_range_figures.md --jobs 2     (make input-study)
"""

import argparse
import math
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import kits, operating, predict, sizes, topology
from .dcloop import Block

CURRENTS_UA = (0.05, 0.5, 1, 2, 5, 10, 15)
KITS = ("sky130", "sg13g2")
THRESHOLD_SPAN_UA = (0.005, 2.0)
THRESHOLD_STEPS = 12
BOUND_PCT = 0.3
ENGINE_POINT = ("typical", 10)
HAND_CURRENT_UA = 1


class StudyError(ValueError):
    pass


def threshold(share_at, low, high, steps=THRESHOLD_STEPS, share=predict.PULL_UP_SHARE):
    """The current between low and high at which share_at(current) rises through share, by log bisection.

    share_at must be below share at low and at least share at high; otherwise the branch regulates over
    the whole span or never, and that fails rather than giving an edge of the span."""
    if not 0 < low < high:
        raise StudyError(f"threshold span: expected 0 < low < high, found {low!r} and {high!r}")
    if share_at(low) >= share:
        raise StudyError(f"the input branch already regulates at {low:g} uA, the bottom of the span")
    if share_at(high) < share:
        raise StudyError(f"the input branch does not regulate at {high:g} uA, the top of the span")
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if share_at(middle) >= share:
            high = middle
        else:
            low = middle
    return math.sqrt(low * high)


def hand_gain(point, iin_ua):
    """10 (1 + I_P5 / I_IN): the gain of a mirror whose input carries P5's standing current as well."""
    if "i_p5" not in point:
        raise StudyError("the operating point has no current of P5")
    i_p5 = point["i_p5"]
    if not (isinstance(i_p5, (int, float)) and math.isfinite(i_p5) and i_p5 >= 0):
        raise StudyError(f"P5's current {i_p5!r} A is not a standing current")
    return topology.GAIN * (1 + i_p5 / (iin_ua * 1e-6))


def held(name, measured, expected, bound_pct=BOUND_PCT):
    """A line saying whether measured is within bound_pct of expected, and whether it is."""
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in (measured, expected)) \
            or expected == 0:
        raise StudyError(f"{name}: expected two finite numbers, the second not zero, "
                         f"found {measured!r} and {expected!r}")
    error = 100 * (measured / expected - 1)
    ok = abs(error) <= bound_pct
    return ok, f"{'PASS' if ok else 'FAIL'} {name}: {measured:.5g} against {expected:.5g}, " \
               f"{error:+.3f} % (bound {bound_pct:g} %)"


def _work(root, *parts):
    return Path(root) / "_".join(str(part) for part in parts)


def _point(arguments):
    kit_name, corner, paper, iin_ua, vout, work = arguments
    data = sizes.load(kit_name, ".")
    return operating.operating_point(kit_name, data, corner, iin_ua, vout, work, paper=paper)


def _threshold(arguments):
    kit_name, corner, vout, work = arguments
    data = sizes.load(kit_name, ".")
    count = [0]

    def share_at(iin_ua):
        count[0] += 1
        point = operating.operating_point(kit_name, data, corner, iin_ua, vout, _work(work, count[0]))
        return point["i_n6"] / point["i_n3"]

    engine = predict.regulation_threshold(Block(kit_name, data, corner, "."))
    return threshold(share_at, *THRESHOLD_SPAN_UA), 1e6 * engine


def run(work, jobs, kit_names=KITS):
    """Every operating point and threshold, as {kit: {...}}."""
    tasks, where = [], []
    for kit_name in kit_names:
        vout = predict.vout_mid(kits.kit(kit_name))
        for corner in kits.CORNERS:
            for paper in (False, True):
                for iin_ua in CURRENTS_UA:
                    circuit = "paper" if paper else "ours"
                    tasks.append((kit_name, corner, paper, iin_ua, vout,
                                  _work(work, kit_name, corner, circuit, f"{iin_ua:g}u")))
                    where.append((kit_name, corner, circuit, iin_ua))
    bisections = [(kit_name, corner, predict.vout_mid(kits.kit(kit_name)), _work(work, "threshold", kit_name, corner))
                  for kit_name in kit_names for corner in kits.CORNERS]
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        points = list(pool.map(_point, tasks))
        thresholds = list(pool.map(_threshold, bisections))

    found = {kit_name: {"points": {}, "thresholds": {}} for kit_name in kit_names}
    for (kit_name, corner, circuit, iin_ua), point in zip(where, points):
        found[kit_name]["points"][(corner, circuit, iin_ua)] = point
    for (kit_name, corner, *_), figures in zip(bisections, thresholds):
        found[kit_name]["thresholds"][corner] = figures
    return found


def checks(found, kit_name):
    """The two held figures of one kit, as (ok, line) pairs."""
    points = found[kit_name]["points"]
    corner, iin_ua = ENGINE_POINT
    point = points[(corner, "ours", iin_ua)]
    data = sizes.load(kit_name, ".")
    block = Block(kit_name, data, corner, ".")
    engine = block.solve(iin_ua * 1e-6, predict.vout_mid(block.kit)).gain
    results = [held(f"{kit_name} gain at {corner} and {iin_ua:g} uA against the engine",
                    point["i_out"] / (iin_ua * 1e-6), engine)]
    for corner in kits.CORNERS:
        point = points[(corner, "ours", HAND_CURRENT_UA)]
        results.append(held(f"{kit_name} gain at {corner} and {HAND_CURRENT_UA:g} uA against 10 (1 + I_P5 / I_IN)",
                            point["i_out"] / (HAND_CURRENT_UA * 1e-6), hand_gain(point, HAND_CURRENT_UA)))
    return results


def _node_table(points, circuit, title):
    """Markdown lines of V(Y) and V(X) of one circuit at every corner and current, in mV."""
    lines = ["", f"### {title}", "",
             "| corner | node | " + " | ".join(f"{current:g} uA" for current in CURRENTS_UA) + " |",
             "|---|---|" + "---:|" * len(CURRENTS_UA)]
    for corner in kits.CORNERS:
        for node in ("y", "x"):
            cells = [f"{1e3 * points[(corner, circuit, current)][f'v_{node}']:.1f}" for current in CURRENTS_UA]
            lines.append(f"| {corner} | V({node.upper()}) | " + " | ".join(cells) + " |")
    return lines


def report(found):
    """The figures as a Markdown page, and whether every held figure held."""
    lines = ["<!-- Generated by `make input-study` (python -m ginpix.study) from the committed sizes; "
             "do not edit. -->", "",
             "# Figures of the input-range study", "",
             "ngspice operating points of the sized block, V_OUT midway between the compliance floor and VDD; "
             "the note \"The gain over the input range\" reads them.", ""]
    passed = True
    for kit_name, figures in found.items():
        points = figures["points"]
        lines += [f"## {kit_name}", "", "### I_OUT / I_IN", "",
                  "| corner | input | " + " | ".join(f"{current:g} uA" for current in CURRENTS_UA) + " |",
                  "|---|---|" + "---:|" * len(CURRENTS_UA)]
        for corner in kits.CORNERS:
            for circuit, label in (("ours", "regulated"), ("paper", "paper's diode")):
                cells = [f"{points[(corner, circuit, current)]['i_out'] / (current * 1e-6):.4f}"
                         for current in CURRENTS_UA]
                lines.append(f"| {corner} | {label} | " + " | ".join(cells) + " |")
        lines += _node_table(points, "ours", "V(Y) and V(X) of the regulated input, in mV")
        lines += _node_table(points, "paper", "Paper's diode input: V(IIN) = V(Y) and V(X), in mV")
        lines += ["", "### Current below which the input branch stops regulating", "",
                  f"N6 at {100 * predict.PULL_UP_SHARE:g} % of N3's current, by {THRESHOLD_STEPS} log bisections "
                  f"of ngspice operating points between {THRESHOLD_SPAN_UA[0]:g} and {THRESHOLD_SPAN_UA[1]:g} uA, "
                  "beside the engine's figure.", "",
                  "| corner | ngspice, nA | engine, nA |", "|---|---:|---:|"]
        for corner in kits.CORNERS:
            measured, engine = figures["thresholds"][corner]
            lines.append(f"| {corner} | {1e3 * measured:.1f} | {1e3 * engine:.1f} |")
        lines += ["", "### Held figures", ""]
        for ok, line in checks(found, kit_name):
            passed = passed and ok
            lines.append(f"- {line}")
        lines.append("")
    return "\n".join(lines), passed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ginpix.study", description=__doc__.splitlines()[0])
    parser.add_argument("--out", required=True, help="the Markdown page to write")
    parser.add_argument("--work", default="build/study/input_range", help="run folders, one an operating point")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each")
    parser.add_argument("--kit", action="append", choices=KITS, help="a kit to run; both unless given")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    os.makedirs(arguments.work, exist_ok=True)
    found = run(arguments.work, arguments.jobs, tuple(arguments.kit or KITS))
    text, passed = report(found)
    Path(arguments.out).write_text(text)
    for line in text.splitlines():
        if line.startswith("- PASS") or line.startswith("- FAIL"):
            print(line[2:])
    print(f"wrote {arguments.out}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
