.subckt demux12 d ck ckb q0 q1 vdd vss
* BRANCH 0, captured on ck rising, moved to ck falling
* Static pass-gate latches. The input latches of both branches have three-fin pass gates and
* inverters, since with one fin the data had to arrive 25 ps before the clock crossed half supply
* at ss with doubled wire loads, nearly all of the 40 ps between the e1 and d0 slicer outputs.
Nntam xam ckb d vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nptam xam ck d vdd pmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nniam yam xam vss vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Npiam yam xam vdd vdd pmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Npfama fpam yam vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8} $ keeper, two in series so it is weak
Npfamb xam ckb fpam vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnfamb xam ck fnam vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnfama fnam yam vss vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nntas xas ck yam vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nptas xas ckb yam vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnias a1 xas vss vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npias a1 xas vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npfasa fpas a1 vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npfasb xas ck fpas vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnfasb xas ckb fnas vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnfasa fnas a1 vss vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nntcm xcm ck a1 vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nptcm xcm ckb a1 vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnicm ycm xcm vss vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npicm ycm xcm vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npfcma fpcm ycm vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npfcmb xcm ck fpcm vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnfcmb xcm ckb fncm vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnfcma fncm ycm vss vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nntcs xcs ckb ycm vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nptcs xcs ck ycm vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnics q0 xcs vss vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npics q0 xcs vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npfcsa fpcs q0 vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npfcsb xcs ckb fpcs vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnfcsb xcs ck fncs vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnfcsa fncs q0 vss vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
* BRANCH 1, captured on ck falling
Nntbm xbm ck d vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nptbm xbm ckb d vdd pmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nnibm ybm xbm vss vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Npibm ybm xbm vdd vdd pmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Npfbma fpbm ybm vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npfbmb xbm ck fpbm vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnfbmb xbm ckb fnbm vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnfbma fnbm ybm vss vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nntbs xbs ckb ybm vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nptbs xbs ck ybm vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnibs q1 xbs vss vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npibs q1 xbs vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npfbsa fpbs q1 vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npfbsb xbs ckb fpbs vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnfbsb xbs ck fnbs vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnfbsa fnbs q1 vss vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Cw1 xam 0 {cwire*cfactor}
Cw2 fpam 0 {cwire*cfactor}
Cw3 fnam 0 {cwire*cfactor}
Cw4 yam 0 {cwire*cfactor}
Cw5 xas 0 {cwire*cfactor}
Cw6 fpas 0 {cwire*cfactor}
Cw7 fnas 0 {cwire*cfactor}
Cw8 a1 0 {cwire*cfactor}
Cw9 xcm 0 {cwire*cfactor}
Cw10 fpcm 0 {cwire*cfactor}
Cw11 fncm 0 {cwire*cfactor}
Cw12 ycm 0 {cwire*cfactor}
Cw13 xcs 0 {cwire*cfactor}
Cw14 fpcs 0 {cwire*cfactor}
Cw15 fncs 0 {cwire*cfactor}
Cw16 xbm 0 {cwire*cfactor}
Cw17 fpbm 0 {cwire*cfactor}
Cw18 fnbm 0 {cwire*cfactor}
Cw19 ybm 0 {cwire*cfactor}
Cw20 xbs 0 {cwire*cfactor}
Cw21 fpbs 0 {cwire*cfactor}
Cw22 fnbs 0 {cwire*cfactor}
Cw23 q0 0 {cwire*cfactor}
Cw24 q1 0 {cwire*cfactor}
.ends
