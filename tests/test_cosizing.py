import importlib.util
import math
from pathlib import Path

import pytest

SOURCE = Path(__file__).resolve().parents[1] / "tools" / "cosizing.py"
SPEC = importlib.util.spec_from_file_location("cosizing", SOURCE)
cosizing = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(cosizing)

Outcome, Search, SweepError, Trial = cosizing.Outcome, cosizing.Search, cosizing.SweepError, cosizing.Trial
STRIKE, LOWPASS = cosizing.STRIKE, cosizing.LOWPASS
WHITE = Search(8.0, 128.0, 6, geometric=True)

HEAD_N = """\
** sch_path: xschem/head_n.sch
.subckt head_n VDD VSS PD PW LN IBN
XMh1 PW VDD VSS VSS sky130_fd_pr__nfet_01v8 L=0.7 W=1 nf=1 ad='W * 0.29'
+ ps='2 * (W + 0.29)' nrd='0.29 / W' mult=1 m=1
XMpd PW PD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ps='2 * (W + 0.29)' mult=1 m=1
XMr R R VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1
.ends
"""


def run(pw, nw=0.0, pw_trips=False, nw_trips=False, flag=None, before=1e-6, supply=1.8):
    """One trial as ngspice reports it: a tripped head pulls its line to the far rail"""
    flag = pw_trips or nw_trips if flag is None else flag
    return Trial(pw, nw, before, supply if flag else 4e-7, supply,
                 0.02 if pw_trips else supply - 0.01, supply - 0.02 if nw_trips else 3e-5)


def strike_runs(threshold, swapped=False):
    """Runs of the strike bisection against a p-well head that trips at and above threshold"""
    runs = [run(value, pw_trips=value >= threshold) for value in (STRIKE.high, STRIKE.low)]
    low, high = STRIKE.low, STRIKE.high
    for _ in range(STRIKE.steps):
        middle = (low + high) / 2
        runs.append(run(middle, pw_trips=middle >= threshold))
        if (middle >= threshold) != swapped:
            high = middle
        else:
            low = middle
    return runs


def noise_runs(search, pw_threshold, nw_threshold, checks=True):
    """Runs of the two noise bisections and the two checks with both wells at once"""
    runs = []
    bounds = {"pw": [search.low, search.high], "nw": [search.low, search.high]}
    thresholds = {"pw": pw_threshold, "nw": nw_threshold}
    for _ in range(search.steps):
        middles = {well: search.middle(*bound) for well, bound in bounds.items()}
        trips = {well: middles[well] >= thresholds[well] for well in bounds}
        runs.append(run(middles["pw"], middles["nw"], trips["pw"], trips["nw"]))
        for well in bounds:
            bounds[well][1 if trips[well] else 0] = middles[well]
    if checks:
        for level in (min(bounds["pw"][1], bounds["nw"][1]), min(bounds["pw"][0], bounds["nw"][0])):
            runs.append(run(level, level, level >= pw_threshold, level >= nw_threshold))
    return runs


# trial lines

LOG = """\
No. of Data Rows : 918
before              =  5.655435e-07 at=  3.505000e-09
TRIAL strike 6E-14 0 5.65543E-07 1.8 1.8 0.012 3.1E-05
TRIAL strike 2E-15 0 5.65543E-07 5.58226E-07 1.8 1.79 3.1E-05
COSIZING END
"""


def test_trial_lines_are_read_in_order():
    assert cosizing.trials(LOG, "strike") == [Trial(6e-14, 0, 5.65543e-07, 1.8, 1.8, 0.012, 3.1e-05),
                                              Trial(2e-15, 0, 5.65543e-07, 5.58226e-07, 1.8, 1.79, 3.1e-05)]


@pytest.mark.parametrize("log", [
    LOG.replace("COSIZING END\n", ""),
    LOG.replace("5.58226E-07 1.8 1.79", "5.58226E-07 1.8"),
    LOG.replace("0.012", "nan?"),
    LOG.replace("0.012", "nan"),
    LOG.replace("COSIZING END", 'echo "COSIZING END"'),
    LOG.replace("TRIAL strike 2E-15", "TRIAL white 2E-15"),
    "Error: measure  supply  find(AT) : out of interval\nCOSIZING END\n",
    "",
])
def test_incomplete_or_garbled_log_fails(log):
    with pytest.raises(SweepError):
        cosizing.trials(log, "strike")


# judging one run

def test_flag_and_lines_are_judged_at_half_the_supply():
    assert cosizing.judge(Trial(1, 0, 0, 0.6 * 1.8, 1.8, 0.4 * 1.8, 0)) == cosizing.Verdict(True, True, False)
    assert cosizing.judge(Trial(1, 0, 0, 0.6 * 1.8, 1.8, 1.8, 0.6 * 1.8)) == cosizing.Verdict(True, False, True)
    assert cosizing.judge(Trial(1, 0, 0, 0.4 * 1.8, 1.8, 0.6 * 1.8, 0.4 * 1.8)) == cosizing.Verdict(False, False, False)


def test_each_head_is_read_from_its_own_line():
    assert cosizing.judge(run(1, pw_trips=True)) == cosizing.Verdict(True, True, False)
    assert cosizing.judge(run(1, nw_trips=True)) == cosizing.Verdict(True, False, True)
    assert cosizing.judge(run(1)) == cosizing.Verdict(False, False, False)


@pytest.mark.parametrize("trial", [
    Trial(1, 0, 0, cosizing.SENTINEL, 1.8, 1.8, 0),
    Trial(1, 0, 0, 0, cosizing.SENTINEL, 1.8, 0),
    Trial(1, 0, cosizing.SENTINEL, 0, 1.8, 1.8, 0),
    Trial(1, 0, 0, 0, 1.8, cosizing.SENTINEL, 0),
    Trial(1, 0, 0, 0, 1.8, 1.8, cosizing.SENTINEL),
    Trial(1, 0, 1.2, 1.8, 1.8, 0, 0),
    Trial(1, 0, 0, 0, 0.9, 0.9, 0),
    run(1, pw_trips=True, flag=False),
    run(1, flag=True),
])
def test_void_or_inconsistent_run_fails(trial):
    with pytest.raises(SweepError):
        cosizing.judge(trial)


# strike bisection

def test_strike_bisection_settles_on_the_least_flagging_charge():
    # 2 to 60 fC: 31, 16.5 flag; 9.25, 12.875, 14.6875, 15.59375 do not; 16.046875 flags
    outcome = cosizing.strike_outcome(strike_runs(16e-15))
    assert outcome.relation == "="
    assert outcome.value == pytest.approx(16.046875e-15, rel=1e-9)


@pytest.mark.parametrize("threshold", [3.1e-15, 17.2e-15, 44.0e-15, 59.5e-15])
def test_strike_result_is_within_one_step_above_the_threshold(threshold):
    outcome = cosizing.strike_outcome(strike_runs(threshold))
    assert threshold <= outcome.value < threshold + 58e-15 / 2**7


def test_strike_above_the_range_is_a_bound():
    assert cosizing.strike_outcome(strike_runs(80e-15)[:1]) == Outcome(">", 60e-15)


def test_strike_below_the_range_is_a_bound():
    assert cosizing.strike_outcome(strike_runs(1e-15)[:2]) == Outcome("<=", 2e-15)


def test_bisection_that_moved_the_wrong_bound_fails():
    with pytest.raises(SweepError):
        cosizing.strike_outcome(strike_runs(16e-15, swapped=True))


def test_run_off_by_a_last_step_fails():
    runs = strike_runs(16e-15)
    runs[-1] = run(runs[-1].pw - 58e-15 / 2**7, pw_trips=True)
    with pytest.raises(SweepError):
        cosizing.strike_outcome(runs)


@pytest.mark.parametrize("cut", [slice(0, -1), slice(0, 5), slice(1, None), slice(0, 0)])
def test_strike_search_cut_short_fails(cut):
    with pytest.raises(SweepError):
        cosizing.strike_outcome(strike_runs(16e-15)[cut])


def test_strike_search_with_an_extra_run_fails():
    runs = strike_runs(16e-15)
    with pytest.raises(SweepError):
        cosizing.strike_outcome(runs + [runs[-1]])


def test_void_run_inside_the_strike_search_fails():
    runs = strike_runs(16e-15)
    runs[4] = Trial(runs[4].pw, 0, 0, cosizing.SENTINEL, 1.8, 1.8, 0)
    with pytest.raises(SweepError):
        cosizing.strike_outcome(runs)


# noise bisections

def test_geometric_bisection_takes_the_geometric_middle():
    # 8 to 128 uA: 32 trips, 16 not, 22.63 trips, 19.03, 20.75 and 21.67 do not
    flag, pw, nw = cosizing.noise_outcomes(WHITE, noise_runs(WHITE, 22.0, 1e3))
    assert pw == Outcome("=", pytest.approx(math.sqrt(16 * 32), rel=1e-9))
    assert nw == Outcome(">", pytest.approx(WHITE.high * 2 ** (-4 / 2**WHITE.steps), rel=1e-9))
    assert flag == pw


@pytest.mark.parametrize("pw_threshold, nw_threshold", [(22.0, 41.0), (41.0, 22.0)])
def test_flag_takes_the_head_that_trips_first(pw_threshold, nw_threshold):
    flag, pw, nw = cosizing.noise_outcomes(WHITE, noise_runs(WHITE, pw_threshold, nw_threshold))
    assert pw_threshold <= pw.value < pw_threshold * 1.05
    assert nw_threshold <= nw.value < nw_threshold * 1.05
    assert flag.relation == "="
    assert 22.0 <= flag.value < 22.0 * 1.05


def test_noise_that_never_trips_is_a_lower_bound():
    flag, pw, nw = cosizing.noise_outcomes(LOWPASS, noise_runs(LOWPASS, 1e3, 1e3))
    assert flag == Outcome(">", LOWPASS.high)
    assert pw.relation == nw.relation == ">"
    assert pw.value == pytest.approx(LOWPASS.high * (LOWPASS.low / LOWPASS.high) ** (1 / 2**LOWPASS.steps))


def test_noise_that_always_trips_is_an_upper_bound():
    flag, pw, nw = cosizing.noise_outcomes(LOWPASS, noise_runs(LOWPASS, 1e-3, 1e-3))
    assert flag == Outcome("<=", LOWPASS.low)
    assert pw.relation == "<="
    assert pw.value == pytest.approx(LOWPASS.low * (LOWPASS.high / LOWPASS.low) ** (1 / 2**LOWPASS.steps))


def test_flag_below_both_heads_fails():
    # The heads are meant to act alone, so FLAG at equal noise below both thresholds is an error.
    runs = noise_runs(WHITE, 22.0, 41.0)
    runs[-1] = run(runs[-1].pw, runs[-1].nw, pw_trips=True)
    with pytest.raises(SweepError):
        cosizing.noise_outcomes(WHITE, runs)


def test_no_flag_above_a_head_fails():
    runs = noise_runs(WHITE, 22.0, 41.0)
    runs[-2] = run(runs[-2].pw, runs[-2].nw)
    with pytest.raises(SweepError):
        cosizing.noise_outcomes(WHITE, runs)


def test_noise_without_the_checks_fails():
    with pytest.raises(SweepError):
        cosizing.noise_outcomes(WHITE, noise_runs(WHITE, 22.0, 41.0, checks=False))
    with pytest.raises(SweepError):
        cosizing.noise_outcomes(WHITE, noise_runs(WHITE, 22.0, 41.0)[:-1])


def test_checks_at_the_wrong_level_fail():
    runs = noise_runs(WHITE, 22.0, 41.0)
    upper = runs[-2]
    runs[-2] = run(upper.pw, upper.pw * 1.02, pw_trips=True)
    with pytest.raises(SweepError):
        cosizing.noise_outcomes(WHITE, runs)


def test_wells_swapped_in_the_log_fail():
    runs = [Trial(trial.nw, trial.pw, trial.before, trial.peak, trial.supply, trial.line_n, trial.line_p)
            for trial in noise_runs(WHITE, 22.0, 41.0)]
    with pytest.raises(SweepError):
        cosizing.noise_outcomes(WHITE, runs)


# small signal and tau

SMALL_SIGNAL = """\
SHUNT 0.35 1765.39
SHUNT 0.5 2338.82
SHUNT 0.7 3134.44
SHUNT 1 4330.27
WELL 0.5 3.32783E-14
WELL 1 6.65566E-14
WELL 1.5 9.9835E-14
WELL 2 1.33113E-13
COSIZING END
"""


def test_small_signal_lines_are_read():
    resistance, capacitance = cosizing.shunt_and_wells(SMALL_SIGNAL)
    assert resistance[0.7] == 3134.44
    assert resistance[0.35] == 1765.39
    assert capacitance[2.0] == 1.33113e-13
    assert capacitance[0.5] == 3.32783e-14


@pytest.mark.parametrize("log", [
    SMALL_SIGNAL.replace("SHUNT 0.5 2338.82\n", ""),
    SMALL_SIGNAL.replace("WELL 1.5 9.9835E-14\n", ""),
    SMALL_SIGNAL.replace("3134.44", "-999"),
    SMALL_SIGNAL.replace("3134.44", "-3134.44"),
    SMALL_SIGNAL.replace("6.65566E-14", "six"),
    SMALL_SIGNAL.replace("WELL 2 1.33113E-13", "WELL 2"),
    "",
])
def test_missing_or_garbled_small_signal_fails(log):
    with pytest.raises(SweepError):
        cosizing.shunt_and_wells(log)


def test_tau_is_resistance_times_capacitance():
    assert cosizing.tau(3134.44, 66.5566e-15) * 1e12 == pytest.approx(208.6, abs=0.05)
    assert cosizing.tau(1765.39, 33.2783e-15) * 1e12 == pytest.approx(58.75, abs=0.05)


# netlist edits

def test_only_the_shunt_length_changes():
    edited = cosizing.with_length(HEAD_N, 0.35)
    assert "XMh1 PW VDD VSS VSS sky130_fd_pr__nfet_01v8 L=0.35 W=1 " in edited
    assert "XMpd PW PD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 " in edited
    assert "XMr R R VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 " in edited
    assert edited.replace("L=0.35", "L=0.7", 1) == HEAD_N


@pytest.mark.parametrize("netlist", [
    HEAD_N.replace("XMh1", "XMh9"),
    HEAD_N.replace("XMr R R", "XMh1 R R"),
    HEAD_N.replace(" L=0.7", ""),
])
def test_netlist_without_one_clear_shunt_fails(netlist):
    with pytest.raises(SweepError):
        cosizing.with_length(netlist, 0.35)


def test_lone_shunt_keeps_gate_source_and_bulk():
    card = cosizing.shunt_copy(HEAD_N, 1.0, "XMh1_3", "D3")
    assert card.startswith("XMh1_3 D3 VDD VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ")
    assert "ps='2 * (W + 0.29)'" in card and "\n" not in card and "+ ps" not in card


# ngspice control text

@pytest.mark.parametrize("text", [cosizing.strike_control(),
                                  cosizing.noise_control(cosizing.WHITE, "tran 1p 9n", "white")])
def test_search_state_exists_before_the_first_run(text):
    # ngspice loses a vector made after a run once the next run starts.
    first_run = text.index("reset")
    for name in ("trial_n", "trial_p", "steps", "flagged", "hit_n", "hit_p", "void", "low_n", "high_n"):
        assert f"let {name} = " in text[:first_run], name


def test_noise_control_moves_each_well_on_its_own_line():
    text = cosizing.noise_control(WHITE, "tran 1p 9n", "white")
    assert "if hit_n = 1\n      let high_n = trial_n\n" in text
    assert "if hit_p = 1\n      let high_p = trial_p\n" in text
    assert "alterparam nscale_pw=$&trial_n\n" in text and "alterparam nscale_nw=$&trial_p\n" in text
    assert "if line_n < supply/2" in text and "if line_p > supply/2" in text


# results

def test_fingerprint_ignores_the_schematic_path_but_not_the_devices(tmp_path):
    first, second = tmp_path / "first", tmp_path / "second"
    for folder, path, length in ((first, "/a", "0.7"), (second, "/b", "0.7")):
        folder.mkdir()
        for cell in cosizing.CELLS:
            (folder / f"{cell}.spice").write_text(f"** sch_path: {path}/{cell}.sch\nXMh1 PW VDD VSS VSS n L={length}\n")
    assert cosizing.fingerprints(first) == cosizing.fingerprints(second)
    (second / "head_n.spice").write_text("** sch_path: /b/head_n.sch\nXMh1 PW VDD VSS VSS n L=1.0\n")
    assert cosizing.fingerprints(first) != cosizing.fingerprints(second)


def test_failure_is_never_a_number():
    failure = Outcome("fail", reason="a measure did not run")
    point = cosizing.Point(0.7, 1.0, strike=failure,
                           white=cosizing.Noise(Outcome("=", 22.3837), Outcome("=", 40.1), Outcome("=", 22.3837)),
                           lowpass=cosizing.Noise(failure, failure, failure))
    row = next(cosizing.rows([point]))
    assert row[:6] == ("0.7", "1", "fail", "fail", "fail", "fail")
    assert row[6:] == ("22.4", "40.1", "22.4", "fail", "fail", "fail")
    assert len(point.failures()) == 3


def test_merit_is_noise_per_femtocoulomb_of_strike():
    exact = cosizing.Point(0.5, 1.0, 2338.82, 66.5566e-15, Outcome("=", 23.8e-15),
                           cosizing.Noise(Outcome("=", 44.6), Outcome("=", 47.6), Outcome("=", 44.6)),
                           cosizing.Noise(Outcome("=", 6.3), Outcome("=", 13.09), Outcome("=", 6.3)))
    bound = cosizing.Point(0.5, 2.0, 2338.82, 133.113e-15, Outcome("=", 31.0e-15),
                           cosizing.Noise(Outcome("=", 54.2), Outcome(">", 77.0), Outcome("=", 54.2)),
                           cosizing.Noise(Outcome("=", 6.5), Outcome("=", 13.09), Outcome("=", 6.5)))
    other = cosizing.Point(0.7, 1.0, 3134.44, 66.5566e-15, Outcome("=", 20.6e-15),
                           cosizing.Noise(Outcome("=", 39.1), Outcome("=", 39.1), Outcome("=", 44.6)),
                           cosizing.Noise(Outcome("=", 6.3), Outcome("=", 9.99), Outcome("=", 6.3)))
    [(tau_ps, white, low)] = cosizing.ratios([exact, bound, other], 0.5)
    assert tau_ps == pytest.approx(155.66, abs=0.01)
    assert white == pytest.approx(47.6 / 23.8)
    assert low == pytest.approx(13.09 / 23.8)


def test_bounds_and_exact_values_in_the_table():
    assert Outcome("=", 16.046875e-15).text(1e15, 1) == "16.0"
    assert Outcome(">", 60e-15).text(1e15, 1) == ">60.0"
    assert Outcome("<=", 2e-15).text(1e15, 1) == "<=2.0"
    assert Outcome("fail", reason="x").text(1e15, 1) == "fail"


def test_table_names_its_generator(tmp_path):
    point = cosizing.Point(0.5, 2.0, 2338.82, 133.113e-15, Outcome("=", 16e-15),
                           cosizing.Noise(Outcome("=", 40.0), Outcome("=", 52.5), Outcome("=", 40.0)),
                           cosizing.Noise(Outcome("=", 5.0), Outcome(">", 31.0), Outcome("=", 5.0)))
    for cell in cosizing.CELLS:
        (tmp_path / f"{cell}.spice").write_text(f"** sch_path: {tmp_path}/{cell}.sch\n.subckt {cell}\n.ends\n")
    path = tmp_path / "table.csv"
    cosizing.write_table(path, [point], tmp_path)
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# generated by tools/cosizing.py")
    assert lines[1].startswith("# leaf netlists (sha256): head_n ")
    assert lines[3] == ",".join(cosizing.COLUMNS)
    assert lines[4] == "0.5,2,2.339,133.1,311,16.0,40.0,52.5,40.0,5.00,>31.00,5.00"
    assert not point.failures()
