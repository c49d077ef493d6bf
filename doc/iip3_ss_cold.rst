IIP3 at ss_cold
===============

The model's IIP3 is -1.49 dBm at tt, -2.88 dBm at ss_hot, -5.38 dBm at ss_cold and -0.06 dBm at ff_cold (sign-off run, row iip3), so the stretch row of at least -5 dBm is missed at ss_cold by 0.38 dB. The third-order term comes from the transconductor pair behind the coils' series feedback. At ss_cold the pair runs at 1.86 mA of supply current against 2.99 mA at tt (idle bench, extracted), and with the slow devices' higher threshold that leaves the least overdrive of the four corners.

Three changes were tried, each in a scratch copy of the design with that one change, and each was taken through the model at ss_cold and through the benches where it was expected to cost something. None of them touches the drawn core.

These attempts were made in milestone three, when the crossings still held ff at 85 C and 1.08 V with typical passives, called ff_hot_typ here. The locked corner ff_hot of milestone four is the same point with best-case passives, and that crossing was dropped (note Crossings).

Runs
----

Each figure below comes from one of these commands, run in the scratch copy:

::

   signoff sim signoff/luzsh.toml model --corner ss_cold --samples 0
   signoff sim signoff/luzsh.toml conv --corner ss_hot
   signoff sim signoff/luzsh.toml headroom --schematic --corner ss_hot
   signoff sim design/luzsh_crossings.toml conv --corner ff_hot_typ    (or ss_hot_bcs)

The model and conv figures have the core extracted, and the headroom bench runs on the schematic as it always does (note Stack headroom at ss_hot). The column of the design as built repeats the sign-off run and the note Crossings, and its headroom figures come from the same headroom command run on it for this note.

.. list-table::
   :header-rows: 1

   * - Figure
     - Design as built
     - 1. Bias output 11 fingers
     - 2. R_S all rsil
     - 3. Coils 1.2 nH
   * - IIP3 at ss_cold, model
     - -5.38 dBm
     - -4.72 dBm
     - -4.80 dBm
     - -4.58 dBm
   * - Gain at ss_cold, model
     - 0.69 dB
     - 1.15 dB
     - 1.08 dB
     - 0.46 dB
   * - Gain at ss_hot, extracted
     - 0.43 dB
     - 0.72 dB
     - 0.21 dB
     - 0.12 dB
   * - Tail margin at ss_hot (40 mV allowed), schematic
     - 47 mV
     - 38.5 mV
     - 39.1 mV
     - not run
   * - Least switch margin at ss_hot (30 mV allowed), schematic
     - 59 mV
     - 31.5 mV
     - 87.4 mV
     - not run
   * - Gain at the crossing ff_hot_typ, extracted
     - -0.003 dB
     - -0.65 dB
     - +0.26 dB
     - not run
   * - Gain at the crossing ss_hot_bcs, extracted
     - +0.015 dB
     - not run
     - -0.013 dB
     - not run

Attempt 1 raises the reference current to the tail by a tenth (XMPO of luzsh_bias from 10 to 11 fingers of the mirror unit). Every corner gets 10 % more current, so IIP3 and gain rise everywhere. At ss_hot the tail's margin falls to 38.5 mV, under the 40 mV that design review R15 allows it, and at the crossing ff_hot_typ the switches go further into triode at the crest, which takes the gain there from -0.003 to -0.65 dB.

Attempt 2 makes R_S of the beta multiplier all rsil (600 um, where it was 5.4 um of rppd and 400 um of rsil). The current then falls with temperature, about 6 % more at -20 C and about 5 % less at 85 C than the design as built. That frees the switches at ss_hot and fixes the ff_hot_typ crossing, but the gain at ss_hot halves its margin, the gain at ss_hot_bcs goes to -0.013 dB, and the tail at ss_hot keeps 39.1 mV, which is again under its 40 mV. The tail loses margin even with less current, because the VB_GM replica hangs off the same mirror and lowers the pair's gates with it, which takes the tail's Vds from 203 to 194 mV.

Attempt 3 lengthens the coils to 1.2 nH at the same Q (series loss 4.85 ohm). More series feedback linearises the pair, but the gain falls at every corner, and at ss_hot only 0.12 dB of margin is left on the binding gain row. The coils are also specified at about 1 nH.

Each attempt meets the stretch row in the model, and each takes that margin from the tail's headroom or the gain at the hot end of the range, which the binding rows and the crossings need. The stretch row gates nothing, so the design is left as built, and the row stays in ``signoff/pending`` with its best figure, -5.38 dBm. Attempt 2 shows that a bias change that moves the current's temperature slope pulls this row and the hot end of the range in opposite directions.

Milestone four
--------------

The gain work of milestone four (note Gain levers) was run through the model at ss_cold as each change went in, on the schematic (``signoff sim signoff/luzsh.toml model --schematic --samples 0 --corner ss_cold``) and then in the sign-off run with the core extracted.

.. list-table::
   :header-rows: 1

   * - Design
     - IIP3 at ss_cold, model
     - Source
   * - Tail mirror ratio held at 28 (the ratio at ss_cold rose from 24.4)
     - -4.24 dBm
     - schematic
   * - The same with the bleeders (L 0.26 um) and the load at 297 ohm
     - -5.26 dBm
     - schematic
   * - As built: bleeders at L 0.13 um, load at 324 ohm
     - -5.54 dBm
     - extracted, ``signoff run signoff/luzsh.toml``

The mirror ratio alone met the row, since the pair at ss_cold got 14 % more current. The bleeders then took about 1 dB back at every corner (tt went from -1.43 to -2.30 dBm on the schematic). They leave the switches 28 % less current, so the RF current is a larger fraction of what each switch carries, and their drain conductance adds a third-order part of its own (the pair's fitted alpha3 at tt went from -42 to -46 /V^2). The bleeders are what hold the binding gain row at ff_hot, so they stay, and the stretch row stays unmet with its best figure of the design as built, -5.54 dBm. Attempt 1 (more reference current) was not run again. The tail at ss_hot keeps 47 mV, as it did when attempt 1 took it to 38.5 mV, so the same 10 % can be expected to take it under its 40 mV again.
