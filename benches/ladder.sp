Rodlin pump core at two load points for each strength

* The core, extracted or schematic, comes with the cells of the run.

* branch enables and the forced output
.param on_a=1 on_b=1 vforce=5.3

* bench phases in the macro's timing, one pair for each branch
vphi1a phi1a_source 0 pulse(0 {vdd * on_a} 11.5n 1n 1n 38n 100n)
vphi2a phi2a_source 0 pulse(0 {vdd * on_a} 54.5n 1n 1n 45n 100n)
vphi1b phi1b_source 0 pulse(0 {vdd * on_b} 11.5n 1n 1n 38n 100n)
vphi2b phi2b_source 0 pulse(0 {vdd * on_b} 54.5n 1n 1n 45n 100n)
rphi1a phi1a_source phi1a 300
rphi2a phi2a_source phi2a 300
rphi1b phi1b_source phi1b 300
rphi2b phi2b_source phi2b 300
vsupply vdd 0 {vdd}

xcore vdd 0 phi1a phi2a phi1b phi2b vout core

* VOUT forced through a tester-like source impedance
vload vload_source 0 {vforce}
rload vload_source vout 1k
cload vout 0 2p

* pump nodes started on a straight line from VDD to VOUT to shorten settling
.ic v(vout)={vforce}
+ v(xcore.na1)={vdd + 1 * (vforce - vdd) / 11} v(xcore.nb1)={vdd + 1 * (vforce - vdd) / 11}
+ v(xcore.na2)={vdd + 2 * (vforce - vdd) / 11} v(xcore.nb2)={vdd + 2 * (vforce - vdd) / 11}
+ v(xcore.na3)={vdd + 3 * (vforce - vdd) / 11} v(xcore.nb3)={vdd + 3 * (vforce - vdd) / 11}
+ v(xcore.na4)={vdd + 4 * (vforce - vdd) / 11} v(xcore.nb4)={vdd + 4 * (vforce - vdd) / 11}
+ v(xcore.na5)={vdd + 5 * (vforce - vdd) / 11} v(xcore.nb5)={vdd + 5 * (vforce - vdd) / 11}
+ v(xcore.na6)={vdd + 6 * (vforce - vdd) / 11} v(xcore.nb6)={vdd + 6 * (vforce - vdd) / 11}
+ v(xcore.na7)={vdd + 7 * (vforce - vdd) / 11} v(xcore.nb7)={vdd + 7 * (vforce - vdd) / 11}
+ v(xcore.na8)={vdd + 8 * (vforce - vdd) / 11} v(xcore.nb8)={vdd + 8 * (vforce - vdd) / 11}
+ v(xcore.na9)={vdd + 9 * (vforce - vdd) / 11} v(xcore.nb9)={vdd + 9 * (vforce - vdd) / 11}
+ v(xcore.na10)={vdd + 10 * (vforce - vdd) / 11} v(xcore.nb10)={vdd + 10 * (vforce - vdd) / 11}

.control
set num_threads=1
save i(vload) v(vout)

* strengths A alone, B alone, and A with B at load points 5.3 V and 5.5 V
let strength = 0
while strength lt 3
  let point = 0
  while point lt 2
    let force = 5.3 + 0.2 * point
    let enable_a = 1 - (strength eq 1)
    let enable_b = 1 - (strength eq 0)
    alterparam vforce = $&force
    alterparam on_a = $&enable_a
    alterparam on_b = $&enable_b
    reset
    tran 0.5n 10u

    * mean output current of the last 3 us, refused while it still moves
    let i_late = -1
    let i_early = -1
    let v_late = -1
    meas tran i_late avg i(vload) from=7u to=10u
    meas tran i_early avg i(vload) from=5u to=7u
    meas tran v_late avg v(vout) from=7u to=10u
    if i_late le 0 or i_early le 0 or v_late le 0
      echo "ladder: no output current at strength $&strength, load point $&point"
      quit 1
    end
    if abs(i_late - i_early) gt 0.03 * i_late
      echo "ladder: output current still moving at strength $&strength, load point $&point"
      quit 1
    end
    if point eq 0
      set i_low = "$&i_late"
      set v_low = "$&v_late"
    else
      set i_high = "$&i_late"
      set v_high = "$&v_late"
    end
    destroy all
    setplot const
    let point = point + 1
  end

  * equivalent circuit, and the gross step per cycle at 5.5 V into Cout = 2.2 pF
  let rcp = ($v_low - $v_high) / ($i_high - $i_low)
  let voc = $v_low + $i_low * rcp
  let rcp_mohm = rcp / 1e6
  let step_mv = $i_high / 10e6 / 2.2e-12 * 1e3
  if strength eq 0
    set name = a
  end
  if strength eq 1
    set name = b
  end
  if strength eq 2
    set name = ab
  end
  echo "voc_{$name}_v = $&voc"
  echo "rcp_{$name}_mohm = $&rcp_mohm"
  echo "step_{$name}_mv = $&step_mv"
  let strength = strength + 1
end
.endc
.end
