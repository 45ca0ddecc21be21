# ==============================================================================
# plot_curves.py  Datasheet plots from bench run folders
# ==============================================================================
"""python3 scripts/plot_curves.py step|loop|trim RUN_FOLDER [...] --out PNG

step  held full-scale steps, from settle's wave.txt
loop  loop gain and phase in hold, from loop's loop.txt
trim  output against trim code, from the trim_reads.txt of each sample

RUN_FOLDER is a `signoff sim --out` folder or the bench's own run folder; the
data file is found below it. A missing or garbled file is a message on stderr
and exit code 1.
"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from aloholdr import measure, waveform  # noqa: E402


class PlotError(Exception):
    """A missing or unreadable data file."""


# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

SIZE        = (6.4, 4.0)    # inches
DPI         = 100
HOLD_READ   = 22e-9         # read after the hold edge
SETTLE_BAND = 2.0           # mV
COLOURS     = ("tab:blue", "tab:orange", "tab:green", "tab:red")


# ------------------------------------------------------------------------------
# Data files
# ------------------------------------------------------------------------------

def find(folder, name):
    """The one file called name below folder."""
    folder = Path(folder)
    if folder.is_file() and folder.name == name:
        return folder
    found = sorted(folder.rglob(name))
    if not found:
        raise PlotError(f"no {name} below {folder}")
    if len(found) > 1:
        raise PlotError(f"{len(found)} files called {name} below {folder}, give one run")
    return found[0]


def table(path, columns):
    """Named columns of an ngspice wrdata file with a header row."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from None
    if len(lines) < 3:
        raise PlotError(f"{path}: no data")
    header = lines[0].split()
    missing = [name for name in columns if name not in header]
    if missing:
        raise PlotError(f"{path}: no column {', '.join(missing)}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise PlotError(f"{path}: a row is not numbers") from None
    if data.ndim != 2 or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise PlotError(f"{path}: rows do not match the header")
    return {name: data[:, header.index(name)] for name in columns}


# ------------------------------------------------------------------------------
# Held steps
# ------------------------------------------------------------------------------

def falling_edges(time, clock):
    """Mid-swing times of the clock's falling edges."""
    middle = (clock.max() + clock.min()) / 2
    above = clock > middle
    edges = []
    for index in np.nonzero(above[:-1] & ~above[1:])[0]:
        fraction = (clock[index] - middle) / (clock[index] - clock[index + 1])
        edges.append(time[index] + fraction * (time[index + 1] - time[index]))
    return edges


def long_holds(time, clock, least=100e-9):
    """Hold edges followed by a low phase longer than least, the stretched ones."""
    middle = (clock.max() + clock.min()) / 2
    holds = []
    for edge in falling_edges(time, clock):
        after = time > edge
        rising = np.nonzero(after & (clock > middle))[0]
        end = time[rising[0]] if len(rising) else time[-1]
        if end - edge > least:
            holds.append((edge, end))
    if not holds:
        raise PlotError("no stretched hold in the wave")
    return holds


def plot_step(folder, out, title):
    wave = table(find(folder, "wave.txt"), ("time", "clkpin", "vin", "vout"))
    time, vout = wave["time"], wave["vout"]
    holds = long_holds(time, wave["clkpin"])
    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, dpi=DPI)

    window = (time > holds[0][0] - 60e-9) & (time < holds[-1][1])
    upper.plot(time[window] * 1e9, wave["vin"][window], color="0.6", label="input")
    upper.plot(time[window] * 1e9, vout[window], color=COLOURS[0], label="output")
    upper.set_ylabel("differential (V)")
    upper.legend(loc="upper right", fontsize="small")
    upper.set_title(title, fontsize="medium")

    # Take each final value from the settle bench's own measurement, whose
    # window ends before the next track phase starts to move the output.
    try:
        judged = measure.settling(waveform.read(find(folder, "wave.txt"), ("clkpin", "pd", "vin", "vout")))
    except (measure.MeasureError, waveform.WaveformError) as error:
        raise PlotError(str(error)) from None
    for number, (edge, end) in enumerate(holds):
        inside = (time > edge) & (time < end)
        finals = [hold.final for hold in judged.holds if abs(hold.edge - edge) < 1e-9]
        if not finals:
            raise PlotError(f"the settle measurement judged no hold at {edge * 1e9:.1f} ns")
        final = finals[0]
        lower.plot((time[inside] - edge) * 1e9, (vout[inside] - final) * 1e3,
                   color=COLOURS[number % len(COLOURS)], label=f"hold at {edge * 1e9:.1f} ns")
    lower.axhspan(-SETTLE_BAND, SETTLE_BAND, color="0.9")
    lower.axvline(HOLD_READ * 1e9, color="0.4", linestyle="--")
    lower.set_xlim(0, 40)
    lower.set_ylim(-4 * SETTLE_BAND, 4 * SETTLE_BAND)
    lower.set_xlabel("time after hold edge (ns)")
    lower.set_ylabel("error (mV)")
    lower.legend(loc="upper right", fontsize="small")
    figure.tight_layout()
    figure.savefig(out)


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def plot_loop(folder, out, title):
    loop = table(find(folder, "loop.txt"), ("frequency", "t_db", "t_phase"))
    frequency, gain, phase = loop["frequency"], loop["t_db"], loop["t_phase"]
    crossing = np.nonzero((gain[:-1] > 0) & (gain[1:] <= 0))[0]
    if not len(crossing):
        raise PlotError("loop gain never crosses 0 dB")
    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, dpi=DPI, sharex=True)
    upper.semilogx(frequency, gain, color=COLOURS[0])
    upper.axhline(0, color="0.6")
    upper.set_ylabel("loop gain (dB)")
    upper.set_title(title, fontsize="medium")
    lower.semilogx(frequency, phase, color=COLOURS[1])
    lower.axhline(-180, color="0.6")
    index = crossing[0]
    fraction = gain[index] / (gain[index] - gain[index + 1])
    unity = 10 ** (np.log10(frequency[index]) + fraction * np.log10(frequency[index + 1] / frequency[index]))
    margin = 180 + phase[index] + fraction * (phase[index + 1] - phase[index])
    for axis in (upper, lower):
        axis.axvline(unity, color="0.4", linestyle="--")
    lower.annotate(f"{margin:.1f} deg at {unity / 1e6:.0f} MHz", (unity, -180),
                   xytext=(-8, 8), textcoords="offset points", ha="right", fontsize="small")
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    figure.tight_layout()
    figure.savefig(out)


# ------------------------------------------------------------------------------
# Trim transfer
# ------------------------------------------------------------------------------

def trim_reads(path):
    """Codes and outputs in mV of one sample's reads, the repeated first read dropped."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from None
    if not lines or lines[0].split() != ["read", "time_ns", "code", "output_mv"]:
        raise PlotError(f"{path}: not a trim read table")
    found = {}
    for line in lines[1:]:
        words = line.split()
        try:
            code, value = int(words[2]), float(words[3])
        except (IndexError, ValueError):
            raise PlotError(f"{path}: garbled row {line!r}") from None
        found.setdefault(code, value)
    if len(found) < 3:
        raise PlotError(f"{path}: fewer than three codes")
    codes = sorted(found)
    return np.array(codes), np.array([found[code] for code in codes])


def plot_trim(folders, out, title):
    paths = []
    for folder in folders:
        paths += sorted(Path(folder).rglob("trim_reads.txt"))
    if not paths:
        raise PlotError("no trim_reads.txt below the folders given")
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    for path in paths:
        codes, values = trim_reads(path)
        axis.plot(codes, values, marker="o", markersize=3, linewidth=0.8)
    axis.axhline(0, color="0.6")
    axis.set_xlabel("trim code")
    axis.set_ylabel("output offset, differential (mV)")
    axis.set_title(title, fontsize="medium")
    axis.set_xlim(-16, 16)
    figure.tight_layout()
    figure.savefig(out)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="plot_curves.py", description=__doc__.split("\n")[0])
    parser.add_argument("kind", choices=("step", "loop", "trim"))
    parser.add_argument("folders", nargs="+", type=Path)
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--title", default="")
    options = parser.parse_args(argv)
    try:
        if options.kind == "trim":
            plot_trim(options.folders, options.out, options.title)
        elif len(options.folders) != 1:
            raise PlotError(f"{options.kind} takes one run folder")
        elif options.kind == "step":
            plot_step(options.folders[0], options.out, options.title)
        else:
            plot_loop(options.folders[0], options.out, options.title)
    except PlotError as error:
        print(f"plot_curves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
