Kit data: mismatch and device tables
====================================

The sizing model takes its mismatch and device data from the kits themselves, never from the reference article's FinFET coefficients. ``pukra fit KIT`` makes them with ngspice runs on the kit's models and writes them as generated text files:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - File
     - Contents
   * - ``kits/KIT/avt.txt``
     - Avt for each geometry of the grid and device type, the single least-squares Avt through the origin, and a geometry fit
   * - ``kits/KIT/devices_CORNER.txt``
     - drain current, gm, gds, and the gate, drain and gate-to-drain capacitance per um of width, against L and bias, at one corner of the specification
   * - ``kits/KIT/iv_CORNER.txt``
     - drain current per um over a dense gate and drain grid, for each type and table length, with the body at its source and reverse-biased by VDDH - VDDL and by VDDH: the current grids of the sizing model (``doc/sizing.rst``)

The figures below come from these runs on this machine, with the files committed beside this page:

- ``python -m pukra fit sky130 -j 4``: 44 ngspice runs, 67 s wall, 4.3 CPU minutes (``time``: 250 s user, 10 s system). The device tables and current grids were made again with ``--only tables`` (24 s wall, 79 s user) and ``--only iv`` (13 s wall, 44 s user), with the same ``-j 4``.
- ``python -m pukra fit ihp-sg13g2 -j 4``: 44 ngspice runs, 15 s wall, 0.95 CPU minutes (55 s user, 2 s system). ``--only tables`` took 1.9 s wall (3.9 s user) and ``--only iv`` 1.9 s wall (4.4 s user).

A second run of each part gave the same files.

A second run of each gave the same geometry lines to the last digit, since every deck has a fixed seed. Each ngspice run has a folder of its own under ``build/fit/KIT/``, one thread, and a progress line when it ends. ``-j`` sets how many run at once (the default is the core count).

Mismatch
--------

Method. Each geometry is one deck at the typical corner with the kit's mismatch section (``tt_mm`` of the combined SKY130 library, ``mos_tt_mismatch`` of SG13G2), at 27 C. The deck holds 200 devices of one W and L with one finger, all on one gate and each drain on an ammeter of its own, so the geometry costs one model load. The kit draws each instance's mismatch on its own. Devices 1 and 2 make the first pair, 3 and 4 the second, and so on, 100 pairs in all. Geometry k of the grid (NMOS 1 to 16, then PMOS 17 to 32) has seed k. One DC sweep takes the gate from 0 to VDDH in 2 mV steps with 50 mV on the drain. Vth is the gate voltage at which the drain current reaches 100 nA times W/L, by linear interpolation of log(Id) between the two sweep points around it. Both kits use this method, and PMOS is measured with every voltage negated.

Avt is one device's coefficient: sigma(Vth) = sigma(delta Vth)/sqrt(2) of the pairs, and Avt = sigma(Vth) x sqrt(W L). With 100 pairs, the sampling error of one geometry's sigma is about 7% (1/sqrt(2 x 99)).

Besides the value of each geometry, the file holds two fits:

- the single Avt through the origin, from least squares of sigma(Vth) against 1/sqrt(W L), with the geometry that it misses most (R8);
- a geometry fit Avt = a0 + a1/L + a2/W + a3/(W L), by least squares on the relative error over the 16 geometries of a type. These terms are the shape of the kit's own formulas. The fit averages out the sampling error of single geometries, and ``AvtTable.avt`` gives it at any size.

Avt in mV um, from ``kits/KIT/avt.txt``. Each cell gives the geometry's own value, then the geometry fit in brackets.

SKY130 ``sky130_fd_pr__nfet_01v8``:

.. list-table::
   :header-rows: 1

   * - W (um)
     - L 0.15
     - L 0.25
     - L 0.5
     - L 1
   * - 0.5
     - 12.32 (11.45)
     - 8.38 (8.81)
     - 6.87 (6.83)
     - 6.14 (5.84)
   * - 1
     - 8.24 (7.69)
     - 5.53 (6.24)
     - 5.14 (5.15)
     - 4.52 (4.61)
   * - 2
     - 6.00 (5.81)
     - 4.51 (4.96)
     - 4.40 (4.31)
     - 4.25 (3.99)
   * - 4
     - 5.32 (4.87)
     - 4.02 (4.31)
     - 4.01 (3.89)
     - 3.76 (3.69)

SKY130 ``sky130_fd_pr__pfet_01v8``:

.. list-table::
   :header-rows: 1

   * - W (um)
     - L 0.15
     - L 0.25
     - L 0.5
     - L 1
   * - 0.5
     - 5.66 (5.76)
     - 5.45 (5.61)
     - 5.47 (5.51)
     - 5.43 (5.45)
   * - 1
     - 5.73 (5.44)
     - 5.67 (5.60)
     - 5.76 (5.72)
     - 5.79 (5.78)
   * - 2
     - 5.47 (5.28)
     - 6.01 (5.59)
     - 5.80 (5.82)
     - 6.88 (5.94)
   * - 4
     - 4.81 (5.20)
     - 5.67 (5.59)
     - 5.73 (5.88)
     - 5.43 (6.02)

SG13G2 ``sg13_lv_nmos``:

.. list-table::
   :header-rows: 1

   * - W (um)
     - L 0.13
     - L 0.25
     - L 0.5
     - L 1
   * - 0.5
     - 4.20 (4.09)
     - 3.83 (3.89)
     - 3.97 (3.79)
     - 3.69 (3.74)
   * - 1
     - 3.76 (4.01)
     - 4.03 (3.90)
     - 3.83 (3.83)
     - 3.58 (3.80)
   * - 2
     - 3.93 (3.97)
     - 4.16 (3.90)
     - 3.46 (3.86)
     - 4.43 (3.84)
   * - 4
     - 3.95 (3.96)
     - 4.06 (3.90)
     - 4.61 (3.87)
     - 3.43 (3.85)

SG13G2 ``sg13_lv_pmos``:

.. list-table::
   :header-rows: 1

   * - W (um)
     - L 0.13
     - L 0.25
     - L 0.5
     - L 1
   * - 0.5
     - 2.28 (2.30)
     - 2.39 (2.22)
     - 2.11 (2.18)
     - 2.15 (2.16)
   * - 1
     - 2.14 (2.30)
     - 2.33 (2.19)
     - 2.31 (2.14)
     - 1.98 (2.11)
   * - 2
     - 2.35 (2.30)
     - 2.17 (2.18)
     - 1.88 (2.12)
     - 2.26 (2.08)
   * - 4
     - 2.36 (2.30)
     - 2.13 (2.17)
     - 2.29 (2.10)
     - 2.03 (2.07)

The single fits, and the geometry that each misses most:

.. list-table::
   :header-rows: 1

   * - Device
     - Avt through the origin (mV um)
     - Worst miss
     - Largest residual of the geometry fit
   * - nfet_01v8
     - 8.09
     - 115% at 4/1 um
     - 12.9%
   * - pfet_01v8
     - 5.61
     - 18.5% at 2/1 um
     - 13.7%
   * - sg13_lv_nmos
     - 3.97
     - 15.9% at 4/1 um
     - 16.1%
   * - sg13_lv_pmos
     - 2.25
     - 19.9% at 2/0.5 um
     - 12.6%

SKY130's NMOS mismatch grows strongly at narrow and short sizes, as the kit's formula says: its threshold term of 3.356 mV/sqrt(W L) carries three geometry factors, and at 0.5/0.15 um they multiply it by 3.6. The single fit through the origin follows the small devices, whose sigma is largest, and is 84% high at 2/0.5 um (R8 found 35% on a grid without the 0.5 um width). The SKY130 PMOS and both SG13G2 types follow Pelgrom's law. Their geometries scatter by about the sampling error around a flat Avt, and the geometry fit is nearly flat.

Against the kit's own formula. At 2/0.5 um the formulas give the sigma(Vth) of one device from the kit's mismatch parameters. ``tests/test_fit.py`` holds the geometry fit within 10% of each (R8).

.. list-table::
   :header-rows: 1

   * - Device
     - Kit formula at 2/0.5 um (mV)
     - The geometry's 100 pairs
     - Geometry fit
   * - nfet_01v8
     - 4.31 (3.356 mV times its three factors)
     - 4.40 (+1.9%)
     - 4.31 (0.0%)
   * - pfet_01v8
     - 5.86
     - 5.80 (-1.0%)
     - 5.83 (-0.5%)
   * - sg13_lv_nmos
     - 3.90 (``delvto``; width, length and mobility terms add under 1%)
     - 3.46 (-11.3%)
     - 3.86 (-1.1%)
   * - sg13_lv_pmos
     - 2.20
     - 1.88 (-14.6%)
     - 2.12 (-3.9%)

The single geometry at 2/0.5 um misses the formula by more than 10% on both SG13G2 types. The sampling error of 100 pairs is about 7%, so these are 1.6 and 2.1 times that error. The test of the single geometry stays in ``tests/test_fit.py`` as a listed miss for SG13G2. This is why the sizing model should read the geometry fit, not the single nearest geometry. ``nearest_geometry`` is there as the plan describes it.

The latch NMOS of ``els_sa`` on SKY130 has 1.5/0.3 um fingers. There the geometry fit gives 7.63 mV, and the hand calculation in the design notes (section Sizes) took 7.6 mV from the kit's formula.

The plan's first figures for nfet_01v8 (7.1, 4.8, 4.4 and 3.3 mV um at 1/0.15, 2/0.5, 1/1 and 4/1 um) came from another sample and from a method that the plan does not record. Here the same geometries give 8.24, 4.40, 4.52 and 3.76 mV um. The plan's first figures for SG13G2 (3.6 to 4.0 mV um for NMOS and 2.0 to 2.4 for PMOS) agree with the flat fits here.

Device tables
-------------

Method. There is one deck for each corner of the locked specification and each type, taking the corners' process, temperature, VDDH and VDDL from ``signoff/els_sa_KIT.limits.toml``. Each deck holds every L of 0.15 (SKY130) or 0.13 (SG13G2), 0.18, 0.25, 0.35, 0.5 and 1 um against every W of 0.5, 1, 2 and 4 um, each with one finger and its own gate and drain ammeters. SKY130 devices carry the same drain and source areas that ``pukra netlist`` writes. At each bias point the deck runs an operating point and then two AC runs at 100 MHz. In the first AC run the gate is driven: the real part of the drain current gives gm, the imaginary part of the gate current gives Cgg, and the imaginary part of the drain current gives Cgd (the overlap, and the drain's share of the channel when the device is on). In the second the drain is driven: the real part of the drain current gives gds and its imaginary part gives Cdd, with the drain junction included.

The gate takes 0 to VDDH in sixths. The drain takes 50 mV, VDDH - VDDL (the voltage across an off preset in idle), VDDL and VDDH. All are magnitudes, and each row is divided by the width. Every bias point is written for W = 1 um. The other widths are written at four points: on at VDDH/VDDH and VDDH/50 mV, and off at 0/VDDH and 0/VDDL. ``pmos`` has its body on its source. ``pmos_vnw`` is the access case of the plan, with the channel at VDDL and the well at VDDH: its body sits VDDH - VDDL above its source.

Off current against L at ff_hot, from ``kits/KIT/devices_ff_hot.txt``: W = 1 um, gate on source, in nA per um.

SKY130, ff and 125 C, VDDH 1.98 V, VDDL 1.32 V:

.. list-table::
   :header-rows: 1

   * - L (um)
     - nfet 1.98 V
     - nfet 1.32 V
     - pfet 1.98 V
     - pfet 1.32 V
     - pfet 0.66 V
     - pfet, well 0.66 V up, 1.32 V
   * - 0.15
     - 0.218
     - 0.135
     - 206
     - 62.6
     - 18.6
     - 9.59
   * - 0.18
     - 0.0284
     - 0.0229
     - 12.4
     - 5.78
     - 2.44
     - 0.622
   * - 0.25
     - 0.0320
     - 0.0275
     - 0.0489
     - 0.0388
     - 0.0296
     - 0.0144
   * - 0.35
     - 0.0458
     - 0.0401
     - 0.0158
     - 0.0144
     - 0.0135
     - 0.0135
   * - 0.5
     - 0.0446
     - 0.0411
     - 0.0155
     - 0.0132
     - 0.0125
     - 0.0135
   * - 1
     - 0.0268
     - 0.0250
     - 0.0140
     - 0.0129
     - 0.0122
     - 0.0135

SG13G2, ff and 125 C, VDDH 1.32 V, VDDL 0.88 V:

.. list-table::
   :header-rows: 1

   * - L (um)
     - nmos 1.32 V
     - nmos 0.88 V
     - pmos 1.32 V
     - pmos 0.88 V
     - pmos 0.44 V
     - pmos, well 0.44 V up, 0.88 V
   * - 0.13
     - 7.12
     - 5.43
     - 15.1
     - 11.1
     - 8.12
     - 2.40
   * - 0.18
     - 16.7
     - 13.0
     - 5.16
     - 4.52
     - 3.92
     - 0.819
   * - 0.25
     - 30.3
     - 24.0
     - 3.00
     - 2.79
     - 2.59
     - 0.501
   * - 0.35
     - 41.5
     - 33.4
     - 2.11
     - 2.00
     - 1.90
     - 0.377
   * - 0.5
     - 46.5
     - 38.1
     - 1.57
     - 1.50
     - 1.44
     - 0.308
   * - 1
     - 40.1
     - 33.8
     - 0.952
     - 0.892
     - 0.840
     - 0.234

What the tables say for the design:

- **A longer sg13_lv_nmos leaks more** (R10). With VDDH across it, it leaks 7.1 nA/um at the minimum length, 30 at 0.25 um and 46.5 at 0.5 um, so an SG13G2 NMOS is never lengthened to cut leakage. ``tests/test_fit.py`` checks this order on the committed table. Its figures match the review's (7.1, 16.7, 30 and 47 nA/um at 0.13, 0.18, 0.25 and 0.5 um).
- **The SG13G2 PMOS that is off in idle shrinks with length** (R21). With 0.44 V across it, it leaks 8.1 nA/um at 0.13 um, 2.6 at 0.25 um and 1.4 at 0.5 um, as the review found.
- **SKY130 PMOS off current falls by more than three decades from 0.15 to 0.25 um.** At 0.25 um it is 48.9 pA/um with 1.98 V across and 29.6 pA/um with 0.66 V. With VDDL across, the well on VDDH cuts it by 2.7 at 0.25 um and by 6.5 at 0.15 um.
- **The SKY130 library matters** (R22). The plan quoted 560 and 290 pA for a 1 um pfet_01v8 at L = 0.25 um. A scratch operating-point run in this session gave 571 and 297 pA with the kit's ngspice library (``libs.tech/ngspice/sky130.lib.spice``), and 48.8 and 29.6 pA with the combined library (``libs.tech/combined``). The plan's figures are thus the ngspice library's, 12 and 10 times the combined library's at this point. signoff and ``pukra fit`` both load the combined library, so the tables follow what signoff measures. At L = 0.15 um with 1.98 V across, the ngspice library gave 269 nA against the combined library's 206 nA (the plan's figure).
- The SKY130 NMOS leakage is not monotonic in L: 0.218 nA/um at 0.15 um, 0.028 at 0.18 um, then 0.045 at 0.35 to 0.5 um.

``tests/test_fit.py`` compares the table at one point with a direct ngspice run: pfet_01v8 1/0.25 um at ff_hot. The off currents at 1.98 and 0.66 V and the current at 1.65/0.66 V are compared with operating points within 1%. gm and gds are compared within 2% with finite differences of operating points 5 mV apart. Cgg is compared within 10%, and Cdd and Cgd within 5%, with the model's own operating-point capacitances (cgg, cgso and cgdo for the gate; cdd, capbd and cgdo for the drain; cgdo less cdg for the gate to the drain, on and off). On the committed table the currents, gm and gds agree to 0.001%, Cgg to 1.8% and Cdd to 1.2%.

Current grids
-------------

The sizing model needs currents between the table's bias points, so ``pukra fit`` also writes a dense grid for each corner. Each type has one deck holding a 1 um device of each table length. The drain is stepped with ``alter`` and the gate is swept by a DC sweep: the gate in VDDH/36 steps from 0 to VDDH, and the drain at VDDH (k/24)\ :sup:`2` for k from 0 to 24, so the points crowd near zero where the linear region bends (3 mV, 12.5 mV, 28 mV, then wider). The grid is made three times, with the body at its source, reverse-biased by VDDH - VDDL (the access PMOS with its well on VDDH and its channel at VDDL) and by VDDH (the dynamic inverter's series PMOS, whose source falls towards VDDL in a sense). ``tests/test_size.py`` reads the grid through the model at three points of the device table at ff_hot and finds them within 2%.

Tests
-----

``tests/test_fit.py`` runs these cases:

- A synthetic set with known Avt recovered within 2%. It uses a smooth moderate-inversion device with pair shifts of exact sample sigma, swept and read as the fit does, at three geometries. The same set checks the fit through the origin, and a set on the geometry fit's own terms checks the geometry fit.
- The threshold: log interpolation, a current that just reaches the critical current at the last point, one that stays just under it (fails), one already over it at the first point (fails), and a zero current below the crossing (fails).
- Picks: the worst geometry of the fit through the origin and the nearest geometry to a size, each with unequal values in both orders.
- Files: the raw reader, the Avt file, the device table and the current grid on small cases in ``tests/cases/fit/``. A grid line with a missing drain point, or gate points that do not rise, fails. A missing, truncated, garbled or empty file fails, and so does one without its model or corner line. A point off the grid fails. The corners come from the locked specification, a missing specification fails, and the kit name ``nokit`` fails.
- Decks: the mismatch section and seed, 200 devices, and the body of ``pmos_vnw`` at VDDH - VDDL.
- The whole command on SG13G2 with two pairs a geometry, into a temporary folder.
- One-point checks of the committed files: the Avt comparison with the kit formulas above (the geometry fit; the single geometry is a listed miss on SG13G2), the SG13G2 NMOS leakage order, and the direct operating-point comparison above.
- R8's own test, the geometry fit at 2/0.5 um within 10% of that geometry's 100-pair run. It passes on SKY130 (-1.9% and +0.4%) and is a listed miss on SG13G2 (+11.5% and +12.6%), pending as ``pukra:review:R8``.
