# ==============================================================================
# post.py  Command-line posts that print bench figures
# ==============================================================================
"""Figures of the transient benches from their wrdata files.

    python3 -m aloholdr.post function|function_tt|settle|startup [--data FILE ...]

The files hold the columns time clkpin pd vin vout, and for startup also
vocm (output common mode less vcm) and init. The figures go to stdout as
'name = number' lines, nothing else. The data default to
$SIGNOFF_DIR/wave.txt, and a relative --data path is taken inside
$SIGNOFF_DIR when that is set. vdd comes from --vdd, else SIGNOFF_VDD, else
the clock's top. Any problem is a message on stderr and exit code 2.
"""

import argparse
import os
import sys
from pathlib import Path

from aloholdr import measure, waveform


COLUMNS      = ("clkpin", "pd", "vin", "vout")
EXTRA        = {"startup": ("vocm", "init")}
DEFAULT_DATA = "wave.txt"


class UsageError(Exception):
    """Options or environment that name no usable data."""


# ------------------------------------------------------------------------------
# Posts
# ------------------------------------------------------------------------------

def function(waves, options):
    result = measure.staircase(waves[0], options.vdd, options.min_samples or 8)
    table(options, ("edge_ns", "held_mv", "vin_mv", "error_mv"),
          zip(result.edges * 1e9, result.held * 1e3, result.inputs * 1e3, result.errors * 1e3))
    return {"error_mv": result.error * 1e3, "samples": int(result.edges.size)}


def function_tt(waves, options):
    result = measure.sine(waves[0], options.vdd, options.min_samples or 16)
    table(options, ("edge_ns", "held_mv", "vin_at_tau_mv", "error_mv"),
          zip(result.edges * 1e9, result.held * 1e3, result.inputs * 1e3, result.errors * 1e3))
    return {"error_mv": result.error * 1e3, "aperture_delay_ns": result.aperture * 1e9}


def settle(waves, options):
    result = measure.settling(waves[0], options.vdd)
    table(options, ("edge_ns", "step_mv", "final_mv", "sample_mv", "error_mv"),
          ((hold.edge * 1e9, hold.step * 1e3, hold.final * 1e3, hold.sample * 1e3, hold.error * 1e3)
           for hold in result.holds))
    return {"error_mv": result.error * 1e3, "error_rise_mv": result.rise * 1e3,
            "error_fall_mv": result.fall * 1e3}


def startup(waves, options):
    results = [measure.startup(wave, options.vdd) for wave in waves]
    rows = []
    for number, result in enumerate(results, start=1):
        rows += [(number, (edge - result.init) * 1e9, held * 1e3, (held - result.steady) * 1e3, common * 1e3)
                 for edge, held, common in zip(result.edges, result.held, result.common)]
    table(options, ("file", "since_init_ns", "held_mv", "from_steady_mv", "common_mv"), rows)
    figures = {"time_ns": max(result.time * 1e9 for result in results),
               "first_error_mv": max(abs(result.first_error) * 1e3 for result in results),
               "first_common_mv": max(abs(result.first_common) * 1e3 for result in results),
               "drift_mv": max(result.drift * 1e3 for result in results)}
    for number, result in enumerate(results, start=1):
        figures[f"time_ns_{number}"] = result.time * 1e9
        figures[f"first_error_mv_{number}"] = result.first_error * 1e3
        figures[f"first_common_mv_{number}"] = result.first_common * 1e3
    return figures


POSTS = {"function": function, "function_tt": function_tt, "settle": settle, "startup": startup}
SEVERAL = {"startup"}


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def table(options, names, rows):
    """Held samples, one row each, to --table FILE or else to stderr."""
    lines = ["  k  " + "  ".join(f"{name:>14}" for name in names)]
    lines += [f"{k:3d}  " + "  ".join(f"{value:14.6f}" for value in row) for k, row in enumerate(rows)]
    text = "\n".join(lines) + "\n"
    if options.table:
        Path(options.table).write_text(text)
    else:
        sys.stderr.write(text)


# ------------------------------------------------------------------------------
# Options
# ------------------------------------------------------------------------------

def data_files(options):
    folder = os.environ.get("SIGNOFF_DIR")
    names = options.data or []
    if not names:
        if not folder:
            raise UsageError("no --data given and SIGNOFF_DIR not set")
        names = [DEFAULT_DATA]
    if len(names) > 1 and options.post not in SEVERAL:
        raise UsageError(f"{options.post} reads one --data file, {len(names)} given")
    return [Path(folder, name) if folder and not Path(name).is_absolute() else Path(name) for name in names]


def supply(options):
    if options.vdd is not None:
        return options.vdd
    text = os.environ.get("SIGNOFF_VDD")
    if not text:
        return None
    try:
        return float(text)
    except ValueError:
        raise UsageError(f"SIGNOFF_VDD is not a number: {text!r}") from None


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m aloholdr.post", description=__doc__.split("\n")[0])
    parser.add_argument("post", choices=sorted(POSTS))
    parser.add_argument("--data", action="append", help="wrdata file; several for startup")
    parser.add_argument("--vdd", type=float, default=None, help="supply for the 50%% levels, V")
    parser.add_argument("--min-samples", type=int, default=None,
                        help="least judged hold edges (function 8, function_tt 16)")
    parser.add_argument("--table", default=None, help="file for the held samples table (default stderr)")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    try:
        paths = data_files(options)
        options.vdd = supply(options)
        waves = [waveform.read(path, COLUMNS + EXTRA.get(options.post, ())) for path in paths]
        figures = POSTS[options.post](waves, options)
    except (UsageError, waveform.WaveformError, measure.MeasureError, OSError) as error:
        print(f"post {options.post}: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
