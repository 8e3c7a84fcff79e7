"""The engine's noise prediction against the noise bench, corner by corner."""

import argparse
import sys

from . import kits, runs, sizes
from .dcloop import LoopError
from .predict import noise_figure
from .tables import TableError

LIMIT_PCT = 25.0


def read_noise(path):
    """Output noise in nA RMS by corner from a values.csv of the noise bench."""
    return runs.by_corner(path, "noise")


def compare(predicted, measured, limit_pct=LIMIT_PCT):
    """Lines of the comparison, the worst corner and its error, and whether every corner holds."""
    return runs.compare_by_corner(
        measured, predicted, limit_pct,
        lambda corner, bench, engine, error: f"{corner}: predicted {engine:.2f} nA, bench {bench:.2f} nA, {error:+.1f} %")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ginpix.noisecheck",
                                     description="Holds the engine's noise prediction against the noise bench.")
    parser.add_argument("values", help="values.csv of the noise bench")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--root", default=".")
    parser.add_argument("--limit-pct", type=float, default=LIMIT_PCT)
    args = parser.parse_args(argv)
    try:
        kit = kits.kit(args.kit)
        data = sizes.load(kit.name, args.root)
        measured = read_noise(args.values)
        predicted = {corner: noise_figure(kit.name, data, corner, args.root)[0] for corner in measured}
        lines, (corner, error), held = compare(predicted, measured, args.limit_pct)
    except (runs.RunError, kits.KitError, sizes.SizesError, LoopError, TableError) as problem:
        print(f"ERROR noise prediction: {problem}")
        return 2
    print("\n".join(lines))
    verdict = "PASS" if held else "FAIL"
    print(f"{verdict} noise prediction: worst {error:+.1f} % at {corner} (limit {args.limit_pct:g} %)")
    return 0 if held else 1


if __name__ == "__main__":
    sys.exit(main())
