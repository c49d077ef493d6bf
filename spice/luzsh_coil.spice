* luzsh_coil: lumped degeneration coil, 1.0 nH with Q 8.7 at 5.6 GHz
* The kit has no inductor model, so the coil is an ideal L with its series loss.

.subckt luzsh_coil A B
L1 A M 1n
R1 M B 4.04
.ends luzsh_coil
