"""The drx decks' frame times against the timing table of their mode."""

import pathlib
import re
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
TABLES = {0: BENCHES / "frame_timing.toml", 1: BENCHES / "frame_timing_five.toml"}

# deck, checks5 of its frames, last exponent bit
DECKS = {
    "drx.sp": (0, "e3_checked"),
    "drx_five.sp": (1, "e5_checked"),
    "drx_bisection.sp": (0, "e3_checked"),
    "drx_five_bisection.sp": (1, "e5_checked"),
}
UNITS = {"u": 1.0, "n": 1e-3}


def deck_params(text):
    params = {}
    for line in text.splitlines():
        if line.lower().startswith(".param "):
            for name, value in re.findall(r"(\w+)=(\S+)", line):
                params[name] = value
    return params


def microseconds(value):
    match = re.fullmatch(r"([0-9.]+)([un])", value)
    assert match, f"{value} is not a plain time in us or ns"
    return float(match.group(1)) * UNITS[match.group(2)]


def table(checks5):
    return tomllib.loads(TABLES[checks5].read_text())


def test_deck_parser_known_answer():
    params = deck_params(".param a=57.0u b=80n\n* .param c=1u\n.PARAM d=2\n")
    assert params == {"a": "57.0u", "b": "80n", "d": "2"}
    assert microseconds("80n") == pytest.approx(0.08)
    with pytest.raises(AssertionError):
        microseconds("{frame1_start}")


@pytest.mark.parametrize("deck", sorted(DECKS))
def test_release_times_follow_the_table(deck):
    checks5, bit = DECKS[deck]
    text = (BENCHES / deck).read_text()
    params = deck_params(text)
    signals = table(checks5)["signals"]
    assert microseconds(params["frame_release"]) == pytest.approx(signals["row_reset4"]["pulses"][0][1])
    assert microseconds(params["last_release"]) == pytest.approx(signals["cond_reset"]["pulses"][-1][1])
    assert f"set last_bit = {bit}" in text
    assert bit == f"e{len(signals['cond_reset']['pulses'])}_checked"


@pytest.mark.parametrize("deck", ["drx.sp", "drx_five.sp"])
def test_cosimulated_decks_take_their_mode_and_signal_sample(deck):
    checks5, _ = DECKS[deck]
    params = deck_params((BENCHES / deck).read_text())
    assert (params["checks5_frame1"], params["checks5_frame2"]) == (str(checks5), str(checks5))
    assert microseconds(params["signal_sample"]) == pytest.approx(table(checks5)["marks"]["ts4"])


@pytest.mark.parametrize("deck, bisection", [("drx.sp", "drx_bisection.sp"),
                                              ("drx_five.sp", "drx_five_bisection.sp")])
def test_bisection_starts_from_the_same_bracket(deck, bisection):
    names = ("checked_low", "checked_high", "plain_low", "plain_high")
    first = deck_params((BENCHES / deck).read_text())
    second = deck_params((BENCHES / bisection).read_text())
    assert [first[name] for name in names] == [second[name] for name in names]
