tap settling after a 100 mV output step at codes 0, 15 and 31

* Supplies and reference
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref ref_source 0 1.2
Rref ref_source vref 1k

* Strobe as the gate drives it, rising 2 ns after each clock edge, falling with CLK
Vstrobe strobe_source 0 PULSE(0 {vdd} 2n 1n 1n 47n 100n)
Rstrobe strobe_source strobe 200

* Code inputs from the trim logic's rails
Rhigh vdd code_high 1k
Rlow vss code_low 1k

* Pump output: 5.5 V, stepping 100 mV at 255 ns in PHI2, through 3 kohm into 2 pF
.param step_at=255n
Vpump0 pump0 0 PWL(0 5.5 {step_at} 5.5 {step_at+1n} 5.6)
Rpump0 pump0 vout0 3k
Cload0 vout0 0 2p
Vpump15 pump15 0 PWL(0 5.5 {step_at} 5.5 {step_at+1n} 5.6)
Rpump15 pump15 vout15 3k
Cload15 vout15 0 2p
Vpump31 pump31 0 PWL(0 5.5 {step_at} 5.5 {step_at+1n} 5.6)
Rpump31 pump31 vout31 3k
Cload31 vout31 0 2p

* Divider and comparator at each code
Xdivider0 vout0 tap0 code_low code_low code_low code_low code_low vdd vss divider
Xcomparator0 strobe tap0 vref cmp0 vdd vss comparator
Cgate0 cmp0 0 10f
Xdivider15 vout15 tap15 code_high code_high code_high code_high code_low vdd vss divider
Xcomparator15 strobe tap15 vref cmp15 vdd vss comparator
Cgate15 cmp15 0 10f
Xdivider31 vout31 tap31 code_high code_high code_high code_high code_high vdd vss divider
Xcomparator31 strobe tap31 vref cmp31 vdd vss comparator
Cgate31 cmp31 0 10f

.control
set num_threads=1
save v(vout0) v(vout15) v(vout31) v(tap0) v(tap15) v(tap31)
tran 0.05n 300n

* One LSB is one code step of the threshold, 1.33 V over 31 codes at the output
let lsb = 1.33/31
let failed = 0
let worst = 0
foreach code 0 15 31
  let vout_before = -1
  let tap_before = -1
  let vout_after = -1
  let tap_after = -1
  meas tran vout_before find v(vout$code) at=250n
  meas tran tap_before find v(tap$code) at=250n
  meas tran vout_after find v(vout$code) at=275n
  meas tran tap_after find v(tap$code) at=275n

  * Check that every measure ran and the start is a divider ratio
  if vout_before < 5.4 | vout_after < vout_before + 0.08 | tap_before < 0 | tap_after < 0
    echo error: code $code was not measured
    let failed = 1
  else
    let ratio = tap_before/vout_before
    if ratio < 0.18 | ratio > 0.26
      echo error: operating point of code $code is not a divider ratio
      let failed = 1
    else
      let error_lsb = (tap_after/ratio - vout_after)/lsb
      echo ratio_code$code = $&ratio
      echo error_lsb_code$code = $&error_lsb
      if abs(error_lsb) > worst
        let worst = abs(error_lsb)
      end
    end
  end
end
if failed = 1
  quit 1
end
echo step_error_lsb = $&worst
.endc
.end
