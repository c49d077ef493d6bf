Error budget
============

The IIP2 of the worst mismatch sample and the IF offset are allocated here over the model's imbalance terms. Every figure on this page comes from ``make budget``. It runs the model bench on the 30 mismatch samples at tt (``signoff sim signoff/luzsh.toml model --corner tt --samples 30``), takes the mean and the standard deviation of every model term over the samples, and then runs the model (``python3 -m luzsh_model.budget``) with each term moved alone from the mean by +3 sigma. IM2 is the 1 MHz product at -30 dBm per tone, and a term's share is the square of the change it makes in that product's phasor over the sum of all squares. The offset is the mean IF voltage with the LO on and no RF, and its shares are taken the same way. A group (the eight switch offsets, for example) adds its terms in quadrature. The last column moves each group to the values of the worst sample instead.

How the terms are defined and taken from the block simulations is in the note Behavioural model.

Results
-------

From ``make budget iip2-cross SIM_JOBS=3`` at commit ef426f5, which ran the model bench on the 30 samples at tt with the current model deck (core extracted, bleeders in, load at 324 ohm, 1 ps step, the source-node conductance g_node in the model) and then ``python3 -m luzsh_model.budget`` on them. All figures are the model's.

.. list-table::
   :header-rows: 1

   * - Term (model terms)
     - IIP2 with the term alone at 3 sigma
     - IM2 share
     - Offset at 3 sigma
     - Offset share
     - IM2 share, worst sample
   * - Switch offsets (offset_q_k, 8)
     - 56.7 dBm
     - 88.5 %
     - 4.45 mV
     - 89.6 %
     - 95.6 %
   * - Load (delta_r)
     - 59.3 dBm
     - 11.5 %
     - 1.51 mV
     - 10.4 %
     - 4.4 %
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
   * - Transconductance, input amplitude, source node (delta_hs, delta_hs_phase), switching law
     - 78.5 dBm each
     - 0.0 %
     - 0.00 mV
     - 0.0 %
     - 0.0 %
   * - Bias current, input phase, LO phase, odd order, load capacitance, source-node conductance (g_node_p, g_node_n)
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
     - 50.9 dBm
     - at least +35 dBm
   * - IIP2, every term at 3 sigma together, each with the sign that adds to the largest
     - 41.8 dBm
     - at least +35 dBm
   * - IIP2 of the worst of the 30 samples (sample 25)
     - 54.7 dBm
     - at least +35 dBm (row iip2_worst)
   * - Offset, the terms at 3 sigma added in quadrature
     - 4.70 mV
     - within 15 mV
   * - Offset, every term at 3 sigma together with signs that add
     - 13.70 mV
     - within 15 mV

The switch offsets dominate both figures. They give each quad a duty imbalance, and the two quads' imbalances differ, so the common-mode even-order current that the tail leaves reaches the IF. The load mismatch passes the same current. That current is larger than it was in milestone three (alpha2 = 0.455 /V against 0.276 /V), because the bleeders' drain conductance turns the source node's swing into common-mode current above the tail (note Gain levers). The load is also 22 % larger. The pair's own alpha2 mismatch passes almost nothing. The imbalances of the LO drive are common to both quads, because each LO net drives one switch of each quad, and the redrawn core gives the four LO nets the same capacitance within 1 %, so the LO terms give nothing either.

The switch offsets also move each quad's source node while their pair conducts, and g_node turns that ripple into quad current (note Behavioural model). This is why the switch offsets' share of the offset rose from 77.3 % to 89.6 % and their offset at 3 sigma from 2.78 to 4.45 mV, while the load's stayed at 1.51 mV. The conductance's own mismatch (sigma about 0.06 mS on 6.9 mS) passes nothing, since the nodes' ripple has no 2 f_lo part without the offsets. The ripple part hardly changes with the quad's current, so it adds almost nothing to IM2. Against the budget made before the term, the quadrature sum moved from 50.7 to 50.9 dBm, the aligned sum from 41.2 to 41.8 dBm and the worst sample from 54.4 to 54.7 dBm.

Adding the terms in quadrature gives 50.9 dBm, a little under the worst sample (54.7 dBm), as expected for 30 samples of independent terms. The linear sum with aligned signs (41.8 dBm) and the offset's 13.70 mV are bounds that no sample reaches. The model's 30 samples give an offset of -0.19 mV mean and 1.52 mV sigma (3 sigma 4.57 mV), against +0.28 mV mean and 1.91 mV sigma (-5.44 to +6.01 mV as mean and 3 sigma) from the transistors' idle bench on the same samples (``signoff sim signoff/luzsh.toml idle --corner tt --samples 30 -j 3``, extracted core). The model now holds 80 % of the transistors' spread, against 51 % before the term and about 80 % in milestone three.

The worst sample's dominant term is the switch offsets (95.6 % of its IM2). A larger switch would cut them as the square root of its area, and it would add to the source node's capacitance, which costs gain (note Model gain). With 19.7 dB of model margin on the worst sample the switches stay at 50 um. Note that the model reads the IIP2 of its five worst samples 4.7 dB higher than the transistors on average (note IIP2 cross-check, note Model IIP2 optimistic), and the transistors' worst of those is 46.4 dBm.
