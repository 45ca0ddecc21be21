# ==============================================================================
# bench_times.py  Time each bench took in a sign-off run folder
# ==============================================================================
"""Seconds of each bench in a sign-off run folder, and its share.

    python3 scripts/bench_times.py build/signoff/aloholdr [more folders]

A run is a folder that holds a run.log (deck bench) or a command.log
(command bench). Its time is from the oldest to the newest modification of
the files in it, so the netlist written first and the log closed last bound
it. Each ngspice process runs on one thread, so on a machine with a core
for each process the time is close to the run's CPU time. Runs are grouped
by the folder name after spec/ (the bench) and otherwise by the first folder
below the given one. Any problem is a message on stderr and exit code 1.
"""

import argparse
import sys
from collections import defaultdict
from pathlib import Path


RUN_LOGS = ("run.log", "command.log")


class TimesError(Exception):
    """A folder that holds no run, or a run with unreadable files."""


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_seconds(folder):
    """Seconds from the oldest to the newest file of one run folder."""
    times = [path.stat().st_mtime for path in folder.iterdir() if path.is_file()]
    if len(times) < 2:
        raise TimesError(f"{folder}: fewer than two files, no span")
    return max(times) - min(times)


def group(run, top):
    parts = run.relative_to(top).parts
    if "spec" in parts and parts.index("spec") + 1 < len(parts) - 1:
        return parts[parts.index("spec") + 1]
    return parts[0] if len(parts) > 1 else run.name


def bench_times(tops):
    """{group: (runs, seconds)} over every run folder below the tops."""
    found = defaultdict(lambda: [0, 0.0])
    for top in tops:
        top = Path(top)
        if not top.is_dir():
            raise TimesError(f"{top}: no such folder")
        runs = sorted({log.parent for name in RUN_LOGS for log in top.rglob(name)})
        if not runs:
            raise TimesError(f"{top}: no run.log or command.log below it")
        for run in runs:
            entry = found[group(run, top)]
            entry[0] += 1
            entry[1] += run_seconds(run)
    return {name: tuple(entry) for name, entry in found.items()}


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def table(times):
    total = sum(seconds for _, seconds in times.values())
    if total <= 0:
        raise TimesError("the runs add up to no time")
    lines = [f"{'bench':<24}{'runs':>6}{'minutes':>10}{'share':>8}"]
    for name, (runs, seconds) in sorted(times.items(), key=lambda item: -item[1][1]):
        lines.append(f"{name:<24}{runs:>6}{seconds / 60:>10.1f}{100 * seconds / total:>7.1f}%")
    lines.append(f"{'all':<24}{sum(runs for runs, _ in times.values()):>6}{total / 60:>10.1f}{100.0:>7.1f}%")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bench_times.py", description=__doc__.split("\n")[0])
    parser.add_argument("folders", nargs="+", help="sign-off run folders, such as build/signoff/aloholdr")
    options = parser.parse_args(argv)
    try:
        print(table(bench_times(options.folders)))
    except (TimesError, OSError) as error:
        print(f"bench_times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
