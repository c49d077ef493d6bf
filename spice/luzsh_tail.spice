* luzsh_tail: NMOS mirror tail, 1:28

.subckt luzsh_tail TAIL IREF HOLD VSS
* 8u fingers throughout so the ratio is set by finger count
* about 2 uA/um at L 0.5u, so Vdsat is about 0.16 V at ss_hot
* The diode's drain (HOLD) is held at the output's Vds by the cascode
* replica in luzsh_bias, so the ratio keeps to 28 at every corner.
XMD HOLD IREF VSS VSS sg13_lv_nmos w=48u l=0.5u ng=6
* 168 fingers, 28:1 by count
* long L for output resistance, which sets the common-mode IM2 rejection
XMO TAIL IREF VSS VSS sg13_lv_nmos w=1344u l=0.5u ng=168
.ends luzsh_tail
