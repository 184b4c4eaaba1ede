import math

import pytest

from test_benches import clean, figure, standin, void
from test_unit_benches import run_unit

NANO = 1e-9


def bias(**values):
    return standin("bias", **{key: f"{value:g}" for key, value in values.items()})


# keeper_bias: output currents at the corner's supply, their largest change at
# 1.62 and 1.98 V, and the keeper's own current

def test_keeper_bias_currents(tmp_path):
    keeper = bias(ibn=100 * NANO, ibp=60 * NANO, static=40 * NANO)
    returncode, log = run_unit(tmp_path, "keeper_bias", standin("kit"), keeper)
    clean(returncode, log)
    assert figure(log, "ibn_na") == pytest.approx(100, rel=1e-3)
    assert figure(log, "ibp_na") == pytest.approx(60, rel=1e-3)
    assert figure(log, "static_na") == pytest.approx(40, rel=1e-3)


@pytest.mark.parametrize("slope_n, slope_p", [(0.2, 0.1), (0.1, -0.2), (0.0, 0.4)])
def test_keeper_bias_supply_takes_the_larger(tmp_path, slope_n, slope_p):
    keeper = bias(slope_n=slope_n, slope_p=slope_p)
    returncode, log = run_unit(tmp_path, "keeper_bias", standin("kit"), keeper)
    clean(returncode, log)
    assert figure(log, "supply_pct") == pytest.approx(18 * max(abs(slope_n), abs(slope_p)), rel=1e-3)
    assert figure(log, "ibn_low_na") == pytest.approx(100 * (1 - 0.18 * slope_n), rel=1e-3)
    assert figure(log, "ibp_high_na") == pytest.approx(100 * (1 + 0.18 * slope_p), rel=1e-3)


def test_keeper_bias_source_the_wrong_way_is_negative(tmp_path):
    keeper = bias(ibp=-100 * NANO)
    returncode, log = run_unit(tmp_path, "keeper_bias", standin("kit"), keeper)
    clean(returncode, log)
    assert figure(log, "ibp_na") == pytest.approx(-100, rel=1e-3)


def test_keeper_bias_void_without_keeper(tmp_path):
    returncode, log = run_unit(tmp_path, "keeper_bias", standin("kit"))
    assert returncode != 0 or "ibn_na" not in log, log


# bias_startup: time from the start of the supply ramp to 90 % of each final
# value, the later of the two, and the late drift

def start_us(delay, tau):
    return (delay + tau * math.log(10)) * 1e6


@pytest.mark.parametrize("tau_n, tau_p", [(0.5e-6, 1e-6), (1e-6, 0.5e-6)])
def test_bias_startup_takes_the_later(tmp_path, tau_n, tau_p):
    keeper = bias(delay=2e-6, tau_n=tau_n, tau_p=tau_p, ibn=100 * NANO, ibp=70 * NANO)
    returncode, log = run_unit(tmp_path, "bias_startup", standin("kit"), keeper)
    clean(returncode, log)
    assert figure(log, "ibn_start_us") == pytest.approx(start_us(2e-6, tau_n), rel=0.01)
    assert figure(log, "ibp_start_us") == pytest.approx(start_us(2e-6, tau_p), rel=0.01)
    assert figure(log, "tstart_us") == pytest.approx(start_us(2e-6, max(tau_n, tau_p)), rel=0.01)
    assert figure(log, "ibn_final_na") == pytest.approx(100, rel=1e-3)
    assert figure(log, "ibp_final_na") == pytest.approx(70, rel=1e-3)
    assert figure(log, "drift_pct") < 0.01


def test_bias_startup_ripple_shows_as_drift(tmp_path):
    keeper = bias(delay=2e-6, ripple=0.05)
    returncode, log = run_unit(tmp_path, "bias_startup", standin("kit"), keeper)
    clean(returncode, log)
    assert figure(log, "drift_pct") == pytest.approx(10, rel=0.05)


def test_bias_startup_void_when_settling_from_above(tmp_path):
    returncode, log = run_unit(tmp_path, "bias_startup", standin("kit"), bias(delay=2e-6, falling=1))
    void(returncode, log, "tstart_us")


def test_bias_startup_void_without_keeper(tmp_path):
    returncode, log = run_unit(tmp_path, "bias_startup", standin("kit"))
    assert returncode != 0 or "tstart_us" not in log, log


# bias_loop: overshoot of IBN after a current step into the reference's diode
# node, the larger of the two edges

def overshoot_pct(zeta):
    return 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta**2))


@pytest.mark.parametrize("zeta_rise, zeta_fall", [(0.3, 0.6), (0.6, 0.3)])
def test_bias_loop_takes_the_larger_edge(tmp_path, zeta_rise, zeta_fall):
    keeper = standin("bias", zeta=zeta_rise, zeta_fall=zeta_fall)
    returncode, log = run_unit(tmp_path, "bias_loop", standin("kit"), keeper)
    clean(returncode, log)
    assert figure(log, "ibn_na") == pytest.approx(100, rel=1e-3)
    assert figure(log, "kick_pct") == pytest.approx(50, rel=0.01)
    assert figure(log, "overshoot_pct") == pytest.approx(overshoot_pct(0.3), rel=0.05)


def test_bias_loop_overdamped_reads_near_zero(tmp_path):
    keeper = standin("bias", zeta=1.5, zeta_fall=1.5)
    returncode, log = run_unit(tmp_path, "bias_loop", standin("kit"), keeper)
    clean(returncode, log)
    assert figure(log, "overshoot_pct") < 0.5


def test_bias_loop_void_when_it_does_not_return(tmp_path):
    returncode, log = run_unit(tmp_path, "bias_loop", standin("kit"), standin("bias", hold=1))
    void(returncode, log, "overshoot_pct")


def test_bias_loop_void_without_keeper(tmp_path):
    returncode, log = run_unit(tmp_path, "bias_loop", standin("kit"))
    assert returncode != 0 or "overshoot_pct" not in log, log
