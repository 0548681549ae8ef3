.subckt divider ck ckb out outb vdd vss
* MASTER, transparent while ck is low
Nntm xm ckb dn vss nmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nptm xm ck dn vdd pmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nnim ym xm vss vss nmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Npim ym xm vdd vdd pmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Npfm1 fpm ym vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npfm2 xm ckb fpm vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnfm2 xm ck fnm vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnfm1 fnm ym vss vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
* SLAVE, transparent while ck is high
Nnts xs ck ym vss nmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Npts xs ckb ym vdd pmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nnis ys xs vss vss nmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Npis ys xs vdd vdd pmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Npfs1 fps ys vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npfs2 xs ck fps vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnfs2 xs ckb fns vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnfs1 fns ys vss vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
* FEEDBACK
Nnfb dn ys vss vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npfb dn ys vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
* COMPLEMENT SLAVE
* A second pass gate takes the master's complement so that out and outb switch together.
Nnic yc ym vss vss nmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8} $ complement of ym, stable while the slave is open
Npic yc ym vdd vdd pmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nntc xc ck yc vss nmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8} $ matches the slave pass gate
Nptc xc ckb yc vdd pmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nnkc xc xs vss vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8} $ holds xc while the slave is shut
Npkc xc xs vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
* OUTPUT BUFFERS
* Three stages, not one, put the demux12 capture edge about two gate delays later. The e1 slicer
* output changes 40 ps ahead of d0, and the demux12 latch decides before its clock crosses half
* supply, so the added delay buys setup on e1 from the hold that d0 has to spare.
Nnd1 xs1 xs vss vss nmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Npd1 xs1 xs vdd vdd pmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nnd2 xs2 xs1 vss vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Npd2 xs2 xs1 vdd vdd pmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nnbo out xs2 vss vss nmos_lvt nfin=8 adej={8*7.29e-16} asej={8*7.29e-16} pdej={8*5.4e-8} psej={8*5.4e-8} $ 64 demux24 latches on the second divider
Npbo out xs2 vdd vdd pmos_lvt nfin=8 adej={8*7.29e-16} asej={8*7.29e-16} pdej={8*5.4e-8} psej={8*5.4e-8}
Nnd3 xc1 xc vss vss nmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Npd3 xc1 xc vdd vdd pmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nnd4 xc2 xc1 vss vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Npd4 xc2 xc1 vdd vdd pmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nnbb outb xc2 vss vss nmos_lvt nfin=8 adej={8*7.29e-16} asej={8*7.29e-16} pdej={8*5.4e-8} psej={8*5.4e-8}
Npbb outb xc2 vdd vdd pmos_lvt nfin=8 adej={8*7.29e-16} asej={8*7.29e-16} pdej={8*5.4e-8} psej={8*5.4e-8}
Cw1 xm 0 {cwire*cfactor}
Cw2 ym 0 {cwire*cfactor}
Cw3 fpm 0 {cwire*cfactor}
Cw4 fnm 0 {cwire*cfactor}
Cw5 xs 0 {cwire*cfactor}
Cw6 ys 0 {cwire*cfactor}
Cw7 fps 0 {cwire*cfactor}
Cw8 fns 0 {cwire*cfactor}
Cw9 dn 0 {cwire*cfactor}
Cw10 out 0 {cwire*cfactor}
Cw11 outb 0 {cwire*cfactor}
Cw12 yc 0 {cwire*cfactor}
Cw13 xc 0 {cwire*cfactor}
Cw14 xs1 0 {cwire*cfactor}
Cw15 xs2 0 {cwire*cfactor}
Cw16 xc1 0 {cwire*cfactor}
Cw17 xc2 0 {cwire*cfactor}
.ends
