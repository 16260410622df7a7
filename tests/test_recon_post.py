import pathlib

import numpy as np
import pytest

from benches.recon_post import (MeasureError, Waves, frame_layout, measure, mode_frames, read_slots,
                                read_values, read_waves, spice_number, unwritten_ones)
from model.reconstruction import TIMING_TABLE_FIVE, load_timing

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
THREE = {1: 3, 2: 3}
FRAMES = mode_frames(THREE)
OFFSET, PERIOD = 2e-6, 76e-6
VDD = 1.2
CAPACITANCE = 22e-15
GAIN = 0.6
POST_RESET = 1.07


def frame_waves(currents, checks=THREE, kick=0.0, spread=0.0):
    """Ideal column waveforms for one frame per entry of currents[(pixel, frame)]."""
    frames = mode_frames(checks)
    time = np.arange(0, OFFSET + 2 * PERIOD, 10e-9)
    columns = {"time": time, "v(vsig)": np.zeros_like(time), "v(vrst_out)": np.zeros_like(time)}
    for pixel in (1, 2, 3, 4):
        columns[f"v(sense{pixel})"] = np.full_like(time, POST_RESET)
        for k in (1, 2, 3, 4, 5):
            columns[f"v(e{k}_p{pixel})"] = np.zeros_like(time)
    for (pixel, frame), (current, resets) in currents.items():
        timing = frames[frame][1]
        start = OFFSET + (frame - 1) * PERIOD
        sense = columns[f"v(sense{pixel})"]
        # sawtooth from each reset, conditional resets landing a little higher
        releases = [start + t * 1e-6 for t in timing.reset_release[:resets + 1]]
        ends = releases[1:] + [start + 65.0e-6]
        for index, (begin, end) in enumerate(zip(releases, ends)):
            level = POST_RESET + (spread if index else 0.0)
            inside = (time >= begin) & (time < end)
            sense[inside] = level - current * (time[inside] - begin) / CAPACITANCE
        delta = start + (65.6 + 0.8 * (pixel - 1)) * 1e-6
        inside = (time >= delta) & (time < start + 74e-6)
        sense[inside] = POST_RESET - current * (time[inside] - delta) / CAPACITANCE
        select_on = start + 63.8e-6
        sense[(time >= select_on) & (time < start + 65.0e-6)] -= kick
        for k in range(resets):
            columns[f"v(e{k + 1}_p{pixel})"][(time >= start) & (time < start + PERIOD)] = VDD
        held = GAIN * current * timing.integration_us(pixel, resets) * 1e-6 / CAPACITANCE
        read = (time >= start + (68.7 + pixel - 1) * 1e-6) & (time < start + (69.5 + pixel - 1) * 1e-6)
        columns["v(vsig)"][read] = 0.3
        columns["v(vrst_out)"][read] = 0.3 + held
    return Waves(columns)


CURRENTS = {(1, 1): (658e-12, 3), (2, 1): (23.5e-12, 0), (3, 1): (409e-12, 3), (4, 1): (37.8e-12, 0),
            (1, 2): (158e-12, 2), (2, 2): (60.9e-12, 0), (3, 2): (98e-12, 1), (4, 2): (254e-12, 2)}


def values(currents=CURRENTS, energy=30e-12, idle=1e-9, checks=THREE):
    return {"frame_energy": energy, "frame_time": PERIOD, "idle_power": idle, "frame_checks": dict(checks),
            "photocurrent": {key: current for key, (current, _) in currents.items()}}


def test_ideal_column_reconstructs():
    readings, figures = measure(frame_waves(CURRENTS), values(), FRAMES, OFFSET, PERIOD, VDD)
    assert figures["error_pct"] < 0.1
    assert figures["saturated"] == 0
    assert [r["resets"] for r in readings][:4] == [3, 0, 3, 0]


def test_power_share_of_one_pixel():
    # 30 pJ a frame and 1 nW idle over 33 ms, a quarter each
    _, figures = measure(frame_waves(CURRENTS), values(), FRAMES, OFFSET, PERIOD, VDD)
    expected = (30e-12 + 1e-9 * (33e-3 - PERIOD)) / 33e-3 / 4
    assert figures["pixel_power_nw"] == pytest.approx(expected * 1e9)


def test_saturated_pixel_is_counted():
    # 160 pA with no reset drops 470 mV over 64 us
    currents = dict(CURRENTS)
    currents[(2, 2)] = (160e-12, 0)
    _, figures = measure(frame_waves(currents), values(currents), FRAMES, OFFSET, PERIOD, VDD)
    assert figures["saturated"] == 1


def test_wrong_exponent_shows_as_error():
    currents = dict(CURRENTS)
    waves = frame_waves(currents)
    # pixel 3 of frame 2 had one reset, but its bit e1 reads 0
    start = OFFSET + PERIOD
    waves.columns["v(e1_p3)"][waves.time >= start] = 0.0
    _, figures = measure(waves, values(currents), FRAMES, OFFSET, PERIOD, VDD)
    assert figures["error_pct"] > 50


def test_kick_and_spread_are_measured():
    _, figures = measure(frame_waves(CURRENTS, kick=4e-3, spread=2e-3), values(), FRAMES,
                         OFFSET, PERIOD, VDD)
    assert figures["select_kick_mv"] == pytest.approx(4, abs=0.1)
    assert figures["post_reset_spread_mv"] == pytest.approx(2, abs=0.05)


def test_no_conditional_reset_fails():
    currents = {key: (30e-12, 0) for key in CURRENTS}
    with pytest.raises(MeasureError):
        measure(frame_waves(currents), values(currents), FRAMES, OFFSET, PERIOD, VDD)


# five checks, 0.25 to 28 full scale, pixel 1 of frame 1 and pixel 4 of frame 2 past the fifth reset
FIVE = {1: 5, 2: 5}
CURRENTS_FIVE = {(1, 1): (2632e-12, 5), (2, 1): (23.5e-12, 0), (3, 1): (1343e-12, 5), (4, 1): (46.1e-12, 0),
                 (1, 2): (349e-12, 3), (2, 2): (90.5e-12, 1), (3, 2): (178e-12, 2), (4, 2): (685e-12, 4)}


def test_five_check_frames_reconstruct():
    waves = frame_waves(CURRENTS_FIVE, FIVE)
    readings, figures = measure(waves, values(CURRENTS_FIVE, checks=FIVE), mode_frames(FIVE),
                                OFFSET, PERIOD, VDD)
    assert figures["error_pct"] < 0.1
    assert [r["code"] for r in readings][:4] == ["11111", "00000", "11111", "00000"]
    # pixel 1 after its fifth reset integrates 64.0 - 62.9 - 0.4 = 0.7 us
    first = readings[0]
    assert first["scaled"] == pytest.approx(first["mantissa"] * 64 / 0.7)


def test_five_check_frames_need_their_own_table():
    # Read on the three-check table, the codes of four and five resets have no release time.
    waves = frame_waves(CURRENTS_FIVE, FIVE)
    with pytest.raises(MeasureError):
        measure(waves, values(CURRENTS_FIVE, checks=FIVE), FRAMES, OFFSET, PERIOD, VDD)


def test_late_fifth_release_moves_the_reading(tmp_path):
    # A fifth reset that ends 0.2 us later leaves pixel 1 of frame 1 with 0.5 us in place
    # of 0.7 us. Pixel 4 of frame 2, reset four times, keeps 64.9 - 60.7 - 0.4 = 3.8 us.
    text = TIMING_TABLE_FIVE.read_text()
    assert text.count("[62.7, 62.9]") == 1
    late = tmp_path / "late.toml"
    late.write_text(text.replace("[62.7, 62.9]", "[62.7, 63.1]"))
    table = mode_frames(FIVE)[1][0]
    frames = {1: (table, load_timing(late)), 2: (table, load_timing(late))}
    waves = frame_waves(CURRENTS_FIVE, FIVE)
    readings, _ = measure(waves, values(CURRENTS_FIVE, checks=FIVE), frames, OFFSET, PERIOD, VDD)
    pixel1 = next(r for r in readings if (r["pixel"], r["frame"]) == (1, 1))
    pixel4 = next(r for r in readings if (r["pixel"], r["frame"]) == (4, 2))
    assert pixel1["scaled"] == pytest.approx(pixel1["mantissa"] * 64 / 0.5)
    assert pixel4["scaled"] == pytest.approx(pixel4["mantissa"] * 64 / 3.8)


def test_unwritten_bits_of_a_three_check_frame_are_counted():
    waves = frame_waves(CURRENTS)
    frame2 = waves.time >= OFFSET + PERIOD
    waves.columns["v(e4_p2)"][frame2] = VDD
    waves.columns["v(e5_p2)"][frame2] = VDD
    waves.columns["v(e5_p4)"][:] = VDD
    slots = read_slots(waves, values(), FRAMES, OFFSET, PERIOD, VDD)
    assert unwritten_ones(slots) == 4
    with pytest.raises(MeasureError):
        measure(waves, values(), FRAMES, OFFSET, PERIOD, VDD)
    assert unwritten_ones(read_slots(frame_waves(CURRENTS), values(), FRAMES, OFFSET, PERIOD, VDD)) == 0


def test_bits_of_a_five_check_frame_are_not_unwritten():
    waves = frame_waves(CURRENTS_FIVE, FIVE)
    assert unwritten_ones(read_slots(waves, values(CURRENTS_FIVE, checks=FIVE), mode_frames(FIVE),
                                     OFFSET, PERIOD, VDD)) == 0


def test_three_check_frame_with_all_bits_set_fails():
    # 11111 is a thermometer code, but five resets do not fit a three-check frame
    waves = frame_waves(CURRENTS)
    for k in (4, 5):
        waves.columns[f"v(e{k}_p1)"][:] = VDD
    with pytest.raises(MeasureError, match="5 resets"):
        measure(waves, values(), FRAMES, OFFSET, PERIOD, VDD)


def test_five_bit_code_that_is_no_thermometer_fails():
    waves = frame_waves(CURRENTS_FIVE, FIVE)
    waves.columns["v(e3_p1)"][waves.time < OFFSET + PERIOD] = 0.0
    with pytest.raises(MeasureError, match="thermometer"):
        measure(waves, values(CURRENTS_FIVE, checks=FIVE), mode_frames(FIVE), OFFSET, PERIOD, VDD)


MODE_CHANGE = {1: 5, 2: 3}
CURRENTS_MODE_CHANGE = {key: value for key, value in CURRENTS_FIVE.items() if key[1] == 1}
CURRENTS_MODE_CHANGE.update({key: value for key, value in CURRENTS.items() if key[1] == 2})


def test_mode_change_reads_each_frame_on_its_table():
    waves = frame_waves(CURRENTS_MODE_CHANGE, MODE_CHANGE)
    readings, figures = measure(waves, values(CURRENTS_MODE_CHANGE, checks=MODE_CHANGE),
                                mode_frames(MODE_CHANGE), OFFSET, PERIOD, VDD)
    assert figures["error_pct"] < 0.1
    assert [r["checks"] for r in readings] == [5] * 4 + [3] * 4


def test_mode_change_needs_a_full_code_before_the_three_check_frame():
    currents = dict(CURRENTS_MODE_CHANGE)
    currents[(1, 1)] = (685e-12, 4)
    currents[(3, 1)] = (178e-12, 2)
    waves = frame_waves(currents, MODE_CHANGE)
    with pytest.raises(MeasureError, match="all 5 bits"):
        measure(waves, values(currents, checks=MODE_CHANGE), mode_frames(MODE_CHANGE), OFFSET, PERIOD, VDD)


def test_value_files(tmp_path):
    good = tmp_path / "values.txt"
    good.write_text("frame_energy 2.9E-11\nframe_time 7.6E-05\nidle_power 9.5E-10\nframe_checks 2 5\n"
                    "photocurrent 1 2 6.58E-10\n")
    read = read_values(good)
    assert read["photocurrent"][(1, 2)] == pytest.approx(658e-12)
    assert read["frame_checks"] == {2: 5}
    with pytest.raises(MeasureError):
        read_values(CASES / "recon_values_no_mode.txt")
    with pytest.raises(MeasureError):
        read_values(CASES / "recon_values_four_checks.txt")
    with pytest.raises(MeasureError):
        read_values(CASES / "recon_values_garbled.txt")
    with pytest.raises(MeasureError):
        read_values(CASES / "recon_values_short.txt")
    with pytest.raises(OSError):
        read_values(tmp_path / "missing.txt")


def test_wave_files(tmp_path):
    with pytest.raises(MeasureError):
        read_waves(CASES / "recon_waves_garbled.txt")
    with pytest.raises(OSError):
        read_waves(tmp_path / "missing.txt")
    backwards = tmp_path / "backwards.txt"
    backwards.write_text("time v(vsig)\n0 1\n2e-9 1\n1e-9 1\n")
    with pytest.raises(MeasureError):
        read_waves(backwards)


def test_waves_outside_the_run():
    waves = frame_waves(CURRENTS)
    with pytest.raises(MeasureError):
        waves.at("sense1", 1.0)
    with pytest.raises(MeasureError):
        waves.at("sense9", 1e-6)


def test_spice_numbers_and_frame_layout():
    assert spice_number("76u") == pytest.approx(76e-6)
    assert spice_number("65800n") == pytest.approx(65.8e-6)
    assert spice_number("1.5meg") == pytest.approx(1.5e6)
    with pytest.raises(MeasureError):
        spice_number("fast")
    assert frame_layout(ROOT / "benches" / "frame_timing.spice") == (pytest.approx(2e-6), pytest.approx(76e-6), 2)
