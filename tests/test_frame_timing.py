import importlib.util
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "frame_timing.py"

spec = importlib.util.spec_from_file_location("frame_timing", SCRIPT)
frame_timing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(frame_timing)


def sources(text):
    """Map each control net to its PWL points as (ns, level)."""
    result = {}
    name = None
    for line in text.splitlines():
        if line.startswith("v") and "pwl(" in line:
            name = line.split()[0][1:]
            body = line.split("pwl(", 1)[1]
        elif line.startswith("+ ") and name:
            body = line[2:]
        else:
            name = None
            continue
        tokens = body.rstrip(")").split()
        for time, level in zip(tokens[::2], tokens[1::2]):
            ns = int(time[:-1]) * 1000 if time.endswith("u") else int(time.rstrip("n"))
            result.setdefault(name, []).append((ns, 1 if level == "{vdd}" else 0))
    return result


def level(points, ns):
    """Level of a PWL net at a time that is not inside an edge."""
    value = points[0][1]
    for time, point_level in points:
        if time > ns:
            break
        value = point_level
    return value


def rising(points, ns):
    return level(points, ns) == 0 and level(points, ns + 1) == 1


def falling(points, ns):
    return level(points, ns) == 1 and level(points, ns + 1) == 0


@pytest.fixture(scope="module")
def default_text():
    return frame_timing.render(frame_timing.load(frame_timing.TABLE))


def test_committed_file_is_current(default_text):
    assert frame_timing.OUTPUT.read_text() == default_text


def test_known_edges(default_text):
    nets = sources(default_text)
    assert set(nets) == set(frame_timing.SIGNALS)

    # frame 2, check 2
    assert rising(nets["strobe"], (2 + 76 + 48) * 1000)
    assert falling(nets["strobe"], (2 + 76 + 48) * 1000 + 400)
    assert level(nets["sleep"], (2 + 76 + 48) * 1000 - 200) == 0
    assert level(nets["sleep"], (2 + 76 + 48) * 1000 - 400) == 1
    assert rising(nets["write2"], (2 + 76 + 48) * 1000 + 200)

    # frame 1 reset release
    assert falling(nets["row_reset3"], 2100)
    assert level(nets["row_reset3"], 2000) == 1

    # select4 holds from its burst slot until select1 returns
    assert rising(nets["select4"], 2000 + 64700)
    assert falling(nets["select4"], 2000 + 65700)
    assert rising(nets["select1"], 2000 + 65700)
    assert level(nets["select1"], 2000 + 65400) == 0

    # output slot 3 of frame 2
    slot = 2000 + 76000 + 70500
    assert rising(nets["clear"], slot) and falling(nets["clear"], slot + 100)
    assert level(nets["read3"], slot + 150) == 0
    assert rising(nets["read3"], slot + 200) and falling(nets["read3"], slot + 1000)
    assert rising(nets["valid"], slot + 200)


def test_params(default_text):
    assert ".param frame_period=76u frame_offset=2u frame_count=2" in default_text
    assert "frame2_check2=126u" in default_text
    assert "frame1_ts4=66900n" in default_text
    assert "frame1_select_on1=65800n" in default_text
    assert "frame2_slot_end4=150500n" in default_text


def test_layout_options():
    text = frame_timing.render(frame_timing.load(frame_timing.TABLE), frames=3, spacing_us=80,
                               offset_us=5)
    nets = sources(text)
    assert rising(nets["strobe"], (5 + 160 + 32) * 1000)
    assert not rising(nets["strobe"], (5 + 152 + 32) * 1000)
    assert "frame3_check1=197u" in text


def test_pulse_widths_are_exact(default_text):
    for name, points in sources(default_text).items():
        times = [time for time, _ in points]
        assert times == sorted(times) and len(set(times)) == len(times), name


BAD_TABLES = {
    "timing_overlap.toml": "strobe pulse 2 starts at 32.3 us, before pulse 1 ends at 32.4 us",
    "timing_backwards.toml": "update pulse 2 runs backwards",
    "timing_out_of_order.toml": "cond_reset pulse 3 starts at 48.4 us",
    "timing_off_clock.toml": "write1 pulse 1: 32.35 us is not on the 100 ns clock",
    "timing_unknown_signal.toml": "unknown signal write4",
    "timing_selected_reset.toml": "select1 is high from 65.5 us to 66.5 us while row_reset1",
    "timing_long.toml": "frames overlap",
    "timing_garbled.toml": "is not valid TOML",
}


@pytest.mark.parametrize("case", sorted(BAD_TABLES))
def test_bad_table_is_rejected(case):
    with pytest.raises(frame_timing.TimingError, match=BAD_TABLES[case].replace(".", r"\.")):
        frame_timing.render(frame_timing.load(CASES / case))


def test_every_bad_table_is_listed():
    assert {path.name for path in CASES.glob("timing_*.toml")} == set(BAD_TABLES)


def test_short_spacing_and_offset_are_rejected():
    table = frame_timing.load(frame_timing.TABLE)
    with pytest.raises(frame_timing.TimingError, match="frames overlap"):
        frame_timing.render(table, spacing_us=73.5)
    with pytest.raises(frame_timing.TimingError, match="not on the 100 ns clock"):
        frame_timing.render(table, spacing_us=76.05)
    with pytest.raises(frame_timing.TimingError, match="at or before t = 0"):
        frame_timing.render(table, offset_us=1.0)


def test_missing_table():
    with pytest.raises(frame_timing.TimingError, match="no timing table"):
        frame_timing.load(CASES / "timing_absent.toml")


def test_command_line_fails_loudly(tmp_path):
    output = tmp_path / "timing.spice"
    result = subprocess.run(
        [sys.executable, str(SCRIPT), "--table", str(CASES / "timing_overlap.toml"),
         "--output", str(output)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "strobe pulse 2" in result.stderr
    assert not output.exists()

    result = subprocess.run(
        [sys.executable, str(SCRIPT), "--output", str(output)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert output.read_text() == frame_timing.OUTPUT.read_text()
