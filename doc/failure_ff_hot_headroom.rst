Gain lost at ff_hot
===================

Fast devices at 85 C and 1.08 V with best-case passives became a sign-off corner (ff_hot) after milestone three, and the landed design converted there at -0.87 dB with the core extracted and -0.36 dB on the schematic (``signoff sim signoff/luzsh.toml conv --corner ff_hot``, with and without ``--schematic``, on the landed design). The headroom bench put the switches 106 mV into triode at the crest and the transconductor 4 mV into triode at the trough, while the tail kept 73 mV (``signoff sim signoff/luzsh.toml headroom --schematic --corner ff_hot``).

Cause
-----

The tail drew 3.81 mA at ff_hot against 2.77 mA at tt, and a half's 1.9 mA dropped 0.42 V in the load. Two things raised it. The reference gives 24 % more at ff_hot than at tt, mostly from R_S at its best-case corner, and that part is untrimmed spread. The rest came from the tail mirror. Its diode's drain sat a fixed 1 kohm drop under its gate, which at ff_hot left the diode at 138 mV against the output's 242 mV, and at L 0.5 um that difference took the ratio from 28.2 to 31.3. At ss_cold it went the other way (292 mV against 172 mV, ratio 24.4).

Fix
---

Three changes, each measured at tt, ss_hot, ff_hot and ss_hot_bcs before the next (note Gain levers):

- The hold resistor is gone. A transconductor replica in the bias, with its gate on VB_GM, holds the diode's drain one pair Vgs under VB_GM, which is where the tail's output sits. The ratio is now 27.8 to 29.0 at every corner and crossing.
- PMOS bleeders (luzsh_bleed, inside the core) take 4 IREF, 28 % of a half's current, out of each quad source node, so the load and the switches carry less. The load went from 265 to 324 ohm.
- The VB_LO foot is 4 squares shorter, which moves about 20 mV from the transconductor to the switches at ff_hot.

The gain at ff_hot is now 0.96 dB with the core extracted and 1.69 dB on the schematic, and no corner or crossing is under 0.62 dB extracted (``signoff run signoff/luzsh.toml``, ``make crossings``). At ff_hot the switches keep 3 mV and the transconductor 33 mV at -2 dBm of LO, so ff_hot is still where the stack is tightest.
