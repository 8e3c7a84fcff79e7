"""Extracted gain against the schematic's, corner by corner."""

import argparse
import sys

from . import runs

LIMIT_PCT = 0.3


class MatchError(runs.RunError):
    pass


def read_gains(path, netlist):
    """Gain by corner from a values.csv that signoff sim or signoff run left."""
    gains = {}
    for value in runs.read_values(path):
        if value.row != "gain":
            continue
        where = f"{path}:{value.line}"
        if value.netlist != netlist:
            raise MatchError(f"{where}: gain at {value.where} is from the {value.netlist} netlist, expected {netlist}")
        if value.value <= 0:
            raise MatchError(f"{where}: gain at {value.where} is {value.value:g}")
        if value.where in gains:
            raise MatchError(f"{where}: gain at {value.where} appears twice")
        gains[value.where] = value.value
    if not gains:
        raise MatchError(f"{path}: no gain row")
    return gains


def compare(schematic, extracted, limit_pct=LIMIT_PCT):
    """Lines of the comparison, the worst corner and whether every corner holds."""
    if set(schematic) != set(extracted):
        missing = sorted(set(schematic) ^ set(extracted))
        raise MatchError(f"the two runs differ in corners: {', '.join(missing)}")

    lines = []
    worst = None
    for corner in schematic:
        error = 100 * (extracted[corner] / schematic[corner] - 1)
        lines.append(f"{corner}: schematic {schematic[corner]:.5f}, extracted {extracted[corner]:.5f}, "
                     f"{error:+.3f} %")
        if worst is None or abs(error) > abs(worst[1]):
            worst = (corner, error)
    held = abs(worst[1]) <= limit_pct
    return lines, worst, held


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ginpix.gainmatch",
                                     description="Holds the extracted dc gain within a percentage of the schematic's.")
    parser.add_argument("schematic", help="values.csv of the dc bench on the schematic")
    parser.add_argument("extracted", help="values.csv of the dc bench on the extracted netlist")
    parser.add_argument("--limit-pct", type=float, default=LIMIT_PCT)
    args = parser.parse_args(argv)
    try:
        lines, (corner, error), held = compare(read_gains(args.schematic, "schematic"),
                                               read_gains(args.extracted, "layout"), args.limit_pct)
    except runs.RunError as error:
        print(f"ERROR gain match: {error}")
        return 2
    print("\n".join(lines))
    verdict = "PASS" if held else "FAIL"
    print(f"{verdict} gain match: worst {error:+.3f} % at {corner} (limit {args.limit_pct:g} %)")
    return 0 if held else 1


if __name__ == "__main__":
    sys.exit(main())
