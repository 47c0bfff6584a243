* Simulation state shared by the whole-macro benches (startup, regulation and
* the accuracy bench's regulation deck), with the macro instanced as xdut.

* The enable latches of clockgen and the dynamic outputs of the gate's flops
* have no DC state of their own. Start them as at power-up with both branches
* off; without this the operating point leaves the latches at their metastable
* point and the start-up at ss_n20C_1v65 stops with "Timestep too small" as
* they resolve.
.nodeset v(xdut.xclockgen.enable_a_b)={vdd} v(xdut.xclockgen.enable_b_b)={vdd}
+ v(xdut.xgate.ea_b)={vdd} v(xdut.xgate.eb_b)={vdd}

* Truncation-error tolerance 2 rather than ngspice's 7: with 7 the solver
* stepped 1 to 1.2 ns across the gate's sample edge, so the count flops took
* each other's new outputs in one step and an above decision stepped the count
* down twice (regulation at ss_n20C_1v65, 0.1 ns steps in the timing bench).
.option trtol=2
