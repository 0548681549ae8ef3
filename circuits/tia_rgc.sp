.subckt tia_rgc in out nb vdd vss

* INPUT BIAS
* A resistor, not a current source on nb, since it is the quieter of the two. The stack is
* biased by its resistors alone, so nb is not used.
Rs in vss {750*rfactor}

* BOOSTER
Nmb nbst in vss vss nmos_lvt nfin=300 adej=2.187e-13 asej=2.187e-13 pdej=1.62e-05 psej=1.62e-05   $ 1.35 mA at VGS 0.33 V, gm about 20 mS
Rb vdd nbst {90*rfactor}

* COMMON GATE
Nm1 n2 nbst in vss nmos_lvt nfin=600 adej=4.374e-13 asej=4.374e-13 pdej=3.24e-05 psej=3.24e-05    $ subthreshold for least VDSAT
R1 vdd n2 {550*rfactor}

* GAIN STAGE
Nm3 out n2 vss vss nmos_lvt nfin=100 adej=7.29e-14 asej=7.29e-14 pdej=5.4e-06 psej=5.4e-06
R3 vdd out {140*rfactor}
Rf out n2 {6000*rfactor}

Cw1 nbst 0 {cwire*cfactor}
Cw2 n2 0 {cwire*cfactor}
Cw3 out 0 {cwire*cfactor}
.ends tia_rgc
