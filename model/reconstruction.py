"""Photocurrent reconstruction from a pixel's exponent and mantissa."""

import errno
import pathlib
import tomllib
from dataclasses import dataclass

import numpy as np

EXPOSURE_US = 64.0
# a signal sample further than this below the post-reset level counts as saturated
FULL_SCALE_V = 0.300
TIMING_TABLE = pathlib.Path(__file__).resolve().parent.parent / "benches" / "frame_timing.toml"
TIMING_TABLE_FIVE = TIMING_TABLE.with_name("frame_timing_five.toml")
EXPONENT_BITS = 5
# timing table of each mode, by its name in the model's options
MODES = {"three": TIMING_TABLE, "five": TIMING_TABLE_FIVE}
MODE_CHECKS = {"three": 3, "five": 5}


@dataclass(frozen=True)
class FrameTiming:
    """Frame times in us from the frame reset release."""

    checks: tuple          # strobe rise of each check, tk
    reset_release: tuple   # tr(n), the enable's falling edge, n = 0 .. number of checks
    signal_sample: tuple   # ts(p), end of each pixel's signal sample
    delta: tuple           # dt(p), delta reset release (row_reset falls) to end of reset sample

    def integration_us(self, pixel, resets):
        if not 1 <= pixel <= len(self.signal_sample):
            raise ValueError(f"pixel {pixel} is not in 1..{len(self.signal_sample)}")
        if not 0 <= resets <= len(self.checks):
            raise ValueError(f"{resets} resets is not in 0..{len(self.checks)}")
        return self.signal_sample[pixel - 1] - self.reset_release[resets] - self.delta[pixel - 1]


def load_timing(path=TIMING_TABLE):
    # Every reset ends when the pixel's own device turns off, which is when its
    # enable falls (row_reset, or cond_reset for a check). The mid-node hold keeps
    # mid at vrst until then, so the reset_n edges do not set any release time.
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except FileNotFoundError:
        raise FileNotFoundError(errno.ENOENT, "no timing table", str(path)) from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: not a readable timing table ({error})") from None
    try:
        marks = table["marks"]
        signals = table["signals"]
        pixels = sorted(int(name[2:]) for name in marks if name.startswith("ts"))
        count = sum(1 for name in marks if name.startswith("check") and name[5:].isdigit())
        checks = tuple(float(marks[f"check{k}"]) for k in range(1, count + 1))
        signal_sample = tuple(float(marks[f"ts{p}"]) for p in pixels)
        delta_starts = [float(marks[f"delta{p}"]) for p in pixels]
        row_resets = [sorted(signals[f"row_reset{p}"]["pulses"]) for p in pixels]
        cond_resets = sorted(signals["cond_reset"]["pulses"])
        reset_samples = [sorted(signals[f"sample_reset{p}"]["pulses"]) for p in pixels]
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"{path}: timing table lacks {error}") from None
    if not 1 <= len(checks) <= EXPONENT_BITS:
        raise ValueError(f"{path}: {len(checks)} checks, the pixel has {EXPONENT_BITS} exponent bits")
    if list(checks) != sorted(set(checks)):
        raise ValueError(f"{path}: the checks are not in time order")

    def release_after(pulses, time, name):
        for start, end in pulses:
            if start >= time:
                return float(end)
        raise ValueError(f"{path}: no {name} pulse after {time} us")

    frame_releases = {float(end) for pulses in row_resets for start, end in pulses if start < 0.0 <= end}
    if len(frame_releases) != 1:
        raise ValueError(f"{path}: the rows do not share one frame reset release after t = 0")
    reset_release = (frame_releases.pop(),) + tuple(
        release_after(cond_resets, t, "cond_reset") for t in checks)
    delta = tuple(float(samples[-1][1]) - release_after(pulses, start, "row_reset")
                  for samples, pulses, start in zip(reset_samples, row_resets, delta_starts))
    return FrameTiming(checks, reset_release, signal_sample, delta)


def mode_timing(mode):
    """Timing of a mode by name, from its own table only."""
    if mode not in MODES:
        raise ValueError(f"mode {mode!r} is not one of {', '.join(MODES)}")
    timing = load_timing(MODES[mode])
    if len(timing.checks) != MODE_CHECKS[mode]:
        raise ValueError(f"{MODES[mode]}: {len(timing.checks)} checks, the {mode}-check mode has {MODE_CHECKS[mode]}")
    return timing


def reset_count(bits):
    """Number of resets from the exponent bits (e1 to e5), a thermometer code."""
    bits = [int(bit) for bit in bits]
    if any(bit not in (0, 1) for bit in bits):
        raise ValueError(f"exponent {bits} is not binary")
    count = sum(bits)
    if bits != [1] * count + [0] * (len(bits) - count):
        raise ValueError(f"exponent {bits} is not a thermometer code")
    return count


def scaled_mantissa(mantissa, pixel, resets, timing):
    """Mantissa referred to the whole exposure, m T / t_int."""
    return mantissa * EXPOSURE_US / timing.integration_us(pixel, resets)


@dataclass(frozen=True)
class Fit:
    gain: float
    offset: float

    def __call__(self, scaled):
        # The offset is taken after scaling, because sense-node leakage adds a
        # current, which T / t_int would otherwise multiply by up to 9.
        return self.gain * np.asarray(scaled) - self.offset


def fit_two_point(scaled, currents):
    """Gain and offset through the lowest and the highest current."""
    scaled = np.asarray(scaled, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if scaled.shape != currents.shape or scaled.size < 2:
        raise ValueError("need matching scaled mantissas and currents, two or more")
    low, high = int(np.argmin(currents)), int(np.argmax(currents))
    if scaled[high] == scaled[low]:
        raise ValueError("the fit points have equal mantissas")
    gain = (currents[high] - currents[low]) / (scaled[high] - scaled[low])
    return Fit(gain, gain * scaled[low] - currents[low])


def reconstruction_error_pct(scaled, currents):
    """Largest relative error of the currents between the two fit points, in %."""
    currents = np.asarray(currents, dtype=float)
    fit = fit_two_point(scaled, currents)
    inner = (currents > currents.min()) & (currents < currents.max())
    if not inner.any():
        raise ValueError("no current lies between the fit points")
    error = (fit(np.asarray(scaled, dtype=float)) - currents) / currents
    return float(100 * np.max(np.abs(error[inner])))
