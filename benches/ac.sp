ac: small-signal response of Iz to Ix at mid-scale
* Ix = 20 uA with a unit ac current, Iy = Iu = 10 uA, IZ held at 1.5 V.
.param vdd=3.3

vsup vdd 0 {vdd}
xdut vdd 0 ix iy iu iz muldiv
vmx ix sx 0
vmy iy sy 0
vmu iu su 0
iix sx 0 dc 20u ac 1
iiy sy 0 10u
iiu su 0 10u
vz iz 0 1.5

.control
ac dec 20 1k 1g
let iz_mag = mag(i(vz))
let ix_mag = mag(i(vmx))
set wr_singlescale
set wr_vecnames
wrdata ac.dat iz_mag ix_mag
.endc
.end
