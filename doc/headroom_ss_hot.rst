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
     - Least allowed at ss_hot
   * - Tail output (luzsh_tail XMO)
     - 80 (221)
     - 47 (203)
     - 58 (172)
     - 111 (239)
     - 40
   * - Transconductor, P half (luzsh_gm XMP1)
     - 66 (233)
     - 64 (235)
     - 126 (264)
     - 65 (227)
     - 30
   * - Transconductor, N half (luzsh_gm XMN1)
     - 65 (233)
     - 62 (235)
     - 124 (264)
     - 65 (227)
     - 30
   * - Switch LO0, quad P
     - 130 (369)
     - 70 (305)
     - 194 (393)
     - 180 (426)
     - 30
   * - Switch LO90, quad P
     - 123 (369)
     - 59 (305)
     - 183 (393)
     - 176 (426)
     - 30
   * - Switch LO0, quad N
     - 128 (369)
     - 69 (305)
     - 193 (393)
     - 178 (426)
     - 30

Every device keeps its margin at ss_hot and at ss_hot_bcs, where the least margins are 49 mV (tail), 43 mV (transconductor) and 34 mV (switch). This is the record that design review R15 asks for.

In milestone one the tail was the tight device, 3 mV over its bound at ss_hot. The tail is now three times wider at the same L, which took its Vdsat at ss_hot from about 190 mV to about 155 mV. The VB_GM and VB_LO replicas' feet were then lowered by about 25 mV, which moved that room to the switches, and the load went from 250 to 265 ohm inside what was left (``make crossings`` showed the switches at ss_hot_bcs keep 34 mV with 265 ohm). The bias current is flattened over temperature (note Tail current spread over the corners), so the load drop at ss_hot is smaller than a PTAT bias would give.

The gain from the RF pins on the same schematic is 1.98 dB at tt and 1.10 dB at ss_hot (``make lo-sweep``, the -2 dBm points), and 1.51 dB at ss_cold and 2.49 dB at ff_cold (``signoff sim signoff/luzsh.toml conv --corner X``, schematic). The figures with the core extracted are in the README.
