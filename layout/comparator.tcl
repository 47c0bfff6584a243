# Rodlin comparator layout

# Shapes are given in the frame of the right half (x > 0). With the frame
# mirrored, the same calls draw the left half, so that x and y, p and q, and
# a1n and a1p see mirrored wiring.
set sx 1

proc mirror {sign} {
    set ::sx $sign
}

proc rect {layer x1 y1 x2 y2} {
    set xa [expr {$::sx * $x1}]
    set xb [expr {$::sx * $x2}]
    box values [format %.3fum [expr {min($xa, $xb)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($xa, $xb)}]] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layer
}

proc tag {name layer x y {port 0}} {
    set xx [format %.3fum [expr {$::sx * $x}]]
    box values $xx [format %.3fum $y] $xx [format %.3fum $y]
    label $name c $layer
    if {$port} {port make}
}

# li to metal1 contact with its pad
proc mcon {x y} {
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.185}] [expr {$x + 0.115}] [expr {$y + 0.185}]
}

proc via {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# vertical metal1 from y1 to y2 at x
proc stub {x y1 y2} {
    rect metal1 [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
}

# horizontal metal2 track at y from x1 to x2
proc track {y x1 x2} {
    rect metal2 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
}

# metal1 from a contact at (x, y1) to a track at y2
proc drop {x y1 y2} {
    mcon $x $y1
    stub $x $y1 $y2
    via $x $y2
}

# Row of gates on one diffusion strip from x0, W = w, with contacts and li in
# every source or drain region except those listed in bare. Returns the
# region and gate centres.
proc strip {kind x0 y w lengths {bare {}}} {
    set regions [list [expr {$x0 + 0.16}]]
    set gates {}
    set x [expr {$x0 + 0.32}]
    set count [llength $lengths]
    for {set k 0} {$k < $count} {incr k} {
        set l [lindex $lengths $k]
        lappend gates [expr {$x + $l / 2.0}]
        set x [expr {$x + $l}]
        if {$k < $count - 1} {
            lappend regions [expr {$x + 0.23}]
            set x [expr {$x + 0.46}]
        } else {
            lappend regions [expr {$x + 0.16}]
            set x [expr {$x + 0.32}]
        }
    }
    rect ${kind}diff $x0 $y $x [expr {$y + $w}]
    foreach g $gates l $lengths {
        rect poly [expr {$g - $l / 2.0}] [expr {$y - 0.13}] [expr {$g + $l / 2.0}] [expr {$y + $w + 0.13}]
    }
    set k 0
    foreach r $regions {
        if {[lsearch $bare $k] < 0} {
            rect ${kind}diffc [expr {$r - 0.085}] [expr {$y + 0.08}] [expr {$r + 0.085}] [expr {$y + $w - 0.08}]
            rect locali [expr {$r - 0.085}] $y [expr {$r + 0.085}] [expr {$y + $w}]
        }
        incr k
    }
    list $regions $gates
}

# Gate contact at dist from the diffusion edge at edge, on the side dir (1 up,
# -1 down), moved by offset along x. Returns its centre.
proc pad {g l edge dir {offset 0} {dist 0.4}} {
    set x [expr {$g + $offset}]
    set y [expr {$edge + $dir * $dist}]
    rect poly [expr {$g - $l / 2.0}] $edge [expr {$g + $l / 2.0}] [expr {$y + $dir * 0.135}]
    rect poly [expr {min($x - 0.165, $g - $l / 2.0)}] [expr {$y - 0.135}] \
        [expr {max($x + 0.165, $g + $l / 2.0)}] [expr {$y + 0.135}]
    rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect locali [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    list $x $y
}

# Drains of a 2x2 cross swapped between its rows, which leave the diffusion
# at top and meet the upper row at bottom: lower left to upper right in li,
# lower right to upper left in metal1, both arms wholly in the channel
proc cross {top bottom} {
    set mid [expr {($top + $bottom) / 2}]
    rect locali -0.495 $top -0.325 [expr {$mid + 0.085}]
    rect locali -0.495 [expr {$mid - 0.085}] 0.495 [expr {$mid + 0.085}]
    rect locali 0.325 [expr {$mid - 0.085}] 0.495 $bottom
    set a [expr {$mid - 0.255}]
    set b [expr {$mid + 0.255}]
    rect locali 0.325 $top 0.495 $a
    rect locali -0.495 $b -0.325 $bottom
    mcon 0.41 [expr {$a - 0.085}]
    mcon -0.41 [expr {$b + 0.085}]
    rect metal1 0.295 [expr {$a - 0.085}] 0.525 [expr {$mid + 0.085}]
    rect metal1 -0.525 [expr {$mid - 0.085}] 0.525 [expr {$mid + 0.085}]
    rect metal1 -0.525 [expr {$mid - 0.085}] -0.295 [expr {$b + 0.085}]
}

# tap strip with contacts and li, x1..x2 by y1..y1 + 0.41
proc taps {diff contact x1 y1 x2} {
    rect $diff $x1 $y1 $x2 [expr {$y1 + 0.41}]
    rect $contact [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y1 + 0.29}]
    rect locali $x1 $y1 $x2 [expr {$y1 + 0.41}]
}

# Heights of rows and tracks
set rail_low 0
set tail_row 1.0
set track_ma5 2.35
set track_inputs 2.85
set pre_low 3.65
set pre_w 2
set pre_high [expr {$pre_low + $pre_w + 1.0}]
set load_bottom [expr {$pre_low + 1.92}]
set track_inp [expr {$pre_high + $pre_w + 0.9}]
set track_a [expr {$track_inp + 0.5}]
set track_inn [expr {$track_a + 0.5}]
set latch_low [expr {$track_inn + 0.85}]
set latch_w 1
set latch_high [expr {$latch_low + $latch_w + 1.0}]
set shield_low [expr {$latch_high + $latch_w + 0.95}]
set track_a1p [expr {$shield_low + 0.5}]
set track_a1n [expr {$shield_low + 1.0}]
set shield_high [expr {$shield_low + 1.5}]
set track_pq [expr {$shield_low + 2.0}]
set track_tail [expr {$shield_low + 2.5}]
set rail_n [expr {$track_tail - 0.15}]
set n_top [expr {$rail_n + 2.35}]
set gap 1.3
set p_bottom [expr {$n_top + $gap}]
set middle [expr {$n_top + $gap / 2}]
set rail_p [expr {$n_top + 2.65}]
set top [expr {$rail_p + 0.7}]

# edge columns: inputs, VDD and VSS on each side
set left_inp -7.3
set left_vdd -8.0
set left_vss -8.7
set right_inn 8.3
set right_vdd 9.0
set right_vss 9.7
set edge_left -8.9
set edge_right 9.9

# left edges of the inverter, NOR and output diffusions in the half frame
set inverter 4.255
set nor 5.345
set output 7.045

load comparator

# Substrate rail and VSS columns
taps psd psc -7.0 $rail_low 8.0
rect locali $edge_left $rail_low $edge_right [expr {$rail_low + 0.41}]
rect viali -6.9 [expr {$rail_low + 0.12}] 7.9 [expr {$rail_low + 0.29}]
rect metal1 $edge_left [expr {$rail_low - 0.05}] $edge_right [expr {$rail_low + 0.46}]
foreach x [list $left_vss $right_vss] {
    rect metal1 [expr {$x - 0.2}] [expr {$rail_low - 0.05}] [expr {$x + 0.2}] [expr {$rail_n + 0.41}]
    mcon $x [expr {$rail_n + 0.205}]
}
taps psd psc -7.0 $rail_n 8.0
rect locali $edge_left $rail_n $edge_right [expr {$rail_n + 0.41}]

# VDD columns and top rail
rect nwell -7.2 $middle 8.2 $top
taps nsd nsc -7.0 $rail_p 8.0
rect viali -6.9 [expr {$rail_p + 0.12}] 7.9 [expr {$rail_p + 0.29}]
rect metal1 [expr {$left_vdd - 0.2}] [expr {$rail_p - 0.05}] [expr {$right_vdd + 0.2}] [expr {$rail_p + 0.46}]
rect metal1 [expr {$left_vdd - 0.2}] [expr {$track_ma5 - 0.16}] [expr {$left_vdd + 0.2}] [expr {$rail_p + 0.46}]
rect metal1 [expr {$right_vdd - 0.2}] [expr {$load_bottom + 0.77}] [expr {$right_vdd + 0.2}] [expr {$rail_p + 0.46}]

# Input columns
rect metal1 [expr {$left_inp - 0.115}] [expr {$track_inputs - 0.16}] [expr {$left_inp + 0.115}] [expr {$track_inp + 0.16}]
rect metal1 [expr {$right_inn - 0.115}] [expr {$track_inputs - 0.16}] [expr {$right_inn + 0.115}] [expr {$track_inn + 0.16}]

# Preamplifier tail Ma5, W 0.42 L 15, gate to VDD
strip n -7.82 $tail_row 0.42 {15}
rect locali -7.745 [expr {$rail_low + 0.2}] -7.575 [expr {$tail_row + 0.42}]
set y [expr {$tail_row + 0.82}]
rect poly -6.165 [expr {$tail_row + 0.42}] -5.835 [expr {$y + 0.135}]
rect polycont -6.085 [expr {$y - 0.085}] -5.915 [expr {$y + 0.085}]
rect locali -6.165 [expr {$y - 0.085}] -5.835 [expr {$y + 0.085}]
drop -6.0 $y $track_ma5
track $track_ma5 $left_vdd -6.0
via $left_vdd $track_ma5
drop 7.66 [expr {$tail_row + 0.21}] $track_ma5

# Preamplifier input pair Ma1/Ma2 as a 2x2 cross with dummies on c1:
# bottom row c1 | dummy | c1 | Ma1 | a1n   a1p | Ma2 | c1 | dummy | c1
# top row    c1 | dummy | c1 | Ma2 | a1p   a1n | Ma1 | c1 | dummy | c1
foreach side {-1 1} {
    mirror $side
    foreach row [list $pre_low $pre_high] dir {-1 1} {
        strip n 0.25 $row $pre_w {1 1}
        set edge [expr {$dir < 0 ? $row : $row + $pre_w}]
        set py [expr {$edge + $dir * 0.4}]

        # dummy gate tied to c1 by li
        pad 2.53 1 $edge $dir
        foreach x {1.80 3.19} {
            rect locali [expr {$x - 0.085}] $edge [expr {$x + 0.085}] [expr {$py - $dir * 0.085}]
        }
        rect locali 1.715 [expr {$py - 0.085}] 3.275 [expr {$py + 0.085}]

        # input gate contact on the outer half of the gate
        pad 1.07 1 $edge $dir 0.25
        mcon 1.32 $py
    }

    # c1 between the rows and down to the tail
    mcon 3.19 [expr {$pre_low + $pre_w - 0.25}]
    mcon 3.19 [expr {$pre_high + 0.25}]
    stub 3.19 [expr {$pre_low + $pre_w - 0.25}] [expr {$pre_high + 0.25}]
    drop 3.19 [expr {$pre_low - 0.4}] $track_ma5
}
mirror 1
track $track_ma5 -3.19 7.66

# Inputs to their columns: in the bottom row Ma1 is on the left, in the top
# row on the right. Both top-row stubs run up to the upper track, so that each
# runs as far beside its drain.
foreach x {-1.32 1.32} {
    rect metal1 [expr {$x - 0.115}] $track_inputs [expr {$x + 0.115}] [expr {$pre_low - 0.4}]
    via $x $track_inputs
}
track $track_inputs $left_inp -1.32
track $track_inputs 1.32 $right_inn
via $left_inp $track_inputs
via $right_inn $track_inputs
set py [expr {$pre_high + $pre_w + 0.4}]
stub 1.32 $py $track_inn
via 1.32 $track_inp
track $track_inp $left_inp 1.32
via $left_inp $track_inp
stub -1.32 $py $track_inn
via -1.32 $track_inn
track $track_inn -1.32 $right_inn
via $right_inn $track_inn

# Drains cross between the rows, a1n in li and a1p in metal1
cross [expr {$pre_low + $pre_w}] $pre_high

# drains up to the load and latch track
foreach side {-1 1} {
    mirror $side
    drop 0.41 [expr {$pre_high + $pre_w - 0.25}] $track_a
}
mirror 1

# Loads Ma3 (a1n, right, L 4.04) and Ma4 (a1p, left, L 4), gates to VSS,
# each in its own n-well with its tap
foreach side {1 -1} length {4.04 4} vss [list $right_vss $left_vss] vdd [list $right_vdd $left_vdd] {
    mirror $side
    set bottom $load_bottom
    set gate_low [expr {$bottom + 0.32}]
    set gate_high [expr {$gate_low + $length}]
    set diff_top [expr {$gate_high + 0.32}]
    rect nwell 3.71 [expr {$bottom - 0.18}] 5.4 [expr {$bottom + 4.88}]
    rect pdiff 4.68 $bottom 5.1 $diff_top
    rect poly 4.55 $gate_low 5.23 $gate_high
    foreach y [list [expr {$bottom + 0.16}] [expr {$gate_high + 0.16}]] {
        rect pdiffc 4.76 [expr {$y - 0.085}] 5.02 [expr {$y + 0.085}]
        rect locali 4.68 [expr {$y - 0.085}] 5.1 [expr {$y + 0.085}]
    }

    # source to the tap
    rect nsd 3.89 $bottom 4.3 $diff_top
    rect nsc 4.01 [expr {$bottom + 0.12}] 4.18 [expr {$diff_top - 0.12}]
    rect locali 3.89 $bottom 4.3 $diff_top
    rect locali 3.89 [expr {$bottom + 0.075}] 4.68 [expr {$bottom + 0.245}]
    set y [expr {$bottom + 0.93}]
    drop 4.095 $y $y
    track $y 4.095 [expr {$side * $vdd}]
    via [expr {$side * $vdd}] $y

    # drain to the track
    mcon 4.89 [expr {$gate_high + 0.16}]
    rect metal1 4.775 [expr {$gate_high + 0.16}] 5.005 $track_a
    via 4.89 $track_a

    # gate to VSS
    set y [expr {$bottom + 2.33}]
    rect poly 5.23 [expr {$y - 0.135}] 5.715 [expr {$y + 0.135}]
    rect polycont 5.465 [expr {$y - 0.085}] 5.635 [expr {$y + 0.085}]
    rect locali 5.385 [expr {$y - 0.085}] 5.715 [expr {$y + 0.085}]
    mcon 5.55 $y
    via 5.55 $y
    track $y 5.55 [expr {$side * $vss}]
    via [expr {$side * $vss}] $y
}
mirror 1
track $track_a -4.89 -0.41
track $track_a 0.41 4.89

# Latch input pair M1/M2 as a 2x2 cross with dummies on the tail:
# bottom row tail | dummy | tail | M1 | p   q | M2 | tail | dummy | tail
# top row    tail | dummy | tail | M2 | q   p | M1 | tail | dummy | tail
foreach side {-1 1} {
    mirror $side
    foreach row [list $latch_low $latch_high] dir {-1 1} {
        strip n 0.25 $row $latch_w {0.5 0.5}
        set edge [expr {$dir < 0 ? $row : $row + $latch_w}]
        set py [expr {$edge + $dir * 0.4}]
        pad 1.78 0.5 $edge $dir
        foreach x {1.30 2.19} {
            rect locali [expr {$x - 0.085}] $edge [expr {$x + 0.085}] [expr {$py - $dir * 0.085}]
        }
        rect locali 1.215 [expr {$py - 0.085}] 2.275 [expr {$py + 0.085}]
        pad 0.82 0.5 $edge $dir
        mcon 0.82 $py
    }

    # tail between the rows and up to its track
    mcon 2.19 [expr {$latch_low + $latch_w - 0.25}]
    mcon 2.19 [expr {$latch_high + 0.25}]
    stub 2.19 [expr {$latch_low + $latch_w - 0.25}] $track_tail
    via 2.19 $track_tail
}
mirror 1

# gates of the bottom row from the load track
foreach side {-1 1} {
    mirror $side
    rect metal1 0.705 $track_a 0.935 [expr {$latch_low - 0.4}]
    via 0.82 $track_a
    rect metal1 0.41 [expr {$track_a - 0.16}] 0.82 [expr {$track_a + 0.16}]
    rect metal2 0.41 [expr {$track_a - 0.16}] 0.82 [expr {$track_a + 0.16}]
}
mirror 1

# Gates of the top row from columns beside the cross. Both gate stubs run
# up to the upper track, so that each runs as far beside its own drain.
foreach side {-1 1} level [list $track_a1p $track_a1n] {
    mirror $side
    via 2.9 $track_a
    stub 2.9 $track_a $level
    via 2.9 $level
    set py [expr {$latch_high + $latch_w + 0.4}]
    stub -0.82 $py $track_a1n
    via -0.82 $level
    track $level -0.82 2.9
}
mirror 1

# Drains cross between the rows, p in li and q in metal1
cross [expr {$latch_low + $latch_w}] $latch_high

# p and q up to their track
foreach side {-1 1} {
    mirror $side
    drop 0.41 [expr {$latch_high + $latch_w - 0.25}] $track_pq
}
mirror 1

# Regeneration, reset, output inverters and NOR latch, one half each side:
# NMOS below the gap, PMOS above it, gates contacted in the gap
proc half {level} {
    set n_top $::n_top
    set p_bottom $::p_bottom
    set middle $::middle
    set vss_edge [expr {$::rail_n + 0.41}]
    set vdd_edge $::rail_p

    # M3/M5, gate y, drains x joined across the gap
    strip n 1.13 [expr {$n_top - 1}] 1 {0.5}
    strip p 1.13 $p_bottom 1 {0.5}
    rect poly 1.45 $n_top 1.95 $p_bottom
    pad 1.7 0.5 $n_top 1 -0.15 [expr {$::gap / 2}]
    mcon 1.55 $middle
    rect locali 2.025 [expr {$n_top - 1}] 2.195 [expr {$p_bottom + 1}]
    rect locali 1.205 [expr {$p_bottom + 1}] 1.375 $vdd_edge
    drop 1.29 [expr {$n_top - 0.8}] $level

    # reset of x and p, one STROBE contact for both gates
    strip p 2.555 $p_bottom 0.42 {0.15 0.15}
    foreach g {2.95 3.56} {
        rect poly [expr {$g - 0.075}] [expr {$middle - 0.135}] [expr {$g + 0.075}] $p_bottom
    }
    rect poly 2.875 [expr {$middle - 0.135}] 3.635 [expr {$middle + 0.135}]
    rect polycont 3.17 [expr {$middle - 0.085}] 3.34 [expr {$middle + 0.085}]
    rect locali 3.09 [expr {$middle - 0.085}] 3.42 [expr {$middle + 0.085}]
    mcon 3.255 $middle
    via 3.255 $middle
    rect locali 3.17 [expr {$p_bottom + 0.42}] 3.34 $vdd_edge
    rect locali 2.025 [expr {$p_bottom - 0.35}] 2.8 [expr {$p_bottom - 0.18}]
    rect locali 2.63 [expr {$p_bottom - 0.35}] 2.8 $p_bottom
    mcon 3.795 [expr {$p_bottom + 0.21}]
    stub 3.795 $level [expr {$p_bottom + 0.21}]
    via 3.795 $level

    # inverter of x to xb, gate reached in li below the reset contact
    set a $::inverter
    set g [expr {$a + 0.395}]
    set d [expr {$a + 0.63}]
    strip n $a [expr {$n_top - 0.42}] 0.42 {0.15}
    strip p $a $p_bottom 0.84 {0.15}
    rect poly [expr {$g - 0.075}] $n_top [expr {$g + 0.075}] $p_bottom
    lassign [pad $g 0.15 $n_top 1 -0.24 [expr {$::gap / 2}]] x
    rect locali [expr {$a + 0.075}] $vss_edge [expr {$a + 0.245}] [expr {$n_top - 0.42}]
    rect locali [expr {$a + 0.075}] [expr {$p_bottom + 0.84}] [expr {$a + 0.245}] $vdd_edge
    rect locali [expr {$d - 0.085}] [expr {$n_top - 0.42}] [expr {$d + 0.085}] [expr {$p_bottom + 0.84}]
    rect locali 2.025 [expr {$n_top + 0.2}] [expr {$x + 0.005}] [expr {$n_top + 0.37}]
    rect locali [expr {$x - 0.165}] [expr {$n_top + 0.2}] [expr {$x + 0.005}] $middle

    # NOR of xb and r into s: PMOS in series, NMOS in parallel
    set a $::nor
    set g1 [expr {$a + 0.395}]
    set g2 [expr {$a + 1.005}]
    set out [expr {$a + 0.70}]
    set far [expr {$a + 1.24}]
    strip n $a [expr {$n_top - 0.42}] 0.42 {0.15 0.15}
    strip p $a $p_bottom 0.84 {0.15 0.15} {1}
    foreach g [list $g1 $g2] {
        rect poly [expr {$g - 0.075}] $n_top [expr {$g + 0.075}] $p_bottom
    }
    lassign [pad $g1 0.15 $n_top 1 -0.24 [expr {$::gap / 2}]] x
    lassign [pad $g2 0.15 $n_top 1 0.24 [expr {$::gap / 2}]] x2
    rect locali [expr {$d - 0.085}] [expr {$middle - 0.085}] [expr {$g1 - 0.075}] [expr {$middle + 0.085}]
    foreach x [list [expr {$a + 0.16}] $far] {
        rect locali [expr {$x - 0.085}] $vss_edge [expr {$x + 0.085}] [expr {$n_top - 0.42}]
    }
    rect locali [expr {$a + 0.075}] [expr {$p_bottom + 0.84}] [expr {$a + 0.245}] $vdd_edge
    rect locali [expr {$out - 0.085}] [expr {$n_top - 0.42}] [expr {$out + 0.085}] [expr {$p_bottom - 0.18}]
    rect locali [expr {$out - 0.085}] [expr {$p_bottom - 0.35}] [expr {$far + 0.085}] [expr {$p_bottom - 0.18}]
    rect locali [expr {$far - 0.085}] [expr {$p_bottom - 0.35}] [expr {$far + 0.085}] $p_bottom
    mcon $x2 $middle
}

foreach side {-1 1} {
    mirror $side
    half $track_pq
}
mirror 1

# Strobed tail Mt, W 0.42 L 1, across the axis so that p and q see it alike:
# tail at the top, VSS at the bottom, gate contacted on both sides
set low [expr {$n_top - 1.64}]
rect ndiff -0.21 $low 0.21 $n_top
rect poly -0.34 [expr {$n_top - 1.32}] 0.34 [expr {$n_top - 0.32}]
foreach y [list [expr {$n_top - 0.16}] [expr {$low + 0.16}]] {
    rect ndiffc -0.13 [expr {$y - 0.085}] 0.13 [expr {$y + 0.085}]
    rect locali -0.21 [expr {$y - 0.085}] 0.21 [expr {$y + 0.085}]
}
rect locali -0.085 [expr {$rail_n + 0.41}] 0.085 [expr {$low + 0.16}]
foreach side {-1 1} {
    mirror $side
    set y [expr {$n_top - 0.82}]
    rect poly 0.34 [expr {$n_top - 1.32}] 0.785 [expr {$n_top - 0.32}]
    rect polycont 0.535 [expr {$y - 0.085}] 0.705 [expr {$y + 0.085}]
    rect locali 0.455 [expr {$y - 0.085}] 0.785 [expr {$y + 0.085}]
    rect locali 0.535 $y 0.705 $middle
}
mirror 1
rect locali -0.705 [expr {$middle - 0.085}] 0.705 [expr {$middle + 0.085}]
mcon 0 $middle
via 0 $middle
mcon 0 [expr {$n_top - 0.16}]
stub 0 $track_tail [expr {$n_top - 0.16}]
via 0 $track_tail

# output inverter of s to CMP, right side only
set a $output
set g [expr {$a + 0.395}]
set d [expr {$a + 0.63}]
set far [expr {$nor + 1.24}]
strip n $a [expr {$n_top - 0.42}] 0.42 {0.15}
strip p $a $p_bottom 0.84 {0.15}
rect poly [expr {$g - 0.075}] $n_top [expr {$g + 0.075}] $p_bottom
lassign [pad $g 0.15 $n_top 1 -0.24 [expr {$gap / 2}]] x
rect locali $far [expr {$p_bottom - 0.35}] [expr {$x + 0.085}] [expr {$p_bottom - 0.18}]
rect locali [expr {$x - 0.085}] $middle [expr {$x + 0.085}] [expr {$p_bottom - 0.18}]
rect locali [expr {$a + 0.075}] [expr {$rail_n + 0.41}] [expr {$a + 0.245}] [expr {$n_top - 0.42}]
rect locali [expr {$a + 0.075}] [expr {$p_bottom + 0.84}] [expr {$a + 0.245}] $rail_p
rect locali [expr {$d - 0.085}] [expr {$n_top - 0.42}] [expr {$d + 0.085}] [expr {$p_bottom + 0.84}]
mcon $d $middle
via $d $middle
track $middle $d $edge_right

# STROBE to every reset contact and to Mt, then up the axis in metal3, so
# that x and y see the same STROBE wiring
track $middle -3.415 3.415
rect via2 -0.14 [expr {$middle - 0.14}] 0.14 [expr {$middle + 0.14}]
rect metal2 -0.2 [expr {$middle - 0.2}] 0.2 [expr {$middle + 0.2}]
rect metal3 -0.2 [expr {$middle - 0.2}] 0.2 $top

# x and y across to the other half's gates. Each runs the same length on
# the lower and the upper track and they cross on the axis, x in metal1 and
# y in metal2, so that both see the same STROBE and supply wiring.
set track_low [expr {$p_bottom + 0.25}]
set track_high [expr {$p_bottom + 0.65}]
foreach side {-1 1} {
    mirror $side
    mcon 2.11 $track_low
    via 2.11 $track_low
    track $track_low 0.45 2.11
    via -1.55 $track_high
    stub -1.55 $middle $track_high
}
mirror 1
via 0.45 $track_low
rect metal1 0.35 $track_low 0.55 [expr {$track_high + 0.1}]
rect metal1 -0.9 [expr {$track_high - 0.1}] 0.55 [expr {$track_high + 0.1}]
via -0.9 $track_high
track $track_high -1.55 -0.9
rect metal2 -0.55 $track_low -0.35 [expr {$track_high + 0.1}]
track $track_high -0.55 1.55

# s and r across to the other NOR, on two heights over the NMOS and apart,
# since they switch in opposite directions
set track_s [expr {$n_top + 0.15}]
set track_r [expr {$n_top - 0.8}]
set out [expr {$nor + 0.70}]
set input [expr {$nor + 1.245}]
mcon $out $track_s
via $out $track_s
stub -$input $track_s $middle
via -$input $track_s
track $track_s -$input $out
rect locali [expr {-$out - 0.085}] [expr {$track_r - 0.1}] [expr {-$out + 0.085}] [expr {$n_top - 0.42}]
mcon -$out $track_r
via -$out $track_r
stub $input $track_r $middle
via $input $track_r
track $track_r -$out $input

# tracks between the latch input pair and the regeneration rows
track $track_pq 0.41 3.795
track $track_pq -3.795 -0.41

# VSS shields below and above the latch gate tracks
foreach level [list $shield_low $shield_high] {
    track $level $left_vss $right_vss
    via $left_vss $level
    via $right_vss $level
}
track $track_tail -2.19 2.19

# Labels of the inner nets that benches probe
tag a1n metal1 0.41 9.0
tag a1p metal1 -0.41 9.0
tag c1 metal1 3.19 6.05
tag tail metal1 2.19 12.6
tag p metal1 0.41 14.9
tag q metal1 -0.41 14.9
tag x metal1 2.11 $track_low
tag y metal1 -2.11 $track_low
tag xb locali [expr {$inverter + 0.63}] $middle
tag yb locali [expr {-$inverter - 0.63}] $middle
tag s metal1 $out $track_s
tag r metal1 -$out $track_r

# Ports, in the order of the schematic
tag STROBE metal3 0 [expr {$top - 0.2}] 1
tag INP metal1 $left_inp 5.0 1
tag INN metal1 $right_inn 5.0 1
tag CMP metal2 [expr {$edge_right - 0.2}] $middle 1
tag VDD metal1 0 [expr {$rail_p + 0.2}] 1
tag VSS metal1 0 [expr {$rail_low + 0.2}] 1

save comparator
gds write comparator
lef write comparator
select top cell
puts "comparator: [box values]"
quit -noprompt
