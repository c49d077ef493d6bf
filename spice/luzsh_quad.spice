* luzsh_quad: four-phase frequency-doubler switching quad

.subckt luzsh_quad S LO0 LO90 LO180 LO270 DA DB VSS
* 0/180 pair into DA and 90/270 pair into DB, so the pairs take turns twice a LO period
* 50u: the winning switch at 1.39 mA runs near gm/Id 12 (about 17 mS),
* small enough to keep the source node's capacitance low
* as = ad = 0, so the kit computes the junction areas that load the node
XM0 DA LO0 S VSS sg13_lv_nmos w=50u l=0.13u ng=10
XM180 DA LO180 S VSS sg13_lv_nmos w=50u l=0.13u ng=10
XM90 DB LO90 S VSS sg13_lv_nmos w=50u l=0.13u ng=10
XM270 DB LO270 S VSS sg13_lv_nmos w=50u l=0.13u ng=10
.ends luzsh_quad
