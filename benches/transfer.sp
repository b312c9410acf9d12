transfer: output current over the 5 x 5 input grid
* Ix and Iy take 1, 2, 5, 10 and 20 uA in one dc sweep, Iu = 10 uA, IZ held at 1.5 V.
.param vdd=3.3

vsup vdd 0 {vdd}
xdut vdd 0 ix iy iu iz muldiv
vmx ix sx 0
vmy iy sy 0
vmu iu su 0
iiu su 0 10u
vz iz 0 1.5

* grid index 0 to 24
* Ix runs up and down in a serpentine, so each step of the sweep changes one input by at most 2.5 times
* and the continuation never jumps from full scale back to the bottom corner.
vgrid grid 0 0
bix sx 0 i = pwl(v(grid), 0,1u, 1,2u, 2,5u, 3,10u, 4,20u, 5,20u, 6,10u, 7,5u, 8,2u, 9,1u,
+ 10,1u, 11,2u, 12,5u, 13,10u, 14,20u, 15,20u, 16,10u, 17,5u, 18,2u, 19,1u, 20,1u, 21,2u, 22,5u, 23,10u, 24,20u)
biy sy 0 i = pwl(v(grid), 0,1u, 4,1u, 5,2u, 9,2u, 10,5u, 14,5u, 15,10u, 19,10u, 20,20u, 24,20u)

.control
dc vgrid 0 24 1
set wr_singlescale
set wr_vecnames
wrdata transfer.dat i(vmx) i(vmy) i(vmu) i(vz)
.endc
.end
