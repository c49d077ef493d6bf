Error budget
============

The IIP2 of the worst mismatch sample and the IF offset are allocated here over the model's imbalance terms. Every figure on this page comes from ``make budget``. It runs the model bench on the 30 mismatch samples at tt (``signoff sim signoff/luzsh.toml model --corner tt --samples 30``), takes the mean and the standard deviation of every model term over the samples, and then runs the model (``python3 -m luzsh_model.budget``) with each term moved alone from the mean by +3 sigma. IM2 is the 1 MHz product at -30 dBm per tone, and a term's share is the square of the change it makes in that product's phasor over the sum of all squares. The offset is the mean IF voltage with the LO on and no RF, and its shares are taken the same way. A group (the eight switch offsets, for example) adds its terms in quadrature. The last column moves each group to the values of the worst sample instead.

How the terms are defined and taken from the block simulations is in the note Behavioural model.

Results
-------

.. list-table::
   :header-rows: 1

   * - Term (model terms)
     - IIP2 with the term alone at 3 sigma
     - IM2 share
     - Offset at 3 sigma
     - Offset share
     - IM2 share, worst sample
   * - Switch offsets (offset_q_k, 8)
     - 61.1 dBm
     - 81.4 %
     - 4.15 mV
     - 69.3 %
     - 94.7 %
   * - Even order (delta_alpha2)
     - 61.9 dBm
     - 10.0 %
     - 0.00 mV
     - 0.0 %
     - 4.3 %
   * - Load (delta_r)
     - 64.0 dBm
     - 8.6 %
     - 2.76 mV
     - 30.7 %
     - 1.0 %
   * - Bias current (delta_i)
     - 84.4 dBm
     - 0.0 %
     - 0.09 mV
     - 0.0 %
     - 0.0 %
   * - Transconductance (delta_gm)
     - 84.3 dBm
     - 0.0 %
     - 0.00 mV
     - 0.0 %
     - 0.0 %
   * - Input amplitude and phase (delta_a_bb, delta_phi)
     - 82.9 dBm
     - 0.0 %
     - 0.00 mV
     - 0.0 %
     - 0.0 %
   * - Source node (delta_hs, delta_hs_phase)
     - 84.0 dBm
     - 0.0 %
     - 0.00 mV
     - 0.0 %
     - 0.0 %
   * - LO amplitude (delta_a_lo_k, 4)
     - 84.1 dBm
     - 0.0 %
     - 0.00 mV
     - 0.0 %
     - 0.0 %
   * - LO phase (delta_phase_lo_k, 4)
     - 84.4 dBm
     - 0.0 %
     - 0.00 mV
     - 0.0 %
     - 0.0 %
   * - Switching law (v_s, i_spec, t_d, g_out of each quad)
     - 84.3 dBm
     - 0.0 %
     - 0.00 mV
     - 0.0 %
     - 0.0 %
   * - Odd order and load capacitance (delta_alpha3, delta_c)
     - 84.4 dBm
     - 0.0 %
     - 0.00 mV
     - 0.0 %
     - 0.0 %

.. list-table::
   :header-rows: 1

   * - Total
     - Figure
     - Row of the specification
   * - IIP2 with every term at its mean
     - 84.4 dBm
     -
   * - IIP2, the terms at 3 sigma added in quadrature
     - 52.6 dBm
     - at least +35 dBm
   * - IIP2, every term at 3 sigma together, each with the sign that adds to the largest
     - 42.2 dBm
     - at least +35 dBm
   * - IIP2 of the worst of the 30 samples (sample 10)
     - 53.6 dBm
     - at least +35 dBm (row iip2_worst)
   * - Offset, the terms at 3 sigma added in quadrature
     - 4.99 mV
     - within 15 mV
   * - Offset, every term at 3 sigma together with signs that add
     - 14.71 mV
     - within 15 mV

The switch offsets dominate both figures. They give each quad a duty imbalance, and the two quads' imbalances differ, so the common-mode even-order current that the tail leaves (alpha2 = 0.276 /V against about 14 /V for a device without a tail) reaches the IF. The load mismatch passes the same current, and the pair's own mismatch adds a differential alpha2 (sigma 0.39 /V) that the quads' duty imbalance passes. The imbalances of the LO drive are common to both quads, because each LO net drives one switch of each quad, so their share is nil. The layout's gate capacitance gives the 0/180 pair 0.5 % less LO amplitude than the 90/270 pair (delta_a_lo_0 = -0.24 %), and that is the same in every sample. With every term at its mean the IIP2 is 84.4 dBm, so the mean terms, this one included, do not limit it.

Adding the terms in quadrature gives 52.6 dBm, close to the worst sample (53.6 dBm), as expected for 30 samples of independent terms. The linear sum with aligned signs (42.2 dBm) is a bound that no sample reaches. For the offset, the model's 30 samples give a sigma of 1.76 mV (3 sigma 5.3 mV), and the transistors' idle bench gives -6.46 to +6.94 mV as mean and 3 sigma on the same samples. The model holds about 80 % of the transistors' spread. The rest is mismatch that the model has no term for, which was not traced further.

The worst sample's dominant term is the switch offsets (94.7 % of its IM2). A larger switch would cut them as the square root of its area, and it would add to the source node's capacitance, which costs gain (note Model gain). With 18 dB of margin on the worst sample the switches stay at 50 um.
