regulation timing: gate and clockgen from a bench-driven decision sequence

* supplies
vsupply_gate vdd_gate 0 {vdd}
vsupply_clockgen vdd_clockgen 0 {vdd}

* clock through 50 ohm with 1 ns edges
vclk clk_src 0 pulse(0 {vdd} 100n 1n 1n 49n 100n)
rclk clk_src clk 50

* EN and TRIM_MODE change in mid-cycle, during phase 1
ven en_src 0 pwl(0 0 140n 0 141n {vdd} 3340n {vdd} 3341n 0 3640n 0 3641n {vdd})
ren en_src en 1k
vtrim trim_src 0 pwl(0 0 3940n 0 3941n {vdd} 4240n {vdd} 4241n 0)
rtrim trim_src trim 1k

* comparator output: preset to above 2 ns after CLK, a below decision 5 ns later.
* Decisions of cycles 1 to 51 (b below, a above), written into the PWL one
* cycle per 100 ns:
*   b bbbbb aa b aaa bbb aa bbabbb bbb bbb abaa aba aba aba bbaaabbab
* They hold a single above at each strength, a second above stepping down to
* A and at A, runs of three belows stepping up from A and B and at A and B, an
* above just after a run that stepped up, and an above just after EN and
* TRIM_MODE release the count.
vcmp cmp_src 0 pwl(
+ 0n {vdd} 105n {vdd} 106n 0 202n 0 203n {vdd}
+ 205n {vdd} 206n 0 302n 0 303n {vdd} 305n {vdd}
+ 306n 0 402n 0 403n {vdd} 405n {vdd} 406n 0
+ 502n 0 503n {vdd} 505n {vdd} 506n 0 602n 0
+ 603n {vdd} 605n {vdd} 606n 0 702n 0 703n {vdd}
+ 905n {vdd} 906n 0 1002n 0 1003n {vdd} 1305n {vdd}
+ 1306n 0 1402n 0 1403n {vdd} 1405n {vdd} 1406n 0
+ 1502n 0 1503n {vdd} 1505n {vdd} 1506n 0 1602n 0
+ 1603n {vdd} 1805n {vdd} 1806n 0 1902n 0 1903n {vdd}
+ 1905n {vdd} 1906n 0 2002n 0 2003n {vdd} 2105n {vdd}
+ 2106n 0 2202n 0 2203n {vdd} 2205n {vdd} 2206n 0
+ 2302n 0 2303n {vdd} 2305n {vdd} 2306n 0 2402n 0
+ 2403n {vdd} 2405n {vdd} 2406n 0 2502n 0 2503n {vdd}
+ 2505n {vdd} 2506n 0 2602n 0 2603n {vdd} 2605n {vdd}
+ 2606n 0 2702n 0 2703n {vdd} 2705n {vdd} 2706n 0
+ 2802n 0 2803n {vdd} 2805n {vdd} 2806n 0 2902n 0
+ 2903n {vdd} 2905n {vdd} 2906n 0 3002n 0 3003n {vdd}
+ 3105n {vdd} 3106n 0 3202n 0 3203n {vdd} 3505n {vdd}
+ 3506n 0 3602n 0 3603n {vdd} 3805n {vdd} 3806n 0
+ 3902n 0 3903n {vdd} 4105n {vdd} 4106n 0 4202n 0
+ 4203n {vdd} 4305n {vdd} 4306n 0 4402n 0 4403n {vdd}
+ 4405n {vdd} 4406n 0 4502n 0 4503n {vdd} 4805n {vdd}
+ 4806n 0 4902n 0 4903n {vdd} 4905n {vdd} 4906n 0
+ 5002n 0 5003n {vdd} 5105n {vdd} 5106n 0
+ )
rcmp cmp_src cmp 1k

* blocks under test
xgate clk en trim cmp ea eb strobe vdd_gate 0 gate
xclockgen clk ea eb phi1a phi2a phi1b phi2b vdd_clockgen 0 clockgen

* loads: five driver inputs and their wire on each phase, comparator and wire on STROBE
cphi1a phi1a 0 15f
cphi2a phi2a 0 15f
cphi1b phi1b 0 15f
cphi2b phi2b 0 15f
cstrobe strobe 0 15f
cea ea 0 5f
ceb eb 0 5f

.control
set num_threads=1
save v(clk) v(strobe) v(ea) v(eb) v(phi1a) v(phi2a) v(phi1b) v(phi2b)
save v(xgate.sample) v(xclockgen.phase1_b) v(xclockgen.phase2_b) v(xgate.t1) v(xgate.t2)
tran 0.1n 5230n

* strength expected at each CLK rising edge: 0 skip, 1 A, 2 B, 3 A and B
compose expected values 0 3 3 3 3 3 0 0 2 0 0 0 1 1 1 0 0 1 1 0 1 1 1 2 2 2 3 3 3 0 3 0 0 0 0 0 0 2 0 0 0 0 3 3 0 0 0 1 1 0 1
let cycles = length(expected)

let supply = vecmax(v(clk))
let half = supply / 2
let low = supply * 0.1
let high = supply * 0.9

let table_errors = 0
let missing = 0
let nonoverlap_min = 1
let nonoverlap_max = 0
let phi1_delay_min = 1
let phi1_delay_max = 0
let strobe_delay_min = 1
let strobe_delay_max = 0
let sample_delay_min = 1
let enable_margin = 1
let width_error = 0
let hold_error = 0
let pumped_a = 0
let pumped_b = 0
let previous_a = 0
let previous_b = 0

let n = 1
while n le cycles
  let index = n - 1
  let ta = n * 100n - 5n
  let tb = n * 100n + 20n
  let tmid = n * 100n + 50n
  let tend = n * 100n + 99n

  * edges common to every cycle
  let tclk = -1
  let tstrobe = -1
  let tsample = -1
  let tphase1 = -1
  let tphase1_end = -1
  let tphase2 = -1
  meas tran tclk when v(clk)=$&half rise=1 from=$&ta to=$&tb
  meas tran tstrobe when v(strobe)=$&half rise=1 from=$&ta to=$&tb
  meas tran tsample when v(xgate.sample)=$&half rise=1 from=$&ta to=$&tmid
  meas tran tphase1 when v(xclockgen.phase1_b)=$&half fall=1 from=$&ta to=$&tmid
  meas tran tphase1_end when v(xclockgen.phase1_b)=$&half rise=1 from=$&tphase1 to=$&tend
  meas tran tphase2 when v(xclockgen.phase2_b)=$&half fall=1 from=$&tmid to=$&tend
  if tclk lt 0 or tstrobe lt 0 or tsample lt 0 or tphase1 lt 0 or tphase1_end lt 0 or tphase2 lt 0
    let missing = missing + 1
    echo cycle $&n: an edge of CLK, STROBE, the sample clock or a phase was not found
  end
  let strobe_delay = tstrobe - tclk
  let sample_delay = tsample - tstrobe
  let phi1_delay = tphase1 - tclk
  let gap = tphase2 - tphase1_end
  let candidate = strobe_delay
  if candidate lt strobe_delay_min
    let strobe_delay_min = candidate
  end
  let candidate = strobe_delay
  if candidate gt strobe_delay_max
    let strobe_delay_max = candidate
  end
  let candidate = sample_delay
  if candidate lt sample_delay_min
    let sample_delay_min = candidate
  end
  let candidate = phi1_delay
  if candidate lt phi1_delay_min
    let phi1_delay_min = candidate
  end
  let candidate = phi1_delay
  if candidate gt phi1_delay_max
    let phi1_delay_max = candidate
  end
  let candidate = gap
  if candidate lt nonoverlap_min
    let nonoverlap_min = candidate
  end
  let candidate = gap
  if candidate gt nonoverlap_max
    let nonoverlap_max = candidate
  end
  let width1 = tphase1_end - tphase1
  let width2 = n * 100n + 100n - tphase2

  * last change of each enable before phase 1
  let tlast = tphase1 - 0.01n
  meas tran ea_start find v(ea) at=$&tclk
  meas tran ea_end find v(ea) at=$&tlast
  meas tran eb_start find v(eb) at=$&tclk
  meas tran eb_end find v(eb) at=$&tlast
  if (ea_start gt half) ne (ea_end gt half)
    let tea = -1
    meas tran tea when v(ea)=$&half cross=LAST from=$&tclk to=$&tlast
    if tea lt 0
      let missing = missing + 1
    end
    let candidate = tphase1 - tea
    if candidate lt enable_margin
      let enable_margin = candidate
    end
  end
  if (eb_start gt half) ne (eb_end gt half)
    let teb = -1
    meas tran teb when v(eb)=$&half cross=LAST from=$&tclk to=$&tlast
    if teb lt 0
      let missing = missing + 1
    end
    let candidate = tphase1 - teb
    if candidate lt enable_margin
      let enable_margin = candidate
    end
  end

  * phases seen in this cycle against the expected strength
  meas tran a1 max v(phi1a) from=$&tclk to=$&tmid
  meas tran a2 max v(phi2a) from=$&tmid to=$&tend
  meas tran b1 max v(phi1b) from=$&tclk to=$&tmid
  meas tran b2 max v(phi2b) from=$&tmid to=$&tend
  let seen_a = a1 gt half
  let seen_b = b1 gt half
  let seen = seen_a + 2 * seen_b
  let wrong = 0
  if seen ne expected[index]
    let wrong = 1
  end
  if (a2 gt half) ne seen_a
    let wrong = 1
  end
  if (b2 gt half) ne seen_b
    let wrong = 1
  end
  if wrong eq 1
    let wanted = expected[index]
    echo cycle $&n: expected strength $&wanted, phases show $&seen
  end
  let table_errors = table_errors + wrong

  * width of each branch phase against the common phase
  let branch = 0
  while branch lt 2
    let pumped = seen_a
    if branch eq 1
      let pumped = seen_b
    end
    if pumped eq 1
      let p1r = -1
      let p1f = -1
      let p2r = -1
      let p2f = -1
      let tnext = n * 100n + 110n
      if branch eq 0
        meas tran p1r when v(phi1a)=$&half rise=1 from=$&tclk to=$&tmid
        meas tran p1f when v(phi1a)=$&half fall=1 from=$&tclk to=$&tend
        meas tran p2r when v(phi2a)=$&half rise=1 from=$&tmid to=$&tend
        meas tran p2f when v(phi2a)=$&half fall=1 from=$&tmid to=$&tnext
      else
        meas tran p1r when v(phi1b)=$&half rise=1 from=$&tclk to=$&tmid
        meas tran p1f when v(phi1b)=$&half fall=1 from=$&tclk to=$&tend
        meas tran p2r when v(phi2b)=$&half rise=1 from=$&tmid to=$&tend
        meas tran p2f when v(phi2b)=$&half fall=1 from=$&tmid to=$&tnext
      end
      if p1r lt 0 or p1f lt 0 or p2r lt 0 or p2f lt 0
        let missing = missing + 1
        echo cycle $&n: an edge of a pumped branch was not found
      end
      let gap = p2r - p1f
      let candidate = gap
      if candidate lt nonoverlap_min
        let nonoverlap_min = candidate
      end
      let candidate = gap
      if candidate gt nonoverlap_max
        let nonoverlap_max = candidate
      end
      if abs(p1f - p1r - width1) gt 1n or abs(p2f - p2r - width2) gt 1n
        let width_error = width_error + 1
        echo cycle $&n: a branch phase is shorter than the common phase
      end
    end
    let branch = branch + 1
  end

  * dynamic enables hold through the second half of the cycle
  let th1 = n * 100n + 55n
  let th2 = n * 100n + 100n
  meas tran hold_start find v(ea) at=$&th1
  meas tran hold_low min v(ea) from=$&th1 to=$&th2
  meas tran hold_high max v(ea) from=$&th1 to=$&th2
  if hold_start gt half
    let candidate = supply - hold_low
    if candidate gt hold_error
      let hold_error = candidate
    end
  else
    let candidate = hold_high
    if candidate gt hold_error
      let hold_error = candidate
    end
  end
  meas tran hold_start find v(eb) at=$&th1
  meas tran hold_low min v(eb) from=$&th1 to=$&th2
  meas tran hold_high max v(eb) from=$&th1 to=$&th2
  if hold_start gt half
    let candidate = supply - hold_low
    if candidate gt hold_error
      let hold_error = candidate
    end
  else
    let candidate = hold_high
    if candidate gt hold_error
      let hold_error = candidate
    end
  end

  let pumped_a = pumped_a + seen_a
  let pumped_b = pumped_b + seen_b
  let n = n + 1
end

* runt pulses: every rise over 10 % must also pass 90 %
let early = time lt 100n
let first = mean(early) * length(early)
let judged = time lt 5195n
let last = mean(judged) * length(judged)
let runts = 0
let rises = 0
let phase = 0
while phase lt 4
  if phase eq 0
    let wave = v(phi1a)
  end
  if phase eq 1
    let wave = v(phi2a)
  end
  if phase eq 2
    let wave = v(phi1b)
  end
  if phase eq 3
    let wave = v(phi2b)
  end
  let over = wave[first,last-1] gt low
  let edges = over[1,last-first-1] - over[0,last-first-2]
  let rising = edges gt 0
  let rises_low = mean(rising) * length(rising)
  let over = wave[first,last-1] gt high
  let edges = over[1,last-first-1] - over[0,last-first-2]
  let rising = edges gt 0
  let rises_high = mean(rising) * length(rising)
  let runts = runts + abs(rises_low - rises_high)
  let rises = rises + rises_low
  let phase = phase + 1
end
let expected_rises = 2 * (pumped_a + pumped_b)
if rises ne expected_rises
  echo error: $&rises phase pulses for $&expected_rises pumped phases
  let runts = runts + abs(rises - expected_rises)
end
let short_phases = runts + width_error

if missing gt 0
  echo error: $&missing measurements did not happen
  quit 1
end
if pumped_a + pumped_b lt 20
  echo error: too few pumped cycles to judge the timing
  quit 1
end

let nonoverlap_min_ns = nonoverlap_min * 1e9
let nonoverlap_max_ns = nonoverlap_max * 1e9
let phi1_delay_ns = phi1_delay_min * 1e9
let phi1_delay_max_ns = phi1_delay_max * 1e9
let enable_margin_ns = enable_margin * 1e9
let sample_delay_ns = sample_delay_min * 1e9
let strobe_delay_ns = strobe_delay_max * 1e9
let strobe_delay_min_ns = strobe_delay_min * 1e9
let hold_droop_v = hold_error
echo nonoverlap_min_ns = $&nonoverlap_min_ns
echo nonoverlap_max_ns = $&nonoverlap_max_ns
echo phi1_delay_ns = $&phi1_delay_ns
echo phi1_delay_max_ns = $&phi1_delay_max_ns
echo enable_margin_ns = $&enable_margin_ns
echo sample_delay_ns = $&sample_delay_ns
echo strobe_delay_ns = $&strobe_delay_ns
echo strobe_delay_min_ns = $&strobe_delay_min_ns
echo short_phases = $&short_phases
echo table_errors = $&table_errors
echo hold_droop_v = $&hold_droop_v
.endc
.end
