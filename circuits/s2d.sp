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

* TAIL GATE STEERING
* The tail gates are switched, not the tail current, so that no switch sits in series with
* the tail. Both tails are the same size, so the output common mode holds in mute.
Ngdn nt muteb gd vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Ngdp nt mute gd vdd pmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Ngdz gd mute vss vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Ngmn nt mute gm vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Ngmp nt muteb gm vdd pmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Ngmz gm muteb vss vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07

* DATA PAIR
Nd1 outp in sd vss nmos_lvt nfin=160 adej=1.166e-13 asej=1.166e-13 pdej=8.64e-06 psej=8.64e-06    $ 3 uA/fin, source near 0.17 V
Nd2 outn ref sd vss nmos_lvt nfin=160 adej=1.166e-13 asej=1.166e-13 pdej=8.64e-06 psej=8.64e-06
Ntd sd gd vss vss nmos_lvt nfin=400 adej=2.916e-13 asej=2.916e-13 pdej=2.16e-05 psej=2.16e-05     $ 1 mA

* MUTE PAIR
Nm1 outp ref sm vss nmos_lvt nfin=160 adej=1.166e-13 asej=1.166e-13 pdej=8.64e-06 psej=8.64e-06
Nm2 outn ref sm vss nmos_lvt nfin=160 adej=1.166e-13 asej=1.166e-13 pdej=8.64e-06 psej=8.64e-06
Ntm sm gm vss vss nmos_lvt nfin=400 adej=2.916e-13 asej=2.916e-13 pdej=2.16e-05 psej=2.16e-05

* NEUTRALIZATION
* Cancels the data pair's gate-drain feedthrough, which is what reaches the slicers in mute.
Cnt in outn {2e-15*cfactor}

* LOADS
Rlp vdd outp {250*rfactor}
Rln vdd outn {250*rfactor}

Cw1 muteb 0 {cwire*cfactor}
Cw8 pbs 0 {cwire*cfactor}
Cw9 nt 0 {cwire*cfactor}
Cw2 gd 0 {cwire*cfactor}
Cw3 gm 0 {cwire*cfactor}
Cw4 sd 0 {cwire*cfactor}
Cw5 sm 0 {cwire*cfactor}
Cw6 outp 0 {cwire*cfactor}
Cw7 outn 0 {cwire*cfactor}
.ends s2d
