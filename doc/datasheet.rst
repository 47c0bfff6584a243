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
   pumps the cycle at the present strength, and an above decision skips it
   and steps the strength down (A and B, then B, then A). Three below
   decisions in a row step the strength up. The loop settles on the smallest
   strength that carries the divider's current at the corner.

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

Every figure below names its source: *extracted* is the macro with the
drawn core as signoff extracts it, each tub's deep n-well sidewall junction
added (see below), and the other blocks on transistors from their
schematics; *schematic* is the macro with the core's schematic (leaf cells
netlisted from xschem with junction areas and estimated wire loads); and
*model* is the real-number SystemVerilog model with parameters from block
runs at the corner. The rows and their limits are the specification's. The
corners are tt_027C_1v80, ss_n20C_1v65 (slow, cold, low supply, low MIM
capacitance) and ff_085C_1v95 (fast, hot, high supply, high MIM
capacitance). Figures marked *CI* come from ``signoff run
signoff/rodlin.toml`` in the clean-clone CI run of commit f42b280, whose
table the README reproduces.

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
     - 7.555
     - 17.357
     - 4.555
     - extracted, CI
   * - settled VOUT at code 16 against 5.5 V (%)
     - ±2
     - -1.09
     - -1.26
     - -0.95
     - extracted, CI
   * - start-up energy from VDD, EN to 5.39 V (nJ)
     - 4 (tt)
     - 0.632
     - 0.966
     - 0.575
     - extracted, CI (the row at tt, the start-up bench's figure at ss and ff)
   * - ripple once settled (mV peak to peak)
     - 100
     - 66.6
     - 55.2
     - 54.5
     - extracted, CI
   * - supply current in regulation (uA)
     - 50 (tt)
     - 23.1
     - 24.7
     - 27.4
     - extracted, CI (the row at tt, the regulation bench's figure at ss and ff)
   * - mean VOUT after one trim at 27 C, -20 C to 85 C (%)
     - ±1.5
     - -0.66 to -0.16 over all nine points
     -
     -
     - extracted, CI
   * - model rise time against the transistors (%)
     - ±10
     - -3.64
     - +2.24
     - -2.21
     - model against extracted, CI
   * - lowest pump node during start-up (V)
     -
     - -0.304
     - -0.456
     - -0.294
     - schematic with split tub diodes, ``make startup-tubs``
   * - largest forward current of a tub junction during start-up (nA)
     -
     - 0.60
     - 0.58
     - 130
     - schematic with split tub diodes, ``make startup-tubs``
   * - rise time of the core alone into 2 pF and 11 Mohm (us)
     - 20
     - 7.06
     - 14.66
     - 4.26
     - extracted, signoff/core.toml, CI

The kit's extraction rules leave out each tub's sidewall junction to the
substrate, so the project adds it to signoff's extraction as a capacitor of
11.2 to 14.0 fF a tub, with the junction's charge from 0 V to the node's
regulated level at ss_n20C_1v65. The same capacitors serve every corner,
although the kit's junction holds about 15 % less charge at the typical
corner and 30 % less at the fast one, and they carry no forward current. The tubs'
forward current therefore comes from a start-up on the schematic core,
whose tub diodes are the kit's ps2dn split into its current and its charges.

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
above the code 16 threshold (5.4476 V at tt_027C_1v80), the same trim found
codes 15 and 16 (schematic, trim-targets bench).

Untrimmed spread
----------------

Before trim, codes 0 and 31 must bracket the nominal output by at least
-8 % and +8 %. The trimrange bench finds the regulation threshold of each
code by bisection with VOUT forced, for 30 fixed-seed mismatch samples at
each corner (schematic, CI):

.. list-table::
   :header-rows: 1

   * - Corner
     - code 0 (%)
     - code 31 (%)
   * - tt_027C_1v80
     - -12.68 to -11.04
     - +10.57 to +12.99
   * - ss_n20C_1v65
     - -12.68 to -11.04
     - +10.49 to +13.07
   * - ff_085C_1v95
     - -12.76 to -11.04
     - +10.57 to +12.84

One code step is about 0.8 % of 5.5 V.

.. image:: trim_spread.png
   :alt: code 0 and code 31 thresholds of every mismatch sample at the three corners

Waveforms
---------

The plots are drawn by ``make plots`` (doc/plots.py) from the waveforms that
the start-up and regulation benches write into their run folders, here from
the sign-off run of the clean-clone CI run of commit f42b280 (extracted).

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

.. list-table:: Model parameters from the block runs on the extracted core (model bench, CI)
   :header-rows: 1

   * - Parameter
     - tt
     - ss
     - ff
   * - Voc A / B (V)
     - 10.39 / 11.63
     - 7.77 / 9.27
     - 13.58 / 14.99
   * - RCP A / B (Mohm)
     - 9.96 / 5.40
     - 11.55 / 6.67
     - 9.06 / 4.96
   * - CCP A / B (pF)
     - 0.197 / 0.334
     - 0.196 / 0.322
     - 0.189 / 0.357
   * - alpha A / B
     - 0.753 / 0.846
     - 0.744 / 0.872
     - 0.822 / 0.919
   * - VD A / B (V)
     - 0.452 / 0.491
     - 0.560 / 0.616
     - 0.400 / 0.445
   * - model rise time (us)
     - 7.280
     - 17.745
     - 4.455

Area
----

The ladder holds 171 MIM units, a CTOT of 2.224 pF at tt_027C_1v80 (the
twin bench's measured unit), 12 % less than the 2.536 pF of the first ladder
with the slope a = -0.69. The slope and the unit count are chosen as the
design notes describe (Slope and size): the least CTOT that rises in 18 us
or less at ss_n20C_1v65 on the extracted core.

The drawn core (both ladders, their tubs, guard rings and drivers) covers
11602 um2, the figure of signoff's LVS run of signoff/core.toml in the CI run
of commit f42b280. The divider,
comparator, gate and clock generator are not part of the drawn layout. From their device
areas the macro is estimated at about 19600 um2: the divider's MIM
capacitors take 2670 um2, its 1490 um of 0.35 um res_xhigh_po about
2300 um2 with spacing, the 259 devices of the gate (57), clock generator
(28), comparator (30) and the divider's tree and code buffers (144) about
2600 um2 with their wiring, and the gate's eight hold-delay inverters
(L = 1.5 um) about 60 um2 more. This is an estimate, not a drawn figure.

.. image:: core_layout.png
   :alt: the drawn core
