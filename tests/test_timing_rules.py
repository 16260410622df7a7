"""Rules of the frame timing tables that came out of the design reviews."""

import pathlib
import tomllib

import pytest

BENCHES = pathlib.Path(__file__).resolve().parent.parent / "benches"
TABLES = {mode: tomllib.loads((BENCHES / name).read_text())
          for mode, name in (("three", "frame_timing.toml"), ("five", "frame_timing_five.toml"))}
PIXELS = (1, 2, 3, 4)

# Shortest resets that the recon benches have run at every corner: 400 ns for every reset
# of the three-check frame, and 200 ns for the five-check frame's conditional resets at
# checks 4 and 5 (recon_five).
SHORTEST_RESET_NS = {"three": 400, "five": 200}


def ticks(value):
    return round(value * 10)


def high(signals, name, tick):
    """Level of a signal during the clock period that starts at tick."""
    signal = signals[name]
    inside = any(ticks(start) <= tick < ticks(end) for start, end in signal["pulses"])
    return inside != bool(signal.get("idle", 0))


def edges(signals, name):
    return {ticks(time) for pulse in signals[name]["pulses"] for time in pulse}


modes = pytest.mark.parametrize("mode", sorted(TABLES))


@modes
def test_column_is_driven_while_samples_are_held(mode):
    signals = TABLES[mode]["signals"]
    first = min(ticks(signals[f"sample_signal{p}"]["pulses"][0][0]) for p in PIXELS)
    last = max(ticks(signals[f"sample_reset{p}"]["pulses"][-1][1]) for p in PIXELS)
    for tick in range(first, last):
        assert any(high(signals, f"select{p}", tick) for p in PIXELS), f"no row selected at {tick / 10} us"
        assert high(signals, "bias_on", tick)


@modes
def test_clear_and_read_never_overlap_and_leave_a_gap(mode):
    signals = TABLES[mode]["signals"]
    for tick in range(ticks(60.0), ticks(74.0)):
        reading = [p for p in PIXELS if high(signals, f"read{p}", tick)]
        assert len(reading) <= 1
        assert not (reading and high(signals, "clear", tick)), f"clear and read overlap at {tick / 10} us"
    for start, end in signals["clear"]["pulses"]:
        after = ticks(end)
        assert not any(high(signals, f"read{p}", after) for p in PIXELS), f"read follows clear at once at {end} us"


@modes
@pytest.mark.parametrize("enable", ["cond_reset"] + [f"row_reset{p}" for p in PIXELS])
def test_every_reset_lasts_long_enough_to_settle(mode, enable):
    shortest = 400 if enable.startswith("row_reset") else SHORTEST_RESET_NS[mode]
    for start, end in TABLES[mode]["signals"][enable]["pulses"]:
        assert ticks(end) - ticks(start) >= shortest // 100, \
            f"{enable} pulse from {start} to {end} us is under {shortest} ns"


@modes
def test_select_edges_never_meet_the_end_of_a_sample(mode):
    signals = TABLES[mode]["signals"]
    sample_ends = {ticks(pulse[1]) for p in PIXELS
                   for name in (f"sample_signal{p}", f"sample_reset{p}") for pulse in signals[name]["pulses"]}
    select_edges = set().union(*(edges(signals, f"select{p}") for p in PIXELS)) | edges(signals, "bias_on")
    assert not sample_ends & select_edges


@modes
@pytest.mark.parametrize("pixel", PIXELS)
def test_pixel_is_deselected_through_its_delta_reset(mode, pixel):
    signals = TABLES[mode]["signals"]
    for start, end in signals[f"row_reset{pixel}"]["pulses"][1:]:
        for tick in range(ticks(start), ticks(end)):
            assert not high(signals, f"select{pixel}", tick)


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
