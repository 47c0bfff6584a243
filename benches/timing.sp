regulation timing: gate, comparator and two clockgens

.param vref=1.2 step=40m

* supply of each block
vsupply_gate vdd_gate 0 {vdd}
vsupply_comparator vdd_comparator 0 {vdd}
vsupply_clockgen vdd_clockgen 0 {vdd}

* bench clock, enable, trim mode and reference through source impedance
vclk clk_src 0 pulse(0 {vdd} 100n 1n 1n 49n 100n)
rclk clk_src clk 200
ven en_src 0 pwl(0 0 250n 0 251n {vdd} 3170n {vdd} 3171n 0 3350n 0 3351n {vdd})
ren en_src en 1k
vtrim trim_src 0 pwl(0 0 2530n 0 2531n {vdd} 2830n {vdd} 2831n 0)
rtrim trim_src trim 1k
vvref vref_src 0 {vref}
rvref vref_src vref 1k
cvref vref 0 1p

* divider tap: high impedance with MIM load, stepped after each decision
vtap tap_src 0 pwl(
+ 0 {vref-step} 115n {vref-step} 116n {vref+step} 215n {vref+step}
+ 216n {vref-step} 415n {vref-step} 416n {vref+step} 515n {vref+step}
+ 516n {vref-step} 615n {vref-step} 616n {vref+step} 715n {vref+step}
+ 716n {vref-step} 915n {vref-step} 916n {vref+step} 1015n {vref+step}
+ 1016n {vref-step} 1315n {vref-step} 1316n {vref+step} 1415n {vref+step}
+ 1416n {vref-step} 1815n {vref-step} 1816n {vref+step} 1915n {vref+step}
+ 1916n {vref-step} 2415n {vref-step} 2416n {vref+step} 2515n {vref+step}
+ 2516n {vref-step} 2615n {vref-step} 2616n {vref+step} 2715n {vref+step}
+ 2716n {vref-step} 3315n {vref-step} 3316n {vref+step} 3415n {vref+step}
+ 3416n {vref-step})
rtap tap_src inp 100k
ctap inp 0 300f
vkick inp inp_pin 0

* blocks under test
xgate clk en trim cmp ga gb strobe vdd_gate 0 gate
xcomparator strobe inp_pin vref cmp vdd_comparator 0 comparator
xclockgen_a clk ga phi1a phi2a vdd_clockgen 0 clockgen
xclockgen_b clk gb phi1b phi2b vdd_clockgen 0 clockgen

* first driver inverters and the CMP pin
cphi1a phi1a 0 50f
cphi2a phi2a 0 50f
cphi1b phi1b 0 50f
cphi2b phi2b 0 50f
ccmp cmp 0 20f

.control
set num_threads=1
save v(clk) v(strobe) v(cmp) v(ga) v(gb) v(phi1a) v(phi2a) v(phi1b) v(phi2b) v(inp)
save i(vsupply_gate) i(vsupply_comparator) i(vsupply_clockgen) i(vkick)
tran 0.02n 3720n

* decision and mode of each CLK rising edge
compose below values 1 0 1 1 0 1 0 1 1 0 1 1 1 0 1 1 1 1 0 1 1 1 1 1 0 1 0 1 1 1 1 1 1 0 1 1
compose enabled values 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 1 1 1
compose trimming values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 0 0 0 0 0 0 0 0

let supply = vecmax(v(clk))
let half = supply / 2
let low = supply * 0.1
let high = supply * 0.9

let table_errors = 0
let decision_errors = 0
let glitches = 0
let count = 3
let toggle = 0
let nonoverlap_min = 1
let nonoverlap_rise_min = 1
let nonoverlap_fall_min = 1
let nonoverlap_fall_max = 0
let phi1_delay_min = 1
let decision_max = 0
let enable_change_max = 0
let width_min = 1
let previous_a = 0
let previous_b = 0
let pumped_a = 0
let pumped_b = 0

let n = 1
while n le 36
  let index = n - 1
  let ta = n * 100n - 10n
  let tb = n * 100n + 20n
  meas tran tclk when v(clk)=$&half rise=1 from=$&ta to=$&tb

  * expected branches from the decision table
  let expect_a = 0
  let expect_b = 0
  if enabled[index] eq 0
    let count = 3
    let toggle = 0
  else
    if below[index] eq 1
      if trimming[index] eq 0
        if count ge 3
          let expect_a = 1
          let expect_b = 1
        else
          if toggle eq 0
            let expect_a = 1
          else
            let expect_b = 1
          end
          let toggle = 1 - toggle
        end
      end
      if count lt 3
        let count = count + 1
      end
    else
      let count = 0
    end
  end

  * decision held by CMP
  let tcheck = tclk + 30n
  meas tran cmp_level find v(cmp) at=$&tcheck
  let above_read = cmp_level gt half
  if above_read eq below[index]
    let decision_errors = decision_errors + 1
  end
  if n gt 1
    if below[index] ne below[index - 1]
      let tc = tclk + 40n
      meas tran tcmp when v(cmp)=$&half cross=1 from=$&tclk to=$&tc
      let decision = tcmp - tclk
      if decision gt decision_max
        let decision_max = decision
      end
    end
  end

  * phases seen in each half of the cycle
  let t1 = tclk + 50n
  let t2 = tclk + 45n
  let t3 = tclk + 99n
  meas tran a1 max v(phi1a) from=$&tclk to=$&t1
  meas tran a2 max v(phi2a) from=$&t2 to=$&t3
  meas tran b1 max v(phi1b) from=$&tclk to=$&t1
  meas tran b2 max v(phi2b) from=$&t2 to=$&t3
  let seen_a = a1 gt half
  let seen_b = b1 gt half
  if seen_a ne expect_a
    let table_errors = table_errors + 1
  else
    if seen_b ne expect_b
      let table_errors = table_errors + 1
    end
  end
  if (a2 gt half) ne seen_a
    let table_errors = table_errors + 1
  end
  if (b2 gt half) ne seen_b
    let table_errors = table_errors + 1
  end

  * edges of each pumped branch
  let branch = 0
  while branch lt 2
    if branch eq 0
      let seen = seen_a
      let previous = previous_a
    else
      let seen = seen_b
      let previous = previous_b
    end
    if seen eq 1
      let t4 = tclk + 60n
      let t5 = tclk + 110n
      let t6 = tclk - 5n
      let t7 = tclk + 10n
      if branch eq 0
        meas tran p1r when v(phi1a)=$&half rise=1 from=$&tclk to=$&t1
        meas tran p1f when v(phi1a)=$&half fall=1 from=$&tclk to=$&t4
        meas tran p2r when v(phi2a)=$&half rise=1 from=$&t2 to=$&t3
        meas tran p2f when v(phi2a)=$&half fall=1 from=$&t3 to=$&t5
        if previous eq 1
          meas tran p2f_last when v(phi2a)=$&half fall=1 from=$&t6 to=$&t7
        end
      else
        meas tran p1r when v(phi1b)=$&half rise=1 from=$&tclk to=$&t1
        meas tran p1f when v(phi1b)=$&half fall=1 from=$&tclk to=$&t4
        meas tran p2r when v(phi2b)=$&half rise=1 from=$&t2 to=$&t3
        meas tran p2f when v(phi2b)=$&half fall=1 from=$&t3 to=$&t5
        if previous eq 1
          meas tran p2f_last when v(phi2b)=$&half fall=1 from=$&t6 to=$&t7
        end
      end
      let delay = p1r - tclk
      if delay lt phi1_delay_min
        let phi1_delay_min = delay
      end
      let gap = p2r - p1f
      if gap lt nonoverlap_fall_min
        let nonoverlap_fall_min = gap
      end
      if gap gt nonoverlap_fall_max
        let nonoverlap_fall_max = gap
      end
      if previous eq 1
        let gap = p1r - p2f_last
        if gap lt nonoverlap_rise_min
          let nonoverlap_rise_min = gap
        end
      end
      let width = p1f - p1r
      if width lt width_min
        let width_min = width
      end
      let width = p2f - p2r
      if width lt width_min
        let width_min = width
      end
    end
    let branch = branch + 1
  end

  * moment the branch enables change
  if seen_a ne previous_a
    let tc = tclk + 40n
    meas tran tga when v(ga)=$&half cross=1 from=$&tclk to=$&tc
    if tga - tclk gt enable_change_max
      let enable_change_max = tga - tclk
    end
  end
  if seen_b ne previous_b
    let tc = tclk + 40n
    meas tran tgb when v(gb)=$&half cross=1 from=$&tclk to=$&tc
    if tgb - tclk gt enable_change_max
      let enable_change_max = tgb - tclk
    end
  end

  let pumped_a = pumped_a + seen_a
  let pumped_b = pumped_b + seen_b
  let previous_a = seen_a
  let previous_b = seen_b
  let n = n + 1
end

* runt pulses: every pulse must cross both 10 % and 90 %, once per pumped cycle
* Count from the first CLK edge, because the enables are registered and
* take their first defined value there, up to the end of the last cycle.
let early = time lt 100n
let first = mean(early) * length(early)
let judged = time lt 3700n
let last = mean(judged) * length(judged)
let glitches = 0
let phase = 0
while phase lt 4
  if phase eq 0
    let wave = v(phi1a)
    let pulses = pumped_a
  end
  if phase eq 1
    let wave = v(phi2a)
    let pulses = pumped_a
  end
  if phase eq 2
    let wave = v(phi1b)
    let pulses = pumped_b
  end
  if phase eq 3
    let wave = v(phi2b)
    let pulses = pumped_b
  end
  let over = wave[first,last-1] gt low
  let edges = over[1,last-first-1] - over[0,last-first-2]
  let rising = edges gt 0
  let rises_low = mean(rising) * length(rising)
  let over = wave[first,last-1] gt high
  let edges = over[1,last-first-1] - over[0,last-first-2]
  let rising = edges gt 0
  let rises_high = mean(rising) * length(rising)
  let glitches = glitches + abs(rises_low - rises_high) + abs(rises_low - pulses)
  echo phase $&phase: $&rises_low pulses over 10 %, $&rises_high over 90 %, $&pulses expected
  let phase = phase + 1
end
if width_min lt 20n
  let glitches = glitches + 1
end

* kickback on the tap in two steady cycles
meas tran tk1 when v(clk)=$&half rise=1 from=1590n to=1620n
let tk2 = tk1 + 40n
let tk3 = tk1 - 2n
meas tran kick_charge integ i(vkick) from=$&tk1 to=$&tk2
meas tran tap_high max v(inp) from=$&tk3 to=$&tk2
meas tran tap_low min v(inp) from=$&tk3 to=$&tk2
let tk4 = tk1 + 48n
let tk5 = tk1 + 90n
meas tran reset_charge integ i(vkick) from=$&tk4 to=$&tk5

* tap moved by the kick before the latch resolves
meas tran tk6 when v(strobe)=$&half rise=1 from=$&tk1 to=$&tk2
let tk7 = tk6 - 0.2n
let tk8 = tk6 + 0.4n
meas tran tap_before find v(inp) at=$&tk7
meas tran tap_deciding find v(inp) at=$&tk8

* mean supply current of each block over the regulation window
meas tran gate_current avg i(vsupply_gate) from=300n to=3100n
meas tran comparator_current avg i(vsupply_comparator) from=300n to=3100n
meas tran clockgen_current avg i(vsupply_clockgen) from=300n to=3100n

let nonoverlap_min = nonoverlap_fall_min
if nonoverlap_rise_min lt nonoverlap_min
  let nonoverlap_min = nonoverlap_rise_min
end
let pumped = pumped_a + pumped_b
if pumped lt 20
  echo error: too few pumped cycles to judge the timing
  quit 1
end
if decision_max le 0
  echo error: no decision edge was measured
  quit 1
end

let nonoverlap_min_ns = nonoverlap_min * 1e9
let nonoverlap_rise_min_ns = nonoverlap_rise_min * 1e9
let nonoverlap_fall_min_ns = nonoverlap_fall_min * 1e9
let nonoverlap_fall_max_ns = nonoverlap_fall_max * 1e9
let phi1_delay_min_ns = phi1_delay_min * 1e9
let decision_ns = decision_max * 1e9
let enable_change_ns = enable_change_max * 1e9
let phase_width_min_ns = width_min * 1e9
let kick_fc = kick_charge * 1e15
let reset_kick_fc = reset_charge * 1e15
let tap_disturbance_mv = (tap_high - tap_low) * 1e3
let kick_at_decision_mv = (tap_deciding - tap_before) * 1e3
let idd_gate_ua = -gate_current * 1e6
let idd_comparator_ua = -comparator_current * 1e6
let idd_clockgen_ua = -clockgen_current * 1e6
let idd_ua = idd_gate_ua + idd_comparator_ua + idd_clockgen_ua
echo nonoverlap_min_ns = $&nonoverlap_min_ns
echo nonoverlap_rise_min_ns = $&nonoverlap_rise_min_ns
echo nonoverlap_fall_min_ns = $&nonoverlap_fall_min_ns
echo nonoverlap_fall_max_ns = $&nonoverlap_fall_max_ns
echo phi1_delay_min_ns = $&phi1_delay_min_ns
echo phase_width_min_ns = $&phase_width_min_ns
echo decision_ns = $&decision_ns
echo enable_change_ns = $&enable_change_ns
echo table_errors = $&table_errors
echo decision_errors = $&decision_errors
echo glitches = $&glitches
echo kick_fc = $&kick_fc
echo reset_kick_fc = $&reset_kick_fc
echo tap_disturbance_mv = $&tap_disturbance_mv
echo kick_at_decision_mv = $&kick_at_decision_mv
echo idd_gate_ua = $&idd_gate_ua
echo idd_comparator_ua = $&idd_comparator_ua
echo idd_clockgen_ua = $&idd_clockgen_ua
echo idd_ua = $&idd_ua
.endc
.end
