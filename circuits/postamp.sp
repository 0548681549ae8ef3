.subckt postamp inp inn outp outn nb vdd vss

* INPUT PAIR
Np1 outn inp sp vss nmos_lvt nfin=130 adej=9.477e-14 asej=9.477e-14 pdej=7.02e-06 psej=7.02e-06
Np2 outp inn sn vss nmos_lvt nfin=130 adej=9.477e-14 asej=9.477e-14 pdej=7.02e-06 psej=7.02e-06

* TAIL BIAS
* Local gate at a quarter of the nb density, so the tails keep 50 mV of headroom at ss.
Nbq1 pq nb vss vss nmos_lvt nfin=1 adej=7.29e-16 asej=7.29e-16 pdej=5.4e-08 psej=5.4e-08
Nbq2 pq pq vdd vdd pmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nbq3 nq pq vdd vdd pmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nbq4 nq nq vss vss nmos_lvt nfin=4 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07

* DEGENERATION
* Split tails with R and C between the sources give a zero near 2 GHz that offsets the trace loss.
Rdg sp sn {200*rfactor}
Cdg sp sn {400e-15*cfactor}
Ntp sp nq vss vss nmos_lvt nfin=300 adej=2.187e-13 asej=2.187e-13 pdej=1.62e-05 psej=1.62e-05
Ntn sn nq vss vss nmos_lvt nfin=300 adej=2.187e-13 asej=2.187e-13 pdej=1.62e-05 psej=1.62e-05

* LOADS
Rlp vdd outp {220*rfactor}
Rln vdd outn {220*rfactor}

Cw5 pq 0 {cwire*cfactor}
Cw6 nq 0 {cwire*cfactor}
Cw1 sp 0 {cwire*cfactor}
Cw2 sn 0 {cwire*cfactor}
Cw3 outp 0 {cwire*cfactor}
Cw4 outn 0 {cwire*cfactor}
.ends postamp
