comparator decisions 1 mV either side of the reference

* Supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* Strobe as the gate drives it, rising 2 ns after each clock edge, falling with CLK
Vstrobe strobe_source 0 PULSE(0 {vdd} 2n 1n 1n 47n 100n)
Rstrobe strobe_source strobe 200

* Tap from the divider at code 15, output forced at 5.5 V by the tester
Rhigh vdd code_high 1k
Rlow vss code_low 1k
Vforce force 0 5.5
Rforce force vout 1k
Cload vout 0 2p
Xdivider vout tap code_high code_high code_high code_high code_low vdd vss divider

* Reference through 1 kohm: a level set from the tap, then 1 mV below and above it
* in turn, changing while the comparator is in reset
Vbase base 0 1.2
Vdelta ref_source base PWL(0 -1m 60n -1m 61n 1m 160n 1m 161n -1m 260n -1m 261n 1m 360n 1m 361n -1m)
Rref ref_source vref 1k
Xcomparator strobe tap vref cmp vdd vss comparator
Cgate cmp 0 10f

* Both inputs on one node, a tie that must read as 1
Vtie tie_source 0 1.2
Rtie tie_source tie 1k
Xtie strobe tie tie cmp_tie vdd vss comparator
Cgate_tie cmp_tie 0 10f

.control
set num_threads=1
save v(strobe) v(cmp) v(cmp_tie) v(tap)

* Read the tap with the comparator in reset, then centre the reference on it
op
let tap_dc = v(tap)
let ratio = tap_dc/5.5
if ratio < 0.18 | ratio > 0.26
  echo error: operating point of the tap is not a divider ratio
  quit 1
end
alter vbase dc = $&tap_dc
echo tap_v = $&tap_dc

* Run with the usual step and with a 10 ps limit
setplot const
let wrong = 0
let late = 0
let worst = 0
let measured = 0
let tie_wrong = 0
foreach limit 5n 10p
  tran 5n 440n 0 $limit
  set run = $curplot
  let half = v(strobe)[length(time) - 1]/2
  foreach cycle 0 1 2 3
    let from = $cycle*100n + 1n
    let to = $cycle*100n + 45n
    let check = $cycle*100n + 8n
    let expected = 1 - ($cycle % 2)
    meas tran level find v(cmp) at=check
    meas tran tie_level find v(cmp_tie) at=check
    let decision = level gt half
    let bad = abs(decision - expected)
    let tie_bad = tie_level lt half
    echo cycle $cycle: decision $&decision, expected $&expected, tie $&tie_level V

    * Time every toggle after the first cycle, which starts from the operating point
    let delay = 0
    let missed = 0
    if $cycle > 0
      let strobe_at = -1
      let cmp_at = -1
      meas tran strobe_at when v(strobe)=half rise=1 from=from to=to
      meas tran cmp_at when v(cmp)=half cross=1 from=from to=to
      let missed = (strobe_at < 0) | (cmp_at < 0)
      let delay = cmp_at - strobe_at
    end
    set values = ( $&bad $&tie_bad $&missed $&delay )
    setplot const
    let wrong = wrong + $values[1]
    let tie_wrong = tie_wrong + $values[2]
    let late = late + $values[3]
    if $cycle > 0 & $values[3] = 0
      let measured = measured + 1
      if $values[4] > worst
        let worst = $values[4]
      end
    end
    setplot $run
  end
  setplot const
  echo step $limit: $&wrong wrong decisions so far, slowest toggle $&worst s
end
if measured < 6
  echo error: the output missed $&late of its toggles
  quit 1
end
let resolve_ns = worst*1e9
echo wrong_decisions = $&wrong
echo tie_reads_zero = $&tie_wrong
echo resolve_ns = $&resolve_ns
.endc
.end
