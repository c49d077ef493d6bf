Receiver sign-off misses
========================

Four smaller faults came up while the receiver's benches and sign-off were first run. Each is listed with its cause and fix.

Generator current over its budget
---------------------------------

The first sign-off run (``signoff run signoff/luzsh_rx.toml`` at commit c9dafe8, cores extracted, generator schematic) read 16.03 mA for the generator at tt against the 16 mA row. The output tails had been sized so that ss_hot sits at the centre of the LO window, which left no margin on the current at tt. The tails' reference mirror went from 18 to 17 um, about 6 % less tail current, and the rerun at dc48d4e read 15.77 mA while ss_hot kept 0.59 dB of gain and 407 mV at the gates.

Operating point after the quiet bench's ramp
--------------------------------------------

rx_quiet ends with an operating point at the full supply, whose generator current is the reference for the bench's tail check. Run straight after the uic transient, ngspice fell back to source stepping and landed on a false solution (an output at -18 mV, 6.33 mA instead of 16.03 mA), so the tail ratio read 2.53. The deck now calls ``reset`` before ``op``, and the operating point comes out the same as a fresh one (schematic, tt, commit 184881b).

Quiet figure read as a unit slip
--------------------------------

A settled generator leaves about 0.05 to 0.2 mV peak to peak, and signoff took 0.21 mV against a 10 mV row as a figure that lacks its unit's prefix and failed the row. The bench now lists quiet_mv in as_printed, which is what the figure is. The row's limit is unchanged.

Tank coil written with the wrong coupling sign
----------------------------------------------

The first coupled model of the centre-tapped coil wrote both halves from their outer end, so a differential current entered one dotted end and left the other, and k = 0.7 took the differential inductance down to 2.8 nH instead of 16 nH. The tank then sat far above 2.8 GHz and the outputs read 77 mV (scratch run, schematic). The second half is now written so that a differential current enters both dotted ends, as the model's comment says, and an AC scratch run put the tank's peak near 2.9 GHz.
