import importlib.util
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "flow" / "figures.py"
DESIGN = pathlib.Path("ihp-sg13g2") / "sequencer" / "base"

spec = importlib.util.spec_from_file_location("figures", SCRIPT)
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)


def run(work):
    result = subprocess.run([sys.executable, str(SCRIPT), str(work)], capture_output=True, text=True)
    return result.returncode, result.stdout, result.stderr


def printed(stdout, name):
    lines = [line for line in stdout.splitlines() if line.startswith(f"{name} = ")]
    assert len(lines) == 1, stdout
    return float(lines[0].split(" = ")[1])


def copy(tmp_path, case="flow_normal"):
    # The KLayout marker database is kept as drc_markers.xml and placed where the flow
    # writes it, so that no report database of a layout is committed.
    work = tmp_path / "work"
    shutil.copytree(CASES / case, work, ignore=shutil.ignore_patterns("drc_markers.xml"))
    shutil.copy(CASES / case / "drc_markers.xml", work / "reports" / DESIGN / "6_drc.lyrdb")
    return work


def test_clean_run(tmp_path):
    work = copy(tmp_path)
    slacks, routing, drc = figures.figures(work)
    assert slacks == {"slow": (3.4619, 0.53), "fast": (4.245, 0.102)}
    assert (routing, drc) == (0, 0)
    code, stdout, _ = run(work)
    assert code == 0
    # the worst is a hold slack at fast here
    assert printed(stdout, "worst_slack_ns") == pytest.approx(0.102)
    assert printed(stdout, "violations") == 0


def test_run_with_violations(tmp_path):
    code, stdout, _ = run(copy(tmp_path, "flow_violations"))
    assert code == 0
    # and a negative hold slack at slow here
    assert printed(stdout, "worst_slack_ns") == pytest.approx(-0.05)
    assert printed(stdout, "violations") == 5




@pytest.mark.parametrize("missing", [
    "slack_fast.log",
    f"reports/{DESIGN}/5_route_drc.rpt",
    f"reports/{DESIGN}/6_drc_count.rpt",
    f"reports/{DESIGN}/6_drc.lyrdb",
    f"logs/{DESIGN}/5_2_route.json",
])
def test_missing_report_fails(tmp_path, missing):
    work = copy(tmp_path)
    (work / missing).unlink()
    code, stdout, stderr = run(work)
    assert code != 0
    assert "violations =" not in stdout
    assert pathlib.Path(missing).name in stderr


def test_cut_short_slack_log_fails(tmp_path):
    work = copy(tmp_path)
    shutil.copy(CASES / "flow_garbled" / "slack_slow.log", work / "slack_slow.log")
    code, stdout, stderr = run(work)
    assert code != 0 and "hold_slack_ns" in stderr
    assert "worst_slack_ns" not in stdout


def test_swapped_corner_logs_fail(tmp_path):
    work = copy(tmp_path)
    (work / "slack_slow.log").rename(work / "slack_swap.log")
    (work / "slack_fast.log").rename(work / "slack_slow.log")
    (work / "slack_swap.log").rename(work / "slack_fast.log")
    with pytest.raises(figures.FlowError, match="slow corner"):
        figures.figures(work)


def test_route_report_and_metrics_must_agree(tmp_path):
    work = copy(tmp_path, "flow_violations")
    shutil.copy(CASES / "flow_normal" / "logs" / DESIGN / "5_2_route.json",
                work / "logs" / DESIGN / "5_2_route.json")
    with pytest.raises(figures.FlowError, match="lists 2 violations"):
        figures.figures(work)


def test_drc_count_must_match_markers(tmp_path):
    work = copy(tmp_path, "flow_violations")
    (work / "reports" / DESIGN / "6_drc_count.rpt").write_text("0\n")
    with pytest.raises(figures.FlowError, match="holds 3 markers"):
        figures.figures(work)
