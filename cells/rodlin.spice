* Rodlin macro

* The pump core is a leaf of the sign-off: its extraction, or its schematic
* (build/core_wired.spice), comes with the cells of each run.

.subckt rodlin VDD VSS CLK EN TRIM_MODE CODE0 CODE1 CODE2 CODE3 CODE4 VREF VOUT CMP

* decision sampling, strength count, strobe
xgate CLK EN TRIM_MODE CMP EA EB STROBE VDD VSS gate

* one non-overlap generator, gated per branch
xclockgen CLK EA EB PHI1A PHI2A PHI1B PHI2B VDD VSS clockgen

* branch A (one third) and branch B (two thirds) with their drivers
xcore VDD VSS PHI1A PHI2A PHI1B PHI2B VOUT core

* trimmed divider and its comparator
xdivider VOUT TAP CODE0 CODE1 CODE2 CODE3 CODE4 VDD VSS divider
xcomparator STROBE TAP VREF CMP VDD VSS comparator

* wire estimates of the nets that cross the macro
cwclk CLK VSS 20f
cwenable_a EA VSS 5f
cwenable_b EB VSS 5f
cwstrobe STROBE VSS 10f
cwcmp CMP VSS 10f
.ends rodlin
