import math
import pathlib

import pytest

from model import reconstruction
from model.parameters import load_parameters
from model.pixel import PixelModel
from model.reconstruction import load_timing, mode_timing

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
US = 1e-6

# tests/cases/model_params_linear.json: 25 fF at every level, no drift, no select kick,
# trim target 100 mV
CAPACITANCE = 25e-15
TRIP = 0.1

# t_int = ts(p) - tr(n) - dt(p) from benches/frame_timing_five.toml: ts = 64.0, 64.3, 64.6, 64.9 us,
# tr = 0.1, 33.0, 49.0, 57.0, 60.7, 62.9 us (cond_reset's falling edges) and dt = 0.4 us
FIVE_T_INT = {1: [63.5, 30.6, 14.6, 6.6, 2.9, 0.7],
              2: [63.8, 30.9, 14.9, 6.9, 3.2, 1.0],
              3: [64.1, 31.2, 15.2, 7.2, 3.5, 1.3],
              4: [64.4, 31.5, 15.5, 7.5, 3.8, 1.6]}
# from each check back to the release before it: t1 - tr(0), ..., t5 - tr(4)
FIVE_ELAPSED = [31.9, 15.0, 7.0, 3.2, 1.7]


def linear(timing):
    return PixelModel(load_parameters(CASES / "model_params_linear.json"), timing=timing)


@pytest.fixture
def five():
    return linear(mode_timing("five"))


@pytest.fixture
def three():
    return linear(mode_timing("three"))


def boundary(check):
    return TRIP * CAPACITANCE / (FIVE_ELAPSED[check - 1] * US)


def current_with(resets):
    """A current halfway (by ratio) between the boundaries around a reset count."""
    if resets == 0:
        return 0.5 * boundary(1)
    if resets == 5:
        return 1.2 * boundary(5)
    return math.sqrt(boundary(resets) * boundary(resets + 1))


def test_five_check_releases_from_the_table(five):
    assert five.timing.checks == (32.0, 48.0, 56.0, 60.2, 62.4)
    assert five.timing.reset_release == pytest.approx((0.1, 33.0, 49.0, 57.0, 60.7, 62.9))


@pytest.mark.parametrize("pixel", [1, 2, 3, 4])
@pytest.mark.parametrize("resets", range(6))
def test_five_check_integration_time(five, pixel, resets):
    current = current_with(resets)
    assert five.resets(current, pixel) == resets
    assert five.integration_us(current, pixel) == pytest.approx(FIVE_T_INT[pixel][resets], abs=1e-9)


def test_pixel_one_integrates_0p7_us_after_its_fifth_reset(five):
    reading = five.reading(current_with(5), 1)
    # signal sample 1.1 us after tr(5), reset sample 0.4 us after the delta release
    expected = 0.85 * 0.8 * current_with(5) * 0.7 * US / CAPACITANCE
    assert reading["resets"] == 5
    assert reading["mantissa"] == pytest.approx(expected, rel=1e-9)
    assert reading["scaled"] == pytest.approx(expected * 64.0 / 0.7, rel=1e-9)


@pytest.mark.parametrize("check", [4, 5])
def test_checks_four_and_five_trip_at_the_one_target(five, three, check):
    assert five.resets(0.99 * boundary(check), 1) == check - 1
    assert five.resets(1.01 * boundary(check), 1) == check
    assert five.boundary_current(check) == pytest.approx(boundary(check), rel=1e-9)
    # the three-check model reads the same current with three resets
    assert three.resets(1.01 * boundary(check), 1) == 3


def test_five_check_reconstruction_gives_back_the_current(five):
    fit = five.fit([(23.5e-12, 2), (2632e-12, 1)])
    for current, pixel in ((46.1e-12, 4), (348.4e-12, 1), (1341.3e-12, 3)):
        assert five.reconstructed(current, pixel, fit) == pytest.approx(current, rel=1e-9)


def test_five_check_extension_and_saturation(five):
    # pixel 4 samples 2.0 us after tr(5): 300 mV of 25 fF over 2.0 us, against 64.8 us
    limit = 0.300 * CAPACITANCE / (2.0 * US)
    assert five.largest_current(4, 5) == pytest.approx(limit, rel=1e-9)
    assert five.reading(0.99 * limit, 4)["resets"] == 5
    assert not five.reading(0.99 * limit, 4)["saturated"]
    assert five.reading(1.01 * limit, 4)["saturated"]
    assert five.extension_db(4) == pytest.approx(20 * math.log10(64.8 / 2.0), rel=1e-9)


def test_snr_dips_at_every_reset_of_the_mode(five, three):
    for model, checks in ((three, 3), (five, 5)):
        dips = [model.snr_db(0.999 * boundary(k), 4) - model.snr_db(1.001 * boundary(k), 4)
                for k in range(1, checks + 1)]
        assert all(dip > 1.0 for dip in dips)
        assert len(model.segments(4)) == checks + 1


# Ceiling: the trip-point drop that leaves 300 mV at the signal sample of a pixel reset
# at every earlier check. Without a select kick it is 300 mV (tk - tr(k-1)) / (ts(p) - tr(k-1)).

def test_three_check_ceiling_at_check_three_on_pixel_four(three):
    rule = three.threshold_rule()
    assert (rule["check"], rule["pixel"]) == (3, 4)
    assert rule["ceiling_v"] == pytest.approx(0.300 * 7.0 / 15.9, rel=1e-6)
    assert rule["margin_v"] == pytest.approx(0.300 * 7.0 / 15.9 - TRIP, rel=1e-6)


def test_five_check_ceiling_at_check_five_on_pixel_four(five):
    rule = five.threshold_rule()
    assert (rule["check"], rule["pixel"]) == (5, 4)
    # 121.43 mV, against 121.52 mV at check 4 and 132.08 mV at check 3
    assert rule["ceiling_v"] == pytest.approx(0.300 * 1.7 / 4.2, rel=1e-6)
    assert rule["ceiling_v"] == pytest.approx(five.ceiling_v())
    assert rule["margin_v"] == pytest.approx(0.300 * 1.7 / 4.2 - TRIP, rel=1e-6)


def test_end_drop_follows_the_mode(three, five):
    assert three.end_drop(TRIP, 4) == pytest.approx(TRIP * 15.9 / 7.0, rel=1e-6)
    assert five.end_drop(TRIP, 4) == pytest.approx(TRIP * 4.2 / 1.7, rel=1e-6)
    assert five.end_drop(TRIP, 4, check=3) == pytest.approx(three.end_drop(TRIP, 4), rel=1e-9)


def test_worst_check_and_pixel_picked_in_a_five_check_table():
    # check 5 at 62.6 us: 4.2 / 1.9 = 2.21 against 7.9 / 3.2 = 2.47 at check 4, and pixel 1 last
    model = linear(load_timing(CASES / "model_timing_five_worst_check_four.toml"))
    rule = model.threshold_rule()
    assert (rule["check"], rule["pixel"]) == (4, 1)
    assert rule["ceiling_v"] == pytest.approx(0.300 * 3.2 / 7.9, rel=1e-6)


def test_worst_check_and_pixel_picked_in_a_three_check_table():
    # check 3 at 56.6 us: 15.9 / 7.6 = 2.09 against 31.9 / 15.0 = 2.13 at check 2, and pixel 1 last
    model = linear(load_timing(CASES / "model_timing_three_worst_check_two.toml"))
    rule = model.threshold_rule()
    assert (rule["check"], rule["pixel"]) == (2, 1)
    assert rule["ceiling_v"] == pytest.approx(0.300 * 15.0 / 31.9, rel=1e-6)


def test_both_modes_use_the_trim_target(three, five):
    assert three.trip_drop_v == five.trip_drop_v == TRIP
    assert three.threshold_rule()["vt_target_v"] == five.threshold_rule()["vt_target_v"] == TRIP


def test_real_parameters_give_the_tighter_five_check_ceiling():
    parameters = load_parameters(ROOT / "model" / "params" / "tt.json")
    three = PixelModel(parameters, timing=mode_timing("three")).threshold_rule()
    five = PixelModel(parameters, timing=mode_timing("five")).threshold_rule()
    assert (three["check"], five["check"]) == (3, 5)
    assert five["ceiling_v"] < three["ceiling_v"]
    assert five["margin_v"] > 0


# timing tables that cannot be read

def test_missing_timing_table_fails():
    with pytest.raises(FileNotFoundError, match="no timing table"):
        load_timing(CASES / "model_timing_five_absent.toml")


def test_garbled_timing_table_fails():
    with pytest.raises(ValueError, match="not a readable timing table"):
        load_timing(CASES / "model_timing_five_garbled.toml")


def test_five_check_table_without_a_fifth_reset_fails():
    with pytest.raises(ValueError, match="no cond_reset pulse after 62.4 us"):
        load_timing(CASES / "model_timing_five_four_resets.toml")


def test_missing_mode_table_falls_back_to_nothing(monkeypatch):
    monkeypatch.setitem(reconstruction.MODES, "five", CASES / "model_timing_five_absent.toml")
    with pytest.raises(FileNotFoundError, match="no timing table"):
        mode_timing("five")


def test_garbled_mode_table_falls_back_to_nothing(monkeypatch):
    monkeypatch.setitem(reconstruction.MODES, "five", CASES / "model_timing_five_garbled.toml")
    with pytest.raises(ValueError, match="not a readable timing table"):
        mode_timing("five")


def test_other_mode_table_is_refused(monkeypatch):
    monkeypatch.setitem(reconstruction.MODES, "five", reconstruction.TIMING_TABLE)
    with pytest.raises(ValueError, match="3 checks, the five-check mode has 5"):
        mode_timing("five")


# mode names

@pytest.mark.parametrize("name", ["seven", "Five", "", "5"])
def test_bad_mode_name_fails(name):
    with pytest.raises(ValueError, match="is not one of three, five"):
        mode_timing(name)
