Bias starting without its start-up device
=========================================

With the start-up device's drain disconnected, the beta multiplier still came up during the 1 ms supply ramp, so the startup row could not tell a working start-up from a broken one at that ramp. Its loop gain is K at leakage currents, so junction leakage at a supply of about 0.25 V was enough to lift it out of the zero state. This was seen in scratch transients of the bias with the tail and pair, which the project does not keep.

A 470 kohm rppd from the NMOS gate node to VSS now drains that leakage, which makes the zero state stable. By its value it takes about 1 uA (2.5 %) of the 40 uA reference branch. With the drain disconnected the bias now stays off at every corner and for both ramps (no start-up figure in 8 of 8 runs of the fault startup_drain_open in ``signoff run signoff/luzsh.toml``, schematic), and that fault keeps it true.

The reference has since moved to L = 0.5 um in weak inversion, which needed a second leak (see the note Weak-inversion bias starting without its start-up device).
