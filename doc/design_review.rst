Design review findings
======================

The plan was reviewed once before any design work, and a second set of cases was raised later by reading the plan and the specification. The change for the slow corner (the latch-node preset) went through further rounds, findings R13 to R31, which are listed after the first two tables. Each finding is listed with its failing case, its severity, the fix taken into the design, and the test or run that covers it. Where the part that covers it is not built yet, the row of ``signoff/pending`` that holds it is named instead.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - SKY130 at ss_cold: the access gates at the VDDL level pass the bitline split to the latch with a long lag, so a sense fired on 100 mV of bitline split saw about 1 mV on the latch and both outputs fell.
     - serious
     - The sense fires on the latch split, not on the bitline split. The latency bench closes the wordline where the bitline split settles at 100 mV and fires ``sae`` when the latch split reaches 95 mV.
     - Latency bench: ``sae`` fires where the latch split reaches 95% of the bitline split, and ``latch_mv`` prints the latch split at ``sae``. With the preset (R13) the latch split follows the bitline split with a lag, longest at ss_cold, which ``sae`` waits out. ``pukra size`` predicts the SAE delay with the wordline and access gates held on, to 6 sigma plus the mean plus the residue (``doc/sizing.rst``). ``tests/test_size.py`` runs the same stimulus in ngspice on the schematic cell at ss_cold: at the predicted delay (79.9 ps) the model's latch split is 72.0 mV and ngspice's 68.9 mV. The swing bench of the plan is not built.
   * - R2
     - A gm ratio gave the latch PMOS a weight of 0.50 in the offset model, against 0.017 from a gate-shift bisection, so the offset prediction missed by 39%.
     - serious
     - Device weights come from deterministic gate-shift runs along the real sense path.
     - ``pukra size`` takes the weights from gate-shift runs of its own model of the sense: 1.134 for the latch NMOS and 0.013 for the latch PMOS, referred to the settled split. ``tests/test_offset_bench.py`` runs the offset bench on the schematic cell with 10 mV in series with the gate of ``mnl``: a weight of 1.006, within 20% of the sketch's 0.85 and of 1.0 by hand, and 12.7% under Pukra's. That last case is a listed miss of the test and the pending row ``pukra:review:R2``: the model refers its trip point to the settled split by the latency read's latch-to-bitline ratio (0.88), while the offset bench lets the latch track for 140 ps. ``pukra compare sky130`` prints offset sigma against the 40-sample run (11.47 mV predicted, 13.80 mV measured, -16.9%).
   * - R3
     - A foot switch four times longer added only 18 to 95 ps at ss_cold, so a cell with margin still meets latency with the fault.
     - serious
     - Pukra predicts the faulty latency (``latency_long_foot_ps`` of ``design/sky130/els_sa.toml``). The fault stays a ``[[fault]]`` entry and a listed miss where it is not caught. The foot is never narrowed to catch it; ``pukra size`` sets it for latency alone.
     - The ``long_foot`` ``[[fault]]`` entry of ``signoff/els_sa_sky130.toml``. With the foot that ``pukra size`` chose (0.84 um) it is caught: the faulty foot reads in 587 ps at ss_hot and 528 ps at ss_cold on the extracted cell with the schematic column, where the model predicted 485 and 416 ps. With the hand sizes' 4 um foot it was not caught (428 and 435 ps). On the extracted cell and the drawn column it is caught at 587.7 ps at ss_hot (faults check of ``signoff run``, this release).
   * - R4
     - A 13.9 mV offset budget fails the 40-sample rows by chance 35% of the time.
     - serious
     - The budget is 12 mV in all, and Pukra sizes for the mean plus 3 sigma near 36 mV.
     - The offset bench (``doc/els_sa.rst``, The offset bench). The rows fail on the drawn column with the bench's early sense and stay pending. ``pukra size`` sizes the pair for 12 mV and the mean plus 3 sigma under 36 mV, and ``tests/test_size.py`` holds a case just past each line, with either sign of the mean. For the pair it chose (2 x 1.07/0.3 um), 300 samples at tt gave 12.56 mV, over the 12 mV of the finding, and the 40 samples of the rows 13.80 mV with a mean of -0.10 mV on the schematic column (pending as ``pukra:review:R4``).
   * - R5
     - With one output pull-down removed, the first read after wake-up is right and the bench stopped looking.
     - serious
     - ``wake_ns`` runs to the first read after which a window of four reads of both values is right, for both data orders.
     - The wake bench (``xschem/wake.sch``) and its tests on drawn waveforms (``tests/test_wake_bench.py``). The ``no_mdnl`` and ``no_mdnr`` faults fail ``wake/schematic`` at all four corners (every read wrong in both orders), and the intact cell wakes in 1.5 to 1.7 ns (``doc/els_sa.rst``, Wake-up). The row stays pending while the column is a schematic.
   * - R6
     - The wake bench never started from a collapsed rail, because the header leaked the rail back up.
     - serious
     - A bench switch holds ``vddh`` at ground before release, and the bench prints ``vddh`` at release.
     - The wake bench prints ``wake_vddh_v`` and fails the run above 0.1 V. The rail sat within 0.3 mV of ground at release at every corner, and the test on drawn waveforms holds 0.099 V and 0.101 V.
   * - R7
     - In power-down the precharged bitlines forward-biased the PMOS junctions of a cell whose wells sat on the gated rail (1.9 mA a cell on SKY130).
     - serious
     - Every n-well of the cell is on its own pin ``vnw``, tied to the always-on VDDH.
     - The netlist writer puts every PMOS body on ``vnw`` (``tests/test_netlist.py``) and the layout ties every well to ``vnw``. The power-down bench prints the current from VDDL and ``vnw`` at every corner, at most 0.237 nA at ff_hot on the extracted cell and column (``doc/els_sa.rst``, Power-down).
   * - R8
     - One Avt through the origin was 35% high at 2/0.5 um on SKY130, and a pair coefficient had been quoted as a device's.
     - serious
     - Avt is stated per device and kept for each geometry of a grid, beside the single fit through the origin and a geometry fit with the terms of the kits' formulas.
     - ``pukra fit`` writes ``kits/KIT/avt.txt`` (``doc/kits.rst``). On the 4-by-4 grid with the 0.5 um width the single fit is 84% high at 2/0.5 um on SKY130 NMOS. ``tests/test_fit.py`` holds the geometry fit within 10% of the kit's formula at 2/0.5 um on each type and kit (0.0 to 3.9%). The review's own test, the fit within 10% of the geometry's 100-pair run at 2/0.5 um, passes on SKY130 and misses on SG13G2 by 11.5% (NMOS) and 12.6% (PMOS). There the run itself lies 11% and 15% under the kit's formula, with a sampling error of about 7%. Both SG13G2 cases stay in the test as listed misses, and the miss is pending as ``pukra:review:R8``. ``pukra size`` reads the geometry fit at each finger's size.
   * - R9
     - Both outputs fell during the latch's common-mode dip when the dynamic inverters were enabled by ``saeb``.
     - serious
     - The dynamic inverters take a separate output enable ``oeb``, which falls after the dip (100 ps after ``sae`` on SKY130 for now).
     - Latency bench: ``droop_pct`` is printed for reads at 100 mV, at 72 mV and at 12 mV, at every corner (this release).
   * - R10
     - On SG13G2 an enable inverter inside the cell could not meet both its leakage and delay lines.
     - serious
     - The bank's enable driver supplies ``sae``, ``saeb`` and ``oeb``, so the cell holds no enable logic.
     - The cell netlist has no enable inverter (this release). ``kits/ihp-sg13g2/devices_ff_hot.txt`` gives sg13_lv_nmos 7.1, 30 and 46.5 nA/um at L of 0.13, 0.25 and 0.5 um with VDDH across, and ``tests/test_fit.py`` checks that order on the committed table. ``pukra size`` refuses to lengthen an SG13G2 NMOS against leakage and writes the group's excess down as a conflict; ``tests/test_size.py`` holds the refusal, and keeps every NMOS at the minimum length when the start's foot leaks over its share on SG13G2. The SG13G2 runs are pending under ``els_sa_sg13g2:*``.
   * - R11
     - SKY130 at ss_cold: the latch nodes were still 189 mV apart 2 ns after a read, larger than the next read's input.
     - serious
     - The latency bench measures a read that follows a read of the opposite data one cycle earlier, and prints the residue.
     - Latency bench, ``residue_mv`` of the read after the opposite read, at every corner. The preset (R13) closes the ss_cold case; the figures are in ``doc/els_sa.rst``.
   * - R12
     - The first kickback definition measured the cell's own bitline discharge (about 1060 mV).
     - minor
     - Kickback is the difference between the same read with ``sae`` firing and with ``sae`` held low.
     - The kickback bench (``xschem/kickback.sch``) and ``tests/test_kickback_bench.py``: drawn identical waveforms give under 1 mV, and on the schematic cells at tt the bench prints 0 with ``sae`` held low in both measured runs. On the extracted cell and column it prints 12.7 to 24.9 mV, over the 20 mV stretch row at tt and ff_hot (pending as ``pukra:review:R12``).

Second review
-------------

These cases were found by reading the plan and the specification, without simulation.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - ``q`` and ``qb`` were swapped: a stored 1 pulls ``blb`` and ``slr`` down, so ``outr`` falls, and with ``outrb`` driving ``q`` the cell read out the complement.
     - serious
     - ``outlb`` drives ``q`` and ``outrb`` drives ``qb``. A stored 1 makes ``qb`` fall and leaves ``q`` high. The truth table is in ``doc/els_sa.rst`` and in ``pukra.topology``.
     - ``tests/test_netlist.py``, and the latency bench, whose reads fail unless the output of the stored value falls.
   * - S2
     - No load was defined on ``q`` and ``qb``, so latency and energy could pass with open outputs.
     - serious
     - One output load for each kit, 20 fF on SKY130, is placed on both outputs in every bench and written in the sizes file.
     - Latency bench, and the sizing model, which puts ``output_load_ff`` on both outputs of its read. The datasheet is pending under ``pukra:views:*``.
   * - S3
     - The droop read at 6 sigma used a matched cell, so a cell with offset that resolves later could drop both outputs.
     - serious
     - A fourth read uses 12 mV, the 6 sigma input less 5 sigma of opposing offset, referred to the input. The oeb delay must clear it.
     - Latency bench, the last ``droop_pct``. The case held: with 0.5 um output precharge devices the extracted cell at ss_hot dropped both outputs on that read. Widening them to 1 um lowered the dynamic inverters' threshold, and the read now shows 1.9% droop. ``pukra size`` sets the oeb delay on this case: the shortest delay that keeps the droop of a 1 sigma read under 1% at every corner, plus 40 ps (``doc/sizing.rst``).
   * - S4
     - The SAE delay model starts from equal latch nodes, while the restore leaves up to 20 mV against the next read of opposite data.
     - serious
     - The SAE delay target must add the differential restore residue, and the swing read must follow an opposite read.
     - ``pukra size`` adds the residue of its two-read cycle to the SAE delay's target. ``tests/test_size.py`` compares the residue at ss_cold with a two-read ngspice run of a cell with the narrowest preset (20.5 mV predicted, 18.0 mV simulated).
   * - S5
     - The energy row left out the charge that the enable driver puts into the cell's ``sae``, ``saeb`` and ``oeb`` gates.
     - serious
     - ``energy_fj`` must add VDDH times the charge delivered into the three enable pins, and Pukra's prediction the same term.
     - ``pukra size`` predicts each enable pin's charge and adds VDDH times it to the energy. ``tests/test_size.py`` compares the ``preb`` pin's charge with ngspice's positive charge into that pin over a cycle at ss_cold (3.94 and 3.92 fC). The energy bench adds VDDH times the positive charge into each of the six enable pins over the whole cycle, 104.8 to 169.3 fJ on the extracted cell and column; ``tests/test_energy_bench.py`` checks the count on a capacitor charged through a resistor (C x V\ :sup:`2` within 2%) and on a pin that swings twice.
   * - S6
     - The wake bench charged one cell's rail, not a bank's.
     - serious
     - The gated rail must carry the other 63 cells and their outputs, with a fixed header width, and the datasheet must state both.
     - The wake and power-down benches: a 256 um header, and a current source that draws 63 times the cell's own ``vddh`` current, outputs included. ``doc/els_sa.rst`` (Wake-up) states both for the datasheet, and ``tests/test_wake_bench.py`` checks the rail's rise at tt against a hand calculation. The datasheet itself is pending under ``pukra:views:*``.

Slow corner, energy floor and the enable edges
----------------------------------------------

These findings came from the slow-corner study of the first cell, from the review of the preset that it led to, and from a sizing study of the preset sketch.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - SKY130 at ss_cold: through transmission gates at the VDDL level the latch nodes neither followed the bitline split nor restored within the 2 ns cycle. Wider precharge, equalisers, less node capacitance, longer cycles and a VDDL well all still read wrong.
     - serious
     - Two PMOS (``mprl``, ``mprr``, gate ``preb``) preset the latch nodes to VDDH before every develop phase and after every sense. The access gates take enables of their own (``acc``, ``accb``) and are off during the preset.
     - The cell netlist (``tests/test_netlist.py``) and the latency bench at every corner: both reads of opposite data right, ``residue_mv`` 2.5 mV at ss_cold on the extracted cell (under 0.3 mV on the schematic).
   * - R14
     - The preset lifts the bitlines above VDDL (to about 1.5 V at ss_cold), which forward-biased column PMOS drains whose wells sat on VDDL, and made the net VDDL energy of a read negative.
     - serious
     - Every PMOS well of ``column16`` sits on ``vnw``, the always-on VDDH (a new column pin). The energy row will count VDDL only where the net charge is positive, and ``pukra size`` counts it so.
     - ``tests/test_netlist.py`` checks every column well, and LVS of the drawn column (``tests/test_column.py`` checks every PMOS body of the extracted column on ``vnw``). The energy bench prints its VDDH, VDDL and enable parts and counts each bitline pin's net charge only where it is positive: both pins return charge at every corner on the extracted cell and column, so the VDDL part is zero. ``tests/test_energy_bench.py`` covers a returned and a just-positive charge.
   * - R15
     - Enable edges push floating internal nodes above VDDH (``outlb`` to 2.21 V on a 1.98 V rail at ff_hot in the first cell).
     - serious
     - The locked overshoot row (stretch) holds the largest excursion of any internal node above the rail to 10% of VDDH.
     - Latency bench, ``overshoot_pct`` over ``outl``, ``outr``, ``outlb``, ``outrb``, ``head``, ``foot``, ``enl`` and ``enr`` at every corner, with each node's figure in mV.
   * - R16
     - The first latency bench took about 38 transient runs a corner, so the sign-off of one kit alone used much of the CI budget.
     - serious
     - Every search inside a bench is limited by count. The latency bench takes four transient runs a corner: one that samples four wordline pulses and the tracking time, and three steps of each read's pulse.
     - The control block of ``xschem/latency.sch``; the CPU minutes of the whole run are in the closing note of each bench issue.
   * - R17
     - A 3/0.25 um preset left the floating latch nodes 12 to 14% above the rail when ``preb`` rose, and a 2/0.25 um preset left 23 mV of residue at ss_cold. A minimum-length preset would leak 70 nA in idle.
     - serious
     - The preset keeps L of at least 0.25 um on SKY130. ``pukra size`` sets its width for the restore line (2.34 um on SKY130), and the overlap of R25 removes the kick.
     - ``tests/test_netlist.py`` (preset length), ``residue_mv`` and ``overshoot_mv_outl``/``overshoot_mv_outr`` of the latency bench, and ``static_na`` of the static bench at every corner, which holds the preset's idle leakage (on the schematic ``column16`` until the column has a layout).
   * - R18
     - The dynamic output stage overshoots at every corner whatever the sizes: the node between ``mden`` and ``mdp`` floats and takes the kick of ``mden`` when ``oeb`` rises.
     - serious
     - The overshoot row is a stretch row, printed at every corner. No fix is in the design.
     - ``overshoot_mv_enl``/``overshoot_mv_enr`` of the latency bench, and the hand check in ``tests/test_overshoot_hand.py``.
   * - R19
     - With the preset the study's cells drew 357 to 385 fJ at ff_hot; ``preb`` and ``accb`` alone took 70 fJ, and the access NMOS carried almost no current.
     - serious
     - The access NMOS is at the minimum width (0.42 um). The energy bench will print each enable pin's charge.
     - ``tests/test_netlist.py`` (access NMOS width). ``pukra size`` predicts each pin's charge (``pin_charge_fc``), compared at one point with ngspice (S5). The energy bench prints each pin's charge, and ``pukra compare sky130`` holds it to the prediction within 25% at every corner: ``sae`` and ``accb`` miss by 25 to 32% (pending as ``pukra:agreement:sky130_pin_charge_*``), the other four pins agree.
   * - R20
     - The fault runs were left out of the CI count.
     - serious
     - Each kit's whole run, faults included, gets at most 40 CPU minutes, and the closing note of every bench issue gives the figure.
     - The CPU minutes of ``signoff run signoff/els_sa_sky130.toml`` in the closing note and in ``doc/els_sa.rst`` (28.7 CPU minutes with the offset, latency, static, wake and power-down benches and five faults).
   * - R21
     - On SG13G2 the idle leakage of the preset, which has VDDH minus VDDL across it, was not bounded.
     - minor
     - The SG13G2 preset length comes from its off-current table.
     - The table exists: ``kits/ihp-sg13g2/devices_ff_hot.txt`` gives sg13_lv_pmos 8.1, 2.6 and 1.4 nA/um at L of 0.13, 0.25 and 0.5 um with 0.44 V across (``doc/kits.rst``). ``pukra size`` lengthens an off PMOS group from the table until it holds its share at ff_hot, each device at the drain voltage it sees in idle. The SG13G2 sizes and static bench are pending under ``els_sa_sg13g2:*``.
   * - R22
     - The plan quoted the SKY130 off current at L = 0.25 um 16 times low.
     - minor
     - The device tables carry the drain voltage of every off current.
     - ``kits/sky130/devices_ff_hot.txt`` gives 48.9 pA with 1.98 V across and 29.6 pA with 0.66 V. ``tests/test_fit.py`` compares both with a direct operating point (within 1%; they agree to 0.001%). The plan's 560 and 290 pA are the kit's ngspice library's figures (571 and 297 pA in a scratch run). signoff and the tables load the combined library, which gives 12 and 10 times less at this point (``doc/kits.rst``).
   * - R23
     - With the preset as the idle state, a head switch shorted in the layout draws no current, so its planted fault would pass.
     - serious
     - The cell idles as the reference's does: access gates on, preset off, latch nodes at VDDL. Every access begins with a preset.
     - The latency and static benches start from that idle state. The ``head_short`` fault, a metal1 strap across ``mhead`` in the layout, fails ``static_current`` at ff_hot while the intact cell meets it (on the schematic ``column16`` until the column has a layout).
   * - R24
     - An offset bench with ideal bitline sources senses from VDDL, not from the common level of a real read, and the released split overstates the offset by a factor of 2.8.
     - serious
     - The offset bench releases precharged bitlines and prints the settled split at ``sae`` at the trip point.
     - The offset bench prints ``common_v`` (1.693 to 1.697 V at tt) against the latency bench's 1.717 V, within the 50 mV of the finding. The gate shift on ``mnl`` and the run with bitlines held at the common level are in ``tests/test_offset_bench.py``. The rows are held on the schematic column under ``els_sa_sky130:spec:offset_sigma`` and ``els_sa_sky130:spec:offset_3sigma``. ``tests/test_offset_bench.py`` compares the move with the weight that Pukra uses (1.09 against 1.152).
   * - R25
     - With the preset ending before the access gates open, the floating latch nodes were kicked 176 to 272 mV above the rail.
     - serious
     - The access gates open 20 to 40 ps before ``preb`` rises (30 ps at the pins in the bench), and the wordline rises as the preset ends.
     - Latency bench: ``margin_overlap_acc_min_ps``, ``margin_overlap_acc_max_ps`` and the same for ``accb`` at every read and corner; a negative margin fails the read.
   * - R26
     - The series enable PMOS ``mden`` floats and overshoots. A switched rail in its place removed the excursion with an ideal rail.
     - serious
     - ``mden`` stays; the rail is a studied alternative (R28 to R30).
     - ``overshoot_pct`` at every corner.
   * - R27
     - Minimal sizes drew 237 fJ at ff_hot without wiring; the first layout's wiring (6.7 fF a latch node, 2.7 fF a dynamic node) raised it to 284 fJ and broke the ss_cold restore.
     - serious
     - A budget line holds the wiring to about 2 fF on each latch node and 0.8 fF on each dynamic node.
     - The extracted wiring of ``outl``, ``outr``, ``outlb`` and ``outrb`` is reported in ``doc/els_sa.rst`` against the line. Where it is not met it stands in ``signoff/pending``.
   * - R28
     - A real rail driver for 64 columns took back the latency gain of the switched rail (594 to 324 ps at ss_cold for 20 to 160 um drivers).
     - serious
     - The rail is not adopted.
     - None needed while ``mden`` stays.
   * - R29
     - At 3 fF and 1.3 fF of wiring the energy row failed, and a count of the rail's charge on rising edges only missed about 23 fJ.
     - serious
     - The wiring line is about 2 fF and 0.8 fF. The energy bench counts the positive charge into every enable pin over the whole cycle.
     - The energy bench at every corner on the extracted cell and column: 425.6 fJ at ff_hot (pending under ``els_sa_sky130:spec:energy``). ``tests/test_size.py`` holds ``pukra size``'s energy check just over and just under 250 fJ.
   * - R30
     - A rail driver would leak about 258 nA a column outside the static bench.
     - minor
     - The rail is not adopted.
     - None needed while ``mden`` stays.
   * - R31
     - With a rail, the wake fault was caught only through the common-mode dip at ff_hot.
     - minor
     - The rail is not adopted. The wake faults run at every corner.
     - The wake bench prints ``outlb`` and ``outrb`` at the first ``sae`` (``wake_outlb_v``, ``wake_outrb_v``). Both faults fail ``wake/schematic`` at every corner.

