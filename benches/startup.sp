Rodlin start-up into the sensor load

.include cells/rodlin.spice

.include benches/startup_stimulus.inc

.control
set num_threads=1
save v(vout) i(vsupply) v(vsupply_source) v(en)
+ v(xdut.xcore.na1) v(xdut.xcore.na2) v(xdut.xcore.na3) v(xdut.xcore.na4) v(xdut.xcore.na5)
+ v(xdut.xcore.na6) v(xdut.xcore.na7) v(xdut.xcore.na8) v(xdut.xcore.na9) v(xdut.xcore.na10)
+ v(xdut.xcore.nb1) v(xdut.xcore.nb2) v(xdut.xcore.nb3) v(xdut.xcore.nb4) v(xdut.xcore.nb5)
+ v(xdut.xcore.nb6) v(xdut.xcore.nb7) v(xdut.xcore.nb8) v(xdut.xcore.nb9) v(xdut.xcore.nb10)

* Stop at the first crossing of 5.39 V, then run 6 us more for the settled
* figure (the mean of its last 4 us), because a fixed length long enough for
* ss_n20C_1v65 would spend most of the typical and fast runs in regulation.
* The loop may decide above before the crossing, because the tap leads VOUT
* while it rises fast, and VOUT then creeps up as the string settles, so a
* decision does not end the rise. A run that has not crossed by 21 us after
* EN has missed the 20 us rise time already and ends there, with its length
* as the rise time, a lower bound, and the mean of its last 4 us.
stop when v(vout) > 5.39
stop when time > 21.2u
tran 5n 27.2u
let last = length(time) - 1
let t_cross = time[last]
let crossed = v(vout)[last] gt 5.39
if crossed = 0
  echo "startup: VOUT did not reach 5.39 V by $&t_cross s, so the rise time is a lower bound"
  let t_end = t_cross
  let t_stop = t_cross
else
  let t_end = t_cross + 6u
  delete all
  stop when time > $&t_end
  resume
  let t_stop = time[length(time) - 1]
  if t_stop < t_end - 10n
    echo "startup: the run ended at $&t_stop s, short of the settled window"
    quit 1
  end
end

* settled output over the last 4 us
let window_start = t_end - 4u
meas tran vout_mean avg v(vout) from=$&window_start to=$&t_end
let final_error_pct = (vout_mean / 5.5 - 1) * 100
echo "final_error_pct = $&final_error_pct"

* Rise from EN to within 2 % of 5.5 V, and the supply energy up to it. A
* run that never rose gives its length as a lower bound of the rise, but no
* energy, since the energy to a rise that never came is not known.
meas tran t_enable when v(en)=0.9 rise=1
if crossed
  meas tran t_settled when v(vout)=5.39 rise=1
  let supply_power = -v(vsupply_source) * i(vsupply)
  meas tran energy integ supply_power from=t_enable to=t_settled
  let energy_nj = energy * 1e9
  echo "energy_nj = $&energy_nj"
else
  let t_settled = t_end
  echo "startup: no start-up energy, since VOUT never rose"
end
let rise_us = (t_settled - t_enable) * 1e6
echo "rise_us = $&rise_us"

* lowest pump node of either branch over the whole run
let node_min_v = vecmin(v(xdut.xcore.na1))
foreach node na2 na3 na4 na5 na6 na7 na8 na9 na10 nb1 nb2 nb3 nb4 nb5 nb6 nb7 nb8 nb9 nb10
  let lowest = vecmin(v(xdut.xcore.$node))
  if lowest < node_min_v
    let node_min_v = lowest
  end
end
echo "node_min_v = $&node_min_v"

* Write VOUT and EN on the 5 ns grid for the datasheet plot. linearize fills
* its vectors up to the tran stop time with values that were never simulated,
* so they are cut at t_stop, where the run ended.
let wave_end = floor(t_stop / 5n)
set wave_end = "$&wave_end"
linearize v(vout) v(en)
let wave_time = time[0,$wave_end]
let wave_vout = v(vout)[0,$wave_end]
let wave_en = v(en)[0,$wave_end]
setscale wave_time
set wr_singlescale wr_vecnames numdgt=5
wrdata startup_vout.txt wave_vout wave_en
.endc
.end
