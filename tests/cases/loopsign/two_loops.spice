* two ideal transconductors, each feeding back into its own capacitor node, as in loop.spice;
* written by hand for the kicks of one run, one node after the other
.subckt loop REF
C1 N 0 2.4p
R1 N REF 100k
B1 N 0 I = 10u * tanh(100 * (V(N) - V(REF)))
C2 M 0 2.4p
R2 M REF 100k
B2 M 0 I = 10u * tanh(100 * (V(M) - V(REF)))
.ends loop
