Rodlin in long regulation

.include cells/rodlin.spice

.include benches/regulation_stimulus.inc

.control
set num_threads=1

* 22 us from the precharge, settled window of 8 to 22 us, 140 clock cycles:
* 8 us lets the loop leave the precharge's pattern, and 140 cycles hold the
* loop's rarer sequences
set run_end = 22u
set window_start = 8u
set window_end = 22u
.include benches/regulation_window.inc
.endc
.end
