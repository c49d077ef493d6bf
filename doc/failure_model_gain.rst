Model gain
==========

The first model read the conversion gain 1.3 to 1.4 dB above the conv transient at tt (2.8 dB against 1.41 dB), past the 1 dB of model_agreement. Its switching law was a soft maximum of the four gates fitted to each quad's split, and its RF path came from the AC run at the crest with the drain pairs held.

Cause
-----

Two things that the held drain pairs and the large-signal split do not show.

The quads load the IF. A differential IF voltage on a quad's drain pairs moves its split through the switches' DIBL (L 0.13 um). With the LO running and the pairs held 10 mV apart, each quad's pair current difference moved by 4.1 uA, that is 0.41 mS between IFP and IFN. Each IF node then sees 1.2 kohm more to the virtual ground, and 268 ohm in parallel with 500 ohm and 1.2 kohm is 1.0 dB under 268 ohm in parallel with 500 ohm.

The RF current splits by the switches' conductances, not by their share of the DC current. In weak inversion the two are the same. Our switches are in moderate inversion at the crest, and a transient of the quads with a small RF tone beside the LO converted 0.35 dB less than the large-signal split predicts. An EKV law fitted to the split alone had the inversion level loose and read 0.7 dB, which left the model 0.48 dB low at tt and 0.54 dB low at ss_hot.

Fix
---

The block deck measures each quad's output conductance (a second transient with the drain pairs 10 mV apart and the RF off), and the model puts it between the IF nodes. The switching law is the EKV interpolation with the quad's source node solved at every step, fitted to the split. A -30 dBm tone at 5.656 GHz runs in the same transient, and its conversion over the law's own is the cycle's factor on H_S (1.04 at tt).

A law fitted to the split and, with a heavy weight, to the tone's conversion at once gave 0.086 dB at tt and 0.094 dB at ss_hot. It was dropped because it cannot fit where the switches sit deeper in weak inversion: with the VB_GM replica's foot shorted (the model fault) the tone converts 1.248 against the large-signal split's 1.203, which no quasi-static law reaches, and the fit failed. With the cycle's factor the agree bench gives 0.09 dB at tt (scratch run of the block folder against conv's 1.41 dB), and the sign-off run gives every corner.
