muldiv
======

muldiv is the one-quadrant multiplier/divider Iz = Ix·Iy/Iu, built on the translinear quadruple of Fig. 2A(i) of "Translinear circuits: a proposed classification". Q1 and Q2 form the clockwise side of the loop and Q3 and Q4 the counter-clockwise side, so eqn. 5 of that letter gives Ix·Iy = λ·Iz·Iu, with λ = 1 because every junction has the same number of unit emitters (eqn. 6). This release holds the schematic at 16 units a junction. The layout follows in the next step, so every row is run on the schematic.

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

The 64 units sit in the common-centroid interleave of hbt_array_16 with its ring of 36 dummies, each unit one npn13G2 instance with Nx = 1. Each collector has an sg13_hv_nmos cascode, whose drain is the loop's high-impedance node (K, Y, Z or U).

Three loops hold the collector currents. Each is negative, and each has one high-impedance node, which carries a cap_cmim of 40 × 40 µm to VSS.

.. list-table::
   :header-rows: 1

   * - loop
     - node
     - path
     - sense
   * - Q1
     - K
     - follower FB from K to B, Q2 as emitter follower to A, the base of Q1
     - K up, B up, Q1 current up
   * - Q2
     - Y
     - level shift LS from Y to S, servo SA drawing the emitter current of Q2 at A
     - Y up, more current drawn at A, Q2 current up
   * - Q4
     - U
     - follower FC from U to C against the fixed sink SC, the base of Q4
     - U up, C up, Q4 current up

The follower into C sources current against a fixed 50 µA sink, above the largest emitter current of Q3 (40 µA). A servo that sinks at C from a non-inverting stage would close a positive loop and latch off at power-up.

Bias
----

Every bias current is mirrored from Iu, so the block has no reference of its own and needs no start-up circuit. PMOS units of 60/6.4 µm (2.5 µA each) have their gates on the IU pin, which is the gate node of the IU mirror. Four of them feed the NMOS diode NB, whose 20/4 µm units (5 µA each) set the sinks at B and C and the sink of the PMOS cascode bias. The level shift at S is loaded by a resistor instead (see Level shift).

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
     - NMOS diode DG from GB down to B, 2.5 µA
     - VCE2 and VCE3 about one VBE, as GB tracks V(B)
   * - B
     - sink SB, 10 µA
     - the follower FB carries about 7.5 µA
   * - S
     - resistor RS, rhigh 0.5 × 40 µm, about 130 kΩ at tt
     - level shift LS carries V(S)/RS, about 4.5 µA at tt
   * - C
     - sink SC, 50 µA
     - the follower FC carries 10 to 50 µA

Follower at B
-------------

B sits two VBE above ground, up to 1.52 V at ss, wcs and −40 °C with Ix = Iy = 20 µA at 16 units a junction. The NMOS follower FB in the substrate adds about 1.03 V of VGS with body effect there, so VDD − V(K) is 0.43 V at 3.0 V. The plan asks 0.5 V at 3.0 V and 0.4 V at 2.9 V, and this line is missed at 16 units a junction. At 900 units a junction V(B) is about 0.16 V lower.

An HBT follower would leave more room at K, but its collector needs an NMOS cascode to stay under 1.2 V of VCE at 3.6 V, and that cascode's gate must sit at V(B) + VCE + VGS, about 2.9 to 3.0 V at ss, −40 °C. Its bias source then runs out of headroom at 3.0 V, and the collector of the HBT follower fell to 0.27 V of VCE in the first schematic. The NMOS follower was therefore kept.

The supply and ripple rows bear on this line directly. In a DC sweep at ss_wcs_cold, mid-scale Iz moved by 0.007 % between 2.9 and 3.0 V, because the PMOS mirror at K keeps its output current with its cascode at the edge of saturation.
