LO generator
============

luzsh_lo_gen turns one differential 2.8 GHz LO at LOP and LON into the eight phases that luzsh_pair's gate nets take. luzsh_rx holds the generator, its lumped coils and the pair, and drives each gate net from its own generator output through its own luzsh_lo_in (1 pF and 10 kohm to VB_LO), so a gate gets about 0.9 of its output (design review, R30). The generator's reference comes from the pair's bias generator through its new output PBIAS, the gate of the bias's PMOS mirror. The single channel and the pair keep their netlists otherwise, and their figures did not move.

::

   LOP LON ─ 2.4 nH ─┬─ 5.6 nH ─┬─ 3 pF ─┬─ 3-stage RC polyphase filter ─ first stage (I, Q) ─┐
   (luzsh_rx, lumped) 0.68 pF    0.22 pF  200 ohm to VCM                                       │
                                                                                               │
       ┌─ ten 10 kohm units a node: 0/180 and 90/270 direct, 45/225 and 135/315 half way ──────┘
       └─ per pair: two limiting CML stages, driver, 0.7 pF coupling, cascoded output pair,
          tank (25 nH centre-tapped coil in luzsh_rx, MIM top-up, 4.06 kohm) ─ P0 .. P315
          ─ luzsh_lo_in ─ GI0 GI90 GI180 GI270 (I core), GQ45 GQ135 GQ225 GQ315 (Q core)
   PBIAS ─ VREF (copy of the VB_LO replica) ─ OTA, 8.1 kohm ─ every CML tail and output tail

Ports
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
   * - luzsh_lo_gen
     - VDD LOP LON P0 P45 P90 P135 P180 P225 P270 P315 PBIAS VSS
   * - luzsh_rx
     - VDD VSS RFP RFN LOP LON IFIP IFIN IFQP IFQN
   * - luzsh_rx_split
     - VDD VDDLO VSS RFP RFN LOP LON IFIP IFIN IFQP IFQN (luzsh_rx with the generator and its tanks on VDDLO, for the benches that read the generator's current)

The chain
---------

Input. The LO comes through a two-section L-match from 50 ohm a side. Its series coils (2.4 and 5.6 nH, Q 8.7) are lumped models in luzsh_rx, like the degeneration coils, and the shunt caps sit in luzsh_rx and at the generator's pins. The match is also a low-pass. The bench's LO has 60 ps edges and a 22 % third harmonic, and a third harmonic that reaches a limiting stage turns into phase error, differently on the I and the Q side (note LO harmonics turned into phase error). Behind the match the input is AC-coupled through 3 pF and terminated in rppd to VCM, which also sets the first stage's input common mode.

Quadrature. A three-stage RC polyphase filter in rppd and MIM, poles near 2.2, 2.8 and 3.5 GHz, makes the four quadrature phases. Every stage takes R from its own phase and C from the next later one. Two stages left about a degree between their notches at tt, and three hold the quadrature within 0.13 degrees from res and cap wcs to bcs. Shunt caps at the filter's outputs add a pole near 2.8 GHz against the third harmonic.

Eight phases. The first CML stage (one for 0/180, one for 90/270) drives a resistive network of equal 10 kohm units, ten to every node. A 45-degree node takes five units from each neighbouring quadrature phase and sits exactly half way. A direct node takes seven from its own phase and three to the pair's midpoint, which gives it 0.700 against the 45-degree nodes' 0.707. All eight nodes see the same 1 kohm source and the same resistor parasitics, so the four pairs reach the limiting chains with the same size, shape and delay (note Eight phases from four).

Limiting. Each pair has two CML stages (8 um, 14 tail fingers of about 40 to 45 uA at tt, 685 ohm) and a driver (16 um, 20 fingers, 555 ohm) into its output pair's gates. The first stage has 30 fingers into 555 ohm, because it drives the resistive network.

Output. Each pair is a cascoded NMOS pair (56 um switches, 32 um cascodes with their gates on VDD), its gates AC-coupled through 0.7 pF and biased at VGB, a diode near the pair's density over 0.2 V, and a tail of 28 fingers (1.20 mA at tt in an operating point without the LO, schematic). Its tank is a centre-tapped 25 nH coil (Q 8.7, halves coupled at k = 0.7) from the outputs to the supply, a MIM top-up and 4.06 kohm across, for a tank Q of about 4.5. The gate nets through their 1 pF couplings are about 40 % of the tank's capacitance.

Bias. Every CML tail and the output tails mirror from one reference, about 90 uA at tt (operating point without the LO), which an OTA sets by holding VREF across 8.1 kohm of rppd. VREF is a copy of the bias's VB_LO replica, fed from PBIAS, and it stays within 0.655 to 0.701 V over the corners. Since the loads and the tanks are rppd too, the CML swing and the output amplitude follow neither IREF nor the sheet resistance. The tail ratio puts the amplitude at ss_hot at the centre of the single channel's LO window there (design review, R37).

Headroom
--------

A tuned output swings about VDD, so its crest is VDD + A and its trough VDD - A. The cascode's gate on VDD keeps every device under 1.32 V between any two terminals at ff_cold (design review, R38). The bench rx_headroom (a design aid, schematic) prints each output device's Vds - Vdsat while it carries at least half its peak current, and the largest voltage between any two of its terminals. On commit c9dafe8, whose tails carried 6 % more current than the built ones (``signoff sim signoff/luzsh_rx.toml rx_headroom --schematic`` at ss_hot, ff_hot and ff_cold):

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot
     - ff_hot
     - ff_cold
   * - Tail, Vds - Vdsat
     - -19 mV
     - 22 mV
     - 37 mV
   * - Switching device, Vds - Vdsat while on
     - -52 mV
     - -82 mV
     - -104 mV
   * - Cascode, Vds - Vdsat while on
     - 97 mV
     - -70 mV
     - -308 mV
   * - Drain crest
     - 1.46 V
     - 1.54 V
     - 2.16 V
   * - Largest Vds of the cascode
     - 0.90 V
     - 0.89 V
     - 1.28 V
   * - Largest Vdg of the cascode
     - 0.38 V
     - 0.46 V
     - 0.84 V
   * - Largest Vds of the switching device
     - 0.35 V
     - 0.38 V
     - 0.64 V

The switching device and the cascode leave saturation at the trough for part of each cycle, as a limiting output stage does, and the tail at ss_hot sits 19 mV under its Vdsat. The largest voltage between two terminals of any output device is the cascode's 1.28 V at ff_cold, under 1.32 V. The bench was not rerun on the built tails, whose amplitude is about 0.5 dB lower.

Accuracy
--------

An amplitude difference between the pairs does not turn either channel's doubled LO (design review, R34), and a differential second harmonic has no 5.6 GHz part (R35). What sets the image rejection is each pair's phase against the others. The polyphase filter holds the quadrature, the resistive network holds the 45-degree nodes half way, and the four chains are the same circuit, so the phases agree at every corner to the filter's residue. Mismatch adds the first stage's and the chains' offsets, the network's resistor match and the filter's.

Results
-------

From the sign-off run ``signoff run signoff/luzsh_rx.toml`` at commit dc48d4e, with both cores extracted and the generator as a schematic. The full table at every corner is in the README (section The receiver with its LO generator).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Gain of the weaker channel
     - 2.26 dB
     - 0.59 dB
     - 1.71 dB
     - 3.15 dB
     - 1.14 dB
   * - Image rejection
     - 55.3 dB
     - 54.0 dB
     - 70.3 dB
     - 48.2 dB
     - 62.8 dB
   * - Worst output pair's phase error
     - 0.22 deg
     - 0.39 deg
     - 0.46 deg
     - 0.29 deg
     - 0.13 deg
   * - Amplitude at the gate nets
     - 552 to 554 mV
     - 407 to 411 mV
     - 491 to 495 mV
     - 638 to 640 mV
     - 441 to 443 mV
   * - Third harmonic at the gate nets
     - 2.08 %
     - 1.77 %
     - 2.91 %
     - 1.72 %
     - 1.41 %
   * - Peak-to-peak after a kick, LO input terminated
     - 0.13 mV
     - 0.05 mV
     - 0.11 mV
     - 0.21 mV
     - 0.07 mV

At tt the generator with its tanks draws 15.77 mA and the pair 6.02 mA, and the leakage into the RF source without mismatch is -119.7 dBm at 5.6 GHz and -103.8 dBm at 2.8 GHz. Over the 10 mismatch samples at tt the worst pair's phase error ranges from 0.35 to 1.25 degrees, 1.83 degrees as mean plus three sigma, against the 1 degree of the project's own row (note LO phase over mismatch). The amplitude's spread over the corners misses its high row (note LO amplitude over the corners).

rx_quiet ramps the supply from 0 in 1 us without an operating point, kicks LOP and LON differentially at 1.005 us and judges 1.016 to 1.026 us, 21 tank time constants (2Q/omega, 0.51 ns at Q 4.5) after the kick. The sign-off run at dc48d4e judged from 1.015 us, 19.4 time constants after it, which is under the 20 that the plan asks for, so the window was moved after that run. The generator's current was within 0.4 to 0.8 % of its operating point at every corner, so each figure counts (design review, R32).

Time steps
----------

rx_conv runs at 2 ps. At 4 ps its gains moved by 0.047 and 0.050 dB at tt against 2 ps, and at 8 ps the Q channel's by 0.032 dB, both over the 0.02 dB that a coarser step may move them. rx_quiet runs at 10 ps, where quiet_mv and the tail ratio moved by under 0.0001 mV and 0.0001 against 5 ps. These two trials were single ``signoff sim --schematic`` runs at tt on commit 184881b, before the generator's later changes. rx_phase was tried at 4 ps against 2 ps on the circuit of this page (``signoff sim --schematic`` at tt), where the amplitude moved by 0.004 dB, the worst pair's phase error by 0.015 degrees and the third harmonic by 0.014 points, so it runs at 4 ps. The sign-off figures above were taken at 2 ps. rx_idle runs at 4 ps, and at 8 ps its currents came out the same to every printed digit, but the schematic's leakage sits at the measurement's floor, so the step's effect on the leakage was not seen and it stays at 4 ps. rx_headroom, a design aid, runs at 2 ps and was not tried.

Planted fault
-------------

ppf_wrong_node takes the capacitor of the polyphase filter's second-stage 90-degree output from F0 instead of F180. Sized first with rx_phase at tt on a patched copy (scratch run, schematic core), the filter's third stage restored most of the quadrature (90.4 degrees at its output) but left the 90/270 phases about 1 dB smaller, so the resistive 45-degree nodes moved off the midpoint and the 45/225 and 135/315 pairs turned by -3.3 and +3.7 degrees. The sign-off run's faults check caught it on rx_lo_phase.
