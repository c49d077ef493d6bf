* luzsh_rx: the quadrature pair driven by its LO generator from one differential LO

.subckt luzsh_rx VDD VSS RFP RFN LOP LON IFIP IFIN IFQP IFQN
XRX VDD VDD VSS RFP RFN LOP LON IFIP IFIN IFQP IFQN luzsh_rx_split
.ends luzsh_rx

* the same with the LO generator and its tanks on their own supply net
* The two nets join at the supply pins. Apart they let the idle and quiet
* benches read the generator's current on its own.
.subckt luzsh_rx_split VDD VDDLO VSS RFP RFN LOP LON IFIP IFIN IFQP IFQN
XPAIR VDD VSS RFP RFN GI0 GI90 GI180 GI270 GQ45 GQ135 GQ225 GQ315 VB_LO PBIAS IFIP IFIN IFQP IFQN luzsh_pair
XGEN VDDLO LOGP LOGN P0 P45 P90 P135 P180 P225 P270 P315 PBIAS VSS luzsh_lo_gen

* LO input ladder, two L-sections from 50 ohm up to the generator's input
* Its low-pass takes the LO's third harmonic about 25 dB under the
* fundamental before the polyphase filter, which would otherwise turn it
* into phase error at the first limiting stage. The second section's shunt
* caps sit in the generator.
XLM1P LOP LMP luzsh_lo_match l=2.4n
XLM1N LON LMN luzsh_lo_match l=2.4n
XCMP LMP VSS cap_cmim w=21u l=21u
XCMN LMN VSS cap_cmim w=21u l=21u
XLM2P LMP LOGP luzsh_lo_match l=5.6n
XLM2N LMN LOGN luzsh_lo_match l=5.6n

* tank coils of the output pairs, 16 nH across, centre tap on the supply
XL0 P0 P180 VDDLO luzsh_lo_coil
XL45 P45 P225 VDDLO luzsh_lo_coil
XL90 P90 P270 VDDLO luzsh_lo_coil
XL135 P135 P315 VDDLO luzsh_lo_coil

* each gate net through its own coupling
XIN0 P0 GI0 VB_LO VSS luzsh_lo_in
XIN90 P90 GI90 VB_LO VSS luzsh_lo_in
XIN180 P180 GI180 VB_LO VSS luzsh_lo_in
XIN270 P270 GI270 VB_LO VSS luzsh_lo_in
XIN45 P45 GQ45 VB_LO VSS luzsh_lo_in
XIN135 P135 GQ135 VB_LO VSS luzsh_lo_in
XIN225 P225 GQ225 VB_LO VSS luzsh_lo_in
XIN315 P315 GQ315 VB_LO VSS luzsh_lo_in

* estimated wire loads of each output's run to its coupling cap
XW0 P0 VSS cparasitic c=20f
XW45 P45 VSS cparasitic c=20f
XW90 P90 VSS cparasitic c=20f
XW135 P135 VSS cparasitic c=20f
XW180 P180 VSS cparasitic c=20f
XW225 P225 VSS cparasitic c=20f
XW270 P270 VSS cparasitic c=20f
XW315 P315 VSS cparasitic c=20f
.ends luzsh_rx_split
