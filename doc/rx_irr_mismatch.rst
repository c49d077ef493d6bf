Receiver image rejection over mismatch
======================================

The receiver's image rejection is uncalibrated, so it rests on how well the two channels match and on how well the LO generator holds its phases in quadrature. In the nominal receiver the channels agree within a few hundredths of a dB and the I/Q phase error is about 0.2 degrees at tt, which gives 55.3 dB with the sign-off deck. Mismatch in the two channels and in the generator's phase paths adds to both errors. The row rx_image_rejection (at least 35 dB) is judged without mismatch, and this run shows how far mismatch moves it.

The image rejection is that of an ideal Hilbert combination of the two channels, computed from the I/Q gain error and phase error of one RF tone at 5.61 GHz (the same figure as in the note Receiver LO power sweep).

Running it
----------

``make rx-irr-mismatch`` runs rx_conv at tt over 30 mismatch samples with the fixed seeds that signoff draws, at a 4 ps step, and prints the table below from each sample's own run folder, since signoff sim itself prints only the spread. signoff also runs the nominal receiver once, for the rows that rx_conv carries. The target calls

::

   signoff sim signoff/luzsh_rx.toml rx_conv --samples 30 --corner tt --at tstep=4e-12 -j 2

At 4 ps the nominal receiver at tt reads its gains 0.02 dB low and its image rejection 2.2 dB low against the 2 ps deck (note Receiver LO power sweep, section Running the sweep), and the samples below may read low by a similar amount. ``RX_SAMPLES`` can be set on the make command line. A sample that prints no figure shows as "none" and fails the target.

Results
-------

From ``make rx-irr-mismatch SIM_JOBS=4`` on commit 7d265db, with luzsh_core extracted in every run and the generator, bias, loads and interface cells as schematics. The run was stopped after 11 of the 30 samples had finished, to keep within the time set for these records, so samples 12 to 30 were not simulated. The target's table step did not run, and the table below was printed afterwards by the same command on the stopped run's folder (``python3 design/sweep_table.py rx-mismatch --samples 30 --corner tt build/rx_irr_mismatch/rx_conv``). It printed "none" for samples 12 to 30 and exited with status 1, and those rows are left out here.

======  =========  =========  =============  ===============  ======
Sample  Gain I dB  Gain Q dB  Gain error dB  Phase error deg  IRR dB
======  =========  =========  =============  ===============  ======
1       2.38       2.37       -0.011         -0.766           43.5
2       2.25       2.30       0.046          -0.169           50.4
3       2.31       2.37       0.053          0.103            50.0
4       2.34       2.32       -0.018         -0.023           59.5
5       2.33       2.38       0.053          1.604            36.9
6       2.49       2.48       -0.008         1.007            41.1
7       2.23       2.24       0.010          0.110            58.9
8       2.20       2.21       0.010          0.340            50.4
9       2.23       2.28       0.056          0.310            47.5
10      2.33       2.34       0.008          0.906            42.0
11      2.26       2.18       -0.081         -0.945           40.5
======  =========  =========  =============  ===============  ======

::

   IRR over 11 samples at tt: worst 36.9 dB (sample 5), mean 47.3 dB, sigma 7.39 dB

The nominal receiver in the same run read 53.1 dB at 4 ps.

Over these 11 samples the gain error stays within 0.09 dB, so the image rejection is set by the phase error. From the table, the phase error has a mean of +0.23 degrees and a sigma of 0.75 degrees. The worst sample, 5, has a phase error of 1.60 degrees and reads 36.9 dB, 1.9 dB above the 35 dB of rx_image_rejection. With the gains matched, 35 dB needs the phase error within about 2.0 degrees, which is 2.4 sigma above the mean on the positive side. A full run of 30 samples could well hold one under 35 dB, so a mismatch row at 35 dB should not be added on the strength of these figures. The mean and sigma of the rejection itself are given as printed, but the rejection is far from normally distributed, since it goes with the logarithm of the phase error.

Samples 12 to 30 were not run, and neither was any corner other than tt or the 2 ps deck over mismatch. Which of the generator's phase paths or the channels' own devices carry the phase error was not traced.
