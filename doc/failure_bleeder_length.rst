Bleeders at L 0.26 um
=====================

The bleeders went in at minimum length. The model's block deck then showed the pair's alpha2 at tt up from 0.275 to 0.456 /V and the worst IIP2 sample 5 dB lower (``signoff sim signoff/luzsh.toml model --schematic --corner tt``, with and without the bleeders). The bleeders' drain conductance turns the source node's swing, which grows with the square of the input, into a common-mode current that enters above the tail, where the tail cannot reject it.

At L 0.26 um, with eight 6 um fingers so that the current density stayed the same, alpha2 fell to 0.362 /V (0.339 /V at L 0.5 um). The core was redrawn with that device, and two things went wrong.

The first drawing shorted DP to DN. With eight fingers a DN strap of the bleeder landed over the P unit's DP drain strap, which rises under the middle of the bleeder. LVS caught it. DN now takes the innermost and outermost drain stripes of each bleeder, which keeps its straps clear of that strap at any finger count.

The second was the gain. With the core extracted the mixer gave -0.02 dB at ss_hot, under the locked 0 dB row, with 0.98 dB at tt and 0.49 dB at ff_hot (``signoff sim signoff/luzsh.toml conv --corner tt,ss_hot,ss_cold,ff_cold,ff_hot``, load at 297 ohm). The longer device's drain and gate overlap add to the source node's capacitance, and against the switches' lower conductance that cost 0.27 dB more at ss_hot than the minimum-length bleeder.

Fix: the bleeders went back to L 0.13 um, and the load rose to 324 ohm, which gives 0.62 dB at ss_hot and 0.96 dB at ff_hot extracted. The higher alpha2 stays, and the worst IIP2 sample of the sign-off run is 54.4 dBm against the +35 dBm row (note Error budget).
