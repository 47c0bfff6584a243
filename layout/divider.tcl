# Rodlin divider layout

# Sizes come from the schematic: resistor lengths and MIM sides by instance name
set sheet [file join [file dirname [file normalize [info script]]] .. cells divider.sch]
set file [open $sheet]
foreach line [split [read $file] "\n"] {
    if {[regexp {name=(R\d+) W=([\d.]+) L=([\d.]+)} $line -> name width length]} {
        set resistor($name) $length
        set stripe $width
    } elseif {[regexp {name=(C\w+) W=([\d.]+) L=([\d.]+)} $line -> name width length]} {
        if {$width != $length} {error "$sheet: $name is not square"}
        set mim($name) $width
    }
}
close $file
if {[array size resistor] != 36 || [array size mim] != 8} {
    error "$sheet: [array size resistor] resistors and [array size mim] MIMs, not 36 and 8"
}
foreach name {R1 R2 R3 R4} {
    if {$resistor($name) != $resistor(R1)} {error "$sheet: the upper segments differ"}
}
for {set k 5} {$k <= 35} {incr k} {
    if {$resistor(R$k) != $resistor(R5)} {error "$sheet: the trim units differ"}
}

# Magic's rules report a res_xhigh_po body 0.16 um longer than drawn
proc body {length} {
    expr {round(($length - 0.16) * 200) / 200.0}
}
set upper [body $resistor(R1)]
set unit [body $resistor(R5)]
set lower [body $resistor(R36)]
set head 2.16
set half [expr {$stripe / 2}]

# trim block: column k at x = k, the dummies in columns 0 and 32
set codes 32

# tree rows, level 1 at the top; row-local heights
set row_pitch 5.5
set row5 4.5
proc row_origin {level} {
    expr {$::row5 + (5 - $level) * $::row_pitch}
}

proc um {value} {
    format %.3fum $value
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc tag {name layer x y {port 0}} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    if {$port} {port make}
}

# square of half size h around (x, y)
proc square {layer x y h} {
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# via from metal1 to metal2 with its pads
proc via1_at {x y} {
    square metal1 $x $y 0.16
    square via1 $x $y 0.13
    square metal2 $x $y 0.16
}

# via from metal2 to metal3 with its pads
proc via2_at {x y} {
    square metal2 $x $y 0.2
    square via2 $x $y 0.14
    square metal3 $x $y 0.25
}

# via from metal3 to metal4 with its pads
proc via3_at {x y} {
    square metal3 $x $y 0.25
    square via3 $x $y 0.16
    square metal4 $x $y 0.25
}

# vertical and horizontal wires of a given width
proc vwire {layer x y1 y2 {w 0.32}} {
    set h [expr {$w / 2}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

proc hwire {layer y x1 x2 {w 0.32}} {
    set h [expr {$w / 2}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

# horizontal tap strip from x1 to x2 with its bottom at y
proc tap_strip {diff contact x1 y x2} {
    rect $diff $x1 $y $x2 [expr {$y + 0.41}]
    rect $contact [expr {$x1 + 0.12}] [expr {$y + 0.12}] [expr {$x2 - 0.12}] [expr {$y + 0.29}]
    rect locali [expr {$x1 + 0.04}] [expr {$y + 0.06}] [expr {$x2 - 0.04}] [expr {$y + 0.35}]
    rect viali [expr {$x1 + 0.12}] [expr {$y + 0.12}] [expr {$x2 - 0.12}] [expr {$y + 0.29}]
    rect metal1 [expr {$x1 + 0.06}] [expr {$y + 0.06}] [expr {$x2 - 0.06}] [expr {$y + 0.35}]
}

# contact head of a resistor stripe, vertical or horizontal, with its metal1 pad
proc head_v {x y1 y2} {
    set h $::half
    rect xpc [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
    rect viali [expr {$x - 0.095}] [expr {$y1 + 0.085}] [expr {$x + 0.095}] [expr {$y2 - 0.085}]
    rect metal1 [expr {$x - 0.16}] [expr {$y1 + 0.025}] [expr {$x + 0.16}] [expr {$y2 - 0.025}]
}

proc head_h {x1 x2 y} {
    set h $::half
    rect xpc $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
    rect viali [expr {$x1 + 0.085}] [expr {$y - 0.095}] [expr {$x2 - 0.085}] [expr {$y + 0.095}]
    rect metal1 [expr {$x1 + 0.025}] [expr {$y - 0.16}] [expr {$x2 - 0.025}] [expr {$y + 0.16}]
}

# horizontal stripe: body from x1 to x2 with a head at each end
proc long_stripe {x1 x2 y} {
    rect xpolyres $x1 [expr {$y - $::half}] $x2 [expr {$y + $::half}]
    head_h [expr {$x1 - $::head}] $x1 $y
    head_h $x2 [expr {$x2 + $::head}] $y
}

# Row-local y of the tree and buffer rows. Both gates of a row's transmission
# gates run in poly to a contact under their select line, so the n and p
# sides each carry a sel and a sel_n line.
set y_line_bn 0.74
set y_line_an 1.11
set y_ndiff 1.47
set y_pdiff 2.6
set y_line_ap 3.66
set y_line_bp 4.06
set y_ntap 4.45
set y_nwell 2.3
set y_in 2.95
set y_out 1.68

# poly gate contact with its pad centred on (x, y), and an mcon to the line over it
proc gate_contact {x y} {
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Pair of transmission gates centred on c, row origin y: inputs a and b at
# c -/+ 0.5, output at c. The n side has gate a (sel_n) then gate b (sel),
# the p side gate a (sel) then gate b (sel_n).
proc tg_pair {c y} {
    set n0 [expr {$y + $::y_ndiff}]
    set n1 [expr {$n0 + 0.42}]
    set p0 [expr {$y + $::y_pdiff}]
    set p1 [expr {$p0 + 0.7}]
    rect ndiff [expr {$c - 0.645}] $n0 [expr {$c + 0.645}] $n1
    rect pdiff [expr {$c - 0.645}] $p0 [expr {$c + 0.645}] $p1

    # gates and their contacts under the lines
    set a [expr {$c - 0.25}]
    set b [expr {$c + 0.25}]
    set an [expr {$y + $::y_line_an}]
    set bn [expr {$y + $::y_line_bn}]
    set ap [expr {$y + $::y_line_ap}]
    set bp [expr {$y + $::y_line_bp}]
    rect poly [expr {$a - 0.075}] $an [expr {$a + 0.075}] [expr {$n1 + 0.13}]
    rect poly [expr {$b - 0.075}] $bn [expr {$b + 0.075}] [expr {$n1 + 0.13}]
    rect poly [expr {$a - 0.075}] [expr {$p0 - 0.13}] [expr {$a + 0.075}] $ap
    rect poly [expr {$b - 0.075}] [expr {$p0 - 0.13}] [expr {$b + 0.075}] $bp
    gate_contact $a $an
    gate_contact $b $bn
    gate_contact $a $ap
    gate_contact $b $bp

    # source and drain contacts joined across the gap in li
    foreach x [list [expr {$c - 0.5}] $c [expr {$c + 0.5}]] {
        rect ndiffc [expr {$x - 0.085}] [expr {$n0 + 0.06}] [expr {$x + 0.085}] [expr {$n1 - 0.06}]
        rect pdiffc [expr {$x - 0.085}] [expr {$p0 + 0.06}] [expr {$x + 0.085}] [expr {$p1 - 0.06}]
        rect locali [expr {$x - 0.085}] [expr {$n0 - 0.02}] [expr {$x + 0.085}] [expr {$p1 + 0.02}]
    }

    # inputs reach metal2 over the p side, the output over the n side
    foreach x [list [expr {$c - 0.5}] [expr {$c + 0.5}]] {
        square viali $x [expr {$y + $::y_in}] 0.085
        via1_at $x [expr {$y + $::y_in}]
    }
    square viali $c [expr {$y + $::y_out}] 0.085
    via1_at $c [expr {$y + $::y_out}]
}

# inverter with its gate at g, source to the rails on the left, drain in li
# from y_low to y_high on the right; returns the drain column's x
proc inverter {g y y_low y_high} {
    set n0 [expr {$y + $::y_ndiff}]
    set n1 [expr {$n0 + 0.42}]
    set p0 [expr {$y + $::y_pdiff}]
    set p1 [expr {$p0 + 0.84}]
    rect ndiff [expr {$g - 0.29}] $n0 [expr {$g + 0.44}] $n1
    rect pdiff [expr {$g - 0.29}] $p0 [expr {$g + 0.44}] $p1
    rect poly $g [expr {$n0 - 0.13}] [expr {$g + 0.15}] [expr {$p1 + 0.13}]
    rect ndiffc [expr {$g - 0.23}] [expr {$n0 + 0.06}] [expr {$g - 0.06}] [expr {$n1 - 0.06}]
    rect ndiffc [expr {$g + 0.21}] [expr {$n0 + 0.06}] [expr {$g + 0.38}] [expr {$n1 - 0.06}]
    rect pdiffc [expr {$g - 0.23}] [expr {$p0 + 0.06}] [expr {$g - 0.06}] [expr {$p1 - 0.06}]
    rect pdiffc [expr {$g + 0.21}] [expr {$p0 + 0.06}] [expr {$g + 0.38}] [expr {$p1 - 0.06}]

    # gate contact in the gap
    set middle [expr {($n1 + $p0) / 2}]
    rect poly [expr {$g - 0.33}] [expr {$middle - 0.165}] [expr {$g + 0.15}] [expr {$middle + 0.165}]
    rect polycont [expr {$g - 0.25}] [expr {$middle - 0.085}] [expr {$g - 0.08}] [expr {$middle + 0.085}]
    rect locali [expr {$g - 0.33}] [expr {$middle - 0.085}] $g [expr {$middle + 0.085}]

    # sources to the tap rails, drain column
    rect locali [expr {$g - 0.23}] $y [expr {$g - 0.06}] [expr {$n1 + 0.02}]
    rect locali [expr {$g - 0.23}] [expr {$p0 - 0.02}] [expr {$g - 0.06}] [expr {$y + $::y_ntap + 0.41}]
    rect locali [expr {$g + 0.21}] [expr {$y + $y_low}] [expr {$g + 0.38}] [expr {$y + $y_high}]
    return [expr {$g + 0.295}]
}

# MIM with its capm from (x, top - side) to (x + side, top): bottom plate in
# metal3 with a tab on one side, top plate contacted in metal4 along one edge.
# Magic counts metal4 over the capm as coupling to metal3 (84 aF/um2, 4 % of
# the MIM), which the capm shields, so metal4 covers only the contacts.
proc mim_cap {x top side {tab_side left} {strip_side right} {tab 2.1} {strip 1.0}} {
    set y [expr {$top - $side}]
    set x2 [expr {$x + $side}]
    rect metal3 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x2 + 0.14}] [expr {$top + 0.14}]
    if {$tab_side eq "left"} {
        rect metal3 [expr {$x - $tab}] [expr {$top - 1.0}] $x [expr {$top + 0.14}]
    } elseif {$tab_side eq "right"} {
        rect metal3 $x2 [expr {$top - 1.0}] [expr {$x2 + $tab}] [expr {$top + 0.14}]
    }
    rect mimcap $x $y $x2 $top
    if {$strip_side eq "left"} {
        set edge [expr {min($x + $strip, $x2 - 0.2)}]
        rect mimcc [expr {$x + 0.2}] [expr {$y + 0.2}] $edge [expr {$top - 0.2}]
        rect metal4 [expr {$x - 0.14}] $y [expr {$edge + 0.2}] $top
    } else {
        set edge [expr {max($x2 - $strip, $x + 0.2)}]
        rect mimcc $edge [expr {$y + 0.2}] [expr {$x2 - 0.2}] [expr {$top - 0.2}]
        rect metal4 [expr {$edge - 0.2}] $y [expr {$x2 + 0.14}] $top
    }
}

load divider

# trim block: 31 units in columns 1 to 31, every tap at the bottom of its unit
set y_head [expr {[row_origin 1] + $y_ntap + 0.41 + 0.18 + 1.5}]
set y_body [expr {$y_head + $head}]
set y_top [expr {$y_body + $unit}]
set y_end [expr {$y_top + $head}]
foreach k [list 0 $codes] {
    rect xpolyres [expr {$k - $half}] $y_head [expr {$k + $half}] $y_end
}
for {set k 1} {$k < $codes} {incr k} {
    rect xpolyres [expr {$k - $half}] $y_body [expr {$k + $half}] $y_top
    head_v $k $y_head $y_body
    head_v $k $y_top $y_end
}

# Each tap rises in metal1 between the columns from the bottom of its unit
# to the top of the next, so that every unit sees the same wiring
set riser_low [expr {$y_head + 1.6}]
set riser_high [expr {$y_top + 0.5}]
for {set k 1} {$k < $codes} {incr k} {
    set x [expr {$k + 0.5}]
    rect metal1 [expr {$k + 0.1}] $riser_low [expr {$x + 0.1}] [expr {$riser_low + 0.3}]
    rect metal1 [expr {$x - 0.1}] $riser_low [expr {$x + 0.1}] [expr {$riser_high + 0.3}]
    if {$k < $codes - 1} {
        rect metal1 [expr {$x - 0.1}] $riser_high [expr {$k + 0.9}] [expr {$riser_high + 0.3}]
    }
    tag t$k metal1 $x [expr {$riser_low + 0.15}]
}

# t0 from the top of unit 1 down the left side
set t0_low [expr {$y_head - 0.75}]
rect metal1 0.4 $riser_high 0.9 [expr {$riser_high + 0.3}]
rect metal1 0.4 $t0_low 0.6 [expr {$riser_high + 0.3}]
rect metal1 -0.16 $t0_low 0.6 [expr {$t0_low + 0.3}]
tag t0 metal1 0.5 [expr {$y_body + 1.0}]

# the taps, the top and the bottom reach the channel above in metal2
set y_rise [expr {$y_end + 0.35}]
foreach x {0.5 16.5 31.5} {
    rect metal1 [expr {$x - 0.1}] $riser_high [expr {$x + 0.1}] [expr {$y_rise + 0.16}]
    via1_at $x $y_rise
}

# selection tree: level L pair k is centred on 2^L k + 2^(L-1) - 0.5
proc centre {level k} {
    expr {pow(2, $level) * $k + pow(2, $level - 1) - 0.5}
}

set left_edge -3.1
set right_rail 40.4
set vss_x 39.4
set vdd_x 40.1
set buffer_1 -2.4
set buffer_2 -1.2

for {set level 1} {$level <= 5} {incr level} {
    set y [row_origin $level]
    set bit [expr {$level - 1}]

    # rails and well
    tap_strip psd psc $left_edge $y [expr {$vss_x + 0.3}]
    tap_strip nsd nsc $left_edge [expr {$y + $y_ntap}] $right_rail
    rect nwell [expr {$left_edge - 0.18}] [expr {$y + $y_nwell}] [expr {$right_rail + 0.18}] [expr {$y + $y_ntap + 0.59}]
    via1_at $vss_x [expr {$y + 0.205}]
    via1_at $vdd_x [expr {$y + $y_ntap + 0.205}]

    # code buffer: CODE to sel_n, sel_n to sel
    set out_n [inverter $buffer_1 $y [expr {$y_line_an - 0.165}] [expr {$y_line_bp + 0.165}]]
    set out_p [inverter $buffer_2 $y [expr {$y_line_bn - 0.165}] [expr {$y_line_ap + 0.165}]]
    set middle [expr {$y + ($y_ndiff + 0.42 + $y_pdiff) / 2}]
    rect locali [expr {$buffer_1 + 0.21}] [expr {$middle - 0.085}] $buffer_2 [expr {$middle + 0.085}]
    rect viali [expr {$buffer_1 - 0.25}] [expr {$middle - 0.085}] [expr {$buffer_1 - 0.08}] [expr {$middle + 0.085}]
    rect metal1 [expr {$buffer_1 - 0.6}] [expr {$middle - 0.145}] [expr {$buffer_1 - 0.02}] [expr {$middle + 0.145}]
    tag CODE$bit metal1 [expr {$buffer_1 - 0.45}] $middle 1

    # select lines, each with an mcon on the buffer output that drives it
    set last [expr {[centre $level [expr {int(pow(2, 5 - $level)) - 1}]] + 0.6}]
    foreach {line out} [list an $out_n bp $out_n bn $out_p ap $out_p] {
        set yy [expr {$y + [set y_line_$line]}]
        rect metal1 [expr {$out - 0.145}] [expr {$yy - 0.115}] $last [expr {$yy + 0.115}]
        square viali $out $yy 0.085
    }
    tag sel${bit}_n metal1 [expr {$buffer_2 + 0.8}] [expr {$y + $y_line_an}]
    tag sel$bit metal1 [expr {$buffer_2 + 0.8}] [expr {$y + $y_line_bn}]

    # transmission gate pairs
    for {set k 0} {$k < pow(2, 5 - $level)} {incr k} {
        tg_pair [centre $level $k] $y
    }
}

# taps down to the first level
set y_in1 [expr {[row_origin 1] + $y_in}]
for {set k 1} {$k < $codes} {incr k} {
    set yv [expr {$y_head + 0.2}]
    square via1 $k $yv 0.13
    vwire metal2 $k $y_in1 $yv
}
vwire metal2 0 $y_in1 [expr {$t0_low + 0.15}]
square via1 0 [expr {$t0_low + 0.15}] 0.13

# outputs of each level down to the inputs of the next, jogging in metal2 between rows
for {set level 1} {$level < 5} {incr level} {
    set y_from [expr {[row_origin $level] + $y_out}]
    set y_jog [expr {[row_origin $level] - 0.23}]
    set y_to [expr {[row_origin [expr {$level + 1}]] + $y_in}]
    for {set k 0} {$k < pow(2, 5 - $level)} {incr k} {
        set x [centre $level $k]
        set parent [expr {$k / 2}]
        set side [expr {$k % 2 ? 0.5 : -0.5}]
        set x_in [expr {[centre [expr {$level + 1}] $parent] + $side}]
        vwire metal2 $x $y_from $y_jog
        hwire metal2 $y_jog $x $x_in
        vwire metal2 $x_in $y_jog $y_to
        tag s${level}_$k metal2 $x [expr {$y_jog + 0.5}]
    }
}

# TAP and C4 below the tree
set tap_x [centre 5 0]
set tap_y 2.3
vwire metal2 $tap_x [expr {$row5 + $y_out}] $tap_y
via2_at $tap_x $tap_y
tag TAP metal2 $tap_x 3.5 1
set c4_x [expr {$tap_x + 1.6}]
set c4_top 2.9
rect metal3 [expr {$tap_x - 0.25}] [expr {$tap_y - 0.25}] [expr {$c4_x - 0.14}] [expr {$tap_y + 0.25}]
mim_cap $c4_x $c4_top $mim(C4) none left 0 $mim(C4)

# long stripes from the top: dummy, R36, R1 to R4, dummy, with the right ends aligned
set x_right 33.5
set right_body [expr {$x_right - $head}]
set left_upper [expr {$right_body - $upper}]
set left_lower [expr {$right_body - $lower}]
set x_left [expr {$left_upper - $head}]
set far_left [expr {$left_lower - $head}]
set pitch [expr {$stripe + 0.48}]
set y_strip [expr {$y_end + 8.0}]
set y_dummy [expr {$y_strip + 0.41 + 0.48 + $half}]
foreach index {0 1 2 3 4 5 6} name {dummy R4 R3 R2 R1 R36 dummy} {
    set y_stripe($name) [expr {$y_dummy + $index * $pitch}]
}
foreach name {R1 R2 R3 R4} {
    long_stripe $left_upper $right_body $y_stripe($name)
}
long_stripe $left_lower $right_body $y_stripe(R36)
set y_dummy_top [expr {$y_dummy + 6 * $pitch}]
foreach yy [list $y_dummy $y_dummy_top] {
    rect xpolyres $far_left [expr {$yy - $half}] $x_right [expr {$yy + $half}]
}

# substrate ties above and below, joined at the left end
set strip_left [expr {$far_left - 1.2}]
set strip_right [expr {$vss_x + 0.3}]
set y_strip_top [expr {$y_dummy_top + $half + 0.48}]
tap_strip psd psc $strip_left $y_strip $strip_right
tap_strip psd psc $strip_left $y_strip_top [expr {$x_right + 0.5}]
rect metal1 [expr {$strip_left + 0.06}] [expr {$y_strip + 0.06}] [expr {$strip_left + 0.5}] [expr {$y_strip_top + 0.35}]

# R36 to VSS at its left end
rect metal1 [expr {$far_left + 0.5}] $y_stripe(R36) [expr {$far_left + 0.9}] [expr {$y_strip_top + 0.2}]

# serpentine joins: u1 and u3 on the left, u2 on the right
set join_l [expr {$x_left + 0.6}]
set join_r [expr {$x_right - 1.0}]
rect metal1 $join_l $y_stripe(R2) [expr {$join_l + 0.4}] $y_stripe(R1)
rect metal1 $join_l $y_stripe(R4) [expr {$join_l + 0.4}] $y_stripe(R3)
rect metal1 $join_r $y_stripe(R3) [expr {$join_r + 0.4}] $y_stripe(R2)
tag u1 metal1 [expr {$join_l + 0.2}] [expr {($y_stripe(R1) + $y_stripe(R2)) / 2}]
tag u3 metal1 [expr {$join_l + 0.2}] [expr {($y_stripe(R3) + $y_stripe(R4)) / 2}]
tag u2 metal1 [expr {$join_r + 0.2}] [expr {($y_stripe(R2) + $y_stripe(R3)) / 2}]

# Channel under the stripes: five lines of metal3 tracks, counted from the
# top. Nodes from the left end (u1, u3) share a line with nodes from the right
# where their tracks do not overlap, and two nodes that no MIM joins never run
# side by side on neighbouring lines, since that coupling bypasses the MIMs.
array set track_line {u1 0 u2 0 t31 2 t16 3 u3 4 t0 4}
foreach name [array names track_line] {
    set track($name) [expr {$y_strip - 0.7 - 1.5 * $track_line($name)}]
}
set y_track0 [expr {$y_strip - 0.7 - 1.5 * 4}]

# MIM row: capm tops 1.34 um or more below a VSS shield under the tracks,
# which keeps the lowest tracks from coupling to the bottom plates
set y_shield [expr {$y_track0 - 0.8}]
set mim_top [expr {$y_shield - 0.15 - 1.9}]
set gap 3.6
set chain {C1a C1b C1c C1d C2a C2b C3}
set x [expr {-7.5}]
foreach name [lreverse $chain] {
    set x [expr {$x - $mim($name)}]
    set mim_x($name) $x
    set x [expr {$x - $gap}]
}
foreach name $chain {
    if {$name eq "C3"} {
        mim_cap $mim_x($name) $mim_top $mim($name) right left
    } else {
        mim_cap $mim_x($name) $mim_top $mim($name)
    }
}

# Each MIM's top plate joins the bottom plate of the next at its tab in
# metal4, where the node's track lands; C2b and C3 share their top plate, t31
set y_strap [expr {$mim_top - 0.5}]
set y_drop [expr {$mim_top - 0.3}]
foreach name [lrange $chain 0 end-1] next [lrange $chain 1 end] node {u1 u2 u3 t0 t16 t31} {
    set edge [expr {$mim_x($name) + $mim($name)}]
    if {$next eq "C3"} {
        set x [expr {$mim_x($next) - 1.8}]
        set landing $y_strap
        via3_at $x $y_strap
        hwire metal4 $y_strap $edge $mim_x($next) 0.5
    } else {
        set x [expr {$mim_x($next) - 0.6}]
        set landing $y_drop
        via3_at [expr {$mim_x($next) - 1.4}] $y_strap
        hwire metal4 $y_strap $edge [expr {$mim_x($next) - 1.4}] 0.5
    }
    via2_at $x $landing
    vwire metal2 $x $landing $track($node) 0.4
    via2_at $x $track($node)
    set reach($node) $x
}

# VOUT reaches the bottom plate of C1a at its tab
set vout_x [expr {$mim_x(C1a) - 1.0}]
via2_at $vout_x $y_drop

# C3 and the shield to VSS at the substrate tie above the channel
set tab(C3) [expr {$mim_x(C3) + $mim(C3) + 0.6}]
via2_at $tab(C3) $y_drop
vwire metal2 $tab(C3) $y_drop [expr {$y_strip + 0.205}] 0.4
via1_at $tab(C3) [expr {$y_strip + 0.205}]
hwire metal3 $y_shield [expr {$mim_x(C1a) - 2.1}] $tab(C3) 0.3
via2_at $tab(C3) $y_shield

# columns beside the stripes' ends: the right ones drop to their tracks
set column(t0) [expr {$x_right + 0.6}]
set column(u2) [expr {$x_right + 1.8}]
set column(VOUT) [expr {$x_right + 3.0}]
set column(t31) [expr {$x_right + 4.2}]
set column(u3) [expr {$x_left - 0.6}]
set column(u1) [expr {$x_left - 1.8}]
hwire metal1 $y_stripe(R1) [expr {$x_right - 0.5}] $column(VOUT)
via1_at $column(VOUT) $y_stripe(R1)
foreach {node stripe_name end} {t0 R4 right u2 R3 right t31 R36 right u3 R4 left u1 R2 left} {
    set yy $y_stripe($stripe_name)
    set x_end [expr {$end eq "right" ? $x_right - 0.5 : $x_left + 0.5}]
    hwire metal1 $yy $x_end $column($node)
    via1_at $column($node) $yy
    vwire metal2 $column($node) $yy $track($node)
    via2_at $column($node) $track($node)
    hwire metal3 $track($node) $column($node) $reach($node) 0.5
}

# trim block's t0, t16 and t31 up to their tracks
foreach node {t0 t16 t31} x {0.5 16.5 31.5} {
    vwire metal2 $x $y_rise $track($node)
    via2_at $x $track($node)
}
hwire metal3 $track(t16) 16.5 $reach(t16) 0.5

# VOUT down the right side to C4's top plate, then along the bottom edge and
# up to C1a, clear of the string's tracks
set y_c4 [expr {$c4_top - $mim(C4) / 2}]
set y_vout 0.6
vwire metal2 $column(VOUT) $y_stripe(R1) $y_vout
via2_at $column(VOUT) $y_c4
via3_at $column(VOUT) $y_c4
hwire metal4 $y_c4 $column(VOUT) [expr {$c4_x + 0.25}] 0.5
hwire metal2 $y_vout $column(VOUT) $vout_x
vwire metal2 $vout_x $y_vout $y_drop
tag VOUT metal2 $column(VOUT) [expr {$y_strip - 0.25}] 1

# supply columns
vwire metal2 $vss_x [expr {$row5 + 0.205}] [expr {$y_strip + 0.205}]
via1_at $vss_x [expr {$y_strip + 0.205}]
vwire metal2 $vdd_x [expr {$row5 + $y_ntap + 0.205}] [expr {[row_origin 1] + $y_ntap + 0.205}]
tag VSS metal2 $vss_x [expr {$row5 + 2.0}] 1
tag VDD metal2 $vdd_x [expr {$row5 + $y_ntap + 1.0}] 1

save divider
gds write divider
lef write divider
select top cell
lassign [box values] x1 y1 x2 y2
set scale [expr {[cif scale out] * 1.0}]
set width [expr {($x2 - $x1) * $scale}]
set height [expr {($y2 - $y1) * $scale}]
puts [format "divider: %.2f um x %.2f um, %.0f um2" $width $height [expr {$width * $height}]]
quit -noprompt
