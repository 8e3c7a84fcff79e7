"""Time and peak memory of `ginpix size` from the committed tables, one kit after another."""

import argparse
import os
import platform
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def measure(kit, out):
    command = [sys.executable, "-m", "ginpix", "size", "--kit", kit, "--out", str(out / f"{kit}.json")]
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    log = out / f"{kit}.log"
    started = time.monotonic()
    with log.open("w") as handle:
        process = subprocess.Popen(command, cwd=ROOT, env=env, stdin=subprocess.DEVNULL, stdout=handle,
                                   stderr=subprocess.STDOUT)
        # the engine runs in one process, whose own peak resident memory wait4 returns
        _, status, usage = os.wait4(process.pid, 0)
    seconds = time.monotonic() - started
    output = log.read_text()
    if os.waitstatus_to_exitcode(status) != 0:
        raise SystemExit(f"benchmark: ginpix size --kit {kit} failed:\n{output}")
    peak_mb = usage.ru_maxrss / 1024
    searched = [line for line in output.splitlines() if line.startswith("sized ")]
    if len(searched) != 1:
        raise SystemExit(f"benchmark: ginpix size --kit {kit} printed no 'sized' line")
    return seconds, peak_mb, searched[0]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="scripts/benchmark_size.py")
    parser.add_argument("kits", nargs="+")
    parser.add_argument("--out", default=str(ROOT / "build" / "benchmark" / "sizes"))
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    print(f"machine: {platform.node()}, {len(os.sched_getaffinity(0))} cores, one process a kit, "
          f"{time.strftime('%Y-%m-%d %H:%M UTC', time.gmtime())}")
    for kit in args.kits:
        seconds, peak_mb, line = measure(kit, out)
        print(f"{kit}: {seconds:.1f} s, peak {peak_mb:.0f} MB ({line})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
