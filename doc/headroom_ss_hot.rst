Headroom at ss_hot
==================

The stack is tail, transconductor, switch and load, and ss at 1.08 V and 85 C is where it is tightest, together with its crossing with best-case resistors (ss_hot_bcs, see the note Crossings). The table gives each device's margin above its saturation voltage with the LO and RF running, as printed by the headroom bench (``signoff sim signoff/luzsh.toml headroom --schematic --corner X``, run once for each corner, schematic). Vdsat is the PSP model's own ``vdss``. The transconductor's figure is the least value over the 50 to 150 ns window, which is the trough of the source-node ripple. A switch is counted only while it carries more than half of its peak current, which puts its figure at the crest. The bench probes devices inside luzsh_core, so it runs on the schematic even where the other benches simulate the extracted core.

.. list-table:: Vds - Vdsat, least over the window (mean Vds in brackets), mV
   :header-rows: 1

   * - Device
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
     - Least allowed at ss_hot
   * - Tail output (luzsh_tail XMO)
     - 83 (223)
     - 47 (203)
     - 50 (166)
     - 117 (244)
     - 84 (251)
     - 40
   * - Transconductor, P half (luzsh_gm XMP1)
     - 95 (260)
     - 86 (256)
     - 140 (277)
     - 101 (261)
     - 34 (222)
     - 30
   * - Transconductor, N half (luzsh_gm XMN1)
     - 95 (260)
     - 85 (256)
     - 138 (277)
     - 101 (261)
     - 33 (222)
     - 30
   * - Switch LO0, quad P
     - 220 (431)
     - 125 (340)
     - 223 (408)
     - 315 (524)
     - 6 (254)
     - 30
   * - Switch LO90, quad P
     - 215 (431)
     - 116 (340)
     - 214 (408)
     - 313 (524)
     - 3 (254)
     - 30
   * - Switch LO0, quad N
     - 218 (431)
     - 125 (340)
     - 222 (408)
     - 314 (524)
     - 5 (254)
     - 30
   * - Tail mirror ratio (28 by finger count)
     - 28.20
     - 28.15
     - 27.93
     - 28.29
     - 28.98
     -

These are the milestone-four design's figures: the tt, ss_hot and ff_hot columns come from the -2 dBm points of ``make lo-sweep`` and the ss_cold and ff_cold columns from ``signoff sim signoff/luzsh.toml headroom --schematic --corner ss_cold,ff_cold``. Every device keeps its margin at ss_hot and at ss_hot_bcs, where the least margins are 49 mV (tail), 63 mV (transconductor) and 91 mV (switch) (note Crossings). This is the record that design review R15 asks for.

ff_hot, the corner that milestone four added, is now the tightest point of the stack. Its switches keep 3 to 6 mV at the crest and its transconductor 33 mV at the trough, while its tail keeps 84 mV, about 40 mV more than it needs, because the VB_GM replica's foot grows with the fast corner's reference current. The bleeders took 28 % of the current out of the load and the switches, which gave ss_hot twice the switch margin it had (116 mV against 59 mV), and the load then rose from 265 to 324 ohm until ff_hot used that room up (note Gain levers).

In milestone one the tail was the tight device, 3 mV over its bound at ss_hot. The tail is now three times wider at the same L, and its diode's drain is held at the output's Vds, so its ratio stays within 3 % of 28 at every corner.

The gain from the RF pins is in the README, with the core extracted and on the schematic.
