.subckt tia_replica out nb vdd vss

* INPUT BIAS
Rs in vss {3000*rfactor}

* BOOSTER
Nmb nbst in vss vss nmos_lvt nfin=450 adej=3.281e-13 asej=3.281e-13 pdej=2.43e-05 psej=2.43e-05
Rb vdd nbst {120*rfactor}

* COMMON GATE
Nm1 n2 nbst in vss nmos_lvt nfin=150 adej=1.093e-13 asej=1.093e-13 pdej=8.1e-06 psej=8.1e-06
R1 vdd n2 {2200*rfactor}

* GAIN STAGE
Nm3 raw n2 vss vss nmos_lvt nfin=22 adej=1.604e-14 asej=1.604e-14 pdej=1.188e-06 psej=1.188e-06
R3 vdd raw {545*rfactor}          $ 3% low: ref sits about 10 mV above the TIA, so the sink never quite turns off
Rf raw n2 {24000*rfactor}

* OUTPUT FILTER
* 32 MHz keeps the replica's noise off ref and lets ref settle within preset. At 4 MHz ref was
* still 5 mV short when fast mode ended after power-up.
Rflt raw out {2.5e3*rfactor}
Cflt out vss {2e-12*cfactor}

Cw1 in 0 {cwire*cfactor}
Cw2 nbst 0 {cwire*cfactor}
Cw3 n2 0 {cwire*cfactor}
Cw4 raw 0 {cwire*cfactor}
Cw5 out 0 {cwire*cfactor}
.ends tia_replica
