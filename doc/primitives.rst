Primitives
==========

The primitives are the cells from which the translinear blocks are built. Each is its own cell with its own views, and is signed off on its own through signoff/primitives.toml.

hbt_array_16
------------

The array holds the four junctions of the muldiv loop (Q1 to Q4), each of 16 npn13G2 units (Nx=1, emitter 0.07 × 0.9 µm). The 64 units sit on an 8 × 8 grid in a common-centroid interleave, in which the lower half of the grid is the upper half turned by 180°, so the centroid of every junction lies exactly at the array centre. A ring of 36 dummy units surrounds them, and a closed, contacted ptap ring surrounds the dummies. Every dummy has collector, base and emitter tied to VSS, which is the substrate ring.

.. list-table::
   :header-rows: 1

   * - port
     - net
   * - C1 to C4
     - collector of junction 1 to 4 (Q1 to Q4 of muldiv)
   * - B1 to B4
     - base of junction 1 to 4
   * - E1 to E4
     - emitter of junction 1 to 4
   * - VSS
     - substrate ring, dummies and the substrate terminal of every unit

The unit pitch is 7.1 µm in x and y. The pSD outline of the PCell is 6.70 µm wide, and rule pSD.b asks 0.31 µm between outlines that do not merge, so a pitch between 6.69 and 7.01 µm fails DRC. In y the outlines overlap by 0.01 µm and merge.

Each unit terminal is raised to a short Metal3 stub. The stubs reach horizontal Metal4 tracks, one track a net in every row (bases at the bottom, then VSS, emitters and collectors). The tracks end on vertical Metal5 straps on both sides of the array, and every net has a pin on both of its straps, so that a user feeds each bus from both sides and a drop along it acts as a gradient that the common centroid cancels. The VSS tracks also drop to the ring's Metal1 on both sides.

An emitter strap carries its junction's whole current along the array, so its width follows its length. It is at most 100 squares long and at least 2 µm wide (2 µm in hbt_array_16, 4.13 µm at 58 rows and 4.41 µm at 62 rows), and the Via4 array at each track crossing fills the strap's width. The base, collector and VSS straps are 0.4 µm wide. From the array outwards the straps are ordered B2, B3, VSS, E1, E4, E2, B1, E3, B4 and C1 to C4, so that each base strap stands just outside the emitter strap on the same net of muldiv (doc/muldiv.rst).

The own return check at the kit's high-end resistances (doc/layout_checks.rst):

.. list-table::
   :header-rows: 1

   * - cell
     - straps
     - fed from
     - Iz error (% of full scale)
   * - hbt_array_16
     - all 0.4 µm (before 44a93c7)
     - both sides
     - −0.283
   * - hbt_array_16
     - all 0.4 µm (before 44a93c7)
     - left side
     - −0.416
   * - hbt_array_16
     - emitters 2 µm (44a93c7)
     - both sides
     - −0.178
   * - hbt_array_16
     - emitters 2 µm (44a93c7)
     - left side
     - −0.246
   * - hbt_array_784
     - all 0.4 µm (before 44a93c7)
     - both sides
     - −0.678
   * - hbt_array_784
     - emitters 4.13 µm (44a93c7)
     - both sides
     - −0.085
   * - hbt_array_900
     - all 0.4 µm (before 44a93c7)
     - both sides
     - −0.723
   * - hbt_array_900
     - emitters 4.41 µm (44a93c7)
     - both sides
     - −0.084

The PCell's p+ Activ ring around each unit carries no contact of its own. Every unit gets a contact on the middle of the left and right sides of that ring, 2.0 µm below its centre, and a 0.3 µm Metal1 strap along each row joins the contacts to the Metal1 of the array ring. Without them the collectors in the centre of the array lie 33 µm from the nearest contacted tie, past the 20 µm of LU.b. The ties were first stacked up to each row's VSS track. That split the VSS tracks at every unit and added 1,517 resistors to signoff's extraction of muldiv (4,346 against 2,829 at commit a6d66f8). The start-up deck at tt then took 211 s on one core in place of 162 s, and the whole .ci/run of commit 9e3f8f4, pinned to two cores, took 62.2 minutes. The strap adds 266 resistors, and the same deck took 173 s. The kit's deck does not see this, because it takes any p+ area as a tie, contacted or not (doc/layout_checks.rst).

The own guard-ring and dummy rule (``make check-guard``) reads the GDS and requires an occupied site on all eight sides of every active unit and a closed substrate ring around all units.

The rule first splits the emitter windows of the cell into groups. Two windows belong to one group when they lie within 1.5 site pitches of each other on both axes, the pitch being the most common spacing of adjacent windows. A group of two or more windows is an array and is judged in full, inside a closed ring of its own. A lone window, such as the replica diode of muldiv, is listed by position as an HBT outside any array and is not judged. A unit is a dummy only when its collector, base and emitter are all on the ring's net. A unit with only its emitter there is active (Q1 and Q4 of muldiv), and any other partial tie is a finding.

The rule has known limits, found by reading its code and not yet covered by a test case:

- the 1.5-pitch bound comes from the pitch most common in the cell, so an array drawn at more than 1.5 times that pitch falls apart into lone HBTs (listed, not judged), and two lone HBTs close together, or one with Nx = 2, form a group of their own and are judged as an array;
- collector and base are found by their contacts inside each unit's TRANS area (collector on n+ Activ, base on nSD.block, as in the kit's LVS deck), so an HBT drawn without these layers is reported and counted as active;
- any contacted tap counts as the ring's net, and the ring's quality (one contact in all, a gap in its Metal1) is not checked;
- isolation layers other than NWell are not looked at, so a ring cut by another such layer may pass;
- units with Nx = 2 are reported as off the grid rather than as wrong devices, and in rare layouts it fails with "can't infer" where the array is sound.

Merge exactness
~~~~~~~~~~~~~~~

The muldiv benches run on a merged copy of the extracted netlist, in which the units of a junction are one kit npn13G2 instance with m = n (doc/muldiv.rst, Merged junctions). The same merge is checked on hbt_array_16, whose extraction signoff makes in every run. The bench exactness (``python3 -m turlix.bench.exactness hbt_array_16``) writes two decks into its run folder, one on the extracted netlist and one on its merged copy, which holds four instances with m = 16 and leaves out the 36 dummies. In both decks the collector and base of each junction are forced to one VBE, and every emitter and VSS are grounded. The VBE of a junction is the one at which it carries its mid-scale current in muldiv when diode-connected, at tt and 27 °C.

.. list-table::
   :header-rows: 1

   * - junction
     - VBE
     - collector current at tt
   * - Q1, Q3
     - 0.6713 V
     - 20.0014 µA
   * - Q2, Q4
     - 0.6529 V
     - 9.9866 µA

Both decks run with gmin = 1e-15 S, rshunt = 1e18 Ω, reltol = 1e-6, vntol = 1 nV and abstol = 1 fA. The default gmin and any rshunt leak from every unit, so 16 unmerged units would leak 16 times what one merged instance does. The figure error_pct is the greatest magnitude of Ic(merged) − Ic(unmerged) over the four junctions, in percent of Ic(unmerged). The bench fails on a failed simulation, on a missing or garbled output file, on ports other than the junctions' and VSS, and on a header that selects the HBT mismatch models.

Magic gives the HBT wires no resistance and the array holds no replica, so the check covers the count and the nets of every merged instance. Junctions on several pieces of a net and HBTs outside the loop are covered by tests/test_merge.py. With every merged instance written with m = 17 in a copy of turlix/merge.py, the figure read 6.25 % on the extraction of the run of commit 8b7fde3, as it did with Q2 alone written so, and ``signoff sim signoff/primitives.toml exactness --corner tt`` on a copy of that tree with the first change reported merge_exactness as missed. tests/test_exactness.py repeats the first case on the schematic netlist.

Rows
~~~~

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - bound
     - reason
   * - vbe_spread
     - highest less lowest junction VBE, each junction diode-connected at 1 µA
     - ≤ 0.05 mV at every corner
     - 0.05 mV is 0.2 % of a junction current at 27 °C
   * - vbe_sigma
     - σ of VBE(Q1) − VBE(Q4) over 40 mismatch samples at tt
     - ≤ 1.2 mV
     - the PDK's area factor (σ = 10 % a unit) gives VT·0.1·√(2/16) = 0.91 mV, and a 40-sample estimate spreads by 11 %
   * - leakage
     - highest collector current of a junction at VBE = 0 and VCB = 1 V
     - ≤ 2 nA at every corner
     - about 85 pA a unit at 125 °C, 0.004 % of the muldiv full scale for 16 units
   * - merge_exactness
     - greatest difference of merged and unmerged collector current of the four junctions, in percent (Merge exactness)
     - ≤ 0.001 % at tt
     - the merge is exact at every corner by the scaling of VBIC, so one operating point shows that the copy is written right

Mirrors
-------

mirror_p_1to1 and mirror_n_1to1 are 1:1 low-voltage cascode mirrors of sg13_hv_pmos and sg13_hv_nmos (the pmosHV and nmosHV PCells). M1 and M2 are the mirror pair, with their gates on IN; M3 and M4 are their cascodes, with their gates on VC. The input current enters at IN, the drain of M3, which is tied to the gates of M1 and M2, and the output leaves at OUT, the drain of M4. VC is biased from outside, so that M1 and M2 keep a few hundred mV across them.

.. list-table::
   :header-rows: 1

   * - port
     - net
   * - VDD (mirror_p) or VSS (mirror_n)
     - sources of M1 and M2, the well or substrate ties, and the dummies
   * - IN
     - input: drain of M3, gates of M1 and M2
   * - OUT
     - output: drain of M4
   * - VC
     - cascode gates of M3 and M4

``make sizing`` writes build/primitives/sizing.md with the sizes, gate areas, inversion levels, gm/ID, overdrives and VDS,sat of each device and the predicted ratio σ. The sizing function (mirror_plan in turlix/sizing/kit.py) takes the gate area from the PDK's Pelgrom constants for a ratio σ goal (0.15 % for the PMOS, 0.5 % for the NMOS) at gm/ID = 9 /V, and the aspect ratio from an EKV fit at 20 µA. It gives:

.. list-table::
   :header-rows: 1

   * - cell
     - M1, M2 (each)
     - M3, M4 (each)
     - ratio σ, predicted
   * - mirror_p_1to1
     - W 240 µm, L 6.4 µm, 4 instances of 2 fingers of 30 µm
     - W 120 µm, L 1 µm, 2 instances of 2 fingers
     - 0.149 %
   * - mirror_n_1to1
     - W 96 µm, L 8 µm, 2 instances of 2 fingers of 24 µm
     - W 96 µm, L 1 µm, 2 instances of 2 fingers
     - 0.325 %

The sizing function makes the NMOS mirror pair at least 8 µm long although its σ goal is loose, because the hv NMOS has a low output resistance and the cascoded output must stay above the 10 MΩ of its row; sized by σ alone (L = 5.3 µm), the pair gave 12.9 MΩ at tt on the schematic (``signoff sim --schematic --corner tt``, 2026-12-24) against 26.2 MΩ at 8 µm, and the hot corners lie about a quarter below tt.

Two checks compare the sizing with a second source. ``tests/test_sizing.py`` simulates one instance of M1, diode-connected at its share of 20 µA on the PDK's tt model, and compares gm/ID with the EKV figure within 15 % (run of 2026-12-24: 8.84 /V simulated against 8.88 /V for the PMOS, 8.98 against 9.02 for the NMOS). The 40 mismatch samples of the schematic (``signoff sim signoff/primitives.toml mirror_p --schematic``, 2026-12-24) gave a ratio σ of 0.154 % for the PMOS and 0.304 % for the NMOS, against 0.149 % and 0.325 % predicted.

Layout
~~~~~~

Each cell has two rows of PCells (ng = 2, so source, drain, source strips): the mirror pair above, the cascodes below. The input and output instances are interleaved in each row, ABBABAAB for the PMOS pair and ABBA elsewhere (A the input side, B the output side), and a dummy of the same size stands at both ends of every row, with gate, drain and source on the rail. The gates of each instance are joined by a contacted poly bar above its fingers.

Horizontal Metal2 tracks cross each row, one or two for every net of the row, and take up the strips of their net through Via1. The tracks run left, over the tap ring, to one vertical Metal3 column a net; the ports' columns carry the pins at their lower ends. The rail's tracks also land on the ring as they cross it.

A closed tap ring (ntap in an NWell that covers the whole cell for the PMOS, ptap for the NMOS) surrounds both rows, and a tap strip runs across the ring between the rows, so that every source and drain lies within the 20 µm of LU.a and LU.b. Without the strip, drc of mirror_p_1to1 found 14 LU.a errors. Thick gate oxide covers each row with its gate bars.

The cascode row is much narrower than the mirror row, so the cells are larger than they need be (mirror_p_1to1 10,882 µm², mirror_n_1to1 6,581 µm²). Folding the cascodes into the mirror row's width is left for a later issue.

``tests/test_mirror_layout.py`` builds both cells and checks the pins, one PCell a netlist device, the closed ring and strip, the 20 µm reach of the taps over all device Activ, and thick oxide over every gate.

Rows
~~~~

.. list-table::
   :header-rows: 1

   * - row
     - bound
     - reason
   * - mirror_p_ratio_error
     - within ±0.1 % at every corner
     - four PMOS ratios enter Iz, small against the 3 % transfer budget
   * - mirror_p_output_resistance
     - ≥ 30 MΩ at every corner, OUT from 0.5 V to vdd − 0.5 V
     - 0.6 V of supply moves the 20 µA output by at most 0.1 %
   * - mirror_p_ratio_sigma
     - ≤ 0.2 % over 40 samples at tt
     - the 0.79 % loop σ leaves about 0.2 % to each of four PMOS ratios
   * - mirror_n_ratio_error
     - within ±0.5 % at every corner
     - the NMOS mirror only biases followers and sinks
   * - mirror_n_output_resistance
     - ≥ 10 MΩ at every corner, OUT from 0.5 V to 2.0 V
     - a 1 V move of a sink node changes its bias by at most 0.5 %
   * - mirror_n_ratio_sigma
     - ≤ 0.7 % over 40 samples at tt
     - bias mirrors near 0.5 %, with the spread of a 40-sample estimate

Sign-off run
------------

The kit's KLayout LVS of all three cells and the area factor and centroids of hbt_array_16 are in doc/invariants.rst.

The whole ``signoff run signoff/primitives.toml`` of 2026-12-24, on the cells built from this tree, ended SIGNOFF PASS in 22 s on 2 cores: drc, lvs and pex pass for all three cells, both faults are caught, and every row is met on the extracted netlists.

.. list-table::
   :header-rows: 1

   * - figure
     - worst over corners
     - where
   * - vbe_spread
     - 1.5e-8 mV
     - tt (zero to rounding: Magic gives the HBT wires no resistance)
   * - vbe_sigma
     - 0.911 mV (hand calculation 0.914 mV)
     - tt, 40 samples
   * - leakage
     - 1.44 nA
     - ff_bcs_hot
   * - mirror_p_ratio_error
     - 0.0033 %
     - ff_bcs_hot
   * - mirror_p_output_resistance
     - 73.3 MΩ
     - ss_wcs_hot
   * - mirror_p_ratio_sigma
     - 0.141 %
     - tt, 40 samples
   * - mirror_n_ratio_error
     - 0.073 %
     - ff_bcs_hot
   * - mirror_n_output_resistance
     - 19.5 MΩ
     - ff_bcs_hot
   * - mirror_n_ratio_sigma
     - 0.396 %
     - tt, 40 samples

The extracted NMOS σ of 0.396 % lies 22 % above the predicted 0.325 %, about two standard errors of a 40-sample estimate; a 300-sample run has not been made.

The run of commit 8b7fde3, with the exactness bench, ended SIGNOFF PASS in 95 s on two cores, with every check passed and all three faults caught. merge_exactness read 9.7e-8 % at tt, at Q4, and the bench took 0.52 CPU-seconds for both decks. The run of commit 30c2a7d, the bench's first, gave the same figure.
