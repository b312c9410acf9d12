* a two-junction loop, extracted as Magic writes it
.subckt loop VDD VSS IN OUT
X1 IN IN VSS VSS npn13g2 nx=1
X2 OUT IN VSS VSS npn13g2 nx=1
X3 IN IN VSS VSS npn13g2 nx=1
X4 VSS VSS VSS VSS npn13g2 nx=1
X5 OUT IN VSS VSS npn13g2 nx=1
X6 IN IN VSS VSS npn13g2 nx=1
X7 OUT IN VSS VSS npn13g2 nx=1
X8 RD RD VSS VSS npn13g2 nx=1
X9 VSS VSS VSS VSS npn13g2 nx=1
X10 IN IN VSS VSS npn13g2 nx=1
X11 OUT IN VSS VSS npn13g2 nx=1
X12 OUT VSS VSS VSS sg13_hv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u
+ w=10u l=1u pre_layout=0
R1 RD VSS 100k
C1 IN VSS 1.5f
.ends
