Invariants of the tiled result
==============================

A translinear loop is only as exact as its layout. Eqn. 5 of "Translinear circuits: a proposed classification" holds with the area factor λ of eqn. 6, and a process gradient cancels only where the clockwise and counter-clockwise junctions share a centroid. Three checks therefore read the GDS of every cell, through what the PDK's KLayout LVS deck extracts from it, and not the generator's intent:

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - make target
     - reads
     - bound
   * - ``make klayout-lvs``
     - the GDS and the LVS view of every cell (hbt_array_16, mirror_p_1to1, mirror_n_1to1, muldiv)
     - the deck's compare mode reports a match
   * - ``make check-lambda``
     - the deck's extracted netlist of hbt_array_16 and muldiv
     - λ = 1 exactly, for every loop
   * - ``make check-centroid``
     - the deck's database of hbt_array_16 and muldiv
     - the clockwise and counter-clockwise emitter-window centroids of every loop lie within 5 nm (one manufacturing grid step)

The deck runs once a cell, and the area-factor and centroid rules read the output of that run. .ci/run calls all three, after the guard rule and before ``signoff run``.

LVS with the kit's deck
-----------------------

``make klayout-lvs`` runs the kit's run_lvs.py through ``python3 -m turlix.rules.kit_lvs`` in compare mode, with ``--no_simplify`` so that every unit emitter and every MOS finger stays one device of its own, and with ``--spice_comments``. The folder build/lvs/CELL/ keeps the deck's log (deck.out), the extracted netlist CELL_extracted.cir and the database CELL.lvsdb. The deck ends with status 0 on a mismatch as well, so the verdict is read from its log: the line "Comparison mode: PASS (netlists match)" passes, the line of a mismatch fails, and a log with neither or both fails, as do a missing input, a non-zero status and a missing output.

Two things make the deck's run possible:

- **The LVS view** build/lvs/CELL.cdl (``python3 -m turlix.netlist CELL --lvs``). The deck's SPICE reader takes devices, not subcircuit calls of kit models, so the view turns each X line of the simulation view into M lines for sg13_hv_pmos and sg13_hv_nmos (one a finger, W the finger's width, since the deck extracts one device a finger when it does not simplify), a Q line for npn13G2 with we, le and Nx, an R line for rhigh with its body net and a C line for cap_cmim. A device with every terminal on one net is left out, because the deck leaves it out of the extraction: the 36 dummies of the array and the end dummies of the mirrors. muldiv's four calls of mirror_p_1to1 stay, and the deck's alignment flattens them into the flat layout.
- **Labels on the text purpose.** The deck reads net names only on a metal's text purpose (datatype 25), Magic reads ports on the pin purpose (datatype 2). Every pin label is written on both. muldiv's probed labels (A, B, C, K, Y, U, KC, YC, ZC, UC, RD) are written on Metal4's text purpose, where Magic reads them as labels and not as ports. The Magic LVS and extraction of ``signoff run`` pass with these labels.

Area factor
-----------

``make check-lambda`` (``python3 -m turlix.rules.area_factor CELL build/lvs/CELL/CELL_extracted.cir``) reads every npn13G2 device of the extracted netlist, assigns it to a junction of the loop description by its collector, base and emitter nets, and counts Nx × m unit emitters for it. Each device's emitter must be the unit's, 0.07 × 0.9 µm. λ is the product of the clockwise junctions' counts over the product of the counter-clockwise ones, as a fraction of whole numbers, and must be exactly 1. A device on the nets of no junction fails, unless the cell's netlist has an HBT outside the loop on the same nets with as many units: muldiv's replica diode QR (RD, RD, VSS) is such a device and is listed apart. A junction with no device fails. An extracted netlist that is missing, not flat, or holds a line that the rule does not read fails.

Common centroid
---------------

``make check-centroid`` (``python3 -m turlix.rules.centroid CELL build/lvs/CELL/CELL.lvsdb``) reads the deck's database with KLayout's LayoutVsSchematic. There each npn13G2 device has its terminal nets and, as the shapes of its emitter terminal, its emitter windows (EmWind within the device, in database units of 1 nm). Each window goes to the junction of its device's nets, and the centroid of a set of windows is their area-weighted centroid, computed in exact fractions. The check passes when the clockwise and counter-clockwise centroids of every loop are at most 5 nm apart (as a distance). Windows of a device outside the loop are listed as for λ. A device on the nets of no junction, a junction without windows, a missing or unreadable database and a database without the cell fail.

Results
-------

From ``make klayout-lvs check-lambda check-centroid`` on a fresh clone of commit dec1495, after ``make -j8 all`` there (2026-12-25):

.. list-table::
   :header-rows: 1
   :widths: 16 30 18 36

   * - cell
     - kit deck (devices extracted, compared with the LVS view)
     - λ (units a junction)
     - centroids
   * - hbt_array_16
     - match, 64 npn13G2
     - 1 (16, 16, 16, 16)
     - every junction at (31.950, 31.950) µm, so the two sets are 0 nm apart
   * - mirror_p_1to1
     - match, 24 sg13_hv_pmos fingers
     - (no loop)
     - (no loop)
   * - mirror_n_1to1
     - match, 16 sg13_hv_nmos fingers
     - (no loop)
     - (no loop)
   * - muldiv
     - match, 65 npn13G2, 165 MOS fingers, 1 rhigh, 3 cap_cmim
     - 1 (16, 16, 16, 16), with QR outside the loop
     - every junction at (47.420, −271.180) µm, 0 nm apart

The deck's runs took 3.4 to 4.7 s a cell, and the three targets 18 s together. Every junction's centroid lies on the array centre because the interleave is point-symmetric (doc/primitives.rst), so the two sets of every loop coincide exactly and not only within the grid step.

The one-junction fault
----------------------

tests/faults/q1_double_emitter.patch draws and netlists every unit of Q1 with two unit emitters (Nx=2) and widens the array's x pitch to 9.1 µm so that the wider units fit. Layout and netlists agree, so both LVS runs and DRC stay clean (``signoff run signoff/muldiv.toml --only drc,lvs,pex`` on a patched copy passed all three), but λ = 2 and Iz is half of Ix·Iy/Iu. Two [[fault]] entries of signoff/muldiv.toml plant it: q1_double_emitter_transfer must fail spec:transfer_error, and q1_double_emitter_lambda runs ``make check-lambda``, which must print "lambda = 2". In the whole ``signoff run signoff/muldiv.toml`` of .ci/run on a fresh clone of dec1495 (2026-12-25) both were caught. spec:transfer_error read 49.99 % at ss_wcs_cold (49.98 to 49.99 % over the five corners, against at most 3 %), and the command exited with status 2 and printed "lambda = 2". The four muldiv faults together took 180 s of that run.

Tests
-----

- tests/test_kit_lvs.py: the verdict line of a match and of a mismatch, a log with no verdict or two, the five centroid cases matching their views, a unit moved to a wrong emitter net (mismatch, exit status 1), a missing layout and a garbled view.
- tests/test_area_factor.py, on the netlists under tests/cases/area_factor/ (written by write_cases.py there, and compared with its output): 16 units a junction (λ = 1), one Nx=2 unit in the clockwise set (λ = 17/16) and in the counter-clockwise set (16/17), a missing unit (16/15), a junction with no device, a device on an unknown net, merged devices of m = 16, an emitter twice the unit's length, muldiv with and without its replica, a line cut short, a subcircuit call and a missing file. One case is the deck's extraction of a freshly drawn hbt_array_16, whose counts the test compares with a plain count of the netlist's lines: 64 devices, 16 on each junction's ports, each Nx=1 and m=1.
- tests/test_centroid.py, on hbt_array_4 layouts drawn by tests/cases/centroid/write_cases.py (4 junctions of 4 units with a ring of dummies) and run through the deck: the interleave (passes), a swap of a Q1 and a Q2 unit, both clockwise (passes), one unit moved by one site into the ring, once in the clockwise and once in the counter-clockwise set (fails, 7.1/8 µm = 887.5 nm), and the row-major placement (fails). For the row-major case the test compares both centroids with the ones computed by hand from the placement's site grid (7.1 µm pitch, a window centred on its site): clockwise at y = 1.5 × 7.1 = 10.65 µm, counter-clockwise at 3.5 × 7.1 = 24.85 µm, 14.2 µm apart. The 5 nm limit is tested on windows given directly: 5 nm along x and 3 nm by 4 nm pass, 5.1 nm and 3 by 4.1 nm fail, with either set off.
- tests/test_netlist.py: the LVS view's lines (one Q a unit without the dummies, one M a finger, R and C lines, the kept mirror calls) and its failures on a model without an LVS form or a bad count.

Limits
------

- The centroid check weighs the emitter windows only. The collector and base diffusions and the heat sources around the array are not part of it. The gradient test of muldiv (doc/loop_proof.rst) simulates what a linear Is gradient does to the compiled and to a row-major placement.
- The area factor counts drawn unit emitters. Base-width and other local variations enter only through the Monte Carlo row.
- The compare with ``--no_simplify`` pairs fingers and units one by one. The deck's default compare, which merges them first, was run once outside make on muldiv and matched too, but it is not part of ``make``.
