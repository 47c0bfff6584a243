Rodlin trim controller in d_cosim, smoke run

* Supply and tester pins
VVDD vdd 0 {vdd}
VCLK clk_src 0 PULSE(0 {vdd} 0 1n 1n 49n 100n)
RCLK clk_src clk 200
CCLK clk 0 20f
VRST rst_src 0 PWL(0 0 200n 0 201n {vdd})
RRST rst_src rst_n 1k
VMODE mode_src 0 PWL(0 0 550n 0 551n {vdd})
RMODE mode_src trim_mode 1k
VSTART start_src 0 PWL(0 0 2050n 0 2051n {vdd})
RSTART start_src trim_start 1k
RFUSEH vdd fuse_high 10k
RFUSEL fuse_low 0 10k

* Comparator pattern for code 22
* The search starts at the clock edge of 2.3 us and decides every 41 cycles.
* Each level is set 20 cycles ahead of the decision that takes it, 5 ns after a
* clock edge, as the comparator latch would.
VCMP cmp_src 0 PWL(0 {vdd}
+ 8505n {vdd} 8506n 0
+ 12605n 0 12606n {vdd}
+ 20705n {vdd} 20706n 0)
RCMP cmp_src cmp 1k
CCMP cmp 0 5f

* Input bridges
* Both thresholds sit at mid-supply. A band between them gives X, and Icarus
* then counts 0 to X and X to 1 as two rising clock edges.
AIN [clk rst_n trim_mode trim_start cmp fuse_low fuse_high fuse_low fuse_high fuse_low]
+ [d_clk d_rst_n d_mode d_start d_cmp d_fuse4 d_fuse3 d_fuse2 d_fuse1 d_fuse0] to_digital
.model to_digital adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}

* Trim controller in Icarus
ACTRL [d_clk d_rst_n d_mode d_start d_cmp d_fuse4 d_fuse3 d_fuse2 d_fuse1 d_fuse0]
+ [d_code4 d_code3 d_code2 d_code1 d_code0 d_done] rodlin_ctrl_vvp
.model rodlin_ctrl_vvp d_cosim simulation="ivlng" sim_args=["rodlin_ctrl.vvp"]

* Output bridges
AOUT [d_code4 d_code3 d_code2 d_code1 d_code0 d_done]
+ [raw4 raw3 raw2 raw1 raw0 raw_done] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* Code buffers
.subckt code_buffer in out vdd vss
XN1 mid in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 mult=1
XP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 mult=1
XN2 out mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 mult=1
XP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 mult=1
.ends

RB4 raw4 gate4 500
RB3 raw3 gate3 500
RB2 raw2 gate2 500
RB1 raw1 gate1 500
RB0 raw0 gate0 500
RBD raw_done gate_done 500
XB4 gate4 code4 vdd 0 code_buffer
XB3 gate3 code3 vdd 0 code_buffer
XB2 gate2 code2 vdd 0 code_buffer
XB1 gate1 code1 vdd 0 code_buffer
XB0 gate0 code0 vdd 0 code_buffer
XBD gate_done trim_done vdd 0 code_buffer

* Divider gate loads
CL4 code4 0 20f
CL3 code3 0 20f
CL2 code2 0 20f
CL1 code1 0 20f
CL0 code0 0 20f
CLD trim_done 0 20f

.control
set num_threads=1
save vdd code4 code3 code2 code1 code0 trim_done

* Compile the controller for the Icarus shim
shell iverilog -g2012 -o rodlin_ctrl.vvp $ROOT/rtl/rodlin_ctrl.sv

tran 1n 25u

* Take the code once trim_done is up
meas tran supply avg v(vdd) from=1u to=25u
let half = 0.5*supply
let done_in_time = 0
meas tran done_at when v(trim_done)=$&half rise=1
let done_in_time = (done_at gt 22u) and (done_at lt 24u)
if done_in_time eq 0
  echo "error: trim_done did not rise between 22 and 24 us"
  quit 1
end
let settled = done_at + 500n
meas tran bit4 find v(code4) at=$&settled
meas tran bit3 find v(code3) at=$&settled
meas tran bit2 find v(code2) at=$&settled
meas tran bit1 find v(code1) at=$&settled
meas tran bit0 find v(code0) at=$&settled

* Refuse a bit that is not at a rail
let bits = half + 0*vector(5)
let bits[4] = bit4
let bits[3] = bit3
let bits[2] = bit2
let bits[1] = bit1
let bits[0] = bit0
let valid = (bits lt 0.1*supply) or (bits gt 0.9*supply)
if mean(valid) lt 1
  echo "error: a code bit is not at a rail"
  quit 1
end
let weights = 2^vector(5)
let ones = (bits gt half) * weights
let code = mean(ones) * length(ones)
echo "code = $&code"
.endc

.end
