* luzsh_core: transconductor, tail, both quads and the bleeders, the drawn part of the mixer

.subckt luzsh_core GP GN SP SN TAIL IREF HOLD G0 G90 G180 G270 QPA QPB QNA QNB VDD VB_BLEED VSS
XGM GP GN DP DN SP SN VSS luzsh_gm
XTAIL TAIL IREF HOLD VSS luzsh_tail

* each quad's drain pairs come out apart, so a held state can sense one quad's split
XQP DP G0 G90 G180 G270 QPA QPB VSS luzsh_quad
XQN DN G0 G90 G180 G270 QNA QNB VSS luzsh_quad

* bleeders, so the load and the switches keep their room at ff_hot
XBLEED VDD VB_BLEED DP DN luzsh_bleed
.ends luzsh_core
