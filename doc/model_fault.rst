Model fault
===========

The specification asks for a planted circuit fault that moves a figure of the model, and the plan aims it at iip2_worst: a slip that removes the tail's common-mode rejection, such as the tail drawn at minimum length. Each candidate was sized with the model before it could be committed. None of the three slips below takes the worst of the 30 samples at tt under +35 dBm, so no [[fault]] entry was added and the item stands in ``signoff/pending``. The design was not changed to help any of them.

Why the tail is hard to lose
----------------------------

The error budget (note Error budget) shows what the IIP2 rests on. The worst sample's IM2 is almost all the common-mode even-order current that the tail leaves, passed to the IF by the duty imbalance of the two quads, which the switch offsets set. The tail's rejection is its output resistance against the pair's 1/g_m. It holds alpha2 to 0.276 /V, where a pair without a tail has about 14 /V, and the worst sample sits at 53.6 dBm. A slip must therefore cost more than 19 dB of rejection, which a shorter tail does not do and a tail that no longer conducts does not survive.

Attempts
--------

.. list-table::
   :header-rows: 1

   * - Slip
     - What it does
     - Worst of 30 samples at tt
   * - Tail drawn at minimum length, L 0.13 um for both mirror devices, in the schematic and in the layout (the strap offsets of the layout script scaled with the finger pitch so that it still extracts and matches)
     - Tail current 2.24 to 2.44 mA against 2.76 mA, alpha2 0.52 /V against 0.27 /V
     - 49.7 dBm (the clean design gave 53.4 dBm in the same run setup). Made with the first switching law, before the fix in the note Model gain.
   * - The VB_GM replica's source wired to VSS instead of its foot resistor (``tests/faults/vb_gm_foot_shorted.patch``, applied by hand to a copy)
     - VB_GM loses the tail's Vds, so the tail sits in triode. Tail current 1.48 mA, alpha2 2.83 /V, gain -1.36 dB at tt
     - 37.3 dBm (30 values from 37.3 to 67.3 dBm). The first switching law gave 33.9 dBm, which the later law did not confirm.
   * - The coils' common node tied to VSS, which takes the tail out (tried on the block deck's copy of the coil wiring, since the model's deck wires the coils itself)
     - The pair's gates sit at VB_GM, 0.22 V above their normal Vgs. The block deck's operating point is no longer a working mixer (a negative tail current in its DC solution), and the transconductor fit refuses it
     - No figure

The runs were ``signoff sim signoff/luzsh.toml model --corner tt --samples 30`` in a scratch copy of the project with each slip applied. The second slip comes closest, but its worst sample stays 2.3 dB above the row, so the faults check would not catch it and it was not planted. Its patch is kept so that the attempt can be repeated.
