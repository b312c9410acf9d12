* muldiv with two units a junction, in the form of Magic's extraction, hand-written
.subckt muldiv VDD VSS IX IY IU IZ
X0 VDD k b VSS sg13_hv_nmos ad=4.75p pd=25.38u as=8.5p ps=50.68u w=25u l=1u pre_layout=0
X1 kc a VSS VSS npn13g2 nx=1
X2 kc a VSS VSS npn13g2 nx=1
X3 yc b a VSS npn13g2 nx=1
X4 yc b a VSS npn13g2 nx=1
X5 zc b c VSS npn13g2 nx=1
X6 zc b c VSS npn13g2 nx=1
X7 uc c VSS VSS npn13g2 nx=1
X8 uc c VSS VSS npn13g2 nx=1
X9 VSS VSS VSS VSS npn13g2 nx=1
X10 rd rd VSS VSS npn13g2 nx=1
R0 a a__label6xt0 2.1
C0 b VSS 1.2f
.ends
