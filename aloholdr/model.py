# ==============================================================================
# model.py  Verilator build, runs and parameter file of the model
# ==============================================================================
"""The real-number model of the macro (model/aloholdr.sv) from Python.

    python3 -m aloholdr.model build FOLDER

build() verilates the model with its bench into a folder. run_steps() and
run_sine() write a stimulus file, run the executable and read outp - outn at
the asked times. The parameter file holds one 'name value' line a parameter,
one 'rtg volts ohms' line a row of the input switch table and one 'cp volts
farads' line a row of the plate parasitic table, in SI units.
Times are in seconds and voltages in volts. Trim is the signed code, -15 to
+15, with trim[4] set for a negative code.
"""

import math
import numbers
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class ModelError(Exception):
    """A bad parameter file or stimulus, or a failed build or run."""


# ------------------------------------------------------------------------------
# Files and limits
# ------------------------------------------------------------------------------

ROOT       = Path(__file__).resolve().parents[1]
SOURCES    = (ROOT / "model" / "aloholdr_text.sv",
              ROOT / "model" / "aloholdr.sv",
              ROOT / "model" / "aloholdr_bench.sv")
TOP        = "aloholdr_bench"
EXECUTABLE = "V" + TOP
BUILD_JOBS = 2
STIMULUS   = "stimulus.txt"
RESULT     = "result.txt"

NAMES = ("a0", "beta", "ugf_hz", "phase_margin_deg", "slew_v_per_s", "offset_v", "trim_step_v",
         "poly2_per_v", "poly3_per_v2", "aperture_s", "sample_gain", "r_source_ohm", "r_p1e_ohm",
         "c_s_f")

MIN_ROWS      = 5         # each table
MAX_ROWS      = 50
TRIM_LIMIT    = 15        # largest code magnitude
SETTLE_CYCLES = 3         # hold edges skipped after init falls in run_sine

# the decimal form that the model's own reader accepts
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")

# name: (least, most, least included, most included)
RANGES = {
    "a0":               (0.0, math.inf, False, False),
    "beta":             (0.0, 1.0,      False, True),
    "ugf_hz":           (0.0, math.inf, False, False),
    "phase_margin_deg": (0.0, 90.0,     False, False),
    "slew_v_per_s":     (0.0, math.inf, False, False),
    "aperture_s":       (0.0, math.inf, True,  False),
    "sample_gain":      (0.0, 2.0,      False, False),
    "r_source_ohm":     (0.0, math.inf, True,  False),
    "r_p1e_ohm":        (0.0, math.inf, True,  False),
    "c_s_f":            (0.0, math.inf, False, False),
}


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def finite(value, what):
    """value as a float, which must be a finite real number."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ModelError(f"{what}: {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise ModelError(f"{what}: {value!r} is not finite")
    return value


def ascending_pairs(points, label, names, form):
    """Finite (x, y) pairs with x rising strictly, as floats."""
    pairs = []
    for index, point in enumerate(points):
        try:
            x, y = point
        except (TypeError, ValueError):
            raise ModelError(f"{label} {index}: {point!r} is not a {form} pair") from None
        x, y = finite(x, f"{label} {index} {names[0]}"), finite(y, f"{label} {index} {names[1]}")
        if pairs and x <= pairs[-1][0]:
            raise ModelError(f"{label} {index}: {names[0]} {x!r} not above {pairs[-1][0]!r}")
        pairs.append((x, y))
    return pairs


def table_rows(rows, name, unit, positive):
    """Checked (volts, value) rows of one table, values positive or not negative."""
    checked = ascending_pairs(rows, f"{name} row", ("voltage", "value"), f"(volts, {unit})")
    for index, (_, value) in enumerate(checked):
        if value < 0.0 or (positive and value == 0.0):
            raise ModelError(f"{name} row {index}: {value!r} {unit} {'not positive' if positive else 'negative'}")
    if not MIN_ROWS <= len(checked) <= MAX_ROWS:
        raise ModelError(f"{len(checked)} {name} rows, {MIN_ROWS} to {MAX_ROWS} needed")
    return checked


def check(values, rtg, cp):
    """Checked copies of the parameters, the rtg rows and the cp rows."""
    if not isinstance(values, dict):
        raise ModelError(f"parameters must be a dict, got {type(values).__name__}")
    unknown = sorted(set(values) - set(NAMES))
    missing = [name for name in NAMES if name not in values]
    if unknown:
        raise ModelError(f"unknown parameter {', '.join(map(str, unknown))}")
    if missing:
        raise ModelError(f"missing parameter {', '.join(missing)}")
    checked = {name: finite(values[name], name) for name in NAMES}

    for name, (least, most, least_in, most_in) in RANGES.items():
        value = checked[name]
        low = value >= least if least_in else value > least
        high = value <= most if most_in else value < most
        if not (low and high):
            raise ModelError(f"{name} = {value!r} outside {'[' if least_in else '('}{least:g}, "
                             f"{most:g}{']' if most_in else ')'}")

    return checked, table_rows(rtg, "rtg", "ohms", True), table_rows(cp, "cp", "farads", False)


def write_params(path, values, rtg, cp):
    """Write the parameter file after checking every entry."""
    checked, resistances, capacitances = check(values, rtg, cp)
    width = max(map(len, NAMES))
    lines = ["# Aloholdr model parameters, SI units"]
    lines += [f"{name:<{width}}  {checked[name]!r}" for name in NAMES]
    lines += [f"{'rtg':<{width}}  {voltage!r}  {value!r}" for voltage, value in resistances]
    lines += [f"{'cp':<{width}}  {voltage!r}  {value!r}" for voltage, value in capacitances]
    Path(path).write_text("\n".join(lines) + "\n")


def number(token, where):
    if not NUMBER.fullmatch(token):
        raise ModelError(f"{where}: {token!r} is not a number")
    value = float(token)
    if not math.isfinite(value):
        raise ModelError(f"{where}: {token!r} is not finite")
    return value


def read_params(path):
    """The parameters, rtg rows and cp rows of a parameter file, as (dict, list, list)."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: {error}") from error

    values, tables = {}, {"rtg": [], "cp": []}
    for line_number, line in enumerate(text.splitlines(), 1):
        where = f"{path}:{line_number}"
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        name = fields[0]
        if name in tables:
            if len(fields) != 3:
                raise ModelError(f"{where}: {name} needs a voltage and a value")
            tables[name].append((number(fields[1], where), number(fields[2], where)))
            continue
        if name not in NAMES:
            raise ModelError(f"{where}: unknown name {name!r}")
        if name in values:
            raise ModelError(f"{where}: {name} given twice")
        if len(fields) != 2:
            raise ModelError(f"{where}: {name} needs one number")
        values[name] = number(fields[1], where)
    return check(values, tables["rtg"], tables["cp"])


# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

def verilate(folder, sources):
    """Verilator build of sources into folder, returning the executable."""
    folder = Path(folder)
    verilator = shutil.which("verilator")
    if verilator is None:
        raise ModelError("verilator not found on PATH")
    for source in sources:
        if not Path(source).is_file():
            raise ModelError(f"model source {source} missing")
    folder.mkdir(parents=True, exist_ok=True)

    # --no-sched-zero-delay holds because the bench skips every wait under 1 fs
    command = [verilator, "--binary", "--timing", "--no-sched-zero-delay", "--top-module", TOP,
               "-CFLAGS", "-O1", "-j", str(BUILD_JOBS), "-Mdir", str(folder)] + [str(s) for s in sources]
    done = subprocess.run(command, capture_output=True, text=True)
    (folder / "verilator.log").write_text(done.stdout + done.stderr)
    executable = folder / EXECUTABLE
    if done.returncode != 0 or not executable.is_file():
        tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-15:])
        raise ModelError(f"verilator failed (exit {done.returncode}) in {folder}:\n{tail}")
    return executable


def build(folder):
    """Build the model and its bench into folder; the executable's path."""
    return verilate(folder, SOURCES)


# ------------------------------------------------------------------------------
# Clock and power-down
# ------------------------------------------------------------------------------
# Edges are the 50% points of pulse(0 vdd delay edge edge period/2-edge
# period) and of pd = pwl(0 vdd release vdd release+edge 0)

@dataclass
class Clock:
    period_s:     float = 50e-9
    delay_s:      float = 5e-9
    edge_s:       float = 0.2e-9
    pd_release_s: float = 20e-9

    def check(self):
        period = finite(self.period_s, "period_s")
        delay = finite(self.delay_s, "delay_s")
        edge = finite(self.edge_s, "edge_s")
        release = finite(self.pd_release_s, "pd_release_s")
        if period <= 0.0 or delay < 0.0 or not 0.0 < edge < period / 2 or release < 0.0:
            raise ModelError(f"clock {self} needs period > 0, delay >= 0, 0 < edge < period/2 "
                             f"and release >= 0")

    def rising(self, index):
        return self.delay_s + self.edge_s / 2 + index * self.period_s

    def falling(self, index):
        return self.rising(index) + self.period_s / 2

    def pd_fall(self):
        return self.pd_release_s + self.edge_s / 2

    def init_fall_index(self):
        """Index of the rising clk edge where init falls, the second after pd falls."""
        first = max(0, math.floor((self.pd_fall() - self.rising(0)) / self.period_s) + 1)
        return first + 1

    def first_hold_edges(self, count, skip=0):
        """Times of count hold edges, from the first after init falls plus skip."""
        start = self.init_fall_index() + skip
        return [self.falling(start + k) for k in range(count)]


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def trim_pins(code):
    """trim[4:0] of a signed code as one integer."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or abs(code) > TRIM_LIMIT:
        raise ModelError(f"trim code {code!r} outside -{TRIM_LIMIT} .. +{TRIM_LIMIT}")
    return (16 if code < 0 else 0) | abs(int(code))


def pwl_lines(name, points):
    pairs = ascending_pairs(points, f"{name} point", ("time", "volts"), "(time, volts)")
    if not pairs:
        raise ModelError(f"{name} has no points")
    return [f"{name} {time!r} {volts!r}" for time, volts in pairs]


def run(executable, params_path, clock, inputs, reads, folder, vcm, trim):
    """Run the bench on inputs (stimulus lines); outp - outn at each read."""
    clock.check()
    vcm = finite(vcm, "vcm")
    pins = trim_pins(trim)
    times = [finite(time, "read time") for time in reads]
    if not times:
        raise ModelError("no read times")
    if min(times) <= 0.0:
        raise ModelError("read times must be positive")
    executable, params_path, folder = Path(executable), Path(params_path), Path(folder)
    if not executable.is_file():
        raise ModelError(f"model executable {executable} missing")
    if not params_path.is_file():
        raise ModelError(f"parameter file {params_path} missing")

    # the bench reads each distinct time once, in order
    distinct = sorted(set(times))
    lines = [f"clock {clock.period_s!r} {clock.delay_s!r} {clock.edge_s!r}",
             f"release {clock.pd_release_s!r}",
             f"vcm {vcm!r}",
             f"trim {pins}"] + inputs + [f"read {time!r}" for time in distinct]

    folder.mkdir(parents=True, exist_ok=True)
    stimulus, result = folder / STIMULUS, folder / RESULT
    stimulus.write_text("\n".join(lines) + "\n")
    result.unlink(missing_ok=True)
    done = subprocess.run([str(executable.resolve()), f"+params={params_path.resolve()}",
                           f"+stimulus={stimulus.resolve()}", f"+result={result.resolve()}"],
                          capture_output=True, text=True, cwd=folder)
    (folder / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-5:])
        raise ModelError(f"model run failed (exit {done.returncode}):\n{tail}")

    try:
        words = result.read_text().split()
    except OSError as error:
        raise ModelError(f"model wrote no result: {error}") from error
    if len(words) != len(distinct):
        raise ModelError(f"model result has {len(words)} values for {len(distinct)} reads")
    values = dict(zip(distinct, (number(word, str(result)) for word in words)))
    return [values[time] for time in times]


def run_steps(executable, params_path, clock, inp, inn, reads, folder, vcm=0.9, trim=0):
    """outp - outn at each read time, the inputs as PWL lists of (time, volts)."""
    inputs = pwl_lines("inp", inp) + pwl_lines("inn", inn)
    return run(executable, params_path, clock, inputs, reads, folder, vcm, trim)


def count(value, what, least):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < least:
        raise ModelError(f"{what} {value!r} is not an integer of at least {least}")
    return int(value)


def run_sine(executable, params_path, clock, amplitude_v, frequency_hz, samples, folder,
             delay_after_hold_s=22e-9, vcm=0.9, trim=0, skip=SETTLE_CYCLES):
    """samples held values of a differential sine, amplitude_v peak, about vcm.

    The held value is read delay_after_hold_s after each hold edge, from the
    first hold edge after init falls plus skip.
    """
    amplitude, frequency = finite(amplitude_v, "amplitude_v"), finite(frequency_hz, "frequency_hz")
    delay = finite(delay_after_hold_s, "delay_after_hold_s")
    if frequency <= 0.0:
        raise ModelError(f"frequency_hz {frequency!r} not positive")
    samples, skip = count(samples, "samples", 1), count(skip, "skip", 0)
    clock.check()
    if not 0.0 < delay < clock.period_s:
        raise ModelError(f"delay_after_hold_s {delay!r} outside (0, period)")
    reads = [edge + delay for edge in clock.first_hold_edges(samples, skip)]
    values = run(executable, params_path, clock, [f"sine {amplitude!r} {frequency!r}"],
                 reads, folder, vcm, trim)
    return np.array(values)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2 or argv[0] != "build":
        print("usage: python3 -m aloholdr.model build FOLDER", file=sys.stderr)
        return 2
    try:
        print(build(argv[1]))
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
