Crossings
=========

The five sign-off corners pair slow devices with worst-case passives and fast devices with best-case passives, at both ends of the supply and temperature ranges. The specification's ranges (1.08 to 1.32 V, -20 to 85 C) also allow the crossings below, which CI does not run. Each block's shortest bench is run there once a milestone.

===========  =======  ======  ======  ===========================
Crossing     Process  Supply  Temp    Passives (res, cap, hbt)
===========  =======  ======  ======  ===========================
ss_hot_bcs   ss       1.08 V  85 C    best case
ss_cold_bcs  ss       1.08 V  -20 C   best case
ff_cold_lv   ff       1.08 V  -20 C   best case
===========  =======  ======  ======  ===========================

ss_hot_bcs is the tightest case for the tail (design review, R15). Best-case rppd raises the bias current, and with it every Vdsat, while the supply stays at its low end. ss_cold_bcs is slow and cold with the resistors against the devices. ff_cold_lv is fast and cold at the low supply, which design review R22 computed to put the switches into triode. Runs on the landed milestone-three design did not bear that out, and the crossing is kept so that its margin is recorded.

Until milestone three a fourth crossing, ff at 85 C and 1.08 V with typical passives, carried the name ff_hot (ff_hot_typ in the older notes). The same point with best-case passives is harder and is now the locked sign-off corner ff_hot, so that crossing was dropped and the name means the locked corner everywhere.

The crossings live in ``design/luzsh_crossings.toml``, outside ``signoff/`` so that CI does not run them. It includes ``signoff/luzsh.cells.toml``, the cells, spice options and benches that ``signoff/luzsh.toml`` includes too, and adds its own corners and no rows, since signoff needs none to run a bench.

Running the crossings
---------------------

``make crossings`` validates the configuration and runs, two ngspice jobs at a time,

::

   signoff sim design/luzsh_crossings.toml conv --corner ss_hot_bcs,ss_cold_bcs,ff_cold_lv -j 2
   signoff sim design/luzsh_crossings.toml idle --samples 0 --corner ss_hot_bcs,ss_cold_bcs,ff_cold_lv -j 2
   signoff sim design/luzsh_crossings.toml startup --corner ss_hot_bcs,ss_cold_bcs,ff_cold_lv --at tramp=1e-6,1e-3 -j 2
   signoff sim design/luzsh_crossings.toml headroom --schematic --corner ss_hot_bcs,ss_cold_bcs,ff_cold_lv -j 2

then prints one table of all figures. A run that prints no figure (a bias that never starts, a failed measurement) shows as "none" and fails the target. conv and idle simulate the core from its extraction. The headroom bench probes devices inside the core, so it runs on the schematic.

Results
-------

From ``make crossings`` on the milestone-four design (bleeders, load at 324 ohm, core extracted). The margins are the least Vds - Vdsat of the tail, of the two transconductor halves (at the trough) and of the three probed switches (at the crest), as the headroom bench prints them.

==============================  ====================  ==========  ===========  ==========
Figure                          Specification's row   ss_hot_bcs  ss_cold_bcs  ff_cold_lv
==============================  ====================  ==========  ===========  ==========
Conversion gain, dB             at least 0            0.66        1.44         1.90
IF offset, mV                   within ±15            0.00        0.00         0.00
5.6 GHz leakage, dBm            at most -50           -145.4      -146.0       -144.5
Supply current, mA              at most 6 (at tt)     3.35        2.82         3.35
Start-up after 1 us ramp, us    at most 5             0.00        0.00         0.00
Start-up after 1 ms ramp, us    at most 5             0.00        0.00         0.00
Tail Vds - Vdsat, mV                                  49          53           87
Transconductor Vds - Vdsat, mV                        63          117          89
Switch Vds - Vdsat, mV                                91          193          116
Tail mirror ratio (28.2 at tt)                        28.04       27.85        28.15
==============================  ====================  ==========  ===========  ==========

The idle bench runs without mismatch here, so the offset reads zero and the leakage only the slight asymmetry of the extracted layout. They show that the LO-on state is reached. The offset and the leakage over the mismatch run were not run at the crossings.

What the crossings show
-----------------------

Every row is met at every crossing with the core extracted, and the gain meets the design target of +0.5 dB at all three. ss_hot_bcs is the lowest at 0.66 dB. Against milestone three (+0.015 dB extracted there) the tail mirror's ratio no longer falls at the slow corners, and the bleeders give the switches 91 mV where they had 34 mV, which let the load rise to 324 ohm.

The bleeders and the larger load were sized against the locked corner ff_hot, where the switches now keep only 3 mV at the crest and the transconductor 33 mV at the trough (headroom bench at -2 dBm, note LO power sweep), so ff_hot and not a crossing is now the edge of the stack.
