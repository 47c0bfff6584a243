# Rodlin pump core layout

# capacitor array
set unit 2.4
set pitch 3.88
set enclosure 0.14
set stages 10

# units of every stage, one column of the array per unit of A; B takes two rows of the same columns
set table [file join [file dirname [file normalize [info script]]] .. cells ladder_units.txt]
set file [open $table]
foreach line [split [read $file] "\n"] {
    if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
    lassign $line stage count_a count_b
    if {$count_b != 2 * $count_a} {
        error "$table: stage $stage has $count_b units in B, not twice the $count_a of A"
    }
    set units_a($stage) $count_a
}
close $file
if {[array size units_a] != $stages} {
    error "$table: [array size units_a] stages, not $stages"
}

# transfer devices and their tubs
array set transfer_w {a 0.5 b 1.0}
set transfer_l 0.5
set tub_w 4.1
set tub_gap 2.5
set tub_spacing 6.3

# drivers
set drive_per_unit 0.1
set taper 4
set pmos_ratio 2.5
set min_w 0.42
set gap 1.2

# Every shape is drawn in the frame of one half: x as in the cell, y measured
# away from the array edge at y0, towards +y for branch A and -y for branch B.
set y0 0
set sy 1

proc frame {origin sign} {
    set ::y0 $origin
    set ::sy $sign
}

# the box from x1,y1 to x2,y2 in the current frame
proc place {x1 y1 x2 y2} {
    set ya [expr {$::y0 + $::sy * $y1}]
    set yb [expr {$::y0 + $::sy * $y2}]
    box values [format %.3fum $x1] [format %.3fum [expr {min($ya, $yb)}]] \
        [format %.3fum $x2] [format %.3fum [expr {max($ya, $yb)}]]
}

proc rect {layer x1 y1 x2 y2} {
    place $x1 $y1 $x2 $y2
    paint $layer
}

proc hole {layer x1 y1 x2 y2} {
    place $x1 $y1 $x2 $y2
    erase $layer
}

proc tag {name layer x y {port 1}} {
    set yy [expr {$::y0 + $::sy * $y}]
    box values [format %.3fum $x] [format %.3fum $yy] [format %.3fum $x] [format %.3fum $yy]
    label $name c $layer
    if {$port} {port make}
}

proc units {branch stage} {
    expr {($branch eq "a" ? 1 : 2) * $::units_a($stage)}
}

proc first_column {stage} {
    set column 0
    for {set k 1} {$k < $stage} {incr k} {incr column $::units_a($k)}
    return $column
}

# x span of the plates of one stage
proc group {stage} {
    set start [first_column $stage]
    set count $::units_a($stage)
    list [expr {$start * $::pitch}] [expr {($start + $count) * $::pitch - $::pitch + $::unit + 2 * $::enclosure}]
}

# via stack from metal1, or from li with a contact, up to metal4 centred on (x, y)
proc stack {x y {top 4} {contact 1}} {
    if {$contact} {
        rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
    rect metal1 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    set layers {metal2 metal3 metal4}
    set vias {via1 via2 via3}
    for {set level 2} {$level <= $top} {incr level} {
        rect [lindex $vias [expr {$level - 2}]] [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        rect [lindex $layers [expr {$level - 2}]] [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
}

# one MIM unit: capm on its bottom plate, contact to the metal4 top plate
proc mim_unit {x y} {
    set e $::enclosure
    set u $::unit
    rect mimcap [expr {$x + $e}] [expr {$y + $e}] [expr {$x + $e + $u}] [expr {$y + $e + $u}]
    rect mimcc [expr {$x + $e + 0.2}] [expr {$y + $e + 0.2}] [expr {$x + $e + $u - 0.2}] [expr {$y + $e + $u - 0.2}]
}

# plates of one stage of one branch: rows of units on shared metal3 and metal4
proc mim_group {stage rows} {
    lassign [group $stage] x1 x2
    set y1 [expr {[lindex $rows 0] * $::pitch}]
    set y2 [expr {[lindex $rows end] * $::pitch + $::unit + 2 * $::enclosure}]
    rect metal3 $x1 $y1 $x2 $y2
    foreach row $rows {
        for {set x $x1} {$x < $x2} {set x [expr {$x + $::pitch}]} {
            mim_unit $x [expr {$row * $::pitch}]
        }
    }
    rect metal4 $x1 $y1 $x2 $y2
}

# Transfer device in its own tub, centred on x, deep n-well from y = tub_gap.
# Drain, gate, p-well and deep n-well join on the upstream pad at x - 1.2,
# the source goes to the downstream pad at x + 1.2. Returns the pads' y.
proc tub {x width} {
    set d0 $::tub_gap
    set height [expr {3.65 + $width}]
    set d1 [expr {$d0 + $height}]
    set half [expr {$::tub_w / 2}]

    # deep n-well with its n-well ring
    rect dnwell [expr {$x - $half}] $d0 [expr {$x + $half}] $d1
    rect nwell [expr {$x - $half - 0.4}] [expr {$d0 - 0.4}] [expr {$x + $half + 0.4}] [expr {$d1 + 0.4}]
    hole nwell [expr {$x - $half + 1.03}] [expr {$d0 + 1.03}] [expr {$x + $half - 1.03}] [expr {$d1 - 1.03}]

    # device
    set bottom [expr {$d0 + 1.37}]
    set top [expr {$bottom + $width}]
    rect mvndiff [expr {$x - 0.54}] $bottom [expr {$x + 0.54}] $top
    rect poly [expr {$x - 0.25}] [expr {$bottom - 0.2}] [expr {$x + 0.25}] [expr {$top + 0.45}]
    rect mvndiffc [expr {$x - 0.48}] [expr {$bottom + 0.06}] [expr {$x - 0.31}] [expr {$top - 0.06}]
    rect mvndiffc [expr {$x + 0.31}] [expr {$bottom + 0.06}] [expr {$x + 0.48}] [expr {$top - 0.06}]
    rect polycont [expr {$x - 0.17}] [expr {$top + 0.2}] [expr {$x + 0.17}] [expr {$top + 0.37}]

    # p-well tap and deep n-well tap
    rect mvpsd [expr {$x - 0.6}] [expr {$top + 0.65}] [expr {$x + 0.6}] [expr {$top + 1.06}]
    rect mvpsc [expr {$x - 0.48}] [expr {$top + 0.77}] [expr {$x - 0.31}] [expr {$top + 0.94}]
    rect mvnsd [expr {$x - 0.6}] [expr {$top + 1.82}] [expr {$x + 0.6}] [expr {$top + 2.23}]
    rect mvnsc [expr {$x - 0.48}] [expr {$top + 1.94}] [expr {$x - 0.31}] [expr {$top + 2.11}]

    # upstream and downstream pads
    set pad [expr {$d0 - 1.0}]
    rect locali [expr {$x - 0.48}] [expr {$pad - 0.085}] [expr {$x - 0.31}] [expr {$top + 2.19}]
    rect locali [expr {$x - 0.48}] [expr {$top + 0.2}] [expr {$x + 0.25}] [expr {$top + 0.37}]
    rect locali [expr {$x + 0.31}] [expr {$pad - 0.085}] [expr {$x + 0.48}] [expr {$top + 0.02}]
    foreach side {-1 1} {
        set column [expr {$x + $side * 0.395}]
        rect viali [expr {$column - 0.085}] [expr {$pad - 0.085}] [expr {$column + 0.085}] [expr {$pad + 0.085}]
        set far [expr {$x + $side * 1.2}]
        rect metal1 [expr {min($column, $far) - 0.12}] [expr {$pad - 0.15}] [expr {max($column, $far) + 0.12}] [expr {$pad + 0.15}]
        stack $far $pad 4 0
    }
    return $pad
}

# metal4 from the top plates of a stage to a pad at (x, y)
proc tie {stage x y} {
    lassign [group $stage] x1 x2
    set xs [expr {min(max($x, $x1 + 0.25), $x2 - 0.25)}]
    rect metal4 [expr {$xs - 0.25}] -0.1 [expr {$xs + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {min($xs, $x) - 0.25}] [expr {$y - 0.25}] [expr {max($xs, $x) + 0.25}] [expr {$y + 0.25}]
}

# inverter with its gate at x, PMOS towards the array and NMOS away from it;
# the gap between them runs from y to y + gap
proc inverter {x y wn wp} {
    set g2 [expr {$y + $::gap}]
    rect pdiff [expr {$x - 0.29}] [expr {$y - $wp}] [expr {$x + 0.44}] $y
    rect ndiff [expr {$x - 0.29}] $g2 [expr {$x + 0.44}] [expr {$g2 + $wn}]
    rect poly $x [expr {$y - $wp - 0.13}] [expr {$x + 0.15}] [expr {$g2 + $wn + 0.13}]
    rect pdiffc [expr {$x - 0.23}] [expr {$y - $wp + 0.06}] [expr {$x - 0.06}] [expr {$y - 0.06}]
    rect pdiffc [expr {$x + 0.21}] [expr {$y - $wp + 0.06}] [expr {$x + 0.38}] [expr {$y - 0.06}]
    rect ndiffc [expr {$x - 0.23}] [expr {$g2 + 0.06}] [expr {$x - 0.06}] [expr {$g2 + $wn - 0.06}]
    rect ndiffc [expr {$x + 0.21}] [expr {$g2 + 0.06}] [expr {$x + 0.38}] [expr {$g2 + $wn - 0.06}]

    # gate contact in the gap
    set middle [expr {$y + $::gap / 2}]
    rect poly [expr {$x - 0.33}] [expr {$middle - 0.165}] [expr {$x + 0.15}] [expr {$middle + 0.165}]
    rect polycont [expr {$x - 0.25}] [expr {$middle - 0.085}] [expr {$x - 0.08}] [expr {$middle + 0.085}]
    rect locali [expr {$x - 0.33}] [expr {$middle - 0.085}] $x [expr {$middle + 0.085}]

    # drains joined across the gap
    rect locali [expr {$x + 0.21}] [expr {$y - $wp - 0.02}] [expr {$x + 0.38}] [expr {$g2 + $wn + 0.02}]
}

# both inverters of one stage, the output on metal3 at x
proc driver {stage branch x y rail_vdd rail_vss} {
    set units [units $branch $stage]
    set last_n [format %.2f [expr {max($::min_w, $::drive_per_unit * $units)}]]
    set last_p [format %.2f [expr {$::pmos_ratio * $last_n}]]
    set first_n [format %.2f [expr {max($::min_w, $last_n / $::taper)}]]
    set first_p [format %.2f [expr {$::pmos_ratio * $first_n}]]
    set second [expr {$x - 0.295}]
    set first [expr {$second - 1.2}]
    inverter $first $y $first_n $first_p
    inverter $second $y $last_n $last_p
    set middle [expr {$y + $::gap / 2}]
    set g2 [expr {$y + $::gap}]

    # sources to the rails
    foreach {gate wn wp} [list $first $first_n $first_p $second $last_n $last_p] {
        rect locali [expr {$gate - 0.23}] $rail_vdd [expr {$gate - 0.06}] [expr {$y + 0.02}]
        rect locali [expr {$gate - 0.23}] [expr {$g2 - 0.02}] [expr {$gate - 0.06}] $rail_vss
    }

    # first output to the second gate
    rect locali [expr {$first + 0.21}] [expr {$middle - 0.085}] [expr {$second - 0.33}] [expr {$middle + 0.085}]

    # phase input from metal2
    set line [expr {$stage % 2 ? $y + 0.2 : $y + $::gap - 0.2}]
    rect viali [expr {$first - 0.25}] [expr {$middle - 0.085}] [expr {$first - 0.08}] [expr {$middle + 0.085}]
    rect metal1 [expr {$first - 0.31}] [expr {min($middle, $line) - 0.175}] [expr {$first - 0.02}] [expr {max($middle, $line) + 0.175}]
    rect via1 [expr {$first - 0.295}] [expr {$line - 0.13}] [expr {$first - 0.035}] [expr {$line + 0.13}]

    # output to its plates
    set pad [expr {$rail_vdd + 1.0}]
    rect locali [expr {$x - 0.085}] $pad [expr {$x + 0.085}] [expr {$y - 0.04}]
    stack $x $pad 3
    rect metal3 [expr {$x - 0.25}] -0.1 [expr {$x + 0.25}] $pad
    tag [string toupper "B$branch$stage"] metal3 $x [expr {$pad - 1.0}] 0
}

# tap strip with contacts, li and metal1 along x1..x2 at y1..y1 + 0.41
proc tap_strip {diff contact x1 y1 x2 {vertical 0}} {
    if {$vertical} {
        # here x1, x2 are the y span and y1 the left edge
        set y0 $x1
        set y3 $x2
        rect $diff $y1 $y0 [expr {$y1 + 0.41}] $y3
        rect $contact [expr {$y1 + 0.12}] [expr {$y0 + 0.12}] [expr {$y1 + 0.29}] [expr {$y3 - 0.12}]
        rect locali $y1 $y0 [expr {$y1 + 0.41}] $y3
        rect viali [expr {$y1 + 0.12}] [expr {$y0 + 0.12}] [expr {$y1 + 0.29}] [expr {$y3 - 0.12}]
        rect metal1 [expr {$y1 - 0.05}] $y0 [expr {$y1 + 0.46}] $y3
    } else {
        rect $diff $x1 $y1 $x2 [expr {$y1 + 0.41}]
        rect $contact [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y1 + 0.29}]
        rect locali $x1 $y1 $x2 [expr {$y1 + 0.41}]
        rect viali [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y1 + 0.29}]
        rect metal1 $x1 [expr {$y1 - 0.05}] $x2 [expr {$y1 + 0.46}]
    }
}

load core

# array: branch B in rows 0 and 1, branch A in row 2
frame 0 1
for {set stage 1} {$stage <= $stages} {incr stage} {
    mim_group $stage {0 1}
    mim_group $stage {2}
}
set top_edge [expr {2 * $pitch + $unit + 2 * $enclosure}]

# tub centres: on the gaps between stages, the last pushed out to keep the deep n-well spacing
set centres {}
set last -1000
for {set k 0} {$k <= $stages} {incr k} {
    set x [expr {[first_column [expr {$k + 1}]] * $pitch - ($pitch - $unit - 2 * $enclosure) / 2}]
    set x [expr {max($x, $last + $tub_w + $tub_spacing + 0.1)}]
    lappend centres [expr {round($x * 200) / 200.0}]
    set last $x
}
set left [expr {[lindex $centres 0] - $tub_w / 2}]
set right [expr {[lindex $centres end] + $tub_w / 2}]

# ring and driver geometry of each half, in its own frame
set ring_p [expr {$left - 1.61}]
set ring_n [expr {$left - 4.6 - 1.6}]
set ring_p_right [expr {$right + 1.2}]
set ring_n_right [expr {$right + 4.6}]
set phase_start [expr {$ring_n - 1.5}]
set strap [expr {$ring_p_right - 0.3}]

foreach branch {a b} origin [list $top_edge 0] sign {1 -1} {
    frame $origin $sign
    set width $transfer_w($branch)
    set deep_top [expr {$tub_gap + 3.65 + $width}]

    # transfer devices; tub k sits between stages k and k + 1
    for {set k 0} {$k <= $stages} {incr k} {
        set x [lindex $centres $k]
        set pad [tub $x $width]
        if {$k > 0} {tie $k [expr {$x - 1.2}] $pad}
        if {$k < $stages} {tie [expr {$k + 1}] [expr {$x + 1.2}] $pad}
    }

    # VDD to the first tub, VOUT from the last
    set pad [expr {$tub_gap - 1.0}]
    rect metal2 [expr {$ring_n + 0.4}] [expr {$pad - 0.25}] [expr {[lindex $centres 0] - 1.2}] [expr {$pad + 0.25}]
    rect via1 [expr {$ring_n + 0.64}] [expr {$pad - 0.16}] [expr {$ring_n + 0.96}] [expr {$pad + 0.16}]
    set out [expr {[lindex $centres end] + 1.2}]
    if {$branch eq "a"} {
        frame 0 1
        rect metal4 [expr {$out - 0.25}] [expr {-$pad}] [expr {$out + 0.25}] [expr {$top_edge + $pad}]
        tag VOUT metal4 $out [expr {$top_edge / 2}]
        frame $origin $sign
    }

    # p+ guard ring to VSS
    set ring_y [expr {$deep_top + 1.2}]
    tap_strip psd psc $ring_p $ring_y [expr {$ring_p_right + 0.41}]

    # n-well collector ring to VDD, which also holds the PMOS
    set well [expr {$deep_top + 4.6}]
    set rail_vdd [expr {$well + 0.3}]
    set hp [format %.2f [expr {$pmos_ratio * max($min_w, $drive_per_unit * [units $branch 1])}]]
    set hn [format %.2f [expr {max($min_w, $drive_per_unit * [units $branch 1])}]]
    set row [expr {$well + 1.7 + $hp}]
    rect nwell [expr {$ring_n}] $well [expr {$ring_n_right + 1.6}] [expr {$row + $gap / 2}]
    tap_strip nsd nsc [expr {$ring_n + 0.6}] $rail_vdd [expr {$ring_n_right + 1.0}]

    # drivers and their VSS rail
    set rail_vss [expr {$row + $gap + $hn + 0.4}]
    tap_strip psd psc $phase_start $rail_vss [expr {$ring_n_right + 1.6}]
    for {set stage 1} {$stage <= $stages} {incr stage} {
        lassign [group $stage] x1 x2
        driver $stage $branch [expr {round(($x1 + $x2) * 100) / 200.0}] $row [expr {$rail_vdd + 0.2}] [expr {$rail_vss + 0.2}]
    }

    # phase lines, up to the last stage's first inverter
    lassign [group $stages] x1 x2
    set end [expr {($x1 + $x2) / 2 - 1.0}]
    rect metal2 $phase_start [expr {$row + 0.05}] $end [expr {$row + 0.35}]
    rect metal2 $phase_start [expr {$row + $gap - 0.35}] $end [expr {$row + $gap - 0.05}]
    tag [string toupper "PHI1$branch"] metal2 [expr {$phase_start + 0.3}] [expr {$row + 0.2}]
    tag [string toupper "PHI2$branch"] metal2 [expr {$phase_start + 0.3}] [expr {$row + $gap - 0.2}]

    # VSS rail of the drivers to the guard ring
    rect metal2 $strap [expr {$ring_y - 0.05}] [expr {$strap + 0.5}] [expr {$rail_vss + 0.46}]
    rect via1 [expr {$strap + 0.09}] [expr {$ring_y + 0.045}] [expr {$strap + 0.41}] [expr {$ring_y + 0.365}]
    rect via1 [expr {$strap + 0.09}] [expr {$rail_vss + 0.045}] [expr {$strap + 0.41}] [expr {$rail_vss + 0.365}]

    set ring_top($branch) $ring_y
    set well_top($branch) $well
    if {$branch eq "a"} {
        tag VDD metal1 [expr {$ring_n + 1.5}] [expr {$rail_vdd + 0.4}]
        tag VSS metal1 [expr {$phase_start + 1.0}] [expr {$rail_vss + 0.4}]
    }
}

# sides of both rings
frame 0 1
set low_p [expr {-$ring_top(b) - 0.41}]
set high_p [expr {$top_edge + $ring_top(a) + 0.41}]
tap_strip psd psc $low_p $ring_p $high_p 1
tap_strip psd psc $low_p $ring_p_right $high_p 1
set low_n [expr {-$well_top(b)}]
set high_n [expr {$top_edge + $well_top(a)}]
foreach x [list $ring_n $ring_n_right] {
    rect nwell $x $low_n [expr {$x + 1.6}] $high_n
    tap_strip nsd nsc [expr {$low_n - 0.71}] [expr {$x + 0.6}] [expr {$high_n + 0.71}] 1
}

save core
gds write core
lef write core
puts "core: [box values]"
quit -noprompt
