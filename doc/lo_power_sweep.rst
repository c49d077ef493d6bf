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

Schematic with estimated wire loads, from ``make lo-sweep``, run before the core's layout key was in ``signoff/luzsh.toml``. The target now runs conv on the extracted core, which converts about 0.6 dB lower (note Core layout), while headroom stays on the schematic.

======  ======  =====  =======  =======  =====  =========
Corner  LO dBm  LO V   Gain dB  Tail mV  Gm mV  Switch mV
======  ======  =====  =======  =======  =====  =========
tt      -6.0    0.317  -0.45    71       -32    276
tt      -4.0    0.399  1.09     76       11     207
tt      -2.0    0.502  1.98     80       67     122
tt      +0.0    0.632  2.40     86       138    15
tt      +2.0    0.796  2.01     93       227    -113
ss_hot  -6.0    0.317  -1.12    36       -35    212
ss_hot  -4.0    0.399  0.29     41       8      143
ss_hot  -2.0    0.502  1.10     47       63     57
ss_hot  +0.0    0.632  1.33     53       134    -48
ss_hot  +2.0    0.796  0.29     60       217    -168
======  ======  =====  =======  =======  =====  =========

The 2 dB steps are too coarse for the edges at ss_hot, so four points around -2 dBm were run as well, schematic, from ``make lo-sweep LO_CORNERS=ss_hot LO_AMPLITUDES=0.448,0.475,0.532,0.564 LO_OUT=build/lo_sweep_fine``:

======  ======  =====  =======  =======  =====  =========
Corner  LO dBm  LO V   Gain dB  Tail mV  Gm mV  Switch mV
======  ======  =====  =======  =======  =====  =========
ss_hot  -3.0    0.448  0.76     44       34     102
ss_hot  -2.5    0.475  0.95     45       49     80
ss_hot  -1.5    0.532  1.22     48       80     33
ss_hot  -1.0    0.564  1.30     50       97     7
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

The window at ss_hot runs from about -3.1 dBm to about -1.45 dBm, 1.6 dB wide. Its lower edge is set by the transconductor at the trough of the source-node ripple (34 mV at -3 dBm, 8 mV at -4 dBm) and its upper edge by the switches at the crest (33 mV at -1.5 dBm, 7 mV at -1 dBm). Both edges are straight-line estimates between the points run. The gain is above 0 dB everywhere inside it and only sets an edge below -4 dBm. At tt the window is wider, from about -4 to about -0.2 dBm by the same two margins. Note that the gain peaks near 0 dBm at both corners (2.40 dB at tt, 1.33 dB at ss_hot), where the switches are out of saturation at the crest at ss_hot, so the gain alone would place the LO 2 dB higher than the headroom allows.

The benches drive -2 dBm per phase (``lo_amp`` = 0.5 V). That is 1.1 dB above the lower edge and 0.55 dB under the upper edge at ss_hot, so a source that holds its power within -3 to -1.5 dBm available per phase keeps every device of the stack saturated at the tightest corner. The datasheet states this window.
