isupply: VDD current at full inputs
* Ix = Iy = 20 uA, Iu = 10 uA, IZ held at 1.5 V, VDD of the corner.
.param vdd=3.3

vsup vdd 0 {vdd}
xdut vdd 0 ix iy iu iz muldiv
vmx ix sx 0
vmy iy sy 0
vmu iu su 0
iix sx 0 20u
iiy sy 0 20u
iiu su 0 10u
vz iz 0 1.5

.control
op
set wr_singlescale
set wr_vecnames
wrdata isupply.dat i(vsup) i(vmx) i(vmy) i(vmu) i(vz)
.endc
.end
