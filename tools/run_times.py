#!/usr/bin/env python3
"""Time taken by every tool run of a signoff output folder, summed and by bench."""

import argparse
import subprocess
import sys
from collections import defaultdict
from pathlib import Path


def run_times(folder):
    """(run folder, seconds) for each run under folder

    signoff writes LOG.cmd when it queues a tool and creates LOG once the tool
    starts, so a run lasts from LOG's birth to its last write. The command
    file's own time would count the wait for a free core as well.
    """
    folder = Path(folder)
    if not folder.is_dir():
        raise ValueError(f"{folder} is not a folder")
    logs = [command.with_suffix("") for command in sorted(folder.rglob("*.cmd"))]
    if not logs:
        raise ValueError(f"{folder} holds no run")
    for log in logs:
        if not log.is_file():
            raise ValueError(f"{log} is missing beside its command file")

    # Python's stat gives no birth time on Linux, GNU stat does.
    stamps = subprocess.run(["stat", "--format=%W %Y", "--", *map(str, logs)], capture_output=True, text=True)
    lines = stamps.stdout.splitlines()
    if stamps.returncode != 0 or len(lines) != len(logs):
        raise ValueError(f"stat could not read the logs: {stamps.stderr.strip()}")
    times = []
    for log, line in zip(logs, lines):
        born, written = (int(word) for word in line.split())
        if born <= 0:
            raise ValueError(f"{log} has no birth time on this file system")
        if written < born:
            raise ValueError(f"{log} was last written before it was made")
        times.append((log.parent.relative_to(folder), float(written - born)))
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
    parser.add_argument("folders", type=Path, nargs="+", help="build/signoff/NAME, one or more")
    arguments = parser.parse_args(argv)
    grand = 0.0
    for folder in arguments.folders:
        try:
            times = run_times(folder)
        except (OSError, ValueError) as error:
            print(f"run_times: {error}", file=sys.stderr)
            return 1
        for name, seconds in sorted(by_bench(times).items(), key=lambda item: -item[1]):
            print(f"  {name:<32} {seconds:9.0f} s")
        total = sum(seconds for _, seconds in times)
        grand += total
        print(f"runs of {folder}: {len(times)}, {total:.0f} s in all")
    if len(arguments.folders) > 1:
        print(f"runs of all {len(arguments.folders)} configurations: {grand:.0f} s in all")
    return 0


if __name__ == "__main__":
    sys.exit(main())
