.subckt postamp inp inn outp outn nb vdd vss

* INPUT PAIR
Np1 outn inp sp vss nmos_lvt nfin=130 adej=9.477e-14 asej=9.477e-14 pdej=7.02e-06 psej=7.02e-06
Np2 outp inn sn vss nmos_lvt nfin=130 adej=9.477e-14 asej=9.477e-14 pdej=7.02e-06 psej=7.02e-06

* DEGENERATION
* Split tails with R and C between the sources give a zero near 2 GHz that offsets the trace loss.
Rdg sp sn {200*rfactor}
Cdg sp sn {400e-15*cfactor}
Ntp sp nb vss vss nmos_lvt nfin=75 adej=5.467e-14 asej=5.467e-14 pdej=4.05e-06 psej=4.05e-06
Ntn sn nb vss vss nmos_lvt nfin=75 adej=5.467e-14 asej=5.467e-14 pdej=4.05e-06 psej=4.05e-06

* LOADS
Rlp vdd outp {220*rfactor}
Rln vdd outn {220*rfactor}

Cw1 sp 0 {cwire*cfactor}
Cw2 sn 0 {cwire*cfactor}
Cw3 outp 0 {cwire*cfactor}
Cw4 outn 0 {cwire*cfactor}
.ends postamp
