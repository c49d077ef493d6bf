Behavioural model
=================

The behavioural model is a real-number SystemVerilog description of the mixer, built by Verilator into one binary. We use it where the transistor benches are too slow or cannot separate the causes: the IIP2 of every mismatch sample, the IIP3, and the error budget, which moves one imbalance at a time. It follows the mismatch analysis of "Characterization of LO Leakage Behavior in Transconductance Mixers" (Le, Tran, Han, Lee), Section II, with the two LO phases of that paper carried to our four, and it keeps the paper's names for the terms (g_m, delta_gm, I_dc, delta_i, A_BB, delta_a_bb, delta_phi, R, delta_r).

The model is in ``model/``. The top module ``luzsh_mixer_model`` holds the time loop, ``luzsh_mixer_pkg`` has one function for each stage, and ``luzsh_args_pkg`` reads the plusargs. Its parameters come from block simulations of the extracted core at the same corner and sample (``luzsh_model/blocks.py``), and the command benches model and agree run both (``luzsh_model/__main__.py``).

The signal path
---------------

Each source tone m reaches the gate-source of half P as +A_BB (1 + delta_a_bb/2) a_m cos(2π f_m t + p_m + hin_phase + delta_phi) and that of half N as -A_BB (1 - delta_a_bb/2) a_m cos(2π f_m t + p_m + hin_phase). A_BB is the gate-source drive per volt of the source's open-circuit voltage, so the coupling caps, the gate bias and the coils' series feedback are all in it. Each half then gives

    i = I_dc + g_m (v + alpha2 v² + alpha3 v³)

with its own I_dc, g_m, alpha2 and alpha3, each split about the nominal by its delta (I_dcP = I_dc (1 + delta_i/2), alpha2_P = alpha2 + delta_alpha2/2, and so on).

The source node's capacitance acts on the RF current only. The linear term of each half's current therefore passes the complex transfer H_S (hs_mag and hs_phase, split by delta_hs and delta_hs_phase), while the products near DC reach the quad whole.

Each switch k of a quad follows the EKV interpolation from weak to strong inversion,

    I_k = i_spec ln²(1 + exp((g_k - offset_k - V_S) / v_s))

where g_k = a_lo (1 + delta_a_lo_k) cos(2π f_lo (t - t_d) - k π/2 + delta_phase_lo_k) is the LO at its gate and V_S is the quad's source node. The model solves V_S at every step so that the four switches carry the quad's current, and drain pair A takes switches 0 and 180. An RF current thus splits by the switches' conductances, which is what the real quad does, and not by their share of the DC current. In weak inversion the two are the same; at the crest our switches are in moderate inversion and the difference is about 0.3 dB of gain.

The source node is not only the switches' node. The transconductor's drain, the bleeder and the switches' gate-source capacitance also take current from it, so the quad's current follows the node's ripple, which the LO sets at 5.6 GHz and its harmonics. Each quad therefore carries

    i_Q = i_S + g_node (V_LO - <V_LO>)

where i_S is the half's current from above, g_node is the node's own conductance at twice the LO, and V_LO is the source node as the LO alone sets it, found like V_S with the quad at its DC current plus this term. <V_LO> is its mean over the last LO period. With matched switches the ripple repeats at 4 f_lo and the quad splits its current evenly. A switch offset raises or lowers the node while its pair conducts, so the ripple gains a 2 f_lo part in step with the commutation, and the quad passes a DC current to the IF. The term is taken from V_LO and not from V_S, so it acts on the LO's ripple only. The RF's own loss on the node is already in H_S, and the cycle's factor (below) stays as it was.

Quad N is crossed, as in luzsh_mixer, so i_IFP = i_PA + i_NB and i_IFN = i_PB + i_NA. Each IF node has R_P or R_N to vdd and c_P or c_N to ground, and the bench's r_if and c_if sit between IFP and IFN. Each quad also loads the IF with its own output conductance g_out, which acts between IFP and IFN. The differential IF voltage moves each quad's split through the switches' DIBL, and at our L of 0.13 um this costs about 1 dB of gain.

The model writes the complex amplitude of the cosine of v_diff = v_IFP - v_IFN at each requested frequency, X = (2/N) Σ v_diff e^(-j2πft), over the window [t_start, t_stop). At 0 Hz it writes the signed mean.

Parameters from the block simulations
-------------------------------------

``benches/model_blocks.spice`` puts the extracted luzsh_core, the bias, the coils, the interface cells luzsh_rf_in and luzsh_lo_in, and the loads in one deck, because two runs of one cell with the same seed draw the same mismatch and would cancel the imbalances. The core is driven through its ports, and its four drain-pair ports are held at the IF's operating voltage by sources that sense their currents. The deck runs:

.. list-table::
   :header-rows: 1

   * - Run
     - State
     - Gives
   * - Operating point
     - LO0 held at its crest, loads fed with half the tail current
     - The drain-pair voltage, R_P and R_N
   * - DC sweep
     - Differential gate offset ±40 mV in series with the gate bias, crest held
     - I_dc, g_m, alpha2 and alpha3 of each half, fitted (6th order, ±30 mV) against half the differential gate-source voltage. The tail's common-mode response stays in alpha2.
   * - AC at 5.61 and 5.656 GHz
     - Crest held, 1 V differential from the 50 ohm sources
     - A_BB and delta_a_bb, delta_phi (gate-source voltage of each half), H_S (quad current over g_m times that voltage), the pin voltage, and the quad currents at the transient's tone
   * - AC at 5.6 GHz
     - Crest held, RF off, LO0's gate moved by 1 V through its bias
     - g_node of each quad, the real part of the quad's current over its source node's voltage (DP or DN)
   * - AC at 10 MHz
     - Each IF node driven with 1 A
     - c_P and c_N
   * - Transient, 15 to 32.9 ns
     - LO running, gates released, a -30 dBm tone at 5.656 GHz
     - The LO at each gate (amplitude and phase of each phase), each quad's split I_A/(I_A + I_B), and the conversion of the small tone (the cycle's factor on H_S)
   * - Transient, 15 to 20 ns
     - LO running, RF off, drain pairs 10 mV apart
     - g_out of each quad

The switching law of each quad (v_s, i_spec, t_d and the four offsets, whose sum is held at zero) is fitted by Levenberg-Marquardt to the quad's split over the 50 LO periods, and the fit is refused when it is off by more than 0.03 rms. The mean duty of each quad is recorded beside the law's own, and at tt they agree within 0.002 %.

The crest AC run gives H_S with the winning switch alone on the node, and it cannot see the node as the switches hand over. The small tone in the transient does: its product in the drain pairs, set against the quad current that the AC run gives at the tone, is the conversion that the quads really make. Its ratio to the conversion of the fitted law (by the switches' conductances) is the cycle's factor, 1.04 at tt, and it multiplies hs_mag. Without it the model read 0.4 to 0.5 dB low, and a law fitted to the split and the tone together fails where the switches sit deeper in weak inversion (note Model gain).

Plusargs
--------

All values are in SI units. Every plusarg must be given except steps_per_lo, and a missing or malformed one stops the model with its name and a non-zero exit status.

.. list-table::
   :header-rows: 1

   * - Plusarg
     - Meaning
   * - f_lo
     - LO frequency (Hz)
   * - steps_per_lo
     - Time steps per LO period, an integer of at least 8 (128 if not given)
   * - t_start, t_stop
     - The DFT window (s). The model runs from 0 to t_stop.
   * - ntones
     - Number of source tones in use, 0, 1 or 2
   * - f1, a1, p1, f2, a2, p2
     - Frequency (Hz), amplitude (V) and phase (rad) of each tone of the differential open-circuit source
   * - hin_mag, hin_phase
     - A_BB, the gate-source drive per volt of source, and its phase (rad)
   * - delta_a_bb, delta_phi
     - Amplitude and phase (rad) imbalance of the drive between the halves
   * - i_dc, delta_i
     - I_dc of a half (A) and its imbalance
   * - g_m, delta_gm
     - Transconductance of a half (S) and its imbalance
   * - alpha2, delta_alpha2, alpha3, delta_alpha3
     - Second and third order coefficients (1/V, 1/V²) and their imbalances
   * - hs_mag, delta_hs, hs_phase, delta_hs_phase
     - H_S of the source node, its imbalance, its phase and phase imbalance (rad)
   * - a_lo
     - LO amplitude at the switch gates (V)
   * - delta_a_lo_0, _90, _180, _270
     - Amplitude error of each LO phase
   * - delta_phase_lo_0, _90, _180, _270
     - Phase error of each LO phase (rad)
   * - t_d_p, t_d_n
     - Lag of each quad's split behind its gates (s)
   * - v_s_p, v_s_n, i_spec_p, i_spec_n
     - EKV voltage scale (2 n U_T, V) and specific current (A) of each quad's switches
   * - offset_p_0 to offset_p_270, offset_n_0 to offset_n_270
     - Offset of each switch (V)
   * - g_out_p, g_out_n
     - Output conductance of each quad from its drain pairs' voltage difference (S)
   * - g_node_p, g_node_n
     - Conductance of each quad's source node at twice the LO, acting on the LO's ripple (S), at least 0
   * - vdd, r_load, delta_r
     - Supply (V), the load R (ohm) and its imbalance
   * - c_load, delta_c
     - Capacitance from each IF node to ground (F) and its imbalance
   * - r_if, c_if
     - The bench's differential load between IFP and IFN (ohm, F)
   * - out, nout, fo1 to foK
     - The tones file, the number of frequencies K and each frequency (Hz)

The tones file has one line naming its columns (frequency_hz amplitude_v phase_rad) and then one line per requested frequency, in the order asked.

Figures
-------

The model bench runs one tone at 5.61 GHz and -30 dBm, as conv does, for the gain from the pins over 50 to 150 ns. For the intercepts it runs two tones at 5.610 and 5.611 GHz at -40, -35 and -30 dBm each, over 20 ns to 1.02 us. The products then fall at 1 MHz (IM2) and at 9 and 12 MHz (IM3), where the tail's DC rejection, which the DC sweep measures, holds. ``luzsh_measure/intercept.py`` fits the lines and refuses slopes that are not 1, 2 and 3 within 0.15 dB/dB. The agree bench runs the same gain and the conv transient of its corner, and prints the difference.

IF offset
---------

The offset is the mean IF voltage with the LO on and no RF. The load mismatch gives R delta_r I_dc of it, and each quad gives its own pair difference, the mean of I_A - I_B. In the transistors that difference has two parts of about the same size. One is the quad's duty imbalance times its mean current, which the switching law holds. The other is the quad current's ripple in step with the commutation, the mean of (I_A - I_B)/(I_A + I_B) times the quad current's departure from its mean. Without g_node the model had only the first.

We found the second part in the block deck. A copy of it for samples 1 to 4 at tt, kept out of the project, placed 0 V sources in series with the two bleeders' drains and the two transconductor drains of the extracted core, and ran the LO with the RF off. It split each quad's ripple part by the current that carries it (P minus N, uA):

.. list-table::
   :header-rows: 1

   * - Sample
     - Pair difference
     - Duty part
     - Ripple part
     - Bleeders
     - Transconductor drains
     - The rest
   * - 1
     - -20.96
     - -11.25
     - -9.71
     - -0.37
     - -5.72
     - -3.62
   * - 2
     - -13.74
     - -7.89
     - -5.85
     - -0.21
     - -3.56
     - -2.08
   * - 3
     - +6.40
     - +3.38
     - +3.02
     - +0.11
     - +1.76
     - +1.15
   * - 4
     - +5.65
     - +3.37
     - +2.28
     - +0.08
     - +1.38
     - +0.81

The bleeders' drain conductance carries 2 to 4 % of the ripple part, the transconductor's drains about 60 %, and the rest is the current that the switches' gate-source capacitance and the node's wiring take. The bleeders' current mismatch (5 to 13 uA, 1 to 2.5 % of their 0.5 mA) is already in delta_i, because I_dc of each quad is its mean current in the transient, and it moves the offset only through its product with the duty imbalance (the bias current row of the note Error budget reads 0.00 mV). Neither of the two bleeder terms is therefore the missing one. The node's whole conductance at twice the LO is, and that is what the AC run at 5.6 GHz measures. At tt it reads 6.83 to 7.12 mS over the 30 samples. In samples 1 to 4 the same sense sources put 2.7 to 2.9 mS of it on the transconductor's drain and 0.30 to 0.33 mS on the bleeder. With it the model gives 85 to 96 % of these four pair differences, against 54 to 61 % without.

The ripple part hardly follows the quad's current. In sample 1, moving 0.34 mA from one half to the other changed quad P's duty part by -4.1 uA per mA and its ripple part by -0.73 uA per mA. So when the bleeders took 28 % of the switches' current, the duty part fell with it while the ripple part did not, which fits the model's share of the spread falling from about 80 % to about half. For the same reason the term gives almost no IM2 (note IIP2 cross-check).

Over the 30 samples at tt, the model bench (``make budget iip2-cross SIM_JOBS=3`` at commit ef426f5) and the idle bench (``signoff sim signoff/luzsh.toml idle --corner tt --samples 30 -j 3``, core extracted) compare as follows:

.. list-table::
   :header-rows: 1

   * - Offset over the 30 samples
     - Mean
     - Sigma
     - Share of the idle bench's sigma
     - Correlation with the idle bench
     - Sigma of idle minus model
   * - Idle bench, transistors
     - +0.28 mV
     - 1.91 mV
     -
     -
     -
   * - Model before g_node (commit 1ab6cfc)
     - -0.21 mV
     - 0.98 mV
     - 51 %
     - 0.87
     - 1.16 mV
   * - Model with g_node
     - -0.19 mV
     - 1.52 mV
     - 80 %
     - 0.93
     - 0.73 mV

The model's 3 sigma is now 4.57 mV against the idle bench's 5.72 mV. Part of the remaining fifth is the ripple current that the AC run at the crest does not see, 4 to 15 % of the four pair differences above. The rest was not traced.

Numerics
--------

The step is dt = 1/(f_lo · steps_per_lo), about 2.8 ps at the default. Time is n · dt, so it does not drift over a long run. The source node is solved by Newton's method inside a bracket, with bisection where a step would leave it, to 1e-12 of the quad current. Each quad solves two nodes a step, V_LO and V_S, and the mean of V_LO is kept as a running sum over the last steps_per_lo steps. The loads are solved by backward Euler as a 2 x 2 system each step. We chose it over the trapezoidal rule because the known-answer tests make the capacitances vanishingly small, and there the trapezoidal rule rings almost undamped. At the real load (0.7 ns against a 2.8 ps step) its gain is off by less than 0.01 % at 30 MHz. Before V_LO was added, a 120 ns run took about 0.4 s and a 1.02 us run about 3.3 s. With it, a 1.02 us run took 10 s on a busy shared machine, and it has not been timed again on an idle one.

Every frequency asked for must have a whole number of periods in the window (within 0.001), since the model does no windowing. Otherwise the model stops and says so. It also stops if an IF node or a bin is not finite, or a source node cannot be found.

Running
-------

``make model`` builds ``build/model/luzsh_mixer_model``, and ``make check`` does so first. The build needs Verilator 5 and stops if the compile flags hold -march=native, because gcc 12 miscompiles under it on some hosts.

From Python the runner takes the parameters as a dictionary and returns the bins, as complex amplitudes in volts and the 0 Hz mean as a real number:

.. code-block:: python

    from luzsh_model import run_model

    bins = run_model(parameters, [0.0, 10e6, 30e6, 40e6])

It raises ``ModelError`` if the binary is missing, exits with a non-zero status, runs past its time-out, or writes a file that is missing, garbled or short of a frequency.

Known answers
-------------

The tests in ``tests/test_model.py`` check the model against values that follow from the equations by hand, each derived in the test. They run with f_lo = 2.8 GHz, tones at 5.63 and 5.64 GHz and the window 20 to 120 ns. Hard switching is a v_s of 1 mV with an i_spec of 1 A, which puts the whole quad current in the highest gate.

.. list-table::
   :header-rows: 1

   * - Case
     - Expected
     - Tolerance
   * - Hard switching, one tone above or below 2 f_lo
     - 4 R g_m A_BB a / π at phase p + π or π - p
     - 0.5 %
   * - Hard switching with g_out = 1/(2R) on each quad
     - Half of the above
     - 0.5 %
   * - No imbalance, alpha2 and alpha3 nonzero
     - Nothing at f2 - f1
     - 120 dB under the IF tones
   * - delta_r alone, two equal tones
     - R delta_r g_m alpha2 (A_BB a)² at f2 - f1, phase p2 - p1 + π
     - 1 %
   * - delta_r alone, no tones
     - Mean -R delta_r I_dc
     - 0.01 %
   * - delta_i alone, no tones
     - Mean 0
     - 1 nV
   * - The two tones exchanged
     - The same bins
     - 1 pV
   * - LO 0 and 180 2 % larger, their switches' offsets raised by a_lo 0.02/√2, g_node on quad P only, no tones
     - Mean -R g_node a_lo 0.02 (√2/π - 1/(2√2))
     - 1 %
   * - As above with g_node on both quads
     - Mean 0
     - 1 uV
   * - g_node_n missing, or g_node_p negative
     - The model stops and names it
     -

With 64 samples on each period of the doubled LO, the square wave's fundamental is 0.08 % under 4/π, and the hard-switching case reads exactly that. Writing the LO phases as +k π/2 instead of -k π/2 swaps the 90 and 270 degree gates, which sit in one pair, and no test catches it unless those two phases carry different errors.
