supply: mid-scale output against VDD from 3.0 to 3.6 V
* Ix = 20 uA, Iy = Iu = 10 uA, IZ held at 1.5 V, VDD in 10 mV steps.
.param vdd=3.3

vsup vdd 0 {vdd}
xdut vdd 0 ix iy iu iz muldiv
vmx ix sx 0
vmy iy sy 0
vmu iu su 0
iix sx 0 20u
iiy sy 0 10u
iiu su 0 10u
vz iz 0 1.5

.control
dc vsup 3.0 3.6 0.01
set wr_singlescale
set wr_vecnames
wrdata supply.dat v(vdd) i(vmx) i(vmy) i(vmu) i(vz)
.endc
.end
