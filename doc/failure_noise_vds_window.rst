Phase-averaged noise voided by its Vds window
=============================================

The first cut of the phase-averaged noise bench compared each held phase's transconductor Vds with the running transient's within 20 mV. It printed no noise figure at any corner. The running source node slews, so its ripple is about half as deep as the held states' and its trough comes late, and the worst difference with the split-fitted delay was 23 to 29 mV over the corners (``signoff sim signoff/luzsh.toml noise --corner tt,ss_hot,ss_cold,ff_cold``, schematic).

The differences were measured at every corner first, and the window was then set to 35 mV. It still voids a held state that is not the mixer's own: the held amplitude scaled by 0.9 or 1.1 gave 38 or 57 mV in scratch runs at tt. The note Noise estimate over the LO phase gives the details.
