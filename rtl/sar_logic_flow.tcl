#!/usr/bin/env tclsh
# SAR logic through the stock OpenROAD flow

if {[llength $argv] > 1} {
    puts stderr "usage: sar_logic_flow.tcl ?NETLIST.spice?"
    exit 2
}

# Build the routed netlist, or run the bench against the built one
# The build writes the netlist that loop_time and power simulate and skips
# the timing. The bench reruns the flow in its own folder and counts the
# lines in which its netlist differs from the built one.
set root [file normalize [file join [file dirname [info script]] ..]]
set built_netlist [file join $root build logic sar_logic_routed.spice]
if {[llength $argv]} {
    set built_netlist [file normalize [lindex $argv 0]]
    set work [file join $root build logic routed]
} else {
    set work [file join $root build logic flow]
}
set config [file join $root rtl flow config.mk]
set flow_home $::env(FLOW_HOME)
set ::env(LOGIC_ROOT) $root

# Start from an empty work folder
file delete -force $work
file mkdir $work
set log_path [file join $work flow.log]

# Run each stage and report its time
# The final stage stops at the netlist and parasitics, without the GDS. The
# flow then needs no KLayout, so KLAYOUT_CMD is left empty: every one of the
# flow's nested make calls would otherwise start KLayout to read its version,
# which took about 7 of the flow's 60 CPU seconds.
set results [file join $work results ihp-sg13g2 sar_logic base]
set stages [list synth synth floorplan floorplan place place cts cts route route \
    finish [file join $results 6_final.v]]
foreach {stage target} $stages {
    puts "running $stage"
    flush stdout
    set start [clock milliseconds]
    set status [catch {
        exec make -C $flow_home DESIGN_CONFIG=$config WORK_HOME=$work \
            NUM_CORES=2 KLAYOUT_CMD= $target >>& $log_path
    } message]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    if {$status} {
        puts stderr "error: stage $stage failed after $seconds s, see $log_path"
        puts stderr [exec tail -n 30 $log_path]
        exit 1
    }
    puts [format "%s done in %.1f s" $stage $seconds]
}

# Write the routed netlist in kit cells
set netlist [file join $work sar_logic_routed.spice]
set cells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
if {[catch {
    exec tclsh [file join $root rtl sar_logic_spice.tcl] [file join $results 6_final.v] $cells \
        $netlist [file join $results 6_final.spef] >>& $log_path
} message]} {
    puts stderr "error: the routed netlist could not be written, see $log_path"
    puts stderr [exec tail -n 5 $log_path]
    exit 1
}
if {[llength $argv]} {
    file copy -force $netlist $built_netlist
    puts "wrote $built_netlist"
    exit 0
}

# Read the route violations from the flow's metrics
set logs [file join $work logs ihp-sg13g2 sar_logic base]
set channel [open [file join $logs 5_2_route.json] r]
set route_metrics [read $channel]
close $channel
if {![regexp {"detailedroute__route__drc_errors"\s*:\s*([0-9]+)} $route_metrics -> violations]} {
    puts stderr "error: no route violation count in [file join $logs 5_2_route.json]"
    exit 1
}

# Time the routed design at one corner at a time
# Each corner gets its own session, so that no latency mixes the corners.
set ::env(LOGIC_RESULTS) $results
set libraries [file join $flow_home platforms ihp-sg13g2 lib]
set setup {}
set hold {}
foreach {corner liberty} {
    slow sg13g2_stdcell_slow_1p08V_125C.lib
    fast sg13g2_stdcell_fast_1p32V_m40C.lib
} {
    puts "timing the $corner corner"
    flush stdout
    set ::env(LOGIC_LIBERTY) [file join $libraries $liberty]
    set ::env(LOGIC_CORNER) $corner
    set ::env(LOGIC_SDC) [file join $root rtl flow sar_logic.sdc]
    set report [file join $work sta_$corner.txt]
    if {[catch {
        exec openroad -exit -no_init [file join $root rtl flow sar_logic_sta.tcl] > $report 2>@1
    } message]} {
        puts stderr "error: timing at $corner failed, see $report"
        exit 1
    }
    set channel [open $report r]
    set text [read $channel]
    close $channel
    if {![regexp {corner_setup_slack_ns = (\S+)} $text -> corner_setup] ||
        ![regexp {corner_hold_slack_ns = (\S+)} $text -> corner_hold]} {
        puts stderr "error: no slack in $report"
        exit 1
    }
    puts "$corner: setup slack $corner_setup ns, hold slack $corner_hold ns"
    lappend setup $corner_setup
    lappend hold $corner_hold
}

# Compare with the built netlist
if {![file exists $built_netlist]} {
    puts stderr "error: no built netlist $built_netlist, run make build"
    exit 1
}
source [file join $root rtl flow netlist_lines.tcl]
set differences [differing_lines $netlist $built_netlist]
if {$differences} {
    puts "$differences lines of $netlist differ from $built_netlist"
}

puts "route_violations = $violations"
puts "setup_slack_ns = [tcl::mathfunc::min {*}$setup]"
puts "hold_slack_ns = [tcl::mathfunc::min {*}$hold]"
puts "netlist_differences = $differences"
