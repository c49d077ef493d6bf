Behavioural model
=================

The behavioural model is a real-number SystemVerilog description of the mixer, built by Verilator into one binary that runs a 120 ns transient in about 0.04 s. We use it where the transistor benches are too slow, for example to sweep mismatch for IIP2 or to look at one imbalance at a time. It follows the mismatch analysis of "Characterization of LO Leakage Behavior in Transconductance Mixers" (Le, Tran, Han, Lee), Section II, with the two LO phases of that paper carried to our four, and it keeps the paper's names for the terms (g_m, delta_gm, I_dc, delta_i, A_BB, delta_a_bb, delta_phi, R, delta_r).

The model is in ``model/``. The top module ``luzsh_mixer_model`` holds the time loop, ``luzsh_mixer_pkg`` has one function for each stage, and ``luzsh_args_pkg`` reads the plusargs.

The signal path
---------------

Each source tone m reaches the gate of half P as +A_BB (1 + delta_a_bb/2) a_m cos(2π f_m t + p_m + hin_phase + delta_phi) and the gate of half N as -A_BB (1 - delta_a_bb/2) a_m cos(2π f_m t + p_m + hin_phase). Each half then gives

    i = I_dc + g_m (v + alpha2 v² + alpha3 v³)

with its own I_dc, g_m, alpha2 and alpha3, each split evenly about the nominal by its delta (I_dcP = I_dc (1 + delta_i/2), alpha2_P = alpha2 + delta_alpha2/2, and so on).

The current of each half reaches its quad's source node through one pole, tau_h di_S/dt = i_h - i_S, with tau_P and tau_N split from tau_s by delta_tau_s. The quad hands a share of i_S to each drain pair. Each switch k gets the weight exp((g_k - offset_k)/v_s), where g_k is the LO at its gate, and pair A (switches 0 and 180) takes share_A = (w_0 + w_180) / (w_0 + w_90 + w_180 + w_270). A small v_s gives hard switching, and a v_s near the gate swing gives the soft split of the real quads. The LO at gate k of quad q is a_lo (1 + delta_a_lo_k) cos(2π f_lo (t - t_d,q) - k π/2 + delta_phase_lo_k).

Quad N is crossed, as in luzsh_mixer, so i_IFP = i_PA + i_NB and i_IFN = i_PB + i_NA. Each IF node has R_P or R_N to vdd and c_P or c_N to ground, and the bench's r_if and c_if sit between IFP and IFN.

The model writes the complex amplitude of the cosine of v_diff = v_IFP - v_IFN at each requested frequency, X = (2/N) Σ v_diff e^(-j2πft), over the window [t_start, t_stop). At 0 Hz it writes the signed mean.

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
     - A_BB, the gate drive per volt of source, and its phase (rad)
   * - delta_a_bb, delta_phi
     - Amplitude and phase (rad) imbalance of the gate drive between the halves
   * - i_dc, delta_i
     - I_dc of a half (A) and its imbalance
   * - g_m, delta_gm
     - Transconductance of a half (S) and its imbalance
   * - alpha2, delta_alpha2, alpha3, delta_alpha3
     - Second and third order coefficients (1/V, 1/V²) and their imbalances
   * - tau_s, delta_tau_s
     - Time constant of the quad source node (s) and its imbalance
   * - a_lo
     - LO amplitude at the switch gates (V)
   * - delta_a_lo_0, _90, _180, _270
     - Amplitude error of each LO phase
   * - delta_phase_lo_0, _90, _180, _270
     - Phase error of each LO phase (rad)
   * - t_d_p, t_d_n
     - LO delay at the gates of quad P and quad N (s)
   * - v_s_p, v_s_n
     - Switching voltage of each quad (V)
   * - offset_p_0 to offset_p_270, offset_n_0 to offset_n_270
     - Offset of each switch (V)
   * - vdd, r_load, delta_r
     - Supply (V), the load R (ohm) and its imbalance
   * - c_load, delta_c
     - Capacitance from each IF node to ground (F) and its imbalance
   * - r_if, c_if
     - The bench's differential load between IFP and IFN (ohm, F)
   * - out, nout, fo1 to foK
     - The tones file, the number of frequencies K and each frequency (Hz)

The tones file has one line naming its columns (frequency_hz amplitude_v phase_rad) and then one line per requested frequency, in the order asked.

Numerics
--------

The step is dt = 1/(f_lo · steps_per_lo), about 2.8 ps at the default. Time is n · dt, so it does not drift over a long run. The source node uses the exact update of a pole over one step, i_S += (1 - exp(-dt/tau)) (i - i_S), and follows i directly when tau is 0. The loads are solved by backward Euler as a 2 x 2 system each step. We chose it over the trapezoidal rule because the known-answer tests make the capacitances vanishingly small, and there the trapezoidal rule rings almost undamped. At the real load (0.7 ns against a 2.8 ps step) its gain is off by less than 0.01 % at 30 MHz.

The switch weights would overflow at a v_s of 1 mV, so the largest argument is taken out of every exponent first. Every frequency asked for must have a whole number of periods in the window (within 0.001), since the model does no windowing. Otherwise the model stops and says so. It also stops if an IF node or a bin is not finite.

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

The tests in ``tests/test_model.py`` check the model against values that follow from the equations by hand, each derived in the test. They run with f_lo = 2.8 GHz, tones at 5.63 and 5.64 GHz and the window 20 to 120 ns.

.. list-table::
   :header-rows: 1

   * - Case
     - Expected
     - Tolerance
   * - Hard switching, one tone above or below 2 f_lo
     - 4 R g_m A_BB a / π at phase p + π or π - p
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

With 64 samples on each period of the doubled LO, the square wave's fundamental is 0.08 % under 4/π, and the hard-switching case reads exactly that.
