"""Command line: ginpix render, table, tables, compare-tables, size, compare-sizes, predict, cace, datasheet and model."""

import argparse
import os
import sys
import time

from . import dcloop, engine, kits, predictcheck, render, runs, sizes, sweeps, tables


def size_table(kit_name, root="."):
    data = sizes.load(kit_name, root)
    lines = [f"RCCM sizes for {kit_name} ({data.get('made_by', 'no origin given')})",
             f"I_REF = {data['i_ref_ua']:g} uA, I_B0 = {data['i_b_ua']:g} uA by P2's width, k = {data['k']:g}",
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


def build_tables(args):
    kit = kits.kit(args.kit)
    summary = sweeps.build(kit.name, args.out or f"tables/{kit.name}", args.work or f"build/tables/{kit.name}",
                           args.jobs, os.environ.get("PDK_ROOT", "/opt/pdk"))
    print(f"tables of {kit.name}: {summary['runs']} ngspice runs, each loading the models once, "
          f"{summary['seconds']:.1f} s on {args.jobs} jobs ({summary['run_seconds']:.1f} s of ngspice), "
          f"worst noise fit {100 * summary['worst_noise_fit']:.2g} % where I_D >= 1 nA/um")
    return 0


def compare_tables(args):
    kit = kits.kit(args.kit)
    differences = tables.compare(os.path.join(args.root, "tables", kit.name), args.built)
    return verdict(differences, f"FAIL tables of {kit.name}: {len(differences)} values differ from the committed tables",
                   f"PASS tables of {kit.name}: every rebuilt value within {tables.RELATIVE_TOLERANCE:g} of the "
                   f"committed one or under its column's floor")


def verdict(differences, failed, passed, shown=20):
    """Prints the first differences and the verdict line, and gives the exit status."""
    for line in differences[:shown]:
        print(line)
    print(failed if differences else passed)
    return 1 if differences else 0


def size_block(args):
    """ginpix size: the search, every prediction of the chosen design, and sizes/<kit>.json."""
    kit = kits.kit(args.kit)
    rows = engine.limits(args.limits or os.path.join(args.root, "signoff", f"rccm_{kit.name}.limits.toml"))
    out = args.out or str(sizes.path_for(kit.name, args.root))
    started = time.monotonic()
    data, visited = engine.search(kit.name, rows, args.root)
    searched = time.monotonic() - started
    figures, box = engine.predict.predict(kit.name, data, args.root)
    seconds = time.monotonic() - started
    written = engine.write(kit.name, data, figures, box, rows, out, f"ginpix size --kit {kit.name}")
    print(engine.report(written, rows))
    print(f"sized {kit.name} in {seconds:.1f} s ({searched:.1f} s of search over {len(visited)} candidates); wrote {out}")
    return 0


def compare_sizes(args):
    kit = kits.kit(args.kit)
    committed = sizes.load(kit.name, args.root)
    built = sizes.read(args.built)
    sizes.check(built, kit.name, args.built)
    differences = engine.compare_sizes(committed, built)
    return verdict(differences, f"FAIL sizes of {kit.name}: {len(differences)} entries differ from the committed file",
                   f"PASS sizes of {kit.name}: the same sizes, and every predicted figure within "
                   f"{engine.SIZES_TOLERANCE:g} of the committed one")


def predict_check(args):
    """ginpix predict: every prediction of sizes/<kit>.json against the figures of a sign-off run."""
    lines, failed = predictcheck.run(args.kit, args.values, args.report, args.pending, args.root)
    print("\n".join(lines))
    return 1 if failed else 0


# commands with parsers of their own
DELEGATED = {"cace": "ginpix.cace", "datasheet": "ginpix.datasheet", "model": "ginpix.model"}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv and argv[0] in DELEGATED:
        import importlib
        return importlib.import_module(DELEGATED[argv[0]]).main(argv[1:])
    parser = argparse.ArgumentParser(prog="ginpix")
    commands = parser.add_subparsers(dest="command", required=True,
                                     description="also cace, datasheet and model, each with its own --help")
    for name in ("render", "table"):
        command = commands.add_parser(name)
        command.add_argument("--kit", required=True)
        command.add_argument("--root", default=".")
    build = commands.add_parser("tables", help="build the gm/ID tables and the Pelgrom fit from ngspice sweeps")
    build.add_argument("--kit", required=True)
    build.add_argument("--out", help="folder of the tables (default tables/KIT)")
    build.add_argument("--work", help="folder of the ngspice runs (default build/tables/KIT)")
    build.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    check = commands.add_parser("compare-tables", help="compare rebuilt tables with the committed ones")
    check.add_argument("--kit", required=True)
    check.add_argument("built")
    check.add_argument("--root", default=".")
    size = commands.add_parser("size", help="size the block from the tables and predict every row")
    size.add_argument("--kit", required=True)
    size.add_argument("--root", default=".")
    size.add_argument("--limits", help="limits file (default signoff/rccm_KIT.limits.toml)")
    size.add_argument("--out", help="sizes file to write (default sizes/KIT.json)")
    again = commands.add_parser("compare-sizes", help="compare a sizes file made afresh with the committed one")
    again.add_argument("--kit", required=True)
    again.add_argument("built")
    again.add_argument("--root", default=".")
    held = commands.add_parser("predict", help="hold every predicted figure against a sign-off run")
    held.add_argument("--kit", required=True)
    held.add_argument("--values", required=True, help="spec/values.csv of the run")
    held.add_argument("--report", help="report.json of the run, for the area")
    held.add_argument("--pending", help="pending file (default signoff/pending)")
    held.add_argument("--root", default=".")
    args = parser.parse_args(argv)
    try:
        if args.command == "render":
            for path in render.render(args.kit, args.root):
                print(f"wrote {path}")
        elif args.command == "tables":
            return build_tables(args)
        elif args.command == "compare-tables":
            return compare_tables(args)
        elif args.command == "size":
            return size_block(args)
        elif args.command == "compare-sizes":
            return compare_sizes(args)
        elif args.command == "predict":
            return predict_check(args)
        else:
            print(size_table(args.kit, args.root))
    except (kits.KitError, sizes.SizesError, sweeps.SweepError, tables.TableError, engine.EngineError,
            dcloop.LoopError, runs.RunError, predictcheck.PredictError) as error:
        print(f"ginpix: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
