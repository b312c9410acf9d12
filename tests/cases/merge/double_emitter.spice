* one unit of the output junction drawn with two emitters
.subckt loop VDD VSS IN OUT
X1 IN IN VSS VSS npn13g2 nx=1
X2 OUT IN VSS VSS npn13g2 nx=1
X3 IN IN VSS VSS npn13g2 nx=1
X4 OUT IN VSS VSS npn13g2 nx=2
X5 OUT IN VSS VSS npn13g2 nx=1
X6 OUT IN VSS VSS npn13g2 nx=1 m=2
.ends
