Model fault
===========

The planted fault that must move a figure of the behavioural model is load_narrow (``tests/faults/load_narrow.patch``). It draws the IFP load resistor of luzsh_load 4 um wide instead of 5 um at the same 4.9 um length. That load then reads about 25 % above the IFN load, and the faults check expects the row iip2_worst (model.iip2_dbm, worst of 30 mismatch samples at tt, at least +35 dBm) to fail.

How the load slip reaches the IIP2
----------------------------------

The tail leaves a common-mode even-order current in both halves (alpha2 about 0.27 /V). With equal loads it cancels at the IF, and in the clean design only the quads' duty imbalance and the 0.3 % load mismatch pass a little of it, so the worst sample sits at 53.6 dBm (note Error budget). A load difference delta_r turns that current into a differential IM2 voltage in proportion to R delta_r, as the model's own test for delta_r alone shows (note Behavioural model). The budget puts the load's 3 sigma (0.75 %) at 64.0 dBm, so the slip must be about 20 % before the worst sample crosses +35 dBm.

The model's block deck instantiates luzsh_load and prints the two loads it finds at the operating point (R_P and R_N in each sample's ``operating.txt``), so the slip reaches the model through the same cell as the mixer. It moves the figure and leaves the fit alone. Every sample printed an IIP2, and no block fit was refused.

Figures
-------

The faulted figures come from ``signoff sim signoff/luzsh.toml model --corner tt --samples 30 -j 3`` in a scratch copy of the project with the patch applied. The clean figures come from the clean run of the faults check below, which repeats the milestone three figures.

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Clean design
     - load_narrow
   * - IIP2, no mismatch
     - 121.0 dBm
     - 38.7 dBm
   * - IIP2, worst of 30 samples
     - 53.6 dBm (sample 10)
     - 34.7 dBm (sample 5)
   * - IIP2, range of 30 samples
     - 53.6 to 107.3 dBm
     - 34.7 to 40.3 dBm (sigma 1.02 dB)
   * - R_P and R_N, no mismatch
     - 268.2 and 268.2 ohm
     - 335.1 and 268.2 ohm (delta_r 0.227)
   * - IF offset from the model, no mismatch
     - 0.00 mV
     - -49.8 mV
   * - IF offset from the model, range of 30 samples
     -
     - -54.9 to -45.2 mV

Only sample 5 falls under the row, by 0.3 dB, against the budget's estimate of about 33.5 dBm. The seeds are fixed, so the run repeats, but a later change that lifts the worst sample by a few tenths of a dB will let the fault through. If that happens, the next step of the same slip is the IFP load at 3 um wide, which we have not run.

At the held operating point the two IF nodes sit 98 mV apart (0.719 V against 0.817 V in sample 1). The model's offset is smaller because the 1 kohm IF load and the quads' output conductance sit across the pair. We did not run the transistor offset row (idle.offset_mv, within 15 mV) with the slip. The fault names only iip2_worst, which the faults check reruns with its 30 samples at tt.

Faults check
------------

The faults check plants the patch in a copy of the project, reruns iip2_worst there, and runs every row of the specification on the clean project for comparison. With load_narrow as the only [[fault]] in a scratch copy, ``signoff run signoff/luzsh.toml --only faults -j 3`` gave::

    load_narrow: caught by spec:iip2_worst: 34.6998 dBm (at least 35) at tt sample 5; 30 values from 34.7 to 40.262, 1 outside

The faulted part took 11 minutes and the clean run of every row about 33 minutes, 44 minutes in all on three cores. signoff has no way to run one [[fault]] alone, so ``--only faults`` on the project itself plants all three circuit faults and shares the cores among them.

Earlier attempts on the tail
----------------------------

Before the load, the plan aimed the fault at the tail's common-mode rejection, for example the tail drawn at minimum length. Each slip was sized with the model, and none took the worst sample under +35 dBm. The tail's rejection is its output resistance against the pair's 1/g_m. It holds alpha2 to 0.276 /V, where a pair without a tail has about 14 /V, so a slip had to cost more than 19 dB of rejection. A shorter tail does not do that, and a tail that no longer conducts does not leave a working mixer.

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

These runs were ``signoff sim signoff/luzsh.toml model --corner tt --samples 30`` in a scratch copy of the project with each slip applied. The patch of the second slip is kept so that the attempt can be repeated.
