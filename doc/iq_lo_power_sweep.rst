Quadrature pair LO power sweep
==============================

In luzsh_iq the four LO pins do not reach the switch gates through luzsh_lo_in. They drive the capacitive interpolator luzsh_lo_split, which puts C_T = 1 pF on each of the eight gate nets. An I gate takes 0.707 C_T from its own pin and 0.293 C_T to VSS, and a Q gate takes 0.5 C_T from each of the two pins on either side of its phase. Each pin then sees about 0.8 pF, 70 ohm at 2.8 GHz against the 50 ohm source (design review, R25), so the gates get about half of the source's open-circuit amplitude, where the single channel's gates get about 0.89 of it. The pair therefore needs about 5 dB more LO per phase than the single channel, which stays at -2 dBm.

Behind the gate nets each channel of the pair is the single channel's stack, biased alike by the shared luzsh_bias (channels=2). What the stack sees of the LO is its gate amplitude, so we carry the single channel's window over as a window on gate amplitude. The single channel's stack window at ss_hot runs from about -3.9 to -0.4 dBm per phase (note LO power sweep, section Window). We measured its gate amplitude at those two powers and require the pair's gates at ss_hot to stay between the two figures.

Running the sweep
-----------------

``make iq-lo-sweep`` runs the pair's conv bench at tt, ss_hot and ff_hot with the LO power available per phase stepped from 0 to +5 dBm in 1 dB steps, then the single channel's rf_input bench at ss_hot at the two edges of its window, and prints the table below. The target calls

::

   signoff sim signoff/luzsh_iq.toml iq_conv --samples 0 --corner tt,ss_hot,ff_hot --at lo_amp=0.632,0.710,0.796,0.893,1.002,1.125 -j 2
   signoff sim signoff/luzsh.toml rf_input --corner ss_hot --at lo_amp=0.404,0.604 -j 2

The amplitudes are open-circuit amplitudes from 50 ohm, V = sqrt(8 x 50 ohm x P). iq_conv carries the mismatch row iq_image_rejection_mismatch, and without ``--samples 0`` signoff adds ten mismatch samples at tt for every amplitude. The gate figures are the 2.8 GHz amplitude on GI0 and GQ45 (pair) and on G0 (single channel) over the 50 to 150 ns window. ``IQ_LO_CORNERS`` and ``IQ_LO_AMPLITUDES`` can be set on the make command line. A run that prints no figure shows as "none" and fails the target. A missed gain row does not, since the sweep is meant to cross the edges.

Results
-------

From ``make iq-lo-sweep`` on the commit that carries this note, with luzsh_core extracted in every run and the bias, loads, interface cells and interpolator as schematics. The image rejection and phase error are those of the nominal pair without mismatch, uncalibrated.

======  ======  =====  =========  =========  ======  ==============  =========  =========
Corner  LO dBm  LO V   Gain I dB  Gain Q dB  IRR dB  I/Q phase deg   Gate I mV  Gate Q mV
======  ======  =====  =========  =========  ======  ==============  =========  =========
tt      +0.0    0.632  0.43       0.44       58.6    -0.11           319        319
tt      +1.0    0.710  0.92       0.93       58.5    -0.11           358        358
tt      +2.0    0.796  1.31       1.33       58.4    -0.12           402        402
tt      +3.0    0.893  1.63       1.65       58.2    -0.12           451        451
tt      +4.0    1.002  1.89       1.90       58.0    -0.13           507        507
tt      +5.0    1.125  2.09       2.10       57.7    -0.13           569        569
ss_hot  +0.0    0.632  -0.64      -0.63      59.7    -0.10           313        313
ss_hot  +1.0    0.710  -0.11      -0.10      59.7    -0.10           352        352
ss_hot  +2.0    0.796  0.30       0.31       59.6    -0.10           395        395
ss_hot  +3.0    0.893  0.64       0.65       59.4    -0.11           443        443
ss_hot  +4.0    1.002  0.90       0.91       59.3    -0.11           497        497
ss_hot  +5.0    1.125  1.06       1.07       59.1    -0.12           558        558
ff_hot  +0.0    0.632  -0.26      -0.24      56.3    -0.14           323        323
ff_hot  +1.0    0.710  0.37       0.39       56.4    -0.14           363        363
ff_hot  +2.0    0.796  0.82       0.83       56.3    -0.15           408        408
ff_hot  +3.0    0.893  1.09       1.10       56.0    -0.17           458        458
ff_hot  +4.0    1.002  1.11       1.11       55.4    -0.19           514        514
ff_hot  +5.0    1.125  0.72       0.72       54.2    -0.22           577        577
======  ======  =====  =========  =========  ======  ==============  =========  =========

The I and Q gates carry the same amplitude within 0.05 mV, and the two channels' gains agree within 0.02 dB, so the image rejection stays between 54 and 60 dB over the whole sweep. ff_hot behaves as the single channel does there: its gain peaks near +3.5 dBm and falls above it as the switches leave saturation at the crest.

The single channel's gate amplitude, from the same make target (rf_input, ss_hot, core extracted):

=========  =====  ==============
LO dBm     LO V   Gate G0, mV
=========  =====  ==============
-3.9       0.404  361
-0.4       0.604  540
=========  =====  ==============

At the single channel's bench drive of -2 dBm the same bench reads 446 mV at ss_hot (``make rf-impedance``). The pair at ss_hot reaches 361 mV at about +1.2 dBm and 540 mV at about +4.7 dBm.

Window
------

A point is inside the window when the weaker channel's gain is at least 0 dB at tt, ss_hot and ff_hot, and both gate amplitudes at ss_hot lie between 361 and 540 mV.

Of the swept points, +2, +3 and +4 dBm are inside. With straight lines between the points, the window runs from about +1.3 to about +4.7 dBm per phase, 3.4 dB wide against the single channel's 3.5 dB. Its lower edge is set by the gain at ss_hot (-0.11 dB at +1 dBm, 0.30 dB at +2 dBm), with the gate edge just under it at about +1.2 dBm. This agrees with the single channel, whose gain at ss_hot also crosses 0 dB near -3.9 dBm, where its gates are about 361 mV. The upper edge is set by the gates reaching 540 mV, where the single channel's switches keep about 30 mV at the crest. The gain stays above 0 dB at every corner up to +5 dBm.

The centre of the window is about +3.0 dBm, an open-circuit amplitude of 0.89 V. The bench's ``lo_amp`` of 0.87 V in iq_conv is +2.8 dBm, 0.2 dB under the centre, with 1.5 dB to the lower edge and 1.9 dB to the upper edge, so it sits near the centre and needs no change.

The pair's own stack margins were not simulated, since the headroom bench exists only for the single channel. The upper edge therefore rests on the single channel's schematic headroom runs and on the gate amplitude that it maps to, measured here on the extracted core. The pair's bias is scaled for two channels, and the pair's gain at ss_hot crosses 0 dB at nearly the gate amplitude where the single channel's does, which supports the carry-over. A headroom bench for the pair would close it.
