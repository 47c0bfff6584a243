Rodlin clock generator non-overlap with both branches enabled

* supply
vsupply vdd 0 {vdd}

* clock through 50 ohm with 1 ns edges, rising at 10 ns
vclk clk_source 0 pulse(0 {vdd} 10n 1n 1n 49n 100n)
rclk clk_source clk 50

* both branch enables high through 1 kohm
venable enable_source 0 {vdd}
rea enable_source ea 1k
reb enable_source eb 1k

xdut clk ea eb phi1a phi2a phi1b phi2b vdd 0 clockgen

* The enable latches have no DC state of their own: start them as at
* power-up with both branches off. EA and EB load at the first window.
.nodeset v(xdut.enable_a_b)={vdd} v(xdut.enable_b_b)={vdd}

* first inverter of a driver stage, as drivers_a and drivers_b size it, with
* the schematic's wire estimate on its output
.subckt driver_input in vdd vss
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.05 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xmn out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
cwire out vss 1f
.ends driver_input

* five driver inputs on each phase: stages 1, 3, 5, 7, 9 on PHI1, 2 to 10 on PHI2
xa1 phi1a vdd 0 driver_input
xa3 phi1a vdd 0 driver_input
xa5 phi1a vdd 0 driver_input
xa7 phi1a vdd 0 driver_input
xa9 phi1a vdd 0 driver_input
xa2 phi2a vdd 0 driver_input
xa4 phi2a vdd 0 driver_input
xa6 phi2a vdd 0 driver_input
xa8 phi2a vdd 0 driver_input
xa10 phi2a vdd 0 driver_input
xb1 phi1b vdd 0 driver_input
xb3 phi1b vdd 0 driver_input
xb5 phi1b vdd 0 driver_input
xb7 phi1b vdd 0 driver_input
xb9 phi1b vdd 0 driver_input
xb2 phi2b vdd 0 driver_input
xb4 phi2b vdd 0 driver_input
xb6 phi2b vdd 0 driver_input
xb8 phi2b vdd 0 driver_input
xb10 phi2b vdd 0 driver_input

* Phase lines of the drawn core as signoff extracts them (build/extracted/core.spice):
* each line to VSS and VDD, the driver inputs' outputs counted with VSS, and
* the two lines of a branch to each other, since they run side by side.
cline1a phi1a 0 5.78f
cline1a_vdd phi1a vdd 7.17f
cline2a phi2a 0 12.58f
cline2a_vdd phi2a vdd 1.40f
cpair_a phi1a phi2a 14.12f
cline1b phi1b 0 4.80f
cline1b_vdd phi1b vdd 8.10f
cline2b phi2b 0 11.68f
cline2b_vdd phi2b vdd 1.33f
cpair_b phi1b phi2b 14.12f

.csparam half={vdd/2}

.control
set num_threads=1
save v(phi1a) v(phi2a) v(phi1b) v(phi2b)
tran 0.05n 910n

* stop with an error unless the run reached its end
let last = length(time) - 1
let reached = time[last]
if reached lt 909n
  echo error: the transient stopped at $&reached s
  quit 1
end

* Cycles 1 to 8 after the one that loads the enables. In each cycle and
* branch, PHI2 falls and PHI1 rises after CLK rises, PHI1 falls and PHI2
* rises after CLK falls. A missing edge counts as no non-overlap at all.
let missing = 0
let shortest = 1
let shortest_12 = 1
let shortest_21 = 1
let difference = 0
let cycle = 1
while cycle le 8
  let rise_from = cycle * 100n + 5n
  let rise_to = rise_from + 50n
  let fall_from = rise_from + 50n
  let fall_to = fall_from + 50n
  let branch = 0
  while branch lt 2
    if branch eq 0
      set phi1 = phi1a
      set phi2 = phi2a
    else
      set phi1 = phi1b
      set phi2 = phi2b
    end
    let phi2_fall = -1
    let phi1_rise = -1
    let phi1_fall = -1
    let phi2_rise = -1
    meas tran phi2_fall when v($phi2)=$&half fall=1 from=$&rise_from to=$&rise_to
    meas tran phi1_rise when v($phi1)=$&half rise=1 from=$&rise_from to=$&rise_to
    meas tran phi1_fall when v($phi1)=$&half fall=1 from=$&fall_from to=$&fall_to
    meas tran phi2_rise when v($phi2)=$&half rise=1 from=$&fall_from to=$&fall_to

    let gap_21 = phi1_rise - phi2_fall
    if phi2_fall lt 0 or phi1_rise lt 0
      let gap_21 = 0
      let missing = missing + 1
      echo cycle $&cycle: $phi2 falling or $phi1 rising not found after CLK rose
    end
    let gap_12 = phi2_rise - phi1_fall
    if phi1_fall lt 0 or phi2_rise lt 0
      let gap_12 = 0
      let missing = missing + 1
      echo cycle $&cycle: $phi1 falling or $phi2 rising not found after CLK fell
    end

    if gap_12 lt shortest_12
      let shortest_12 = gap_12
    end
    if gap_21 lt shortest_21
      let shortest_21 = gap_21
    end
    if branch eq 0
      let gap_12_a = gap_12
      let gap_21_a = gap_21
    else
      let candidate = abs(gap_12 - gap_12_a)
      if candidate gt difference
        let difference = candidate
      end
      let candidate = abs(gap_21 - gap_21_a)
      if candidate gt difference
        let difference = candidate
      end
    end
    let branch = branch + 1
  end
  let cycle = cycle + 1
end

let shortest = shortest_12
if shortest_21 lt shortest
  let shortest = shortest_21
end
if missing gt 0
  echo $&missing phase pairs had an edge missing, each counted as no non-overlap
end

let nonoverlap_ns = shortest * 1e9
let phi1_to_phi2_ns = shortest_12 * 1e9
let phi2_to_phi1_ns = shortest_21 * 1e9
let branch_difference_ps = difference * 1e12
echo nonoverlap_ns = $&nonoverlap_ns
echo phi1_to_phi2_ns = $&phi1_to_phi2_ns
echo phi2_to_phi1_ns = $&phi2_to_phi1_ns
echo branch_difference_ps = $&branch_difference_ps
echo missing_edges = $&missing
.endc
.end
