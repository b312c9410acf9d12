mirror_n: ratio error and output resistance of mirror_n_1to1
* IN is fed 20 uA by an ideal source and OUT is held by a source.
* The output resistance is the least dV/dI with OUT from 0.5 V to 2.0 V,
* which covers the bias sinks at B and C of muldiv with margin.
.param vdd=3.3

vsup vdd 0 {vdd}
xdut 0 in out vc mirror_n_1to1
iin vdd in 20u
vout out 0 1.5

* cascode bias
* A triode replica of M1 under a diode replica of M3 sets VC, so that M1 and M2
* keep 0.20 to 0.27 V across the corners (schematic, all five corners, 2026-12-24).
xbias_mirror bias vc 0 0 sg13_hv_nmos w=7.5u l=8u ng=1
xbias_cascode vc vc bias 0 sg13_hv_nmos w=24u l=1u ng=1
ibias vdd vc 5u

* the resistance is a difference of nanoamperes on 20 uA
.option reltol=1e-6

.control
op
let ratio_error_pct = 100 * (-i(vout) / 20u - 1)
print ratio_error_pct

dc vout 0.5 2.0 0.01
let slope = -deriv(i(vout))
let rout_mohm = 1e-6 / slope
meas dc rout_min_mohm min rout_mohm
.endc

.end
