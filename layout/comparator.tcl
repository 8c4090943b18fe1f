# comparator core layout

# preamplifier sizes
set pair_model nfet_01v8_lvt
set pair_width 2.75
set pair_length 0.5
# fingers a side, even, because the pair repeats the order a b b a
set pair_fingers 4
set neutral_fingers 2
set load_model pfet_01v8_lvt
set load_width 0.78
set load_length 1.5
set tail_units 2
set unit_width 1
set unit_length 1
set strap_width 1
set strap_length 1

# latch sizes, the input pair drawn as two fingers a side and the tail as two halves
set latch_finger_width 2
set latch_pair_length 0.5
set latch_tail_half_width 1
set cross_width 1
set reset_width 0.5
set buffer1_pwidth 0.84
set buffer1_nwidth 0.42
set buffer2_pwidth 1
set buffer2_nwidth 0.5
set nand_width 1
set short_length 0.15
set equaliser_width 0.42
set equaliser_pmos_length 0.35

# capacitors: left name, right name ("-" for a single one), top net (left), bottom net, channel below, w, l
set capacitors {
    xcp xcn outp vss load_gates 2.6 2.6
    xfilter - tail_bias vss tail_gates 30 30
}

# drawing rules
set track_pitch 0.6
set track_width 0.36
set stub_width 0.23
set device_gap 0.35
set implant_gap 0.8
set ring_clearance 0.55
set ring_width 0.17
set row_margin 0.9
set spine_pitch 0.6
set spine_width 0.3
set crossing_clearance 1.6
set capacitor_offset 7.6

# Mirrored nets: the right half of the core is the left half with each pair swapped.
set mirror_pairs {outp outn inp inn dn dp ln lp lnb lpb set_b reset_b decp decn sp rp enl enr}

# Spine slots from the core outwards, the same on both sides ("-" leaves a slot free). The regeneration
# nodes come first, to keep their tracks short, and a free slot keeps dn from ln and ln from lnb.
set spine_order {vss vdd dn - ln - lnb set_b decp sp clk dp - lp - lpb reset_b decn rp equalise equalise_b tail_latch ibias}

# The preamplifier tail and outputs join their rows on metal3 straps near the axis instead of spines,
# because tracks out to the spines load these nodes with tens of fF. Each strap is a net and its x;
# a split track joins the strap on its own side, and outp and outn have one on each side, mirrored.
set straps {outp -2.0 outp 6.0 outn 2.0 outn -6.0}

set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]

# helpers
foreach {a b} $mirror_pairs {
    set mirror($a) $b
    set mirror($b) $a
}

proc swap {net} {
    global mirror
    if {[info exists mirror($net)]} {
        return $mirror($net)
    }
    return $net
}

source [file join [file dirname [info script]] draw.tcl]

proc shift {name dx} {
    select cell $name
    set steps [expr {round($dx / 0.005)}]
    if {$steps > 0} {
        move e ${steps}i
    } elseif {$steps < 0} {
        move w [expr {-$steps}]i
    }
    select clear
    return [instance_box $name]
}

proc device_parameters {model w l gate_side} {
    set parameters [sky130::sky130_fd_pr__${model}_defaults]
    dict set parameters w $w
    dict set parameters l $l
    dict set parameters guard 0
    if {$model eq "res_generic_po"} {
        dict set parameters lmin $l
    } else {
        dict set parameters nf 1
        dict set parameters topc [expr {$gate_side eq "up"}]
        dict set parameters botc [expr {$gate_side eq "down"}]
    }
    return $parameters
}

# channels
# A track is a net across the core, or "a|b" for net a on the left half and net b on the right.
# "-" leaves a track free, "=net" draws a shield of that net from spine to spine, and "~net" a shield
# that stops short of the axis, where the crossings jog.
set y_cursor 0
set shields {}
proc channel {name entries} {
    global y_cursor track_pitch track channel_top shields
    set y [expr {$y_cursor + 0.4}]
    foreach entry $entries {
        if {$entry eq "-"} {
            # spacer
        } elseif {[string index $entry 0] in {= ~}} {
            lappend shields [list [string range $entry 1 end] $y [expr {[string index $entry 0] eq "~"}]]
        } elseif {[string first | $entry] >= 0} {
            lassign [split $entry |] left right
            set track($name,$left,left) $y
            set track($name,$right,right) $y
        } else {
            set track($name,$entry,full) $y
        }
        set y [expr {$y + $track_pitch}]
    }
    set channel_top($name) [expr {$y - $track_pitch + 0.4}]
    set y_cursor $channel_top($name)
}

proc side {x} {
    return [expr {$x < 0 ? "left" : "right"}]
}

proc track_key {channel net x} {
    global track
    if {[info exists track($channel,$net,full)]} {
        return $channel,$net,full
    }
    return $channel,$net,[side $x]
}

# Terminals wait in a list until every channel has its tracks.
set terminals {}
proc terminal {x y channel net} {
    global terminals
    lappend terminals [list $x $y $channel $net]
}

# Record the terminals of a placed device: source on the left strip, drain on the right.
proc terminals_of {model w box gate_side below above source gate drain} {
    lassign $box x0 y0 x1 y1
    set center [expr {($x0 + $x1) / 2}]
    if {$model eq "res_generic_po"} {
        terminal $center [expr {$y1 - 0.3}] $above $source
        terminal $center [expr {$y0 + 0.3}] $below $gate
        return
    }
    # generator offsets: a pfet box is its nwell, 0.18 um beyond the diffusion
    set well [expr {[string match pfet* $model] ? 0.18 : 0}]
    set left [expr {$x0 + $well + 0.145}]
    set right [expr {$x1 - $well - 0.145}]
    if {$gate_side eq "up"} {
        terminal $center [expr {$y1 - 0.165}] $above $gate
        terminal $left [expr {$y0 + 0.13}] $below $source
        terminal $right [expr {$y0 + 0.13}] $below $drain
    } else {
        set pad [expr {$well > 0 ? 0.18 : 0.165}]
        set strip [expr {$well > 0 ? 0.31 : 0.13}]
        terminal $center [expr {$y0 + $pad}] $below $gate
        terminal $left [expr {$y1 - $strip}] $above $source
        terminal $right [expr {$y1 - $strip}] $above $drain
    }
}

# Two fingers that share a strip overlap by its contact column, as the generator's own fingers do.
proc shared_overlap {model} {
    return [expr {[string match pfet* $model] ? 0.29 + 2 * 0.18 : 0.29}]
}

proc gap_between {previous model} {
    global device_gap implant_gap
    if {$previous ne "" && $previous ne $model} {
        return $implant_gap
    }
    return $device_gap
}

# A row holds centre entries (name model w l source gate drain), placed left to right about x = 0,
# and half entries (left name, right name, model w l source gate drain), placed from the centre out.
# Each right device mirrors its left one, with source and drain exchanged and every net swapped.
proc row {name centre halves gate_side below above {bare_nets {}}} {
    global y_cursor row_margin row_box terminals
    set y0 [expr {$y_cursor + $row_margin}]
    set boxes {}
    set x 0
    set previous ""
    set previous_width ""
    set previous_net ""
    foreach entry $centre {
        lassign $entry device model w l source gate drain

        # share the diffusion strip with the previous finger where the nets allow
        if {$drain eq $previous_net && $source ne $previous_net} {
            lassign [list $drain $source] source drain
        }
        if {$previous eq ""} {
            set x 0
        } elseif {$model eq $previous && $w == $previous_width && $source eq $previous_net
                  && $model ne "res_generic_po"} {
            set x [expr {$x - [shared_overlap $model]}]
        } else {
            set x [expr {$x + [gap_between $previous $model]}]
        }
        # leave bare strips on local interconnect, the generator's source being its right strip
        set parameters [device_parameters $model $w $l $gate_side]
        if {$model ne "res_generic_po"} {
            if {$source in $bare_nets} {
                dict set parameters viadrn 0
            }
            if {$drain in $bare_nets} {
                dict set parameters viasrc 0
            }
        }
        set box [generate $device $model $parameters $x $y0]
        lappend boxes [list $device $model $w $source $gate $drain]
        set x [lindex $box 2]
        set previous $model
        set previous_width $w
        set previous_net $drain
    }

    # centre the middle group on the axis
    set shift_by [expr {-$x / 2}]
    set inner_right [expr {$x / 2}]
    set placed {}
    foreach item $boxes {
        lassign $item device model w source gate drain
        set box [shift $device $shift_by]
        terminals_of $model $w $box $gate_side $below $above $source $gate $drain
        if {$model ne "res_generic_po"} {
            foreach index {end-1 end} {
                if {[lindex $terminals $index 3] in $bare_nets} {
                    lset terminals $index [linsert [lindex $terminals $index] end bare]
                }
            }
        }
        lappend placed $box
    }
    set right_model [expr {[llength $centre] ? [lindex $centre end 1] : ""}]

    foreach entry $halves {
        lassign $entry left_name right_name model w l source gate drain
        set right_gap [gap_between $right_model $model]
        if {$inner_right == 0 && $right_model eq ""} {
            set right_gap [expr {[gap_between "" $model] / 2}]
        }
        set parameters [device_parameters $model $w $l $gate_side]
        set box [generate $right_name $model $parameters [expr {$inner_right + $right_gap}] $y0]
        terminals_of $model $w $box $gate_side $below $above [swap $drain] [swap $gate] [swap $source]
        lappend placed $box
        lassign $box bx0 by0 bx1 by1
        set box [generate $left_name $model $parameters [expr {-$bx1}] $y0]
        terminals_of $model $w $box $gate_side $below $above $source $gate $drain
        lappend placed $box
        set inner_right $bx1
        set right_model $model
    }

    set x0 0
    set x1 0
    set top $y0
    foreach box $placed {
        lassign $box bx0 by0 bx1 by1
        set x0 [expr {min($x0, $bx0)}]
        set x1 [expr {max($x1, $bx1)}]
        set top [expr {max($top, $by1)}]
    }
    set row_box($name) [list $x0 $y0 $x1 $top]
    set y_cursor [expr {$top + $row_margin}]
}

# Draw a tap ring around a row and return the ring's centre line box.
proc ring {name tap} {
    global row_box ring_clearance ring_width
    lassign $row_box($name) x0 y0 x1 y1
    set grow [expr {$ring_clearance + $ring_width / 2}]
    set x0 [expr {$x0 - $grow}]
    set y0 [expr {$y0 - $grow}]
    set x1 [expr {$x1 + $grow}]
    set y1 [expr {$y1 + $grow}]
    set half [expr {$ring_width / 2}]
    if {$tap eq "n"} {
        set diffusion nsd
        set contact nsc
        rect nwell [expr {$x0 - $half - 0.2}] [expr {$y0 - $half - 0.2}] [expr {$x1 + $half + 0.2}] [expr {$y1 + $half + 0.2}]
    } else {
        set diffusion psd
        set contact psc
    }
    foreach {ax0 ay0 ax1 ay1} [list $x0 $y0 $x1 $y0  $x0 $y1 $x1 $y1  $x0 $y0 $x0 $y1  $x1 $y0 $x1 $y1] {
        rect $diffusion [expr {$ax0 - $half}] [expr {$ay0 - $half}] [expr {$ax1 + $half}] [expr {$ay1 + $half}]
        rect li [expr {$ax0 - $half}] [expr {$ay0 - $half}] [expr {$ax1 + $half}] [expr {$ay1 + $half}]
    }
    foreach {ax0 ay0 ax1 ay1} [list $x0 $y0 $x1 $y0  $x0 $y1 $x1 $y1] {
        rect $contact [expr {$ax0 + 0.3}] [expr {$ay0 - $half}] [expr {$ax1 - 0.3}] [expr {$ay1 + $half}]
    }
    foreach {ax0 ay0 ax1 ay1} [list $x0 $y0 $x0 $y1  $x1 $y0 $x1 $y1] {
        rect $contact [expr {$ax0 - $half}] [expr {$ay0 + 0.3}] [expr {$ax1 + $half}] [expr {$ay1 - 0.3}]
    }
    return [list $x0 $y0 $x1 $y1]
}

proc repeat {count items} {
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        lappend result {*}$items
    }
    return $result
}

load comparator -force
box 0um 0um 0um 0um

# tail and bias row, the bias diode in the middle
set entries [list [list xtail_dummy1 nfet_01v8 $unit_width $unit_length vss vss vss]]
for {set i 1} {$i <= $tail_units} {incr i} {
    if {$i == $tail_units / 2 + 1} {
        lappend entries [list xmb nfet_01v8 $unit_width $unit_length vss ibias ibias]
    }
    lappend entries [list xmt$i nfet_01v8 $unit_width $unit_length vss tail_bias tail]
}
lappend entries [list xtail_dummy2 nfet_01v8 $unit_width $unit_length vss vss vss]
lappend entries [list xstrap res_generic_po $strap_width $strap_length ibias tail_bias {}]

# Turn the row over so that its drains face the pair's sources across one channel.
channel tail_gates {vss tail_bias ibias}
row tail $entries {} down tail_gates tail_drains
channel tail_drains {ibias vss - tail}

# input pair row, common centroid with the neutralisation and end dummies outside
set neutral_half {}
for {set i 0} {$i < $neutral_fingers} {incr i} {
    lappend neutral_half [expr {$i % 2 ? "n" : "p"}]
}
# Each group of eight fingers is two strips of shared diffusion, a b b a and b a a b, so that both
# outputs get three drain strips, and the end dummies that share a strip even out the rest.
set order [concat x $neutral_half [repeat [expr {$pair_fingers / 4}] {a b b a b a a b}] $neutral_half x]
set entries {}
array set count {a 0 b 0 p 0 n 0 x 0}
foreach finger $order {
    set index [incr count($finger)]
    switch $finger {
        a { lappend entries [list xmp$index $pair_model $pair_width $pair_length tail inp outn] }
        b { lappend entries [list xmn$index $pair_model $pair_width $pair_length tail inn outp] }
        p { lappend entries [list xdp$index $pair_model $pair_width $pair_length outp inp outp] }
        n { lappend entries [list xdn$index $pair_model $pair_width $pair_length outn inn outn] }
        x { lappend entries [list xpair_dummy$index $pair_model $pair_width $pair_length vss vss vss] }
    }
}

# The pair's sources drop straight to the tail track below, and its drain tracks cross its own
# fingers, as far apart as the strips allow.
set pair_tracks {outp outn}
if {$pair_width - 0.6 < $track_pitch} {
    error "pair fingers of $pair_width um are too short for their drain tracks"
}
# The tail strips keep no metal1 of their own, which takes some fF off the tail node.
row pair $entries {} up tail_drains pair_gates tail
set strip_bottom [expr {[lindex $row_box(pair) 1] + 0.13 + 0.3}]
set step [expr {($pair_width - 0.6) / ([llength $pair_tracks] - 1)}]
set i 0
foreach net $pair_tracks {
    set track(tail_drains,$net,full) [expr {$strip_bottom + $i * $step}]
    incr i
}
# Shield the inputs from the loads above, so that kickback reaches both alike.
channel pair_gates {vss inp inn =vss}

# Loads and the pmos half of the equaliser sit right above the pair, to keep the outputs short.
channel load_gates {vss outp|outn equalise_b}
set halves [list \
    [list xeqp1 xeqp2 pfet_01v8_lvt $equaliser_width $equaliser_pmos_length outp equalise_b outn] \
    [list xlp xln $load_model $load_width $load_length vdd outp outp]]
row load {} $halves down load_gates load_drains
channel load_drains {outn|outp outp|outn vdd}

# latch, the input pair as a cross-coupled quad over two rows, the lower one next to the loads
channel quad_drains {outn|outp outp|outn vss tail_latch dp|dn}
set centre [list [list xlt2 nfet_01v8 $latch_tail_half_width $short_length vss clk tail_latch]]
set halves [list \
    [list xm2_2 xm1_2 nfet_01v8_lvt $latch_finger_width $latch_pair_length tail_latch outn dp] \
    [list xlatch_dummy3 xlatch_dummy4 nfet_01v8_lvt $latch_finger_width $latch_pair_length vss vss vss] \
    [list xeqn1 xeqn2 nfet_01v8_lvt $equaliser_width $short_length outp equalise outn]]
row quad $centre $halves up quad_drains quad_gates
channel quad_gates {outn|outp vss clk equalise}

# Each row keeps a gate channel of its own, because the gate stubs of two rows share columns.
channel latch_gates {outp|outn vss clk lp|ln ln|lp lnb|lpb set_b|reset_b decn|decp reset_b|set_b equalise}
set centre [list [list xlt1 nfet_01v8 $latch_tail_half_width $short_length vss clk tail_latch]]
set halves [list \
    [list xm1_1 xm2_1 nfet_01v8_lvt $latch_finger_width $latch_pair_length tail_latch outp dn] \
    [list xlatch_dummy1 xlatch_dummy2 nfet_01v8_lvt $latch_finger_width $latch_pair_length vss vss vss] \
    [list xm3 xm4 nfet_01v8 $cross_width $short_length dn lp ln] \
    [list xbn1 xbn2 nfet_01v8 $buffer1_nwidth $short_length vss ln lnb] \
    [list xbn3 xbn4 nfet_01v8 $buffer2_nwidth $short_length vss lnb set_b] \
    [list xsn1 xrn1 nfet_01v8 $nand_width $short_length sp set_b decp] \
    [list xsn2 xrn2 nfet_01v8 $nand_width $short_length vss decn sp] \
    [list xen1 xen3 nfet_01v8 $equaliser_width $short_length enl set_b equalise] \
    [list xen2 xen4 nfet_01v8 $equaliser_width $short_length vss reset_b enl] \
    [list xei1 xei2 nfet_01v8 $equaliser_width $short_length vss equalise equalise_b]]
row latch_n $centre $halves down latch_gates latch_drains
channel latch_drains {vss tail_latch dn|dp sp|rp ln|lp lnb|lpb set_b|reset_b decp|decn enl|enr equalise equalise_b}

channel latch_p_gates {lp|ln clk ln|lp lnb|lpb set_b|reset_b decn|decp equalise}
set halves [list \
    [list xm5 xm6 pfet_01v8 $cross_width $short_length vdd lp ln] \
    [list xr1 xr2 pfet_01v8 $reset_width $short_length vdd clk ln] \
    [list xr3 xr4 pfet_01v8 $reset_width $short_length vdd clk dn] \
    [list xbp1 xbp2 pfet_01v8 $buffer1_pwidth $short_length vdd ln lnb] \
    [list xbp3 xbp4 pfet_01v8 $buffer2_pwidth $short_length vdd lnb set_b] \
    [list xsp1 xrp1 pfet_01v8 $nand_width $short_length vdd set_b decp] \
    [list xsp2 xrp2 pfet_01v8 $nand_width $short_length vdd decn decp] \
    [list xep1 xep2 pfet_01v8 $equaliser_width $short_length vdd set_b equalise] \
    [list xei3 xei4 pfet_01v8 $equaliser_width $short_length vdd equalise equalise_b]]
row latch_p {} $halves down latch_p_gates latch_sources
channel latch_sources {ln|lp vdd dn|dp lnb|lpb set_b|reset_b decp|decn equalise equalise_b}

# Cross the nets that reach both halves above the latch, away from the preamplifier outputs.
set crossings {dn dp ln lp decp decn set_b reset_b}
# A shield inside each pair keeps its two nets apart, and a spacer between pairs the metal3 bridges.
channel cross {dn|dp ~vss dp|dn - ln|lp ~vss lp|ln - decp|decn ~vss decn|decp - set_b|reset_b ~vss reset_b|set_b}

# guard rings
foreach name {tail pair quad latch_n} {
    set rings($name) [ring $name p]
}
foreach name {load latch_p} {
    set rings($name) [ring $name n]
}

# stubs from every terminal to its track
proc reach {key x} {
    global track_reach
    lappend track_reach($key) $x
}
foreach item $terminals {
    lassign $item x y channel net bare
    set key [track_key $channel $net $x]
    set y_track $track($key)
    set half [expr {$stub_width / 2}]
    if {$bare ne ""} {
        # land on the bare strip's local interconnect at its lower end
        mcon $x [expr {$y + 0.085}]
        rect metal1 [expr {$x - $half}] [expr {$y_track - 0.13}] [expr {$x + $half}] [expr {$y + 0.23}]
    } elseif {$y_track < $y} {
        rect metal1 [expr {$x - $half}] [expr {$y_track - 0.13}] [expr {$x + $half}] [expr {$y + 0.1}]
    } else {
        rect metal1 [expr {$x - $half}] [expr {$y - 0.1}] [expr {$x + $half}] [expr {$y_track + 0.13}]
    }
    via1 $x $y_track
    reach $key $x
}

# half width of the rings, where the spines begin
set reach_right 0
foreach name [array names rings] {
    lassign $rings($name) x0 y0 x1 y1
    set reach_right [expr {max($reach_right, -$x0, $x1)}]
}

# Capacitors stand above their channel, a pair mirrored about the axis, and a single one (the bias
# filter) out over the left spines, clear of the input line.
foreach {left_name right_name top bottom channel w l} $capacitors {
    set parameters [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set parameters w $w
    dict set parameters l $l
    dict set parameters wmin $w
    dict set parameters lmin $l
    set y0 [expr {$channel_top($channel) + 1.0}]
    set boxes {}
    set nets {}
    if {$right_name ne "-"} {
        set right_box [generate $right_name cap_mim_m3_1 $parameters $capacitor_offset $y0]
        lappend boxes $right_box
        lappend nets [swap $top]
        set width [expr {[lindex $right_box 2] - [lindex $right_box 0]}]
        set left_x [expr {-$capacitor_offset - $width}]
    } else {
        set left_x [expr {-$reach_right - 1.5 - ($w + 1.86)}]
    }
    lappend boxes [generate $left_name cap_mim_m3_1 $parameters $left_x $y0]
    lappend nets $top
    foreach box $boxes net $nets {
        lassign $box cx0 cy0 cx1 cy1
        set plate_x [expr {$cx0 + 0.2 + $w / 2.0}]
        set plate_y [expr {($cy0 + $cy1) / 2}]

        # drop the top plate straight down on metal4, clear of the bottom plate contact
        set key [track_key $channel $net $plate_x]
        set y_top $track($key)
        rect metal4 [expr {$plate_x - 0.2}] [expr {$y_top - 0.2}] [expr {$plate_x + 0.2}] $plate_y
        via3 $plate_x $y_top
        set landing [expr {$plate_x - 0.6}]
        rect metal3 [expr {$plate_x + 0.2}] [expr {$y_top - 0.2}] [expr {$landing - 0.2}] [expr {$y_top + 0.2}]
        via2 $landing $y_top
        reach $key $landing

        # extend the bottom plate down to its track
        set key [track_key $channel $bottom $cx1]
        set y_bottom $track($key)
        rect metal3 [expr {$cx1 - 0.4}] [expr {$y_bottom - 0.2}] $cx1 [expr {$cy0 + 0.1}]
        via2 [expr {$cx1 - 0.2}] $y_bottom
        reach $key [expr {$cx1 - 0.2}]
    }
}

# spine slots on both sides
set slot 0
foreach net $spine_order {
    set spine_slot($net) $slot
    incr slot
}
proc spine_x {net side} {
    global spine_slot spine_pitch reach_right
    set distance [expr {$reach_right + 1.0 + $spine_slot([expr {$side eq "left" ? $net : [swap $net]}]) * $spine_pitch}]
    return [expr {$side eq "left" ? -$distance : $distance}]
}

# A net gets a spine on a side where two or more of its pieces meet.
proc add_piece {net side y} {
    global pieces
    lappend pieces($net,$side) $y
}
foreach key [array names track_reach] {
    lassign [split $key ,] channel net side
    foreach s [expr {$side eq "full" ? {left right} : [list $side]}] {
        add_piece $net $s $track($key)
    }
}
foreach key [array names track] {
    lassign [split $key ,] channel net side
    if {$channel eq "cross"} {
        add_piece $net $side $track($key)
    }
}
foreach shield $shields {
    lassign $shield net y
    add_piece $net left $y
    add_piece $net right $y
}
set ring_nets {tail vss pair vss load vdd latch_n vss quad vss latch_p vdd}
foreach {name net} $ring_nets {
    lassign $rings($name) x0 y0 x1 y1
    set y [expr {($y0 + $y1) / 2}]
    add_piece $net left $y
    add_piece $net right $y
}
foreach key [array names pieces] {
    if {[llength $pieces($key)] > 1} {
        set has_spine($key) 1
    }
}
foreach {net x} $straps {
    array unset has_spine $net,*
}

# straps
foreach {net x} $straps {
    set ys {}
    foreach key [array names track_reach *,$net,*] {
        set key_side [lindex [split $key ,] 2]
        if {$key_side ne "full" && $key_side ne [side $x]} {
            continue
        }
        reach $key $x
        via2 $x $track($key)
        lappend ys $track($key)
    }
    rect metal3 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}

# Bring each input down to the lower edge on metal3, outside the rings and inside the spines.
set input_x [expr {$reach_right + 0.5}]
foreach net {inp inn} x [list -$input_x $input_x] {
    set key [track_key pair_gates $net $x]
    reach $key $x
    via2 $x $track($key)
    rect metal3 [expr {$x - 0.2}] -0.6 [expr {$x + 0.2}] [expr {$track($key) + 0.2}]
    set input_pin($net) [list $x -0.4]
}

# tracks, out to their spines
set port_nets {inp inn clk decp decn ibias vdd vss}
foreach key [array names track_reach] {
    lassign [split $key ,] channel net side
    set xs $track_reach($key)
    foreach s [expr {$side eq "full" ? {left right} : [list $side]}] {
        if {[info exists has_spine($net,$s)]} {
            set x [spine_x $net $s]
            via1 $x $track($key)
            lappend xs $x
        }
    }
    set y $track($key)
    set half [expr {$track_width / 2}]
    set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.18}]
    set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.18}]
    rect metal2 $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
    if {$net ni $port_nets} {
        set_box $x0 [expr {$y - $half}] [expr {$x0 + 0.3}] [expr {$y + $half}]
        label $net c metal2
    }
}

# shields
foreach shield $shields {
    lassign $shield net y split
    set left_x [spine_x $net left]
    set right_x [spine_x $net right]
    set low [expr {$y - $track_width / 2}]
    set high [expr {$y + $track_width / 2}]
    if {$split} {
        rect metal2 [expr {$left_x - 0.18}] $low -$crossing_clearance $high
        rect metal2 $crossing_clearance $low [expr {$right_x + 0.18}] $high
    } else {
        rect metal2 [expr {$left_x - 0.18}] $low [expr {$right_x + 0.18}] $high
    }
    via1 $left_x $y
    via1 $right_x $y
}

# Each crossing pair jogs on metal2 for its first net and bridges on metal3 for its second.
set half [expr {$track_width / 2}]
foreach {first second} $crossings {
    set low $track(cross,$first,left)
    set high $track(cross,$first,right)
    set left_x [spine_x $first left]
    set right_x [spine_x $first right]
    rect metal2 [expr {$left_x - 0.18}] [expr {$low - $half}] -0.12 [expr {$low + $half}]
    rect metal2 -0.48 [expr {$low - $half}] -0.12 [expr {$high + $half}]
    rect metal2 -0.48 [expr {$high - $half}] [expr {$right_x + 0.18}] [expr {$high + $half}]
    via1 $left_x $low
    via1 $right_x $high

    set left_x [spine_x $second left]
    set right_x [spine_x $second right]
    rect metal2 [expr {$left_x - 0.18}] [expr {$high - $half}] -1.0 [expr {$high + $half}]
    via2 -1.0 $high
    rect metal3 -1.2 [expr {$high - 0.2}] 1.2 [expr {$high + 0.2}]
    rect metal3 0.8 [expr {$low - 0.2}] 1.2 [expr {$high + 0.2}]
    via2 1.0 $low
    rect metal2 1.0 [expr {$low - $half}] [expr {$right_x + 0.18}] [expr {$low + $half}]
    via1 $left_x $high
    via1 $right_x $low
}

# Tie the rings to the supplies on both sides. A vdd tie runs on metal2, because the vss spine
# inside it reaches past the nwell rows.
foreach {name net} $ring_nets {
    lassign $rings($name) x0 y0 x1 y1
    set y [expr {($y0 + $y1) / 2}]
    foreach x [list $x0 $x1] s {left right} {
        mcon $x $y
        if {$net eq "vdd"} {
            rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
            via1 $x $y
            via1 [spine_x $net $s] $y
            rect metal2 $x [expr {$y - 0.15}] [spine_x $net $s] [expr {$y + 0.15}]
        } else {
            rect metal1 $x [expr {$y - 0.15}] [spine_x $net $s] [expr {$y + 0.15}]
        }
    }
}

# spines
foreach key [array names has_spine] {
    lassign [split $key ,] net side
    set x [spine_x $net $side]
    set half [expr {$spine_width / 2}]
    set y0 [expr {[tcl::mathfunc::min {*}$pieces($key)] - 0.2}]
    set y1 [expr {[tcl::mathfunc::max {*}$pieces($key)] + 0.2}]
    rect metal1 [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# ports in the subcircuit's order
set index 0
foreach {net side} {inp left inn left clk left decp left decn right ibias left vdd left vss left} {
    incr index
    if {[info exists has_spine($net,$side)]} {
        set x [spine_x $net $side]
        set y [tcl::mathfunc::max {*}$pieces($net,$side)]
        set layer metal1
    } else {
        lassign $input_pin($net) x y
        set layer metal3
    }
    set_box [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    label $net c $layer
    port make $index
}

# write the cell
select top cell
lassign [instance_box comparator] x0 y0 x1 y1
puts [format "comparator: %.2f x %.2f um, %d terminals" [expr {$x1 - $x0}] [expr {$y1 - $y0}] [llength $terminals]]
file mkdir $out_dir
gds write $out_dir/comparator.gds
quit -noprompt
