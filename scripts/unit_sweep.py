"""Mirror units on the schematic: gain_mc at fast_cold over 30 seeds and bw at slow_hot, for each unit.

Each unit gets N8 at k times its width, and N3 and P5 by the engine's own rules (as its search sets them), in a
copy of the tree under build/unit-sweep/, whose views are made with make benches, and the two benches run
through signoff sim. k is the committed one unless --share gives another.

    .venv/bin/python scripts/unit_sweep.py --kit sg13g2 6x2 6x2.5 8x2.5
"""

import argparse
import json
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ginpix import engine, runs, sizes  # noqa: E402


def unit(text):
    width, length = (float(part) for part in text.split("x"))
    return width, length


def sized(kit_name, width, length, share, rows):
    data = engine.with_unit(sizes.load(kit_name, ROOT), width, length, share)
    if data is None:
        raise SystemExit(f"a {width:g} um unit makes N8 narrower than the kit allows at k = {share:g}")
    cache = {}
    return engine.centred(engine.with_standing_current(data, str(ROOT), cache, rows), str(ROOT), cache)


def tree_copy(folder):
    if folder.exists():
        shutil.rmtree(folder)
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    for name in files:
        target = folder / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target)
    (folder / ".venv").symlink_to(ROOT / ".venv")


def figure(values, row, corner):
    """The larger magnitude of a row's figures at one corner: both edges of gain_mc, or the one bw."""
    found = [abs(value.value) for value in runs.read_values(values)
             if value.row == row and value.where.split(",")[0].split()[0] == corner]
    if not found:
        raise SystemExit(f"{values}: no {row} at {corner}")
    return max(found)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--kit", required=True)
    parser.add_argument("--share", type=float, help="k, N8's width over N1's; the committed one unless given")
    parser.add_argument("units", nargs="+", type=unit, help="W x L in um, as 6x2.5")
    arguments = parser.parse_args()
    config = f"signoff/rccm_{arguments.kit}.toml"
    rows = engine.limits(ROOT / "signoff" / f"rccm_{arguments.kit}.limits.toml")
    share = arguments.share or sizes.load(arguments.kit, ROOT)["k"]

    print(f"| Unit W / L (um) | k | N3 W (um) | gain_mc at fast_cold (%) | bw at slow_hot (MHz) |")
    print("|---|---|---|---|---|")
    for width, length in arguments.units:
        folder = ROOT / "build" / "unit-sweep" / f"{arguments.kit}_{width:g}x{length:g}_k{share:g}"
        tree_copy(folder)
        data = sized(arguments.kit, width, length, share, rows)
        (folder / "sizes" / f"{arguments.kit}.json").write_text(json.dumps(data, indent=1) + "\n")
        subprocess.run(["make", "-s", f"KITS={arguments.kit}", "benches"], cwd=folder, check=True,
                       stdout=subprocess.DEVNULL)
        runs = {"mc": ["dc", "--samples", "30", "--corner", "fast_cold"], "bw": ["ac", "--samples", "0",
                                                                                 "--corner", "slow_hot"]}
        for name, bench in runs.items():
            # a missed row makes signoff sim exit 1, and its figures are what we want
            subprocess.run(["signoff", "sim", config, *bench, "--schematic", "--out", f"build/{name}"],
                           cwd=folder, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
        mismatch = figure(folder / "build" / "mc" / "spec" / "values.csv", "gain_mc", "fast_cold")
        bandwidth = figure(folder / "build" / "bw" / "spec" / "values.csv", "bw", "slow_hot")
        print(f"| {width:g} / {length:g} | {share:g} | {data['devices']['N3']['w_um']:g} | {mismatch:.2f} | "
              f"{bandwidth:.2f} |", flush=True)


if __name__ == "__main__":
    main()
