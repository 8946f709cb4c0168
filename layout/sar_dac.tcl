# SAR DAC layout

# Sizes and output, from the project's root
source circuits/generators/sar_dac_sizes.tcl
set output build/layout/sar_dac.gds
if {[info exists ::env(SAR_DAC_GDS)]} {
    set output $::env(SAR_DAC_GDS)
}

set bits 9
set pitch 3.8
set columns 32
set rows 32
set half_rows [expr {$rows / 2}]

# The n side is drawn as it lies, below the array's centre line. The p side
# is drawn in the same local coordinates and mirrored about that line.
set axis [expr {($rows - 1) * $pitch}]
set flip 0

proc y_of {y} {
    if {$::flip} {
        return [expr {$::axis - $y}]
    }
    return $y
}

# Paint one rectangle, coordinates in um
proc rect {layer x1 y1 x2 y2} {
    set y1 [y_of $y1]
    set y2 [y_of $y2]
    box values [format %.3fum $x1] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum $x2] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layer
}

# Paint a contact square of the given size around a centre
proc via {layer x y {size 0.2}} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Label a port on a rectangle
proc pin {name layer x1 y1 x2 y2 index} {
    set y1 [y_of $y1]
    set y2 [y_of $y2]
    box values [format %.3fum $x1] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum $x2] [format %.3fum [expr {max($y1, $y2)}]]
    label $name c $layer
    port make $index
}

cellname create sar_dac
load sar_dac
snap internal

# Draw the unit once
box values 0 0 0 0
magic::gencell sg13g2::cap_cmim unit_template w 2 l 2
set unit [instance list celldef unit_template]
select cell unit_template
delete

# Column assignment
# The p array fills the upper 16 rows and the n array the lower 16, so no
# strap of one side runs beside a strap of the other, and each side's tracks,
# buses and drivers lie on its own edge. In each half, column pairs mirror
# about the array's vertical centre line, so every bit shares its half's
# centroid. Bits 8 to 5 take whole columns, and columns of one bit stand two
# by two to keep columns of different bits apart. The innermost pair holds
# bits 4 to 0 and the side's dummy, with the small bits in the middle rows.
set pair_kinds {8 8 7 7 8 8 6 6 8 8 7 7 8 8 5 mixed}
for {set pair 0} {$pair < $columns / 2} {incr pair} {
    set kind [lindex $pair_kinds $pair]
    set left $pair
    set right [expr {$columns - 1 - $pair}]
    set column_kind($left) $kind
    set column_kind($right) $kind
    set column_last($left) 0
    set column_last($right) dummy
}

# Column positions
# Where two columns of different bits meet, the gap between their bottom
# plates doubles. A switching bit kicks its neighbour's plates across that
# gap, and the neighbour's small driver restores them slowly: in a single MSB
# step on the extracted array, the coupling raised the error left 3.5 ns after
# the driver edge from 0.17 to 0.65 LSB.
set bit_gap 0.6
set column_x(-1) [expr {-$pitch}]
for {set column 0} {$column <= $columns} {incr column} {
    set x [expr {$column_x([expr {$column - 1}]) + $pitch}]
    if {$column > 0 && $column < $columns && $column_kind($column) ne $column_kind([expr {$column - 1}])} {
        set x [expr {$x + $bit_gap}]
    }
    set column_x($column) $x
}

# Place the array and the ring of dummies
for {set column -1} {$column <= $columns} {incr column} {
    for {set row -1} {$row <= $rows} {incr row} {
        set x [format %.3fum $column_x($column)]
        set y [format %.3fum [expr {$row * $pitch}]]
        getcell $unit child 0 0 parent $x $y
    }
}

# mixed column groups from the centre line outwards: bit and count
set mixed_groups {4 4 3 2 2 1 1 1 last 1 2 1 3 2 4 4}
# track offset from the column centre
array set mixed_offset {4 -1.4 3 -0.84 2 -0.28 1 0.28 last 0.84}
set track_width 0.26
set full_track_width 0.6

# Local row of a group that starts at an offset from the centre line
proc first_row {offset count} {
    global half_rows
    return [expr {$half_rows - $offset - $count}]
}

# Paint a group's plates and its Via4, and return the track's upper end
proc group {cx first count x} {
    global pitch
    rect m5 [expr {$cx - 1.6}] [expr {$first * $pitch - 1.6}] [expr {$cx + 1.6}] [expr {($first + $count - 1) * $pitch + 1.6}]
    via via4 $x [expr {$first * $pitch - 1.3}]
    return [expr {$first * $pitch - 1.15}]
}

# Ring edges, in local coordinates
set low [expr {-$pitch}]
set high_x $column_x($columns)

# Driver geometry
set channel_top [expr {$low - 1.6 - 1.0}]
set channel_pitch 1.2
set bus_width 0.6
proc ring_half {width fingers} {
    return [list [expr {$fingers * 0.255 + 0.59}] [expr {$width / 2.0 + 0.67}]]
}
set tallest 0
foreach widths [list $nmos_width $pmos_width] fingers [list $nmos_fingers $pmos_fingers] {
    foreach width $widths count $fingers {
        set finger [expr {double($width) / $count}]
        set half [lindex [ring_half $finger $count] 1]
        if {$half > $tallest} {set tallest $half}
    }
}
set channel_bottom [expr {$channel_top - 0.3 - $bits * $channel_pitch}]
set vref_rail_top [expr {$channel_bottom - 1.3}]
set vref_rail_bottom [expr {$vref_rail_top - 2.0}]
set gate_y [expr {$vref_rail_bottom - 0.8}]
set device_y [expr {$gate_y - 0.9 - $tallest - 0.4}]
set vss_rail_top [expr {$device_y - $tallest - 0.9}]
set vss_rail_bottom [expr {$vss_rail_top - 2.0}]

# Place one device and connect its fingers
# Strips of diffusion alternate; the even ones join on one Metal2 strap and
# the odd ones on another, each strap leaving the ring on the given side. The
# generated devices are symmetric about their centre, so a mirrored side
# places them unchanged.
proc device {type name x_left finger count even_exit odd_exit} {
    global device_y
    lassign [ring_half $finger $count] rx ry
    set margin [expr {$type eq "pmos" ? 0.38 : 0.1}]
    set cx [expr {$x_left + $rx + $margin}]
    set cy $device_y
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_lv_$type $name w $finger l 0.13 nf $count guard 1 conn_gates 1 viasrc 0 viadrn 0 viagate 0
    set cell [instance list celldef $name]
    select cell $name
    delete
    getcell $cell child 0 0 parent [format %.3fum $cx] [format %.3fum [y_of $cy]]
    set strip_half [expr {$finger / 2.0 - 0.07}]
    if {$count == 1} {
        set even_y 0.0
        set odd_y 0.0
    } else {
        if {$strip_half < 0.36} {
            error "fingers of $finger um are too short for two straps"
        }
        set even_y [expr {$strip_half - 0.155}]
        set odd_y [expr {-$strip_half + 0.155}]
    }
    set even_x {}
    set odd_x {}
    for {set strip 0} {$strip <= $count} {incr strip} {
        set x [expr {$cx + ($strip - $count / 2.0) * 0.51}]
        if {$strip % 2 == 0} {
            via via1 $x [expr {$cy + $even_y}]
            lappend even_x $x
        } else {
            via via1 $x [expr {$cy + $odd_y}]
            lappend odd_x $x
        }
    }
    set result {}
    foreach set {even odd} exit [list $even_exit $odd_exit] {
        set xs [set ${set}_x]
        set y [expr {$cy + [set ${set}_y]}]
        set x1 [tcl::mathfunc::min {*}$xs $exit]
        set x2 [tcl::mathfunc::max {*}$xs $exit]
        set half [expr {$count == 1 ? 0.13 : 0.1}]
        set end [expr {$count == 1 ? 0.145 : 0.15}]
        rect m2 [expr {$x1 - $end}] [expr {$y - $half}] [expr {$x2 + $end}] [expr {$y + $half}]
        lappend result $y
    }

    # gate pickup on the top gate pad; both pads widened to hold Via1 and meet the Metal1 area
    set pad_y [expr {$cy + $finger / 2.0 + 0.22}]
    set pad_half [expr {max($count * 0.255, 0.255)}]
    rect m1 [expr {$cx - $pad_half}] [expr {$pad_y - 0.105}] [expr {$cx + $pad_half}] [expr {$pad_y + 0.105}]
    set low_pad_y [expr {2 * $cy - $pad_y}]
    rect m1 [expr {$cx - $pad_half}] [expr {$low_pad_y - 0.105}] [expr {$cx + $pad_half}] [expr {$low_pad_y + 0.105}]
    via via1 $cx $pad_y
    lappend result $cx $pad_y $cx $cy $rx $ry
    return $result
}

# Draw one side
set port_index 3
set rail_right [expr {$high_x + 6.0}]
foreach side {p n} {
    set flip [expr {$side eq "p"}]

    # Bus of each bit in the channel below the ring
    set nets {}
    for {set bit 8} {$bit >= 0} {incr bit -1} {
        set net bot$side$bit
        lappend nets $net
        set bus_y($net) [expr {$channel_top - 0.6 - (8 - $bit) * $channel_pitch}]
        set bus_xs($net) {}
    }

    # Bottom plates and their tracks
    # Each column's bottom plates merge on Metal5 per group of one bit, drop to
    # a Metal4 track with Via4 in the plate margin (away from the MIM), and
    # the tracks run under the units and the ring to the bus channel.
    set track_ends {}
    for {set column 0} {$column < $columns} {incr column} {
        set cx $column_x($column)
        set kind $column_kind($column)
        if {$kind ne "mixed"} {
            set top [group $cx 0 $half_rows $cx]
            lappend track_ends [list $cx $full_track_width $top bot$side$kind]
            continue
        }
        set offset 0
        array unset top_of
        foreach {bit count} $mixed_groups {
            set x [expr {$cx + $mixed_offset($bit)}]
            set top [group $cx [first_row $offset $count] $count $x]
            if {![info exists top_of($bit)] || $top > $top_of($bit)} {
                set top_of($bit) $top
            }
            incr offset $count
        }
        foreach bit [array names top_of] {
            set x [expr {$cx + $mixed_offset($bit)}]
            if {$bit eq "last" && $column_last($column) eq "dummy"} {
                # the dummy's bottom plate goes straight to the vref rail
                rect m4 [expr {$x - $track_width / 2}] [expr {$vref_rail_bottom + 0.3}] [expr {$x + $track_width / 2}] $top_of($bit)
                via via3 $x [expr {$vref_rail_bottom + 0.55}]
                continue
            }
            set net bot$side[expr {$bit eq "last" ? 0 : $bit}]
            lappend track_ends [list $x $track_width $top_of($bit) $net]
        }
    }
    foreach end $track_ends {
        lassign $end x width top net
        set y $bus_y($net)
        rect m4 [expr {$x - $width / 2}] [expr {$y - 0.25}] [expr {$x + $width / 2}] $top
        via via3 $x $y
        lappend bus_xs($net) $x
    }

    # Top-plate straps
    # TopMetal1 runs over the units of each column of the half only. TopVia2
    # lifts every strap at the half's outer row to a TopMetal2 bus over that
    # row, so no top-plate wire crosses the ring or any other net.
    for {set column 0} {$column < $columns} {incr column} {
        set cx $column_x($column)
        rect m6 [expr {$cx - 0.82}] -0.82 [expr {$cx + 0.82}] [expr {($half_rows - 1) * $pitch + 0.82}]
        via via6 $cx 0 1.9
    }
    set bus_right [expr {$column_x([expr {$columns - 1}]) + 1.0}]
    rect m7 -1.0 -1.0 $bus_right 1.0
    pin top$side m7 -1.0 -1.0 $bus_right 1.0 [expr {$side eq "p" ? 1 : 2}]

    # Drivers
    # One slot a bit, bit 8 first. Each slot holds the PMOS (source to vref)
    # and the NMOS (source to vss) in their own guard rings, with the
    # bottom-plate line between them on Metal2.
    set slot_x 0.0
    for {set index 0} {$index < $bits} {incr index} {
        set bit [expr {$bits - 1 - $index}]
        set nf [lindex $nmos_fingers $index]
        set pf [lindex $pmos_fingers $index]
        set nfinger [expr {double([lindex $nmos_width $index]) / $nf}]
        set pfinger [expr {double([lindex $pmos_width $index]) / $pf}]
        lassign [ring_half $pfinger $pf] prx pry
        lassign [ring_half $nfinger $nf] nrx nry

        # x positions in the slot
        set source_x [expr {$slot_x + 0.3}]
        set pmos_left [expr {$slot_x + 0.9}]
        set pmos_right [expr {$pmos_left + 2 * ($prx + 0.38)}]
        set line_x [expr {$pmos_right + 0.7}]
        set nmos_left [expr {$line_x + 0.7}]
        set nmos_right [expr {$nmos_left + 2 * ($nrx + 0.1)}]
        set sink_x [expr {$nmos_right + 0.45}]

        # PMOS, sources to the left, drains to the line
        lassign [device pmos mp$side$bit $pmos_left $pfinger $pf $source_x $line_x] \
            source_y drain_y gate_x gate_pad_y pcx pcy
        rect m2 [expr {$source_x - 0.13}] [expr {$source_y - 0.13}] [expr {$source_x + 0.13}] [expr {$vref_rail_bottom + 0.4}]
        via via2 $source_x [expr {$vref_rail_bottom + 0.25}]
        rect m2 [expr {$gate_x - 0.15}] [expr {$gate_pad_y - 0.1}] [expr {$gate_x + 0.15}] [expr {$gate_y + 0.15}]
        via via2 $gate_x $gate_y
        set pgate_x $gate_x
        set pmos_drain_y $drain_y

        # PMOS ring to vref at its top right corner
        set corner_x [expr {$pcx + $prx + 0.04}]
        set corner_y [expr {$pcy + $pry + 0.04}]
        rect m1 [expr {$pcx + $prx - 0.16}] [expr {$pcy + $pry - 0.16}] [expr {$pcx + $prx + 0.24}] [expr {$pcy + $pry + 0.24}]
        via via1 $corner_x $corner_y
        rect m2 [expr {$corner_x - 0.15}] [expr {$corner_y - 0.1}] [expr {$corner_x + 0.15}] [expr {$vref_rail_bottom + 0.4}]
        via via2 $corner_x [expr {$vref_rail_bottom + 0.25}]

        # NMOS, drains to the line, sources to the right and down to vss
        lassign [device nmos mn$side$bit $nmos_left $nfinger $nf $line_x $sink_x] \
            drain_y source_y gate_x gate_pad_y ncx ncy
        rect m2 [expr {$sink_x - 0.13}] [expr {$vss_rail_top - 0.4}] [expr {$sink_x + 0.13}] [expr {$source_y + 0.13}]
        via via2 $sink_x [expr {$vss_rail_top - 0.25}]
        rect m2 [expr {$gate_x - 0.15}] [expr {$gate_pad_y - 0.1}] [expr {$gate_x + 0.15}] [expr {$gate_y + 0.15}]
        via via2 $gate_x $gate_y

        # NMOS ring to vss at its bottom left corner
        set corner_x [expr {$ncx - $nrx - 0.04}]
        set corner_y [expr {$ncy - $nry - 0.04}]
        rect m1 [expr {$ncx - $nrx - 0.24}] [expr {$ncy - $nry - 0.24}] [expr {$ncx - $nrx + 0.16}] [expr {$ncy - $nry + 0.16}]
        via via1 $corner_x $corner_y
        rect m2 [expr {$corner_x - 0.15}] [expr {$vss_rail_top - 0.4}] [expr {$corner_x + 0.15}] [expr {$corner_y + 0.1}]
        via via2 $corner_x [expr {$vss_rail_top - 0.25}]

        # Bottom-plate line up to the bus
        set net bot$side$bit
        set low_y [expr {min($pmos_drain_y, $drain_y) - 0.2}]
        rect m2 [expr {$line_x - 0.2}] $low_y [expr {$line_x + 0.2}] [expr {$bus_y($net) + 0.2}]
        via via2 $line_x $bus_y($net)
        lappend bus_xs($net) $line_x

        # Gate connector, labelled as the input port
        rect m3 [expr {$pgate_x - 0.2}] [expr {$gate_y - 0.2}] [expr {$gate_x + 0.2}] [expr {$gate_y + 0.2}]
        pin sw$side$bit m3 [expr {$pgate_x - 0.2}] [expr {$gate_y - 0.2}] [expr {$gate_x + 0.2}] [expr {$gate_y + 0.2}] $port_index
        incr port_index

        set slot_x [expr {$sink_x + 0.13 + 0.6}]
    }
    if {$slot_x > $rail_right} {
        set rail_right $slot_x
    }

    # Buses of the channel
    foreach net $nets {
        set x1 [expr {[tcl::mathfunc::min {*}$bus_xs($net)] - 0.4}]
        set x2 [expr {[tcl::mathfunc::max {*}$bus_xs($net)] + 0.4}]
        rect m3 $x1 [expr {$bus_y($net) - $bus_width / 2}] $x2 [expr {$bus_y($net) + $bus_width / 2}]
    }
}
set flip 0

# Ring of dummies
# Both plates of every ring unit sit at vss. The ring's Metal5 plates merge
# into one loop, and its top plates join on TopMetal1.
set high_y [expr {$rows * $pitch}]
rect m5 [expr {$low - 1.6}] [expr {$low - 1.6}] [expr {$high_x + 1.6}] [expr {$low + 1.6}]
rect m5 [expr {$low - 1.6}] [expr {$high_y - 1.6}] [expr {$high_x + 1.6}] [expr {$high_y + 1.6}]
rect m5 [expr {$low - 1.6}] [expr {$low - 1.6}] [expr {$low + 1.6}] [expr {$high_y + 1.6}]
rect m5 [expr {$high_x - 1.6}] [expr {$low - 1.6}] [expr {$high_x + 1.6}] [expr {$high_y + 1.6}]
rect m6 [expr {$low - 0.82}] [expr {$low - 0.82}] [expr {$high_x + 0.82}] [expr {$low + 0.82}]
rect m6 [expr {$low - 0.82}] [expr {$high_y - 0.82}] [expr {$high_x + 0.82}] [expr {$high_y + 0.82}]
rect m6 [expr {$low - 0.82}] [expr {$low - 0.82}] [expr {$low + 0.82}] [expr {$high_y + 0.82}]
rect m6 [expr {$high_x - 0.82}] [expr {$low - 0.82}] [expr {$high_x + 0.82}] [expr {$high_y + 0.82}]

# Tie the ring to vss at a band on its left
# TopMetal1 must keep 0.6 um from any MIM it does not lie over, so the ring's
# top plates reach the band on TopMetal2 and come down there to Metal5.
set band_right [expr {$low - 2.6}]
set band_left [expr {$band_right - 3.0}]
rect m5 $band_left [expr {$low - 1.6}] [expr {$low - 1.6}] [expr {$high_y + 1.6}]
rect m6 $band_left [expr {$low - 1.6}] $band_right [expr {$high_y + 1.6}]
foreach row {4 12 19 27} {
    set y [expr {$row * $pitch}]
    via via6 $low $y 1.9
    via via6 [expr {($band_left + $band_right) / 2.0}] $y 1.9
    rect m7 [expr {$band_left + 0.5}] [expr {$y - 1.0}] [expr {$low + 1.0}] [expr {$y + 1.0}]
}
for {set y [expr {$low}]} {$y < $high_y} {set y [expr {$y + 2.0}]} {
    rect via5 [expr {$band_left + 0.5}] $y [expr {$band_left + 1.12}] [expr {$y + 0.62}]
    rect via5 [expr {$band_left + 1.8}] $y [expr {$band_left + 2.42}] [expr {$y + 0.62}]
}

# Rails of both sides, the band down to each vss rail, and one vref strap
# joining the two vref rails beyond the ring's right edge
foreach side {p n} {
    set flip [expr {$side eq "p"}]
    rect m3 $band_left $vref_rail_bottom $rail_right $vref_rail_top
    rect m3 $band_left $vss_rail_bottom $rail_right $vss_rail_top
    rect m4 [expr {$band_left + 0.5}] [expr {$vss_rail_bottom + 0.2}] [expr {$band_right - 0.5}] [expr {$low - 1.0}]
    rect via4 [expr {$band_left + 0.5}] [expr {$low - 1.4}] [expr {$band_right - 0.5}] [expr {$low - 1.0}]
    rect via3 [expr {$band_left + 0.5}] [expr {$vss_rail_bottom + 0.4}] [expr {$band_right - 0.5}] [expr {$vss_rail_top - 0.4}]
    rect via3 [expr {$rail_right - 2.0}] [expr {$vref_rail_bottom + 0.4}] [expr {$rail_right - 0.5}] [expr {$vref_rail_top - 0.4}]
}
set flip 0
rect m4 [expr {$rail_right - 2.0}] [expr {$vref_rail_bottom + 0.2}] [expr {$rail_right - 0.5}] [expr {$axis - $vref_rail_bottom - 0.2}]
pin vref m3 $band_left $vref_rail_bottom [expr {$band_left + 2.0}] $vref_rail_top 21
pin vss m3 $band_left $vss_rail_bottom [expr {$band_left + 2.0}] $vss_rail_top 22

select top cell
puts "sar_dac: [box values] um"
gds write $output
quit -noprompt
