Rodlin comparator decision time, TAP 1 mV either side of VREF

.csparam vdd_level={vdd}

* supply
vsupply vdd 0 {vdd}

* CLK through the gate's last two STROBE stages, STROBE rising about 2.5 ns
* into each cycle and falling at mid-cycle
vclock clock_source 0 pulse(0 {vdd} 2n 1n 1n 49n 100n)
rclock clock_source clock 1k
xstrobe clock strobe vdd 0 strobe_stages

* STROBE loads: the gate's sample ramp and wire, and the macro's wire
xmp1 ramp strobe vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xr1 ramp_bottom ramp 0 sky130_fd_pr__res_high_po W=0.35 L=60
xmn1 ramp_bottom strobe 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc1 ramp 0 sky130_fd_pr__cap_mim_m3_1 W=6 L=6 MF=1
cstrobe_gate strobe 0 5f
cstrobe_wire strobe 0 10f

* Divider at code 15 as its Thevenin equivalent, from an AC fit of the string
* in divider.spice at the three corners: 940 sheets of res_xhigh_po in
* parallel with the string's MIMs, 7.75 sheets to the tap node t15, then the
* tree's five transmission gates and C4 to VOUT. The string parts are plain R
* scaled by the kit's sheet resistance, and a kit MIM, so that they follow the
* corner; a long res_xhigh_po would add end capacitance that the string
* spreads out.
vthevenin thevenin 0 1.2
rstring thevenin string {940*sw_sky130_fd_pr__res_xhigh_po_rs}
xcstring thevenin string sky130_fd_pr__cap_mim_m3_1 W=11.6 L=11.6 MF=1
rsegment string t15 {7.75*sw_sky130_fd_pr__res_xhigh_po_rs}
xtree t15 tap vdd 0 tree_path

* VOUT forced at 5.5 V through 1 kohm into 2 pF, as in trim
vforce force 0 5.5
rforce force vout 1k
cvout vout 0 2p
xc4 vout tap sky130_fd_pr__cap_mim_m3_1 W=1.61 L=1.61 MF=1

* VREF through 1 kohm, 1 mV below TAP in even cycles and above it in odd
* ones, changing while the comparator is in reset. VREF moves rather than
* TAP because a step behind the divider keeps 15 % of itself for about
* 0.6 us, so TAP would be short of 1 mV at the strobe.
vreference reference_source 0 pwl(0 1.199 70n 1.199 71n 1.201 170n 1.201 171n 1.199 270n 1.199 271n 1.201
+ 370n 1.201 371n 1.199 470n 1.199 471n 1.201 570n 1.201 571n 1.199 670n 1.199 671n 1.201
+ 770n 1.201 771n 1.199)
rreference reference_source vref 1k

xdut strobe tap vref cmp vdd 0 comparator

* CMP loads: the gate's NOR2 (xe3, reset low) with its own load, and the
* macro's 10 fF wire estimate
xnor 0 cmp pump vdd 0 nor2_load
cwire cmp 0 10f

* two inverters of the gate's STROBE chain (xs3, xs4)
.subckt strobe_stages in out vdd vss
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* selected path of the tap tree at code 15, and the sibling gate that is off
* at each node, its far side taken to t15
.subckt tree_path t15 tap vdd vss
xn1 t15 vdd s1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1 t15 vss s1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.7 ad=0.203 as=0.203 pd=1.98 ps=1.98
xn2 s1 vdd s2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 s1 vss s2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.7 ad=0.203 as=0.203 pd=1.98 ps=1.98
xn3 s2 vdd s3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp3 s2 vss s3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.7 ad=0.203 as=0.203 pd=1.98 ps=1.98
xn4 s3 vdd s4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp4 s3 vss s4 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.7 ad=0.203 as=0.203 pd=1.98 ps=1.98
xn5 s4 vdd tap vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp5 s4 vss tap vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.7 ad=0.203 as=0.203 pd=1.98 ps=1.98
xn1off t15 vss s1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1off t15 vdd s1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.7 ad=0.203 as=0.203 pd=1.98 ps=1.98
xn2off t15 vss s2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2off t15 vdd s2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.7 ad=0.203 as=0.203 pd=1.98 ps=1.98
xn3off t15 vss s3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp3off t15 vdd s3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.7 ad=0.203 as=0.203 pd=1.98 ps=1.98
xn4off t15 vss s4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp4off t15 vdd s4 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.7 ad=0.203 as=0.203 pd=1.98 ps=1.98
xn5off t15 vss tap vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp5off t15 vdd tap vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.7 ad=0.203 as=0.203 pd=1.98 ps=1.98
cw1 s1 vss 0.5f
cw2 s2 vss 1f
cw3 s3 vss 2f
cw4 s4 vss 3f
cwtap tap vss 4f
.ends

* the gate's NOR2 of reset and CMP, with the inverter and wire on its output
.subckt nor2_load a b y vdd vss
xp1 mid a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xp2 y b mid vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xn1 y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn2 y b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp3 y_b y vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn3 y_b y vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw y vss 2f
.ends

.control
set num_threads=1
save v(strobe) v(cmp) v(tap) v(vref)

* Run the decisions with a 10 ps step limit; a 5 ns limit let a fast
* StrongARM decide at random
tran 10p 900n 0 10p
if time[length(time) - 1] < 899n
  echo error: the transient stopped at $&time[length(time) - 1] s
  quit 1
end

* Time every decision from STROBE to CMP at VDD/2. TAP is above VREF in even
* cycles. Cycle 0 starts from the operating point, so it is checked but not
* timed; a wrong level or a missing crossing counts as 100 ns.
let half = vdd_level/2
let slowest = 0
let wrong = 0
let smallest = 1
foreach cycle 0 1 2 3 4 5 6 7 8
  let start = $cycle*100n
  let to = start + 20n
  let settle = start + 48n
  let expected = 1 - ($cycle % 2)
  let strobe_at = -1
  meas tran strobe_at when v(strobe)=half rise=1 from=start to=to
  if strobe_at < 0
    echo error: no STROBE edge in cycle $cycle
    quit 1
  end

  * levels just before the strobe and after the decision
  let before = strobe_at - 0.5n
  let level = -1
  let tap_at = -1
  let vref_at = -1
  meas tran level find v(cmp) at=settle
  meas tran tap_at find v(tap) at=before
  meas tran vref_at find v(vref) at=before
  if level < -0.5 | tap_at < 0 | vref_at < 0
    echo error: CMP, TAP or VREF not measured in cycle $cycle
    quit 1
  end
  let input = tap_at - vref_at
  if abs(input) < smallest
    let smallest = abs(input)
  end
  let input_mv = input*1e3
  let decided = level gt half

  * decision time, or 100 ns
  let delay = 100n
  if decided = expected
    let cmp_at = -1
    meas tran cmp_at when v(cmp)=half cross=1 from=strobe_at to=settle
    if cmp_at > 0
      let delay = cmp_at - strobe_at
    end
  else
    let wrong = wrong + 1
  end
  let delay_ns = delay*1e9
  if $cycle = 0
    echo cycle 0: TAP - VREF $&input_mv mV, CMP $&decided, expected $&expected, not timed
    if decided <> expected
      let slowest = 100n
    end
  else
    echo cycle $cycle: TAP - VREF $&input_mv mV, CMP $&decided, expected $&expected, $&delay_ns ns
    if delay > slowest
      let slowest = delay
    end
  end
end

let decision_ns = slowest*1e9
let smallest_input_mv = smallest*1e3
echo wrong_decisions = $&wrong
echo smallest_input_mv = $&smallest_input_mv
echo decision_ns = $&decision_ns
.endc
.end
