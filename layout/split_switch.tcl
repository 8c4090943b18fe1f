# split switch layout

source [file join [file dirname [info script]] draw.tcl]
set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]

# Phase logic, one column a gate net: pmos (name w source drain), nmos (name w source drain), gate.
set columns {
    {xearly_b_p 0.42 vdd early_b}             {xearly_b_n 0.42 vss early_b}             split
    {xearly_p 0.84 vdd early}                 {xearly_n 0.42 vss early}                 early_slow
    {xlate_b_p 0.42 vdd late_b}               {xlate_b_n 0.42 vss late_b}               early
    {xlate_p 0.84 vdd late}                   {xlate_n 0.42 vss late}                   late_slow
    {xjoin_upper_p 0.84 vdd join_stack}       {xjoin_early_n 0.42 vss join}             early
    {xjoin_lower_p 0.84 join_stack join}      {xjoin_late_n 0.42 vss join}              late
    {xjoin_b_p 0.84 vdd join_b}               {xjoin_b_n 0.42 vss join_b}               join
    {xshort_b_early_p 0.42 vdd short_b}       {xshort_b_upper_n 0.84 short_stack short_b} early
    {xshort_b_late_p 0.42 vdd short_b}        {xshort_b_lower_n 0.84 vss short_stack}   late
    {xshort_p 0.84 vdd short}                 {xshort_n 0.42 vss short}                 short_b
}

# Switches about the axis: name model w l offset left right gate. Each right device mirrors its
# left one. The pmos gate lines run down and the nmos ones up, and where the two come within
# the metal2 spacing (the join pairs, and the two short devices on the axis) the middle channel
# has a track between their gate tracks, so the lines end apart.
set switches {
    xjoin_p_p pfet_01v8 1 0.15 -1.2 top_p lsb_p join_b
    xshort_pmos pfet_01v8_lvt 1 0.35 0 lsb_p lsb_n short_b
    xjoin_n_p pfet_01v8 1 0.15 1.2 lsb_n top_n join_b
    xjoin_p_n nfet_01v8_lvt 1 0.15 -1.5 top_p lsb_p join
    xshort nfet_01v8_lvt 3 0.15 0 lsb_p lsb_n short
    xjoin_n_n nfet_01v8_lvt 1 0.15 1.5 lsb_n top_n join
}
set switch_spines {top_p -3.0 lsb_p -2.5 lsb_n 2.5 top_n 3.0}

# Delay resistors (name a b) and capacitors (name top bottom w), in one row under the channels.
# A 20-segment snake of 6.69 um extracts as l = 132.11 um against the schematic's 132 (only
# l values on a 10 nm step extract as drawn). The slow ends face the spines, to keep their tracks short.
set resistors {xearly_delay early_slow early_b xlate_delay late_slow late_b}
set resistor_segments 20
set segment_length 6.69
set capacitors {
    xearly_hold early_slow vss 6
    xlate_hold late_slow vss 6
    xsplit_damp split vss 1
    xearly_b_damp early_b vss 1
    xlate_b_damp late_b vss 1
    xshort_b_damp short_b vss 1
    xjoin_b_damp join_b vss 1
    xshort_stack_damp short_stack vss 1
    xjoin_stack_damp join_stack vdd 1
}

# Tracks of each channel from the bottom up. An entry "a|b" is net a left of the switch axis and b right of it.
# The slow delay nodes sit beside quiet tracks, since every fF on them lengthens the delays.
set channel_nets(capacitor) {early_slow vdd late_slow short_stack split early_b late_b join_stack short_b join_b}
set channel_nets(lower) {early_b early late_b late join join_b short_b short_stack short top_p|top_n lsb_p|lsb_n}
set channel_nets(middle) {early_slow vdd late_slow split early late join short join_b short_b}
set channel_nets(upper) {lsb_p|lsb_n top_p|top_n early_b early late_b late join_stack join join_b short_b short}
set spines {early_slow vdd late_slow short_stack split early_b late_b early late join join_b short_b short join_stack}

# pitches and widths
set track_pitch 0.5
set track_width 0.26
set plate_pitch 0.75
set plate_width 0.34
set spine_pitch 0.5
set column_pitch 1.5
set rail_width 0.5
set channel_margin 0.6

# helpers
proc params {model args} {
    set parameters [sky130::sky130_fd_pr__${model}_defaults]
    foreach {key value} $args {
        dict set parameters $key $value
    }
    return $parameters
}

# Place a device, then move it so that its centre lies on x and its lower or upper edge on y.
proc place {name model parameters x y edge} {
    lassign [generate $name $model $parameters 0 0] x0 y0 x1 y1
    set dx [expr {round(($x - ($x0 + $x1) / 2.0) / 0.005)}]
    set dy [expr {round(($y - ($edge eq "bottom" ? $y0 : $y1)) / 0.005)}]
    select cell $name
    if {$dx > 0} { move e ${dx}i } elseif {$dx < 0} { move w [expr {-$dx}]i }
    if {$dy > 0} { move n ${dy}i } elseif {$dy < 0} { move s [expr {-$dy}]i }
    select clear
    return [instance_box $name]
}

# A via1 whose metal1 is narrow across a vertical stub and long along it, for stubs 0.44 um apart.
proc stub_via {x y} {
    set_box [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    paint via1
    set_box [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    paint m1
    paint m2
}

set terminals {}
proc terminal {x y channel net {kind stub}} {
    global terminals
    lappend terminals [list $x $y $channel $net $kind]
}

load split_switch -force
box 0um 0um 0um 0um

# x positions
set spine_right [expr {1.0 + [llength $spines] * $spine_pitch}]
set index 0
foreach net $spines {
    set spine_x($net) [expr {1.0 + $index * $spine_pitch}]
    incr index
}
set first_column [expr {$spine_right + 1.0}]
set last_column [expr {$first_column + ([llength $columns] / 3 - 1) * $column_pitch}]
set axis [expr {$last_column + 6.5}]
foreach {net offset} $switch_spines {
    set spine_x($net) [expr {$axis + $offset}]
}

# Resistors and capacitors share one row, the capacitors over the resistors. The first
# resistor's outer end lies left of every spine, its inner end right of them.
set row_top 7.0
set x 0.2
foreach {name a b} $resistors {
    set parameters [params res_high_po_0p35 l $segment_length nx $resistor_segments snake 1 guard 0]
    lassign [generate $name res_high_po_0p35 $parameters $x 0] x0 y0 x1 y1
    select cell $name
    upsidedown
    select clear
    lassign [instance_box $name] x0 y0 x1 y1
    set dy [expr {round(($row_top - $y1) / 0.005)}]
    select cell $name
    if {$dy > 0} { move n ${dy}i } elseif {$dy < 0} { move s [expr {-$dy}]i }
    select clear
    lassign [instance_box $name] x0 y0 x1 y1
    foreach pad_x [list [expr {$x0 + 0.175}] [expr {$x1 - 0.175}]] net [list $a $b] {
        set pad_y [expr {$y1 - 0.7}]
        mcon $pad_x $pad_y
        terminal $pad_x $pad_y capacitor $net resistor
    }
    set x [expr {$x1 + 1.5}]
}
# Plates on vss abut, so that their bottom plates merge; another bottom plate keeps its distance.
set x 0.4
set previous ""
foreach {name top bottom w} $capacitors {
    if {$previous ne "" && $previous ne $bottom} {
        set x [expr {$x + 1.3}]
    }
    set previous $bottom
    set parameters [params cap_mim_m3_1 w $w l $w wmin $w lmin $w]
    set width [expr {$w + 1.86}]
    lassign [place $name cap_mim_m3_1 $parameters [expr {$x + $width / 2}] $row_top top] x0 y0 x1 y1
    terminal [expr {$x0 + 0.2 + $w / 2.0}] [expr {($y0 + $y1) / 2}] capacitor $top plate
    terminal [expr {$x1 - 0.26}] [expr {$y1 - 0.2}] capacitor $bottom plate
    set x $x1
}
set right_edge [expr {max($x + 0.4, $axis + 4.6)}]

# channel below the rail, on metal3
set y [expr {$row_top + 1.6}]
foreach net $channel_nets(capacitor) {
    set track_y(capacitor,$net) $y
    set y [expr {$y + $plate_pitch}]
}
set vss_y [expr {$y + 0.2}]
set track_y(capacitor,vss) $vss_y

# lower channel, nmos row, middle channel, pmos row, upper channel
set y [expr {$vss_y + $rail_width / 2 + $channel_margin}]
foreach entry $channel_nets(lower) {
    foreach net [split $entry |] {
        set track_y(lower,$net) $y
    }
    set y [expr {$y + $track_pitch}]
}
set track_y(lower,vss) $vss_y

# nmos: the tallest device sets the row, all gates on one line
set nmos_top [expr {$y + 3.64 + 0.5}]
set pmos_bottom [expr {$nmos_top + 1.0 + [llength $channel_nets(middle)] * $track_pitch}]
set y [expr {$nmos_top + 0.6}]
foreach net $channel_nets(middle) {
    set track_y(middle,$net) $y
    set y [expr {$y + $track_pitch}]
}

set pmos_top $pmos_bottom
set index 0
foreach {pmos nmos gate} $columns {
    set x [expr {$first_column + $index * $column_pitch}]
    lassign $pmos name w source drain
    set box [place $name pfet_01v8 [params pfet_01v8 w $w l 0.15 nf 1 guard 0 topc 0 botc 1] $x $pmos_bottom bottom]
    lassign $box x0 y0 x1 y1
    set pmos_top [expr {max($pmos_top, $y1)}]
    terminal [expr {$x - 0.22}] [expr {$y1 - 0.31 - 0.13}] upper $source
    terminal [expr {$x + 0.22}] [expr {$y1 - 0.31 - 0.13}] upper $drain
    terminal $x [expr {$y0 + 0.18}] middle $gate gate
    lassign $nmos name w source drain
    set box [place $name nfet_01v8 [params nfet_01v8 w $w l 0.15 nf 1 guard 0 topc 1 botc 0] $x $nmos_top top]
    lassign $box x0 y0 x1 y1
    terminal [expr {$x - 0.22}] [expr {$y0 + 0.13 + 0.13}] lower $source
    terminal [expr {$x + 0.22}] [expr {$y0 + 0.13 + 0.13}] lower $drain
    terminal $x [expr {$y1 - 0.165}] middle $gate gate
    incr index
}

foreach {name model w l offset left right gate} $switches {
    set x [expr {$axis + $offset}]
    set contact [expr {$l / 2 + 0.145}]
    if {[string match pfet* $model]} {
        set box [place $name $model [params $model w $w l $l nf 1 guard 0 topc 0 botc 1] $x $pmos_bottom bottom]
        lassign $box x0 y0 x1 y1
        set pmos_top [expr {max($pmos_top, $y1)}]
        terminal [expr {$x - $contact}] [expr {$y1 - 0.31 - 0.13}] upper $left
        terminal [expr {$x + $contact}] [expr {$y1 - 0.31 - 0.13}] upper $right
        terminal $x [expr {$y0 + 0.18}] middle $gate gate
    } else {
        set box [place $name $model [params $model w $w l $l nf 1 guard 0 topc 1 botc 0] $x $nmos_top top]
        lassign $box x0 y0 x1 y1
        terminal [expr {$x - $contact}] [expr {$y0 + 0.18 + 0.13}] lower $left
        terminal [expr {$x + $contact}] [expr {$y0 + 0.18 + 0.13}] lower $right
        terminal $x [expr {$y1 - 0.165}] middle $gate gate
    }
}

set y [expr {$pmos_top + $channel_margin}]
foreach entry $channel_nets(upper) {
    foreach net [split $entry |] {
        set track_y(upper,$net) $y
    }
    set y [expr {$y + $track_pitch}]
}
set vdd_y [expr {$y + 0.2}]
set track_y(upper,vdd) $vdd_y

# rails and taps
foreach {net rail_y diffusion contact} [list vss $vss_y psd psc vdd $vdd_y nsd nsc] {
    rect metal1 0 [expr {$rail_y - $rail_width / 2}] $right_edge [expr {$rail_y + $rail_width / 2}]
    rect $diffusion 0.2 [expr {$rail_y - 0.085}] [expr {$right_edge - 0.2}] [expr {$rail_y + 0.085}]
    rect li 0.2 [expr {$rail_y - 0.085}] [expr {$right_edge - 0.2}] [expr {$rail_y + 0.085}]
    rect $contact 0.5 [expr {$rail_y - 0.085}] [expr {$right_edge - 0.5}] [expr {$rail_y + 0.085}]
}
rect nwell 0 [expr {$pmos_bottom - 0.2}] $right_edge [expr {$vdd_y + 0.6}]

# Tie the rails down between the columns, where no stub lands.
set ties {}
for {set index 0} {$index <= [llength $columns] / 3} {incr index} {
    lappend ties [expr {$first_column + ($index - 0.5) * $column_pitch}]
}
lappend ties [expr {$axis - 3.8}] $axis [expr {$axis + 3.8}]
foreach x $ties {
    mcon $x $vdd_y
    mcon $x $vss_y
    via1 $x $vss_y
    via2 $x $vss_y
}

# stubs from each terminal to its track
foreach terminal $terminals {
    lassign $terminal x y channel net kind
    set key $channel,$net
    if {![info exists track_y($key)]} {
        error "no track for $net in the $channel channel"
    }
    set target $track_y($key)
    lappend reach($key) $x
    switch $kind {
        stub {
            stub_via $x $y
            stub_via $x $target
            rect metal2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $target
        }
        gate {
            via1 $x $y
            stub_via $x $target
            rect metal2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $target
        }
        resistor {
            via1 $x $y
            via2 $x $target
            rect metal2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $target
        }
        plate {
            via3 $x $target
            rect metal4 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $target
        }
    }
}

# spines
foreach net [concat $spines [dict keys $switch_spines]] {
    set x $spine_x($net)
    set ys {}
    foreach channel {capacitor lower middle upper} {
        set key $channel,$net
        if {![info exists track_y($key)]} continue
        set y $track_y($key)
        lappend ys $y
        lappend reach($key) $x
        if {$channel eq "capacitor"} {
            via2 $x $y
        } else {
            stub_via $x $y
        }
    }
    set spine_low($net) [tcl::mathfunc::min {*}$ys]
    set spine_high($net) [tcl::mathfunc::max {*}$ys]
    rect metal2 [expr {$x - 0.13}] $spine_low($net) [expr {$x + 0.13}] $spine_high($net)
}

# Run the vdd shield between the slow tracks as far as they go.
lappend reach(middle,vdd) [tcl::mathfunc::max {*}$reach(middle,early_slow) {*}$reach(middle,late_slow)]

# Carry the gate lines past the outer spines on both sides, so that both arrays see them alike.
foreach net {join join_b short short_b} {
    lappend reach(middle,$net) [expr {$axis - 3.4}] [expr {$axis + 3.4}]
}

# tracks
foreach key [array names reach] {
    lassign [split $key ,] channel net
    if {$key in {upper,vdd lower,vss}} continue
    set y $track_y($key)
    set x0 [expr {[tcl::mathfunc::min {*}$reach($key)] - 0.13}]
    set x1 [expr {[tcl::mathfunc::max {*}$reach($key)] + 0.13}]
    if {$net eq "vss"} {
        set x0 0
        set x1 $right_edge
    }
    if {$channel eq "capacitor"} {
        rect metal3 [expr {$x0 - 0.08}] [expr {$y - $plate_width / 2}] [expr {$x1 + 0.08}] [expr {$y + $plate_width / 2}]
    } else {
        rect metal1 $x0 [expr {$y - $track_width / 2}] $x1 [expr {$y + $track_width / 2}]
    }
}

# ports in the subcircuit's order
set index 0
foreach net {top_p top_n lsb_p lsb_n split vdd vss} {
    incr index
    switch $net {
        vdd { set x 0.3; set y $vdd_y; set layer metal1 }
        vss { set x 0.3; set y $vss_y; set layer metal1 }
        default { set x $spine_x($net); set y $spine_high($net); set layer metal2 }
    }
    set_box [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    label $net c $layer
    port make $index
}

# write the cell
select top cell
lassign [lmap value [box values] {magic::i2u $value}] x0 y0 x1 y1
puts [format "split_switch: %.2f x %.2f um" [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
file mkdir $out_dir
gds write $out_dir/split_switch.gds
quit -noprompt
