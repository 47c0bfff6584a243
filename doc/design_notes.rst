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
