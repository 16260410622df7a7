"""Control lines of a co-simulated run against the frame timing table."""

import math
import pathlib
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent

# valid goes to the converter, not into the column
NOT_COLUMN_LINES = {"valid"}


class LineError(Exception):
    pass


def column_lines(table):
    """Each column control line with its idle level (0 or 1) and first edge in us."""
    lines = {}
    for name, signal in table["signals"].items():
        if name in NOT_COLUMN_LINES:
            continue
        pulses = sorted(signal.get("pulses", []))
        if not pulses:
            raise LineError(f"{name} has no pulses in the timing table")
        lines[name] = (int(signal.get("idle", 0)), float(pulses[0][0]))
    return lines


def read_lines(path):
    """The deck's table: line, idle level, first edge in s and high level, one line each."""
    rows = {}
    text = pathlib.Path(path).read_text().splitlines()
    if not text or text[0].split() != ["line", "idle_v", "edge_s", "high_v"]:
        raise LineError(f"{path}: no header 'line idle_v edge_s high_v'")
    for number, line in enumerate(text[1:], 2):
        words = line.split()
        if not words:
            continue
        try:
            if len(words) != 4:
                raise ValueError
            idle, edge, high = (float(word) for word in words[1:])
        except ValueError:
            raise LineError(f"{path}:{number}: cannot read {line!r}") from None
        if not all(math.isfinite(value) for value in (idle, edge, high)):
            raise LineError(f"{path}:{number}: cannot read {line!r}")
        if words[0] in rows:
            raise LineError(f"{path}:{number}: {words[0]} is listed twice")
        rows[words[0]] = (idle, edge, high)
    return rows


def line_figures(rows, table, offset, vdd):
    """Worst first-edge error in ns, lowest high level and worst high-level error in mV."""
    expected = column_lines(table)
    missing = sorted(set(expected) - set(rows))
    extra = sorted(set(rows) - set(expected))
    if missing:
        raise LineError(f"no result for {', '.join(missing)}")
    if extra:
        raise LineError(f"{', '.join(extra)} is not a column line of the timing table")
    edge_errors = {}
    for name, (idle_level, first_us) in sorted(expected.items()):
        idle, edge, high = rows[name]
        if (idle > vdd / 2) != bool(idle_level):
            raise LineError(f"{name} idles at {idle:.3f} V, the table idles it {'high' if idle_level else 'low'}")
        if edge <= 0:
            raise LineError(f"{name} has no edge in the run")
        if high < 0:
            raise LineError(f"{name} has no high level")
        edge_errors[name] = (edge - (offset + first_us * 1e-6)) * 1e9
    worst_edge = max(edge_errors, key=lambda name: abs(edge_errors[name]))
    lowest = min(rows, key=lambda name: rows[name][2])
    worst_high = max(rows, key=lambda name: abs(rows[name][2] - vdd))
    figures = dict(cosim_edge_ns=abs(edge_errors[worst_edge]),
                   cosim_high_v=rows[lowest][2],
                   cosim_high_error_mv=abs(rows[worst_high][2] - vdd) * 1e3)
    notes = dict(worst_edge=worst_edge, lowest_high=lowest, worst_high=worst_high)
    return figures, notes, edge_errors


# timing table of each checks5 level
MODE_TABLES = {0: ROOT / "benches" / "frame_timing.toml",
               1: ROOT / "benches" / "frame_timing_five.toml"}


def load_table(path=MODE_TABLES[0]):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def mode_table(checks5):
    """Table of a run whose first frame has checks5 at this level. Every first edge falls
    in frame 1, so a mode change at the next start does not move them."""
    if isinstance(checks5, bool) or checks5 not in MODE_TABLES:
        raise LineError(f"checks5 must be 0 or 1, not {checks5!r}")
    return load_table(MODE_TABLES[checks5])
