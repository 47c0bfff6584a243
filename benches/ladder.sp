Rodlin pump core at two load points

.include cells/core.spice

* clock phases from the bench, 10 MHz, 4 ns non-overlap, 1 ns edges
vphi1 p1src 0 pulse(0 {vdd} 6n 1n 1n 40n 100n)
vphi2 p2src 0 pulse(0 {vdd} 52n 1n 1n 42n 100n)
rphi1a p1src phi1a 100
rphi2a p2src phi2a 100
rphi1b p1src phi1b 100
rphi2b p2src phi2b 100
vdd vdd 0 {vdd}

xcore vdd 0 phi1a phi2a phi1b phi2b vout core

* load point: VOUT forced through a tester-like source impedance
vload vforce 0 5.3
rload vforce vout 1k
cload vout 0 2p

* start the pump nodes near their loaded levels to shorten settling
.ic v(xcore.xladdera.n1)=1.2 v(xcore.xladdera.n2)=1.7 v(xcore.xladdera.n3)=2.2 v(xcore.xladdera.n4)=2.6
+ v(xcore.xladdera.n9)=4.7 v(xcore.xladdera.n10)=5.2
+ v(xcore.xladderb.n1)=1.2 v(xcore.xladderb.n2)=1.7 v(xcore.xladderb.n3)=2.2 v(xcore.xladderb.n4)=2.6
+ v(xcore.xladderb.n5)=3.1 v(xcore.xladderb.n6)=3.5 v(xcore.xladderb.n7)=3.9 v(xcore.xladderb.n8)=4.3
+ v(xcore.xladderb.n9)=4.7 v(xcore.xladderb.n10)=5.2

.control
set num_threads=1
save i(vload) v(vout)

* first load point
tran 0.5n 12u
meas tran i_low avg i(vload) from=8u to=12u
meas tran i_low_early avg i(vload) from=6u to=8u
meas tran v_low avg v(vout) from=8u to=12u

* carry the first point's figures into the second plot
set keep_i_low = $&i_low
set keep_i_early = $&i_low_early
set keep_v_low = $&v_low

* second load point
alter vload dc=5.5
tran 0.5n 12u
meas tran i_high avg i(vload) from=8u to=12u
meas tran v_high avg v(vout) from=8u to=12u

* refuse a fit from a core that had not settled
let i_low = $keep_i_low
let i_low_early = $keep_i_early
let v_low = $keep_v_low
if abs(i_low - i_low_early) gt 0.02 * abs(i_low)
  echo "ladder: output current still moving, no fit"
  quit 1
end

* equivalent circuit
let rcp = (v_low - v_high) / (i_high - i_low)
let voc = v_low + i_low * rcp
let rcp_mohm = rcp / 1e6
let iout_low_ua = i_low * 1e6
let iout_early_ua = i_low_early * 1e6
echo "voc_v = $&voc"
echo "rcp_mohm = $&rcp_mohm"
echo "iout_low_ua = $&iout_low_ua"
echo "iout_early_ua = $&iout_early_ua"
.endc
.end
