trim range of the divider and comparator at codes 0 and 31

* Supplies and reference
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref ref_source 0 1.2
Rref ref_source vref 1k

* Strobe as the gate drives it, rising 2 ns after each clock edge
Vstrobe strobe_source 0 PULSE(0 {vdd} 2n 1n 1n 47n 100n)
Rstrobe strobe_source strobe 200

* Code inputs from the rails through the driver's resistance
Rhigh vdd code_high 1k
Rlow vss code_low 1k

* Tester forcing each output pad through 1 kohm, levels set by the search
Vforce0 force0 0 DC 4.62
Rforce0 force0 vout0 1k
Cpad0 vout0 0 2p
Vforce31 force31 0 DC 5.83
Rforce31 force31 vout31 1k
Cpad31 vout31 0 2p

* Code 0 and code 31, each with its own comparator
Xdivider0 vout0 tap0 code_low code_low code_low code_low code_low vdd vss divider
Xcomparator0 strobe tap0 vref cmp0 vdd vss comparator
Cgate0 cmp0 0 5f
Xdivider31 vout31 tap31 code_high code_high code_high code_high code_high vdd vss divider
Xcomparator31 strobe tap31 vref cmp31 vdd vss comparator
Cgate31 cmp31 0 5f

* The run starts from zero (uic), so the rails, code lines and select lines
* start at their levels. Otherwise their step at t=0 kicks the string through
* the tree's junctions, and at high resistance and capacitance that kick
* outlasts the first trials (code 31 read 1.1 % low).
.ic v(vdd)={vdd} v(code_high)={vdd} v(code_low)=0
.ic v(xdivider0.sel0)=0 v(xdivider0.sel0_n)={vdd} v(xdivider0.sel1)=0 v(xdivider0.sel1_n)={vdd} v(xdivider0.sel2)=0 v(xdivider0.sel2_n)={vdd} v(xdivider0.sel3)=0 v(xdivider0.sel3_n)={vdd} v(xdivider0.sel4)=0 v(xdivider0.sel4_n)={vdd}
.ic v(xdivider31.sel0)={vdd} v(xdivider31.sel0_n)=0 v(xdivider31.sel1)={vdd} v(xdivider31.sel1_n)=0 v(xdivider31.sel2)={vdd} v(xdivider31.sel2_n)=0 v(xdivider31.sel3)={vdd} v(xdivider31.sel3_n)=0 v(xdivider31.sel4)={vdd} v(xdivider31.sel4_n)=0

.control
set num_threads=1
save v(vdd) v(vout0) v(vout31) v(tap0) v(tap31) v(cmp0) v(cmp31)
save v(xdivider0.sel0) v(xdivider0.sel0_n) v(xdivider31.sel0) v(xdivider31.sel0_n)

* The whole search is one transient from zero (uic), because an operating
* point of the res_xhigh_po string can land on a false solution of hundreds
* of volts. Each trial sets the pad levels while the run is stopped, holds
* them for three cycles and reads the comparator just before a strobe.
let low0 = -16
let high0 = -6
let low31 = 6
let high31 = 16
let failed = 0
let trial = 0
let test0 = low0
let test31 = low31
let t_read = 2u - 10n
stop when time > $&t_read
tran 5n 7u uic

* Check that the start levels reached the select lines, because ngspice only
* warns about an .ic on a node that does not exist
let start_levels = 0
let start_levels = v(xdivider0.sel0_n)[0] - v(xdivider0.sel0)[0] + v(xdivider31.sel0)[0] - v(xdivider31.sel0_n)[0]
if start_levels < 1.9 * v(vdd)[0]
  echo error: the select lines did not start at their levels
  let failed = 1
end

repeat 9
  let last = length(time) - 1
  let supply = v(vdd)[last]
  let decision0 = v(cmp0)[last] / supply
  let decision31 = v(cmp31)[last] / supply
  let force0 = v(vout0)[last]
  let force31 = v(vout31)[last]
  let ratio0 = v(tap0)[last] / force0
  let ratio31 = v(tap31)[last] / force31
  let now = time[last]
  echo trial $&trial at $&now s: code 0 at $&force0 V gives $&decision0, code 31 at $&force31 V gives $&decision31

  * Reject an unfinished run, a string off its ratio or an unresolved decision
  if now < t_read | ratio0 < 0.18 | ratio0 > 0.26 | ratio31 < 0.18 | ratio31 > 0.26
    echo error: trial $&trial did not reach its read time on a divider ratio
    let failed = 1
  end
  if (decision0 > 0.2 & decision0 < 0.8) | (decision31 > 0.2 & decision31 < 0.8)
    echo error: trial $&trial left a decision unresolved
    let failed = 1
  end

  * Keep the bracket
  if trial = 0 & (decision0 > 0.5 | decision31 > 0.5)
    echo error: a threshold lies below the searched range
    let failed = 1
  end
  if trial = 1 & (decision0 < 0.5 | decision31 < 0.5)
    echo error: a threshold lies above the searched range
    let failed = 1
  end
  if decision0 > 0.5
    let high0 = test0
  else
    let low0 = test0
  end
  if decision31 > 0.5
    let high31 = test31
  else
    let low31 = test31
  end

  * Set the next trial's levels
  let trial = trial + 1
  if trial = 1
    let test0 = -6
    let test31 = 16
  else
    let test0 = (low0 + high0) / 2
    let test31 = (low31 + high31) / 2
  end
  let level0 = 5.5 * (1 + test0 / 100)
  let level31 = 5.5 * (1 + test31 / 100)
  if trial < 9
    alter vforce0 dc = $&level0
    alter vforce31 dc = $&level31
    let t_read = t_read + 300n
    delete all
    stop when time > $&t_read
    resume
  end
end

* Report the midpoint of each final bracket
if failed = 0
  let code0_pct = (low0 + high0) / 2
  let code31_pct = (low31 + high31) / 2
  echo code0_pct = $&code0_pct
  echo code31_pct = $&code31_pct
else
  quit 1
end
.endc
.end
