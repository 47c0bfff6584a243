* Stimulus, loads and starting state of the regulation benches, with the
* macro instanced as xdut

* supply and its source resistance
vsupply vsupply_source 0 {vdd}
rsupply vsupply_source vdd 0.5

* bench clock, 10 MHz with 1 ns edges
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclock clock_source clk 50

* enable at once, trim mode off
venable enable_source 0 pwl(0 0 20n 0 21n {vdd})
renable enable_source en 1k
vtrim trim_source 0 0
rtrim trim_source trim_mode 1k

* nominal tap code 16
vcode4 code_high 0 {vdd}
vcode0 code_low 0 0
rcode4 code_high code4 1k
rcode3 code_low code3 1k
rcode2 code_low code2 1k
rcode1 code_low code1 1k
rcode0 code_low code0 1k

* bench reference
vreference reference_source 0 1.2
rreference reference_source vref 10k

xdut vdd 0 clk en trim_mode code0 code1 code2 code3 code4 vref vout cmp rodlin

* sensor load and the comparator output's pad load
cload vout 0 2p
ccmp cmp 0 20f

.include benches/precharge.inc
.include benches/macro_state.inc
