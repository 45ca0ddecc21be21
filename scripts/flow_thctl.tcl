# ==============================================================================
# flow_thctl.tcl  OpenROAD hooks and routed timing of thctl
# ==============================================================================
# Sourced by the hook files and timing sessions that scripts/flow_thctl.py
# writes into its run folder. Every check that fails stops the session.
# The flow sources hooks inside a procedure, so settings are global by name.

set ::thctl_clock_gate sky130_fd_sc_hd__nor2_8

# ------------------------------------------------------------------------------
# Kept cells
# ------------------------------------------------------------------------------
# Mark every cell of the gate netlist dont_touch, except the flops, whose
# clock pins the tree builder must reconnect. The cells were sized for their
# analog loads, and the stock flow would otherwise remove the output buffers
# and resize the gate on clk_g_b. Nets clk and clk_g_b are kept too, so that
# no buffer lands on the sampling clock path.

proc thctl_keep {} {
    set drivers [get_pins -of_objects [get_nets clk_g_b] -filter "direction == output"]
    if {[llength $drivers] != 1} {
        error "thctl_keep: clk_g_b has [llength $drivers] drivers, expected one"
    }
    set gate   [get_cells -of_objects $drivers]
    set master [get_property $gate ref_name]
    if {$master ne $::thctl_clock_gate} {
        error "thctl_keep: clk_g_b is driven by $master, expected $::thctl_clock_gate"
    }
    set clock_loads [get_cells -of_objects [get_pins -of_objects [get_nets clk]]]
    if {[get_full_name $gate] ni [lmap cell $clock_loads {get_full_name $cell}]} {
        error "thctl_keep: [get_full_name $gate] does not take clk directly"
    }

    set flops [lmap cell [all_registers -cells] {get_full_name $cell}]
    set kept 0
    foreach cell [get_cells *] {
        if {[get_full_name $cell] ni $flops} {
            set_dont_touch $cell
            incr kept
        }
    }
    set_dont_touch [get_nets {clk clk_g_b}]
    puts "thctl_keep: $kept cells and nets clk, clk_g_b dont_touch,\
          clock gate [get_full_name $gate] ($master), flops $flops"
}

# ------------------------------------------------------------------------------
# Supply connection
# ------------------------------------------------------------------------------
# Release the kept cells while the grid is built, because global_connect
# skips dont_touch cells and would leave their supply pins unconnected.

proc thctl_release {} {
    set ::thctl_kept {}
    foreach inst [[ord::get_db_block] getInsts] {
        if {[$inst isDoNotTouch]} {
            lappend ::thctl_kept [$inst getName]
            $inst setDoNotTouch 0
        }
    }
    if {![llength $::thctl_kept]} {
        error "thctl_release: no dont_touch cell found"
    }
}

proc thctl_restore {} {
    set block [ord::get_db_block]
    foreach name $::thctl_kept {
        [$block findInst $name] setDoNotTouch 1
    }
    foreach inst [$block getInsts] {
        foreach iterm [$inst getITerms] {
            set type [[$iterm getMTerm] getSigType]
            if {$type in {POWER GROUND} && [$iterm getNet] eq "NULL"} {
                error "thctl_restore: supply pin [$iterm getName] is unconnected"
            }
        }
    }
    puts "thctl_restore: [llength $::thctl_kept] cells dont_touch again, supplies connected"
}

# ------------------------------------------------------------------------------
# Routed timing
# ------------------------------------------------------------------------------
# One Liberty corner a session, on the flow's extracted parasitics, with the
# derate set again here so that it never depends on the SDC alone.

proc thctl_time {} {
    foreach name {THCTL_CORNER THCTL_LIBERTY THCTL_RESULTS THCTL_SDC} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "thctl_time: environment variable $name is not set"
        }
    }
    set results $::env(THCTL_RESULTS)

    read_liberty $::env(THCTL_LIBERTY)
    read_db      [file join $results 6_final.odb]
    read_sdc     $::env(THCTL_SDC)
    set_propagated_clock [all_clocks]
    read_spef    [file join $results 6_final.spef]
    set_timing_derate -early 0.95
    set_timing_derate -late  1.05

    puts "thctl_time: corner $::env(THCTL_CORNER), [file tail $::env(THCTL_LIBERTY)]"
    report_worst_slack -max -digits 4
    report_worst_slack -min -digits 4
    report_checks -path_delay max -fields {slew cap} -digits 4
    report_checks -path_delay min -fields {slew cap} -digits 4

    puts "thctl_time: sampling clock path"
    report_checks -from [get_ports clk] -to [get_ports clk_g_b] -unconstrained \
                  -path_delay min_max -fields {slew cap} -digits 4

    puts "thctl_time: electrical checks"
    report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 4

    # Whole netlist, tap and fill cells included
    if {[info exists ::env(THCTL_NETLIST)] && $::env(THCTL_NETLIST) ne ""} {
        write_verilog $::env(THCTL_NETLIST)
    }
    puts "thctl_time: done"
}
