.subckt s2d in ref mute outp outn nb vdd vss

* MUTE LOGIC
Nmip muteb mute vdd vdd pmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nmin muteb mute vss vss nmos_lvt nfin=1 adej=7.29e-16 asej=7.29e-16 pdej=5.4e-08 psej=5.4e-08

* TAIL BIAS
* Local gate at 0.6 uA/fin, where VDSAT is down to about 70 mV. The tail must keep 50 mV with the
* TIA output at 0.37 V (ff, resistors 15% high). The mirror from nb is 4 fins, because near weak
* inversion the pair's gm follows the tail current, and a 1-fin mirror's mismatch moved the gain by
* 0.8 dB a sigma.
Nbs1 pbs nb vss vss nmos_lvt nfin=4 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nbs2 pbs pbs vdd vdd pmos_lvt nfin=8 adej=5.832e-15 asej=5.832e-15 pdej=4.32e-07 psej=4.32e-07
Nbs3 nt pbs vdd vdd pmos_lvt nfin=8 adej=5.832e-15 asej=5.832e-15 pdej=4.32e-07 psej=4.32e-07
Nbs4 nt nt vss vss nmos_lvt nfin=64 adej=4.666e-14 asej=4.666e-14 pdej=3.456e-06 psej=3.456e-06

* MUTE SWITCHES
* PMOS only, because an NMOS would have under 0.2 V of drive at the 0.49 V input. The series
* switch carries no DC and adds no offset. Its on resistance costs about 0.36 pA/rtHz of input
* noise at ss, and a wider one costs bandwidth.
Nsw gin mute in vdd pmos_lvt nfin=160 adej=1.166e-13 asej=1.166e-13 pdej=8.64e-06 psej=8.64e-06
Nsh gin muteb ref vdd pmos_lvt nfin=16 adej=1.166e-14 asej=1.166e-14 pdej=8.64e-07 psej=8.64e-07

* DATA PAIR
* In mute both gates sit on ref, so calibration sees this pair's own offset.
Nd1 outp gin sd vss nmos_lvt nfin=480 adej=3.499e-13 asej=3.499e-13 pdej=2.592e-05 psej=2.592e-05    $ 1 uA/fin, so sd sits 0.25 V under the input
Nd2 outn ref sd vss nmos_lvt nfin=480 adej=3.499e-13 asej=3.499e-13 pdej=2.592e-05 psej=2.592e-05
Ntd sd nt vss vss nmos_lvt nfin=1600 adej=1.166e-12 asej=1.166e-12 pdej=8.64e-05 psej=8.64e-05     $ 1 mA

* NEUTRALIZATION
Cnt gin outn {6e-15*cfactor}          $ Nd1's gate-drain capacitance

* LOADS
* Low because the wide pair has 1.5 times the gm of a 160-fin pair. The gain, and with it the DC
* error that reaches the slicers, stays where it was.
Rlp vdd outp {166*rfactor}
Rln vdd outn {166*rfactor}

Cw1 muteb 0 {cwire*cfactor}
Cw8 pbs 0 {cwire*cfactor}
Cw9 nt 0 {cwire*cfactor}
Cw2 gin 0 {cwire*cfactor}
Cw4 sd 0 {cwire*cfactor}
Cw6 outp 0 {cwire*cfactor}
Cw7 outn 0 {cwire*cfactor}
.ends s2d
