settling: 5 % input steps of muldiv at the compensation pairs
* Each of Ix, Iy and Iu steps up by 5 % at 1 us, one at a time, at (Ix, Iy) = (1, 1), (20, 20)
* and (20, 1) uA. The op of each case uses the dc values of the sinks, which are the stepped
* currents, so it is the reference for the final value. turlix.bench.transient judges the waves.
* The record of each pair is set by its slowest case at the slowest corner, so that a response
* that has not settled by the end fails on its final value. At (1, 1) uA the output mirror pole
* is slow, and on the extracted netlist Iz stayed within 0.5 % of the step from 20.9 us after it
* (ff_bcs_hot), so that pair runs to 30 us. The other pairs stayed within 0.5 % of the step from
* 3.2 us after it and run to 6 us.
.param vdd=3.3
.param ix=1u iy=1u sx=1 sy=1 su=1

vsup vdd 0 {vdd}
vz iz 0 1.5
xdut vdd 0 ix iy iu iz muldiv
iix ix 0 dc {ix*sx} pwl(0 {ix} 1u {ix} 1.01u {ix*sx})
iiy iy 0 dc {iy*sy} pwl(0 {iy} 1u {iy} 1.01u {iy*sy})
iiu iu 0 dc {10u*su} pwl(0 10u 1u 10u 1.01u {10u*su})

.control
set wr_singlescale
set wr_vecnames

alterparam ix = 1u
alterparam iy = 1u
foreach input x y u
  alterparam s$input = 1.05
  reset
  op
  wrdata settling_1_1_{$input}_op.dat i(vz)
  tran 20n 30u
  wrdata settling_1_1_{$input}.dat i(vz)
  alterparam s$input = 1
end

alterparam ix = 20u
alterparam iy = 20u
foreach input x y u
  alterparam s$input = 1.05
  reset
  op
  wrdata settling_20_20_{$input}_op.dat i(vz)
  tran 10n 6u
  wrdata settling_20_20_{$input}.dat i(vz)
  alterparam s$input = 1
end

alterparam ix = 20u
alterparam iy = 1u
foreach input x y u
  alterparam s$input = 1.05
  reset
  op
  wrdata settling_20_1_{$input}_op.dat i(vz)
  tran 10n 6u
  wrdata settling_20_1_{$input}.dat i(vz)
  alterparam s$input = 1
end
.endc
.end
