import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

GENERATOR = Path(__file__).parent / "cases" / "noisegen.py"

# One BLAS thread, or numpy's import alone keeps every core busy for each call.
SERIAL = {**os.environ, "OPENBLAS_NUM_THREADS": "1", "OMP_NUM_THREADS": "1"}


def generate(*arguments):
    return subprocess.run([sys.executable, str(GENERATOR), *map(str, arguments)],
                          capture_output=True, text=True, timeout=60, env=SERIAL)


def written(path):
    """The record itself, after checking the 5 ps ramp to zero and the 1 ns of zero that close the file"""
    table = np.loadtxt(path, comments="#")
    times, values = table[:, 0], table[:, 1]
    assert np.rint((times[-2:] - times[-3]) * 1e12).tolist() == [5, 1000]
    assert values[-2:].tolist() == [0.0, 0.0]
    return times[:-2], values[:-2]


def exact_rms(times, values):
    spans = np.diff(times)
    first, second = values[:-1], values[1:]
    return math.sqrt(np.sum(spans * (first**2 + first * second + second**2) / 3) / (times[-1] - times[0]))


# Plain sums rather than np.dot, which spreads over every core through BLAS.
def correlation(first, second):
    first, second = first - first.mean(), second - second.mean()
    return np.sum(first * second) / math.sqrt(np.sum(first * first) * np.sum(second * second))


def lag_one_corner(values, period=50e-12):
    return -math.log(correlation(values[:-1], values[1:])) / (2 * math.pi * period)


@pytest.mark.parametrize("kind, rms", [("white", 25e-6), ("white", 40e-6), ("lp", 5e-6)])
def test_rms_of_the_waveform(tmp_path, kind, rms):
    path = tmp_path / "noise.pwl"
    assert generate("write", kind, rms, 4, path).returncode == 0

    times, values = written(path)
    assert times[-1] == pytest.approx(500e-9, rel=1e-9)
    assert exact_rms(times, values) == pytest.approx(rms, rel=0.005)


def test_white_hold_and_ramp(tmp_path):
    path = tmp_path / "white.pwl"
    assert generate("write", "white", 25e-6, 4, path).returncode == 0

    times, values = written(path)
    picoseconds = np.rint(times * 1e12).astype(int)
    spans = np.diff(picoseconds)

    # starts at zero
    assert picoseconds[0] == 0 and values[0] == 0

    # 5 ps ramps at every 50 ps, then holds
    assert np.all(spans[0::2] == 5)
    assert np.all(spans[1::2] == 45)
    assert np.all(picoseconds[0::2] % 50 == 0)
    assert np.all(values[1::2] == values[2::2])
    assert np.count_nonzero(values[1::2] != values[:-1:2]) == len(spans) // 2
    assert len(spans) // 2 == 10000


def test_white_has_no_memory(tmp_path):
    path = tmp_path / "white.pwl"
    assert generate("write", "white", 25e-6, 5, path, "--duration=5e-6").returncode == 0

    _, values = written(path)
    samples = values[1::2]
    assert abs(correlation(samples[:-1], samples[1:])) < 0.02


def test_lowpass_corner(tmp_path):
    path = tmp_path / "lp.pwl"
    assert generate("write", "lp", 5e-6, 6, path, "--duration=5e-6").returncode == 0

    times, values = written(path)
    assert np.allclose(np.diff(times), 50e-12, rtol=1e-6)
    assert 40e6 < lag_one_corner(values) < 60e6


def test_seeds(tmp_path):
    for name, seed in (("first", 11), ("again", 11), ("other", 12)):
        assert generate("write", "lp", 5e-6, seed, tmp_path / f"{name}.pwl").returncode == 0

    assert (tmp_path / "first.pwl").read_bytes() == (tmp_path / "again.pwl").read_bytes()
    _, first = written(tmp_path / "first.pwl")
    _, other = written(tmp_path / "other.pwl")
    assert not np.allclose(first, other)


def test_set_of_benches(tmp_path):
    folder = tmp_path / "noise"
    assert generate("set", folder).returncode == 0

    levels = {"white25": 25e-6, "white40": 40e-6, "lp5": 5e-6}
    names = sorted(path.name for path in folder.iterdir())
    assert names == sorted(f"{label}_{well}_{index}.pwl" for label in levels for well in ("pw", "nw") for index in (1, 2, 3))

    for label, rms in levels.items():
        records, seeds = {}, set()
        for well in ("pw", "nw"):
            for index in (1, 2, 3):
                path = folder / f"{label}_{well}_{index}.pwl"
                seeds.add(int(re.search(r"seed (\d+)", path.read_text().split("\n")[0])[1]))
                times, values = written(path)
                assert exact_rms(times, values) == pytest.approx(rms, rel=0.005)
                records[well, index] = values

        # every well and index has its own seed, so no two records are alike
        assert len(seeds) == 6
        keys = list(records)
        for number, first in enumerate(keys):
            for second in keys[number + 1:]:
                assert abs(correlation(records[first], records[second])) < 0.3, (first, second)


@pytest.mark.parametrize("arguments", [
    [],
    ["write"],
    ["write", "pink", "25e-6", "1", "{out}"],
    ["write", "white", "abc", "1", "{out}"],
    ["write", "white", "0", "1", "{out}"],
    ["write", "white", "-25e-6", "1", "{out}"],
    ["write", "white", "nan", "1", "{out}"],
    ["write", "white", "25e-6", "x", "{out}"],
    ["write", "white", "25e-6", "1.5", "{out}"],
    ["write", "white", "25e-6", "-1", "{out}"],
    ["write", "white", "25e-6", "1"],
    ["write", "white", "25e-6", "1", "{out}", "--duration=-500e-9"],
    ["write", "white", "25e-6", "1", "{out}", "--duration=123e-12"],
    ["write", "white", "25e-6", "1", "{out}", "--duration=abc"],
    ["write", "white", "25e-6", "1", "/proc/no_such_folder/noise.pwl"],
    ["set"],
])
def test_bad_arguments_fail(tmp_path, arguments):
    out = tmp_path / "noise.pwl"
    done = generate(*(word.format(out=out) for word in arguments))
    assert done.returncode != 0
    assert done.stderr.strip()
    assert not out.exists()


def run_deck(folder, text):
    """Run a deck in ngspice and return the figures it printed; any error fails"""
    deck = folder / "playback.spice"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120, cwd=folder, env=SERIAL)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    assert not re.search(r"(?i)error|cannot open|failed", log), log
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", log)}


DECK = """* filesource playback into a resistor
.param noise_scale=1
a_noise [%id(0 well)] noise_src
.model noise_src filesource (file="{path}" amploffset=[0] amplscale=[{{noise_scale}}]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
Rload well 0 1k
.control
set num_threads=1
tran 1p 500n 0 1p
meas tran single_rms rms v(well) from=0 to=500n
meas tran single_hold find v(well) at=30p
alterparam noise_scale=2
reset
tran 1p 500n 0 1p
meas tran double_rms rms v(well) from=0 to=500n
.endc
.end
"""


def test_ngspice_playback(tmp_path):
    path = tmp_path / "white.pwl"
    assert generate("write", "white", 25e-6, 7, path).returncode == 0
    measured = run_deck(tmp_path, DECK.format(path=path))
    _, values = written(path)

    # current flows into the node, so the hold reads +R times the first sample
    assert measured["single_hold"] == pytest.approx(1e3 * values[1], rel=0.01)
    assert measured["single_rms"] == pytest.approx(1e3 * 25e-6, rel=0.01)
    assert measured["double_rms"] == pytest.approx(2e3 * 25e-6, rel=0.01)


