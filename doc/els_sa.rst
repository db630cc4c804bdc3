els_sa on SKY130
================

``els_sa`` is the level-shifting latch sense amplifier of the read path. The bitlines precharge to VDDL (1.2 V on SKY130), and the latch, its enables and its outputs run from VDDH (1.8 V). The latch shifts the level itself, so the cell needs no input level shifter and has no VDDL pin. VDDL reaches it only through the bitlines.

Circuit
-------

A cross-coupled pair (``mnl``, ``mnr``, ``mpl``, ``mpr``) holds the two sense nodes ``outl`` and ``outr``. Transmission gates (``mtnl``/``mtpl`` and ``mtnr``/``mtpr``) connect the nodes to the bitline pins ``sll`` and ``slr``, on enables of their own (``acc`` and ``accb``). Two PMOS (``mprl``, ``mprr``, gate ``preb``) preset both nodes to VDDH before every develop phase and after every sense. The head switch ``mhead`` (gate ``saeb``) and the foot switch ``mfoot`` (gate ``sae``) power the latch during the sense. Each node drives a dynamic inverter whose output (``outlb``, ``outrb``) is held low by the node itself and can only rise once ``oeb`` is low. A static inverter turns that rising edge into the falling edge of the output.

The preset was added because the first cell, which restored its nodes to VDDL through the access gates, gave no figure at ss_cold. There the transmission gates sit in a dead band near VDDL, so the latch split lagged the bitline split with a time constant near 1 ns and a read after a read of opposite data started from 253 mV of residue (design review R11 and R13). With the nodes preset to VDDH, the access PMOS has its source on the node when the gates open and conducts well, so the nodes fall into the bitlines from above and the latch split follows the bitline split. It follows with a lag, because the sense nodes close on the bitlines through the access PMOS, and the lag is longest at ss_cold. ``sae`` waits it out (see The latency bench).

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
   * - ``acc``, ``accb``
     - input
     - access gate enable and its complement; high (low) in idle and while the split develops
   * - ``preb``
     - input
     - latch-node preset, active low
   * - ``oeb``
     - input
     - output enable, active low, falls after the latch's common-mode dip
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

The bank's enable driver supplies every enable, so the cell holds no enable logic. Every n-well of the cell and of ``column16`` sits on ``vnw``.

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

Phases
------

Between accesses the cell idles as the reference's cell does, with the access gates on and the latch nodes at the bitline level. A shorted head switch then shows as static current, because the latch PMOS see VDDL on their gates (R23). Each access passes through the preset, develop and sense phases, and every sense is followed by a preset. After the last read of a burst the cell returns to idle by turning the access gates on once the preset is complete.

.. list-table::
   :header-rows: 1

   * - Phase
     - ``acc``
     - ``accb``
     - ``preb``
     - ``sae``
     - ``saeb``
     - ``oeb``
     - Latch nodes
   * - idle
     - high
     - low
     - high
     - low
     - high
     - high
     - at the bitline level (VDDL)
   * - preset
     - low
     - high
     - low
     - low
     - high
     - high
     - pulled to VDDH, bitlines precharged to VDDL
   * - develop
     - high
     - low
     - high
     - low
     - high
     - high
     - fall from VDDH into the bitlines, the split follows the bitline split
   * - sense
     - low
     - high
     - high
     - high
     - low
     - high, then low
     - regenerate to VDDH and ground
   * - power-down
     - low
     - high
     - high
     - low
     - high
     - high
     - float with ``vddh`` collapsed

The order of the edges matters. These are the orderings at the pins, each taken where the edge crosses VDDH/2:

- the access gates are off before the preset starts (``acc`` falls and ``accb`` rises before ``preb`` falls);
- the access gates are off before ``sae`` rises;
- the access gates open 20 to 40 ps before ``preb`` rises, so the nodes are never left floating at VDDH when the preset lets go (R25);
- ``oeb`` rises before the next preset starts.

The wordline rises as the preset ends. While ``preb`` is still low, the preset PMOS drive the nodes and, through the open access gates, the bitlines, so a cell that starts to pull earlier only fights them.

Sizes
-----

``pukra size sky130`` writes the sizes in ``design/sky130/els_sa.toml``, with the model's predictions beside them (``doc/sizing.rst`` gives the model and the search). It sized this cell with the wiring of the layout drawn for its first sizes (``design/sky130/wiring.toml``). The command took 35 s and printed a progress line for each step. Widths are totals, in um.

.. list-table::
   :header-rows: 1

   * - Devices
     - W / L (fingers)
     - Hand sizes
     - Set by
   * - ``mnl``, ``mnr``
     - 2.14 / 0.3 (2)
     - 3 / 0.3 (2)
     - the least gate area with 12 mV of offset sigma and the mean plus 3 sigma under 36 mV, no shorter than 0.3 um (``doc/sizing.rst``, Short latch pairs): 11.47 mV predicted, with a weight of 1.134 from the model's gate-shift runs
   * - ``mpl``, ``mpr``
     - 1 / 0.15 (2)
     - 1 / 0.15 (2)
     - the start; their weight is under 0.001
   * - ``mhead``
     - 2 / 0.25 (2)
     - 2 / 0.25 (2)
     - the start, lengthened to 0.25 um as an off PMOS (R22)
   * - ``mfoot``
     - 0.84 / 0.15 (2)
     - 4 / 0.15 (2)
     - the narrowest that reads in 400 ps at ss_cold (329 ps predicted)
   * - ``mtpl``, ``mtpr``
     - 1.09 / 0.15 (2)
     - 2 / 0.15 (2)
     - the narrowest whose latch split is within 5% of the bitline split 150 ps after the wordline closes at ss_cold, in the model. The extracted cell misses that at ss_cold.
   * - ``mtnl``, ``mtnr``
     - 0.42 / 0.15 (1)
     - 0.42 / 0.15 (1)
     - minimum width (R19)
   * - ``mprl``, ``mprr``
     - 2.34 / 0.25 (2)
     - 3 / 0.25 (2)
     - the narrowest whose residue at ss_cold stays under 1 mV in the model with the access gates closing late (0.23 mV predicted), at 0.25 um as an off PMOS
   * - ``mdenl``, ``mdenr``
     - 2 / 0.25 (2)
     - 2 / 0.25 (2)
     - the start, lengthened to 0.25 um as an off PMOS
   * - ``mdpl``, ``mdpr``, ``mdnl``, ``mdnr``, ``mspl``, ``mspr``, ``msnl``, ``msnr``
     - as the hand sizes
     - 2, 1, 1 and 2 / 0.15
     - the start; the search does not size the output buffer yet

The ``oeb`` delay is 100 ps: the model's shortest delay that keeps a 1 sigma read's droop under 1% at every corner is 60 ps, and 40 ps is added for what the model does not see (``doc/sizing.rst``). The static groups all hold their shares at ff_hot with these lengths, so nothing else was lengthened.

These are the model's predictions (``design/sky130/els_sa.toml``). The energy row is predicted to miss at tt and ff_hot with the wiring of the present layout, and the command printed both conflicts.

.. list-table::
   :header-rows: 1

   * - Corner
     - Latency, ps
     - Latency with the long foot, ps
     - Energy, fJ
     - Static, nA
     - SAE delay, ps
     - Residue, mV (bench timing, latest close)
   * - tt
     - 241.0
     - 303.8
     - 285.0
     - 0.0159
     - 57.7
     - 0.03, 0.01
   * - ss_hot
     - 333.3
     - 484.9
     - 231.0
     - 0.274
     - 99.7
     - 0.02, 0.22
   * - ss_cold
     - 329.1
     - 416.4
     - 226.9
     - 0.0209
     - 82.8
     - 0.06, 0.23
   * - ff_hot
     - 208.1
     - 278.0
     - 356.5
     - 1.31
     - 47.8
     - 0.06, 0.07

The energy at ff_hot is 356 fJ against 250 fJ. Of it, 129 fJ goes into the enable pins, and the wiring of the present layout (4.8 fF on each latch node, 1.3 fF on each dynamic node and 0.7 to 4.1 fF on the enable pins) is about three times the plan's line. The compact layout of the energy row is the next step for it.

The model against an ngspice sweep. We swept the foot width (0.84 and 1.59 um, the rest at the sizes of commit a96e5eb) for the latency at ss_cold, once with ``signoff sim signoff/els_sa_sky130.toml latency --corner ss_cold --schematic`` in two scratch copies and once with the model's wordline search and read cycle on the same sizes without extracted wiring. ngspice took 28.4 CPU seconds a point (``/usr/bin/time``, 28.43 and 28.41 s user) and gave 315.2 and 309.8 ps. The model took 1.8 and 2.2 CPU seconds (``time.process_time``) and gave 281.6 and 280.0 ps, 10% under. That is a ratio of about 14 for one figure at one corner. The whole ``pukra size sky130`` took 35 s, about 17 such points, which at the bench's 28.4 s a point would be about 8 CPU minutes of ngspice. The extrapolation counts the latency bench only. The model's static, restore and offset steps have no single bench of the same cost.

The hand calculation that the first sizes came from is kept below, because the model's choices follow the same lines.

Offset. The budget is 12 mV of sigma in all, and the mean plus 3 sigma should stay near 36 mV (R4). The kit's models shift the threshold of every transistor instance by a Gaussian of 3.356 mV (nfet_01v8) or 5.856 mV (pfet_01v8) over sqrt(W·L), with W and L in um, and the NMOS figure is further multiplied by three geometry factors of 1.0 to 1.3 (``models_fet.spice`` of the combined library). The extracted cell has one instance a finger, so each 1.5/0.3 um finger of the hand sizes had 3.356 × 1.205 × 1.128 × 1.124 / 0.671 = 7.6 mV, a two-finger device 5.4 mV and the pair 7.6 mV. The weights, referred to the settled bitline split, came from gate-shift runs of the offset bench at tt on the extracted netlist of the first sizes: 1.07 for the latch NMOS, 0.015 for the latch PMOS, 0.042 for the access PMOS (of the opposite sign), 0.006 for the preset and under 0.001 for the access NMOS. The latch senses from near VDDH with ``head`` at VDDH, so the latch PMOS start off and the NMOS pair sets the trip. The model's gate-shift runs cover the latch devices only, so the access PMOS and the preset are not in its sum. At the hand weights they would add under 0.1 mV in quadrature.

Preset. After a sense one node sits at ground and must be back at VDDH before the next develop phase, about 0.8 ns later on the 2 ns cycle. An operating-point run of a 3/0.25 um pfet_01v8 at ss and -40 C with 1.62 V on its gate gave 160 uA with 1.62 V across it and 8.5 uA with 20 mV across it (2.4 kOhm), so a 3 um preset settles the node with a time constant of 25 to 50 ps. The review sketches agree: 3 um left 1 mV of residue at ss_cold and 2 um left 23 mV (R17). ``pukra size`` chose 2.34 um, and at 1.59 um the extracted cell left 67 mV (``doc/sizing.rst``).

Static current. Between reads ``mhead``, ``mdenl``, ``mdenr``, ``mfoot``, ``msnl`` or ``msnr``, and the preset pair are off. The device tables of ``pukra fit sky130`` (``doc/kits.rst``) give, at ff_hot with 1.98 V across, 206 nA/um for pfet_01v8 at L = 0.15 um, 48.9 pA/um at L = 0.25 um, and 0.218 nA/um for nfet_01v8 at L = 0.15 um. Every PMOS that is off between reads is therefore 0.25 um long. The model sums the devices at the drain voltage each sees in idle (``static_devices_na`` and ``idle_drain_v`` in the sizes file). At ff_hot the output pull-downs ``msnl`` and ``msnr`` lead with 0.44 nA each at 1.98 V, then the presets with 0.32 nA each at 0.66 V.

The column
----------

``column16`` is our own 6T cell in sixteen rows under the logic rules, with a VDDL precharge and equaliser at its foot. The cell uses a 0.42/0.5 um pass gate, a 0.84/0.15 um pull-down and a 0.42/0.3 um pull-up. The precharge devices are 4 um and the equaliser 2 um. Every PMOS well of the column, the cells' pull-ups included, sits on the column's ``vnw`` pin, because the preset lifts the bitlines above VDDL during a read (to about 1.5 V at ss_cold) and a well on VDDL would forward-bias the precharge drains (R14).

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - ``bl``, ``blb``
     - bitline pair, to ``sll`` and ``slr``
   * - ``wl[0:15]``
     - wordlines, VDDH level
   * - ``pchb``
     - precharge and equalise, active low
   * - ``vddh``, ``vddl``, ``vnw``, ``vss``
     - cell rail, precharge rail, well bias, ground

``layout/sky130/column16.tcl`` draws the column in Magic from ``build/sky130/column16_sizes.tcl``, which ``pukra netlist`` writes from the same sizes file. Every device is one finger from the kit's device generator, and the precharge devices keep their two fingers. Each row of the cell is one line of three diffusions. On the left the pass gate ``mpgl`` and the pull-down ``mpdl`` share the drain on ``q``. In the middle the pull-ups share their ``vddh`` source, in an n-well strip that runs up the whole column. On the right ``mpdr`` and ``mpgr`` share the drain on ``qb``. ``q`` runs in li along the lower gate pads to the gates of ``mpur`` and ``mpdr``, and ``qb`` runs along the upper pads from the gates of ``mpdl`` and ``mpul``. The wordline is metal1 along the lower pads, across the cell. The bitlines, the two ground rails, ``vddh`` and ``vnw`` run up the column in metal2, with a via on each row's stripe, and the ground rails meet in metal1 above row 15. Each row has a substrate tap above each pass gate, tied in metal1 to its ground stripe, and a well tap above ``mpur`` on the ``vnw`` rail. At the foot, ``mpchl`` and ``mpchr`` stand at the column's edges and ``mpeq`` in the middle, in one n-well with the cells' strip, and their pads share a metal1 ``pchb`` track under row 0. The bitlines come down to metal2 crossings over the precharge, and ``vddl`` crosses below them. The pins and the storage nodes ``q0`` to ``q15`` and ``qb0`` to ``qb15`` are labelled in the top cell, so the benches set and check the storage nodes of the extracted column by name.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - width, height
     - 5.70 um, 34.21 um (5.95 um with the implants)
   * - row pitch
     - 1.93 um
   * - area (``column16.area_um2``)
     - 203.55 um\ :sup:`2`
   * - extracted devices
     - 101 fingers, 99 devices once the precharge fingers are merged
   * - wiring of the whole column (``column16.wiring_fF``)
     - 80.17 fF
   * - wiring on ``bl``, ``blb``
     - 7.26 fF, 7.27 fF (on ``bl``, 4.45 fF to ``vss``, 1.04 fF to ``vddl`` and 0.38 fF to ``blb``)
   * - wiring on ``q0``, ``qb0``
     - 1.17 fF, 1.29 fF

The figures come from ``signoff run signoff/els_sa_sky130.toml --only drc,lvs,pex``, which passed DRC, LVS and extraction for both cells, and from ``signoff extract signoff/els_sa_sky130.toml column16`` (1.1 s of wall time, 1.7 s of CPU time). The column is extracted with wire capacitance only (``parasitics = "c"``). Each bitline is about 31 um of metal2, tens of ohms, and every bench corner simulates the column, so its resistance is left out for CPU time.

The cell's read current is checked in ``tests/test_read_current.py`` at tt. The column is run with 100 fF added on ``bl``, so that the wordline is fully up before the bitline moves. A 20 uA step before the read gives the total capacitance, and the slope of ``bl`` over 50 mV, times that capacitance, gives the current of row 0. The same row alone at an operating point, with ``bl`` held at the middle of the slope, gives the reference. ``.venv/bin/python -m pytest tests/test_read_current.py -s`` printed 76.0 uA from the slope against 75.9 uA alone on the schematic column (bitline 7.2 fF), and 76.1 against 75.9 uA on the extracted column (bitline 14.5 fF).

``tests/test_column.py`` checks the capacitance of ``bl`` at tt by hand. The deck ``tests/cases/column_bl_charge.spice`` charges ``bl`` of the extracted column with 10 uA, with every wordline off, ``pchb`` at VDDH, ``blb`` held at VDDL and every cell storing 0, and the test reads C from the time ``bl`` takes from 1.15 to 1.25 V. The hand sum adds the extracted wiring on ``bl`` and, for each device on ``bl``, its junction from its drain area there and its gate overlap from its width. Both come from the device table of ``pukra fit`` at tt, as cdd less cgd over one drain strip of 0.29 um and cgd per um: nfet_01v8 at 0.5/0.5 um, off with 1.2 V on its drain, and pfet_01v8 at 1/0.15 um with its well 0.6 V above its source and 0.05 V across it, the table's nearest point to the precharge devices' 0 V. ``.venv/bin/python -m pytest tests/test_column.py -k bitline -s`` printed the last two rows of the table, and the parts are the same hand sum taken device by device.

.. list-table::
   :header-rows: 1

   * - Part
     - fF
   * - 16 pass-gate drains, 0.42 um each
     - 4.73
   * - ``mpchl``, one shared drain strip of 2 um and two gate edges
     - 1.23
   * - ``mpeq``, its ``bl`` side
     - 1.08
   * - wiring
     - 7.26
   * - hand sum
     - 14.31
   * - measured, 10 uA charge
     - 14.46

The two agree within 1%, and the test holds them to 25%. The same charge on ``blb`` gave 14.46 fF. Outside CI, ``signoff sim signoff/els_sa_sky130.toml latency --corner ss_hot -j 1`` on the extracted cell and the extracted column gave 412 and 426 ps for the two measured reads (47 s of CPU time), against 422 ps for the worse read with the schematic column. The other corners and benches have not been run on the extracted column.

The latency bench
-----------------

The bench (``xschem/latency.sch``) loads the cell with ``column16`` and 20 fF on each output. Every enable comes from a bank driver built of kit devices (``bank_driver``, written by ``pukra netlist`` from ``design/sky130/bank.toml``), loaded with the gates of 63 more cells. The wordlines and the precharge have drivers of their own. Each driver is two inverters, the last scaled to its load and the first to about a third of the last, and the enables reach the cell with 10-90% edges of 40 to 70 ps at tt. The drivers and loads are written as 2 um units with ``m=``, which the kit's models multiply, and ``mult=``, which they use only to scale the mismatch. Until this release the units carried ``mult=`` alone, so every driver and load was a single unit, and the figures of earlier releases came from those lighter enables. Four reads follow each other on a 2 ns cycle, after an idle start and a preset:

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

Every row but row 1 stores 0, so the fifteen unselected cells leak against read 1 and read 3. The input of a read is the settled bitline split at ``sae``: the wordline pulse is set so that the split, once the bitlines and the sense nodes have shared their charge and the access gates have closed, is at the read's target. ``sae`` fires where the latch split has reached 95% of the bitline split, with the access gates closed 30 ps before. ``latency_ps`` runs from ``sae`` at VDDH/2 to the falling output at VDDH/2, and ``droop_pct`` is the largest dip of the other output as a share of VDDH. A read that drops the wrong output has no falling edge to measure, so the run fails.

The bench prints, for every read, ``input_mv`` (the bitline split at ``sae``) and ``latch_mv`` (the latch split at ``sae``), and the margin of each enable ordering in ps (``margin_preset_acc_ps``, ``margin_sense_acc_ps``, ``margin_overlap_acc_min_ps``, ``margin_overlap_acc_max_ps``, ``margin_output_preset_ps`` and the same for ``accb``). A read with a negative margin, or whose edges are not within a cycle of its start, prints ``failed`` in place of its figures. ``common_v`` is the common level of ``outl`` and ``outr`` at ``sae``. ``residue_mv`` is the latch split carried into read 1 when its access gates open. ``overshoot_pct`` is the largest excursion above ``vddh`` of any of ``outl``, ``outr``, ``outlb``, ``outrb``, ``head``, ``foot``, ``enl`` and ``enr`` over the whole run, as a share of VDDH, with each node's peak printed as ``overshoot_mv_NODE``.

Every read must also leave the data of the column intact. The preset lifts the bitlines well above VDDL during a read (to 1.51 V at ss_cold, against 1.08 V of VDDL), and that charge flows back through any cell whose pass gate is on. After each read, 0.1 ns before the next one starts, the bench compares every cell's stored difference ``v(xcol.qN) - v(xcol.qbN)`` with its value at the start of the run. A cell that has changed sign or has fallen within VDDH/2 of the other side counts as flipped, and so does a cell whose node is missing. ``flipped_cells`` is printed for each read, and a read with any flipped cell prints ``failed`` in place of its latency and droop. ``storage_margin_v`` is the least stored difference of any cell over the whole run, with its row in ``storage_margin_row``, and ``bitline_peak_v`` is the highest level of either bitline during each read. On the extracted cell with the schematic column at ss_cold (``signoff sim signoff/els_sa_sky130.toml latency --corner ss_cold``), no cell flipped, the least stored difference was 1.594 V (row 1, the cell that is read) and the bitlines peaked at 1.51 to 1.52 V.

The bench takes five transient runs a corner, all in one ngspice run:

The first run gives each read a different wordline pulse (40, 70, 110 and 170 ps) and holds the access gates open for 350 ps after it. These samples bracket every target at every corner, and they give the driver delays and the time from the end of a pulse to the latch split reaching 95% of the bitline split. In the second and third runs each read's pulse is interpolated between the nearest samples below and above its target, in the square root of the settled split, which grows about linearly with the width of a short pulse, and the access gates close at the tracking time of the first run. The fourth and fifth runs take their pulses from a secant through each read's own last two samples, which share the access timing, unless the secant reaches further than their spacing, and the fifth prints the figures. Near the wordline driver's dead time the split grows faster than the square of the pulse width. With four runs the 12 mV read at tt landed at 32 mV once the bank drivers had their full width (``signoff run``, extracted cell), and the fifth run brought it to 11.5 mV.

Each driver's delay from input to pin is measured in every run, and each input edge is placed so that its pin crosses VDDH/2 at the planned time. A short wordline pulse at the fast corners does not reach the full rail. That is the price of a 12 mV input from a column whose cell develops about 4 mV/ps, and it is why the search works on the pulse width at the driver input rather than at the pin.

Results
-------

``signoff run signoff/els_sa_sky130.toml`` on SKY130 extracts ``els_sa`` from its layout with wire resistance and capacitance (``parasitics = "rc"``) and ``column16`` with wire capacitance (``parasitics = "c"``), and every bench runs on the two extracted cells. The figures below are from that run on the sizes of ``pukra size`` (2 x 1.07/0.3 um latch pair, 0.84 um foot, 1.09 um access PMOS, 2.34 um presets, ``oeb`` 100 ps after ``sae``), made in a scratch copy of this release with ``make all`` and then ``signoff run``.

Every read was right at every corner, no read flipped a stored cell, and the input splits of reads 0 and 1 lay between 100.00 and 100.04 mV once the search had settled.

.. list-table::
   :header-rows: 1

   * - Corner
     - latency_ps (read 0, read 1)
     - droop_pct (reads 0 to 3)
     - residue_mv
     - overshoot_pct
     - least margin, ps
     - common_v (read 0, read 1)
     - bitline_peak_v
     - storage_margin_v
   * - tt
     - 301, 289
     - 0.17, 0.15, 0.16, 0.16
     - 0.42
     - 18.7
     - 10.0
     - 1.584, 1.581
     - 1.63 to 1.64
     - 1.745
   * - ss_hot
     - 426, 412
     - 0.16, 0.19, 0.21, 0.21
     - 0.12
     - 16.0
     - 10.0
     - 1.418, 1.416
     - 1.46 to 1.47
     - 1.565
   * - ss_cold
     - 430, 426
     - 0.18, 0.32, 0.34, 0.34
     - 2.36
     - 19.3
     - 10.0
     - 1.367, 1.366
     - 1.41 to 1.42
     - 1.568
   * - ff_hot
     - 248, 239
     - 0.14, 0.11, 0.12, 0.12
     - 0.26
     - 17.9
     - 10.0
     - 1.817, 1.816
     - 1.86 to 1.87
     - 1.922

Against the same cell on the schematic column (the run of the previous release), the drawn column adds 3 to 10 ps of latency, most at ss_cold. Its bitlines carry 14.5 fF each against 7.2 fF on the schematic, so the preset lifts them less (1.41 V at ss_cold against 1.51 V) and the common level of the latch nodes at ``sae`` is about 0.1 V lower at every corner. The least stored difference is always that of row 1, the cell that reads 1, and stays above 1.56 V.

The least margin is the overlap window of the access gates and the preset, which the bench sets to 30 ps at the pins, 10 ps from each end of the 20 to 40 ps window. The hand sizes read in 304, 384, 393 and 262 ps at tt, ss_hot, ss_cold and ff_hot. The model's sizes are 6 to 38 ps slower, because the smaller latch pair and the 0.84 um foot regenerate more slowly, and every corner still meets 500 ps.

The ``oeb`` delay is 100 ps, the model's shortest delay with its 40 ps margin (see Sizes). On an earlier layout of the hand sizes, whose latch nodes differed by 0.08 fF, a 100 ps delay left 26% droop at ff_hot, where both dynamic inverters switched during the common-mode dip. On the present layout the largest droop is 0.34%, on the reads at ss_cold that follow an opposite read.

The residue is the latch split when the access gates open for read 1, after the preset. It is under 2.4 mV at every corner, against the 10 mV of R11. With the 1.59 um preset that the model first chose it was 67 mV at ss_cold (see ``doc/sizing.rst``).

The schematic netlists of both cells (``signoff sim signoff/els_sa_sky130.toml latency --schematic --corner C`` for each corner) read every read right at all four corners. Extraction adds 36 to 98 ps to the latency, most at the slow corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - latency_ps (read 0, read 1)
     - droop_pct, largest
     - residue_mv
     - overshoot_pct
   * - tt
     - 247, 234
     - 0.03
     - 0.02
     - 21.1
   * - ss_hot
     - 326, 312
     - 0.04
     - 0.01
     - 21.2
   * - ss_cold
     - 322, 305
     - 0.07
     - 0.33
     - 26.5
   * - ff_hot
     - 211, 204
     - 0.04
     - 0.004
     - 19.7

The whole run took 26.9 CPU minutes (see Energy and kickback). ``pukra compare sky130`` after it printed latency within the 25% band at every corner, the model low by 16.0 to 23.5%, and offset sigma outside it:

.. list-table::
   :header-rows: 1

   * - Figure, corner
     - Predicted
     - Measured
     - Error
   * - offset_sigma, tt
     - 11.47 mV
     - 16.05 mV
     - -28.5%
   * - latency, tt
     - 241 ps
     - 301 ps
     - -20.0%
   * - latency, ss_hot
     - 333 ps
     - 426 ps
     - -21.7%
   * - latency, ss_cold
     - 329 ps
     - 430 ps
     - -23.5%
   * - latency, ff_hot
     - 208 ps
     - 248 ps
     - -16.0%
   * - static_current, ff_hot
     - 1.31 nA
     - 1.26 nA
     - +3.8%
   * - wake, ss_hot
     - 1.58 ns
     - 1.72 ns
     - -8.0%

On the schematic cell the model's latency was within 5% of the bench, so most of the latency gap is the extracted wiring's resistance and the layout's junctions, which the model does not carry. The droop is printed only: the model gives 0.002 to 0.04%, against 0.14 to 0.34% measured, so it does not see what dips the other output in the bench. Energy is compared under Energy and kickback.

Overshoot. The largest excursion is on ``enl`` and ``enr``, the nodes between ``mden`` and ``mdp``. When ``oeb`` rises on the side whose latch node stays high, ``mdp`` is off and the node floats at VDDH while ``mden``'s gate overlap and channel charge kick it up. ``tests/test_overshoot_hand.py`` compares the simulated kick on a schematic deck of the cell at tt with a hand calculation from its operating-point capacitances: 504 mV simulated against 695 mV by hand. The overshoot row is a stretch row, and this excursion is a property of the dynamic output stage (R18), so the row is listed as missed. On the extracted cell the latch nodes rise 6 to 8% above the rail and the head node 11 to 15%.

The offset bench
----------------

The offset bench (``xschem/offset.sch``) has the cell, ``column16`` with every wordline held off, the bank driver and the output loads of the latency bench. The column precharge stays off, and two bench switches hold ``sll`` at VDDL minus half of a released split and ``slr`` at VDDL plus half of it. They let go where ``acc`` crosses VDDH/2 as the access gates open for the develop phase. The enables follow the order of the first read of the latency bench: idle, preset, the access gates open with ``preb`` rising 30 ps later, the access gates closed 140 ps after they opened, and ``sae`` 30 ps after that, 170 ps after they opened. On the drawn column that is before the latch split has followed the bitline split. The latency bench's reads wait for the latch split and fire ``sae`` later, so the offset rows are measured on an earlier sense than a read makes. The latch nodes come down from VDDH into the released bitlines, so the latch senses from the common level of a real read, and only part of the released split survives the sharing (R24).

Each ngspice run is one mismatch sample. A first transient run with no split gives the driver delays, and ``alterparam`` with one ``reset`` places every input edge so that its pin crosses VDDH/2 at the planned time. The released split is then bisected over plus and minus 150 mV, with ``alter`` of the two bitline sources between transient runs, so the models are not reloaded and the sample keeps its mismatch. Each step goes by the sign of the latch split 0.4 ns after ``sae``. Near the trip point the latch is still regenerating at that time, so only the steps far from it are expected to reach a rail. Eleven halvings leave a bracket 0.15 mV of released split wide, about 0.05 mV of settled split. A twelfth step reads the end of the range when no step has read it, so a trip point outside the range gives no figure. This cell keeps about 0.34 of the released split (the review's sketch kept 0.36), so the range covers about plus and minus 51 mV of settled split, beyond the 45 mV of the 3-sigma row.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``offset_mv``
     - settled bitline split v(slr) - v(sll) at ``sae`` at the trip point, the mean of the two steps that bracket it. A negative offset means that the cell favours a falling ``outl``. It prints ``failed`` when the search does not bracket the trip point, or when no step brought the latch split beyond VDDH/2.
   * - ``common_v``
     - common level of ``outl`` and ``outr`` at ``sae``, in the last step
   * - ``sharing_ratio``
     - least-squares slope of the settled against the released split over the steps

``tests/test_offset_bench.py`` runs the bench on a stand-in latch with a trip point set in the test, and on the schematic cell at tt without mismatch. The stand-in's trip point is found within 0.1 mV at plus and minus 7.3 mV and 1 mV inside either end of the range, and a trip point 1 mV outside either end, an inverted latch, a latch that never reaches a rail and a missing sense node give no figure. On the schematic cell of the present sizes, 10 mV in series with the gate of ``mnl`` moved the offset from -0.03 to -10.09 mV. That is a weight of 1.006, within 20% of the sketch's 0.85 and of the 1.0 that we expect by hand, and 12.7% under the 1.134 that ``pukra size`` wrote, a listed miss of the 10% that R2 asks (``doc/sizing.rst``). With the bitlines held by the bench sources at the printed common level, the shifted cell trips within 20% of the released bench's figure, as the test asks.

The rows take 40 samples at tt. ``signoff run signoff/els_sa_sky130.toml`` on SKY130 runs them on ``els_sa`` extracted with wire resistance and capacitance and ``column16`` extracted with wire capacitance. The previous release ran them on the schematic ``column16``. The 300 samples come from ``signoff sim signoff/els_sa_sky130.toml offset --corner tt --samples 300 -j 4``, outside CI, on the schematic column (57 CPU minutes, 3374 s user and 49 s system, 17 min 22 s wall). That run had the present latch pair with the model's first presets (1.59 um), whose weight on the offset is under 0.01.

.. list-table::
   :header-rows: 1

   * - Run
     - Samples
     - Sigma, mV
     - Mean, mV
     - Mean minus and plus 3 sigma, mV
   * - ``signoff run``, drawn column
     - 40
     - 16.05
     - -0.47
     - -48.6, +47.7
   * - ``signoff run``, schematic column
     - 40
     - 13.80
     - -0.10
     - -41.5, +41.3
   * - ``signoff sim``, 300 samples
     - 300
     - 12.56
     - -0.53
     - -38.2, +37.2

Both rows fail on the drawn column: 16.05 mV against 15 mV, and -48.6 mV against -45 mV. On the schematic column the same 40 samples held (13.80 mV and 41.5 mV), with a thinner margin than the hand sizes had (8.02 mV and 26.2 mV), because ``pukra size`` spent it on a smaller pair for the energy row (R32). Sample by sample the two runs correlate at 0.998, and the least-squares slope of the drawn column's offsets against the schematic column's is 1.16 (0.91 to 1.39 on the 34 samples above 5 mV), so the change is systematic and not a new draw. The drawn column doubles the bitline capacitance (14.5 fF against 7.2 fF), so the bitlines keep more of the released split when the latch nodes come down into them: ``sharing_ratio`` lay between 0.580 and 0.589 over the 40 samples, against 0.396 to 0.401 on the schematic column. The latch nodes also settle lower, with ``common_v`` at 1.574 to 1.577 V against 1.657 to 1.660 V, and the latch pair then resolves with less overdrive, which scales the offset of the same devices up when it is referred to the settled split. ``pukra size`` does not see this: with the column's bitline wiring added to its model (``column_bl`` and ``column_blb`` of 7.26 and 7.27 fF, a scratch run) it chose 2 x 1.12/0.3 um for the pair and predicted 11.36 mV, so the model's offset is 29% low against the drawn column. The bench's early sense is a second cause: the drawn column's bitlines slow the latch's tracking, so the fixed 140 ps window costs more than it did on the schematic column. Both rows stay pending with these figures, and so does the ``half_mnl`` fault, which signoff cannot judge while its row fails without it. The 300 samples on the schematic column missed the 12 mV of R4 by 5%. Without mismatch the offset is -0.32 mV (see Layout). The latency bench's latch nodes sit at 1.584 V at ``sae`` of read 0 at tt on the drawn column, 7 to 10 mV above the offset bench's common level, and R24 asks for the two to agree within 50 mV.

With ``mnl`` at half width (``tests/faults/half_mnl.patch``) the faults check of the same run found ``offset_3sigma/schematic`` failing: the samples that found a trip point lay between +19.8 and +60.0 mV, and the others found none within the range.

The static bench
----------------

The static bench (``xschem/static.sch``) has the cell, ``column16``, the drivers, the supplies and the output loads of the latency bench. The cell's ``vddh``, ``vnw``, ``sll`` and ``slr`` pins each reach their supply or bitline through a 0 V source of their own, so the cell's currents are counted apart from those of the column and the drivers. The bench starts in idle and reads row 0 (stored 0) once, as read 0 of the latency bench does but with a fixed 200 ps wordline pulse, which reads right at every corner. The preset follows the sense. One cycle (2 ns) after the access gates opened for the develop phase, with the preset complete, they open again and ``preb`` rises 30 ps later. The column precharge is back on 0.1 ns after ``sae``, as in the latency bench. A 10 ms idle tail follows.

``static_na`` is the sum of the magnitudes of the four pin currents at the end of the tail, and the parts are printed as ``static_vddh_na``, ``static_vnw_na``, ``static_sll_na`` and ``static_slr_na``. A part that cannot be measured (a sense source missing, for example) prints ``failed`` and voids the sum, and so does a read that does not drop ``q`` alone. ``input_mv`` is the bitline split at ``sae``. Current that enters through ``vnw`` and leaves through a bitline pin is counted twice, which errs on the safe side.

The bench takes two transient runs a corner. The first gives each driver's delay, and the second places every input edge so that its pin crosses VDDH/2 at the planned time. The second edge of a line starts its driver from another state, and at ff_hot it landed within 3 ps of its time. The longest step of the second run is a 200th of the tail, so the simulator takes long steps once nothing switches. With such steps the trapezoidal rule left the currents of the sense sources ringing by about 20 uA from step to step (ff_hot, schematic netlists), so the bench integrates with Gear.

We chose the tail from the way the figure settles. Plain ngspice runs of the bench deck, with the extracted ``els_sa`` that signoff wrote, the schematic ``column16`` and the kit's combined model library, printed the figure at decades of time after the access gates reopen. The table gives its distance from the figure at 10 ms.

.. list-table::
   :header-rows: 1

   * - Time in idle
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - 10 us
     - -1.9%
     - -5.5%
     - +18%
     - +0.5%
   * - 100 us
     - -5.1%
     - +0.06%
     - -10.7%
     - -0.01%
   * - 1 ms
     - 0.00%
     - 0.00%
     - 0.00%
     - 0.00%

The figure does not settle from one side. At tt and ss_cold it is still 5 to 11% off after 100 us, because the floating head, foot, ``enl`` and ``enr`` nodes settle on leakage currents of picoamperes there (at tt they still move by tens of millivolts between 10 us and 1 ms). From 1 ms on it stays within 0.01% at every corner, so the 10 ms tail leaves a factor of 10. The tail costs little, since its steps grow with it. On the schematic netlists at ff_hot the bench agrees with an operating point of the idle state to four digits (1.4820 nA, ``tests/test_static_bench.py``), so the tail reaches the idle state's DC solution.

The figures below come from ``signoff run signoff/els_sa_sky130.toml`` on SKY130, with ``els_sa`` extracted with wire resistance and capacitance (``parasitics = "rc"``) and the schematic ``column16``. The row holds at every corner on this item, ``static_current/schematic``, and stays pending until the column has a layout.

.. list-table::
   :header-rows: 1

   * - Corner
     - static_na
     - vddh, nA
     - vnw, nA
     - sll, nA
     - slr, nA
     - input_mv
   * - tt
     - 0.035
     - 0.0082
     - 0.025
     - 0.0010
     - 0.0010
     - 569
   * - ss_hot
     - 0.297
     - 0.078
     - 0.204
     - 0.0075
     - 0.0075
     - 247
   * - ss_cold
     - 0.028
     - 0.0065
     - 0.019
     - 0.0012
     - 0.0012
     - 432
   * - ff_hot
     - 1.26
     - 1.02
     - 0.211
     - 0.016
     - 0.016
     - 609

With the hand sizes the figure at ff_hot was 1.67 nA. The smaller presets and latch pair lower the ``sll`` and ``slr`` parts from 0.215 to 0.016 nA each. ``pukra size`` predicted 1.31 nA at ff_hot, 3.8% high, with the output pull-downs ``msnl`` and ``msnr`` leading at 0.44 nA each and the presets next at 0.17 nA each. The model does not carry ``vnw`` (0.21 nA here).

The head switch shorted in the layout (``tests/faults/head_short.patch``, a metal1 strap from the drains of ``mhead`` to its source) is caught. The faults check of the same run rebuilt the patched copy, extracted it in the same way and simulated the row with the schematic ``column16``. With ``head`` on ``vddh`` the latch PMOS see VDDH minus VDDL between source and gate in idle and drive current into the bitlines. With the patch applied in a scratch copy of the present layout, ``make netlist layout`` builds, and ``signoff run signoff/els_sa_sky130.toml --only drc,lvs`` passes DRC and fails LVS, which finds ``head`` merged into ``vddh``.

.. list-table::
   :header-rows: 1

   * - Corner
     - static_na with head_short
   * - tt
     - 1025
   * - ss_hot
     - 2980
   * - ss_cold
     - 4.35
   * - ff_hot
     - 30527

Each corner of the bench takes 8 to 9 CPU seconds (``signoff sim signoff/els_sa_sky130.toml static --corner C`` under ``/usr/bin/time -v``, on the layout before the latch rows were rebalanced).

Wake-up
-------

A bank in power-down has its ``vddh`` cut off from the always-on VDDH by a PMOS header. When the header is released, the rail comes up and the first reads follow on the 2 ns cycle. The wake row holds the time from the release to the first valid read to 5 ns.

The header (``rail_header``) is 256 um of 0.15 um PMOS in 2 um units, written by ``pukra netlist`` from the ``[header]`` table of ``design/sky130/bank.toml``. The gated rail carries the header's drain, the cell and the other 63 cells of the bank with their 20 fF output loads. These two figures are the ones that the datasheet must carry with the wake time. We sized the header for the rail's dip in back-to-back reads. In plain ngspice runs of the bench deck with the schematic cells, the rail dipped by 15 to 22% of VDDH with 64 um, and the first read at ss_cold went wrong. With 128 um it dipped 10 to 14.5%, and with 256 um 6.5 to 9.5%.

The bench (``xschem/wake.sch``) has the cell, ``column16``, the bank driver and the wordline and precharge buffers of the latency bench, all on the always-on VDDH. The other 63 cells are a current-controlled current source that draws 63 times the cell's own ``vddh`` current from the gated rail, so they read the same data at the same time as the cell, and the charge of their outputs is counted because ``q`` and ``qb`` charge from ``vddh``. Before the release a bench switch (1 ohm) holds the rail at ground, the header's gate sits at VDDH and the enables sit in their power-down state. At the release (0.2 ns) the switch opens and the header's gate falls in 100 ps.

At time zero the cell starts where its first read would go wrong. Its latch nodes are split the wrong way, ``outlb`` and ``outrb`` are at VDDH with both outputs at ground, and ``enl``, ``enr`` and ``head`` are at VDDH. A node that a device still drives while the rail is down moves before the release. With the latch node high, ``mdnl`` or ``mdnr`` clears its dynamic output, and that is the job of the output precharge devices that the wake faults remove.

Each cycle starts with the preset at the release and then every 2 ns. The access gates open 0.9 ns later and stay open for 250 ps, and the wordline pulse of 130 ps starts 30 ps after them. ``sae`` follows 30 ps after the access gates close, and ``oeb`` falls 130 ps after ``sae``. The wordline pulse is the widest that the latency bench needs for its 100 mV input (127 ps at ss_hot), so every read starts from at least about 100 mV. The input edges are placed by the plan alone, and the drivers add 70 to 120 ps to each of them. Six reads alternate between row 0 (stored 0, drops ``q``) and row 1 (stored 1, drops ``qb``). The bench runs this once with row 0 first and once with the data swapped, so that each output is the first to fall once.

A read is right when the output that it must drop is above VDDH/2 of the always-on rail at ``sae``, falls below VDDH/2 before ``oeb`` rises, and the other output stays above VDDH/2 over the same span. ``wake_ns`` runs from the release to the falling output of the first read that starts four right reads in a row, two of each value, and the worse of the two runs is printed. If no read starts such a window, the run prints the window's length (12.3 ns). The bench also prints, for each run:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``wake_first_q_ns``, ``wake_first_qb_ns``
     - ``wake_ns`` of the run whose first read drops ``q`` or ``qb``
   * - ``wake_vddh_v``
     - the gated rail at the release; above 0.1 V the run prints ``failed``
   * - ``wake_outlb_v``, ``wake_outrb_v``
     - the dynamic outputs when the first ``sae`` rises
   * - ``rail_half_ns``
     - time from the release until the rail reaches VDDH/2
   * - ``rail_drop_pct``
     - the rail's lowest level over the last two reads, below VDDH, as a share of VDDH

A read that lacks its ``sae`` or ``oeb`` edge, or a missing node, prints ``failed``. The reads are judged on levels alone, so a wrong read leaves no failed measure in the log, and only the read that starts the window is timed at its edge.

``tests/test_wake_bench.py`` runs the measurements on drawn waveforms. A wrong read moves ``wake_ns`` to the next right read in both orders, a run without four right reads prints the window's length, the slower order sets the figure in either sequence of the runs, and a rail of 0.099 V at the release passes while 0.101 V fails. It also checks the rail's rise at tt against a hand calculation, with the header switched in 1 ps so that the rise is set by the header's current and the rail's charge. By hand, the rail takes up 620 fC on its way to VDDH/2: the junctions and overlaps of the seven PMOS sources of each cell on ``vddh`` (5.5 fC a cell, 64 times), the header's drain (98 fC) and the drain's 40% share of the header's channel (169 fC). The header's current averaged over the rise (42.6 mA) gives 14.6 ps, against 14.7 ps simulated with the schematic cells.

The figures below come from ``signoff run signoff/els_sa_sky130.toml`` on SKY130, with ``els_sa`` extracted with wire resistance and capacitance and the schematic ``column16``. Every read of both runs was right at every corner, so the first read after the release starts the window and ``wake_ns`` is the time to its output edge: 0.9 ns of preset, the access and ``sae`` timing, the drivers' delays and the latency of the read. The row holds at every corner on ``wake/schematic`` and stays pending until the column has a layout. The two runs of a corner differ by under 1 ps.

.. list-table::
   :header-rows: 1

   * - Corner
     - wake_ns
     - rail_half_ns
     - rail_drop_pct
     - wake_vddh_v, mV
     - wake_outlb_v, wake_outrb_v, mV
   * - tt
     - 1.545
     - 0.100
     - 7.2
     - -0.07
     - -2.3, -2.3
   * - ss_hot
     - 1.698
     - 0.105
     - 7.0
     - -0.08
     - +0.1, +0.1
   * - ss_cold
     - 1.696
     - 0.121
     - 6.0
     - -0.12
     - -1.0, -1.0
   * - ff_hot
     - 1.494
     - 0.084
     - 8.1
     - +0.23
     - -2.9, -3.0

The rail reaches VDDH/2 about 100 ps after the release, within the header's own 100 ps gate edge, so the wake time is set by the read cycle and not by the rail. The first ``sae`` finds both dynamic outputs within 5 mV of ground (R31).

The faults ``no_mdnl`` and ``no_mdnr`` (``tests/faults/``) each leave one output precharge pull-down out of the topology, the sizes and the layout. The faults check of the same run rebuilt, extracted and simulated each patched copy, and both fail ``wake/schematic`` at all four corners with the window's length, 12.3 ns. Without ``mdnl`` nothing pulls ``outlb`` down once it is high, so ``q`` stays low and all twelve reads of the two runs are wrong. The floating dynamic output sat above the rail at the first ``sae``, as the table shows for ``no_mdnl`` (``no_mdnr`` gave the mirror figures on ``outrb``).

.. list-table::
   :header-rows: 1

   * - Corner
     - wake_ns with no_mdnl
     - wake_outlb_v, first run and second run, V
   * - tt
     - 12.3
     - 1.83, 2.28
   * - ss_hot
     - 12.3
     - 1.67, 2.02
   * - ss_cold
     - 12.3
     - 1.64, 2.01
   * - ff_hot
     - 12.3
     - 2.06, 2.41

Power-down
----------

In power-down the bank's ``vddh`` is cut off from the always-on VDDH by a PMOS header (``rail_header``, 256 um, from ``design/sky130/bank.toml``) with its gate at VDDH. The gated rail floats to the level where the header's leakage meets that of the 64 cells on it. The always-on bank driver holds the enables at rest (``acc`` low, ``accb`` high, ``preb`` high, ``oeb`` high, ``sae`` low, ``saeb`` high), the column's precharge keeps the bitlines at VDDL, the wordlines are off and ``vnw`` stays on VDDH. Current from the rails that stay on can then reach the cell only through ``vnw``, ``sll`` and ``slr`` (R7).

The bench (``xschem/powerdown.sch``) has the cell, ``column16``, the drivers and the output loads of the static bench. One always-on VDDH source feeds ``vnw``, the bank driver, the wordline and precharge buffers and the header's source, and the column's cells keep a VDDH source of their own. The other 63 cells of the bank are a current-controlled current source that draws ``others`` (63) times the cell's own ``vddh`` current from the gated rail. The cell's ``vnw``, ``sll`` and ``slr`` pins reach their supply or bitline through 0 V sources, as in the static bench.

``pdown_na`` is the sum of the magnitudes of the three pin currents at the end of the hold, and the parts are printed as ``pdown_vnw_na``, ``pdown_sll_na`` and ``pdown_slr_na``. ``pdown_vddh_v`` is the level of the gated rail. A part or level that cannot be measured prints ``failed``, and a failed part voids the sum. The stretch row ``powerdown_current`` holds ``pdown_na`` to 20 nA at every corner.

The state lasts indefinitely, so a DC operating point would be the natural analysis, but it can leave the latch where the cell never stays. With ``head`` and ``foot`` floating the latch still has some voltage across it (0.36 V at tt and 0.68 V at ss_cold in an operating point of the bench with the schematic cell), enough to regenerate, and at tt, ss_hot and ss_cold the operating point held ``outl`` and ``outr`` at one level, on the metastable point. A transient from a small split settles there with the nodes 0.5 to 0.65 V apart. At ff_hot it settles with the nodes at one level, where the operating point also finds them. The bench therefore starts the latch nodes at VDDL plus and minus 50 mV, as idle would leave them with a little mismatch, and holds the state for 1 s. The hold is integrated with Gear, because its steps grow long. The table compares the two on the extracted cell. The transient is the deck that ``signoff sim`` wrote, and the operating point the same deck in plain ngspice with ``op`` in place of the hold and without the latch's ``.ic``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Operating point: outl, outr, V
     - Transient: outl, outr, V
     - Operating point, nA
     - Transient, nA
   * - tt
     - 1.099, 1.099
     - 1.365, 0.749
     - 0.0289
     - 0.0288
   * - ss_hot
     - 0.068, 0.068
     - 0.534, 0.028
     - 0.426
     - 0.403
   * - ss_cold
     - 0.994, 0.994
     - 1.296, 0.648
     - 0.0257
     - 0.0262
   * - ff_hot
     - 0.198, 0.198
     - 0.198, 0.198
     - 0.299
     - 0.299

The operating point is off by up to 6%, high at ss_hot and low at ss_cold. At ss_hot it also put the gated rail at 1.23 V against 1.50 V. We chose the hold from the way the figure settles. The same decks run for 10 s printed it at decades of time, and the table gives its distance from the figure at 10 s.

.. list-table::
   :header-rows: 1

   * - Time in power-down
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - 10 us
     - -2.6%
     - -25%
     - -4.9%
     - +45%
   * - 1 ms
     - -0.71%
     - +3.0%
     - +0.82%
     - -0.65%
   * - 10 ms
     - +0.13%
     - +0.01%
     - 0.00%
     - 0.00%
   * - 100 ms
     - -0.01%
     - 0.00%
     - 0.00%
     - 0.00%

The latch nodes at tt still move by up to 14 mV between 10 and 100 ms, and from 100 ms on the figure stays within 0.01% at every corner, so the 1 s hold leaves a factor of 10. With the split the other way round, in the same decks, the figure moved by less than 0.01% at every corner.

The figures below come from ``signoff run signoff/els_sa_sky130.toml`` on SKY130 with the sizes of ``pukra size``, ``els_sa`` extracted with wire resistance and capacitance and the schematic ``column16``. The row holds at every corner by a factor of more than 80. On the hand sizes each corner took 2.8 to 3.0 s of user CPU time under ``/usr/bin/time``, the extraction included, and the deck alone 0.8 s in plain ngspice. The comparison with an operating point, the settling table and the table of enables left active above were measured on the hand sizes of the previous release and were not repeated on these.

.. list-table::
   :header-rows: 1

   * - Corner
     - pdown_na
     - vnw, nA
     - sll, nA
     - slr, nA
     - Gated rail, V
   * - tt
     - 0.0284
     - 0.0284
     - 0.0000009
     - 0.0000021
     - 1.684
   * - ss_hot
     - 0.233
     - 0.214
     - 0.0093
     - 0.0093
     - 1.618
   * - ss_cold
     - 0.0262
     - 0.0262
     - 0.0000004
     - 0.0000015
     - 1.296
   * - ff_hot
     - 0.237
     - 0.218
     - 0.0093
     - 0.0093
     - 1.977

The gated rail settles 2 to 324 mV below VDDH, where the header's leakage at zero gate drive meets what the 64 cells draw.

At tt and ss_cold the figure is mostly ngspice's ``gmin`` (1e-12 S across every junction), not the devices' leakage. Plain ngspice runs of the bench with the schematic cells and ``.option gmin=1e-15`` gave 0.00034 nA at tt and 0.000024 nA at ss_cold, against 0.0163 and 0.0150 nA with the default, and 0.220 and 0.355 nA at ff_hot and ss_hot, against 0.245 and 0.378 nA. The bench keeps the default, as the static bench does, which errs high by far less than the margin of the row.

An enable left in its active state shows in the figure at ff_hot. The table gives ``pdown_na`` with each enable in turn driven to its active level, from plain ngspice runs of the bench deck with the schematic cells and the kit's combined model library.

.. list-table::
   :header-rows: 1

   * - Active enable
     - tt, nA
     - Gated rail at tt, V
     - ff_hot, nA
     - Gated rail at ff_hot, V
   * - none
     - 0.0163
     - 1.755
     - 0.245
     - 1.976
   * - ``acc`` high
     - 0.0173
     - 1.755
     - 0.598
     - 1.978
   * - ``accb`` low
     - 0.0173
     - 1.755
     - 0.598
     - 1.978
   * - ``preb`` low
     - 0.0134
     - 1.541
     - 14.6
     - 1.896
   * - ``oeb`` low
     - 0.0246
     - 0.879
     - 0.403
     - 1.499
   * - ``sae`` high
     - 0.0245
     - 1.350
     - 0.340
     - 1.937
   * - ``saeb`` low
     - 0.0144
     - 1.604
     - 11.7
     - 1.927

One enable alone opens no conducting path from the bitlines or ``vnw`` to ground. The largest case is ``preb`` at ff_hot, where the preset puts the latch nodes on the gated rail and the access gates leak from there into the bitlines, 59 times the figure at rest but still under the row's 20 nA. At tt the figure grows by at most 51% (``oeb``), and ``preb`` and ``saeb`` even lower it, because the gated rail sags to 1.54 and 1.60 V. ``tests/test_powerdown_bench.py`` keeps ``oeb`` at tt and ``preb`` at ff_hot. Two enables do open a path. With ``acc`` and ``sae`` both active the access gate, the latch NMOS and the foot switch conduct from a bitline to ground, and the bench printed 118736 nA at tt and 164059 nA at ff_hot.

The same test checks the bench at ff_hot against an operating point of the cell alone, with its pins held at the levels that the bench settles to and its inner nodes started from the bench's levels. The two agree to four digits (0.24502 and 0.24503 nA). In the bench the schematic cell settles with its latch nodes apart at ff_hot (0.10 and 0.41 V), and an operating point of the whole bench with no start for the latch gives 0.246 nA there.

Energy and kickback
-------------------

The energy bench (``xschem/energy.sch``) draws the latency bench again: the cell, ``column16``, the bank driver, the wordline and precharge buffers, 20 fF on ``q`` and ``qb``, the same stored data and the same enable timing. Two things change. The cell's ``vddh`` and ``vnw`` pins each have a supply source that feeds nothing else (``vdut_vddh`` and ``vdut_vnw``), while the column and the drivers keep their own. And a 0 V source sits in series with each of the six enable pins, between the bank driver and the pin, and with ``sll`` and ``slr``, between the column's bitline and the pin (``vsense_sae`` to ``vsense_oeb``, ``vsense_sll`` and ``vsense_slr``).

The bench measures read 1 of the latency sequence, which reads row 1 after a read of the opposite data in row 0. It takes two transient runs a corner, and each stops as soon as it can. The sampling run gives read 0 a 65 ps wordline pulse and read 1 a 115 ps pulse, holds the access gates open for 350 ps after each, and measures the driver delays and the tracking lag as the latency bench's first run does. It stops once read 1 has sensed. The measured run gives both reads the pulse interpolated for a 100 mV split at ``sae`` and places every edge with the measured delays. It runs to 0.1 ns past the point where read 2's access gates open.

The window is one whole cycle, from 0.1 ns before read 1's access gates open to 0.1 ns before read 2's (``acc`` at VDDH/2). It holds read 1's develop phase, its sense and output, and the preset that follows. Over the window the bench integrates these charges:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``energy_fj``
     - the sum of the four parts below
   * - ``vddh_fj``, ``vnw_fj``
     - VDDH times the net charge drawn from ``vdut_vddh`` and from ``vdut_vnw``
   * - ``enable_fj``
     - VDDH times the sum over the six enable pins of the positive part of the current into the pin. A pin that swings up twice in the window counts both swings.
   * - ``vddl_fj``
     - VDDL times the net charge drawn into the cell through ``sll``, and the same for ``slr``, each where it is positive. Charge returned to the bitlines counts as zero (R14).
   * - ``q_sae_fc`` to ``q_oeb_fc``
     - each enable pin's positive charge, in fC
   * - ``q_sll_fc``, ``q_slr_fc``
     - the net charge drawn through each bitline pin, in fC, with its sign
   * - ``input_mv``
     - the bitline split at read 1's ``sae``

A charge that cannot be measured (a sense source or node missing, for example) prints ``failed`` and voids its part and ``energy_fj``. So does a window that cannot be found, and a read 1 that does not drop ``qb`` alone.

The kickback bench (``xschem/kickback.sch``) has the same circuit and makes the same sampling run. It then runs the measured read twice, once with ``sae`` firing and once with read 1's ``sae`` held low and ``saeb`` held high at the bank driver's inputs (``alterparam fire = 0``), with everything else the same, the wordline pulses included. The two runs take time steps of their own, so ``linearize`` puts both onto the 2 ps grid of the transient step before they are compared. ``kickback_mv`` is the largest absolute difference between the two runs' ``sll`` and ``slr`` waveforms from read 1's sense time to 0.1 ns before read 2's access gates open, and ``kickback_sll_mv`` and ``kickback_slr_mv`` give each bitline's figure (R12). The sense time is the time at which the bench places ``sae`` to cross VDDH/2 (``timing_sense``), because the run with ``sae`` held low has no edge to measure. In the runs with ``sae`` firing, the edge crossed VDDH/2 within 0.01 ps of that time at all four corners.

The figures below are from the full ``signoff run signoff/els_sa_sky130.toml`` of this release on SKY130, with ``els_sa`` extracted with wire resistance and capacitance and ``column16`` extracted with wire capacitance (the run of the Results section). Energy misses 250 fJ at every corner, by 1.5 fJ at ss_cold and by 176 fJ at ff_hot.

.. list-table::
   :header-rows: 1

   * - Corner
     - energy_fj
     - vddh_fj
     - vnw_fj
     - enable_fj
     - vddl_fj
     - input_mv
   * - tt
     - 326.6
     - 193.1
     - 0.006
     - 133.5
     - 0
     - 156.4
   * - ss_hot
     - 265.4
     - 157.6
     - -0.005
     - 107.8
     - 0
     - 93.3
   * - ss_cold
     - 251.5
     - 146.7
     - 0.010
     - 104.8
     - 0
     - 127.8
   * - ff_hot
     - 425.6
     - 256.4
     - -0.013
     - 169.3
     - 0
     - 108.2

.. list-table::
   :header-rows: 1

   * - Corner
     - sae, fC
     - saeb, fC
     - acc, fC
     - accb, fC
     - preb, fC
     - oeb, fC
     - sll, fC
     - slr, fC
   * - tt
     - 4.07
     - 8.23
     - 9.78
     - 13.40
     - 19.19
     - 19.50
     - -4.61
     - -7.07
   * - ss_hot
     - 3.50
     - 7.41
     - 8.76
     - 12.08
     - 17.43
     - 17.38
     - -4.25
     - -5.77
   * - ss_cold
     - 3.62
     - 7.06
     - 9.04
     - 11.95
     - 16.52
     - 16.51
     - -4.18
     - -6.28
   * - ff_hot
     - 4.60
     - 9.66
     - 10.65
     - 15.23
     - 22.56
     - 22.81
     - -5.19
     - -6.88

With the schematic column (``signoff sim ... energy --corner C`` before the column had a layout) the bench printed 325.2, 264.0, 250.6 and 425.4 fJ at tt, ss_hot, ss_cold and ff_hot, so the drawn column moves the energy by about 1 fJ.

Both bitline pins return charge at every corner, so the VDDL part is zero, as R14 expected. The enable pins take 40% of the figure. On the schematic cell at tt (``--schematic``) the bench printed 234.3 fJ, with 163.7 fJ from ``vddh`` and 70.6 fJ into the pins (``acc`` 1.57 fC, ``accb`` 4.61 fC, ``preb`` 13.60 fC), so the extracted wiring adds 27 fJ to ``vddh`` and nearly doubles the pin charge. ``acc`` and ``accb`` gain the most.

``pukra size`` predicted 356.5 fJ at ff_hot, 227.4 fJ from ``vddh`` and 129.1 fJ into the pins. The bench reads 19% more in all. ``pukra compare sky130`` holds each pin's charge to the prediction within 25% (R19): ``saeb``, ``acc``, ``preb`` and ``oeb`` agree at every corner, and ``sae`` (25 to 27% above) and ``accb`` (30 to 32% above) miss at every corner but ``sae`` at ss_hot. The misses are the pending rows ``pukra:agreement:sky130_pin_charge_*``.

As a hand check of ``vddh_fj``, the output inverter on the side that fell recharges its 20 fF load to VDDH in every cycle, which is C x VDDH\ :sup:`2` = 64.8 fJ at tt. ``vddh_fj`` is 191.0 fJ. ``tests/test_energy_bench.py`` runs the bench on the schematic cell at tt with the sources of ``mspl`` and ``mspr`` on a rail of their own. Those two PMOS drew 73.8 fJ, between the load's 64.8 fJ and 25% above it. The other 9 fJ is the inverter's own drain and its short-circuit current, which we have not separated. In a scratch copy of that run with every ``vddh`` device group on its own rail, the presets, which return the low latch node to VDDH, drew 42.2 fJ, the dynamic stage through ``mden`` 28.0 fJ and the head switch 19.7 fJ, which adds up to the 163.7 fJ of the schematic cell.

The interpolated pulse does not land on 100 mV. Near these widths the wordline driver barely reaches the rail, and the split grows by up to 13 mV per ps of pulse, much faster than the square-root law assumes. The two samples were chosen from sweeps of the extracted cell at the four corners (65 ps gives 61, 121, 1 and 1 mV at tt, ff_hot, ss_cold and ss_hot, and 115 ps gives 324, 379, 254 and 92 mV), and the measured reads land between 83 and 154 mV. The energy barely depends on it. In plain ngspice runs of the deck that signoff wrote, with the pulse set by hand, a 99.6 mV input at tt gave 326.9 fJ against 325.2 fJ at 149 mV, and 93.2 mV at ff_hot gave 424.2 fJ against 425.4 fJ at 83 mV. The same tt deck integrated with Gear gave 325.2 fJ as well.

.. list-table::
   :header-rows: 1

   * - Corner
     - kickback_mv
     - sll, mV
     - slr, mV
   * - tt
     - 21.7
     - 7.5
     - 21.7
   * - ss_hot
     - 12.7
     - 6.3
     - 12.7
   * - ss_cold
     - 17.6
     - 5.9
     - 17.6
   * - ff_hot
     - 24.9
     - 10.5
     - 24.9

The stretch row of 20 mV is missed at tt and ff_hot. On the schematic cell at tt the bench prints 0.07 mV, because the access gates are off before ``sae`` rises and their gates are held by the driver. The extracted cell couples each latch node to its bitline pin through its wiring (about 0.3 fF between ``outr`` and ``slr`` in the extracted netlist), and ``slr`` follows ``outr`` down until the column precharge starts to restore the bitlines. With the schematic column the bench printed 40.0, 22.6, 32.9 and 42.9 mV at tt, ss_hot, ss_cold and ff_hot; the drawn column's bitlines carry twice the capacitance and take about half the kick.

``tests/test_energy_bench.py`` runs the final measurements on a stand-in cell. A 10 fF capacitor charged through 1 kOhm on an enable pin gives C x V\ :sup:`2` (32.40 fJ against 32.4 fJ), a pin that rises twice in the window counts twice, a bitline that returns more than it drew gives zero while one that draws 0.05 fC net gives 0.06 fJ, unequal ``vddh`` and ``vnw`` charges add up in both orders, a charge just outside either end of the window is left out, and a missing sense source, supply source or node, or a wrong read, gives ``failed``. ``tests/test_kickback_bench.py`` draws two runs of RC-filtered bitlines with different longest steps. Identical waveforms give under 1 mV (0.12 and 0.29 mV with longest steps of 7 and 13 ps in the second run), the larger of two bumps on ``sll`` and ``slr`` is printed in both orders, a bump before the sense time or after the window is left out, and a missing node gives ``failed``. On the schematic cells at tt the bench prints 0 with ``sae`` held low in both measured runs, which are then the same read (R12).

Each corner took 11.3 to 15.8 CPU seconds for the energy bench and 17.1 to 20.6 for the kickback bench (``/usr/bin/time -v`` around ``signoff sim``, user and system time). The whole ``signoff run`` of this release, faults included, took 26.9 CPU minutes (1592 s of user and 24 s of system time, 8.5 minutes on 8 cores). Its ``half_mnl`` fault simulated nothing, because the offset rows fail without it, and a run in which they pass adds that fault's 40 samples again, about 6 CPU minutes in the previous release.

Layout
------

``layout/sky130/els_sa.tcl`` draws the cell in Magic from the sizes file. The latch pairs are common-centroid ABBA rows with taps and dummies, the access gates, the presets and the head switch share one row above them, and the buffers sit beside the latch rows on short spines. The pins and the internal nets ``outl``, ``outr``, ``outlb``, ``outrb``, ``head``, ``foot``, ``enl`` and ``enr`` are labelled on metal, so that benches can probe them in the extracted cell.

Every finger comes from the kit's device generator, which centres a finger on a grid point and so draws widths and lengths on a 0.01 um grid only. The sizes lie on the kit's 0.005 um grid, and ``pukra size`` picks fingers such as 0.545 and 0.795 um (two-finger totals of 0.84 um plus steps of 0.25 um). Such a finger is generated 0.005 um narrower, flush with its diffusion bottom, and the generator paints the rest as a strip of diffusion along its top, where the gate poly crosses it. A gate pad on top moves out by the strip, so that neighbouring fingers of a row keep the same contact areas. A gate length off the 0.01 um grid stops the generator with an error, and ``make layout`` then fails.

Both latch rows hold two fingers of each device, ``mpl`` at the ends of the PMOS row and ``mnr`` at the ends of the NMOS row. Each row is cut in the middle, so that every drain is the end of a diffusion. The end device owns the two drains at the row ends and the centre device the two drains beside the cut, and both outputs carry the same drain junctions (1.68 um\ :sup:`2` and 15.66 um in the extracted netlist of the present sizes). A tap stands beside each row end and in the cut, so that every drain faces a tap across the same gap and every finger has the same way to its rail. The dummies stand outside the end taps, as far from the end fingers as the two centre fingers are from each other. The three PMOS taps meet on a metal3 strap above the PMOS row, which carries the ``vnw`` pin, so the well under both devices is fed alike.

The right half of each row is the left half turned by 180 degrees. In the left half the end device has its gate pads below the row and the centre device above it, and in the right half the other way round, so each half has one bar of each output above and one below. In each half the drains join the other device's gate bar in li. ``outl`` leaves through its outer bars past the left row end and ``outr`` past the right, each rising in metal2 to the drain track of the top row. In each row the output whose drains sit at the row ends crosses from its bar in the far half on metal2 along the gap between the rows, ``outr`` on the NMOS side of the gap and ``outl`` on the PMOS side. In each half the two bars that face the gap carry the same output and meet in li. Each foot column crosses the lower bar of its half and each head column the upper bar of its half, so ``foot``, ``head``, ``sae`` and ``saeb`` each see one bar of either output. The foot columns drop to the foot track, with ground and then ``oeb`` below it, so that ground shields the latch from ``oeb``, and the head columns meet the head switch drains on one metal1 link. The foot switch has its sources in the middle, where the middle NMOS tap drops to the ground track. Each latch node reaches its buffer spine on metal2, which drops along the spine to the gate pad of the dynamic PMOS, so that the via never sits beside a contact of ``mdp``.

``pukra wiring NETLIST`` reports the extracted capacitance of the sense and dynamic nodes against the wiring line of the plan's budgets, and the largest difference between the coupling of the two sides of each pair to a switching net. ``make signoff`` prints it after the sign-off run.

.. list-table::
   :header-rows: 1

   * - Node
     - Extracted wiring, fF
     - Line, fF
   * - ``outl``, ``outr``
     - 4.836, 4.801
     - 2
   * - ``outlb``, ``outrb``
     - 1.319, 1.319
     - 0.8

The figures are from the netlist that ``signoff run signoff/els_sa_sky130.toml`` extracted with ``parasitics = "rc"`` for the sizes of ``pukra size``. The line is missed by about 2.8 fF on each sense node and 0.5 fF on each dynamic node. On the hand sizes the taps beside every drain, the well strap and the crossings added about 0.4 fF to each sense node against the layout with end taps only. The coupling of ``outl`` and ``outr`` to every switching net differs by at most 0.005 fF (``preb``), and the totals by 0.035 fF. The cell is 194.5 um\ :sup:`2` (``els_sa.area_um2`` of the same run). On the hand sizes it was 231.4 um\ :sup:`2`, with 5.07 and 5.03 fF on the sense nodes.

Besides the committed sizes, the same checks (``signoff run signoff/els_sa_sky130.toml --only drc,lvs,pex``) passed on scratch copies of the sizes file. One group at a time around the committed sizes, the latch NMOS fingers took 0.6 to 2 um at every length of 0.15, 0.18, 0.2, 0.25, 0.3 and 0.35 um, the foot took totals of 0.84 to 5.84 um in steps of 0.25 um and lengths of 0.18, 0.25 and 0.6 um, and each other two-finger device took fingers of 0.42 to 1.92 um in steps of 0.125 um and 2 um. Another 73 copies changed every group at once, with random fingers on the 0.005 um grid, the widths and lengths that ``pukra size`` steps through, and the smallest and largest sizes of these ranges (foot up to 6 um). Seven of them had ``mnl`` at half the width of ``mnr``, and in every other copy the two outputs carried the same drain junctions. ``tests/test_layout.py`` draws the cell with odd finger widths, extracts it and compares the width and length of every finger with the sizes.

The nominal offset of the extracted cell is -0.3 to -1.0 mV at the present sizes, against a few hundredths of a millivolt for the schematic cell. The table gives ``offset_mv`` from ``signoff sim signoff/els_sa_sky130.toml offset --corner C --samples 0`` (no mismatch, ``els_sa`` extracted with wire resistance and capacitance, ``column16`` from its schematic), and the same with ``--schematic`` for both cells.

.. list-table::
   :header-rows: 1

   * - Corner
     - Extracted, mV
     - Schematic, mV
   * - tt
     - -0.32
     - -0.03
   * - ss_cold
     - -0.96
     - -0.04
   * - ff_hot
     - -0.30
     - -0.02
   * - ss_hot
     - no trip point found
     - -0.03

On the hand sizes the extracted cell gave +0.25, +0.35, +0.19 and +0.51 mV at the same corners. With the model's 2 x 1.52/0.2 um pair the layout gave -1.27, -1.66, -1.57 and -0.99 mV. At ss_hot the bench found no trip point on the extracted cell of the present sizes: no step of the bisection brought the latch split beyond VDDH/2 within 0.4 ns of ``sae``. The offset rows are at tt only, so no row depends on it, but the bench's 0.4 ns decision is too short for this cell at ss_hot. We have not traced either.

The same command on the layout of commit a82ef96, with one diffusion per row and end taps only, gave -8.1 mV at tt and -8.6 mV at ff_hot and ss_hot, and no trip point at ss_cold. Four things made up that offset. The row ends gave ``outr`` twice the NMOS drain junction of ``outl``, the well was fed from the right tap alone, the end fingers sat nearer to the taps than the centre fingers, and each output's bars lay on one side of its rows. Equal junctions alone brought it to about -2 mV at tt.

Known weaknesses
----------------

- Energy misses 250 fJ at every corner on the extracted cell and column (425.6 fJ at ff_hot, 251.5 fJ at ss_cold), and the model predicted 356.5 fJ at ff_hot. The enable pins take 105 to 169 fJ, nearly twice what they take on the schematic cell, and the charges of ``sae`` and ``accb`` lie 25 to 32% above the model's.
- The energy and kickback benches sample two fixed wordline pulses and interpolate once, so the measured read's input lands between 83 and 154 mV rather than on 100 mV. The samples were chosen on the present extracted cell, and other sizes or a column with wiring will move the inputs. Every run prints ``input_mv`` (energy) or the search lines (kickback).
- Kickback misses the 20 mV stretch row at tt and ff_hot (21.7 and 24.9 mV on the drawn column), through the wiring between the latch nodes and the bitline pins. The schematic cell gives 0.07 mV at tt.
- The kickback window starts at the time where ``sae`` is placed to cross VDDH/2, not at a measured edge, so that the run with ``sae`` held low has the same window.
- The overshoot stretch row is missed by about a factor of 2 at every corner, on the nodes between ``mden`` and ``mdp`` (R18). The static inverters and ``mdp`` see up to 0.4 V above the rail on their terminals. signoff does not check voltages across devices.
- The extracted wiring carries about 2.4 times the plan's line on the sense nodes and 1.6 times on the dynamic nodes, and the energy row misses (R27, and Energy and kickback above). The latch rows alone hold more than the line.
- The layout is 189 um\ :sup:`2`, against the 60 um\ :sup:`2` stretch row. Apart from the latch pairs, every device has a diffusion of its own. On the hand sizes the cut latch rows with their taps added 18 um\ :sup:`2` (8%).
- The two outputs are mirror images only in kind. In each row the drains at the row ends belong to one output, and the crossing of ``outr`` runs on the NMOS side of the gap while that of ``outl`` runs on the PMOS side, so ``outl`` couples 0.10 fF more to ``vnw`` and ``outr`` 0.08 fF more to ``vss``. On the hand sizes, with 0.042 fF added to ``outr`` in a scratch copy of the extracted netlist, the tt offset moved from +0.28 to -0.54 mV, so the totals matter at that scale. ``pukra wiring`` prints the difference after each sign-off run.
- The well strap is the only metal3 of the cell and passes over the latch.
- The extracted cell has a nominal offset of -1.0 to -1.7 mV at the present sizes, and we have not traced it.
- The layout generator needs an even and equal finger count and an equal length within each latch pair, and every gate length on the 0.01 um grid. Unequal widths are drawn. Finger widths of an odd number of 0.005 um steps get a strip painted beside the kit's generated finger and a gate pad moved through one of that generator's parameters, so a new release of the kit's generator can break them. ``tests/test_layout.py`` would then fail. With ``tests/faults/half_mnl.patch`` applied in a scratch copy, ``make netlist layout`` and ``signoff run signoff/els_sa_sky130.toml --only drc,lvs`` pass.
- The ``no_mdnl`` and ``no_mdnr`` faults leave one output precharge pull-down out of the topology, the sizes and the layout, and its place in the layout stays empty. With either patch applied in a scratch copy, ``make netlist layout`` and ``signoff run signoff/els_sa_sky130.toml --only drc,lvs`` pass with 21 devices. Their patches carry the layout generator's lines without fuzz, so an edit near those lines breaks them, and ``tests/test_faults.py`` then fails.
- The other 63 cells of the wake bench draw exactly what the measured cell draws, so they read the same data at the same time. The bank driver's gate loads of those cells keep their PMOS sources and drains on the always-on rail, not on the gated one.
- The gated rail carries no decoupling capacitance beyond the cells and the header's drain, and the header's gate is a bench source with a 100 ps ramp. The rail's dip in back-to-back reads (up to 9.1% of VDDH at ff_hot) comes from the peak current of 64 latches firing at once.
- The wake reads use one fixed wordline pulse (130 ps) and fixed enable timing, without the driver delays measured and compensated as in the latency bench. At the fast corners the 130 ps pulse gives a larger input than 100 mV.
- The wake time is set by the read cycle. A first read that went wrong would add a whole cycle, 2 ns, so the row has room for one wrong read and not two.
- The rail at the release is held by the bench's own clamp, so ``wake_vddh_v`` guards the bench rather than the design.
- The wordline search has no tolerance of its own. It stops after five runs, and every read prints its real input as ``input_mv``.
- A short wordline pulse at the fast corners is a runt that does not reach the rail, because the column develops its split fast: the cell reads 76 uA at tt, about 5 mV/ps into the drawn column's own 14.5 fF of bitline.
- The ``sae`` edge and the closing access gates move the bitline split by about 10% between the latch's isolation and ``sae``, so the settled split at ``sae`` is somewhat larger than the split the latch holds (``latch_mv``).
- The offset rows fail on the drawn column (16.05 mV of sigma, -48.6 mV at the low end of 3 sigma) where they held on the schematic column, and the sizing model, which sizes on the schematic column's bitlines, predicts 11.47 mV. The pair must be sized again once the model carries the drawn column, and until then the ``half_mnl`` fault cannot be judged.
- In each row of ``column16`` the wordline runs in metal1 over ``q``, which runs in li along the lower pads, so the extracted wordline couples 0.19 fF to ``q`` and 0.05 fF to ``qb``. ``q`` of each row also couples 0.14 fF to ``qb`` of the row below. The storage nodes carry 1.15 to 1.17 fF of wiring on ``q`` and 1.23 to 1.29 fF on ``qb``.
- The precharge n-well has no tap of its own. It is one well with the cells' strip, whose nearest tap (row 0) is about 5 um from the farthest precharge finger.
- The column's generator draws one finger for each cell device and for the equaliser, needs equal sizes for the two halves of the cell and widths and lengths on the 0.01 um grid, and stops with an error otherwise. Precharge fingers narrower than about 1 um leave no room for the bitline and ``vddl`` crossings, and the generator stops there too. Besides the committed sizes, two other sets drew clean in Magic's full rules and in the kit's KLayout deck: 0.6/0.3 um pass gates, 1.2/0.18 um pull-downs, 0.5/0.15 um pull-ups and three 1.5 um precharge fingers, and 1/0.15 um pass gates wider than their 0.6/0.15 um pull-downs, 0.84/0.5 um pull-ups, 1.2/0.25 um precharge devices and a 1.5/0.18 um equaliser. ``tests/test_column.py`` draws both, checks them in Magic's full rules and compares their extracted devices with their schematics. No other sizes were tried.
- The offset bench decides each step by the sign of the latch split 0.4 ns after ``sae``. Close to the trip point the split is still small there (tens of millivolts on the last steps at tt), so a latch that regenerated much more slowly could be decided by a residual split. The bench fails a sample only when no step reaches VDDH/2.
- The offset bench holds the access gates open for 140 ps and fires ``sae`` 170 ps after they open, before the latch split has followed the bitline split on the drawn column. The latency bench's reads fire ``sae`` later, so the offset misses hold for that early sense, a cause beside the drawn column's bitlines. It is run at tt only, where the rows are. At ss_hot the extracted cell of the present sizes reaches no rail 0.4 ns after ``sae`` in any step, so the bench gives no figure there.
- The weights behind the offset prediction come from gate-shift runs of the sizing model, of the latch devices only. The offset bench's gate shift on the schematic cell gives 1.006 for ``mnl`` against the model's 1.134 (R2, a listed miss), and the 40 samples read 16.05 mV on the extracted cell and column (13.80 mV with the schematic column) against the 11.47 mV predicted. The model sizes the pair on the schematic column's bitlines and does not see the lower common level of the drawn column. The access PMOS and preset weights of the hand sizes (0.042 and 0.006) were measured on the extracted netlist of the first sizes, and on the present schematic cell as 0.037 and 0.007.
- The shorted head switch stays under the 20 nA row at ss_cold. The fault is caught by the three other corners, ff_hot among them.
- The static bench counts current that enters through ``vnw`` and leaves through a bitline pin in both parts. It integrates with Gear and the latency bench with the trapezoidal rule.
- The first hand estimate of the static figure at ff_hot was twice the measured figure. Most of the gap was the preset's off current, which the estimate took from the kit's ngspice library, ten times the combined library's (``doc/kits.rst``). With the device table the estimate was 2.0 nA against 1.67 nA measured. ``pukra size`` now sums the devices one by one at their idle drain voltages and predicts 1.31 nA at ff_hot for the present sizes, against 1.26 nA measured. Its per-um off current for fingers narrower than 1 um is interpolated between the table's 0.5 and 1 um widths, and SKY130's width bins make that uncertain (a 0.5 um pfet at 0.25 um leaks 18 times as much per um as a 1 um one). On the layout before the latch rows were rebalanced the ``sll`` and ``slr`` parts differed by a factor of 6 at ss_hot, and now they are equal; we have not traced that either.
- At tt and ss_cold the power-down figures are mostly the simulator's ``gmin``, so they say only that the leakage there is well under a tenth of a nanoampere.
- The other 63 cells on the gated rail draw exactly what the measured cell draws, in the same latch state.
- At tt one enable left active raises the power-down figure by at most 51% (``oeb``), and ``preb`` and ``saeb`` lower it, so the figure there tells little about the enables.
- The latency bench checks the stored data 0.1 ns before each next read. A cell that flipped and flipped back within a read, or that is disturbed by the next read's start, is not seen there, although ``storage_margin_v`` reports the least stored difference over the whole run.
