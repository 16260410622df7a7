import pathlib

import pytest

from benches.cosim_lines import LineError, column_lines, line_figures, load_table, mode_table, read_lines

CASES = pathlib.Path(__file__).resolve().parent / "cases"
TABLE = load_table()
TABLE_FIVE = mode_table(1)
OFFSET = 2e-6
VDD = 1.2


def ideal_rows(late_ns=1.5, table=TABLE):
    """Every line of the table at its level, each first edge late_ns after the table."""
    return {name: (VDD * idle, OFFSET + first * 1e-6 + late_ns * 1e-9, VDD)
            for name, (idle, first) in column_lines(table).items()}


def test_table_lines():
    lines = column_lines(TABLE)
    assert len(lines) == 31
    assert "valid" not in lines
    assert lines["sleep"] == (1, 31.7)
    assert lines["row_reset1"] == (0, -1.0)
    assert lines["write3"] == (0, 56.2)
    assert lines["write4"] == lines["write5"] == (0, 57.6)


def test_mode_tables():
    assert mode_table(0) == TABLE
    lines = column_lines(TABLE_FIVE)
    assert len(lines) == 31
    assert lines["write4"] == (0, 60.4)
    assert lines["write5"] == (0, 62.6)
    assert lines["sleep"] == (1, 31.7)


@pytest.mark.parametrize("checks5", [2, -1, True, "1", None])
def test_unknown_mode_fails(checks5):
    with pytest.raises(LineError, match="checks5 must be 0 or 1"):
        mode_table(checks5)


@pytest.mark.parametrize("run, table, worst, error_ns", [
    (TABLE_FIVE, TABLE, "write5", 5000),
    (TABLE, TABLE_FIVE, "write5", -5000),
])
def test_run_of_the_other_mode_shows_as_edges(run, table, worst, error_ns):
    figures, notes, edges = line_figures(ideal_rows(0, run), table, OFFSET, VDD)
    assert notes["worst_edge"] == worst
    assert edges[worst] == pytest.approx(error_ns)
    assert figures["cosim_edge_ns"] == pytest.approx(abs(error_ns))
    assert edges["write4"] == pytest.approx(error_ns * 2800 / 5000)


def test_uniform_delay():
    figures, _, edges = line_figures(ideal_rows(), TABLE, OFFSET, VDD)
    assert figures["cosim_edge_ns"] == pytest.approx(1.5)
    assert figures["cosim_high_v"] == pytest.approx(VDD)
    assert figures["cosim_high_error_mv"] == pytest.approx(0, abs=1e-9)
    assert edges["sleep"] == pytest.approx(1.5)


@pytest.mark.parametrize("table", [TABLE, TABLE_FIVE], ids=["three", "five"])
@pytest.mark.parametrize("early, late", [(-4.0, 3.0), (-3.0, 4.0)])
def test_worst_edge_either_side(early, late, table):
    rows = ideal_rows(table=table)
    idle, edge, high = rows["strobe"]
    rows["strobe"] = (idle, edge + (early - 1.5) * 1e-9, high)
    idle, edge, high = rows["write5"]
    rows["write5"] = (idle, edge + (late - 1.5) * 1e-9, high)
    figures, notes, _ = line_figures(rows, table, OFFSET, VDD)
    assert figures["cosim_edge_ns"] == pytest.approx(max(-early, late))
    assert notes["worst_edge"] == ("strobe" if -early > late else "write5")


def test_swapped_writes_show_as_edges():
    rows = ideal_rows()
    rows["write1"], rows["write3"] = rows["write3"], rows["write1"]
    figures, notes, _ = line_figures(rows, TABLE, OFFSET, VDD)
    assert figures["cosim_edge_ns"] == pytest.approx(24e3, rel=1e-3)


def test_swapped_fourth_and_fifth_writes():
    # The clearing cycle writes both bits at once, so a swap cannot show in the
    # three-check mode, and shows as the 2.2 us between checks 4 and 5 in the other.
    rows = ideal_rows()
    rows["write4"], rows["write5"] = rows["write5"], rows["write4"]
    figures, _, _ = line_figures(rows, TABLE, OFFSET, VDD)
    assert figures["cosim_edge_ns"] == pytest.approx(1.5)
    rows = ideal_rows(table=TABLE_FIVE)
    rows["write4"], rows["write5"] = rows["write5"], rows["write4"]
    figures, notes, edges = line_figures(rows, TABLE_FIVE, OFFSET, VDD)
    assert figures["cosim_edge_ns"] == pytest.approx(2201.5)
    assert edges["write4"] == pytest.approx(2201.5) and edges["write5"] == pytest.approx(-2198.5)
    assert notes["worst_edge"] == "write4"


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


def test_run_file_without_the_fifth_bits_fails():
    # the deck's table from a co-simulated recon run at tt without mismatch, made before
    # the column had write4 and write5
    rows = read_lines(CASES / "cosim_lines_run.txt")
    assert len(rows) == 29
    with pytest.raises(LineError, match="no result for write4, write5"):
        line_figures(rows, TABLE, OFFSET, VDD)


def test_run_file_of_a_mode_change():
    # the deck's table from a co-simulated recon run at tt without mismatch, schematic pixel,
    # frame 1 with five checks and frame 2 with three
    rows = read_lines(CASES / "cosim_lines_run_mode_change.txt")
    assert len(rows) == 31
    figures, notes, edges = line_figures(rows, TABLE_FIVE, OFFSET, VDD)
    assert figures["cosim_edge_ns"] == pytest.approx(0.5, abs=0.01)
    assert edges["write4"] == pytest.approx(0.5, abs=0.01)
    assert edges["write5"] == pytest.approx(0.5, abs=0.01)
    assert figures["cosim_high_v"] == pytest.approx(VDD, abs=1e-4)
    assert 0 < figures["cosim_high_error_mv"] < 0.1

    # against the three-check table the first frame's writes are late
    figures, notes, edges = line_figures(rows, TABLE, OFFSET, VDD)
    assert notes["worst_edge"] == "write5"
    assert figures["cosim_edge_ns"] == pytest.approx(5000.5, abs=0.01)
    assert edges["write4"] == pytest.approx(2800.5, abs=0.01)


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
