#!/usr/bin/env python3
"""Time that ngspice spent in the analyses of every bench run under a signoff folder."""

import pathlib
import re
import sys

PATTERN = re.compile(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)")


def collect(folder):
    times = {}
    for log in sorted(pathlib.Path(folder).glob("**/spec/*/*/run.log")):
        bench, run = log.parent.parent.name, log.parent.name
        found = PATTERN.findall(log.read_text(errors="replace"))
        # each analysis prints its own time, so a search deck prints many
        times.setdefault(bench, []).append((run, sum(map(float, found)) if found else None))
    return times


def main(folder):
    times = collect(folder)
    if not times:
        print(f"cpu_report: no bench runs under {folder}", file=sys.stderr)
        return 1
    print("bench  runs  longest_s  total_s  longest_run")
    for bench, runs in sorted(times.items()):
        known = [(seconds, run) for run, seconds in runs if seconds is not None]
        missing = len(runs) - len(known)
        longest = max(known) if known else (float("nan"), "-")
        total = sum(seconds for seconds, _ in known)
        note = f"  ({missing} runs printed no time)" if missing else ""
        print(f"{bench}  {len(runs)}  {longest[0]:.1f}  {total:.1f}  {longest[1]}{note}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/tidal_snap"))
