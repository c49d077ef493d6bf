Error budget
============

The IIP2 of the worst mismatch sample and the IF offset are allocated here over the model's imbalance terms. Every figure on this page comes from ``make budget``. It runs the model bench on the 30 mismatch samples at tt (``signoff sim signoff/luzsh.toml model --corner tt --samples 30``), takes the mean and the standard deviation of every model term over the samples, and then runs the model (``python3 -m luzsh_model.budget``) with each term moved alone from the mean by +3 sigma. IM2 is the 1 MHz product at -30 dBm per tone, and a term's share is the square of the change it makes in that product's phasor over the sum of all squares. The offset is the mean IF voltage with the LO on and no RF, and its shares are taken the same way. A group (the eight switch offsets, for example) adds its terms in quadrature. The last column moves each group to the values of the worst sample instead.

How the terms are defined and taken from the block simulations is in the note Behavioural model.

Results
-------

From ``make budget`` on the model's 30 samples of a sign-off run ``signoff run signoff/luzsh.toml`` (core extracted, bleeders in, load at 324 ohm). That run was made before the model deck's transient step went from 0.5 to 1 ps. The 30 samples with the 1 ps step (``signoff sim signoff/luzsh.toml model --corner tt --samples 30``) gave the same worst sample, 54.36 against 54.37 dBm, and a range of 54.4 to 95.7 dBm against 54.4 to 95.6 dBm, so the budget was not run again.

.. list-table::
   :header-rows: 1

   * - Term (model terms)
     - IIP2 with the term alone at 3 sigma
     - IM2 share
     - Offset at 3 sigma
     - Offset share
     - IM2 share, worst sample
   * - Switch offsets (offset_q_k, 8)
     - 56.4 dBm
     - 89.0 %
     - 2.78 mV
     - 77.3 %
     - 95.8 %
   * - Load (delta_r)
     - 59.3 dBm
     - 11.0 %
     - 1.51 mV
     - 22.7 %
     - 4.2 %
   * - Even order (delta_alpha2)
     - 76.4 dBm
     - 0.0 %
     - 0.00 mV
     - 0.0 %
     - 0.0 %
   * - LO amplitude (delta_a_lo_k, 4)
     - 77.8 dBm
     - 0.0 %
     - 0.00 mV
     - 0.0 %
     - 0.0 %
   * - Source node (delta_hs, delta_hs_phase)
     - 78.5 dBm
     - 0.0 %
     - 0.00 mV
     - 0.0 %
     - 0.0 %
   * - Transconductance, bias current, input amplitude and phase, LO phase, switching law, odd order, load capacitance
     - 78.6 dBm each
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
     - 78.6 dBm
     -
   * - IIP2, the terms at 3 sigma added in quadrature
     - 50.7 dBm
     - at least +35 dBm
   * - IIP2, every term at 3 sigma together, each with the sign that adds to the largest
     - 41.2 dBm
     - at least +35 dBm
   * - IIP2 of the worst of the 30 samples (sample 25)
     - 54.4 dBm
     - at least +35 dBm (row iip2_worst)
   * - Offset, the terms at 3 sigma added in quadrature
     - 3.17 mV
     - within 15 mV
   * - Offset, every term at 3 sigma together with signs that add
     - 9.01 mV
     - within 15 mV

The switch offsets dominate both figures. They give each quad a duty imbalance, and the two quads' imbalances differ, so the common-mode even-order current that the tail leaves reaches the IF. The load mismatch passes the same current. That current is larger than it was in milestone three (alpha2 = 0.455 /V against 0.276 /V), because the bleeders' drain conductance turns the source node's swing into common-mode current above the tail (note Gain levers). The load is also 22 % larger. Both raise the load's and the switches' terms by about 3 dB against milestone three, and the quadrature sum went from 52.6 to 50.7 dBm. The pair's own alpha2 mismatch (sigma 0.40 /V) now passes almost nothing. The imbalances of the LO drive are common to both quads, because each LO net drives one switch of each quad, and the redrawn core gives the four LO nets the same capacitance within 1 %, so the LO terms give nothing either.

Adding the terms in quadrature gives 50.7 dBm, a little under the worst sample (54.4 dBm), as expected for 30 samples of independent terms. The linear sum with aligned signs (41.2 dBm) is a bound that no sample reaches. For the offset, the model's 30 samples give a sigma of 0.96 mV (3 sigma 2.9 mV), and the transistors' idle bench gives -5.44 to +6.01 mV as mean and 3 sigma on the same samples. The model holds about half of the transistors' spread, against about 80 % in milestone three. The rest is mismatch that the model has no term for. The bleeders' current mismatch is one such term, but this was not traced further.

The worst sample's dominant term is the switch offsets (95.8 % of its IM2). A larger switch would cut them as the square root of its area, and it would add to the source node's capacitance, which costs gain (note Model gain). With 19 dB of margin on the worst sample the switches stay at 50 um.
