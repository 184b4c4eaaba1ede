import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import run_times  # noqa: E402


def make_run(folder, where, start, seconds, log=True):
    run = folder / where
    run.mkdir(parents=True, exist_ok=True)
    command = run / "run.log.cmd"
    command.write_text("cd here && ngspice -b run.sp\n")
    os.utime(command, (start, start))
    if log:
        (run / "run.log").write_text("done\n")
        os.utime(run / "run.log", (start + seconds, start + seconds))


def test_sums_runs_by_bench(tmp_path):
    make_run(tmp_path, "spec/wake/tt", 1000, 170.0)
    make_run(tmp_path, "spec/wake/ss_cold_sample_1", 1100, 30.5)
    make_run(tmp_path, "spec/idd/tt", 900, 4.0)

    times = run_times.run_times(tmp_path)
    assert sum(seconds for _, seconds in times) == pytest.approx(204.5)
    assert run_times.by_bench(times) == pytest.approx({"spec/wake": 200.5, "spec/idd": 4.0})


def test_prints_total(tmp_path, capsys):
    make_run(tmp_path, "spec/noise_white/tt", 0, 12.0)
    make_run(tmp_path, "spec/noise_lp/tt", 50, 3.0)
    assert run_times.main([str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines()[-1].endswith(": 2, 15 s in all")


@pytest.mark.parametrize("case", ["empty", "no_log", "log_older", "no_folder"])
def test_unreadable_fails(tmp_path, case):
    if case == "no_log":
        make_run(tmp_path, "spec/wake/tt", 1000, 10.0, log=False)
    elif case == "log_older":
        make_run(tmp_path, "spec/wake/tt", 1000, -5.0)
    folder = tmp_path / "absent" if case == "no_folder" else tmp_path
    with pytest.raises(ValueError):
        run_times.run_times(folder)
    assert run_times.main([str(folder)]) == 1
