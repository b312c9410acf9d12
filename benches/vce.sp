vce: collector-emitter voltage of every HBT over the input grid and the supply range
* The 5 x 5 grid of transfer.sp at VDD = 3.0, 3.3 and 3.6 V.
.param vdd=3.3

vsup vdd 0 {vdd}
xdut vdd 0 ix iy iu iz muldiv
vmx ix sx 0
vmy iy sy 0
vmu iu su 0
iiu su 0 10u
vz iz 0 1.5

* grid index 0 to 24, serpentine as in transfer.sp
vgrid grid 0 0
bix sx 0 i = pwl(v(grid), 0,1u, 1,2u, 2,5u, 3,10u, 4,20u, 5,20u, 6,10u, 7,5u, 8,2u, 9,1u,
+ 10,1u, 11,2u, 12,5u, 13,10u, 14,20u, 15,20u, 16,10u, 17,5u, 18,2u, 19,1u, 20,1u, 21,2u, 22,5u, 23,10u, 24,20u)
biy sy 0 i = pwl(v(grid), 0,1u, 4,1u, 5,2u, 9,2u, 10,5u, 14,5u, 15,10u, 19,10u, 20,20u, 24,20u)

.control
* ngspice solves the first point of each inner sweep from scratch, and with 0.05 or 0.1 V supply
* steps one of those restarts failed at tt, so the supply takes three levels only. Every VCE moved
* monotonically with VDD in a 13-level probe at tt.
dc vgrid 0 24 1 vsup 3.0 3.6 0.3

* emitters of Q1, Q4 and QR are on VSS, the bench ground
let vce_q1 = v(xdut.kc)
let vce_q2 = v(xdut.yc) - v(xdut.a)
let vce_q3 = v(xdut.zc) - v(xdut.c)
let vce_q4 = v(xdut.uc)
let vce_qr = v(xdut.rd)
set wr_singlescale
set wr_vecnames
wrdata vce.dat v(vdd) i(vmx) i(vmy) i(vmu) vce_q1 vce_q2 vce_q3 vce_q4 vce_qr
.endc
.end
