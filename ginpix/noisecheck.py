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
    found = {}
    for value in runs.read_values(path):
        if value.row != "noise":
            continue
        where = f"{path}:{value.line}"
        if value.where in found:
            raise runs.RunError(f"{where}: noise at {value.where} appears twice")
        if not value.value > 0:
            raise runs.RunError(f"{where}: noise at {value.where} is {value.value:g}")
        found[value.where] = value.value
    if not found:
        raise runs.RunError(f"{path}: no noise row")
    return found


def compare(predicted, measured, limit_pct=LIMIT_PCT):
    """Lines of the comparison, the worst corner and its error, and whether every corner holds."""
    if set(predicted) != set(measured):
        raise runs.RunError(f"the prediction and the bench differ in corners: "
                            f"{', '.join(sorted(set(predicted) ^ set(measured)))}")
    lines, worst = [], None
    for corner in measured:
        error = 100 * (predicted[corner] / measured[corner] - 1)
        lines.append(f"{corner}: predicted {predicted[corner]:.2f} nA, bench {measured[corner]:.2f} nA, {error:+.1f} %")
        if worst is None or abs(error) > abs(worst[1]):
            worst = (corner, error)
    return lines, worst, abs(worst[1]) <= limit_pct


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
