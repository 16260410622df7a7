from benches.cpu_report import collect, main


def test_times_per_bench(tmp_path):
    for bench, run, text in [("recon", "tt", "Total analysis time (seconds) = 150.5\n"),
                             ("recon", "slow", "Total analysis time (seconds) = 170.25\nTotal analysis time (seconds) = 10\n"),
                             ("offset", "tt_sample_1", "no time here\n")]:
        folder = tmp_path / "spec" / bench / run
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text)
    times = collect(tmp_path)
    assert sorted(times["recon"]) == [("slow", 180.25), ("tt", 150.5)]
    assert times["offset"] == [("tt_sample_1", None)]


def test_empty_folder_fails(tmp_path):
    assert main(tmp_path) == 1
