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

The crossings live in ``design/luzsh_crossings.toml``, outside ``signoff/`` so that CI does not run them. It includes ``signoff/luzsh.cells.toml``, the cells, spice options and benches that ``signoff/luzsh.toml`` includes too, and adds its own corners and no rows, since signoff needs none to run a bench.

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

Schematic with estimated wire loads, from ``make crossings`` on the re-sized bias, tail and load, run before the core's layout key was in the configuration. The target now runs conv, idle and startup on the extracted core. The margins are the least Vds - Vdsat of the tail, of the two transconductor halves (at the trough) and of the three probed switches (at the crest), as the headroom bench prints them.

==============================  ====================  ==========  ======  ===========
Figure                          Specification's row   ss_hot_bcs  ff_hot  ss_cold_bcs
==============================  ====================  ==========  ======  ===========
Conversion gain, dB             at least 0            0.61        0.55    1.39
IF offset, mV                   within ±15            0.00        0.00    0.00
5.6 GHz leakage, dBm            at most -50           -270.0      -270.0  -270.0
Supply current, mA              at most 6 (at tt)     3.17        3.56    2.44
Start-up after 1 us ramp, us    at most 5             0.00        0.00    0.00
Start-up after 1 ms ramp, us    at most 5             0.00        0.00    0.00
Tail Vds - Vdsat, mV                                  49          71      60
Transconductor Vds - Vdsat, mV                        43          9       104
Switch Vds - Vdsat, mV                                34          -89     162
==============================  ====================  ==========  ======  ===========

The idle bench runs without mismatch here, so the offset and the leakage read the symmetric schematic's zero and the 1e-30 W floor. They show only that the LO-on state is reached. The offset and leakage over the mismatch run were not run at the crossings. The bias started from 0 V at every crossing, with a final reference current of 106 uA at ss_hot_bcs, 90 uA at ff_hot and 107 uA at ss_cold_bcs (from the start-up bench's log).

Headroom at ss_hot_bcs
----------------------

Schematic, from ``make crossings`` (the headroom run above), least Vds - Vdsat with the mean Vds in brackets:

======================================  ============  ===================
Device                                  ss_hot_bcs    Least allowed
======================================  ============  ===================
Tail output (luzsh_tail XMO)            49 (211) mV   40 mV
Transconductor, P half (luzsh_gm XMP1)  43 (218) mV   30 mV at the trough
Transconductor, N half (luzsh_gm XMN1)  43 (218) mV   30 mV at the trough
Switch LO0, quad P                      38 (287) mV   30 mV at the crest
Switch LO90, quad P                     34 (287) mV   30 mV at the crest
Switch LO0, quad N                      36 (287) mV   30 mV at the crest
======================================  ============  ===================

Every device keeps its least margin at ss_hot_bcs, which is the case that design review R15 holds the stack to, together with ss_hot (note Headroom at ss_hot).

What the crossings show
-----------------------

Every row is met at every crossing on the schematic. The gain target of +1.0 dB before the core is drawn is met at ss_cold_bcs and missed at ss_hot_bcs (+0.61 dB) and ff_hot (+0.55 dB). Three designs were run at the crossings, each with ``make crossings``:

.. list-table::
   :header-rows: 1

   * - Design
     - ss_hot_bcs
     - ff_hot
     - ss_cold_bcs
   * - Milestone-one bias, tail and 250 ohm load
     - +0.04 dB
     - +0.07 dB
     - +0.26 dB
   * - Weak-inversion bias with rsil, wide tail, 2.1 kohm diode level shift, 250 ohm load
     - +0.39 dB
     - -3.57 dB
     - +1.20 dB
   * - Same with a 1 kohm level shift and a 265 ohm load
     - +0.61 dB
     - +0.55 dB
     - +1.39 dB

The second design put the tail diode in triode at ff_hot (note Tail diode in triode at ff and 85 C). The gain at ss_hot_bcs is held down by the best-case load, 10 % under typical, while the switches there keep only 34 mV of their 30 mV, so more load or more current would take them out of saturation. The core was drawn with these margins.

With the core drawn, conv was run again at the crossings on the extracted core (``signoff sim design/luzsh_crossings.toml conv --corner ss_hot_bcs,ff_hot,ss_cold_bcs``, extracted, fingers merged):

==================================  ==========  ========  ===========
Conversion gain, dB                 ss_hot_bcs  ff_hot    ss_cold_bcs
==================================  ==========  ========  ===========
Schematic                           +0.61       +0.55     +1.39
Extracted                           +0.015      -0.003    +0.79
==================================  ==========  ========  ===========

The extraction takes 0.6 dB here as at the sign-off corners (note Core layout). At ff_hot the gain misses the 0 dB row by 0.003 dB, and at ss_hot_bcs it meets it by 0.015 dB. The ff_hot miss stands in ``signoff/pending`` with its figure.

At ff_hot the switches leave saturation at the crest, by 89 mV, and the transconductor keeps only 9 mV at the trough. Fast devices at the low supply draw 3.56 mA, so the load takes about 0.47 V of the 1.08 V, while the VB_GM replica leaves the tail 71 mV, about 30 mV more than it needs. The mixer still converts because the switches are in triode for only part of the cycle, and the gain row is met there on the schematic, but this is the crossing where the stack does not work as designed, and with the core extracted it misses the gain row. Taking back the tail's spare 30 mV would need a VB_GM replica foot that does not grow with the fast corner's current, and that would starve the tail at ss_cold, where its Vds is already lowest.

One of the changes tried for the IIP3 at ss_cold (note IIP3 at ss_cold) also moves this crossing. With R_S of the beta multiplier all rsil, the current falls about 5 % at 85 C and the gain at ff_hot rises to +0.26 dB, extracted. The same change takes the gain at ss_hot_bcs to -0.013 dB and the tail at ss_hot to 39.1 mV, under its 40 mV, so it moves the miss from one hot crossing to the other and was not taken.
