* luzsh_coil: lumped coils, kept out of every drawn cell
* The kit has no inductor model, so the coil is an ideal L with its series loss.

.subckt luzsh_coil A B
L1 A M 1n
R1 M B 4.04
.ends luzsh_coil

* luzsh_lo_coil: lumped centre-tapped tank coil of the LO generator, 16 nH
* across with Q 8.7 at 2.8 GHz, halves coupled at k = 0.7 as in a symmetric
* spiral, so the common mode at twice the LO sees only 1.4 nH a side. The
* halves are written so that a differential current enters both dotted ends.
.subckt luzsh_lo_coil A B CT
LA A MA 4.7n
RA MA CT 16.2
LB MB B 4.7n
RB CT MB 16.2
KAB LA LB 0.7
.ends luzsh_lo_coil

* luzsh_lo_match: series coil of the LO input's L-match, 4.9 nH with Q 8.7
.subckt luzsh_lo_match A B
L1 A M 4.9n
R1 M B 9.9
.ends luzsh_lo_match
