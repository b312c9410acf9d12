settling: 5 % input steps of muldiv at the compensation pairs
* Each of Ix, Iy and Iu steps up by 5 % and back, one at a time, at (Ix, Iy) = (1, 1), (20, 20)
* and (20, 1) uA. One transient a pair holds the inputs for 1 us and then steps Ix up at 1 us, Iy
* two spans later and Iu four spans later, each input back down one span after it went up, so
* every step starts from the state that the step back before it has left for a span. One dc sweep
* a pair, of vcase from 1 to 3, gives the operating point with Ix, Iy or Iu stepped, which is the
* reference for the final value. turlix.bench.transient cuts each case's window out of the wave,
* from 1 us before its step up to 1 us before its step back, and judges it.
* At full size an operating point takes about 10 s here (dynamic gmin stepping), so each pair
* solves two, the start of its transient and the first point of its sweep, where a run a case
* solved two for each of nine cases.
* The span of each pair is set by its slowest case at the slowest corner, so that a response that
* has not settled by the end of its window fails on its final value. At (1, 1) uA the output
* mirror pole is slow, and on the extracted netlist Iz stayed within 0.5 % of the step from
* 20.9 us after it (ff_bcs_hot, 16 units a junction), so that pair has spans of 30 us. The other
* pairs stayed within 0.5 % of the step from 3.2 us after it and have spans of 6 us.
.param vdd=3.3
.param ix=1u iy=1u span=30u

vsup vdd 0 {vdd}
vz iz 0 1.5
xdut vdd 0 ix iy iu iz muldiv

* vcase picks the input that the reference sweep steps (1 Ix, 2 Iy, 3 Iu); sx, sy and su are the
* transient's step signals, 0 or 1, with 10 ns edges
vcase case 0 0
vsx sx 0 dc 0 pwl(0 0 1u 0 1.01u 1 {1u+span} 1 {1.01u+span} 0)
vsy sy 0 dc 0 pwl(0 0 {1u+2*span} 0 {1.01u+2*span} 1 {1u+3*span} 1 {1.01u+3*span} 0)
vsu su 0 dc 0 pwl(0 0 {1u+4*span} 0 {1.01u+4*span} 1 {1u+5*span} 1 {1.01u+5*span} 0)
bix ix 0 i = {ix} * (1 + 0.05 * (v(sx) + pwl(v(case), 0,0, 1,1, 2,0, 3,0)))
biy iy 0 i = {iy} * (1 + 0.05 * (v(sy) + pwl(v(case), 0,0, 1,0, 2,1, 3,0)))
biu iu 0 i = 10u * (1 + 0.05 * (v(su) + pwl(v(case), 0,0, 1,0, 2,0, 3,1)))

.control
set wr_singlescale
set wr_vecnames

alterparam ix = 1u
alterparam iy = 1u
alterparam span = 30u
reset
dc vcase 1 3 1
wrdata settling_1_1_ref.dat i(vz)
tran 20n 152u
wrdata settling_1_1.dat i(vz) v(sx) v(sy) v(su)

alterparam ix = 20u
alterparam iy = 20u
alterparam span = 6u
reset
dc vcase 1 3 1
wrdata settling_20_20_ref.dat i(vz)
tran 10n 32u
wrdata settling_20_20.dat i(vz) v(sx) v(sy) v(su)

alterparam ix = 20u
alterparam iy = 1u
alterparam span = 6u
reset
dc vcase 1 3 1
wrdata settling_20_1_ref.dat i(vz)
tran 10n 32u
wrdata settling_20_1.dat i(vz) v(sx) v(sy) v(su)
.endc
.end
