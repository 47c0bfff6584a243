# Rodlin clock generator layout

# row, from the VSS rail at y = 0 up to the VDD rail
set n_top 2.2
set p_bottom 3.8
set vdd_rail 6.2
set well_bottom 3.0
set well_top 6.85

# gate contacts sit in two bands of the gap, joins between drains in the middle
set band_low 2.65
set band_high 3.35
set band_middle 3.0

# metal2 tracks, five below the gap and six above it
set tracks {0.81 1.27 1.73 2.19 2.65 3.35 3.81 4.27 4.73 5.19 5.65}

set spacing 0.35
set top_edge 7.9

# ramps as the schematic sizes them
set res_w 0.35
set head 2.16
set r1_length 100
set r2_length 38
set c1_side 7
set c2_side 5

# Every shape is drawn in a cell's own frame, with x measured from the cell's
# origin towards +x, or towards -x for a mirrored cell, and y as in the block.
set x0 0
set sx 1

proc frame {origin sign} {
    set ::x0 $origin
    set ::sx $sign
}

proc world {x} {
    expr {$::x0 + $::sx * $x}
}

proc place {x1 y1 x2 y2} {
    set xa [world $x1]
    set xb [world $x2]
    box values [format %.3fum [expr {min($xa, $xb)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($xa, $xb)}]] [format %.3fum [expr {max($y1, $y2)}]]
}

proc rect {layer x1 y1 x2 y2} {
    place $x1 $y1 $x2 $y2
    paint $layer
}

proc track {index} {
    lindex $::tracks [expr {$index - 1}]
}

# contact column over a diffusion from y1 to y2
proc contacts {layer x y1 y2} {
    rect $layer [expr {$x - 0.085}] [expr {$y1 + 0.06}] [expr {$x + 0.085}] [expr {$y2 - 0.06}]
}

proc li_up {x y1 y2} {
    rect locali [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
}

proc li_across {x1 x2 y} {
    rect locali $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
}

# poly square with its contact and li, centred on (x, y)
proc gate_contact {x y} {
    rect poly [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    li_across [expr {$x - 0.165}] [expr {$x + 0.165}] $y
}

# metal1 landing on li at (x, y), recorded for the routing
proc pin {net x y} {
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    lappend ::pins($net) [list [world $x] $y]
}

# diffusions of one cell, NMOS under the gap and PMOS over it
proc diffusions {x2 wn wp} {
    rect ndiff 0 [expr {$::n_top - $wn}] $x2 $::n_top
    rect pdiff 0 $::p_bottom $x2 [expr {$::p_bottom + $wp}]
}

proc nmos_contact {x wn} {
    contacts ndiffc $x [expr {$::n_top - $wn}] $::n_top
}

proc pmos_contact {x wp} {
    contacts pdiffc $x $::p_bottom [expr {$::p_bottom + $wp}]
}

# sources to the rails
proc to_vss {x wn} {
    nmos_contact $x $wn
    li_up $x 0.2 [expr {$::n_top + 0.02}]
}

proc to_vdd {x wp} {
    pmos_contact $x $wp
    li_up $x [expr {$::p_bottom - 0.02}] [expr {$::vdd_rail + 0.2}]
}

# li from an NMOS contact up to y, from a PMOS contact down to y, or across
proc nmos_drain {x wn y} {
    nmos_contact $x $wn
    li_up $x [expr {$::n_top - $wn - 0.02}] [expr {$y + 0.085}]
}

proc pmos_drain {x wp y} {
    pmos_contact $x $wp
    li_up $x [expr {$y - 0.085}] [expr {$::p_bottom + $wp + 0.02}]
}

proc both_drains {x wn wp} {
    nmos_contact $x $wn
    pmos_contact $x $wp
    li_up $x [expr {$::n_top - $wn - 0.02}] [expr {$::p_bottom + $wp + 0.02}]
}

proc gate {x length wn wp} {
    rect poly $x [expr {$::n_top - $wn - 0.13}] [expr {$x + $length}] [expr {$::p_bottom + $wp + 0.13}]
}

# Cells. Each returns its width and leaves its pins to the routing by net name.

proc inverter {input output wn wp length output_y} {
    set right [expr {0.29 + $length}]
    set width [expr {$right + 0.29}]
    set drain [expr {$right + 0.145}]
    diffusions $width $wn $wp
    gate 0.29 $length $wn $wp
    to_vss 0.145 $wn
    to_vdd 0.145 $wp
    both_drains $drain $wn $wp
    set x [expr {$length >= 0.33 ? 0.29 + $length / 2 : 0.125}]
    gate_contact $x $::band_high
    pin $input $x $::band_high
    pin $output $drain $output_y
    return $width
}

# ramp switch, whose PMOS charges the ramp and whose NMOS discharges it
# through the resistor
proc switch {input top bottom} {
    set w 0.84
    diffusions 0.73 $w $w
    gate 0.29 0.15 $w $w
    to_vss 0.145 $w
    to_vdd 0.145 $w
    pmos_drain 0.585 $w $::band_high
    nmos_drain 0.585 $w $::band_low
    gate_contact 0.125 $::band_high
    pin $input 0.125 $::band_high
    pin $top 0.585 $::band_high
    pin $bottom 0.585 $::band_low
    return 0.73
}

# B on the left column and A on the right, the NMOS stack from VSS through B and A to Y
proc nand2 {a b y} {
    set w 0.84
    diffusions 1.24 $w $w
    gate 0.29 0.15 $w $w
    gate 0.80 0.15 $w $w
    to_vss 0.145 $w
    to_vdd 0.145 $w
    to_vdd 1.095 $w
    pmos_drain 0.62 $w $::band_middle
    nmos_drain 1.095 $w $::band_middle
    li_across 0.535 1.18 $::band_middle
    gate_contact 0.125 $::band_high
    gate_contact 1.05 $::band_high
    pin $b 0.125 $::band_high
    pin $a 1.05 $::band_high
    pin $y 1.095 $::band_low
    return 1.24
}

# C, B and A from the left, the NMOS stack from VSS through C, B and A to Y
proc nand3 {a b c y} {
    set wn 1.26
    set wp 0.84
    diffusions 1.99 $wn $wp
    gate 0.29 0.15 $wn $wp
    gate 0.80 0.15 $wn $wp
    gate 1.55 0.15 $wn $wp
    to_vss 0.145 $wn
    to_vdd 0.145 $wp
    to_vdd 1.25 $wp
    pmos_drain 0.62 $wp $::band_middle
    both_drains 1.845 $wn $wp
    li_across 0.535 1.93 $::band_middle
    gate_contact 0.125 $::band_high
    gate_contact 0.875 $::band_low
    gate_contact 1.40 $::band_high
    pin $c 0.125 $::band_high
    pin $b 0.875 $::band_low
    pin $a 1.40 $::band_high
    pin $y 1.845 $::band_low
    return 1.99
}

# A on the left, the PMOS stack from VDD through A and B to Y
proc nor2 {a b y} {
    set wn 0.84
    set wp 2.0
    diffusions 1.24 $wn $wp
    gate 0.29 0.15 $wn $wp
    gate 0.80 0.15 $wn $wp
    to_vss 0.145 $wn
    to_vss 1.095 $wn
    to_vdd 0.145 $wp
    nmos_drain 0.62 $wn $::band_middle
    pmos_drain 1.095 $wp $::band_middle
    li_across 0.535 1.18 $::band_middle
    gate_contact 0.125 $::band_low
    gate_contact 1.05 $::band_low
    pin $a 0.125 $::band_low
    pin $b 1.05 $::band_low
    pin $y 1.095 $::band_high
    return 1.24
}

# transmission gate, keeper and inverter of the enable latch
proc latch {d g gb qn} {
    set w 0.84
    set k 0.42

    # transmission gate, its two gates split in the gap
    diffusions 1.30 $w $w
    rect poly 0.60 [expr {$::n_top - $w - 0.13}] 0.75 [expr {$::band_low + 0.165}]
    rect poly 0.60 [expr {$::band_high - 0.165}] 0.75 [expr {$::p_bottom + $w + 0.13}]
    gate_contact 0.675 $::band_low
    gate_contact 0.675 $::band_high
    both_drains 0.145 $w $w
    both_drains 1.155 $w $w

    # keeper, 2 um channels
    set ::x0 [world 1.60]
    diffusions 2.58 $k $k
    gate 0.29 2.0 $k $k
    both_drains 0.145 $k $k
    to_vss 2.435 $k
    to_vdd 2.435 $k
    gate_contact 1.29 $::band_high
    set ::x0 [world -1.60]

    # inverter from the latched node to QN
    set ::x0 [world 4.48]
    diffusions 0.73 $k $w
    gate 0.29 0.15 $k $w
    to_vss 0.145 $k
    to_vdd 0.145 $k
    both_drains 0.585 $k $w
    gate_contact 0.125 $::band_low
    set ::x0 [world -4.48]

    # latched node and QN
    li_across 1.07 1.83 $::band_middle
    li_across 1.66 4.77 $::band_low
    li_across 2.725 5.15 $::band_high

    pin $d 0.145 $::band_high
    pin $g 0.675 $::band_low
    pin $gb 0.675 $::band_high
    pin $qn 5.065 $::band_low
    return 5.21
}

# Drivers and latch of one branch, outwards from the centre. The PHI2
# driver comes first, next to the phase gates, which keeps phase2_b short,
# and the latch is turned round so that QN faces the drivers.
proc branch {enable enable_b phi1 phi2} {
    set origin $::x0
    set sign $::sx
    nor2 phase2_b $enable_b $phi2
    frame [world [expr {1.24 + $::spacing}]] $sign
    nor2 phase1_b $enable_b $phi1
    frame [world [expr {1.24 + $::spacing + 5.21}]] [expr {-$sign}]
    latch $enable window window_b $enable_b
    frame $origin $sign
}

# metal2 track at y for one net, each pin reaching it on metal1. Ends are
# stacks that land on the track from above or below
proc route {net y} {
    set low 1e9
    set high -1e9
    foreach point $::pins($net) {
        lassign $point x py
        frame $x 1
        if {$py != $y} {
            rect metal1 -0.13 [expr {min($py, $y) - 0.16}] 0.13 [expr {max($py, $y) + 0.16}]
        }
        rect via1 -0.13 [expr {$y - 0.13}] 0.13 [expr {$y + 0.13}]
        set low [expr {min($low, $x)}]
        set high [expr {max($high, $x)}]
    }
    if {[info exists ::ends($net)]} {
        foreach x $::ends($net) {
            set low [expr {min($low, $x)}]
            set high [expr {max($high, $x)}]
        }
    }
    frame 0 1
    rect metal2 [expr {$low - 0.16}] [expr {$y - 0.13}] [expr {$high + 0.16}] [expr {$y + 0.13}]
    return [list $low $high]
}

proc label_at {name layer x y} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
}

# a port from its track up to the top edge on metal3
proc riser {name x y} {
    frame $x 1
    rect metal2 -0.185 [expr {$y - 0.13}] 0.185 6.48
    rect via2 -0.14 6.10 0.14 6.38
    rect metal3 -0.2 5.95 0.2 $::top_edge
    frame 0 1
    label_at $name metal3 $x [expr {$::top_edge - 0.3}]
    port make
}

# via stack from metal1 up to metal4 centred on (x, y), as in core.tcl
proc stack {x y {bottom 1} {top 4}} {
    set layers {metal1 metal2 metal3 metal4}
    set vias {via1 via2 via3}
    frame 0 1
    for {set level $bottom} {$level <= $top} {incr level} {
        rect [lindex $layers [expr {$level - 1}]] [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        if {$level < $top} {
            set half [expr {$level == 1 ? 0.13 : 0.16}]
            rect [lindex $vias [expr {$level - 1}]] [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        }
    }
}

# straight res_high_po stripe from x with its heads on metal1; drawn length
# is L - 0.16 between the heads, which Magic extracts as L
proc resistor {x y length} {
    frame $x 1
    set body [expr {$length - 0.16}]
    set far [expr {2 * $::head + $body}]
    rect xpc 0 $y $::head [expr {$y + $::res_w}]
    rect ppolyres $::head $y [expr {$::head + $body}] [expr {$y + $::res_w}]
    rect xpc [expr {$::head + $body}] $y $far [expr {$y + $::res_w}]
    foreach start [list 0 [expr {$::head + $body}]] {
        rect viali [expr {$start + 0.12}] [expr {$y + 0.09}] [expr {$start + $::head - 0.12}] [expr {$y + 0.26}]
        rect metal1 [expr {$start + 0.06}] [expr {$y + 0.03}] [expr {$start + $::head - 0.06}] [expr {$y + 0.32}]
    }
    frame 0 1
    return $far
}

# MIM with its lower left plate corner at (x, y), the bottom plate on metal3
# and the top plate through mimcc to metal4. The top plate is contacted along
# its left or right edge only, because Magic counts metal4 over the plate as
# coupling to the bottom plate, which the kit's MIM model already holds.
proc mim {x y side edge} {
    frame 0 1
    rect metal3 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + $side + 0.14}] [expr {$y + $side + 0.14}]
    rect mimcap $x $y [expr {$x + $side}] [expr {$y + $side}]
    set inner [expr {$edge eq "left" ? $x + 0.2 : $x + $side - 1.2}]
    rect mimcc $inner [expr {$y + 0.2}] [expr {$inner + 1.0}] [expr {$y + $side - 0.2}]
    rect metal4 [expr {$inner - 0.005}] [expr {$y + 0.195}] [expr {$inner + 1.005}] [expr {$y + $side - 0.195}]
}

# bottom plate down to the VSS rail at x
proc plate_to_vss {x y} {
    frame 0 1
    rect metal3 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] $y
    stack $x 0.205 1 3
}

# top plate across to a via stack on the ramp's track at x
proc plate_to_track {x plate_x y} {
    frame 0 1
    stack $x $y 2 4
    rect metal4 [expr {min($x, $plate_x) - 0.25}] [expr {$y - 0.25}] [expr {max($x, $plate_x) + 0.25}] [expr {$y + 0.25}]
}

# p+ tap strip with li and metal1 from x1 to x2 at y1
proc tap_strip {diff contact x1 y1 x2} {
    frame 0 1
    rect $diff $x1 $y1 $x2 [expr {$y1 + 0.41}]
    rect $contact [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y1 + 0.29}]
    rect locali $x1 $y1 $x2 [expr {$y1 + 0.41}]
    rect viali [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y1 + 0.29}]
    rect metal1 $x1 [expr {$y1 - 0.05}] $x2 [expr {$y1 + 0.46}]
}

load clockgen

# R1 along the bottom edge, its ramp1 end on the right
set r1_y -1.25
set r1_x 0.5
set r1_end [expr {$r1_x + [resistor $r1_x $r1_y $r1_length]}]

# Row: branch A is the mirror image of branch B about the axis. The ramp
# switches, slow inverters and phase gates stay together at the centre,
# because the slow inverter's output load sets the non-overlap (3 fF of wire
# on late2 gave 0.73 ns more at tt_027C_1v80) and the clock buffer's load the
# end of PHI2.
set centre {
    {1 0.73 {switch clock_b ramp2 ramp2_bottom}}
    {1 2.08 {inverter ramp2 late2 0.42 0.84 1.5 $band_high}}
    {-1 1.24 {nand2 late2 clock_b phase2_b}}
    {1 1.99 {nand3 phase1_b phase2_b clock window_b}}
    {1 0.73 {inverter window_b window 0.42 0.84 0.15 $band_low}}
    {1 0.73 {inverter CLK clock_b 0.42 0.84 0.15 $band_high}}
    {1 0.73 {inverter clock_b clock 0.42 0.84 0.15 $band_high}}
    {1 1.24 {nand2 late1 clock phase1_b}}
    {-1 2.08 {inverter ramp1 late1 0.42 0.84 1.5 $band_high}}
    {-1 0.73 {switch clock ramp1 ramp1_bottom}}
}
set centre_width [expr {-$spacing}]
foreach cell $centre {
    set centre_width [expr {$centre_width + [lindex $cell 1] + $spacing}]
}
set branch_width [expr {5.21 + 2 * 1.24 + 2 * $spacing}]
set half [expr {$centre_width / 2 + $spacing + $branch_width}]
set target [expr {$r1_end - 10.3}]
set axis [expr {round(($target - $half) * 200) / 200.0}]
set row_left [expr {$axis - $half}]
set row_right [expr {$axis + $half}]

# branch B to the right of the centre, branch A its mirror image
set start [expr {$centre_width / 2 + $spacing}]
frame [expr {$axis + $start}] 1
branch EB enable_b_b PHI1B PHI2B
frame [expr {$axis - $start}] -1
branch EA enable_a_b PHI1A PHI2A

# shared gates, each slow inverter's output facing its phase gate
set x [expr {$axis - $centre_width / 2}]
foreach cell $centre {
    lassign $cell sign width command
    frame [expr {$sign > 0 ? $x : $x + $width}] $sign
    eval $command
    set x [expr {$x + $width + $spacing}]
}

# rails and well
tap_strip psd psc $r1_x 0 $r1_end
tap_strip nsd nsc [expr {$row_left - 0.2}] $vdd_rail [expr {$row_right + 0.2}]
frame 0 1
rect nwell [expr {$row_left - 0.45}] $well_bottom [expr {$row_right + 0.45}] $well_top

# C1 beside the right end of the row, above R1's ramp1 end
set c1_x [expr {$row_right + 2.4}]
set c1_y 0.7
mim $c1_x $c1_y $c1_side left
plate_to_vss [expr {$c1_x + 0.5}] $c1_y
set ramp_track [track 6]
set bottom_track [track 5]
plate_to_track [expr {$row_right + 0.6}] [expr {$c1_x + 0.7}] $ramp_track

# R1's ramp1 end up to the ramp1 track
set r1_tap [expr {$r1_end - 0.4}]
frame 0 1
rect via1 [expr {$r1_tap - 0.13}] [expr {$r1_y + 0.045}] [expr {$r1_tap + 0.13}] [expr {$r1_y + 0.305}]
rect metal2 [expr {$r1_tap - 0.13}] [expr {$r1_y + 0.015}] [expr {$r1_tap + 0.13}] [expr {$ramp_track + 0.13}]
lappend ends(ramp1) [expr {$row_right + 0.6}] $r1_tap

# R1's far end under the VSS rail to the right end of the row, and up
set wire -0.47
set x_bottom [expr {$row_right + 0.3}]
frame 0 1
rect metal1 [expr {$r1_x + 0.06}] [expr {$r1_y + 0.03}] [expr {$r1_x + 0.36}] [expr {$wire + 0.13}]
rect metal1 [expr {$r1_x + 0.06}] [expr {$wire - 0.13}] [expr {$x_bottom + 0.16}] [expr {$wire + 0.13}]
rect via1 [expr {$x_bottom - 0.13}] [expr {$wire - 0.13}] [expr {$x_bottom + 0.13}] [expr {$wire + 0.13}]
rect metal2 [expr {$x_bottom - 0.13}] [expr {$wire - 0.16}] [expr {$x_bottom + 0.13}] [expr {$bottom_track + 0.13}]
lappend ends(ramp1_bottom) $x_bottom
label_at ramp1_bottom metal1 [expr {$r1_x + 5}] $wire

# R2 left of the row, its ramp2 end towards the row, and C2 clear of the
# metal3 riser from that end
set r2_y 1.0
set r2_end [expr {$row_left - 1.0}]
set r2_x [expr {$r2_end - 2 * $head - ($r2_length - 0.16)}]
resistor $r2_x $r2_y $r2_length
set c2_x [expr {$row_left - 3.1 - $c2_side}]
set c2_y 2.3
mim $c2_x $c2_y $c2_side right
plate_to_vss [expr {$c2_x + 0.5}] $c2_y

# R2's ramp2 end up to the ramp2 track and C2's top plate on metal3, which
# passes over the ramp2_bottom track
set r2_tap [expr {$r2_end - 0.4}]
stack $r2_tap [expr {$r2_y + 0.175}] 1 3
frame 0 1
rect metal3 [expr {$r2_tap - 0.25}] [expr {$r2_y + 0.175}] [expr {$r2_tap + 0.25}] $ramp_track
plate_to_track $r2_tap [expr {$c2_x + $c2_side - 0.7}] $ramp_track
lappend ends(ramp2) $r2_tap

# R2's far end up to the ramp2_bottom track
set x_bottom [expr {$r2_x + 0.21}]
frame 0 1
rect metal1 [expr {$x_bottom - 0.15}] [expr {$r2_y + 0.03}] [expr {$x_bottom + 0.15}] [expr {$bottom_track + 0.16}]
lappend pins(ramp2_bottom) [list $x_bottom $bottom_track]
label_at ramp2_bottom metal1 $x_bottom [expr {$r2_y + 1.0}]

# Tracks. The shared nets span both branches alike, and each ramp net runs
# from the centre out to its own end of the row. phase2_b takes the lowest
# track, beside the window net only, which rises with it.
foreach {net index} {
    phase2_b 1 window 2 phase1_b 3 enable_a_b 4 enable_b_b 4
    ramp1_bottom 5 ramp2_bottom 5
    ramp1 6 ramp2 6 late1 7 late2 7 window_b 8 clock_b 9 clock 10
} {
    set y [track $index]
    lassign [route $net $y] low high
    label_at $net metal2 [expr {($low + $high) / 2}] $y
}

# ports in the order of the schematic
foreach net {CLK EA EB PHI1A PHI2A PHI1B PHI2B} {
    set y [track 11]
    route $net $y
    riser $net [lindex $pins($net) 0 0] $y
}
label_at VDD metal1 [expr {$row_left + 1.0}] [expr {$vdd_rail + 0.05}]
port make
label_at VSS metal1 [expr {$r1_x + 1.0}] 0.4
port make

save clockgen
gds write clockgen
lef write clockgen
select top cell
set bounds [box values]
set scale [expr {[cif scale out] * 1.0}]
lassign $bounds llx lly urx ury
puts [format "clockgen: %.2f um x %.2f um" [expr {($urx - $llx) * $scale}] [expr {($ury - $lly) * $scale}]]
quit -noprompt
