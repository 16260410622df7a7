#!/usr/bin/env python3
"""Figures of the recon bench from the waveforms and values that its deck wrote."""

import os
import pathlib
import re
import sys
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.cosim_lines import LineError, line_figures, read_lines  # noqa: E402
from model import waves  # noqa: E402
from model.reconstruction import (EXPONENT_BITS, FULL_SCALE_V, TIMING_TABLE,  # noqa: E402
                                  TIMING_TABLE_FIVE, load_timing, reconstruction_error_pct,
                                  reset_count, scaled_mantissa)

FRAME_PERIOD_S = 33e-3
# Post-reset levels are read this long after each release. The delta reset leaves
# only 100 ns before its pixel is reselected, and the select-on kick must stay out.
SETTLE_S = 80e-9
READ_MARGIN_S = 20e-9
KICK_WINDOW_S = 50e-9
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
# timing table of each mode, by its number of checks
MODE_TABLES = {3: TIMING_TABLE, 5: TIMING_TABLE_FIVE}


class MeasureError(Exception):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([a-z]*)", text.strip().lower())
    if not match:
        raise MeasureError(f"{text!r} is not a number")
    value = float(match.group(1))
    unit = match.group(2)
    if unit.startswith("meg"):
        return value * 1e6
    return value * SUFFIX.get(unit[:1], 1.0) if unit else value


def frame_layout(path):
    """Frame offset, period and count of the generated timing include, in s."""
    found = {}
    for line in pathlib.Path(path).read_text().splitlines():
        if line.startswith(".param"):
            for name, value in re.findall(r"(\w+)=(\S+)", line):
                found[name] = value
    try:
        return (spice_number(found["frame_offset"]), spice_number(found["frame_period"]),
                int(spice_number(found["frame_count"])))
    except KeyError as error:
        raise MeasureError(f"{path}: no .param {error}") from None


def read_values(path):
    values = {"photocurrent": {}, "frame_checks": {}}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "photocurrent" and len(words) == 4:
                values["photocurrent"][(int(words[1]), int(words[2]))] = spice_number(words[3])
            elif words[0] == "frame_checks" and len(words) == 3:
                checks = spice_number(words[2])
                if checks not in MODE_TABLES:
                    raise MeasureError("no mode")
                values["frame_checks"][int(words[1])] = int(checks)
            elif words[0] in ("frame_energy", "frame_time", "idle_power") and len(words) == 2:
                values[words[0]] = spice_number(words[1])
            else:
                raise MeasureError("unknown line")
        except (MeasureError, ValueError):
            raise MeasureError(f"{path}:{number}: cannot read {line!r}") from None
    for name in ("frame_energy", "frame_time", "idle_power"):
        if name not in values:
            raise MeasureError(f"{path}: no {name}")
    if not values["photocurrent"]:
        raise MeasureError(f"{path}: no photocurrents")
    unknown = sorted({frame for _, frame in values["photocurrent"]} - set(values["frame_checks"]))
    if unknown:
        raise MeasureError(f"{path}: no frame_checks for frame {', '.join(map(str, unknown))}")
    return values


def mode_frames(frame_checks):
    """Timing table and frame times of every frame, from its number of checks."""
    frames = {}
    for frame, checks in frame_checks.items():
        path = MODE_TABLES[checks]
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
        timing = load_timing(path)
        if len(timing.checks) != checks:
            raise MeasureError(f"{path} has {len(timing.checks)} checks, not {checks}")
        frames[frame] = (table, timing)
    return frames


def read_waves(path):
    return waves.read_waves(path, MeasureError)


class Waves(waves.Waves):
    error = MeasureError


def pulse_ends(timing_table, name):
    return sorted(end for start, end in timing_table["signals"][name]["pulses"])


def read_slots(waves, values, frames, offset, period, vdd):
    """Exponent bits and mantissa of every pixel and frame, read at the end of its output slot."""
    slots = []
    us = 1e-6
    for (pixel, frame), current in sorted(values["photocurrent"].items(), key=lambda k: (k[0][1], k[0][0])):
        table, timing = frames[frame]
        start = offset + (frame - 1) * period
        read_end = pulse_ends(table, f"read{pixel}")[-1] * us
        when = start + read_end - READ_MARGIN_S
        bits = [int(waves.at(f"e{k}_p{pixel}", when) > vdd / 2) for k in range(1, EXPONENT_BITS + 1)]
        slots.append(dict(pixel=pixel, frame=frame, current=current, bits=bits, checks=len(timing.checks),
                          mantissa=waves.at("vrst_out", when) - waves.at("vsig", when)))
    return slots


def unwritten_ones(slots):
    """Ones in the bits beyond the checks of their slot's frame (e4 and e5 of a three-check frame)."""
    return sum(sum(slot["bits"][slot["checks"]:]) for slot in slots)


def check_mode_change(slots):
    """A three-check frame after a five-check frame tests its clearing only if the five-check
    frame left every bit of some pixel at 1."""
    by_frame = {}
    for slot in slots:
        by_frame.setdefault(slot["frame"], []).append(slot)
    frames = sorted(by_frame)
    for before, after in zip(frames, frames[1:]):
        longer = by_frame[before][0]["checks"]
        if by_frame[after][0]["checks"] < longer and not any(sum(s["bits"]) == longer for s in by_frame[before]):
            raise MeasureError(f"frame {before} left no pixel with all {longer} bits at 1, so frame {after} "
                               "shows nothing of the bits that it must clear")


def measure(waves, values, frames, offset, period, vdd):
    slots = read_slots(waves, values, frames, offset, period, vdd)
    check_mode_change(slots)
    readings = []
    spreads = []
    kicks = []
    us = 1e-6
    for slot in slots:
        pixel, frame = slot["pixel"], slot["frame"]
        table, timing = frames[frame]
        start = offset + (frame - 1) * period
        code = "".join(map(str, slot["bits"]))
        try:
            resets = reset_count(slot["bits"])
        except ValueError as error:
            raise MeasureError(f"frame {frame}, pixel {pixel}: {error}") from None
        if resets > slot["checks"]:
            raise MeasureError(f"frame {frame}, pixel {pixel}: exponent {code} counts {resets} resets "
                               f"in a frame of {slot['checks']} checks")

        release = [start + t * us + SETTLE_S for t in timing.reset_release]
        delta_release = start + table_delta_release(table, pixel) * us + SETTLE_S
        post_reset = waves.at(f"sense{pixel}", release[resets])
        signal = waves.at(f"sense{pixel}", start + timing.signal_sample[pixel - 1] * us)
        levels = [waves.at(f"sense{pixel}", t) for t in release[:resets + 1]]
        levels.append(waves.at(f"sense{pixel}", delta_release))
        if resets >= 1:
            spreads.append(max(levels) - min(levels))

        if pixel == 1:
            select_on = start + float(table["marks"]["select_on1"]) * us
            before = waves.at("sense1", select_on - KICK_WINDOW_S)
            earlier = waves.at("sense1", select_on - 5 * KICK_WINDOW_S)
            after = waves.at("sense1", select_on + KICK_WINDOW_S)
            slope = (before - earlier) / (4 * KICK_WINDOW_S)
            kicks.append(abs(after - before - slope * 2 * KICK_WINDOW_S))

        readings.append(dict(slot, code=code, resets=resets, drop=post_reset - signal,
                             scaled=scaled_mantissa(slot["mantissa"], pixel, resets, timing)))

    if len(readings) < 3:
        raise MeasureError("fewer than three readings")
    if not spreads:
        raise MeasureError("no pixel had a conditional reset, so the post-reset spread is unknown")
    if not kicks:
        raise MeasureError("pixel 1 was not read")
    error = reconstruction_error_pct([r["scaled"] for r in readings], [r["current"] for r in readings])
    saturated = sum(r["drop"] > FULL_SCALE_V for r in readings)
    idle_share = values["idle_power"] * (FRAME_PERIOD_S - values["frame_time"])
    power = (values["frame_energy"] + idle_share) / FRAME_PERIOD_S / 4
    figures = dict(error_pct=error, saturated=saturated, pixel_power_nw=power * 1e9,
                   post_reset_spread_mv=max(spreads) * 1e3, select_kick_mv=max(kicks) * 1e3)
    return readings, figures


def table_delta_release(table, pixel):
    """End of the delta reset of a pixel, when its row_reset falls, in us."""
    delta = float(table["marks"][f"delta{pixel}"])
    for start, end in sorted(table["signals"][f"row_reset{pixel}"]["pulses"]):
        if start >= delta:
            return float(end)
    raise MeasureError(f"no delta reset of pixel {pixel}")


def main():
    try:
        run = pathlib.Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        raise MeasureError(f"{error} is not set; the post script runs after a recon run") from None
    offset, period, _ = frame_layout(ROOT / "benches" / "frame_timing.spice")
    values = read_values(run / "recon_values.txt")
    frames = mode_frames(values["frame_checks"])
    waves = Waves(read_waves(run / "recon_waves.txt"))

    # Unwritten bits are counted before the reconstruction, which fails on such a code.
    slots = read_slots(waves, values, frames, offset, period, vdd)
    if any(slot["checks"] < EXPONENT_BITS for slot in slots):
        print(f"e4_e5_ones = {unwritten_ones(slots)}")
    readings, figures = measure(waves, values, frames, offset, period, vdd)

    print("frame pixel current_pa exponent mantissa_mv drop_mv scaled_mv")
    for r in readings:
        print(f"{r['frame']} {r['pixel']} {r['current'] * 1e12:.2f} {r['code']} "
              f"{r['mantissa'] * 1e3:.2f} {r['drop'] * 1e3:.1f} {r['scaled'] * 1e3:.1f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")

    # control lines of a co-simulated run against the timing table of frame 1
    if "--cosim" in sys.argv[1:]:
        table = frames[min(frames)][0]
        line_results, line_notes, edge_errors = line_figures(read_lines(run / "cosim_lines.txt"),
                                                             table, offset, vdd)
        print("line first_edge_ns")
        for name, error in edge_errors.items():
            print(f"{name} {error:+.2f}")
        print(f"worst edge {line_notes['worst_edge']}, lowest high level {line_notes['lowest_high']}, "
              f"worst high level {line_notes['worst_high']}")
        for name, value in line_results.items():
            print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, LineError, ValueError, OSError) as error:
        print(f"recon_post: {error}", file=sys.stderr)
        sys.exit(1)
