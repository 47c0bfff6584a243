* Run and window figures of the regulation benches, with the macro instanced
* as xdut. The deck sets the strings run_end, window_start and window_end
* before it includes this file.
save v(vout) i(vsupply) v(xdut.ea) v(xdut.eb)
tran 5n $run_end
let t_stop = time[length(time) - 1]
if t_stop < $run_end - 1n
  echo "regulation: the run ended at $&t_stop s"
  quit 1
end

* settled window: ripple, supply current and mean level
let window_start = $window_start
let window_end = $window_end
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
