Quadrature pair
===============

luzsh_iq is the I and Q pair of the mixer for a zero-IF receiver. Its two channels are built from the single channel's cells (the drawn core, the coils, the load and the RF interface cells), share the RF pins and one bias generator, and take their LO from the same four pins through a capacitive phase interpolator, luzsh_lo_split. The pair is built in two levels. luzsh_pair holds the two channels and the bias, with the eight switch gate nets and VB_LO as ports, and luzsh_iq adds the interpolator. The LO generator of milestone six drives luzsh_pair's gate nets directly, each through its own luzsh_lo_in, because no output stage at 1.08 V can swing what the interpolator's pins need (design review, R30).

::

   LO0 LO90 LO180 LO270 ──┬── luzsh_lo_split ──┬── GI0 GI90 GI180 GI270 ──── I core, coils, load ── IFIP IFIN
                          │  C_T = 1 pF a net  └── GQ45 GQ135 GQ225 GQ315 ── Q core, coils, load ── IFQP IFQN
                          │  10 kohm to VB_LO
   RFP RFN ── 20 fF ──────┴── luzsh_rf_in x 2 per channel (2 pF, 10 kohm to VB_GM)
   luzsh_bias (channels = 2): one IREF and one HOLD net for both tails, VB_GM, VB_LO, VB_BLEED

Ports
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
   * - luzsh_iq
     - VDD VSS RFP RFN LO0 LO90 LO180 LO270 IFIP IFIN IFQP IFQN
   * - luzsh_pair
     - VDD VSS RFP RFN GI0 GI90 GI180 GI270 GQ45 GQ135 GQ225 GQ315 VB_LO IFIP IFIN IFQP IFQN
   * - luzsh_lo_split
     - LO0 LO90 LO180 LO270 GI0 GI90 GI180 GI270 GQ45 GQ135 GQ225 GQ315 VB VSS

The interpolator
----------------

The Q channel's doubled LO must lag the I channel's by 90 degrees at 5.6 GHz, which is 45 degrees at 2.8 GHz, so the Q quads take the phases 45, 135, 225 and 315 degrees. Each Q gate net is coupled through two equal MIM capacitors from the pins on either side of its phase (LO0 and LO90 for GQ45), which puts it halfway between them at 0.707 of their amplitude. Each I gate net is coupled from its own pin through 0.707 of the same total capacitance C_T, with the remaining 0.293 to VSS, so every gate net has the same amplitude, the same total capacitance and the same 10 kohm bias resistor. The squares are sized with the kit's perimeter term, so that 0.707 + 0.293 and 0.5 + 0.5 both come to 1.000 pF and the I and Q amplitudes agree to 1e-4 at both MIM corners.

C_T is 1 pF. A gate net carries about 0.11 pF of gate (one 50 um switch in each of its channel's two quads) and 15 fF of wire, so it gets 0.89 of its coupled swing. Each pin then sees about 0.8 pF, because the Q nets tie pins 90 degrees apart, which is 70 ohm at 2.8 GHz against the 50 ohm source. A smaller C_T loads the pins less but gives the gates a smaller share, and from 0.5 to 1 pF the gate amplitude per volt of the source stays within 4 %. At 1 pF the gates' own voltage-dependent capacitance moves the share least. The gates get about 0.51 of the source's open-circuit amplitude against 0.88 in the single channel, so the pair's benches drive 0.87 V open-circuit per phase (+2.8 dBm available from 50 ohm), which gives 0.44 V at the gates at tt, as the single channel's -2 dBm does (note Quadrature pair LO power sweep).

The image rejection is set by the two channels' gain match and the interpolator's capacitor match. An amplitude difference between adjacent pins does not turn the I/Q phase, because LO0 and LO180 come from one source and so do LO90 and LO270 (design review, R34).

Matched tails
-------------

A tail diode's Vt mismatch moves its tail current by about 1.3 %, which alone would put the worst of the mismatch samples near 35 dB of image rejection (design review, R26). The two cores' tail diodes therefore sit on one IREF and one HOLD net, so both tails mirror from one gate, and a diode's mismatch moves both channels alike. What is left between the channels is the mismatch of the two 1344 um output devices, about 0.2 %. luzsh_bias takes a parameter ``channels``, and its reference output and the cascode replica that holds HOLD scale with it, so each diode keeps the single channel's current density. The single channel instantiates the bias with ``channels = 1``, which is the same netlist as before.
