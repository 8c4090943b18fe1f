# cdac array layout

source [file join [file dirname [info script]] draw.tcl]
set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
set netlist [file join [file dirname [info script]] .. circuit cdac.spice]

# array floorplan: 32 x 32 units inside a ring of dummies, positions 0 and 33 are the ring
set positions 34
# Bottom plates keep 1.22 um apart (capm.2b, and capm.11 for the capm to a foreign plate).
set row_pitch 3.5
set column_pitch 6.06
set plate_height 2.28
set plate_width 4.84
set capm_low 0.14
set capm_high 2.14
set contact_low 0.34
set contact_high 1.94
set strap_low 0.24
set strap_high 2.04
set centre 1.14
set via4_x 2.8
set neck_low 0.84
set neck_high 1.44
set ring_via_x 3.4
set ring_patch_high 3.68
set split_columns {16 17}

# Bottom-plate tracks run on met1 under the plate extension, one slot a net, vss nearest the capm.
set track_first 2.48
set track_pitch 0.36
set track_width 0.14
set main_slots {vss bottom9 bottom8 bottom7 bottom6}
set split_slots {vss bottom5 bottom4 bottom3 bottom2 bottom1 bottom0}
set ring_slots {vss}

# The vss sheet over the tracks stays 0.6 um clear of either strap, because its
# edge under a strap adds top-plate parasitic.
set sheet_low 2.66
set sheet_high 5.76
set sheet_overlap 0.3

# bit buses below the array, vss first
set buses {vss bottom9 bottom8 bottom7 bottom6 bottom5 bottom4 bottom3 bottom2 bottom1 bottom0}
set bus_top -1.8
set bus_pitch 0.8
set bus_width 0.4

# driver rows and their channels, top to bottom
set channel_pitch 0.6
set channel_width 0.3
set stub_width 0.2
set channels {
    A {d share_d}
    B {vref up bottom d share_b share}
    C {bottom down vss share_d share_b share}
    D {vdd share_b share_d}
}
set lane_nets {bottom%d d%d share%d share%d_b share%d_d}
set lane_pitch 0.8
set device_gap 0.8
set slice_gap 1.6
set finger_limit {P 6.7 N 6.7 J 1.2}

# placement table
# Each quadrant repeats one pattern of 15 positions (bits 9, 8, 7, 6 as 8, 4, 2, 1),
# shifted by 7 a row, and mirrors into the other three, so every bit of the main
# array sits on the array's centre. The split columns do the same per row pair.
proc trailing_zeros {value} {
    set count 0
    while {$value % 2 == 0} {
        set value [expr {$value / 2}]
        incr count
    }
    return $count
}

proc unit_net {column row} {
    global positions split_columns
    set last [expr {$positions - 1}]
    if {$column == 0 || $row == 0 || $column == $last || $row == $last} {
        return ring
    }
    set rank [expr {$row <= 16 ? 16 - $row : $row - 17}]
    if {$column in $split_columns} {
        set level [trailing_zeros [expr {16 - $rank}]]
        if {$level < 4} {
            return [expr {5 - $level}]
        }
        # the row pair at the centre holds bit 1 on a diagonal, bit 0 and the dummy
        switch "$column,$row" {
            16,17 - 17,16 { return 1 }
            17,17 { return 0 }
            default { return dummy }
        }
    }
    set reach [expr {$column <= 15 ? 15 - $column : $column - 18}]
    return [expr {9 - [trailing_zeros [expr {($reach + 7 * $rank) % 15 + 1}]]}]
}

proc bottom_net {net} {
    if {$net in {ring dummy}} {
        return vss
    }
    return bottom$net
}

proc column_slots {column} {
    global positions split_columns main_slots split_slots ring_slots
    if {$column == 0 || $column == $positions - 1} {
        return $ring_slots
    }
    if {$column in $split_columns} {
        return $split_slots
    }
    return $main_slots
}

proc column_x {column} {
    global column_pitch
    return [expr {$column * $column_pitch}]
}

proc row_y {row} {
    global row_pitch
    return [expr {$row * $row_pitch}]
}

# The four bit tracks of a main column spread over the room of the split column's six.
proc slot_x {column index} {
    global track_first track_pitch split_slots
    if {$index == 0} {
        return [expr {[column_x $column] + $track_first}]
    }
    set pitch [expr {$track_pitch * ([llength $split_slots] - 1) / ([llength [column_slots $column]] - 1)}]
    return [expr {[column_x $column] + $track_first + $track_pitch + ($index - 1) * $pitch}]
}

proc track_x {column net} {
    return [slot_x $column [lsearch [column_slots $column] $net]]
}

proc bus_y {net} {
    global buses bus_top bus_pitch
    return [expr {$bus_top - [lsearch $buses $net] * $bus_pitch}]
}

# Extend a net's span on a horizontal line to take in x.
proc reach {key x} {
    global span
    if {[info exists span($key)]} {
        lassign $span($key) low high
        set span($key) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        set span($key) [list $x $x]
    }
}

# met2 pad that gives a via2 its end enclosure on a narrow track
proc via2_pad {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    via2 $x $y
}

# via1 with both metals stretched along a vertical strip
proc via1_along {x y} {
    set_box [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    paint via1
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

proc via12_along {x y} {
    via1_along $x $y
    via2_pad $x $y
}

proc via12 {x y} {
    via1 $x $y
    via2_pad $x $y
}

load cdac -force
box 0um 0um 0um 0um

# centroid of every bit
set placed_units 0
for {set column 0} {$column < $positions} {incr column} {
    for {set row 0} {$row < $positions} {incr row} {
        set net [unit_net $column $row]
        set table($column,$row) $net
        if {$net ni {ring dummy}} {
            set highest($column,bottom$net) $row
        }
        if {$net eq "ring"} {
            continue
        }
        lappend offsets($net) [expr {$column - 16.5}] [expr {$row - 16.5}]
    }
}
foreach net [lsort -dictionary [array names offsets]] {
    set sum_x 0.0
    set sum_y 0.0
    foreach {dx dy} $offsets($net) {
        set sum_x [expr {$sum_x + $dx}]
        set sum_y [expr {$sum_y + $dy}]
    }
    set count [expr {[llength $offsets($net)] / 2}]
    puts [format "cdac: %-5s %4d units, centroid error %.3f, %.3f um" $net $count \
        [expr {$sum_x / $count * $column_pitch}] [expr {$sum_y / $count * $row_pitch}]]
}

# vss sheet on met2 over the bit tracks
# The sheet keeps the top-plate straps off the tracks in the gaps between plates.
# Under a plate it is cut away, because the plate shields the tracks there and
# the sheet would only load the bottom plate. The strip under the gap between
# columns holds the pieces together.
set array_top [expr {[row_y [expr {$positions - 1}]] + $plate_height}]
set hole_low [expr {$track_first - 0.2}]
set hole_high [expr {$track_first + 6 * $track_pitch + 0.28}]
for {set column 0} {$column < $positions} {incr column} {
    set x [column_x $column]
    rect metal2 [expr {$x + $sheet_low}] [expr {[bus_y vss] - 0.2}] [expr {$x + $sheet_high}] $array_top
    for {set row 0} {$row < $positions} {incr row} {
        set y [row_y $row]
        set_box [expr {$x + $hole_low}] [expr {$y + $sheet_overlap}] [expr {$x + $hole_high}] [expr {$y + $plate_height - $sheet_overlap}]
        erase metal2
    }
}

# units
foreach key [array names table] {
    lassign [split $key ,] column row
    set net $table($key)
    set x [column_x $column]
    set y [row_y $row]
    rect metal3 $x $y [expr {$x + $plate_width}] [expr {$y + $plate_height}]
    rect mimcap [expr {$x + $capm_low}] [expr {$y + $capm_low}] [expr {$x + $capm_high}] [expr {$y + $capm_high}]
    rect mimcapcontact [expr {$x + $contact_low}] [expr {$y + $contact_low}] [expr {$x + $contact_high}] [expr {$y + $contact_high}]
    via12_along [track_x $column [bottom_net $net]] [expr {$y + $centre}]
    incr placed_units

    # Ring dummies tie their top plate down to their own bottom plate, so LVS drops them.
    if {$net eq "ring"} {
        rect metal4 [expr {$x + $strap_low}] [expr {$y + $strap_low}] [expr {$x + $ring_patch_high}] [expr {$y + $strap_high}]
        via3 [expr {$x + $ring_via_x}] [expr {$y + $centre}]
    }
}

# bottom-plate tracks down to their buses
for {set column 0} {$column < $positions} {incr column} {
    # A bit track ends at the last unit it serves. A vss guard beside the last bit
    # track gives every bit track the same neighbours.
    set slots [column_slots $column]
    set tracks [expr {$slots eq $ring_slots ? $slots : [concat $slots guard]}]
    foreach slot_net $tracks {
        set net [expr {$slot_net eq "guard" ? "vss" : $slot_net}]
        set x [slot_x $column [lsearch $tracks $slot_net]]
        set y [bus_y $net]
        set end $array_top
        if {[info exists highest($column,$net)]} {
            set end [expr {[row_y $highest($column,$net)] + $centre + 0.18}]
        }
        rect metal1 [expr {$x - $track_width / 2}] [expr {$y - 0.2}] [expr {$x + $track_width / 2}] $end
        via1_along $x $y
        reach bus,$net $x
    }
}

# top-plate straps and spines
set first_inner [row_y 1]
set last_inner [row_y [expr {$positions - 2}]]
for {set column 1} {$column < $positions - 1} {incr column} {
    set x [column_x $column]
    # The strap narrows to a neck across each gap, which halves its area over the field.
    for {set row 1} {$row < $positions - 1} {incr row} {
        set y [row_y $row]
        rect metal4 [expr {$x + $strap_low}] [expr {$y + $strap_low}] [expr {$x + $strap_high}] [expr {$y + $strap_high}]
        if {$row < $positions - 2} {
            rect metal4 [expr {$x + $neck_low}] [expr {$y + $strap_high - 0.01}] [expr {$x + $neck_high}] [expr {$y + $row_pitch + $strap_low + 0.01}]
        }
    }
    set net [expr {$column in $split_columns ? "top_lsb" : "top"}]
    set y [expr {($net eq "top" ? $last_inner : $first_inner) + $centre}]

    # The via4 sits on a tab over the plate extension, because painting it over
    # the capm contact removes that contact.
    rect metal4 [expr {$x + $strap_high - 0.01}] [expr {$y - 0.65}] [expr {$x + $via4_x + 0.65}] [expr {$y + 0.65}]
    via4 [expr {$x + $via4_x}] $y
    set side [expr {$column < [lindex $split_columns 0] ? "left" : ($net eq "top" ? "right" : "")}]
    reach spine,$net$side [expr {$x + $via4_x}]
}

# The top spine bridges the split columns over the ring, so that it passes over
# no plate of the split group.
set top_y [expr {$last_inner + $centre}]
set ring_y [expr {$top_y + $row_pitch}]
foreach {key y} [list topleft $top_y topright $top_y top_lsb [expr {$first_inner + $centre}]] {
    lassign $span(spine,$key) x0 x1
    rect metal5 [expr {$x0 - 0.8}] [expr {$y - 0.8}] [expr {$x1 + 0.8}] [expr {$y + 0.8}]
}
set bridge_left [lindex $span(spine,topleft) 1]
set bridge_right [lindex $span(spine,topright) 0]
rect metal5 [expr {$bridge_left - 0.8}] [expr {$top_y - 0.8}] [expr {$bridge_left + 0.8}] [expr {$ring_y + 0.8}]
rect metal5 [expr {$bridge_right - 0.8}] [expr {$top_y - 0.8}] [expr {$bridge_right + 0.8}] [expr {$ring_y + 0.8}]
rect metal5 [expr {$bridge_left - 0.8}] [expr {$ring_y - 0.8}] [expr {$bridge_right + 0.8}] [expr {$ring_y + 0.8}]
set spine_pin(top) [list [lindex $span(spine,topleft) 0] $top_y]
set spine_pin(top_lsb) [list [lindex $span(spine,top_lsb) 0] [expr {$first_inner + $centre}]]

# driver devices, read from the schematic
set stream [open $netlist]
foreach line [split [read $stream] \n] {
    if {![regexp {^(x(?:drive|release|share)(\d)\S*) (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__(\S+) w=(\S+) l=(\S+)} \
            $line -> name bit drain gate source body model width length]} {
        continue
    }
    if {[string match pfet* $model] && $body eq "vdd"} {
        set row J
    } elseif {[string match pfet* $model]} {
        set row P
    } else {
        set row N
    }
    lappend devices($bit,$row) [list $name $model $width $length $drain $gate $source]
}
close $stream

# Each row takes its gates from the channel above and its strips from the channel below.
set row_order {P N J}
set gate_channel {P A N B J C}
set strip_channel {P B N C J D}
set tap_kind {P n N p J n}
set tap_net {P vref N vss J vdd}
set row_height {P 7.0 N 7.6 J 2.6}

# vertical positions of channel slots and rows
set y [expr {[bus_y bottom0] - 1.6}]
foreach {channel nets} $channels {
    set index 0
    foreach net $nets {
        set slot($channel,$net) [expr {$y - $index * $channel_pitch}]
        incr index
    }
    set y [expr {$y - ($index - 1) * $channel_pitch - 1.0}]
    set row [lindex $row_order [lsearch {A B C} $channel]]
    if {$row ne ""} {
        set row_top($row) $y
        set y [expr {$y - [dict get $row_height $row]}]
        set row_bottom($row) $y
        set y [expr {$y - 1.0}]
    }
}
set driver_bottom [expr {$y - 1.0}]

proc role {net} {
    if {[regexp {^(up|down|bottom|d|share)\d(_b|_d)?$} $net -> base suffix]} {
        return $base$suffix
    }
    return $net
}

# Join a terminal at x y to its net's line in a channel with a met2 stub.
proc stub {x y channel net {kind along}} {
    global slot stub_width
    set track_y $slot($channel,[role $net])
    rect metal2 [expr {$x - $stub_width / 2}] [expr {min($y, $track_y)}] [expr {$x + $stub_width / 2}] [expr {max($y, $track_y)}]
    if {$kind eq "along"} {
        via1_along $x $y
    } else {
        via1 $x $y
    }
    via1 $x $track_y
    reach line,$channel,$net $x
}

proc tap {kind x y} {
    set half 0.25
    rect [expr {$kind eq "n" ? "nsd" : "psd"}] [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect li [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect [expr {$kind eq "n" ? "nsc" : "psc"}] [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    mcon $x $y
}

# Place one device with its fingers, wire its gate up and its strips down.
proc place_device {entry x row} {
    global row_bottom gate_channel strip_channel finger_limit
    lassign $entry name model width length drain gate source
    set fingers [expr {int(ceil($width / [dict get $finger_limit $row] - 1e-9))}]
    # A whole-number width reads as an integer, so divide in floating point.
    set finger [expr {double($width) / $fingers}]
    set parameters [sky130::sky130_fd_pr__${model}_defaults]
    dict set parameters w $finger
    dict set parameters l $length
    dict set parameters nf $fingers
    dict set parameters guard 0
    dict set parameters topc 1
    dict set parameters botc 0
    lassign [generate $name $model $parameters $x $row_bottom($row)] x0 y0 x1 y1

    # The stack's inner node or the output takes the odd strips.
    if {[regexp {^(up|down)} $source]} {
        set odd $source
        set even $drain
    } else {
        set odd $drain
        set even $source
    }

    set well [expr {[string match pfet* $model] ? 0.18 : 0}]
    set pitch [expr {($x1 - $x0 - 2 * $well - 0.29) / $fingers}]
    set alternate [expr {$fingers >= 2 && $length < 0.5}]
    set margin [expr {$alternate ? 0.5 : ($well > 0 ? 0.325 : 0.13)}]
    set strip_y [expr {$y0 + $margin + $finger / 2}]
    for {set index 0} {$index <= $fingers} {incr index} {
        set strip_x [expr {$x0 + $well + 0.145 + $index * $pitch}]
        stub $strip_x $strip_y [dict get $strip_channel $row] [expr {$index % 2 ? $odd : $even}]
    }

    # gate pads, alternating between top and bottom on short multi-finger devices
    set top_y [expr {$alternate ? $y1 - 0.18 : $y1 - 0.165}]
    set bottom_y [expr {$y0 + 0.18}]
    set tops {}
    set bottoms {}
    for {set index 0} {$index < $fingers} {incr index} {
        set pad_x [expr {$x0 + $well + 0.145 + ($index + 0.5) * $pitch}]
        if {$alternate && $index % 2 == 0} {
            lappend bottoms $pad_x
        } else {
            lappend tops $pad_x
        }
    }
    # The gate via sits above the pad, clear of the strip vias.
    set gate_x [lindex $tops 0]
    set gate_y [expr {$top_y + 0.3}]
    if {$alternate} {
        set gate_x [expr {$x0 - 0.35}]
        rect metal1 [expr {$gate_x - 0.1}] [expr {$bottom_y - 0.115}] [lindex $bottoms end] [expr {$bottom_y + 0.115}]
        rect metal2 [expr {$gate_x - 0.1}] $bottom_y [expr {$gate_x + 0.1}] $gate_y
        via1 $gate_x $bottom_y
    }
    rect metal1 [expr {min($gate_x, [lindex $tops 0]) - 0.1}] [expr {$top_y - 0.115}] [expr {[lindex $tops end] + 0.1}] [expr {$top_y + 0.115}]
    rect metal1 [expr {$gate_x - 0.18}] $top_y [expr {$gate_x + 0.18}] $gate_y
    stub $gate_x $gate_y [dict get $gate_channel $row] $gate across
    return $x1
}

# driver slices, bit 9 on the left
set x 3.0
for {set bit 9} {$bit >= 0} {incr bit -1} {
    # The plate lane lies under a column's capm, where no bottom-plate track runs.
    set column [expr {int(ceil(($x + 0.5 - $centre) / $column_pitch))}]
    set first [expr {[column_x $column] + $centre}]
    set index 0
    foreach pattern $lane_nets {
        set lane_x([format $pattern $bit]) [expr {$first + $index * $lane_pitch}]
        incr index
    }
    set slice_start [expr {$first + $index * $lane_pitch + 0.4}]
    set slice_end $slice_start
    foreach row $row_order {
        if {![info exists devices($bit,$row)]} {
            continue
        }
        set right $slice_start
        foreach entry $devices($bit,$row) {
            set right [expr {[place_device $entry $right $row] + $device_gap}]
        }
        set tap_x [expr {$right + 0.1}]
        set tap_y [expr {($row_top($row) + $row_bottom($row)) / 2}]
        tap [dict get $tap_kind $row] $tap_x $tap_y
        stub $tap_x $tap_y [dict get $strip_channel $row] [dict get $tap_net $row]
        if {[dict get $tap_kind $row] eq "n"} {
            rect nwell [expr {$slice_start - 0.9}] [expr {$row_bottom($row) - 0.1}] [expr {$tap_x + 0.6}] [expr {$row_top($row) + 0.2}]
        }
        set slice_end [expr {max($slice_end, $tap_x + 0.6)}]
    }
    set x [expr {$slice_end + $slice_gap}]
}

# risers of each slice on met3
foreach key [array names lane_x] {
    set x $lane_x($key)
    set points {}
    foreach {channel nets} $channels {
        if {[info exists span(line,$channel,$key)]} {
            lappend points $slot($channel,[role $key])
            reach line,$channel,$key $x
            via12 $x $slot($channel,[role $key])
        }
    }
    if {$points eq ""} {
        continue
    }
    if {[string match bottom* $key]} {
        lappend points [bus_y $key]
        via2_pad $x [bus_y $key]
        reach bus,$key $x
    } else {
        lappend points $driver_bottom
        set port_pin($key) [list $x $driver_bottom]
    }
    rect metal3 [expr {$x - 0.15}] [tcl::mathfunc::min {*}$points] [expr {$x + 0.15}] [tcl::mathfunc::max {*}$points]
}

# vss from the array's bus down to the drivers
set x $centre
rect metal3 [expr {$x - 0.15}] $slot(C,vss) [expr {$x + 0.15}] [bus_y vss]
via2_pad $x [bus_y vss]
via12 $x $slot(C,vss)
reach bus,vss $x
reach line,C,vss $x

# channel lines and buses
foreach key [array names span] {
    lassign [split $key ,] kind channel net
    lassign $span($key) x0 x1
    if {$kind eq "line"} {
        set y $slot($channel,[role $net])
        set half [expr {$channel_width / 2}]
        set layer metal1
    } elseif {$kind eq "bus"} {
        set y [bus_y $channel]
        set half [expr {$bus_width / 2}]
        set layer metal2
    } else {
        continue
    }
    rect $layer [expr {$x0 - 0.2}] [expr {$y - $half}] [expr {$x1 + 0.2}] [expr {$y + $half}]
}

# ports in the subcircuit's order
set index 0
foreach net {top top_lsb d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 share9 share8 share7 share6 share5 share4 share3 share2 share1
        bottom9 bottom8 bottom7 bottom6 bottom5 bottom4 bottom3 bottom2 bottom1 vref vdd vss} {
    incr index
    if {[info exists spine_pin($net)]} {
        lassign $spine_pin($net) x y
        pin $net $index metal5 $x $y
    } elseif {[info exists port_pin($net)]} {
        lassign $port_pin($net) x y
        pin $net $index metal3 $x [expr {$y + 0.2}]
    } elseif {[string match bottom* $net]} {
        pin $net $index metal2 [lindex $span(bus,$net) 0] [bus_y $net]
    } else {
        set channel [dict get {vref B vdd D vss C} $net]
        pin $net $index metal1 [lindex $span(line,$channel,$net) 0] $slot($channel,$net)
    }
}

# write the cell
select top cell
lassign [instance_box cdac] x0 y0 x1 y1
puts [format "cdac: %.2f x %.2f um, %d units" [expr {$x1 - $x0}] [expr {$y1 - $y0}] $placed_units]
file mkdir $out_dir
gds write $out_dir/cdac.gds
quit -noprompt
