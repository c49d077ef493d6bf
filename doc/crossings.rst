Crossings
=========

The four sign-off corners pair slow devices with worst-case passives and fast devices with best-case passives and a high supply. The specification's ranges (1.08 to 1.32 V, -20 to 85 C) also allow the crossings below, which CI does not run. Each block's shortest bench is run there once a milestone.

===========  =======  ======  ======  ===========================
Crossing     Process  Supply  Temp    Passives (res, cap, hbt)
===========  =======  ======  ======  ===========================
ss_hot_bcs   ss       1.08 V  85 C    best case
ff_hot       ff       1.08 V  85 C    typical
ss_cold_bcs  ss       1.08 V  -20 C   best case
===========  =======  ======  ======  ===========================

ss_hot_bcs is the tightest case for the tail (design review, R15). Best-case rppd raises the bias current, and with it every Vdsat, while the supply stays at its low end. ff_hot is fast devices, hot, at the low supply. Its passives are left typical, since the kit needs no choice there. ss_cold_bcs is slow and cold with the resistors against the devices.

The crossings live in ``design/luzsh_crossings.toml``, outside ``signoff/`` so that CI does not run them. It lists the same cells, spice options and benches as ``signoff/luzsh.toml`` but has its own corners and no rows, since signoff needs none to run a bench. It must be kept in step with ``signoff/luzsh.toml``, in particular when luzsh_core gets its layout key.

Running the crossings
---------------------

``make crossings`` validates the configuration and runs, two ngspice jobs at a time,

::

   signoff sim design/luzsh_crossings.toml conv --corner ss_hot_bcs,ff_hot,ss_cold_bcs -j 2
   signoff sim design/luzsh_crossings.toml idle --samples 0 --corner ss_hot_bcs,ff_hot,ss_cold_bcs -j 2
   signoff sim design/luzsh_crossings.toml startup --corner ss_hot_bcs,ff_hot,ss_cold_bcs --at tramp=1e-6,1e-3 -j 2
   signoff sim design/luzsh_crossings.toml headroom --schematic --corner ss_hot_bcs,ff_hot,ss_cold_bcs -j 2

then prints one table of all figures. A run that prints no figure (a bias that never starts, a failed measurement) shows as "none" and fails the target. The headroom bench probes devices inside the core, so it runs on the schematic even once the core is extracted.

Results
-------

Schematic with estimated wire loads, from ``make crossings``. The margins are the least Vds - Vdsat of the tail, of the two transconductor halves (at the trough) and of the three probed switches (at the crest), as the headroom bench prints them.

==============================  ====================  ==========  ======  ===========
Figure                          Specification's row   ss_hot_bcs  ff_hot  ss_cold_bcs
==============================  ====================  ==========  ======  ===========
Conversion gain, dB             at least 0            0.04        0.07    0.26
IF offset, mV                   within ±15            0.00        0.00    0.00
5.6 GHz leakage, dBm            at most -50           -270.0      -270.0  -270.0
Supply current, mA              at most 6 (at tt)     2.77        3.37    1.97
Start-up after 1 us ramp, us    at most 5             0.00        0.00    0.00
Start-up after 1 ms ramp, us    at most 5             0.00        0.00    0.00
Tail Vds - Vdsat, mV                                  31          86      34
Transconductor Vds - Vdsat, mV                        66          25      131
Switch Vds - Vdsat, mV                                75          -99     229
==============================  ====================  ==========  ======  ===========

The idle bench runs without mismatch here, so the offset and the leakage read the symmetric schematic's zero and the 1e-30 W floor. They show only that the LO-on state is reached. The offset and leakage over the mismatch run were not run at the crossings. The bias started from 0 V at every crossing, with a final reference current of 115 uA at ss_hot_bcs, 79 uA at ff_hot and 103 uA at ss_cold_bcs (from the start-up bench's log).

Headroom at ss_hot_bcs
----------------------

Schematic, from ``make crossings`` (the headroom run above), least Vds - Vdsat with the mean Vds in brackets:

======================================  ============  ===================
Device                                  ss_hot_bcs    Least allowed
======================================  ============  ===================
Tail output (luzsh_tail XMO)            31 (228) mV   40 mV
Transconductor, P half (luzsh_gm XMP1)  66 (236) mV   30 mV at the trough
Transconductor, N half (luzsh_gm XMN1)  66 (236) mV   30 mV at the trough
Switch LO0, quad P                      78 (317) mV   30 mV at the crest
Switch LO90, quad P                     75 (317) mV   30 mV at the crest
Switch LO0, quad N                      76 (317) mV   30 mV at the crest
======================================  ============  ===================

What the crossings show
-----------------------

Every row is met at every crossing, but the gain is only 0.04 dB over its limit at ss_hot_bcs and 0.07 dB at ff_hot, on the schematic. The extracted core will take more than that, so the gain row will not hold at these crossings without a change to the design.

The tail misses its 40 mV margin at ss_hot_bcs by 9 mV. Best-case rppd raises the supply current from 2.26 mA at ss_hot to 2.77 mA (``signoff sim signoff/luzsh.toml idle --corner ss_hot --samples 0``, schematic), so the tail's Vdsat grows by about 10 mV while the VB_GM replica holds its Vds near 230 mV, as at ss_hot. At ss_cold_bcs the tail keeps only 34 mV for the same reason. The least margins are stated for ss_hot, but the tail is short here as well.

At ff_hot the switches leave saturation at the crest, by 99 mV, and the transconductor keeps only 25 mV at the trough. The three mean Vds add up to about 0.68 V, so the load takes about 0.40 V of the 1.08 V supply, against about 0.30 V at ss_hot_bcs, because the supply current is higher (3.37 mA against 2.77 mA). The VB_GM replica meanwhile leaves the tail 86 mV of spare margin that the switches lack. The mixer still converts because the switches are in triode for only part of the cycle, but this is the crossing where the stack stops working as designed, and the re-sized bias and tail must be checked here first.
