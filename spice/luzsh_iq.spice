* luzsh_iq: the quadrature pair with its LO interpolator, for four external LO phases

.subckt luzsh_iq VDD VSS RFP RFN LO0 LO90 LO180 LO270 IFIP IFIN IFQP IFQN
XPAIR VDD VSS RFP RFN GI0 GI90 GI180 GI270 GQ45 GQ135 GQ225 GQ315 VB_LO PBIAS IFIP IFIN IFQP IFQN luzsh_pair
XSPLIT LO0 LO90 LO180 LO270 GI0 GI90 GI180 GI270 GQ45 GQ135 GQ225 GQ315 VB_LO VSS luzsh_lo_split
.ends luzsh_iq
