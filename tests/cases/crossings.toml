# Rodlin at the crossings of the specification's ranges
#
# Outside CI: `make crossings` runs each block's shortest bench once at these
# corners with `signoff sim`, and the design notes keep the results.

kind = "models"
kit = "sky130"

[models]
no_liberty = "Rodlin is a charge-pump macro with no timing arcs; these runs only print figures"

# slow and cold at the highest supply
[[corner]]
name = "ss_n20C_1v95"
process = "ss"
vdd = 1.95
temp = -20
res = "low"
cap = "low"

# slow and hot at the lowest supply, with the passives of the ss corner
[[corner]]
name = "ss_085C_1v65"
process = "ss"
vdd = 1.65
temp = 85
res = "low"
cap = "low"

# fast and hot at the lowest supply
[[corner]]
name = "ff_085C_1v65"
process = "ff"
vdd = 1.65
temp = 85
res = "high"
cap = "high"

# passives against the transistors
[[corner]]
name = "ss_n20C_1v65_rc_high"
process = "ss"
vdd = 1.65
temp = -20
res = "high"
cap = "high"

[[corner]]
name = "ff_085C_1v95_rc_low"
process = "ff"
vdd = 1.95
temp = 85
res = "low"
cap = "low"

# the drawn blocks as extracted, the core with its tubs' sidewall junctions (make extracted)
[library]
cells = ["core", "clockgen", "gate", "comparator", "divider"]
schematic = "build/{cell}.spice"
bench = "startup"
reason = "analog blocks of the pump macro with no logic function of their own"

[[cell]]
name = "core"
layout = "build/core.gds"
extracted = "build/core_extracted.spice"
ports = "VDD VSS PHI1A PHI2A PHI1B PHI2B VOUT"

[[cell]]
name = "clockgen"
layout = "build/clockgen.gds"
ports = "CLK EA EB PHI1A PHI2A PHI1B PHI2B VDD VSS"

[[cell]]
name = "comparator"
layout = "build/comparator.gds"
ports = "STROBE INP INN CMP VDD VSS"

[[cell]]
name = "divider"
layout = "build/divider.gds"
extracted = "build/divider_extracted.spice"
ports = "VOUT TAP CODE0 CODE1 CODE2 CODE3 CODE4 VDD VSS"

# ngspice's KLU solver, as in signoff/rodlin.toml
[spice]
options = "klu"

[[bench]]
name = "startup"
deck = "benches/startup.sp"
minutes = 60

[[bench]]
name = "regulation"
deck = "benches/regulation.sp"
minutes = 45

[[bench]]
name = "timing"
deck = "benches/timing.sp"

[[bench]]
name = "comparator"
deck = "benches/comparator.sp"

[[bench]]
name = "divider_step"
deck = "benches/divider_step.sp"

[[bench]]
name = "code_step"
deck = "benches/code_step.sp"

[[bench]]
name = "trimrange"
deck = "benches/trimrange.sp"

[[bench]]
name = "ladder"
deck = "benches/ladder.sp"
