* four LO phases at -2 dBm available each, 0.5 V open-circuit from 50 ohm
vlo0 los0 0 dc 0 sin(0 0.5 2.8g 0 0 0)
vlo90 los90 0 dc 0 sin(0 0.5 2.8g 0 0 -90)
vlo180 los180 0 dc 0 sin(0 0.5 2.8g 0 0 -180)
vlo270 los270 0 dc 0 sin(0 0.5 2.8g 0 0 -270)
rlo0 los0 lo0 50
rlo90 los90 lo90 50
rlo180 los180 lo180 50
rlo270 los270 lo270 50
