Design review
=============

Each finding of the design review of the muldiv plan has one row here. The rows give the failing case, the severity, the fix in the design and the test or run that covers it. A row whose test is not built yet says so, and that test stands as a ``turlix:`` row in signoff/pending.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - The Q4 loop was positive (a non-inverting servo sinking at C), so the block latches off at power-up while DC operating points still converge.
     - serious
     - C is driven from U by a follower against a fixed sink above the largest emitter current of Q3.
     - The loop-sign bench (rows ``loop_return``, ``loop_answer_low`` and ``loop_answer_high``) kicks K, Y and U in a copy of the netlist at mid-scale, (20, 1) and (1, 1) µA, and the start-up bench (row ``startup``) ramps VDD from 0 at the four corners of the grid, both at every corner in ``signoff run signoff/muldiv.toml``. The loop-sign test was shown to fail a copy with the positive servo at C.
   * - 2
     - The Q4 loop is least stable at Iz = 0.1 µA and 40 µA, and the Q1 loop at Ix = 20 µA with Iy = 1 µA, not at Ix = 1 µA.
     - serious
     - Each loop is compensated at its own worst pair.
     - The settling bench steps Ix, Iy and Iu by 5 % at (1, 1), (20, 20) and (20, 1) µA at every corner, with rows on the final value, the overshoot and the count of extrema outside a band (signoff/muldiv.toml). With the loops of commit 9b968d0 (finding 12) and 784 units a junction, every settling row is met at every corner after extraction (doc/muldiv.rst, Results). The worst pair of the Q1 loop is now (20, 20) µA, where the emitter current of Q2 leaves the follower FA the least current, and the loops' phase margins at all four grid corners and five corners are in doc/muldiv.rst (Compensation).
   * - 3
     - At 625 units a junction the true σ of Iz is 0.86 to 0.96 %, so many 40-sample estimates read above 1 %.
     - serious
     - True σ budget of 0.79 %, 900 units a junction, each signal mirror near 0.2 %.
     - The mirror rows ``mirror_p_ratio_sigma`` (at most 0.2 %) and ``mirror_n_ratio_sigma`` and the array row ``vbe_sigma`` in signoff/primitives.toml hold the per-device terms. build/muldiv/sizing.md (``make sizing``) prints the Monte Carlo budget for every unit count that tiles inside the emitter limit, with the HBT and mirror terms, the true σ and the probability that a 40-sample estimate reads above 1 %. At 900 units a junction the true σ is 0.73 % and that probability 0.07 %. turlix/sizing/muldiv.py takes the smallest count that tiles with that probability at most 1 %, 784 units a junction (0.77 %, 0.43 %), and CI builds that count since commit 9b968d0. The row ``mc_sigma`` runs 40 samples with the junction draw on the merged copy of the extracted muldiv and read 0.770 % in the signoff run of that commit (doc/muldiv.rst, Results). The budget assumes no systematic area error in the loop: ``make check-lambda`` and ``make check-centroid`` in .ci/run hold the area factor λ at exactly 1 and the clockwise and counter-clockwise emitter centroids within 5 nm on the devices that the kit's KLayout deck extracts from the GDS of hbt_array_16 and muldiv (doc/invariants.rst). The fault ``q1_double_emitter`` (every Q1 unit with Nx=2, λ = 2) must fail both spec:transfer_error and ``make check-lambda``. The bench gradient of ``signoff run signoff/muldiv.toml`` applies a linear Is gradient of 1 % per 100 µm to every loop unit at tt, on the merged copy of the extracted netlist with each junction's m the sum of its units' factors: in the run of commit 2f4973a mid-scale Iz did not move with the compiled placement (row ``gradient_hold``, at most 0.2 %) and moved by 0.569 % with the row-major reference placement (row ``gradient_reference``), within 0.05 % of what eqn. 5 gives for each junction's summed Is factors (doc/loop_proof.rst).
   * - 4
     - The locked rows ``muldiv:*`` and ``primitives:*`` excused every failing item, so a met row that broke again passed as open.
     - serious
     - From the first run of a cell on, the project's signoff/pending holds one row for each failing item and no wildcard over items that have run.
     - signoff/pending has no ``primitives:`` wildcard. The ``signoff run signoff/primitives.toml`` of .ci/run fails on any item outside the list and on any row under which nothing fails.
   * - 5
     - K had no headroom at ss, wcs, −40 °C and 3.0 V, because the substrate follower carries about 0.34 V of body effect.
     - serious
     - Cascode gates of Q2 and Q3 from their own bias node, low-voltage cascode PMOS outputs, a sizing line for K, Y and U at 2.9 V.
     - build/muldiv/sizing.md prints every headroom line at 3.0 V and at 2.9 V, and tests/test_sizing_muldiv.py compares its node voltages with an ngspice operating point at tt within 30 mV. The follower stays in the substrate, and muldiv matches in both LVS flows: Magic and netgen in ``signoff run``, and the kit's KLayout deck in ``make klayout-lvs`` (doc/invariants.rst). At 16 units a junction VDD − V(K) was 0.430 V at 3.0 V and 0.329 V at 2.9 V (ss, wcs, −40 °C), so the line was missed there. Since the loops of commit 9b968d0 the highest node is Y, one follower VGS above B, and at 784 units VDD − V(Y) is 0.583 V at 3.0 V and 0.482 V at 2.9 V, while K keeps more than 1.2 V (build/muldiv/sizing.md, doc/muldiv.rst, Followers).
   * - 6
     - The CI budget did not close at full size.
     - serious
     - Every bench timed at full size and kept as a table, ring and pitch faults on the 16-unit primitive, fault builds that remake only what they touch.
     - The two hbt_array faults are planted on the 16-unit primitive and remake only its GDS. The muldiv faults remake only the muldiv GDS, and the Q1 double-emitter fault also its netlist, which it simulates in the transfer bench alone. The ledger of doc/run_time.rst gives the CPU-minutes of every step of .ci/run, every signoff check, every bench at each corner and every fault, from the CI run itself, and ``make ledger`` prints the total against 96 CPU-minutes, which is judged on a two-core benchmark run. At 16 units a junction the whole .ci/run on a fresh clone of commit 2619d54 took 70.1 CPU-minutes and 36.7 minutes pinned to two cores. Its projection to 900 units reads about 169 CPU-minutes with "rc" extraction and 69 with "c", which does not yet converge in every run (turlix:minutes in signoff/pending). At 16 units with the redrawn array, .ci/run on a fresh clone of commit dfa9f8e took 70.8 CPU-minutes and 37.3 minutes pinned to two cores. At 784 units, with "c" extraction and the loops of commit 9b968d0, the whole .ci/run on a fresh clone of commit 263e435 took 54.0 minutes pinned to two cores and read 90.7 CPU-minutes, after the settling and loop-sign benches were changed so that their runs share operating points (doc/run_time.rst, Ledger at full size).
   * - 7
     - npn13G2.bR allows at most 4,000 emitters in a chip, so 1,000 units a junction with dummies fails DRC.
     - serious
     - At most 900 units a junction (3,844 emitters with the dummy ring).
     - drc of hbt_array_16 runs the recommended rules (100 emitters). The Monte Carlo table of build/muldiv/sizing.md stops at 900 units a junction (3,844 emitters with the dummy ring). At 784 units (3,365 emitters with the replica) the drc of ``signoff run`` passed npn13G2.bR (doc/muldiv.rst, Full size). signoff checks every [[cell]] of a configuration in one GDS, where the rule counted the row-major reference cell as well (6,730 emitters), so that cell is no longer a [[cell]] of signoff/muldiv.toml.
   * - 8
     - At a 7.0 µm x pitch the 6.70 µm pSD outlines of npn13G2 leave 0.30 µm, below pSD.b.
     - serious
     - x pitch of 7.1 µm (at least 7.01 µm, or at most 6.69 µm with merged pSD).
     - drc of hbt_array_16 in ``signoff run signoff/primitives.toml``, and the fault ``hbt_pitch_cut`` (pitch cut to 7.0 µm), which must fail ``drc:hbt_array_16/pSD.b``.

Minor findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - failing case
     - fix
     - test or run
   * - 13 pF was put on each collector node. A unit adds about 1.5 fF of collector-substrate capacitance.
     - Numbers corrected in the plan.
     - The ac and settling benches of muldiv, on the extracted netlist. The compensation is a series rhigh with 40 pF of cmim at K and at U and 5 pF at Y (doc/muldiv.rst, Compensation).
   * - V(A) falls to about 0.26 V at 900 units, bcs, 125 °C and Ix = 1 µA.
     - Servo at A sized for VDS,sat ≤ 0.16 V. Since commit 9b968d0 A is driven by a follower against a fixed sink SA, whose NMOS units of 100/2 µm run near weak inversion.
     - The sink lines of build/muldiv/sizing.md (VDS,sat of SA 0.157 V at ff, bcs, 125 °C, and 0.118 V left at 784 units).
   * - Shorting the output PMOS cascode moves no HBT voltage, so the VCE row could not fail.
     - The fault shorts the NMOS cascode of Q3 and keeps the hot corners.
     - The patch tests/faults/q3_cascode_short.patch joins the drain and source columns of the Q3 cascode group in the muldiv layout. Two [[fault]] entries of signoff/muldiv.toml rebuild only the muldiv GDS and must fail spec:vce_max and spec:supply_change (runs in doc/muldiv.rst).
   * - Y and U could settle below their cascode sources at ff and 125 °C.
     - A fixed offset in each level shift.
     - The cascode lines of build/muldiv/sizing.md. The worst case of Y was at ff, −40 °C and (20, 1) µA, where a 4/2 µm level shift left 4 mV, so the level shift LS was 10/40 µm, loaded by a resistor, which left 0.271 V. Since commit 9b968d0 Y drives B through the follower FB, with no level shift, and the Q2 cascode line reads 0.42 V at 784 units.
   * - The output diode stack needed 1.28 V or more at 2.9 V with a stacked-diode cascode.
     - A separately biased low-voltage cascode on the output diode, as in mirror_p_1to1 (cascode gate on the pin VC).
     - The output stack line of build/muldiv/sizing.md, 0.225 V at 2.9 V at 16 units a junction.
   * - Ripple averaged over a window that is not a whole number of periods reads up to 0.5 % from edge charge.
     - Average over whole periods aligned to the edges after settling.
     - The ripple bench (row ``ripple_shift``) at every corner.
   * - Emitter-return drops are not extracted with parasitics = "c".
     - Star return for Q1 and Q4, symmetric buses, "rc" where Magic allows it, an own drop check where not.
     - hbt_array_16 feeds every bus from straps on both sides of the array and has a pin on both straps of every net. Magic extracts no resistance in the wires to an npn13G2 even with "rc", so ``make check-returns`` in .ci/run measures the returns with KLayout's resistance extractor and fails an Iz error above 0.3 % of full scale. In the run of 65504a4 it read −0.130 % on muldiv and −0.283 % on hbt_array_16 at the kit's high-end resistances, but on muldiv it took every track end on the array's edge as a reference. With that mended (fffdcd6) and the emitter straps widened to at most 100 squares (44a93c7), it reads −0.213 % on muldiv and −0.178 % on hbt_array_16, and −0.101 % on muldiv at 784 units (doc/layout_checks.rst). The row turlix:emitter_drop stays in signoff/pending with its 'tool:' reason.
   * - Collector-substrate leakage of about 85 pA a unit at 125 °C was not named.
     - Named in the plan.
     - The ``leakage`` row of hbt_array_16 (at most 2 nA a junction at every corner).

Second round: merged junctions
------------------------------

The plan to run every bench and the Monte Carlo on a merged copy of the extracted netlist was reviewed once more. Its findings have the rows below.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 9
     - A merge that refused every resistor on a loop net would stop every bench, because with "rc" every resistor sits on VSS, the emitter net of Q1 and Q4 and the substrate net of every unit.
     - serious
     - Units merge only where their collector, base, emitter and substrate nets and their Nx, we and le agree. A junction on several pieces of a net becomes one instance for each piece, each with its own junction draw.
     - tests/test_merge.py merges tests/cases/merge/split.spice, in which Q1 has a unit on a second piece of its base net (50 Ω) and Q2 two units on a second piece of VSS (20 Ω), into four instances, and the merged and unmerged copies give the same output current within 1e-7 in ngspice. The row ``merge_exactness`` compares the collector currents of the merged and the unmerged extracted hbt_array_16 in every CI run (doc/primitives.rst, Merge exactness). Up to commit cfb7c46 it compared Iz of the merged and the unmerged extracted muldiv at mid-scale.
   * - 10
     - The Budgets row on extraction at full size still kept every instance in the mismatch samples and compared every run with the unmerged netlist, which at 763 s a sample is 8.5 core-hours for 40 samples.
     - serious
     - Both sentences were struck from the plan. The mismatch samples run on the merged copy with the junction draw, and the comparison with the unmerged netlist is one nominal operating point.
     - The mid bench runs its 40 samples on the merged copy, 5.3 CPU-minutes in the ledger run of doc/run_time.rst. A sample took 7.3 s with m = 16 and 7.5 s with m = 900 in the same copy, so build/muldiv/sizing.md gives one Monte Carlo time for every unit count.
   * - 11
     - The CI budget did not close. 108.7 CPU-minutes at 16 units a junction is above the 96 that 60 minutes on two cores less 20 % allows, and full size adds three extractions of 3,844 HBTs.
     - serious
     - A ledger of measured CPU-minutes with a ceiling of 96, "c" extraction with one "rc" bound outside CI, and the exactness check on a netlist that CI extracts anyway.
     - The ledger runs in every CI run (doc/run_time.rst), 70.1 CPU-minutes at 16 units a junction after the start-up, settling and loop-sign benches were shortened. "c" extraction moved no row by a tenth of its margin and ran the benches 1.9 times faster, but two runs did not converge on it, so CI keeps "rc" (doc/muldiv.rst, Extraction mode). The exactness check runs on hbt_array_16 in signoff/primitives.toml from commit 30c2a7d on, where both decks took 0.52 CPU-seconds in the run of commit 8b7fde3, against 0.41 CPU-minutes on muldiv in the ledger run of commit 2619d54.
   * - 12
     - At full size the Q1 loop's second pole at A followed Q2's emitter resistance VT/Iy, about 26 kΩ at Iy = 1 µA, against the base-emitter and wiring capacitance of 784 units, so no compensation within the kit's MIM area met the settling rows, and the Q2 loop's gain followed Iy through the servo at A.
     - serious
     - Each loop node drives its own junction's base through an NMOS follower: K to A and U to C against fixed sinks, Y to B. Each loop node carries a series rhigh and MIM capacitors (40 pF at K and U, 5 pF at Y). The merged junctions of the benches have the kit's self-heating switched off, because with it on the operating point failed in Newton's iterations.
     - The settling, start-up and loop-sign rows at every corner on the full-size extraction in ``signoff run signoff/muldiv.toml`` (doc/muldiv.rst, Loop, Compensation and Results). The loop gains were read outside CI on a study netlist, and the self-heating switch was compared with the kit's default at one operating point (doc/muldiv.rst, Merged junctions).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - minor finding
     - fix
     - test or run
   * - ngspice's default gmin of 1e-12 S across every junction makes N unmerged units leak N times what one merged instance does (0.0056 % at 900 units).
     - Both copies of the exactness comparison run with gmin = 1e-15. The 1 TΩ rshunt of the project's options leaks from every internal node of every unit in the same way (1.5e-4 % of Iz at 16 units), so both copies also run with rshunt = 1e18 Ω.
     - The row ``merge_exactness`` (at most 0.001 %, tt) in every CI run, on hbt_array_16 from commit 30c2a7d on (9.7e-8 % in the run of commit 8b7fde3).
   * - The kit's hv MOS switch their mismatch with the same mm_ok as npn13G2, so mm_ok = 0 on every line would drop the mirror mismatch, which at 16 units the spread of the HBTs hides.
     - mm_ok = 0 goes on merged HBT instances alone, and the F-test is repeated with the HBT draws off in both copies.
     - tests/test_merge.py checks that the mismatch form puts mm_ok only on the merged instances and that every other line, MOS lines with their parameters included, passes byte for byte. ``make merge-study`` compares 200 merged and 200 unmerged samples with every draw on and with the HBT draws off (doc/muldiv.rst, Merged junctions).

Findings after the reviews
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - minor finding
     - fix
     - test or run
   * - Capacitance from IX, IY or IU to VSS shifts the mean Iz under supply ripple, which the ripple bench's ideal sinks do not show.
     - The manual names the input sinks under which the ripple row holds.
     - None (doc/muldiv.rst, Ports).
