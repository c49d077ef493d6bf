Tail diode in triode at ff and 85 C
===================================

The first level shift in front of the tail diode was 2.1 kohm, about 0.2 V at the reference current. At the four sign-off corners it held the mirror ratio within 4 %. At the crossing then called ff_hot (ff, 85 C, 1.08 V, typical passives, now dropped in favour of the locked corner ff_hot with best-case passives) the diode's Vgs is lowest, about 0.25 V, so its drain sat near 40 mV and the diode went into triode. Its gate then rose to carry IREF, the output copied it at 45:1 instead of 28:1, the supply current reached 4.8 mA and the gain fell to -3.57 dB (``make crossings``, schematic).

The shift is now 1 kohm, about 0.1 V, which keeps the diode's drain at 0.15 V or more at that crossing. The price is a lower ratio at ss_cold (see the note Tail current spread over the corners). The gain there came back to +0.60 dB (``signoff sim design/luzsh_crossings.toml conv``, schematic). In milestone four the resistor gave way to a cascode replica that holds the diode's drain at the tail output's Vds (note Gain lost at ff_hot).
