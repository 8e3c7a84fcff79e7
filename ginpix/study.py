"""The gain over the input range: the paper's fixed bias beside the tracking bias, on both kits.

Every figure is an ngspice operating point of the committed sizes (ginpix.operating, one instance a finger)
at the three locked corners, V_OUT midway between the compliance floor and VDD. The paper's fixed bias is
the same block with k = 0: N8, P10 and P11 left out, so that N3 runs on I_B0 alone. Two figures are held,
and the run fails where either misses its bound:

- the gain with the tracking bias at typical and 10 uA against the engine's DC loop (ginpix.dcloop);
- the gain with the tracking bias at 1 uA against 10 (1 + I_P5 / I_IN) exp(lambda (V(X) - V(IIN))), with
  lambda the mean of gds / I_D of N1 and N2 read from the same run.

    python -m ginpix.study --out doc/input_range_figures.md --work build/study/input_range --jobs 3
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
BIASES = {"tracking": "tracking", "paper": "paper's fixed"}
BOUND_PCT = 0.3
ENGINE_POINT = ("typical", 10)
HAND_CURRENT_UA = 1


class StudyError(ValueError):
    pass


def _finite(where, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise StudyError(f"{where} is {value!r}, expected a finite number")
    return float(value)


def hand_gain(point, iin_ua):
    """10 (1 + I_P5 / I_IN) exp(lambda (V(X) - V(IIN))): N1 carries P5's standing current beside I_IN, and
    N2 sits on V(X) where N1 sits on V(IIN), with lambda the mean of gds / I_D at the two drain voltages."""
    try:
        i_p5, v_x, v_iin = point["i_p5"], point["v_x"], point["v_iin"]
        slopes = [(point["devices"][name]["gds"], point["devices"][name]["id"]) for name in ("N1", "N2")]
    except (KeyError, TypeError) as error:
        raise StudyError(f"the operating point has no {error}") from None
    if _finite("P5's current", i_p5) < 0:
        raise StudyError(f"P5's current {i_p5!r} A is not a standing current into IIN")
    lam = 0.0
    for gds, current in slopes:
        if _finite("gds", gds) < 0 or _finite("I_D", current) <= 0:
            raise StudyError(f"gds {gds!r} S and I_D {current!r} A give no lambda")
        lam += gds / current / 2
    if _finite("I_IN", iin_ua) <= 0:
        raise StudyError(f"I_IN {iin_ua!r} uA gives no gain")
    offset = _finite("V(X)", v_x) - _finite("V(IIN)", v_iin)
    return topology.GAIN * (1 + i_p5 / (iin_ua * 1e-6)) * math.exp(lam * offset)


def held(name, measured, expected, bound_pct=BOUND_PCT):
    """Whether measured is within bound_pct of expected, and a line that says so."""
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
               for value in (measured, expected)) or expected == 0:
        raise StudyError(f"{name}: expected two finite numbers, the second not zero, "
                         f"found {measured!r} and {expected!r}")
    error = 100 * (measured / expected - 1)
    ok = abs(error) <= bound_pct
    return ok, f"{'PASS' if ok else 'FAIL'} {name}: {measured:.5g} against {expected:.5g}, " \
               f"{error:+.3f} % (bound {bound_pct:g} %)"


def _work(root, *parts):
    return Path(root) / "_".join(str(part) for part in parts)


def _point(arguments):
    kit_name, corner, bias, iin_ua, vout, work, root = arguments
    data = sizes.load(kit_name, root)
    return operating.operating_point(kit_name, data, corner, iin_ua, vout, work, paper=bias == "paper")


def run(work, jobs, kit_names=KITS, root="."):
    """Every operating point, as {kit: {(corner, bias, I_IN in uA): point}}."""
    tasks, where = [], []
    for kit_name in kit_names:
        vout = predict.vout_mid(kits.kit(kit_name))
        for corner in kits.CORNERS:
            for bias in BIASES:
                for iin_ua in CURRENTS_UA:
                    tasks.append((kit_name, corner, bias, iin_ua, vout,
                                  _work(work, kit_name, corner, bias, f"{iin_ua:g}u"), root))
                    where.append((kit_name, corner, bias, iin_ua))
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        points = list(pool.map(_point, tasks))

    found = {kit_name: {} for kit_name in kit_names}
    for (kit_name, corner, bias, iin_ua), point in zip(where, points):
        found[kit_name][(corner, bias, iin_ua)] = point
    return found


def _at(points, kit_name, corner, bias, iin_ua):
    try:
        return points[(corner, bias, iin_ua)]
    except KeyError:
        raise StudyError(f"{kit_name}: no operating point of the {bias} bias at {corner} and {iin_ua:g} uA") from None


def _gain(point, iin_ua):
    return _finite("I_OUT", point.get("i_out")) / (iin_ua * 1e-6)


def checks(found, kit_name, root="."):
    """The held figures of one kit, as (ok, line) pairs."""
    points = found[kit_name]
    corner, iin_ua = ENGINE_POINT
    point = _at(points, kit_name, corner, "tracking", iin_ua)
    block = Block(kit_name, sizes.load(kit_name, root), corner, root)
    engine = block.solve(iin_ua * 1e-6, predict.vout_mid(block.kit)).gain
    results = [held(f"{kit_name} gain at {corner} and {iin_ua:g} uA against the engine's DC loop",
                    _gain(point, iin_ua), engine)]
    for corner in kits.CORNERS:
        point = _at(points, kit_name, corner, "tracking", HAND_CURRENT_UA)
        results.append(held(f"{kit_name} gain at {corner} and {HAND_CURRENT_UA:g} uA against "
                            "10 (1 + I_P5 / I_IN) exp(lambda (V(X) - V(IIN)))",
                            _gain(point, HAND_CURRENT_UA), hand_gain(point, HAND_CURRENT_UA)))
    return results


def _table(points, kit_name, title, cell):
    lines = ["", f"### {title}", "",
             "| corner | bias | " + " | ".join(f"{current:g} uA" for current in CURRENTS_UA) + " |",
             "|---|---|" + "---:|" * len(CURRENTS_UA)]
    for corner in kits.CORNERS:
        for bias, label in BIASES.items():
            cells = [cell(_at(points, kit_name, corner, bias, current), current) for current in CURRENTS_UA]
            lines.append(f"| {corner} | {label} | " + " | ".join(cells) + " |")
    return lines


def report(found, root="."):
    """The figures as a Markdown page, and whether every held figure held."""
    lines = ["<!-- Generated by `make input-study` (python -m ginpix.study) from the committed sizes; "
             "do not edit. -->", "",
             "# Figures of the input-range study", "",
             "ngspice operating points of the committed sizes, V_OUT midway between the compliance floor and VDD, "
             "with the tracking bias and with the paper's fixed bias (k = 0, N8, P10 and P11 left out). "
             "The note \"The gain over the input range\" reads them.", ""]
    passed = True
    for kit_name, points in found.items():
        lines += [f"## {kit_name}"]
        lines += _table(points, kit_name, "I_OUT / I_IN", lambda point, current: f"{_gain(point, current):.4f}")
        lines += _table(points, kit_name, "V(X) - V(IIN), in mV",
                        lambda point, current: f"{1e3 * (point['v_x'] - point['v_iin']):.1f}")
        lines += _table(points, kit_name, "N3's current, in uA",
                        lambda point, current: f"{1e6 * point['i_n3']:.3f}")
        lines += ["", "### Held figures", ""]
        for ok, line in checks(found, kit_name, root):
            passed = passed and ok
            lines.append(f"- {line}")
        lines.append("")
    return "\n".join(lines), passed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ginpix.study", description=__doc__.splitlines()[0])
    parser.add_argument("--out", required=True, help="the Markdown page to write")
    parser.add_argument("--work", default="build/study/input_range", help="run folders, one an operating point")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once, one thread each")
    parser.add_argument("--kit", action="append", choices=KITS, help="a kit to run; both unless given")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    os.makedirs(arguments.work, exist_ok=True)
    found = run(arguments.work, arguments.jobs, tuple(arguments.kit or KITS))
    text, passed = report(found)
    Path(arguments.out).write_text(text)
    for line in text.splitlines():
        if line.startswith(("- PASS", "- FAIL")):
            print(line[2:])
    print(f"wrote {arguments.out}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
