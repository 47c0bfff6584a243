# Rodlin model sweeps
#
# Outside CI: `make model-sweeps` fits the model at each of these corners from
# its block runs and runs the model alone (start-up energy, and 1,000 cycles of
# regulation for the ripple statistics). The design notes keep the results.

kind = "models"
kit = "sky130"

[models]
no_liberty = "Rodlin is a charge-pump macro with no timing arcs; these runs only print figures"

[[corner]]
name = "tt_n20C_1v65"
process = "tt"
vdd = 1.65
temp = -20

[[corner]]
name = "tt_027C_1v65"
process = "tt"
vdd = 1.65
temp = 27

[[corner]]
name = "tt_085C_1v65"
process = "tt"
vdd = 1.65
temp = 85

[[corner]]
name = "tt_n20C_1v8"
process = "tt"
vdd = 1.8
temp = -20

[[corner]]
name = "tt_027C_1v8"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "tt_085C_1v8"
process = "tt"
vdd = 1.8
temp = 85

[[corner]]
name = "tt_n20C_1v95"
process = "tt"
vdd = 1.95
temp = -20

[[corner]]
name = "tt_027C_1v95"
process = "tt"
vdd = 1.95
temp = 27

[[corner]]
name = "tt_085C_1v95"
process = "tt"
vdd = 1.95
temp = 85

# the slow and fast corners of the specification, for the ripple statistics
[[corner]]
name = "ss_n20C_1v65"
process = "ss"
vdd = 1.65
temp = -20
res = "low"
cap = "low"

[[corner]]
name = "ff_085C_1v95"
process = "ff"
vdd = 1.95
temp = 85
res = "high"
cap = "high"

# the drawn blocks as extracted, the core with its tubs' sidewall junctions (make extracted)
[library]
cells = ["core", "clockgen", "gate", "comparator", "divider"]
schematic = "build/{cell}.spice"
bench = "model_sweep"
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
name = "model_sweep"
command = "python3 benches/model.py --sweep"
cell = ["core", "clockgen", "gate", "comparator", "divider"]
minutes = 30
