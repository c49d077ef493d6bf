* luzsh_load: rppd load pair with IF capacitors

.subckt luzsh_load VDD IFP IFN VSS
* 324 ohm: gain against the 1 kohm differential IF load, drop 0.32 V at
* the 1.0 mA that a half leaves after its bleeder
* 30 um2 each keeps the pair's mismatch near 0.3 % (coefficient 15 nm)
XRP VDD IFP VSS rppd w=5u l=6u
XRN VDD IFN VSS rppd w=5u l=6u

* end dummies, both ends on VSS
XRDL VSS VSS VSS rppd w=5u l=6u
XRDR VSS VSS VSS rppd w=5u l=6u

* 2 pF each: with the load pair the IF pole is near 200 MHz, which
* takes the doubled-LO ripple off the IF
XCP IFP VSS cap_cmim w=36.5u l=36.5u
XCN IFN VSS cap_cmim w=36.5u l=36.5u
.ends luzsh_load
