# Turlix

Turlix compiles translinear loops of matched npn13G2 HBTs, with their cascoded hv MOS mirrors, into analog cells on IHP SG13G2. A loop description in Python goes in, and make writes every view of each cell under build/: an ngspice netlist, a GDS drawn with klayout.db from the PDK's SG13_dev PCells, and later LEF, a Verilog-A view and a datasheet. Nothing under build/ is committed.

The first release holds the primitives and the multiplier/divider `muldiv` (Iz = Ix·Iy/Iu). The design is described in doc/ and in the architecture that the project follows.

## Set-up

The machine must have the IHP SG13G2 PDK under `$PDK_ROOT`, KLayout, ngspice, Magic, netgen, the `signoff` command, and make, patch, rsync, git and GNU time. No other step comes first: `make test` and `make signoff` each install the Python package with its test extras (`pip install -e ".[test]"`) into the interpreter that make uses (`PYTHON`, python3 by default), once for each change of pyproject.toml.

```
make test
make signoff
```

The locked specification is already in signoff/. `make lock` copies it again, unchanged, from the shared folder beside the checkout; it is run only when the lock changes.

## Use

| command | does |
|---|---|
| `make signoff` | the main job: builds every view and the gradient bench's inputs, then runs `signoff run` on signoff/primitives.toml and signoff/muldiv.toml |
| `make test` | runs the tests |
| `make` | builds every view of every cell (build/spice, build/lvs, build/gds, build/primitives/sizing.md, build/muldiv/sizing.md) |
| `make picture` | draws the block into build/gds/muldiv.png with the kit's layer colours; `make` builds it too |
| `make check-guard` | runs the own guard-ring and dummy rule on hbt_array_16 and muldiv |
| `make check-latchup` | measures, on every cell, the distance from each point of N+ Activ outside a well to the nearest contacted p+ tie; LU.b allows 20 µm |
| `make check-wide-metal` | measures, on every cell, the least space beside wide lines on Metal1 to Metal5 and TopMetal2 (M1.e, M1.f, M2.e to M5.f, TM2.bR) |
| `make check-returns` | measures the emitter and base return resistance of every loop unit of hbt_array_16 and muldiv with KLayout's resistance extractor, and the Iz error that the drops cause at full scale; at most 0.3 % of full scale (doc/layout_checks.rst) |
| `make klayout-lvs` | runs the PDK's KLayout LVS deck (run_lvs.py, compare mode, `--no_simplify`) on every cell against its LVS view build/lvs/CELL.cdl; the run folder build/lvs/CELL/ keeps the deck's log, extracted netlist and database |
| `make check-lambda` | computes the area factor λ of every loop of hbt_array_16 and muldiv from the deck's extracted netlist; it must be exactly 1 |
| `make check-centroid` | compares the emitter-window centroids of the clockwise and counter-clockwise junctions of every loop, from the deck's database; they must lie within 5 nm |
| `make gradient-inputs` | runs the kit deck's LVS of muldiv and muldiv_row_major, whose databases give the unit positions that the gradient bench of signoff/muldiv.toml reads |
| `make gradient-forms` | runs the gradient bench at tt, then solves its copy both merged and with every unit on its own line, and fails where the shifts differ by more than 10⁻⁴ of the row-major shift (doc/loop_proof.rst); run once, outside CI |
| `make merge-study` | runs 200 mismatch samples of the mid bench on the merged copy of the extracted muldiv, then the same samples on the unmerged netlist and with the HBT draws off in both, and compares the spreads with an F-test; build/merge_study/runs/report.md (doc/muldiv.rst, Merged junctions); run once, outside CI |
| `make ledger` | reads the step times that .ci/run writes (build/ci/steps.tsv) and the run folders of signoff, and prints the CPU-minutes of every step, check, bench at each corner and fault against the ceiling of 96 CPU-minutes (60 minutes on two cores less 20 %); it fails on a run that it cannot read, and the ceiling is judged on a two-core benchmark run in doc/run_time.rst |
| `make reference-table` | compares the reference model (eqn. 5 with the areas of the kit deck's extraction) with the transfer runs of the last `signoff run signoff/muldiv.toml`, a column a corner, and writes build/muldiv/reference.rst |

## Sign-off

The project needs the `signoff` command, which runs the PDK's DRC, Magic and netgen LVS, extraction and the project's benches at every corner. Only a run whose last line reads SIGNOFF PASS is signed off. Items that are not met yet are listed, one row each with its reason, in signoff/pending, which CI prints.

`.ci/run` installs what it uses, runs the tests, builds every view, runs the guard rule, the latch-up, wide-metal and return measurements, the KLayout LVS, the area factor and the centroid checks, runs `signoff run` on each configuration, prints the reference model's residual against the transfer runs, times every step and prints the CPU-minute ledger, and prints signoff/pending.

## Cells

| cell | contents | ports |
|---|---|---|
| hbt_array_16 | 4 junctions of 16 npn13G2 units in a common-centroid interleave, a ring of 36 dummies and a closed ptap ring | C1 B1 E1 C2 B2 E2 C3 B3 E3 C4 B4 E4 VSS |
| mirror_p_1to1 | 1:1 low-voltage cascode mirror of sg13_hv_pmos, interleaved, with end dummies, an ntap ring and strip | VDD IN OUT VC |
| mirror_n_1to1 | 1:1 low-voltage cascode mirror of sg13_hv_nmos, interleaved, with end dummies, a ptap ring and strip | VSS IN OUT VC |
| muldiv | the multiplier/divider Iz = Ix·Iy/Iu at 784 units a junction, laid out flat with every group but the MIM capacitors in its own tap ring (doc/muldiv.rst) | VDD VSS IX IY IU IZ |
| muldiv_row_major | muldiv with its loop array in row-major order, the reference placement of the gradient test (doc/loop_proof.rst); built and checked by the kit deck's LVS, never shipped | VDD VSS IX IY IU IZ |
