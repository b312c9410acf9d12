Own layout measurements
=======================

Three checks read the GDS of every cell with klayout.db and measure what the signoff run does not judge, or judges more loosely. Each prints its figure and the place where it was found, and each fails with status 1 on a finding and with status 2 when it can't run (a missing or garbled GDS, an unknown cell, a missing kit file, a net without a pin).

.. list-table::
   :header-rows: 1

   * - command
     - measures
     - limit
   * - ``make check-latchup``
     - the distance from every point of N+ Activ outside a well to the nearest contacted p+ substrate tie
     - 20 µm (LU.b)
   * - ``make check-wide-metal``
     - the least space beside a wide line over a long parallel run, on Metal1 to Metal5 and TopMetal2
     - M1.e, M1.f, M2.e to M5.f, TM2.bR
   * - ``make check-returns``
     - the resistance from each loop unit's emitter and base to its pins, the drops at full scale and the Iz error that they cause
     - 0.3 % of full scale, the share of the transfer-error row that build/muldiv/sizing.md states

.ci/run calls all three after the guard rule. The latch-up and wide-metal checks run on every cell (hbt_array_16, mirror_p_1to1, mirror_n_1to1, muldiv and muldiv_row_major), the return check on the cells with a loop.

Latch-up distance
-----------------

N+ is Activ outside pSD and nSD.block, and outside NWell and PWell.block. A tie is Activ in pSD outside the same wells that carries at least one contact. The check finds, for each N+ area, its point farthest from every tie edge by branch and bound over boxes: the distance is 1-Lipschitz, so a box of half-diagonal r whose centre lies at d holds no point beyond d + r. The search stops when the bound is within 1 nm of the best point found, so the figure is the Euclidean distance to that accuracy.

The kit's deck flags only an N+ area that does not touch its ties, grown by 20 µm in 0.5 µm octagon steps, anywhere (7.2, LU.b, not_interacting). It also takes any p+ area as a tie, contacted or not. Its octagon corners reach 21.6 µm at 22.5°. The own check measures every point against contacted ties only.

The npn13G2 PCell draws a p+ Activ ring around each unit without a contact. Before every unit got a contact on both sides of that ring, the collectors in the centre of hbt_array_16 lay 33.3 µm from the array's ring, and the kit's deck passed the cell. The planted fault hbt_unit_ties_cut of signoff/primitives.toml removes the ties of the active units and leaves those of the dummy ring, and the check must then report 26.1 µm.

Wide-metal spacing
------------------

The wide part of a layer is what survives an opening by half the rule's width, as in the kit's deck, so a line of exactly that width is not wide. The check pairs every boundary edge of the wide part with each facing boundary edge of the same layer (antiparallel and on its outside), takes the space as their perpendicular distance and the run as the overlap of their projections, and reports pairs whose run passes the rule's run and whose space is under the rule. The least space is sought within 2 µm (10 µm for TopMetal2). Every layout of the project is Manhattan, so an edge at any other angle on a measured layer stops the check.

.. list-table::
   :header-rows: 1

   * - rule
     - layer
     - wide line wider than (µm)
     - run above (µm)
     - least space (µm)
   * - M1.e
     - Metal1
     - 0.3
     - 1
     - 0.22
   * - M1.f
     - Metal1
     - 10
     - 10
     - 0.6
   * - M2.e to M5.e
     - Metal2 to Metal5
     - 0.39
     - 1
     - 0.24
   * - M2.f to M5.f
     - Metal2 to Metal5
     - 10
     - 10
     - 0.6
   * - TM2.bR
     - TopMetal2 outside the inductor marker
     - 5
     - 50
     - 5

The kit's deck compares each layer with its own wide part, with shielding, so where the far side of a gap is wide too the two edges coincide and hide the pair. On the planted cases the deck found nothing in a U-shaped notch and between two wide lines on Metal1, Metal2 and TopMetal2, where the own check reports all four.

Emitter and base returns
------------------------

Magic's extraction gives the wires to an npn13G2 no resistance, so the transfer benches of ``signoff run`` do not see the drops in the loop's returns. The return check finds every unit by its emitter window and its base contacts, names their nets with KLayout's netlist extraction of Metal1 to Metal5 and their labels, and sorts the units to the junctions of the loop. For each loop net it extracts the resistor network of the net with KLayout's resistance extractor (klayout.pex, RNetExtractor, square counting). The unit terminals are ports on Metal1, and the net's pins are the reference at 0 V. In muldiv the array has no pins, so the reference is the net's metal where it crosses the edge of the array group, whose box the floorplan gives. Only metal that goes on outside the box counts, because the array's Metal4 tracks and bars end exactly on its edge. Past that edge each loop net carries only the current of its servo, follower or star return, which is common to all its units and cancels in the loop.

Each emitter drives its unit's emitter current into the network and each base draws its base current, both at full scale (Ix = Iy = 20 µA, Iu = 10 µA, Iz = 40 µA), with a current gain of 200. The solve gives the potential of every terminal. A part of a net that holds no terminal (on VSS the ring, the ties, the ground tracks and the dummies) carries no current, stays at 0 V and is left out of the solve, after KLayout has joined serial resistors. The drop of a junction is its mean emitter potential less its mean base potential, and the loop offset is the sum of the clockwise drops less the sum of the counter-clockwise ones. Iz moves by exp(offset / (n VT)) − 1, with n = 1.0239 (the kit fit at tt, 27 °C) and VT at 27 °C. The own resistance of each terminal to the reference is printed as well.

Sheet and via resistances are read from the kit's Magic extraction file, once with its typical values (Metal1 0.110 Ω/sq, Metal2 to Metal5 0.088 Ω/sq, 9 Ω a via) and once with its high-end corner (0.135 and 0.103 Ω/sq, 20 Ω a via). The verdict takes the larger error. Contacts, silicide and the device's own terminal resistance are left out, because every unit has the same. The temperature coefficient of the metals is left out too, since VT changes with temperature in nearly the same proportion.

Each emitter reaches its track through one Via2 and one Via3, at 9 Ω a via at typical values, and its junction's current then runs along the track and the emitter strap. With 16 units a junction most of a unit's return is its via stack. At full size the unit current is 49 times smaller and the strap, which carries the junction's whole current along the array, takes most of it. Each drop grows with its junction's current, so the loop offset follows Ix + Iy − Iz − Iu, which is −10 µA at full scale. In muldiv the drops that a net's emitter and base share (the foot of their straps, the bar and the drops to the channel) cancel in the loop.

Results
-------

Run of 65504a4 (``make check-latchup check-wide-metal check-returns``, 2026-12-25), where the unit ties were stacked to the VSS tracks. The run of 15f398f, with the ties on Metal1 straps (doc/primitives.rst), printed the same figures:

.. list-table::
   :header-rows: 1

   * - cell
     - worst N+ distance (µm)
     - least wide-metal space (µm, rule, run)
     - Iz error of the returns (% of full scale, typical and high-end)
   * - hbt_array_16
     - 2.099 at (−0.550, 64.881)
     - 0.400, M5.e, 70.7 µm
     - −0.181 and −0.283
   * - mirror_p_1to1
     - no N+ outside a well
     - 0.600, M3.e, 68.5 µm
     - no loop
   * - mirror_n_1to1
     - 13.610 at (−40.340, 40.450)
     - 0.600, M3.e, 56.3 µm
     - no loop
   * - muldiv
     - 11.610 at (173.065, −384.310)
     - 0.400, M5.e, 83.8 µm
     - −0.070 and −0.130

muldiv_row_major gives the same latch-up and wide-metal figures as muldiv. No wide line of any cell reaches M1.f, M2.f to M5.f or TM2.bR.

The return drops of each junction at the high-end values:

.. list-table::
   :header-rows: 1

   * - cell
     - junction
     - emitter R (Ω, mean)
     - base R (Ω, mean)
     - emitter (µV)
     - base (µV)
   * - hbt_array_16
     - Q1, Q2, Q3, Q4
     - 64.0, 63.9, 64.2, 64.4
     - 81.7, 81.6, 81.5, 81.4
     - 157.9, 156.6, 311.5, 77.5
     - −0.93, −0.92, −1.82, −0.45
   * - muldiv
     - Q1, Q2, Q3, Q4
     - 49.8, 49.7, 49.9, 50.1
     - 67.7, 67.6, 67.4, 67.2
     - 67.3, 67.1, 134.8, 33.8
     - −0.45, −0.45, −0.89, −0.22

The muldiv figures of this run were read with every end of a Metal4 track or bar on the array group's edge taken as a reference, so they left out the straps, the bars and the star. The same drawing read −0.812 % with the reference of commit fffdcd6.

The drawing of commit 44a93c7 widens the emitter straps and joins each base strap to its emitter strap on one foot (doc/primitives.rst, doc/muldiv.rst). The return check of commit fffdcd6 at the kit's high-end resistances, with the drop of each junction (mean emitter potential less mean base potential), before and after that drawing:

.. list-table::
   :header-rows: 1

   * - cell
     - drawing
     - drop Q1, Q2, Q3, Q4 (µV)
     - loop offset (µV)
     - Iz error (% of full scale, typical and high-end)
   * - hbt_array_16
     - before 44a93c7
     - 158.8, 157.5, 313.4, 77.9
     - −74.9
     - −0.181 and −0.283
   * - hbt_array_16
     - 44a93c7
     - 85.3, 86.8, 176.4, 42.9
     - −47.1
     - −0.106 and −0.178
   * - muldiv, 16 units
     - before 44a93c7
     - 275.5, 392.7, 790.9, 93.1
     - −215.8
     - −0.519 and −0.812
   * - muldiv, 16 units
     - 9be5b34
     - 127.6, 226.1, 437.6, −27.6
     - −56.4
     - −0.136 and −0.213
   * - hbt_array_784
     - before 44a93c7
     - 372.7, 371.3, 739.9, 184.3
     - −180.2
     - −0.576 and −0.678
   * - hbt_array_784
     - 44a93c7
     - 43.4, 43.8, 88.0, 21.6
     - −22.4
     - −0.071 and −0.085
   * - muldiv, 784 units
     - before 44a93c7
     - 402.3, 829.2, 1661.2, −108.7
     - −321.0
     - −0.912 and −1.205
   * - muldiv, 784 units
     - 9be5b34
     - −4.0, 402.9, 788.7, −363.0
     - −26.8
     - −0.086 and −0.101
   * - hbt_array_900
     - before 44a93c7
     - 396.9, 395.5, 788.2, 196.4
     - −192.3
     - −0.615 and −0.723
   * - hbt_array_900
     - 44a93c7
     - 43.2, 43.7, 87.7, 21.6
     - −22.4
     - −0.071 and −0.084
   * - muldiv, 900 units
     - before 44a93c7
     - 419.2, 872.0, 1746.5, −122.3
     - −333.1
     - −0.951 and −1.250
   * - muldiv, 900 units
     - 9be5b34
     - −11.4, 421.0, 825.3, −389.1
     - −26.5
     - −0.085 and −0.100

The full-size muldiv was drawn with the built unit count set to 784 or 900. On muldiv the check took 415 s at 784 units and 635 s at 900, on one core. In muldiv the drops of Q1 and Q4 hold the bar and the foot of nets A and C, which Q2 and Q3 share, so only the loop offset compares with hbt_array. Q3 carries twice the current of Q1 and Q2 and four times that of Q4, so its drop is about twice theirs.

At 784 units a junction (commit ad9ab2e with the built count set to 784, one core each) every own check passed on muldiv, muldiv_row_major and hbt_array_784. The times:

.. list-table::
   :header-rows: 1

   * - command
     - wall (s)
     - CPU (s)
   * - ``make gds spice lvs-views``
     - 37.0
     - 36.9
   * - ``make check-guard``
     - 14.8
     - 14.7
   * - ``make check-latchup``
     - 81.9
     - 81.8
   * - ``make check-wide-metal``
     - 6.5
     - 6.5
   * - ``make check-returns``
     - 428.5
     - 428.4
   * - ``make klayout-lvs``
     - 37.3
     - 37.1
   * - ``make check-lambda``
     - 0.4
     - 0.4
   * - ``make check-centroid``
     - 31.5
     - 31.4
   * - return check of hbt_array_784
     - 188.6
     - 188.5

Since commit 79483f7 the array of muldiv shares one track for each block net in a row (doc/muldiv.rst, Full size), and at 784 units the check read −0.002 % of full scale on muldiv at the high-end resistances. In that run the return check solved each net's part with the unit terminals as one dense matrix, and its process held about 3.6 GB at 784 units and 4.5 GB at 900. Since commit 0173fc5 it factors a sparse matrix once (scipy's splu) and finds each terminal's own resistance a block of 256 columns at a time. On muldiv at 784 units it then took 67 s and 0.33 GB, with the same figures to the last printed digit, and hbt_array_16 read the same as before.

With the loops of commit 9b968d0 muldiv is built at 784 units a junction (doc/muldiv.rst, Loop), and every own check passed on it: the guard rule, latch-up (worst N+ distance 14.11 µm on muldiv against 20 µm), wide metal, the returns (−0.0010 % of full scale at typical and −0.0022 % at the high-end resistances), λ and the centroids. The checks ran one after another with ``nice`` while a ``signoff run`` used the other cores, so their wall times are an upper bound: guard 72.5 s, latch-up 161.0 s, wide metal 9.0 s, returns 71.3 s, λ 5.1 s and centroids 31.7 s. The CI run times them again in its ledger (doc/run_time.rst).

hbt_array_16 is measured to its pins at the top of its straps, so its drops include the whole strap length. With 0.4 µm straps and fed from the left pins only, it read −0.416 % at the high-end values, which fails the bound, and with a left E3 strap narrowed to 0.2 µm it read −0.448 %. With the straps of commit 44a93c7 the same cases read −0.246 % and −0.337 %, and fed from the left with the left E3 strap narrowed to 0.4 µm, −0.802 %.

Second sources
--------------

``tests/test_latchup.py`` and ``tests/test_wide_metal.py`` run the kit's KLayout DRC deck (run_drc.py, flat, tables latchup, metal1, metaln and topmetal2) on the planted cases through turlix/rules/kit_drc.py and compare its verdict case by case. The deck and the own checks agree on the 19.9 and 20.1 µm cases of LU.b and on 80 of the 84 wide-metal cases. They differ, as expected, on the long N+ bar with one end 5 µm and the other 30 µm from a tie, on uncontacted p+ beside N+, on a point 21 µm away at 22.5°, and on the four wide-metal cases named above. ``tests/test_returns.py`` compares the extracted resistance of a 40 µm Metal5 strap with sheet resistance times squares and that of one via with the kit's 9 Ω, within 2 %, and the Iz error of a −74.94 µV offset with the value of exp(offset / (n VT)) − 1 written in the test (−0.2826 %).

Limits
------

The return check of muldiv stops at the edge of the array group, so the channel buses and the trunks are not in it. Both drops of a net are taken as one node. The current gain of 200 is below the 722 that one unit showed at 3.7 µA at tt and 27 °C (tests/cases/returns/unit_gain.spice), and the base drops stay under 2 µV. The latch-up check does not model the DigiSub gap of the kit's PWell derivation, and no cell of the project draws DigiSub.
