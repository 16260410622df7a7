import pathlib

import pytest

from benches.cosim_lines import LineError, column_lines, line_figures, load_table, read_lines

CASES = pathlib.Path(__file__).resolve().parent / "cases"
TABLE = load_table()
OFFSET = 2e-6
VDD = 1.2


def ideal_rows(late_ns=1.5):
    """Every line of the table at its level, each first edge late_ns after the table."""
    return {name: (VDD * idle, OFFSET + first * 1e-6 + late_ns * 1e-9, VDD)
            for name, (idle, first) in column_lines(TABLE).items()}


def test_table_lines():
    lines = column_lines(TABLE)
    assert len(lines) == 29
    assert "valid" not in lines
    assert lines["sleep"] == (1, 31.7)
    assert lines["row_reset1"] == (0, -1.0)
    assert lines["write3"] == (0, 56.2)


def test_uniform_delay():
    figures, _, edges = line_figures(ideal_rows(), TABLE, OFFSET, VDD)
    assert figures["cosim_edge_ns"] == pytest.approx(1.5)
    assert figures["cosim_high_v"] == pytest.approx(VDD)
    assert figures["cosim_high_error_mv"] == pytest.approx(0, abs=1e-9)
    assert edges["sleep"] == pytest.approx(1.5)


@pytest.mark.parametrize("early, late", [(-4.0, 3.0), (-3.0, 4.0)])
def test_worst_edge_either_side(early, late):
    rows = ideal_rows()
    idle, edge, high = rows["strobe"]
    rows["strobe"] = (idle, edge + (early - 1.5) * 1e-9, high)
    idle, edge, high = rows["read4"]
    rows["read4"] = (idle, edge + (late - 1.5) * 1e-9, high)
    figures, notes, _ = line_figures(rows, TABLE, OFFSET, VDD)
    assert figures["cosim_edge_ns"] == pytest.approx(max(-early, late))
    assert notes["worst_edge"] == ("strobe" if -early > late else "read4")


def test_swapped_writes_show_as_edges():
    rows = ideal_rows()
    rows["write1"], rows["write3"] = rows["write3"], rows["write1"]
    figures, notes, _ = line_figures(rows, TABLE, OFFSET, VDD)
    assert figures["cosim_edge_ns"] == pytest.approx(24e3, rel=1e-3)


def test_high_levels():
    rows = ideal_rows()
    rows["sleep"] = (VDD, rows["sleep"][1], 1.0)
    rows["select2"] = (0.0, rows["select2"][1], VDD + 0.003)
    figures, notes, _ = line_figures(rows, TABLE, OFFSET, VDD)
    assert figures["cosim_high_v"] == pytest.approx(1.0)
    assert figures["cosim_high_error_mv"] == pytest.approx(200)
    assert notes["lowest_high"] == "sleep"
    rows["sleep"] = (VDD, rows["sleep"][1], VDD - 0.001)
    figures, notes, _ = line_figures(rows, TABLE, OFFSET, VDD)
    assert figures["cosim_high_error_mv"] == pytest.approx(3)
    assert notes["worst_high"] == "select2"


def test_inverted_line_fails():
    rows = ideal_rows()
    rows["sleep"] = (0.0, rows["sleep"][1], VDD)
    with pytest.raises(LineError, match="sleep idles"):
        line_figures(rows, TABLE, OFFSET, VDD)


def test_missing_or_unknown_line_fails():
    rows = ideal_rows()
    del rows["clear"]
    with pytest.raises(LineError, match="no result for clear"):
        line_figures(rows, TABLE, OFFSET, VDD)
    rows = ideal_rows()
    rows["valid"] = (0.0, 70e-6, VDD)
    with pytest.raises(LineError, match="valid"):
        line_figures(rows, TABLE, OFFSET, VDD)


def test_line_without_edge_or_level_fails():
    rows = ideal_rows()
    rows["update"] = (0.0, -1.0, -1.0)
    with pytest.raises(LineError, match="update has no edge"):
        line_figures(rows, TABLE, OFFSET, VDD)
    rows = ideal_rows()
    rows["update"] = (0.0, rows["update"][1], -1.0)
    with pytest.raises(LineError, match="update has no high level"):
        line_figures(rows, TABLE, OFFSET, VDD)


def test_run_file():
    # the deck's table from a co-simulated recon run at tt without mismatch
    rows = read_lines(CASES / "cosim_lines_run.txt")
    figures, _, _ = line_figures(rows, TABLE, OFFSET, VDD)
    assert len(rows) == 29
    assert figures["cosim_edge_ns"] == pytest.approx(0.5, abs=0.01)
    assert figures["cosim_high_v"] == pytest.approx(VDD, abs=1e-4)
    assert 0 < figures["cosim_high_error_mv"] < 0.1


@pytest.mark.parametrize("name, message", [
    ("cosim_lines_garbled.txt", "cannot read"),
    ("cosim_lines_twice.txt", "listed twice"),
    ("cosim_lines_no_header.txt", "no header"),
])
def test_bad_files_fail(name, message):
    with pytest.raises(LineError, match=message):
        read_lines(CASES / name)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        read_lines(tmp_path / "cosim_lines.txt")
