Rodlin in regulation

.include cells/rodlin.spice

* supply and its source resistance
vsupply vsupply_source 0 {vdd}
rsupply vsupply_source vdd 0.5

* bench clock, 10 MHz with 1 ns edges
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclock clock_source clk 50

* enable at once, trim mode off
venable enable_source 0 pwl(0 0 20n 0 21n {vdd})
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

.include benches/precharge.inc
.include benches/macro_state.inc

.control
set num_threads=1
save v(vout) i(vsupply) v(xdut.ea) v(xdut.eb)
tran 5n 8u
let t_stop = time[length(time) - 1]
if t_stop < 8u - 1n
  echo "regulation: the run ended at $&t_stop s"
  quit 1
end

* settled window of 2 to 8 us, 60 clock cycles
let window_start = 2u
let window_end = 8u
meas tran vout_max max v(vout) from=window_start to=window_end
meas tran vout_min min v(vout) from=window_start to=window_end
meas tran vout_mean avg v(vout) from=window_start to=window_end
meas tran isupply avg i(vsupply) from=window_start to=window_end
let ripple_mv = (vout_max - vout_min) * 1e3
let idd_ua = -isupply * 1e6
echo "ripple_mv = $&ripple_mv"
echo "idd_ua = $&idd_ua"
echo "vout_mean_v = $&vout_mean"

* Sort cycles 20 to 78 by the branches that each pumped (the last cycle of the
* window has no next edge on the grid). Samples come from a 5 ns grid: VOUT
* just after each rising CLK edge, the enables in PHI1.
linearize v(vout) v(xdut.ea) v(xdut.eb)
let half = 0.8
let count = vector(4) * 0
let total = vector(4) * 0
let cycle = 20
while cycle lt 79
  let first = 20 * cycle + 1
  let change = v(vout)[first + 20] - v(vout)[first]
  let strength = (v(xdut.ea)[first + 7] gt half) + 2 * (v(xdut.eb)[first + 7] gt half)
  let change_mv = change * 1e3
  echo "cycle $&cycle: strength $&strength, change $&change_mv mV"
  let count[strength] = count[strength] + 1
  let total[strength] = total[strength] + change
  let cycle = cycle + 1
end
if count[0] eq 0
  echo "regulation: no skipped cycle in the window, so no droop or step figure"
  quit 1
end
let droop = total[0] / count[0]
let droop_mv = -droop * 1e3

echo "droop_mv = $&droop_mv"
let cycles_skipped = count[0]
let cycles_a = count[1]
let cycles_b = count[2]
let cycles_ab = count[3]
echo "cycles_skipped = $&cycles_skipped"
echo "cycles_a = $&cycles_a"
echo "cycles_b = $&cycles_b"
echo "cycles_ab = $&cycles_ab"

* gross step of each strength that pumped in the window
if count[1] gt 0
  let step_a_mv = (total[1] / count[1] - droop) * 1e3
  echo "step_a_mv = $&step_a_mv"
end
if count[2] gt 0
  let step_b_mv = (total[2] / count[2] - droop) * 1e3
  echo "step_b_mv = $&step_b_mv"
end
if count[3] gt 0
  let step_ab_mv = (total[3] / count[3] - droop) * 1e3
  echo "step_ab_mv = $&step_ab_mv"
end

* write VOUT on the 5 ns grid for the datasheet plot
set wr_singlescale wr_vecnames numdgt=5
wrdata regulation_vout.txt v(vout)
.endc
.end
