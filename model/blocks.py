"""Model parameters from the waveforms and values of the model's block runs."""

import pathlib

import numpy as np

from model import waves
from model.parameters import ParameterError, spice_number
from model.reconstruction import EXPOSURE_US

# Levels are read this long after a release, as the recon post script reads them.
SETTLE_S = 80e-9
KICK_WINDOW_S = 50e-9
# the held level is read this long after its sample closes
HELD_DELAY_S = 100e-9
READ_MARGIN_S = 20e-9
CAPACITANCE_POINTS = 40
DRIFT_POINTS = 80
# The drift past the dark phase is continued by a + b ln t + c t fitted from here on: the
# settling after a release slows like a logarithm, and leakage adds a straight line.
DRIFT_FIT_FROM_S = 2e-6
READOUT_DROP_V = 0.150
SWING_GAIN_SHARE = 0.9


def read_values(path):
    values = {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 or words[0] in values:
            raise ParameterError(f"{path}:{number}: cannot read {line!r}")
        values[words[0]] = spice_number(words[1])
    return values


def read_waves(path):
    return waves.read_waves(path, ParameterError)


class Waves(waves.Waves):
    error = ParameterError


def pixel_parameters(values, waves):
    """Post-reset level, leakage, discharge table, readout transfer, gain, swing and select kick."""
    need = ("light_capacitance", "light_readout", "release1", "light_on1", "light_off1", "release2",
            "select_on", "reset_sample_off", "sample_start", "sample_period", "sample_width", "sample_count", "skip_slot",
            "signal_sample_off", "clear_on", "read_off")
    missing = [name for name in need if name not in values]
    if missing:
        raise ParameterError(f"the pixel run wrote no {', '.join(missing)}")
    v = values

    # post-reset level and its dark drift
    release = v["release1"]
    post_reset = float(waves.at("sense", release + SETTLE_S))
    dark_times = np.linspace(SETTLE_S, v["light_on1"] - release - SETTLE_S, DRIFT_POINTS)
    drift = waves.at("sense", release + dark_times) - post_reset
    late = dark_times >= DRIFT_FIT_FROM_S
    drift_fit = np.linalg.lstsq(np.column_stack([np.ones(late.sum()), np.log(dark_times[late]), dark_times[late]]),
                                drift[late], rcond=None)[0]

    # discharge table: charge taken against level under a known current
    times = np.linspace(v["light_on1"], v["light_off1"] - READ_MARGIN_S, CAPACITANCE_POINTS + 1)
    levels = waves.at("sense", times)
    if np.any(np.diff(levels) >= 0):
        raise ParameterError("the sense node did not fall steadily under the capacitance light")
    slope = np.polyfit(times[:4], levels[:4], 1)[0]
    capacitance = -v["light_capacitance"] / slope
    charges = v["light_capacitance"] * (times - times[0])
    # The table starts where the dark drift left the node, so it is referred back to the
    # post-reset level along the first slope.
    charges = charges + capacitance * (post_reset - levels[0])
    late_rate = drift_fit[1] / (EXPOSURE_US * 1e-6) + drift_fit[2]
    leakage = -capacitance * late_rate

    # select kick, slope taken off
    before = float(waves.at("sense", v["select_on"] - KICK_WINDOW_S))
    earlier = float(waves.at("sense", v["select_on"] - 3 * KICK_WINDOW_S))
    after = float(waves.at("sense", v["select_on"] + KICK_WINDOW_S))
    kick = abs(after - before - (before - earlier))

    # held transfer from the repeated signal samples
    slots = [k for k in range(int(v["sample_count"])) if k != int(v["skip_slot"])]
    closes = v["sample_start"] + np.array(slots) * v["sample_period"] + v["sample_width"]
    sense_at = waves.at("sense", closes)
    held_at = waves.at("xhold.signal1", closes + HELD_DELAY_S)
    gains = np.diff(held_at) / np.diff(sense_at)
    largest = np.maximum.accumulate(gains)
    smallest = np.minimum.accumulate(gains)
    broken = np.nonzero(smallest < SWING_GAIN_SHARE * largest)[0]
    if not len(broken):
        raise ParameterError("the readout gain held to the end of the ramp, so the swing is unknown")
    top = float(waves.at("sense", v["release2"] + SETTLE_S))
    swing = top - sense_at[broken[0]] if broken[0] > 0 else 0.0
    if swing <= 0:
        raise ParameterError("no linear swing at the top of the ramp")

    # read path from pair 2
    before_clear = v["clear_on"] - READ_MARGIN_S
    held_difference = float(waves.at("xhold.reset2", before_clear) - waves.at("xhold.signal2", before_clear))
    read_at = v["read_off"] - READ_MARGIN_S
    mantissa = float(waves.at("vrst_out", read_at) - waves.at("vsig", read_at))
    read_ratio = mantissa / held_difference
    top_range = sense_at >= sense_at[0] - READOUT_DROP_V
    readout_gain = read_ratio * np.polyfit(sense_at[top_range], held_at[top_range], 1)[0]
    pair_gain = mantissa / float(waves.at("sense", v["reset_sample_off"]) - waves.at("sense", v["signal_sample_off"]))

    parameters = dict(post_reset_v=post_reset, leakage_a=float(leakage), sense_capacitance_f=float(capacitance),
                      dark_time_s=[float(x) for x in dark_times], dark_drift_v=[float(x) for x in drift],
                      drift_fit=[float(x) for x in drift_fit],
                      charge_c=[float(x) for x in charges], level_v=[float(x) for x in levels],
                      transfer_sense_v=[float(x) for x in sense_at], transfer_held_v=[float(x) for x in held_at],
                      read_ratio=float(read_ratio), readout_gain=float(readout_gain), swing_v=float(swing),
                      select_kick_v=float(kick))
    extras = dict(pair_gain=float(pair_gain), dark_drift_mv=float(1e3 * drift[-1]))
    return parameters, extras
