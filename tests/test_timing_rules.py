"""Rules of the frame timing table that came out of the design reviews."""

import pathlib
import tomllib

import pytest

TABLE = tomllib.loads((pathlib.Path(__file__).resolve().parent.parent / "benches" / "frame_timing.toml").read_text())
SIGNALS = TABLE["signals"]
PIXELS = (1, 2, 3, 4)


def ticks(value):
    return round(value * 10)


def high(name, tick):
    """Level of a signal during the clock period that starts at tick."""
    signal = SIGNALS[name]
    inside = any(ticks(start) <= tick < ticks(end) for start, end in signal["pulses"])
    return inside != bool(signal.get("idle", 0))


def edges(name):
    return {ticks(time) for pulse in SIGNALS[name]["pulses"] for time in pulse}


def test_column_is_driven_while_samples_are_held():
    first = min(ticks(SIGNALS[f"sample_signal{p}"]["pulses"][0][0]) for p in PIXELS)
    last = max(ticks(SIGNALS[f"sample_reset{p}"]["pulses"][-1][1]) for p in PIXELS)
    for tick in range(first, last):
        assert any(high(f"select{p}", tick) for p in PIXELS), f"no row selected at {tick / 10} us"
        assert high("bias_on", tick)


def test_clear_and_read_never_overlap_and_leave_a_gap():
    for tick in range(ticks(60.0), ticks(74.0)):
        reading = [p for p in PIXELS if high(f"read{p}", tick)]
        assert len(reading) <= 1
        assert not (reading and high("clear", tick)), f"clear and read overlap at {tick / 10} us"
    for start, end in SIGNALS["clear"]["pulses"]:
        after = ticks(end)
        assert not any(high(f"read{p}", after) for p in PIXELS), f"read follows clear at once at {end} us"


@pytest.mark.parametrize("enable", ["cond_reset"] + [f"row_reset{p}" for p in PIXELS])
def test_every_reset_lasts_long_enough_to_settle(enable):
    # 400 ns is the shortest reset that the recon bench has run at every corner.
    for start, end in SIGNALS[enable]["pulses"]:
        assert ticks(end) - ticks(start) >= 4, f"{enable} pulse from {start} to {end} us is under 400 ns"


def test_select_edges_never_meet_the_end_of_a_sample():
    sample_ends = {ticks(pulse[1]) for p in PIXELS
                   for name in (f"sample_signal{p}", f"sample_reset{p}") for pulse in SIGNALS[name]["pulses"]}
    select_edges = set().union(*(edges(f"select{p}") for p in PIXELS)) | edges("bias_on")
    assert not sample_ends & select_edges


@pytest.mark.parametrize("pixel", PIXELS)
def test_pixel_is_deselected_through_its_delta_reset(pixel):
    for start, end in SIGNALS[f"row_reset{pixel}"]["pulses"][1:]:
        for tick in range(ticks(start), ticks(end)):
            assert not high(f"select{pixel}", tick)
