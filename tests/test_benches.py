import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
SERIAL = {**os.environ, "OPENBLAS_NUM_THREADS": "1", "OMP_NUM_THREADS": "1"}

# strike of the benches, and the bisection's step in fC
RISE, FALL = 10e-12, 100e-12
STEP = 36 / 128

WELLS = {"rpw": 2.25e3, "cpw": 66e-15, "rnw": 2.7e3, "cnw": 55e-15}
WELL_RC = {"pw": (WELLS["rpw"], WELLS["cpw"]), "nw": (WELLS["rnw"], WELLS["cnw"])}

# stand-in output stage: FLAG starts to ramp this long after the trip
LATCH_DELAY, FLAG_RISE = 200e-12, 500e-12

# CLK of main and wake crosses mid-supply at 2 + 4k ns
CLOCK_FIRST, CLOCK_PERIOD = 2e-9, 4e-9


# Trees and runs

def standin(name, **values):
    text = (CASES / f"standin_{name}.spice").read_text()
    for key, value in values.items():
        text, count = re.subn(rf"(?m)^(\.param\b.*\bstandin_{key})=\S+", rf"\g<1>={value}", text)
        assert count == 1, f"standin_{name}.spice has no parameter standin_{key}"
    return text


def simulate(tmp_path, bench, core=None, wells=None, seq=None, noise="all", records=None, timeout=120):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    root = tmp_path / "tree"
    # ngspice lowers the case of the paths in model lines
    assert str(root) == str(root).lower(), f"{root} has capitals, which d_cosim and filesource would lose"
    benches, netlist, build = root / "benches", root / "netlist", root / "build"
    for folder in (benches, netlist, build):
        folder.mkdir(parents=True)

    deck = (ROOT / "benches" / f"{bench}.spice").read_text().replace("$ROOT", str(root))
    for body in (ROOT / "benches").glob("*.inc"):
        shutil.copy(body, benches)
    (benches / ".spiceinit").write_text(SPICEINIT)
    (netlist / "jords_core.spice").write_text(core or standin("core"))
    (benches / "wells.spice").write_text(wells or standin("wells", **WELLS))

    # sequencer: the real one in Icarus with stand-in transistors, the real one without
    # its build, or a stand-in
    if seq in (None, "missing"):
        if seq is None:
            vvp = ROOT / "build" / "seq" / "jords_seq.vvp"
            assert vvp.is_file(), f"{vvp} is missing, run make seq"
            (build / "seq").symlink_to(vvp.parent)
        wrapper = (ROOT / "netlist" / "jords_seq_io.spice").read_text().replace("$ROOT", str(root))
        (netlist / "jords_seq_io.spice").write_text(wrapper)
        (benches / "standin_kit.spice").write_text(standin("kit"))
        title, rest = deck.split("\n", 1)
        deck = f"{title}\n.include standin_kit.spice\n{rest}"
    else:
        (netlist / "jords_seq_io.spice").write_text(seq)
        # main checks that the sequencer's build exists before its transient
        (build / "seq").mkdir()
        (build / "seq" / "jords_seq.vvp").write_text("stand-in sequencer\n")

    # noise records, all of them or all but one, with some replaced by text of our own
    built = ROOT / "build" / "noise"
    assert (built / "white25_pw_1.pwl").is_file(), f"{built} is incomplete, run make noise"
    (build / "noise").mkdir()
    for record in built.iterdir():
        if record.suffix == ".pwl" and record.name != noise and record.name not in (records or {}):
            (build / "noise" / record.name).symlink_to(record)
    for name, text in (records or {}).items():
        (build / "noise" / name).write_text(text)

    (benches / f"{bench}.spice").write_text(deck)
    done = subprocess.run(["ngspice", "-b", f"{bench}.spice"], cwd=benches, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, timeout=timeout, env=SERIAL)
    return done.returncode, done.stdout + done.stderr


def figures(log):
    found = {}
    for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", log):
        try:
            found.setdefault(name, []).append(float(value))
        except ValueError:
            pass
    return found


def figure(log, name):
    found = figures(log)
    assert name in found, f"{name} was not printed\n{log}"
    return found[name][-1]


def clean(returncode, log):
    assert returncode == 0, log
    assert not re.search(r"(?i)error|cannot open|fatal|aborted", log), log


def void(returncode, log, *names):
    """The simulation ran, and the bench printed none of the figures or ngspice failed"""
    assert "No. of Data Rows" in log, f"the fault kept the simulation from running\n{log}"
    printed = [name for name in names if name in figures(log)]
    assert returncode != 0 or not printed, f"{printed} printed\n{log}"


# Independent answers

def strike_voltage(time, charge, resistance, capacitance):
    """Double-exponential strike into a parallel RC, in closed form"""
    tau = resistance * capacitance
    amplitude = charge / (FALL - RISE)

    def part(constant):
        return constant / (constant - tau) * (math.exp(-time / constant) - math.exp(-time / tau))

    return amplitude * resistance * (part(FALL) - part(RISE))


def strike_peak(charge, resistance, capacitance):
    times = np.arange(0, 2e-9, 1e-12)
    best = times[int(np.argmax([strike_voltage(t, charge, resistance, capacitance) for t in times]))]
    low, high = max(best - 1e-12, 0), best + 1e-12
    for _ in range(80):
        first, second = low + (high - low) / 3, high - (high - low) / 3
        if strike_voltage(first, charge, resistance, capacitance) < strike_voltage(second, charge, resistance, capacitance):
            low = first
        else:
            high = second
    return strike_voltage(low, charge, resistance, capacitance)


def strike_crossing(level, charge, resistance, capacitance):
    time = 0.0
    while strike_voltage(time, charge, resistance, capacitance) < level:
        time += 1e-12
        assert time < 2e-9, "the strike never reaches the level"
    low, high = time - 1e-12, time
    for _ in range(60):
        middle = (low + high) / 2
        if strike_voltage(middle, charge, resistance, capacitance) < level:
            low = middle
        else:
            high = middle
    return high


def trip_for(charge_fc, well):
    """Trip level at which charge_fc is exactly the least charge that sets FLAG"""
    return charge_fc * strike_peak(1e-15, *WELL_RC[well])


def segment_peaks(times, currents, resistance, capacitance):
    """Highest voltage in each segment of a piecewise-linear current into a parallel RC"""
    tau = resistance * capacitance
    spans = np.diff(times)
    slopes = np.diff(currents) / spans
    decay = np.exp(-spans / tau)
    offsets = resistance * (currents - np.append(slopes, 0) * tau)
    voltages = np.zeros(len(times))
    for k in range(len(spans)):
        voltages[k + 1] = offsets[k] + resistance * slopes[k] * spans[k] + (voltages[k] - offsets[k]) * decay[k]

    # Inside a segment v = R (i + s t - s tau) + a exp(-t / tau), with a turning point where
    # exp(-t / tau) = R s tau / a.
    weights = voltages[:-1] - offsets[:-1]
    peaks = np.maximum(voltages[:-1], voltages[1:])
    with np.errstate(divide="ignore", invalid="ignore"):
        turns = -tau * np.log(resistance * slopes * tau / weights)
        inner = offsets[:-1] + resistance * slopes * turns + weights * np.exp(-turns / tau)
    inside = (turns > 0) & (turns < spans)
    peaks[inside] = np.maximum(peaks[inside], inner[inside])
    return times[:-1], peaks


def excursion(level, well, index):
    """Per-segment peak of PW above VSS, or of NW below VDD, for one noise record"""
    table = np.loadtxt(ROOT / "build" / "noise" / f"{level}_{well}_{index}.pwl", comments="#")
    sign = 1 if well == "pw" else -1
    return segment_peaks(table[:, 0], sign * table[:, 1], *WELL_RC[well])


def pwl_mean(points, start, stop):
    times, values = zip(*points)
    knots = sorted({start, stop, *(t for t in times if start < t < stop)})
    levels = np.interp(knots, times, values)
    return float(np.sum(np.diff(knots) * (levels[:-1] + levels[1:]) / 2) / (stop - start))


def crossings(deck_text, source):
    """Mid-supply crossings (falls, rises) of a PWL source in a bench"""
    line = re.search(rf"(?ms)^{source} .*?pwl\((.*?)\)", deck_text)[1]
    words = line.replace("+", " ").replace("{vdd}", "1.8").split()
    times = [float(word.rstrip("n")) * 1e-9 for word in words[0::2]]
    values = [float(word) for word in words[1::2]]
    falls, rises = [], []
    for k in range(1, len(times)):
        if (values[k - 1] - 0.9) * (values[k] - 0.9) < 0:
            time = times[k - 1] + (0.9 - values[k - 1]) / (values[k] - values[k - 1]) * (times[k] - times[k - 1])
            (falls if values[k] < values[k - 1] else rises).append(time)
    return falls, rises


# Strike benches

@pytest.mark.parametrize("well, charge_fc, delay_charge_fc", [("pw", 13.4, 20), ("nw", 23.8, 30)])
def test_strike_least_charge_and_delay(tmp_path, well, charge_fc, delay_charge_fc):
    # Put the true least charge halfway between two bisection points.
    least = 4 + (math.floor((charge_fc - 4) / STEP) + 0.5) * STEP
    trip = trip_for(least, well)
    returncode, log = simulate(tmp_path, f"strike_{well}", core=standin("core", **{f"trip_{well}": trip}))
    clean(returncode, log)

    assert least <= figure(log, "qmin_fc") <= least + STEP

    delay = strike_crossing(trip, delay_charge_fc * 1e-15, *WELL_RC[well]) + LATCH_DELAY + 0.9 * FLAG_RISE
    assert figure(log, "flag_delay_ns") == pytest.approx(delay * 1e9, abs=0.02)


@pytest.mark.parametrize("well, charge_fc", [("pw", 25.1), ("nw", 35.1)])
def test_strike_missed_at_delay_charge(tmp_path, well, charge_fc):
    # Halfway between two bisection points, as above: 25.1 fC sat 0.006 fC above
    # one, closer than the 10 ps step limit resolves the well's peak.
    least = 4 + (math.floor((charge_fc - 4) / STEP) + 0.5) * STEP
    returncode, log = simulate(tmp_path, f"strike_{well}", core=standin("core", **{f"trip_{well}": trip_for(least, well)}))
    assert returncode == 0, log

    assert least <= figure(log, "qmin_fc") <= least + STEP
    assert "flag_delay_ns" not in figures(log)


@pytest.mark.parametrize("well", ["pw", "nw"])
@pytest.mark.parametrize("fault", ["never", "always", "moving", "unread", "stalled"])
def test_strike_void(tmp_path, well, fault):
    rest = {"pw": 0.5, "nw": 1.3}[well]
    if fault == "never":
        core = standin("core", **{f"trip_{well}": trip_for(45, well)})
    elif fault == "always":
        core = standin("core", **{f"trip_{well}": trip_for(3, well)})
    elif fault == "moving":
        # the replica follows the strike charge, 1 mV per fC
        core = standin("core", **{f"trip_{well}": trip_for(13.4, well), f"replica_{well}": f"{{{rest}+qstrike*1e12}}"})
    elif fault == "unread":
        core = standin("core", **{f"trip_{well}": trip_for(13.4, well)})
        core = core.replace("Rbias g r ", "Rbias g bias ").replace("Vreplica r VSS", "Vreplica bias VSS")
    else:
        # the first halving, at 22 fC, stops 0.2 ns after the strike
        core = standin("core", **{f"trip_{well}": trip_for(13.4, well), "stall": "{(abs(qstrike-22e-15)<1e-17)*6.2e-9}"})
    returncode, log = simulate(tmp_path, f"strike_{well}", core=core)
    void(returncode, log, "qmin_fc", "flag_delay_ns")


# Noise benches

# stand-in trips far above the records' own well peaks (about 0.1 V), so only pulses of our own set FLAG
QUIET = {"trip_pw": 0.25, "trip_nw": 0.25}


def pulse_record(pulses, stop=501e-9):
    """A noise file of rectangular current pulses (start, width, amplitude) with 10 ps edges"""
    points = [(0.0, 0.0)]
    for start, width, amplitude in pulses:
        points += [(start, 0.0), (start + 10e-12, amplitude), (start + width, amplitude), (start + width + 10e-12, 0.0)]
    points.append((stop, 0.0))
    return "# pulses for a test\n" + "".join(f"{time:.6e} {value:.6e}\n" for time, value in points)


def events(times, peaks, trip, merged=2e-9, apart=8e-9):
    """Separate excursions above trip: closer than merged they are one, and none may fall between the two"""
    above = times[peaks > trip]
    gaps = np.diff(above)
    assert not np.any((gaps > merged) & (gaps < apart)), "two excursions sit inside the bench's clear time"
    return int(len(above) > 0) + int(np.sum(gaps >= apart))


# The p-well pulse plateaus at 0.34 V and the n-well one at 0.41 V. The two
# n-well pulses are 20 ns apart, well past the clear's 4 ns.
@pytest.mark.parametrize("pulses, rises", [
    ({}, 0),
    ({"white25_pw_2.pwl": [(100e-9, 1e-9, 150e-6), (300e-9, 1e-9, 150e-6)]}, 2),
    ({"white25_pw_1.pwl": [(450e-9, 1e-9, 150e-6)], "white25_nw_3.pwl": [(20e-9, 1e-9, -150e-6), (40e-9, 1e-9, -150e-6)]}, 3),
], ids=["none", "two_in_one_record", "three_in_two_records"])
def test_noise_counts_flag_rises(tmp_path, pulses, rises):
    records = {name: pulse_record(train) for name, train in pulses.items()}
    returncode, log = simulate(tmp_path, "noise_white", core=standin("core", **QUIET), records=records, timeout=300)
    clean(returncode, log)
    assert figure(log, "false_flags") == rises


def test_noise_counts_rises_on_records(tmp_path):
    peaks = {}
    for well in ("pw", "nw"):
        for index in (1, 2, 3):
            times, values = excursion("white25", well, index)
            inside = (times >= 0.2e-9) & (times <= 500e-9)
            peaks[well, index] = times[inside], values[inside]

    # Each well's trip sits between its two highest records, so only one record flags on each.
    trips, expected = {}, 0
    for well in ("pw", "nw"):
        ranked = sorted((1, 2, 3), key=lambda index: peaks[well, index][1].max(), reverse=True)
        highest, second = (peaks[well, index][1].max() for index in ranked[:2])
        assert highest > 1.03 * second
        trips[well] = math.sqrt(highest * second)
        expected += events(*peaks[well, ranked[0]], trips[well])

    core = standin("core", trip_pw=trips["pw"], trip_nw=trips["nw"])
    returncode, log = simulate(tmp_path, "noise_white", core=core, timeout=300)
    clean(returncode, log)
    assert figure(log, "false_flags") == expected


def test_noise_void_when_a_record_stops(tmp_path):
    returncode, log = simulate(tmp_path, "noise_white", core=standin("core", stall="{scale2*100e-9}"), timeout=300)
    void(returncode, log, "false_flags", "noise_peak_n", "noise_peak_p", "pulse_window_n", "pulse_window_p")


WINDOW = ("noise_peak_n", "noise_peak_p", "strike_peak_n", "strike_peak_p", "trip_ramp_n", "trip_ramp_p",
          "trip_pulse_n", "trip_pulse_p", "pulse_window_n", "pulse_window_p")


@pytest.mark.parametrize("bench", ["noise_white", "noise_lp"])
def test_noise_missing_record_fails(tmp_path, bench):
    missing = "white25_nw_2.pwl" if bench == "noise_white" else "lp5_nw_2.pwl"
    returncode, log = simulate(tmp_path, bench, noise=missing, timeout=300)
    assert "cannot open file" in log, log
    printed = [name for name in ("false_flags", *WINDOW) if name in figures(log)]
    assert not printed, log


# Head window, on stand-in heads that sense their own gates. Rb is large, so G
# follows its well times Cc / (Cc + Cg) with no high-pass to speak of.
def gate_core(**values):
    core = standin("core", rb="1e9", **values)
    assert "Einput input VSS e VSS {sign}" in core
    return core.replace("Einput input VSS e VSS {sign}", "Einput input VSS g r {sign}")


COUPLING = 40 / (40 + 10)
HEADS = {"n": ("pw", 20e-15), "p": ("nw", 30e-15)}

# least pulse over the true trip, at most one step of the bench's geometric bisection
PULSE_STEP = 16 ** (1 / 128)


def lag_gain(lag):
    """Peak of the stand-in's lag for a unit 300 ps pulse with 10 ps edges"""
    if lag == 0:
        return 1.0
    times = np.array([0, 10e-12, 310e-12, 320e-12, 3e-9])
    return float(segment_peaks(times, np.array([0, 1.0, 1.0, 0, 0]), 1.0, lag)[1].max())


def gate_noise_peak(well):
    tops = []
    for index in (1, 2, 3):
        times, values = excursion("white25", well, index)
        tops.append(values[times <= 500e-9].max())
    return COUPLING * max(tops) * 1e3, tops


# The largest p-well peak is in the last record and the largest n-well peak in
# the first, so a bench that kept the first or the last record would be caught.
def test_head_window_records_rank():
    _, tops_pw = gate_noise_peak("pw")
    _, tops_nw = gate_noise_peak("nw")
    assert int(np.argmax(tops_pw)) == 2 and int(np.argmax(tops_nw)) == 0


def check_trips(log, head, trip, lag):
    """The slow-ramp trip is the stand-in's own; the pulse trip lies within one bisection step above the
    least pulse that reaches it through the lag. Gives the least pulse and the bench's pulse trip."""
    assert figure(log, f"trip_ramp_{head}") == pytest.approx(trip * 1e3, abs=0.3)
    least = trip * 1e3 / lag_gain(lag)
    pulse = figure(log, f"trip_pulse_{head}")
    assert 0.998 * least <= pulse <= 1.002 * least * PULSE_STEP
    return least, pulse


@pytest.mark.parametrize("trip_n, trip_p, lag", [(0.095, 0.160, 150e-12), (0.130, 0.105, 0.0)])
def test_head_window_figures(tmp_path, trip_n, trip_p, lag):
    core = gate_core(trip_pw=trip_n, trip_nw=trip_p, lag=lag)
    returncode, log = simulate(tmp_path, "noise_white", core=core, timeout=300)
    clean(returncode, log)

    for head, trip in (("n", trip_n), ("p", trip_p)):
        well, charge = HEADS[head]
        noise = gate_noise_peak(well)[0]
        strike = COUPLING * strike_peak(charge, *WELL_RC[well]) * 1e3
        # The filesource's steps cross the records' corners, which reads the peaks about 1 percent low.
        assert figure(log, f"noise_peak_{head}") == pytest.approx(noise, rel=0.02)
        assert figure(log, f"strike_peak_{head}") == pytest.approx(strike, rel=5e-3)

        least, pulse = check_trips(log, head, trip, lag)

        low, high = figure(log, f"noise_peak_{head}"), figure(log, f"strike_peak_{head}")
        assert figure(log, f"pulse_window_{head}") == pytest.approx((pulse - low) / (high - low), rel=1e-4)
        assert figure(log, f"pulse_window_{head}") == pytest.approx((pulse - noise) / (strike - noise), rel=0.03, abs=0.05)


# A 2 ns, 200 uA pulse in a p-well record takes G_n 0.36 V up, far above the 20 fC strike.
def test_head_window_void_when_noise_beats_strike(tmp_path):
    records = {"white25_pw_1.pwl": pulse_record([(200e-9, 2e-9, 200e-6)])}
    core = gate_core(trip_pw=0.095, trip_nw=0.160)
    returncode, log = simulate(tmp_path, "noise_white", core=core, records=records, timeout=300)
    assert returncode == 0, log
    assert figure(log, "noise_peak_n") > figure(log, "strike_peak_n")
    assert "pulse_window_n" not in figures(log), log
    assert "pulse_window_p" in figures(log), log


def window_fault(fault, trip_n, trip_p):
    """Stand-in core with one fault, the head whose window figures must go and the one that must stay"""
    if fault == "never":
        # head_p trips beyond the ramp's reach
        return gate_core(trip_pw=trip_n, trip_nw=0.5), "p", "n"
    if fault == "idle_low":
        # LN idles low and rises on a trip, the edge the bench must not take
        core = gate_core(trip_pw=trip_n, trip_nw=trip_p)
        return core.replace("Eln LN VSS VDD yn 1", "Eln LN VSS yn VSS 1"), "n", "p"
    # a 5 ns lag needs 17 times the static trip for a 300 ps pulse
    return gate_core(trip_pw=trip_n, trip_nw=trip_p, lag=5e-9), None, None


@pytest.mark.parametrize("fault", ["never", "idle_low", "no_bracket"])
def test_head_window_void(tmp_path, fault):
    core, gone, kept = window_fault(fault, 0.095, 0.160)
    returncode, log = simulate(tmp_path, "noise_white", core=core, timeout=300)
    assert returncode == 0, log
    found = figures(log)

    if gone:
        assert not [name for name in WINDOW if name.endswith(gone) and name in found and "peak" not in name], log
        assert all(f"{name}_{kept}" in found for name in ("trip_ramp", "trip_pulse", "pulse_window")), log
    else:
        assert "trip_ramp_n" in found and "trip_ramp_p" in found, log
        assert not [name for name in ("trip_pulse_n", "trip_pulse_p", "pulse_window_n", "pulse_window_p") if name in found], log


def lag_crossing(lag, level):
    """Time after a 300 ps pulse's onset (10 ps edges, unit height) at which its first-order lag reaches level"""
    step = 1e-14
    times = np.arange(0, 1e-9, step)
    pulse = np.interp(times, [0, 10e-12, 310e-12, 320e-12], [0, 1, 1, 0])
    if lag == 0:
        lagged = pulse
    else:
        lagged = np.zeros_like(pulse)
        for k in range(1, len(times)):
            lagged[k] = lagged[k - 1] + (pulse[k] - lagged[k - 1]) * step / lag
    return float(times[np.argmax(lagged >= level)])


# head_window on the same stand-in heads. The bench drives 1.1 times the least
# tripping pulse for the delay, so the lagged gate reaches the trip at about
# 1 / 1.1 of the pulse's lagged peak.
@pytest.mark.parametrize("trip_n, trip_p, lag", [(0.050, 0.090, 150e-12), (0.080, 0.045, 0.0)])
def test_head_window_bench_figures(tmp_path, trip_n, trip_p, lag):
    core = gate_core(trip_pw=trip_n, trip_nw=trip_p, lag=lag)
    returncode, log = simulate(tmp_path, "head_window", core=core, timeout=300)
    clean(returncode, log)

    for head, trip in (("n", trip_n), ("p", trip_p)):
        least, pulse = check_trips(log, head, trip, lag)

        # The bisection's upper bound lies up to one step above the least pulse.
        late = lag_crossing(lag, lag_gain(lag) / 1.1) * 1e9
        early = lag_crossing(lag, lag_gain(lag) / (1.1 * PULSE_STEP)) * 1e9
        delay = figure(log, f"line_delay_{head}")
        assert early - 0.002 <= delay <= late + 0.002


@pytest.mark.parametrize("fault", ["never", "idle_low", "no_bracket"])
def test_head_window_bench_void(tmp_path, fault):
    core, gone, kept = window_fault(fault, 0.050, 0.090)
    returncode, log = simulate(tmp_path, "head_window", core=core, timeout=300)
    assert returncode == 0, log
    found = figures(log)

    names = ("trip_ramp", "trip_pulse", "line_delay")
    if gone:
        assert not [name for name in names if f"{name}_{gone}" in found], log
        assert all(f"{name}_{kept}" in found for name in names), log
    else:
        assert "trip_ramp_n" in found and "trip_ramp_p" in found, log
        assert not [f"{name}_{head}" for name in names[1:] for head in "np" if f"{name}_{head}" in found], log


def test_wake_missing_record_fails(tmp_path):
    returncode, log = simulate(tmp_path, "wake", noise="white25_nw_1.pwl")
    assert "cannot open file" in log, log
    assert "ready_ns" not in figures(log) and "spurious_flags" not in figures(log), log


def test_wake_breakpoints_on_samples():
    # The sawtooth that gives the filesource its breakpoints must repeat once per noise sample.
    deck = (ROOT / "benches" / "wake.spice").read_text()
    period = re.search(r"(?m)^Vsamples \S+ 0 pwl\(0 0 (\d+)p 1\) r=0$", deck)
    generator = (CASES / "noisegen.py").read_text()
    assert period and int(period[1]) == int(re.search(r"(?m)^SAMPLE_PS = (\d+)$", generator)[1])


# Power-down clamp and supply current

def test_pd_clamp_offsets(tmp_path):
    clamp = 3e3
    returncode, log = simulate(tmp_path, "pd_clamp", core=standin("core", rclamp=clamp))
    clean(returncode, log)

    def parallel(first, second):
        return first * second / (first + second)

    assert figure(log, "pw_offset_mv") == pytest.approx(10e-6 * parallel(WELLS["rpw"], clamp) * 1e3, rel=1e-3)
    assert figure(log, "nw_offset_mv") == pytest.approx(10e-6 * parallel(WELLS["rnw"], clamp) * 1e3, rel=1e-3)


@pytest.mark.parametrize("first, second", [(1e-6, 3e-6), (3e-6, 1e-6)])
def test_idd_mean(tmp_path, first, second):
    start, step = 40e-6, 70e-9
    core = standin("core", start=start, first=first, second=second, step=step)
    returncode, log = simulate(tmp_path, "idd", core=core)
    clean(returncode, log)

    points = [(0, start), (5e-9, start), (5.1e-9, first), (step, first), (step + 0.1e-9, second), (1, second)]
    assert figure(log, "armed_ua") == pytest.approx(pwl_mean(points, 10e-9, 210e-9) * 1e6, rel=2e-3)


@pytest.mark.parametrize("fault", [{"trip_pw": -0.1}, {"stall": 100e-9}], ids=["flag_set", "stalled"])
def test_idd_void(tmp_path, fault):
    core = standin("core", first=1e-6, second=1e-6, **fault)
    returncode, log = simulate(tmp_path, "idd", core=core)
    void(returncode, log, "armed_ua")


# Supply step. The stand-in's head_p senses VDD - NW, so the 50 mV rise reaches it
# high-passed by its own coupling network; a trip of 20 mV is passed, 200 mV is not.

@pytest.mark.parametrize("trip, flags", [(0.2, 0), (0.02, 1)], ids=["quiet", "set"])
def test_supply_step_flags(tmp_path, trip, flags):
    returncode, log = simulate(tmp_path, "supply_step", core=standin("core", trip_nw=trip))
    clean(returncode, log)
    assert figure(log, "step_flags") == flags


def test_supply_step_void_when_run_stops(tmp_path):
    returncode, log = simulate(tmp_path, "supply_step", core=standin("core", stall=50e-9))
    void(returncode, log, "step_flags")


# Rest. A negative trip puts the stand-in's head past its comparator with no
# excursion at all, so its line rests asserted and FLAG sets once RST falls.
ARMED = {"start": 3e-6, "first": 3e-6, "second": 3e-6}


@pytest.mark.parametrize("trips, lines, flag", [
    ({}, 0, 0),
    ({"trip_pw": -0.05}, 1, 1),
    ({"trip_nw": -0.05}, 1, 1),
    ({"trip_pw": -0.05, "trip_nw": -0.05}, 2, 1),
], ids=["quiet", "head_n", "head_p", "both"])
def test_rest_lines(tmp_path, trips, lines, flag):
    returncode, log = simulate(tmp_path, "rest", core=standin("core", **ARMED, **trips))
    clean(returncode, log)
    assert figure(log, "lines_asserted") == lines
    assert figure(log, "rest_flag") == flag


@pytest.mark.parametrize("fault", [{"first": 0, "second": 0}, {"stall": 20e-9}], ids=["bias_off", "stalled"])
def test_rest_void(tmp_path, fault):
    returncode, log = simulate(tmp_path, "rest", core=standin("core", **{**ARMED, **fault}))
    void(returncode, log, "lines_asserted", "rest_flag")


# Sense gate

@pytest.mark.parametrize("corner", [100e6, 350e6], ids=["100mhz", "350mhz"])
def test_head_ac_coupling_and_corner(tmp_path, corner):
    couple, gate = 40e-15, 10e-15
    bias = 1 / (2 * math.pi * corner * (couple + gate))
    core = standin("core", cc=couple, cg=gate, rb=bias)
    returncode, log = simulate(tmp_path, "head_ac", core=core)
    clean(returncode, log)

    ratio = 1e9 / corner
    assert figure(log, "coupling") == pytest.approx(couple / (couple + gate) * ratio / math.hypot(1, ratio), rel=2e-3)
    assert figure(log, "hp_corner_mhz") == pytest.approx(corner / 1e6, rel=0.02)


def test_head_ac_without_gate_fails(tmp_path):
    core = standin("core").replace("Ccouple e g ", "Ccouple e sense ").replace("Cgate g ", "Cgate sense ")
    core = core.replace("Rbias g r", "Rbias sense r")
    returncode, log = simulate(tmp_path, "head_ac", core=core)
    void(returncode, log, "coupling", "hp_corner_mhz")


# The stand-in senses its gate here, since the trip comes from a ramp at G. A
# comparator that lags X must not move the trip, which a fast strike would.
@pytest.mark.parametrize("ylag", [0.0, 300e-12])
def test_head_charge_ratios(tmp_path, ylag):
    trip = 0.12
    returncode, log = simulate(tmp_path, "head_charge", core=gate_core(trip_pw=trip, ylag=ylag))
    clean(returncode, log)

    # X moves 5 V per volt of G, so each ratio is a peak at G over the trip.
    strike = COUPLING * strike_peak(20e-15, *WELL_RC["pw"])
    times = np.array([0, 6e-9, 6.005e-9, 6.1e-9, 6.105e-9, 9e-9])
    currents = np.array([0, 0, 112.5e-6, 112.5e-6, 0, 0])
    noise = COUPLING * segment_peaks(times, currents, *WELL_RC["pw"])[1].max()
    assert figure(log, "qx_strike_ratio") == pytest.approx(strike / trip, rel=5e-3)
    assert figure(log, "qx_noise_ratio") == pytest.approx(noise / trip, rel=5e-3)


def test_head_charge_without_trip_fails(tmp_path):
    returncode, log = simulate(tmp_path, "head_charge", core=gate_core(trip_pw=0.5))
    void(returncode, log, "qx_strike_ratio", "qx_noise_ratio")


def test_head_charge_void_when_noise_run_stops(tmp_path):
    core = gate_core(trip_pw=0.12, stall="{(ipeak>0)*6.05e-9}")
    returncode, log = simulate(tmp_path, "head_charge", core=core)
    void(returncode, log, "qx_noise_ratio")


def test_head_charge_void_when_strike_run_stops(tmp_path):
    core = gate_core(trip_pw=0.12, stall="{(qstrike>0)*6.05e-9}")
    returncode, log = simulate(tmp_path, "head_charge", core=core)
    void(returncode, log, "qx_strike_ratio")
    assert "qx_noise_ratio" in figures(log), log


# Whole circuit with the sequencer

MAIN_TRIPS = {"trip_pw": trip_for(13.4, "pw"), "trip_nw": trip_for(23.8, "nw")}


# FLAG reaches 90 % about 1.6 ns after each strike with a 1.1 ns latch delay, and 2.6 ns with 2.1 ns.
@pytest.mark.parametrize("change, failures", [
    ({"delay": 1.1e-9}, 0),
    ({"delay": 2.1e-9}, 2),
    ({"trip_nw": trip_for(45, "nw")}, 1),
    ({"trip_pw": -0.1}, 5),
], ids=["on_time", "late", "nw_missed", "always_set"])
def test_main_counts_failed_steps(tmp_path, change, failures):
    returncode, log = simulate(tmp_path, "main", core=standin("core", **{**MAIN_TRIPS, **change}))
    if not failures:
        clean(returncode, log)
    assert figure(log, "failures") == failures


# The p-well strike must land 0.7 to 1.3 ns after READY.
@pytest.mark.parametrize("ready, failures", [(18.1e-9, 0), (17.5e-9, 1), (18.6e-9, 1)], ids=["on_time", "early", "late"])
def test_main_ready_before_strike(tmp_path, ready, failures):
    times = {"up1": ready, "down1": 1, "up2": 2, "down2": 3, "up3": 4, "down3": 5, "up4": 6,
             "clear1": 50e-9, "clear2": 94e-9}
    returncode, log = simulate(tmp_path, "main", core=standin("core", **MAIN_TRIPS), seq=standin("seq_io", **times))
    clean(returncode, log)
    assert figure(log, "failures") == failures


@pytest.mark.parametrize("fault", [{"hold": 3e-9}, {"stall": 30e-9}], ids=["unheld", "stalled"])
def test_main_fails(tmp_path, fault):
    returncode, log = simulate(tmp_path, "main", core=standin("core", **{**MAIN_TRIPS, **fault}))
    found = figures(log)
    if "stall" in fault:
        # a stopped transient prints no count at all
        assert "failures" not in found, log
    else:
        assert found["failures"][-1] > 0, log


def test_main_fails_without_sequencer(tmp_path):
    # The bench must stop before the transient, where d_cosim can hang; a time-out fails the test.
    returncode, log = simulate(tmp_path, "main", seq="missing", timeout=15)
    assert returncode != 0, log
    assert "sequencer_gate.cir" in log, log
    assert not re.search(r"(?m)^failures\s*=\s*0", log), log
    assert "failures" not in figures(log), log


def plant_flag(core, well, onset):
    """Core with an extra 40 fC strike that takes FLAG through mid-supply 50 ps before onset"""
    charge = 40e-15
    trip = MAIN_TRIPS[f"trip_{well}"]
    start = onset - 50e-12 - LATCH_DELAY - FLAG_RISE / 2 - strike_crossing(trip, charge, *WELL_RC[well])
    nodes = "VSS PW" if well == "pw" else "NW VSS"
    source = f"Iplant {nodes} exp(0 {charge / (FALL - RISE)} {start} {RISE} {start} {FALL})"
    assert core.count(".ends jords_core") == 1
    return core.replace(".ends jords_core", f"{source}\n.ends jords_core")


# A flag that comes before a strike's onset fails its step, although FLAG
# reaches 90 % within 2 ns of the onset.
@pytest.mark.parametrize("well, onset", [("pw", 19.1e-9), ("nw", 60e-9)])
def test_main_flag_before_strike_fails(tmp_path, well, onset):
    core = plant_flag(standin("core", **MAIN_TRIPS), well, onset)
    returncode, log = simulate(tmp_path, "main", core=core)
    clean(returncode, log)
    assert figure(log, "failures") == 1


def spurious(windows, trips):
    """Armed windows in which the first noise record of either well crosses its trip"""
    def hits(scale, edge):
        found = []
        for start, stop in windows:
            hit = False
            for well, trip in trips.items():
                times, values = excursion("white25", well, 1)
                inside = (times >= start + edge) & (times <= stop - edge)
                hit |= bool(np.any(values[inside] > scale * trip))
            found.append(hit)
        return found

    nominal = hits(1, 0)
    for scale in (0.99, 1.01):
        for edge in (-1e-9, 1e-9):
            assert hits(scale, edge) == nominal, "a noise peak sits too close to a trip or to a window edge"
    return sum(nominal)


def wake_times(delays):
    """Stand-in sequencer times for READY rising these delays after each fall of PD in the wake bench"""
    falls, rises = crossings((ROOT / "benches" / "wake.spice").read_text(), "Vpd")
    times = {f"up{k + 1}": fall + delay * 1e-9 for k, (fall, delay) in enumerate(zip(falls, delays))}
    times.update({f"down{k + 1}": rise for k, rise in enumerate(rises)})
    return falls, times


def test_wake_with_sequencer(tmp_path):
    falls, _ = crossings((ROOT / "benches" / "wake.spice").read_text(), "Vpd")
    edges = [CLOCK_FIRST + CLOCK_PERIOD * math.floor((fall - CLOCK_FIRST) / CLOCK_PERIOD + 1) for fall in falls]
    readies = [edge + 2 * CLOCK_PERIOD for edge in edges]
    trips = {"pw": 0.084, "nw": 0.110}

    core = standin("core", trip_pw=trips["pw"], trip_nw=trips["nw"])
    returncode, log = simulate(tmp_path, "wake", core=core)
    clean(returncode, log)

    # READY also carries the drivers' delay after the third edge.
    worst = max(ready - fall for ready, fall in zip(readies, falls))
    assert 0 <= figure(log, "ready_ns") - worst * 1e9 < 0.2
    assert figure(log, "spurious_flags") == spurious([(ready, ready + 100e-9) for ready in readies], trips)


# Each wake-up is the slowest once. With a 2.5 ns delay the first armed window
# closes 3 ns before an n-well noise peak, which the longer delays take in.
@pytest.mark.parametrize("delays", [
    (12.5, 9.0, 10.0, 11.0),
    (2.5, 12.7, 11.0, 10.0),
    (10.0, 9.0, 12.9, 11.0),
    (9.0, 10.0, 11.0, 13.0),
])
def test_wake_worst_delay_and_flags(tmp_path, delays):
    falls, times = wake_times(delays)
    trips = {"pw": 0.080, "nw": 0.094}
    core = standin("core", trip_pw=trips["pw"], trip_nw=trips["nw"])
    returncode, log = simulate(tmp_path, "wake", core=core, seq=standin("seq_io", **times))
    clean(returncode, log)

    assert figure(log, "ready_ns") == pytest.approx(max(delays), abs=1e-3)
    windows = [(fall + delay * 1e-9, fall + delay * 1e-9 + 100e-9) for fall, delay in zip(falls, delays)]
    assert figure(log, "spurious_flags") == spurious(windows, trips)


@pytest.mark.parametrize("fault", ["ready", "stall"])
def test_wake_void(tmp_path, fault):
    # READY stays low in the third wake-up, or the run stops inside the last window
    _, times = wake_times((10.0,) * 4)
    seq = standin("seq_io", on3=0, **times) if fault == "ready" else standin("seq_io", **times)
    core = standin("core", stall=440e-9 if fault == "stall" else 0)
    returncode, log = simulate(tmp_path, "wake", core=core, seq=seq)
    void(returncode, log, "ready_ns", "spurious_flags")


# Power-up

POWERUP_ONSET = 10.013e-6

# The replica nodes must move after the supply ramps, as the real ones do, or the
# settling measures find nothing to time.
POWERUP_SETTLE = {"settle_pw": 2e-6, "settle_nw": 2e-6}


def powerup_core(core):
    # While the wells' supply lags VDD, the stand-in's head_p sets the latch in the
    # same picosecond as RST clears it. The latch is unknown for 1 ps, and with a
    # 1 ps fall against a longer rise the delay buffer holds that unknown for good.
    model = "rise_delay={standin_delay} fall_delay=1p"
    assert model in core, "the stand-in's delay model has changed"
    return core.replace(model, "rise_delay={standin_delay} fall_delay={standin_delay}")


# FLAG reaches 90 % about 0.7 ns after the strike with the stand-in's 0.2 ns
# latch delay, and 2.6 ns with 2.1 ns.
@pytest.mark.parametrize("change, failures", [
    ({}, 0),
    ({"delay": 2.1e-9}, 1),
    ({"trip_pw": trip_for(45, "pw")}, 1),
    ("planted", 1),
], ids=["on_time", "late", "missed", "flag_before_strike"])
def test_powerup_counts_failures(tmp_path, change, failures):
    if change == "planted":
        core = plant_flag(standin("core", **MAIN_TRIPS, **POWERUP_SETTLE), "pw", POWERUP_ONSET)
    else:
        core = standin("core", **{**MAIN_TRIPS, **POWERUP_SETTLE, **change})
    returncode, log = simulate(tmp_path, "powerup", core=powerup_core(core), timeout=300)
    assert returncode == 0, log
    if not failures:
        clean(returncode, log)
    assert figure(log, "failures") == failures


# Replica ramps from 0 V: the last time each left 2 mV of its final value, from
# VDD valid at 1 us, is settle x (1 - 2 mV / replica) - 1 us.
@pytest.mark.parametrize("settle_pw, settle_nw", [(5e-6, 3e-6), (3e-6, 5e-6)])
def test_powerup_replica_settling_takes_the_later(tmp_path, settle_pw, settle_nw):
    core = standin("core", **MAIN_TRIPS, settle_pw=settle_pw, settle_nw=settle_nw)
    returncode, log = simulate(tmp_path, "powerup", core=powerup_core(core), timeout=300)
    clean(returncode, log)
    expected_n = (settle_pw * (1 - 0.002 / 0.5) - 1e-6) * 1e6
    expected_p = (settle_nw * (1 - 0.002 / 1.3) - 1e-6) * 1e6
    assert figure(log, "replica_n_us") == pytest.approx(expected_n, abs=0.01)
    assert figure(log, "replica_p_us") == pytest.approx(expected_p, abs=0.01)
    assert figure(log, "replica_settle_us") == pytest.approx(max(expected_n, expected_p), abs=0.01)


def test_powerup_replica_still_moving_is_void(tmp_path):
    core = standin("core", **MAIN_TRIPS, settle_pw=2e-6, settle_nw=12e-6)
    returncode, log = simulate(tmp_path, "powerup", core=powerup_core(core), timeout=300)
    void(returncode, log, "replica_settle_us")


def test_powerup_void_when_run_stops(tmp_path):
    core = standin("core", **MAIN_TRIPS, **POWERUP_SETTLE, stall=POWERUP_ONSET + 3e-9)
    returncode, log = simulate(tmp_path, "powerup", core=powerup_core(core), timeout=300)
    void(returncode, log, "failures")


# Well loads

@pytest.mark.parametrize("cpw, cnw", [(66e-15, 55e-15), (50e-15, 70e-15)])
def test_wells_capacitance(tmp_path, cpw, cnw):
    wells = standin("wells", **{**WELLS, "cpw": cpw, "cnw": cnw})
    returncode, log = simulate(tmp_path, "wells_cap", wells=wells)
    clean(returncode, log)
    assert figure(log, "cpw_ff") == pytest.approx(cpw * 1e15, rel=1e-3)
    assert figure(log, "cnw_ff") == pytest.approx(cnw * 1e15, rel=1e-3)


def test_wells_without_nwell_fails(tmp_path):
    wells = standin("wells", **WELLS)
    wells = wells[:wells.index(".subckt well_nw")]
    returncode, log = simulate(tmp_path, "wells_cap", wells=wells)
    assert "cpw_ff" not in figures(log) and "cnw_ff" not in figures(log), log


# Device noise at the sense gates

BOLTZMANN, KELVIN = 1.380649e-23, 300.15


def gate_noise_mv(couple, gate, bias, well_resistance, well_capacitance):
    """RMS from 10 MHz to 10 GHz at the stand-in's sense gate, from Rb and the well's shunt"""
    frequency = np.logspace(7, 10, 200001)
    omega = 2j * np.pi * frequency
    pole = np.abs(1 + omega * bias * (couple + gate)) ** 2
    well = 4 * BOLTZMANN * KELVIN * well_resistance / np.abs(1 + omega * well_resistance * well_capacitance) ** 2
    density = 4 * BOLTZMANN * KELVIN * bias / pole + well * np.abs(omega * bias * couple) ** 2 / pole
    return math.sqrt(np.trapezoid(density, frequency)) * 1e3


@pytest.mark.parametrize("wells", [{"rpw": 2.25e3, "cpw": 66e-15, "rnw": 8e3, "cnw": 30e-15},
                                   {"rpw": 8e3, "cpw": 30e-15, "rnw": 2.25e3, "cnw": 66e-15}],
                         ids=["pw_quieter", "nw_quieter"])
def test_head_noise_at_gates(tmp_path, wells):
    couple, gate, bias = 40e-15, 10e-15, 30e3
    core = standin("core", cc=couple, cg=gate, rb=bias)
    returncode, log = simulate(tmp_path, "head_noise", core=core, wells=standin("wells", **wells))
    clean(returncode, log)

    expected_n = gate_noise_mv(couple, gate, bias, wells["rpw"], wells["cpw"])
    expected_p = gate_noise_mv(couple, gate, bias, wells["rnw"], wells["cnw"])
    assert abs(expected_n - expected_p) > 0.1 * min(expected_n, expected_p)
    assert figure(log, "gate_n_mv") == pytest.approx(expected_n, rel=0.01)
    assert figure(log, "gate_p_mv") == pytest.approx(expected_p, rel=0.01)


@pytest.mark.parametrize("fault", ["no_gate", "replica_low"])
def test_head_noise_void(tmp_path, fault):
    if fault == "no_gate":
        core = standin("core").replace("Ccouple e g ", "Ccouple e sense ").replace("Cgate g ", "Cgate sense ")
        core = core.replace("Rbias g r", "Rbias sense r")
    else:
        core = standin("core", replica_pw=-0.2)
    returncode, log = simulate(tmp_path, "head_noise", core=core)
    void(returncode, log, "gate_n_mv", "gate_p_mv")
