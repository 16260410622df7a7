import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import datasheet_figures as figures  # noqa: E402


def table():
    rows = figures.load_rows(CASES / "datasheet_config.toml")
    values = figures.read_values(CASES / "datasheet_values.csv")
    pending = figures.load_pending(CASES / "datasheet_pending.txt")
    return figures.figure_lines(rows, values, pending, "datasheet_config")


def line_of(lines, start):
    found = [line for line in lines if line.startswith(start)]
    assert len(found) == 1, found
    return found[0]


def test_worst_sample_of_a_max_row():
    line = line_of(table(), "| reconstruction_corners | 5 % at most | tt, seeds 1 to 2 |")
    assert "| 1.4 % |" in line and line.endswith("| met |")


def test_worst_of_a_min_row_is_its_least():
    lines = table()
    assert "| 485 mV |" in line_of(lines, "| swing | 300 mV at least | slow |")
    assert "| 551 mV |" in line_of(lines, "| swing | 300 mV at least | fast |")


def test_conditions_and_a_miss():
    line = line_of(table(), "| swing_fast_low_supply | 300 mV at least | fast, vdd=1.08 |")
    assert line.endswith("| missed |")


def test_pending_row_without_figure():
    line = line_of(table(), "| model_agreement |")
    assert "pending: the model is not run here" in line


def test_corner_order():
    corners = [line.split(" | ")[2] for line in table() if line.startswith("| swing |")]
    assert corners == ["slow", "fast"]


def test_garbled_value_fails():
    with pytest.raises(figures.FigureError):
        figures.read_values(CASES / "datasheet_values_garbled.csv")


def test_missing_values_file_fails():
    with pytest.raises(OSError):
        figures.read_values(CASES / "no_such_values.csv")


def test_section_is_replaced_once():
    text = (CASES / "datasheet_page.md").read_text()
    page = figures.replace_section(text, ["| a |"], "a test run")
    assert page.count("| a |") == 1 and "Figures of a test run." in page
    assert page.endswith("Text after the table.\n")
    again = figures.replace_section(page, ["| b |"], "another run")
    assert "| a |" not in again and "| b |" in again


def test_page_without_markers_fails():
    with pytest.raises(figures.FigureError):
        figures.replace_section("# Datasheet\n", ["| a |"], "a test run")


def test_statistic_row_keeps_its_words():
    line = line_of(table(), "| comparator_offset | 5 mV at most | tt, sigma of 30 samples |")
    assert "| 9.3 mV |" in line and line.endswith("| missed (stretch) |")


def test_view_of_an_analog_row():
    line = line_of(table(), "| swing | 300 mV at least | slow |")
    assert "| extracted pixel and readout |" in line
    line = line_of(table(), "| comparator_offset | 5 mV at most | tt, sigma of 30 samples |")
    assert "| extracted pixel |" in line


def test_bench_without_view_fails():
    with pytest.raises(figures.FigureError):
        figures.view({"name": "unknown", "figure": "unknown_bench.figure"}, "schematic")
