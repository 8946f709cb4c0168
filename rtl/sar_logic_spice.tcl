#!/usr/bin/env tclsh
# SAR logic netlist to SPICE

if {[llength $argv] != 3} {
    puts stderr "usage: sar_logic_spice.tcl NETLIST.v CELLS.spice OUTPUT.spice"
    exit 2
}
lassign $argv netlist_path cells_path output_path

set port_order {
    clks rst_n ready outp outn en
    swp8 swp7 swp6 swp5 swp4 swp3 swp2 swp1 swp0
    swn8 swn7 swn6 swn5 swn4 swn3 swn2 swn1 swn0
    dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
    eoc vdd vss
}

# Estimated wire load per pin on a net, about 5 um of Metal2
set wire_per_pin 0.5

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
set lines [list "* sar_logic, kit cells mapped by Yosys from rtl/sar_logic.sv" \
               ".subckt sar_logic [join $port_order]"]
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
lappend lines "* estimated wire loads, $wire_per_pin fF per pin"
foreach net [lsort [dict keys $pin_count]] {
    set load [expr {$wire_per_pin * [dict get $pin_count $net]}]
    lappend lines "cwire_$net $net vss ${load}f"
}
lappend lines ".ends sar_logic"

set channel [open $output_path w]
puts $channel [join $lines \n]
close $channel
puts "wrote $output_path"
