Rodlin datasheet
================

Rodlin generates a trimmed 5.5 V bias for a capacitive MEMS microphone from a
1.65 to 1.95 V supply on SKY130. A ten-stage Dickson ladder of cap_mim_m3_1
capacitors and diode-connected nfet_g5v0d10v5 transfer devices pumps the
supply up. The pumping capacitors fall linearly from stage 1 to stage 10, as
described in "Capacitance Distribution in Charge Pumps With Capacitive Load to
Reduce Area and Input Energy" (Section II). Each transfer device sits in its
own p-well in deep n-well, tied to its gate and drain.

A StrongARM comparator compares a trimmed tap of a res_xhigh_po divider with
VREF once per clock cycle. While the tap is above VREF the pump skips the
cycle. The ladder is two identical branches, A and B. Both pump during the
rise. In regulation the first three enabled cycles after a skip pump one
branch each, alternating, and both branches pump from the fourth on.

Functions
---------

* Start-up into the sensor: EN rising starts both branches at full strength.
* Pulse-skip regulation at the threshold that CODE[4:0] selects.
* Production trim: with TRIM_MODE high the pump stops and the comparator
  keeps deciding against the voltage forced on VOUT, so rodlin_ctrl can search
  the code.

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
     - 1.65 to 1.95 V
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
     - pump enable; the rise time counts from its rising edge
   * - TRIM_MODE
     - input
     - VDD
     - 1 holds every pump clock low while the comparator keeps deciding
   * - CODE[4:0]
     - input
     - VDD
     - tap code, 0 gives the lowest output and 31 the highest
   * - VREF
     - input
     - 1.2 V
     - reference, high impedance
   * - VOUT
     - output
     - 5.5 V
     - sensor bias into 2 pF
   * - CMP
     - output
     - VDD
     - 1 when the tap is above VREF; preset to 1 at each strobe and valid
       from about 5 ns after CLK rises until the next rising edge

The trim logic rodlin_ctrl sits outside the macro:

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - the macro's CLK
   * - rst_n
     - input
     - asynchronous reset, active low
   * - trim_mode
     - input
     - from the tester, together with the macro's TRIM_MODE
   * - trim_start
     - input
     - a rising edge in trim mode starts the search
   * - cmp
     - input
     - the macro's CMP, sampled at the falling edge of clk
   * - fuse[4:0]
     - input
     - fused code
   * - code[4:0]
     - output
     - to CODE[4:0]; the fused code outside trim mode, the trial and then the
       result in trim mode
   * - trim_done
     - output
     - high once the result is ready, until trim mode ends

Trim procedure
--------------

1. Start the pump once with EN so that the ladder is charged, then raise
   TRIM_MODE and trim_mode. The output device never holds 5.5 V across its gate
   oxide this way.
2. Force 5.5 V on VOUT and wait until the pad has settled.
3. Raise trim_start. rodlin_ctrl sets each bit from the MSB down, holds each
   trial code for 40 clock cycles so that the tap and the switch tree settle,
   and keeps the bit when CMP is 1. The search takes 205 cycles.
4. Read code[4:0] when trim_done is high, fuse it, and lower trim_mode and
   TRIM_MODE.

The search keeps the highest code whose threshold lies below the forced
voltage. The thresholds run from about 4.84 V at code 0 to about 6.18 V at
code 31 in 31 equal ratio steps (about 0.79 % each).

Fault conditions
----------------

Nothing limits VOUT if the loop never trips (CMP held low, or VREF above
about 1.4 V). The ladder's open-circuit output is 11.1 V at tt_027C_1v80 and
13.0 V at ff_085C_1v95 (ladder bench, schematic), above the ratings of the
output device and the pumping capacitors. Treat an open loop as a fault.

Figures
-------

The table below was written by `signoff run signoff/rodlin.toml` (build/signoff/rodlin/spec/table.md) on schematics; rows that are missed are listed in signoff/pending.

::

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

Area
----

No layout exists yet. The drawn parts that set the area are the ladder's 130
MIM units of 3.2 um x 3.2 um (1331 um2), the divider's MIM (787 um2), the
comparator's two input capacitors (298 um2), the clock generators' delay
capacitors (148 um2), and 22 tubs of deep n-well drawn at 7 um x 7 um
(1078 um2).
