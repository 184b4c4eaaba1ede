import shutil
import subprocess

import pytest

from test_benches import CASES, ROOT, SERIAL, SPICEINIT, clean, figure, standin, void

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
