import pytest

from benches.step_count import StepError, count, frame_parts, main, read_frame_checks, read_times
from model.reconstruction import TIMING_TABLE, TIMING_TABLE_FIVE


def write_run(folder, times, checks=(3, 3)):
    folder.mkdir(exist_ok=True)
    (folder / "recon_steps.txt").write_text("".join(f" {t:.10e}  1.2 \n" for t in times))
    (folder / "recon_values.txt").write_text(f"frame_checks 1 {checks[0]}\nframe_checks 2 {checks[1]}\n")


def test_three_check_parts():
    parts, readout_end = frame_parts(TIMING_TABLE)
    names = [name for name, _, _ in parts]
    assert names[:2] == ["frame reset", "exposure to check 1"]
    assert parts[1][1:] == (0.1, 31.7)
    # three checks and the clearing cycle
    assert names.count("check cycles") == 4
    assert parts[-1] == ("readout", 63.0, 72.5)
    assert readout_end == 72.5


def test_five_check_parts_end_before_readout():
    parts, _ = frame_parts(TIMING_TABLE_FIVE)
    checks = [(start, end) for name, start, end in parts if name == "check cycles"]
    readout = [start for name, start, _ in parts if name == "readout"]
    assert checks[-1][1] <= readout[0]


def test_points_land_in_their_parts():
    # one point every 50 ns in the first frame's exposure, one every 1 ns in check 1
    times = [0.0, 0.5e-6, 1.5e-6, 2.15e-6]
    times += [2.15e-6 + 50e-9 * k for k in range(1, 11)]
    times += [33.7e-6 + 1e-9 * k for k in range(1, 6)]
    rows = count(times, (2e-6, 78e-6), (3, 3), 152e-6, 50e-9)
    assert rows["before frame 1"]["points"] == 1
    assert rows["frame 1 frame reset"]["points"] == 1
    assert rows["frame 1 exposure to check 1"]["points"] == 11
    assert rows["frame 1 exposure to check 1"]["at_limit"] == 11
    assert rows["frame 1 check cycles"]["points"] == 5
    # the first point of check 1 ends a long step from the exposure
    assert rows["frame 1 check cycles"]["at_limit"] == 1
    assert rows["frame 1 check cycles"]["length"] == pytest.approx(4.6e-6)


def test_main_prints_a_table(tmp_path, capsys):
    write_run(tmp_path, [0.0, 1e-6, 2e-6, 3e-6])
    assert main([str(tmp_path)]) == 0
    assert "| whole run | 3.0 | 3 |" in capsys.readouterr().out


def test_times_must_rise(tmp_path):
    write_run(tmp_path, [0.0, 2e-6, 1e-6])
    with pytest.raises(StepError):
        read_times(tmp_path / "recon_steps.txt")


def test_header_line_is_skipped(tmp_path):
    (tmp_path / "steps.txt").write_text("time v(vdd)\n 0 1.2\n 1e-9 1.2\n")
    assert read_times(tmp_path / "steps.txt") == [0.0, 1e-9]


def test_unknown_mode_fails(tmp_path):
    write_run(tmp_path, [0.0, 1e-6], checks=(3, 4))
    with pytest.raises(StepError):
        read_frame_checks(tmp_path / "recon_values.txt")
    assert main([str(tmp_path)]) == 1
