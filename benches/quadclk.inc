.subckt quadclk i q ib qb params: swing=0.4 rload=300 freq=6.25e9 deg=0

* BUFFER LOADS
* An on-die CML buffer drives each pin from its own supply, so a pin swings from vdd down to
* vdd - swing. The tail follows the resistor spread, as a replica bias would hold the swing.
Vsup sup 0 {vdd}
Ri sup i {rload*rfactor}
Rq sup q {rload*rfactor}
Rib sup ib {rload*rfactor}
Rqb sup qb {rload*rfactor}

* STEERED TAILS
* q lags i by 90 degrees, and deg delays all four phases together.
Ii i 0 dc {swing/(2*rload*rfactor)} sin({swing/(2*rload*rfactor)} {swing/(2*rload*rfactor)} {freq} 0 0 {-deg})
Iq q 0 dc {swing/(2*rload*rfactor)} sin({swing/(2*rload*rfactor)} {swing/(2*rload*rfactor)} {freq} 0 0 {-deg-90})
Iib ib 0 dc {swing/(2*rload*rfactor)} sin({swing/(2*rload*rfactor)} {swing/(2*rload*rfactor)} {freq} 0 0 {-deg-180})
Iqb qb 0 dc {swing/(2*rload*rfactor)} sin({swing/(2*rload*rfactor)} {swing/(2*rload*rfactor)} {freq} 0 0 {-deg-270})

* WIRE LOADS
Cw1 i 0 {cwire*cfactor}
Cw2 q 0 {cwire*cfactor}
Cw3 ib 0 {cwire*cfactor}
Cw4 qb 0 {cwire*cfactor}
.ends quadclk
