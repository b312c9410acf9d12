Reference model and gradient test
=================================

Two studies show that the compiled layout does what the loop description claims. The reference model predicts Iz from the extracted layout alone, through eqn. 5 of "Translinear circuits: a proposed classification", and its residual against the transistor-level transfer runs is the part of the error that the translinear principle does not explain. The gradient test applies a linear gradient of the saturation current to every unit of the loop and shows that the compiled common-centroid placement holds mid-scale Iz, while a row-major placement of the same devices does not.

Reference model
---------------

turlix/reference.py solves the loop for the collector current of one junction. With each junction's saturation current in proportion to its area A, eqn. 5 reads

   Π (I/A) over the clockwise junctions = Π (I/A) over the counter-clockwise junctions,

so for muldiv (Q1 and Q2 clockwise, Q3 and Q4 counter-clockwise) Iz = Ix·Iy/(λ·Iu), with λ = A1·A2/(A3·A4) of eqn. 6. The areas are the unit emitters (Nx × m) of each junction in the netlist that the kit's KLayout deck extracts from the GDS (build/lvs/muldiv/muldiv_extracted.cir, written by ``make klayout-lvs``), counted by the same code as the area-factor rule (doc/invariants.rst). No figure of the generator or of the loop description enters. An extraction with a device off the loop, a missing replica, a unit of another emitter size, a garbled line or a missing file fails.

``python3 -m turlix.reference muldiv build/lvs/muldiv/muldiv_extracted.cir`` prints the units, λ and Iz on the 5 × 5 grid. ``make reference-table`` compares the reference with the transfer runs of the last ``signoff run signoff/muldiv.toml`` at the five corners. For each grid point the reference takes the input currents that the run measured at its pins, and the residual is Iz(simulated) − Iz(reference) in percent of the 40 µA full scale. .ci/run prints the table after the sign-off.

Residual against the transfer runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table below is ``make reference-table`` after the ``signoff run signoff/muldiv.toml`` of .ci/run on a fresh clone of commit 067d8bf (2026-12-25), on the extracted netlist at every corner. λ = 1 with 16 units a junction.

.. include:: muldiv_reference_table.rst

With λ = 1 the reference is Ix·Iy/Iu of the measured inputs, which is what the transfer bench compares with, so the worst residual of each column equals spec:transfer_error of the same run at that corner (0.115 % at ss_wcs_cold). The residual stays within ±0.02 % of full scale at 24 of the 25 grid points. The exception is full scale, Ix = Iy = 20 µA, where Iz reads 0.016 to 0.115 % of full scale low, most at ss_wcs_cold. There Q3 carries 40 µA, 2.5 µA a unit, and the output mirror the largest current. The model leaves out the mirror ratios, base-width modulation, leakage and the emitter and base resistances of the units. No run separated these terms.

Gradient test
-------------

The gradient is 1 % of Is per 100 µm along x and along y together. A unit at (x, y) gets the factor 1 + g·(x − x0) + g·(y − y0), with g = 10⁻⁴ µm⁻¹ and (x0, y0) the centroid of all units of the loop, which is the array centre. The position of a unit is the area-weighted centroid of its emitter window in the kit deck's LVS database (build/lvs/CELL/CELL.lvsdb), read by the same code as the centroid rule.

The bench (``python3 -m turlix.gradient``, bench gradient of signoff/muldiv.toml) runs at tt on signoff's extracted netlist. It writes a copy in which the base of every loop unit is fed through a series source from its base net, of value −n·VT·ln(factor) at the corner's temperature, so the unit's VBE rises by n·VT·ln(factor) and its collector current grows by the factor, as if its saturation current had. n is the forward emission coefficient NF of the kit's npn13G2 card with its temperature coefficient TNF, 1.018 at 27 °C and 1.033 at 125 °C, read from sg13g2_hbt_mod.lib at run time. A source of VT·ln(factor) alone would scale the current by factor^(1/n), which is 1.8 % of the shift weaker at 27 °C. The fully shorted dummies and the replica QR are left as they are. Magic gives the HBT wires no resistance, so every unit of a junction lands on the junction's own three nets and the junction's factors go to its units in any order. A unit on any other net fails the bench, because its position would then matter.

The bench solves two operating points of each copy at mid-scale (Ix = 20 µA, Iy = Iu = 10 µA): every source at 0 V, and the gradient. Both solve the same circuit, so the difference is the gradient's alone. The decks set reltol to 10⁻⁶ and vntol to 1 nV. With ngspice's default vntol of 1 µV, the operating point of the compiled copy without the gradient stopped at 20.0036145 µA in the run of commit da1d3be, 4·10⁻⁶ of Iz away from where the other three settled, and gradient_hold read 0.0004 %. With 1 nV the same decks gave 20.0035349 µA. The spread that remains is shown by the corner runs below. Both operating points of a copy are solved in one ngspice session: every gradient source is set to 0 V with alter for the first, and to its value for the second, which starts from the first one's solution. In the CI run of commit 3e7b8ab, after every unit's p+ ring was tied to ground, the row-major copy under the gradient did not converge from scratch (gmin stepping, source stepping and the transient operating point all failed after a NaN in the HBT self-heating limiter). In one session it converged in as many iterations as the first op, and the shift read +0.566 %, as before. A .nodeset of every circuit node of the first solution also converged, but took 66 s against 14 s.

The reference placement is the cell muldiv_row_major: the same devices and wiring with the loop array filled junction by junction, row by row (placement.row_major). make builds its GDS, both netlists and its kit-deck LVS, and ``make gradient-inputs`` has signoff extract it (``signoff extract signoff/muldiv.toml muldiv_row_major``, build/extracted/muldiv_row_major.spice). It is a [[cell]] of signoff/muldiv.toml, so it passes drc and lvs in the same run, and it is never shipped.

Figures
~~~~~~~

From the same run. The hand values follow from the unit sites: the array has 8 × 8 units at a 7.1 µm pitch. In the compiled placement each junction's own centroid is the array centre (doc/primitives.rst), so every junction's mean factor is exactly 1. In the row-major placement each junction fills two whole rows, so its mean x is the centre and its mean y lies −21.3, −7.1, +7.1 and +21.3 µm from it for Q1 to Q4, which gives the factors 0.99787, 0.99929, 1.00071 and 1.00213, and Iz ∝ A3·A4/(A1·A2) moves by +0.5696 %.

.. list-table::
   :header-rows: 1

   * - figure
     - row
     - bound
     - value
   * - compiled placement, magnitude of the mid-scale Iz shift
     - gradient_hold
     - ≤ 0.2 %
     - 0.0000005 % (20.0035349 µA to 20.0035350 µA)
   * - row-major placement, magnitude of the shift
     - gradient_reference
     - ≥ 0.2 %
     - 0.5658 % (20.0035348 µA to 20.1167064 µA)
   * - gradient_reference − gradient_hold
     - goal gradient_margin
     - ≥ 0
     - 0.5658 %
   * - eqn. 5 with each junction's mean factor, row-major
     - (printed)
     -
     - +0.5696 %, the hand value
   * - simulated shift over the eqn. 5 shift, row-major
     - gradient_model_agreement (own)
     - 0.9 to 1.1
     - 0.9932

The last row is the hand comparison of the gradient test. A factor of 2 in the copy or the model reads 0.5 or 2, and a swapped sign −1. The remaining 0.7 % is the unit's own response to its base source: a second simulation of one unit near 1 µA (tests/test_gradient.py, tests/cases/gradient/unit.spice) gives 0.994 of the current step of the same unit with its area scaled by m = factor at 27 °C and 0.992 at 125 °C, with m itself exact to 4·10⁻⁶. The source form therefore applies a gradient of about 0.994 % per 100 µm where 1 % is meant. This weakens the reference row, whose bound is a minimum, and changes the compiled placement's shift by the same share of a figure that is zero to first order.

The rows are judged at tt alone. The bench was also run once at every corner, outside CI, with ``signoff sim signoff/muldiv.toml gradient --corner CORNER`` on commit 067d8bf (2026-12-25, one corner after the other, each with its own extraction of muldiv):

.. list-table::
   :header-rows: 1

   * - corner
     - compiled placement, magnitude of the shift
     - row-major shift
     - agreement with eqn. 5
   * - tt
     - 0.0000011 %
     - +0.5658 %
     - 0.9932
   * - ss_wcs_cold
     - 0.0000003 %
     - +0.5659 %
     - 0.9934
   * - ss_wcs_hot
     - 0.0000006 %
     - +0.5647 %
     - 0.9914
   * - ff_bcs_cold
     - 0.0000005 %
     - +0.5665 %
     - 0.9946
   * - ff_bcs_hot
     - 0.000074 %
     - +0.5650 %
     - 0.9919

The compiled placement holds at every corner, and the row-major shift stays within 0.2 % of its value at tt, because eqn. 5 has no corner in it and the unit's response to its source moves little with temperature. At ff_bcs_hot the compiled operating point under the gradient stopped 7·10⁻⁷ of Iz away from the one without, and the same two decks gave 9·10⁻⁹ with vntol = 1 nV replaced by 0.1 nV. That is the solver's spread, 2,700 times below the bound, and not an effect of the placement: the copy of the ideal loop in tests/test_gradient.py shows a point-symmetric placement moving by less than 10⁻⁵ %.

The four operating points took 45 s at tt in the CI run of commit 067d8bf, 53 s in that of 9f17b11, and 50 s in the two-core run of 15f398f, which solves both points of a copy in one session. The row-major cell adds its drc, lvs and pex to the run (in the run of 9f17b11 they took 13, 5 and 23 s for both cells of muldiv.toml together) and one ``signoff extract`` of about 20 s before it. The whole of .ci/run took 15.0 minutes on eight cores for commit 9f17b11, and 43.5 minutes pinned to two cores for commit 9217bb3 (doc/muldiv.rst, Run time).

Tests
-----

- tests/test_reference.py: Ix = 5 µA, Iy = 2 µA, Iu = 10 µA against the hand value 1 µA on the 16-unit case, and against 16/17 µA and 17/16 µA on the cases with one Nx=2 unit in the clockwise and the counter-clockwise set (λ = 17/16 and 16/17); every junction as the output; the output's own area; a missing current, a dead junction, a junction without area and an unknown output; a device off the loop, a garbled and a missing extraction; the sign of the residual; the worst residual picked by magnitude with either sign; a transfer run with a point missing, a current off the grid, a wrong Iu, a missing column or a point twice, a missing run and a bad argument; the table written as a fragment that names its runs.
- tests/test_gradient.py: VT at 27 and 125 °C; the source value at one unit against its formula at 27 and 125 °C, by hand; the sign of the source for a stronger and a weaker unit; a factor past zero; the emission coefficient of the kit card and a card without TNF; the single-unit second simulation above; a gradient of zero, which gives every source 0 V and predicts no shift; the predicted shift on the hbt_array_4 layouts of the centroid tests for a gradient along x alone, y alone and both, for the row-major and the common-centroid placement, against the hand value from the site grid; the unit positions of the row-major layout; a missing and a garbled LVS database; the copy simulated on tests/cases/gradient/ideal_loop.spice (the loop with two units a junction between ideal sources and buffers), where a gradient along y moves the row-by-row placement's Iz by 0.95 to 1.0 of the eqn. 5 value, and a gradient along x, a point-symmetric placement and a gradient of zero move it by less than 10⁻⁵ % (exactly 0 for the zero gradient); the copy's lines, each junction's factors, continuation lines, and eight garbled netlists (a unit on a piece of a net, an HBT line with three nets, one unit fewer and one more than the database holds, no such cell, no .ends, a subcircuit inside the cell, a node name already taken); a missing netlist; the figures of both placements in both orders, a swapped sign and a reference that predicts nothing; the command without its environment and with a missing netlist or a temperature that is not a number.
- tests/test_netlist.py: muldiv_row_major holds the lines of muldiv in another order, fills the array junction by junction and has the same loop nets and replica; a muldiv of no known placement fails.

Limits
------

- The gradient rows are run at tt alone, as the specification has them. The reference model's residual is tabled at every corner.
- The gradient acts on the 64 loop units alone, not on the replica QR or the MOS devices, and only through Is. A gradient of β, of the emitter resistance or of temperature is not applied.
- The positions come from the emitter windows. Where the HBT wires get resistance in a later extraction, the copy fails until the assignment follows each device's position.
- The reference model and the bench know the junction currents of muldiv (Q1 Ix, Q2 Iy, Q3 Iz, Q4 Iu). A cell with another loop needs its own map.
