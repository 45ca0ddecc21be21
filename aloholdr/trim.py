# ==============================================================================
# trim.py  ngspice trim reader and trim command bench
# ==============================================================================
"""Trim command bench, the tester's search on one mismatch sample.

    python3 -m aloholdr.trim --body benches/trim.sp

One ngspice process serves the sample, and the figures go to stdout as
'name = number' lines. Read n is the differential output at the hold edge
trim_first_edge + n * trim_period plus 22 ns, and the code of read n + 1 is
set right after read n, so the reads are consecutive clock cycles of one
transient. The deck is never re-read or reset.

The body holds the bench below the included cells. It drives nodes clk and
pd, sets the trim pins from sources vtrim0 .. vtrim4, has a .tran line, and
gives the read timing with .csparam trim_first_edge and trim_period. $ROOT in
the body is the project root.

Environment: SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD and
SIGNOFF_SEED. Any failure is a message on stderr and exit code 1.
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from aloholdr import kit, tester


class NgspiceError(Exception):
    """ngspice died, or answered with an error or without the asked value."""


class BenchError(Exception):
    """A missing environment entry, file or deck part, or unusable readings."""


# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

HELD_DELAY   = 22e-9
EDGE_GUARD   = 0.5e-9      # clock checked this far either side of each hold edge
TIME_SLACK   = 1e-12       # a stop point may land on the stop time itself
REPEAT_LIMIT = 0.05e-3     # first reading against its repeat at the end, V
ANSWER_LINES = 200000      # most lines in one ngspice answer
KIT_CELLS    = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
OUTPUT       = "v(outp)-v(outn)"
TIMING       = ("trim_first_edge", "trim_period")
ENVIRONMENT  = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_SEED")

# Lines that void an answer. A resume after the transient has ended starts a
# new run from time 0 ('Note: run starting'), and a finished run reports its
# data rows, so both mean the reads left the one transient.
FAULT = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|^\s*error:|Warning from checkvalid|"
                   r"simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|"
                   r"is not a valid .* line, ignored|Undefined parameter|Unable to open|"
                   r"Too (few|many) parameters|run starting|No\. of Data Rows")
PROMPT = re.compile(r"^(ngspice \d+ -> )+")
VALUE  = re.compile(r"^(\S+)\s*=\s*(\S+)\s*$")


# ------------------------------------------------------------------------------
# ngspice in pipe mode
# ------------------------------------------------------------------------------

class Session:
    """One ngspice -p process; commands on stdin, answers read to a marker.

    Seen on ngspice 45: the circuit loads at start; 'stop when time > T' then
    'run' pauses at the first point past T; a second stop needs 'delete all'
    first, or the old condition stops every resume at once; 'alter vNAME dc
    = V' on a paused transient takes effect on resume; errors (an unknown
    device or vector) come on stderr and nothing else, so stderr is merged
    and scanned. Answers are bounded by line count; a silent hang is left to
    the caller's own time limit.
    """

    def __init__(self, deck, log, max_lines=ANSWER_LINES):
        self.max_lines, self.count, self.process = max_lines, 0, None
        tools = [shutil.which("stdbuf"), shutil.which("ngspice")]
        if not all(tools):
            raise NgspiceError("stdbuf or ngspice not found on PATH")
        try:
            kit.ensure_settings(Path(deck).parent)
        except kit.KitError as error:
            raise NgspiceError(str(error)) from None
        self.log = open(log, "w")
        # stdbuf keeps stderr messages from landing inside a printed number
        argv = [tools[0], "-oL", "-eL", tools[1], "-p", Path(deck).name]
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        try:
            self.process = subprocess.Popen(argv, cwd=Path(deck).parent, stdin=subprocess.PIPE,
                                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, env=environment)
            self.ask([], "deck load")
        except BaseException:
            self.close(failed=True)
            raise

    def ask(self, commands, what="answer"):
        """Send commands, return the answer's lines; raise on any fault."""
        self.count += 1
        marker = f"@@trim_answer_{self.count}"
        text = "".join(f"{command}\n" for command in commands) + f"echo {marker}\n"
        self.log.write("".join(f"> {command}\n" for command in commands))
        try:
            self.process.stdin.write(text.encode())
            self.process.stdin.flush()
        except OSError:
            raise NgspiceError(f"{what}: ngspice pipe closed (exit {self.process.poll()})") from None
        lines = []
        while True:
            raw = self.process.stdout.readline()
            if not raw:
                raise NgspiceError(f"{what}: ngspice ended (exit {self.process.wait()})")
            line = PROMPT.sub("", raw.decode(errors="replace").rstrip("\r\n"))
            self.log.write(line + "\n")
            if line.strip() == marker:
                break
            lines.append(line)
            if len(lines) >= self.max_lines:
                raise NgspiceError(f"{what}: no end after {self.max_lines} lines")
        self.log.flush()
        faults = [line for line in lines if FAULT.search(line)]
        if faults:
            raise NgspiceError(f"{what}: {faults[0].strip()[:160]}")
        return lines

    def values(self, commands, names, what):
        """Ask, and return the printed numbers of the given names in order."""
        found = {}
        for line in self.ask(commands, what):
            match = VALUE.match(line.strip())
            if match and match[1] in names:
                try:
                    number = float(match[2])
                except ValueError:
                    number = math.nan
                if not math.isfinite(number):
                    raise NgspiceError(f"{what}: {match[1]} printed as {match[2]!r}")
                found[match[1]] = number
        missing = [name for name in names if name not in found]
        if missing:
            raise NgspiceError(f"{what}: no value printed for {', '.join(missing)}")
        return [found[name] for name in names]

    def close(self, failed=False):
        if self.process is not None and self.process.poll() is None:
            if failed:
                self.process.kill()
            else:
                try:
                    self.process.stdin.write(b"quit\n")
                    self.process.stdin.flush()
                except OSError:
                    pass
            self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, kind, *_):
        self.close(failed=kind is not None)


# ------------------------------------------------------------------------------
# Trim reader
# ------------------------------------------------------------------------------

@dataclass
class Read:
    number: int
    time:   float
    code:   int
    value:  float


class NgspiceReader:
    """Reader for the tester: one read per code, each the next clock cycle.

    Around every hold edge the clock must read high just before and low just
    after it, and at the read clk and pd must both be low, so a body whose
    timing disagrees with its .csparam lines fails rather than reads wrong.
    """

    def __init__(self, session, vdd, output=OUTPUT, delay=HELD_DELAY):
        self.session, self.vdd, self.output, self.delay = session, vdd, output, delay
        self.first_edge, self.period = session.values(["print " + " ".join(TIMING)], TIMING, "read timing")
        if not (self.first_edge > 0 and self.period > delay + EDGE_GUARD):
            raise BenchError(f"read timing: first edge {self.first_edge:.4g} s, period {self.period:.4g} s")
        self.started = False
        self.reads, self.values = [], {}

    def apply(self, code):
        """Set the five trim-pin sources and read them back."""
        bits = tester.pins(code)
        names = [f"@vtrim{bit}[dc]" for bit in range(5)]
        commands = [f"alter vtrim{bit} dc = {self.vdd * level:.6g}" for bit, level in enumerate(bits)]
        levels = self.session.values(commands + ["print " + " ".join(names)], names, f"code {code}")
        if any(abs(level - self.vdd * bit) > 1e-6 for level, bit in zip(levels, bits)):
            raise NgspiceError(f"code {code}: trim sources read back {levels}")

    def run_to(self, when, expressions, what):
        """Run on to just past when; each expression interpolated at when."""
        names = ["time[trimread_n-2]", "time[trimread_n-1]"]
        commands = ["delete all", f"stop when time > {when:.12e}", "resume" if self.started else "run",
                    "let trimread_n = length(time)"]
        for number, expression in enumerate(expressions):
            commands.append(f"let trimread_{number} = {expression}")
            names += [f"trimread_{number}[trimread_n-2]", f"trimread_{number}[trimread_n-1]"]
        commands.append("print " + " ".join(names))
        self.started = True
        printed = self.session.values(commands, names, what)
        before, after = printed[:2]
        if not (before <= when + TIME_SLACK and when < after):
            raise NgspiceError(f"{what}: stopped at {after:.9e} s, not just past {when:.9e} s")
        share = min(max((when - before) / (after - before), 0.0), 1.0)
        return [low + (high - low) * share for low, high in zip(printed[2::2], printed[3::2])]

    def value(self, code):
        """Apply code, run to its read time, return the output there."""
        self.apply(code)
        number = len(self.reads)
        edge = self.first_edge + number * self.period
        what = f"read {number} (code {code})"
        half = self.vdd / 2
        (early,) = self.run_to(edge - EDGE_GUARD, ["v(clk)"], what)
        (late,) = self.run_to(edge + EDGE_GUARD, ["v(clk)"], what)
        if not early > half > late:
            raise BenchError(f"{what}: clk reads {early:.3g} V and {late:.3g} V either side of the hold edge "
                             f"at {edge * 1e9:.3f} ns")
        when = edge + self.delay
        value, clock, pd = self.run_to(when, [self.output, "v(clk)", "v(pd)"], what)
        if clock >= half or pd >= half:
            raise BenchError(f"{what}: clk {clock:.3g} V, pd {pd:.3g} V at the read, both must be low")
        self.reads.append(Read(number, when, code, value))
        self.values.setdefault(code, value)
        return value

    def sign(self, code):
        # a tie reads positive, as a comparator picks one side
        return 1 if self.value(code) >= 0 else -1

    def repeat_first(self):
        """Read the first code again; a changed output means a garbled sample."""
        first = self.reads[0]
        again = self.value(first.code)
        if abs(again - first.value) > REPEAT_LIMIT:
            raise tester.TrimError(f"garbled sample: code {first.code} read {first.value * 1e3:.5f} mV, then "
                                   f"{again * 1e3:.5f} mV (limit {REPEAT_LIMIT * 1e3:g} mV)")


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def figures(values, code):
    """Bench figures in mV from {code: output in V} and the chosen code.

    The step ratio uses only the unit steps between codes that were both
    read: always the last two search codes, and any other adjacent pair that
    the range ends or the chosen code add. Steps are taken in the direction
    SLOPE, so a correcting range is positive.
    """
    need = sorted({0, code, tester.HIGHEST, tester.LOWEST} - set(values))
    if need:
        raise BenchError(f"no reading for codes {need}")
    slope = tester.SLOPE
    positive = slope * (values[tester.HIGHEST] - values[0])
    negative = slope * (values[0] - values[tester.LOWEST])
    mean = (positive + negative) / (tester.HIGHEST - tester.LOWEST)
    found = {"offset_before_mv": values[0] * 1e3, "code": code, "offset_after_mv": abs(values[code]) * 1e3,
             "range_positive_mv": positive * 1e3, "range_negative_mv": negative * 1e3}
    if mean <= 0:
        shown = ", ".join(f"{name} = {value:.6g}" for name, value in found.items())
        raise BenchError(f"output moves against SLOPE {slope:+d} as the code rises ({shown})")
    steps = [slope * (values[low + 1] - values[low]) for low in sorted(values) if low + 1 in values]
    found["step_ratio"] = max(abs(step) for step in steps) / mean
    return found


def bench(reader):
    """Search, the range ends and the chosen code, then the first code again."""
    code = tester.search(reader, repeats=1, recheck=False).code
    for extra in (tester.HIGHEST, tester.LOWEST, code):
        if extra not in reader.values:
            reader.value(extra)
    reader.repeat_first()
    return figures(reader.values, code)


def environment(kit_cells):
    names = list(ENVIRONMENT) + ["PDK_ROOT"] * kit_cells
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"environment lacks {', '.join(missing)}")
    found = {name: os.environ[name] for name in names}
    try:
        found["vdd"] = float(found["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is not a number: {found['SIGNOFF_VDD']!r}") from None
    return found


INCLUDE = re.compile(r"^(\s*\.(?:include|inc|lib)\s+)(\"[^\"]+\"|'[^']+'|\S+)(.*)$", re.I)


def body_lines(path, root):
    """The body without its title and .end, $ROOT and relative includes made whole."""
    try:
        lines = Path(path).read_text().splitlines()[1:]
    except OSError as error:
        raise BenchError(f"body {path}: {error.strerror}") from None
    kept = []
    for line in lines:
        line = line.replace("$ROOT", str(root))
        word = line.strip().lower()
        if word == ".end":
            continue
        if word.startswith(".control") or word.startswith(".endc"):
            raise BenchError(f"body {path}: a .control section would run on its own; the reader drives the run")
        match = INCLUDE.match(line)
        if match:
            name = Path(match[2].strip("\"'"))
            if not name.is_absolute():
                name = Path(root, name)
            if not name.is_file():
                raise BenchError(f"body {path}: no file {name}")
            line = f'{match[1]}"{name.resolve()}"{match[3]}'
        kept.append(line)
    if not any(re.match(r"\s*\.tran\b", line, re.I) for line in kept):
        raise BenchError(f"body {path}: no .tran line")
    return kept


def write_deck(options, env, root):
    folder = Path(env["SIGNOFF_DIR"])
    includes = [env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]]
    if options.kit_cells:
        includes.append(str(Path(env["PDK_ROOT"], KIT_CELLS)))
    for name in includes:
        if not Path(name).is_file():
            raise BenchError(f"no file {name}")
    corner = os.environ.get("SIGNOFF_CORNER", "")
    lines = [f"* trim search {corner} seed {env['SIGNOFF_SEED']}".replace("  ", " ")]
    lines += [f'.include "{Path(name).resolve()}"' for name in includes]
    lines += body_lines(Path(root, options.body), root) + [".end"]
    deck = folder / "trim_run.sp"
    deck.write_text("\n".join(lines) + "\n")
    if not os.environ.get("SPICE_USERINIT_DIR"):
        # outside signoff only; a .spiceinit here would hide signoff's own
        (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    return deck


def report(folder, reads):
    lines = ["read  time_ns  code  output_mv"]
    lines += [f"{read.number:4d}  {read.time * 1e9:7.2f}  {read.code:+4d}  {read.value * 1e3:+10.5f}" for read in reads]
    Path(folder, "trim_reads.txt").write_text("\n".join(lines) + "\n")


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m aloholdr.trim", description=__doc__.split("\n")[0])
    parser.add_argument("--body", required=True, help="bench body, relative to the project root")
    parser.add_argument("--output", default=OUTPUT, help="ngspice expression of the differential output")
    parser.add_argument("--kit-cells", action="store_true", help="also include the kit's sky130_fd_sc_hd SPICE")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    root = Path.cwd()
    reader = env = None
    try:
        env = environment(options.kit_cells)
        deck = write_deck(options, env, root)
        with Session(deck, Path(env["SIGNOFF_DIR"]) / "trim_ngspice.log") as session:
            session.ask(["set num_threads=1", "set numdgt=12"], "settings")
            reader = NgspiceReader(session, env["vdd"], options.output)
            found = bench(reader)
    except (tester.TrimError, NgspiceError, BenchError, ValueError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    finally:
        if reader is not None:
            report(env["SIGNOFF_DIR"], reader.reads)
    for name, value in found.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
