#!/usr/bin/env python3
"""Co-sizing sweep of head_n's shunt length against the well load at the typical corner."""

import argparse
import csv
import hashlib
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("head_n", "head_p", "keeper", "tail", "outdrv")
SHUNT = "XMh1"

LENGTHS_UM = (0.35, 0.5, 0.7, 1.0)
WELL_SCALES = (0.5, 1.0, 1.5, 2.0)
CORNER = "tt"
VDD = 1.8
TEMPERATURE = 27

SENTINEL = -999
NOISE_RECORD = 200e-9
NOISE_SEEDS = {"pw": 1, "nw": 101}
STRIKE_TRAN = "tran 2p 9n 0 10p"
STRIKE_WINDOWS = ("3.5n", "5.9n", "8.9n")

# A run to the last point of a record once stopped there with a timestep too
# small, so every run ends 0.5 ns short of it.
NOISE_END = "199.5n"
NOISE_WINDOWS = ("0.2n", "0.3n", NOISE_END)
WHITE_TRAN = f"tran 1p {NOISE_END} 0 5p"

# Low-passed noise has no 5 ps ramps. At L = 0.7 um and the nominal load a
# 20 ps limit took a quarter of the time of 5 ps and put head_n's threshold
# one step (3 percent) lower.
LOWPASS_TRAN = f"tran 1p {NOISE_END} 0 20p"


class SweepError(Exception):
    pass


@dataclass(frozen=True)
class Search:
    low: float
    high: float
    steps: int
    geometric: bool = False
    bracket: bool = False

    def middle(self, low, high):
        return math.sqrt(low * high) if self.geometric else (low + high) / 2


# Charge in C; noise in uA RMS, the scale applied to the 1 uA records.
STRIKE = Search(2e-15, 60e-15, 7, bracket=True)
WHITE = Search(10.0, 80.0, 5, geometric=True)
LOWPASS = Search(1.0, 32.0, 7, geometric=True)


@dataclass(frozen=True)
class Trial:
    pw: float
    nw: float
    before: float
    peak: float
    supply: float
    line_n: float
    line_p: float


@dataclass(frozen=True)
class Verdict:
    flag: bool
    pw: bool
    nw: bool


@dataclass(frozen=True)
class Bracket:
    low: float
    high: float
    seen_low: bool
    seen_high: bool

    def outcome(self):
        if not self.seen_high:
            return Outcome(">", self.low)
        if not self.seen_low:
            return Outcome("<=", self.high)
        return Outcome("=", self.high)


@dataclass(frozen=True)
class Outcome:
    """A search result: exact ("="), a bound ("<=" or ">"), or "fail" with a reason"""
    relation: str
    value: float = math.nan
    reason: str = ""

    def text(self, scale, digits):
        if self.relation == "fail":
            return "fail"
        number = f"{self.value * scale:.{digits}f}"
        return number if self.relation == "=" else self.relation + number


NOT_RUN = Outcome("fail", reason="not run")


# ngspice logs

def trials(log, tag):
    if "COSIZING END" not in (line.strip() for line in log.splitlines()):
        raise SweepError("the ngspice log ends before the control script did")
    found = []
    for line in log.splitlines():
        fields = line.split()
        if not fields or fields[0] != "TRIAL":
            continue
        if len(fields) != 9 or fields[1] != tag:
            raise SweepError(f"garbled trial line: {line.strip()!r}")
        try:
            numbers = [float(text) for text in fields[2:]]
        except ValueError:
            raise SweepError(f"garbled trial line: {line.strip()!r}") from None
        if not all(map(math.isfinite, numbers)):
            raise SweepError(f"garbled trial line: {line.strip()!r}")
        found.append(Trial(*numbers))
    if not found:
        raise SweepError("the ngspice log holds no trial")
    return found


def judge(trial):
    """FLAG, and whether each head pulled its line past mid-supply"""
    where = f"at {trial.pw:g}/{trial.nw:g}"
    if SENTINEL in (trial.before, trial.peak, trial.supply, trial.line_n, trial.line_p):
        raise SweepError(f"a measure did not run {where}")
    if abs(trial.supply - VDD) > 0.01 * VDD:
        raise SweepError(f"VDD read {trial.supply:g} V {where}")
    half = trial.supply / 2
    if trial.before > half:
        raise SweepError(f"FLAG was already high before the stimulus {where}")
    verdict = Verdict(trial.peak > half, trial.line_n < half, trial.line_p > half)
    if verdict.flag != (verdict.pw or verdict.nw):
        raise SweepError(f"FLAG disagrees with the lines LN and LP {where}")
    return verdict


def bisect(search, runs, value, hit):
    """Replay a bisection from its runs in order; value and hit read one run"""
    pending = iter(runs)

    def take(expected):
        run = next(pending, None)
        if run is None:
            raise SweepError("the search stopped early")
        if not math.isclose(value(run), expected, rel_tol=1e-4):
            raise SweepError(f"ran {value(run):g} where the bisection expects {expected:g}")
        return hit(run)

    def finish(bracket):
        if next(pending, None) is not None:
            raise SweepError("the search ran past its end")
        return bracket

    low, high = search.low, search.high
    if search.bracket:
        if not take(high):
            return finish(Bracket(high, high, True, False))
        if take(low):
            return finish(Bracket(low, low, False, True))

    seen_low = seen_high = search.bracket
    for _ in range(search.steps):
        middle = search.middle(low, high)
        if take(middle):
            high, seen_high = middle, True
        else:
            low, seen_low = middle, True
    return finish(Bracket(low, high, seen_low, seen_high))


def strike_outcome(runs):
    return bisect(STRIKE, runs, lambda run: run.pw, lambda run: judge(run).flag).outcome()


def noise_outcomes(search, runs):
    """FLAG with equal noise on both wells, then each head alone"""
    steps, checks = runs[:search.steps], runs[search.steps:]
    pw = bisect(search, steps, lambda run: run.pw, lambda run: judge(run).pw)
    nw = bisect(search, steps, lambda run: run.nw, lambda run: judge(run).nw)

    upper, lower = min(pw.high, nw.high), min(pw.low, nw.low)
    if len(checks) != 2:
        raise SweepError(f"{len(checks)} runs with equal noise on both wells where 2 belong")
    for run, level in zip(checks, (upper, lower)):
        if not (math.isclose(run.pw, level, rel_tol=1e-4) and math.isclose(run.nw, level, rel_tol=1e-4)):
            raise SweepError(f"ran {run.pw:g}/{run.nw:g} where both wells expect {level:g}")
    at_upper, at_lower = judge(checks[0]).flag, judge(checks[1]).flag

    if at_lower:
        if lower != search.low:
            raise SweepError(f"FLAG set at {lower:g} on both wells, where neither head trips alone")
        flag = Outcome("<=", lower)
    elif at_upper:
        flag = Outcome("=", upper)
    elif upper == search.high:
        flag = Outcome(">", upper)
    else:
        raise SweepError(f"FLAG stayed low at {upper:g} on both wells, where one head trips alone")
    return flag, pw.outcome(), nw.outcome()


def shunt_and_wells(log):
    """Nh1's resistance per length and the p-well load per scale from the small-signal deck"""
    resistance, capacitance = {}, {}
    for line in log.splitlines():
        fields = line.split()
        if not fields or fields[0] not in ("SHUNT", "WELL"):
            continue
        try:
            key, number = float(fields[1]), float(fields[2])
        except (IndexError, ValueError):
            raise SweepError(f"garbled line: {line.strip()!r}") from None
        if len(fields) != 3 or not number > 0 or not math.isfinite(number):
            raise SweepError(f"garbled line: {line.strip()!r}")
        (resistance if fields[0] == "SHUNT" else capacitance)[key] = number
    missing = [f"L={length:g}" for length in LENGTHS_UM if length not in resistance]
    missing += [f"{scale:g}x" for scale in WELL_SCALES if scale not in capacitance]
    if missing:
        raise SweepError("no small-signal result for " + ", ".join(missing))
    return resistance, capacitance


def tau(resistance, capacitance):
    return resistance * capacitance


# netlists

def continued(lines, start):
    end = start + 1
    while end < len(lines) and lines[end].lstrip().startswith("+"):
        end += 1
    return end


def shunt_span(lines):
    starts = [index for index, line in enumerate(lines)
              if line.split()[:1] and line.split()[0].lower() == SHUNT.lower()]
    if len(starts) != 1:
        raise SweepError(f"head_n holds {len(starts)} instances named {SHUNT}")
    return starts[0], continued(lines, starts[0])


def with_length(netlist, length):
    lines = netlist.splitlines()
    start, end = shunt_span(lines)
    card = "\n".join(lines[start:end])
    card, count = re.subn(r"(?<=\s)L=\S+", f"L={length:g}", card)
    if count != 1:
        raise SweepError(f"{SHUNT} has {count} L= settings")
    return "\n".join(lines[:start] + [card] + lines[end:]) + "\n"


def shunt_copy(netlist, length, name, drain):
    """Nh1 as a lone device with its drain moved to a node of our own"""
    lines = with_length(netlist, length).splitlines()
    start, end = shunt_span(lines)
    tokens = " ".join(line.lstrip().lstrip("+") for line in lines[start:end]).split()
    return " ".join([name, drain] + tokens[2:])


# decks

def kit():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SweepError("PDK_ROOT is not set")
    library = Path(pdk) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise SweepError(f"no SKY130 library at {library}")
    return library


def label(number):
    return f"{number:g}".replace(".", "p")


def point_name(length, scale):
    return f"L{label(length)}_w{label(scale)}"


MACRO_BENCH = """\
.param vdd={vdd} wscale={scale}

Vdd VDD 0 {{vdd}}
Vwell VDDW 0 {{vdd}}
Vrst rst_src 0 pwl(0 {{vdd}} {rst_high} {{vdd}} {rst_low} 0)
Rrst rst_src RST 1k
Ven en_src 0 {{vdd}}
Ren en_src EN 1k
Vpd pd_src 0 0
Rpd pd_src PD 1k

Xcore VDD 0 PD PW NW RST EN FLAG jords_core
Xpw PW VDDW 0 well_pw wscale={{wscale}}
Xnw NW VDDW 0 well_nw wscale={{wscale}}
Cflag FLAG 0 20f
"""

RUN = """\
{stimulus}
reset
{tran}
let before = {sentinel}
let peak = {sentinel}
let supply = {sentinel}
let line_n = {sentinel}
let line_p = {sentinel}
meas tran before max v(flag) from={start} to={onset}
meas tran peak max v(flag) from={onset} to={end}
meas tran supply find v(vdd) at={end}
meas tran line_n min v(xcore.ln) from={onset} to={end}
meas tran line_p max v(xcore.lp) from={onset} to={end}
echo "TRIAL {tag} $&trial_n $&trial_p $&before $&peak $&supply $&line_n $&line_p"
if before = {sentinel}
  let void = 1
end
if peak = {sentinel}
  let void = 1
end
if supply = {sentinel}
  let void = 1
end
if line_n = {sentinel}
  let void = 1
end
if line_p = {sentinel}
  let void = 1
end
let flagged = 0
let hit_n = 0
let hit_p = 0
if peak > supply/2
  let flagged = 1
end
if line_n < supply/2
  let hit_n = 1
end
if line_p > supply/2
  let hit_p = 1
end
if before > supply/2
  let void = 1
end
"""


def indent(text, depth):
    return "".join("  " * depth + line + "\n" if line else "\n" for line in text.splitlines())


def state(search, wells):
    # Every vector that lives across runs is made before the first analysis, in
    # the constants plot. A counter made between runs, inside the bracket's if
    # blocks, was not found once the next run had started.
    text = ""
    for well in wells:
        text += f"let low_{well} = {search.low:.6e}\nlet high_{well} = {search.high:.6e}\n"
    return text + ("let trial_n = 0\nlet trial_p = 0\nlet steps = 0\nlet void = 0\n"
                   "let flagged = 0\nlet hit_n = 0\nlet hit_p = 0\n")


def step_loop(search, updates, body):
    return (f"while steps < {search.steps}\n" + indent(body, 1)
            + "  if void = 1\n    let steps = 1000\n  else\n" + indent(updates, 2)
            + "    let steps = steps + 1\n  end\nend\n")


def update(well, hit):
    return f"if {hit} = 1\n  let high_{well} = trial_{well}\nelse\n  let low_{well} = trial_{well}\nend\n"


def strike_control():
    run = RUN.format(stimulus="alterparam qstrike=$&trial_n", tran=STRIKE_TRAN, sentinel=SENTINEL,
                     tag="strike", start=STRIKE_WINDOWS[0], onset=STRIKE_WINDOWS[1], end=STRIKE_WINDOWS[2])
    loop = step_loop(STRIKE, update("n", "flagged"), "let trial_n = (low_n + high_n)/2\n" + run)
    return (state(STRIKE, "n")
            + "\n* the top of the range must set FLAG and the bottom must not\n"
            + "let trial_n = high_n\n" + run
            + "if void = 0\n  if flagged = 1\n    let trial_n = low_n\n" + indent(run, 2)
            + "    if void = 0\n      if flagged = 0\n" + indent(loop, 4)
            + "      end\n    end\n  end\nend\n")


def noise_control(search, tran, tag):
    run = RUN.format(stimulus="alterparam nscale_pw=$&trial_n\nalterparam nscale_nw=$&trial_p",
                     tran=tran, sentinel=SENTINEL, tag=tag,
                     start=NOISE_WINDOWS[0], onset=NOISE_WINDOWS[1], end=NOISE_WINDOWS[2])
    middle = "sqrt(low_{0}*high_{0})" if search.geometric else "(low_{0} + high_{0})/2"
    choose = f"let trial_n = {middle.format('n')}\nlet trial_p = {middle.format('p')}\n"
    loop = step_loop(search, update("n", "hit_n") + update("p", "hit_p"), choose + run)
    checks = ""
    for bound in ("high", "low"):
        checks += (f"if void = 0\n  let trial_n = {bound}_n\n  if {bound}_p < {bound}_n\n"
                   f"    let trial_n = {bound}_p\n  end\n  let trial_p = trial_n\n"
                   + indent(run, 1) + "end\n")
    # Each well's amplitude is bisected against its own head's line, then FLAG is
    # checked with both wells at the same amplitude just above and below.
    return (state(search, "np") + "\n" + loop
            + "\n* both wells at the least amplitude that tripped a head, then at the largest that tripped none\n"
            + checks)


def deck_head(title, library, includes):
    lines = [f"* {title}", f".lib {library} {CORNER}"]
    lines += [f".include {path}" for path in includes]
    lines += [f".temp {TEMPERATURE}", ""]
    return "\n".join(lines) + "\n"


def control(body):
    return ".control\nset num_threads=1\n\n" + body + "\necho \"COSIZING END\"\n.endc\n.end\n"


def strike_deck(library, includes, length, scale):
    bench = MACRO_BENCH.format(vdd=VDD, scale=scale, rst_high="3n", rst_low="3.05n")
    return (deck_head(f"co-sizing: least p-well strike that sets FLAG, Nh1 L={length:g} um, "
                      f"well load {scale:g}x", library, includes)
            + bench
            + "\n* double-exponential strike into the p-well\n"
              ".param qstrike=20f tstrike=6n tr_strike=10p tf_strike=100p\n"
              "Istrike 0 PW exp(0 {qstrike/(tf_strike-tr_strike)} {tstrike} {tr_strike} "
              "{tstrike} {tf_strike})\n\n"
            + control(strike_control()))


def noise_deck(library, includes, length, scale, kind, records):
    search, tran = (WHITE, WHITE_TRAN) if kind == "white" else (LOWPASS, LOWPASS_TRAN)
    bench = MACRO_BENCH.format(vdd=VDD, scale=scale, rst_high="0.15n", rst_low="0.2n")
    models = ""
    for well, path in records.items():
        models += (f".model noise_{well} filesource (file=\"{path}\" amploffset=[0] amplscale=[{{nscale_{well}}}]\n"
                   f"+ timeoffset=0 timescale=1 timerelative=false amplstep=false)\n")
    return (deck_head(f"co-sizing: least {kind} noise that sets FLAG, Nh1 L={length:g} um, "
                      f"well load {scale:g}x", library, includes)
            + bench
            + "\n* noise on both wells, scaled from records of 1 uA RMS\n"
              ".param nscale_pw=1 nscale_nw=1\n"
            + models
            + "a_pw [%id(0 PW)] noise_pw\n"
              "a_nw [%id(0 NW)] noise_nw\n\n"
            + control(noise_control(search, tran, kind)))


def small_signal_deck(library, netlist):
    lines = ["* co-sizing: Nh1 resistance at PW = 0 and the p-well load, small signal",
             f".lib {library} {CORNER}", f".include {ROOT / 'benches' / 'wells.spice'}",
             f".temp {TEMPERATURE}", "", f"Vdd VDD 0 {VDD}", "Vss VSS 0 0", ""]
    body = ["ac lin 1 1meg 1meg"]
    for index, length in enumerate(LENGTHS_UM):
        lines.append(f"Vd{index} D{index} 0 dc 0 ac 1")
        lines.append(shunt_copy(netlist, length, f"XMh1_{index}", f"D{index}"))
        body += [f"let r{index} = {SENTINEL}", f"let r{index} = -1/real(i(vd{index}))",
                 f"echo \"SHUNT {length:g} $&r{index}\""]
    lines.append("")
    for index, scale in enumerate(WELL_SCALES):
        lines.append(f"Vw{index} W{index} 0 dc 0 ac 1")
        lines.append(f"Xpw{index} W{index} VDD VSS well_pw wscale={scale:g}")
        body += [f"let c{index} = {SENTINEL}",
                 f"let c{index} = -imag(i(vw{index}))/(2*pi*real(frequency))",
                 f"echo \"WELL {scale:g} $&c{index}\""]
    return "\n".join(lines) + "\n\n" + control("\n".join(body) + "\n")


# running

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
TIMEOUT = 1800


def simulate(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    name = folder.name + ".spice"
    (folder / name).write_text(deck)
    log = folder / (folder.name + ".log")
    start = time.monotonic()
    try:
        with open(log, "w") as stream:
            subprocess.run(["ngspice", "-b", name], cwd=folder, stdout=stream,
                           stderr=subprocess.STDOUT, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        with open(log, "a") as stream:
            stream.write(f"\ncosizing: ngspice stopped after {TIMEOUT} s\n")
    return log.read_text(errors="replace"), time.monotonic() - start


def noise_records(build):
    folder = build / "noise"
    generator = ROOT / "tests" / "cases" / "noisegen.py"
    environment = {**os.environ, "OPENBLAS_NUM_THREADS": "1", "OMP_NUM_THREADS": "1"}
    records = {}
    for kind in ("white", "lp"):
        records[kind] = {}
        for well, seed in NOISE_SEEDS.items():
            path = folder / f"{kind}1u_{well}_{seed}.pwl"
            subprocess.run([sys.executable, str(generator), "write", kind, "1e-6", str(seed), str(path),
                            "--duration", f"{NOISE_RECORD:g}"], check=True, env=environment)
            records[kind][well] = path.resolve()
    return records


def pyplot():
    # The plot is part of the committed result, so a missing matplotlib is
    # installed rather than skipped.
    try:
        import matplotlib
    except ImportError:
        print("cosizing: matplotlib is not installed, installing it with pip", flush=True)
        subprocess.run([sys.executable, "-m", "pip", "install", "--quiet", "matplotlib"], check=True)
        import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot as plot
    return plot


@dataclass
class Noise:
    flag: Outcome = NOT_RUN
    pw: Outcome = NOT_RUN
    nw: Outcome = NOT_RUN


@dataclass
class Point:
    length: float
    scale: float
    resistance: float = math.nan
    capacitance: float = math.nan
    strike: Outcome = NOT_RUN
    white: Noise = field(default_factory=Noise)
    lowpass: Noise = field(default_factory=Noise)

    @property
    def tau(self):
        return tau(self.resistance, self.capacitance)

    def failures(self):
        named = (("strike", self.strike), ("white", self.white.flag), ("lp", self.lowpass.flag))
        found = [f"{name}: {outcome.reason}" for name, outcome in named if outcome.relation == "fail"]
        if math.isnan(self.resistance) or math.isnan(self.capacitance):
            found.append("small signal: no result")
        return found


def failed(error):
    return Outcome("fail", reason=str(error))


def record(point, kind, log):
    try:
        if kind == "strike":
            point.strike = strike_outcome(trials(log, kind))
        else:
            search = WHITE if kind == "white" else LOWPASS
            outcomes = Noise(*noise_outcomes(search, trials(log, kind)))
            setattr(point, "white" if kind == "white" else "lowpass", outcomes)
    except SweepError as error:
        if kind == "strike":
            point.strike = failed(error)
        else:
            setattr(point, "white" if kind == "white" else "lowpass",
                    Noise(failed(error), failed(error), failed(error)))


def sweep(build, netlists, jobs):
    library = kit()
    if shutil.which("ngspice") is None:
        raise SweepError("ngspice is not on PATH")
    missing = [cell for cell in CELLS if not (netlists / f"{cell}.spice").is_file()]
    if missing:
        raise SweepError(f"no netlist in {netlists} for " + ", ".join(missing))
    head = (netlists / "head_n.spice").read_text()

    build.mkdir(parents=True, exist_ok=True)
    records = noise_records(build)
    points = {(length, scale): Point(length, scale) for length in LENGTHS_UM for scale in WELL_SCALES}

    work = [(("small signal",), build / "small_signal", small_signal_deck(library, head))]
    for length in LENGTHS_UM:
        copy = build / f"L{label(length)}" / "head_n.spice"
        copy.parent.mkdir(parents=True, exist_ok=True)
        copy.write_text(with_length(head, length))
        includes = [copy] + [netlists / f"{cell}.spice" for cell in CELLS[1:]]
        includes += [ROOT / "netlist" / "jords_core.spice", ROOT / "benches" / "wells.spice"]
        for scale in WELL_SCALES:
            name = point_name(length, scale)
            for kind in ("white", "lp"):
                work.append(((length, scale, kind), build / f"{name}_{kind}",
                             noise_deck(library, includes, length, scale, kind, records[kind])))
            work.append(((length, scale, "strike"), build / f"{name}_strike",
                         strike_deck(library, includes, length, scale)))

    # The long white-noise decks go first, so the pool ends evenly.
    ranks = {"small signal": 0, "white": 1, "lp": 2, "strike": 3}
    work.sort(key=lambda job: ranks[job[0][-1]])
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [(key, pool.submit(simulate, folder, deck)) for key, folder, deck in work]
        for key, future in futures:
            log, seconds = future.result()
            if key[0] == "small signal":
                print(f"cosizing: small signal took {seconds:.0f} s", flush=True)
                try:
                    resistance, capacitance = shunt_and_wells(log)
                except SweepError as error:
                    print(f"cosizing: small signal failed: {error}", flush=True)
                    continue
                for point in points.values():
                    point.resistance = resistance[point.length]
                    point.capacitance = capacitance[point.scale]
                continue
            length, scale, kind = key
            print(f"cosizing: L={length:g} um, {scale:g}x, {kind} took {seconds:.0f} s", flush=True)
            record(points[length, scale], kind, log)
    return list(points.values())


# results

COLUMNS = ("length_um", "well_scale", "r_nh1_kohm", "c_pw_ff", "tau_ps", "qmin_fc",
           "white_ua", "white_pw_ua", "white_nw_ua", "lp_ua", "lp_pw_ua", "lp_nw_ua")


def number(value, scale, digits):
    return "fail" if math.isnan(value) else f"{value * scale:.{digits}f}"


def rows(points):
    for point in points:
        yield (f"{point.length:g}", f"{point.scale:g}",
               number(point.resistance, 1e-3, 3), number(point.capacitance, 1e15, 1),
               number(point.tau, 1e12, 0), point.strike.text(1e15, 1),
               *(outcome.text(1, 1) for outcome in (point.white.flag, point.white.pw, point.white.nw)),
               *(outcome.text(1, 2) for outcome in (point.lowpass.flag, point.lowpass.pw, point.lowpass.nw)))


def fingerprints(netlists):
    """Short digests of the leaf netlists, without xschem's path line"""
    found = []
    for cell in CELLS:
        lines = (netlists / f"{cell}.spice").read_text().splitlines()
        body = "\n".join(line for line in lines if not line.startswith("** sch_path"))
        found.append(f"{cell} {hashlib.sha256(body.encode()).hexdigest()[:10]}")
    return ", ".join(found)


def write_table(path, points, netlists):
    with open(path, "w", newline="") as stream:
        stream.write(f"# generated by tools/cosizing.py (make sweep): {CORNER}, {VDD:g} V, {TEMPERATURE} C\n")
        stream.write(f"# leaf netlists (sha256): {fingerprints(netlists)}\n")
        stream.write("# least p-well strike and least noise RMS that set FLAG (one 200 ns seed on both wells);"
                     " *_pw_ua and *_nw_ua trip one head alone\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(COLUMNS)
        writer.writerows(rows(points))


def ratios(points, length):
    """head_n's noise thresholds per fC of least strike, where all three are exact"""
    found = []
    for point in points:
        outcomes = (point.strike, point.white.pw, point.lowpass.pw)
        if point.length == length and not math.isnan(point.tau) and all(o.relation == "=" for o in outcomes):
            charge = point.strike.value * 1e15
            found.append((point.tau * 1e12, point.white.pw.value / charge, point.lowpass.pw.value / charge))
    return found


def write_plot(path, points, plot):
    figure, axes = plot.subplots(1, 4, figsize=(15, 3.8), constrained_layout=True)
    panels = (("strike", 1e15, "least p-well strike that sets FLAG (fC)", ((20, "20 fC"), (12, "12 fC"))),
              ("white", 1, "least white noise that trips head_n (uA RMS)", ((25, "25 uA"), (40, "40 uA"))),
              ("lowpass", 1, "least low-passed noise that trips head_n (uA RMS)", ((5, "5 uA"),)))
    for axis, (name, scale, title, limits) in zip(axes, panels):
        for length in LENGTHS_UM:
            chosen = [point for point in points if point.length == length and not math.isnan(point.tau)]
            results = [(point.tau * 1e12, point.strike if name == "strike" else getattr(point, name).pw)
                       for point in chosen]
            exact = [(x, outcome.value * scale) for x, outcome in results if outcome.relation == "="]
            bounds = [(x, outcome.value * scale) for x, outcome in results if outcome.relation in ("<=", ">")]
            color = None
            if exact:
                line, = axis.plot(*zip(*exact), "o-", label=f"L = {length:g} um")
                color = line.get_color()
            if bounds:
                axis.plot(*zip(*bounds), "o", markerfacecolor="none", color=color)
        for level, text in limits:
            axis.axhline(level, color="0.4", linestyle="--", linewidth=0.8)
            axis.annotate(text, (1, level), xycoords=("axes fraction", "data"), ha="right", va="bottom",
                          fontsize=7, color="0.3")
        axis.set_title(title, fontsize=9)

    merit = axes[3]
    for index, length in enumerate(LENGTHS_UM):
        found = ratios(points, length)
        if found:
            color = f"C{index}"
            merit.plot([x for x, _, _ in found], [white for _, white, _ in found], "o-", color=color)
            merit.plot([x for x, _, _ in found], [low for _, _, low in found], "s--", color=color,
                       markerfacecolor="none")
    merit.plot([], [], "o-", color="0.3", label="white")
    merit.plot([], [], "s--", color="0.3", markerfacecolor="none", label="low-passed")
    merit.legend(fontsize=8)
    merit.set_title("head_n noise over least strike (uA/fC)", fontsize=9)

    for axis in axes:
        axis.axvspan(100, 200, color="0.9", zorder=0)
        axis.set_xscale("log")
        axis.set_xticks([], minor=True)
        axis.set_xticks([50, 100, 200, 400])
        axis.set_xticklabels(["50", "100", "200", "400"])
        axis.set_xlabel("tau = R(Nh1) x C(p-well) (ps)")
        axis.grid(True, which="both", alpha=0.3)
    axes[0].legend(fontsize=8)
    note = (f"{CORNER}, {VDD:g} V, {TEMPERATURE} C, well load 0.5x to 2x along each line; "
            "open markers are bounds; shaded: tau 100 to 200 ps")
    failures = [f"L={point.length:g} {point.scale:g}x" for point in points if point.failures()]
    if failures:
        note += "; failed, not plotted: " + ", ".join(failures)
    figure.suptitle(note, fontsize=8)
    figure.savefig(path, dpi=110)
    plot.close(figure)


def report(points):
    widths = (5, 4, 6, 6, 6, 7, 7, 7, 7, 7, 7, 7)
    heading = ("L um", "load", "R kohm", "C fF", "tau ps", "qmin fC",
               "white", "w pw", "w nw", "lp", "lp pw", "lp nw")
    print("noise in uA RMS: FLAG with both wells, then head_n (pw) and head_p (nw) alone")
    print(" ".join(f"{text:>{width}}" for text, width in zip(heading, widths)))
    for row in rows(points):
        print(" ".join(f"{text:>{width}}" for text, width in zip(row, widths)))
    for point in points:
        for failure in point.failures():
            print(f"cosizing: L={point.length:g} um, {point.scale:g}x failed, {failure}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlists", type=Path, default=ROOT / "build" / "xschem",
                        help="folder of the leaf netlists (default build/xschem)")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "sweep",
                        help="folder for the decks and logs (default build/sweep)")
    parser.add_argument("--results", type=Path, default=ROOT / "doc",
                        help="folder for cosizing.csv and cosizing.png (default doc)")
    parser.add_argument("--jobs", type=int, choices=(1, 2, 3), default=3,
                        help="ngspice runs at a time (default 3)")
    arguments = parser.parse_args(argv)

    plot = pyplot()
    start = time.monotonic()
    try:
        points = sweep(arguments.build.resolve(), arguments.netlists.resolve(), arguments.jobs)
    except (SweepError, subprocess.CalledProcessError) as error:
        parser.exit(1, f"cosizing: {error}\n")

    arguments.results.mkdir(parents=True, exist_ok=True)
    write_table(arguments.results / "cosizing.csv", points, arguments.netlists)
    write_plot(arguments.results / "cosizing.png", points, plot)
    report(points)
    print(f"cosizing: {len(points)} points in {time.monotonic() - start:.0f} s")
    return 1 if any(point.failures() for point in points) else 0


if __name__ == "__main__":
    sys.exit(main())
