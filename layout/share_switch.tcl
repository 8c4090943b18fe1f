# share switch layout

source [file join [file dirname [info script]] draw.tcl]

set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]

# share devices: bit, width, bit 9 nearest the left edge where its trunks arrive
set share_widths {9 10 8 5 7 2.5 6 1.25 5 0.62 4 0.42 3 0.42 2 0.42 1 0.42}

# Divider and reset tap, left to right in one row with the gate contacts up.
# Each entry: name, model, w, l, source, gate, drain, well group ("-" for none).
# A resistor lists its lower and upper terminal as source and drain.
set tap_devices {
    xdivide_top pfet_01v8_lvt 0.42 20 vref vcm vcm vref
    xtap_p pfet_01v8_lvt 10 0.35 vref rst_n tap_high vref
    xdivide_bottom pfet_01v8_lvt 0.42 20 vcm vss vss vcm
    xreset_p pfet_01v8 0.84 0.15 vdd rst_n reset vdd
    xreset_n nfet_01v8 0.42 0.15 vss rst_n reset -
    xtap_n nfet_01v8 1 0.15 vss reset tap_low -
    xtap_top res_high_po_0p35 0.35 5 tap_high - vcm -
    xtap_bottom res_high_po_0p35 0.35 5 tap_low - vcm -
}

# decoupling: four by three MIMs
set plate 28.7
set plate_columns 4
set plate_rows 3

# rows and tracks
set rail_y 0.25
set row_y 5.0
set track_width 0.36
set stub_width 0.23
set lower_tracks {vcm 1.2 vref 1.8 vdd 2.4 tap_high 3.0 tap_low 3.6 reset 4.2}
set share_x 2.0
set pair_pitch 3.0
set pair_gap 1.2
set tap_gap 1.2
set well_gap 1.6
set upper_gap 0.8

load share_switch -silent
box 0 0 0 0

# Place a generator device with the defaults of its model, one finger and no guard ring.
proc device {name model w l x y} {
    set parameters [sky130::sky130_fd_pr__${model}_defaults]
    dict set parameters w $w
    dict set parameters l $l
    dict set parameters guard 0
    if {[string match res* $model]} {
        return [generate $name $model $parameters $x $y]
    }
    dict set parameters nf 1
    dict set parameters topc 1
    dict set parameters botc 0
    return [generate $name $model $parameters $x $y]
}

# Return the strips of a placed device: source x, drain x, strip bottom and top, gate pad x and y.
proc strips {model w box} {
    lassign $box x0 y0 x1 y1
    if {[string match res* $model]} {
        set x [expr {($x0 + $x1) / 2}]
        return [list $x $x [expr {$y0 + 0.03}] [expr {$y1 - 0.03}] {} {}]
    }
    set well [expr {[string match pfet* $model] ? 0.18 : 0}]
    set bottom [expr {$y0 + $well + 0.13}]
    set pad_y [expr {$y1 - ($well > 0 ? 0.18 : 0.165)}]
    return [list [expr {$x0 + $well + 0.145}] [expr {$x1 - $well - 0.145}] \
        $bottom [expr {$bottom + $w}] [expr {($x0 + $x1) / 2}] $pad_y]
}

# Drop a metal1 stub from a terminal to a metal2 track, or to the metal1 rail for vss.
proc stub {net x y} {
    global track rail_y stub_width
    set half [expr {$stub_width / 2}]
    if {$net eq "vss"} {
        rect metal1 [expr {$x - $half}] [expr {$rail_y - 0.2}] [expr {$x + $half}] [expr {$y + 0.2}]
        return
    }
    set y_track $track($net)
    rect metal1 [expr {$x - $half}] [expr {min($y, $y_track) - 0.13}] [expr {$x + $half}] [expr {max($y, $y_track) + 0.13}]
    via1 $x $y_track
    reach $net $x
}

proc reach {net x} {
    global reach
    lappend reach($net) $x
}

# label a port on a small box, so that the label lies wholly on its metal
proc port_label {net index layer x y} {
    set_box [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    label $net c $layer
    port make $index
}

# n-well tap centred on x y, with a metal1 stub down to its track
proc well_tap {net x y} {
    rect nsd [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect li [expr {$x - 0.17}] [expr {$y - 0.25}] [expr {$x + 0.17}] [expr {$y + 0.25}]
    rect nsc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    mcon $x $y
    stub $net $x $y
}

foreach {net y} $lower_tracks {
    set track($net) $y
}

# share devices
set x $share_x
set top_y 0
foreach {bit w} $share_widths {
    set pair {}
    foreach side {p n} {
        set box [device xshare_${side}$bit nfet_01v8_lvt $w 0.15 $x $row_y]
        lassign [strips nfet_01v8_lvt $w $box] source drain bottom top pad_x pad_y
        stub vcm $source $bottom
        set drain_pin(bottom_${side}$bit) [list $drain [expr {($bottom + $top) / 2}]]
        lappend pair $pad_x $pad_y
        set top_y [expr {max($top_y, [lindex $box 3])}]
        set x [expr {$x + $pair_gap}]
    }
    lassign $pair p_x pad_y n_x
    rect metal1 [expr {$p_x - 0.145}] [expr {$pad_y - 0.115}] [expr {$n_x + 0.145}] [expr {$pad_y + 0.115}]
    set gate_pin(share$bit) [list [expr {($p_x + $n_x) / 2}] $pad_y]
    set x [expr {$x - 2 * $pair_gap + $pair_pitch}]
}
set share_end $x

# divider and tap row
set x [expr {$share_end + $well_gap}]
set previous_well -
set upper_terminals {}
set well_start {}
foreach {name model w l source gate drain well} $tap_devices {
    if {$well ne $previous_well} {
        if {$previous_well ne "-"} {
            # Close the well with a second tap, so that no diffusion is 15 um from a tap.
            well_tap $previous_well [expr {$x - $tap_gap + 0.6}] [expr {$row_y + 0.55}]
            dict set well_end $previous_well [expr {$x - $tap_gap + 1.05}]
            set x [expr {$x - $tap_gap + 1.05}]
        }
        if {$well ne "-"} {
            # Open a new n-well with its tap at the left.
            set x [expr {$x + $well_gap}]
            dict set well_start $well [list $x $name]
            well_tap $well [expr {$x + 0.25}] [expr {$row_y + 0.55}]
            set x [expr {$x + 0.8}]
        } else {
            set x [expr {$x + $well_gap}]
        }
    }
    set box [device $name $model $w $l $x $row_y]
    lassign [strips $model $w $box] source_x drain_x bottom top pad_x pad_y
    set top_y [expr {max($top_y, [lindex $box 3])}]
    if {[string match res* $model]} {
        stub $source $source_x [expr {$bottom + 1.0}]
        lappend upper_terminals $drain $drain_x [expr {$top - 1.0}]
    } else {
        stub $source $source_x $bottom
        stub $drain $drain_x $bottom
        if {$gate eq $drain} {
            # Join a diode's gate bar to its drain strip.
            lassign $box x0 y0 x1 y1
            rect metal1 [expr {$drain_x - 0.115}] [expr {$bottom + 0.2}] [expr {$drain_x + 0.115}] [expr {$pad_y + 0.115}]
            rect metal1 [expr {$drain_x - 0.4}] [expr {$pad_y - 0.115}] [expr {$drain_x + 0.115}] [expr {$pad_y + 0.115}]
        } else {
            lappend upper_terminals $gate $pad_x $pad_y
        }
    }
    if {$well ne "-"} {
        dict set well_end $well [lindex $box 2]
    }
    set previous_well $well
    set x [expr {[lindex $box 2] + $tap_gap}]
}
set tap_end $x

# one n-well over each group and its tap
foreach well [dict keys $well_start] {
    lassign [dict get $well_start $well] x0
    rect nwell [expr {$x0 - 0.2}] [expr {$row_y - 0.05}] [expr {[dict get $well_end $well] + 0.05}] [expr {$top_y - 0.05}]
}

# upper tracks for the gates and the resistors' upper ends
set upper_y [expr {$top_y + $upper_gap}]
foreach net {rst_n reset_upper vcm_upper} {
    set track($net) $upper_y
    set upper_y [expr {$upper_y + 0.6}]
}
foreach {net x y} $upper_terminals {
    if {$net in {reset vcm}} {
        append net _upper
    }
    stub $net $x $y
}

# Carry reset from the inverter's drains up to the tap NMOS gate on metal3.
set jumper_x [expr {$tap_end + 0.4}]
rect metal3 [expr {$jumper_x - 0.2}] [expr {$track(reset) - 0.2}] [expr {$jumper_x + 0.2}] [expr {$track(reset_upper) + 0.2}]
via2 $jumper_x $track(reset)
via2 $jumper_x $track(reset_upper)
reach reset $jumper_x
reach reset_upper $jumper_x

# decoupling above the rows
set strap_y0 [expr {$track(vcm_upper) + 0.6}]
set strap_y1 [expr {$strap_y0 + 0.8}]
set parameters [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set parameters w $plate
dict set parameters l $plate
dict set parameters nx $plate_columns
dict set parameters ny $plate_rows
lassign [generate xdecouple cap_mim_m3_1 $parameters 0 0] cx0 cy0 cx1 cy1
select cell xdecouple
move e [expr {round(-$cx0 / 0.005)}]i
move n [expr {round(($strap_y1 + 0.4 - $cy0) / 0.005)}]i
select clear
lassign [instance_box xdecouple] cx0 cy0 cx1 cy1
set pitch [expr {($cx1 - $cx0 + 1.2) / $plate_columns}]

# Join the bottom plates in one metal3 sheet and the top plates' metal4 columns in a strap below.
rect metal3 $cx0 [expr {$cy0 + 0.6}] $cx1 [expr {$cy1 - 0.6}]
rect metal4 $cx0 $strap_y0 $cx1 $strap_y1
for {set column 0} {$column < $plate_columns} {incr column} {
    set left [expr {$cx0 + $column * $pitch}]
    rect metal4 [expr {$left + 0.395}] [expr {$strap_y0 + 0.1}] [expr {$left + $plate + 0.005}] [expr {$cy0 + 0.3}]
}

# vcm from both tracks up to the strap
set left_x 0.6
reach vcm $left_x
set right_x [expr {$jumper_x + 1.0}]
reach vcm_upper $right_x
foreach {x net} [list $left_x vcm $right_x vcm_upper] {
    via2 $x $track($net)
    rect metal3 [expr {$x - 0.2}] [expr {$track($net) - 0.2}] [expr {$x + 0.2}] [expr {($strap_y0 + $strap_y1) / 2 + 0.2}]
    via3 $x [expr {($strap_y0 + $strap_y1) / 2}]
}

# metal2 tracks
foreach net [array names reach] {
    set xs $reach($net)
    set half [expr {$track_width / 2}]
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.18}] [expr {$track($net) - $half}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.18}] [expr {$track($net) + $half}]
}

# substrate tap and vss rail along the bottom, up to the bottom-plate sheet on the right
set vss_x [expr {$right_x + 1.2}]
set rail_end [expr {$vss_x + 1.0}]
rect psd 0.2 [expr {$rail_y - 0.085}] $rail_end [expr {$rail_y + 0.085}]
rect li 0.2 [expr {$rail_y - 0.085}] $rail_end [expr {$rail_y + 0.085}]
rect psc 0.5 [expr {$rail_y - 0.085}] [expr {$rail_end - 0.3}] [expr {$rail_y + 0.085}]
rect metal1 0.2 [expr {$rail_y - 0.2}] $rail_end [expr {$rail_y + 0.2}]
for {set x 0.6} {$x < $rail_end - 0.4} {set x [expr {$x + 1.0}]} {
    mcon $x $rail_y
}
via1 $vss_x $rail_y
rect metal2 [expr {$vss_x - 0.16}] [expr {$rail_y - 0.16}] [expr {$vss_x + 0.76}] [expr {$rail_y + 0.16}]
via2 [expr {$vss_x + 0.6}] $rail_y
rect metal3 [expr {$vss_x + 0.4}] [expr {$rail_y - 0.2}] [expr {$vss_x + 0.8}] [expr {$cy0 + 1.0}]

# ports in the subcircuit's order
set index 0
foreach side {p n} {
    for {set bit 9} {$bit >= 1} {incr bit -1} {
        port_label bottom_${side}$bit [incr index] metal1 {*}$drain_pin(bottom_${side}$bit)
    }
}
for {set bit 9} {$bit >= 1} {incr bit -1} {
    port_label share$bit [incr index] metal1 {*}$gate_pin(share$bit)
}
port_label rst_n [incr index] metal2 [tcl::mathfunc::min {*}$reach(rst_n)] $track(rst_n)
port_label vcm [incr index] metal2 1.2 $track(vcm)
port_label vref [incr index] metal2 [tcl::mathfunc::min {*}$reach(vref)] $track(vref)
port_label vdd [incr index] metal2 [tcl::mathfunc::min {*}$reach(vdd)] $track(vdd)
port_label vss [incr index] metal1 1.0 $rail_y

# write the cell
select top cell
lassign [instance_box share_switch] x0 y0 x1 y1
set width [expr {$x1 - $x0}]
set height [expr {$y1 - $y0}]
puts [format "share_switch: %.2f x %.2f um, %.0f um2" $width $height [expr {$width * $height}]]
file mkdir $out_dir
gds write $out_dir/share_switch.gds
quit -noprompt
