#!/usr/bin/env tclsh
# SAR logic netlist to SPICE

if {[llength $argv] ni {3 4}} {
    puts stderr "usage: sar_logic_spice.tcl NETLIST.v CELLS.spice OUTPUT.spice ?ROUTED.spef?"
    exit 2
}
lassign $argv netlist_path cells_path output_path spef_path

set port_order {
    clks rst_n ready outp outn en
    swp8 swp7 swp6 swp5 swp4 swp3 swp2 swp1 swp0
    swn8 swn7 swn6 swn5 swn4 swn3 swn2 swn1 swn0
    dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
    eoc vdd vss
}

# Output pins of the kit cells, which may stay open (the flow's clock tree
# load cells)
set output_pins {X Y Z Q Q_N L_HI L_LO}

# Estimated wire load per pin on a net, about 5 um of Metal2, where no
# routed parasitics are given
set wire_per_pin 0.5
source [file join [file dirname [info script]] flow driver_loads.tcl]

proc net_name {name} {
    set name [string trim $name]
    regsub {^\\} $name {} name
    if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)\[([0-9]+)\]$} $name -> base index]} {
        set name $base$index
    }
    regsub -all {[^A-Za-z0-9_]} $name _ name
    return $name
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Read the total capacitance of every routed net in fF
proc read_spef {path} {
    set text [read_text $path]
    if {![regexp -line {^\*C_UNIT\s+(\S+)\s+(\S+)} $text -> scale unit] ||
        ![string is double -strict $scale]} {
        error "no capacitance unit in $path"
    }
    switch -- [string toupper $unit] {
        PF { set to_ff [expr {$scale * 1000.0}] }
        FF { set to_ff [expr {$scale * 1.0}] }
        default { error "unknown capacitance unit $unit in $path" }
    }
    set names [dict create]
    set loads [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\*[0-9]+)\s+(\S+)\s*$} $line -> key name]} {
            dict set names $key $name
        } elseif {[regexp {^\*D_NET\s+(\S+)\s+(\S+)\s*$} $line -> key total]} {
            if {![string is double -strict $total] || $total < 0} {
                error "bad capacitance $total of net $key in $path"
            }
            set name [expr {[dict exists $names $key] ? [dict get $names $key] : $key}]
            dict set loads [net_name [string map {\\ {}} $name]] [expr {$total * $to_ff}]
        }
    }
    if {[dict size $loads] == 0} {
        error "no nets in $path"
    }
    return $loads
}

# Read the pin order of every kit cell
puts "reading cell pin orders from $cells_path"
set pin_order [dict create]
foreach line [split [read_text $cells_path] \n] {
    if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> cell pins]} {
        dict set pin_order $cell [string toupper [regexp -all -inline {\S+} $pins]]
    }
}

# Read the mapped netlist
puts "reading $netlist_path"
set text [read_text $netlist_path]
if {[regexp {\massign\M} $text]} {
    puts stderr "error: the netlist has assign statements, which need net merging"
    exit 1
}
set instances {}
set pattern {(sg13g2_[A-Za-z0-9_]+)\s+(\S+)\s*\(([^;]*)\);}
foreach {all cell name body} [regexp -all -inline $pattern $text] {
    set pins [dict create]
    foreach {all pin net} [regexp -all -inline {\.([A-Za-z0-9_]+)\(([^()]*)\)} $body] {
        dict set pins [string toupper $pin] [net_name $net]
    }
    lappend instances [list $cell [net_name $name] $pins]
}
puts "found [llength $instances] cell instances"

# Check that one NOR stands between ready and every bit register
set gated {}
foreach instance $instances {
    lassign $instance cell name pins
    if {[string match sg13g2_nor2_* $cell] &&
        ([dict get $pins A] eq "ready" || [dict get $pins B] eq "ready")} {
        lappend gated [dict get $pins Y]
    }
}
set bit_registers 0
foreach instance $instances {
    lassign $instance cell name pins
    if {[dict exists $pins D] && [dict get $pins D] in {outp outn}} {
        incr bit_registers
        if {[dict get $pins CLK] ni $gated} {
            puts stderr "error: register $name is not clocked by a NOR of ready"
            exit 1
        }
    }
}
puts "bit clock gates = [llength [lsort -unique $gated]]"
puts "bit registers = $bit_registers"
if {[llength [lsort -unique $gated]] != 10 || $bit_registers != 19} {
    puts stderr "error: expected 10 bit clock gates and 19 registers fed by outp or outn"
    exit 1
}

# Write the subcircuit
if {$spef_path eq ""} {
    set title "* sar_logic, kit cells mapped by Yosys from rtl/sar_logic.sv"
} else {
    set title "* sar_logic, kit cells placed and routed by the OpenROAD flow, extracted wire loads"
}
set lines [list $title ".subckt sar_logic [join $port_order]"]
set instance_names {}
set pin_count [dict create]
foreach instance $instances {
    lassign $instance cell name pins
    if {![dict exists $pin_order $cell]} {
        puts stderr "error: no SPICE view of $cell"
        exit 1
    }
    set nodes {}
    foreach pin [dict get $pin_order $cell] {
        switch -- $pin {
            VDD { lappend nodes vdd }
            VSS { lappend nodes vss }
            default {
                if {![dict exists $pins $pin] && $pin in $output_pins} {
                    lappend nodes open_${name}_$pin
                    continue
                }
                if {![dict exists $pins $pin]} {
                    puts stderr "error: pin $pin of $name ($cell) is open"
                    exit 1
                }
                set net [dict get $pins $pin]
                lappend nodes $net
                dict incr pin_count $net
            }
        }
    }
    if {"x$name" in $instance_names} {
        puts stderr "error: two instances are named x$name"
        exit 1
    }
    lappend instance_names "x$name"
    lappend lines "x$name [join $nodes] $cell"
}

# Check that every port reaches a cell
foreach port [lrange $port_order 0 end-2] {
    if {![dict exists $pin_count $port]} {
        puts stderr "error: port $port reaches no cell"
        exit 1
    }
}

# Add estimated wire loads
if {$spef_path eq ""} {
    lappend lines "* estimated wire loads, $wire_per_pin fF per pin"
    foreach net [lsort [dict keys $pin_count]] {
        set load [expr {$wire_per_pin * [dict get $pin_count $net]}]
        lappend lines "cwire_$net $net vss ${load}f"
    }
}

# Add the extracted wire loads and the routes to the sar_dac drivers
# Each net's coupling capacitance is lumped to vss with its own.
if {$spef_path ne ""} {
    puts "reading $spef_path"
    if {[catch {read_spef $spef_path} wire_loads]} {
        puts stderr "error: $wire_loads"
        exit 1
    }
    foreach net [dict keys $wire_loads] {
        if {![dict exists $pin_count $net]} {
            puts stderr "error: routed net $net reaches no cell of the netlist"
            exit 1
        }
    }
    lappend lines "* extracted wire loads of the routed block"
    foreach net [lsort [dict keys $pin_count]] {
        if {![dict exists $wire_loads $net]} {
            puts stderr "error: no extracted capacitance of net $net"
            exit 1
        }
        lappend lines [format "cwire_%s %s vss %.4gf" $net $net [dict get $wire_loads $net]]
    }
    lappend lines "* routes to the sar_dac drivers, estimate"
    foreach bit {8 7 6 5 4 3 2 1 0} {
        foreach side {p n} {
            lappend lines [format "croute_sw%s%d sw%s%d vss %.4gf" $side $bit $side $bit [driver_route_ff]]
        }
    }
}
lappend lines ".ends sar_logic"

set channel [open $output_path w]
puts $channel [join $lines \n]
close $channel
puts "wrote $output_path"
