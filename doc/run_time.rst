Run time
========

The specification asks .ci/run to end within 60 minutes on a machine of two cores. The project keeps a ledger of the CPU-minutes that one run of .ci/run takes, against a ceiling of 96 CPU-minutes, which is 60 minutes on two cores less 20 %. ``make ledger`` writes it at the end of every CI run and prints the total against the ceiling. CPU time depends on the machine and its load, so the ceiling is judged on a two-core benchmark run recorded here and decides no CI run.

Measurement
-----------

.ci/run runs every step under GNU time, which writes the step's wall time and its user and system CPU time, children included, to build/ci/steps.tsv. The sum over the steps is the ledger's total.

turlix/ledger.py splits each ``signoff run`` step further, from the run folder that signoff leaves under build/signoff/. Every bench command of the project (turlix.bench.merged, loopsign, exactness and gradient) writes its own CPU time, with that of ngspice and of its post script, to cpu.txt in its run folder. Every other tool run (DRC, Magic and netgen, the deck benches of the primitives, a fault's patch and build) counts as the span of its log, from the command file that signoff writes as the tool starts to the last write of its log. These tools run on one thread, and signoff runs about as many of them at once as the machine has cores, so the span is close to the CPU time. A fault's own signoff run is counted by the runs inside it, because they overlap in time. What the step took beyond its parts is listed as signoff's own work, which holds the processing of signoff between runs and the copies that it makes for the faults.

The ledger fails on a step that GNU time reports as failed, on a line of steps.tsv that it cannot read, on a signoff step without its report.json, on a log without its end or older than its command file, on a run folder that names no corner, and on a cpu.txt that holds no number of seconds (tests/test_ledger.py). The CPU record of a bench command was compared with a child process that burns 0.4 s of CPU time, and it read between 0.35 and 1.0 s more after it.

Ledger at full size
-------------------

The ledger below is the whole .ci/run on a fresh clone of commit 263e435 with an empty HOME, pinned to two cores with taskset -c 0,1 on an otherwise idle machine (2026-12-26), with muldiv at 784 units a junction and "c" extraction. It took 90.7 CPU-minutes, 94 % of the ceiling, and 54.0 minutes, and ended with exit status 0. The muldiv benches took 53.8 CPU-minutes of that and their four faults 8.4. Signoff's own work is the step's CPU time less its listed parts. The item lvs and pex counts only the spans of its logs, well under the 249 s that signoff printed for lvs and pex, so most of the extractions, the clean one and one for each layout fault, fall into signoff's own work; the ledger does not split them out. A small negative figure for signoff's own work means that tool runs overlapped on fewer cores than runs, which lengthens their spans, as DRC does when its three decks share two cores.

.. include:: ci_ledger.rst

The first whole .ci/run at full size, on a fresh clone of commit 013bdfc pinned to two cores while other studies ran on the other six, took 57.5 minutes and read 99.0 CPU-minutes, above the ceiling, so make ledger failed it. Its benches took 64.0 CPU-minutes: settling 18.7, loop-sign 9.6, start-up 9.1, mid 8.6, ripple 4.9, vce 3.4, supply 2.1, transfer 2.0, drift 2.0, gradient 1.9, ac 1.0 and isupply 0.9. An operating point of the merged full-size copy takes about 10 s (about 9,400 Newton iterations, most of them in dynamic gmin stepping, at ss_wcs_cold and (20, 20) µA), so the benches that solve many of them cost most. Two benches were then changed so that their runs share operating points, with the same rows, corners and cases:

.. list-table::
   :header-rows: 1

   * - bench
     - before
     - after
     - change
   * - settling
     - 9 transients and 9 operating points at each corner
     - 3 transients and 3 dc sweeps at each corner
     - one transient a pair steps Ix, Iy and Iu up and back in turn, and a sweep of the stepped input gives the three references, with one full operating point and two continuation points; at ss_wcs_hot the bench read 7.696 % overshoot, 1 extremum and 0.218 % final error, against 7.691 %, 1 and 0.2185 % before, and took 124 s of CPU against 238 s (extraction of 9b968d0, one core each)
   * - loop-sign
     - 9 runs at each corner
     - 3 runs at each corner
     - the kicks into K, Y and U of a pair come one after another in one run, each a window's length after the last one's recovery; at tt every figure agreed with the runs apart to the last printed digit but the answer of Y at (1, 1) µA (0.9950 against 0.9960), and the bench took 68 s of CPU against 131 s

The 16-unit ledger of commit 2619d54, pinned to two cores, read 70.1 CPU-minutes and 36.7 minutes (table in the history of this file).

Cuts
----

The whole .ci/run on a fresh clone of commit 8bce5a9, the last before the ledger, took 85.7 CPU-minutes on eight cores, as GNU time measured it around .ci/run, and its muldiv benches took 67.0 CPU-minutes by the spans of their logs. Three benches were shortened, and the "c" extraction was tried and not taken. The before column is that run, by the spans of the logs, and the after column the ledger run above. Settling gains least, because each of its nine cases solves two operating points, the stepped one and the start of the transient, and those take most of its time.

.. list-table::
   :header-rows: 1

   * - cut
     - CPU-minutes before
     - CPU-minutes after
     - effect on the rows
   * - start-up runs 80 µs at (1, 1) µA and 30 µs at the other grid corners, in place of 100 µs at each
     - 13.4
     - 7.2
     - none outside the solver's spread (table below)
   * - settling runs 30 µs at (1, 1) µA and 6 µs at the other pairs, in place of 40 and 10 µs
     - 19.0
     - 15.9
     - settling_final at ff_bcs_hot rises from 0.00024 % to 0.0027 % of Iz, against 0.5 %
   * - loop-sign kicks last 5 µs where Iz is 1 µA or more, in place of 15 µs
     - 11.2
     - 9.3
     - none
   * - "c" in place of "rc" extraction of muldiv and muldiv_row_major
     - 67.0 (muldiv benches)
     - 35.2 (muldiv benches, in a trial run)
     - no row moved by a tenth of its margin, but two runs did not converge, so the cut was not made (doc/muldiv.rst, Extraction mode)

The spans were set from the slowest response of each bench in the "rc" run of commit 8bce5a9, over every corner. At (1, 1) µA the start-up output stayed within 0.05 % of its operating point from 55.2 µs after the ramp began (ss_wcs_cold), and at the other grid corners from 14.3 µs. After a 5 % step at (1, 1) µA the output stayed within 0.5 % of the step from 20.9 µs after it (ff_bcs_hot), and at the other pairs from 3.2 µs. Under a loop-sign kick at (20, 10) and (20, 1) µA the output stayed within 2 % of its kicked value from 1.9 µs into the kick (ss_wcs_hot and ff_bcs_hot), and every node came back within 1 % of its peak 1.8 µs after the kick. No corner, sample, row or fault was dropped.

Each shortened bench is compared with its long form at the corner where the long form reads worst. The long form is the run of commit 8bce5a9 and the short form the run of commit 87618bb, both on the "rc" extraction of the same layout.

.. list-table::
   :header-rows: 1

   * - row
     - corner
     - long form
     - short form
     - bound
   * - startup_error
     - ss_wcs_hot
     - 0.000077 %
     - 0.000038 %
     - ≤ 0.5 %
   * - settling_final
     - ff_bcs_hot
     - 0.00024 %
     - 0.0027 %
     - ≤ 0.5 %
   * - settling_overshoot
     - ss_wcs_cold
     - 0.02500 %
     - 0.02500 %
     - ≤ 10 %
   * - settling_ringing
     - every corner
     - 0
     - 0
     - ≤ 1
   * - loop_return
     - ss_wcs_hot
     - 0.017 %
     - 0.017 %
     - ≤ 10 %
   * - loop_answer_low
     - ss_wcs_hot
     - 0.9745
     - 0.9745
     - ≥ 0.8
   * - loop_answer_high
     - ss_wcs_cold
     - 1.0038
     - 1.0038
     - ≤ 1.2

The start-up figure at each point is the residue of the solver, below 0.0001 % at every corner in both forms. The settling figure rises where the 30 µs run at (1, 1) µA ends on the slow tail of the output mirror, 0.05 % of the step from its final value, which is still 190 times below the bound.

The Monte Carlo time in build/muldiv/sizing.md was a power of the emitter count fitted to ten-sample runs of the loop with ideal sources, and predicted 512 s for 40 samples at 900 units. The mid bench runs on the merged copy, in which every junction is one kit instance whatever its unit count. One sample of the mid bench on the merged copy of the run of commit 8bce5a9 took 7.3 s of CPU time with m = 16 as extracted and 7.5 s with m = 900 in the same copy (mean of seeds 1 to 5, one ngspice thread each, seconds from 5.5 to 9.6), so sizing.md now states one time for every unit count, about 5 CPU-minutes for 40 samples, and the column was dropped.

Full size
---------

The table projects the ledger to 900 units a junction, step by step, as it was made before the full size was built; the measured ledger is under Ledger at full size. The measured column is the ledger run above. Items that do not change with the unit count keep their measured figure. The full-size figures come from runs on hbt_array_900 (62 × 62 sites, 3,844 emitters): signoff's extraction of 2026-12-24 (lvs 212 to 240 s and pex 680 s with "rc", lvs and pex 215 s together with "c", recorded in the plan's budgets), and the project's own checks and the kit's LVS, timed one at a time on two cores of this machine on commit 8bce5a9. The "c" column also takes the benches 1.9 times faster, as in the trial of doc/muldiv.rst, Extraction mode.

.. list-table::
   :header-rows: 1

   * - item
     - 16 units, measured
     - 900 units, "rc"
     - 900 units, "c"
     - basis at 900 units
   * - tests (make test)
     - 1.89
     - 1.9
     - 1.9
     - unchanged
   * - views (make all)
     - 0.24
     - 0.7
     - 0.7
     - the GDS of hbt_array_900 took 16.6 s against 2.0 s for hbt_array_16, for muldiv and muldiv_row_major
   * - own layout checks (guard, latch-up, wide metal, returns)
     - 0.22
     - 6.1
     - 6.1
     - on hbt_array_900 the guard rule took 6.2 s, latch-up 43.4 s, wide metal 2.8 s and returns 257.6 s; latch-up and wide metal run on both muldiv cells
   * - kit LVS, area factor and centroid
     - 0.33
     - 0.9
     - 0.9
     - on hbt_array_900 the kit's LVS took 13.2 s, λ 0.2 s and the centroids 14.2 s
   * - extraction of muldiv_row_major (make gradient-inputs)
     - 0.39
     - 15.3
     - 3.6
     - one extraction
   * - signoff run primitives
     - 2.20
     - 2.2
     - 2.2
     - unchanged; the exactness check moved here from muldiv at commit 30c2a7d and took 0.01 on hbt_array_16 in the run of commit 8b7fde3
   * - muldiv drc
     - 0.98
     - 1.9
     - 1.9
     - 29 s for the 62 × 62 array flat on one core, for each cell
   * - muldiv lvs and pex
     - 1.13
     - 30.7
     - 7.2
     - two extractions
   * - muldiv benches but the gradient
     - 52.60
     - 52.6
     - 27.7
     - the merged copy holds the same devices at every unit count, and a mid sample took the same time with m = 900
   * - gradient bench
     - 0.96
     - 0.5
     - 0.5
     - it kept the units apart in this run, and an unmerged operating point of 3,600 units did not converge in 30 minutes; the merged form with m = Σ(1 + g·r), in the bench since commit 3d9c7c9, holds four loop instances at every unit count
   * - four muldiv faults
     - 9.62
     - 55.9
     - 16.2
     - one extraction for each of the three layout faults, and the same benches
   * - signoff's own work
     - −0.47
     - 0
     - 0
     - included in the extraction times above
   * - all
     - 70.1
     - 168.8
     - 68.9
     -

With "rc" the full-size run would take about 169 CPU-minutes, far above the ceiling of 96, because every one of its six extractions takes about 15 minutes. With "c" it would take about 69. The scaling step must therefore first make every run converge on the "c" extraction (doc/muldiv.rst, Extraction mode). The exactness check already runs on hbt_array_16, which CI extracts anyway (doc/primitives.rst, Merge exactness). The returns check read −0.723 % of full scale on hbt_array_900 (high-end resistances) against its bound of 0.3 %, and −0.283 % on hbt_array_16, so the array's emitter and base feeds were redrawn for the larger array. With the feeds of commit 44a93c7 it reads −0.084 % on hbt_array_900 and −0.101 % on muldiv at 784 units (doc/layout_checks.rst).

Since commit 3d9c7c9 the gradient bench runs on the merged copy of the muldiv extraction (doc/loop_proof.rst), and the row-major cell is neither extracted by ``make gradient-inputs`` nor checked by ``signoff run``. That takes the row of the muldiv_row_major extraction, one of the two extractions in muldiv lvs and pex and one of the two cells of muldiv drc out of the table, 31.6 CPU-minutes with "rc" and 8.2 with "c" by the figures above, so the projection falls to about 137 and 61 CPU-minutes. No whole run has been made since. In ``signoff sim signoff/muldiv.toml gradient --corner tt`` at 16 units, pinned to two cores, the bench took 37.9 CPU-seconds on commit 2f4973a against 67.6 on commit cfb7c46.

The full-size block was run once outside CI at 784 units a junction (doc/muldiv.rst, Full size), on commit 0935905 with the built count set to 784 and "c" extraction, with eight cores shared among other runs. ``signoff run signoff/muldiv.toml`` took 66.2 CPU-minutes and 989 s. drc took 30 s, and lvs and pex of the one cell 207 s. The benches took 35.2 CPU-minutes without the start-up bench, which failed at every corner before it wrote its CPU time: settling 12.1, loop-sign 9.7, mid 3.7, ripple 2.5, vce 1.7, supply 1.5, gradient 1.3, drift 0.9, transfer 0.8, ac 0.5 and isupply 0.5. The loops rang or oscillated in that run, so the transient benches will take a different time once they are compensated. The faults took 305 s of wall time, with one extraction for each of the three layout faults. The own checks at 784 units are timed in doc/layout_checks.rst. Since commit 0173fc5 the return check on muldiv takes 67 s there, in place of 428 s. Since commit 9b968d0 CI builds the full size, with the loops of doc/muldiv.rst (Loop), and the measured ledger stands under Ledger at full size, above.

Two cores
---------

Pinned to two cores with taskset -c 0,1, the whole .ci/run on a fresh clone of commit 2619d54 with an empty HOME took 36.7 minutes and ended with exit status 0 (the ledger run above). Its muldiv signoff run took 32.8 minutes, and everything before it 3.9. On eight cores .ci/run on a fresh clone of commit c663f16, which changes only the ledger's code, took 15.8 minutes and 76.4 CPU-minutes, and that of commit 8bce5a9 16.9 minutes. The same work takes more CPU time when eight runs share the machine than when two do. On six cores (taskset -c 2-7), beside another CI run on the other two, .ci/run on a fresh clone of commit 87618bb took 19.5 minutes.

At 16 units a junction with the redrawn array, the whole .ci/run on a fresh clone with an empty HOME passed three times on 2026-12-26. Commit 45aa207 took 20.1 minutes and 89.8 CPU-minutes on eight cores, while a three-core study used the same machine. Commit 11a3db4 took 19.2 minutes and 71.8 CPU-minutes pinned to cores 2 to 7, beside the next run. Commit 2c23232, pinned to cores 0 and 1, took 75.3 minutes and 92.0 CPU-minutes, because the study and other runs also used those two cores, so that run gives no two-core time. Commit dfa9f8e, pinned to cores 0 and 1 with nothing else running, took 37.3 minutes and 70.8 CPU-minutes and ended with exit status 0. The CPU-minutes rise with the load on the machine, as above, and only an unloaded run shows the ceiling's margin. At 784 units a junction the whole .ci/run on a fresh clone of commit 263e435, pinned to cores 0 and 1 with nothing else running, took 54.0 minutes and 90.7 CPU-minutes and ended with exit status 0; 6.0 minutes and 5.3 CPU-minutes are left of the limits, a thin margin for a slower two-core machine.

The same design later took more CPU time. The whole .ci/run on a fresh clone of commit 33051a3, whose circuit, layout and benches are those of commit 263e435, took 46.1 minutes on eight cores with an empty HOME (2026-12-27) and read 169.4 CPU-minutes. Every signoff item ended as in the run of 263e435, and the ledger, which then failed a run above the ceiling, ended it with exit status 1. The steps that ran alone took about 1.6 times their CPU time in the run of 263e435 (``make all`` 1.17 against 0.72 CPU-minutes, ``make test`` 3.97 against 2.27), and the muldiv signoff run, with eight runs at a time, 1.9 times (149.9 against 77.8). Since commit 8c4cb26 the ledger prints its total against the ceiling and decides no CI run. Fresh clones of commit 8c4cb26 with an empty HOME then ran side by side on the same machine. Pinned to cores 2 to 7, .ci/run took 47.9 minutes and 153.8 CPU-minutes. Pinned to cores 0 and 1, it took 80.9 minutes and 137.5 CPU-minutes, the first 48 of them beside the other run. Both ended with exit status 0, with primitives SIGNOFF PASS and muldiv SIGNOFF OPEN on va_match alone. The two-core run is 20.9 minutes over the 60 that the specification allows, so turlix:minutes stands in signoff/pending again.

.. list-table::
   :header-rows: 1

   * - commit
     - cores
     - minutes
     - CPU-minutes
   * - 8bce5a9
     - 8
     - 16.9
     - 85.7
   * - 87618bb
     - 6
     - 19.5
     - 72.7
   * - 2619d54
     - 2
     - 36.7
     - 70.1
   * - c663f16
     - 8
     - 15.8
     - 76.4
   * - 013bdfc (784 units)
     - 2, with studies on the other six
     - 57.5
     - 99.0 (ledger failed)
   * - 263e435 (784 units)
     - 2
     - 54.0
     - 90.7
