* luzsh_bleed: PMOS current bleeders into the quad source nodes

.subckt luzsh_bleed VDD VB_BLEED DP DN
* 4 x IREF each, 0.4 mA at tt or 28 % of a half's current, which the
* switches and the load then no longer carry
* L 0.26u: at minimum L the drain conductance turned the source node's swing
* into common-mode even-order current (alpha2 up 66 %), at 0.26u it is 32 %
* eight 6u fingers keep each drain near 25 fF on its source node
XMBP DP VB_BLEED VDD VDD sg13_lv_pmos w=48u l=0.26u ng=8
XMBN DN VB_BLEED VDD VDD sg13_lv_pmos w=48u l=0.26u ng=8
.ends luzsh_bleed
