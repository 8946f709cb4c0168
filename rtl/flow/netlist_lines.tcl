# Line count of netlist differences

# Count the line positions at which two files differ
# A line that only one file has counts as a difference.
proc differing_lines {first_path second_path} {
    set texts {}
    foreach path [list $first_path $second_path] {
        set channel [open $path r]
        lappend texts [split [read $channel] \n]
        close $channel
    }
    lassign $texts first second
    set count 0
    for {set index 0} {$index < max([llength $first], [llength $second])} {incr index} {
        if {[lindex $first $index] ne [lindex $second $index]} {
            incr count
        }
    }
    return $count
}
