Luzsh bias start-up after a supply ramp

.include ../spice/luzsh_mixer.spice

.param tramp=1u

* supply ramp from 0 V
Vdd vdd 0 pwl(0 0 {tramp} {vdd})

xdut vdd 0 rfp rfn lo0 lo90 lo180 lo270 ifp ifn luzsh_mixer

* quiet RF and LO ports
Rrfp rfp 0 50
Rrfn rfn 0 50
Rlo0 lo0 0 50
Rlo90 lo90 0 50
Rlo180 lo180 0 50
Rlo270 lo270 0 50

* IF load
Rif ifp ifn 1k
Cif ifp ifn 1p

* Tie the step limit to the ramp so that the 1 ms ramp stays near a thousand
* steps; a slow ramp has the bias settled before its end.
.tran 1n {tramp+10u} 0 {min(tramp/200, 1u)} uic

.save v(vdd) @n.xdut.xbias.xmpo.nsg13_lv_pmos[ids]

.control
set num_threads=1
run

* reference current out of the bias, and the end of the ramp
let iref = abs(@n.xdut.xbias.xmpo.nsg13_lv_pmos[ids])
let vfinal = v(vdd)[length(v(vdd)) - 1]
let ramped = v(vdd) ge (vfinal - 1e-6)
let ramp_end = vecmin(time + 1 - ramped)
let ifinal = iref[length(iref) - 1]

* A bias left in its zero state also looks settled, so give no figure unless
* the final current is a started one (well above a third of the 100 uA).
if ifinal gt 35e-6
  let outside = abs(iref / ifinal - 1) gt 0.05
  let last_out = vecmax(time * outside)
  let settle_us = 1e6 * (last_out - ramp_end)
  if settle_us lt 0
    let settle_us = 0
  end
  echo final reference current $&ifinal A
  print settle_us
else
  echo bias did not start: final reference current $&ifinal A
end
.endc

.end
