Receiver LO imbalance in the model's IIP2
=========================================

In luzsh_rx the mixer pair's eight gate nets are driven by the on-chip LO generator, and the generator's mismatch leaves each net with its own amplitude and phase. The I channel's quads take g0, g90, g180 and g270 on their LO0 to LO270 ports, and the Q channel's take g45, g135, g225 and g315. We fed the imbalance of the worst rx_phase sample into the behavioural model of the single channel to see what IIP2 it gives on its own.

LO terms from the gate nets
---------------------------

The model drives switch k (0 to 3) of both quads with

    g_k = a_lo (1 + delta_a_lo_k) cos(2π f_lo (t - t_d) - k π/2 + delta_phase_lo_k)

(note Behavioural model). Each gate net's fundamental at 2.8 GHz is taken over 10 to 30 ns (56 periods) as a cosine phasor A_k e^(jθ_k) with ``luzsh_measure.waveform.tone``. The terms are then

- delta_a_lo_k = A_k / mean(A) - 1, the whole relative deviation from the four's mean (not the half-split used for the P and N terms),
- delta_phase_lo_k = θ_k + k π/2 - θ_c in radians, where θ_c is the angle of the sum of e^(j(θ_k + k π/2)) over the four phases.

A positive delta_phase_lo_k means phase k leads its ideal place, that is, it lags phase 0 by less than k · 90 degrees. This is the opposite sign to the phase_N_deg figures of rx_phase, which are positive for a late pair. The conversion is the one the block deck uses for the model's own LO terms, and ``python3 -m luzsh_model.rx_lo`` applies it to an rx_phase.dat. Its test builds gate nets with a known late and high g90 and checks the terms, and it rebuilds the nets from the model's own gate law.

As a check on sample 5, the terms put the Q channel's 135/315 pair 1.171 degrees later than the 45/225 pair beyond its 90 degrees, and rx_phase gives phase_135_deg - phase_45_deg = 1.2492 - 0.0781 = 1.171 degrees. In the I channel they put the 90/270 pair 0.042 degrees early against the 0/180 pair, and rx_phase gives phase_90_deg = -0.042 degrees.

What was run
------------

The rx_phase samples come from the receiver's sign-off run (``signoff run signoff/luzsh_rx.toml`` at commit dc48d4e, row rx_lo_phase_mismatch, 10 samples at tt). Their rx_phase.dat and post.log files were copied to ``build/rx_phase_samples/`` before a later run could empty them. Sample 5 has the largest phase error, 1.249 degrees (sample 6 follows at 1.247).

The model's terms at tt without mismatch come from the model bench at commit dc48d4e:

.. code-block:: sh

   signoff sim signoff/luzsh.toml model --corner tt --samples 0 -j 1 --out build/rx_lo_model/nominal

It printed iip2_dbm = 110.304. At commit 2ba1fe2 we then ran

.. code-block:: sh

   python3 -m luzsh_model.rx_lo build/rx_lo_model/nominal/spec/model/tt/terms.json build/rx_phase_samples -j 2

which keeps every term of terms.json, sets the eight LO terms to zero, to the block deck's own values or to one channel's generator terms, and runs the two-tone IIP2 as ``luzsh_model.budget`` does (tones at 5.610 and 5.611 GHz, -40, -35 and -30 dBm each, IM2 at 1 MHz, 20 ns to 1.02 us). Nothing else was run. In particular the LO terms were not combined with a mismatch sample's other terms, and nothing was run on transistors.

Results
-------

LO terms of sample 5 (relative amplitude, phase in rad):

.. list-table::
   :header-rows: 1

   * - Term
     - I channel (g0, g90, g180, g270)
     - Q channel (g45, g135, g225, g315)
   * - delta_a_lo_0
     - +0.009264
     - -0.001881
   * - delta_a_lo_90
     - -0.010015
     - +0.001299
   * - delta_a_lo_180
     - +0.009686
     - -0.001574
   * - delta_a_lo_270
     - -0.008935
     - +0.002156
   * - delta_phase_lo_0
     - +0.000485
     - +0.010946
   * - delta_phase_lo_90
     - +0.001528
     - -0.009389
   * - delta_phase_lo_180
     - -0.001218
     - +0.009494
   * - delta_phase_lo_270
     - -0.000794
     - -0.011052
   * - Mean amplitude at the gates
     - 572.8 mV
     - 577.5 mV

IIP2 of the model at tt, all other terms at the model bench's values:

.. list-table::
   :header-rows: 1

   * - LO terms
     - IIP2
     - IM2 at -30 dBm per tone
   * - Zero
     - 110.35 dBm
     - 2.2 nV
   * - Block deck's own (below 1.4e-4)
     - 110.30 dBm
     - 2.2 nV
   * - Generator, I channel
     - 100.11 dBm
     - 7.3 nV
   * - Generator, Q channel
     - 114.97 dBm
     - 1.3 nV

What it means
-------------

The figures are the IIP2 that LO imbalance alone gives on the model of the single channel, not on transistors. The I channel's imbalance, mostly the 0/180 pair about 1 % above the mean amplitude and the 90/270 pair about 1 % below, takes the matched model from 110.3 to 100.1 dBm. The Q channel's, mostly the two pairs 1.2 degrees apart in phase, gives 115.0 dBm, about the matched figure. Both stay more than 45 dB above the model's worst mismatch sample (54.7 dBm, note Error budget) and far above the +35 dBm row. This is what the error budget expects, because each gate net drives one switch of both quads, so the LO imbalance is common to them and the common-mode even-order current cancels at the crossed IF.

Note that the model's IIP2 is optimistic on this design, by 4.7 dB on average and 8.2 dB on its worst sample (note Model IIP2 optimistic). Taken 8 dB lower, the I channel's figure would still be 92 dBm. Only the fundamental of each gate net was carried over, and a_lo stayed at the block deck's 441 mV while the generator gives about 575 mV at these nets, so neither the amplitude itself nor the nets' third harmonic (up to 2.5 % in sample 5) is in these figures.
