import os
import sys
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import run_times  # noqa: E402


def make_run(folder, where, seconds, log=True):
    """A run folder whose log was made now and last written seconds later"""
    run = folder / where
    run.mkdir(parents=True, exist_ok=True)
    (run / "run.log.cmd").write_text("cd here && ngspice -b run.sp\n")
    if log:
        path = run / "run.log"
        path.write_text("done\n")
        later = time.time() + seconds
        os.utime(path, (later, later))


def test_sums_runs_by_bench(tmp_path):
    make_run(tmp_path, "spec/wake/tt", 170)
    make_run(tmp_path, "spec/wake/ss_cold_sample_1", 30)
    make_run(tmp_path, "spec/idd/tt", 4)

    times = run_times.run_times(tmp_path)
    assert sum(seconds for _, seconds in times) == pytest.approx(204, abs=3)
    totals = run_times.by_bench(times)
    assert sorted(totals) == ["spec/idd", "spec/wake"]
    assert totals["spec/wake"] == pytest.approx(200, abs=2)
    assert totals["spec/idd"] == pytest.approx(4, abs=1)


def test_prints_total(tmp_path, capsys):
    make_run(tmp_path, "spec/noise_white/tt", 120)
    make_run(tmp_path, "spec/noise_lp/tt", 300)
    assert run_times.main([str(tmp_path)]) == 0
    last = capsys.readouterr().out.splitlines()[-1]
    assert last.startswith(f"runs of {tmp_path}: 2, ") and 418 <= int(last.split()[-4]) <= 422


def test_prints_sum_over_folders(tmp_path, capsys):
    make_run(tmp_path / "jords", "spec/wake/tt", 200)
    make_run(tmp_path / "tail", "spec/tail_set/tt", 30)
    assert run_times.main([str(tmp_path / "jords"), str(tmp_path / "tail")]) == 0
    last = capsys.readouterr().out.splitlines()[-1]
    assert last.startswith("runs of all 2 configurations: ") and 228 <= int(last.split()[-4]) <= 232


def test_one_unreadable_folder_fails_the_sum(tmp_path, capsys):
    make_run(tmp_path / "jords", "spec/wake/tt", 200)
    assert run_times.main([str(tmp_path / "jords"), str(tmp_path / "absent")]) == 1
    assert "configurations" not in capsys.readouterr().out


@pytest.mark.parametrize("case", ["empty", "no_log", "log_older", "no_folder"])
def test_unreadable_fails(tmp_path, case):
    if case == "no_log":
        make_run(tmp_path, "spec/wake/tt", 10, log=False)
    elif case == "log_older":
        make_run(tmp_path, "spec/wake/tt", -50)
    folder = tmp_path / "absent" if case == "no_folder" else tmp_path
    with pytest.raises(ValueError):
        run_times.run_times(folder)
    assert run_times.main([str(folder)]) == 1
