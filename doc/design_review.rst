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
     - Not built yet: the loop-sign test and the start-up bench come with the muldiv schematic.
   * - 2
     - The Q4 loop is least stable at Iz = 0.1 µA and 40 µA, and the Q1 loop at Ix = 20 µA with Iy = 1 µA, not at Ix = 1 µA.
     - serious
     - Each loop is compensated at its own worst pair.
     - Not built yet: the settling bench comes with the muldiv schematic.
   * - 3
     - At 625 units a junction the true σ of Iz is 0.86 to 0.96 %, so many 40-sample estimates read above 1 %.
     - serious
     - True σ budget of 0.79 %, 900 units a junction, each signal mirror near 0.2 %.
     - The mirror rows ``mirror_p_ratio_sigma`` (at most 0.2 %) and ``mirror_n_ratio_sigma`` and the array row ``vbe_sigma`` in signoff/primitives.toml hold the per-device terms, and ``make sizing`` writes the predicted mirror σ (0.149 % for mirror_p_1to1). The 900-unit sizing and mc_sigma of muldiv are not built yet.
   * - 4
     - The locked rows ``muldiv:*`` and ``primitives:*`` excused every failing item, so a met row that broke again passed as open.
     - serious
     - From the first run of a cell on, the project's signoff/pending holds one row for each failing item and no wildcard over items that have run.
     - signoff/pending has no ``primitives:`` wildcard. The ``signoff run signoff/primitives.toml`` of .ci/run fails on any item outside the list and on any row under which nothing fails.
   * - 5
     - K had no headroom at ss, wcs, −40 °C and 3.0 V, because the substrate follower carries about 0.34 V of body effect.
     - serious
     - Cascode gates of Q2 and Q3 from their own bias node, low-voltage cascode PMOS outputs, a sizing line for K, Y and U at 2.9 V.
     - Not built yet: the headroom lines of the muldiv sizing and their comparison with an operating point.
   * - 6
     - The CI budget did not close at full size.
     - serious
     - Every bench timed at full size and kept as a table, ring and pitch faults on the 16-unit primitive, fault builds that remake only what they touch.
     - The two hbt_array faults are planted on the 16-unit primitive and remake only its GDS. The minutes table is not built yet.
   * - 7
     - npn13G2.bR allows at most 4,000 emitters in a chip, so 1,000 units a junction with dummies fails DRC.
     - serious
     - At most 900 units a junction (3,844 emitters with the dummy ring).
     - drc of hbt_array_16 runs the recommended rules (100 emitters). The full-size check comes with the 900-unit block.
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
     - Not built yet: the muldiv ac and settling benches.
   * - V(A) falls to about 0.26 V at 900 units, bcs, 125 °C and Ix = 1 µA.
     - Servo at A sized for VDS,sat ≤ 0.16 V.
     - Not built yet: muldiv sizing.
   * - Shorting the output PMOS cascode moves no HBT voltage, so the VCE row could not fail.
     - The fault shorts the NMOS cascode of Q3 and keeps the hot corners.
     - Not built yet: the muldiv faults.
   * - Y and U could settle below their cascode sources at ff and 125 °C.
     - A fixed offset in each level shift.
     - Not built yet: muldiv sizing.
   * - The output diode stack needed 1.28 V or more at 2.9 V with a stacked-diode cascode.
     - A separately biased low-voltage cascode on the output diode, as in mirror_p_1to1 (cascode gate on the pin VC).
     - Not built yet: the muldiv headroom line.
   * - Ripple averaged over a window that is not a whole number of periods reads up to 0.5 % from edge charge.
     - Average over whole periods aligned to the edges after settling.
     - Not built yet: the ripple bench.
   * - Emitter-return drops are not extracted with parasitics = "c".
     - Star return for Q1 and Q4, symmetric buses, "rc" where Magic allows it, an own drop check where not.
     - hbt_array_16 feeds every bus from straps on both sides of the array. The drop check is not built yet.
   * - Collector-substrate leakage of about 85 pA a unit at 125 °C was not named.
     - Named in the plan.
     - The ``leakage`` row of hbt_array_16 (at most 2 nA a junction at every corner).
