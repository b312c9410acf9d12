startup: power-up of muldiv from VDD = 0 at the four corners of the input grid
* VDD and the 1.5 V on IZ ramp up together over 10 us. The input sinks have compliance
* (they fall to zero as the pin falls to 0 V, and equal the ideal value above about 0.4 V),
* because ideal sinks would drag the pins below ground while VDD is near 0.
* The reference is an op of the same circuit with the supply at {vdd}. Both the op and the
* end of the ramp are written out, and turlix.bench.transient compares them. A loop left off
* pins its node (K, Y or U) at VDD or on its cascode source, and the post fails the run on
* that, also where the op has found the same latched state.
* At Ix = 1 uA the start is slowest, because Ix alone charges the 40 pF at K from near 0 V to
* about 1.55 V: on the extracted full-size netlist at ss_wcs_cold, K rose at 22 mV/us and reached
* its operating point about 80 us after the start. The points (1, 1) and (1, 20) uA therefore run
* to 150 us, and the points at Ix = 20 uA to 30 us.
.param vdd=3.3
.param ix=1u iy=1u

vsup vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vz iz 0 dc 1.5 pwl(0 0 10u 1.5)
xdut vdd 0 ix iy iu iz muldiv
bix ix 0 i = {ix} * (1 - exp(-max(v(ix), 0) / 0.05))
biy iy 0 i = {iy} * (1 - exp(-max(v(iy), 0) / 0.05))
biu iu 0 i = 10u * (1 - exp(-max(v(iu), 0) / 0.05))

* The loops close in a fast step partway up the ramp. With trapezoidal integration, or with
* gear and a 50 ns step limit, ngspice stopped there on a step too small at ss_wcs_cold and
* ff_bcs_cold, so gear with a 20 ns limit is used.
.options method=gear

.control
set wr_singlescale
set wr_vecnames

* the op uses the dc values of vsup and vz, the transient their ramps
alterparam ix = 1u
alterparam iy = 1u
reset
op
wrdata startup_1_1_op.dat i(vz) v(vdd) v(xdut.k) v(xdut.y) v(xdut.u) v(xdut.kc) v(xdut.yc) v(xdut.uc)
tran 20n 150u
wrdata startup_1_1.dat i(vz) v(vdd) v(xdut.k) v(xdut.y) v(xdut.u) v(xdut.kc) v(xdut.yc) v(xdut.uc)

alterparam ix = 1u
alterparam iy = 20u
reset
op
wrdata startup_1_20_op.dat i(vz) v(vdd) v(xdut.k) v(xdut.y) v(xdut.u) v(xdut.kc) v(xdut.yc) v(xdut.uc)
tran 20n 150u
wrdata startup_1_20.dat i(vz) v(vdd) v(xdut.k) v(xdut.y) v(xdut.u) v(xdut.kc) v(xdut.yc) v(xdut.uc)

alterparam ix = 20u
alterparam iy = 1u
reset
op
wrdata startup_20_1_op.dat i(vz) v(vdd) v(xdut.k) v(xdut.y) v(xdut.u) v(xdut.kc) v(xdut.yc) v(xdut.uc)
tran 20n 30u
wrdata startup_20_1.dat i(vz) v(vdd) v(xdut.k) v(xdut.y) v(xdut.u) v(xdut.kc) v(xdut.yc) v(xdut.uc)

alterparam ix = 20u
alterparam iy = 20u
reset
op
wrdata startup_20_20_op.dat i(vz) v(vdd) v(xdut.k) v(xdut.y) v(xdut.u) v(xdut.kc) v(xdut.yc) v(xdut.uc)
tran 20n 30u
wrdata startup_20_20.dat i(vz) v(vdd) v(xdut.k) v(xdut.y) v(xdut.u) v(xdut.kc) v(xdut.yc) v(xdut.uc)
.endc
.end
