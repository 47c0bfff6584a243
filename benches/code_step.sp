tap settling after the trim logic's largest code steps

* Supplies and reference
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref ref_source 0 1.2
Rref ref_source vref 1k

* Strobe as the gate drives it, rising 2 ns after each clock edge
Vstrobe strobe_source 0 PULSE(0 {vdd} 2n 1n 1n 47n 100n)
Rstrobe strobe_source strobe 200

* Tester forcing each pad at the target through 1 kohm
Vforce force 0 5.5
Rforce16 force vout16 1k
Cpad16 vout16 0 2p
Rforce24 force vout24 1k
Cpad24 vout24 0 2p

* Code lines from the rails through the logic's buffers, one code change
* at 1.005 us, just after a rising clock edge as the trim logic makes it
Rhigh vdd code_high 1k
Rlow vss code_low 1k
Vstep step_source 0 PWL(0 0 1.005u 0 1.006u {vdd})
Rstep step_source code_step 1k

* Code 0 to 16 (every switch level changes) and 16 to 24 (the MSB's step)
Xdivider16 vout16 tap16 code_low code_low code_low code_low code_step vdd vss divider
Xcomparator16 strobe tap16 vref cmp16 vdd vss comparator
Cgate16 cmp16 0 5f
Xdivider24 vout24 tap24 code_low code_low code_low code_step code_high vdd vss divider
Xcomparator24 strobe tap24 vref cmp24 vdd vss comparator
Cgate24 cmp24 0 5f

.control
set num_threads=1
save v(tap16) v(tap24) v(vout16) v(vout24)
tran 5n 5u
let t_stop = time[length(time) - 1]
if t_stop < 5u - 1n
  echo "code_step: the run ended at $&t_stop s"
  quit 1
end

* One LSB of the threshold is 1.33 V over 31 codes at the output, taken to
* the tap by its ratio. The final value is the mean of the last 0.5 us.
linearize v(tap16) v(tap24) v(vout16)
let ratio = v(tap16)[999] / v(vout16)[999]
let limit = 0.15 * 1.33 / 31 * ratio
let trial_cycles = 0
foreach code 16 24
  let final = mean(v(tap$code)[900,999])
  let change = final - v(tap$code)[200]
  let settled = 1
  let cycle = 40
  while cycle gt 10
    if abs(v(tap$code)[20 * cycle] - final) gt limit
      let settled = cycle - 9
      break
    end
    let cycle = cycle - 1
  end
  if abs(change) lt 20 * limit
    echo "code_step: the step to code $code was not seen"
    quit 1
  end
  * Still outside the limit 30 cycles after the step: the count would only
  * be the window's length, so the run has no figure
  if settled gt 30
    echo "code_step: the tap to code $code had not settled 30 cycles after the step"
    quit 1
  end
  echo "cycles_to_code$code = $&settled"
  if settled gt trial_cycles
    let trial_cycles = settled
  end
end
echo "trial_cycles = $&trial_cycles"
.endc
.end
