import pathlib
import shutil

import pytest

from benches.recon_seeds import misses, read_corner, read_run, record, totals

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def test_normal_run():
    run = read_run(CASES / "recon_seeds_normal")
    assert run["error_pct"] == pytest.approx(0.8439)
    assert run["saturated"] == 2
    assert run["pixel_power_nw"] == pytest.approx(0.4767)
    assert run["analysis_s"] == pytest.approx(227.586)
    assert run["stop_us"] is None


def test_stop():
    run = read_run(CASES / "recon_seeds_stop")
    assert run["stop_us"] == pytest.approx(2.10407)
    assert run["message"].startswith("trouble with dparea-instance d.xdiode1")
    assert "error_pct" not in run


def test_failed_trim_counts_against_the_seed(tmp_path):
    run = read_run(CASES / "recon_seeds_trim_failed")
    assert run["failed"].startswith("trip search: pixel 0 decided 5 times above")
    assert run["stop_us"] is None and "error_pct" not in run
    folder = tmp_path / "tt" / "spec" / "recon"
    for seed, case in ((1, "recon_seeds_normal"), (2, "recon_seeds_trim_failed")):
        shutil.copytree(CASES / case, folder / f"tt_sample_{seed}")
    assert totals(read_corner(tmp_path / "tt", "tt")) == (1, 1, 28)


@pytest.mark.parametrize("case, error", [
    ("recon_seeds_garbled", ValueError),
    ("recon_seeds_short_post", ValueError),
    ("recon_seeds_no_post", FileNotFoundError),
    ("no_such_folder", FileNotFoundError),
])
def test_bad_input_fails(case, error):
    with pytest.raises(error):
        read_run(CASES / case)


def make_corner(root, corner, samples):
    for seed, case in samples.items():
        shutil.copytree(CASES / case, root / corner / "spec" / "recon" / f"{corner}_sample_{seed}")


def test_record_counts_each_seed_once(tmp_path):
    make_corner(tmp_path, "tt", {1: "recon_seeds_stop", 2: "recon_seeds_normal", 12: "recon_seeds_normal"})
    make_corner(tmp_path, "slow", {3: "recon_seeds_normal"})
    text, runs = record(tmp_path, "schematic", "2026-01-01")
    assert sorted(runs["tt"]) == [1, 2, 12]
    assert totals(runs["tt"]) == (2, 1, 27)
    assert totals(runs["slow"]) == (1, 0, 29)
    assert totals(runs["fast"]) == (0, 0, 30)
    assert "| tt | 2 | 1 | 27 |" in text
    assert "| 1 | | | | | 2.1041 us, trouble with" in text
    assert "| 12 | 0.844 | 2 | 0.477 | 228 | |" in text
    assert "pixel as its schematic" in text


def test_garbled_seed_is_listed_as_a_miss(tmp_path):
    make_corner(tmp_path, "tt", {1: "recon_seeds_normal", 2: "recon_seeds_garbled"})
    runs = read_corner(tmp_path / "tt", "tt")
    assert runs[2]["failed"] and runs[2]["stop_us"] is None
    assert totals(runs) == (1, 1, 28)
    assert misses(runs, 5) == [1, 2]  # seed 1 saturated two pixels, seed 2 gave no figure
    text, _ = record(tmp_path, "extraction", "2026-01-01")
    assert "| 2 | | | | | no figure: " in text


def test_note_goes_before_the_totals(tmp_path):
    text, _ = record(tmp_path, "extraction", "2026-01-01", "Seed 1 at fast timed out.")
    assert text.index("Seed 1 at fast timed out.") < text.index("| corner | ran through")
    assert "pixel, column_bias and sample_hold) as their extractions" in text
    assert "wire load" not in text


def test_limit_picks_out_each_kind_of_miss(tmp_path):
    # recon_seeds_five: 4.21%, none saturated. recon_seeds_normal: 0.84%, two saturated.
    make_corner(tmp_path, "tt", {1: "recon_seeds_five", 2: "recon_seeds_normal", 3: "recon_seeds_stop"})
    runs = read_corner(tmp_path / "tt", "tt")
    assert misses(runs, 5) == [2, 3]
    assert misses(runs, 4) == [1, 2, 3]
    assert misses({1: runs[1]}, 4.3) == []


def test_record_of_another_bench_and_seed_count(tmp_path):
    folder = tmp_path / "fast" / "spec" / "recon_five" / "fast_sample_3"
    shutil.copytree(CASES / "recon_seeds_five", folder)
    text, runs = record(tmp_path, "schematic", "2026-01-01", bench="recon_five", seeds=3,
                        target="make recon-five-seeds", max_error=5)
    assert totals(runs["fast"], 3) == (1, 0, 2)
    assert "# recon_five over 3 mismatch seeds" in text
    assert "recon_five --corner fast --samples 3" in text
    assert "| 3 | 4.210 | 0 | 0.612 | 228 | |" in text
    assert "| 4 |" not in text
    assert "fast none" in text
    assert read_corner(tmp_path / "fast", "fast") == {}


def test_analysis_time_counts_the_trim_runs():
    # a trim run of 9.5 s ahead of a column run of 446 s
    assert read_run(CASES / "recon_seeds_trimmed")["analysis_s"] == pytest.approx(455.5)


def test_record_names_its_commit_and_each_corner_worst(tmp_path):
    make_corner(tmp_path, "tt", {1: "recon_seeds_normal", 2: "recon_seeds_stop"})
    text, _ = record(tmp_path, "extraction", "2026-01-01", revision="abc1234")
    assert "Recorded on 2026-01-01 at commit abc1234, with all three drawn blocks" in text
    assert "| tt | 1 | 1 | 28 | 0.844% |" in text
    assert "| slow | 0 | 0 | 30 | none |" in text
