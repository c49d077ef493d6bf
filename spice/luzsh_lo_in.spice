* luzsh_lo_in: LO coupling and switch gate bias, one phase

.subckt luzsh_lo_in LO G VB VSS
* 1 pF against about 0.11 pF of gate gives the gates about 0.9 of the LO
* source's open-circuit swing
XC LO G cap_cmim w=25.8u l=25.8u
* 10 kohm, far above the cap's 57 ohm at 2.8 GHz, so the bias takes almost
* none of the LO
XR G VB VSS rppd w=1u l=38u

* estimated wire load of the gate net from the cap to the core
XW G VSS cparasitic c=15f
.ends luzsh_lo_in
