* luzsh_coil: lumped coils, kept out of every drawn cell
* The kit has no inductor model, so the coil is an ideal L with its series loss.

.subckt luzsh_coil A B
L1 A M 1n
R1 M B 4.04
.ends luzsh_coil

* luzsh_lo_coil: lumped centre-tapped tank coil of the LO generator, 25 nH
* across with Q 8.7 at 2.8 GHz, halves coupled at k = 0.7 as in a symmetric
* spiral, so the common mode at twice the LO sees only 2.2 nH a side. The
* halves are written so that a differential current enters both dotted ends.
.subckt luzsh_lo_coil A B CT
LA A MA 7.3n
RA MA CT 25.1
LB MB B 7.3n
RB CT MB 25.1
KAB LA LB 0.7
.ends luzsh_lo_coil

* luzsh_lo_match: series coil of the LO input's ladder, Q 8.7 at 2.8 GHz
.subckt luzsh_lo_match A B l=4.9n
L1 A M {l}
R1 M B {l*2.022e9}
.ends luzsh_lo_match
