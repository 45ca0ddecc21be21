# ==============================================================================
# crossings.py  Shortest benches at the specification's crossings
# ==============================================================================
"""python3 scripts/crossings.py [--out build/crossings] [--jobs 3] [--crossings NAME ...] [--benches NAME ...] [--list] [--read]

Runs each block's shortest bench once at every crossing through signoff sim,
each run in its own folder OUT/CROSSING/BENCH, and prints one line for each
bench and crossing with its figures and the rows that they are held to.
OUT/crossings.txt keeps those lines, OUT/crossings.csv one line per figure
with the command that made it, and OUT/tables.rst one table per crossing.
A run that fails, a row that is not measured and an answer that cannot be
read are messages and exit code 1. A missed row is printed as MISSED, listed
again at the end, and leaves the exit code alone. --read rebuilds the record
from the logs of the last run without simulating.
"""

import argparse
import csv
import os
import re
import shlex
import subprocess
import sys
import textwrap
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path


class CrossingError(Exception):
    """A configuration that cannot be read, or a run with no usable answer."""


# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

ROOT      = Path(__file__).resolve().parent.parent
SIGNOFF   = "signoff"
MAIN      = "signoff/aloholdr.toml"
PASSIVE   = "crossings/aloholdr_rc.toml"
MOST_JOBS = 3

AMPLIFIER = ("ota_ac", "loop", "level_loop", "cm_loop", "cm_loop_track")
MACRO     = ("settle", "startup")
TRACK     = "cm_loop_track"

# Longest first, so that the last run to finish is a short one
ORDER = ("startup", "settle", "ota_ac", "loop", "level_loop", "cm_loop", "cm_loop_track")


@dataclass(frozen=True)
class Crossing:
    name:    str
    config:  str      # configuration whose corner is run or moved
    corner:  str
    at:      tuple    # --at settings, NAME=VALUE
    benches: tuple


# The last three are the sign-off corners themselves, for the CMFB loop in
# track and for the AC figures that the crossings are compared with.
CROSSINGS = (
    Crossing("slow_high_supply", MAIN,    "slow",         ("vdd=1.89",),  AMPLIFIER + MACRO),
    Crossing("fast_low_supply",  MAIN,    "fast",         ("vdd=1.71",),  AMPLIFIER + MACRO),
    Crossing("slow_rc_low",      PASSIVE, "slow_rc_low",  (),             AMPLIFIER + MACRO),
    Crossing("fast_rc_high",     PASSIVE, "fast_rc_high", (),             AMPLIFIER + MACRO),
    Crossing("typical_cold",     MAIN,    "tt",           ("temp=-40",),  AMPLIFIER + MACRO),
    Crossing("typical_hot",      MAIN,    "tt",           ("temp=85",),   AMPLIFIER + MACRO),
    Crossing("tt",               PASSIVE, "tt",           (),             AMPLIFIER),
    Crossing("slow",             PASSIVE, "slow",         (),             AMPLIFIER),
    Crossing("fast",             PASSIVE, "fast",         (),             AMPLIFIER),
)


# ------------------------------------------------------------------------------
# Configurations
# ------------------------------------------------------------------------------

@dataclass
class Configuration:
    corners: dict     # name: {process, vdd, temp, res, cap}
    benches: set
    rows:    dict     # row name: figure, BENCH.NAME


def read_configuration(path, root=ROOT):
    """Corners, benches and rows of a configuration and the files it includes."""
    corners, benches, rows = {}, set(), {}
    pending, seen = [Path(path)], set()
    while pending:
        name = pending.pop()
        full = name if name.is_absolute() else root / name
        if full in seen:
            continue
        seen.add(full)
        try:
            data = tomllib.loads(full.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise CrossingError(f"configuration {name}: {error}") from None
        included = data.get("include", [])
        pending += [Path(item) for item in ([included] if isinstance(included, str) else included)]
        try:
            for corner in data.get("corner", []):
                corners[corner["name"]] = {key: corner[key] for key in ("process", "vdd", "temp")} | corner
            benches |= {bench["name"] for bench in data.get("bench", [])}
            rows.update({spec["name"]: spec["figure"] for spec in data.get("spec", [])})
        except KeyError as error:
            raise CrossingError(f"configuration {name}: an entry lacks {error}") from None
    return Configuration(corners, benches, rows)


def conditions(configuration, crossing):
    """(process, vdd, temp, res/cap) of a crossing, the corner with its --at settings."""
    if crossing.corner not in configuration.corners:
        raise CrossingError(f"{crossing.name}: no corner {crossing.corner} in {crossing.config}")
    corner = dict(configuration.corners[crossing.corner])
    for setting in crossing.at:
        key, _, value = setting.partition("=")
        if key not in ("vdd", "temp") or not value:
            raise CrossingError(f"{crossing.name}: setting {setting!r} is not vdd=V or temp=C")
        corner[key] = float(value)
    res, cap = corner.get("res", "typical"), corner.get("cap", "typical")
    rescap = res if res == cap else f"res {res}, cap {cap}"
    return corner["process"], float(corner["vdd"]), float(corner["temp"]), rescap


# ------------------------------------------------------------------------------
# Jobs
# ------------------------------------------------------------------------------

@dataclass
class Job:
    crossing: Crossing
    bench:    str
    config:   str
    folder:   Path

    def command(self):
        words = [SIGNOFF, "sim", self.config, self.bench, "--corner", self.crossing.corner]
        for setting in self.crossing.at:
            words += ["--at", setting]
        folder = self.folder.relative_to(ROOT) if self.folder.is_relative_to(ROOT) else self.folder
        return words + ["-j", "1", "--out", str(folder)]

    def text(self):
        return shlex.join(self.command())


def jobs(crossings, benches, out, configurations):
    """One job per bench and crossing, longest benches first.

    The track bench is not in the sign-off configuration, so it runs from the
    passive one, which holds the same corners, at the same settings.
    """
    found = []
    for crossing in crossings:
        for bench in crossing.benches:
            if benches and bench not in benches:
                continue
            config = PASSIVE if bench == TRACK else crossing.config
            if bench not in configurations[config].benches:
                raise CrossingError(f"{crossing.name}: bench {bench} is not in {config}")
            folder = out / crossing.name / bench
            found.append(Job(crossing, bench, config, folder))
    return sorted(found, key=lambda job: ORDER.index(job.bench) if job.bench in ORDER else len(ORDER))


# ------------------------------------------------------------------------------
# Answers of signoff sim
# ------------------------------------------------------------------------------

FIGURES      = re.compile(r"^(?P<bench>[\w.-]+) (?P<where>[^:]+): (?P<body>.*)$")
ROW          = re.compile(r"^row (?P<name>[\w.-]+), (?P<status>met|missed) on the (?P<netlist>[\w ]+?): "
                          r"(?P<value>\S+)(?: (?P<unit>[^\s(]+))? \((?P<limit>[^)]*)\) at (?P<where>.+)$")
NOT_MEASURED = re.compile(r"^row (?P<name>[\w.-]+), not measured: (?P<reason>.*)$")


@dataclass
class Row:
    name:    str
    status:  str      # met or missed
    value:   float
    unit:    str
    limit:   str      # as signoff words it, "at least 55"
    netlist: str


@dataclass
class Answer:
    figures:  dict = field(default_factory=dict)     # name: value
    rows:     list = field(default_factory=list)
    failures: list = field(default_factory=list)


def number(text):
    try:
        return float(text)
    except ValueError:
        raise CrossingError(f"{text!r} is not a number") from None


def read_figures(body):
    """{name: value} from 'a=1, b=2'. Anything else is an error message."""
    figures = {}
    for part in body.split(", "):
        name, equals, value = part.partition("=")
        if not equals or not re.fullmatch(r"[\w.]+", name):
            raise CrossingError(body.strip() or "no figures")
        figures[name] = number(value)
    return figures


def read_answer(text, bench, corner, code, expected):
    """Figures, rows and failures of one signoff sim run of one bench at one corner.

    expected names the rows that the bench must answer. Exit code 1 must come
    with a missed row or a failure, and any other code but 0 is a failure.
    """
    answer, lines = Answer(), 0
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("row "):
            missing = NOT_MEASURED.match(line)
            if missing:
                answer.failures.append(f"row {missing['name']} not measured: {missing['reason']}")
                continue
            match = ROW.match(line)
            if not match:
                answer.failures.append(f"unreadable row line: {line}")
                continue
            try:
                value = number(match["value"])
            except CrossingError as error:
                answer.failures.append(f"row {match['name']}: {error}")
                continue
            answer.rows.append(Row(match["name"], match["status"], value, match["unit"] or "",
                                   match["limit"], match["netlist"]))
            continue
        match = FIGURES.match(line)
        if not match or match["bench"] != bench:
            continue
        if match["where"].split()[0] != corner:
            answer.failures.append(f"figures at {match['where']}, asked for {corner}")
            continue
        lines += 1
        try:
            answer.figures.update(read_figures(match["body"]))
        except CrossingError as error:
            answer.failures.append(f"{bench} {match['where']}: {error}")

    if lines != 1:
        answer.failures.append(f"{lines} figure lines for {bench} at {corner}, expected 1")
    answered = {row.name for row in answer.rows}
    for name in sorted(set(expected) - answered):
        if not any(failure.startswith(f"row {name} ") for failure in answer.failures):
            answer.failures.append(f"row {name} not answered")
    missed = any(row.status == "missed" for row in answer.rows)
    if code not in (0, 1):
        answer.failures.append(f"signoff sim exit code {code}")
    elif code == 1 and not missed and not answer.failures:
        answer.failures.append("signoff sim exit code 1 with no missed row")
    elif code == 0 and missed:
        answer.failures.append("signoff sim exit code 0 with a missed row")
    return answer


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

@dataclass
class Result:
    job:    Job
    answer: Answer
    log:    Path


def amplifier_netlist(folder):
    """"extracted core" or "schematic": which amplifier netlist signoff simulated."""
    netlists = Path(folder) / "netlists"
    if (netlists / "amplifier.spice").is_file():
        return "extracted core"
    if (netlists / "amplifier.schematic.spice").is_file():
        return "schematic"
    return None


def label_netlist(answer, folder):
    """Names each row's netlist by the amplifier that was simulated."""
    netlist = amplifier_netlist(folder)
    if netlist is None:
        answer.failures.append(f"no amplifier netlist in {Path(folder) / 'netlists'}")
        return answer
    for row in answer.rows:
        row.netlist = netlist
    return answer


def expected_rows(job, configurations):
    rows = configurations[job.config].rows
    return [name for name, figure in rows.items() if figure.split(".")[0] == job.bench]


def run(job, configurations):
    job.folder.parent.mkdir(parents=True, exist_ok=True)
    process = subprocess.run(job.command(), cwd=ROOT, capture_output=True, text=True)
    text = process.stdout + process.stderr
    # signoff empties its folder first, so the log goes in after the run
    job.folder.mkdir(parents=True, exist_ok=True)
    log = job.folder / "signoff.log"
    log.write_text(f"$ {job.text()}\n" + text + f"exit code {process.returncode}\n")
    answer = read_answer(text, job.bench, job.crossing.corner, process.returncode, expected_rows(job, configurations))
    return Result(job, label_netlist(answer, job.folder), log)


def read_log(job, configurations):
    """The result of an earlier run, from the log that run wrote."""
    log = job.folder / "signoff.log"
    lines = log.read_text().splitlines() if log.is_file() else []
    ending = re.fullmatch(r"exit code (-?\d+)", lines[-1]) if lines else None
    if len(lines) < 2 or lines[0] != f"$ {job.text()}" or not ending:
        answer = Answer(failures=[f"no log of {job.text()}"])
        return Result(job, answer, log)
    text = "\n".join(lines[1:-1])
    answer = read_answer(text, job.bench, job.crossing.corner, int(ending[1]), expected_rows(job, configurations))
    return Result(job, label_netlist(answer, job.folder), log)


def held(result, configuration):
    """{figure name: row} for the rows of a result."""
    return {configuration.rows[row.name].split(".", 1)[1]: row for row in result.answer.rows}


def line(result, configuration):
    """One printed line for a bench at a crossing."""
    job, answer = result.job, result.answer
    head = f"{job.crossing.name:17} {job.bench:14}"
    if answer.failures:
        return f"{head} FAILED: {'; '.join(answer.failures)} (see {os.path.relpath(result.log, ROOT)})"
    rows = held(result, configuration)
    judged = [f"{name} = {row.value:.6g} {row.unit} ({row.limit}, row {row.name}) "
              f"{'met' if row.status == 'met' else 'MISSED'} on the {row.netlist}".replace("  ", " ")
              for name, row in rows.items()]
    other = [f"{name}={value:.6g}" for name, value in answer.figures.items() if name not in rows]
    return f"{head} {'; '.join(judged) if judged else 'no row'} | {' '.join(other)}"


def csv_rows(result, configuration, describe):
    process, vdd, temp, rescap = describe
    job, answer = result.job, result.answer
    base = [job.crossing.name, process, f"{vdd:g}", f"{temp:g}", rescap, job.bench]
    if answer.failures:
        return [base + ["", "", "", "", "", "failed", job.text()]]
    rows = held(result, configuration)
    lines = []
    for name, value in answer.figures.items():
        row = rows.get(name)
        lines.append(base + [name, f"{value:.6g}", row.unit if row else "", row.name if row else "",
                             row.limit if row else "", row.status if row else "", job.text()])
    return lines


def pattern(job):
    """The job's command with its bench as BENCH."""
    words = job.command()
    words[3] = "BENCH"
    words[-1] = words[-1].rsplit("/", 1)[0] + "/BENCH"
    return shlex.join(words)


def table(heads, body):
    widths = [max(len(str(item)) for item in column) for column in zip(heads, *body)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(head.ljust(width) for head, width in zip(heads, widths)).rstrip(), rule]
    lines += ["  ".join(str(item).ljust(width) for item, width in zip(entry, widths)).rstrip() for entry in body]
    return lines + [rule]


def tables(results, configurations, descriptions):
    """One reStructuredText table per crossing, introduced by its commands."""
    text = [".. Generated by scripts/crossings.py, one table per crossing", ""]
    heads = ("Bench", "Row", "Figure", "Limit", "Status", "Netlist", "Unity gain")
    for crossing in dict.fromkeys(result.job.crossing for result in results):
        process, vdd, temp, rescap = descriptions[crossing.name]
        mine = [result for result in results if result.job.crossing == crossing]
        commands = list(dict.fromkeys(pattern(result.job) for result in mine))
        title = f"{crossing.name}, {process} at {vdd:.2f} V and {temp:g} C, res/cap {rescap}"
        sentence = (f"Each bench below ran once at {crossing.name}, by "
                    + " and ".join(f"``{command}``" for command in commands)
                    + (" (cm_loop_track)" if len(commands) > 1 else "") + ", with BENCH the bench's name.")
        text += [title, "~" * len(title), "",
                 textwrap.fill(sentence, 78, break_long_words=False, break_on_hyphens=False), ""]
        body = []
        for result in mine:
            if result.answer.failures:
                body.append((result.job.bench, "", "failed to run", "", "failed", "", ""))
                continue
            unity = result.answer.figures.get("unity_gain_mhz")
            for name, row in held(result, configurations[result.job.config]).items():
                body.append((result.job.bench, row.name, f"{row.value:.4g} {row.unit}".strip(), row.limit,
                             row.status, row.netlist, f"{unity:.0f} MHz" if unity is not None else ""))
        text += table(heads, body) + [""]
    return "\n".join(text)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def arguments(argv):
    names = [crossing.name for crossing in CROSSINGS]
    parser = argparse.ArgumentParser(prog="python3 scripts/crossings.py", description=__doc__.split("\n")[0])
    parser.add_argument("--out", default="build/crossings", help="folder for the runs and the record")
    parser.add_argument("--jobs", type=int, default=MOST_JOBS, choices=range(1, MOST_JOBS + 1),
                        help="simulations at once")
    parser.add_argument("--crossings", nargs="+", choices=names, default=names)
    parser.add_argument("--benches", nargs="+", choices=ORDER, default=[])
    parser.add_argument("--list", action="store_true", help="print the commands and run nothing")
    parser.add_argument("--read", action="store_true", help="rebuild the record from the logs of the last run")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    out = (ROOT / options.out).resolve()
    crossings = [crossing for crossing in CROSSINGS if crossing.name in options.crossings]
    try:
        configurations = {config: read_configuration(config) for config in (MAIN, PASSIVE)}
        descriptions = {crossing.name: conditions(configurations[crossing.config], crossing)
                        for crossing in crossings}
        planned = jobs(crossings, set(options.benches), out, configurations)
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    if options.list:
        print("\n".join(job.text() for job in planned))
        return 0

    out.mkdir(parents=True, exist_ok=True)
    printed = []
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        step = read_log if options.read else run
        futures = [pool.submit(step, job, configurations) for job in planned]
        for future in futures:
            result = future.result()
            print(line(result, configurations[result.job.config]), flush=True)
            printed.append(result)

    # record in crossing order
    results = sorted(printed, key=lambda result: (crossings.index(result.job.crossing),
                                                  result.job.crossing.benches.index(result.job.bench)))
    lines = [line(result, configurations[result.job.config]) for result in results]
    (out / "crossings.txt").write_text("\n".join(lines) + "\n")
    with open(out / "crossings.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["crossing", "process", "vdd", "temp", "rescap", "bench", "figure", "value", "unit",
                         "row", "limit", "status", "command"])
        for result in results:
            writer.writerows(csv_rows(result, configurations[result.job.config],
                                      descriptions[result.job.crossing.name]))
    (out / "tables.rst").write_text(tables(results, configurations, descriptions))

    failed = [result for result in results if result.answer.failures]
    missed = [(result, row) for result in results for row in result.answer.rows if row.status == "missed"]
    rows = sum(len(result.answer.rows) for result in results)
    print(f"crossings: {len(results)} runs, {rows} rows, {rows - len(missed)} met, {len(missed)} MISSED, "
          f"{len(failed)} runs FAILED; record in {out}")
    for result, row in missed:
        print(f"MISSED {row.name} at {result.job.crossing.name}: {row.value:g} {row.unit} ({row.limit}), "
              f"{result.job.text()}")
    for result in failed:
        print(f"FAILED {result.job.bench} at {result.job.crossing.name}: {result.job.text()}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
