* luzsh_lo_split: capacitive LO phase interpolator of the quadrature pair

.subckt luzsh_lo_split LO0 LO90 LO180 LO270 GI0 GI90 GI180 GI270 GQ45 GQ135 GQ225 GQ315 VB VSS
* C_T = 1 pF on every gate net against about 0.11 pF of gate (two 50u
* switches) and 15 fF of wire, so each net gets 0.89 of its coupled swing.
* Each pin then sees about 0.8 pF, 70 ohm at 2.8 GHz against the 50 ohm
* source. By hand, 0.5 to 1 pF gives the gates within 4 % of the same share
* of the source, and 1 pF makes the gates' own voltage-dependent part smallest.
* Squares sized with the kit's perimeter term, so 0.707 + 0.293 and
* 0.5 + 0.5 both come to 1.000 pF and the I and Q amplitudes agree to 1e-4.

* I nets: 0.707 C_T from their own pin, 0.293 C_T to VSS
XCI0 LO0 GI0 cap_cmim w=21.66u l=21.66u
XCI0G GI0 VSS cap_cmim w=13.92u l=13.92u
XCI90 LO90 GI90 cap_cmim w=21.66u l=21.66u
XCI90G GI90 VSS cap_cmim w=13.92u l=13.92u
XCI180 LO180 GI180 cap_cmim w=21.66u l=21.66u
XCI180G GI180 VSS cap_cmim w=13.92u l=13.92u
XCI270 LO270 GI270 cap_cmim w=21.66u l=21.66u
XCI270G GI270 VSS cap_cmim w=13.92u l=13.92u

* Q nets: 0.5 C_T from each pin on either side of the phase
XCQ45A LO0 GQ45 cap_cmim w=18.2u l=18.2u
XCQ45B LO90 GQ45 cap_cmim w=18.2u l=18.2u
XCQ135A LO90 GQ135 cap_cmim w=18.2u l=18.2u
XCQ135B LO180 GQ135 cap_cmim w=18.2u l=18.2u
XCQ225A LO180 GQ225 cap_cmim w=18.2u l=18.2u
XCQ225B LO270 GQ225 cap_cmim w=18.2u l=18.2u
XCQ315A LO270 GQ315 cap_cmim w=18.2u l=18.2u
XCQ315B LO0 GQ315 cap_cmim w=18.2u l=18.2u

* gate bias, 10 kohm as in luzsh_lo_in
XRI0 GI0 VB VSS rppd w=1u l=38u
XRI90 GI90 VB VSS rppd w=1u l=38u
XRI180 GI180 VB VSS rppd w=1u l=38u
XRI270 GI270 VB VSS rppd w=1u l=38u
XRQ45 GQ45 VB VSS rppd w=1u l=38u
XRQ135 GQ135 VB VSS rppd w=1u l=38u
XRQ225 GQ225 VB VSS rppd w=1u l=38u
XRQ315 GQ315 VB VSS rppd w=1u l=38u

* estimated wire loads
* gate nets from the caps to the cores, as in luzsh_lo_in
XWI0 GI0 VSS cparasitic c=15f
XWI90 GI90 VSS cparasitic c=15f
XWI180 GI180 VSS cparasitic c=15f
XWI270 GI270 VSS cparasitic c=15f
XWQ45 GQ45 VSS cparasitic c=15f
XWQ135 GQ135 VSS cparasitic c=15f
XWQ225 GQ225 VSS cparasitic c=15f
XWQ315 GQ315 VSS cparasitic c=15f
* each pin's run to its three caps
XWP0 LO0 VSS cparasitic c=20f
XWP90 LO90 VSS cparasitic c=20f
XWP180 LO180 VSS cparasitic c=20f
XWP270 LO270 VSS cparasitic c=20f
.ends luzsh_lo_split
