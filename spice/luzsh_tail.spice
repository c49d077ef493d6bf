* luzsh_tail: NMOS mirror tail, 1:28

.subckt luzsh_tail TAIL IREF VSS
* 8u fingers throughout so the ratio is set by finger count
* about 2 uA/um at L 0.5u, so Vdsat is about 0.16 V at ss_hot
* XRH drops IREF x 1 kohm (about 0.1 V), which brings the diode's drain
* down toward the output's Vds. More drop would put the diode in triode at
* ff and 85 C, where its Vgs is lowest.
XMD HOLD IREF VSS VSS sg13_lv_nmos w=48u l=0.5u ng=6
XRH IREF HOLD VSS rppd w=1u l=4u
* 168 fingers, 28:1 by count
* long L for output resistance, which sets the common-mode IM2 rejection
XMO TAIL IREF VSS VSS sg13_lv_nmos w=1344u l=0.5u ng=168
.ends luzsh_tail
