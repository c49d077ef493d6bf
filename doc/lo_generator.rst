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

Limiting. Each pair has two CML stages (8 um, 14 fingers of 39 uA at tt, 685 ohm) and a driver (16 um, 20 fingers, 555 ohm) into its output pair's gates.

Output. Each pair is a cascoded NMOS pair (56 um switches, 32 um cascodes with their gates on VDD), its gates AC-coupled through 0.7 pF and biased at VGB, a diode at the pair's density over 0.2 V, and a tail of 28 fingers. Its tank is a centre-tapped 25 nH coil (Q 8.7, halves coupled at k = 0.7) from the outputs to the supply, a MIM top-up and 4.06 kohm across, for a tank Q of about 4.5. The gate nets through their 1 pF couplings are about 40 % of the tank's capacitance.

Bias. Every CML tail and the output tails mirror from one reference, 84 uA at tt, which an OTA sets by holding VREF across 8.1 kohm of rppd. VREF is a copy of the bias's VB_LO replica, fed from PBIAS, and it stays within 0.655 to 0.701 V over the corners. Since the loads and the tanks are rppd too, the CML swing and the output amplitude follow neither IREF nor the sheet resistance. The tail ratio puts the amplitude at ss_hot at the centre of the single channel's LO window there (design review, R37).

Headroom
--------

A tuned output swings about VDD, so its crest is VDD + A and its trough VDD - A. The cascode's gate on VDD keeps every device under 1.32 V between any two terminals at ff_cold (design review, R38). The bench rx_headroom (a design aid, schematic) prints each output device's Vds - Vdsat while it carries at least half its peak current, and the largest voltage between any two of its terminals.

Accuracy
--------

An amplitude difference between the pairs does not turn either channel's doubled LO (design review, R34), and a differential second harmonic has no 5.6 GHz part (R35). What sets the image rejection is each pair's phase against the others. The polyphase filter holds the quadrature, the resistive network holds the 45-degree nodes half way, and the four chains are the same circuit, so the phases agree at every corner to the filter's residue. Mismatch adds the first stage's and the chains' offsets, the network's resistor match and the filter's.
