* luzsh_gm: degenerated NMOS transconductor pair

.subckt luzsh_gm GP GN DP DN SP SN VSS
* each half split in two for ABBA interdigitation
* 2 x 160u at 1.39 mA a half: 4.3 uA/um, gm/Id near 16, gm about 22 mS
* minimum L for the highest fT at this density
* the kit computes the junction areas (as = ad = 0), and the drains load the quad source nodes
XMP1 DP GP SP VSS sg13_lv_nmos w=160u l=0.13u ng=32
XMP2 DP GP SP VSS sg13_lv_nmos w=160u l=0.13u ng=32
XMN1 DN GN SN VSS sg13_lv_nmos w=160u l=0.13u ng=32
XMN2 DN GN SN VSS sg13_lv_nmos w=160u l=0.13u ng=32
.ends luzsh_gm
