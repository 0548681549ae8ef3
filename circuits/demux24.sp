.subckt demux24 d0 d1 ck ckb q0 q1 q2 q3 vdd vss
* OUTPUT q0, captured on ck rising
* Static pass-gate latches; every flip-flop below has the sizes of this one.
Nntx0am xx0am ckb d0 vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8} $ pass gate, one fin is enough at 3.1 GHz
Nptx0am xx0am ck d0 vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnix0am yx0am xx0am vss vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8} $ drives the next pass gate only
Npix0am yx0am xx0am vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npfx0ama fpx0am yx0am vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8} $ keeper, two in series so it is weak
Npfx0amb xx0am ckb fpx0am vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnfx0amb xx0am ck fnx0am vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnfx0ama fnx0am yx0am vss vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nntx0as xx0as ck yx0am vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nptx0as xx0as ckb yx0am vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnix0as x0 xx0as vss vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npix0as x0 xx0as vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npfx0asa fpx0as x0 vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npfx0asb xx0as ck fpx0as vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnfx0asb xx0as ckb fnx0as vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnfx0asa fnx0as x0 vss vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nntx0bm xx0bm ckb x0 vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nptx0bm xx0bm ck x0 vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnix0bm yx0bm xx0bm vss vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npix0bm yx0bm xx0bm vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npfx0bma fpx0bm yx0bm vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npfx0bmb xx0bm ckb fpx0bm vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnfx0bmb xx0bm ck fnx0bm vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnfx0bma fnx0bm yx0bm vss vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nntx0bs xx0bs ck yx0bm vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nptx0bs xx0bs ckb yx0bm vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnix0bs yx0b xx0bs vss vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npix0bs yx0b xx0bs vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npfx0bsa fpx0bs yx0b vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npfx0bsb xx0bs ck fpx0bs vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnfx0bsb xx0bs ckb fnx0bs vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnfx0bsa fnx0bs yx0b vss vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nno0 q0 xx0bs vss vss nmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8} $ output buffer for the logic input and its wire
Npo0 q0 xx0bs vdd vdd pmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
* OUTPUT q1, captured on ck rising
Nntx1am xx1am ckb d1 vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nptx1am xx1am ck d1 vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnix1am yx1am xx1am vss vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npix1am yx1am xx1am vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npfx1ama fpx1am yx1am vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npfx1amb xx1am ckb fpx1am vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnfx1amb xx1am ck fnx1am vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnfx1ama fnx1am yx1am vss vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nntx1as xx1as ck yx1am vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nptx1as xx1as ckb yx1am vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnix1as x1 xx1as vss vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npix1as x1 xx1as vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npfx1asa fpx1as x1 vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npfx1asb xx1as ck fpx1as vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnfx1asb xx1as ckb fnx1as vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnfx1asa fnx1as x1 vss vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nntx1bm xx1bm ckb x1 vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nptx1bm xx1bm ck x1 vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnix1bm yx1bm xx1bm vss vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npix1bm yx1bm xx1bm vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npfx1bma fpx1bm yx1bm vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npfx1bmb xx1bm ckb fpx1bm vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnfx1bmb xx1bm ck fnx1bm vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnfx1bma fnx1bm yx1bm vss vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nntx1bs xx1bs ck yx1bm vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nptx1bs xx1bs ckb yx1bm vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnix1bs yx1b xx1bs vss vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npix1bs yx1b xx1bs vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npfx1bsa fpx1bs yx1b vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npfx1bsb xx1bs ck fpx1bs vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnfx1bsb xx1bs ckb fnx1bs vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnfx1bsa fnx1bs yx1b vss vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nno1 q1 xx1bs vss vss nmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Npo1 q1 xx1bs vdd vdd pmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
* OUTPUT q2, captured on ckb rising and retimed to ck rising
Nnty0am xy0am ck d0 vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npty0am xy0am ckb d0 vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nniy0am yy0am xy0am vss vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npiy0am yy0am xy0am vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npfy0ama fpy0am yy0am vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npfy0amb xy0am ck fpy0am vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnfy0amb xy0am ckb fny0am vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnfy0ama fny0am yy0am vss vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnty0as xy0as ckb yy0am vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npty0as xy0as ck yy0am vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nniy0as y0 xy0as vss vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npiy0as y0 xy0as vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npfy0asa fpy0as y0 vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npfy0asb xy0as ckb fpy0as vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnfy0asb xy0as ck fny0as vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnfy0asa fny0as y0 vss vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnty0bm xy0bm ckb y0 vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npty0bm xy0bm ck y0 vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nniy0bm yy0bm xy0bm vss vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npiy0bm yy0bm xy0bm vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npfy0bma fpy0bm yy0bm vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npfy0bmb xy0bm ckb fpy0bm vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnfy0bmb xy0bm ck fny0bm vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnfy0bma fny0bm yy0bm vss vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnty0bs xy0bs ck yy0bm vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npty0bs xy0bs ckb yy0bm vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nniy0bs yy0b xy0bs vss vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npiy0bs yy0b xy0bs vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npfy0bsa fpy0bs yy0b vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npfy0bsb xy0bs ck fpy0bs vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnfy0bsb xy0bs ckb fny0bs vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnfy0bsa fny0bs yy0b vss vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nno2 q2 xy0bs vss vss nmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Npo2 q2 xy0bs vdd vdd pmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
* OUTPUT q3, captured on ckb rising and retimed to ck rising
Nnty1am xy1am ck d1 vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npty1am xy1am ckb d1 vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nniy1am yy1am xy1am vss vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npiy1am yy1am xy1am vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npfy1ama fpy1am yy1am vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npfy1amb xy1am ck fpy1am vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnfy1amb xy1am ckb fny1am vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnfy1ama fny1am yy1am vss vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnty1as xy1as ckb yy1am vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npty1as xy1as ck yy1am vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nniy1as y1 xy1as vss vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npiy1as y1 xy1as vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npfy1asa fpy1as y1 vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npfy1asb xy1as ckb fpy1as vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnfy1asb xy1as ck fny1as vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnfy1asa fny1as y1 vss vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnty1bm xy1bm ckb y1 vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npty1bm xy1bm ck y1 vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nniy1bm yy1bm xy1bm vss vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npiy1bm yy1bm xy1bm vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npfy1bma fpy1bm yy1bm vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npfy1bmb xy1bm ckb fpy1bm vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnfy1bmb xy1bm ck fny1bm vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnfy1bma fny1bm yy1bm vss vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnty1bs xy1bs ck yy1bm vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npty1bs xy1bs ckb yy1bm vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nniy1bs yy1b xy1bs vss vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npiy1bs yy1b xy1bs vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npfy1bsa fpy1bs yy1b vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npfy1bsb xy1bs ck fpy1bs vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnfy1bsb xy1bs ckb fny1bs vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnfy1bsa fny1bs yy1b vss vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nno3 q3 xy1bs vss vss nmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Npo3 q3 xy1bs vdd vdd pmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Cw1 xx0am 0 {cwire*cfactor}
Cw2 fpx0am 0 {cwire*cfactor}
Cw3 fnx0am 0 {cwire*cfactor}
Cw4 yx0am 0 {cwire*cfactor}
Cw5 xx0as 0 {cwire*cfactor}
Cw6 fpx0as 0 {cwire*cfactor}
Cw7 fnx0as 0 {cwire*cfactor}
Cw8 x0 0 {cwire*cfactor}
Cw9 xx0bm 0 {cwire*cfactor}
Cw10 fpx0bm 0 {cwire*cfactor}
Cw11 fnx0bm 0 {cwire*cfactor}
Cw12 yx0bm 0 {cwire*cfactor}
Cw13 xx0bs 0 {cwire*cfactor}
Cw14 fpx0bs 0 {cwire*cfactor}
Cw15 fnx0bs 0 {cwire*cfactor}
Cw16 yx0b 0 {cwire*cfactor}
Cw17 xx1am 0 {cwire*cfactor}
Cw18 fpx1am 0 {cwire*cfactor}
Cw19 fnx1am 0 {cwire*cfactor}
Cw20 yx1am 0 {cwire*cfactor}
Cw21 xx1as 0 {cwire*cfactor}
Cw22 fpx1as 0 {cwire*cfactor}
Cw23 fnx1as 0 {cwire*cfactor}
Cw24 x1 0 {cwire*cfactor}
Cw25 xx1bm 0 {cwire*cfactor}
Cw26 fpx1bm 0 {cwire*cfactor}
Cw27 fnx1bm 0 {cwire*cfactor}
Cw28 yx1bm 0 {cwire*cfactor}
Cw29 xx1bs 0 {cwire*cfactor}
Cw30 fpx1bs 0 {cwire*cfactor}
Cw31 fnx1bs 0 {cwire*cfactor}
Cw32 yx1b 0 {cwire*cfactor}
Cw33 xy0am 0 {cwire*cfactor}
Cw34 fpy0am 0 {cwire*cfactor}
Cw35 fny0am 0 {cwire*cfactor}
Cw36 yy0am 0 {cwire*cfactor}
Cw37 xy0as 0 {cwire*cfactor}
Cw38 fpy0as 0 {cwire*cfactor}
Cw39 fny0as 0 {cwire*cfactor}
Cw40 y0 0 {cwire*cfactor}
Cw41 xy0bm 0 {cwire*cfactor}
Cw42 fpy0bm 0 {cwire*cfactor}
Cw43 fny0bm 0 {cwire*cfactor}
Cw44 yy0bm 0 {cwire*cfactor}
Cw45 xy0bs 0 {cwire*cfactor}
Cw46 fpy0bs 0 {cwire*cfactor}
Cw47 fny0bs 0 {cwire*cfactor}
Cw48 yy0b 0 {cwire*cfactor}
Cw49 xy1am 0 {cwire*cfactor}
Cw50 fpy1am 0 {cwire*cfactor}
Cw51 fny1am 0 {cwire*cfactor}
Cw52 yy1am 0 {cwire*cfactor}
Cw53 xy1as 0 {cwire*cfactor}
Cw54 fpy1as 0 {cwire*cfactor}
Cw55 fny1as 0 {cwire*cfactor}
Cw56 y1 0 {cwire*cfactor}
Cw57 xy1bm 0 {cwire*cfactor}
Cw58 fpy1bm 0 {cwire*cfactor}
Cw59 fny1bm 0 {cwire*cfactor}
Cw60 yy1bm 0 {cwire*cfactor}
Cw61 xy1bs 0 {cwire*cfactor}
Cw62 fpy1bs 0 {cwire*cfactor}
Cw63 fny1bs 0 {cwire*cfactor}
Cw64 yy1b 0 {cwire*cfactor}
Cw65 q0 0 {cwire*cfactor}
Cw66 q1 0 {cwire*cfactor}
Cw67 q2 0 {cwire*cfactor}
Cw68 q3 0 {cwire*cfactor}
.ends
