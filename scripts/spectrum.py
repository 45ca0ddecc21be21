# ==============================================================================
# spectrum.py  Transistor and model spectra at the three corners
# ==============================================================================
"""python3 scripts/spectrum.py --wait tt=N --wait slow=N --wait fast=N [--samples 64] [--out build/spectrum] [--jobs 2] [--read]

Runs the spectrum bench (aloholdr.spectrum_bench) once at each corner
through signoff sim, each run in its own folder OUT/CORNER, two at a time,
and prints one line for each corner with the transistor and model SFDR and
SNDR, the model bench's figures and the CPU minutes of the run. OUT/spectrum.txt
keeps those lines and the commands that made them. A run that fails or
prints no figure is a message and exit code 1. --read rebuilds the lines
from the logs of the last run without simulating.
"""

import argparse
import re
import shlex
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path


class SpectrumError(Exception):
    """A run that failed or left no figures."""


# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

ROOT      = Path(__file__).resolve().parent.parent
SIGNOFF   = "signoff"
CONFIG    = "spectrum/aloholdr_spectrum.toml"
BENCH     = "spectrum"
CORNERS   = ("slow", "tt", "fast")          # longest first
MOST_JOBS = 2
FIGURE    = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")

# printed name, heading, format
COLUMNS = (
    ("transistor_sfdr_db",        "SFDR tr.",   "{:.2f}"),
    ("model_sfdr_db",             "SFDR model", "{:.2f}"),
    ("sfdr_difference_db",        "model - tr.", "{:+.2f}"),
    ("transistor_sndr_db",        "SNDR tr.",   "{:.2f}"),
    ("model_sndr_db",             "SNDR model", "{:.2f}"),
    ("transistor_gain",           "gain tr.",   "{:.5f}"),
    ("model_gain",                "gain model", "{:.5f}"),
    ("transistor_spur_bin",       "spur tr.",   "{:.0f}"),
    ("model_spur_bin",            "spur model", "{:.0f}"),
    ("cm_first_mv",               "CM first",   "{:+.2f}"),
    ("cm_last_mv",                "CM last",    "{:+.2f}"),
    ("model_bench_sfdr_db",       "bench SFDR", "{:.2f}"),
    ("model_bench_held_error_mv", "bench err",  "{:.4f}"),
    ("cpu_minutes",               "CPU min",    "{:.1f}"),
)


def command(corner, samples, wait, out):
    folder = out / corner
    folder = folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder
    return [SIGNOFF, "sim", CONFIG, BENCH, "--corner", corner, "-D", f"samples={samples}",
            "-D", f"wait={wait}", "-j", "1", "--out", str(folder)]


def log_path(out, corner):
    return out / corner / "spec" / BENCH / corner / "command.log"


# ------------------------------------------------------------------------------
# Runs and figures
# ------------------------------------------------------------------------------

def run(corner, samples, wait, out):
    """Run one corner; its wall seconds."""
    words = command(corner, samples, wait, out)
    start = time.monotonic()
    done = subprocess.run(words, cwd=ROOT, capture_output=True, text=True)
    (out / f"{corner}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SpectrumError(f"{corner}: {shlex.join(words)} exited {done.returncode}, see {out / corner}.log")
    return time.monotonic() - start


def figures(path):
    """Every 'name = number' line of a bench log, by name."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SpectrumError(f"{path}: {error.strerror}") from None
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise SpectrumError(f"{path}: {match[1]} printed as {match[2]!r}") from None
    missing = [name for name, _, _ in COLUMNS if name not in found]
    if missing:
        raise SpectrumError(f"{path}: no figure {', '.join(missing)}")
    return found


def table(rows):
    """Text lines of one row a corner."""
    headings = ["corner"] + [heading for _, heading, _ in COLUMNS]
    cells = [[corner] + [form.format(found[name]) for name, _, form in COLUMNS] for corner, found in rows]
    widths = [max(len(line[k]) for line in [headings] + cells) for k in range(len(headings))]
    return ["  ".join(cell.rjust(width) for cell, width in zip(line, widths)) for line in [headings] + cells]


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True)
    if done.returncode != 0:
        return "unknown"
    return done.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def waits(settings):
    found = {}
    for setting in settings:
        corner, _, value = setting.partition("=")
        if corner not in CORNERS or not value.isdigit():
            raise SpectrumError(f"--wait {setting!r} is not CORNER=N with CORNER one of {', '.join(CORNERS)}")
        found[corner] = int(value)
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise SpectrumError(f"no --wait for {', '.join(missing)}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="spectrum.py", description=__doc__.split("\n")[0])
    parser.add_argument("--wait", action="append", default=[], help="CORNER=N hold edges after init")
    parser.add_argument("--samples", type=int, default=64)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "spectrum")
    parser.add_argument("--jobs", type=int, default=MOST_JOBS)
    parser.add_argument("--read", action="store_true", help="rebuild the lines from the last run's logs")
    options = parser.parse_args(argv)
    try:
        wait = waits(options.wait)
        if not 1 <= options.jobs <= MOST_JOBS:
            raise SpectrumError(f"--jobs {options.jobs} outside 1 to {MOST_JOBS}")
        out = options.out.resolve()
        out.mkdir(parents=True, exist_ok=True)
        walls = {}
        if not options.read:
            (out / "commit.txt").write_text(commit() + "\n")
            with ThreadPoolExecutor(max_workers=options.jobs) as pool:
                jobs = {corner: pool.submit(run, corner, options.samples, wait[corner], out) for corner in CORNERS}
                walls = {corner: job.result() for corner, job in jobs.items()}
        rows = [(corner, figures(log_path(out, corner))) for corner in ("tt", "slow", "fast")]
    except SpectrumError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    lines = table(rows)
    made = (out / "commit.txt").read_text().strip() if (out / "commit.txt").is_file() else "unknown"
    lines += ["", f"commit {made}"]
    lines += [shlex.join(command(corner, options.samples, wait[corner], out)) +
              (f"   ({walls[corner] / 60:.1f} min wall)" if corner in walls else "") for corner in CORNERS]
    print("\n".join(lines))
    (out / "spectrum.txt").write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
