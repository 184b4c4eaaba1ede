import shutil
import subprocess

import pytest

from test_benches import CASES, ROOT, SERIAL, SPICEINIT, WELL_RC, WELLS, clean, figure, standin, strike_crossing, void

VDD = 1.8


def run_unit(tmp_path, bench, *includes, timeout=60):
    """Run benches/unit/BENCH.spice on stand-ins, which take the place of the
    cells and kit devices that signoff supplies"""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    title, rest = (ROOT / "benches" / "unit" / f"{bench}.spice").read_text().split("\n", 1)
    lines = []
    for number, text in enumerate(includes):
        (tmp_path / f"standin_{number}.spice").write_text(text)
        lines.append(f".include standin_{number}.spice")
    (tmp_path / f"{bench}.spice").write_text("\n".join([title, *lines, rest]))
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    done = subprocess.run(["ngspice", "-b", f"{bench}.spice"], cwd=tmp_path, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, timeout=timeout, env=SERIAL)
    return done.returncode, done.stdout + done.stderr


# tail_set: LN falling to Q rising on the set after a read-clear

@pytest.mark.parametrize("delay_ps", [60, 150])
def test_tail_set_delay(tmp_path, delay_ps):
    tail = standin("tail", delay=f"{delay_ps}p")
    returncode, log = run_unit(tmp_path, "tail_set", standin("kit"), tail)
    clean(returncode, log)
    assert figure(log, "tq_ln_ps") == pytest.approx(delay_ps, abs=3)


def test_tail_set_void_without_clear(tmp_path):
    tail = standin("tail", clear=0)
    returncode, log = run_unit(tmp_path, "tail_set", standin("kit"), tail)
    void(returncode, log, "tq_ln_ps")


def test_tail_set_void_without_tail(tmp_path):
    returncode, log = run_unit(tmp_path, "tail_set", standin("kit"))
    assert returncode != 0 or "tq_ln_ps" not in log, log


# keeper_hold: keeper current at 10 % droop over one driver's off leakage, the
# lower of LN and LP

def hold_margins(rkeep_n, rkeep_p, roff_n, roff_p):
    droop = 0.1 * VDD
    return (droop / rkeep_n) / (VDD / roff_n), (droop / rkeep_p) / (VDD / roff_p)


@pytest.mark.parametrize("rkeep_n, rkeep_p", [(100e3, 50e3), (25e3, 400e3)])
def test_keeper_hold_lower_margin(tmp_path, rkeep_n, rkeep_p):
    roff_n, roff_p = 1e9, 2e9
    keeper = standin("keeper", rkeep_n=rkeep_n, rkeep_p=rkeep_p, roff_n=roff_n, roff_p=roff_p)
    returncode, log = run_unit(tmp_path, "keeper_hold", keeper)
    clean(returncode, log)
    margin_n, margin_p = hold_margins(rkeep_n, rkeep_p, roff_n, roff_p)
    assert figure(log, "margin_n") == pytest.approx(margin_n, rel=1e-3)
    assert figure(log, "margin_p") == pytest.approx(margin_p, rel=1e-3)
    assert figure(log, "margin") == pytest.approx(min(margin_n, margin_p), rel=1e-3)


def test_keeper_hold_wrong_way_is_negative(tmp_path):
    keeper = standin("keeper", wrong_way=1)
    returncode, log = run_unit(tmp_path, "keeper_hold", keeper)
    clean(returncode, log)
    assert figure(log, "margin") < 0


def test_keeper_hold_void_without_keeper(tmp_path):
    kit_only = "\n".join(line for line in standin("keeper").splitlines()
                         if not line.startswith(("Epdb", "Rkeep", ".subckt keeper", ".ends keeper")))
    returncode, log = run_unit(tmp_path, "keeper_hold", kit_only)
    assert returncode != 0 or "margin" not in log, log


# head_p_line: strike onset on NW to LP crossing mid-supply

STRIKE_NW = 60e-15


def run_head_p_line(tmp_path, *includes):
    """head_p_line from its own folder, with the stand-in wells one level up"""
    unit = tmp_path / "unit"
    unit.mkdir()
    (tmp_path / "wells.spice").write_text(standin("wells", **WELLS))
    return run_unit(unit, "head_p_line", *includes)


@pytest.mark.parametrize("delay_ps", [200, 500])
def test_head_p_line_delay(tmp_path, delay_ps):
    head = standin("head_p", delay=f"{delay_ps}p", trip=0.3)
    returncode, log = run_head_p_line(tmp_path, standin("kit"), head)
    clean(returncode, log)
    crossing = strike_crossing(0.3, STRIKE_NW, *WELL_RC["nw"])
    assert 5e-12 < crossing < 100e-12
    assert figure(log, "tline_ps") == pytest.approx(crossing * 1e12 + delay_ps, abs=3)
    assert figure(log, "lp_rest_mv") == pytest.approx(0, abs=3)


def test_head_p_line_void_when_line_rests_high(tmp_path):
    head = standin("head_p", rest=0.5)
    returncode, log = run_head_p_line(tmp_path, standin("kit"), head)
    assert figure(log, "lp_rest_mv") == pytest.approx(500, abs=1)
    void(returncode, log, "tline_ps")


def test_head_p_line_void_without_trip(tmp_path):
    head = standin("head_p", trip=1.5)
    returncode, log = run_head_p_line(tmp_path, standin("kit"), head)
    void(returncode, log, "tline_ps")


def test_head_p_line_void_without_head(tmp_path):
    returncode, log = run_head_p_line(tmp_path, standin("kit"))
    assert returncode != 0 or "tline_ps" not in log, log


# head_rest: each head's own supply current, its bias current taken off. The
# stand-in head_n feeds IBN from VDD through 1 Mohm and head_p sinks IBP to VSS
# through 5 Mohm, so each bias current is VDD over the sum of the two resistors.

def run_head_rest(tmp_path, *includes):
    unit = tmp_path / "unit"
    unit.mkdir()
    (tmp_path / "wells.spice").write_text(standin("wells", **WELLS))
    return run_unit(unit, "head_rest", *includes)


@pytest.mark.parametrize("draw_n, draw_p", [(1.8e6, 6e6), (9e6, 1.2e6)])
def test_head_rest_currents(tmp_path, draw_n, draw_p):
    heads = standin("head_n", supply_n=draw_n), standin("head_p", supply_p=draw_p)
    keeper = standin("keeper", sink_n=8e6, source_p=13e6)
    returncode, log = run_head_rest(tmp_path, *heads, keeper)
    clean(returncode, log)
    assert figure(log, "rest_n_ua") == pytest.approx(VDD / draw_n * 1e6, rel=1e-3)
    assert figure(log, "rest_p_ua") == pytest.approx(VDD / draw_p * 1e6, rel=1e-3)
    assert figure(log, "ibn_na") == pytest.approx(VDD / 9e6 * 1e9, rel=1e-3)
    assert figure(log, "ibp_na") == pytest.approx(VDD / 18e6 * 1e9, rel=1e-3)


def test_head_rest_void_without_bias(tmp_path):
    heads = standin("head_n", supply_n=1.8e6), standin("head_p", supply_p=6e6)
    returncode, log = run_head_rest(tmp_path, *heads, standin("keeper"))
    void(returncode, log, "rest_n_ua", "rest_p_ua")


def test_head_rest_void_without_heads(tmp_path):
    returncode, log = run_head_rest(tmp_path, standin("keeper", sink_n=8e6, source_p=13e6))
    assert returncode != 0 or "rest_n_ua" not in log, log
