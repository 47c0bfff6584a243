comparator decision time at 1 mV

.param vref=1.2

vsupply vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 100n 1n 1n 49n 100n)
rclk clk_src clk 200
ven en 0 0
vtrim trim 0 0

* input alternating 1 mV above and below the reference
vtap tap_src 0 pwl(0 {vref+1m} 115n {vref+1m} 116n {vref-1m} 215n {vref-1m} 216n {vref+1m} 315n {vref+1m} 316n {vref-1m})
rtap tap_src inp 1k
vvref vref_src 0 {vref}
rvref vref_src vref 1k

xgate clk en trim cmp ea eb strobe vdd 0 gate
xcomparator strobe inp vref cmp vdd 0 comparator
ccmp cmp 0 20f

.control
set num_threads=1
save v(clk) v(strobe) v(cmp)
tran 0.01n 420n
let half = vecmax(v(clk)) / 2
let worst = 0
let strobe_worst = 0
let n = 2
while n le 4
  let ta = n * 100n - 10n
  let tb = n * 100n + 20n
  let tc = n * 100n + 60n
  meas tran tclk when v(clk)=$&half rise=1 from=$&ta to=$&tb
  meas tran tstrobe when v(strobe)=$&half rise=1 from=$&ta to=$&tb
  meas tran tcmp when v(cmp)=$&half cross=1 from=$&tclk to=$&tc
  if tcmp - tclk gt worst
    let worst = tcmp - tclk
  end
  if tcmp - tstrobe gt strobe_worst
    let strobe_worst = tcmp - tstrobe
  end
  let n = n + 1
end
let strobe_delay_ns = (tstrobe - tclk) * 1e9
let decision_1mv_ns = worst * 1e9
let resolve_1mv_ns = strobe_worst * 1e9
echo strobe_delay_ns = $&strobe_delay_ns
echo decision_1mv_ns = $&decision_1mv_ns
echo resolve_1mv_ns = $&resolve_1mv_ns
.endc
.end
