"""Command line: ginpix render, ginpix table."""

import argparse
import sys

from . import kits, render, sizes


def size_table(kit_name, root="."):
    data = sizes.load(kit_name, root)
    lines = [f"RCCM sizes for {kit_name} ({data.get('made_by', 'no origin given')})",
             f"I_REF = {data['i_ref_ua']:g} uA, I_B = {data['i_b_ua']:g} uA",
             f"{'device':<8}{'W (um)':>9}{'L (um)':>9}{'fingers':>9}{'units':>7}{'series':>8}{'gate area (um2)':>17}"]
    total = 0.0
    for name, size in data["devices"].items():
        series = size.get("series", 1)
        area = size["w_um"] * size["l_um"] * size["units"] * series
        total += area
        lines.append(f"{name:<8}{size['w_um']:>9g}{size['l_um']:>9g}{size['fingers']:>9}{size['units']:>7}"
                     f"{series:>8}{area:>17.2f}")
    lines.append(f"{'total':<51}{total:>17.2f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ginpix")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("render", "table"):
        command = commands.add_parser(name)
        command.add_argument("--kit", required=True)
        command.add_argument("--root", default=".")
    args = parser.parse_args(argv)
    try:
        if args.command == "render":
            for path in render.render(args.kit, args.root):
                print(f"wrote {path}")
        else:
            print(size_table(args.kit, args.root))
    except (kits.KitError, sizes.SizesError) as error:
        print(f"ginpix: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
