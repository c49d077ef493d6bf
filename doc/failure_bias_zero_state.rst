Weak-inversion bias starting without its start-up device
========================================================

With the reference at L = 0.5 um in weak inversion, the fault startup_drain_open no longer kept the bias off. The bias came up during both the 1 us and the 1 ms supply ramps at tt and ss_hot, so the startup row could not tell a working start-up from a broken one (``signoff sim signoff/luzsh.toml startup --corner tt,ss_hot`` on a copy with the fault's patch applied, schematic).

The cause is XMN2's off current. At W/L = 640 it is large enough, at low supply, to pull PBIAS down and turn the PMOS mirror on, and from there the loop gain of K = 8 takes over. The 470 kohm leak on NBIAS alone, which was enough for the L = 0.13 um devices (see the note Bias starting without its start-up device), could not hold it. A heavier leak on NBIAS (75 kohm) held the zero state at every corner but took so much current from XMN1 at the cold corner that the tail current there fell by a quarter, which would have made the design weaker for the sake of the fault.

A second 470 kohm rppd now runs from VDD to PBIAS and carries XMN2's off current, and the NBIAS leak stays at 470 kohm. Each takes about 1 uA in operation. In scratch transients of the bias with the fault (not kept) the zero state now holds after the 1 ms ramp at tt, ss_cold and ff_cold. At ss_hot the off current still starts the loop by itself, so at that corner the fault leaves the bias running and the startup row is caught at the other three corners only. The working bias starts within the row's 5 us at every corner with its start-up device.
