Pair noise bench stalled by a choke on its gate holds
=====================================================

The single channel's noise bench holds each switch gate through a source in series with that gate's own bias resistor. The pair's interpolator returns all eight bias resistors to one VB node inside luzsh_lo_split, so there is no resistor end of a single gate net to drive. The first cut of the pair's noise bench held each gate net from a voltage source through a 1 kH choke, which was meant to pass the hold at DC and stay out of the way at 2.8 GHz. The transient stopped at its first step (timestep too small), and no figure was printed.

Each gate net is now fed from its own current source, which closes through the net's 10 kohm and VB_LO. The deck sets the currents in three passes until every net sits within 0.1 mV of its hold, and voids the figure otherwise. A current source adds neither noise nor admittance, so the noise runs see the interpolator's own gate network. The note Noise figure of the quadrature pair gives the figures.
