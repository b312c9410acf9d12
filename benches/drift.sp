drift: mid-scale output at the corner temperature and at 27 C
* Ix = 20 uA, Iy = Iu = 10 uA, IZ held at 1.5 V, VDD and process of the corner.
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

* circuit temperature in C, read back so that the post can check each operating point
bcelsius celsius 0 v = temper

.control
op
set wr_singlescale
set wr_vecnames
wrdata drift_corner.dat v(celsius) i(vmx) i(vmy) i(vmu) i(vz)

option temp=27
op
wrdata drift_27.dat v(celsius) i(vmx) i(vmy) i(vmu) i(vz)
.endc
.end
