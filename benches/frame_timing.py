#!/usr/bin/env python3
"""Lay out the frame timing table as PWL control sources for the column benches."""

import argparse
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
TABLE = ROOT / "benches" / "frame_timing.toml"
OUTPUT = ROOT / "benches" / "frame_timing.spice"
TABLE_FIVE = ROOT / "benches" / "frame_timing_five.toml"
OUTPUT_FIVE = ROOT / "benches" / "frame_timing_five.spice"
OUTPUT_MODE_CHANGE = ROOT / "benches" / "frame_timing_mode_change.spice"

# generated files: output, then the table of each frame (the last one repeats)
GENERATED = {
    OUTPUT: (TABLE,),
    OUTPUT_FIVE: (TABLE_FIVE,),
    OUTPUT_MODE_CHANGE: (TABLE_FIVE, TABLE),
}

SIGNALS = (
    [f"row_reset{p}" for p in range(1, 5)] + ["cond_reset"]
    + ["sleep", "strobe", "update", "write1", "write2", "write3", "write4", "write5"]
    + ["bias_on"] + [f"select{p}" for p in range(1, 5)]
    + [f"sample_signal{p}" for p in range(1, 5)] + [f"sample_reset{p}" for p in range(1, 5)]
    + ["clear"] + [f"read{p}" for p in range(1, 5)] + ["valid"]
)
OPTIONAL = {"valid"}
EDGE_NS = 1


class TimingError(Exception):
    pass


def load(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise TimingError(f"no timing table at {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise TimingError(f"{path} is not valid TOML: {error}") from None


def to_ns(value, clock_ns, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TimingError(f"{where}: {value!r} is not a time in us")
    ns = round(value * 1000)
    if abs(value * 1000 - ns) > 1e-6 or ns % clock_ns:
        raise TimingError(f"{where}: {value} us is not on the {clock_ns} ns clock")
    return ns


def us(ns):
    return f"{ns / 1000:g} us"


def check(table):
    """Return the clock, the marks and the pulses of every signal, all in ns."""
    clock_ns = table.get("clock_ns")
    if not isinstance(clock_ns, int) or isinstance(clock_ns, bool) or clock_ns <= 0:
        raise TimingError("clock_ns must be a positive whole number of ns")

    marks = {}
    for name, value in table.get("marks", {}).items():
        if not name.isidentifier():
            raise TimingError(f"mark {name!r} is not a usable .param name")
        marks[name] = to_ns(value, clock_ns, f"mark {name}")

    entries = table.get("signals")
    if not isinstance(entries, dict):
        raise TimingError("the table has no [signals]")
    unknown = sorted(set(entries) - set(SIGNALS))
    if unknown:
        raise TimingError(f"unknown signal {', '.join(unknown)}")
    missing = [name for name in SIGNALS if name not in entries and name not in OPTIONAL]
    if missing:
        raise TimingError(f"no events for {', '.join(missing)}")

    signals = {}
    for name in SIGNALS:
        if name not in entries:
            continue
        entry = entries[name]
        extra = sorted(set(entry) - {"idle", "pulses"})
        if extra:
            raise TimingError(f"{name}: unknown key {', '.join(extra)}")
        idle = entry.get("idle", 0)
        if idle not in (0, 1) or isinstance(idle, bool):
            raise TimingError(f"{name}: idle must be 0 or 1, not {idle!r}")
        pulses = []
        for index, pulse in enumerate(entry.get("pulses", []), start=1):
            where = f"{name} pulse {index}"
            if not isinstance(pulse, list) or len(pulse) != 2:
                raise TimingError(f"{where}: expected [start, end] in us, got {pulse!r}")
            start, end = (to_ns(value, clock_ns, where) for value in pulse)
            if end <= start:
                raise TimingError(f"{where} runs backwards: ends at {us(end)}, starts at {us(start)}")
            if pulses and start <= pulses[-1][1]:
                raise TimingError(
                    f"{where} starts at {us(start)}, before pulse {index - 1} ends at "
                    f"{us(pulses[-1][1])} (overlap or out of order)")
            pulses.append((start, end))
        if not pulses:
            raise TimingError(f"{name}: no pulses")
        signals[name] = (idle, pulses)

    # A pixel must be deselected while its own row reset holds it at vrst
    for p in range(1, 5):
        for start, end in signals[f"select{p}"][1]:
            for reset_start, reset_end in signals[f"row_reset{p}"][1]:
                if start < reset_end and reset_start < end:
                    raise TimingError(
                        f"select{p} is high from {us(start)} to {us(end)} while row_reset{p} "
                        f"is high from {us(reset_start)} to {us(reset_end)}")
    return clock_ns, marks, signals


def span(signals):
    starts = [(pulses[0][0], name) for name, (_, pulses) in signals.items()]
    ends = [(pulses[-1][1], name) for name, (_, pulses) in signals.items()]
    return min(starts), max(ends)


def time_text(ns):
    return f"{ns // 1000}u" if ns % 1000 == 0 else f"{ns}n"


def render(tables, frames=2, spacing_us=76.0, offset_us=2.0, names=None):
    """PWL sources for the frames, from one table for all of them or a list of one a frame
    (the last one repeats)."""
    if isinstance(tables, dict):
        tables = [tables]
    if not tables:
        raise TimingError("no timing table given")
    if not isinstance(frames, int) or frames < 1:
        raise TimingError(f"frames must be 1 or more, not {frames!r}")
    checked = [check(table) for table in tables]
    clock_ns = checked[0][0]
    if any(other[0] != clock_ns for other in checked):
        raise TimingError("the frames' tables have different clocks")
    layout = [checked[min(frame, len(checked) - 1)] for frame in range(frames)]
    spacing = to_ns(spacing_us, clock_ns, "frame spacing")
    offset = to_ns(offset_us, clock_ns, "frame offset")

    for _, _, signals in layout:
        (first, first_name), (last, last_name) = span(signals)
        if frames > 1 and spacing <= last - first:
            raise TimingError(
                f"frames overlap: the table runs from {us(first)} ({first_name}) to {us(last)} "
                f"({last_name}), {us(last - first)}, which does not fit in a {us(spacing)} spacing")
        if offset + first <= 0:
            raise TimingError(
                f"a {us(offset)} offset puts the first event ({first_name} at {us(first)}) "
                f"at or before t = 0")
    last_end = span(layout[-1][2])[1][0]

    sources = " then ".join(names) if names else "benches/frame_timing.toml"
    lines = [
        f"* Generated by benches/frame_timing.py from {sources}. Do not edit.",
        f"* {frames} frames, {us(spacing)} apart, frame 1 released at {us(offset)}",
        "",
        "* frame times",
        f".param frame_period={time_text(spacing)} frame_offset={time_text(offset)} "
        f"frame_count={frames}",
    ]
    for frame, (_, marks, _) in enumerate(layout):
        base = offset + frame * spacing
        names_ = [f"frame{frame + 1}_{name}={time_text(base + value)}" for name, value in marks.items()]
        for index in range(0, len(names_), 6):
            lines.append(".param " + " ".join(names_[index:index + 6]))
    lines.append(f".param timing_end={time_text(offset + (frames - 1) * spacing + last_end + 1000)}")

    lines += ["", "* control sources, 1 ns edges behind 2 kOhm"]
    for name in SIGNALS:
        present = [name in signals for _, _, signals in layout]
        if not any(present):
            continue
        if not all(present):
            raise TimingError(f"{name} is in some of the frames' tables and not in others")
        idles = {signals[name][0] for _, _, signals in layout}
        if len(idles) != 1:
            raise TimingError(f"{name} idles at different levels in the frames' tables")
        idle = idles.pop()
        levels = ["0", "{vdd}"]
        points = [("0", levels[idle])]
        for frame, (_, _, signals) in enumerate(layout):
            base = offset + frame * spacing
            for start, end in signals[name][1]:
                for edge, level in ((base + start, 1 - idle), (base + end, idle)):
                    points.append((time_text(edge), levels[1 - level]))
                    points.append((time_text(edge + EDGE_NS), levels[level]))
        text = [f"{time} {level}" for time, level in points]
        lines.append(f"v{name} {name}_drive 0 pwl(" + " ".join(text[:4]))
        for index in range(4, len(text), 4):
            lines.append("+ " + " ".join(text[index:index + 4]))
        lines[-1] += ")"
        lines.append(f"r{name} {name}_drive {name} 2k")
    return "\n".join(lines) + "\n"


def relative(path):
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", type=pathlib.Path, action="append",
                        help="table of a frame, once for every frame (the last one repeats)")
    parser.add_argument("--output", type=pathlib.Path)
    parser.add_argument("--frames", type=int, default=2)
    parser.add_argument("--spacing", type=float, default=76.0, help="frame spacing in us")
    parser.add_argument("--offset", type=float, default=2.0, help="frame 1 release in us")
    parser.add_argument("--all", type=pathlib.Path, metavar="FOLDER",
                        help="write every generated file of the benches into FOLDER")
    args = parser.parse_args(argv)

    if args.all is not None:
        jobs = [(args.all / output.name, tables) for output, tables in GENERATED.items()]
    else:
        jobs = [(args.output or OUTPUT, tuple(args.table or [TABLE]))]
    for output, tables in jobs:
        try:
            text = render([load(table) for table in tables], args.frames, args.spacing,
                          args.offset, [relative(table) for table in tables])
        except TimingError as error:
            sys.exit(f"frame_timing: {', '.join(map(str, tables))}: {error}")
        output.write_text(text)


if __name__ == "__main__":
    main()
