Design review findings
======================

The plan was reviewed once before any design work, and a second set of cases was raised later by reading the plan and the specification. Each finding is listed with its failing case, its severity, the fix taken into the design, and the test or run that covers it. Where the part that covers it is not built yet, the row of ``signoff/pending`` that holds it is named instead.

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
     - Latency bench (this release). Still open at ss_cold, where the lag has a time constant near 1 ns and the latch split does not reach the firing point inside the cycle: pending under ``els_sa_sky130:spec:latency/schematic``. The swing bench that compares the predicted SAE delay is pending under ``pukra:size:*``.
   * - R2
     - A gm ratio gave the latch PMOS a weight of 0.50 in the offset model, against 0.017 from a gate-shift bisection, so the offset prediction missed by 39%.
     - serious
     - Device weights come from deterministic gate-shift runs along the real sense path.
     - Pending: ``pukra:size:*`` and ``pukra:agreement:*``.
   * - R3
     - A foot switch four times longer added only 18 to 95 ps at ss_cold, so a cell with margin still meets latency with the fault.
     - serious
     - Pukra predicts the faulty latency. The fault stays a ``[[fault]]`` entry and a listed miss where it is not caught. The foot is never narrowed to catch it.
     - Pending: ``els_sa_sky130:*`` (the fault entries are not written yet).
   * - R4
     - A 13.9 mV offset budget fails the 40-sample rows by chance 35% of the time.
     - serious
     - The budget is 12 mV in all, and Pukra sizes for the mean plus 3 sigma near 36 mV.
     - Pending: the offset bench under ``els_sa_sky130:*``, and the 300-sample run.
   * - R5
     - With one output pull-down removed, the first read after wake-up is right and the bench stopped looking.
     - serious
     - ``wake_ns`` runs to the first read after which a window of four reads of both values is right, for both data orders.
     - Pending: the wake bench under ``els_sa_sky130:*``.
   * - R6
     - The wake bench never started from a collapsed rail, because the header leaked the rail back up.
     - serious
     - A bench switch holds ``vddh`` at ground before release, and the bench prints ``vddh`` at release.
     - Pending: the wake bench under ``els_sa_sky130:*``.
   * - R7
     - In power-down the precharged bitlines forward-biased the PMOS junctions of a cell whose wells sat on the gated rail (1.9 mA a cell on SKY130).
     - serious
     - Every n-well of the cell is on its own pin ``vnw``, tied to the always-on VDDH.
     - The netlist writer puts every PMOS body on ``vnw`` (``tests/test_netlist.py``) and the layout ties every well to ``vnw``. The powerdown bench is pending under ``els_sa_sky130:*``.
   * - R8
     - One Avt through the origin was 35% high at 2/0.5 um on SKY130, and a pair coefficient had been quoted as a device's.
     - serious
     - Avt is stated per device and kept for each geometry of a grid.
     - Pending: ``pukra:fit:*``.
   * - R9
     - Both outputs fell during the latch's common-mode dip when the dynamic inverters were enabled by ``saeb``.
     - serious
     - The dynamic inverters take a separate output enable ``oeb``, which falls after the dip (100 ps after ``sae`` on SKY130 for now).
     - Latency bench: ``droop_pct`` is printed for reads at 100 mV, at 72 mV and at 12 mV, at every corner (this release).
   * - R10
     - On SG13G2 an enable inverter inside the cell could not meet both its leakage and delay lines.
     - serious
     - The bank's enable driver supplies ``sae``, ``saeb`` and ``oeb``, so the cell holds no enable logic.
     - The cell netlist has no enable inverter (this release). The SG13G2 runs are pending under ``els_sa_sg13g2:*``.
   * - R11
     - SKY130 at ss_cold: the latch nodes were still 189 mV apart 2 ns after a read, larger than the next read's input.
     - serious
     - The latency bench measures a read that follows a read of the opposite data one cycle earlier, and prints the residue.
     - Latency bench, ``residue_mv`` (0.4 to 0.8 mV on the extracted cell at tt, ss_hot and ff_hot). Still open at ss_cold, where the schematic runs left 253 mV: pending under ``els_sa_sky130:spec:latency/schematic`` and ``els_sa_sky130:spec:output_droop/schematic``. The cause and the options are in ``doc/els_sa.rst``.
   * - R12
     - The first kickback definition measured the cell's own bitline discharge (about 1060 mV).
     - minor
     - Kickback is the difference between the same read with ``sae`` firing and with ``sae`` held low.
     - Pending: the kickback bench under ``els_sa_sky130:*``.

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
     - Latency bench (this release). Its use in the sizing model and the datasheet is pending under ``pukra:size:*`` and ``pukra:views:*``.
   * - S3
     - The droop read at 6 sigma used a matched cell, so a cell with offset that resolves later could drop both outputs.
     - serious
     - A fourth read uses 12 mV, the 6 sigma input less 5 sigma of opposing offset, referred to the input. The oeb delay must clear it.
     - Latency bench, the last ``droop_pct``. The case held: with 0.5 um output precharge devices the extracted cell at ss_hot dropped both outputs on that read. Widening them to 1 um lowered the dynamic inverters' threshold, and the read now shows 1.9% droop. Sizing the oeb delay on this case belongs to ``pukra:size:*``.
   * - S4
     - The SAE delay model starts from equal latch nodes, while the restore leaves up to 20 mV against the next read of opposite data.
     - serious
     - The SAE delay target must add the differential restore residue, and the swing read must follow an opposite read.
     - Pending: ``pukra:size:*``. The latency bench already reads after an opposite read.
   * - S5
     - The energy row left out the charge that the enable driver puts into the cell's ``sae``, ``saeb`` and ``oeb`` gates.
     - serious
     - ``energy_fj`` must add VDDH times the charge delivered into the three enable pins, and Pukra's prediction the same term.
     - Pending: the energy bench under ``els_sa_sky130:*``.
   * - S6
     - The wake bench charged one cell's rail, not a bank's.
     - serious
     - The gated rail must carry the other 63 cells and their outputs, with a fixed header width, and the datasheet must state both.
     - Pending: the wake bench under ``els_sa_sky130:*``.
