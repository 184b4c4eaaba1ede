#!/usr/bin/env python3
"""Fixed-seed substrate noise currents as PWL files for ngspice's filesource model"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

SAMPLE_PS = 50
RAMP_PS = 5
CORNER_HZ = 50e6
DURATION = 500e-9

LEVELS = (("white", 25e-6, "white25"), ("white", 40e-6, "white40"), ("lp", 5e-6, "lp5"))
SEEDS = {"pw": (1, 2, 3), "nw": (101, 102, 103)}


def gaussian(count, seed):
    # RandomState rather than default_rng, because numpy keeps its stream fixed
    # across releases and the benches must see the same noise on every build.
    return np.random.RandomState(seed).standard_normal(count)


def white(count, seed):
    samples = gaussian(count, seed)
    starts = np.arange(count, dtype=np.int64) * SAMPLE_PS

    # The record starts from zero and ramps into its first sample. Held at the
    # operating point, that sample would put its full DC drop on the well.
    times = np.zeros(2 * count + 1, dtype=np.int64)
    values = np.zeros(2 * count + 1)
    times[1::2], values[1::2] = starts + RAMP_PS, samples
    times[2::2], values[2::2] = starts + SAMPLE_PS, samples
    return times, values


def lowpass(count, seed):
    draws = gaussian(count + 1, seed)
    decay = math.exp(-2 * math.pi * CORNER_HZ * SAMPLE_PS * 1e-12)

    # Start from the stationary spread so that the record has no settling edge.
    output = np.empty(count + 1)
    output[0] = draws[0] * math.sqrt((1 - decay) / (1 + decay))
    for index in range(count):
        output[index + 1] = decay * output[index] + (1 - decay) * draws[index + 1]
    return np.arange(count + 1, dtype=np.int64) * SAMPLE_PS, output


def pwl_rms(times, values):
    """RMS of the piecewise-linear waveform itself, not of its corner values"""
    spans = np.diff(times).astype(float)
    first, second = values[:-1], values[1:]
    energy = np.sum(spans * (first * first + first * second + second * second) / 3)
    return math.sqrt(energy / (times[-1] - times[0]))


def waveform(kind, rms, duration, seed):
    count = round(duration * 1e12 / SAMPLE_PS)
    times, values = (white if kind == "white" else lowpass)(count, seed)
    return times, values * (rms / pwl_rms(times, values))


def write(path, kind, rms, duration, seed):
    times, values = waveform(kind, rms, duration, seed)

    # After the record the file ramps to zero and holds it for 1 ns. ngspice's
    # filesource beyond its last point made the transient stop at the very end.
    end = int(times[-1])
    times = np.append(times, [end + RAMP_PS, end + 1000])
    values = np.append(values, [0.0, 0.0])
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    about = f"{kind} noise, {rms:g} A RMS over {duration:g} s, seed {seed}"
    heading = f"# {about}\n# written by tests/cases/noisegen.py, time in s and current in A\n"
    path.write_text(heading + "\n".join(f"{time}e-12 {value:.6e}" for time, value in zip(times.tolist(), values.tolist())) + "\n")


def write_set(folder):
    for kind, rms, label in LEVELS:
        for well, seeds in SEEDS.items():
            for index, seed in enumerate(seeds, start=1):
                write(Path(folder) / f"{label}_{well}_{index}.pwl", kind, rms, DURATION, seed)


def positive(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"must be a positive number: {text!r}")
    return value


def duration(text):
    value = positive(text)
    samples = value * 1e12 / SAMPLE_PS
    if abs(samples - round(samples)) > 1e-6 * samples:
        raise argparse.ArgumentTypeError(f"must be a whole number of {SAMPLE_PS} ps samples: {text!r}")
    return value


def seed(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not an integer: {text!r}") from None
    if not 0 <= value < 2**32:
        raise argparse.ArgumentTypeError(f"must be from 0 to 2**32 - 1: {text!r}")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    one = commands.add_parser("write", help="one noise file")
    one.add_argument("kind", choices=("white", "lp"))
    one.add_argument("rms", type=positive, help="RMS current over the record in A, e.g. 25e-6")
    one.add_argument("seed", type=seed)
    one.add_argument("output", type=Path)
    one.add_argument("--duration", type=duration, default=DURATION, help="record length in s (default 500e-9)")

    every = commands.add_parser("set", help="every file the noise benches use")
    every.add_argument("folder", type=Path)

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "write":
            write(arguments.output, arguments.kind, arguments.rms, arguments.duration, arguments.seed)
        else:
            write_set(arguments.folder)
    except OSError as error:
        parser.exit(1, f"noisegen: {error}\n")


if __name__ == "__main__":
    sys.exit(main())
