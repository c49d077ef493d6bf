Receiver LO power sweep
=======================

In luzsh_rx the quadrature pair takes its eight gate phases from the on-chip LO generator, luzsh_lo_gen, which is driven by one differential 2.8 GHz LO at LOP and LON. The LO passes an input ladder and a three-stage polyphase filter, is split into eight phases by a resistive interpolator and limited by CML stages, and tuned output pairs drive the gate nets through luzsh_lo_in. The gate amplitude should therefore depend only weakly on the LO power at LOP/LON, and the pair's gain and image rejection with it. This sweep measures how weakly, and where the gain of both channels stays at 0 dB or more.

The LO source is ``benches/lo_diff.spice``, a trapezoid from 50 ohm a side. Its deck parameter ``lo_amp`` is each side's open-circuit level, and its fundamental is 1.215 ``lo_amp``, so the bench's 0.368 V is 0 dBm available from 100 ohm differential. In this note the LO power is P = 20 log10(lo_amp / 0.368 V) dBm.

Running the sweep
-----------------

``make rx-lo-sweep`` runs rx_conv at tt, ss_hot and ff_hot with the LO stepped from -6 to +4 dBm in 2 dB steps and prints the table below. The target calls

::

   signoff sim signoff/luzsh_rx.toml rx_conv --samples 0 --corner tt,ss_hot,ff_hot --at lo_amp=0.184,0.232,0.292,0.368,0.463,0.583 --at tstep=4e-12 -j 2

The run below used ``make rx-lo-sweep SIM_JOBS=3``, so signoff ran three at a time. The sweep runs at a 4 ps time step to keep 18 runs affordable, where the sign-off deck runs at 2 ps (``tstep`` is a deck parameter of rx_conv, 2 ps by default). The deck's own note puts the 4 ps gains about 0.05 dB off the 2 ps figures. At tt and 0 dBm this sweep reads both gains 0.02 dB lower and the image rejection 2.2 dB lower than the 2 ps run, because the I/Q phase error moves from 0.19 to 0.25 degrees:

=====================  ===========  ===========
Figure at tt, 0 dBm    2 ps         4 ps
=====================  ===========  ===========
Gain I, dB             2.295        2.276
Gain Q, dB             2.299        2.285
I/Q phase error, deg   0.195        0.246
IRR, dB                55.3         53.1
Gate I, mV             578.2        577.7
=====================  ===========  ===========

The image rejection in the table below may therefore read a few dB low, and the gains a few hundredths of a dB low. We compared the two steps at this one point only. The gate columns are the 2.8 GHz amplitude on the pair's gate nets GI0 and GQ45 over the 50 to 150 ns window. ``RX_LO_CORNERS`` and ``RX_LO_AMPLITUDES`` can be set on the make command line. A run that prints no figure shows as "none" and fails the target.

The ``tstep`` and ``lo_freq`` knobs leave the sign-off deck as it was. ``signoff sim signoff/luzsh_rx.toml rx_conv --corner tt`` on c9dafe8, before the knobs, and on the tree of d6d1d18 printed the same figures (gain I 2.2951 dB, gain Q 2.2986 dB, IRR 55.344 dB, gate I 578.24 mV), and the two runs wrote the same waveform file byte for byte. These two runs are the 2 ps column above.

Results
-------

From ``make rx-lo-sweep SIM_JOBS=3``. The runs started from the tree of commit d6d1d18, and the table was printed by commit 7d265db, which changed only ``design/sweep_table.py``. luzsh_core is extracted in every run, and the generator, bias, loads and interface cells are schematics. The figures are those of the nominal receiver without mismatch.

======  ======  ========  =========  =========  ======  =============  =========  =========
Corner  LO dBm  lo_amp V  Gain I dB  Gain Q dB  IRR dB  I/Q phase deg  Gate I mV  Gate Q mV
======  ======  ========  =========  =========  ======  =============  =========  =========
tt      -6.0    0.184     1.82       1.85       57.5    -0.02          454        456
tt      -4.0    0.232     2.07       2.09       60.1    0.00           508        510
tt      -2.0    0.292     2.20       2.22       60.2    0.07           549        551
tt      +0.0    0.368     2.28       2.29       53.1    0.25           578        579
tt      +2.0    0.463     2.31       2.32       45.9    0.58           596        596
tt      +4.0    0.583     2.33       2.33       39.9    1.16           607        607
ss_hot  -6.0    0.184     -0.95      -0.91      49.5    -0.26          284        287
ss_hot  -4.0    0.232     -0.14      -0.11      50.6    -0.29          334        337
ss_hot  -2.0    0.292     0.36       0.38       50.6    -0.31          382        385
ss_hot  +0.0    0.368     0.67       0.69       50.8    -0.32          424        426
ss_hot  +2.0    0.463     0.85       0.86       52.9    -0.25          456        458
ss_hot  +4.0    0.583     0.94       0.95       63.2    -0.04          478        479
ff_hot  -6.0    0.184     -0.38      -0.34      53.7    -0.04          308        310
ff_hot  -4.0    0.232     0.50       0.52       61.9    -0.02          361        364
ff_hot  -2.0    0.292     0.98       0.98       77.8    0.01           412        414
ff_hot  +0.0    0.368     1.18       1.17       59.8    0.11           455        457
ff_hot  +2.0    0.463     1.19       1.19       51.4    0.30           489        490
ff_hot  +4.0    0.583     1.14       1.13       44.3    0.70           513        513
======  ======  ========  =========  =========  ======  =============  =========  =========

The generator does not limit hard. Over the 10 dB of the sweep the gate amplitude rises by 2.5 dB at tt (454 to 607 mV), by 4.5 dB at ss_hot and by 4.4 dB at ff_hot, and the gain follows it. At the bench's 0 dBm the gates carry 578 mV at tt, 424 mV at ss_hot and 455 mV at ff_hot.

The two channels' gains agree within 0.05 dB everywhere, so the image rejection is set by the I/Q phase error. From 0 dBm up that error moves towards positive values at every corner. At tt and ff_hot it is near zero at the low end of the sweep and grows to 1.16 and 0.70 degrees at +4 dBm, which takes the image rejection down to 39.9 and 44.3 dB. At ss_hot it sits near -0.3 degrees up to 0 dBm and reaches -0.04 degrees at +4 dBm, so there the rejection improves with LO power. The row rx_image_rejection (at least 35 dB) holds at every point, with 4.9 dB to spare at the worst one, and the 4 ps step reads it low (section Running the sweep). We have not traced which stage of the generator turns the phase with drive level.

Window
------

A point is inside a corner's window when the weaker channel's gain at that corner is at least 0 dB. The edges are straight-line estimates between the swept points.

======  =======================  ===============  ===============
Corner  Swept points inside      Lower edge       Upper edge
======  =======================  ===============  ===============
tt      -6 to +4 dBm (all)       below -6 dBm     above +4 dBm
ss_hot  -2 to +4 dBm             -3.44 dBm        above +4 dBm
ff_hot  -4 to +4 dBm             -5.15 dBm        above +4 dBm
======  =======================  ===============  ===============

ss_hot sets the lower edge of the receiver's window at about -3.4 dBm, where its weaker gain crosses 0 dB between -0.14 dB at -4 dBm and 0.36 dB at -2 dBm. No corner has an upper edge inside the sweep, since the gain is still rising or flat at +4 dBm (ff_hot falls by about 0.05 dB from +2 to +4 dBm). The bench's 0 dBm sits 3.4 dB above the lower edge. Above 0 dBm the LO power costs image rejection at tt and ff_hot rather than gain, as above.

This sweep did not run rx_headroom, so the stack margins of the generator and the pair at these LO powers are not covered, and it did not run ss_cold or ff_cold.
