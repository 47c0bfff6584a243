Design notes
============

These notes hold the measured figures of the macro, each design failure with
its cause and fix, and every recorded attempt at a limit that was missed.
Every figure names the run that made it and its view. *Schematic* means leaf
cells on transistors with junction areas and estimated wire loads, the core
as its schematic too. *Extracted* means the drawn core, divider, comparator
and clock generator as signoff extracts them, with the tubs' sidewall
junctions and the divider's resistor fringe that make extracted adds, in
the macro with the gate on its schematic; every macro bench of the
sign-off runs on this view. Figures of runs made before those blocks were
drawn say that the other blocks were on their schematics. *Model* means the
real-number model of model/rodlin.sv.

The pump after the first cut
----------------------------

The first cut (two identical half branches and a fixed selection table)
missed the ripple row at every corner. The macro now holds:

* two unequal ladder branches from one MIM unit of 2.4 um x 2.4 um (13.1 fF
  at tt), with the slope a = -0.28 of least CTOT at the design's CL/CTOT
  (see Slope and size): branch A holds 57 units from 7 in stage 1 to 4 in
  stage 10, and branch B twice as many in every stage, 171 units in all
  (2.224 pF);
* one non-overlap clock generator with a latch per branch that loads the
  branch enable only while both phases are low;
* a gate with a strength count k (A, B, A and B) held from cycle to cycle: a
  below decision pumps at strength k, an above decision skips, a second
  above decision in a row also steps k down, a run of three below decisions
  steps k up, and EN low or TRIM_MODE high sets full strength; the count
  flops' outputs reach the next-state logic through a hold delay;
* a comparator with a static preamplifier in front of the StrongARM latch, so
  the strobe's kick stays off the tap and no grounded capacitor sits behind
  the tap tree;
* a divider of 36 res_xhigh_po segments (four upper, each with its own MIM,
  31 trim units, one lower) with the trim capacitor split at tap 16, and a
  5 fF MIM (C4) from VOUT to TAP that carries a step to the comparator's
  input.

The gate, comparator and clock generator are drawn by hand in xschem; the
ladder, drivers and divider are regular arrays written by cells/gen_ladder.py
and cells/gen_divider.py.

Ladder and core
---------------

The transfer devices are nfet_g5v0d10v5 at L = 0.5 um, W = 0.5 um in branch
A and 1.0 um in branch B, each in the smallest tub that the rules allow. The
drawing has 4.1 um x 4.15 um and 4.1 um x 4.65 um of deep n-well (16.5 um
and 17.5 um of perimeter); the schematic's ps2dn diodes keep the larger
4.68 um x 4.67 um and 4.68 um x 5.17 um of the first estimate. The drivers
give each stage 0.1 um of NMOS width per unit of its capacitor. The pump
nodes are ports of the ladder cells and are named NA1 to NA10 and NB1 to
NB10 in the core, so that a bench reaches them by the same name in the
schematic and in the flat extraction.

Slope and size
~~~~~~~~~~~~~~

The ladder's stage capacitors follow Ck = CTOT/N [1 + a(2k - (N+1))/(N-1)]
of "Capacitance Distribution in Charge Pumps With Capacitive Load to Reduce
Area and Input Energy" (Section II), and the slope a comes from its eq. (18)
(Section III), the CTOT that a linear ladder needs as a share of a uniform
ladder's for the same rise. cells/gen_units.py evaluates it for N = 10, with
B(N, a) from the exact sum of eq. (3), at the design's own load: CL is the
2 pF sensor, 167 fF of divider (the model bench's fit at tt_027C_1v80) and
about 10 fF of output devices, 2.177 pF in all. CTOT in the ratio is the
uniform twin's. For 57 columns (171 units, 2.240 pF at 13.1 fF a unit) the
twin needs 2.346 pF by eq. (18), so CL/CTOT is 0.93:

.. list-table:: Eq. (18) at CL/CTOT = 0.93, N = 10 (cells/gen_units.py --table)
   :header-rows: 1

   * - a
     - CTOT share at equal rise
     - time constant at equal CTOT
   * - 0
     - 1.000
     - 1.000
   * - -0.1
     - 0.974
     - 0.980
   * - -0.2
     - 0.959
     - 0.968
   * - -0.28 (least CTOT)
     - 0.955
     - 0.964
   * - -0.4
     - 0.964
     - 0.970
   * - -0.5
     - 0.987
     - 0.989
   * - -0.6
     - 1.032
     - 1.028
   * - -0.69 (the first ladder)
     - 1.106
     - 1.093
   * - -0.8
     - 1.278
     - 1.249

The optimum is flat, within 0.5 % from a = -0.2 to -0.35, and moves little
with the load (-0.31 at CL/CTOT 0.80, -0.26 at 1.07). The generator takes
a = -0.28 and rounds eq. (1) to whole units by largest remainder, so that
branch A keeps exactly the column count. The table is cells/ladder_units.txt,
the one file that holds the unit counts:

.. list-table:: Units per stage (cells/ladder_units.txt)
   :header-rows: 1

   * - Stage
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
   * - branch A
     - 7
     - 7
     - 7
     - 6
     - 6
     - 6
     - 5
     - 5
     - 4
     - 4
   * - branch B
     - 14
     - 14
     - 14
     - 12
     - 12
     - 12
     - 10
     - 10
     - 8
     - 8

A least-squares fit of the rounded table gives a = -0.292. cells/gen_ladder.py
draws the ladder and driver schematics from it, with each driver sized by its
0.1 um of NMOS per unit. layout/core.tcl reads the same file and gives each
stage one column of the array per unit of A, with B in the two rows below.
benches/precharge.py writes the regulation precharge from it, and the model
bench starts its pump runs from the same levels. tests/bench/test_units.py
checks that the committed table, schematics and precharge are what the
generators give.

CTOT is the fewest columns for which the whole macro rises in 18 us or less
at ss_n20C_1v65 on the extracted core with its tub junctions. Each attempt
below was one start-up bench (``signoff sim signoff/rodlin.toml startup
--corner ss_n20C_1v65``) on a copy of the tree with the table, schematics and
layout rebuilt for that column count (make netlists core layout extracted),
6 to 7 minutes of one thread each. CTOT is counted at the 13.005 fF a unit
that the twin bench measures at tt_027C_1v80.

.. list-table:: Sizing attempts, start-up at ss_n20C_1v65 (extracted), a = -0.28 to -0.31
   :header-rows: 1

   * - Columns (units)
     - Branch A units
     - CTOT (pF)
     - rise_us
     - energy_nj
   * - 65 (195)
     - 9,8,8,7,7,6,6,5,5,4
     - 2.536
     - 13.76
     - 0.827
   * - 60 (180)
     - 8,7,7,7,6,6,5,5,5,4
     - 2.341
     - 15.66
     - 0.898
   * - 57 (171)
     - 7,7,7,6,6,6,5,5,4,4
     - 2.224
     - 17.36
     - 0.966
   * - 56 (168)
     - 7,7,7,6,6,5,5,5,4,4
     - 2.185
     - 18.06
     - 0.987
   * - 55 (165)
     - 7,7,6,6,6,5,5,5,4,4
     - 2.146
     - 18.76
     - 1.010
   * - 50 (150)
     - 6,6,6,5,5,5,5,4,4,4
     - 1.951
     - none by 21 us (-7.05 % at the end)
     - 1.070 to the end

57 columns is the fewest that keeps the rise at 18 us or less: 171 units, a
CTOT of 2.224 pF against the 2.536 pF of the a = -0.69 ladder (12.3 % less),
which rose in 18.36 us there. With the same 195 units, the slope alone took
the rise at ss_n20C_1v65 from 18.36 us to 13.76 us. A flatter ladder spends
less of its charge on the fixed capacitance of each node (about 20 fF of tub,
devices and wire), which the small last stages of the first ladder felt
most. In the clean-clone CI run of commit f42b280 the macro rose in 7.56,
17.36 and 4.56 us at tt_027C_1v80, ss_n20C_1v65 and ff_085C_1v95, with
0.632, 0.966 and 0.575 nJ of start-up energy (0.644, 1.017 and 0.599 nJ on
the a = -0.69 ladder). Every other row stayed met. The ripple at
ff_085C_1v95, the check on the large side, is 54.5 mV (see Regulation).

Ladder and core benches
~~~~~~~~~~~~~~~~~~~~~~~

The ladder bench (``make ladder``) runs each branch alone and both together
from bench phases, forces VOUT at two load points and fits the open-circuit
output Voc and the output resistance RCP. The step column is the plan's
equation, (Voc - 5.5 V)/(f 2 RCP Cout) with f = 10 MHz and Cout = 2.2 pF.

.. list-table:: Ladder bench, extracted core with its tub junctions
   :header-rows: 1

   * - Corner
     - A: Voc, RCP, step
     - B: Voc, RCP, step
     - A and B: Voc, RCP, step
   * - tt_027C_1v80
     - 10.55 V, 10.23 Mohm, 22.4 mV
     - 11.88 V, 5.61 Mohm, 51.7 mV
     - 11.54 V, 3.66 Mohm, 75.0 mV
   * - ss_n20C_1v65
     - 7.83 V, 11.79 Mohm, 9.0 mV
     - 9.20 V, 6.53 Mohm, 25.8 mV
     - 8.84 V, 4.24 Mohm, 35.8 mV
   * - ff_085C_1v95
     - 13.54 V, 8.97 Mohm, 40.7 mV
     - 14.79 V, 4.84 Mohm, 87.2 mV
     - 14.47 V, 3.17 Mohm, 128.8 mV

Run: ``make ladder`` on the 57-column ladder (extracted core). On the
a = -0.69 ladder the same bench gave 10.37, 7.74 and 12.01 V for branch A
and 3.47, 4.41 and 2.52 Mohm for both branches together. The flatter ladder
keeps more of each plate's swing in its last stages, so Voc rises by 0.1 to
1.5 V with 12 % less capacitance, and RCP of both branches together rises by
5 % at tt_027C_1v80 and 26 % at ff_085C_1v95.

The core bench (benches/core.sp, signoff/core.toml) drives both branches
from bench phases into 2 pF beside 11 Mohm and times the rise from the first
clock edge to 5.39 V:

.. list-table:: Core bench, rise_us
   :header-rows: 1

   * - View
     - tt_027C_1v80
     - ss_n20C_1v65
     - ff_085C_1v95
   * - a = -0.69: schematic with tub diodes and wire estimates
       (``-D wired=_wired``)
     - 7.26
     - 16.16
     - 4.26
   * - a = -0.69: extracted by signoff alone, without the tubs' sidewalls
     - 6.26
     - 11.56
     - 3.96
   * - a = -0.69: extracted with the tubs' sidewalls (make extracted)
     - 7.06
     - 15.16
     - 4.26
   * - 57 columns: schematic with tub diodes and wire estimates
     - not finished in 4 minutes
     - 'timestep too small' at 0.10 us
     - 4.36
   * - 57 columns: extracted with the tubs' sidewalls, as signed off (CI of
       commit f42b280)
     - 7.06
     - 14.66
     - 4.26

On the 57-column ladder the schematic core with the kit's ps2dn diodes no
longer runs through the first PHI2 edge at tt_027C_1v80 and ss_n20C_1v65:
the nodes that the edge pushes below VSS reach the bias where the kit's
sidewall charge steps (design review, row 30). That view is outside CI, and
``make startup-tubs`` runs the macro on the schematic core with the split
tub diodes instead.

The core is drawn by layout/core.tcl (``make layout``, build/core.gds): the
171 MIM units as one array of three rows with the stage ratios by unit count,
each transfer device in its own deep n-well tub (4.1 um wide in the drawing,
because the p-well hole only has to be 2 um across), a p+ guard ring to VSS
and an n-well collector ring to VDD around both ladders, and the drivers
outside the rings. In the clean-clone CI run of commit f42b280, signoff run
signoff/core.toml passed DRC, LVS (273 devices and 7 ports), extraction
(1119 fF of wiring) and core_rise_time at the three corners, and caught the
planted missing via2 under the driver outputs by LVS. The core covers
11602 um2 (LVS figure of that run), against 14386 um2 for the 195 units of
the a = -0.69 ladder. doc/layouts.py draws doc/core_layout.png from
build/core.gds, and the other drawn blocks' pictures likewise.

Tub junctions in the extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kit's Magic rules extract the sky130_fd_pr__model__parasitic__diode_ps2dn
device only under the photo marker layer, and give deep n-well only an area
capacitance (120 aF/um2). The sidewall of each tub, 0.82 fF/um at zero bias
in the kit's ps2dn model (mjsw 0.20, php 0.535 V), is therefore missing from
signoff's extraction, about 13.5 fF on a 16.5 um tub. ``make extracted``
takes signoff's extraction (``signoff extract signoff/core.toml core`` with
no netlist of the project's named) and writes build/core_extracted.spice
with layout/tub_junctions.py, which signoff/core.toml and
signoff/rodlin.toml name through their extracted key:

* the tubs are read from the GDS (deep n-well, 64/18), each branch's eleven
  tubs above or below the MIM array, counted from the VDD end, so tub k sits
  on node k of its branch (tub 0 on VDD);
* each tub gets one capacitor to VSS whose charge from 0 V to its node's
  regulated level, VDD + k (5.5 V + 0.6 V - VDD)/10, equals the kit's
  sidewall junction's, with the kit's cjsw, mjsw, php and their temperature
  coefficients, at ss_n20C_1v65;
* Magic's area term stays as it is.

Signoff's extracted key takes only plain capacitors with numeric values. On
a copy, an added ps2dn diode was refused as a device that the schematic
lacks, a charge-based capacitor and a value with a parameter expression
could not be read, and a {corner} in the path was not expanded. One file
therefore serves every corner, and it carries the junction of the corner
that sets the rise time: 11.2 to 14.0 fF a tub, 0.86 to 0.73 of the zero-bias
sidewall there. The kit's junction holds about 15 % less charge at tt_027C_1v80
and 30 % less at ff_085C_1v95, so those corners carry too much tub
capacitance, which slows them and lowers their steps a little; the
capacitors also carry none of the junction's forward current. This stands
in signoff/pending as a 'tool:' row (tub-sidewall). The charge-equivalent
value was checked against the kit's ps2dn in ngspice at ss_n20C_1v65 and
4.75 V: 11.635 fF from the integrated charge against 11.615 fF from the
generator (tests/bench/test_tub_junctions.py holds it within 0.5 %). The
formula's levels lie within 0.8 V of the mean node voltages of a regulation
run on the schematic core at tt_027C_1v80 (1.6 to 5.9 V), and 0.8 V moves a
capacitor by less than 4 %.

Clock generator and gate
------------------------

The timing bench drives gate and clockgen with a typed decision sequence and
checks every cycle's strength against the table, with a 0.1 ns step. The
sequence holds a single above decision at each strength, a second above
stepping down to A and at A, runs of three belows stepping up from A and from
B and at full strength, an above just after a run that stepped up, and an
above just after EN and TRIM_MODE release the count. The gate's earlier rule,
which stepped down on every above decision, gives a different strength in
cycles 9 and 31 of that table.

.. list-table:: Timing bench, ``signoff sim`` with the clock generator
   extracted and the gate on its schematic
   :header-rows: 1

   * - Figure
     - tt_027C_1v80
     - ss_n20C_1v65
     - ff_085C_1v95
   * - non-overlap (ns)
     - 4.57 to 4.67
     - 4.53 to 4.69
     - 4.94 to 5.01
   * - PHI1 after CLK (ns)
     - 16.09
     - 15.56
     - 18.88
   * - enable change to the start of PHI1 (ns)
     - 6.75
     - 5.81
     - 8.73
   * - sample edge after STROBE (ns)
     - 7.42
     - 7.25
     - 8.54
   * - STROBE after CLK (ns)
     - 1.49
     - 1.91
     - 1.30
   * - strength table errors, short phases
     - 0, 0
     - 0, 0
     - 0, 0

The gate's six flops are true single-phase clock flops on one sample edge,
and the next state of the strength count (t1, t2) and of the run counter
(g0, g1) is computed from their own outputs. A flop's D must therefore hold
until its dynamic stages have settled after the edge. The flops' outputs
reach the next-state logic through two slow inverters each, so D changes
3.1 ns after the sample edge at the earliest at ss_n20C_1v65, where it
changed after 0.47 ns before (regulation runs with the gate's nodes saved,
the second with a 0.2 ns step limit). See ripple attempt 12 for what the
short hold did. The decision reaches the count flops through the pump
inverter, then no_down (a NAND3 of pump_b, g0_b and g1_b) or terminal (a
NOR3 of the same), then the next-state gate. The timing bench's below
decisions arrive 6 ns after CLK, later than the comparator's 3.5 to 4.7 ns
(STROBE plus its decision time), and every strength in its table is right
at the three corners. The row gate_strength_table of signoff/rodlin.toml
holds the table errors to zero at the three corners in CI, and the planted
fault tests/faults/gate_single_above_step.patch, which gives the next-state
gates the decision in place of no_down (the earlier rule), must fail it:
``signoff sim`` of the patched gate at tt_027C_1v80 gave 2 table errors,
in cycles 9 and 31.

Drawn clock generator
~~~~~~~~~~~~~~~~~~~~~

layout/clockgen.tcl draws the clock generator (build/clockgen.gds, 104.2 um
by 9.2 um, 1005 um2). R1 is one straight 100 um res_high_po stripe, which
sets the block's length. Each body is drawn 0.16 um shorter than its
schematic L, because Magic extracts a 0.35 um stripe as
sky130_fd_pr__res_high_po_0p35 with l equal to the body plus 0.16 um, and
signoff's LVS compares l within 1 %. The kit's combined library, which
signoff loads, defines the _0p35 device as res_high_po at w = 0.35 um, so
both views simulate the same model. The slow inverters, phase gates and
ramp switches sit together at the centre, and branch A's enable latch and
NOR2 drivers are the same drawing as branch B's, mirrored about the shared
phase1_b, phase2_b and window nets. Each MIM's top plate is contacted along
one edge only, because Magic counts metal4 over a MIM as coupling to its
bottom plate, which the kit's MIM model already holds. The extraction holds
the schematic's 60 devices and 92.3 fF of wiring (clockgen.wiring_fF).

signoff/clockgen.toml signs the block off alone. benches/clockgen_nonoverlap.sp
drives CLK at 10 MHz with 1 ns edges, holds EA and EB high, and loads each
phase with the first inverters of the five driver stages that it feeds in
the core, with 27.5 fF of phase line from signoff's extraction of the core
(14.1 fF of it between the PHI1 and PHI2 lines of a branch). The row takes
the shortest time, over both branches and both edges, from one phase falling
through VDD/2 to the other rising through VDD/2.

.. list-table:: Clock generator alone, ``signoff sim signoff/clockgen.toml``
   at commit 076e44e (ns)
   :header-rows: 1

   * - Figure
     - tt_027C_1v80
     - ss_n20C_1v65
     - ff_085C_1v95
   * - non-overlap, extracted
     - 4.72
     - 4.79
     - 5.05
   * - non-overlap, schematic with wire estimates
     - 4.11
     - 4.11
     - 4.49
   * - PHI2 falling to PHI1 rising, extracted
     - 15.88
     - 15.29
     - 18.68
   * - PHI2 falling to PHI1 rising, schematic
     - 14.33
     - 13.51
     - 17.24

The shortest gap is always PHI1 falling to PHI2 rising, and the two
branches differ by 8.5 ps at most. In the macro's timing bench on the
extraction the non-overlap is 4.57 to 4.67, 4.53 to 4.69 and 4.94 to
5.01 ns, PHI1 starts 16.09, 15.56 and 18.88 ns after CLK, and an enable
change reaches PHI1 in 6.74, 5.79 and 8.74 ns, with no strength-table error
and no short phase. The timing bench's short-phase check allows 1 ns
between the branch's PHI2 width and the time from phase2_b falling to the
clock edge, and the extraction passes it at ss_n20C_1v65 with 30 ps to
spare (165 ps at tt_027C_1v80 and 235 ps at ff_085C_1v95).

Comparator and tap
------------------

The comparator bench puts the comparator on the divider's tap at code 15 and
steps VREF 1 mV below and above the tap, with the benches' 5 ns step and
with a 10 ps step, and ties both inputs, which must read as above. It gave no
wrong decision and no tie read as below at the three corners, and the output
followed STROBE within 1.53 ns (tt_027C_1v80), 1.94 ns (ss_n20C_1v65) and
1.35 ns (ff_085C_1v95).

The divider step bench steps VOUT by 100 mV with the comparator strobing and
reads the tap 20 ns later against its DC ratio:

.. list-table:: Divider step bench, error 20 ns after the step (LSB)
   :header-rows: 1

   * - Corner
     - code 0
     - code 15
     - code 31
   * - tt_027C_1v80
     - -0.14
     - -0.01
     - +0.03
   * - ss_n20C_1v65
     - -0.21
     - -0.18
     - -0.06
   * - ff_085C_1v95
     - +0.10
     - +0.09
     - +0.13

Every tap is within the quarter LSB that the plan asks, and so are the four
crossings (worst +0.21 LSB, code 31 at ss_n20C_1v65_rc_high, see Crossings).
The divider reaches this with a MIM across each of the four upper segments,
with the poly's fringe drawn beside the string, and with C4 from VOUT to TAP.

Drawn comparator
~~~~~~~~~~~~~~~~

layout/comparator.tcl draws the comparator (build/comparator.gds, 18.8 um
by 23.5 um, 442 um2). Both input pairs, the preamplifier's Ma1 and Ma2 and
the latch's M1 and M2, are 2x2 crosses of two equal fingers each, with end
dummies whose drain, gate and source sit on the pair's common node (c1 or
tail), which LVS drops. The two halves of the preamplifier and latch are
drawn by the same calls in a mirrored frame. x and y swap tracks on the
axis, STROBE rises on the axis in metal3, the tail device Mt is drawn
vertically on the axis, and VSS shields run beside the a1n and a1p tracks.
The extraction gives x 2.981 fF and y 2.880 fF, p 2.861 fF and q 2.910 fF,
a1n 4.494 fF and a1p 4.401 fF, and 54.2 fF of wiring in all
(comparator.wiring_fF).

signoff/comparator.toml signs the block off alone.
benches/comparator_decision.sp strobes it through copies of the gate's last
two STROBE inverters from a 1 ns edge behind 1 kohm, loads CMP with a copy
of the gate's NOR2 input stage and 10 fF of macro wire, and feeds TAP
through a network fitted to the divider's impedance at t15 (within 1 % at
DC and 1 to 22 % from 10 MHz to 10 GHz), with the five transmission gates
as kit devices and C4 as a kit MIM to VOUT. The string holds about 15 % of a
step on TAP for 0.6 us, so the bench steps VREF by 1 mV either side during
reset and holds TAP still. The decision is timed from STROBE rising through
VDD/2 to CMP crossing VDD/2, with a 10 ps step, and a wrong decision counts
as 100 ns. A 2 ps step gave the same decisions within 1.5 %, while a 5 ns
step made one wrong decision at ff_085C_1v95.

.. list-table:: Comparator decision (ns), ``signoff sim`` at commit 956569e
   :header-rows: 1

   * - View
     - tt_027C_1v80
     - ss_n20C_1v65
     - ff_085C_1v95
   * - comparator alone, extracted
     - 2.19
     - 2.77
     - 2.18
   * - comparator alone, schematic with wire estimates
     - 1.41
     - 1.81
     - 1.27
   * - macro comparator bench (resolve_ns), extracted
     - 2.29
     - 2.89
     - 2.01
   * - macro comparator bench, schematic
     - 1.53
     - 1.94
     - 1.35

The extraction decides about 0.5 to 0.9 ns later, mostly in regeneration,
because p and q carry 2.9 fF of wiring that the schematic does not
estimate. Neither view made a wrong decision. The extracted offset is 0.31,
0.58 and 0.83 mV at ss_n20C_1v65, tt_027C_1v80 and ff_085C_1v95 against the
schematic's 0.35, 0.6 and 0.86 mV, which comes from Ma3 drawn 1 % longer so
that a tie reads as above. At ff_085C_1v95 that leaves about 0.1 mV for a
decision 1 mV below, so a TAP stepped through the divider network, which
reaches only 0.90 mV by the strobe, is decided wrongly there.

Divider step attempts
~~~~~~~~~~~~~~~~~~~~~

Each attempt was judged by ``signoff sim signoff/rodlin.toml divider_step``
at the three corners (worst code, LSB).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - tt_027C_1v80
     - ss_n20C_1v65
     - ff_085C_1v95
   * - 1
     - Trim capacitor split at t16, C1 and C3 counting the poly lumps
     - -0.34
     - -0.54
     - -0.09
   * - 2
     - A MIM across each upper segment in place of C1, the poly's area from
       the kit's model and its fringe drawn at the segment ends (following
       sw_fox_poly_cap), tree junctions of 0.47 fF from an AC run, and C4
       sized for the comparator and the whole selected path at the middle
       ratio
     - -0.12
     - -0.19
     - +0.18
   * - 3
     - C4 sized for the comparator and the TAP node only, every tree node
       counted on the taps
     - -0.14
     - -0.21
     - +0.13

Attempt 2 read code 31 0.46 LSB high at ss_n20C_1v65_rc_high: with the tap at
1.07 V, 1.65 V and -20 C the tree barely conducts, so C4 alone set TAP, and
it was sized for 40 fF of path of which only 22 fF sit on TAP. In attempt 3
C4 gives TAP alone the ratio of the middle code (5.2 fF against 22 fF), and
the charge of the path's nodes is drawn from the taps like that of every
other tree node.

The upper MIMs slow the string's own settling to a time constant of about
1 us, so the MSB code step took 18 to 19 cycles at the three corners on the
schematic (14 to 17 before; 22, 22 and 20 on the extracted divider, see
Drawn divider), still within HOLD_CYCLES, and runs from zero must start the
supply and the select lines at their levels (see Design failures). They add
1240 um2 of MIM to the divider.

The remaining error is set by the grounded capacitance that does not track
the MIM between corners: the wire estimates and the tree's junctions.
At ss_n20C_1v65 (cap_low) the MIM is about 11 % smaller and these are not,
so the taps read low, and at ff_085C_1v95 (cap_high) they read high.

The code step bench switches the code from 0 to 16 (the MSB step) and from 16
to 24 and counts the cycles until the tap is within 0.15 LSB: 18 and 14 at
tt_027C_1v80, 19 and 12 at ss_n20C_1v65, 18 and 15 at ff_085C_1v95.
At the crossings the MSB step took up to 24 cycles (ss_n20C_1v65 with high
resistance and capacitance, see Crossings), so rodlin_ctrl holds each SAR
trial for 24 cycles (HOLD_CYCLES), and the Icarus tests model a tap that is
wrong for 24 cycles after every code change. On the extracted divider
the crossings now take up to 27 cycles (Crossings).

Drawn divider
~~~~~~~~~~~~~

layout/divider.tcl draws the divider (``make layout``, build/divider.gds)
with every size read from cells/divider.sch. The 31 trim units are 0.35 um
res_xhigh_po stripes side by side at 1 um pitch, between two dummy stripes
of resistor body without contacts, which Magic extracts as no device. Every
tap rises in metal1 from the bottom of its unit to the top of the next, so
each unit sees the same wiring, and drops in metal2 to the first level of
the tree below. The four upper segments and the lower one are straight
stripes (L = 280.68 um and 289.945 um) along the top of the cell, joined end
to end, with a dummy stripe above and below and substrate ties outside
those. The tree is five rows of transmission-gate pairs, each pair centred
under its two inputs, with the code buffer of its bit at the left end of its
row. The MIMs form a chain beside the tree, each bottom plate on the upper
node of its MIM (C1a's on VOUT), so that the bottom plates' capacitance to
the substrate lands as high up the string as it can.

The cell measures 302.4 um by 54.4 um (16506 um2, the LVS figure). The
extraction holds 36 resistors, 144 MOS and 8 MIMs, the schematic's 188
devices, and no node that the schematic lacks.

Magic extracts each stripe as sky130_fd_pr__res_xhigh_po_0p35 with l equal
to the drawn body plus 0.16 um. Signoff reads that name as res_xhigh_po at
w = 0.35 um and does not compare resistor bodies, and the kit's combined
library, which signoff loads, defines the _0p35 device as res_xhigh_po at
w = 0.35 um, so the extraction simulates the schematic's model. The layout
therefore draws each body 0.16 um shorter than its L, and cells/gen_divider.py
rounds L to the 5 nm grid (2.57 um, 280.68 um and 289.945 um) so that both
views carry the same lengths. The kit's own netgen set-up lists the two names
as different devices, so the kit's LVS would need the _0p35 symbol in the
schematic.

The extraction's capacitance differs from the schematic's estimates in three
ways:

* Magic gives a resistor body no capacitance, and the kit's res_xhigh_po
  model carries only its area part, (l + 2.08 um)(w - 0.056 um) at
  0.106 fF/um2. The bodies' sidewall fringe, 0.0504 fF/um on each edge,
  which the schematic draws as the Cf capacitors, is in neither: 152 fF on
  the string, 28.7 fF on each of u1 to u3. ``make extracted`` adds it to
  signoff's extraction with layout/poly_fringe.py, half a body on each of
  its ends, and both configurations name the result
  (build/divider_extracted.spice).
* Magic counts metal4 over a capm as coupling to the bottom plate (84 aF/um2,
  4 % of the MIM), although the capm shields it. Metal4 therefore covers only
  a 1 um strip of contacts along one edge of each MIM.
* The MIM bottom plates (12.4 aF/um2 and 41 aF/um to the substrate) and the
  tracks from the stripes' ends to the MIMs add 7 to 31 fF to the held
  nodes. The tracks lie so that no two nodes that a MIM does not join run
  side by side, and a VSS shield keeps them off the bottom plates. The largest
  remaining coupling between two unjoined string nodes is 2.1 fF (u1 to u3).

Magic's extraction holds 480.8 fF of wiring, and 632.7 fF with the fringe
(divider.wiring_fF). cells/gen_divider.py now takes each node's drawn
capacitance and the coupling across each MIM from the extraction, and
sizes the MIMs for them: 999, 753, 560 and 422 fF across the upper
segments, 2015 fF and 1194 fF across the trim section, 80 fF for C3 and
5.0 fF for C4.

Each attempt on the drawn divider was judged by ``signoff sim
signoff/rodlin.toml divider_step`` at the three corners on three views: A,
signoff's extraction alone; B, the extraction with the fringe added; and C,
the schematic with its drawn wiring and fringe (``--schematic -D
wired=_wired``). Each cell gives codes 0, 15 and 31 in LSB.

.. list-table::
   :header-rows: 1

   * - Attempt
     - View
     - tt_027C_1v80
     - ss_n20C_1v65
     - ff_085C_1v95
   * - 4: first drawing, MIMs of attempt 3
     - A
     - +0.31, +0.50, +0.57
     - +0.19, +0.23, +0.44
     - +0.67, +0.67, +0.75
   * - 4
     - C (the schematic of attempt 3)
     - -0.14, -0.01, +0.03
     - -0.21, -0.18, -0.06
     - +0.10, +0.09, +0.13
   * - 4, fringe taken out of the schematic
     - C without Cf
     - +0.44, +0.64, +0.70
     - +0.28, +0.33, +0.49
     - +0.80, +0.82, +0.91
   * - 5: contact strips, VOUT off the channel, tracks and shield, MIMs
       sized for the drawn wiring
     - A
     - +0.38, +0.58, +0.66
     - +0.22, +0.27, +0.47
     - +0.76, +0.78, +0.88
   * - 5
     - B
     - -0.11, +0.04, +0.09
     - -0.25, -0.23, -0.09
     - +0.25, +0.24, +0.31
   * - 5
     - C
     - -0.14, -0.01, +0.02
     - -0.22, -0.21, -0.09
     - +0.13, +0.11, +0.15
   * - 6: bottom plates on the upper nodes, MIMs resized
     - A
     - +0.39, +0.59, +0.67
     - +0.24, +0.29, +0.49
     - +0.77, +0.79, +0.89
   * - 6
     - B
     - -0.09, +0.06, +0.11
     - -0.24, -0.22, -0.07
     - +0.26, +0.26, +0.32
   * - 6
     - C
     - -0.14, -0.02, +0.02
     - -0.22, -0.21, -0.08
     - +0.12, +0.10, +0.15

The schematic keeps the balance of attempt 3 at every corner. Without the
fringe the taps read 0.4 to 0.9 LSB high after a step, and the macro's
trimrange bench fails its first trial on signoff's extraction alone (code 0
at 4.62 V still reads above VREF at 2 us). With the fringe added, trimrange at
tt_027C_1v80 reads -11.898 % and +12.055 %, as on the schematic. View B
misses the quarter LSB at ff_085C_1v95 by up to 0.07 LSB, and at
ss_n20C_1v65 code 0 sits at its edge. Signoff's extracted key takes numeric
capacitors only, so the added fringe keeps its nominal value, while the
schematic's follows sw_fox_poly_cap (19 % higher at cap_high, 19 % lower at
cap_low): B reads 0.14 to 0.17 LSB above C at ff_085C_1v95. Sizing the MIMs
for A instead would leave the drawn circuit, which has its fringe, 0.6 to
0.9 LSB low. Bottom plates on the upper nodes (attempt 6) moved the figures
by 0.02 LSB or less.

In the whole macro, view B with the fringe at its nominal value made the
start-up at ff_085C_1v95 decide above at 5.33 V, 4.6 us after EN, because
the tap leads VOUT while VOUT rises at about 1 V/us. VOUT then crept up
with the string's settling, to 5.46 V 6 us later, and the accuracy bench's
window drift check failed on the same creep. poly_fringe.py therefore adds
the fringe at its cap_high value (1.19 times nominal, attempt 7), the corner
where VOUT rises fastest. The other corners then carry too much fringe and
their taps lag VOUT, which only delays a decision while VOUT rises slowly:

.. list-table:: Divider step bench, attempt 7 (view B, fringe at cap_high),
   codes 0, 15 and 31 (LSB)
   :header-rows: 1

   * - tt_027C_1v80
     - ss_n20C_1v65
     - ff_085C_1v95
   * - -0.16, -0.05, 0.00
     - -0.33, -0.34, -0.29
     - +0.17, +0.15, +0.22

With attempt 7 the start-up at ff_085C_1v95 crosses 5.39 V 4.66 us after EN
with no earlier decision (``signoff sim`` of the start-up bench), and the
accuracy bench trims to code 17 and regulates 0.31 % low at -20 C.

The code step bench (attempt 6) takes 18, 19 and 16 cycles for the MSB step
and 12, 11 and 13 for the step to code 24 at tt_027C_1v80, ss_n20C_1v65 and
ff_085C_1v95, within HOLD_CYCLES, both with the fringe added and on the
schematic (17, 18 and 16 and 12, 10 and 14 on signoff's extraction alone).
With the fringe at its cap_high value, as the extracted view now carries it
(divider-fringe in signoff/pending), the same bench gives 22, 22 and 20
cycles for the MSB step and 16, 11 and 17 for the step to code 24
(``signoff sim`` at commit 6f2e1c2), two cycles inside HOLD_CYCLES at
tt_027C_1v80, where the trim runs. One divider step run at tt_027C_1v80 took 129 s of CPU on the extraction
with the fringe and 89 s on the schematic.

Divider trim bracket
~~~~~~~~~~~~~~~~~~~~

signoff/divider.toml signs the divider off alone, with one row: the
smaller of the code 0 threshold's distance below 5.5 V and the code 31
threshold's above it, on every mismatch sample. benches/divider_bracket.sp
forces two instances, at codes 0 and 31, through 1 kohm and 2 pF from a
tester, and loads each TAP with the comparator's static preamplifier as
cells/comparator.sch sizes it, INN at the reference. The run starts from
zero (uic) with every node of the strings, the trees and the preamplifiers
at its level for the design's ratios. A node left at 0 V draws its charge
from the MIM-held nodes, which then relax with the string's 1 us time
constant: with the preamplifier's nodes left at 0 V, its drain kicked TAP
0.1 V within 0.1 ns and the threshold read 1.5 % off at 0.2 us. At 2 us
each tester level takes one Newton step towards TAP = 1.2 V from the tap's
ratio, and the threshold is read at 9 us, where TAP lies within 3.5 mV of
1.2 V and the last step to 1.2 V is taken on the tap's ratio. The bench fails a code whose threshold moved by more than 0.01 %
between 8 us and 9 us.

.. list-table:: Divider trim bracket, 30 mismatch samples a corner
   :header-rows: 1

   * - View, corner
     - code 0 below 5.5 V (%)
     - code 31 above 5.5 V (%)
     - bracket_pct (%)
   * - extracted, tt_027C_1v80
     - 11.24 to 12.38
     - 11.24 to 12.96
     - 11.24 to 12.13
   * - extracted, ss_n20C_1v65
     - 11.24 to 12.38
     - 11.24 to 12.96
     - 11.24 to 12.13
   * - extracted, ff_085C_1v95
     - 11.22 to 12.36
     - 11.24 to 12.96
     - 11.23 to 12.11
   * - schematic, tt_027C_1v80
     - 11.26 to 12.25
     - 11.02 to 13.10
     - 11.02 to 12.25
   * - schematic, ss_n20C_1v65
     - 11.26 to 12.26
     - 11.03 to 13.11
     - 11.03 to 12.26
   * - schematic, ff_085C_1v95
     - 11.25 to 12.24
     - 11.01 to 13.08
     - 11.01 to 12.24

The extracted rows come from ``signoff run signoff/divider.toml`` (SIGNOFF
PASS, worst 11.225 % at ff_085C_1v95 sample 26), the schematic rows from
``signoff sim signoff/divider.toml divider --schematic -D wired=_wired``. The
extraction renumbers the devices, so the same seeds draw other mismatch on
the two views, and only the ranges compare. They lie near the macro's
trimrange rows (code 0 at -11.0 % to -12.8 %, code 31 at +10.5 % to
+13.1 %), which also carry the comparator's offset. The largest drift was
0.0057 %. One sample takes about 5 s of CPU: 468 time points and 3.7 s of
analysis, 2.5 s of it in the device models, and 1.5 s to read and expand
the netlist. The whole configuration, DRC, LVS, extraction, LEF and the 90
samples, took 4.1 minutes and 8.1 CPU-minutes with two jobs.

Regulation
----------

The regulation bench starts from a precharge near the regulated state, runs
8 us and measures the window from 2 to 8 us. VOUT starts at 5.42 V and every
pump node at its level with both phases low, computed from the unit table by
benches/precharge.py: the node's open-circuit level (VDD plus the swing of
the stages below it, each plate's swing being VDD C/(C + 20 to 24 fF of node
capacitance), less a 0.55 V drop per transfer device) less (Voc - VOUT)
times the node's share of the ladder's 1/C. The divider's string gets a
nodeset at its ratios of VOUT (see Crossings). benches/window_steps.inc
sorts the window's cycles by the branches that each pumped and prints the
gross step of each strength (the mean rise over such cycles less the mean
fall over skipped cycles) and the droop of a skipped cycle. It fails the
bench when VOUT's mean over the window's first 2 us and its last 2 us
differ by more than the largest gross step, since such a window still holds
the precharge's error. The accuracy bench's regulation decks include the
same file. tests/bench/test_window_steps.py runs it in ngspice on typed VOUT
and enable patterns with known droop and steps, with the larger step in
either branch, and checks that a drifting window, a window without a
skipped cycle and a deck without the enables fail. Every run uses the truncation-error tolerance of 2 described
below.

.. list-table:: Regulation bench (extracted)
   :header-rows: 1

   * - Figure
     - tt_027C_1v80
     - ss_n20C_1v65
     - ff_085C_1v95
   * - ripple_mv
     - 64.7
     - 53.1
     - 52.3
   * - mean VOUT (V)
     - 5.442
     - 5.437
     - 5.447
   * - idd_ua
     - 24.3
     - 27.3
     - 29.5
   * - window_drift_mv (last 2 us less first 2 us)
     - -1.05
     - +0.13
     - +3.99
   * - droop_mv (skipped cycle)
     - 21.9
     - 25.9
     - 18.9
   * - cycles skipped / A / B / A and B (of 59)
     - 25 / 15 / 19 / 0
     - 15 / 0 / 0 / 44
     - 30 / 29 / 0 / 0
   * - gross step A / B / A and B (mV)
     - 21.8 / 49.5 / none
     - none / none / 35.4
     - 38.9 / none / none
   * - the plan's equation on the ladder bench, A / B / A and B (mV)
     - 22.4 / 51.7 / 75.0
     - 9.0 / 25.8 / 35.8
     - 40.7 / 87.2 / 128.8

Run: the sign-off run of the clean-clone CI run of commit 759413c, every
drawn block extracted, with the gate's rule of attempt 13 (a second above in
a row steps down). The equation's row comes from the ladder bench on the
same 57-column ladder at commit f42b280; neither the ladder nor its drivers
have changed since. The measured steps lie within 5 % of the equation where
a strength pumped five cycles or more. The loop moves between A and B at tt_027C_1v80,
stays on A at ff_085C_1v95, and stays on A and B at ss_n20C_1v65, where B
alone only just carries the droop and A and B lifts VOUT by less than a
skipped cycle lets it fall. The same CI run gave 72.5 mV at ss_n20C_1v65
with 85 C over 140 cycles (regulation_long: 67 skipped, 16 B and 56 A and B
cycles, gross steps 38.1 and 53.3 mV, droop 26.0 mV, idd 24.7 uA). With the
earlier rule, which stepped down on every above decision, the CI run of
commit 670390c gave 62.9, 52.8 and 53.5 mV. Every window's drift is well
inside its largest step, so no window failed the settling check.

Ripple attempts
~~~~~~~~~~~~~~~

The ripple row (100 mV peak to peak at every corner) was missed by the first
cut; attempts 1 to 5 are in the first-cut section below. The revision
continued:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Ripple (tt / ss / ff, mV)
   * - 6
     - Two unequal branches with the strength count, the preamplified
       comparator and the split trim capacitor; the first cut's precharge
     - 66.4 / 111.0 / 55.7; at ss_n20C_1v65 VOUT first fell from 5.42 V to
       5.29 V while the ladder charged, so the window still held the
       recovery
   * - 7
     - Precharge at the measured node voltages, and the power-up state of
       the enable latches set by .nodeset
     - 73.9 / 104.0 / 57.7; at ss_n20C_1v65 each above decision stepped the
       count from A and B down to A, two steps, and A loses 15 mV a cycle
   * - 8
     - Output stage of the gate's flops at L = 0.5 um (later QN fall, more
       hold margin)
     - 73.4 / 103.6 / 56.7; the double step remained
   * - 9
     - Truncation-error tolerance 2 in the macro benches. With ngspice's
       default 7 the solver stepped 1.0 to 1.2 ns across the gate's sample
       edge (0.7 ns rise), so in one step t2 fell, next_t1_b rose and the t1
       flop took the new value. The timing bench, at 0.1 ns, had always shown
       the right single step. A run with a 0.5 ns step limit still showed
       some double steps; trtol 1 and 2 gave the same 69 mV at ss_n20C_1v65.
     - 69.2 / 87.2 / 51.5: met

Attempt 9 changes the simulation, not the circuit: the timing bench at a
0.1 ns step steps the count down once after an above decision, and the macro
benches now resolve the sample edge finely enough to agree with it in all but
a few cycles. It costs CPU time: the regulation run at ss_n20C_1v65 took 89 s of one thread
with trtol 7 and 147 s with trtol 2 on a lightly loaded machine (193 s with
trtol 1). At ss_n20C_1v65, three of the 59 cycles still pumped A alone after
an above decision, so a residual double step remains in that run.

On the extracted core with its tub junctions the ripple row was run again:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Ripple (tt / ss / ff, mV)
   * - 10
     - The macro on the extracted core, with the precharge measured on the
       schematic core
     - 67.7 / 93.4 / 49.6: met, but at ss_n20C_1v65 the strength-3 steps
       fell from 17 to 8 mV over the window while the ladder lost the
       precharge's excess charge
   * - 11
     - Precharge measured on the extracted core (each node's mean at the
       start of a cycle, both phases low, over 10 to 20 us of regulation at
       tt_027C_1v80 and ss_n20C_1v65); the earlier one held the even nodes
       at their levels with PHI2 high, about 1.6 V above the state in which
       the benches start
     - 51.3 / 104.5 / 48.1: missed at ss_n20C_1v65, where one above decision
       stepped the count from A and B down to A and three A cycles lost
       17 mV each. The same run with a 0.2 ns step limit gave 60.1 mV and no
       double step: the t1 flop's D changed 0.47 ns after the sample edge
   * - 12
     - The count flops' outputs reach the next-state logic through two slow
       inverters each (Clock generator and gate), so D holds 3.1 ns past the
       edge
     - 51.3 / 60.0 / 47.3: met, with no cycle of A at ss_n20C_1v65
       (``signoff sim``)
   * - 13
     - Only a second above decision in a row steps the strength down (see
       Slow transistors at 85 C and 1.65 V)
     - 64.7 / 53.1 / 52.3: met (CI of commit 759413c, under Regulation),
       and 72.5 mV at ss_n20C_1v65 with 85 C

Attempt 12 changes the circuit where attempt 9 changed the simulation: the
race that the solver resolved wrongly was a short hold at the count flops,
which the real circuit also depends on, and with the hold delay the coarse
and the fine step agree.

Slow transistors at 85 C and 1.65 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ripple row holds at every corner, and slow transistors at 85 C and
1.65 V is a corner that the three sign-off corners leave out. There branch A
alone pumps less than the divider draws. A run outside the project's
benches, with kit-cell drivers on every input (code 17, 1 ns step), gave
101.8 mV there over 8 to 22 us. The row ripple_slow_hot of
signoff/rodlin.toml holds that corner to the 100 mV limit:
benches/regulation_long.sp is the regulation bench run for 22 us at
ss_n20C_1v65 with 85 C, with the window from 8 to 22 us, 140 cycles. Both
decks share their stimulus and precharge (benches/regulation_stimulus.inc)
and their run, window figures and cycle log (benches/regulation_window.inc),
and differ only in the run's length and the window; the regulation bench
gave the same figures after the split (64.729 mV and 24.3293 uA at
tt_027C_1v80). Its cycle log shows the sequence that that run found:
skip, A, A, A, B, B, B, A and B, skip, B, B, skip and again. The earlier gate
stepped the strength down on every above decision, so a skip after B dropped
the loop to A, which lost about 10 mV a cycle for the three cycles of the run
that steps it up again, and the climb back through B ended in a packet of A
and B.

.. list-table:: regulation_long at ss_n20C_1v65 and 85 C (``signoff sim``,
   extracted blocks)
   :header-rows: 1

   * - Gate rule, bench
     - ripple_mv
     - cycles skipped / A / B / A and B
   * - every above steps down; the bench as committed (code 16, CLK
       through 50 ohm with 1 ns edges, VREF through 10 kohm, VDD through
       0.5 ohm)
     - 90.1
     - 26 / 38 / 62 / 13
   * - the same, code 17 (the code that the 27 C trim chooses at ss and at
       tt)
     - 87.4
     - 26 / 35 / 66 / 12
   * - the same, code 16 with a 1 ns step limit
     - 90.7
     - 26 / 38 / 62 / 13
   * - code 17 with a 1 ns step limit
     - 87.8
     - 26 / 34 / 67 / 12
   * - code 17, 1 ns step, CLK with 0.5 ns edges, VREF through 5 kohm, VDD
       through 1 ohm
     - 87.9
     - 26 / 34 / 67 / 12
   * - kit cells driving the inputs (sky130_fd_sc_hd__clkbuf_4 on CLK,
       buf_2 on EN, TRIM_MODE and CODE, buf_1 loading CMP), code 17, 1 ns
       step, VREF through 5 kohm, VDD through 1 ohm
     - 87.9
     - 26 / 34 / 67 / 12
   * - the same with code 16
     - 89.9
     - 26 / 37 / 63 / 1
   * - the bench as committed over 50 us, window 8 to 50 us
     - 90.4
     - 78 / 117 / 185 / 39
   * - kit cells, code 17, over 50 us, window 8 to 50 us
     - 87.9
     - 79 / 103 / 202 / 35
   * - a second above in a row steps down (attempt 13); the bench as
       committed
     - 72.5
     - 67 / 0 / 16 / 56
   * - the same with kit cells, code 17
     - 72.4
     - 69 / 0 / 6 / 64

On the earlier gate the gross steps were 16.0, 37.8 and 51.1 mV for A, B and
A and B against a droop of 25.9 mV a skipped cycle, so a cycle of A lost
9.9 mV, B gained 11.9 mV and A and B 25.1 mV, as in the outside run. None of
the runs of this bench on the earlier gate reached 100 mV, so the bench shows
the sequence but not the miss: its worst was 90.7 mV, and the outside
run's 101.8 mV comes from a bench that differs from all of these in
details not known here.

Attempt 13 mends the cause, the step down to a branch that cannot carry the
load. The gate steps the strength down only on the second above decision in
a row (Clock generator and gate). A strength whose pumped cycle lifts VOUT by
less than a skipped cycle lets it fall never gives two skips in a row, so the
loop keeps it; only a strength that lifts VOUT by more than the droop steps
down. At this corner B gains 11.9 mV against a 25.9 mV droop and is kept, and
A and B, which gains up to 27 mV, steps down to B now and then. The loop no
longer visits A, and the ripple falls to 72.5 mV. On the regulation bench the
loop at tt_027C_1v80 still moves between A and B, at ff_085C_1v95 it stays on
A, and at ss_n20C_1v65, where B only just carries the droop, it stays on A
and B (Regulation). No other strength rule was tried.

Start-up
--------

The start-up bench raises EN at 0.2 us with the nominal code 16 and CL 2 pF,
stops at the first crossing of 5.39 V and then runs 6 us on for the settled
figure (the mean of the last 4 us). A decision above before the crossing
does not end the rise, because the tap can lead VOUT while VOUT rises fast
(Drawn divider, attempt 7). A run that has not crossed by 21 us after EN
ends there and prints its length as the rise time, a lower bound that
already fails the row, with the mean of its last 4 us as the settled error.
Run: the sign-off run of the clean-clone CI run of commit 759413c, every
drawn block extracted, the core with its tub junctions and the divider with
its fringe (each run folder's cells.spice holds both project extractions),
with the truncation-error tolerance of 2.

.. list-table:: Start-up bench (extracted)
   :header-rows: 1

   * - Figure
     - tt_027C_1v80
     - ss_n20C_1v65
     - ff_085C_1v95
   * - rise_us (EN to 5.39 V)
     - 7.76
     - 18.06
     - 4.66
   * - final_error_pct (code 16, untrimmed)
     - -1.01
     - -1.11
     - -1.09
   * - energy_nj (EN to the crossing)
     - 0.673
     - 1.041
     - 0.609
   * - node_min_v (lowest pump node)
     - -0.313
     - -0.313
     - -0.294

With the core alone extracted and the other blocks on their schematics
(clean-clone CI of commit f42b280) the rise took 7.56, 17.36 and 4.56 us
and the energy was 0.632, 0.966 and 0.575 nJ. The drawn clock generator's
PHI1 starts 1.5 to 1.9 ns later after CLK than the schematic's (Drawn clock
generator), so each phase transfers for less time, and its wiring and the
comparator's add to the switched capacitance: the rise at ss_n20C_1v65
lost 0.70 us and the energy grew by 4 to 8 %.

The rise at ss_n20C_1v65 keeps 1.94 us of margin to the 20 us row. The
ladder was sized for 18 us or less there with the other blocks on their
schematics (Slope and size), and their extraction took 0.06 us of that
margin more. The a = -0.69
ladder rose in 7.56, 18.36 and 4.56 us with 2.536 pF, so the new ladder
rises 1.0 us sooner at ss_n20C_1v65 with 12 % less capacitance, and its
start-up energy is 2 to 5 % lower (0.644, 1.017 and 0.599 nJ before). Against the core bench
the macro loses about 2.7 us at ss_n20C_1v65 to the divider's load and to
the clock generator's phases, which are shorter than the bench's. With
ngspice's default truncation-error tolerance the schematic macro of the
a = -0.69 ladder rose in 6.56 us at tt_027C_1v80 and 18.06 us at
ss_n20C_1v65: the coarser steps across the clock generator's internal edges
overstated the charge that each edge moved.

The extracted core's tubs are linear capacitors, so this bench can show how
far the pump nodes dip below VSS but not the junctions' forward current.
``make startup-tubs`` runs the same start-up on the schematic core with
every ps2dn diode split as in the twin bench, into one diode for the kit's
current and two for the bottom and sidewall charge, so that ngspice does not
stall where the kit's sidewall charge steps near 0.27 V of forward bias. It
prints node_min_v and tub_peak_ua, the largest current of any tub's current
diode over the run.

.. list-table:: Start-up with split tub diodes (schematic, ``make startup-tubs``)
   :header-rows: 1

   * - Figure
     - tt_027C_1v80
     - ss_n20C_1v65
     - ff_085C_1v95
   * - rise_us
     - 7.86
     - 19.06
     - 4.66
   * - final_error_pct
     - -1.08
     - -1.25
     - -1.09
   * - node_min_v
     - -0.305
     - -0.456
     - -0.296
   * - tub_peak_ua
     - 6.3e-4 (0.63 nA)
     - 6.0e-4 (0.60 nA)
     - 0.142 (142 nA)

Run: ``make startup-tubs`` on the 57-column ladder at commit 670390c,
every block on its schematic with its wire estimates, 1213 s of CPU for the
three corners beside the stress run. The schematic macro rises 0.30 us
later at ss_n20C_1v65 than in the run of commit f42b280 (18.76 us, 1415 s
of CPU), and between the two the divider's MIMs and wire estimates were
resized for its drawing. The flatter ladder puts
more capacitance in its last stages, and their first PHI2 edge pushes the
even nodes further below VSS than the a = -0.69 ladder did (-0.315 V at
ss_n20C_1v65 there, with 1.8 pA of tub current). The tubs' junctions now
carry at most 0.6 nA at the slow and typical corners and 130 nA at
ff_085C_1v95, into the substrate under the p+ guard ring and the n-well
collector ring that surround the ladders. The bench reports the peak
current, not its charge or duration. No precharge of the even nodes was
added for it, since that would add a circuit for a current six orders below
the milliamperes that the plan feared. The schematic core rises in 19.06 us at
ss_n20C_1v65, against 18.06 us on the extracted core, because its tub diodes
are larger than the drawn tubs (18.7 um against 16.5 um of perimeter in
branch A). On the extracted core the lowest node is about -0.3 V (start-up
bench), since its sidewall capacitors hold at low bias the charge that the
junction holds only at the node's regulated level.

Trim
----

The trimrange bench runs one transient per mismatch sample: the divider and
comparator with VOUT forced, a bisection of nine 500 ns trials for each of
codes 0 and 31, with the forced level changed by alter between trials. Run:
the sign-off run of the clean-clone CI run of commit ef92f4a (90 samples);
the run of commit f42b280, with the 57-column ladder, gave the same ranges.

.. list-table:: Trimrange bench, 30 mismatch samples a corner (schematic)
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

The bisection resolves 10 % / 2^7, about 0.08 %. Before the divider's
revision code 31 ran from +10.88 % to +13.54 %: the revision adds devices to
the netlist, so the same seeds give other mismatch draws, and the nominal
sample reads the same -11.90 % and +12.05 %. A run of ss_n20C_1v65 sample 30
settled for 8 us and with 2 us trials read +10.57 % against the bench's
+10.49 %, one step. Every sample gave a
value, so the false operating point of the first cut's
sample 21 is gone: the bisection starts from zero (uic) and no trial solves
an operating point of the string. The 90 samples took 32 CPU-minutes in the
CI run of commit ef92f4a, 17 to 37 s a sample. The divider and comparator
did not change with the core's extraction: every value equals that of the
run of commit d415970 (default solver) but two samples at ff_085C_1v95,
which moved by one bisection step with the KLU solver, and the ranges are
those of the run of commit 2f05dc1.

The accuracy bench trims once at 27 C and 1.8 V on the corner's devices,
with gate, divider, comparator and rodlin_ctrl (in d_cosim) acting and VOUT
forced by the tester, then regulates the whole macro with that code at the
row's temperature and the corner's supply, and ends in trim mode to read the
output device's gate voltage.

.. list-table:: Accuracy bench, trim at 27 C and 1.8 V, regulation at the row's temperature (extracted core)
   :header-rows: 1

   * - Corner
     - code
     - -20 C (%)
     - 27 C (%)
     - 85 C (%)
   * - tt_027C_1v80
     - 17
     - -0.42
     - -0.33
     - -0.34
   * - ss_n20C_1v65
     - 17
     - -0.51
     - -0.44
     - -0.66
   * - ff_085C_1v95
     - 17
     - -0.31
     - -0.27
     - -0.16

Run: the sign-off run of the clean-clone CI run of commit f42b280 (24 cycles
a trial, regulation window 2 to 6 us, 57-column ladder). The trim picks code
17 at every corner, where the first cut picked code 23 at ss_n20C_1v65;
every point lies between -0.66 % and -0.16 % of 5.5 V. Each regulation
window's mean moved by 5.2 mV or less from its first to its last 2 us,
against a largest gross step of 34 to 56 mV. In trim mode the output
device's gate-source voltage stays within 1.0 V.

Chip-level model
----------------

model/rodlin.sv models the macro in real numbers with a 5 ns step. Each
branch is the equivalent circuit of "Capacitance Distribution in Charge
Pumps With Capacitive Load to Reduce Area and Input Energy" (Section II):
an open-circuit output Voc = VDD + N(alpha VDD - VD) - VD behind RCP, its
self-capacitance CCP on the output while the branch pumps, and a supply
current of N + 1 charges per output charge plus f beta CTOT VDD. The output
node also carries the load, the divider (its resistance and input
capacitance) and, in trim mode, the tester's force. At every rising clock
edge the comparator decides on the tap (the code's ratio times VOUT, plus a
code change that settles with a time constant, plus the offset), and the
gate's strength count sets the branches of the cycle.

The model bench (benches/model.py, ``make model``) takes every parameter
from block runs at the corner:

* the divider alone with VOUT ramped from zero to 5.5 V: its resistance, its
  input capacitance from the ramp current, the 32 tap ratios from the string
  nodes, and one of each MIM size of the ladders on the same ramp, which
  gives CTOT of each branch;
* clockgen and core with bench enables and VOUT forced through 1 kohm: each
  branch alone at 5.3 V, stepped to 5.5 V after 5 us, for Voc and RCP, and
  at 5.4 V with VDD 0.1 V lower, for alpha (Voc changes by 1 + N alpha per
  volt of VDD at a fixed load); VD follows from Voc and alpha, and beta from
  the supply current beyond N + 1 charges per output charge;
* clockgen and core from power-up, each branch alone into its share of
  1 pF (by CTOT), timed to 5.39 V: CCP = tau/RCP less the load, with tau
  from the time and ln((Voc - V0)/(Voc - 5.39 V)).

It then runs the model's start-up (EN at 0.2 us, code 16, CL 2 pF) and the
whole macro's start-up on transistors up to the crossing of 5.39 V, and
prints rise_error_pct. The bench gives that figure for any circuit that
simulates: a branch whose output current stays under 1 nA at every load
point is an open branch of the model, which neither draws nor delivers; a
branch that cannot reach 5.39 V alone keeps the ideal ladder's CCP; and
where either start-up never crosses 5.39 V, both are timed to 90 % of the
lower of their highest outputs and the bench says so. Run: the sign-off
run of the clean-clone CI run of commit f42b280 (extracted core). The
transistor start-up runs beside the block runs, since it needs none of
their results.

.. list-table:: Model bench (model against the extracted core)
   :header-rows: 1

   * - Figure
     - tt_027C_1v80
     - ss_n20C_1v65
     - ff_085C_1v95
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
   * - beta A / B
     - 0.76 / 0.42
     - 0.88 / 0.50
     - 0.84 / 0.42
   * - CTOT A / B (pF)
     - 0.741 / 1.483
     - 0.612 / 1.223
     - 0.889 / 1.779
   * - divider (Mohm, fF)
     - 10.98, 167
     - 9.33, 143
     - 12.63, 192
   * - model rise (us)
     - 7.280
     - 17.745
     - 4.455
   * - transistor rise (us)
     - 7.555
     - 17.357
     - 4.555
   * - rise_error_pct
     - -3.64
     - +2.24
     - -2.21
   * - model start-up energy (nJ)
     - 0.607
     - 0.940
     - 0.590

beta here holds every supply charge beyond N + 1 per output charge: the
bottom plates, the drivers' crossover current and the clock generator. It is
therefore well above the bottom-plate share that the paper assumes. The
model's start-up energy lies within 4 % of the start-up bench at every
corner. On the a = -0.69 ladder (CI of commit ef92f4a) rise_error_pct was
+3.24, +6.01 and -0.11 %; the pump runs now start from the loaded levels of
the unit table (see Design failures).

On the schematic core, with Voc moved by 0.1 V either way (VD of both
branches shifted by 0.1 V/11 in the ss_n20C_1v65 parameter file), the
model's rise at ss_n20C_1v65 moved
from 19.585 us to 18.745 us (+0.1 V) and 20.545 us (-0.1 V), -4.3 % and
+4.9 % (parameter file of the ``signoff sim`` run).

Model agreement attempts
~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - rise_error_pct
   * - 1
     - CCP from equation (4) of the paper over the measured MIM capacitors
       (0.099 pF and 0.198 pF at tt), block runs at ngspice's default
       truncation-error tolerance
     - -20.9 at tt_027C_1v80 (model 5.90 us against 7.455 us)
   * - 2
     - CCP from each branch's own rise from power-up, block runs with the
       macro benches' truncation-error tolerance of 2
     - +2.95 / +2.70 / +1.26 (tt / ss / ff, CI of 2ddeeb7): met; with the
       revised divider +3.58 / +3.08 / +0.33 (CI of 2f05dc1)

Between the two, the cause was traced in side runs at tt_027C_1v80. The
static load line of the pump at 1.5, 3.0 and 4.5 V lies above the line
fitted at 5.3 and 5.5 V (branch A 1.105 uA at 1.5 V against 0.93 uA on the
line), so the model's Voc and RCP did not make it fast. A 0.2 V step of the
forced output gave 0.15 pF of charge drawn into branch A's nodes, and a
start from power-up into a forced 5.4 V gave 0.14 pF and 0.26 pF, both near
equation (4). The macro's rise, however, needs about 1 pF more than CL and
the divider to match the static current, so the pump's internal nodes lag
the output during the rise. An Elmore estimate over the ladder (each
stage's RCP share times the capacitance downstream of it, with about 12 to
15 fF of tub and junction on every node) gives 0.8 pF for both branches,
against the paper's 0.30 pF, because equation (4) counts only the pumping
capacitors and their quasi-static charge. The rise-based CCP (0.57 pF at tt)
carries that lag. The side runs also showed that the clock generator lost a
pumping cycle now and then at ngspice's default tolerance, which the macro
benches had already met in regulation (ripple attempt 9).

The sweeps in the next section and the SAR bench use the same model.

Model sweeps
~~~~~~~~~~~~

``make model-sweeps`` (tests/cases/model_sweeps.toml, outside CI) fits the
model at nine supply and temperature points of the tt process and at
ss_n20C_1v65 and ff_085C_1v95, then runs the model alone: its start-up and
1,020 cycles of regulation after 60 cycles of settling, in windows of 60
cycles like the regulation bench's.

.. list-table:: Model sweeps (model, parameters from block runs on the extracted blocks)
   :header-rows: 1

   * - Corner
     - rise (us)
     - start-up energy (nJ)
     - ripple, 17 windows of 60 cycles: mean / least / worst (mV)
     - mean VOUT (V)
     - skipped cycles
   * - tt_n20C_1v65
     - 11.20
     - 0.739
     - 42.2 / 42.1 / 42.2
     - 5.454
     - 50 %
   * - tt_027C_1v65
     - 10.01
     - 0.691
     - 32.9 / 30.6 / 36.5
     - 5.452
     - 40 %
   * - tt_085C_1v65
     - 8.30
     - 0.626
     - 42.5 / 42.4 / 42.8
     - 5.454
     - 49 %
   * - tt_n20C_1v8
     - 8.31
     - 0.698
     - 42.2 / 42.2 / 42.2
     - 5.454
     - 51 %
   * - tt_027C_1v8
     - 7.59
     - 0.663
     - 45.9 / 45.2 / 46.4
     - 5.453
     - 11 %
   * - tt_085C_1v8
     - 6.76
     - 0.635
     - 51.9 / 51.4 / 52.5
     - 5.453
     - 31 %
   * - tt_n20C_1v95
     - 6.71
     - 0.702
     - 51.2 / 51.2 / 51.2
     - 5.453
     - 29 %
   * - tt_027C_1v95
     - 6.20
     - 0.667
     - 56.3 / 56.3 / 56.3
     - 5.454
     - 39 %
   * - tt_085C_1v95
     - 5.71
     - 0.651
     - 48.5 / 48.5 / 48.6
     - 5.453
     - 33 %
   * - ss_n20C_1v65
     - 18.69
     - 1.055
     - 31.5 / 31.5 / 31.7
     - 5.447
     - 25 %
   * - ff_085C_1v95
     - 4.61
     - 0.641
     - 19.4 / 19.0 / 21.0
     - 5.442
     - 0 %

Run: ``make model-sweeps`` at commit 759413c, with the model's parameters
from block runs on the extracted blocks and its gate on the rule of attempt
13 (1,020 regulated cycles a corner, 196 s of wall time and 17.5
CPU-minutes on 8 cores). Over supply and temperature at tt the start-up
energy stays between 0.63 and 0.74 nJ, highest when cold, and the rise runs
from 5.71 us (1.95 V, 85 C) to 11.2 us (1.65 V, -20 C). The ripple windows
barely differ at most points because the model has no noise and settles on
a repeating pattern. On the extracted core with the other blocks on their
schematics and the earlier gate rule, the same sweeps gave 0.57 to 0.68 nJ,
5.45 to 10.8 us and 30.8 to 57.8 mV of mean ripple at tt; on the
a = -0.69 ladder 0.59 to 0.70 nJ and 5.5 to 11.3 us.

The model's ripple comes from average branch currents, so it lacks the
charge bursts of each transfer and the loop's own patterns, and it is no
estimate of the regulation bench's figure (see Regulation). Its regulated
level at code 16 (5.44 to 5.45 V) lies near the regulation bench's.

SAR bench around the model
~~~~~~~~~~~~~~~~~~~~~~~~~~

The sar bench (benches/sar.py) first reads the divider on transistors at
tt_027C_1v80: VOUT is ramped to 5.5 V from zero and every code is held for
2.5 us in turn from 4 us on, and each code's tap is matched to the string
node that it selects (within 0.4 of a node spacing; the worst reading, code
16 after the MSB change, was 0.08 of one in the CI run of commit 2f05dc1).
The model then takes those 32 tap ratios, and tests/rtl/run.sh runs the logic
benches in Icarus: tb_rodlin_ctrl around a behavioural threshold model,
tb_rodlin_trim around the model, and the reset test. tb_rodlin_trim forces
a target midway above each code, a quarter code below and above the
thresholds of codes 4, 8, ... 28, targets beyond both ends and 5.5 V, on a
nominal die and on dies whose comparator sits 25 mV high or low at the tap,
with a tap time constant of 0.5 us (the slowest that the code-step bench and
the crossings imply). The ideal code for a target is the one whose
threshold lies highest below it. Every trim must finish within one code of
it and return to fuse afterwards. Run: ``signoff sim signoff/rodlin.toml
sar`` at tt_027C_1v80: no failure and a worst code error of 0 in 144 trims
(82 s of CPU, most of it the divider run).

Because the model's tap settles well within 24 cycles, tb_rodlin_trim alone
does not catch a decision taken one cycle early. tb_rodlin_ctrl does, with a
tap that reads wrong for 24 cycles after every code change, and the planted
logic fault is aimed at it (77 failures with the fault applied).

On transistors, benches/trim_targets.py (``make trim-targets``, outside CI)
reads the taps through the tree at 27 C and 1.8 V, takes the code 16
threshold as VREF over its tap ratio (5.4506 V at tt_027C_1v80 on the
extracted divider, 5.4476 V on the schematic; the comparator's own offset is
left out) and trims with the accuracy bench's trim deck, divider,
comparator and rodlin_ctrl in d_cosim acting and the strobe from the bench,
with VOUT forced a quarter code below and above it. It found codes 15 and
16 as it should (``make trim-targets`` at commit 670390c, 3.2
CPU-minutes; about 8 CPU-minutes with the gate strobing, on the
schematic).

The model-moving circuit fault (tests/faults/divider_select_swapped.patch)
swaps the CODE3 and CODE4 labels at the select buffers of the tree's last two
levels in cells/divider.sch, and the pins of the same two buffers in
layout/divider.tcl, as a layout drawn from that schematic would, so LVS
still matches. The taps then follow the codes in a permuted order, which
the model takes over from the divider run (code 8 selects t16, and so on).
With the schematic alone patched, the drawn divider fails its match and
make extracted stops, which is a crash, not a catch. Run on a patched copy
after ``make netlists``, the sar bench gave sar_code 15 LSB and 38 failures,
so both rows fail with a value; the faults check of the CI of commit
670390c caught it on the extracted divider.

The branch-B fault (tests/faults/core_branch_b_phases.patch) connects branch
B's drivers to branch A's phases on the xcore line of cells/rodlin.spice, so
it acts on either view of the core. Both start-ups then pump both branches
together, as they do in a good part, so model_agreement cannot see it: in
an earlier form on core.spice it stopped the model bench without a figure,
which signoff counted as a crash rather than a catch. What it moves is
regulation: strength A pumps the whole ladder and strength B pumps nothing.
The fault names the ripple row. In the faults check of the clean-clone CI
run of commit f42b280 the patched copy gave 87.0, 135.2 and 131.3 mV of
ripple at tt_027C_1v80, ss_n20C_1v65 and ff_085C_1v95 (extracted core,
57-column ladder), so the row fails at two corners. Its windows' drift
stayed within 4.6 mV, so the settling check let every run give its figure;
it takes the largest gross step because strength B pumps nothing here.

Uniform twin
~~~~~~~~~~~~

benches/twin.py runs the core from bench phases into 2 pF beside 11 Mohm
(the core bench's stimulus), then a twin core with every stage's capacitor
equal (CTOT/10, split 1:2 between the branches, drivers sized by the same
0.1 um per unit), and searches the twin's CTOT for the same rise within 1 %.
Both cores are schematics with the split tub diode described below. The
stretch row ctot_ratio (0.7 at most) stays missed. Three slopes were timed at
tt_027C_1v80 (``signoff sim signoff/rodlin.toml twin``), each against eq. (18)
at the CL/CTOT that its own twin gives:

.. list-table:: ctot_ratio attempts (schematic, tt_027C_1v80)
   :header-rows: 1

   * - Ladder
     - Linear CTOT, rise
     - Twin CTOT
     - ctot_ratio
     - Eq. (18)
   * - a = -0.69, 65 columns (the first ladder, CI of commit ef92f4a)
     - 2.536 pF, 7.255 us
     - 2.187 pF
     - 1.160
     - 1.118 at CL/CTOT 1.00
   * - a = -0.28 (-0.292 as rounded), 57 columns, as built
     - 2.224 pF, 7.256 us
     - 2.193 pF
     - 1.014
     - 0.960 at CL/CTOT 0.99
   * - a = -0.5 (-0.531 as rounded), 57 columns, on a copy
     - 2.224 pF, 7.756 us
     - 2.075 pF
     - 1.072
     - 1.014 at CL/CTOT 1.05

The measured ratios follow eq. (18)'s order and lie 4 to 6 % above it.
Eq. (18) takes the slow-switching limit with no transfer drop and no
capacitance at the pump nodes, while every node here carries about 20 fF of
tub, devices and wire, and a transfer drop near 0.55 V. Both weigh most on
the smallest capacitors, which a steeper slope puts at the output. A ratio of
0.7 needs CL/CTOT near 0.2 and a slope near -0.56 by eq. (18), a pump about
four times larger than the rise at ss_n20C_1v65 asks, which would cost the
smallest CTOT that the specification asks for. The a = -0.5 copy ran the
bench before its linear core took the split diode, with the kit's diode,
which agreed with the split diode within 0.1 % there.

The twin's larger last capacitors pull node 10 to about -0.3 V at start-up,
and ngspice then stalls on the tub diode: its sidewall charge steps where the
junction is forward-biased by 0.27 V. The twin bench therefore splits each
ps2dn diode into three diodes with the kit's own parameters (one for the
current, one each for the bottom and sidewall charge). On a single diode the
split matches the kit's current exactly and its charge to about 1e-5. Up to
the a = -0.5 copy the bench also timed the linear core with the kit's diode
and failed if the split moved its rise by more than 0.1 % (7.2554 us against
7.2553 us at a = -0.69). The 57-column ladder at a = -0.28 swings its last
nodes that far below VSS too, and the kit-diode run did not finish in
7 minutes, so the linear core is now timed with the split diode alone.
In place of that check the bench first drives one tub, as the kit's diode
and as the split one, from the same source: its charge from 6 V of reverse
bias to 0.25 V forward, short of the kit's step, and its current at 0.4 V
forward must agree within 0.1 %. The start-up on the
schematic core with the same split diodes is ``make startup-tubs`` (see
Start-up); the macro benches simulate the extracted core, whose tubs are
linear capacitors.

Crossings
---------

``make crossings`` runs each block's shortest bench once at the crossings of
the specification's ranges (tests/cases/crossings.toml): slow and cold at the
highest supply (ss_n20C_1v95), slow and hot at the lowest (ss_085C_1v65,
with the passives of the ss corner), fast and hot at the lowest
(ff_085C_1v65), and the passives against the transistors
(ss_n20C_1v65_rc_high, ff_085C_1v95_rc_low). It is outside CI. The table
comes from one such run at commit 6f2e1c2, with every drawn block extracted
and the gate's rule of attempt 13: 860 s of wall time and 63 CPU-minutes on
the 8-core machine, beside a ``make stress`` run. It ended with exit status
2, because two benches gave no figure at ss_n20C_1v95 (below).

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - ss_n20C_1v95
     - ss_085C_1v65
     - ff_085C_1v65
     - ss_n20C_1v65_rc_high
     - ff_085C_1v95_rc_low
   * - timing: non-overlap (ns), sample after STROBE (ns), table errors,
       short phases
     - 3.41, 5.57, 0, 0
     - 4.13, 6.48, 0, 17
     - 5.91, 9.64, 0, 0
     - 6.67, 11.01, 0, 0
     - 3.30, 5.41, 0, 0
   * - comparator: wrong decisions, resolve (ns)
     - no figure
     - 0, 3.52
     - 0, 2.48
     - 0, 2.87
     - 0, 2.01
   * - divider step: worst error 20 ns after the step (LSB)
     - no figure
     - -0.26 (code 15)
     - +0.22 (code 31)
     - +0.18 (code 31)
     - -0.21 (code 15)
   * - code step: cycles for the MSB step / for 16 to 24
     - 17 / 15
     - 17 / 13
     - 23 / 17
     - 27 / 14
     - 15 / 14
   * - trimrange (nominal sample): code 0, code 31 (%)
     - -10.96, +12.60
     - -10.96, +12.60
     - -12.29, +10.96
     - -12.29, +10.96
     - -10.96, +12.45
   * - ladder: step of A / B / A and B by the equation (mV)
     - 18.9 / 45.5 / 65.3
     - 15.3 / 37.8 / 53.9
     - 26.9 / 59.5 / 87.2
     - 16.2 / 39.9 / 57.1
     - 27.1 / 60.3 / 88.2
   * - regulation: ripple_mv, idd_ua
     - 63.3, 26.5
     - 71.6, 25.3
     - 63.4, 24.5
     - 51.8, 22.0
     - 78.3, 30.2
   * - regulation: cycles skipped / A / B / A and B
     - 25 / 0 / 34 / 0
     - 29 / 0 / 3 / 27
     - 24 / 26 / 9 / 0
     - 30 / 0 / 29 / 0
     - 26 / 13 / 20 / 0
   * - startup: rise_us, final_error_pct, energy_nj, node_min_v
     - 9.16, -1.02, 0.829, -0.34
     - 11.16, -0.89, 0.725, -0.28
     - 6.66, -1.08, 0.571, -0.27
     - 9.66, -1.03, 0.691, -0.31
     - 6.85, -0.97, 0.730, -0.32

What this run found, beside the rows that hold:

* At ss_n20C_1v95 the comparator and divider step benches stopped without a
  figure: "operating point of the tap is not a divider ratio" and "operating
  point of code 15 is not a divider ratio". Their own checks found the
  extracted divider's string on a false operating point, as the regulation
  bench once did at ff_085C_1v95_rc_low (below). Unlike the regulation
  benches, these two carry no nodeset of the string. Neither is mended here.
* At ss_085C_1v65 the timing bench flags 17 pumped phases, all in cycles of
  A and B, whose PHI2 ends 1.0 to 1.3 ns after the clock edge at VDD/2,
  beyond the check's 1 ns allowance between a branch's PHI2 and the common
  phase. The phases do not overlap (4.13 ns), and every strength is right.
* The MSB code step at ss_n20C_1v65_rc_high takes 27 cycles on the extracted
  divider, more than the 24 that rodlin_ctrl holds a trial (HOLD_CYCLES), and
  23 at ff_085C_1v65. The trim runs at 27 C and 1.8 V, not at these
  crossings; the code step at the sign-off corners was not rerun on the
  extracted divider.

The ripple at ss_n20C_1v95 was 86.3 mV with the earlier gate rule, when the
loop moved between A and B with 13 skips in 59 cycles; with the rule of
attempt 13 the loop stays on B (63.3 mV). At ff_085C_1v65 it rose from
40.5 mV to 63.4 mV, with 9 cycles of B where there were none. On the
a = -0.69 ladder the regulation bench missed the ripple row by 0.2 mV at
ss_n20C_1v95 (100.2 mV): branch A alone (18.7 mV gross) could not carry the
divider's 27.1 mV droop a cycle and B (43.8 mV) overshot it, so the loop
repeated three B cycles, one cycle of A and B and two skips.

The first regulation run at ff_085C_1v95_rc_low on the new ladder gave no
figure: its operating point put the divider's string at 0.15 V below u3 and
four tree nodes at 2.6 to 2.8 V, whose junctions pulled VDD to 2.03 V, so
the comparator never decided and VOUT ran to 7.9 V. Outside signoff, without
its ngspice compatibility mode (hsa), the same deck found the right point.
The precharge now carries a nodeset of the string's nodes at their ratios of
VOUT (benches/precharge.py), and the crossing regulated at 77.0 mV then
(78.3 mV in the run above). In the run above the trimrange bench's nominal
thresholds follow the resistor corner: -10.96 and +12.60 % (+12.45 % at
ff_085C_1v95_rc_low) with low resistance, and -12.29 and +10.96 % with high.

Simulation time
---------------

The first cut's CI took 73 minutes on 8 cores and 458 CPU-minutes. One
41 us start-up run of the first macro took 18 to 21 minutes of one thread.
A 10 us start-up at tt_027C_1v80 on one thread of an idle machine took
140 s as built and 85 s with every res_xhigh_po segment replaced by a linear
resistor of the same value, so the 70 segments cost about 40 % of a run; the
rest scaled with the MOS count (613, 224 of them in the gate). The revised
macro holds about 470 MOS and 36 res_xhigh_po segments.

The benches spend simulated time only where a figure comes from: the
start-up stops at the first crossing of 5.39 V and settles 6 us more; the
regulation bench starts from a precharge; the accuracy bench trims on the
blocks that act in trim mode and regulates for 6 us from a precharge; the
trimrange bench runs each sample as one short transient.

A clean clone ran ``.ci/run`` with an empty HOME in 21.1 minutes on the
8-core machine, 123.6 CPU-minutes in all (user and system time of the whole
run, time(1)); a second clean-clone run of the same circuits, after a change
of one test message and of the documents, took 27.0 minutes and
155.0 CPU-minutes, and a third, on the final benches (shared precharge
file, code-step check), 29.0 minutes and 180.1 CPU-minutes with the same
sign-off table, so the run-to-run spread on this machine is large and the
30-minute budget is nearly used. In the
first run the spec check of signoff/rodlin.toml took 15.8 minutes and its
planted faults 4.7 minutes (they rerun the start-up at tt_027C_1v80 and the
Icarus bench); in the second, 19.8 and 6.4 minutes. The second run leaves
only 3 minutes of the 30-minute budget, and the start-up at ss_n20C_1v65 is
the longest single run on the critical path. signoff run does not run the ladder,
divider step, code step and comparator benches, because no row uses them,
and has run the timing bench only since the gate_strength_table row took
its table errors; the other benches' figures here come from ``signoff sim``
runs.

With the model, twin and the trim bench around the model added, a
clean-clone run of commit 767c4e9 took 37.4 minutes and 192.4 CPU-minutes
(spec check 30.5 minutes, faults 6.1 minutes), with every row met but the
faults check failed on the branch-B fault (see SAR bench around the model).
The run of commit 2ddeeb7, with the sar bench reading the divider on
transistors and the divider fault added, took 37.0 minutes and
189.7 CPU-minutes and ended in SIGNOFF PASS (core) and SIGNOFF OPEN
(rodlin, with only the branch-B fault open). The run of commit 062cc35
(the trim-targets bench outside CI, and the accuracy bench's trim step
shared with it) gave the same sign-off table in 29.6 minutes and
156.5 CPU-minutes, and the run of commit 9ae0e74 (shared trim steps of the
testbenches) the same table in 35.8 minutes and 178.8 CPU-minutes, so the
spread between runs on this machine is still about 20 %.
After the divider's revision (Divider step attempts), the clean-clone runs
of commits c8551b9, 2f05dc1, ef58ae0 and 0729fd1 gave the same sign-off
table in 33.7, 32.6, 30.5 and 28.0 minutes, 175.9, 181.5, 176.2 and
155.1 CPU-minutes, with core SIGNOFF PASS and rodlin SIGNOFF OPEN (only the
branch-B fault open). The spec check took 26.9, 26.4, 25.0 and 22.4 minutes
and the faults check, which signoff runs after it, 6.0, 5.3, 4.6 and
4.9 minutes. Within the spec check signoff starts the runs in the order of
the specification's rows, eight at a time. Start-up, accuracy, regulation and
the 90 trimrange samples keep the eight cores busy for 17.6 minutes, and the
model bench, whose row comes last, then runs alone at ss_n20C_1v65 for
8.7 minutes. Running the model bench's transistor start-up beside its block
runs took 0.5 minutes off that tail.

The CI therefore stayed within the 200 CPU-minutes that a 2-core machine can
give in 120 minutes, but met the 30-minute aim on 8 cores in only one of
those four runs. A shorter trimrange search (trials of
300 ns from 1.2 us in place of 500 ns from 2 us) took 40 % less CPU time but
moved the thresholds of 56 of 60 values at tt_027C_1v80 by up to -0.8 % at
code 31. Tried again with the string's start-up kick removed (see Design
failures), it still moved 127 of the 180 values by up to -1.6 %, so the
bench keeps its trial length.

With the macro on the extracted core, the gate's hold delay and the
branch-B fault on the ripple row, the clean-clone run of commit d415970
(empty HOME) was green, core and rodlin both SIGNOFF PASS, but took
44.1 minutes and 248.7 CPU-minutes (spec check 35.2 minutes, faults
7.8 minutes), over both budgets. The trimrange samples, whose circuit had
not changed, took a third longer than in the run of commit 2f05dc1, so part
of that is this machine's speed, as in the spread above. ngspice's KLU
solver then replaced its default sparse solver in every run (the [spice]
options of each configuration): on one regulation run at tt_027C_1v80 it
took 174 s of CPU against 240 s, and a trimrange sample 27 s against 39 s,
with the same figures to four digits. The clean-clone run of commit ef92f4a
with KLU was green in 26.5 minutes and 150.4 CPU-minutes (spec check
20.8 minutes, faults 4.9 minutes). Of its 212 sign-off values 192 equal the
run before; two trimrange samples moved by one bisection step (0.08 %),
model_agreement at ss_n20C_1v65 by 0.03 points, the start-up energy at
ff_085C_1v95 by 0.5 % (0.599 against 0.596 nJ), and the rest by less.

With the 57-column ladder, the clean-clone run of commit f42b280 (empty
HOME) was green, core and rodlin both SIGNOFF PASS, in 27.1 minutes and
154.9 CPU-minutes (spec check 21.4 minutes, faults 4.9 minutes). The
smaller ladder took 0.8 minutes off the start-up at ss_n20C_1v65, and the
trimrange samples, whose circuit did not change, took 5 minutes more than
in the run of commit ef92f4a. The run of commit d7c05fc, which changed only
documents, gave the same 212 values in 22.9 minutes and 130.5 CPU-minutes
(spec check 17.3 minutes, faults 4.7 minutes).

Drawing the divider, comparator and clock generator was timed before the
macro's configuration took them: one 10 us macro run at tt_027C_1v80 with
the start-up stimulus and nothing saved but VOUT took 301 s of one thread
with the three blocks extracted (26509 time points, 126200 iterations) and
255 s with them on their schematics (26734 time points, 132555
iterations), so the extracted blocks cost 18 % more per time point. The
divider's extraction holds the schematic's 36 resistors and no new string
node, the comparator's 42 devices (six dummies), and the clock generator's
60, with 84, 107 and 222 capacitors.

Two benches were made cheaper to pay for that:

* The accuracy bench's trim strobes the comparator from the bench, 2 ns
  after each clock edge through 200 ohm, as the trimrange bench does, in
  place of the gate, whose switching took three quarters of the trim run.
  The gate's trim-mode hold (both branches off) is checked in the
  regulation run's trim-mode tail instead, at every point. One trim at
  tt_027C_1v80 took 29.5 s against 112 s and chose the same code 17, and
  one accuracy point took 159 s against 229 s.
* The trimrange bench holds each trial for three cycles in place of five.
  Each variant below was run by ``signoff sim`` on the schematic divider
  and comparator, six samples at tt_027C_1v80 and three each at
  ss_n20C_1v65 and ff_085C_1v95, with two jobs, and a reference that holds
  each trial 2 us after 4 us of settling at tt_027C_1v80 only.

.. list-table:: Trimrange trial length
   :header-rows: 1

   * - Trials
     - CPU a sample at tt_027C_1v80
     - Thresholds against five cycles
   * - nine of five cycles from 2 us (before)
     - 16.6 s
     - within one bisection step (0.078 %) of the reference at every
       sample
   * - nine of three cycles from 2 us (chosen)
     - 12.5 s
     - 7 of 24 values one or two steps off, the code 0 thresholds at
       ff_085C_1v95 further from 5.5 V
   * - nine of two cycles from 2 us
     - 10.8 s
     - 6 of 12 values at tt_027C_1v80 one step off
   * - seven of three cycles from the middle of the range
     - 11.3 s
     - one sample's code 31 four steps (0.31 %) low: its first trial, taken
       at 2 us near the threshold, read the string before it had settled
   * - seven of five cycles from the middle of the range
     - 14.7 s
     - the same sample four steps low
   * - nine of three cycles with a 20 ns step limit (four samples at
       tt_027C_1v80 and ff_085C_1v95, extracted blocks)
     - the same
     - identical

With the divider, comparator and clock generator drawn and signed off
alone, the clean-clone run of commit 670390c (empty HOME) was green, all
five configurations SIGNOFF PASS, in 27.7 minutes and 137.3 CPU-minutes
(rodlin's spec check 17.9 minutes, its faults 7.6 minutes), against 22.4
minutes and 131.9 CPU-minutes for the run of commit 8b63daf with the core
alone drawn. A second clean-clone run, of commit 8211ce6 (documents only),
stopped when the machine restarted after its four block configurations had
passed, and was not repeated.

With the gate's rule of attempt 13 and the ripple_slow_hot row, the
clean-clone run of commit 759413c (empty HOME) was green, all five
configurations SIGNOFF PASS, in 20.4 minutes and 115.4 CPU-minutes
(rodlin's spec check 14.5 minutes, its faults 4.2 minutes). Its new bench,
regulation_long at one point, took 4.9 minutes, so the drop against the run
of commit 670390c is this machine's spread between runs rather than a
saving. The run of commit eec237c, which adds the gate_strength_table row
(the timing bench at the three corners, 3.7 minutes) and its planted fault,
was green in 24.3 minutes and 129.7 CPU-minutes (rodlin's spec check
16.0 minutes, its five faults 6.5 minutes), with the same 214 values as the
run of commit 759413c and no table error at any corner. The run of commit
800eb79, which changed only documents, gave the same values in 22.4 minutes
and 121.8 CPU-minutes (spec check 15.0 minutes, faults 5.6 minutes).

Time of each bench in the CI run of commit 759413c, from its run folders
(from the folder's netlist to its last file written). Each run is one
ngspice thread, so its wall time under the CI's load is about its CPU time,
a little high because eight runs share the machine. The times of the run
of commit 670390c, measured the same way, follow in brackets where they
were recorded.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Time
   * - startup
     - three corners, to the crossing and 6 us more
     - 15.9 min, ss_n20C_1v65 7.8 min of it (19.8 and 9.8 min)
   * - accuracy
     - nine points, trim then 6.6 us of regulation
     - 24.4 min, 2.2 to 3.1 min a point (30.4 min)
   * - regulation
     - three corners, 8 us
     - 7.6 min (8.7 min)
   * - regulation_long
     - ss_n20C_1v65 at 85 C, 22 us
     - 4.9 min (not run then)
   * - timing (run of commit eec237c)
     - three corners, 5.2 us at a 0.1 ns step
     - 3.7 min (not run then)
   * - trimrange
     - 90 mismatch samples
     - 28.0 min, at most 26 s a sample (31.6 min)
   * - model
     - three corners, the transistor start-up beside the block runs
     - 9.9 min of wall time, ss_n20C_1v65 4.8 min (11.8 and 6.6 min)
   * - sar, flow, twin
     - one run each
     - 1.2, 1.8 and 0.5 min
   * - faults
     - reversed code bus (start-up at tt_027C_1v80), branch-B phases
       (regulation, three corners), divider select (with its layout and
       extraction rebuilt) and logic faults
     - 4.2 min of wall time in all (7.6 min); 6.5 min in the run of
       commit eec237c with the gate fault (timing, three corners) added
   * - divider (signoff/divider.toml)
     - 90 mismatch samples, and the layout checks
     - 4.0 min of samples, about 3 s each
   * - comparator, clockgen, core
     - three corners each
     - 1.1, 0.4 and 1.1 min of runs

Outside CI, ``signoff sim`` took 54 s for the divider step bench at one
corner, 65 to 76 s for the timing bench and about 85 s for the ladder
bench (default solver). ``make crossings`` took about 40 minutes on 8
cores shared with other runs and ``make model-sweeps`` about 7 minutes,
both before KLU. On the 57-column ladder ``make startup-tubs`` took
1415 s of CPU for its three corners, and the sizing attempts of Slope and
size 6 to 7 minutes of one thread each, all on a machine shared with other
runs. At commit 6f2e1c2 ``make crossings`` (five crossings) took 860 s of
wall time and 63 CPU-minutes, ``make stress`` 498 s and 18 CPU-minutes, and
one regulation_long run on the earlier gate rule 283 s of one thread on a
lightly loaded machine.

Design failures
---------------

Failures of the revision, each with its cause and fix; the first cut's
follow.

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - In the crossings run of commit 6f2e1c2 the comparator and divider
       step benches stopped at ss_n20C_1v95 without a figure ("operating
       point of the tap is not a divider ratio").
     - The extracted divider's string settled on a false operating point,
       which those benches' own checks caught; unlike the regulation
       benches they set no nodeset on the string.
     - Not mended: both benches run outside CI and no row uses them
       (Crossings).
   * - At slow transistors, 85 C and 1.65 V the loop dropped from B to A,
       which cannot carry the divider there, and climbed back through B to a
       packet of A and B: 90.1 mV of ripple over 140 cycles of
       regulation_long, and 101.8 mV in a run outside the project's
       benches with kit-cell drivers, against the 100 mV row.
     - The gate stepped the strength down on every above decision, so the
       skip that B needs at a corner where it pumps more than the load
       dropped the loop to A. The ripple row ran only at the three sign-off
       corners and the crossings left this one out.
     - Only the second above decision in a row steps the strength down
       (attempt 13): 72.5 mV. The row ripple_slow_hot holds the corner in
       CI, gate_strength_table holds the rule with its planted fault, and
       the crossings include ss_085C_1v65.
   * - A ladder of 50 columns stopped the start-up bench at
       ss_n20C_1v65 with no figure at all, which signoff counts as a crash
       rather than a miss.
     - The bench quit when VOUT had neither crossed 5.39 V nor met an above
       decision by 21 us after EN.
     - Such a run now ends there with its length as the rise time, a lower
       bound already past the 20 us row, and its last 4 us as the settled
       error: 21.0 us and -7.05 % for that ladder.
   * - That first lower-bound version also printed the supply energy up to
       the end of a run that never rose (1.070 nJ for 50 columns), a figure
       that could meet the energy row for a pump that never starts.
     - The energy was integrated to the run's end in place of the crossing.
     - A run that never rose prints no energy, so the energy row has no
       value at that corner and fails.
   * - The model bench at ss_n20C_1v65 stopped on the flatter ladder:
       branch A's output current still moved by 3.5 % between the last two
       1 us windows of its 5 us run at 5.3 V.
     - The pump runs started every node on a straight line from VDD to
       VOUT, far from the loaded levels of a ladder whose small stages now
       sit at the input.
     - The pump runs start each node from its loaded level for the run's
       VOUT, computed from the unit table as the regulation precharge is.
   * - The twin bench ran 7 minutes on the linear core at a = -0.28 without
       finishing, against 26 s for the whole bench afterwards.
     - It timed the linear core with the kit's ps2dn diode, whose sidewall
       charge steps near 0.27 V of forward bias, and the larger last stages
       now swing their nodes that far below VSS at the first PHI2 edge.
     - The linear core is timed with the split tub diode, as the twin is.
       The bench's check that the split diode leaves the linear rise within
       0.1 % of the kit diode's can no longer run on this ladder (its last
       result was 7.2554 us against 7.2553 us on the a = -0.69 core). In
       its place the bench compares one tub as the kit's diode and as the
       split one, and fails beyond 0.1 % in charge (6 V of reverse bias to
       0.25 V forward) or in forward current (0.4 V).
   * - On the 57-column ladder the regulation bench gave no figure at the
       ff_085C_1v95_rc_low crossing: VOUT ran to 7.9 V with both branches
       pumping every cycle.
     - The operating point under the precharge's .ic put the divider's
       string and tree on a false solution (tap at 0.04 V, tree nodes at
       2.6 to 2.8 V), whose junctions pulled VDD to 2.03 V.
     - The precharge sets a nodeset on every node of the string at its
       ratio of VOUT, from the divider's design; the crossing then
       regulated at 77.0 mV (78.3 mV in the crossings run of commit
       6f2e1c2).
   * - The regulation bench's first run of its settling check stopped with
       'RHS invalid' at every vector of the window.
     - ``linearize`` makes a new current plot, and the vectors of the
       transient plot are not seen from it.
     - benches/window_steps.inc carries the window bounds and the drift
       across in variables.
   * - On the extracted core the ripple at ss_n20C_1v65 rose to 93.4 mV,
       and the steps of full strength fell from 17 to 8 mV over the window.
     - The precharge came from the schematic core, with the even nodes at
       their levels while PHI2 was high, about 1.6 V above the state with
       both phases low in which the benches start, so the window held the
       ladder's recovery.
     - The precharge is the extracted core's own, measured with both phases
       low (ripple attempt 11).
   * - With that precharge the ripple at ss_n20C_1v65 reached 104.5 mV: one
       above decision stepped the count from A and B down to A.
     - The t1 flop's D changed 0.47 ns after the sample edge, as t2 changed,
       and with the benches' 5 ns step the solver let the flop take the new
       value. With a 0.2 ns step it did not, so the hold was short rather
       than absent.
     - The count flops' outputs reach the next-state logic through two slow
       inverters, which hold D 3.1 ns past the edge (ripple attempt 12).
   * - The branch-B fault stopped the model bench without a figure, which
       signoff counts as a crash.
     - The bench refused a branch without output current, and with B on A's
       phases the start-ups do not move anyway.
     - A branch without output current is an open branch of the model, and
       the fault acts on rodlin.spice and names the ripple row, which it
       moves.
   * - A model test with both branches open never ended.
     - The model's start-up waited on VOUT and the time together, and a
       wait wakes only when VOUT changes, which it never did.
     - The start-up checks VOUT at every model step until its limit.
   * - ``signoff extract`` refused to run once signoff/core.toml named the
       project's extracted netlist, before that netlist existed.
     - The extract command checks the extracted key too.
     - The key is a variable, and make extracted runs the command with
       ``-D extracted=`` (no netlist of the project's).
   * - The start-up bench through the split tub diodes would have passed a
       run whose .ic named a node that does not exist.
     - It kept its own, shorter list of the ngspice lines that void a run,
       without the warning that ngspice gives for such an .ic.
     - It uses the command benches' shared list (ngspice_run.fatal_lines).
   * - The twin bench, reading the core's schematic leaves from build/,
       gave no figure: signoff refuses a command that never reads
       $SIGNOFF_NETLIST.
     - Signoff holds a command bench's figures to the netlist that it gives.
     - The schematic leaves are cells of signoff/rodlin.toml of their own,
       which only the twin bench names.
   * - The model's divider run read tap ratios 0.7 to 1.3 % low, and the
       first read of the taps through the tree found every string node
       near -0.6 V with VOUT at 5.5 V.
     - Both runs solved an operating point of the res_xhigh_po string with
       VOUT at zero, which can land on a false solution that the transient
       keeps.
     - Both runs start from zero (uic) with VOUT ramped, as the trimrange
       bench does. The ratios then agree with the tree run at 21 us within
       0.03 %.
   * - The model's pump block runs now and then lost a pumping cycle.
     - ngspice's default truncation-error tolerance let the clock
       generator's enable latch miss an edge, as in ripple attempt 9.
     - The block runs use the macro benches' tolerance of 2.
   * - The twin's first run stalled for 11 minutes at start-up.
     - Its larger last capacitors pull node 10 to about -0.3 V, where
       ngspice's sidewall charge of the ps2dn diode steps.
     - The twin bench splits each tub diode into three with the kit's
       parameters and checks the split on the linear core (0.1 %).
   * - The sar bench matched code 16's tap to string node 17.
     - With 0.6 us a code, the tap had not recovered from the tree's
       charge sharing (0.65 of a node spacing after the MSB change).
     - 1.5 us a code; the worst reading was then 0.20 of a spacing (2.5 us
       a code since the divider's revision).
   * - The trim bench around the model passed the divider select fault.
     - Its ideal code was the highest code whose threshold lies below the
       target, which a permuted tap order follows as well as the search.
     - The ideal code is the one whose threshold lies highest below the
       target; the fault then gives 15 LSB.
   * - The first model fault stopped the model bench with no figure.
     - Branch B alone gave no output current, so the fit refused it, and
       signoff counts a run without a value as a crash.
     - A second fault in the divider's tree, caught by sar_code with a
       value; the first stays planted and listed.
   * - The core with 6.5 um tubs rose in 19.16 us at ss_n20C_1v65 (core
       bench).
     - Every ladder node carries its tub's ps2dn junction, and the
       perimeter term dominates.
     - The smallest tubs the rules allow (16.16 us). Wider transfer devices
       did not help; a 2 fF wire estimate on each pump node costs 1.4 us
       at ss_n20C_1v65.
   * - Drivers of 0.06 um of NMOS per unit let the plates bounce.
     - Too little drive for the plate's charge within the phase.
     - 0.1 um per unit.
   * - The branch enables floated between decisions.
     - The gate's enable outputs were dynamic nodes.
     - A driving inverter on each enable.
   * - The keeper of the enable latch won against its transmission gate at
       ss_n20C_1v65; at ff_085C_1v95 a 0.15 um PMOS leaked about 13 nA off
       a held node of the flops.
     - Keeper too strong at the slow corner, channel too short at the fast
       one.
     - A keeper with 2 um channels, and 0.5 um channels on every PMOS that
       faces a held node.
   * - The clock generator's RC phases were too slow.
     - Resistor lengths of the first drawing.
     - res_high_po of 100, 38 and 60 um.
   * - Divider taps in the middle of the trim section lagged a VOUT step.
     - One trim capacitor for the whole section: the middle taps were
       farthest from a held node.
     - The trim capacitor split at tap 16.
   * - The taps at the section ends drifted slowly after a step.
     - About 30 % of the poly's own charge sits in C1's section.
     - C1 and C3 count the poly, tap wire and tree capacitance; a residual
       tail of -0.2 to -0.4 LSB from 65 to 250 ns remained (divider step
       bench), removed by the next two rows.
   * - Every tap read 3 to 7 % of a step low in the megahertz range (AC run
       of the divider), -0.26 to -0.54 LSB 20 ns after a step.
     - The balance counted 0.6 fF a tree junction (0.47 fF in an AC run of
       the tree) and only the two junctions at each tap, while every tree
       node (138 fF in all) always hangs on some tap; the comparator's
       16 fF sat on the selected tap; and the upper part's poly was held by
       a single C1 over 8.5 Mohm.
     - A MIM across each upper segment, every tree node counted on the taps,
       C4 from VOUT to TAP (Divider step attempts).
   * - The balance assumed 40 fF of poly on each upper segment, the
       simulation had 8.8 fF.
     - The kit's res_xhigh_po model carries the area capacitance only.
     - The fringe (0.0504 fF/um of edge) is drawn at each segment's ends as
       a capacitor that follows sw_fox_poly_cap, so the schematic holds the
       poly's whole capacitance and the balance counts the same values.
   * - After the divider's revision the sar bench found no string node for
       code 0's tap (6 mV high 3.5 us after the ramp), and the trimrange
       bench read code 31 1.1 % low at ff_085C_1v65 (high resistance and
       capacitance).
     - The MIM across each upper segment slows the string to a time constant
       of about 1 us, and a run from zero (uic) starts the supply and the
       select lines at 0 V, so their step at t=0 kicks every tap about 6 %
       high through the tree's junctions and overlaps.
     - The sar, model and trimrange runs from zero start the supply and the
       select lines at their levels (.ic). The sar bench holds each code
       2.5 us from 4 us on, and the model's divider run reads the taps at
       6 us. With the kick gone the trimrange bench reads -11.90 % and
       +12.05 % there, as a run settled for 8 us does within 0.08 %.
   * - Found in review: a renamed select line could leave a run from zero
       kicked without any error.
     - ngspice ignores an .ic on a node that does not exist with a warning
       (a hand run with numeric levels ran on; with the benches' {vdd}
       levels it stopped with a syntax error).
     - The Python benches fail on that warning (parse_log), and the
       trimrange bench checks that the select lines start at their levels.
   * - Hand runs of the divider step deck gave other figures than the same
       deck under signoff (code 31 +0.11 against +0.25 LSB).
     - signoff runs ngspice in its HSPICE compatibility mode, where the
       nested m=0.5 of the res_xhigh_po model's end capacitors counts;
       without it ngspice doubles them.
     - Hand runs get a .spiceinit with ``set ngbehavior=hsa``; every figure
       in these notes comes from signoff.
   * - Dummy devices did not cancel the latch's kickback on the tap.
     - The kick depends on the decision, the dummies' on nothing.
     - A static preamplifier in front of the latch.
   * - The NAND output latch of the comparator gave an offset that depended
       on its previous state.
     - Unequal loading of the latch's nodes by the SR latch.
     - Buffered x and y and a NOR latch, with one preamplifier load 1 %
       longer so that a tie reads as above.
   * - The 0.42/20 preamplifier tail gave a BSIM4 error at ss_n20C_1v65.
     - The kit's model bin for that length (Pclm).
     - L = 15 um.
   * - The first preamplified comparator decided wrongly with the benches'
       5 ns step, rightly with 10 ps.
     - The latch regenerated faster than the step.
     - Latch tail 0.42/1 and regeneration devices 1/0.5, input pair 2/0.5.
   * - The first cut's comparator in the new macro stopped with "Timestep
       too small" at tt_027C_1v80 (253 ns) and ss_n20C_1v65 (251 ns).
     - The 150 fF inputs behind the tree with the new core's edges.
     - The preamplified comparator, with no capacitor behind the tree.
   * - The start-up run at ss_n20C_1v65 stopped with "Timestep too small"
       1.3 ns after the start.
     - The operating point left the clock generator's enable latches (and
       the gate's dynamic enable outputs) at their metastable point, and
       they resolved within one edge.
     - The benches start them as at power-up with both branches off
       (.nodeset); the enables go low at the first sample edge after EN
       low in any case.
   * - The regulation window at ss_n20C_1v65 still held the recovery from
       the precharge (VOUT fell to 5.29 V over 1.2 us).
     - The first cut's precharge put the pumping nodes 1 to 2 V low.
     - Precharge at the measured node voltages of a pumping cycle.
   * - An above decision stepped the count down twice in the macro runs at
       ss_n20C_1v65.
     - ngspice stepped 1.0 to 1.2 ns across the gate's 0.7 ns sample edge,
       so t1 took t2's new value in the same step.
     - Truncation-error tolerance 2 in the macro benches (ripple attempt
       9); the flops' output stage at L = 0.5 um for hold margin.
   * - The vertical n-tap strips of the collector ring met the VDD rails
       only through the n-well.
     - The strips stopped where each half's n-well began; signoff found
       the PMOS of branch B fed only through the well.
     - The strips run over the rails.
   * - The first clean-clone CI run of the revision ended in SIGNOFF FAIL:
       the start-up at ss_n20C_1v65 gave no rise time, and the planted
       reversed code bus was not caught.
     - The start-up bench's transient ended at 21.2 us, so resume could
       not run the settling window past it; and a run that never crossed
       5.39 V printed no settled error, so the fault gave no value rather
       than a failing one.
     - The transient runs to 27.2 us with a separate stop at 21.2 us, and a
       loop that regulates low is recognised by its first above decision
       and settled from there (the fault then reads -11.3 %).
   * - A trial of the start-up bench wrote files named 0.8 and 5.39 into
       its run folder and stopped at the first time point.
     - ``let crossed = v(vout)[last] > 5.39``: in an ngspice let, > is an
       output redirection, not a comparison; and CMP starts high from the
       operating point.
     - gt in place of >, and the stops on VOUT and CMP set 0.3 us into the
       run.
   * - The code-step bench would have reported 31 cycles for a tap that had
       not settled within its window.
     - The count searched back from cycle 40 and took the window's end as
       the settling cycle.
     - A tap still outside 0.15 LSB 30 cycles after the step fails the run.
   * - The accuracy bench kept its own copy of the regulation bench's
       precharge and simulation options.
     - Two copies that could drift apart.
     - benches/precharge.inc and benches/macro_state.inc, included by the
       start-up and regulation benches and read by the accuracy bench.
   * - The extracted core rises 4.6 us faster than its schematic at
       ss_n20C_1v65.
     - The extraction leaves out the deep n-well junctions (Ladder and
       core).
     - make extracted adds each tub's sidewall to signoff's extraction
       (Tub junctions in the extraction), and the macro benches simulate
       that netlist; signoff/pending (tub-sidewall) keeps the approximation.
   * - The first drawing of the divider read 0.19 to 0.75 LSB high in the
       divider step bench on signoff's extraction.
     - The extraction has none of the resistor bodies' fringe, Magic counted
       metal4 over each capm as 4 % more MIM, parallel tracks coupled
       string nodes that no MIM joins (up to 15 fF), and the drawn wiring
       was up to ten times the schematic's estimates.
     - The fringe is added to the extraction, metal4 covers only each MIM's
       contact strip, the tracks were rearranged with a shield, and the MIMs
       were sized for the drawn wiring (Drawn divider).
   * - The macro's trimrange bench failed its first trial on signoff's
       extraction of the divider.
     - Without the fringe the string divides a step from zero high, and
       code 0 at 4.62 V still read above VREF at 2 us.
     - The extraction that the macro simulates carries the fringe; trimrange
       then reads as on the schematic.
   * - The first trim bracket bench read thresholds 9 % off at 1 us and
       took 15 us to settle.
     - Taps, tree nodes and the preamplifier started at 0 V and drew their
       charge from the MIM-held nodes, which relax with the string's 1 us
       time constant.
     - Every node of the strings, trees and preamplifiers starts at its
       level.
   * - 30 of its 90 runs then failed the bench's settling check for code 31.
     - Mismatch moves code 31's threshold by up to 0.8 %, and the 3 us left
       after the Newton step at 4 us did not settle that step.
     - The Newton step is taken at 2 us and the threshold read at 9 us.
   * - The first drawing of the clock generator failed DRC (capm.11).
     - Via stacks sat within 1.34 um of the MIMs' metal3.
     - The MIMs and the stacks were moved apart.
   * - The drawn clock generator's non-overlap read 5.05 ns at ff_085C_1v95
       against 4.49 ns on the schematic.
     - 3 fF of wire on late2, the slow inverter's output, added 0.73 ns.
     - The slow inverters, phase gates and ramp switches sit together at
       the centre.
   * - The macro's timing bench counted 43 short phases at ss_n20C_1v65 on
       the extracted clock generator.
     - Wiring on clock_b and phase2_b delayed the end of PHI2 past the
       bench's 1 ns allowance; the phases themselves were not short.
     - The drivers moved next to the phase gates, the switches to the
       centre (clock_b 4.9 fF in place of 6.6 fF), and phase2_b got its own
       lowest track. The check passes with 30 ps to spare at ss_n20C_1v65.
   * - A clock generator with a phase that never rose voided the
       non-overlap bench instead of giving a figure.
     - The bench printed its message as an error line, which signoff takes
       for an ngspice error.
     - The message was reworded; with EA tied low the bench prints
       nonoverlap_ns = 0.
   * - Every below decision of the first drawn comparator was wrong (an
       offset of about 2.5 mV).
     - STROBE ran over the y half, so y had 0.44 fF to STROBE against x's
       0.24 fF.
     - STROBE rises on the axis in metal3.
   * - 1.1 to 1.8 mV of offset remained.
     - The x and y tracks sat at different heights, Mt's tail sat on the q
       side, the drain cross-over's arms had contacts in the diffusion and
       the a1 tracks coupled unequally to p and q. The latch moves about
       9 mV for each fF of imbalance between p and q.
     - x and y swap tracks on the axis, Mt is drawn on the axis, the
       cross-over stays in the channel, VSS shields run beside the a1
       tracks, and p and q share one track with equal gate stubs.
   * - On the extracted divider the accuracy bench trimmed to code 0 at
       ff_085C_1v95, and its regulation then failed the window drift check.
     - The trim run started from an operating point, which put the string
       on a false solution (t0 at 2.4 V and t31 at -0.7 V with VOUT at 0 V),
       so TAP sat at 2.37 V with VOUT forced to 5.5 V.
     - The trim run starts from zero (uic) with the supply and select lines
       at their levels, as the SAR bench's tree run does.
   * - The start-up bench gave no rise time at ff_085C_1v95 on the extracted
       divider.
     - The loop decided above at 5.33 V while the tap led VOUT, and the bench
       took an above decision before the crossing for a loop that regulates
       below 5.39 V.
     - The fringe of the extraction is taken at its cap_high value (Drawn
       divider, attempt 7), and the bench runs to the crossing or to 21 us
       whatever the loop decides.

First cut (two half branches)
-----------------------------

The sections below record the first cut as it was measured, with its two
identical half branches, 20 fF unit, 7 um tubs and 150 fF comparator inputs.
None of these figures describes the present macro.

Ladder sizing
~~~~~~~~~~~~~

Each branch carries ten pumping capacitors built from one unit of
cap_mim_m3_1. Stage k holds 12 - k units, so C10 is two units and C1 eleven,
a ratio of 5.5 that gives the linear distribution a slope of -9/13 (about
-0.69) in the form Ck = CTOT/N [1 + a(2k - (N+1))/(N-1)] of "Capacitance
Distribution in Charge Pumps With Capacitive Load to Reduce Area and Input
Energy", Section II. Both branches hold 130 units.

The transfer devices are nfet_g5v0d10v5 at W = 1 um and L = 0.5 um. Each tub
is drawn as 7 um x 7 um of deep n-well and carries a ps2dn diode of that area
and perimeter to the substrate. The p-well and the deep n-well of a tub are
both tied to the device's gate and drain, the upstream node.

The ladder bench (``make ladder``) drives both branches and their drivers from
bench phases, forces VOUT through 1 kohm at 5.3 V and then at 5.5 V, and fits
the open-circuit output and the output resistance from the mean output
current of the last 4 us of each 12 us run. It refuses the fit when the
current still moves by more than 2 % between the windows.

.. list-table:: Ladder bench, both branches, schematic
   :header-rows: 1

   * - Unit capacitor
     - Corner
     - Voc (V)
     - RCP (Mohm)
     - Loaded final value, RL of the divider (V)
   * - 3.9 um (30 fF)
     - tt_027C_1v80
     - 11.35
     - 2.25
     - 9.4 (RL 11 Mohm)
   * - 3.9 um (30 fF)
     - ss_n20C_1v65
     - 9.49
     - 3.03
     - 7.17 (RL 9.35 Mohm)
   * - 3.9 um (30 fF)
     - ff_085C_1v95
     - 13.19
     - 1.70
     - 11.0 (RL 12.65 Mohm)
   * - 3.2 um (20 fF)
     - tt_027C_1v80
     - 11.07
     - 3.24
     - 8.5 (RL 11 Mohm)
   * - 3.2 um (20 fF)
     - ss_n20C_1v65
     - 8.80
     - 4.18
     - 6.08 (RL 9.35 Mohm)
   * - 3.2 um (20 fF)
     - ff_085C_1v95
     - 12.95
     - 2.40
     - 10.9 (RL 12.65 Mohm)

With the 30 fF unit, the one-branch step of the plan's equation,
(Voc - 5.5 V)/(f 2 RCP Cout) with Cout = 2.15 pF, is 105 mV at ff_085C_1v95,
which alone exceeds the ripple limit, while the rise at ss_n20C_1v65 had a
wide margin (about 8 us by the equivalent circuit). The unit was cut to
20 fF, which gives a step of 72 mV at ff_085C_1v95 and 40 mV at
tt_027C_1v80, a loaded final value of 6.08 V at ss_n20C_1v65 (the budget asks
6.0 V or more), and a rise of about 15 us there by the equivalent circuit.
CTOT is then 2.67 pF for both branches, against the 3.5 to 4 pF of the plan.

Voc and RCP are what the two load points give. The stage gains (alpha) were
not separated. Reading them from the plate edges gave values above 1 at some
stages, because a neighbouring stage starts to conduct during the same edge,
so no alpha or VD figure from that run is recorded.

Comparator and tap
~~~~~~~~~~~~~~~~~~

The first macro runs regulated at 5.28 V with code 16 (-4.0 %, startup bench
at tt_027C_1v80) and with 208 mV of ripple (regulation bench at
tt_027C_1v80), where the divider alone puts the code 16 threshold at 5.44 V.
The trimrange bench at tt_027C_1v80 put the code 0 threshold at -7.7 % and
found no code 31 threshold below +13 %. Two faults lay behind this.

The strobe kicked about 3 fC out of INP. INP sits behind the five switches of
the tap tree with only some 15 fF of its own, so it fell by tens of mV just
as the latch decided, while INN, held by the reference source, did not move.
The threshold rose by about 3 %. The comparator now reaches INN through a copy
of the five tree switches, always on, and both of its inputs carry 100 fF of
MIM, so the kick is common to both sides. The trimrange bench then put the
thresholds at -12.1 % and +12.3 % at tt_027C_1v80, within 0.1 % of the
divider's DC ratios.

The StrongARM regenerated in about 100 ps with a 2/0.15 tail. With the
benches' 5 ns time step, ngspice resolved that regeneration wrongly, so
decisions on differences of 40 mV came out random. The same comparator
decided correctly with a 2 ps step. The tail is now 0.42/1.0, which spreads
the integration over about a nanosecond. The comparator check then gave the
same decisions with a 5 ns step as with a 10 ps step for differences of
+-40 mV and +5 mV at the three corners. Differences of 2 mV still depend on
the step at ss_n20C_1v65.

With the long tail the comparator needs 1.3 to 1.8 ns from STROBE to CMP for
a 40 mV input (comparator check at the three corners, 10 ps step), more for
smaller inputs. The gate sampled CMP four slow stages after STROBE, so small
decisions were often still unresolved, read as above, and skipped. The
regulation run at tt_027C_1v80 then pumped two cycles late after a skip and
gave 152 mV of ripple around a mean of 5.426 V. The sample edge now trails
STROBE by eight slow stages.

The input pair was enlarged from 2/0.3 to 4/0.6, because the trimrange bench
with 6 mismatch samples at tt_027C_1v80 gave a code 31 spread of 1.38 %
(sigma). With 4/0.6 the same run gave code 0 from -12.53 % to -10.66 %
(sigma 0.70 %) and code 31 from +11.03 % to +12.98 % (sigma 0.65 %). The
kick of the larger pair is common to both inputs.

The comparator finally carries a 3/0.4 input pair with 150 fF on each input.
With 2/0.3 and 100 fF, which let the tap follow a step best, ngspice stopped
the start-up run at ss_n20C_1v65 with "Timestep too small" 1.4 ns after a
strobe, 0.1 us after EN. The 3/0.4 pair with 300 fF and with 150 fF ran
through, and 2/0.3 with 300 fF did not, so the pair and not the input
capacitance set the failure. With 150 fF the divider step bench reads code 15
at -0.67 to -0.76 LSB 45 ns after a 100 mV step (codes 0 and 31 within
-0.47 LSB), which misses the 0.5 LSB that the design review asks for.

The divider's range was widened from -10.4 % / +9.4 % to -12.0 % / +12.4 %
(31 upper and 8 lower units in place of 38 and 10, C1 and C3 scaled with
their sections), because the comparator's mismatch offset (sigma about 9 mV
at the tap, 10 samples at tt_027C_1v80) left too little margin to the
+-8 % rows. The LSB is now about 0.79 %.

Regulation step and the plan's equation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The regulation bench measures the step of a one-branch cycle as the mean rise
of VOUT over such cycles less the mean fall over skipped cycles. The plan's
equation, (Voc - 5.5 V)/(f 2 RCP Cout), with the ladder bench's Voc and RCP
and Cout = 2.2 pF (load, divider and wiring), gives 39 mV at tt_027C_1v80 and
71 mV at ff_085C_1v95. The regulation bench gave 38.4 mV at tt_027C_1v80
(-2 %) and 86.0 mV at ff_085C_1v95 (+22 %), so the equation holds within
20 % at typical but not at the fast corner. At ss_n20C_1v65 the bench gave
21.6 mV against 22 mV from the equation (Voc 8.81 V, RCP 4.19 Mohm), and the
one-branch step there is smaller than the 31 mV that the divider drains in a
cycle. These regulation runs used the comparator with the 3/0.4 input pair
and 300 fF inputs.

Ripple attempts
~~~~~~~~~~~~~~~

The ripple row (100 mV peak to peak at every corner) is missed. Each attempt
below names the regulation run that measured it.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Ripple
   * - 1
     - First macro: 20 fF unit, two branches, comparator and gate as first
       built
     - 208 mV at tt_027C_1v80 (mean 5.273 V)
   * - 2
     - Comparator: copy of the tap tree on INN, 100 fF on both inputs, long
       tail, 4/0.6 pair
     - 152 mV at tt_027C_1v80 (mean 5.426 V)
   * - 3
     - Gate samples CMP eight slow stages after STROBE, latch preset to
       above, 3/0.4 pair with 300 fF inputs
     - 119 mV at tt_027C_1v80, 196 mV at ss_n20C_1v65, 167 mV at
       ff_085C_1v95
   * - 4
     - 2/0.3 pair with 100 fF inputs, so the tap follows a step (8 us run
       from precharge)
     - 144 mV at ff_085C_1v95
   * - 5
     - 3/0.4 pair with 150 fF inputs, because with the 2/0.3 pair the
       start-up run at ss_n20C_1v65 stopped with "Timestep too small" 0.1 us
       after EN
     - see the sign-off run

Two causes remain. At ff_085C_1v95 a single branch carries 86 mV, so a step
and one cycle of droop already reach 109 mV. At ss_n20C_1v65 a single branch
carries less than the divider drains, so the gate falls through to two
branches and overshoots. A third cause shows at every corner: a decision
that resolves after the gate samples it is taken as above and skips, which
lets the output sag further before the next pump. Closing the row needs a
step that scales with the corner, for example four quarter-width branches
with the gate choosing how many pump, which changes the architecture and
goes through review first.

Divider current
~~~~~~~~~~~~~~~

Widening the range first shortened the string to 577 units of the old
length, so the divider drew 0.60 uA at tt_027C_1v80 and 0.70 uA at
ss_n20C_1v65, and each cycle's droop grew to 31 mV at ss_n20C_1v65. The
units are now 2.64 um (trim) and 36.57 um (upper and lower, still exactly 14
trim units with the heads counted), so the string draws 0.50 uA at
tt_027C_1v80, 0.58 uA at ss_n20C_1v65 and 0.43 uA at ff_085C_1v95 (divider
step bench).

First-cut design failures
~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - The first ladder (30 fF unit) gave a one-branch step of 105 mV at
       ff_085C_1v95.
     - The output resistance was lower than the plan assumed (1.70 Mohm at
       ff), so each enabled cycle carried too much charge.
     - Unit cut to 20 fF, which raises RCP by half and still leaves 6.08 V
       of loaded final value at ss_n20C_1v65.
   * - The macro regulated 4 % low with 208 mV of ripple.
     - Comparator decisions were random in the simulation: the regeneration
       was faster than the time step, and the strobe kick reached only INP.
     - Long tail (0.42/1.0), a copy of the tap tree on INN and 100 fF on
       both inputs.
   * - The trimrange bench found a false operating point in one trial.
     - The res_xhigh_po model also has solutions of hundreds of volts.
     - .nodeset on both ends of the trim section in the bench.
   * - The untrimmed range left little room for the comparator's offset.
     - Range of -10.4 % to +9.4 %, with a code 31 end only 1.4 % past the
       row.
     - Range widened to -12.0 % / +12.4 %.
   * - Regulation pumped late after a skip, with 152 mV of ripple.
     - The gate sampled CMP before the slower comparator had resolved.
     - Sample edge moved to eight slow stages after STROBE.
   * - The start-up run at ss_n20C_1v65 stopped with "Timestep too small"
       0.1 us after EN.
     - The comparator with the 2/0.3 input pair; the regeneration after the
       strobe did not converge.
     - 3/0.4 input pair with 150 fF inputs.

