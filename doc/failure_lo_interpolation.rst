Eight phases from four
======================

The generator makes the 45-degree phases from the quadrature ones. Two versions failed before the one that is built.

Summing stages with unequal halves
----------------------------------

The second cut made every output pair in the same CML summing stage, two half pairs of 17 and 7 fingers into one load, so the output sat atan(7/17) = 22.4 degrees past the larger half's input. All four paths were then the same circuit. At the gate nets the pairs driven by the 45- and 135-degree stages came out 1.3 to 1.8 degrees late at tt and up to 3.2 degrees at ff_cold, and the error grew with every limiting stage added behind the summing stage (scratch runs, schematic core, not kept). The resistor version below was measured the same way.

The sum of a phase and 0.41 of its neighbour is not a rotated copy of either. Its third harmonic sits at a different phase against its own fundamental depending on whether the smaller part leads or lags, so two of the four pairs reach the limiting chains with a different waveshape from the other two, and a limiting stage's delay depends on the shape of what it switches. The halves' gm ratio also came out 1.4 % under the finger ratio, which added about 0.8 degrees.

Resistors of different sizes
----------------------------

The third cut summed passively. A 45-degree node took 4 kohm from each neighbour, and a direct node took 2.83 kohm from its own phase and 13.7 kohm across the pair, so that every node had the same 0.707 amplitude and the same 2 kohm source. The 45-degree nodes then led by about 3 degrees already at the summing nodes. rppd carries its own distributed capacitance, which grows with its area, so the long 13.7 kohm resistor delayed the direct nodes more than the 4 kohm ones delayed the others.

What is built
-------------

Every one of the eight nodes takes ten equal 10 kohm units (w = 0.5 um). A 45-degree node takes five from each neighbour, which puts it exactly half way at 0.707 of the first stage's amplitude with the same waveshape, rotated. A direct node takes seven from its own phase and three to the midpoint of its pair, which gives 0.700. Every node then has the same 1 kohm source and the same resistor parasitics, and the four paths differ only in which phases feed them. The output pairs are within 0.46 degrees of their ideal phases at every corner without mismatch in the sign-off run at commit dc48d4e (cores extracted, generator schematic, row rx_lo_phase).
