Rodlin start-up into the sensor load

.include cells/rodlin.spice

* supply and its source resistance
vsupply vsupply_source 0 {vdd}
rsupply vsupply_source vdd 0.5

* bench clock, 10 MHz with 1 ns edges
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclock clock_source clk 50

* enable at 1 us, trim mode off
venable enable_source 0 pwl(0 0 1u 0 1.001u {vdd})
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

.control
set num_threads=1
save v(vout) i(vsupply) v(vsupply_source) v(en)
+ v(xdut.xcore.xladdera.n1) v(xdut.xcore.xladdera.n2) v(xdut.xcore.xladdera.n3) v(xdut.xcore.xladdera.n4)
+ v(xdut.xcore.xladdera.n5) v(xdut.xcore.xladdera.n6) v(xdut.xcore.xladdera.n7) v(xdut.xcore.xladdera.n8)
+ v(xdut.xcore.xladdera.n9) v(xdut.xcore.xladdera.n10)
+ v(xdut.xcore.xladderb.n1) v(xdut.xcore.xladderb.n2) v(xdut.xcore.xladderb.n3) v(xdut.xcore.xladderb.n4)
+ v(xdut.xcore.xladderb.n5) v(xdut.xcore.xladderb.n6) v(xdut.xcore.xladderb.n7) v(xdut.xcore.xladderb.n8)
+ v(xdut.xcore.xladderb.n9) v(xdut.xcore.xladderb.n10)
tran 5n 41u

* rise from EN to within 2 % of 5.5 V
meas tran t_enable when v(en)=0.9 rise=1
meas tran t_settled when v(vout)=5.39 rise=1
let rise_us = (t_settled - t_enable) * 1e6

* settled output
meas tran vout_mean avg v(vout) from=31u to=41u
let final_error_pct = (vout_mean / 5.5 - 1) * 100

* supply energy up to the end of the rise
let supply_power = -v(vsupply_source) * i(vsupply)
meas tran energy integ supply_power from=t_enable to=t_settled
let energy_nj = energy * 1e9

* lowest pump node of either branch
let node_min_v = 100
let branch = 0
while branch lt 2
  let k = 1
  while k le 10
    if branch eq 0
      meas tran lowest min v(xdut.xcore.xladdera.n{$&k}) from=t_enable to=41u
    else
      meas tran lowest min v(xdut.xcore.xladderb.n{$&k}) from=t_enable to=41u
    end
    if lowest lt node_min_v
      let node_min_v = lowest
    end
    let k = k + 1
  end
  let branch = branch + 1
end

echo "rise_us = $&rise_us"
echo "final_error_pct = $&final_error_pct"
echo "energy_nj = $&energy_nj"
echo "node_min_v = $&node_min_v"
.endc
.end
