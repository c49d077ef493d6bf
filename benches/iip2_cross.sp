Luzsh two-tone IIP2 of the whole mixer, both RF polarities
.include ../spice/luzsh_mixer.spice
* cells that signoff/luzsh_core.toml does not list
.include ../spice/luzsh_bias.spice
.include ../spice/luzsh_load.spice
.include ../spice/luzsh_rf_in.spice
.include ../spice/luzsh_lo_in.spice

* supply
vdd vdd 0 {vdd}

* RF: two tones at -25 dBm available each, 1 MHz apart
* 50.29 mV open-circuit differential per tone, half on each side. The run is
* made at both polarities, and the IM2 is read from their half-sum, because
* one run's 1 MHz bin also holds the fundamentals that leak through the
* bias's slow settling.
.param polarity=1 tone_v=25.15m
vrfp1 rfsp rfsp2 dc 0 sin(0 {polarity*tone_v} 5.610g 0 0 0)
vrfp2 rfsp2 0 dc 0 sin(0 {polarity*tone_v} 5.611g 0 0 0)
vrfn1 rfsn rfsn2 dc 0 sin(0 {-polarity*tone_v} 5.610g 0 0 0)
vrfn2 rfsn2 0 dc 0 sin(0 {-polarity*tone_v} 5.611g 0 0 0)
rrfp rfsp rfp 50
rrfn rfsn rfn 50

.include lo_drive.spice

xdut vdd 0 rfp rfn lo0 lo90 lo180 lo270 ifp ifn luzsh_mixer

* baseband filter input
rif ifp ifn 1k
cif ifp ifn 1p

* The tones, the LO and every product repeat every 1 us, so 50 ns to
* 1.05 us is one whole period of the difference frequency.
.tran 2p 1050n 0 2p
.save v(ifp) v(ifn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
linearize v(ifp) v(ifn)
let vif = v(ifp) - v(ifn)
wrdata plus.dat vif

alterparam polarity=-1
reset
run
linearize v(ifp) v(ifn)
let vif = v(ifp) - v(ifn)
wrdata minus.dat vif
.endc
.end
