Rodlin pump core rising into the sensor load

* The core, extracted or schematic, comes with the cells of the run.

* supply
vsupply vsupply_source 0 {vdd}
rsupply vsupply_source vdd 0.5

* bench phases in the macro's timing: CLK rises at 0, PHI1 from 12 ns to the
* fall of CLK at 50 ns, PHI2 from 55 ns to the next rise of CLK
vphi1 phi1_source 0 pulse(0 {vdd} 11.5n 1n 1n 38n 100n)
vphi2 phi2_source 0 pulse(0 {vdd} 54.5n 1n 1n 45n 100n)
rphi1a phi1_source phi1a 300
rphi2a phi2_source phi2a 300
rphi1b phi1_source phi1b 300
rphi2b phi2_source phi2b 300

xcore vdd 0 phi1a phi2a phi1b phi2b vout core

* sensor and divider
cload vout 0 2p
rload vout 0 11meg

.control
set num_threads=1
save v(vout) v(vsupply_source)
+ v(xcore.ba1) v(xcore.ba2) v(xcore.ba3) v(xcore.ba4) v(xcore.ba5) v(xcore.ba6) v(xcore.ba7) v(xcore.ba8) v(xcore.ba9) v(xcore.ba10)
+ v(xcore.bb1) v(xcore.bb2) v(xcore.bb3) v(xcore.bb4) v(xcore.bb5) v(xcore.bb6) v(xcore.bb7) v(xcore.bb8) v(xcore.bb9) v(xcore.bb10)
tran 1n 24u

* rise from the first clock edge, which is t = 0
let t_settled = -1
meas tran t_settled when v(vout)=5.39 rise=1
if t_settled le 0
  echo "core: VOUT never reached 5.39 V"
  quit 1
end
let rise_us = t_settled * 1e6

* slowest plate edge of either branch, 10 to 90 %, in the cycle from 2 us;
* each edge is searched from its own phase edge, past the bumps that the
* other phase couples onto a plate that is held
let low = 0.1 * v(vsupply_source)[0]
let high = 0.9 * v(vsupply_source)[0]
let plate_edge_ns = 0
let k = 1
while k le 20
  let stage = k - 10 * floor((k - 1) / 10)
  let odd = stage - 2 * floor(stage / 2)
  let start_rise = 2.010e-6 + 43e-9 * (1 - odd)
  let start_fall = 2.048e-6 + 50e-9 * (1 - odd)
  let edge_rise = -1
  let edge_fall = -1
  if k le 10
    set plate = xcore.ba$&stage
  else
    set plate = xcore.bb$&stage
  end
  meas tran edge_rise trig v($plate) val=$&low rise=1 from=$&start_rise targ v($plate) val=$&high rise=1 from=$&start_rise
  meas tran edge_fall trig v($plate) val=$&high fall=1 from=$&start_fall targ v($plate) val=$&low fall=1 from=$&start_fall
  if edge_rise le 0 or edge_fall le 0
    echo "core: edge of plate $plate not measured"
    quit 1
  end
  if edge_rise * 1e9 gt plate_edge_ns
    let plate_edge_ns = edge_rise * 1e9
  end
  if edge_fall * 1e9 gt plate_edge_ns
    let plate_edge_ns = edge_fall * 1e9
  end
  let k = k + 1
end

echo "rise_us = $&rise_us"
echo "plate_edge_ns = $&plate_edge_ns"
.endc
.end
