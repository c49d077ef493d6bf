* four LO phases from 50 ohm, open-circuit amplitude lo_amp
* 0.5 V is -2 dBm available per phase, V^2 / (8 x 50 ohm)
.param lo_amp=0.5
vlo0 los0 0 dc 0 sin(0 {lo_amp} 2.8g 0 0 0)
vlo90 los90 0 dc 0 sin(0 {lo_amp} 2.8g 0 0 -90)
vlo180 los180 0 dc 0 sin(0 {lo_amp} 2.8g 0 0 -180)
vlo270 los270 0 dc 0 sin(0 {lo_amp} 2.8g 0 0 -270)
rlo0 los0 lo0 50
rlo90 los90 lo90 50
rlo180 los180 lo180 50
rlo270 los270 lo270 50
