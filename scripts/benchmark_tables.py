"""Build time, peak memory and model loads of `ginpix tables`, one kit after another."""

import argparse
import os
import platform
import subprocess
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MEMORY_LIMIT_MB = 2048


def tree_rss_kb(root_pid):
    """Resident memory of a process and all its descendants, in kB, from /proc."""
    parents = {}
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            fields = (entry / "stat").read_text().rsplit(")", 1)[1].split()
            parents[int(entry.name)] = int(fields[1])
        except (OSError, IndexError, ValueError):
            continue
    members, frontier = {root_pid}, [root_pid]
    while frontier:
        parent = frontier.pop()
        children = [pid for pid, ppid in parents.items() if ppid == parent and pid not in members]
        members.update(children)
        frontier.extend(children)
    total = 0
    for pid in members:
        try:
            for line in Path(f"/proc/{pid}/status").read_text().splitlines():
                if line.startswith("VmRSS:"):
                    total += int(line.split()[1])
        except OSError:
            continue
    return total


def measure(kit, jobs, out):
    work = out / kit / "runs"
    command = [sys.executable, "-m", "ginpix", "tables", "--kit", kit, "--out", str(out / kit / "tables"),
               "--work", str(work), "--jobs", str(jobs)]
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    peak = [0]
    started = time.monotonic()
    process = subprocess.Popen(command, cwd=ROOT, env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)

    def sample():
        while process.poll() is None:
            peak[0] = max(peak[0], tree_rss_kb(process.pid))
            time.sleep(0.05)

    sampler = threading.Thread(target=sample)
    sampler.start()
    output, _ = process.communicate()
    sampler.join()
    seconds = time.monotonic() - started
    if process.returncode != 0:
        raise SystemExit(f"benchmark: ginpix tables --kit {kit} failed:\n{output}")

    # every run folder holds one ngspice log, and every ngspice run parses the kit's models once
    loads = sum(1 for log in work.glob("*/run.log") if "Circuit:" in log.read_text(errors="replace"))
    return seconds, peak[0] / 1024, loads


def main(argv=None):
    parser = argparse.ArgumentParser(prog="scripts/benchmark_tables.py")
    parser.add_argument("kits", nargs="+")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--out", default=str(ROOT / "build" / "benchmark"))
    args = parser.parse_args(argv)

    out = Path(args.out)
    print(f"machine: {platform.node()}, {len(os.sched_getaffinity(0))} cores, {args.jobs} jobs, "
          f"{time.strftime('%Y-%m-%d %H:%M UTC', time.gmtime())}")
    print("| Kit | Build time (s) | Peak memory (MB) | Model loads |")
    print("|---|---|---|---|")
    over = False
    for kit in args.kits:
        seconds, peak_mb, loads = measure(kit, args.jobs, out)
        over |= peak_mb >= MEMORY_LIMIT_MB
        print(f"| {kit} | {seconds:.1f} | {peak_mb:.0f} | {loads} |")
    if over:
        print(f"FAIL peak memory reached {MEMORY_LIMIT_MB} MB")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
