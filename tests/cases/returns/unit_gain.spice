* npn13G2 current gain of one unit at the loop's currents, tt, 27 C
* run from the repository root: PDK=ihp-sg13g2 SPICE_USERINIT_DIR=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice ngspice -b tests/cases/returns/unit_gain.spice
* (read 722 at 3.7 uA, 734 at 5.4 uA and 746 at 7.8 uA)
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
vc c 0 0.7
vb b 0 0.7
ve e 0 0
xq c b e 0 npn13G2 Nx=1 le=0.9u we=0.07u
.control
dc vb 0.70 0.85 0.01
let ic = -i(vc)
let ib = -i(vb)
let gain = ic/ib
print ic ib gain
.endc
.end
