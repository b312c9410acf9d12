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

The bench (``python3 -m turlix.gradient``, bench gradient of signoff/muldiv.toml) runs at tt on the merged copy of signoff's extracted netlist of muldiv (doc/muldiv.rst, Merged junctions). Magic gives the HBT wires no resistance, so every unit of a junction sits on the junction's own three nets. A unit whose area is scaled by its factor fᵢ then carries fᵢ times the collector current of a plain unit at the same terminal voltages, and the junction Σfᵢ times it. In VBIC the area scales every current and charge of the device and divides every resistance, so one instance with m = Σfᵢ has the same DC solution as the units apart, each with its own area. The bench therefore gives each junction's merged instance m = Σfᵢ over its units, with the unit count N as the reference point. The fully shorted dummies are left out and the replica QR is passed as it is. A junction that merges to more than one instance (units on several pieces of a net), a junction whose unit count differs between the netlist and the database, a unit on the nets of no junction, a missing or garbled database or netlist and a header with the HBT mismatch models fail the bench.

Both placements run on the one extraction that signoff hands the bench, that of muldiv. The row-major cell differs from muldiv only in the order of the units in the loop array. At DC the capacitors are open and the HBT wires carry no resistance, so the two extractions present the same circuit to an operating point, and a placement enters only through each junction's Σfᵢ. The resistors and devices of the merged copies of the two extractions of commit cfb7c46 form the same graph, up to the numbering of net pieces (a comparison with networkx, run once, capacitors left out). The per-unit form below reads the row-major shift on either extraction within 1.1·10⁻⁶ of it. The row-major cell is therefore neither extracted nor checked by signoff. It is built, and the kit deck's LVS (``make klayout-lvs``) matches it against its schematic, which its unit positions rely on.

The bench solves two operating points of each placement in one ngspice session at mid-scale (Ix = 20 µA, Iy = Iu = 10 µA): every merged instance at m = N, then at m = Σfᵢ. ngspice passes the m of an instance to each element of the kit's npn13G2 subcircuit (the VBIC transistor, Rsub, Csub and Rt), so the bench alters the m of each of them, with their names read from sg13g2_hbt_mod.lib at run time. In tests/test_gradient.py the altered copy of an ideal loop gives the same Iz as a copy with m = Σfᵢ written on each instance line and solved from scratch, within 10⁻⁹. The second op starts from the first one's solution. In the CI run of commit 3e7b8ab the row-major copy with a base source on every unit did not converge from scratch under the gradient (gmin stepping, source stepping and the transient operating point all failed after a NaN in the HBT self-heating limiter), and in one session it converged in as many iterations as the first op. The decks set reltol to 10⁻⁶ and vntol to 1 nV. With ngspice's default vntol of 1 µV, one operating point of the unmerged compiled copy stopped 4·10⁻⁶ of Iz away from where the other three settled in the run of commit da1d3be.

Up to commit cfb7c46 the bench kept the units apart on each placement's own extraction and fed the base of every loop unit through a series source of −n·VT·ln(fᵢ). The unit answers such a source with 0.994 of the current step that its area scaled by fᵢ gives, because of the Early term of VBIC's base charge, so that form applied about 0.994 % per 100 µm where 1 % is meant. The row-major shift rose from 0.5658 % to 0.5693 % with the area form, and its agreement with eqn. 5 from 0.9932 to 0.9995.

Merged and per-unit forms
~~~~~~~~~~~~~~~~~~~~~~~~~

``make gradient-forms`` runs the bench at tt through ``signoff sim``, then solves the same header and netlist in both forms with ``python3 -m turlix.gradient --forms``: merged, and every unit on its own line with its own m = fᵢ altered from 1 (``--per-unit`` runs that form alone, and ``--reference-netlist`` gives it the row-major cell's own extraction). It fails where the signed shift of either placement differs between the forms by more than 10⁻⁴ of the per-unit row-major shift. It is run outside CI, because the per-unit operating points grow with the unit count. The table is ``make gradient-forms`` on commit 2f4973a at 16 units a junction, two cores, and the same command with ``--reference-netlist`` on the row-major extraction that ``signoff extract`` wrote on commit cfb7c46.

.. list-table::
   :header-rows: 1

   * - form
     - netlist of the row-major placement
     - compiled placement, shift
     - row-major placement, shift
     - agreement with eqn. 5
   * - merged (the bench)
     - muldiv
     - 0
     - +0.5693363 %
     - 0.999507
   * - per unit
     - muldiv
     - −0.0000005 %
     - +0.5693345 %
     - 0.999504
   * - per unit
     - muldiv_row_major
     - −0.0000005 %
     - +0.5693351 %
     - 0.999505

The forms differ by 3.1·10⁻⁶ of the row-major shift on the muldiv extraction and by 2.1·10⁻⁶ on the row-major cell's own. The merged copy leaks less through gmin and rshunt than 64 units apart, which puts its plain Iz 1.9·10⁻⁶ above theirs (20.0035735 µA against 20.0035348 µA). The comparison took 101.6 CPU-seconds for its eight operating points and the whole target 182 s on two cores. tests/test_gradient.py runs the same comparison on the ideal loop of two units a junction in ``make test``, where the forms agree within 4·10⁻⁸ of the row-by-row shift.

Figures
~~~~~~~

``signoff sim signoff/muldiv.toml gradient --corner tt`` on commit 2f4973a at 16 units a junction, pinned to two cores. The hand values follow from the unit sites: the array has 8 × 8 units at a 7.1 µm pitch. In the compiled placement each junction's own centroid is the array centre (doc/primitives.rst), so every junction's Σfᵢ is 16, within 4·10⁻¹⁵, which the deck writes as 16. Both operating points then solve the same circuit and the shift reads exactly 0. A junction off the centre would move it, as the row-major placement shows. In the row-major placement each junction fills two whole rows, so its mean x is the centre and its mean y lies −21.3, −7.1, +7.1 and +21.3 µm from it for Q1 to Q4, which gives Σfᵢ = 15.96592, 15.98864, 16.01136 and 16.03408, and Iz ∝ A3·A4/(A1·A2) moves by +0.5696 %.

.. list-table::
   :header-rows: 1

   * - figure
     - row
     - bound
     - value
   * - compiled placement, magnitude of the mid-scale Iz shift
     - gradient_hold
     - ≤ 0.2 %
     - 0 (20.0035735 µA at both points)
   * - row-major placement, magnitude of the shift
     - gradient_reference
     - ≥ 0.2 %
     - 0.5693 % (20.0035735 µA to 20.1174611 µA)
   * - gradient_reference − gradient_hold
     - goal gradient_margin
     - ≥ 0
     - 0.5693 %
   * - eqn. 5 with each junction's Σfᵢ, row-major
     - (printed)
     -
     - +0.5696 %, the hand value
   * - simulated shift over the eqn. 5 shift, row-major
     - gradient_model_agreement (own)
     - 0.9 to 1.1
     - 0.9995

The last row is the hand comparison of the gradient test. A factor of 2 in the copy or the model reads 0.5 or 2, and a swapped sign −1. The remaining 0.05 % was not split into its terms. The ideal loop of tests/test_gradient.py, whose units each carry 10 µA against 1.25 µA in the block, reads 0.996.

The bench took 38 s and 37.9 CPU-seconds for its four operating points (cpu.txt of its run folder), and the whole ``signoff sim`` 63 s with the extraction of muldiv. On commit cfb7c46, with the units apart and both extractions, the bench took 72 s and 67.6 CPU-seconds and the ``signoff sim`` 100 s, with 1.2·10⁻⁶ % for gradient_hold, 0.5658 % for gradient_reference and 0.9932 for the agreement. The merged copy holds four loop instances whatever the unit count, so the bench no longer grows with it. CI also no longer extracts the row-major cell (``signoff extract`` in ``make gradient-inputs``) nor runs its drc, lvs and pex in ``signoff run``.

The rows are judged at tt alone. The bench in its earlier form (base sources on the units apart, each placement on its own extraction) was also run once at every corner, outside CI, with ``signoff sim signoff/muldiv.toml gradient --corner CORNER`` on commit 067d8bf (2026-12-25, one corner after the other, each with its own extraction of muldiv):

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

Tests
-----

- tests/test_reference.py: Ix = 5 µA, Iy = 2 µA, Iu = 10 µA against the hand value 1 µA on the 16-unit case, and against 16/17 µA and 17/16 µA on the cases with one Nx=2 unit in the clockwise and the counter-clockwise set (λ = 17/16 and 16/17); every junction as the output; the output's own area; a missing current, a dead junction, a junction without area and an unknown output; a device off the loop, a garbled and a missing extraction; the sign of the residual; the worst residual picked by magnitude with either sign; a transfer run with a point missing, a current off the grid, a wrong Iu, a missing column or a point twice, a missing run and a bad argument; the table written as a fragment that names its runs.
- tests/test_gradient.py: the elements of the kit's npn13G2 card with their own m, a missing card, a card without the subcircuit and an element whose m is no number; the factor sums and the eqn. 5 shift for unequal positions and unequal unit counts by hand, and with the single units of Q2 and Q3 swapped; a gradient of zero, which predicts no shift; the predicted shift on the hbt_array_4 layouts of the centroid tests for a gradient along x alone, y alone and both, for the row-major and the common-centroid placement, against the hand value from the site grid; the unit positions of the row-major layout; a missing and a garbled LVS database; the merged copy's instances, counts and sums, and six garbled netlists (a unit on the nets of no junction, a unit on a piece of a net, one unit fewer and one more than the database holds, an HBT line with three nets, no .ends) and a junction that the database or the netlist lacks; the per-unit copy's factors, continuation lines and nine garbled netlists; a missing netlist; the deck's alter lines, plain before moved; both forms simulated on tests/cases/gradient/ideal_loop.spice (the loop with two units a junction between ideal sources and buffers), where a gradient along y moves the row-by-row placement's Iz by 0.99 to 1.0 of the eqn. 5 value, and a gradient along x, a point-symmetric placement and a gradient of zero move it by less than 10⁻⁵ %; the two forms against each other within 10⁻⁴ of the row-by-row shift; the altered copy against one with its areas written on the instance lines; the figures of both placements in both orders, a swapped sign and a reference that predicts nothing; the difference of the forms taken from either placement, just inside and just past 10⁻⁴, and a row-major copy that does not move; the command without its environment, with a missing or garbled database, a missing netlist or header, and with the mismatch models.
- tests/test_netlist.py: muldiv_row_major holds the lines of muldiv in another order, fills the array junction by junction and has the same loop nets and replica; a muldiv of no known placement fails.

Limits
------

- The gradient rows are run at tt alone, as the specification has them. The reference model's residual is tabled at every corner.
- The gradient acts on the 64 loop units alone, not on the replica QR or the MOS devices. It scales the area of each unit, and with it Is together with the unit's other currents, charges and resistances. A gradient of β or of temperature is not applied.
- The positions come from the emitter windows. Where the HBT wires get resistance in a later extraction, a junction lands on several pieces of its nets and the bench fails until the factors follow each device's position. The row-major placement then also needs its own extraction again.
- The reference model and the bench know the junction currents of muldiv (Q1 Ix, Q2 Iy, Q3 Iz, Q4 Iu). A cell with another loop needs its own map.
