#!/usr/bin/env python3
"""Figures of the recon bench from the waveforms and values that its deck wrote."""

import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.cosim_lines import LineError, line_figures, read_lines  # noqa: E402
from model import waves  # noqa: E402
from model.reconstruction import (FULL_SCALE_V, load_timing, reconstruction_error_pct,  # noqa: E402
                                  reset_count, scaled_mantissa)

FRAME_PERIOD_S = 33e-3
# Post-reset levels are read this long after each release. The delta reset leaves
# only 100 ns before its pixel is reselected, and the select-on kick must stay out.
SETTLE_S = 80e-9
READ_MARGIN_S = 20e-9
KICK_WINDOW_S = 50e-9
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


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
    values = {"photocurrent": {}}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "photocurrent" and len(words) == 4:
                values["photocurrent"][(int(words[1]), int(words[2]))] = spice_number(words[3])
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
    return values


def read_waves(path):
    return waves.read_waves(path, MeasureError)


class Waves(waves.Waves):
    error = MeasureError


def pulse_ends(timing_table, name):
    return sorted(end for start, end in timing_table["signals"][name]["pulses"])


def measure(waves, values, timing, table, offset, period, vdd):
    readings = []
    spreads = []
    kicks = []
    us = 1e-6
    for (pixel, frame), current in sorted(values["photocurrent"].items(), key=lambda k: (k[0][1], k[0][0])):
        start = offset + (frame - 1) * period
        read_end = pulse_ends(table, f"read{pixel}")[-1] * us
        when = start + read_end - READ_MARGIN_S
        bits = [int(waves.at(f"e{k}_p{pixel}", when) > vdd / 2) for k in (1, 2, 3)]
        resets = reset_count(bits)
        mantissa = waves.at("vrst_out", when) - waves.at("vsig", when)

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

        readings.append(dict(pixel=pixel, frame=frame, current=current, bits=bits, resets=resets,
                             mantissa=mantissa, drop=post_reset - signal,
                             scaled=scaled_mantissa(mantissa, pixel, resets, timing)))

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
    import tomllib
    try:
        run = pathlib.Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        raise MeasureError(f"{error} is not set; the post script runs after a recon run") from None
    timing_path = ROOT / "benches" / "frame_timing.toml"
    with open(timing_path, "rb") as handle:
        table = tomllib.load(handle)
    timing = load_timing(timing_path)
    offset, period, _ = frame_layout(ROOT / "benches" / "frame_timing.spice")
    values = read_values(run / "recon_values.txt")
    waves = Waves(read_waves(run / "recon_waves.txt"))
    readings, figures = measure(waves, values, timing, table, offset, period, vdd)

    print("frame pixel current_pa exponent mantissa_mv drop_mv scaled_mv")
    for r in readings:
        print(f"{r['frame']} {r['pixel']} {r['current'] * 1e12:.2f} {''.join(map(str, r['bits']))} "
              f"{r['mantissa'] * 1e3:.2f} {r['drop'] * 1e3:.1f} {r['scaled'] * 1e3:.1f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")

    # control lines of a co-simulated run against the timing table
    if "--cosim" in sys.argv[1:]:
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
