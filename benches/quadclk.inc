* Bench quadrature clocks: 6.25 GHz sines behind 50 ohm, q lagging i by 90 degrees.
* cm and amp are the common mode and single-ended amplitude at the open source; the pi inputs
* are gates, so the pins see both. deg delays all four phases together.
.subckt quadclk i q ib qb params: cm=0.62 amp=0.18 freq=6.25e9 deg=0
Vi si 0 dc {cm} sin({cm} {amp} {freq} 0 0 {-deg})
Vq sq 0 dc {cm} sin({cm} {amp} {freq} 0 0 {-deg-90})
Vib sib 0 dc {cm} sin({cm} {amp} {freq} 0 0 {-deg-180})
Vqb sqb 0 dc {cm} sin({cm} {amp} {freq} 0 0 {-deg-270})
Ri si i 50
Rq sq q 50
Rib sib ib 50
Rqb sqb qb 50
.ends quadclk
