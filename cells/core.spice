* Rodlin pump core

* Branch A carries one part and branch B two parts of every pumping capacitor.
* Both join at VOUT, and each is its own instance, never a multiplier. The
* pump nodes are named here (NA1 to NA10, NB1 to NB10), so that benches probe
* them by the same name in this schematic and in the flat extraction.
.subckt core VDD VSS PHI1A PHI2A PHI1B PHI2B VOUT

* branch A
xdriversa PHI1A PHI2A BA1 BA2 BA3 BA4 BA5 BA6 BA7 BA8 BA9 BA10 VDD VSS drivers_a
xladdera VDD BA1 BA2 BA3 BA4 BA5 BA6 BA7 BA8 BA9 BA10 VOUT VSS
+ NA1 NA2 NA3 NA4 NA5 NA6 NA7 NA8 NA9 NA10 ladder_a

* branch B
xdriversb PHI1B PHI2B BB1 BB2 BB3 BB4 BB5 BB6 BB7 BB8 BB9 BB10 VDD VSS drivers_b
xladderb VDD BB1 BB2 BB3 BB4 BB5 BB6 BB7 BB8 BB9 BB10 VOUT VSS
+ NB1 NB2 NB3 NB4 NB5 NB6 NB7 NB8 NB9 NB10 ladder_b

* wire estimate of the output, both branches to the pin
cwire VOUT VSS 10f
.ends core
