* the loop with its output junction on two pieces of VSS, joined by wire resistance
.subckt loop VDD VSS IN OUT
X1 IN IN VSS VSS npn13g2 nx=1
X2 OUT IN VSS VSS npn13g2 nx=1
X3 IN IN VSS VSS npn13g2 nx=1
X4 OUT IN VSS__a_10_20 VSS npn13g2 nx=1
X5 OUT IN VSS VSS npn13g2 nx=1
X6 IN IN VSS VSS npn13g2 nx=1
X7 OUT IN VSS__a_10_20 VSS npn13g2 nx=1
X8 IN IN__b VSS VSS npn13g2 nx=1
R1 VSS VSS__a_10_20 20
R2 IN IN__b 50
C1 OUT VSS__a_10_20 2f
.ends
