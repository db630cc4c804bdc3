els_sa on SKY130
================

``els_sa`` is the level-shifting latch sense amplifier of the read path. The bitlines precharge to VDDL (1.2 V on SKY130), and the latch, its enables and its outputs run from VDDH (1.8 V). The latch shifts the level itself, so the cell needs no input level shifter and has no VDDL pin. VDDL reaches it only through the bitlines.

Circuit
-------

A cross-coupled pair (``mnl``, ``mnr``, ``mpl``, ``mpr``) holds the two sense nodes ``outl`` and ``outr``. Transmission gates (``mtnl``/``mtpl`` and ``mtnr``/``mtpr``) connect the nodes to the bitline pins ``sll`` and ``slr`` while ``sae`` is low. The head switch ``mhead`` (gate ``saeb``) and the foot switch ``mfoot`` (gate ``sae``) power the latch during the sense. Each node drives a dynamic inverter whose output (``outlb``, ``outrb``) is held low by the node itself between reads and can only rise once ``oeb`` is low. A static inverter turns that rising edge into the falling edge of the output.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``sll``, ``slr``
     - inout
     - bitline side of the access gates, connected to ``bl`` and ``blb``
   * - ``sae``, ``saeb``
     - input
     - sense enable and its complement, VDDH level
   * - ``oeb``
     - input
     - output enable, active low, falls after ``sae`` rises
   * - ``q``, ``qb``
     - output
     - high between reads, exactly one falls in each read
   * - ``vddh``
     - supply
     - high rail of the bank, gated in power-down
   * - ``vnw``
     - supply
     - n-well bias, on the always-on VDDH
   * - ``vss``
     - supply
     - ground

``outlb`` drives ``q`` and ``outrb`` drives ``qb``, so that ``q`` carries the stored bit:

.. list-table::
   :header-rows: 1

   * - Stored bit
     - Bitline that falls
     - Sense node that falls
     - Output that falls
     - ``q`` after the read
   * - 1
     - ``blb`` (``slr``)
     - ``outr``
     - ``qb``
     - 1
   * - 0
     - ``bl`` (``sll``)
     - ``outl``
     - ``q``
     - 0

First sizes
-----------

The sizes in ``design/sky130/els_sa.toml`` come from a hand calculation against the budgets of the plan and a few sketch simulations. The sizing model replaces them once ``pukra size`` exists. Widths are totals, in um.

.. list-table::
   :header-rows: 1

   * - Devices
     - W / L (fingers)
     - Reason
   * - ``mnl``, ``mnr``
     - 3 / 0.2 (2)
     - offset: 0.6 um\ :sup:`2` of gate a device
   * - ``mpl``, ``mpr``
     - 1 / 0.15 (2)
     - regeneration only, their offset weight is small
   * - ``mhead``
     - 2 / 0.25 (2)
     - off between reads, so the length is above the leaky 0.15 um bin
   * - ``mfoot``
     - 4 / 0.15 (2)
     - regeneration current at ss_cold
   * - ``mtpl``, ``mtpr``
     - 4 / 0.15 (2)
     - lag of the latch split and restore of the nodes
   * - ``mtnl``, ``mtnr``
     - 2 / 0.15 (1)
     - pulls the low node up from ground during restore
   * - ``mdenl``, ``mdenr``
     - 2 / 0.25 (2)
     - off between reads, same length rule as the head switch
   * - ``mdpl``, ``mdpr``
     - 2 / 0.15 (2)
     - raise ``outxb`` quickly once ``oeb`` is low
   * - ``mdnl``, ``mdnr``
     - 1 / 0.15 (1)
     - output precharge device; holds the dynamic inverter's threshold low during the common-mode dip
   * - ``mspl``, ``mspr``
     - 1 / 0.15 (1)
     - holds the output high
   * - ``msnl``, ``msnr``
     - 2 / 0.15 (2)
     - pulls the 20 fF output load down

Offset. The budget is 12 mV of sigma in all, with 11 mV for the latch NMOS pair. The plan's first measurements of nfet_01v8 gave Avt from 7.1 mV um at 1/0.15 to 4.8 mV um at 2/0.5. We take 6 mV um at L = 0.2 um. One device at W·L = 0.6 um\ :sup:`2` then has sigma(Vth) = 6 / sqrt(0.6) = 7.7 mV, and the pair sqrt(2) times that, 10.9 mV. With the NMOS weight of 0.9 from the review's gate-shift runs, the pair contributes 9.9 mV. Adding the 4 mV line for the access gates and routing in quadrature gives 10.7 mV, and the mean plus 3 sigma stays under 36 mV as long as the systematic offset is below 4 mV. The offset bench is not built yet, so this figure is not measured.

Latency. The budget at ss_cold is 250 ps of regeneration, 150 ps for output enable and buffer, and 100 ps of margin. Sketch runs of the cell alone, with ideal enables and 100 mV on the latch, gave 485 ps at ss_cold with 2/0.3 um latch NMOS and 1 um dynamic PMOS. Shorter latch devices (0.2 um), 2 um dynamic inverter PMOS and a 1 um latch PMOS at the minimum length brought this to 300 to 340 ps. The oe delay is 100 ps after ``sae``.

Static current. Between reads ``mhead``, ``mdenl``, ``mdenr``, ``mfoot``, ``msnl`` and ``msnr`` are off. pfet_01v8 at ff and 125 C leaks 224 nA/um at L = 0.15 um and 31 pA/um at L = 0.25 um, and nfet_01v8 0.21 nA/um at L = 0.15 um (operating-point runs of 1 um devices). Every PMOS that is off between reads is therefore 0.25 um long. The sum is about 1.8 nA against the 20 nA row. The static bench is not built yet.

Restore. After a read the high node falls from VDDH back to VDDL through the access PMOS, whose source is then the node, which is quick. The low node has to climb from ground to VDDL. At ss_cold it crosses a dead band of the transmission gate: with the gate at 1.62 V the NMOS stops conducting near 0.75 V, and the PMOS, whose source sits at the 1.08 V bitline and whose well is at 1.62 V, has little overdrive. A DC run of a 1 um pair gave only 1.2 to 2 uA between 0.8 and 1.0 V. This is the failing case of review finding R11, and it is still open (see below).

The column
----------

``column16`` is our own 6T cell in sixteen rows under the logic rules, with a VDDL precharge and equaliser at its foot. The cell uses a 0.42/0.5 um pass gate, a 0.84/0.15 um pull-down and a 0.42/0.3 um pull-up, so the read current develops the 100 mV split over some tens of picoseconds rather than a few. The precharge devices are 4 um and the equaliser 2 um, which restore the bitlines after the charge that the latch nodes give back. The column's layout comes later, so its wiring capacitance is not in the runs yet.

The latency bench
-----------------

The bench (``xschem/latency.sch``) loads the cell with ``column16`` and 20 fF on each output. The enables come from a bank driver built of kit devices and loaded with the gates of 63 more cells. Four reads follow each other on a 2 ns cycle:

.. list-table::
   :header-rows: 1

   * - Read
     - Row, stored bit
     - Input
     - Prints
   * - 0
     - row 0, 0
     - 100 mV
     - ``latency_ps``, ``droop_pct``
   * - 1
     - row 1, 1
     - 100 mV, after the opposite read
     - ``latency_ps``, ``droop_pct``, ``residue_mv``
   * - 2
     - row 0, 0
     - 72 mV, the 6 sigma input
     - ``droop_pct``
   * - 3
     - row 1, 1
     - 12 mV, 6 sigma less 5 sigma of opposing offset
     - ``droop_pct``

Every row but row 1 stores 0, so the fifteen unselected cells leak against read 1. For each read the bench first bisects the wordline pulse so that the bitline split settles at the input once the bitlines have shared their charge with the sense nodes. It then fires ``sae`` where the latch split reaches 95% of the input, corrected for the delay of the enable driver. ``latency_ps`` runs from ``sae`` at VDDH/2 to the falling output at VDDH/2, and ``droop_pct`` is the largest dip of the other output as a share of VDDH. A read that drops the wrong output has no falling edge to measure, so the run fails. ``residue_mv`` is the latch split carried into read 1 when its wordline rises. ``input_mv`` is the bitline split at ``sae``, which is larger than the input because the sense nodes still lag the bitlines there.

Results
-------

The sign-off run ``signoff run signoff/els_sa_sky130.toml`` on SKY130 extracts ``els_sa`` from its layout with wire resistance and capacitance (``parasitics = "rc"``). Because ``column16`` has no layout yet, signoff holds the bench to its item ``latency/schematic``, which uses the extracted ``els_sa`` with the schematic ``column16``. These are its figures:

.. list-table::
   :header-rows: 1

   * - Corner
     - latency_ps (read 0, read 1)
     - droop_pct (reads 0 to 3)
     - residue_mv
   * - tt
     - 262, 256
     - 0.19, 0.36, 0.19, 0.41
     - 0.67
   * - ss_hot
     - 365, 357
     - 0.17, 0.65, 0.67, 1.88
     - 0.43
   * - ss_cold
     - no figure
     - no figure
     - no figure
   * - ff_hot
     - 201, 193
     - 0.21, 0.29, 0.21, 0.34
     - 0.79

For comparison, the schematic netlists of both cells (``signoff sim signoff/els_sa_sky130.toml latency --schematic``, run with 0.5 um output precharge devices before they were widened) gave 199 and 189 ps at tt, 260 and 245 ps at ss_hot and 166 and 163 ps at ff_hot, with droop under 1.2% and residues under 0.5 mV. Extraction adds roughly 20 to 40% to the latency.

The output precharge devices ``mdnl`` and ``mdnr`` were 0.5 um wide in the first layout. With them, the extracted cell at ss_hot read the 12 mV case the wrong way round. The ``sae`` edge erased the 14 mV of latch split, the nodes then resolved slowly from about 2 mV while their common level sat near 0.75 V, and both dynamic inverters turned on, so both outputs fell (``droop_pct`` 100). The previous read's output ``q`` was also still at 0.57 V when the next read began. At 1 um the dynamic inverters switch only once their node falls further, and the outputs recover within the cycle. ``signoff sim signoff/els_sa_sky130.toml latency --corner ss_hot`` then gave 1.88% droop for that read, at a cost of about 15 ps of latency.

At ss_cold the run has no figure. The transmission gates pass the bitline split to the sense nodes with a time constant near 1 ns there. In a run of the extracted cell with the wordline held until the bitline split peaked at 307 mV, the latch split was 61 mV 70 ps after the wordline closed, 95 mV after about 400 ps and 124 mV after 1.2 ns. With the wordline closed where the bitline split settles at 100 mV, the latch split does not reach the 95 mV firing point inside the 2 ns cycle, so the firing time is undefined and the run stops. On the schematic netlists the first read still fired (289 ps of latency), but the second read met 253 mV of residue left by the first and failed.

To see what the cell does once the latch has its 95 mV, we ran the first read of the extracted ss_cold deck by itself with the wordline held for about 253 mV of bitline split at ``sae`` (a deck of its own, built from the run folder of ``signoff run``, ngspice, ss, -40 C). The latch split then reached 95 mV about 400 ps after the wordline closed, and the read took 433 ps from ``sae`` to ``q``, with 0.18% droop on ``qb``. That is not the bench's definition, because the bitline input is 253 mV rather than 100 mV, so it is not a figure of the row. It does show that regeneration and the output stage fit the 500 ps line at ss_cold with 67 ps to spare.

Both symptoms have the same cause. At ss_cold the access NMOS, with its gate at 1.62 V, stops conducting once a node passes about 0.75 V. The access PMOS has its source at the 1.08 V bitline and its well at 1.62 V, so it has little overdrive left. A DC run of a 1 um pair of the two (operating point per step, ss, -40 C) gave 1.2 to 2 uA between 0.8 and 1.0 V. Wider gates do not help much because their junctions add to the node capacitance. On the schematic netlists, with the access PMOS swept from 4 to 24 um and a 0.5 ns sense window, 110 to 190 mV of residue was left at the next ``sae``. Tying the PMOS well to the bitline would give about three times the current, but the drain junction would then be forward biased by VDDH minus VDDL during every sense. Closing this corner needs a change of the architecture, such as an equalising device across the sense nodes with an enable of its own or a longer read cycle at the slow corner, and that change must go through a design review first.

Known weaknesses
----------------

- The dynamic nodes ``outlb`` and ``outrb`` are pushed above VDDH when ``oeb`` rises, by the gate overlap and channel charge of ``mden`` through the conducting ``mdp``. In one read of the extracted cell (decks built from the ``signoff run`` folders, wordline and ``sae`` at fixed times) ``outlb`` peaked at 2.01 V at tt and 2.21 V at ff_hot, about 0.22 V over the rail. The static inverters see that on their gates until the node is discharged in the restore. signoff does not check voltages across devices, and we have not sized this away yet.
- The lag and the restore at ss_cold described above.
- ``column16`` is simulated from its schematic, so the bitlines carry no wiring capacitance yet.
- The layout is 205 um\ :sup:`2`, against the 60 um\ :sup:`2` stretch row. The buffers sit beside the latch rows, and the access gates, presets and head switch share one row above them. Apart from the latch pairs, every device has a diffusion of its own.
- The extracted wiring capacitance is 4.553 fF on ``outl`` against 4.551 fF on ``outr``, and 1.316 and 1.310 fF on ``outlb`` and ``outrb``. Each figure is the sum of every capacitor on the net and its pieces in the netlist of ``signoff extract`` with ``parasitics = "rc"``. The energy row assumes about 2 fF on each latch node and 0.8 fF on each dynamic node, so the layout carries more than twice that. Cutting each part away in a scratch extraction puts about 2.5 fF of ``outl`` in the latch rows and their links, 1.0 fF in the access and preset drains with their track, and 0.9 fF in the dynamic inverter gates with their spine. Shorter routing alone cannot reach 2 fF at the present sizes.
- With one ABBA row for each pair, the two sense nodes cannot be exact mirror images. ``outr`` leaves the latch in metal2 past the PMOS right end drain, and ``outl`` is balanced against it by metal1 from the middle of the NMOS centre drain. The balance was tuned on the present row heights and will drift with other finger widths.
- The layout generator needs an even and equal finger count and an equal length within each latch pair. Unequal widths are drawn, and a sizes file with ``mnl`` at half width passed DRC, LVS and extraction in a scratch copy, with 4.516 and 4.505 fF on ``outl`` and ``outr``. Presets with 3 um fingers and access PMOS with 4 um fingers (5.231 and 5.229 fF), both at four fingers, and a one-finger ``mhead`` also passed. A halved ``mpl`` or ``mpr`` would fall under the minimum finger width at the present sizes and was not tried.
