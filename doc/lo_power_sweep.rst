LO power sweep
==============

The quad source nodes follow the highest of the four LO gates, so they move about 0.9 V for every volt of LO amplitude. With too little LO the node sits low, the transconductor leaves saturation at the trough of the source-node ripple, and the switching gets soft. With too much LO the node rises into the switches' Vds and they leave saturation at the crest. The LO power window is the range between those two edges, and it is narrow at ss_hot (design review, R10). The later on-chip LO generator must hold its amplitude inside it.

The benches drive each LO phase from 50 ohm through ``benches/lo_drive.spice``. Its open-circuit amplitude is the deck parameter ``lo_amp``, 0.5 V by default, which is -2.04 dBm available per phase (P = V^2 / (8 x 50 ohm)). Every bench runs at that default, and we call it -2 dBm below.

Running the sweep
-----------------

``make lo-sweep`` runs the conv bench and the headroom bench at tt, ss_hot and ff_hot, with the LO power available per phase stepped from -6 to +2 dBm in 2 dB steps. The amplitudes are passed to signoff as ``--at lo_amp=...``, which overrides the deck's default. The target calls

::

   signoff sim signoff/luzsh.toml conv --corner tt,ss_hot,ff_hot --at lo_amp=0.317,0.399,0.502,0.632,0.796 -j 2
   signoff sim signoff/luzsh.toml headroom --schematic --corner tt,ss_hot,ff_hot --at lo_amp=0.317,0.399,0.502,0.632,0.796 -j 2

and prints the table below. ``LO_CORNERS`` and ``LO_AMPLITUDES`` can be set on the make command line for a finer or wider sweep. A run that prints no figure shows as "none" and fails the target. A missed gain row does not, since the sweep is meant to cross the edges.

The margin columns are the least Vds - Vdsat over the 50 to 150 ns window, with Vdsat the PSP model's own ``vdss``, as the headroom bench prints them. The transconductor column is the lesser of the two halves, which is the trough of the ripple. The switch column is the least of the three probed switches (LO0 and LO90 of quad P, LO0 of quad N), each counted only while it carries more than half its peak current, which puts it at the crest.

Results
-------

From ``make lo-sweep`` on the milestone-four design (bleeders, load at 324 ohm). The gain is from conv on the extracted core and the margins from the headroom bench on the schematic.

======  ======  =====  =======  =======  =====  =========
Corner  LO dBm  LO V   Gain dB  Tail mV  Gm mV  Switch mV
======  ======  =====  =======  =======  =====  =========
tt      -6.0    0.317  -0.31    74       -6     374
tt      -4.0    0.399  0.83     78       38     304
tt      -2.0    0.502  1.57     83       95     215
tt      +0.0    0.632  2.05     89       168    102
tt      +2.0    0.796  2.13     96       260    -38
ss_hot  -6.0    0.317  -1.23    36       -16    275
ss_hot  -4.0    0.399  -0.10    41       28     205
ss_hot  -2.0    0.502  0.63     47       85     116
ss_hot  +0.0    0.632  1.02     53       157    4
ss_hot  +2.0    0.796  0.33     60       244    -129
ff_hot  -6.0    0.317  -1.48    73       -58    158
ff_hot  -4.0    0.399  0.09     79       -18    89
ff_hot  -2.0    0.502  0.96     84       33     3
ff_hot  +0.0    0.632  0.91     90       97     -101
ff_hot  +2.0    0.796  -0.84    97       163    -214
======  ======  =====  =======  =======  =====  =========

The 2 dB steps are too coarse for the edges, so five points between -3 and -0.5 dBm were run at ss_hot and ff_hot as well (``signoff sim signoff/luzsh.toml conv --corner ss_hot,ff_hot --at lo_amp=0.448,0.474,0.532,0.563,0.597``, and headroom in the same way with ``--schematic``):

======  ======  =====  =======  =======  =====  =========
Corner  LO dBm  LO V   Gain dB  Tail mV  Gm mV  Switch mV
======  ======  =====  =======  =======  =====  =========
ss_hot  -3.0    0.448  0.31     44       56     162
ss_hot  -2.5    0.474  0.48     45       71     140
ss_hot  -1.5    0.532  0.77     48       103    90
ss_hot  -1.0    0.563  0.88     50       121    63
ss_hot  -0.5    0.597  0.97     51       140    34
ff_hot  -3.0    0.448  0.62     81       6      48
ff_hot  -2.5    0.474  0.81     83       19     26
ff_hot  -1.5    0.532  1.07     85       49     -22
ff_hot  -1.0    0.563  1.10     87       64     -47
ff_hot  -0.5    0.597  1.05     88       81     -74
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

The window at ss_hot runs from about -3.9 dBm to about -0.4 dBm, 3.5 dB wide, against 1.6 dB in milestone three. Its lower edge is set by the transconductor at the trough (28 mV at -4 dBm, 56 mV at -3 dBm) and its upper edge by the switches at the crest (34 mV at -0.5 dBm, 4 mV at 0 dBm). Both edges are straight-line estimates between the points run. The bleeders widened it, since the switches now carry 28 % less current and the load drops less. The gain is at least 0 dB at every corner from about -3.9 to 0 dBm, where ss_hot sets the low end.

ff_hot is tighter. There the transconductor and the switches cannot both keep 30 mV at any LO power: their margins cross near -2.3 dBm at about 23 mV each, and at the benches' -2 dBm the switches keep 3 mV and the transconductor 33 mV. The gain there is still 0.96 dB with the core extracted, and it rises to 1.10 dB at -1 dBm with the switches 47 mV in triode at the crest, because they are in triode for only part of each cycle.

The benches drive -2 dBm per phase (``lo_amp`` = 0.5 V), which sits inside the ss_hot window with 1.9 dB below and 1.6 dB above it. A source that holds -3.5 to -1 dBm available per phase keeps the gain row at every corner and every stack device saturated at ss_hot. The datasheet states this window.
