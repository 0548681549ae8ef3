.subckt s2d in ref mute outp outn nb vdd vss

* MUTE LOGIC
Nmip muteb mute vdd vdd pmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nmin muteb mute vss vss nmos_lvt nfin=1 adej=7.29e-16 asej=7.29e-16 pdej=5.4e-08 psej=5.4e-08

* TAIL BIAS
* Local gate at 2.5 uA/fin. Its VDSAT near 0.1 V leaves the tails headroom under inputs at 0.47 V.
Nbs1 pbs nb vss vss nmos_lvt nfin=1 adej=7.29e-16 asej=7.29e-16 pdej=5.4e-08 psej=5.4e-08
Nbs2 pbs pbs vdd vdd pmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nbs3 nt pbs vdd vdd pmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nbs4 nt nt vss vss nmos_lvt nfin=4 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07

* MUTE SWITCHES
* PMOS only, because an NMOS would have under 0.2 V of drive at the 0.49 V input. The series
* switch carries no DC and adds no offset. Its on resistance costs about 0.36 pA/rtHz of input
* noise at ss, and a wider one costs bandwidth.
Nsw gin mute in vdd pmos_lvt nfin=160 adej=1.166e-13 asej=1.166e-13 pdej=8.64e-06 psej=8.64e-06
Nsh gin muteb ref vdd pmos_lvt nfin=16 adej=1.166e-14 asej=1.166e-14 pdej=8.64e-07 psej=8.64e-07

* DATA PAIR
* In mute both gates sit on ref, so calibration sees this pair's own offset.
Nd1 outp gin sd vss nmos_lvt nfin=160 adej=1.166e-13 asej=1.166e-13 pdej=8.64e-06 psej=8.64e-06    $ 3 uA/fin, source near 0.17 V
Nd2 outn ref sd vss nmos_lvt nfin=160 adej=1.166e-13 asej=1.166e-13 pdej=8.64e-06 psej=8.64e-06
Ntd sd nt vss vss nmos_lvt nfin=400 adej=2.916e-13 asej=2.916e-13 pdej=2.16e-05 psej=2.16e-05     $ 1 mA

* NEUTRALIZATION
Cnt gin outn {2e-15*cfactor}

* LOADS
Rlp vdd outp {250*rfactor}
Rln vdd outn {250*rfactor}

Cw1 muteb 0 {cwire*cfactor}
Cw8 pbs 0 {cwire*cfactor}
Cw9 nt 0 {cwire*cfactor}
Cw2 gin 0 {cwire*cfactor}
Cw4 sd 0 {cwire*cfactor}
Cw6 outp 0 {cwire*cfactor}
Cw7 outn 0 {cwire*cfactor}
.ends s2d
