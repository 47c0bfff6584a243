trim bracket of the divider alone at codes 0 and 31

* Supplies and reference
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref ref_source 0 1.2
Rref ref_source vref 1k

* Code inputs from the rails through the trim logic's driver resistance
Rhigh vdd code_high 1k
Rlow vss code_low 1k

* Tester forcing each pad through 1 kohm, first at the design's thresholds
* (ratios top and bottom at code 0 and code 31, from cells/gen_divider.py)
.param top=0.24723 bottom=0.19441 step={(top-bottom)/31}
.param level0={1.2/top} level31={1.2/bottom}
Vforce0 force0 0 DC {level0}
Rforce0 force0 vout0 1k
Cpad0 vout0 0 2p
Vforce31 force31 0 DC {level31}
Rforce31 force31 vout31 1k
Cpad31 vout31 0 2p

* Code 0 and code 31
Xdivider0 vout0 tap0 code_low code_low code_low code_low code_low vdd vss divider
Xdivider31 vout31 tap31 code_high code_high code_high code_high code_high vdd vss divider

* Each tap loads the comparator's static preamplifier, sized as in
* cells/comparator.sch, with INN at the reference
XMa1_0 a1n_0 tap0 c1_0 vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XMa2_0 a1p_0 vref c1_0 vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XMa3_0 a1n_0 vss vdd vdd sky130_fd_pr__pfet_01v8 L=4.04 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XMa4_0 a1p_0 vss vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XMa5_0 c1_0 vdd vss vss sky130_fd_pr__nfet_01v8 L=15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
Ca1n_0 a1n_0 vss 2f
Ca1p_0 a1p_0 vss 2f
XMa1_31 a1n_31 tap31 c1_31 vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XMa2_31 a1p_31 vref c1_31 vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XMa3_31 a1n_31 vss vdd vdd sky130_fd_pr__pfet_01v8 L=4.04 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XMa4_31 a1p_31 vss vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XMa5_31 c1_31 vdd vss vss sky130_fd_pr__nfet_01v8 L=15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
Ca1n_31 a1n_31 vss 2f
Ca1p_31 a1p_31 vss 2f

* The run starts from zero (uic) with every node of the strings, the trees and
* the preamplifiers at its level. A node left at 0 V draws its charge from the
* MIM-held nodes, which then relax with the string's 1 us time constant.
.ic v(vdd)={vdd} v(code_high)={vdd} v(code_low)=0 v(vref)=1.2 v(vout0)={level0} v(vout31)={level31}
.ic v(tap0)={level0*top} v(tap31)={level31*bottom}
.ic v(c1_0)=0.5 v(a1n_0)={vdd-0.2} v(a1p_0)={vdd-0.2} v(c1_31)=0.5 v(a1n_31)={vdd-0.2} v(a1p_31)={vdd-0.2}
.ic v(xdivider0.sel0)=0 v(xdivider0.sel0_n)={vdd} v(xdivider0.sel1)=0 v(xdivider0.sel1_n)={vdd} v(xdivider0.sel2)=0 v(xdivider0.sel2_n)={vdd} v(xdivider0.sel3)=0 v(xdivider0.sel3_n)={vdd} v(xdivider0.sel4)=0 v(xdivider0.sel4_n)={vdd}
.ic v(xdivider31.sel0)={vdd} v(xdivider31.sel0_n)=0 v(xdivider31.sel1)={vdd} v(xdivider31.sel1_n)=0 v(xdivider31.sel2)={vdd} v(xdivider31.sel2_n)=0 v(xdivider31.sel3)={vdd} v(xdivider31.sel3_n)=0 v(xdivider31.sel4)={vdd} v(xdivider31.sel4_n)=0

* String nodes, then the tree nodes at the taps that they pass: code 0 passes
* the even inputs at every level, code 31 the odd ones
.ic v(xdivider0.u1)={level0*(1-1*(1-top)/4)} v(xdivider0.u2)={level0*(1-2*(1-top)/4)} v(xdivider0.u3)={level0*(1-3*(1-top)/4)} v(xdivider0.t0)={level0*(top-0*step)} v(xdivider0.t1)={level0*(top-1*step)} v(xdivider0.t2)={level0*(top-2*step)}
.ic v(xdivider0.t3)={level0*(top-3*step)} v(xdivider0.t4)={level0*(top-4*step)} v(xdivider0.t5)={level0*(top-5*step)} v(xdivider0.t6)={level0*(top-6*step)} v(xdivider0.t7)={level0*(top-7*step)} v(xdivider0.t8)={level0*(top-8*step)}
.ic v(xdivider0.t9)={level0*(top-9*step)} v(xdivider0.t10)={level0*(top-10*step)} v(xdivider0.t11)={level0*(top-11*step)} v(xdivider0.t12)={level0*(top-12*step)} v(xdivider0.t13)={level0*(top-13*step)} v(xdivider0.t14)={level0*(top-14*step)}
.ic v(xdivider0.t15)={level0*(top-15*step)} v(xdivider0.t16)={level0*(top-16*step)} v(xdivider0.t17)={level0*(top-17*step)} v(xdivider0.t18)={level0*(top-18*step)} v(xdivider0.t19)={level0*(top-19*step)} v(xdivider0.t20)={level0*(top-20*step)}
.ic v(xdivider0.t21)={level0*(top-21*step)} v(xdivider0.t22)={level0*(top-22*step)} v(xdivider0.t23)={level0*(top-23*step)} v(xdivider0.t24)={level0*(top-24*step)} v(xdivider0.t25)={level0*(top-25*step)} v(xdivider0.t26)={level0*(top-26*step)}
.ic v(xdivider0.t27)={level0*(top-27*step)} v(xdivider0.t28)={level0*(top-28*step)} v(xdivider0.t29)={level0*(top-29*step)} v(xdivider0.t30)={level0*(top-30*step)} v(xdivider0.t31)={level0*(top-31*step)} v(xdivider0.s1_0)={level0*(top-0*step)}
.ic v(xdivider0.s1_1)={level0*(top-2*step)} v(xdivider0.s1_2)={level0*(top-4*step)} v(xdivider0.s1_3)={level0*(top-6*step)} v(xdivider0.s1_4)={level0*(top-8*step)} v(xdivider0.s1_5)={level0*(top-10*step)} v(xdivider0.s1_6)={level0*(top-12*step)}
.ic v(xdivider0.s1_7)={level0*(top-14*step)} v(xdivider0.s1_8)={level0*(top-16*step)} v(xdivider0.s1_9)={level0*(top-18*step)} v(xdivider0.s1_10)={level0*(top-20*step)} v(xdivider0.s1_11)={level0*(top-22*step)} v(xdivider0.s1_12)={level0*(top-24*step)}
.ic v(xdivider0.s1_13)={level0*(top-26*step)} v(xdivider0.s1_14)={level0*(top-28*step)} v(xdivider0.s1_15)={level0*(top-30*step)} v(xdivider0.s2_0)={level0*(top-0*step)} v(xdivider0.s2_1)={level0*(top-4*step)} v(xdivider0.s2_2)={level0*(top-8*step)}
.ic v(xdivider0.s2_3)={level0*(top-12*step)} v(xdivider0.s2_4)={level0*(top-16*step)} v(xdivider0.s2_5)={level0*(top-20*step)} v(xdivider0.s2_6)={level0*(top-24*step)} v(xdivider0.s2_7)={level0*(top-28*step)} v(xdivider0.s3_0)={level0*(top-0*step)}
.ic v(xdivider0.s3_1)={level0*(top-8*step)} v(xdivider0.s3_2)={level0*(top-16*step)} v(xdivider0.s3_3)={level0*(top-24*step)} v(xdivider0.s4_0)={level0*(top-0*step)} v(xdivider0.s4_1)={level0*(top-16*step)}
.ic v(xdivider31.u1)={level31*(1-1*(1-top)/4)} v(xdivider31.u2)={level31*(1-2*(1-top)/4)} v(xdivider31.u3)={level31*(1-3*(1-top)/4)} v(xdivider31.t0)={level31*(top-0*step)} v(xdivider31.t1)={level31*(top-1*step)} v(xdivider31.t2)={level31*(top-2*step)}
.ic v(xdivider31.t3)={level31*(top-3*step)} v(xdivider31.t4)={level31*(top-4*step)} v(xdivider31.t5)={level31*(top-5*step)} v(xdivider31.t6)={level31*(top-6*step)} v(xdivider31.t7)={level31*(top-7*step)} v(xdivider31.t8)={level31*(top-8*step)}
.ic v(xdivider31.t9)={level31*(top-9*step)} v(xdivider31.t10)={level31*(top-10*step)} v(xdivider31.t11)={level31*(top-11*step)} v(xdivider31.t12)={level31*(top-12*step)} v(xdivider31.t13)={level31*(top-13*step)} v(xdivider31.t14)={level31*(top-14*step)}
.ic v(xdivider31.t15)={level31*(top-15*step)} v(xdivider31.t16)={level31*(top-16*step)} v(xdivider31.t17)={level31*(top-17*step)} v(xdivider31.t18)={level31*(top-18*step)} v(xdivider31.t19)={level31*(top-19*step)} v(xdivider31.t20)={level31*(top-20*step)}
.ic v(xdivider31.t21)={level31*(top-21*step)} v(xdivider31.t22)={level31*(top-22*step)} v(xdivider31.t23)={level31*(top-23*step)} v(xdivider31.t24)={level31*(top-24*step)} v(xdivider31.t25)={level31*(top-25*step)} v(xdivider31.t26)={level31*(top-26*step)}
.ic v(xdivider31.t27)={level31*(top-27*step)} v(xdivider31.t28)={level31*(top-28*step)} v(xdivider31.t29)={level31*(top-29*step)} v(xdivider31.t30)={level31*(top-30*step)} v(xdivider31.t31)={level31*(top-31*step)} v(xdivider31.s1_0)={level31*(top-1*step)}
.ic v(xdivider31.s1_1)={level31*(top-3*step)} v(xdivider31.s1_2)={level31*(top-5*step)} v(xdivider31.s1_3)={level31*(top-7*step)} v(xdivider31.s1_4)={level31*(top-9*step)} v(xdivider31.s1_5)={level31*(top-11*step)} v(xdivider31.s1_6)={level31*(top-13*step)}
.ic v(xdivider31.s1_7)={level31*(top-15*step)} v(xdivider31.s1_8)={level31*(top-17*step)} v(xdivider31.s1_9)={level31*(top-19*step)} v(xdivider31.s1_10)={level31*(top-21*step)} v(xdivider31.s1_11)={level31*(top-23*step)} v(xdivider31.s1_12)={level31*(top-25*step)}
.ic v(xdivider31.s1_13)={level31*(top-27*step)} v(xdivider31.s1_14)={level31*(top-29*step)} v(xdivider31.s1_15)={level31*(top-31*step)} v(xdivider31.s2_0)={level31*(top-3*step)} v(xdivider31.s2_1)={level31*(top-7*step)} v(xdivider31.s2_2)={level31*(top-11*step)}
.ic v(xdivider31.s2_3)={level31*(top-15*step)} v(xdivider31.s2_4)={level31*(top-19*step)} v(xdivider31.s2_5)={level31*(top-23*step)} v(xdivider31.s2_6)={level31*(top-27*step)} v(xdivider31.s2_7)={level31*(top-31*step)} v(xdivider31.s3_0)={level31*(top-7*step)}
.ic v(xdivider31.s3_1)={level31*(top-15*step)} v(xdivider31.s3_2)={level31*(top-23*step)} v(xdivider31.s3_3)={level31*(top-31*step)} v(xdivider31.s4_0)={level31*(top-15*step)} v(xdivider31.s4_1)={level31*(top-31*step)}

.control
set num_threads=1
save v(force0) v(force31) v(vout0) v(vout31) v(tap0) v(tap31)

* First read at 2 us, then one Newton step on each tester level towards
* TAP = 1.2 V. The threshold is read at 9 us, and at 8 us for its drift.
let t_first = 2u
let t_early = 8u
let t_end = 9u
let failed = 0
stop when time > $&t_first
tran 20n 9u uic
let last = length(time) - 1
if time[last] < t_first
  echo error: the run stopped at $&time[last] s, before the first read
  quit 1
end
foreach code 0 31
  let ratio = v(tap$code)[last] / v(vout$code)[last]
  if ratio < 0.02
    let ratio = 0.02
  end
  let level = v(force$code)[last] + 1.2 / ratio - v(vout$code)[last]
  if level > 8
    let level = 8
  end
  if level < 3
    let level = 3
  end
  echo first read of code $code: TAP/VOUT $&ratio and the tester set to $&level V
  alter vforce$code dc = $&level
end

* Read for the drift
delete all
stop when time > $&t_early
resume
let last = length(time) - 1
if time[last] < t_early
  echo error: the run stopped at $&time[last] s, before the drift read
  quit 1
end
let early0 = 1.2 * v(vout0)[last] / max(v(tap0)[last], 1m)
let early31 = 1.2 * v(vout31)[last] / max(v(tap31)[last], 1m)

* Final read
delete all
resume
let last = length(time) - 1
if time[last] < t_end - 1n
  echo error: the run stopped at $&time[last] s, before the final read
  quit 1
end

* Threshold of each code: TAP now lies within a few millivolts of 1.2 V, and
* the last step to 1.2 V is taken on the tap's ratio
foreach code 0 31
  let threshold = 1.2 * v(vout$code)[last] / max(v(tap$code)[last], 1m)
  let drift = 100 * (threshold - early$code) / 5.5
  let threshold = 100 * (threshold / 5.5 - 1)
  let threshold$code = threshold
  let tap = v(tap$code)[last]
  echo code $code: TAP $&tap V and threshold $&threshold % with a drift of $&drift % over 1 us
  if abs(drift) > 0.01
    echo error: code $code had not settled
    let failed = 1
  end
end
if failed = 1
  quit 1
end

let below_pct = -threshold0
let above_pct = threshold31
let bracket_pct = below_pct
if above_pct < bracket_pct
  let bracket_pct = above_pct
end
echo below_pct = $&below_pct
echo above_pct = $&above_pct
echo bracket_pct = $&bracket_pct
.endc
.end
