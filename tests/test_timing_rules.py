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


# Five-check mode: the largest unsaturated current integrates from tr(5) to ts(4), so the
# 29 dB row needs tr(5) at 62.6 us or later, and the fifth reset must end before bias_on.
CASES = pathlib.Path(__file__).resolve().parent / "cases"
FIVE_TABLE = pathlib.Path(__file__).resolve().parent.parent / "benches" / "frame_timing_five.toml"
EARLIEST_FIFTH_RELEASE = 62.6


def fifth_release_fault(table):
    """Why the table's fifth release misses its window, or None."""
    resets = table["signals"]["cond_reset"]["pulses"]
    if len(resets) != 5:
        return f"{len(resets)} conditional resets, not 5"
    release = ticks(resets[-1][1])
    bias = ticks(table["signals"]["bias_on"]["pulses"][0][0])
    if release < ticks(EARLIEST_FIFTH_RELEASE):
        return f"tr(5) at {release / 10} us is before {EARLIEST_FIFTH_RELEASE} us"
    if release >= bias:
        return f"tr(5) at {release / 10} us is not before bias_on rises at {bias / 10} us"
    return None


def test_fifth_release_of_the_five_check_table():
    assert fifth_release_fault(tomllib.loads(FIVE_TABLE.read_text())) is None


@pytest.mark.parametrize("case, fault", [
    ("five_release_early.toml", "tr(5) at 62.5 us is before 62.6 us"),
    ("five_release_earliest.toml", None),
    ("five_release_at_bias.toml", "tr(5) at 63.0 us is not before bias_on rises at 63.0 us"),
    ("frames_idle_high.toml", "3 conditional resets, not 5"),
])
def test_fifth_release_known_answers(case, fault):
    assert fifth_release_fault(tomllib.loads((CASES / case).read_text())) == fault
