import dataclasses
import pathlib
import sys

import numpy as np
import pytest

from model.parameters import load_parameters
from model.pixel import PixelModel
from model.reconstruction import mode_timing

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model_records  # noqa: E402

CASES = ROOT / "tests" / "cases"


def linear_model(mode="three", **changes):
    parameters = dataclasses.replace(load_parameters(CASES / "model_params_linear.json"), **changes)
    return PixelModel(parameters, timing=mode_timing(mode))


def test_trim_resolution_from_the_trim_deck():
    # 40 to 232 mV in six steps
    assert model_records.trim_resolution() == pytest.approx(0.192 / 64)


def test_trim_without_spread_puts_pixel_4_at_its_end_drop():
    model = linear_model(offset_sigma_v=0.0)
    worst = model_records.trim_draws(model, draws=50)
    # 100 mV at check 3 ends at 100 mV 15.9 / 7.0 on pixel 4, less the trim's reading error
    end = 0.1 * 15.9 / 7.0
    assert worst["untrimmed"] == pytest.approx(np.full(50, end))
    resolution = model_records.trim_resolution()
    assert np.all(np.abs(worst["trimmed"] - end) <= 0.5 * resolution * 15.9 / 7.0 + 1e-12)


def test_trim_keeps_wide_spread_within_full_scale():
    model = linear_model(offset_sigma_v=0.030)
    worst = model_records.trim_draws(model, draws=400)
    # untrimmed, pixel 4 about one sigma high already passes its 132 mV ceiling
    assert np.mean(worst["untrimmed"] > 0.300) > 0.2
    assert np.mean(worst["trimmed"] > 0.300) == 0.0


def test_trim_draws_repeat_with_their_seed():
    model = linear_model(offset_sigma_v=0.009)
    first, second = model_records.trim_draws(model, draws=20), model_records.trim_draws(model, draws=20)
    assert np.array_equal(first["trimmed"], second["trimmed"])


def test_trim_without_a_spread_fails():
    model = linear_model(offset_sigma_v=None)
    with pytest.raises(model_records.RecordError):
        model_records.trim_draws(model, draws=10)


def test_reconstruction_sweep_of_a_linear_pixel_is_exact():
    currents, errors, resets, limit = model_records.reconstruction_sweep(linear_model())
    assert len(currents) >= 50
    assert currents[0] == pytest.approx(9.4e-12)
    assert limit == pytest.approx(0.300 * 25e-15 / 7.9e-6)
    assert np.max(np.abs(errors)) < 1e-9
    assert list(np.unique(resets)) == [0, 1, 2, 3]


def test_five_check_sweep_of_a_linear_pixel_is_exact():
    currents, errors, resets, limit = model_records.reconstruction_sweep(linear_model("five"))
    # pixel 4 samples 2.0 us after the fifth release
    assert limit == pytest.approx(0.300 * 25e-15 / 2.0e-6)
    assert np.max(np.abs(errors)) < 1e-9
    assert list(np.unique(resets)) == [0, 1, 2, 3, 4, 5]


def test_fit_points_of_each_mode_from_its_recon_deck():
    assert model_records.fit_points_fs("three") == (0.25, 7.0)
    assert model_records.fit_points_fs("five") == (0.25, 28.0)


def test_snr_dips_one_a_check():
    assert len(model_records.snr_dips(linear_model("three"))) == 3
    dips = model_records.snr_dips(linear_model("five"))
    assert len(dips) == 5 and min(dips) > 1.0


def test_five_check_trim_ends_at_check_five():
    model = linear_model("five", offset_sigma_v=0.0)
    worst = model_records.trim_draws(model, draws=50)
    # 100 mV at check 5 ends at 100 mV 4.2 / 1.7 on pixel 4
    assert worst["untrimmed"] == pytest.approx(np.full(50, 0.1 * 4.2 / 1.7))


def test_mode_of_a_model():
    assert model_records.mode_of(linear_model("three")) == "three"
    assert model_records.mode_of(linear_model("five")) == "five"
