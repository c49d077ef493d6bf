Gain lost to the core's wiring
==============================

The first drawn core put 115 fF of wiring capacitance on each quad source node (DP and DN), and the conversion gain at tt fell from 1.58 dB on the schematic to 0.83 dB extracted. A second version, at 92 fF, gave 0.98 dB at tt and -0.29 dB at ss_cold, where the schematic of the time gave 0.50 dB, so the row core_gain failed there. These runs were ``signoff sim CONFIG conv --corner tt,ss_cold`` with and without ``--schematic``, where CONFIG was a scratch copy of ``signoff/luzsh_core.toml`` whose conv deck already included the bias and load. The project does not keep that copy.

The source node is where the gain is most sensitive to capacitance. In scratch runs on the schematic, 40 fF from each source node to VSS cost 0.34 dB at tt and 0.52 dB at ss_cold, and 40 fF to SP and SN cost 0.13 and 0.20 dB. Splitting the devices into single fingers, as the extraction does, cost only 0.06 dB at ss_cold. Most of the capacitance is built into the devices. Magic gives about 0.1 fF for every um of width where a device's Metal1 source and drain stripes face each other, which is 31 fF from the transconductor half and 10 fF from each drain pair. The rest came from four source and four drain straps on every transconductor unit, 2.1 um bars, wide via landings on the stripes, and buses drawn the full width of the cell.

The fix was to use one strap for each terminal of a unit, 0.8 um bars at the ends of the fingers, landings no wider than the vias need, and buses that end just past their outermost straps, with the DP and DN buses 2.5 um apart. That brought each source node down to 82 fF. The stripes still leave extraction 0.44 to 0.69 dB, more than the 0.5 dB that the Luzsh architecture (section Gain closure) allows it. Only margin on the schematic covers that, and the settled schematic has enough: the row is met at every corner (Core layout, Results).
