* Rodlin macro

.include cells/core.spice

.subckt rodlin VDD VSS CLK EN TRIM_MODE CODE0 CODE1 CODE2 CODE3 CODE4 VREF VOUT CMP

* decision sampling, branch selection, clock gating
xgate CLK EN TRIM_MODE CMP GA GB STROBE VDD VSS gate

* two-phase clocks of both branches
xclocka CLK GA PHI1A PHI2A VDD VSS clockgen
xclockb CLK GB PHI1B PHI2B VDD VSS clockgen

* ladders and drivers
xcore VDD VSS PHI1A PHI2A PHI1B PHI2B VOUT core

* trimmed divider and its comparator
xdivider VOUT TAP CODE0 CODE1 CODE2 CODE3 CODE4 VDD VSS divider
xcomparator STROBE TAP VREF CMP VDD VSS comparator

* wire estimates of the nets that cross the macro
cwclk CLK VSS 20f
cwgate_a GA VSS 5f
cwgate_b GB VSS 5f
cwstrobe STROBE VSS 10f
cwcmp CMP VSS 10f
.ends rodlin
