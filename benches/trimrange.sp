trim range of the divider and comparator at codes 0 and 31

* Supplies and reference
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref ref_source 0 1.2
Rref ref_source vref 1k

* Strobe from the gate, rising at 20 ns and 120 ns
Vstrobe strobe_source 0 PULSE(0 {vdd} 20n 1n 1n 30n 100n)
Rstrobe strobe_source strobe 100

* Code inputs from the rails through the driver's resistance
Rhigh vdd code_high 1k
Rlow vss code_low 1k

* Tester forcing each output pad through 1 kohm, levels set by the search
Vforce0 force0 0 DC 5.5
Rforce0 force0 vout0 1k
Cpad0 vout0 0 2p
Vforce31 force31 0 DC 5.5
Rforce31 force31 vout31 1k
Cpad31 vout31 0 2p

* Code 0 and code 31, each with its own comparator
Xdivider0 vout0 tap0 code_low code_low code_low code_low code_low vdd vss divider
Xcomparator0 strobe tap0 vref cmp0 vdd vss comparator
Cgate0 cmp0 0 5f
Xdivider31 vout31 tap31 code_high code_high code_high code_high code_high vdd vss divider
Xcomparator31 strobe tap31 vref cmp31 vdd vss comparator
Cgate31 cmp31 0 5f

* Start each operating point near the string's own levels, because the
* res_xhigh_po model also has solutions of hundreds of volts
.nodeset v(xdivider0.t0)=1.36 v(xdivider0.t31)=1.07 v(xdivider31.t0)=1.36 v(xdivider31.t31)=1.07

.control
set num_threads=1
save v(vdd) v(vout0) v(vout31) v(tap0) v(tap31) v(cmp0) v(cmp31)

* Bracket each threshold, in percent of 5.5 V
let low0 = -16
let high0 = -6
let low31 = 6
let high31 = 16
let below0 = 0
let above0 = 0
let below31 = 0
let above31 = 0
let failed = 0

* Test both bracket ends, then bisect seven times
let trial = 0
repeat 9
  if trial = 0
    let test0 = low0
    let test31 = low31
  else
    if trial = 1
      let test0 = high0
      let test31 = high31
    else
      let test0 = (low0 + high0)/2
      let test31 = (low31 + high31)/2
    end
  end
  let level0 = 5.5*(1 + test0/100)
  let level31 = 5.5*(1 + test31/100)
  alter vforce0 dc = $&level0
  alter vforce31 dc = $&level31
  tran 0.5n 150n 0 0.5n

  * Read the run, then return to the search's own plot
  let last = length(time) - 1
  let supply = v(vdd)[last]
  let ratio0 = v(tap0)[0]/v(vout0)[0]
  let ratio31 = v(tap31)[0]/v(vout31)[0]
  let stop = time[last]*1e9
  let decision0 = v(cmp0)[last]/supply
  let decision31 = v(cmp31)[last]/supply
  let force0 = v(vout0)[last]
  let force31 = v(vout31)[last]
  set run = ( $&ratio0 $&ratio31 $&stop $&decision0 $&decision31 $&force0 $&force31 )
  setplot const
  destroy all
  let ratio0 = $run[1]
  let ratio31 = $run[2]
  let stop = $run[3]
  let decision0 = $run[4]
  let decision31 = $run[5]
  let force0 = $run[6]
  let force31 = $run[7]

  * Reject a false operating point or an unfinished run
  if ratio0 < 0.18 | ratio0 > 0.26 | ratio31 < 0.18 | ratio31 > 0.26 | stop < 149
    echo error: trial $&trial started from a false operating point
    let failed = 1
  end

  * Require full logic levels from the second decision
  if (decision0 > 0.2 & decision0 < 0.8) | (decision31 > 0.2 & decision31 < 0.8)
    echo error: trial $&trial left a decision unresolved
    let failed = 1
  end
  echo trial $&trial: code 0 at $&force0 V gives $&decision0, code 31 at $&force31 V gives $&decision31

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
    let above0 = force0
  else
    let low0 = test0
    let below0 = force0
  end
  if decision31 > 0.5
    let high31 = test31
    let above31 = force31
  else
    let low31 = test31
    let below31 = force31
  end
  let trial = trial + 1
end

* Report the midpoint of each final bracket
if failed = 0
  let code0_pct = ((below0 + above0)/2/5.5 - 1)*100
  let code31_pct = ((below31 + above31)/2/5.5 - 1)*100
  echo code0_pct = $&code0_pct
  echo code31_pct = $&code31_pct
else
  quit 1
end
.endc
.end
