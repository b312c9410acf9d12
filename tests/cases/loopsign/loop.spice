* ideal transconductor feeding back into a capacitor node
* gm is 1 mS, the output saturates at 10 uA and R1 sets a 1 V swing
.subckt loop REF
C1 N 0 2.4p
R1 N REF 100k
B1 N 0 I = 10u * tanh(100 * (V(N) - V(REF)))
.ends loop
