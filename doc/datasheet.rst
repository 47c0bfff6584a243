Rodlin datasheet
================

Rodlin is a trimmed 5.5 V bias generator for a capacitive MEMS microphone, a
hard macro on SKY130. A ten-stage Dickson ladder pumps the 1.65 V to 1.95 V
supply up to the sensor bias. The pumping capacitors are cap_mim_m3_1 in the
linear distribution of "Capacitance Distribution in Charge Pumps With
Capacitive Load to Reduce Area and Input Energy" (Section II), largest at
the first stage, with the slope a = -0.28 that its eq. (18) gives the least
total capacitance at this load. The transfer devices are diode-connected
nfet_g5v0d10v5, each in its own p-well in deep n-well. The ladder is built
as two branches from one 13 fF unit: branch A holds one third and branch B
two thirds of every capacitor, 171 units and 2.22 pF in all.

A StrongARM comparator with a static preamplifier compares a trimmed tap of a
res_xhigh_po divider with VREF once per clock cycle. Its decision gates the
pump clock (pulse-skip regulation), and a strength count chooses the branches
that pump. A SystemVerilog successive-approximation state machine,
rodlin_ctrl, finds the tap code in production trim.

Functions
---------

Start-up
   EN rising sets full strength, so both branches pump every cycle until the
   comparator first finds the tap above VREF. The rise time counts from EN
   to VOUT within 2 % of 5.5 V.

Regulation
   At each rising edge of CLK the comparator is strobed. A below decision
   pumps the cycle at the present strength, and an above decision skips it.
   A second above decision in a row also steps the strength down (A and B,
   then B, then A), and three below decisions in a row step it up. The loop
   settles on a strength that carries the divider's current at the corner,
   and steps down only when a pumped cycle lifts VOUT by more than a skipped
   cycle lets it fall, so it does not drop to a branch that cannot carry the
   load.

Trim mode
   TRIM_MODE high stops both branches and leaves the comparator deciding
   every cycle, so the tester can force VOUT and rodlin_ctrl can search the
   code (see Trim procedure).

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - VDD
     - supply
     - 1.65 V to 1.95 V
     - supply of every block
   * - VSS
     - ground
     - 0 V
     - ground and substrate
   * - CLK
     - input
     - VDD
     - 10 MHz clock
   * - EN
     - input
     - VDD
     - pump enable, rising edge sets full strength
   * - TRIM_MODE
     - input
     - VDD
     - 1 holds both branches off while the comparator keeps deciding
   * - CODE[4:0]
     - input
     - VDD
     - tap code, code 0 gives the lowest output and code 31 the highest
   * - VREF
     - input
     - 1.2 V
     - reference, high impedance
   * - VOUT
     - output
     - 5.5 V
     - sensor bias into 2 pF, forced by the tester in trim mode
   * - CMP
     - output
     - VDD
     - comparator decision, 1 when the tap is above VREF, held for one cycle

rodlin_ctrl has the ports clk, rst_n, trim_mode, trim_start, cmp and
fuse[4:0] (inputs) and code[4:0] and trim_done (outputs). Outside trim mode
code follows fuse.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - supply VDD
     - 1.65 V to 1.95 V
   * - ambient
     - -20 C to 85 C
   * - clock
     - 10 MHz, 50 % duty
   * - VREF
     - 1.2 V
   * - load on VOUT
     - 2 pF (sensor)

With CMP stuck below (an open loop), VOUT rises towards the open-circuit
output of the ladder, about 15 V at the fast corner, and the divider taps
then exceed the 1.8 V gate rating. This is a fault condition. Use the part
only with the comparator and VREF in place.

Characteristics
---------------

Every figure below names its source. *Extracted* is the macro with the
drawn core, divider, comparator and clock generator as signoff extracts
them, each tub's deep n-well sidewall junction added to the core and the
resistor bodies' fringe added to the divider (see below), and the gate on
transistors from its schematic with junction areas and estimated wire
loads. *Schematic* is the macro with every block's schematic (leaf cells
netlisted from xschem with junction areas and estimated wire loads).
*Model* is the real-number SystemVerilog model with parameters from block
runs at the corner. The rows and their limits are the specification's. The
corners are tt_027C_1v80, ss_n20C_1v65 (slow, cold, low supply, low MIM
capacitance) and ff_085C_1v95 (fast, hot, high supply, high MIM
capacitance). Figures marked *CI* come from ``signoff run`` in the
clean-clone CI run of commit 759413c; the run of commit eec237c, whose
tables the README reproduces, gave the same figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
     - Source
   * - rise time, EN to 5.39 V, CL 2 pF (us)
     - 20
     - 7.756
     - 18.058
     - 4.660
     - extracted, CI
   * - settled VOUT at code 16 against 5.5 V (%)
     - ±2
     - -1.01
     - -1.11
     - -1.09
     - extracted, CI
   * - start-up energy from VDD, EN to 5.39 V (nJ)
     - 4 (tt)
     - 0.673
     - 1.041
     - 0.609
     - extracted, CI (the row at tt, the start-up bench's figure at ss and ff)
   * - ripple once settled (mV peak to peak)
     - 100
     - 64.7
     - 53.1
     - 52.3
     - extracted, CI
   * - ripple at ss transistors, 85 C and 1.65 V, 140 cycles (mV peak to
       peak)
     - 100
     -
     - 72.5
     -
     - extracted, CI (regulation_long, passives of the ss corner)
   * - supply current in regulation (uA)
     - 50 (tt)
     - 24.3
     - 27.3
     - 29.5
     - extracted, CI (the row at tt, the regulation bench's figure at ss and ff)
   * - mean VOUT after one trim at 27 C, -20 C to 85 C (%)
     - ±1.5
     - -0.31 to -0.13 over all nine points
     -
     -
     - extracted, CI
   * - model rise time against the transistors (%)
     - ±10
     - -2.15
     - +3.50
     - -1.19
     - model against extracted, CI
   * - lowest pump node during start-up (V)
     -
     - -0.305
     - -0.456
     - -0.296
     - schematic with split tub diodes, ``make startup-tubs``
   * - largest forward current of a tub junction during start-up (nA)
     -
     - 0.63
     - 0.60
     - 142
     - schematic with split tub diodes, ``make startup-tubs``
   * - rise time of the core alone into 2 pF and 11 Mohm (us)
     - 20
     - 7.06
     - 14.66
     - 4.26
     - extracted, signoff/core.toml, CI
   * - comparator decision for 1 mV either side of VREF (ns)
     - 5
     - 2.18
     - 2.77
     - 2.18
     - extracted, signoff/comparator.toml, CI
   * - clock non-overlap at VDD/2 (ns)
     - 3 (minimum)
     - 4.72
     - 4.79
     - 5.05
     - extracted, signoff/clockgen.toml, CI
   * - smaller of the code 0 and code 31 threshold distances from 5.5 V, divider
       alone, 30 mismatch samples (%)
     - 8 (minimum)
     - 11.24 (worst)
     - 11.24 (worst)
     - 11.23 (worst)
     - extracted, signoff/divider.toml, CI

The kit's extraction rules leave out each tub's sidewall junction to the
substrate, so the project adds it to signoff's extraction as a capacitor of
11.2 to 14.0 fF a tub, with the junction's charge from 0 V to the node's
regulated level at ss_n20C_1v65. The same capacitors serve every corner,
although the kit's junction holds about 15 % less charge at the typical
corner and 30 % less at the fast one, and they carry no forward current. The tubs'
forward current therefore comes from a start-up on the schematic core,
whose tub diodes are the kit's ps2dn split into its current and its charges.
The dip below VSS reaches -0.46 V at ss_n20C_1v65 and drives at most
142 nA (ff_085C_1v95, 85 C) into the substrate, so the pump nodes are not
precharged.

Neither the kit's res_xhigh_po model nor Magic gives the divider's resistor
bodies their sidewall fringe, so the project adds it to signoff's
extraction as one capacitor per string node, 181 fF in all, at the value
that the kit gives at high capacitance. The tap then follows a VOUT step
within -0.34 to +0.22 LSB at the three corners on the extracted view, and
within -0.22 to +0.15 LSB on the schematic, whose fringe follows the corner.

Device stress
-------------

``make stress`` (outside CI, on the circuits of commit 6f2e1c2) runs the
start-up bench on the extracted macro at each corner and records, over the start-up and 6 us of regulation, the
extremes of every MIM's voltage and of each device class. The table gives
the worst of the three corners against the ranges where the kit's models
are valid (SkyWater SKY130 device details, "MiM Capacitor" and the 1.8 V
and 5.0 V/10.5 V NMOS FET pages). VBS counts forward bias as positive for
both polarities, and each diffusion is taken as the source in turn.

.. list-table::
   :header-rows: 1

   * - Device
     - Quantity
     - Model range
     - tt
     - ss
     - ff
   * - cap_mim_m3_1, last ladder stage (na10, nb10)
     - across the plates (V)
     - 0 to 5.0
     - -1.16 to 5.32
     - -0.99 to 5.20
     - -1.28 to 5.40
   * - cap_mim_m3_1, ninth ladder stage
     - across the plates (V)
     - 0 to 5.0
     - -0.76 to 5.16
     - -0.63 to 4.95
     - -0.96 to 5.33
   * - cap_mim_m3_1, divider C4 (VOUT to TAP)
     - across the plates (V)
     - 0 to 5.0
     - -0.02 to 4.30
     - -0.01 to 4.27
     - 0.00 to 4.27
   * - nfet_g5v0d10v5 (transfer devices)
     - largest VDS, VGS (V)
     - 11.0, 5.5
     - 1.94
     - 1.94
     - 1.89
   * - nfet_g5v0d10v5
     - VBS (V)
     - 0 to -5.5
     - -1.94 to +0.88
     - -1.94 to +0.92
     - -1.89 to +0.82
   * - nfet_01v8
     - largest VDS, VGS (V)
     - 1.95
     - 2.21, 2.30
     - 2.06, 2.12
     - 2.38, 2.53
   * - nfet_01v8
     - VBS (V)
     - -1.95 to +0.3
     - -2.31 to +0.44
     - -2.06 to +0.48
     - -2.56 to +0.41
   * - pfet_01v8
     - largest VDS, VGS (V)
     - 1.95
     - 2.23, 2.31
     - 2.14, 2.10
     - 2.83, 2.89
   * - pfet_01v8
     - VBS (V)
     - -1.95 to +0.3
     - -2.24 to +0.51
     - -2.13 to +0.46
     - -2.83 to +0.61
   * - res_xhigh_po (divider), res_high_po (gate, clock generator)
     - terminal to body (V)
     -
     - -0.13 to 5.50
     - -0.10 to 5.46
     - -0.13 to 5.47

The transfer devices run at VBS = +VD by their bulk tie: the p-well joins
the drain, so the body-source junction is forward biased by the diode's
own drop, 0.4 V to 0.6 V in regulation and up to 0.9 V during the rise,
outside the 0 to -5.5 V where the kit's model is valid. The last two ladder
capacitors of each branch hold their node's level against a driver output
at VSS, so they pass the MIM's 5.0 V range by up to 0.4 V. The 1.8 V
devices pass their 1.95 V range where an internal node swings beyond the
rails. At ff_085C_1v95 the worst are in the comparator, whose preamplifier
output a1n reaches 0.61 V above VDD while TAP is still low and whose latch
node n2 falls 0.88 V below VSS, and in the gate's flops, where an NMOS of
the EA flop sees 2.38 V from drain to source and a node of a run-counter
flop falls 0.41 V below VSS. In the
comparator's own bench, with TAP at VREF, a1n stays between 1.43 V and
2.36 V. The worst device of
each class and each MIM's extremes at every corner are in the run folder's
stress.csv. The run does not record when an extreme occurs.

Trim procedure
--------------

1. Start the pump once with EN and let it regulate at the fused code (code
   16 on a blank part).
2. Raise TRIM_MODE and rodlin_ctrl's trim_mode. The pump stops and the
   comparator keeps deciding.
3. Force 5.5 V on VOUT through the tester's lead and wait at least 10 us
   after the pad has settled. The divider's string settles with a time
   constant of about 1 us.
4. Raise trim_start. rodlin_ctrl holds each trial code for 24 clock cycles
   and keeps a bit when CMP is 1, most significant bit first. trim_done
   rises about 13 us later.
5. Read code[4:0], fuse it, and lower TRIM_MODE.

The trim at 27 C and 1.8 V chose code 17 at all three corners in the
accuracy bench (extracted, CI). With VOUT forced a quarter code below and
above the code 16 threshold (5.4506 V at tt_027C_1v80), the same trim found
codes 15 and 16 (extracted, ``make trim-targets``).

Untrimmed spread
----------------

Before trim, codes 0 and 31 must bracket the nominal output by at least
-8 % and +8 %. The trimrange bench finds the regulation threshold of each
code by bisection with VOUT forced, for 30 fixed-seed mismatch samples at
each corner (extracted, CI):

.. list-table::
   :header-rows: 1

   * - Corner
     - code 0 (%)
     - code 31 (%)
   * - tt_027C_1v80
     - -12.21 to -11.20
     - +11.12 to +13.38
   * - ss_n20C_1v65
     - -12.13 to -10.96
     - +11.35 to +13.62
   * - ff_085C_1v95
     - -12.91 to -11.74
     - +10.34 to +12.21

One code step is about 0.8 % of 5.5 V.

.. image:: trim_spread.png
   :alt: code 0 and code 31 thresholds of every mismatch sample at the three corners

Waveforms
---------

The plots are drawn by ``make plots`` (doc/plots.py) from the waveforms that
the start-up and regulation benches write into their run folders, here from
the sign-off run of the clean-clone CI run of commit 759413c (extracted).

.. image:: startup.png
   :alt: VOUT from EN at the three corners

.. image:: ripple.png
   :alt: VOUT in regulation at the three corners

Real-number model
-----------------

model/rodlin.sv is a timed, real-number model of the macro for the logic's
testbench and for sweeps too long for the transistors. Each branch is the
equivalent circuit of "Capacitance Distribution in Charge Pumps With
Capacitive Load to Reduce Area and Input Energy" (Section II): an
open-circuit output VDD + N(alpha VDD - VD) - VD behind RCP, with its
self-capacitance CCP and an input conductance f beta CTOT. The divider, its
32 tap ratios, the comparator with its offset, the strength count and trim
mode are in it too. The model bench (benches/model.py) takes every parameter
from block runs at the corner and then compares the model's start-up with
the transistors'.

.. list-table:: Model parameters from the block runs on the extracted blocks (model bench, CI)
   :header-rows: 1

   * - Parameter
     - tt
     - ss
     - ff
   * - Voc A / B (V)
     - 10.56 / 11.98
     - 7.79 / 9.48
     - 13.67 / 15.28
   * - RCP A / B (Mohm)
     - 10.30 / 5.71
     - 11.68 / 7.06
     - 9.17 / 5.12
   * - CCP A / B (pF)
     - 0.194 / 0.323
     - 0.194 / 0.305
     - 0.189 / 0.351
   * - alpha A / B
     - 0.803 / 0.912
     - 0.757 / 0.925
     - 0.846 / 0.949
   * - VD A / B (V)
     - 0.517 / 0.566
     - 0.577 / 0.677
     - 0.435 / 0.471
   * - model rise time (us)
     - 7.590
     - 18.690
     - 4.605

Area
----

The ladder holds 171 MIM units, a CTOT of 2.224 pF at tt_027C_1v80 (the
twin bench's measured unit), 12 % less than the 2.536 pF of the first ladder
with the slope a = -0.69. The slope and the unit count are chosen as the
design notes describe (Slope and size): the least CTOT that rose in 18 us
or less at ss_n20C_1v65 on the extracted core with the other blocks on their
schematics. With every block but the gate extracted, the rise there is
18.06 us.

Every analog block but the gate is drawn, and each drawn block's area is
the figure of signoff's LVS run of its own configuration in the CI run of
commit 759413c:

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Area (um2)
   * - core (both ladders, their tubs, guard rings and drivers)
     - 239.4 x 48.5
     - 11602
   * - divider (string, MIMs, tree and code buffers)
     - 302.5 x 54.6
     - 16506
   * - clock generator
     - 104.6 x 9.6
     - 1005
   * - comparator
     - 18.8 x 23.5
     - 442
   * - gate (not drawn, estimated at 10 um2 a device with its wiring for its
       57 devices, and 60 um2 for its eight hold-delay inverters)
     -
     - about 630

The drawn blocks cover 29555 um2, and with the gate the macro comes to
about 30200 um2 before the top-level wiring between the blocks. The
divider's cell holds its 302 um string along its full width, and its tree
and MIMs fill the lower half from the middle, so about a third of its
rectangle is empty. Each drawn block has a LEF abstract (build/NAME.lef,
written by its layout script) that signoff's lef check holds to the layout.

.. image:: core_layout.png
   :alt: the drawn core

.. image:: divider_layout.png
   :alt: the drawn divider

.. image:: clockgen_layout.png
   :alt: the drawn clock generator

.. image:: comparator_layout.png
   :alt: the drawn comparator
