Tail current spread over the corners
====================================

The bias is meant to hold the transconductor's gm constant, so that the gain follows R_L/R_S of two rppd resistors. In the first cut the tail current moves far more than the PTAT law allows. At ss_cold it is 1.43 mA against 2.55 mA at tt, so the pair's gm falls by about 21 % where an ideal beta multiplier would hold it within a few percent. These currents, the supply sensitivity and the mirror ratio below come from scratch DC runs of the bias with the tail and pair (the pair's drains held at 0.49 V), schematic, which the project does not keep. The idle bench shows the same trend in the supply current, 2.79 mA at tt and 1.58 mA at ss_cold (``signoff sim signoff/luzsh.toml idle --corner tt,ss_hot,ss_cold,ff_cold --samples 0``, schematic). The gain at ss_cold is 0.19 dB against 1.34 dB at tt (``signoff sim signoff/luzsh.toml conv --corner tt,ss_cold``, schematic).

Three causes add up. The beta multiplier's devices sit in moderate rather than weak inversion at the slow corner, so its current picks up a 1/(mu R^2) part. Its L = 0.13 um devices have enough DIBL that IREF moves about 6 % for 0.1 V of supply. The tail mirror's diode sits at about 0.45 V while its output sits at 0.17 to 0.25 V, and at L = 0.5 um that alone takes the ratio from 28 to about 22 at ss_cold.

This is not fixed yet. Every gain row is still met on the schematic, but with less margin than the extracted core will need. Milestone two will look at a larger K with the reference deeper in weak inversion, a longer mirror in the beta multiplier, and a tail diode held at the output's Vds.
