# Rodlin

Rodlin is a trimmed 5.5 V bias generator hard macro for a capacitive MEMS microphone, on SKY130. A ten-stage Dickson ladder pumps the 1.65 to 1.95 V supply up to the sensor bias. Its cap_mim_m3_1 pumping capacitors follow a linear distribution, largest at the first stage, with the slope that gives the least total capacitance at this load (a = -0.28), and its transfer devices are diode-connected nfet_g5v0d10v5, each in its own isolated p-well in deep n-well. A StrongARM comparator with a static preamplifier compares a trimmed tap of a res_xhigh_po divider with the 1.2 V reference once per 10 MHz clock cycle, and its decision gates the pump clock (pulse-skip regulation). A SystemVerilog successive-approximation state machine finds the tap code in production trim.

The ladder is built as two unequal branches from one 13 fF MIM unit: branch A holds one third of every capacitor and branch B two thirds, 171 units in all. cells/ladder_units.txt holds every stage's unit count, and the schematic generator, the layout script and the benches' precharge all read it. The gate holds a strength count (A, B, or both): a below decision pumps at that strength, an above decision skips the cycle, a second above decision in a row also steps the count down, and a run of three below decisions steps it up. EN rising sets full strength, so both branches pump during the rise. In regulation the loop settles on a strength that carries the load at the corner, and steps down only when a pumped cycle lifts VOUT by more than a skipped cycle lets it fall.

```
                CLK (10 MHz)                                          VREF (1.2 V)
                   |                                                       |
   EN --------> [gate] --EA--> [clockgen] --PHI1A/PHI2A--> [drivers A] --> [ladder A] --+
TRIM_MODE ----->  | |  --EB-->  (one, with  --PHI1B/PHI2B--> [drivers B] --> [ladder B] --+--> VOUT (CL 2 pF)
                  | |           a latch per                                             |
                  | |           branch)                                                 |
                  | +--STROBE--> [comparator] <--TAP-- [divider] <-----------------------+
                  |                   |                    ^
                  +<------- CMP ------+                    | CODE[4:0]
                                      |                    |
                                      +-----> [rodlin_ctrl] (SAR, SystemVerilog) <-- trim_start, fuse[4:0]
```

Every analog block but the gate is drawn in Magic by a short script of its own in layout/, and each is signed off alone by its configuration in signoff/: the core (both ladders with their drivers), the divider, the comparator and the clock generator. Every macro bench simulates them as extracted. Two of the extractions carry what the kit's Magic rules leave out: each tub's deep n-well sidewall junction is added to the core's by layout/tub_junctions.py, and the resistor bodies' poly fringe to the divider's by layout/poly_fringe.py (`make extracted`). The gate stays a schematic. model/rodlin.sv is a real-number SystemVerilog model of the macro whose parameters come from block runs at each corner; it serves the trim logic's testbench and the long sweeps. doc/datasheet.rst is the datasheet.

![Drawn core](doc/core_layout.png)

![Drawn divider](doc/divider_layout.png)

## Results

The tables below were written by `signoff run` in a clean-clone CI run of commit eec237c (`.ci/run`, build/signoff/NAME/spec/table.md), in which every configuration ended in SIGNOFF PASS. The macro's transistor figures come from the core, divider, comparator and clock generator as extracted, the core with each tub's sidewall junction and the divider with its resistor bodies' fringe added by `make extracted`, and the gate on transistors from its schematic with junction areas and estimated wire loads. Signoff writes "on the schematic" beside a row whenever any block of its run is a schematic, here the gate. Two of those additions are approximations that signoff's extracted netlist forces, and signoff/pending says why (tub-sidewall, divider-fringe). The rows marked (model) run the logic around the real-number model, whose tap ratios that run read from the divider on transistors at tt_027C_1v80, and model_agreement compares the model's start-up with the transistors' at each corner. All five planted faults were caught. The row on 140 cycles holds the ripple row at slow transistors, 85 C and 1.65 V (benches/regulation_long.sp), a corner that the three sign-off corners leave out, and the last row holds the gate's strength rule in the timing bench (benches/timing.sp). The regulated 1 uA-load variant for electrode biasing, the specification's roadmap item, is not built yet, and signoff/pending lists it (electrode-variant). The CTOT row is a stretch row and gates nothing: the design notes give its three attempts against eq. (18) of the capacitance-distribution paper.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| EN rising to VOUT within 2% of the 5.5 V target, CL 2 pF (extracted) | at most 20 | 18.058 | us | ss_n20C_1v65 | 4.6605 | 18.058 | met on the schematic |
| settled VOUT against 5.5 V after start-up, whole circuit on transistors | at least -2, at most 2 | -1.0064 | % | tt_027C_1v80 | -1.0064 | -1.0064 | met on the schematic |
| settled VOUT against 5.5 V after start-up, whole circuit on transistors | at least -2, at most 2 | -1.1147 | % | ss_n20C_1v65 | -1.1147 | -1.0064 | met on the schematic |
| mean VOUT in regulation against 5.5 V, after one trim at 27 C and 1.8 V (transistors) | at least -1.5, at most 1.5 | -0.3084 | % | ss_n20C_1v65 temp=-20 | -0.3084 | -0.128 | met on the schematic |
| VOUT peak to peak once regulation has settled, CL 2 pF (extracted) | at most 100 | 64.729 | mV | tt_027C_1v80 | 52.337 | 64.729 | met on the schematic |
| VDD energy from EN to the end of the rise, drivers included (extracted) | at most 4 | 0.67335 | nJ | tt_027C_1v80 | 0.67335 | 0.67335 | met on the schematic |
| mean VDD current in regulation, divider and comparator included (transistors) | at most 50 | 24.329 | uA | tt_027C_1v80 | 24.329 | 24.329 | met on the schematic |
| untrimmed regulation threshold at code 0 against 5.5 V, every mismatch sample (transistors) | at most -8 | -10.961 | % | ss_n20C_1v65 sample 3 | -12.914 | -10.961 | met |
| untrimmed regulation threshold at code 31 against 5.5 V, every mismatch sample (transistors) | at least 8 | 10.336 | % | ff_085C_1v95 sample 4 | 10.336 | 13.617 | met |
| self-check failures of the SAR bench, forced targets across the trim range (model) | at most 0 | 0 |  | tt_027C_1v80 | 0 | 0 | met |
| worst distance of the chosen code from the ideal code for the forced target (model) | at most 1 | 0 | LSB | tt_027C_1v80 | 0 | 0 | met |
| logic outputs that are unknown after reset, in Icarus | at most 0 | 0 |  | tt_027C_1v80 | 0 | 0 | met |
| worst setup or hold slack of the routed logic at the slow corner, 5% derate | at least 0 | 0.446 | ns | tt_027C_1v80 | 0.446 | 0.446 | met |
| worst setup or hold slack of the routed logic at the fast corner, 5% derate | at least 0 | 0.1641 | ns | tt_027C_1v80 | 0.1641 | 0.1641 | met |
| detailed-routing violations of the logic | at most 0 | 0 |  | tt_027C_1v80 | 0 | 0 | met |
| rise time of the SystemVerilog model, with parameters from block simulations at the corner, against the transistors | at least -10, at most 10 | 3.501 | % | ss_n20C_1v65 | -2.145 | 3.501 | met on the schematic |
| CTOT against a uniform-distribution twin with equal rise time (schematic) | at most 0.7 | 1.0139 |  | tt_027C_1v80 | 1.0139 | 1.0139 | missed on the schematic (stretch) |
| EN rising to VOUT within 2% of the 5.5 V target, CL 2 pF (extracted) | at most 10 | 7.7564 | us | tt_027C_1v80 | 7.7564 | 7.7564 | met on the schematic (stretch) |
| VOUT peak to peak from 8 to 22 us of regulation at slow transistors, 85 C and 1.65 V, CL 2 pF (extracted) | at most 100 | 72.485 | mV | ss_n20C_1v65 temp=85 | 72.485 | 72.485 | met on the schematic |
| cycles whose branch phases differ from the strength rule for a typed decision sequence, gate and clock generator (transistors) | at most 0 | 0 |  | tt_027C_1v80 | 0 | 0 | met on the schematic |

Each drawn block alone, from `signoff run signoff/core.toml`, `divider.toml`, `comparator.toml` and `clockgen.toml` in the same CI run (each extracted, with DRC, LVS and its LEF passed; the core's planted layout fault was caught):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| both branches from bench phases into 2 pF and 11 Mohm, from the first clock edge to 5.39 V (extracted) | at most 20 | 14.66 | us | ss_n20C_1v65 | 4.2602 | 14.66 | met |
| smaller of the code 0 threshold below and the code 31 threshold above 5.5 V, TAP at 1.2 V through the tree, every mismatch sample (extracted) | at least 8 | 11.225 | % | ff_085C_1v95 sample 26 | 11.225 | 12.133 | met |
| slower of the decisions for TAP 1 mV above and 1 mV below VREF, STROBE rising to CMP at VDD/2, a wrong decision counted as 100 ns (extracted) | at most 5 | 2.7674 | ns | ss_n20C_1v65 | 2.1794 | 2.7674 | met |
| shortest time over both branches and both edges from one phase falling through VDD/2 to the other rising through VDD/2 (extracted) | at least 3 | 4.7205 | ns | tt_027C_1v80 | 4.7205 | 5.0531 | met |

The design notes (doc/design_notes.rst) give every block's figures, the ripple attempts, the crossings, the start-up through the split tub diodes on the schematic core (`make startup-tubs`), the device stress (`make stress`) and the CPU time of each bench.

## Using it

You need ngspice, xschem, Magic, Icarus Verilog, Python 3, GNU make and the SKY130 PDK under `PDK_ROOT`. The sign-off command `signoff` is a tool that the project needs: it runs the benches at every corner, checks the drawn blocks (DRC, LVS, extraction, LEF) and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make startup` | netlists the leaf cells, extracts the core and runs the start-up bench at tt_027C_1v80, printing the rise time, the settled error and the start-up energy |
| `make model` | the model bench at the three corners: block runs for the model's parameters, the model's start-up and the transistor start-up, printing rise_error_pct |
| `make check` | everything that CI runs: netlists, the drawn blocks and their extractions, the tests of the benches' own code, the trim logic tests in Icarus, and `signoff run` on every configuration in signoff/ |
| `make extracted` | extracts the drawn core with signoff and adds each tub's sidewall junction (build/core_extracted.spice), and the drawn divider with its resistor bodies' poly fringe (build/divider_extracted.spice), the views that the benches simulate |
| `make startup-tubs` | the start-up on the schematic core with the tub diodes split into their current and charge parts, at the three corners, outside CI: the lowest pump node and the tubs' forward current |
| `make ladder` | the block run of both ladder branches at the three corners (open-circuit output and output resistance of each strength) |
| `make layout` | draws every block that has a script in layout/ (core, divider, comparator, clock generator) in Magic into build/NAME.gds, each with its LEF build/NAME.lef |
| `make pictures` | draws doc/NAME_layout.png of each drawn block from its GDS with KLayout's Python module |
| `make stress` | the start-up on the extracted macro at the three corners, outside CI, with the extremes of every MIM's voltage and of each device class (stress.csv in each run folder), for the datasheet's device stress table |
| `make model-sweeps` | the model alone at nine supply and temperature points and the slow and fast corners, outside CI (tests/cases/model_sweeps.toml): start-up energy and 1,000 cycles of regulation |
| `make trim-targets` | transistor trims at tt_027C_1v80 with VOUT forced a quarter code below and above the code 16 threshold, outside CI |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, outside CI (tests/cases/crossings.toml) |
| `make plots` | draws doc/startup.png, doc/ripple.png and doc/trim_spread.png from the output of a sign-off run; it simulates nothing (see below) |

To resize the ladder, set the column count in cells/gen_units.py and run `python3 cells/gen_units.py --table` (it prints eq. (18) against the slope and writes cells/ladder_units.txt), then `python3 cells/gen_ladder.py` and `python3 benches/precharge.py`. `make layout` reads the new table by itself, and tests/bench/test_units.py fails until the committed schematics and precharge follow it.

`.ci/run` installs what is missing, runs `make check`, prints `signoff/pending` and fails unless every configuration ends in SIGNOFF PASS or SIGNOFF OPEN.

The plots are drawn by doc/plots.py from the waveform that each start-up and regulation run writes into its own run folder (startup_vout.txt, regulation_vout.txt) and from spec/values.csv. By default it reads build/signoff/rodlin, which `signoff run signoff/rodlin.toml` leaves. Where a bench is missing there, it takes the folder that `signoff sim` leaves beside it (build/signoff/rodlin.sim.BENCH), so you can also draw them from these three runs:

```
signoff sim signoff/rodlin.toml startup --corner tt_027C_1v80,ss_n20C_1v65,ff_085C_1v95
signoff sim signoff/rodlin.toml regulation --corner tt_027C_1v80,ss_n20C_1v65,ff_085C_1v95
signoff sim signoff/rodlin.toml trimrange --corner tt_027C_1v80,ss_n20C_1v65,ff_085C_1v95 --samples 30
make plots
```

The script prints the run folder of every curve. It needs matplotlib, which `make plots` takes from the distribution's Python (`PLOT_PYTHON`, default /usr/bin/python3, with python3-matplotlib installed). Waveforms are never committed, only the PNG files.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.65 to 1.95 V | supply of every block |
| VSS | ground | 0 V | ground and substrate |
| CLK | input | VDD | 10 MHz clock |
| EN | input | VDD | pump enable; the rise time counts from its rising edge, and EN rising sets full strength |
| TRIM_MODE | input | VDD | 1 holds both branches off while the comparator keeps deciding |
| CODE[4:0] | input | VDD | tap code; code 0 gives the lowest output and code 31 the highest |
| VREF | input | 1.2 V | reference, high impedance |
| VOUT | output | 5.5 V | sensor bias into 2 pF, forced by the tester in trim mode |
| CMP | output | VDD | comparator decision, 1 when the tap is above VREF, held for one cycle |

## Trim procedure

1. Start the pump once with EN and let it regulate at the fused code (or code 16 on a blank part).
2. Raise TRIM_MODE and rodlin_ctrl's trim_mode. The pump stops and the comparator keeps deciding.
3. Force 5.5 V on VOUT and wait at least 10 us after the pad has settled (the divider settles with about 1 us).
4. Raise trim_start. rodlin_ctrl holds each trial code for 24 clock cycles (on the extracted divider the code-step bench needs 22, 22 and 20 for the MSB step at the three corners and up to 27 at the crossings at 1.65 V, where no trim runs) and keeps a bit when CMP is 1. trim_done rises about 13 us later.
5. Read code[4:0], fuse it, and lower TRIM_MODE.

## Files

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells and their symbols, cells/logic/ (the gates of the gate and clock generator), `core.spice` (both branches) and `rodlin.spice` (the macro); `gen_units.py` writes the unit table `ladder_units.txt` from the slope of least capacitance, and `gen_ladder.py` and `gen_divider.py` write the regular schematics (ladders, drivers, divider) and say so in them |
| layout/ | `core.tcl`, `divider.tcl`, `comparator.tcl` and `clockgen.tcl`, the Magic scripts that draw the blocks and write their LEF, `tub_junctions.py`, which adds the tubs' sidewall junctions to the core's extraction, and `poly_fringe.py`, which adds the resistor bodies' fringe to the divider's |
| benches/ | ngspice testbenches, the command benches (accuracy, model, twin, stress) and the model's start-up testbench |
| rtl/ | `rodlin_ctrl.sv`, the trim state machine |
| model/ | `rodlin.sv`, the real-number model of the macro |
| flow/ | the OpenROAD flow of the trim logic |
| tests/ | Icarus tests of the trim logic (one of them around the model), tests of the command benches' and the plot script's own code, project test inputs (`cases/`) and planted faults (`faults/`) |
| signoff/ | the sign-off configurations (the macro, rodlin.toml, and each drawn block alone), the locked limits and the pending list |
| doc/ | datasheet, design notes, design review, the layout pictures and the datasheet plots with their scripts |
