import math
import pathlib

import pytest

from model.parameters import ParameterError, load_parameters, spice_param
from model.pixel import PixelModel
from model.reconstruction import load_timing

CASES = pathlib.Path(__file__).resolve().parent / "cases"

# tests/cases/model_params_linear.json: 25 fF at every level, held gain 0.85, read ratio 0.8,
# post-reset level 1.03 V, no drift, trip-point drop 100 mV, chain noise 0.3 mV
CAPACITANCE = 25e-15
CHAIN_GAIN = 0.85 * 0.8
US = 1e-6


@pytest.fixture
def model():
    return PixelModel(load_parameters(CASES / "model_params_linear.json"), timing=load_timing())


def boundary(check, trip=0.1):
    """Current whose drop reaches the trip point exactly at a check (frame timing table)."""
    elapsed = {1: 32.0 - 0.1, 2: 48.0 - 33.0, 3: 56.0 - 49.0}[check]
    return trip * CAPACITANCE / (elapsed * US)


def test_drop_is_charge_over_capacitance(model):
    assert model.drop(50e-12, 20 * US) == pytest.approx(50e-12 * 20e-6 / 25e-15)


def test_exponent_just_below_and_above_check_one(model):
    current = boundary(1)
    assert current == pytest.approx(78.37e-12, rel=1e-3)
    assert model.resets(0.99 * current, 1) == 0
    assert model.resets(1.01 * current, 1) == 1


def test_exponent_at_checks_two_and_three(model):
    # the check-2 boundary lies above the check-1 one, so a pixel there was reset at check 1
    assert model.resets(0.99 * boundary(2), 2) == 1
    assert model.resets(1.01 * boundary(2), 2) == 2
    assert model.resets(0.99 * boundary(3), 3) == 2
    assert model.resets(1.01 * boundary(3), 3) == 3


def test_exponent_is_a_thermometer(model):
    # bright enough for check 3 alone would still need checks 1 and 2 first
    currents = [boundary(k) * 1.01 for k in (1, 2, 3)]
    assert [model.resets(i, 4) for i in currents] == [1, 2, 3]


def test_integration_time_for_each_exponent(model):
    # pixel 1: ts = 64.0 us, releases 0.1, 33.0, 49.0, 57.0 us, dt = 0.4 us
    currents = [10e-12, 1.01 * boundary(1), 1.01 * boundary(2), 1.01 * boundary(3)]
    assert [model.integration_us(i, 1) for i in currents] == pytest.approx([63.5, 30.6, 14.6, 6.6])
    # pixel 4 samples 0.9 us later
    assert model.integration_us(10e-12, 4) == pytest.approx(64.4)


def test_mantissa_is_gain_times_charge_over_capacitance(model):
    current = 40e-12
    reading = model.reading(current, 2)
    assert reading["resets"] == 0
    # signal at ts(2) - tr(0) = 64.2 us, reset sample dt = 0.4 us after the delta release
    expected = CHAIN_GAIN * current * (64.2 - 0.4) * US / CAPACITANCE
    assert reading["mantissa"] == pytest.approx(expected, rel=1e-9)
    assert reading["drop"] == pytest.approx(current * 64.2e-6 / CAPACITANCE)


def test_reconstruction_gives_back_the_current(model):
    fit = model.fit([(20e-12, 1), (600e-12, 4)])
    for current, pixel in ((50e-12, 2), (150e-12, 3), (400e-12, 1)):
        assert model.reconstructed(current, pixel, fit) == pytest.approx(current, rel=1e-9)


def test_saturation_beyond_the_extension_limit(model):
    # 300 mV of 25 fF in the 7.9 us that pixel 4 integrates after its third reset
    limit = 0.300 * CAPACITANCE / (7.9 * US)
    assert model.largest_current(4, 3) == pytest.approx(limit, rel=1e-9)
    assert not model.reading(0.99 * limit, 4)["saturated"]
    assert model.reading(1.01 * limit, 4)["saturated"]
    # pixel 1 samples 0.9 us earlier, so the same current fits
    assert not model.reading(1.01 * limit, 1)["saturated"]


def test_threshold_ceiling_and_margin(model):
    # 300 mV (t3 - tr(2)) / (ts(4) - tr(2)) = 300 mV 7.0 / 15.9
    rule = model.threshold_rule()
    assert rule["ceiling_v"] == pytest.approx(0.300 * 7.0 / 15.9, rel=1e-4)
    assert rule["margin_v"] == pytest.approx(0.300 * 7.0 / 15.9 - 0.1, rel=1e-3)


def test_extension_by_timing(model):
    # pixel 4 with three resets integrates 7.9 us against 64.8 us without checks
    assert model.extension_db(4) == pytest.approx(20 * math.log10(64.8 / 7.9), rel=1e-6)


def test_snr_at_full_scale_by_hand(model):
    # 94 pA on pixel 1: 120 mV at check 1, 56 mV at check 2, so one reset and t_int = 30.6 us.
    # signal 94e-12 30.6e-6 / 1.602177e-19 = 17953 e; kT/C of 25 fF at 300.15 K is 0.40705 mV,
    # 63.52 e; 0.3 mV of chain noise is 46.81 e; two of each with the shot noise.
    noise = math.sqrt(17953.1 + 2 * 63.52 ** 2 + 2 * 46.81 ** 2)
    assert noise == pytest.approx(174.36, abs=0.05)
    assert model.snr_db(94e-12, 1) == pytest.approx(20 * math.log10(17953.1 / noise), abs=0.01)


def test_snr_dips_at_a_reset_boundary(model):
    current = boundary(1)
    below, above = model.snr_db(0.999 * current, 1), model.snr_db(1.001 * current, 1)
    # t_int falls from 63.5 to 30.6 us: 31063 e over sqrt(31063 + 12453) against
    # 14969 e over sqrt(14969 + 12453), with 12453 e2 of reset and chain noise
    dip = 20 * math.log10(31063 / math.sqrt(43516)) - 20 * math.log10(14969 / math.sqrt(27422))
    assert below - above == pytest.approx(dip, abs=0.05)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ParameterError, match="no parameter file"):
        load_parameters(tmp_path / "absent.json")


@pytest.mark.parametrize("name", ["model_params_truncated.json", "model_params_garbled.json",
                                  "model_params_rising_levels.json", "model_params_no_capacitance.json"])
def test_bad_parameter_file_fails(name):
    with pytest.raises(ParameterError):
        load_parameters(CASES / name)


def test_design_inputs_are_read_from_their_decks():
    assert spice_param(pathlib.Path("benches/trim.spice"), "vt_target") == pytest.approx(0.094)
    assert spice_param(pathlib.Path("benches/recon_column.spice"), "full_scale") == pytest.approx(94e-12)


def test_a_param_given_twice_fails(tmp_path):
    deck = tmp_path / "twice.sp"
    deck.write_text("title\n.param vt_target=0.1\n.param vt_target=0.2\n")
    with pytest.raises(ParameterError):
        spice_param(deck, "vt_target")
