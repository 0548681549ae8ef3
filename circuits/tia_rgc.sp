.subckt tia_rgc in out nb vdd vss

* INPUT BIAS
* A resistor, not a current source on nb, since it is the quieter of the two. The stack is
* biased by its resistors alone, so nb is not used. 800 ohm where the replica's 3000 ohm scales
* to 750: the TIA then draws about 20 uA less than the replica asks for, and the loop's sink carries
* it at every input, so at 0 uA the sink stands three sigma of the mismatch seeds above cut-off.
Rs in vss {800*rfactor}

* BOOSTER
* Wide and at low current density, so that the input sits low enough to give M1 50 mV of
* headroom at ss. Its current is high because its noise leads the input noise.
Nmb nbst in vss vss nmos_lvt nfin=1800 adej=1.312e-12 asej=1.312e-12 pdej=9.72e-05 psej=9.72e-05   $ 5 mA at VGS 0.30 V, gm about 96 mS
Rb vdd nbst {30*rfactor}

* COMMON GATE
Nm1 n2 nbst in vss nmos_lvt nfin=600 adej=4.374e-13 asej=4.374e-13 pdej=3.24e-05 psej=3.24e-05    $ subthreshold for least VDSAT
R1 vdd n2 {550*rfactor}

* GAIN STAGE
Nm3 out n2 vss vss nmos_lvt nfin=88 adej=6.415e-14 asej=6.415e-14 pdej=4.752e-06 psej=4.752e-06
R3 vdd out {140*rfactor}
Rf out n2 {6000*rfactor}

Cw1 nbst 0 {cwire*cfactor}
Cw2 n2 0 {cwire*cfactor}
Cw3 out 0 {cwire*cfactor}
.ends tia_rgc
