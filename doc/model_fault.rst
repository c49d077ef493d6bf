Model fault
===========

The planted fault that must move a figure of the behavioural model is load_narrow (``tests/faults/load_narrow.patch``). It draws the IFP load resistor of luzsh_load 4 um wide instead of 5 um at the same 6 um length. That load then reads about 25 % above the IFN load, and the faults check expects the row iip2_worst (model.iip2_dbm, worst of 30 mismatch samples at tt, at least +35 dBm) to fail.

How the load slip reaches the IIP2
----------------------------------

The tail leaves a common-mode even-order current in both halves (alpha2 0.455 /V in this design, of which the bleeders' drain conductance adds about a third). With equal loads it cancels at the IF, and in the clean design only the quads' duty imbalance and the 0.3 % load mismatch pass a little of it, so the worst sample sits at 54.4 dBm (note Error budget). A load difference delta_r turns that current into a differential IM2 voltage in proportion to R delta_r, as the model's own test for delta_r alone shows (note Behavioural model). The budget puts the load's 3 sigma at 59.3 dBm, so a slip of about 20 % takes the worst sample past +35 dBm.

The model's block deck instantiates luzsh_load and prints the two loads it finds at the operating point (R_P and R_N in each sample's ``operating.txt``), so the slip reaches the model through the same cell as the mixer. It moves the figure and leaves the fit alone. Every sample printed an IIP2, and no block fit was refused.

Figures
-------

The slip was first sized on the milestone-three design (load 265 ohm at 4.9 um long, no bleeders) with ``signoff sim signoff/luzsh.toml model --corner tt --samples 30 -j 3`` in a scratch copy with the patch applied. The design as built was then caught by the faults check of the sign-off run ``signoff run signoff/luzsh.toml``, with the model's source-node term in (note Behavioural model).

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Milestone three, clean
     - Milestone three, load_narrow
     - As built, clean
     - As built, load_narrow
   * - IIP2, no mismatch
     - 121.0 dBm
     - 38.7 dBm
     - 110.3 dBm
     - not printed by the faults check
   * - IIP2, worst of 30 samples
     - 53.6 dBm (sample 10)
     - 34.7 dBm (sample 5)
     - 54.7 dBm (sample 25)
     - 32.3 dBm (sample 20)
   * - IIP2, range of 30 samples
     - 53.6 to 107.3 dBm
     - 34.7 to 40.3 dBm
     - 54.7 to 90.2 dBm
     - 32.3 to 34.4 dBm, every sample under the row
   * - R_P and R_N, no mismatch
     - 268.2 and 268.2 ohm
     - 335.1 and 268.2 ohm (delta_r 0.227)
     - 325.3 and 325.3 ohm
     - not printed by the faults check

On the milestone-three design only one sample fell under the row, by 0.3 dB, against the budget's estimate of about 33.5 dBm. On the design as built every one of the 30 samples falls under it, by 0.6 to 2.7 dB, because the bleeders raised the common-mode current and the load is 22 % larger. The faults check gave::

    load_narrow: caught by spec:iip2_worst: 32.2802 dBm (at least 35) at tt sample 20; 30 values from 32.28 to 34.418, 30 outside

On the milestone-three design the two IF nodes sat 98 mV apart at the held operating point (0.719 V against 0.817 V in sample 1), and the model's offset was -49.8 mV. We did not run the transistor offset row (idle.offset_mv, within 15 mV) with the slip. The fault names only iip2_worst, which the faults check reruns with its 30 samples at tt.

Faults check
------------

The faults check plants each patch in a copy of the project and reruns the rows that the fault names, here the 30 model samples of iip2_worst at tt. In the sign-off run of the model with its source-node term (``signoff run signoff/luzsh.toml``, eight jobs, with a sweep sharing the machine for part of it) the three circuit faults took 1264 s together. signoff has no way to run one [[fault]] alone, so ``--only faults`` plants all three and shares the cores among them.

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
