"""Error and noise model of a pixel of the column and its readout."""

import numpy as np
from scipy import constants
from scipy.optimize import brentq

from model.reconstruction import FULL_SCALE_V, fit_two_point, load_timing, scaled_mantissa

US = 1e-6


def extrapolated(x, xp, fp):
    """Piecewise-linear through (xp, fp) with rising xp, straight on past either end."""
    x = np.asarray(x, dtype=float)
    xp, fp = np.asarray(xp, dtype=float), np.asarray(fp, dtype=float)
    inside = np.interp(x, xp, fp)
    low = fp[0] + (x - xp[0]) * (fp[1] - fp[0]) / (xp[1] - xp[0])
    high = fp[-1] + (x - xp[-1]) * (fp[-1] - fp[-2]) / (xp[-1] - xp[-2])
    return np.where(x < xp[0], low, np.where(x > xp[-1], high, inside))


class PixelModel:
    def __init__(self, parameters, timing=None, trip_drop_v=None):
        self.parameters = parameters
        self.timing = timing if timing is not None else load_timing()
        self.trip_drop_v = parameters.vt_target_v if trip_drop_v is None else trip_drop_v
        self.charge = np.asarray(parameters.charge_c, dtype=float)
        self.level = np.asarray(parameters.level_v, dtype=float)
        self.transfer_sense = np.asarray(parameters.transfer_sense_v, dtype=float)[::-1]
        self.transfer_held = np.asarray(parameters.transfer_held_v, dtype=float)[::-1]

    # sense node
    def charge_at(self, level):
        """Charge taken from the sense node down to a level, on the discharge table."""
        return extrapolated(level, self.level[::-1], self.charge[::-1])

    def drift(self, seconds):
        """Dark drift of the sense node since a release, continued past the dark run by its fit."""
        p = self.parameters
        seconds = np.asarray(seconds, dtype=float)
        _, logarithmic, linear = p.drift_fit
        end = p.dark_time_s[-1]
        continued = (p.dark_drift_v[-1] + logarithmic * np.log(np.maximum(seconds, end) / end)
                     + linear * (seconds - end))
        return np.where(seconds <= end, np.interp(seconds, p.dark_time_s, p.dark_drift_v), continued)

    def level_after(self, current, seconds):
        """Sense level after integrating a photocurrent from a reset release."""
        start = self.charge_at(self.parameters.post_reset_v)
        taken = np.asarray(current) * np.asarray(seconds)
        return extrapolated(start + taken, self.charge, self.level) + self.drift(seconds)

    def drop(self, current, seconds):
        return self.parameters.post_reset_v - self.level_after(current, seconds)

    # threshold rule and exponent
    def resets(self, current, pixel):
        """Number of resets: a pixel is reset at check k if its drop since its last release
        is beyond its trip-point drop, and only if it was reset at every check before."""
        timing = self.timing
        count = 0
        for k, check in enumerate(timing.checks, 1):
            elapsed = (check - timing.reset_release[k - 1]) * US
            if self.drop(current, elapsed) <= self.trip_drop_v:
                break
            count = k
        return count

    def integration_us(self, current, pixel):
        return self.timing.integration_us(pixel, self.resets(current, pixel))

    # readout
    def held(self, level):
        return extrapolated(level, self.transfer_sense, self.transfer_held)

    def reading(self, current, pixel):
        """Exponent, signal drop and output mantissa of one pixel."""
        timing = self.timing
        resets = self.resets(current, pixel)
        signal_time = (timing.signal_sample[pixel - 1] - timing.reset_release[resets]) * US
        signal = self.level_after(current, signal_time)
        reset_sample = self.level_after(current, timing.delta[pixel - 1] * US)
        mantissa = self.parameters.read_ratio * (self.held(reset_sample) - self.held(signal))
        drop = self.parameters.post_reset_v - signal
        return dict(resets=resets, drop=float(drop), mantissa=float(mantissa),
                    scaled=float(scaled_mantissa(mantissa, pixel, resets, timing)),
                    saturated=bool(drop > FULL_SCALE_V))

    def fit(self, pairs):
        """Two-point fit on the model's own mantissas of (current, pixel) pairs."""
        scaled = [self.reading(current, pixel)["scaled"] for current, pixel in pairs]
        return fit_two_point(scaled, [current for current, pixel in pairs])

    def reconstructed(self, current, pixel, fit):
        return float(fit(self.reading(current, pixel)["scaled"]))

    # threshold margin
    def charge_ratio(self, pixel, check):
        """Charge at a pixel's signal sample over that at a check, for a pixel reset at every
        check before it and not at this one."""
        timing = self.timing
        release = timing.reset_release[check - 1]
        return (timing.signal_sample[pixel - 1] - release) / (timing.checks[check - 1] - release)

    def worst_check(self, pixel):
        """Check whose trip point leaves a pixel the largest drop at its signal sample."""
        return max(range(1, len(self.timing.checks) + 1), key=lambda check: self.charge_ratio(pixel, check))

    def end_drop(self, trip_drop, pixel, check=None):
        """Drop at the signal sample of a pixel that sits at a trip-point drop at a check after
        a reset at every check before it, with the select kick that lands in its sample.
        Without a check, the mode's worst for that pixel is taken."""
        if check is None:
            check = self.worst_check(pixel)
        start = self.charge_at(self.parameters.post_reset_v)
        taken = self.charge_at(self.parameters.post_reset_v - np.asarray(trip_drop)) - start
        level = extrapolated(start + taken * self.charge_ratio(pixel, check), self.charge, self.level)
        return self.parameters.post_reset_v - level + self.parameters.select_kick_v

    def ceiling(self):
        """Largest trip-point drop that leaves every pixel within FULL_SCALE_V at its sample,
        with the check and pixel that set it."""
        found = []
        for pixel in range(1, len(self.timing.signal_sample) + 1):
            for check in range(1, len(self.timing.checks) + 1):
                drop = brentq(lambda d: self.end_drop(d, pixel, check) - FULL_SCALE_V, 1e-3, FULL_SCALE_V)
                found.append((drop, check, pixel))
        drop, check, pixel = min(found)
        return dict(ceiling_v=float(drop), check=check, pixel=pixel)

    def ceiling_v(self):
        return self.ceiling()["ceiling_v"]

    def threshold_rule(self):
        ceiling = self.ceiling()
        return dict(ceiling, vt_target_v=self.parameters.vt_target_v,
                    margin_v=ceiling["ceiling_v"] - self.parameters.vt_target_v)

    # dynamic range
    def largest_current(self, pixel, resets):
        """Largest photocurrent that stays within FULL_SCALE_V with a given number of resets."""
        timing = self.timing
        seconds = (timing.signal_sample[pixel - 1] - timing.reset_release[resets]) * US
        taken = self.charge_at(self.parameters.post_reset_v - FULL_SCALE_V) - self.charge_at(self.parameters.post_reset_v)
        return float((taken + self.drift(seconds) * self.parameters.sense_capacitance_f) / seconds)

    def extension_db(self, pixel):
        checks = len(self.timing.checks)
        return 20 * np.log10(self.largest_current(pixel, checks) / self.largest_current(pixel, 0))

    def boundary_current(self, check):
        """Current whose drop since the release before a check reaches the trip point at it."""
        timing = self.timing
        elapsed = (timing.checks[check - 1] - timing.reset_release[check - 1]) * US
        return brentq(lambda current: self.drop(current, elapsed) - self.trip_drop_v, 1e-18, 1e-6,
                      xtol=1e-24, rtol=1e-12)

    def segments(self, pixel):
        """Lowest and highest current of each reset count, the highest capped at saturation."""
        checks = len(self.timing.checks)
        bounds = [0.0] + [self.boundary_current(k) for k in range(1, checks + 1)] + [np.inf]
        return [(bounds[n], min(bounds[n + 1], self.largest_current(pixel, n))) for n in range(checks + 1)]

    # noise
    def noise_electrons(self, current, pixel):
        """Shot noise of signal and dark current, two resets' kT/C and two samples'
        readout noise, in electrons at the sense node."""
        p = self.parameters
        capacitance = p.sense_capacitance_f
        kelvin = p.temp + constants.zero_Celsius
        reset = p.reset_noise_v if p.reset_noise_v is not None else np.sqrt(constants.k * kelvin / capacitance)
        chain = p.chain_noise_v if p.chain_noise_v is not None else 0.0
        seconds = self.integration_us(current, pixel) * US
        shot = (current + abs(p.leakage_a)) * seconds / constants.e
        return np.sqrt(shot + 2 * (reset * capacitance / constants.e) ** 2 + 2 * (chain * capacitance / constants.e) ** 2)

    def snr_db(self, current, pixel):
        signal = current * self.integration_us(current, pixel) * US / constants.e
        return float(20 * np.log10(signal / self.noise_electrons(current, pixel)))

    def darkest_current(self, pixel):
        """Current at which the SNR is 1, with the whole exposure."""
        return brentq(lambda current: self.snr_db(current, pixel), 1e-18, self.boundary_current(1),
                      xtol=1e-27, rtol=1e-12)

    def dynamic_range_db(self, pixel):
        """Largest unsaturated current over the current at an SNR of 1 (EMVA 1288's definition)."""
        checks = len(self.timing.checks)
        return float(20 * np.log10(self.largest_current(pixel, checks) / self.darkest_current(pixel)))

    def largest_snr_db(self, pixel):
        """SNR at the top of the reset count that reaches highest; it rises with the current
        within every count."""
        # Just below each top, so that the current keeps its own reset count.
        return max(self.snr_db(top * (1 - 1e-9), pixel) for low, top in self.segments(pixel) if top > low)
