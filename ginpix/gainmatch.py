"""Extracted gain against the schematic's, corner by corner."""

import argparse
import sys

from . import runs

LIMIT_PCT = 0.3


class MatchError(runs.RunError):
    pass


def read_gains(path, netlist):
    """Gain by corner from a values.csv that signoff sim or signoff run left."""
    try:
        return runs.by_corner(path, "gain", netlist)
    except runs.RunError as error:
        raise MatchError(str(error)) from None


def compare(schematic, extracted, limit_pct=LIMIT_PCT):
    """Lines of the comparison, the worst corner and whether every corner holds."""
    return runs.compare_by_corner(
        schematic, extracted, limit_pct,
        lambda corner, old, new, error: f"{corner}: schematic {old:.5f}, extracted {new:.5f}, {error:+.3f} %")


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
