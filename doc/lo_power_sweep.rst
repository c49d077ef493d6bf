LO power sweep
==============

The quad source nodes follow the highest of the four LO gates, so they move about 0.9 V for every volt of LO amplitude. With too little LO the node sits low, the transconductor leaves saturation at the trough of the source-node ripple, and the switching gets soft. With too much LO the node rises into the switches' Vds and they leave saturation at the crest. The LO power window is the range between those two edges, and it is narrow at ss_hot (design review, R10). The later on-chip LO generator must hold its amplitude inside it.

The benches drive each LO phase from 50 ohm through ``benches/lo_drive.spice``. Its open-circuit amplitude is the deck parameter ``lo_amp``, 0.5 V by default, which is -2.04 dBm available per phase (P = V^2 / (8 x 50 ohm)). Every bench runs at that default, and we call it -2 dBm below.

Running the sweep
-----------------

``make lo-sweep`` runs the conv bench and the headroom bench at tt and ss_hot, with the LO power available per phase stepped from -6 to +2 dBm in 2 dB steps. The amplitudes are passed to signoff as ``--at lo_amp=...``, which overrides the deck's default. The target calls

::

   signoff sim signoff/luzsh.toml conv --corner tt,ss_hot --at lo_amp=0.317,0.399,0.502,0.632,0.796 -j 2
   signoff sim signoff/luzsh.toml headroom --schematic --corner tt,ss_hot --at lo_amp=0.317,0.399,0.502,0.632,0.796 -j 2

and prints the table below. ``LO_CORNERS`` and ``LO_AMPLITUDES`` can be set on the make command line for a finer or wider sweep. A run that prints no figure shows as "none" and fails the target. A missed gain row does not, since the sweep is meant to cross the edges.

The margin columns are the least Vds - Vdsat over the 50 to 150 ns window, with Vdsat the PSP model's own ``vdss``, as the headroom bench prints them. The transconductor column is the lesser of the two halves, which is the trough of the ripple. The switch column is the least of the three probed switches (LO0 and LO90 of quad P, LO0 of quad N), each counted only while it carries more than half its peak current, which puts it at the crest.

Results
-------

Schematic with estimated wire loads, from ``make lo-sweep``:

======  ======  =====  =======  =======  =====  =========
Corner  LO dBm  LO V   Gain dB  Tail mV  Gm mV  Switch mV
======  ======  =====  =======  =======  =====  =========
tt      -6.0    0.317  -0.81    72       -17    282
tt      -4.0    0.399  0.63     76       28     215
tt      -2.0    0.502  1.49     80       85     130
tt      +0.0    0.632  1.91     85       158    24
tt      +2.0    0.796  1.61     91       249    -104
ss_hot  -6.0    0.317  -1.55    33       -21    217
ss_hot  -4.0    0.399  -0.22    38       23     150
ss_hot  -2.0    0.502  0.55     43       80     65
ss_hot  +0.0    0.632  0.82     49       152    -40
ss_hot  +2.0    0.796  -0.10    56       238    -161
======  ======  =====  =======  =======  =====  =========

The 2 dB steps are too coarse for the edges at ss_hot, so the points either side of -2 dBm were run as well, schematic, from ``make lo-sweep LO_CORNERS=ss_hot LO_AMPLITUDES=0.448,0.564 LO_OUT=build/lo_sweep_fine``:

======  ======  =====  =======  =======  =====  =========
Corner  LO dBm  LO V   Gain dB  Tail mV  Gm mV  Switch mV
======  ======  =====  =======  =======  =====  =========
ss_hot  -3.0    0.448  0.23     40       50     109
ss_hot  -1.0    0.564  0.76     46       115    14
======  ======  =====  =======  =======  =====  =========

Window
------

A point is inside the window when the gain is at least 0 dB at every corner swept and every stack device keeps its least margin at ss_hot:

=====================  =======================
Device                 Least Vds - Vdsat
=====================  =======================
Tail output            40 mV
Transconductor         30 mV, at the trough
Switch                 30 mV, at the crest
=====================  =======================

On the present design the window holds the points -3 and -2 dBm and no other. Its lower edge is set at ss_hot by the tail (38 mV at -4 dBm, 40 mV at -3 dBm) and by the gain (-0.22 dB at -4 dBm, +0.23 dB at -3 dBm). Its upper edge is set by the switches at the crest, which keep 65 mV at -2 dBm and 14 mV at -1 dBm. A straight line between those two points puts the upper edge near -1.7 dBm, so the window is about -3.0 to -1.7 dBm. That is about 1.3 dB wide, against the ±1.5 dB estimated in Luzsh architecture, section Operating point, and the benches' -2 dBm sits only about 0.3 dB under the upper edge.

At tt the window is wider. The gain is above 0 dB from -4 dBm up, and the switches keep 24 mV at 0 dBm. Note that the gain peaks near 0 dBm at both corners (1.91 dB at tt, 0.82 dB at ss_hot), where the switches are already out of saturation at the crest at ss_hot. The gain alone would therefore place the LO about 2 dB higher than the headroom allows.

The LO power that the benches use stays at -2 dBm (``lo_amp`` = 0.5 V) until the re-sized bias and tail move the window.
