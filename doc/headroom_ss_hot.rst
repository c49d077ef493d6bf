Headroom at ss_hot
==================

The stack is tail, transconductor, switch and load, and ss at 1.08 V and 85 C is where it is tightest. The table gives each device's margin above its saturation voltage with the LO and RF running, as printed by the headroom bench (``signoff sim signoff/luzsh.toml headroom --corner tt,ss_hot,ss_cold,ff_cold``, schematic with estimated wire loads). Vdsat is the PSP model's own ``vdss``. The transconductor's figure is the least value over the 50 to 150 ns window, which is the trough of the source-node ripple. A switch is counted only while it carries more than half of its peak current, which puts its figure at the crest.

.. list-table:: Vds - Vdsat, least over the window (mean Vds in brackets), mV
   :header-rows: 1

   * - Device
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Least allowed at ss_hot
   * - Tail output (luzsh_tail XMO)
     - 80 (252)
     - 43 (230)
     - 40 (174)
     - 110 (269)
     - 40
   * - Transconductor, P half (luzsh_gm XMP1)
     - 85 (247)
     - 81 (248)
     - 148 (280)
     - 87 (244)
     - 30
   * - Transconductor, N half (luzsh_gm XMN1)
     - 84 (247)
     - 79 (248)
     - 146 (280)
     - 87 (244)
     - 30
   * - Switch LO0, quad P
     - 138 (372)
     - 77 (307)
     - 238 (426)
     - 206 (444)
     - 30
   * - Switch LO90, quad P
     - 132 (372)
     - 67 (307)
     - 229 (426)
     - 202 (444)
     - 30
   * - Switch LO0, quad N
     - 137 (372)
     - 76 (307)
     - 238 (426)
     - 204 (444)
     - 30

Every device keeps its margin at ss_hot. The tail is the tight one, 3 mV over its bound at ss_hot and at its bound at ss_cold, because the bias replica sets its Vds from a PTAT drop while its Vdsat grows at the slow corner. The switches have the most room, so the next revision can move some of it to the tail by raising VB_GM and VB_LO together.

The same corners in the conv and idle benches (``signoff sim signoff/luzsh.toml conv --corner ss_hot,ss_cold,ff_cold`` and ``signoff sim signoff/luzsh.toml idle --corner tt,ss_hot,ss_cold,ff_cold --samples 0``, schematic):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Conversion gain, dB
     - 1.34
     - 0.36
     - 0.19
     - 1.91
   * - Supply current, mA
     - 2.79
     - 2.26
     - 1.58
     - 3.39

Nothing misses a row at ss_hot, but the gain is thin there. It spreads by 1.7 dB over the corners, against the 1.5 dB that the plan leaves for corners and extraction together. The cause is that the bias is not constant-gm in practice (see the note Tail current spread over the corners). The extracted core will take more, so the gain at the slow corners must be recovered in milestone two before the gain row can hold on the extracted core.
