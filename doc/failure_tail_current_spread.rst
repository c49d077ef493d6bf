Tail current spread over the corners
====================================

The bias is meant to hold the transconductor's gm constant, so that the gain follows R_L/R_S of two rppd resistors. In the first cut the tail current moves far more than the PTAT law allows. At ss_cold it is 1.43 mA against 2.55 mA at tt, so the pair's gm falls by about 21 % where an ideal beta multiplier would hold it within a few percent. These currents, the supply sensitivity and the mirror ratio below come from scratch DC runs of the bias with the tail and pair (the pair's drains held at 0.49 V), schematic, which the project does not keep. The idle bench shows the same trend in the supply current, 2.79 mA at tt and 1.58 mA at ss_cold (``signoff sim signoff/luzsh.toml idle --corner tt,ss_hot,ss_cold,ff_cold --samples 0``, schematic). The gain at ss_cold is 0.19 dB against 1.34 dB at tt (``signoff sim signoff/luzsh.toml conv --corner tt,ss_cold``, schematic).

Three causes add up. The beta multiplier's devices sit in moderate rather than weak inversion at the slow corner, so its current picks up a 1/(mu R^2) part. Its L = 0.13 um devices have enough DIBL that IREF moves about 6 % for 0.1 V of supply. The tail mirror's diode sits at about 0.45 V while its output sits at 0.17 to 0.25 V, and at L = 0.5 um that alone takes the ratio from 28 to about 22 at ss_cold.

The fix took the first two levers of the Luzsh architecture (section Gain closure). The reference devices of the beta multiplier moved to L = 0.5 um at 1 uA/um, where they sit in weak inversion with little DIBL. Two thirds of R_S became rsil, whose +3100 ppm/K takes most of the PTAT slope out of the current, so the tail gives more at ss_cold and less at ss_hot, where the stack has no room. The tail grew threefold at the same L (1344 um of output, 8 um fingers), which lowers its Vdsat, and its diode's drain now sits about 0.1 V under its gate, behind a 1 kohm rppd, which brings it toward the output's Vds. In scratch DC runs of the bias with the tail and pair (not kept) the tail gives 2.77 mA at tt, 2.24 mA at ss_hot, 1.69 mA at ss_cold and 3.47 mA at ff_cold, so ss_cold keeps 61 % of tt against 56 % before. The same runs put the mirror ratio at 28.1 (tt), 27.4 (ss_hot), 24.4 (ss_cold) and 29.2 (ff_cold). At ss_cold the output sits at 0.17 V while the diode's drain sits near 0.29 V, so the ratio there is 13 % under tt, not within the 5 % that the Luzsh architecture (section Gain closure) asks for. A larger level shift would close that gap at ss_cold but puts the diode in triode at ff and 85 C (see the note Tail diode in triode at ff and 85 C).

The gain at ss_cold went from 0.19 dB to 1.20 dB (``signoff sim signoff/luzsh.toml conv --corner ss_cold``, schematic). The figures over every corner, extracted, are in the README.
