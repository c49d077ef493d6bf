Noise figure of the quadrature pair
===================================

The pair puts the I and Q channels on the same RF pins, so the source drives both transconductors' inputs in parallel. Every channel keeps its own core, coils, load and IF, and both share one bias and the LO interpolator luzsh_lo_split. The pair's DSB noise figure at 1 MHz IF is recorded here for the I channel, with the single channel's estimate (note Noise estimate over the LO phase) and the pair's own LO drive. It is a record and not a row (design review, R27), so the bench iq_noise is a design aid in the pair's configuration and gates nothing. ``make iq-noise`` runs it at the five corners.

The bench
---------

The deck builds its top from the pair's cells. It is luzsh_pair with a zero-volt sense on each drain-pair port of both cores, so that each quad's split can be seen, and with the interpolator connected as in luzsh_iq. The RF source (100 ohm differential at 290 K) drives both channels through the shared pins, and the LO sources run at the pair's bench amplitude (``lo_amp`` 0.87, as in the pair's conversion bench). One instance of this top serves the running transient and all the held phases.

.noise solves a DC point, where the interpolator's caps are open, so the switch gates must be held from bench sources, as in the single channel's bench. That bench puts a source in series with each gate resistor, but luzsh_lo_split returns all eight gate resistors to one VB, so the pair's bench feeds each gate net from a current source instead. The current closes through that net's own 10 kohm and VB_LO, and the control loop sets it in three passes so that the net sits at its hold. Every net ended within 3e-9 mV of its hold at every corner, and the estimator voids the figure above 0.1 mV. A current source has no noise and no admittance, so the noise runs see the interpolator's own gate network. We tried a voltage source through a 1 kH choke first, and the transient could not take its first step with it.

In the held phase φ the I gates and the Q gates are at

    G_I,k = VB_LO + A cos(φ + k · 90 deg),  G_Q,k = VB_LO + A_Q cos(φ + 45 deg + k · 90 deg)

for k = 0 to 3 (GI0 to GI270 and GQ45 to GQ315). The interpolator puts GQ45 45 deg behind GI0, and the running transient gives 44.99 deg at every corner, so the Q channel is held in the state it has at the same instant. A and A_Q are the 2.8 GHz bins of the gates in the same transient. They agree to 2e-4 and are 431 to 447 mV over the corners, against 434 to 447 mV on the single channel's gates.

What is counted where
---------------------

.. list-table::
   :header-rows: 1

   * - Run
     - Counted
     - Left out
   * - 5.61 GHz, I's LO0 at its crest, read at I's LO0 drain pairs
     - Every device of both channels, against the source resistors
     - Nothing
   * - 1 MHz, each of the eight phases, read at I's IF
     - I's switches, I's load and I's IF load
     - Everything else, the whole Q channel among it

The Q channel's noise reaches the I channel's transconductor through the shared pins, and the part of it near 5.61 GHz folds down to the IF as the source's own noise does, so it is counted in F_RF. At 1 MHz the Q channel reaches I's IF only through the shared bias and pins. Split by instance name from the raw files of the runs below, it was at most 4e-6 of the noise that is counted there, so leaving it out changes nothing.

Held phases against the running transient
-----------------------------------------

Both channels are compared with the running transient as in the single channel's bench. Each quad's split must be within 0.1 of the transient's at the same LO phase, and each transconductor half's Vds within 35 mV, with one delay fitted for the eight phases. The Q channel gets a delay of its own and is compared against its own gates' LO phase, at φ + 45 deg. A failed phase of either channel prints no noise figure. The phases in the table below are the held phases φ, so a Q entry at 56.25 deg is the Q channel's own 101.25 deg. That is 11.25 deg past a crest of its LO, where the I channel's worst Vds sits too.

Results
-------

The single channel's figures come from its own noise and conversion benches on the same build, and they reproduce the extracted figures of the project's results table (Luzsh, section Results) to every digit given there.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - nf_dsb_db, pair (I channel)
     - 14.45
     - 15.94
     - 13.62
     - 13.23
     - 15.82
   * - nf_dsb_db, single channel
     - 11.84
     - 13.19
     - 10.91
     - 10.75
     - 13.37
   * - Rise of the noise figure (dB)
     - 2.61
     - 2.74
     - 2.71
     - 2.48
     - 2.45
   * - gc, pair
     - 0.609
     - 0.553
     - 0.586
     - 0.657
     - 0.579
   * - gc, single channel
     - 0.831
     - 0.757
     - 0.805
     - 0.891
     - 0.780
   * - Gain from the source, pair less single channel (dB)
     - -2.69
     - -2.72
     - -2.75
     - -2.65
     - -2.59
   * - Pin voltage over the source's open-circuit voltage, pair
     - 0.509
     - 0.518
     - 0.506
     - 0.503
     - 0.513
   * - The same, single channel
     - 0.694
     - 0.704
     - 0.693
     - 0.687
     - 0.698
   * - Gain from the pins, pair (gain_i_db) less single channel (dB)
     - +0.01
     - -0.05
     - -0.02
     - +0.06
     - +0.09
   * - f_rf, pair
     - 5.25
     - 6.88
     - 5.30
     - 4.19
     - 5.39
   * - f_rf, single channel
     - 3.11
     - 3.97
     - 3.13
     - 2.58
     - 3.21
   * - Q channel's part of f_rf
     - 0.115
     - 0.127
     - 0.099
     - 0.103
     - 0.125
   * - f_if_term, pair
     - 22.6
     - 32.3
     - 17.7
     - 16.8
     - 32.8
   * - f_if_term, single channel
     - 12.2
     - 16.9
     - 9.2
     - 9.3
     - 18.5

The held states pass at every corner. The tightest is the I channel's Vds at ff_cold, which keeps 3.8 mV of the 35 mV window (the single channel keeps 6.9 mV there).

.. list-table::
   :header-rows: 1

   * - Check
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - I split_error_worst (at most 0.1)
     - 0.016 at 0 deg
     - 0.015 at 0 deg
     - 0.019 at 0 deg
     - 0.016 at 0 deg
     - 0.012 at 0 deg
   * - I vds_error_worst_mv (at most 35 mV)
     - 29.5 at 11.25 deg
     - 27.9 at 11.25 deg
     - 30.8 at 11.25 deg
     - 31.2 at 11.25 deg
     - 27.0 at 11.25 deg
   * - I delay_ps
     - 1.49
     - 1.49
     - 1.98
     - 1.74
     - 1.49
   * - Q split_error_worst (at most 0.1)
     - 0.017 at 45 deg
     - 0.016 at 45 deg
     - 0.020 at 45 deg
     - 0.018 at 56.25 deg
     - 0.013 at 45 deg
   * - Q vds_error_worst_mv (at most 35 mV)
     - 29.1 at 56.25 deg
     - 27.6 at 56.25 deg
     - 30.6 at 56.25 deg
     - 31.1 at 56.25 deg
     - 26.8 at 56.25 deg
   * - Q delay_ps
     - 1.74
     - 1.74
     - 1.98
     - 1.49
     - 1.49
   * - hold_error_worst_mv (at most 0.1 mV)
     - 2.2e-9
     - 2.4e-9
     - 2.5e-9
     - 2.5e-9
     - 2.1e-9

Why the noise figure rises
--------------------------

The loss is at the pins and not in the channels. The 50 ohm on each side of the source now drives two transconductor inputs in parallel, so the voltage at the pins falls from 0.69 to 0.51 of the source's open-circuit voltage, 2.7 dB at every corner. The gain from the pins to the IF stays within 0.1 dB of the single channel's, because each channel has its own core, load and bias current, and the gain from the source falls by 2.59 to 2.75 dB.

The I channel's own noise does not change. At tt its switches, load and IF load give 7.560e-17 V²/Hz at the IF in the held crossing (45 deg), against 7.563e-17 V²/Hz in the single channel, and its held states are within 1.3 mV in Vds and 0.001 in split of the single channel's. Referred to the source, which reaches the channel 2.7 dB weaker, the same noise counts about 1.86 times more at tt. The IF term goes as 1/Gc², so it rises by that factor, from 12.2 to 22.6. The excess of F_RF rises from 2.11 to 4.25, and the Q channel's own noise on the shared pins gives only 0.115 of it. The noise figure rises by 2.45 to 2.74 dB, a little less than the gain falls, because the source's own share of F does not grow.

Design review R27 estimated by hand that sharing the pins would take 0.8 to 1.9 dB of gain from the source. The simulated loss is 2.6 to 2.75 dB.

What the estimate leaves out
----------------------------

Everything that the single channel's estimate leaves out, it leaves out here too (note Noise estimate over the LO phase, section What the estimate leaves out). In addition:

- The Q channel's noise at the I channel's IF at 1 MHz, at most 4e-6 of what is counted there.
- Mismatch between the channels, since the bench has none.
- The Q channel's figure. By symmetry it should be close to the I channel's, since the gains of the two channels differ by 0.01 dB in the pair's conversion bench, but it was not simulated.

The runs
--------

.. list-table::
   :header-rows: 1

   * - Figures
     - Command
   * - The pair's noise and its held-state checks
     - ``make iq-noise``, which runs ``signoff sim signoff/luzsh_iq.toml iq_noise --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 2 --out build/iq_noise``
   * - The single channel's noise
     - ``signoff sim signoff/luzsh.toml noise --corner tt``, then ``--corner ss_hot,ss_cold,ff_cold,ff_hot -j 2``
   * - The pair's gain from the pins and its pin voltage
     - ``signoff sim signoff/luzsh_iq.toml iq_conv --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0 -j 2``
   * - The single channel's gain from the pins and its pin voltage
     - ``signoff sim signoff/luzsh.toml conv --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0 -j 2``

Every run simulated luzsh_core from its extraction (capacitance only, fingers merged, ``make extract``), with the bias, load, interface cells and interpolator as schematics. The pair's noise runs were made at commit e9880c9, and the others on the same cells and benches. One pair noise run takes about 95 s of CPU. The pin voltage of the pair is the 5.61 GHz bin of v(rfp) - v(rfn) that the pair's conversion bench writes. The shares of F_RF and the Q channel's part at the IF were split by instance name from the raw files of the same runs.
