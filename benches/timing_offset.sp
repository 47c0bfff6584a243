comparator offset against a slow input ramp

.param vref=1.2

vsupply vdd 0 {vdd}
vstrobe strobe_src 0 pulse(0 {vdd} 100n 1n 1n 49n 100n)
rstrobe strobe_src strobe 200

* input ramps 40 mV across the reference in 160 decisions
vtap tap_src 0 pwl(0 {vref-20m} 50n {vref-20m} 16050n {vref+20m})
rtap tap_src inp 1k
vvref vref_src 0 {vref}
rvref vref_src vref 1k

xcomparator strobe inp vref cmp vdd 0 comparator
ccmp cmp 0 20f

.control
set num_threads=1
save v(strobe) v(cmp) v(inp) v(vref)
tran 0.05n 16100n
let half = vecmax(v(strobe)) / 2
meas tran first_low min v(cmp) from=150n to=190n
meas tran last_high max v(cmp) from=16050n to=16090n
if first_low gt half
  echo error: comparator reads above at the start of the ramp
  quit 1
end
if last_high lt half
  echo error: comparator reads below at the end of the ramp
  quit 1
end
meas tran tflip when v(cmp)=$&half rise=1 from=150n to=16090n
let tdecide = floor(tflip / 100n) * 100n + 100n
meas tran trip find v(inp) at=$&tdecide
meas tran reference find v(vref) at=$&tdecide
let offset_mv = (trip - reference) * 1e3
echo offset_mv = $&offset_mv
.endc
.end
