The sizing model
================

``pukra size KIT`` sizes every device of ``els_sa`` and writes ``design/KIT/els_sa.toml`` with the sizes and, beside them, what it predicts at every corner. It works from three inputs: the locked specification (corners and limits), the kit's fitted data in ``kits/KIT/`` and the wiring of the current layout in ``design/KIT/wiring.toml``. ``pukra compare KIT`` then prints the predictions against the figures of the last ``signoff run``.

The model
---------

The model is a table model of the cell on its column, stepped in time in Python. It is the latency bench's read cycle with the same cell, column, output load and bench timing, but with every transistor replaced by a lookup in the kit's own data.

.. list-table::
   :header-rows: 1

   * - Part
     - From
   * - Drain current
     - ``kits/KIT/iv_CORNER.txt``: DC sweeps of each type at W = 1 um for the six table lengths, with the gate in VDDH/36 steps, the drain at VDDH (k/24)\ :sup:`2` (dense near zero, where the linear region bends) and the body at its source and reverse-biased by VDDH - VDDL and by VDDH. Between grid points the current is interpolated in log(I) along the gate and linearly along the drain. Lengths between the grids are blended in 1/L. A finger width other than 1 um takes the device table's width ratio, off below threshold and on at the rail.
   * - Capacitances
     - The device tables: the gate's average of Cgg over four biases, the drain and source junctions from Cdd of the off device for each diffusion strip, the extracted wiring of each net added to its node, and 20 fF on ``q`` and ``qb``.
   * - Coupling
     - A driven gate (an enable, the wordline, ``pchb``) moves the nodes on either side by Cgd of the device over the node's capacitance: the overlap alone when the device is off, and with half of the channel charge while it is on. Between two stepped nodes the overlap couples both ways.
   * - Enable edges
     - The bank's buffers of ``design/KIT/bank.toml``, each driving its pin and the gates of 63 more columns, stepped the same way with a 20 ps input edge. The pins then take linear edges of the buffers' 0 to 100% times.

Each step is a forward-Euler step no longer than 2 ps, and short enough that no node moves more than 4 mV. A cycle of read 0 (about 2.8 ns) takes about 0.3 s.

The bench is followed where it decides a figure. The wordline search takes the largest tracking lag of four first pulses (40, 70, 110 and 170 ps) with the access gates held open, then a secant on the square root of the settled split sets it to 100 mV, and the access gates close at the pulse plus the lag. A first pulse whose latch split never reaches 95% of its bitline split before the plateau is read (the 170 ps pulse at ss_cold, whose split is over 400 mV) counts with the lag of the whole window, as the bench's own search then finds no earlier crossing. Latency runs from ``sae`` at VDDH/2 to ``q`` at VDDH/2, droop is the lowest level of ``qb`` during the sense, and the restore residue is the latch split when the access gates open for the next read.

.. list-table::
   :header-rows: 1

   * - Prediction
     - How
   * - offset sigma and mean, at tt
     - Pelgrom sigma of every finger from ``kits/KIT/avt.txt`` (the geometry fit), weighted and added in quadrature. The weights come from gate-shift runs of the model's sense: the trip point of the latch split is bisected with and without 10 mV on one device, and referred to the settled bitline split by the read's latch-to-bitline ratio (R2, R24). The mean is the trip point with the extracted wiring of ``outl`` and ``outr`` as drawn.
   * - latency, droop, residue
     - the read cycle above, at each corner
   * - droop at 1 sigma
     - the sense alone, from the read's state, with the latch split at 1 sigma: the bench's read with 6 sigma less 5 sigma of opposing offset
   * - latency with the long foot
     - the sense alone with the foot four times longer (R3)
   * - SAE delay
     - with the wordline and the access gates held on, the time from the wordline until the latch split reaches 6 sigma plus the mean plus the residue (R1, S4)
   * - energy
     - over the cycle from the access gates opening to their next opening: VDDH times the charge from ``vddh``, VDDH times each enable pin's rising charge (its gate capacitance in the cell and its wiring), and VDDL times the net charge into the cell through the access gates where positive (R14, R19, R29). ``vnw`` is not modelled.
   * - static current
     - idle with the latch nodes at VDDL: each floating node (``head``, ``foot``, ``enl``, ``enr``, the dynamic and output nodes) is set by bisection to where its devices' currents balance, and the currents of ``vddh``, ``sll`` and ``slr`` are summed as the static bench sums them. Each device's off current is taken at the drain voltage it sees there (R21, R22). ``vnw`` is not modelled.
   * - wake time
     - the wake bench's own schedule to its first ``sae`` (0.9 ns of preset, 250 ps of access and 30 ps), the ``sae`` buffer's delay, and the predicted latency

The sizing
----------

The search starts from the hand calculation's widths at the kit's minimum length and sets one group at a time against its line of the plan's budgets.

.. list-table::
   :header-rows: 1

   * - Step
     - Devices and line
   * - lengths
     - the PMOS that are off between reads (head, presets, ``mden``) at 0.25 um or more on SKY130 (R17, R22); then each group of the static line lengthened to the next table length until it holds its share at ff_hot (presets 6 nA, head 4, foot and latch 4, output buffer 4). An SG13G2 NMOS is never lengthened (R10): the request is refused and the group's excess is written down as a conflict.
   * - latch pair
     - ``mnl``, ``mnr``, two fingers each for the common-centroid row: the least gate area on a grid of lengths and finger widths whose offset sigma is at most 12 mV and whose mean plus 3 sigma is at most 36 mV (R4), with a 1% guard. Where the two devices carry different Avt, the worse one sets the figure. On SKY130 the pair is no shorter than 0.3 um (see Short latch pairs below).
   * - preset
     - ``mprl``, ``mprr``: the narrowest whose residue at ss_cold stays under a tenth of the 10 mV line in the model, with the access gates closing as late as the bench's first runs hold them (the pulse plus 0.5 ns). The tenth is the model's error on the extracted cell: with a 1.59 um preset the latency bench left 67 mV of residue at ss_cold, where the model with the bench's own access timing left 10.9 mV. With 2.09 um the bench left 5.5 mV and with 3 um 0.86 mV (``signoff sim ... latency --corner ss_cold`` in scratch copies).
   * - access PMOS
     - ``mtpl``, ``mtpr``: the narrowest whose latch split is within 5% of the bitline split 150 ps after the wordline closes at ss_cold. That holds in the model, and the extracted cell misses it at ss_cold. No bench measures the split at that time, because the latency bench waits for 95% before ``sae``. The access NMOS stays at the minimum width (R19).
   * - foot
     - ``mfoot``: the narrowest that reads in 400 ps at ss_cold (500 ps less the 100 ps margin)
   * - weights
     - gate-shift runs at tt, then the pair chosen again with them, and once more if the new weights put it over a line
   * - ``oeb`` delay
     - the shortest, in 10 ps steps from 60 ps, that keeps the droop of a 1 sigma read under 1% (a tenth of the row) at every corner, plus 40 ps. The model sees no mismatch beyond 5 sigma and no asymmetry of the layout other than its wiring totals, and a drawn cell once needed 30 ps more than its schematic (see els_sa, Results).
   * - energy
     - checked at every corner against 250 fJ. Where it misses, the command prints the conflict and how far over it is, and writes the sizes it has.

Every candidate is judged by a run of the model. A run that fails (a read that never tracks, for example) counts as not meeting the line. The widths are two-finger totals from two minimum fingers in 0.25 um steps.

Short latch pairs
-----------------

The offset prediction is a Pelgrom sum of the constant-current Vth mismatch that ``pukra fit`` measures. On SKY130 it holds for a 0.3 um pair and not for shorter ones. These are the 40 samples of ``offset_sigma`` at tt on the extracted cell with the schematic column (``signoff run`` or ``signoff sim ... offset --samples 40``), against the prediction for the same pair:

.. list-table::
   :header-rows: 1

   * - Pair, fingers
     - Predicted, mV
     - Extracted cell, mV
     - Schematic cell, mV
   * - 2 x 1.5/0.3 um (hand sizes)
     - 7.6
     - 8.02
     - not run
   * - 2 x 1.5/0.2 um (first sizes)
     - 10.1
     - 13.1 (300 samples)
     - not run
   * - 2 x 1.72/0.18 um (``pukra size`` before the floor)
     - 11.84
     - 18.69
     - 12.55
   * - 2 x 1.07/0.3 um (``pukra size``)
     - 11.47
     - 13.80 (12.56 on 300 samples)
     - not run

A 100-pair run of a single 1.72/0.18 um finger with ``pukra fit``'s method gave 10.51 mV of Vth sigma against the fit's 10.28 mV, so the fit itself holds there. ngspice gate shifts of 10 mV on the schematic cell moved the offset by 0.37 mV for the access PMOS, 0.10 mV for the latch PMOS, 0.07 mV for the preset and under 0.04 mV for the output devices, so no other device explains the gap either. With a 4 um foot the extracted cell still gave 18.90 mV, and with the hand calculation's access gates and presets 16.09 mV. The schematic netlist has one instance of two fingers for each device and the extracted one an instance a finger, and the gap opens only with the short pair. We have not found the cause. The kit's mismatch may carry more than a threshold shift at short lengths, which a constant-current threshold does not see. Until the model accounts for it, ``pukra size`` keeps the SKY130 pair at 0.3 um or longer, the length where the prediction and the extracted cell agreed best. Even there the pair it chose reads 13% over its prediction on 300 samples, so the 12 mV of R4 is missed by 5% (pending as ``pukra:review:R4``).
