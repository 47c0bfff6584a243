Design notes
============

These notes hold the measured first-cut figures, each design failure with its
cause and fix, and every recorded attempt at a limit that is still missed.
Every figure names the run that made it. All of them come from schematics
(leaf cells on transistors with junction areas and estimated wire loads)
unless they say otherwise.

Ladder sizing
-------------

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
------------------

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
---------------------------------------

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
---------------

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
---------------

Widening the range first shortened the string to 577 units of the old
length, so the divider drew 0.60 uA at tt_027C_1v80 and 0.70 uA at
ss_n20C_1v65, and each cycle's droop grew to 31 mV at ss_n20C_1v65. The
units are now 2.64 um (trim) and 36.57 um (upper and lower, still exactly 14
trim units with the heads counted), so the string draws 0.50 uA at
tt_027C_1v80, 0.58 uA at ss_n20C_1v65 and 0.43 uA at ff_085C_1v95 (divider
step bench).

Simulation time
---------------

One 41 us start-up run of the first macro at ss_n20C_1v65 took 21 minutes of
one thread in the sign-off run, with eight simulations sharing the machine;
the same run at tt_027C_1v80 took 18 minutes. A trim in the accuracy bench
(23.7 us) took 24 minutes and its regulation run (15 us) 7 minutes. A clean
clone ran .ci/run in 73 minutes on 8 cores, 458 CPU-minutes in all, most of
it in the nine accuracy points.

Where the time goes was measured on the first macro with a 10 us start-up at
tt_027C_1v80 on one thread of an idle machine: 140 s as built, and 85 s with
every res_xhigh_po segment replaced by a linear resistor of the same value.
The 70 segments of the divider therefore cost about 40 % of a whole-macro
run, because the kit's model evaluates a square root and a hyperbolic
tangent at every time point. The rest scales with the MOS count (613 in the
first macro, 224 of them in the gate). The clock edges hold the time step near
1 ns, so the cost per simulated microsecond hardly depends on what the
circuit is doing.

The benches now spend simulated time only where a figure comes from:

* The start-up bench stops at the first crossing of 5.39 V and runs 8 us
  more for the settled figure (ngspice's stop and resume), rather than a
  fixed 41 us.
* The regulation bench starts from a precharge near the regulated state and
  measures a 6 us window after 2 us of settling.
* The accuracy bench trims on the blocks that act in trim mode (gate,
  comparator, divider and rodlin_ctrl, with VOUT ramped by the tester), and
  its regulation run uses the same 2 us plus 6 us window followed by 0.6 us
  of trim mode for the output device's gate voltage.

Design failures
---------------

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

