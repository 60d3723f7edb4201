#!/usr/bin/env python3
"""Seconds of each sign-off run, from the run folders that signoff leaves.

Each run is one ngspice thread (or one script running ngspice in turn); its
time is taken from the command file written when it starts to the last write
of a log in its folder. Prints a Markdown table, one line a bench, with its
corners' (or samples') seconds and their sum.
"""
import glob
import os
import sys


def main(root="build/signoff"):
    runs = {}
    starts = glob.glob(os.path.join(root, "*", "spec", "**", "run.log.cmd"), recursive=True)
    starts += glob.glob(os.path.join(root, "*", "spec", "**", "command.log.cmd"), recursive=True)
    for cmd in starts:
        folder = os.path.dirname(cmd)
        log = cmd[: -len(".cmd")]
        if not os.path.exists(log):
            print(f"no log beside {cmd}", file=sys.stderr)
            return 1
        parts = os.path.relpath(folder, root).split(os.sep)
        config, bench, corner = parts[0], parts[2], "/".join(parts[3:])
        end = max(os.path.getmtime(p) for p in glob.glob(os.path.join(folder, "*.log")))
        runs.setdefault((config, bench), {})[corner] = end - os.path.getmtime(cmd)
    if not runs:
        print(f"no runs under {root}", file=sys.stderr)
        return 1
    print("| configuration | bench | runs | seconds a run (corner or sample) | sum, s |")
    print("|---|---|---|---|---|")
    total = 0.0
    for (config, bench), times in sorted(runs.items(), key=lambda kv: -sum(kv[1].values())):
        if len(times) > 6:
            each = f"{min(times.values()):.0f} to {max(times.values()):.0f} each"
        else:
            each = ", ".join(f"{c} {t:.0f}" for c, t in sorted(times.items()))
        total += sum(times.values())
        print(f"| {config} | {bench} | {len(times)} | {each} | {sum(times.values()):.0f} |")
    print(f"| all | | {sum(len(t) for t in runs.values())} | | {total:.0f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
