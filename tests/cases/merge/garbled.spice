* a line that is no netlist line
.subckt loop VDD VSS IN OUT
X1 IN IN VSS VSS npn13g2 nx=1
X2 OUT IN VSS VSS npn13g2 nx=1
5 OUT IN VSS
.ends
