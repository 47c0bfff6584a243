Design review
=============

The plan was reviewed before design work by readers who had only the
requirements and the plan. They worked concrete cases by hand and reported
only faults that they could show. A second reading of the plan added rows 10
to 12, and a cycle-by-cycle reading of the first cut's regulation waveforms
added the rows from 13 on. A third review read the landed macro, its
clean-clone CI run and the capacitance-distribution paper against the design,
and added rows 26 to 35. Rows 36 and 37 come from the runs that resized the
ladder for its slope. A fourth review read the plan for the rest of the
analog drawn and the electrode variant, with the landed macro's CI run, and
added rows 38 to 44. Row 45 comes from a run outside the project's benches
at slow transistors, 85 C and 1.65 V. Each row gives the failing case, its severity, the
fix or the reason for none, and the run that covers it. A run marked *not yet run* has
not been made on the current circuit.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ff_085C_1v95 a single ladder carries 240 to 320 fC a cycle into
       2.15 pF, a step of 110 to 145 mV, and a decision at one edge could only
       gate the cycle after next. The ripple reached 147 to 290 mV.
     - blocks ripple
     - Two half-width branches. In regulation an enabled cycle pumps one
       branch, alternating. PHI1 starts at least 10 ns after CLK rises, so
       the decision taken at a rising edge gates the transfer that ends at
       the next one, and an unresolved decision skips.
     - regulation bench at the three corners (step_mv beside ripple_mv),
       compared with the step equation in the design notes: within 20 % at
       tt_027C_1v80 and ss_n20C_1v65, +22 % at ff_085C_1v95; the ripple row
       is still missed and listed
   * - 2
     - At ss_n20C_1v65 with low passives the plan's Voc of 8 V gave a final
       value of 5.30 to 5.36 V, below the 5.39 V that ends the rise. Tub
       capacitance lowered the gain of the last stages.
     - blocks rise_time, main_function
     - The ladder is sized from block runs at ss_n20C_1v65, with a ps2dn
       diode on every tub. Voc must be at least 8.8 V and the loaded final
       value at least 6.0 V.
     - ladder bench at the three corners (Voc 8.81 V and a loaded final
       value of 6.1 V at ss_n20C_1v65), then the startup bench at every
       corner
   * - 3
     - The static trim cannot see the regulation offset, the SAR's floor
       result sits 0 to -1 LSB from target, and comparator kickback scales
       with supply.
     - blocks trimmed_accuracy at ff
     - Halve the step (row 1), budget the offset per corner, and place the
       taps half an LSB from the ideal thresholds.
     - accuracy bench at every corner and temperature; SAR bench targets
       midway between thresholds
   * - 4
     - With no capacitor across the trim section, every tap has the same
       fast ratio, so codes 0 and 31 read wrong for hundreds of ns after a
       transfer.
     - risks trimmed_accuracy
     - A MIM capacitor across the trim section as well as the upper and
       lower parts.
     - divider step bench: codes 0 and 31 read within 0.5 LSB of their DC
       ratio 45 ns after a 100 mV step, code 15 reads -0.67 to -0.76 LSB
       with the comparator's 150 fF inputs, listed as open
   * - 5
     - One diode drop cannot hold the model within 10 % at ss, because the
       transfer charge falls during the rise.
     - risks model_agreement
     - Fit VD and RCP from two load points near VOUT = 5.4 V at each corner.
     - model bench, not yet run (the model is not written yet)
   * - 6
     - During start-up odd nodes dip below ground and forward-bias the deep
       n-well of the next tub into the substrate.
     - risks start-up and latch-up
     - A ps2dn diode per tub in the schematic, and a p+ guard ring to VSS
       and an n-well collector to VDD around the ladder in the layout. The
       plan would precharge the odd nodes once the dip passed -0.3 V. The
       dip now passes it, so it is judged by its measured current: at most
       0.63 nA at tt_027C_1v80 and ss_n20C_1v65 and 142 nA at
       ff_085C_1v95 (85 C), against the milliamperes that the failing case
       feared. On this ladder the even nodes dip lowest. No node is
       precharged, which would add a circuit for a current six orders below
       that.
     - CI start-up of commit 670390c (node_min_v -0.313, -0.312 and
       -0.294 V on the extracted core, whose sidewall capacitors carry no
       current), make startup-tubs on the schematic core with the split
       tub diodes (node_min_v -0.305, -0.456 and -0.296 V, tub_peak_ua
       6.3e-4, 6.0e-4 and 0.142); the guard rings are drawn in
       layout/core.tcl
   * - 7
     - With the loop open the output reaches about 11 V at ff, and a trim
       from a discharged ladder puts 5.5 V across the output device's gate
       oxide.
     - costs margin
     - No overvoltage comparator, because the specification names no such
       block. The datasheet states the open-loop output as a fault
       condition, and trim starts only after one EN start-up.
     - accuracy bench prints the output device's gate-to-source voltage in
       trim mode (1.26 V at ss_n20C_1v65 after the start-up)
   * - 8
     - With CL/CTOT near 0.5 the linear distribution saves no capacitance
       against a uniform twin of equal rise time.
     - stretch only
     - Recorded as expected to stay unmet.
     - twin bench, not yet built
   * - 9
     - CI did not fit in 30 minutes on 8 cores.
     - costs time
     - Measure one 40 us run, keep trimrange short, and aim planted faults at
       single-corner rows.
     - CPU times in the design notes
   * - 10
     - trim_mode was an output of the trim logic and trim_start also began
       the search, so the search could end before the tester had forced and
       settled 5.5 V on the pad. Every trial then saw the untrimmed output
       and a code near 0 was fused.
     - blocks trim
     - trim_mode is an input of rodlin_ctrl, driven by the tester with the
       TRIM_MODE pin. The search begins only on a rising trim_start seen in
       trim mode, and the result is held until trim mode ends.
     - Icarus tests of rodlin_ctrl (late trim_start, start before trim mode,
       trim mode leaving mid-search)
   * - 11
     - Between typical and fast, an above decision followed by two below
       decisions added a two-branch step on top of a one-branch sag, about
       118 mV of ripple.
     - blocks ripple
     - After an above decision the gate pumps one branch for the first three
       consecutive below decisions and both branches from the fourth on.
       Start-up still pumps both from the first cycle.
     - timing bench (decision table) and the regulation bench
   * - 12
     - The SAR decided each bit 200 ns after a code change, while the
       charge shared by the switch tree still sat on the trim section
       (about 1.3 LSB), so a die whose code 16 threshold lies just above
       5.5 V kept bit 4 wrongly.
     - risks trimmed_accuracy
     - Each trial code is held for 40 clock cycles before the comparator's
       decision is used, and the 12-cycle limit is gone.
     - Icarus tests with targets just below and above the code 16
       threshold; the transistor trim in the accuracy bench
   * - 13
     - At ff_085C_1v95 one half branch pumped a gross 86 mV, so a step and one
       cycle of droop (19.6 mV) already passed 100 mV (129 mV of ripple).
     - blocks ripple
     - Two unequal branches, one third and two thirds of every capacitor,
       and a strength count in the gate, so the smallest step is about
       42 mV at ff_085C_1v95.
     - ladder bench (step of each strength) and regulation bench at the
       three corners: at ff_085C_1v95 the loop settles on A with a gross
       step of 44.7 mV and 51.5 mV of ripple
   * - 14
     - At ss_n20C_1v65 the tap reached the 150 fF comparator inputs through
       five series switches several cycles late, so the loop pumped 8 to 14
       cycles and then skipped five (171 mV).
     - blocks ripple
     - The tap settles within 20 ns to a quarter LSB. The comparator keeps
       the strobe's kick off the tap with a static preamplifier, so no
       grounded capacitor sits behind the tree.
     - divider step bench, comparator bench and regulation bench at the
       three corners: the tap reads -0.06 to -0.21 LSB from its DC ratio
       20 ns after a 100 mV step at ss_n20C_1v65 (row 25), and the
       regulation run there gave 60.0 mV with 8 skipped cycles in 59 (CI of
       commit ef92f4a, extracted core)
   * - 15
     - At tt_027C_1v80 a rare two-branch cycle lifted VOUT by 65 mV, and
       decisions of above with the tap 0.7 to 2.3 mV below VREF gave double
       skips (119 mV).
     - blocks ripple
     - The strength count replaces the fixed escalation. The comparator
       must decide rightly 1 mV from VREF.
     - comparator bench (1 mV either side, no wrong decision at the three
       corners) and regulation bench at tt_027C_1v80 (51.3 mV, no cycle
       with both branches, CI of commit ef92f4a, extracted core)
   * - 16
     - The trim at 27 C and 1.8 V on ss devices picked code 23 where 17 or
       18 regulates at 5.5 V (3.1 to 4.0 % high), from the same slow tap.
     - blocks trimmed_accuracy
     - The fast tap, and trials as long as the code-step bench shows that
       the tap needs.
     - code-step bench (22, 22 and 20 cycles at the three corners on the
       extracted divider, up to 27 at the crossings at 1.65 V, HOLD_CYCLES
       24) and accuracy bench at nine points (design notes, Trim)
   * - 17
     - CI took 73 minutes and 458 CPU-minutes on 8 cores, more than 120
       minutes on a 2-core machine.
     - blocks landing
     - Compact gate and one clockgen, 36 res_xhigh_po segments in place of
       70, start-up to the rise plus 8 us, regulation from a precharge with
       a 6 us window, trim on the blocks that act in trim mode, trimrange
       as one transient per sample.
     - CPU time of every bench in the design notes, and a clean-clone CI
       runs: 21.1, 27.0 and 29.0 minutes on 8 cores, 123.6, 155.0 and 180.1
       CPU-minutes
   * - 18
     - Mismatch sample 21 of the trimrange bench started every trial from a
       false operating point of the res_xhigh_po string.
     - blocks trim_range_low and trim_range_high
     - The trimrange bench runs the whole search as one transient from zero
       (uic) and sets the pad levels between trials, so no trial solves an
       operating point of the string. A sample without a value fails.
     - trimrange bench, 30 samples at each corner: all 90 samples gave
       values, code 0 from -12.76 % to -11.04 % and code 31 from +10.88 %
       to +13.54 %
   * - 19
     - The gate, comparator and clockgen were typed as grids of devices
       joined only by labels, so a signal could not be followed.
     - costs review time
     - The three cells are drawn by hand in xschem with wires, grouped by
       function, and their generator is gone.
     - cells/gate.sch, cells/comparator.sch and cells/clockgen.sch with
       cells/logic/ (the generator is deleted), netlisted by xschem in make
       netlists; no reading of them in the xschem window is recorded
   * - 20
     - Quarter branches would carry a whole minimum tub on every node, so
       the rise at ss_n20C_1v65 would pass 20 us.
     - blocks rise_time
     - Two branches of one third and two thirds, three strengths.
     - core bench and start-up bench at ss_n20C_1v65: 15.16 us (core,
       extracted with its tub junctions) and 18.36 us (whole macro,
       extracted core, CI of commit ef92f4a)
   * - 21
     - Eight-cycle SAR trials would leave 0.38 LSB of the MSB step's
       recovery, one-sided.
     - risks trimmed_accuracy
     - The trial length comes from the code-step bench (0.15 LSB or less),
       and rodlin_ctrl's HOLD_CYCLES follows it.
     - code-step bench on the extracted divider (signoff sim at commit
       6f2e1c2): 22, 22 and 20 cycles for the MSB step at tt_027C_1v80,
       ss_n20C_1v65 and ff_085C_1v95, and up to 27 at the crossings (make
       crossings, at 1.65 V, where no trim runs); HOLD_CYCLES is 24
   * - 22
     - One long upper resistor lumps about 78 fF of poly capacitance at the
       top of the trim section, so a 43 mV step read 10 mV low at ff.
     - risks trimmed_accuracy
     - The upper part stays in four segments and the poly capacitance is
       counted in the R·C balance, with the trim capacitor split at t16.
     - divider step bench at the three corners (design notes, Comparator
       and tap)
   * - 23
     - The self-capacitance of equation (4) of the capacitance-distribution
       paper counts only the pumping capacitors, 0.30 pF for both branches
       at tt, so the model rose in 5.90 us against 7.455 us on transistors.
     - blocks model_agreement
     - CCP comes from each branch's own rise from power-up into its share
       of 1 pF, and the pump's block runs use the macro benches'
       truncation-error tolerance.
     - model bench at the three corners: +2.95 %, +2.78 % and +1.26 %
       (design notes, Chip-level model)
   * - 24
     - The trim bench around the model sees a tap that settles within 24
       cycles, so a decision taken one cycle early passes it.
     - costs coverage of the logic fault
     - The Icarus bench with a tap that reads wrong for 24 cycles after a
       code change stays beside it, and both print their failures.
     - bash tests/rtl/run.sh: the planted rising-edge fault gives failures
       in tb_rodlin_ctrl and none in tb_rodlin_trim (sign-off faults check)
   * - 25
     - The selected tap of the divider carries the comparator and the path
       through the tree, about 22 fF at TAP and 18 fF on the path's nodes,
       that no MIM balanced, and at 1.07 V, 1.65 V and -20 C the tree barely
       conducts. 20 ns after a 100 mV step code 31 read -0.54 LSB at
       ss_n20C_1v65.
     - risks trimmed_accuracy and ripple
     - C4 (5 fF MIM) from VOUT to TAP gives TAP alone the ratio of the middle
       code, so a step reaches the comparator without charge through the
       tree. It is not a swamp capacitor: TAP's capacitance to ground stays
       at 22 fF. Every tree node is counted on the taps in the MIM balance.
     - divider step bench at the three corners and the four crossings
       (design notes, Divider step attempts)
   * - 26
     - The ladder's slope a = -0.69 was not chosen from CL/CTOT. Eq. (18) of
       the capacitance-distribution paper (Section III) puts the optimum
       near a = -0.3 at this design's CL/CTOT of 0.8 to 0.9, where the
       linear ladder needs about 0.94 of a uniform ladder's CTOT, against
       about 1.1 at a = -0.69.
     - misses the specification's slope, stretch row ctot_ratio
     - cells/gen_units.py takes a = -0.28, eq. (18)'s optimum at the
       design's CL/CTOT of 0.93 (CL 2.177 pF with the divider and output
       devices), and writes cells/ladder_units.txt, the one table that the
       schematic generator, the layout script and the precharge read. CTOT
       is 57 columns (171 units, 2.224 pF against 2.536 pF), the fewest
       that rise in 18 us or less at ss_n20C_1v65 (design notes, Slope and
       size).
     - twin bench at tt_027C_1v80: ctot_ratio 1.160 at a = -0.69 (CI of
       commit ef92f4a), 1.014 at a = -0.28 (CI of commit f42b280) and 1.072
       at a = -0.5 (signoff sim on a copy); tests/bench/test_units.py
   * - 27
     - The rows marked extracted stood on the schematic core, because the
       kit's Magic rules give deep n-well only an area capacitance: each
       tub lost its sidewall junction (about 15 fF), and the extracted core
       alone rose in 11.56 us at ss_n20C_1v65 against 16.16 us on the
       schematic with tub diodes.
     - blocks the extracted rows
     - make extracted adds each drawn tub's sidewall to signoff's extraction
       (layout/tub_junctions.py, perimeter from the GDS, the kit's ps2dn
       parameters), and signoff/rodlin.toml and signoff/core.toml simulate
       that netlist through the extracted key.
     - core bench: 15.16 us at ss_n20C_1v65 on the extracted core with its
       tub junctions (signoff sim); every macro bench of the CI of commit
       ef92f4a, whose start-up run folders hold the project's extraction with
       22 tub capacitors in cells.spice
   * - 28
     - The rise at ss_n20C_1v65 kept 2.2 % of margin (19.557 us) on the
       schematic, and the model gave 20.16 us there.
     - risks rise_time
     - CTOT is sized for 18 us or less at ss_n20C_1v65 on the extracted
       core with its tub junctions: 17.36 us with 57 columns, where 56 gave
       18.06 us.
     - start-up bench at ss_n20C_1v65 (CI of commit f42b280), and the
       sizing attempts in the design notes
   * - 29
     - A planted fault (branch B's drivers on branch A's phases) stopped the
       model bench without a figure, which signoff counts as a crash.
     - costs fault coverage
     - The model bench gives a figure for any circuit that simulates: a
       branch with no output current is an open branch of the model, a
       branch that cannot reach 5.39 V alone keeps the ideal ladder's CCP,
       and where either start-up never crosses 5.39 V both are timed to
       90 % of the lower of their highest outputs.
     - tests/bench/test_model.py (open branch, weak branch, common rise)
   * - 30
     - Start-up drives the pump nodes below VSS (-0.26 V at ss_n20C_1v65),
       and near 0.27 V of forward bias ngspice's ps2dn charge steps, so a
       run can stop with 'timestep too small'.
     - risks every macro bench
     - The extracted core carries each sidewall as a linear capacitor. The
       schematic start-up with the twin bench's split tub diodes (make
       startup-tubs) runs through the dip with the kit's physics and
       reports node_min_v and tub_peak_ua.
     - make startup-tubs at the three corners on the 57-column ladder
       (node_min_v -0.456 V and tub_peak_ua 5.8e-4 at ss_n20C_1v65, 0.130 at
       ff_085C_1v95), and the CI start-up (node_min_v), in the design notes
   * - 31
     - The benches reached into the core's schematic hierarchy
       (xdut.xcore.xladdera.n1, the tub diodes, ladder_a's MIMs and output
       gates), which the flat extraction does not have.
     - blocks every macro row on the extraction
     - The pump nodes are ports of the ladders, named NA1 to NB10 in the
       core, so both views share them. The model and accuracy benches read
       the core through its hierarchy, so both views give the same MIMs and
       output gates. rodlin.spice no longer includes core.spice, and the
       twin bench takes the schematic leaves, listed as cells of their own.
     - tests/bench (both views of the same core) and the CI of commit
       ef92f4a
   * - 32
     - No tub netlist both passes the match and keeps the junction's
       physics: the extracted key refuses an added diode, and a linear
       capacitor at the regulated bias holds 1/1.11 to 1/1.17 of the
       junction's charge.
     - risks rise_time by about 1 us at ss
     - Tried on a copy: a ps2dn diode, a charge-based capacitor and a
       value with an expression were refused. Each sidewall is a capacitor
       with the junction's charge from 0 V to its node's level at
       ss_n20C_1v65, listed under a 'tool:' row (tub-sidewall).
     - tests/bench/test_tub_junctions.py (the charge against the kit's
       ps2dn in ngspice within 0.5 %)
   * - 33
     - With branch B's drivers on A's phases both start-ups pump both
       branches, so model_agreement cannot catch that fault; what moves is
       the ripple, since strength A then pumps the whole ladder.
     - costs fault coverage
     - The patch acts on the xcore line of rodlin.spice and names the ripple
       row.
     - regulation bench with the patch: 134 mV at ff_085C_1v95 (signoff
       sim), and the faults check of the CI of commit ef92f4a
   * - 34
     - The precharge of the regulation and accuracy benches came from the
       schematic ladder, with the even nodes at their levels while PHI2 was
       high, about 1.6 V above the state with both phases low in which
       the benches start. On the extracted core the ss_n20C_1v65 window
       still held the recovery (93.4 mV).
     - blocks ripple
     - benches/precharge.py computes each node's level with both phases
       low from the unit table: its open-circuit level less (Voc - VOUT)
       times its share of the ladder's 1/C. The regulation and accuracy
       benches fail when VOUT's mean over the first and the last 2 us of
       their window differ by more than the largest gross step of the
       window (benches/window_steps.inc).
     - regulation and accuracy benches at every corner (window_drift_mv,
       CI of commit f42b280)
   * - 35
     - CI time grows once a fault gives a figure: the model bench would run
       to a figure at three corners after the spec check.
     - costs time
     - The branch-B fault names the ripple row, a short bench.
     - CI time of the clean-clone runs in the design notes
   * - 36
     - At a = -0.28 the twin bench's run of the linear core with the kit's
       ps2dn diode did not finish in 7 minutes: the last nodes swing far
       enough below VSS for the kit's sidewall charge step.
     - blocks ctot_ratio
     - The linear core is timed with the split tub diode, as the twin is.
       The bench's check of the split against the kit's diode on the whole
       core (0.1 %) cannot run on this ladder; it last passed on the
       a = -0.69 and a = -0.5 ladders. The bench now checks one tub instead:
       charge and forward current of the split diode within 0.1 % of the
       kit's.
     - twin bench (its tub check), tests/bench/test_twin.py
   * - 37
     - At ff_085C_1v95_rc_low the regulation bench's operating point put
       the divider's string and tree on a false solution whose junctions
       pulled VDD to 2.03 V, and VOUT ran to 7.9 V.
     - blocks ripple at that crossing
     - The precharge sets a nodeset on the string's nodes at their ratios
       of VOUT.
     - regulation at ff_085C_1v95_rc_low (make crossings at commit
       6f2e1c2): 78.3 mV
   * - 38
     - The electrode variant's 390-unit ladder cannot hold its ripple: the
       load and divider take 150 fC a cycle, A gives 112 fC and B 263 fC, so
       one B cycle nearly fills 100 mV (225, 180 and 144 mV by count).
     - blocks the electrode variant's ripple
     - Size CTOT and an output reservoir together (445 to 513 units with
       3 pF by count), the reservoir as two MIMs in series.
     - not yet run: the electrode variant is not built (signoff/pending,
       electrode-variant)
   * - 39
     - A gate rule that steps down and pumps on an above decision gives
       103.5 mV of ripple at ss_n20C_1v65 with the mic macro's steps,
       against 57.4 mV with the rule then in use.
     - blocks ripple at ss
     - That rule is not taken. Any change to the gate's rule must keep the
       mic macro's regulation at ss_n20C_1v65 and at the slow crossing; the
       one change made since (row 45) keeps both.
     - regulation bench at every corner (CI of commit 759413c: 64.7,
       53.1 and 52.3 mV) and at ss_n20C_1v95 (make crossings at commit
       6f2e1c2: 63.3 mV)
   * - 40
     - Block rows far from the macro's needs: a 50 ns comparator limit
       passes a comparator that resolves after the gate samples (5.41 to
       8.54 ns after the strobe), and a 0 ns non-overlap passes a clock
       generator with none.
     - costs coverage
     - The comparator's decision is locked at 5 ns, a wrong decision
       counted as 100 ns, and the non-overlap at 3 ns at VDD/2.
     - signoff/comparator.toml (2.18 to 2.77 ns) and signoff/clockgen.toml
       (4.72 to 5.05 ns), extracted, CI of commit 670390c
   * - 41
     - Repeating start-up, accuracy, regulation and the model for the
       electrode variant adds at least 93 CPU-minutes to 130 to 165, past
       the 200 that a 2-core machine finishes within a landing's 120
       minutes.
     - costs CI time
     - The whole of CI within 200 CPU-minutes. The accuracy bench's trims
       are strobed by the bench (112 s to 30 s a trim), and the trimrange
       trials hold three cycles in place of five (16.6 s to 12.5 s a
       sample at tt_027C_1v80).
     - CI time of two clean-clone runs in the design notes (Simulation
       time); the variant itself is not built yet
   * - 42
     - A divider drawn as unit stripes everywhere puts 585 resistors into
       every macro run, about 5.7 times its cost, and 550 string nodes
       escape the precharge's nodeset.
     - costs CI time and risks a false operating point
     - Unit stripes only in the trim section, one long stripe per upper
       and lower segment, 36 resistors as in the schematic, and every
       string node labelled.
     - one 10 us macro run at tt_027C_1v80: 301 s on the extracted blocks
       against 255 s on their schematics; trimrange and regulation at every
       corner in CI of commit 670390c
   * - 43
     - Row 6 was stale: it gave the first cut's node_min_v and called the
       tub current open, while the start-up had passed the -0.3 V at which
       the plan said to precharge the odd nodes.
     - costs a wrong record
     - Row 6 is restated from today's runs and judges the dip by its
       measured current.
     - make startup-tubs at the three corners and the CI start-up (row 6)
   * - 44
     - No run checked the voltage across each device. The last ladder
       nodes and the divider's C4 sit near the MIM's 5.0 V range, and the
       transfer devices run with VBS = +VD.
     - costs margin (ratings)
     - make stress (outside CI) records the extremes of every MIM and each
       device class over start-up and regulation at the three corners, and
       the datasheet lists them against the kit's model ranges. The last
       two ladder MIMs reach 5.40 V, the 1.8 V devices see transient
       excursions up to 2.89 V, and the transfer devices 0.9 V of forward
       VBS; the design is not changed for them.
     - make stress at the three corners (datasheet, Device stress)
   * - 45
     - At ss, 85 C, 1.65 V stepping down on every above dropped the loop
       to A, which cannot carry the divider: 90 mV ripple, 101.8 in
       another bench.
     - blocks ripple
     - Only a second above steps down.
     - ripple_slow_hot, gate_strength_table (CI)
