* luzsh_tail: NMOS mirror tail, 1:28

.subckt luzsh_tail TAIL IREF VSS
* 4u fingers throughout so the ratio is set by finger count
* about 6 uA/um at L 0.5u, where the model's Vdsat is about 0.17 V at tt
XMD IREF IREF VSS VSS sg13_lv_nmos w=16u l=0.5u ng=4
* 112 fingers, 28:1 by count; DIBL at the output's 0.25 V against the
* diode's 0.45 V leaves about 25:1, 2.55 mA at tt
* long L for output resistance, which sets the common-mode IM2 rejection
XMO TAIL IREF VSS VSS sg13_lv_nmos w=448u l=0.5u ng=112
.ends luzsh_tail
