# SAR DAC driver line loads

set ::driver_loads_root [file normalize [file join [file dirname [info script]] .. ..]]

# Route estimate, the same on every swp and swn line
# The logic is taken beside the array's left edge on its centre line. The
# line to bit 0 then runs 81 um to its driver row and 93 um along it, and
# every line is given those 175 um at the flow's signal wire capacitance
# (0.173 fF per um), which overstates the shorter lines of the higher bits.
proc driver_route_ff {} {
    return [expr {175.0 * 0.173}]
}

# Gate width in um of each driver pair, bit 8 first
proc driver_gate_widths {} {
    source [file join $::driver_loads_root circuits generators sar_dac_sizes.tcl]
    if {[llength $nmos_width] != 9 || [llength $pmos_width] != 9} {
        error "sar_dac_sizes.tcl does not give nine NMOS and nine PMOS widths"
    }
    set widths {}
    foreach nmos $nmos_width pmos $pmos_width {
        lappend widths [expr {$nmos + $pmos}]
    }
    return $widths
}
