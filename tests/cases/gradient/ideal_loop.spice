* the muldiv loop with two units a junction, driven by ideal sources and buffers, hand-written
.subckt muldiv VDD VSS IX IY IU IZ
vsx VDD IX 0
vsy VDD IY 0
vsu VDD IU 0
fkc VDD kc vsx 1
fyc VDD yc vsy 1
fuc VDD uc vsu 1
ea a VSS kc VSS 1
eb b VSS yc VSS 1
ec c VSS uc VSS 1
vzc zc VSS 1.2
fz VDD IZ vzc -1
X1 kc a VSS VSS npn13g2 nx=1
X2 kc a VSS VSS npn13g2 nx=1
X3 yc b a VSS npn13g2 nx=1
X4 yc b a VSS npn13g2 nx=1
X5 zc b c VSS npn13g2 nx=1
X6 zc b c VSS npn13g2 nx=1
X7 uc c VSS VSS npn13g2 nx=1
X8 uc c VSS VSS npn13g2 nx=1
.ends
