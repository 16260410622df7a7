import pathlib

import numpy as np
import pytest

from model.reconstruction import (EXPOSURE_US, TIMING_TABLE_FIVE, FrameTiming, fit_two_point, load_timing,
                                  reconstruction_error_pct, reset_count, scaled_mantissa)

CASES = pathlib.Path(__file__).resolve().parent / "cases"

# frame timing of the column, in us
TIMING = FrameTiming(checks=(32.0, 48.0, 56.0), reset_release=(0.1, 33.0, 49.0, 57.0),
                     signal_sample=(64.0, 64.3, 64.6, 64.9), delta=(0.4, 0.4, 0.4, 0.4))
TABLE_TEXT = (pathlib.Path(__file__).resolve().parent.parent / "benches" / "frame_timing.toml").read_text()
TABLE_FIVE_TEXT = TIMING_TABLE_FIVE.read_text()
CAPACITANCE = 22e-15
CHAIN_GAIN = 0.6


def mantissa(current, pixel, resets, timing=TIMING, offset=0.0):
    """Ideal held mantissa of a pixel that integrates for t_int."""
    return CHAIN_GAIN * current * timing.integration_us(pixel, resets) * 1e-6 / CAPACITANCE + offset


def test_timing_table_gives_the_frame_times():
    timing = load_timing()
    assert timing.checks == (32.0, 48.0, 56.0)
    assert timing.reset_release == (0.1, 33.0, 49.0, 57.0)
    assert timing.signal_sample == (64.0, 64.3, 64.6, 64.9)
    assert timing.delta == pytest.approx((0.4,) * 4)


def moved_table(tmp_path, old, new):
    assert TABLE_TEXT.count(old) == 1
    path = tmp_path / "moved.toml"
    path.write_text(TABLE_TEXT.replace(old, new))
    return load_timing(path)


def test_release_follows_the_enable(tmp_path):
    # cond_reset of check 2 ends 0.2 us later, so a pixel with two resets integrates 0.2 us less
    late = moved_table(tmp_path, "[48.4, 49.0]", "[48.4, 49.2]")
    assert late.reset_release == pytest.approx((0.1, 33.0, 49.2, 57.0))
    assert late.integration_us(3, 2) == pytest.approx(TIMING.integration_us(3, 2) - 0.2)
    assert late.integration_us(3, 1) == pytest.approx(TIMING.integration_us(3, 1))


def test_delta_release_follows_the_row_reset(tmp_path):
    # pixel 2's delta reset ends 0.1 us earlier, so dt grows by 0.1 us
    early = moved_table(tmp_path, "[66.0, 66.4]", "[66.0, 66.3]")
    assert early.delta == pytest.approx((0.4, 0.5, 0.4, 0.4))
    assert early.integration_us(2, 0) == pytest.approx(TIMING.integration_us(2, 0) - 0.1)


def test_start_of_a_reset_moves_no_release(tmp_path):
    moved = moved_table(tmp_path, "[48.4, 49.0]", "[48.5, 49.0]")
    assert moved == load_timing()


def test_rows_with_different_frame_releases(tmp_path):
    with pytest.raises(ValueError):
        moved_table(tmp_path, "[[-1.0, 0.1], [66.0, 66.4]]", "[[-1.0, 0.2], [66.0, 66.4]]")


def test_integration_time_of_the_brightest_pixel():
    # pixel 4, three resets: 64.9 - 57.0 - 0.4
    assert TIMING.integration_us(4, 3) == pytest.approx(7.5)
    assert TIMING.integration_us(1, 0) == pytest.approx(63.5)


def test_integration_time_counts_dt():
    # A pixel with three resets reads 5% low when dt is ignored.
    without = FrameTiming(TIMING.checks, TIMING.reset_release, TIMING.signal_sample, (0.0,) * 4)
    held = mantissa(500e-12, 4, 3)
    assert scaled_mantissa(held, 4, 3, TIMING) == pytest.approx(CHAIN_GAIN * 500e-12 * EXPOSURE_US * 1e-6 / CAPACITANCE)
    assert scaled_mantissa(held, 4, 3, without) == pytest.approx(
        scaled_mantissa(held, 4, 3, TIMING) * 7.5 / 7.9)


def test_bad_pixel_or_reset_count():
    with pytest.raises(ValueError):
        TIMING.integration_us(5, 0)
    with pytest.raises(ValueError):
        TIMING.integration_us(1, 4)


def five_table(tmp_path, old, new):
    assert TABLE_FIVE_TEXT.count(old) == 1
    path = tmp_path / "five.toml"
    path.write_text(TABLE_FIVE_TEXT.replace(old, new))
    return load_timing(path)


def test_five_check_table_gives_the_frame_times():
    timing = load_timing(TIMING_TABLE_FIVE)
    assert timing.checks == (32.0, 48.0, 56.0, 60.2, 62.4)
    assert timing.reset_release == pytest.approx((0.1, 33.0, 49.0, 57.0, 60.7, 62.9))
    assert timing.delta == pytest.approx((0.4,) * 4)


def test_integration_times_after_the_fourth_and_fifth_resets():
    timing = load_timing(TIMING_TABLE_FIVE)
    # pixel 4 after five resets: 64.9 - 62.9 - 0.4, pixel 1 after four: 64.0 - 60.7 - 0.4
    assert timing.integration_us(4, 5) == pytest.approx(1.6)
    assert timing.integration_us(1, 4) == pytest.approx(2.9)
    assert timing.integration_us(2, 3) == pytest.approx(load_timing().integration_us(2, 3))
    with pytest.raises(ValueError):
        timing.integration_us(1, 6)
    with pytest.raises(ValueError):
        load_timing().integration_us(1, 4)


def test_fourth_and_fifth_releases_follow_their_enables(tmp_path):
    late4 = five_table(tmp_path, "[60.5, 60.7]", "[60.5, 60.8]")
    assert late4.reset_release == pytest.approx((0.1, 33.0, 49.0, 57.0, 60.8, 62.9))
    assert late4.integration_us(3, 4) == pytest.approx(64.6 - 60.8 - 0.4)
    early5 = five_table(tmp_path, "[62.7, 62.9]", "[62.7, 62.8]")
    assert early5.integration_us(3, 5) == pytest.approx(64.6 - 62.8 - 0.4)
    assert early5.integration_us(3, 4) == pytest.approx(64.6 - 60.7 - 0.4)


def test_five_check_delta_follows_the_row_reset(tmp_path):
    # pixel 3's delta reset ends 0.1 us earlier, which after five resets is 6% of t_int
    early = five_table(tmp_path, "[66.8, 67.2]", "[66.8, 67.1]")
    assert early.delta == pytest.approx((0.4, 0.4, 0.5, 0.4))
    assert early.integration_us(3, 5) == pytest.approx(64.6 - 62.9 - 0.5)


def test_five_check_tables_that_do_not_read(tmp_path):
    with pytest.raises(ValueError, match="check4"):
        five_table(tmp_path, "check4 = 60.2\n", "")
    with pytest.raises(ValueError, match="cond_reset"):
        five_table(tmp_path, "[60.5, 60.7], [62.7, 62.9]]", "[60.5, 60.7]]")
    with pytest.raises(ValueError, match="time order"):
        five_table(tmp_path, "check5 = 62.4", "check5 = 59.0")
    with pytest.raises(ValueError, match="6 checks"):
        five_table(tmp_path, "check5 = 62.4", "check5 = 62.4\ncheck6 = 62.6")


@pytest.mark.parametrize("bits, count", [((0, 0, 0, 0, 0), 0), ((1, 1, 1, 0, 0), 3), ((1, 1, 1, 1, 0), 4),
                                         ((1, 1, 1, 1, 1), 5)])
def test_five_bit_thermometer_exponent(bits, count):
    assert reset_count(bits) == count


@pytest.mark.parametrize("bits", [(0, 0, 0, 1, 1), (1, 1, 1, 0, 1), (1, 1, 0, 1, 1), (0, 0, 0, 0, 1)])
def test_five_bit_code_that_is_no_thermometer_code(bits):
    with pytest.raises(ValueError):
        reset_count(bits)


@pytest.mark.parametrize("bits, count", [((0, 0, 0), 0), ((1, 0, 0), 1), ((1, 1, 0), 2), ((1, 1, 1), 3)])
def test_thermometer_exponent(bits, count):
    assert reset_count(bits) == count


@pytest.mark.parametrize("bits", [(0, 1, 0), (1, 0, 1), (0, 0, 1), (2, 0, 0)])
def test_exponent_that_is_no_thermometer_code(bits):
    with pytest.raises(ValueError):
        reset_count(bits)


def readings(offset_current=0.0, mantissa_offset=0.0):
    currents = 0.25 * 94e-12 * 28 ** (np.arange(8) / 7)
    resets = [0, 0, 0, 1, 2, 2, 3, 3]
    pixels = [1, 2, 3, 4, 4, 3, 2, 1]
    scaled = [scaled_mantissa(mantissa(i + offset_current, p, n, offset=mantissa_offset), p, n, TIMING)
              for i, p, n in zip(currents, pixels, resets)]
    return scaled, currents


def test_fit_recovers_the_currents():
    scaled, currents = readings()
    fit = fit_two_point(scaled, currents)
    assert fit(scaled) == pytest.approx(currents, rel=1e-9)
    assert reconstruction_error_pct(scaled, currents) < 1e-6


def test_fit_takes_out_a_leakage_current():
    scaled, currents = readings(offset_current=3e-12)
    assert reconstruction_error_pct(scaled, currents) < 1e-6


def test_error_sees_a_doubled_reading():
    scaled, currents = readings()
    scaled[3] *= 2
    assert reconstruction_error_pct(scaled, currents) == pytest.approx(100, rel=1e-6)


def test_error_sees_a_wrong_exponent():
    scaled, currents = readings()
    # pixel 4 with one reset read as if it had two
    scaled[3] = scaled_mantissa(mantissa(currents[3], 4, 1), 4, 2, TIMING)
    assert reconstruction_error_pct(scaled, currents) > 50


def test_error_is_the_worst_either_way_round():
    scaled, currents = readings()
    high, low = list(scaled), list(scaled)
    high[2] *= 1.05
    low[5] *= 0.96
    both = list(scaled)
    both[2] *= 1.05
    both[5] *= 0.96
    assert reconstruction_error_pct(high, currents) == pytest.approx(5, rel=1e-6)
    assert reconstruction_error_pct(low, currents) == pytest.approx(4, rel=1e-6)
    assert reconstruction_error_pct(both, currents) == pytest.approx(5, rel=1e-6)
    both = list(scaled)
    both[2] *= 1.04
    both[5] *= 0.95
    assert reconstruction_error_pct(both, currents) == pytest.approx(5, rel=1e-6)


def test_fit_points_are_the_extreme_currents_in_any_order():
    scaled, currents = readings()
    order = np.random.default_rng(7).permutation(len(currents))
    scaled = np.asarray(scaled)[order]
    currents = currents[order]
    assert reconstruction_error_pct(scaled, currents) < 1e-6


def test_fit_needs_two_distinct_points():
    with pytest.raises(ValueError):
        fit_two_point([1.0], [1.0])
    with pytest.raises(ValueError):
        fit_two_point([1.0, 1.0], [1.0, 2.0])
    with pytest.raises(ValueError):
        reconstruction_error_pct([1.0, 2.0], [1.0, 2.0])


def test_timing_table_missing_or_incomplete(tmp_path):
    with pytest.raises(OSError):
        load_timing(tmp_path / "none.toml")
    with pytest.raises(ValueError):
        load_timing(CASES / "recon_timing_no_delta.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[marks\ncheck1 = ")
    with pytest.raises(ValueError):
        load_timing(garbled)
