LO amplitude over the corners
=============================

The generator's amplitude at the gate nets must stay within 1 dB of the set 440 mV, the centre of the single channel's LO window at ss_hot, at every corner. The built generator does not hold that. It sets the amplitude open loop, and the figures spread over about 4 dB from ss_hot to ff_cold. The low row (rx_lo_amplitude_low) is met, and the high row (rx_lo_amplitude_high) stands in ``signoff/pending`` with its best figure. Three ways of setting the amplitude were tried and recorded here first, and none held the 1 dB band with the locked gain row met at every corner.

Why the amplitude moves
-----------------------

A fully switched output pair puts 0.64 of its tail current into the tank, so the amplitude is the tail current times the tank's resistance as long as the drive switches the pair. Two things move it. The tail current follows whatever reference it is mirrored from, and IREF alone spreads from 0.70 (ss_cold) to 1.20 (ff_cold) of its typical value. The drive from the limiting chains falls at the slow and hot corners, because a CML stage with rppd loads gives only about 1.5 of small-signal gain at 2.8 GHz here (a chain of four alike stages in an AC scratch run at tt, ss_hot and ff_cold gave 1.3 to 1.6 a stage), so at ss_hot the output pairs are not fully switched.

Attempts
--------

These are scratch runs of the whole receiver with the schematic core, which the project does not keep, at the five corners and the bench's 0 dBm LO. The amplitudes are at GI0.

1. Replica loop. The tails followed a replica whose drop across rppd an OTA held at VDD/3, so the current followed VDD over the tank's rppd. The drive then came from IREF-biased CML stages and did not switch the pairs at the slow corners: 320 mV at tt, 179 mV at ss_hot and 499 mV at ff_cold, 8.9 dB apart.
2. Peak-detector loop. Eight followers on the outputs held their common peak against a replica set at a share of VDD, first steering the tails and then, with the tails removed, the output gates' bias. On the tails the loop ran into the tails' 2.2 mA ceiling at tt with 418 mV, because the drive did not switch the pairs. On the gate bias its detector still read 10 to 30 mV off its target at tt, ff_cold and ff_hot after 60 ns, it settled only after 15 to 60 ns through the gates' coupling caps, still ran out of range at ss_hot and ss_cold (381 and 262 mV with the loop at its limit, 636 mV at ff_cold), and one variant came up with the output pairs off at ss_cold. The loop was taken out.
3. Open loop from VREF, which is built. The CML tails and the output tails come from an OTA that holds VREF, a copy of the bias's VB_LO replica, across 8.1 kohm of rppd. VREF stays within 0.655 to 0.701 V over the corners and the loads are rppd too, so the CML swing no longer follows IREF and the drive at ss_hot rose by about 2 dB against the IREF-biased stages. The tail ratio was set so that ss_hot lands at the centre of the window (438 mV in a scratch run). The sign-off run gives the figures in the note LO generator (section Results).

What would close it
-------------------

An amplitude loop needs a drive that switches the pairs at every corner, so that the tail current alone sets the amplitude, and a reference that does not follow VDD. The first needs either more CML stages, which the 16 mA budget does not hold at the present stage gain, or a faster stage (a shunt-peaked load). The second needs a bandgap or a PTAT-plus-CTAT sum, which the IP does not have. Both are left for a later milestone.
