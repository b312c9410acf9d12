mirror_p: ratio error and output resistance of mirror_p_1to1
* IN is drawn to 20 uA by an ideal sink and OUT is held by a source.
* The output resistance is the least dV/dI with OUT from 0.5 V to vdd - 0.5 V.
.param vdd=3.3

vsup vdd 0 {vdd}
xdut vdd in out vc mirror_p_1to1
iin in 0 20u
vout out 0 1.5

* cascode bias
* A triode replica of M1 over a diode replica of M3 sets VC, so that M1 and M2
* keep 0.26 to 0.36 V across the corners (schematic, all five corners, 2026-12-24).
xbias_mirror bias vc vdd vdd sg13_hv_pmos w=10u l=6.4u ng=1
xbias_cascode vc vc bias vdd sg13_hv_pmos w=30u l=1u ng=1
ibias vc 0 5u

* the resistance is a difference of nanoamperes on 20 uA
.option reltol=1e-6

.control
op
let ratio_error_pct = 100 * (i(vout) / 20u - 1)
print ratio_error_pct

let top = v(vdd) - 0.5
dc vout 0.5 $&top 0.01
let slope = -deriv(i(vout))
let rout_mohm = 1e-6 / slope
meas dc rout_min_mohm min rout_mohm
.endc

.end
