* an HBT on the nets of no junction
.subckt loop VDD VSS IN OUT
X1 IN IN VSS VSS npn13g2 nx=1
X2 OUT IN VSS VSS npn13g2 nx=1
X3 OUT OUT VSS VSS npn13g2 nx=1
.ends
