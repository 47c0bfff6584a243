Rodlin in regulation

.include cells/rodlin.spice

.include benches/regulation_stimulus.inc

.control
set num_threads=1

* 8 us from the precharge, settled window of 2 to 8 us, 60 clock cycles
set run_end = 8u
set window_start = 2u
set window_end = 8u
.include benches/regulation_window.inc

* write VOUT on the 5 ns grid for the datasheet plot
set wr_singlescale wr_vecnames numdgt=5
wrdata regulation_vout.txt v(vout)
.endc
.end
