Start-up injection left on after the bias moved to L 0.5 um
===========================================================

When the beta multiplier's reference devices moved from L = 0.13 um to L = 0.5 um in weak inversion, the supply current at tt jumped from 2.8 mA to 8.4 mA (``signoff sim signoff/luzsh.toml idle --corner tt --samples 0``, schematic). VB_GM sat at 1.09 V and the pair ran far above its design current.

The cause was the start-up sense. XMSS (w 2 um, L 0.13 um) pulls START low once NBIAS carries current, against a pull-up of about 2 uA. In weak inversion NBIAS sits near 0.28 V instead of 0.35 V, where the small sense device carried less than the pull-up. START stayed high, XMST kept sinking current from PBIAS, and the whole mirror ran at the start-up current instead of the reference's.

XMSS is now a quarter of XMN1 at the same L and density (w 10 um, L 0.5 um). It carries about a quarter of the branch current, several times the pull-up, and START sits near 10 mV at every corner in scratch DC runs of the bias (not kept).
