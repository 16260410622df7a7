#!/usr/bin/env python3
"""Accepted time points of a co-simulated recon run in each part of its two frames."""

import argparse
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.reconstruction import TIMING_TABLE, TIMING_TABLE_FIVE  # noqa: E402

MODE_TABLES = {3: TIMING_TABLE, 5: TIMING_TABLE_FIVE}
CHECK_LINES = ("sleep", "strobe", "update", "cond_reset", "write1", "write2", "write3", "write4", "write5")
READOUT_LINES = ("bias_on", "select", "sample_signal", "sample_reset", "clear", "read", "valid")
# a step within this share of the largest step counts as held at the largest step
AT_LIMIT = 0.99


class StepError(Exception):
    pass


def read_times(path):
    times = []
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            times.append(float(fields[0]))
        except ValueError:
            # wrdata's header line
            if number == 1:
                continue
            raise StepError(f"{path}:{number}: no time in {line!r}") from None
    if len(times) < 2:
        raise StepError(f"{path}: fewer than two time points")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise StepError(f"{path}: the times do not rise")
    return times


def read_frame_checks(path):
    checks = {}
    for line in pathlib.Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "frame_checks":
            checks[int(fields[1])] = int(float(fields[2]))
    if sorted(checks) != [1, 2] or any(count not in MODE_TABLES for count in checks.values()):
        raise StepError(f"{path}: no three- or five-check mode for both frames")
    return checks[1], checks[2]


def merged(pulses):
    spans = []
    for start, end in sorted(pulses):
        if spans and start <= spans[-1][1]:
            spans[-1][1] = max(spans[-1][1], end)
        else:
            spans.append([start, end])
    return spans


def frame_parts(table_path, reset_start=-1.0):
    """Parts of one frame in us from the frame reset's release, in time order."""
    with open(table_path, "rb") as handle:
        signals = tomllib.load(handle)["signals"]

    def pulses(prefixes):
        found = []
        for name, signal in signals.items():
            if name.startswith(prefixes):
                found.extend(tuple(map(float, pulse)) for pulse in signal.get("pulses", []))
        return found

    frame_reset_end = max(end for start, end in pulses(("row_reset",)) if start < 0.0)
    checks = merged(pulse for pulse in pulses(CHECK_LINES) if pulse[0] >= 0.0)
    readout = pulses(READOUT_LINES)
    readout_start, readout_end = min(s for s, _ in readout), max(e for _, e in readout)
    if not checks or checks[-1][1] > readout_start:
        raise StepError(f"{table_path}: the check cycles do not end before the readout")

    parts = [("frame reset", reset_start, frame_reset_end),
             ("exposure to check 1", frame_reset_end, checks[0][0])]
    for index, (start, end) in enumerate(checks):
        parts.append(("check cycles", start, end))
        following = checks[index + 1][0] if index + 1 < len(checks) else readout_start
        name = "between checks" if index + 1 < len(checks) else "last check to readout"
        parts.append((name, end, following))
    parts.append(("readout", readout_start, readout_end))
    return parts, readout_end


def count(times, frame_starts, modes, run_end, max_step):
    """Points and steps held at max_step in each part, keyed by (frame, part)."""
    spans = [("before frame 1", 0.0, frame_starts[0] - 1e-6)]
    for frame, (start, checks) in enumerate(zip(frame_starts, modes), 1):
        parts, readout_end = frame_parts(MODE_TABLES[checks])
        for name, begin, end in parts:
            spans.append((f"frame {frame} {name}", start + begin * 1e-6, start + end * 1e-6))
        following = frame_starts[frame] - 1e-6 if frame < len(frame_starts) else run_end
        spans.append((f"frame {frame} after readout", start + readout_end * 1e-6, following))

    rows = {}
    for name, begin, end in spans:
        row = rows.setdefault(name, {"points": 0, "at_limit": 0, "length": 0.0})
        row["length"] += end - begin
    for earlier, later in zip(times, times[1:]):
        for name, begin, end in spans:
            if begin < later <= end + 1e-15:
                rows[name]["points"] += 1
                if later - earlier >= AT_LIMIT * max_step:
                    rows[name]["at_limit"] += 1
                break
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run folder with recon_steps.txt and recon_values.txt")
    parser.add_argument("--max-step", type=float, default=50e-9, help="the run's largest step in s")
    parser.add_argument("--frame-start", type=float, nargs=2, default=(2e-6, 78e-6),
                        help="frame reset releases of both frames in s")
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.run)
    try:
        times = read_times(folder / "recon_steps.txt")
        modes = read_frame_checks(folder / "recon_values.txt")
        rows = count(times, args.frame_start, modes, times[-1], args.max_step)
    except (OSError, StepError) as error:
        print(f"step_count: {error}", file=sys.stderr)
        return 1

    print("| part | length (us) | points | steps at the largest step |")
    print("|---|---|---|---|")
    for name, row in rows.items():
        print(f"| {name} | {row['length'] * 1e6:.1f} | {row['points']} | {row['at_limit']} |")
    total = sum(row["points"] for row in rows.values())
    held = sum(row["at_limit"] for row in rows.values())
    print(f"| whole run | {times[-1] * 1e6:.1f} | {total} | {held} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
