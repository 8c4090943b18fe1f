# comparator core layout

# preamplifier sizes
set pair_model nfet_01v8_lvt
set pair_width 13
set pair_length 0.5
set pair_fingers 4
set neutral_fingers 2
set load_model pfet_01v8_lvt
set load_width 1.24
set load_length 0.5
set tail_units 10
set unit_width 1
set unit_length 1
set strap_width 1
set strap_length 1

# latch sizes
set latch_pair_width 2
set latch_pair_length 0.5
set latch_pair_fingers 2
set latch_tail_width 2
set cross_width 1
set reset_width 0.5
set buffer1_pwidth 0.84
set buffer1_nwidth 0.42
set buffer2_pwidth 1
set buffer2_nwidth 0.5
set nand_width 1
set short_length 0.15

# capacitors: name, top net, bottom net, channel below, w, l
set capacitors {
    xcp outp vss latch_gates 1 1
    xcn outn vss latch_gates 1 1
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

set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]

# helpers
proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc set_box {x0 y0 x1 y1} {
    box [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
}

proc rect {layer x0 y0 x1 y1} {
    set_box [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
    paint $layer
}

proc via1 {x y} {
    set x [grid $x]
    set y [grid $y]
    set_box [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    sky130::via1_draw
}

proc via2 {x y} {
    set x [grid $x]
    set y [grid $y]
    set_box [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    sky130::via2_draw
}

proc via3 {x y} {
    set x [grid $x]
    set y [grid $y]
    set_box [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    sky130::via3_draw
}

proc mcon {x y} {
    set x [grid $x]
    set y [grid $y]
    set_box [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    sky130::mcon_draw
}

proc instance_box {name} {
    select cell $name
    set values [box values]
    select clear
    set result {}
    foreach value $values {
        lappend result [magic::i2u $value]
    }
    return $result
}

# Place one generator device with its lower left corner at x y and return its box.
proc generate {name model parameters x y} {
    set_box $x $y $x $y
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$parameters
    return [instance_box $name]
}

proc mos_parameters {model w l gate_side} {
    set parameters [sky130::sky130_fd_pr__${model}_defaults]
    dict set parameters w $w
    dict set parameters l $l
    dict set parameters nf 1
    dict set parameters guard 0
    dict set parameters topc [expr {$gate_side eq "up"}]
    dict set parameters botc [expr {$gate_side eq "down"}]
    return $parameters
}

# channels
set y_cursor 0
proc channel {name nets} {
    global y_cursor track_pitch track channel_top
    set y [expr {$y_cursor + 0.4}]
    foreach net $nets {
        set track($name,$net) $y
        set y [expr {$y + $track_pitch}]
    }
    set channel_top($name) [expr {$y - $track_pitch + 0.4}]
    set y_cursor $channel_top($name)
}

# Terminals wait in a list until every channel has its tracks.
set terminals {}
proc terminal {x y channel net} {
    global terminals
    lappend terminals [list $x $y $channel $net]
}

# A row takes entries of name, model, w, l, source, gate, drain (a resistor: top and bottom net).
proc row {name entries gate_side below above} {
    global y_cursor row_margin device_gap implant_gap row_box
    set y0 [expr {$y_cursor + $row_margin}]
    set x 0
    set top $y0
    set previous ""
    foreach entry $entries {
        lassign $entry device model w l source gate drain
        if {$previous ne "" && $previous ne $model} {
            set x [expr {$x + $implant_gap - $device_gap}]
        }
        set previous $model
        if {$model eq "res_generic_po"} {
            set parameters [sky130::sky130_fd_pr__res_generic_po_defaults]
            dict set parameters w $w
            dict set parameters l $l
            dict set parameters lmin $l
            dict set parameters guard 0
            lassign [generate $device $model $parameters $x $y0] bx0 by0 bx1 by1
            set center [expr {($bx0 + $bx1) / 2}]
            terminal $center [expr {$by1 - 0.3}] $above $source
            terminal $center [expr {$by0 + 0.3}] $below $gate
        } else {
            lassign [generate $device $model [mos_parameters $model $w $l $gate_side] $x $y0] bx0 by0 bx1 by1
            # generator offsets: a pfet box is its nwell, 0.18 um beyond the diffusion
            set well [expr {[string match pfet* $model] ? 0.18 : 0}]
            set left [expr {$bx0 + $well + 0.145}]
            set right [expr {$bx1 - $well - 0.145}]
            set center [expr {($bx0 + $bx1) / 2}]
            if {$gate_side eq "up"} {
                set strip [expr {$by0 + 0.13}]
                terminal $center [expr {$by1 - 0.165}] $above $gate
                terminal $left $strip $below $source
                terminal $right $strip $below $drain
            } else {
                set strip [expr {$by0 + $well + 0.32 + $w}]
                terminal $center [expr {$by0 + 0.18}] $below $gate
                terminal $left $strip $above $source
                terminal $right $strip $above $drain
            }
        }
        set top [expr {max($top, $by1)}]
        set x [expr {$bx1 + $device_gap}]
    }
    set row_box($name) [list 0 $y0 [expr {$x - $device_gap}] $top]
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

# tail and bias row
set half_tail [expr {$tail_units / 2}]
set entries [list [list xtail_dummy_left nfet_01v8 $unit_width $unit_length vss vss vss]]
for {set i 1} {$i <= $tail_units} {incr i} {
    if {$i == $half_tail + 1} {
        lappend entries [list xmb nfet_01v8 $unit_width $unit_length vss ibias ibias]
    }
    lappend entries [list xmt$i nfet_01v8 $unit_width $unit_length vss tail_bias tail]
}
lappend entries [list xtail_dummy_right nfet_01v8 $unit_width $unit_length vss vss vss]
lappend entries [list xstrap res_generic_po $strap_width $strap_length tail_bias ibias {}]
channel tail_drains {vss tail ibias}
row tail $entries up tail_drains tail_gates
channel tail_gates {vss tail_bias ibias}

# input pair row
set neutral_half {}
for {set i 0} {$i < $neutral_fingers} {incr i} {
    lappend neutral_half [expr {$i % 2 ? "n" : "p"}]
}
set pair_half [repeat [expr {$pair_fingers / 2}] {a b b a}]
set order [concat x $neutral_half $pair_half [lreverse $neutral_half] x]
set entries {}
set count(a) 0
set count(b) 0
set count(p) 0
set count(n) 0
set dummies 0
foreach finger $order {
    switch $finger {
        a { lappend entries [list xmp[incr count(a)] $pair_model $pair_width $pair_length tail inp outn] }
        b { lappend entries [list xmn[incr count(b)] $pair_model $pair_width $pair_length tail inn outp] }
        p { lappend entries [list xdp[incr count(p)] $pair_model $pair_width $pair_length outp inp outp] }
        n { lappend entries [list xdn[incr count(n)] $pair_model $pair_width $pair_length outn inn outn] }
        x { lappend entries [list xpair_dummy[incr dummies] $pair_model $pair_width $pair_length vss vss vss] }
    }
}
row pair $entries up pair_drains pair_gates

# The pair's drain tracks cross its own fingers, spread evenly over the strips.
lassign $row_box(pair) px0 py0 px1 py1
set strip_bottom [expr {$py0 + 0.13 + 0.5}]
set strip_span [expr {$pair_width - 1.0}]
set pair_tracks {vss outp tail outn}
set step [expr {$strip_span / ([llength $pair_tracks] - 1)}]
set i 0
foreach net $pair_tracks {
    set track(pair_drains,$net) [expr {$strip_bottom + $i * $step}]
    incr i
}
channel pair_gates {vss inp inn}

# latch rows
set short_n nfet_01v8
set short_p pfet_01v8
set latch_half [repeat [expr {$latch_pair_fingers / 2}] {a b}]
set latch_order [concat x $latch_half [lreverse $latch_half] x]
set entries {}
set count(a) 0
set count(b) 0
set dummies 0
foreach finger $latch_order {
    switch $finger {
        a { lappend entries [list xm1_[incr count(a)] nfet_01v8_lvt $latch_pair_width $latch_pair_length tail_latch outp dn] }
        b { lappend entries [list xm2_[incr count(b)] nfet_01v8_lvt $latch_pair_width $latch_pair_length tail_latch outn dp] }
        x { lappend entries [list xlatch_dummy[incr dummies] nfet_01v8_lvt $latch_pair_width $latch_pair_length vss vss vss] }
    }
}
lappend entries \
    [list xlt $short_n $latch_tail_width $short_length vss clk tail_latch] \
    [list xm3 $short_n $cross_width $short_length dn lp ln] \
    [list xm4 $short_n $cross_width $short_length dp ln lp] \
    [list xbn1 $short_n $buffer1_nwidth $short_length vss ln lnb] \
    [list xbn2 $short_n $buffer1_nwidth $short_length vss lp lpb] \
    [list xbn3 $short_n $buffer2_nwidth $short_length vss lnb set_b] \
    [list xbn4 $short_n $buffer2_nwidth $short_length vss lpb reset_b] \
    [list xsn1 $short_n $nand_width $short_length sp set_b decp] \
    [list xsn2 $short_n $nand_width $short_length vss decn sp] \
    [list xrn1 $short_n $nand_width $short_length rp reset_b decn] \
    [list xrn2 $short_n $nand_width $short_length vss decp rp]
channel latch_drains {vss tail_latch dn dp sp rp ln lp lnb lpb set_b reset_b decp decn}
row latch_n $entries up latch_drains latch_gates

# Each row keeps a gate channel of its own, because gate stubs of the two rows share columns.
channel latch_gates {vss outp outn clk ln lp lnb lpb set_b reset_b decp decn}
channel latch_p_gates {outp outn clk ln lp lnb lpb set_b reset_b decp decn}

set entries [list \
    [list xlp $load_model $load_width $load_length vdd outp outp] \
    [list xln $load_model $load_width $load_length vdd outn outn] \
    [list xm5 $short_p $cross_width $short_length vdd lp ln] \
    [list xm6 $short_p $cross_width $short_length vdd ln lp] \
    [list xr1 $short_p $reset_width $short_length vdd clk ln] \
    [list xr2 $short_p $reset_width $short_length vdd clk lp] \
    [list xr3 $short_p $reset_width $short_length vdd clk dn] \
    [list xr4 $short_p $reset_width $short_length vdd clk dp] \
    [list xbp1 $short_p $buffer1_pwidth $short_length vdd ln lnb] \
    [list xbp2 $short_p $buffer1_pwidth $short_length vdd lp lpb] \
    [list xbp3 $short_p $buffer2_pwidth $short_length vdd lnb set_b] \
    [list xbp4 $short_p $buffer2_pwidth $short_length vdd lpb reset_b] \
    [list xsp1 $short_p $nand_width $short_length vdd set_b decp] \
    [list xsp2 $short_p $nand_width $short_length vdd decn decp] \
    [list xrp1 $short_p $nand_width $short_length vdd reset_b decn] \
    [list xrp2 $short_p $nand_width $short_length vdd decp decn]]
row latch_p $entries down latch_p_gates latch_sources
channel latch_sources {vdd outp outn ln lp dn dp lnb lpb set_b reset_b decp decn}

# guard rings
foreach name {tail pair latch_n} {
    set rings($name) [ring $name p]
}
set rings(latch_p) [ring latch_p n]

# spines
set right 0
foreach name [array names rings] {
    set right [expr {max($right, [lindex $rings($name) 2])}]
}
set spine_nets {vss tail ibias outp outn clk ln lp dn dp lnb lpb set_b reset_b decp decn}
set x [expr {$right + 1.0}]
foreach net $spine_nets {
    set spine($net) $x
    set x [expr {$x + $spine_pitch}]
}
set spine(vdd) [expr {[lindex $rings(latch_p) 0] - 1.0}]

# stubs from every terminal to its track
proc reach {channel net x} {
    global track_reach
    lappend track_reach($channel,$net) $x
}
foreach item $terminals {
    lassign $item x y channel net
    set y_track $track($channel,$net)
    set half [expr {$stub_width / 2}]
    if {$y_track < $y} {
        rect metal1 [expr {$x - $half}] [expr {$y_track - 0.13}] [expr {$x + $half}] [expr {$y + 0.1}]
    } else {
        rect metal1 [expr {$x - $half}] [expr {$y - 0.1}] [expr {$x + $half}] [expr {$y_track + 0.13}]
    }
    via1 $x $y_track
    reach $channel $net $x
}

# capacitors above their channels
set capacitor_x 2.0
foreach {name top bottom channel w l} $capacitors {
    set parameters [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set parameters w $w
    dict set parameters l $l
    dict set parameters wmin $w
    dict set parameters lmin $l
    set y0 [expr {$channel_top($channel) + 1.0}]
    lassign [generate $name cap_mim_m3_1 $parameters $capacitor_x $y0] cx0 cy0 cx1 cy1
    set plate_x [expr {$cx0 + 0.2 + $w / 2.0}]
    set plate_y [expr {($cy0 + $cy1) / 2}]

    # take the top plate out to the left on metal4, then down to its track
    set drop [expr {$cx0 - 1.0}]
    set y_top $track($channel,$top)
    rect metal4 $drop [expr {$plate_y - 0.2}] $plate_x [expr {$plate_y + 0.2}]
    rect metal4 [expr {$drop - 0.2}] [expr {$y_top - 0.2}] [expr {$drop + 0.2}] [expr {$plate_y + 0.2}]
    via3 $drop $y_top
    rect metal3 [expr {$drop - 0.75}] [expr {$y_top - 0.2}] [expr {$drop + 0.2}] [expr {$y_top + 0.2}]
    via2 [expr {$drop - 0.6}] $y_top
    reach $channel $top [expr {$drop - 0.6}]

    # extend the bottom plate down to its track
    set y_bottom $track($channel,$bottom)
    rect metal3 [expr {$cx1 - 0.4}] [expr {$y_bottom - 0.2}] $cx1 [expr {$cy0 + 0.1}]
    via2 [expr {$cx1 - 0.2}] $y_bottom
    reach $channel $bottom [expr {$cx1 - 0.2}]
    set capacitor_x [expr {$cx1 + 3.0}]
}

# tracks, joined to the spines
set port_nets {inp inn clk decp decn ibias vdd vss}
foreach key [array names track_reach] {
    lassign [split $key ,] channel net
    set xs $track_reach($key)
    set y $track($channel,$net)
    if {[info exists spine($net)]} {
        via1 $spine($net) $y
        lappend xs $spine($net)
        lappend spine_points($net) $y
    }
    set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.18}]
    set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.18}]
    set half [expr {$track_width / 2}]
    rect metal2 $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
    if {$net ni $port_nets} {
        set_box $x0 [expr {$y - $half}] [expr {$x0 + 0.3}] [expr {$y + $half}]
        label $net c metal2
    }
}

# tie the rings to the supplies
foreach name {tail pair latch_n latch_p} {
    lassign $rings($name) x0 y0 x1 y1
    set y [expr {($y0 + $y1) / 2}]
    if {$name eq "latch_p"} {
        set net vdd
        set x $x0
    } else {
        set net vss
        set x $x1
    }
    mcon $x $y
    rect metal1 $x [expr {$y - 0.15}] $spine($net) [expr {$y + 0.15}]
    lappend spine_points($net) $y
}

foreach net [array names spine_points] {
    set ys $spine_points($net)
    set half [expr {$spine_width / 2}]
    set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
    set y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    rect metal1 [expr {$spine($net) - $half}] $y0 [expr {$spine($net) + $half}] $y1
}

# ports in the subcircuit's order
set index 0
foreach {net channel} {inp pair_gates inn pair_gates clk - decp - decn - ibias - vdd - vss -} {
    incr index
    if {$channel eq "-"} {
        set x $spine($net)
        set y [tcl::mathfunc::max {*}$spine_points($net)]
        set_box [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        label $net c metal1
    } else {
        set x [tcl::mathfunc::max {*}$track_reach($channel,$net)]
        set y $track($channel,$net)
        set_box [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        label $net c metal2
    }
    port make $index
}

# write the cell
select top cell
puts "comparator: [box size] (internal units), [llength $terminals] terminals"
file mkdir $out_dir
gds write $out_dir/comparator.gds
quit -noprompt
