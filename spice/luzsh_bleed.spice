* luzsh_bleed: PMOS current bleeders into the quad source nodes

.subckt luzsh_bleed VDD VB_BLEED DP DN
* 4 x IREF each, 0.4 mA at tt or 28 % of a half's current, which the
* switches and the load then no longer carry
* four 6u fingers at minimum L: the extraction adds 6.6 fF to each source
* node besides the drain junction
* The drain conductance turns the source node's swing into common-mode
* even-order current (alpha2 up by two thirds). L 0.26u halves that but its
* drain took 0.27 dB more of the extracted gain at ss_hot.
XMBP DP VB_BLEED VDD VDD sg13_lv_pmos w=24u l=0.13u ng=4
XMBN DN VB_BLEED VDD VDD sg13_lv_pmos w=24u l=0.13u ng=4
.ends luzsh_bleed
