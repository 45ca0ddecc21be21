# ==============================================================================
# flow_thctl.py  thctl through the OpenROAD flow, timed and checked
# ==============================================================================
"""thctl through OpenROAD-flow-scripts on sky130hd, from the committed gate
netlist to a routed design, with its own timing and violation count.

    python3 scripts/flow_thctl.py [--out DIR] [--check]

The run folder (--out, else $SIGNOFF_DIR/flow under signoff, else
build/flow) gets the design configuration, the hook files and a copy of the
platform's KLayout DRC deck, and the flow runs there from scratch. The
routed design is then timed one Liberty corner at a time, slow and fast,
with a 5% derate. The figures go to stdout:

    setup_slack_ns   worst setup slack over both corners
    hold_slack_ns    worst hold slack over both corners
    violations       detailed router's final count, plus antenna nets,
                     plus the items of the platform's KLayout DRC deck,
                     plus the max slew, capacitance and fanout violators
                     of the Liberty at each corner

The deck runs as shipped, on one thread: its back-end rules (li to met5 and
their vias) and its grid and angle checks. Its front-end rules are switched
off in the deck and are not run.

The whole routed netlist, tap and fill cells included, is written to
thctl_routed.v in the run folder for scripts/netlist_thctl.py. A missing
tool or report, a failed flow step, a line that cannot be read, or a flow
that touched the sampling clock path exits with 1 and a message on stderr.
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from collections import Counter
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import netlist_thctl  # noqa: E402


class FlowError(Exception):
    """A tool missing or failed, or a report this script cannot read."""


# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

ROOT  = Path(__file__).resolve().parents[1]
GATES = ROOT / "cells" / "thctl_gates.v"
SDC   = ROOT / "constraints" / "thctl.sdc"
TCL   = ROOT / "scripts" / "flow_thctl.tcl"

PLATFORM  = "sky130hd"
LIBERTY   = ("sky130A", "libs.ref", "sky130_fd_sc_hd", "lib")
CORNERS   = {"slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
             "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
DRC_DECK  = ("platforms", PLATFORM, "drc", PLATFORM + ".lydrc")
CLOCK_NET = "clk"
GATED_NET = "clk_g_b"
TOOLS     = ("make", "yosys", "openroad", "klayout")

RESULTS = Path("results") / PLATFORM / "thctl" / "base"
LOGS    = Path("logs") / PLATFORM / "thctl" / "base"
REPORTS = Path("reports") / PLATFORM / "thctl" / "base"
ROUTED  = "thctl_routed.v"

CONFIG = """\
# ==============================================================================
# config.mk  thctl design configuration for OpenROAD-flow-scripts
# ==============================================================================
# Written by scripts/flow_thctl.py. Do not edit.

export DESIGN_NAME     = thctl
export DESIGN_NICKNAME = thctl
export PLATFORM        = {platform}

# Committed gate netlist, never a second synthesis
export SYNTH_NETLIST_FILES = {gates}
export SDC_FILE            = {sdc}

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

export CORNERS        = slow fast
export SLOW_LIB_FILES = {slow}
export FAST_LIB_FILES = {fast}

# ------------------------------------------------------------------------------
# Floorplan and repair
# ------------------------------------------------------------------------------

# About 15% of the core is cells
export DIE_AREA  = 0 0 46 46
export CORE_AREA = 4.6 5.44 41.4 40.8

export NUM_CORES = 2
export OR_SEED   = 1

# Keep the hold margin under the 0.05 ns of the trim to shunt paths at fast.
# Above it the repairer tries a buffer at a trim pin in front of a kept gate
# and stops the flow (RSZ-3009).
export HOLD_SLACK_MARGIN = 0.02

# No port buffers, so the outputs keep the gate netlist's drivers
export DONT_BUFFER_PORTS = 1

# Build the tree on the synchroniser clock alone. A tree on clk would put a
# buffer between the clk pin and the gate that drives clk_g_b.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets clk_s \\
                  -buf_list sky130_fd_sc_hd__clkbuf_2 -root_buf sky130_fd_sc_hd__clkbuf_2

# ------------------------------------------------------------------------------
# Hooks and DRC
# ------------------------------------------------------------------------------

export POST_SYNTH_TCL = {hooks}/keep.tcl
export PRE_PDN_TCL    = {hooks}/release.tcl
export POST_PDN_TCL   = {hooks}/restore.tcl

# The platform's config.mk sets the deck with a plain assignment
override export KLAYOUT_DRC_FILE = {deck}
"""

# Tcl entry files of the run folder: three flow hooks and the timing session
ENTRIES = {"keep": "thctl_keep", "release": "thctl_release", "restore": "thctl_restore",
           "time": "thctl_time"}

NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


# ------------------------------------------------------------------------------
# Report readers
# ------------------------------------------------------------------------------

def parse_worst_slack(text, source):
    """Setup and hold worst slack in ns from report_worst_slack lines."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"worst slack (max|min) (\S+)", line.strip())
        if not match:
            continue
        kind, value = match.groups()
        if kind in found:
            raise FlowError(f"{source}: two 'worst slack {kind}' lines")
        if not re.fullmatch(NUMBER, value) or not math.isfinite(float(value)):
            raise FlowError(f"{source}: unreadable slack '{line.strip()}'")
        found[kind] = float(value)
    for kind in ("max", "min"):
        if kind not in found:
            raise FlowError(f"{source}: no 'worst slack {kind}' line")
    return found["max"], found["min"]


def parse_route_log(text, source):
    """The detailed router's final violation count and antenna net violations."""
    done = text.find("[INFO DRT-0198] Complete detail routing.")
    if done < 0:
        raise FlowError(f"{source}: detailed routing did not complete")
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$",
                        text[:done], flags=re.M)
    if not counts:
        raise FlowError(f"{source}: no violation count of the detailed router")
    antenna = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$",
                         text[done:], flags=re.M)
    if not antenna:
        raise FlowError(f"{source}: no antenna check after detailed routing")
    return int(counts[-1]), int(antenna[-1])


def parse_route_report(text):
    """Violations listed in the detailed router's DRC report."""
    return sum(1 for line in text.splitlines() if line.startswith("violation type:"))


def parse_drc_database(text, source):
    """Items of a KLayout report database."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"{source}: unreadable report database ({error})") from error
    items = root.find("items")
    if root.tag != "report-database" or items is None or root.find("categories") is None:
        raise FlowError(f"{source}: not a KLayout report database")
    return len(items.findall("item"))


def parse_electrical(text, source):
    """Violators of the electrical checks, as 'check pin' entries."""
    start = text.find("thctl_time: electrical checks")
    end   = text.find("thctl_time: done")
    if start < 0 or end < start:
        raise FlowError(f"{source}: no electrical checks")
    check = None
    violators = []
    for line in text[start:end].splitlines()[1:]:
        if re.fullmatch(r"max (slew|capacitance|fanout)", line.strip()):
            check = line.strip()
        elif "(VIOLATED)" in line:
            if check is None:
                raise FlowError(f"{source}: violator '{line.strip()}' under no check")
            violators.append(f"{check} {line.split()[0]}")
    return violators


def parse_clock_path(text, source):
    """Fastest and slowest delay from the clk pin to clk_g_b, in ns."""
    start = text.find("thctl_time: sampling clock path")
    end   = text.find("thctl_time: electrical checks")
    if start < 0 or end < start:
        raise FlowError(f"{source}: no sampling clock path")
    delays = {}
    for block in text[start:end].split("Startpoint:")[1:]:
        kind = re.search(r"^Path Type: (min|max)$", block, flags=re.M)
        launch = re.search(rf"^\s.*\s({NUMBER}) [v^] {CLOCK_NET} \(in\)$", block, flags=re.M)
        arrival = re.search(rf"^\s+({NUMBER})\s+data arrival time$", block, flags=re.M)
        if not (kind and launch and arrival) or kind.group(1) in delays:
            raise FlowError(f"{source}: unreadable sampling clock path")
        delays[kind.group(1)] = float(arrival.group(1)) - float(launch.group(1))
    if set(delays) != {"min", "max"}:
        raise FlowError(f"{source}: sampling clock path needs a min and a max path")
    return delays["min"], delays["max"]


def worst(values):
    """Least value of a corner table, with its corner."""
    if not values:
        raise FlowError("no corner timed")
    corner = min(values, key=lambda name: values[name])
    return values[corner], corner


# ------------------------------------------------------------------------------
# Netlist checks
# ------------------------------------------------------------------------------

def drivers_of(instances, directions):
    """Driving instance name and cell of every net."""
    drivers = {}
    for _, cell, name, pins in instances:
        for pin, net in pins.items():
            if net is not None and directions.get(cell, {}).get(pin) == "output":
                drivers[net] = (name, cell)
    return drivers


def check_clock_path(gates_path, routed_path, directions):
    """Gate-netlist cells kept, and clk to clk_g_b through exactly one cell.

    Returns the cell counts of both netlists by cell name.
    """
    _, _, gate_instances, _ = netlist_thctl.read_gates(gates_path)
    _, _, routed_instances, assigns = netlist_thctl.read_gates(routed_path)

    for line, left, right in assigns:
        if {left, right} & {CLOCK_NET, GATED_NET}:
            raise FlowError(f"{routed_path}: line {line} joins {left} and {right} directly")

    gate_driver   = drivers_of(gate_instances, directions).get(GATED_NET)
    routed_driver = drivers_of(routed_instances, directions).get(GATED_NET)
    if gate_driver is None or routed_driver != gate_driver:
        raise FlowError(f"{GATED_NET} is driven by {routed_driver} after the flow, "
                        f"by {gate_driver} in the gate netlist")
    pins = next(p for _, c, n, p in routed_instances if n == routed_driver[0])
    inputs = [net for pin, net in pins.items()
              if directions[routed_driver[1]].get(pin) == "input"]
    if CLOCK_NET not in inputs:
        raise FlowError(f"{routed_driver[0]} ({routed_driver[1]}) takes {inputs}, "
                        f"not {CLOCK_NET} directly")

    routed_cells = {name: cell for _, cell, name, _ in routed_instances}
    changed = [f"{name} ({cell} to {routed_cells.get(name, 'nothing')})"
               for _, cell, name, _ in gate_instances if routed_cells.get(name) != cell]
    if changed:
        raise FlowError("the flow removed or resized gate-netlist cells: " + ", ".join(changed))

    return (Counter(cell for _, cell, _, _ in gate_instances),
            Counter(cell for _, cell, _, _ in routed_instances))


def cell_table(gate_counts, routed_counts, directions):
    """Text table of both netlists' cells, kit prefix left out."""
    rows = [("cell", "gates", "routed", "")]
    for cell in sorted(set(gate_counts) | set(routed_counts)):
        note = "" if directions.get(cell) else "no signal pin"
        rows.append((cell.replace(netlist_thctl.PREFIX, ""), str(gate_counts[cell]),
                     str(routed_counts[cell]), note))
    widths = [max(len(row[i]) for row in rows) for i in range(3)]
    return "\n".join(f"{r[0].ljust(widths[0])}  {r[1].rjust(widths[1])}  "
                     f"{r[2].rjust(widths[2])}  {r[3]}".rstrip() for r in rows) + "\n"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def environment_path(name):
    value = os.environ.get(name, "")
    if not value:
        raise FlowError(f"{name} is not set")
    return Path(value)


def read(path):
    if not path.is_file():
        raise FlowError(f"cannot read {path}")
    return path.read_text(errors="replace")


def run(command, log, cwd, environment):
    """Runs a command with its output in log. Fails on a non-zero exit."""
    with open(log, "w") as handle:
        try:
            result = subprocess.run(command, cwd=cwd, env=environment,
                                    stdout=handle, stderr=subprocess.STDOUT)
        except OSError as error:
            raise FlowError(f"cannot run {command[0]}: {error}") from error
    if result.returncode != 0:
        tail = "".join(read(log).splitlines(keepends=True)[-30:])
        raise FlowError(f"{Path(command[0]).name} exited with {result.returncode}, "
                        f"see {log}\n{tail}")


def prepare(run_dir, flow_home, liberty):
    """Writes the configuration, hooks and DRC deck into a clean run folder."""
    for name in ("results", "logs", "reports", "objects", "hooks"):
        shutil.rmtree(run_dir / name, ignore_errors=True)
    for name in (ROUTED, ROUTED + ".partial", "cells.txt", "timing_slow.log", "timing_fast.log"):
        (run_dir / name).unlink(missing_ok=True)
    hooks = run_dir / "hooks"
    hooks.mkdir(parents=True)
    for name, procedure in ENTRIES.items():
        (hooks / f"{name}.tcl").write_text(f"source {{{TCL}}}\n{procedure}\n")

    # Copy of the platform deck on one thread, its only change
    deck = read(flow_home.joinpath(*DRC_DECK))
    if deck.count("\nthreads(4)\n") != 1:
        raise FlowError("the platform DRC deck has no single 'threads(4)' line to set to 1")
    (run_dir / (PLATFORM + ".lydrc")).write_text(deck.replace("\nthreads(4)\n", "\nthreads(1)\n"))

    (run_dir / "config.mk").write_text(CONFIG.format(
        platform=PLATFORM, gates=GATES, sdc=SDC, slow=liberty["slow"], fast=liberty["fast"],
        hooks=hooks, deck=run_dir / (PLATFORM + ".lydrc")))


def flow_environment():
    """The caller's environment without the make variables of a parent make."""
    environment = dict(os.environ)
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        environment.pop(name, None)
    return environment


def main():
    parser = argparse.ArgumentParser(description="thctl through the OpenROAD flow")
    parser.add_argument("--out", help="run folder")
    parser.add_argument("--check", action="store_true",
                        help="exit 1 on negative slack or any violation")
    args = parser.parse_args()

    if args.out:
        run_dir = Path(args.out)
    elif os.environ.get("SIGNOFF_DIR"):
        run_dir = Path(os.environ["SIGNOFF_DIR"]) / "flow"
    else:
        run_dir = ROOT / "build" / "flow"
    run_dir = run_dir.resolve()

    try:
        for tool in TOOLS:
            if not shutil.which(tool):
                raise FlowError(f"{tool} not found on PATH")
        flow_home = environment_path("FLOW_HOME")
        pdk_root  = environment_path("PDK_ROOT")
        for path in (GATES, SDC, TCL, flow_home / "Makefile"):
            read(path)
        liberty = {corner: pdk_root.joinpath(*LIBERTY, name) for corner, name in CORNERS.items()}
        for path in liberty.values():
            read(path)
        directions = netlist_thctl.read_pin_directions(
            pdk_root.joinpath(*netlist_thctl.MODELS_FILE))

        run_dir.mkdir(parents=True, exist_ok=True)
        prepare(run_dir, flow_home, liberty)
        environment = flow_environment()

        # Flow, from the gate netlist to the routed design and its DRC
        run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={run_dir / 'config.mk'}",
             f"WORK_HOME={run_dir}", "finish", "drc"], run_dir / "flow.log", run_dir, environment)
        if read(run_dir / RESULTS / "1_2_yosys.v") != read(GATES):
            raise FlowError(f"the flow's netlist differs from {GATES}")

        # Routed timing, one corner a session
        setup, hold, electrical, clock_path = {}, {}, {}, {}
        for corner, path in liberty.items():
            log = run_dir / f"timing_{corner}.log"
            environment.update(THCTL_CORNER=corner, THCTL_LIBERTY=str(path),
                               THCTL_RESULTS=str(run_dir / RESULTS), THCTL_SDC=str(SDC),
                               THCTL_NETLIST=str(run_dir / (ROUTED + ".partial"))
                               if corner == "slow" else "")
            run(["openroad", "-no_init", "-no_splash", "-exit", str(run_dir / "hooks" / "time.tcl")],
                log, run_dir, environment)
            text = read(log)
            setup[corner], hold[corner] = parse_worst_slack(text, log)
            electrical[corner] = parse_electrical(text, log)
            clock_path[corner] = parse_clock_path(text, log)

        # Violations
        route_log = run_dir / LOGS / "5_2_route.log"
        routing, antenna = parse_route_log(read(route_log), route_log)
        listed = parse_route_report(read(run_dir / REPORTS / "5_route_drc.rpt"))
        if listed != routing:
            raise FlowError(f"the router's DRC report lists {listed} violations, its log {routing}")
        drc_path = run_dir / REPORTS / "6_drc.lyrdb"
        drc = parse_drc_database(read(drc_path), drc_path)

        # Sampling clock path and cell list
        partial = run_dir / (ROUTED + ".partial")
        gate_counts, routed_counts = check_clock_path(GATES, partial, directions)
        table = cell_table(gate_counts, routed_counts, directions)
        (run_dir / "cells.txt").write_text(table)
        partial.rename(run_dir / ROUTED)
    except (FlowError, netlist_thctl.NetlistError) as error:
        print(f"flow_thctl: {error}", file=sys.stderr)
        return 1

    setup_worst, setup_corner = worst(setup)
    hold_worst, hold_corner   = worst(hold)
    electrical_count = sum(len(found) for found in electrical.values())
    violations = routing + antenna + drc + electrical_count
    for corner in liberty:
        print(f"flow_thctl: {corner}: setup {setup[corner]:.4f} ns, hold {hold[corner]:.4f} ns, "
              f"clk to clk_g_b {clock_path[corner][0]:.4f} to {clock_path[corner][1]:.4f} ns, "
              f"electrical violators: {', '.join(electrical[corner]) or 'none'}", file=sys.stderr)
    print(f"flow_thctl: detailed router {routing}, antenna nets {antenna}, "
          f"KLayout DRC items {drc}, electrical violators {electrical_count}", file=sys.stderr)
    print(f"flow_thctl: cells, gate netlist against routed (run folder {run_dir})\n{table}",
          file=sys.stderr, end="")

    print(f"setup_slack_ns = {setup_worst:.4f}")
    print(f"hold_slack_ns = {hold_worst:.4f}")
    print(f"violations = {violations}")
    print(f"flow_thctl: worst setup at {setup_corner}, worst hold at {hold_corner}", file=sys.stderr)
    if args.check and (setup_worst < 0 or hold_worst < 0 or violations):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
