.subckt cml2cmos inp inn out outb nb vdd vss

* INPUT STAGE
* The pi output sits near 0.44 V, so the tail is made wide and drops about 45 mV. It runs in triode
* and the current (0.6 mA at tt) follows the input common mode rather than nb.
Nt tail nb vss vss nmos_lvt nfin=120 adej={120*7.29e-16} asej={120*7.29e-16} pdej={120*5.4e-8} psej={120*5.4e-8}
Nin1 a inp tail vss nmos_lvt nfin=30 adej={30*7.29e-16} asej={30*7.29e-16} pdej={30*5.4e-8} psej={30*5.4e-8} $ 10 uA a fin
Nin2 ab inn tail vss nmos_lvt nfin=30 adej={30*7.29e-16} asej={30*7.29e-16} pdej={30*5.4e-8} psej={30*5.4e-8}
Nd1 a a vdd vdd pmos_lvt nfin=36 adej={36*7.29e-16} asej={36*7.29e-16} pdej={36*5.4e-8} psej={36*5.4e-8} $ output common mode at the inverter threshold
Nd2 ab ab vdd vdd pmos_lvt nfin=36 adej={36*7.29e-16} asej={36*7.29e-16} pdej={36*5.4e-8} psej={36*5.4e-8}
Nx1 a ab vdd vdd pmos_lvt nfin=30 adej={30*7.29e-16} asej={30*7.29e-16} pdej={30*5.4e-8} psej={30*5.4e-8} $ 0.83 of the diode, gain near 5 without hysteresis
Nx2 ab a vdd vdd pmos_lvt nfin=30 adej={30*7.29e-16} asej={30*7.29e-16} pdej={30*5.4e-8} psej={30*5.4e-8}

* INVERTERS
Nb1n b ab vss vss nmos_lvt nfin=6 adej={6*7.29e-16} asej={6*7.29e-16} pdej={6*5.4e-8} psej={6*5.4e-8}
Nb1p b ab vdd vdd pmos_lvt nfin=9 adej={9*7.29e-16} asej={9*7.29e-16} pdej={9*5.4e-8} psej={9*5.4e-8}
Nb2n bb a vss vss nmos_lvt nfin=6 adej={6*7.29e-16} asej={6*7.29e-16} pdej={6*5.4e-8} psej={6*5.4e-8}
Nb2p bb a vdd vdd pmos_lvt nfin=9 adej={9*7.29e-16} asej={9*7.29e-16} pdej={9*5.4e-8} psej={9*5.4e-8}

* DUTY-CYCLE KEEPERS
* Weak cross-coupled inverters hold b and bb complementary, so out and outb cross together.
Nk1n bb b vss vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nk1p bb b vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nk2n b bb vss vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nk2p b bb vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}

* OUTPUT DRIVERS
Non out b vss vss nmos_lvt nfin=6 adej={6*7.29e-16} asej={6*7.29e-16} pdej={6*5.4e-8} psej={6*5.4e-8} $ one slicer clk and one divider input
Nop out b vdd vdd pmos_lvt nfin=8 adej={8*7.29e-16} asej={8*7.29e-16} pdej={8*5.4e-8} psej={8*5.4e-8}
Nobn outb bb vss vss nmos_lvt nfin=6 adej={6*7.29e-16} asej={6*7.29e-16} pdej={6*5.4e-8} psej={6*5.4e-8}
Nobp outb bb vdd vdd pmos_lvt nfin=8 adej={8*7.29e-16} asej={8*7.29e-16} pdej={8*5.4e-8} psej={8*5.4e-8}

* WIRE LOADS
Cw1 tail 0 {cwire*cfactor}
Cw2 a 0 {cwire*cfactor}
Cw3 ab 0 {cwire*cfactor}
Cw4 b 0 {cwire*cfactor}
Cw5 bb 0 {cwire*cfactor}
Cw6 out 0 {cwire*cfactor}
Cw7 outb 0 {cwire*cfactor}
.ends cml2cmos
