* one differential LO from 50 ohm a side, trapezoidal with 60 ps edges
* lo_amp is each side's open-circuit level. Its fundamental is 1.215 lo_amp,
* so 0.368 V is 0 dBm available from 100 ohm differential.
.param lo_amp=0.368 lo_freq=2.8g lo_period={1/lo_freq} lo_edge=60p
vlop lops 0 dc 0 pulse({-lo_amp} {lo_amp} 0 {lo_edge} {lo_edge} {lo_period/2-lo_edge} {lo_period})
vlon lons 0 dc 0 pulse({lo_amp} {-lo_amp} 0 {lo_edge} {lo_edge} {lo_period/2-lo_edge} {lo_period})
rlop lops lop 50
rlon lons lon 50
