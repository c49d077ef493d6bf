* luzsh_core: transconductor, tail and both quads, the drawn part of the mixer

.subckt luzsh_core GP GN SP SN TAIL IREF HOLD G0 G90 G180 G270 QPA QPB QNA QNB VSS
XGM GP GN DP DN SP SN VSS luzsh_gm
XTAIL TAIL IREF HOLD VSS luzsh_tail

* each quad's drain pairs come out apart, so a held state can sense one quad's split
XQP DP G0 G90 G180 G270 QPA QPB VSS luzsh_quad
XQN DN G0 G90 G180 G270 QNA QNB VSS luzsh_quad
.ends luzsh_core
