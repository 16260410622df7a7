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


@pytest.mark.parametrize("output", sorted(frame_timing.GENERATED), ids=lambda path: path.name)
def test_every_committed_file_is_current(output):
    tables = frame_timing.GENERATED[output]
    text = frame_timing.render([frame_timing.load(table) for table in tables],
                               names=[frame_timing.relative(table) for table in tables])
    assert output.read_text() == text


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
    "timing_unknown_signal.toml": "unknown signal write6",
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


def test_all_writes_every_generated_file(tmp_path):
    subprocess.run([sys.executable, str(SCRIPT), "--all", str(tmp_path)], check=True)
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted(
        output.name for output in frame_timing.GENERATED)
    for output in frame_timing.GENERATED:
        assert (tmp_path / output.name).read_text() == output.read_text(), output.name


def test_known_edges_five_checks():
    text = frame_timing.render(frame_timing.load(frame_timing.TABLE_FIVE))
    nets = sources(text)
    for frame in (0, 1):
        base = 2000 + frame * 76000
        assert rising(nets["strobe"], base + 60200) and falling(nets["strobe"], base + 60500)
        assert rising(nets["write4"], base + 60400) and falling(nets["write4"], base + 60500)
        assert rising(nets["write5"], base + 62600)
        assert falling(nets["cond_reset"], base + 62900)
        assert level(nets["strobe"], base + 57500) == 0
        assert rising(nets["bias_on"], base + 63000)
    assert "frame2_check5=140400n" in text
    assert "clearing" not in text


def test_one_table_a_frame():
    five = frame_timing.load(frame_timing.TABLE_FIVE)
    three = frame_timing.load(frame_timing.TABLE)
    text = frame_timing.render([five, three], frames=3)
    nets = sources(text)

    # frame 1 five checks
    assert rising(nets["write4"], 2000 + 60400)
    assert rising(nets["write5"], 2000 + 62600)
    assert level(nets["strobe"], 2000 + 57500) == 0

    # frames 2 and 3 repeat the last table, three checks with the clearing cycle
    for base in (78000, 154000):
        assert rising(nets["write4"], base + 57600) and rising(nets["write5"], base + 57600)
        assert rising(nets["strobe"], base + 57400)
        assert level(nets["strobe"], base + 60300) == 0
        assert falling(nets["cond_reset"], base + 57000)
        assert level(nets["cond_reset"], base + 62800) == 0
    assert "frame1_check5=64400n" in text and "frame2_check5" not in text
    assert "frame2_clearing=135400n" in text and "frame3_clearing=211400n" in text
    assert "frame1_clearing" not in text


FRAME_CASES = {
    "reference_no_valid.toml": "valid is in some of the frames' tables and not in others",
    "frames_idle_high.toml": "clear idles at different levels in the frames' tables",
}


@pytest.mark.parametrize("case", sorted(FRAME_CASES))
@pytest.mark.parametrize("first", [True, False], ids=["case_first", "case_second"])
def test_frames_that_disagree_are_rejected(case, first):
    tables = [frame_timing.load(CASES / case), frame_timing.load(frame_timing.TABLE)]
    if not first:
        tables.reverse()
    with pytest.raises(frame_timing.TimingError, match=FRAME_CASES[case]):
        frame_timing.render(tables)


def test_no_tables_are_rejected():
    with pytest.raises(frame_timing.TimingError, match="no timing table given"):
        frame_timing.render([])
