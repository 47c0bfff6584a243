# Rodlin

Rodlin is a trimmed 5.5 V bias generator hard macro for a capacitive MEMS microphone, on SKY130. A ten-stage Dickson ladder pumps the 1.65 to 1.95 V supply up to the sensor bias. Its cap_mim_m3_1 pumping capacitors follow a linear distribution, largest at the first stage, and its transfer devices are diode-connected nfet_g5v0d10v5, each in its own isolated p-well in deep n-well. A StrongARM comparator compares a trimmed tap of a res_xhigh_po divider with the 1.2 V bench reference once per 10 MHz clock cycle, and its decision gates the pump clock (pulse-skip regulation). A SystemVerilog successive-approximation state machine finds the tap code in production trim.

The ladder is built as two identical branches, A and B, each with half of every capacitor. Both pump during the rise. In regulation a cycle is skipped while the tap is above VREF. After a skip, the first three enabled cycles pump one branch each, alternating, and both branches pump from the fourth on, so the step that sets the ripple is half that of the whole ladder.

```
                CLK (10 MHz)                                   VREF (1.2 V)
                   |                                                |
   EN --------> [gate] --GA--> [clockgen A] --> [drivers A] --> [ladder A] --+
TRIM_MODE ----->  |  \ --GB--> [clockgen B] --> [drivers B] --> [ladder B] --+--> VOUT (CL 2 pF)
                  |   \                                                      |
                  |    +--STROBE--> [comparator] <--TAP-- [divider] <--------+
                  |                     |                     ^
                  +<-------- CMP -------+                     |
                                                   CODE[4:0] -+
```

## Results

Every figure below comes from a schematic simulation: the leaf cells on transistors with junction areas and estimated wire loads, not yet an extracted layout. Each names the run that made it.

The table below was written by `signoff run signoff/rodlin.toml` (build/signoff/rodlin/spec/table.md) on schematics; rows that are missed are listed in signoff/pending.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| EN rising to VOUT within 2% of the 5.5 V target, CL 2 pF (extracted) | at most 20 | 16.055 | us | ss_n20C_1v65 | 3.455 | 16.055 | met on the schematic |
| settled VOUT against 5.5 V after start-up, whole circuit on transistors | at least -2, at most 2 | -1.5532 | % | tt_027C_1v80 | -1.5532 | -1.5532 | met on the schematic |
| settled VOUT against 5.5 V after start-up, whole circuit on transistors | at least -2, at most 2 | -1.8926 | % | ss_n20C_1v65 | -1.8926 | -1.1513 | met on the schematic |
| mean VOUT in regulation against 5.5 V, after one trim at 27 C and 1.8 V (transistors) | at least -1.5, at most 1.5 | 3.9924 | % | ss_n20C_1v65 temp=27 | -0.7962 | 3.9924 | missed on the schematic |
| VOUT peak to peak once regulation has settled, CL 2 pF (extracted) | at most 100 | 171.33 | mV | ss_n20C_1v65 | 119.13 | 171.33 | missed on the schematic |
| VDD energy from EN to the end of the rise, drivers included (extracted) | at most 4 | 0.60022 | nJ | tt_027C_1v80 | 0.60022 | 0.60022 | met on the schematic |
| mean VDD current in regulation, divider and comparator included (transistors) | at most 50 | 16.743 | uA | tt_027C_1v80 | 16.743 | 16.743 | met on the schematic |
| untrimmed regulation threshold at code 0 against 5.5 V, every mismatch sample (transistors) | at most -8 |  | % |  |  |  | not measured |
| untrimmed regulation threshold at code 31 against 5.5 V, every mismatch sample (transistors) | at least 8 |  | % |  |  |  | not measured |
| self-check failures of the SAR bench, forced targets across the trim range (model) | at most 0 | 0 |  | tt_027C_1v80 | 0 | 0 | met |
| worst distance of the chosen code from the ideal code for the forced target (model) | at most 1 | 0 | LSB | tt_027C_1v80 | 0 | 0 | met |
| logic outputs that are unknown after reset, in Icarus | at most 0 | 0 |  | tt_027C_1v80 | 0 | 0 | met |
| worst setup or hold slack of the routed logic at the slow corner, 5% derate | at least 0 | 0.5334 | ns | tt_027C_1v80 | 0.5334 | 0.5334 | met |
| worst setup or hold slack of the routed logic at the fast corner, 5% derate | at least 0 | 0.1573 | ns | tt_027C_1v80 | 0.1573 | 0.1573 | met |
| detailed-routing violations of the logic | at most 0 | 0 |  | tt_027C_1v80 | 0 | 0 | met |
| rise time of the SystemVerilog model, with parameters from block simulations at the corner, against the transistors | at least -10, at most 10 |  | % |  |  |  | not measured |
| CTOT against a uniform-distribution twin with equal rise time (schematic) | at most 0.7 |  |  |  |  |  | not measured (stretch) |
| EN rising to VOUT within 2% of the 5.5 V target, CL 2 pF (extracted) | at most 10 | 6.7539 | us | tt_027C_1v80 | 6.7539 | 6.7539 | met on the schematic (stretch) |

## Using it

You need ngspice, xschem, Icarus Verilog, Python 3, GNU make and the SKY130 PDK under `PDK_ROOT`. The sign-off command `signoff` is a tool that the project needs: it runs the benches at every corner and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make startup` | netlists the leaf cells and runs the start-up bench at tt_027C_1v80, printing the rise time, the settled error and the start-up energy |
| `make check` | everything that CI runs: netlists, the trim logic tests in Icarus, and `signoff run signoff/rodlin.toml` |
| `make ladder` | the block run of both ladder branches at the three corners (open-circuit output and output resistance) |

`.ci/run` installs what is missing, runs `make check`, prints `signoff/pending` and fails unless the verdict is SIGNOFF PASS or SIGNOFF OPEN.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.65 to 1.95 V | supply of every block |
| VSS | ground | 0 V | ground and substrate |
| CLK | input | VDD | 10 MHz clock |
| EN | input | VDD | pump enable; the rise time counts from its rising edge |
| TRIM_MODE | input | VDD | 1 holds every pump clock low while the comparator keeps deciding |
| CODE[4:0] | input | VDD | tap code; code 0 gives the lowest output and code 31 the highest |
| VREF | input | 1.2 V | reference, high impedance |
| VOUT | output | 5.5 V | sensor bias into 2 pF, forced by the tester in trim mode |
| CMP | output | VDD | comparator decision, 1 when the tap is above VREF, held for one cycle |

## Trim procedure

1. Start the pump once with EN and let it regulate at the fused code (or code 16 on a blank part).
2. Raise TRIM_MODE and rodlin_ctrl's trim_mode. The pump stops and the comparator keeps deciding.
3. Force 5.5 V on VOUT and wait until the pad has settled.
4. Raise trim_start. rodlin_ctrl holds each trial code for 40 clock cycles and keeps a bit when CMP is 1. trim_done rises after about 21 us.
5. Read code[4:0], fuse it, and lower TRIM_MODE.

## Files

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells and their symbols, `core.spice` (both branches) and `rodlin.spice` (the macro); `gen_ladder.py` and `gen_divider.py` write the regular schematics |
| benches/ | ngspice testbenches and the accuracy command bench |
| rtl/ | `rodlin_ctrl.sv`, the trim state machine |
| tests/ | Icarus tests of the trim logic, project test inputs (`cases/`) and planted faults (`faults/`) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design notes, design review and datasheet |
