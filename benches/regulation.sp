Rodlin in regulation

.include cells/rodlin.spice

.include benches/regulation_stimulus.inc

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
