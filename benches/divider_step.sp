divider step response at codes 0, 15 and 31

* Supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* Code inputs from the rails through the driver's resistance
Rhigh vdd code_high 1k
Rlow vss code_low 1k

* Forced output: 5.5 V, then a 100 mV step with a 1 ns edge, through 100 ohm into the 2 pF load
Vforce force 0 PWL(0 5.5 50n 5.5 51n 5.6)
Rforce force vout 100
Cload vout 0 2p

* Code 0, code 15 and code 31, each tap loaded by an idle comparator
Xcode0 vout tap0 code_low code_low code_low code_low code_low vdd vss divider
Vsense vout vout15 0
Xcode15 vout15 tap15 code_high code_high code_high code_high code_low vdd vss divider
Xcode31 vout tap31 code_high code_high code_high code_high code_high vdd vss divider
Vref ref_source 0 1.2
Rref ref_source vref 1k
Xcompare0 vss tap0 vref cmp0 vdd vss comparator
Xcompare15 vss tap15 vref cmp15 vdd vss comparator
Xcompare31 vss tap31 vref cmp31 vdd vss comparator

.control
set num_threads=1
save v(vout) v(tap0) v(tap15) v(tap31) i(vsense)
tran 0.1n 100n

* Sample before the step and 45 ns after its start
let lsb = 1.34/31
let vout_before = -1
let vout_after = -1
meas tran vout_before find v(vout) at=49n
meas tran vout_after find v(vout) at=95n
meas tran idiv avg i(vsense) from=10n to=49n
let failed = 0
if vout_before < 5.4 | vout_before > 5.6 | vout_after < vout_before + 0.09
  echo error: output not forced as expected
  let failed = 1
end
foreach code 0 15 31
  let tap_before = -1
  let tap_after = -1
  meas tran tap_before find v(tap$code) at=49n
  meas tran tap_after find v(tap$code) at=95n
  let ratio = tap_before/vout_before
  if ratio < 0.18 | ratio > 0.26
    echo error: operating point of code $code is not a divider ratio
    let failed = 1
  end
  let expected = tap_before + ratio*(vout_after - vout_before)
  let error_lsb = (tap_after - expected)/(ratio*lsb)
  if failed = 0
    echo ratio_code$code = $&ratio
    echo step_error_lsb_code$code = $&error_lsb
  end
end
if failed = 0
  let idiv_ua = idiv*1e6
  echo idiv_ua = $&idiv_ua
else
  quit 1
end
.endc
.end
