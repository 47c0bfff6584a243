Rodlin in regulation

.include cells/rodlin.spice

* supply and its source resistance
vsupply vsupply_source 0 {vdd}
rsupply vsupply_source vdd 0.5

* bench clock, 10 MHz with 1 ns edges
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclock clock_source clk 50

* enable early, trim mode off
venable enable_source 0 pwl(0 0 0.2u 0 0.201u {vdd})
renable enable_source en 1k
vtrim trim_source 0 0
rtrim trim_source trim_mode 1k

* nominal tap code 16
vcode4 code_high 0 {vdd}
vcode0 code_low 0 0
rcode4 code_high code4 1k
rcode3 code_low code3 1k
rcode2 code_low code2 1k
rcode1 code_low code1 1k
rcode0 code_low code0 1k

* bench reference
vreference reference_source 0 1.2
rreference reference_source vref 10k

xdut vdd 0 clk en trim_mode code0 code1 code2 code3 code4 vref vout cmp rodlin

* sensor load and the comparator output's pad load
cload vout 0 2p
ccmp cmp 0 20f

* start near the regulated state to save simulated time
.ic v(vout)=5.3
+ v(xdut.xcore.xladdera.n1)=1.2 v(xdut.xcore.xladdera.n2)=1.7 v(xdut.xcore.xladdera.n3)=2.2
+ v(xdut.xcore.xladdera.n4)=2.6 v(xdut.xcore.xladdera.n5)=3.1 v(xdut.xcore.xladdera.n6)=3.5
+ v(xdut.xcore.xladdera.n7)=3.9 v(xdut.xcore.xladdera.n8)=4.3 v(xdut.xcore.xladdera.n9)=4.7
+ v(xdut.xcore.xladdera.n10)=5.2
+ v(xdut.xcore.xladderb.n1)=1.2 v(xdut.xcore.xladderb.n2)=1.7 v(xdut.xcore.xladderb.n3)=2.2
+ v(xdut.xcore.xladderb.n4)=2.6 v(xdut.xcore.xladderb.n5)=3.1 v(xdut.xcore.xladderb.n6)=3.5
+ v(xdut.xcore.xladderb.n7)=3.9 v(xdut.xcore.xladderb.n8)=4.3 v(xdut.xcore.xladderb.n9)=4.7
+ v(xdut.xcore.xladderb.n10)=5.2

.control
set num_threads=1
save v(vout) i(vsupply) v(vsupply_source) v(xdut.ga) v(xdut.gb)
tran 5n 25u

* settled window
let window_start = 12u
let window_end = 25u
meas tran vout_max max v(vout) from=window_start to=window_end
meas tran vout_min min v(vout) from=window_start to=window_end
meas tran vout_mean avg v(vout) from=window_start to=window_end
meas tran isupply avg i(vsupply) from=window_start to=window_end
let ripple_mv = (vout_max - vout_min) * 1e3
let idd_ua = -isupply * 1e6

* per-cycle change of VOUT, split by the branches that pumped
let pumped_one = 0
let pumped_none = 0
let sum_one = 0
let sum_none = 0
let cycle = 120
while cycle lt 249
  let t_start = cycle * 100n + 5n
  let t_end = t_start + 100n
  let t_phase = cycle * 100n + 75n
  meas tran v_start find v(vout) at=$&t_start
  meas tran v_end find v(vout) at=$&t_end
  meas tran ga_level find v(xdut.ga) at=$&t_phase
  meas tran gb_level find v(xdut.gb) at=$&t_phase
  let enabled = (ga_level gt 0.9) + (gb_level gt 0.9)
  if enabled eq 1
    let pumped_one = pumped_one + 1
    let sum_one = sum_one + v_end - v_start
  end
  if enabled eq 0
    let pumped_none = pumped_none + 1
    let sum_none = sum_none + v_end - v_start
  end
  let cycle = cycle + 1
end
if pumped_one eq 0 | pumped_none eq 0
  echo "regulation: no one-branch or no skipped cycle in the window, no step figure"
  quit 1
end
let step_mv = (sum_one / pumped_one - sum_none / pumped_none) * 1e3
let droop_mv = -sum_none / pumped_none * 1e3

echo "ripple_mv = $&ripple_mv"
echo "idd_ua = $&idd_ua"
echo "step_mv = $&step_mv"
echo "droop_mv = $&droop_mv"
echo "vout_mean_v = $&vout_mean"
echo "one_branch_cycles = $&pumped_one"
echo "skipped_cycles = $&pumped_none"
.endc
.end
