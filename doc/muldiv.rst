muldiv
======

muldiv is the one-quadrant multiplier/divider Iz = Ix·Iy/Iu, built on the translinear quadruple of Fig. 2A(i) of "Translinear circuits: a proposed classification". Q1 and Q2 form the clockwise side of the loop and Q3 and Q4 the counter-clockwise side, so eqn. 5 of that letter gives Ix·Iy = λ·Iz·Iu, with λ = 1 because every junction has the same number of unit emitters (eqn. 6). The block is built at 784 units a junction, laid out flat, and every row of the specification is run on the netlist that signoff extracts from the layout.

Ports
-----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - VDD
     - supply
     - 3.0 to 3.6 V
   * - VSS
     - ground
     - substrate, dummies and every NMOS bulk
   * - IX, IY, IU
     - input
     - current drawn out of the pin by an external sink into a cascoded PMOS diode (Ix and Iy 1 to 20 µA, Iu = 10 µA)
   * - IZ
     - output
     - Iz sourced into the load, which holds the pin near 1.5 V

The ripple row is met with input sinks that add no capacitance at IX, IY and IU, as the ripple bench draws them. Capacitance from these pins to VSS adds to the shift of the mean Iz under supply ripple, and enough of it makes the block miss the row.

Loop
----

Every precision current is a collector current. Ix, Iy and Iu are forced into the collectors of Q1, Q2 and Q4 by mirror_p_1to1 cells, and the collector current of Q3 is read by a fourth mirror_p_1to1 whose output is IZ. Base currents therefore do not enter the transfer function.

.. list-table::
   :header-rows: 1

   * - junction
     - collector
     - base
     - emitter
     - collector current
   * - Q1
     - KC
     - A
     - VSS
     - Ix, from the mirror into K
   * - Q2
     - YC
     - B
     - A
     - Iy, from the mirror into Y
   * - Q3
     - ZC
     - B
     - C
     - Iz, read by the output mirror from Z
   * - Q4
     - UC
     - C
     - VSS
     - Iu, from the mirror into U

The 3,136 units (784 a junction) sit in the common-centroid interleave of the loop array with its ring of dummies, each unit one npn13G2 instance with Nx = 1. Each collector has an sg13_hv_nmos cascode, whose drain is the loop's high-impedance node (K, Y, Z or U).

Three loops hold the collector currents. Each is negative, and each has one high-impedance node, which carries a compensation network to VSS (Compensation, below).

.. list-table::
   :header-rows: 1

   * - loop
     - node
     - path
     - sense
   * - Q1
     - K
     - follower FA from K to A against the fixed sink SA, the base of Q1
     - K up, A up, Q1 current up
   * - Q2
     - Y
     - follower FB from Y to B, the base of Q2, whose emitter sits on A
     - Y up, B up, Q2 current up
   * - Q4
     - U
     - follower FC from U to C against the fixed sink SC, the base of Q4
     - U up, C up, Q4 current up

The followers into A and C source current against fixed sinks of 50 µA, above the largest emitter currents of Q2 (20 µA) and Q3 (40 µA). A servo that sinks at C from a non-inverting stage would close a positive loop and latch off at power-up, and the same holds at A.

Up to commit 04fe0c9 the Q1 loop ran from K through a follower to B and through Q2, as an emitter follower, to A, and the Q2 loop drew Q2's emitter current at A with a servo driven from Y through a level shift (the architecture's form). Node A was then driven by the emitter of Q2, whose resistance VT/Iy is about 26 kΩ at Iy = 1 µA. At 784 units a junction A carries the base-emitter capacitance of Q1 and Q2 and its wiring, and that pole fell inside the crossover of both loops. No set of ideal capacitors and resistors met the settling rows in the screens of Full size, below. Each loop node now drives its own junction's base through a follower, so the second pole of every loop is set by a follower biased from Iu, not by an input current. The translinear loop and its four junctions are unchanged.

Bias
----

Every bias current is mirrored from Iu, so the block has no reference of its own and needs no start-up circuit. PMOS units of 60/6.4 µm (2.5 µA each) have their gates on the IU pin, which is the gate node of the IU mirror. Four of them feed the NMOS diode NB, whose units of 100/2 µm (5 µA each) set the sinks at A, B and C and the sink of the PMOS cascode bias. The NMOS unit is wide, so that it runs near weak inversion: its VDS,sat is 0.157 V at ff, bcs, 125 °C, where V(A) falls to 0.27 V at Ix = 1 µA (build/muldiv/sizing.md).

.. list-table::
   :header-rows: 1

   * - node
     - source
     - value
   * - VC, gate of every PMOS mirror cascode
     - triode replica VCM of a mirror device under the diode replica VCC of a cascode, 5 µA
     - about 0.3 V across the mirror devices
   * - GR, gate of the Q1 and Q4 cascodes
     - NMOS diode DR over the HBT diode QR, 5 µA
     - VCE1 and VCE4 about one VBE
   * - GB, gate of the Q2 and Q3 cascodes
     - NMOS diode DG from GB down to B, 10 µA
     - VCE2 and VCE3 about one VBE, as GB tracks V(B)
   * - A
     - sink SA, 50 µA
     - the follower FA carries 30 to 49 µA
   * - B
     - sink SB, 30 µA
     - the follower FB carries about 20 µA
   * - C
     - sink SC, 50 µA
     - the follower FC carries 10 to 50 µA

DG carries 10 µA (four PMOS units). With one unit, 2.5 µA, the operating point of the merged full-size block failed in a study of the schematic at tt, from the default start and from the hand model's voltages; with four it converged at every corner.

Followers
---------

The followers are NMOS devices in the substrate, so each carries body effect. Y is the highest loop node: V(Y) = V(B) + VGS(FB), and B sits two VBE above ground, up to 1.38 V at ss, wcs and −40 °C with 784 units a junction. VDD − V(Y) is then 0.583 V at 3.0 V and 0.482 V at 2.9 V (build/muldiv/sizing.md), above the 0.5 and 0.4 V that the plan asks of the highest PMOS output. K sits one VGS above A and keeps more than 1.2 V. Before the change of loops the highest node was K, with 0.620 and 0.519 V at 784 units and 0.430 and 0.329 V at 16.

An HBT follower would leave more room, but its collector needs an NMOS cascode to stay under 1.2 V of VCE at 3.6 V, and that cascode's gate must sit at V(B) + VCE + VGS, about 2.9 to 3.0 V at ss, −40 °C. Its bias source then runs out of headroom at 3.0 V, and the collector of the HBT follower fell to 0.27 V of VCE in the first schematic. The NMOS followers were therefore kept.

Compensation
------------

Each loop node carries a series resistor and MIM capacitors to VSS. The capacitor sets the loop's crossover at gm/C, where gm is the transconductance of the loop's junction (IC/VT), and the resistor puts a zero near that crossover, which buys phase against the second poles at A, B and C and at the collector nodes. Every cmim is at most 5,625 µm², the kit's largest MIM device (MIM.g), so a large capacitor is several devices.

.. list-table::
   :header-rows: 1

   * - node
     - resistor (rhigh)
     - capacitor
     - worst crossover and phase margin, schematic study
   * - K
     - 2 × 1.3 µm, 1.0 kΩ at tt
     - 5 cmim of 73 × 73 µm, 40 pF
     - 1.41 MHz, 61° at (20, 20) µA, ss_wcs_hot
   * - Y
     - 0.5 × 1.3 µm, about 4 kΩ at tt
     - 1 cmim of 58 × 58 µm, 5 pF
     - 10 MHz, 83° at (20, 20) µA, ss_wcs_hot
   * - U
     - 2 × 1.3 µm, 1.0 kΩ at tt
     - 5 cmim of 73 × 73 µm, 40 pF
     - 0.75 MHz, 75° at (20, 1) µA, ss_wcs_hot

The values were found on a study netlist outside the project: the schematic at 784 units with each junction merged, the wiring capacitance of the extracted earlier array added as ideal capacitors (5.5 pF at A, 7.1 pF at B, 6.0 pF at C and about 9.7 pF at each collector node, half of it coupling to the next collector track), and ideal resistors and capacitors for the compensation. The loop gain of each loop was read with the other two loops closed, by an ac source in series with the follower's gate, at (1, 1), (20, 20), (20, 1) and (1, 20) µA and at tt, ss_wcs_hot, ss_wcs_cold, ff_bcs_cold and ff_bcs_hot. The settling bench then ran on the same netlist.

The Y loop is made fast on purpose. A step of Iu moves every sink by 5 %, and with it the VGS of every follower by about 1.6 mV. The K and U loops take that out of A and C within a microsecond, but at Iy = 1 µA the Y loop is the slowest, and while it restores B, Iz stays low by about 6 %. With 10 pF at Y, Iz at (20, 1) µA went 19 % of the step beyond its final value at tt and ss_wcs_hot in the study; with 5 pF and 4 kΩ it did not go beyond it at all. A 4 µs filter on the sinks' gate line also held the overshoot to 7 %, but it slowed the start-up, and with it the operating point failed at tt, so it was dropped.

Layout
------

``make`` draws the block with turlix/layout/muldiv.py, flat in its top cell from the kit's SG13_dev PCells, and writes the floorplan beside the GDS (build/gds/muldiv.floorplan.md). The unit count comes from the loop description (designs/muldiv.py) at the count that sizing chooses, 784 a junction, so another count needs no change of code.

Every device group of turlix/sizing/muldiv.py is drawn as one row of PCell instances in its own tap ring, a ptap ring for NMOS, rhigh and the replica HBT, and an ntap ring in its own NWell for PMOS. Each group brings its nets out on Metal3 columns left of its ring, and Metal2 tracks pick up the source and drain strips across the fingers. The four signal mirrors are the mirror_p_1to1 drawing of the primitives, placed flat. The MIM capacitors take their top plate out on TopMetal1 to a Metal5 column. The groups sit on shelves in two columns, the loop array alone on the left and the other groups on seven shelves on the right, the first two of them the compensation capacitors, and below each shelf runs a channel of Metal4 buses, one for every net of that shelf. Nets that two channels share, and the six ports, run on vertical Metal5 trunks between the columns, and the pins are labelled on the trunks' top ends (Metal5, on the pin purpose for Magic and on the text purpose for the kit's KLayout deck). The nets that benches probe (A, B, C, K, Y, U, KC, YC, ZC, UC and RD) are labelled on the text purpose of their Metal4 buses, so probes such as v(xdut.zc) reach the extracted nodes by name also under a layout fault. The kit's KLayout LVS, the area factor λ and the common centroid of the loop are checked on this GDS as described in doc/invariants.rst.

The loop array is the hbt_array drawing with the muldiv nets. Its rows carry one Metal4 track for each block net (B, A, the star of the grounded emitters, C, VSS and the four collectors), where hbt_array_16 has one for each junction terminal, and the tracks are fed from Metal5 straps on both sides of the array (Full size, below). Below the array, each net's straps meet on a Metal4 bar, and each bar is fed from the channel by two Metal5 drops placed symmetrically about the array centre, so that drops along the buses act as a gradient that the common centroid cancels. The emitters of Q1 and Q4 meet on one 2 µm bar, the star, whose single drop at the array centre is their only path to VSS. The straps of one net stand side by side (the emitter strap of Q2 with the base strap of Q1 on A, that of Q3 with the base strap of Q4 on C, and the emitter straps of Q1 and Q4) and share one Metal5 foot on their bar. A base thus meets its emitter net above the foot's vias, and the drop in the foot, the bar and the drops is common to both sides of the loop. The emitter straps are as wide as doc/primitives.rst gives. As in hbt_array_16, the p+ ring of every unit is contacted on both sides and joined to the array ring by a Metal1 strap along its row, which keeps every collector within 20 µm of a contacted tie (doc/layout_checks.rst).

At 784 units with the loops of commit 9b968d0 the block measures 989.8 × 523.8 µm (0.518 mm²). The floorplan below is the one that ``make`` wrote for that commit (build/gds/muldiv.floorplan.md, positions relative to the top of the right column), copied into this page. ``make picture`` draws the block into build/gds/muldiv.png.

Earlier floorplans, at 16 units a junction with the loops of commit 04fe0c9: the block measured 356.2 × 421.8 µm (0.150 mm²) before commit 9be5b34 gave the array a column of its own, 474.8 × 373.0 µm after it, and 465.2 × 373.0 µm with the shared tracks of commit 79483f7 (CI run of commit 11a3db4). With those loops at 784 units it measured 832.6 × 450.2 µm.

.. list-table::
   :header-rows: 1

   * - shelf
     - group
     - contents
     - x, y (µm)
     - width × height (µm)
   * - 1
     - array
     - Q1 to Q4, 784 units each, dummy ring, ptap ring, feed bars
     - -508.6, -430.0
     - 451.6 × 430.0
   * - 2
     - CK1
     - 1 x cap_cmim w=73u l=73u
     - 0.0, -0.4
     - 80.2 × 75.2
   * - 2
     - CK2
     - 1 x cap_cmim w=73u l=73u
     - 83.2, -0.4
     - 80.2 × 75.2
   * - 2
     - CK3
     - 1 x cap_cmim w=73u l=73u
     - 166.4, -0.4
     - 80.2 × 75.2
   * - 2
     - CK4
     - 1 x cap_cmim w=73u l=73u
     - 249.6, -0.4
     - 80.2 × 75.2
   * - 2
     - CK5
     - 1 x cap_cmim w=73u l=73u
     - 332.8, -0.4
     - 80.2 × 75.2
   * - 2
     - CY1
     - 1 x cap_cmim w=58u l=58u
     - 416.0, -0.4
     - 65.2 × 60.2
   * - 3
     - CU1
     - 1 x cap_cmim w=73u l=73u
     - 0.0, -87.2
     - 80.2 × 75.2
   * - 3
     - CU2
     - 1 x cap_cmim w=73u l=73u
     - 83.2, -87.2
     - 80.2 × 75.2
   * - 3
     - CU3
     - 1 x cap_cmim w=73u l=73u
     - 166.4, -87.2
     - 80.2 × 75.2
   * - 3
     - CU4
     - 1 x cap_cmim w=73u l=73u
     - 249.6, -87.2
     - 80.2 × 75.2
   * - 3
     - CU5
     - 1 x cap_cmim w=73u l=73u
     - 332.8, -87.2
     - 80.2 × 75.2
   * - 4
     - MX
     - mirror_p_1to1, IX into K
     - 0.0, -167.1
     - 156.6 × 69.5
   * - 4
     - MY
     - mirror_p_1to1, IY into Y
     - 159.6, -167.1
     - 156.6 × 69.5
   * - 4
     - RZK
     - 1 x rhigh w=2u l=1.3u
     - 319.2, -167.1
     - 9.7 × 5.8
   * - 4
     - RZY
     - 1 x rhigh w=0.5u l=1.3u
     - 331.8, -167.1
     - 8.2 × 5.8
   * - 4
     - RZU
     - 1 x rhigh w=2u l=1.3u
     - 343.0, -167.1
     - 9.7 × 5.8
   * - 5
     - MU
     - mirror_p_1to1, IU into U
     - 0.0, -259.2
     - 156.6 × 69.5
   * - 5
     - MZ
     - mirror_p_1to1, Z out to IZ
     - 159.6, -259.2
     - 156.6 × 69.5
   * - 6
     - PB
     - 4 x sg13_hv_pmos w=60u l=6.4u ng=2
     - 0.0, -310.0
     - 66.2 × 35.6
   * - 6
     - PR
     - 2 x sg13_hv_pmos w=60u l=6.4u ng=2
     - 69.2, -310.0
     - 37.3 × 35.6
   * - 6
     - PG
     - 4 x sg13_hv_pmos w=60u l=6.4u ng=2
     - 109.5, -310.0
     - 66.2 × 35.6
   * - 6
     - VCM
     - 1 x sg13_hv_pmos w=10u l=6.4u ng=1
     - 178.7, -310.0
     - 16.1 × 15.6
   * - 6
     - VCC
     - 1 x sg13_hv_pmos w=30u l=1u ng=1
     - 197.8, -310.0
     - 10.7 × 35.6
   * - 7
     - C1
     - 2 x sg13_hv_nmos w=20u l=1u ng=2
     - 0.0, -355.9
     - 15.7 × 14.5
   * - 7
     - C2
     - 2 x sg13_hv_nmos w=40u l=1u ng=4
     - 18.7, -355.9
     - 21.2 × 14.5
   * - 7
     - C3
     - 2 x sg13_hv_nmos w=40u l=1u ng=4
     - 43.0, -355.9
     - 21.2 × 14.5
   * - 7
     - C4
     - 2 x sg13_hv_nmos w=20u l=1u ng=2
     - 67.2, -355.9
     - 15.7 × 14.5
   * - 7
     - FA
     - 2 x sg13_hv_nmos w=50u l=1u ng=2
     - 86.0, -355.9
     - 15.7 × 29.5
   * - 7
     - FB
     - 2 x sg13_hv_nmos w=50u l=1u ng=2
     - 104.7, -355.9
     - 15.7 × 29.5
   * - 7
     - DG
     - 1 x sg13_hv_nmos w=10u l=1u ng=1
     - 123.4, -355.9
     - 9.5 × 14.5
   * - 8
     - NB
     - 2 x sg13_hv_nmos w=100u l=2u ng=4
     - 0.0, -411.6
     - 26.9 × 29.5
   * - 8
     - SB
     - 6 x sg13_hv_nmos w=100u l=2u ng=4
     - 29.9, -411.6
     - 69.7 × 29.5
   * - 8
     - SV
     - 1 x sg13_hv_nmos w=100u l=2u ng=4
     - 102.6, -411.6
     - 17.6 × 29.5
   * - 8
     - SA
     - 10 x sg13_hv_nmos w=100u l=2u ng=4
     - 123.2, -411.6
     - 111.4 × 29.5
   * - 8
     - FC
     - 1 x sg13_hv_nmos w=40u l=1u ng=2
     - 237.6, -411.6
     - 12.1 × 24.5
   * - 8
     - SC
     - 10 x sg13_hv_nmos w=100u l=2u ng=4
     - 252.7, -411.6
     - 111.4 × 29.5
   * - 8
     - DR
     - 1 x sg13_hv_nmos w=20u l=1u ng=2
     - 367.1, -411.6
     - 10.9 × 14.5
   * - 8
     - QR
     - 1 x npn13G2 Nx=1
     - 381.0, -411.6
     - 12.0 × 13.6

Sizing
------

``make sizing`` writes build/muldiv/sizing.md from turlix/sizing/muldiv.py. Node voltages come from an EKV form of each hv MOS device with body effect and from VBE of a unit, with figures fitted to single-device ngspice sweeps at every corner and temperature by turlix/fit_kit.py, which writes turlix/kit_figures.py. The report holds the device and bias tables, every headroom line at 3.0 V and at the 2.9 V ripple trough at the built unit count and at 900 units a junction, VCE of every HBT at both ends of the grid at every corner, and the Monte Carlo budget for every unit count that tiles inside the 4,000 emitters of npn13G2.bR.

The full size is ``FULL_SIZE_UNITS`` in turlix/sizing/muldiv.py. It is the smallest count that the common-centroid placer tiles with four equal junctions inside the 4,000 emitters, dummies included, at which a 40-sample estimate of σ(Iz)/Iz reads above 1 % with a probability of at most 1 %. The mirror term of σ(Iz)/Iz takes the ratio σ of mirror_p_1to1 that the row mirror_p_ratio_sigma measured, 0.141 % in the primitives sign-off of 2026-12-24 (commit bdc6bff), and the report lists the predicted 0.149 % beside it. With these figures the rule gives 784 units a junction (58 × 58 sites, 3,364 emitters) at a probability of 0.43 %. Sizing fails when no count qualifies.

The built count is ``UNITS`` in the same file, which the netlist, the layout and the headroom and VCE tables read. It is the full size since commit 9b968d0 (Full size, below).

tests/test_sizing_muldiv.py compares the node voltages with an ngspice operating point of the schematic at tt at (1, 1), (20, 20) and (20, 10) µA, with each junction merged into one instance of m = N. The test fails on any line more than 30 mV off.

Benches and rows
----------------

Every row of the specification is run by ``signoff run signoff/muldiv.toml`` on the merged copy of the netlist extracted from the layout (Merged junctions), and the project adds its own rows for the loop-sign, start-up and settling benches and the lowest VCE. The exactness of the copy is checked on hbt_array_16 (Merged junctions). The decks under benches/ are plain ngspice decks. Each bench is a signoff command, ``python3 -m turlix.bench.merged DECK --post SCRIPT``, which writes the merged copy and the run deck (run.sp) into the run folder and runs the deck on it. The decks write their data with wrdata, and turlix/bench/ measures them, so each figure is picked by code that has its own tests.

.. list-table::
   :header-rows: 1

   * - bench
     - what it does
     - rows
   * - transfer
     - one dc sweep over the 25 grid points in a serpentine order
     - transfer_error
   * - drift
     - mid-scale op at the corner's temperature and at 27 °C
     - drift
   * - supply
     - dc sweep of VDD from 3.0 to 3.6 V in 10 mV steps at mid-scale
     - supply_change
   * - ripple
     - 200 mV, 50 MHz square wave on VDD, mean of Iz over 10 whole periods from a rising edge after 0.6 µs
     - ripple_shift
   * - mid
     - mid-scale op, 40 mismatch samples at tt
     - mc_sigma
   * - vce
     - the grid sweep at VDD of 3.0, 3.3 and 3.6 V, VCE of Q1 to Q4 and QR
     - vce_max, vce_min
   * - isupply, ac
     - VDD current at Ix = Iy = 20 µA, and −3 dB frequency of Iz from Ix at mid-scale
     - supply_current, bandwidth (stretch)
   * - startup
     - VDD ramped from 0 over 10 µs at the four grid corners, inputs drawn by sinks with compliance, for 150 µs at (1, 1) and (1, 20) µA and 30 µs at the others
     - startup_error
   * - settling
     - 5 % steps of Ix, Iy and Iu at (1, 1), (20, 20) and (20, 1) µA, each followed for 29 µs at (1, 1) µA and 5 µs at the other pairs; one transient a pair steps each input up and back in turn, and one dc sweep a pair gives the three references
     - settling_final, settling_overshoot, settling_ringing
   * - loopsign
     - a kick of 1 % of the node's current into K, Y and U in a copy of the netlist, at mid-scale and (20, 1) µA for 5 µs and at (1, 1) µA for 15 µs, each followed by 4 µs of recovery; the three kicks of a pair come one after another in one run, each a window's length after the last one's recovery
     - loop_return, loop_answer_low, loop_answer_high
   * - gradient
     - mid-scale op of the merged copy with each junction at m = N and at m = Σ(1 + g·r) over its units, for the compiled and for the row-major unit positions, at tt (doc/loop_proof.rst)
     - gradient_hold, gradient_reference, gradient_model_agreement

The vce bench takes three supply levels, because ngspice solves the first point of each inner sweep of a nested dc from scratch, and with finer supply steps one of those restarts failed at tt. Every VCE moved monotonically with VDD in a 13-level probe at tt.

The loop-sign bench answers two questions. The node must return after the kick (loop_return), and Iz must move by the share of the kick that the kicked loop's own junction takes (loop_answer_low and loop_answer_high). A positive loop whose operating point lands on its latched state returns to that state, so only the second figure catches it. On a copy with the positive servo at C, loop_answer_low read −7.6.

Every simulation runs with ``rshunt=1e12``, ``itl1=1000`` and ``itl2=500`` (signoff/muldiv.toml). The 36 dummy HBTs have every terminal on VSS, and their internal nodes made the operating point singular at ss_wcs_hot. The resistors draw at most 4 pA a node. The grid sweep of vce lost a step at ff_bcs_cold with the default 50 iterations a dc point.

Merged junctions
----------------

Magic gives the wires to the HBTs no resistance, so every unit of a junction lands on the same collector, base and emitter nets of the extracted netlist. In VBIC every current scales with the instance's area and every resistance with its inverse, so units in parallel on common nets sit at the same internal voltages and behave exactly as one instance of their summed area. turlix/merge.py writes a copy of the extracted netlist in which the units of a junction that share all four nets and agree in Nx, we and le are one kit npn13G2 instance with m = n. The fully shorted dummies are left out, and the replica QR and every other line pass through unchanged. A junction whose units land on several pieces of a net (NET and NET__*) becomes one instance for each piece, so the copy stays exact with "rc" extraction. The junction of each instance is found from the loop description, as in the area-factor rule, and the copy fails on an HBT that belongs to no junction and is no replica, on a line that it cannot read and on a missing netlist. Each run folder keeps merged.spice and merge.txt, the list of the merged instances, beside run.sp. On the 16-unit block the copy has four instances with m = 16 and leaves out 36 dummies. Under the fault q1_double_emitter Q1 merges to one Nx = 2 instance with m = 16, so λ = 2 survives the merge (Results).

The kit draws the area of every npn13G2 instance as agauss(1, 0.1, 1), and the sum of n such draws is n·(1 + 0.1·z/√n) with z standard normal. Where the run's header selects the kit's HBT mismatch models, each merged instance therefore carries mm_ok = 0, which switches the kit's own draw off, and m = {n*agauss(1,0.1/sqrt(n),1)}. The copy is then exact in distribution, though not sample for sample. The hv MOS devices switch their mismatch with the same mm_ok parameter, so it is placed on merged HBT instances alone, and the mirrors keep the kit's draws.

The benches switch off the self-heating of the merged junctions (selft = 0 on each merged instance, ``BENCH_SELF_HEATING`` in turlix/merge.py). A unit of the full-size block dissipates at most 31 nW (40 µA at 1.2 V over 784 units), which the kit's thermal resistance of a unit, about 11.6 K/mW, turns into 0.4 mK. With the thermal node on, the operating point of the merged full-size block failed in Newton's iterations in several benches after the change of loops: the npn13G2 temperature limiter received a NaN, and gmin and source stepping gave up. Where the operating point with the node on does converge, the two agree: on the extraction of commit 9b968d0 at tt and mid-scale, Iz was 20.00287 µA with selft = 1 and with selft = 0, and V(A) moved by 70 µV (one op each, ngspice, outside CI). The exactness check and the merge study keep the kit's default in both copies.

The copy is exact for the extracted netlist and no more. The resistance of the real wires to the units, which Magic does not extract, is bounded by the own return check (``make check-returns``, doc/layout_checks.rst). The gradient bench writes its own merged copy, in which each junction's m is the sum of its units' Is factors (doc/loop_proof.rst).

The exactness of the copy is shown by a second simulation, which compares the merged copy with the unmerged extracted netlist at one operating point. It runs on hbt_array_16 in ``signoff run signoff/primitives.toml`` (row merge_exactness, doc/primitives.rst, Merge exactness), because that cell is extracted in every CI run and its unmerged netlist stays at 16 units a junction, while an unmerged operating point of muldiv grows with the unit count. Up to commit cfb7c46 the bench solved the mid-scale operating point of the merged and the unmerged extracted muldiv and compared Iz, both with gmin = 1e-15 S, rshunt = 1e18 Ω and reltol = 1e-6. With ngspice's default gmin and the project's 1 TΩ rshunt, every unit leaks through its own junctions and internal nodes, so 16 unmerged units leak 16 times what one merged instance does. With rshunt = 1e12 Ω the two copies were 1.5e-4 % apart, and with rshunt = 1e18 Ω 1.1e-6 % (runs of the bench's command outside signoff, at tt, on the extraction of commit d18db3c). In the CI run of commit 8811a77 the row read 9.4e-7 %, and the two runs took 0.4 core-minutes. On hbt_array_16, where the check runs from commit 30c2a7d on, the row read 9.7e-8 % in the run of commit 8b7fde3, and the bench took 0.52 CPU-seconds. The array holds no replica and its extraction no resistor, so the outside HBTs and the junctions on several pieces of a net are checked by tests/test_merge.py alone.

The copy in distribution was compared once, outside CI, by ``make merge-study`` with the merge and study code of commit 8811a77 on the extraction of commit d18db3c (2026-12-25, 26 minutes on six workers). It runs the mid bench on the merged copy for 200 fixed seeds through ``signoff sim``, and then the same 200 headers on the unmerged netlist, and on both copies with the HBT draws off (mm_ok = 0 on every HBT unit and on every merged instance with m = n), so that the MOS part is compared on its own. The 95 % band of the F-test for 199 and 199 degrees of freedom is 0.757 to 1.321 in the ratio of the variances.

.. list-table::
   :header-rows: 1

   * - copy
     - HBT draws
     - samples
     - mean error
     - σ
   * - merged
     - junction draw
     - 200
     - 0.013 %
     - 4.951 %
   * - unmerged
     - kit's draw on every unit
     - 200
     - 0.112 %
     - 5.168 %
   * - merged
     - off
     - 200
     - 0.029 %
     - 0.333 %
   * - unmerged
     - off
     - 200
     - 0.029 %
     - 0.333 %

With every draw on the variance ratio is 0.918, and with the HBT draws off it is 1.000, so both pairs agree within the band. With the HBT draws off the kit draws the same MOS values in both copies seed for seed, and every merged sample lies 0.0002 % above its unmerged twin, which is the leakage offset above. A lost mirror draw (about 0.4 % at 16 units) would therefore have shown sample by sample, not only in the F-test. The merged figures equal those that ``signoff sim`` printed for the same seeds, and the first 40 unmerged samples give σ = 4.46 %, the figure of the last CI run on the unmerged netlist. At 16 units the 40-sample reading of mc_sigma moves from 4.46 % to 5.34 %, because the draws differ sample by sample. Both lie within 14 % of the 200-sample figures, against a standard error of 11 % for a σ read from 40 samples.

Results
-------

The table is the ``signoff run signoff/muldiv.toml`` of the whole .ci/run on a fresh clone of commit 263e435 at 784 units a junction with parasitics = "c" (2026-12-26, two cores, Run time). drc, lvs and pex passed, every binding row is met at every corner, mc_sigma included, and the four faults were caught. The run ended SIGNOFF OPEN, with va_match open (no Verilog-A view yet). The first run at full size, ``signoff run`` on commit 9b968d0 on eight cores, gave the same figures but for the three noted below, whose benches changed between the two.

.. list-table::
   :header-rows: 1

   * - row
     - bound
     - worst of the five corners, merged copy of the extraction
   * - transfer_error
     - ≤ 3 % of 40 µA
     - 0.198 % (ff_bcs_hot)
   * - drift
     - ≤ 2 %
     - 0.0208 % (ff_bcs_hot)
   * - supply_change
     - ≤ 0.5 %
     - 0.0154 % (ff_bcs_hot)
   * - ripple_shift
     - ≤ 1 %
     - 0.486 % (ss_wcs_cold)
   * - mc_sigma
     - ≤ 1 %
     - 0.770 % (40 samples, tt)
   * - vce_max
     - ≤ 1.2 V
     - 0.860 V (ss_wcs_cold)
   * - vce_min
     - ≥ 0.35 V
     - 0.461 V (ff_bcs_hot)
   * - supply_current (stretch)
     - ≤ 250 µA
     - 275.1 µA (missed, ff_bcs_cold)
   * - bandwidth (stretch)
     - ≥ 5 MHz
     - 0.347 MHz (missed, ss_wcs_hot)
   * - width, height (stretch)
     - ≤ 150 µm each
     - 989.8 and 523.8 µm (missed)
   * - startup_error
     - ≤ 0.5 %
     - 0.00022 % (ss_wcs_hot)
   * - settling_final
     - ≤ 0.5 %
     - 0.218 % (ss_wcs_hot; 0.2185 % on 9b968d0)
   * - settling_overshoot
     - ≤ 10 % of the step
     - 7.70 % (ss_wcs_hot; 7.69 % on 9b968d0)
   * - settling_ringing
     - ≤ 1 extremum
     - 1 (ss_wcs_hot)
   * - loop_return
     - ≤ 10 %
     - 5.01 % (ss_wcs_hot)
   * - loop_answer_low, loop_answer_high
     - 0.8 to 1.2
     - 0.8386 (ss_wcs_hot; 0.8389 on 9b968d0) to 1.004 (ff_bcs_hot)
   * - gradient_hold, gradient_reference (tt)
     - ≤ 0.2 % and ≥ 0.2 %
     - 0 % and 4.06 %
   * - gradient_model_agreement (tt)
     - 0.9 to 1.1
     - 0.99987

The settling overshoot and the extremum are the Iy step at (1, 1) µA; the final error is the Ix step at (20, 20) µA, which the 6 µs span ends before the last 0.2 % has settled. loop_answer_low reads 0.8386 at ss_wcs_hot, 0.04 inside its bound, and ripple_shift 0.486 % at ss_wcs_cold, about half its bound; both have the least margin of the binding rows.

The faults: q3_cascode_short failed spec:vce_max and spec:supply_change, q1_double_emitter failed spec:transfer_error, and ``make check-lambda`` read λ = 2 under it (faults, 318 s of the run of 9b968d0 on eight cores).

At 16 units a junction
~~~~~~~~~~~~~~~~~~~~~~

The rest of this section is the record of the block at 16 units a junction, with the loops of commit 04fe0c9 and earlier (Loop), from which the choices of reltol and of the solver below come.


The merged column is the whole .ci/run on a fresh clone of commit 8811a77 with an empty HOME (eight cores, 2026-12-25, 15.5 minutes), in which every bench but the gradient ran on the merged copy. It ended SIGNOFF OPEN. drc, lvs and pex passed, the four faults were caught, and every binding row is met but mc_sigma. The unmerged column is the same .ci/run on a fresh clone of commit d18db3c, the last on the unmerged extracted netlist. Every figure but mc_sigma agrees between the two within 0.0001 % of Iz, far inside the reltol of 1e-4, and the start-up and settling residues below 0.0003 % move in their second digit. mc_sigma differs because the draws differ sample by sample (Merged junctions). The row va_match has no bench yet. The schematic column is the run on commit cdb5ad6, made with ngspice's default reltol of 1e-3.

.. list-table::
   :header-rows: 1

   * - row
     - bound
     - merged copy, worst of the five corners
     - unmerged extracted netlist
     - schematic
   * - transfer_error
     - ≤ 3 % of 40 µA
     - 0.1155 % (ss_wcs_cold)
     - 0.1155 % (ss_wcs_cold)
     - 0.115 % (ss_wcs_cold)
   * - drift
     - ≤ 2 %
     - 0.01085 % (ff_bcs_hot)
     - 0.01078 % (ff_bcs_hot)
     - 0.011 % (ff_bcs_hot)
   * - supply_change
     - ≤ 0.5 %
     - 0.00750 % (ff_bcs_hot)
     - 0.00750 % (ff_bcs_hot)
     - 0.0074 % (ff_bcs_hot)
   * - ripple_shift
     - ≤ 1 %
     - 0.156 % (tt)
     - 0.156 % (tt)
     - 0.56 % (ss_wcs_cold)
   * - mc_sigma
     - ≤ 1 %
     - 5.34 % (missed)
     - 4.46 % (missed)
     - 4.04 % (missed)
   * - vce_max
     - ≤ 1.2 V
     - 0.851 V (ss_wcs_cold)
     - 0.851 V (ss_wcs_cold)
     - 0.850 V (ss_wcs_cold)
   * - vce_min
     - ≥ 0.35 V
     - 0.487 V (ff_bcs_hot)
     - 0.487 V (ff_bcs_hot)
     - 0.487 V (ff_bcs_hot)
   * - supply_current (stretch)
     - ≤ 250 µA
     - 227.2 µA (ff_bcs_hot)
     - 227.2 µA (ff_bcs_hot)
     - 226.8 µA (ff_bcs_hot)
   * - bandwidth (stretch)
     - ≥ 5 MHz
     - 1.66 MHz (missed, ss_wcs_hot)
     - 1.66 MHz (missed, ss_wcs_hot)
     - 1.78 MHz (missed, ss_wcs_hot)
   * - width, height (stretch)
     - ≤ 150 µm each
     - 356.2 and 421.8 µm (missed)
     - 356.2 and 421.8 µm (missed)
     - no layout
   * - startup_error
     - ≤ 0.5 %
     - 0.00008 % (ss_wcs_hot)
     - 0.00015 % (ff_bcs_cold)
     - 0.00018 % (ff_bcs_hot)
   * - settling_final
     - ≤ 0.5 %
     - 0.00024 % (ff_bcs_hot)
     - 0.00027 % (ss_wcs_hot)
     - 0.0001 % (ff_bcs_hot)
   * - settling_overshoot
     - ≤ 10 % of the step
     - 0.0250 % (ss_wcs_cold)
     - 0.0249 % (ss_wcs_cold)
     - 0.19 % (ss_wcs_hot)
   * - settling_ringing
     - ≤ 1 extremum
     - 0
     - 0
     - 0
   * - loop_return
     - ≤ 10 %
     - 0.017 % (ss_wcs_hot)
     - 0.017 % (ss_wcs_hot)
     - 0.003 % (ff_bcs_hot)
   * - loop_answer_low, loop_answer_high
     - 0.8 to 1.2
     - 0.9745 to 1.0038
     - 0.9744 to 1.0037
     - 0.978 to 1.004
   * - gradient_hold, gradient_reference (tt)
     - ≤ 0.2 % and ≥ 0.2 %
     - 0.0000012 % and 0.566 % (units kept apart)
     - 0.0000012 % and 0.566 %
     - not run
   * - merge_exactness (tt)
     - ≤ 0.001 %
     - 0.00000094 %
     - no row
     - no row

Extraction with parasitics = "rc" gives 2,829 resistors and 6,454 fF of wiring capacitance. The ripple figure falls from 0.56 % to 0.16 %, and the settling overshoot from 0.19 % to 0.025 % of the step, which points to the supply and wiring capacitance that the schematic lacks. No run separated the two.

In the merged run the fault q3_cascode_short failed spec:vce_max with 2.80 V and spec:supply_change with 5.62 %, both at ff_bcs_hot and both outside the bound at all five corners, as on the unmerged netlist. The fault q1_double_emitter failed spec:transfer_error with 49.99 % at ss_wcs_cold, and ``make check-lambda`` read λ = 2.

The first extracted runs used the default reltol of 1e-3. At ff_bcs_cold the operating point at 3.0 V then stopped with Iz 1.1 % low, and the supply row read 1.24 %, while the next supply step came back to 20.0025 µA. A PMOS mirror gate left 2 mV off moves its current by about 2 %, so signoff/muldiv.toml sets reltol to 1e-4, with which the same op agrees with the sweep at no cost in time. KLU was tried on the whole extracted run as well. It lost the operating point in runs of every binding bench but transfer, so the default solver stays. A later run with noopiter, which skips the direct Newton iterations that never converged here, gave the same figures to four digits, except the start-up and settling residues below 0.0003 %, which moved in their second digit, and took 14 % less time (Run time).

The bandwidth stretch row is missed. The gates of the 240/6.4 µm mirror pairs of mirror_p_1to1 at the IX pin and at Z are the largest capacitances on the signal path, and smaller mirrors would cost the 0.2 % ratio σ that the Monte Carlo budget needs. The poles were not simulated apart.

Extraction mode
---------------

Magic gives the wires to the HBTs no resistance in either mode, so "rc" extraction adds only the resistance of the MOS wiring. The rows were run once with both modes on the same layout and code: "rc" in the whole .ci/run on a fresh clone of commit 8bce5a9, and "c" in a ``signoff run signoff/muldiv.toml`` of the same build with parasitics = "c" on muldiv and muldiv_row_major. The table gives each row at its worst corner. A mode may leave CI only where no row moves by more than a tenth of its margin.

.. list-table::
   :header-rows: 1

   * - row
     - bound
     - "rc"
     - "c"
     - shift
     - a tenth of the margin
   * - transfer_error
     - ≤ 3 %
     - 0.1155 %
     - 0.1149 %
     - −0.0006 %
     - 0.288 %
   * - drift
     - ≤ 2 %
     - 0.01085 %
     - 0.01080 %
     - −0.00005 %
     - 0.199 %
   * - supply_change
     - ≤ 0.5 %
     - 0.00750 %
     - 0.00756 %
     - +0.00006 %
     - 0.049 %
   * - ripple_shift
     - ≤ 1 %
     - 0.156 %
     - 0.183 %
     - +0.027 %
     - 0.084 %
   * - vce_max
     - ≤ 1.2 V
     - 0.8506 V
     - 0.8500 V
     - −0.6 mV
     - 35 mV
   * - vce_min
     - ≥ 0.35 V
     - 0.4868 V
     - 0.4867 V
     - −0.1 mV
     - 14 mV
   * - startup_error
     - ≤ 0.5 %
     - 0.00008 %
     - 0.000005 %
     - −0.00007 %
     - 0.05 %
   * - settling_final
     - ≤ 0.5 %
     - 0.00024 %
     - 0.00017 %
     - −0.00007 %
     - 0.05 %
   * - settling_overshoot
     - ≤ 10 %
     - 0.0250 %
     - 0.0243 %
     - −0.0007 %
     - 1.0 %
   * - settling_ringing
     - ≤ 1
     - 0
     - 0
     - 0
     - 0.1
   * - loop_return
     - ≤ 10 %
     - 0.017 %
     - 0.033 %
     - +0.016 %
     - 1.0 %
   * - loop_answer_low, loop_answer_high
     - 0.8 to 1.2
     - 0.9745 to 1.0038
     - 0.9743 to 1.0038
     - −0.0002
     - 0.017
   * - merge_exactness (tt)
     - ≤ 0.001 %
     - 0.00000094 %
     - 0.00000101 %
     - +0.00000007 %
     - 0.0001 %
   * - supply_current (stretch)
     - ≤ 250 µA
     - 227.2 µA
     - 226.8 µA
     - −0.3 µA
     - 2.3 µA
   * - bandwidth (stretch)
     - ≥ 5 MHz
     - 1.656 MHz
     - 1.661 MHz
     - +0.005 MHz
     - missed in both
   * - mc_sigma
     - ≤ 1 %
     - 5.338 %
     - 5.338 %
     - 0.0000 %
     - missed in both

The ripple row moves most, by a third of its tenth, and no row moves by more. The muldiv benches took 35.2 CPU-minutes with "c" against 67.0 with "rc" in these two runs, 1.9 times less, counted as in doc/run_time.rst.

Since commit 9b968d0 CI builds the full size and extracts it with "c" (Full size), and every run of that commit's signoff run converged, with the self-heating of the merged junctions off (Merged junctions). At 16 units "c" stayed out of CI, because in the "c" run two runs did not finish: the gradient bench's first operating point at tt, on the unmerged netlist, and the vce bench at tt under the fault q3_cascode_short, so that fault was not caught. Both logs report a NaN in the self-heating temperature limiter of an npn13G2 before gmin stepping starts, and gmin stepping, source stepping and the transient operating point then all fail. With "rc" both converged in the run of 8bce5a9. The shunt to ground moves the failure about: without rshunt both of these converged, but the faulty vce bench failed at ss_wcs_cold and ff_bcs_cold, at its first point and at its second, and with rshunt = 1e11 the fault's vce bench converged at all five corners while the row-major gradient point failed and the shunt current at the input pins put the transfer and vce benches off their grid currents. With the 1 TΩ shunt, gmin = 1e-11 mended the faulty vce bench at tt and not the gradient point, and KLU mended both. Without the shunt, KLU failed the faulty vce bench at tt and at both cold corners. No setting was found under which every run of the "c" extraction converges, so CI keeps "rc" at 16 units a junction. The full size needs "c" (doc/run_time.rst, Full size), so this convergence failure is the first item of the scaling step.

Full size
---------

The Monte Carlo row needs 784 units a junction (Sizing). ``UNITS`` is ``FULL_SIZE_UNITS`` in turlix/sizing/muldiv.py since commit 9b968d0, so the netlist, the layout and every check build the full size, and signoff/muldiv.toml extracts it with parasitics = "c", because an "rc" extraction at this size takes about 15 minutes and every layout fault repeats it. The results of the first whole run are under Results.

The rest of this section is the record of the full size with the loops of commit 04fe0c9 (Loop), and of the studies that led to the change of loops. The run below is ``signoff run signoff/muldiv.toml`` on commit 0935905 with ``UNITS`` set to 784 and parasitics = "c" (2026-12-26, eight cores shared with other runs). It took 989 s and 66.2 CPU-minutes. The block was DRC and LVS clean and met every DC row, but its loops rang or oscillated.

.. list-table::
   :header-rows: 1

   * - check or row
     - worst at 784 units
     - result
   * - drc (npn13G2.bR included, 3,365 emitters)
     - 30 s
     - pass
   * - lvs and pex, "c"
     - 207 s
     - pass
   * - transfer_error
     - 0.205 % at ff_bcs_hot
     - met
   * - drift
     - 0.022 % at ff_bcs_hot
     - met
   * - supply_change
     - 0.024 % at ff_bcs_hot
     - met
   * - mc_sigma
     - 0.800 % (40 samples, tt)
     - met
   * - vce_max and vce_min
     - 0.849 V and 0.374 V
     - met
   * - gradient_hold and gradient_reference
     - 0 % and 4.06 %
     - met
   * - gradient_model_agreement
     - 0.9999
     - met
   * - settling, start-up and loop-sign rows
     - the loops ring or oscillate at every corner
     - missed
   * - ripple_shift
     - 112 to 522 % against 1 %
     - missed
   * - supply_current (stretch)
     - 226.7 µA
     - met
   * - bandwidth (stretch)
     - 0.91 MHz at ss_wcs_hot
     - missed
   * - width and height (stretch)
     - 832.6 × 450.3 µm
     - missed

Three of the four faults were caught in that run. The fault q3_cascode_short_vce gave no value at ss_wcs_cold, because its operating point failed from the first guess at ZC, which sits at Z under that fault. The guess has held only the loop nodes A, B, C, K, Y and U since commit 25afa12. ``signoff run signoff/muldiv.toml --only faults`` on commit 2c23232 with the same two settings then caught all four (pinned to three cores, 3,237 s, most of it the clean copy of every bench):

.. list-table::
   :header-rows: 1

   * - fault
     - caught by
     - worst at 784 units
   * - q1_double_emitter_transfer
     - transfer_error
     - 49.99 % at ss_wcs_cold
   * - q1_double_emitter_lambda
     - ``make check-lambda``
     - λ = 2
   * - q3_cascode_short_supply
     - supply_change
     - 8.22 % at ff_bcs_hot
   * - q3_cascode_short_vce
     - vce_max
     - 2.92 V at ff_bcs_hot

The operating point needs that guess at full size, also with the present loops. In a first run at 900 units (the array of commit cfb7c46), the op of the merged copy at ss_wcs_cold failed from the default start in the ac, drift, supply, ripple, settling and loop-sign benches. The npn13G2 self-heating limiter received a NaN, and gmin and source stepping both gave up. Every bench on the merged block now starts from a .nodeset of the loop nodes at mid-scale, taken from the hand model at the run's corner and supply (turlix/bench/guess.py), and ngspice releases it before the final solution.

The loops fail because the capacitance at their low-impedance nodes grows with the unit count while their gains stay. Node A, the emitter of Q2 and the base of Q1, is driven by the emitter of Q2, about 26 kΩ at Iy = 1 µA, and carried about 25 pF in the 900-unit extraction of the earlier array. Most of it is wiring: 7.3 pF to VSS, 6.1 pF to C, 5.4 pF to UC and 6.3 pF to B. Its pole then sits near 250 kHz, inside the crossover of both the Q1 loop and the Q2 loop. A study on that merged netlist added ideal capacitors and resistors to find what compensation would take:

- With the 2.4 pF of CK, CY and CU as drawn, every 5 % step oscillates.
- With 100, 50 and 50 pF more on K, Y and U, every step is stable, but the Ix and Iy steps at (20, 1) µA overshoot by 105 to 115 % of the step with two to five extrema.
- The best mix found took CK 200 pF with 1.2 kΩ in series, CY 150 pF with 1.5 kΩ, CU 70 pF, 60 pF from B to A and 500 kΩ from VDD to A. It overshot by 15 to 27 %. The current into A opened a state in which the Q1 loop stays off at start-up, and the capacitors alone would take about 285,000 µm² of MIM, above the 174,800 µm² that the kit recommends for a chip (MIM.gR).
- With A's wiring capacitance to VSS, C and UC cut by 70 % in a copy of the netlist and the compensation of the screen before it, the Ix step at (20, 1) µA overshot by 1.7 % at ss_wcs_hot and 3.0 % at tt, while the Iy step still overshot by 10.5 to 12 %.

The array of muldiv therefore shares one Metal4 track for each block net in a row since commit 79483f7 (B1 and E2 on A, B4 and E3 on C, B2 and B3 on B, E1 and E4 on the star), with 0.725 µm spaces on both sides of A and C, and each track stops at its own straps. hbt_array_N keeps a track for each terminal. In the "c" extraction at 784 units the wiring at A fell from 24.0 to 5.5 pF and at C from 24.4 to 6.0 pF, and the junctions add about 5.2 pF at each (zero bias). drc, both LVS flows and every own check passed on it, and the return check read −0.002 % of full scale at the high-end resistances.

Screens of the settling bench on that extraction at tt and ss_wcs_hot, with ideal capacitors beside the drawn ones, found no set that meets the three settling rows at both corners:

.. list-table::
   :header-rows: 1

   * - capacitance added (pF)
     - span at (20, 1) µA
     - tt: overshoot, extrema, final
     - ss_wcs_hot: overshoot, extrema, final
   * - none
     - 6 µs
     - oscillates
     - oscillates
   * - K 100, Y 30, U 40, B to A 40
     - 6 µs
     - 9.3 %, 2, 0.61 %
     - 11.8 %, 1, 2.27 %
   * - K 100, Y 40, U 40, B to A 60
     - 16 µs
     - 7.2 %, 2, 0.09 %
     - 8.3 %, 2, 0.23 %

With the earlier array the set of K 100, Y 30, U 40 and B to A 40 pF still oscillated at both corners. What is left comes from the spread of loop gain with current. The gain of the Q1 loop follows Ix through Q1, and that of the Q2 loop follows Iy through the servo SA in weak inversion, so the Q2 loop needs a small capacitor to settle at Iy = 1 µA and a large one for phase margin at (20, 20) µA, where the level shift's pole near 2 MHz sits. The last extremum is a slow dip of about 10 % of the step on the Ix step at (20, 1) µA, while the Q2 loop recovers the charge moved at A. A servo gm that does not follow Iy, a shorter level shift than 10/40 µm, or a sink at B that does not follow Iu are the circuit changes left to try, and the capacitors must then be drawn as kit devices: about 100 pF at K and 40 pF at Y as hv NMOS gate capacitance (about 4.3 fF/µm²), and the B to A and U capacitors as cap_cmim, about 76,000 µm² of MIM in all.

The change of loops of commit 9b968d0 (Loop, Compensation) takes the input currents out of the second poles: each loop node drives its junction's base through a follower biased from Iu, and the capacitors needed are 40 pF at K and U and 5 pF at Y, 56,654 µm² of MIM in eleven devices, a third of the 174,800 µm² that the kit recommends for a chip (MIM.gR).

Known limits
------------

- The stretch rows on bandwidth (0.347 MHz at ss_wcs_hot), supply current (275.1 µA at ff_bcs_cold) and area (989.8 × 523.8 µm) are missed at full size (Results).
- The start-up at Ix = 1 µA takes about 80 µs at ss_wcs_cold, because Ix alone charges the 40 pF at K (benches/startup.sp). The start-up bench runs (1, 1) and (1, 20) µA for 150 µs.
- A 5 % step of Iu moves every fixed sink, and with them A, B and C by the VGS step of their followers, until the loops answer. At 784 units with 5 pF at Y no settling figure showed it (Compensation).
- The vce bench covers VDD at three levels (3.0, 3.3 and 3.6 V), as said under Benches and rows.
- The benches switch off the self-heating of the merged junctions (Merged junctions). The check that this moves nothing was one operating point at tt, not a run of every bench with the node on, which did not converge.
- The whole run needs rshunt = 1e12 and itl1 = 1000 for the fully shorted dummy HBTs, and reltol = 1e-4 on the extracted netlist (Results). Every operating point still goes through dynamic gmin stepping.
- The bias and cascode groups have no end dummies, unlike the signal mirrors. Their currents set bias points and the follower operating points, which the loops correct, and the Monte Carlo run covers their mismatch. The end devices of the ten-device sinks SA and SC may carry a different current from the inner ones, which no figure isolates.
- tests/test_sizing_muldiv.py compares the sizing lines with an operating point of the schematic, not yet of the extracted netlist.
- The ripple row is met with input sinks that add no capacitance at IX, IY and IU. Enough capacitance at those pins makes the block miss it (Ports).
- Magic gives the wires to the HBTs no resistance, so the star and the symmetric feeds of the array are not judged by any simulation. ``make check-returns`` measures their drops on the layout instead (doc/layout_checks.rst, turlix:emitter_drop in signoff/pending).

Run time
--------

At full size, the whole .ci/run on a fresh clone of commit 263e435 with an empty HOME took 54.0 minutes pinned to two cores (taskset -c 0,1, otherwise idle machine) and read 90.7 CPU-minutes in its ledger, against 60 minutes and 96 CPU-minutes, and ended with exit status 0. The whole .ci/run of that commit was not timed on eight cores; on eight cores, ``make all gradient-inputs`` and ``signoff run signoff/muldiv.toml`` of commit 6be368a, which differs from it only in the loop-sign bench, took 20.7 minutes together. On a machine with slower single steps the two-core run of the same design took 80.9 minutes (doc/run_time.rst, Two cores). The CPU-minutes of every muldiv bench at each corner, with the budget of 25 % above them, are in the ledger of doc/run_time.rst, with the run that made it. To fit the ceiling at full size, the settling and loop-sign benches were changed so that their runs share operating points (doc/run_time.rst, Ledger at full size).

At 16 units a junction the start-up, settling and loop-sign benches were shortened, and the "c" extraction was tried and kept out of CI (Extraction mode).

Earlier runs, each the whole .ci/run on a fresh clone with an empty HOME, timed from the first file of a run folder to its last: the muldiv benches took 84.8 core-minutes on the unmerged extracted netlist (commit d18db3c, 17.8 minutes on eight cores) and 65.3 on the merged copy (commit 8811a77, 15.5 minutes), and 110.7 before noopiter (commit c1bb964), when every operating point first spent its 1000 direct iterations. Pinned to two cores (taskset -c 0,1), .ci/run took 43.5 minutes on commit 9217bb3, 45.3 minutes on commit 15f398f and 36.4 minutes on commit e62a7c0, the first on the merged copy.
