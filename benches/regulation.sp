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

.include benches/window_steps.inc

* write VOUT on the 5 ns grid for the datasheet plot
set wr_singlescale wr_vecnames numdgt=5
wrdata regulation_vout.txt v(vout)
.endc
.end
