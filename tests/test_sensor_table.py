import math
import pathlib
import shutil
import sys

import pytest
from scipy import constants

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import sensor_table  # noqa: E402
from model.pixel import PixelModel  # noqa: E402
from model.reconstruction import TIMING_TABLE, load_timing  # noqa: E402

DARK = {27: -64e-15, 85: -192e-15}


def figures():
    parameters = sensor_table.parameters_at(CASES / "sensor_params.json")
    return sensor_table.sensor_figures(parameters, 0.8e-3, DARK)


def test_unit_arithmetic_on_a_linear_node():
    found = figures()
    assert found["capacitance_f"] == pytest.approx(25e-15)
    assert found["gain_v"] == pytest.approx(6.4087e-6, rel=1e-4)
    assert found["full_well_e"] == pytest.approx(25e-15 * 0.3 / constants.e, rel=1e-9)
    assert found["noise_e"] == pytest.approx(124.83, rel=1e-4)
    assert found["smallest_a"] == pytest.approx(0.8e-3 * 25e-15 / 64e-6)
    assert found["node_full_scale_a"] == pytest.approx(117.1875e-12)
    assert found["dark_shot_e"] == pytest.approx((64e-15 * 64e-6 / constants.e) ** 0.5)


def test_dynamic_range_takes_the_pixel_that_saturates_first():
    found = figures()
    mode = found["modes"]["three checks"]
    model = PixelModel(sensor_table.parameters_at(CASES / "sensor_params.json"), timing=load_timing(TIMING_TABLE))
    largest = {pixel: model.largest_current(pixel, 3) for pixel in range(1, 5)}
    assert mode["largest_pixel"] == min(largest, key=largest.get)
    assert mode["largest_a"] == pytest.approx(min(largest.values()))
    assert mode["dynamic_range_db"] == pytest.approx(20 * math.log10(mode["largest_a"] / found["smallest_a"]))
    assert found["modes"]["five checks"]["checks"] == 5


def test_values_read_at_tt_only():
    assert sensor_table.read_noise_v(CASES / "sensor_noise_values.csv") == pytest.approx(0.8e-3)
    assert sensor_table.dark_currents_a(CASES / "sensor_dark_values.csv") == pytest.approx(DARK)


@pytest.mark.parametrize("call, case", [
    (sensor_table.read_noise_v, "sensor_noise_values_no_tt.csv"),
    (sensor_table.read_noise_v, "sensor_noise_values_volts.csv"),
    (sensor_table.read_noise_v, "datasheet_values_garbled.csv"),
    (sensor_table.dark_currents_a, "sensor_dark_values_no_85.csv"),
    (sensor_table.dark_currents_a, "sensor_noise_values.csv"),
])
def test_missing_or_wrong_values_fail(call, case):
    with pytest.raises(sensor_table.SensorTableError):
        call(CASES / case)


def test_missing_values_file_fails():
    with pytest.raises(OSError):
        sensor_table.read_noise_v(CASES / "no_such_values.csv")


@pytest.mark.parametrize("case", ["no_such_params.json", "sensor_params_slow.json", "model_params_garbled.json"])
def test_bad_parameter_file_fails(case):
    with pytest.raises(sensor_table.SensorTableError):
        sensor_table.parameters_at(CASES / case)


def run(monkeypatch, datasheet, params="sensor_params.json", noise="sensor_noise_values.csv"):
    monkeypatch.setattr(sys, "argv", ["sensor_table.py", "--params", str(CASES / params),
                                      "--noise", str(CASES / noise), "--noise-run", "a test run",
                                      "--dark", str(CASES / "sensor_dark_values.csv"), "--dark-run", "another test run",
                                      "--datasheet", str(datasheet)])
    return sensor_table.main()


def page_copy(tmp_path, page):
    datasheet = tmp_path / "datasheet.md"
    shutil.copy(CASES / page, datasheet)
    return datasheet


def test_table_goes_between_the_markers(monkeypatch, tmp_path):
    datasheet = page_copy(tmp_path, "sensor_page.md")
    assert run(monkeypatch, datasheet) == 0
    text = datasheet.read_text()
    assert "old table" not in text
    assert text.startswith("# a datasheet\n\nText before the table.\n\n" + sensor_table.BEGIN)
    assert text.endswith(sensor_table.END + "\n\nText after the table.\n")
    assert "| conversion gain | 6.41 uV/e- | model, q / C |" in text
    assert "| dark current at 85 C | -192 fA (-1,200,000 e-/s) | dark |" in text
    assert "| noise | the noise bench, read_noise at tt, a test run |" in text
    assert "117.2 pA" in text


def test_a_second_run_gives_the_same_page(monkeypatch, tmp_path):
    datasheet = page_copy(tmp_path, "sensor_page.md")
    assert run(monkeypatch, datasheet) == 0
    first = datasheet.read_text()
    assert run(monkeypatch, datasheet) == 0
    assert datasheet.read_text() == first


@pytest.mark.parametrize("page, params, noise", [
    ("sensor_page_no_markers.md", "sensor_params.json", "sensor_noise_values.csv"),
    ("sensor_page.md", "sensor_params_no_run.json", "sensor_noise_values.csv"),
    ("sensor_page.md", "sensor_params.json", "sensor_noise_values_no_tt.csv"),
])
def test_bad_input_leaves_the_page_and_fails(monkeypatch, tmp_path, capsys, page, params, noise):
    datasheet = page_copy(tmp_path, page)
    assert run(monkeypatch, datasheet, params, noise) == 1
    assert capsys.readouterr().err.startswith("sensor_table: ")
    assert datasheet.read_text() == (CASES / page).read_text()
