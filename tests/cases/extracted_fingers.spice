* three fingers of one device (one drawn flipped), a device on another gate, a shorted dummy
.subckt pair A B G H S VSS
X0 A G S VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.13u pre_layout=0
X1 S G A VSS sg13_lv_nmos ad=3p pd=8u as=0.5p ps=2u w=5u l=0.13u pre_layout=0
X2 A G S VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2.5u l=0.13u pre_layout=0
X3 B H S VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.13u pre_layout=0
X4 VSS VSS VSS VSS sg13_lv_nmos ad=1p pd=4u as=9n ps=3m w=5u l=0.13u pre_layout=0
C0 A VSS 1.5f
.ends pair
