# ==============================================================================
# test_flow.py  Tests of the flow script's readers and the routed netlist
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

from loader import load

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases"
NETLIST = ROOT / "scripts" / "netlist_thctl.py"
FLOW    = ROOT / "scripts" / "flow_thctl.py"

flow = load("scripts/flow_thctl.py")

TIMING = (CASES / "flow_timing_slow.log").read_text()
ROUTED = CASES / "flow_routed_small.v"


def timing_text(setup, hold):
    """The slow timing excerpt with other worst slacks."""
    text = TIMING.replace("worst slack max 21.8731", f"worst slack max {setup}")
    return text.replace("worst slack min 0.1569", f"worst slack min {hold}")


# ------------------------------------------------------------------------------
# Timing reports
# ------------------------------------------------------------------------------

def test_worst_slack_known_answer():
    assert flow.parse_worst_slack(TIMING, "slow") == (21.8731, 0.1569)


def test_worst_slack_over_both_corners_in_both_orders():
    # setup is worse at slow and hold at fast, then the other way round
    for slow, fast, setup, hold in (((21.87, 0.16), (24.14, 0.05), (21.87, "slow"), (0.05, "fast")),
                                    ((24.14, 0.05), (21.87, 0.16), (21.87, "fast"), (0.05, "slow"))):
        setups, holds = {}, {}
        for corner, (late, early) in (("slow", slow), ("fast", fast)):
            setups[corner], holds[corner] = flow.parse_worst_slack(timing_text(late, early), corner)
        assert flow.worst(setups) == setup
        assert flow.worst(holds) == hold
        assert flow.worst(dict(reversed(list(setups.items())))) == setup
        assert flow.worst(dict(reversed(list(holds.items())))) == hold


def test_negative_slack_is_read_with_its_sign():
    assert flow.parse_worst_slack(timing_text(-0.4, -0.02), "slow") == (-0.4, -0.02)


@pytest.mark.parametrize("old, new, message", [
    ("worst slack min 0.1569\n", "", "no 'worst slack min' line"),
    ("worst slack max 21.8731", "worst slack max 21.87x", "unreadable slack"),
    ("worst slack max 21.8731", "worst slack max INF", "unreadable slack"),
    ("worst slack min 0.1569", "worst slack min 0.1569\nworst slack min 0.2", "two"),
])
def test_garbled_or_missing_slack_fails(old, new, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.parse_worst_slack(TIMING.replace(old, new), "slow")


def test_sampling_clock_path_counts_from_its_launch_edge():
    fastest, slowest = flow.parse_clock_path(TIMING, "slow")
    # the slow path launches on the falling edge at 25 ns
    assert fastest == pytest.approx(0.2461)
    assert slowest == pytest.approx(1.4675)


def test_sampling_clock_path_missing_fails():
    text = TIMING.replace("thctl_time: sampling clock path", "")
    with pytest.raises(flow.FlowError, match="no sampling clock path"):
        flow.parse_clock_path(text, "slow")


def test_electrical_violators_known_answer():
    assert flow.parse_electrical(TIMING, "slow") == ["max slew _12_/Y", "max capacitance _12_/Y"]
    clean = TIMING.replace("(VIOLATED)", "(MET)")
    assert flow.parse_electrical(clean, "slow") == []


def test_electrical_checks_cut_short_fail():
    with pytest.raises(flow.FlowError, match="no electrical checks"):
        flow.parse_electrical(TIMING.replace("thctl_time: done", ""), "slow")


# ------------------------------------------------------------------------------
# Routing and DRC reports
# ------------------------------------------------------------------------------

def test_route_log_takes_the_final_count():
    text = (CASES / "flow_route.log").read_text()
    # the final iteration's 2 and the last antenna check's 1
    assert flow.parse_route_log(text, "route") == (2, 1)


def test_route_log_unfinished_fails():
    text = (CASES / "flow_route.log").read_text()
    with pytest.raises(flow.FlowError, match="did not complete"):
        flow.parse_route_log(text.replace("Complete detail routing", "Start post"), "route")


def test_route_log_without_antenna_check_fails():
    text = (CASES / "flow_route.log").read_text()
    text = text.replace("[INFO ANT-0002]", "[INFO ANT-9999]")
    with pytest.raises(flow.FlowError, match="no antenna check"):
        flow.parse_route_log(text, "route")


def test_route_report_known_answer():
    assert flow.parse_route_report((CASES / "flow_route_drc.rpt").read_text()) == 2
    assert flow.parse_route_report("") == 0


def test_drc_database_known_answer():
    assert flow.parse_drc_database((CASES / "flow_drc_items.xml").read_text(), "drc") == 3


@pytest.mark.parametrize("old, new, message", [
    ("</report-database>", "", "unreadable report database"),
    ("<items>", "<entries>", "unreadable report database"),
    ("report-database", "report-base", "not a KLayout report database"),
])
def test_garbled_drc_database_fails(old, new, message):
    text = (CASES / "flow_drc_items.xml").read_text().replace(old, new)
    with pytest.raises(flow.FlowError, match=message):
        flow.parse_drc_database(text, "drc")


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.read(tmp_path / "6_drc.lyrdb")


def test_script_without_tools_fails(tmp_path):
    environment = {"PATH": str(tmp_path), "HOME": str(tmp_path)}
    result = subprocess.run([sys.executable, str(FLOW), "--out", str(tmp_path / "run")],
                            capture_output=True, text=True, env=environment)
    assert result.returncode == 1
    assert "not found on PATH" in result.stderr
    assert "slack" not in result.stdout


# ------------------------------------------------------------------------------
# Routed netlist
# ------------------------------------------------------------------------------

@pytest.fixture
def kit(tmp_path):
    """Stand-in cell and blackbox files with the cells that the flow adds."""
    cells  = tmp_path / "cells.spice"
    models = tmp_path / "blackbox.v"
    cells.write_text((CASES / "thctl_cells.spice").read_text()
                     + (CASES / "flow_cells.spice").read_text())
    models.write_text((CASES / "thctl_blackbox.v").read_text()
                      + (CASES / "flow_blackbox.v").read_text())
    return cells, models


def netlist(gates, output, kit):
    cells, models = kit
    return subprocess.run([sys.executable, str(NETLIST), "--routed", str(gates), str(output),
                           "--cells", str(cells), "--models", str(models)],
                          capture_output=True, text=True)


def test_routed_netlist_drops_cells_with_no_signal_pin(tmp_path, kit):
    output = tmp_path / "thctl.spice"
    result = netlist(ROUTED, output, kit)
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    assert "routed\n* on sky130hd by OpenROAD-flow-scripts" in text
    assert "* Left out with no signal pin: 1 decap_4, 3 fill_1, 1 tapvpwrvgnd_1.\n" in text
    rows = {line.split()[0]: line.split("$")[0].split() for line in text.splitlines()
            if line.startswith("x")}
    assert not [name for name in rows if "FILLER" in name or "TAP" in name]
    # diode and clock tree kept, in the stand-in port order
    assert rows["xANTENNA_1"][1:] == ["clk_s", "vss", "vss", "vdd", "vdd", "sky130_fd_sc_hd__diode_2"]
    assert rows["xclkbuf_1_0__f_clk_s"][1:] == ["clknet_0_clk_s", "vss", "vss", "vdd", "vdd",
                                                "clknet_1_0__leaf_clk_s", "sky130_fd_sc_hd__clkbuf_2"]
    assert rows["x_06_"][1] == "clknet_1_0__leaf_clk_s"
    assert len(rows) == 18 + 2 + 1


def test_fill_cell_with_a_connection_fails(tmp_path, kit):
    gates = tmp_path / "routed.v"
    gates.write_text(ROUTED.read_text().replace("FILLER_0_9 ();", "FILLER_0_9 (.A(clk_s));"))
    result = netlist(gates, tmp_path / "thctl.spice", kit)
    assert result.returncode == 1
    assert "has no signal pin but connects A" in result.stderr


def directions(kit):
    return flow.netlist_thctl.read_pin_directions(kit[1])


def test_clock_path_check_passes_the_routed_netlist(kit):
    gate_counts, routed_counts = flow.check_clock_path(CASES / "thctl_small.v", ROUTED,
                                                       directions(kit))
    assert gate_counts["sky130_fd_sc_hd__or2_0"] == routed_counts["sky130_fd_sc_hd__or2_0"] == 2
    assert routed_counts["sky130_fd_sc_hd__clkbuf_2"] == 2
    assert gate_counts["sky130_fd_sc_hd__clkbuf_2"] == 0


@pytest.mark.parametrize("old, new, message", [
    # a buffer between the clk pin and the gate
    (" sky130_fd_sc_hd__or2_0 _07_ (.A(clk),",
     " sky130_fd_sc_hd__clkbuf_2 clkbuf_clk (.A(clk),\n    .X(clknet_0_clk_s));\n"
     " sky130_fd_sc_hd__or2_0 _07_ (.A(clknet_0_clk_s),", "not clk directly"),
    # a buffer after the gate
    ("    .X(clk_g_b));", "    .X(net9));\n sky130_fd_sc_hd__buf_2 output9 (.A(net9),\n    .X(clk_g_b));",
     "clk_g_b is driven by \\('output9'"),
    # a gate-netlist cell resized
    (" sky130_fd_sc_hd__buf_2 _08_ (", " sky130_fd_sc_hd__clkbuf_2 _08_ (",
     "_08_ \\(sky130_fd_sc_hd__buf_2 to sky130_fd_sc_hd__clkbuf_2\\)"),
])
def test_clock_path_check_catches_a_changed_path(tmp_path, kit, old, new, message):
    text = ROUTED.read_text()
    assert text.count(old) == 1
    routed = tmp_path / "routed.v"
    routed.write_text(text.replace(old, new))
    with pytest.raises(flow.FlowError, match=message):
        flow.check_clock_path(CASES / "thctl_small.v", routed, directions(kit))
