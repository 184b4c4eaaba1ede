import shutil
import subprocess

import pytest

from test_benches import ROOT, SERIAL, SPICEINIT, WELLS, clean, figure, figures, standin, strike_crossing, void

CHARGE = 40e-15
VDD = 1.8


def run_line(tmp_path, head=True, wells=True, **values):
    """Run benches/unit/head_n_line.spice on stand-ins, in a tree that keeps
    its include of ../wells.spice"""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    unit = tmp_path / "benches" / "unit"
    unit.mkdir(parents=True)
    if wells:
        (tmp_path / "benches" / "wells.spice").write_text(standin("wells", **WELLS))
    title, rest = (ROOT / "benches" / "unit" / "head_n_line.spice").read_text().split("\n", 1)
    lines = [".include standin_kit.spice"]
    (unit / "standin_kit.spice").write_text(standin("kit"))
    if head:
        (unit / "standin_head_n.spice").write_text(standin("head_n", **values))
        lines.append(".include standin_head_n.spice")
    (unit / "head_n_line.spice").write_text("\n".join([title, *lines, rest]))
    (unit / ".spiceinit").write_text(SPICEINIT)
    done = subprocess.run(["ngspice", "-b", "head_n_line.spice"], cwd=unit, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, timeout=60, env=SERIAL)
    return done.returncode, done.stdout + done.stderr


@pytest.mark.parametrize("delay_ps", [150, 400])
def test_line_delay(tmp_path, delay_ps):
    trip = 0.1
    returncode, log = run_line(tmp_path, trip=trip, delay=f"{delay_ps}p")
    clean(returncode, log)
    crossing = strike_crossing(trip, CHARGE, WELLS["rpw"], WELLS["cpw"])
    assert figure(log, "tline_ps") == pytest.approx(crossing * 1e12 + delay_ps, abs=3)
    assert figure(log, "ln_rest") == pytest.approx(VDD, abs=0.01)


def test_line_later_trip_is_later(tmp_path):
    low, high = 0.05, 0.2
    times = []
    for trip in (high, low):
        returncode, log = run_line(tmp_path / str(trip), trip=trip, delay="100p")
        clean(returncode, log)
        times.append(figure(log, "tline_ps"))
    expected = [strike_crossing(trip, CHARGE, WELLS["rpw"], WELLS["cpw"]) * 1e12 + 100 for trip in (high, low)]
    assert times == pytest.approx(expected, abs=3)
    assert times[0] > times[1]


def test_line_void_when_idle_low(tmp_path):
    returncode, log = run_line(tmp_path, stuck=1)
    void(returncode, log, "tline_ps")
    assert figure(log, "ln_rest") < 0.1


def test_line_void_without_trip(tmp_path):
    returncode, log = run_line(tmp_path, trip=5)
    void(returncode, log, "tline_ps")


def test_line_fails_without_head(tmp_path):
    returncode, log = run_line(tmp_path, head=False)
    assert returncode != 0 or "tline_ps" not in figures(log), log


def test_line_fails_without_wells(tmp_path):
    returncode, log = run_line(tmp_path, wells=False)
    assert returncode != 0 or "tline_ps" not in figures(log), log
