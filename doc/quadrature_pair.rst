Quadrature pair
===============

luzsh_iq is the I and Q pair of the mixer for a zero-IF receiver. Its two channels are built from the single channel's cells (the drawn core, the coils, the load and the RF interface cells), share the RF pins and one bias generator, and take their LO from the same four pins through a capacitive phase interpolator, luzsh_lo_split. The pair is built in two levels. luzsh_pair holds the two channels and the bias, with the eight switch gate nets and VB_LO as ports, and luzsh_iq adds the interpolator. The LO generator in luzsh_rx drives luzsh_pair's gate nets directly, each through its own luzsh_lo_in, because no output stage at 1.08 V can swing what the interpolator's pins need (design review, R30).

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
     - VDD VSS RFP RFN GI0 GI90 GI180 GI270 GQ45 GQ135 GQ225 GQ315 VB_LO PBIAS IFIP IFIN IFQP IFQN
   * - luzsh_lo_split
     - LO0 LO90 LO180 LO270 GI0 GI90 GI180 GI270 GQ45 GQ135 GQ225 GQ315 VB VSS

The interpolator
----------------

The Q channel's doubled LO must lag the I channel's by 90 degrees at 5.6 GHz, which is 45 degrees at 2.8 GHz, so the Q quads take the phases 45, 135, 225 and 315 degrees. Each Q gate net is coupled through two equal MIM capacitors from the pins on either side of its phase (LO0 and LO90 for GQ45), which puts it halfway between them at 0.707 of their amplitude. Each I gate net is coupled from its own pin through 0.707 of the same total capacitance C_T, with the remaining 0.293 to VSS, so every gate net has the same amplitude, the same total capacitance and the same 10 kohm bias resistor. The squares are sized with the kit's perimeter term, so that 0.707 + 0.293 and 0.5 + 0.5 both come to 1.000 pF and the I and Q amplitudes agree to 1e-4 at both MIM corners.

C_T is 1 pF. A gate net carries about 0.11 pF of gate (one 50 um switch in each of its channel's two quads) and 15 fF of wire, so it gets 0.89 of its coupled swing. Each pin then sees about 0.8 pF, because the Q nets tie pins 90 degrees apart, which is 70 ohm at 2.8 GHz against the 50 ohm source. A smaller C_T loads the pins less but gives the gates a smaller share, and by hand from 0.5 to 1 pF the gate amplitude per volt of the source stays within 4 %. Only 1 pF was simulated. At 1 pF the gates' own voltage-dependent capacitance moves the share least. The gates get about 0.51 of the source's open-circuit amplitude against 0.88 in the single channel, so the pair's benches drive 0.87 V open-circuit per phase (+2.8 dBm available from 50 ohm), which gives 0.44 V at the gates at tt, as the single channel's -2 dBm does (note Quadrature pair LO power sweep).

The image rejection is set by the two channels' gain match and the interpolator's capacitor match. An amplitude difference between adjacent pins does not turn the I/Q phase, because LO0 and LO180 come from one source and so do LO90 and LO270 (design review, R34).

Matched tails
-------------

A tail diode's Vt mismatch moves its tail current by about 1.3 %, which alone would put the worst of the mismatch samples near 35 dB of image rejection (design review, R26). The two cores' tail diodes therefore sit on one IREF and one HOLD net, so both tails mirror from one gate, and a diode's mismatch moves both channels alike. What is left between the channels is the mismatch of the two 1344 um output devices, about 0.2 % by hand estimate, which was not simulated on its own. The 10 samples of the sign-off run put the two channels' gains within -0.033 to +0.082 dB of each other. luzsh_bias takes a parameter ``channels``, and its reference output and the cascode replica that holds HOLD scale with it, so each diode keeps the single channel's current density. The single channel instantiates the bias with ``channels = 1``, which is the same netlist as before, and its sign-off figures came out the same to every printed digit.

Results
-------

The pair converts on both channels at every corner with both cores extracted. The weaker channel's gain is 1.56, 0.57, 1.26, 2.32 and 1.04 dB at tt, ss_hot, ss_cold, ff_cold and ff_hot, within 0.08 dB of the single channel's extracted gain at every corner (1.56, 0.62, 1.29, 2.26 and 0.96 dB), and the two channels agree within 0.014 dB. The image rejection is 56.1 to 59.6 dB over the corners and 44.6 dB for the worst of 10 mismatch samples at tt, where the gain error spans -0.033 to +0.082 dB and the phase error -0.62 to +0.40 degrees. These come from the sign-off run ``signoff run signoff/luzsh_iq.toml``, and the whole table is in the datasheet (section Quadrature pair). Without mismatch the Q channel reads 0.10 to 0.16 degrees behind quadrature at every corner, the same sign everywhere, which is the residue of the interpolator's 50 ohm pins and 10 kohm bias resistors at 2.8 GHz together with the gates' voltage-dependent capacitance.

At the crossings (``make iq-crossings``, core extracted) the weaker channel's gain is 0.75 dB at ss_hot_bcs, 1.51 dB at ss_cold_bcs and 1.96 dB at ff_cold_lv, and the image rejection 57.0, 56.8 and 56.0 dB.

Planted fault
-------------

The fault lo_split_wrong_pin takes the 45-degree Q net's second capacitor from LO270 instead of LO90, so the net copies the 315-degree net. It was sized first with ``signoff sim signoff/luzsh_iq.toml iq_conv --corner tt --samples 0`` on a patched copy, where the Q channel fell to -7.44 dB, 8.0 dB under the I channel, and turned 16.5 degrees, close to the -8 dB and 18 degrees of the hand estimate (design review, R36). The I channel loses about 1 dB as well, because LO90 and LO270 are no longer loaded alike and the I gates fall from 439 to 353 mV. In the sign-off run's faults check the Q channel's gain was -6.49 to -8.74 dB over the five corners, and the fault fails iq_gain at every one of them.

Time step
---------

The pair's decks run at a 4 ps step. Against 2 ps, iq_conv moved the gain by 0.006 dB at tt, ss_hot and ff_hot and the image rejection by under 0.1 dB, and iq_idle moved each of its 10 samples' leakage by under 0.012 dB. The same trial on the single channel's conv moved the gain by 0.020 dB at tt (0.011 and 0.016 dB at ss_hot and ff_hot), and on its idle the worst sample's leakage by 0.027 dB, so both stay at 2 ps. These trials were single ``signoff sim`` runs of the decks at both steps, with the core extracted.
