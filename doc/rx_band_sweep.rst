Receiver band sweep
===================

The receiver's LO generator is tuned for 2.8 GHz. Its polyphase filter has three stages with poles near 2.2, 2.8 and 3.5 GHz, and its output pairs drive tanks with a Q of about 4.5, so both the I/Q phase and the gate amplitude depend on the LO frequency. The sign-off benches run at 2.8 GHz only. This sweep moves the LO to 2.58 and 2.93 GHz, with the RF at 5.17 and 5.87 GHz, and shows what the gain and the image rejection do there.

rx_conv has a deck parameter ``lo_freq`` (2.8 GHz by default, in ``benches/lo_diff.spice``), and its RF source follows it at 2 ``lo_freq`` + 10 MHz, so the IF stays at 10 MHz. When signoff sim sets ``lo_freq`` with ``--at``, it also passes the value to the post script as ``SIGNOFF_LO_FREQ``, from which the measurement takes the LO and RF frequencies of its tones. The 50 to 150 ns window holds whole periods of every tone for an LO on a 10 MHz grid, and the measurement refuses any other LO.

Running the sweep
-----------------

``make rx-band`` runs rx_conv at tt, ss_hot (res and cap wcs) and ff_cold (res and cap bcs) at the three LO frequencies, with the LO at the bench's 0 dBm, and prints the table below. The target calls

::

   signoff sim signoff/luzsh_rx.toml rx_conv --samples 0 --corner tt,ss_hot,ff_cold --at lo_freq=2.58e9,2.8e9,2.93e9 --at tstep=4e-12 -j 2

It runs at a 4 ps step, like the LO power sweep, which reads the gains about 0.02 dB and the image rejection about 2 dB low at tt against the 2 ps deck (note Receiver LO power sweep, section Running the sweep). ``RX_BAND_CORNERS`` and ``RX_BAND_FREQUENCIES`` can be set on the make command line. A run that prints no figure shows as "none" and fails the target.

Results
-------

From ``make rx-band SIM_JOBS=4`` on commit 7d265db, with luzsh_core extracted in every run and the generator, bias, loads and interface cells as schematics. The figures are those of the nominal receiver without mismatch, with the LO at 0 dBm (``lo_amp`` = 0.368 V).

=======  ======  ======  =========  =========  ======  =============  =========  =========
Corner   LO GHz  RF GHz  Gain I dB  Gain Q dB  IRR dB  I/Q phase deg  Gate I mV  Gate Q mV
=======  ======  ======  =========  =========  ======  =============  =========  =========
tt       2.58    5.17    2.25       2.25       51.2    0.32           484        485
tt       2.80    5.61    2.28       2.29       53.1    0.25           578        579
tt       2.93    5.87    2.00       2.02       57.1    -0.12          543        544
ss_hot   2.58    5.17    0.72       0.72       69.6    0.01           399        400
ss_hot   2.80    5.61    0.67       0.69       50.8    -0.32          424        426
ss_hot   2.93    5.87    0.15       0.14       60.6    -0.09          367        369
ff_cold  2.58    5.17    3.10       3.11       43.5    0.76           526        527
ff_cold  2.80    5.61    3.16       3.14       48.7    0.41           669        670
ff_cold  2.93    5.87    2.92       2.92       47.9    0.46           667        667
=======  ======  ======  =========  =========  ======  =============  =========  =========

The tt rows at 2.8 GHz match the 0 dBm rows of the LO power sweep to every digit, as they should, since both ran the same deck at the same step.

The gate amplitude is highest at 2.8 GHz at tt and ss_hot, where the output tanks are tuned, and at tt it drops by 1.5 dB at 2.58 GHz (578 to 484 mV) and by 0.5 dB at 2.93 GHz (to 543 mV). At ff_cold the gates carry 669 and 667 mV at 2.80 and 2.93 GHz and 526 mV at 2.58 GHz. The gain follows the gates only loosely. At ss_hot it is 0.72 dB at 2.58 GHz with 399 mV on the gates and 0.67 dB at 2.80 GHz with 424 mV, so the RF side, and not only the LO, sets the gain across the band.

The upper band edge is the tight one. At ss_hot and 2.93 GHz the weaker channel keeps 0.14 dB, the least of the sweep and close to the 0 dB rows rx_function_typ and rx_gain, with 367 mV on the gates. At 2.8 GHz the LO power sweep reads the ss_hot gain 0.18 dB higher at +2 dBm and 0.27 dB higher at +4 dBm than at 0 dBm, so more LO is the first lever if the band edge needs margin. That was not run at 2.93 GHz.

The image rejection stays between 43.5 and 69.6 dB, so the row rx_image_rejection (at least 35 dB) holds everywhere with 8.5 dB to spare at the worst point, ff_cold at 2.58 GHz. The two channels' gains agree within 0.02 dB at every point, so the rejection is set by the I/Q phase error alone, which stays within 0.8 degrees. ff_cold is the worst corner at every frequency, with the phase error between 0.41 and 0.76 degrees.

This sweep did not run ss_cold or ff_hot, any LO power other than 0 dBm, mismatch, or frequencies between the three points, and the 2 ps deck was not run away from 2.8 GHz.
