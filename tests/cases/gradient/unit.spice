gradient: one npn13G2 unit under its series base source, against the same unit scaled by m
.lib {models}/cornerHBT.lib hbt_typ
.temp {temp}
.param factor={factor}
.param source={source}
vb b 0 {vbe}
vc c 0 1.0
x0 c0 b 0 0 npn13G2 Nx=1
vm0 c c0 0
x1 c1 b 0 0 npn13G2 Nx=1 m={{factor}}
vm1 c c1 0
x2 c2 b2 0 0 npn13G2 Nx=1
vm2 c c2 0
vs2 b b2 {{source}}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
op
wrdata unit.dat i(vm0) i(vm1) i(vm2)
.endc
.end
