#!/usr/bin/env python3
"""Time taken by every tool run of a signoff output folder, summed and by bench."""

import argparse
import sys
from collections import defaultdict
from pathlib import Path


def run_times(folder):
    """(run folder, seconds) for each run under folder

    signoff writes LOG.cmd just before it starts a tool and the tool writes LOG
    until it ends, so the two files' modification times bound the run.
    """
    folder = Path(folder)
    if not folder.is_dir():
        raise ValueError(f"{folder} is not a folder")
    times = []
    for command in sorted(folder.rglob("*.cmd")):
        log = command.with_suffix("")
        if not log.is_file():
            raise ValueError(f"{log} is missing beside {command.name}")
        seconds = log.stat().st_mtime - command.stat().st_mtime
        if seconds < 0:
            raise ValueError(f"{log} is older than {command.name}")
        times.append((command.parent.relative_to(folder), seconds))
    if not times:
        raise ValueError(f"{folder} holds no run")
    return times


def by_bench(times):
    """Seconds summed by the bench folder of each run (spec/BENCH/CORNER), or by the first folder otherwise"""
    totals = defaultdict(float)
    for where, seconds in times:
        parts = where.parts
        totals["/".join(parts[:2]) if parts[:1] == ("spec",) and len(parts) > 2 else parts[0] if parts else "."] += seconds
    return dict(totals)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="build/signoff/NAME")
    arguments = parser.parse_args(argv)
    try:
        times = run_times(arguments.folder)
    except (OSError, ValueError) as error:
        print(f"run_times: {error}", file=sys.stderr)
        return 1
    for name, seconds in sorted(by_bench(times).items(), key=lambda item: -item[1]):
        print(f"  {name:<32} {seconds:9.0f} s")
    print(f"runs of {arguments.folder}: {len(times)}, {sum(seconds for _, seconds in times):.0f} s in all")
    return 0


if __name__ == "__main__":
    sys.exit(main())
