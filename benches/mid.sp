mid: mid-scale output of muldiv
* Ix = 20 uA and Iy = Iu = 10 uA are drawn out of the input pins, and IZ is held at 1.5 V.
.param vdd=3.3

vsup vdd 0 {vdd}
xdut vdd 0 ix iy iu iz muldiv
iix ix 0 20u
iiy iy 0 10u
iiu iu 0 10u
vz iz 0 1.5

.control
op
let error_pct = 100 * (i(vz) - 20u) / 20u
echo "error_pct = $&error_pct"
.endc
.end
