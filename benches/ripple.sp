ripple: mean mid-scale Iz of muldiv under a square wave on VDD
* VDD steps between {vdd} - 0.1 V and {vdd} + 0.1 V at 50 MHz with 1 ns edges, so its mean over
* whole periods is {vdd}. The op takes the dc value of vsup and gives the quiet Iz.
* The slowest loop at mid-scale recovers from the onset of the ripple with a time constant of
* about 0.16 us (ss_wcs_hot), so nothing is stored before 0.6 us, which is more than 3 time
* constants. turlix.bench.transient averages Iz from the first rising edge after that over
* exactly 10 periods, because a window of a fraction of a period would read the edge charge.
* This is the full form of the bench, and CI runs it as it is.
.param vdd=3.3

vsup vdd 0 dc {vdd} pulse({vdd-0.1} {vdd+0.1} 0 1n 1n 9n 20n)
xdut vdd 0 ix iy iu iz muldiv
iix ix 0 20u
iiy iy 0 10u
iiu iu 0 10u
vz iz 0 1.5

.control
set wr_singlescale
set wr_vecnames
op
wrdata ripple_op.dat i(vz) v(vdd)
tran 0.1n 0.82u 0.6u
wrdata ripple.dat i(vz) v(vdd)
.endc
.end
