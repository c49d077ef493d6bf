First cut short of the gain budget
==================================

The first cut followed the plan's sizes: 215 ohm loads, 1.2 mA a half, 100 um switches. With an ideal bias it converted at +0.35 dB from the RF pins, against the +2.5 dB budget. That was a scratch transient at tt before any bench existed, so the figure is recorded here and nowhere else.

A probe of the transconductor's drain current showed where it went. The degeneration coil holds the pair's 20 mS down to about 14 mS from the pins (gm times 1 nH at 5.6 GHz is about 0.7), and each quad delivered half of its source current to the IF difference, against 2/pi for ideal commutation. The source node (about 0.3 pF) and the soft four-phase switching share that loss. The 150 ohm of load (215 ohm with the bench's 500 ohm half-load) then gave a gain near unity.

Wider transconductors and narrower switches bought only 0.2 to 0.3 dB each, because the coil bounds the pair's Gm at 1/(omega L). The fix was the load. In the same scratch runs 260 ohm added 1.0 dB over 215 ohm, and the cells now use 250 ohm, which still leaves the switches more margin at ss_hot than the tail (see the note Headroom at ss_hot). The switches went to 50 um, which keeps the source node small. The first cut now converts at +1.34 dB at tt from the pins (``signoff sim signoff/luzsh.toml conv --corner tt``, schematic).
