.subckt slicer inp inn clk t0 t1 t2 t3 t4 t5 outp outn vdd vss
* INPUT PAIR AND TAIL
Nntail tl clk vss vss nmos_lvt nfin=8 adej={8*7.29e-16} asej={8*7.29e-16} pdej={8*5.4e-8} psej={8*5.4e-8} $ tail switch, triode while clk is high
Nnin1 p inp tl vss nmos_lvt nfin=8 adej={8*7.29e-16} asej={8*7.29e-16} pdej={8*5.4e-8} psej={8*5.4e-8} $ 5.3 mV sigma a device, input cap kept small for the postamp
Nnin2 q inn tl vss nmos_lvt nfin=8 adej={8*7.29e-16} asej={8*7.29e-16} pdej={8*5.4e-8} psej={8*5.4e-8}
Nntrp p vtp tl vss nmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8} $ trim pair, two fins against eight at 0.115 V of gate swing
Nntrn q vtn tl vss nmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
* REGENERATION
Nnl1 a b p vss nmos_lvt nfin=4 adej={4*7.29e-16} asej={4*7.29e-16} pdej={4*5.4e-8} psej={4*5.4e-8} $ cross-coupled pair
Nnl2 b a q vss nmos_lvt nfin=4 adej={4*7.29e-16} asej={4*7.29e-16} pdej={4*5.4e-8} psej={4*5.4e-8}
Npl1 a b vdd vdd pmos_lvt nfin=4 adej={4*7.29e-16} asej={4*7.29e-16} pdej={4*5.4e-8} psej={4*5.4e-8}
Npl2 b a vdd vdd pmos_lvt nfin=4 adej={4*7.29e-16} asej={4*7.29e-16} pdej={4*5.4e-8} psej={4*5.4e-8}
* RESET
Nprs1 a clk vdd vdd pmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8} $ precharge within the 80 ps low phase
Nprs2 b clk vdd vdd pmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nprs3 p clk vdd vdd pmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8} $ clears p and q so no decision is remembered
Nprs4 q clk vdd vdd pmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
* OUTPUT LATCH
Nnia ab a vss vss nmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8} $ isolates a and b from the held state, which gave hysteresis
Npia ab a vdd vdd pmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nnib bb b vss vss nmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Npib bb b vdd vdd pmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nna2 a2 ab vss vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8} $ keeper release only
Npa2 a2 ab vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnb2 b2 bb vss vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npb2 b2 bb vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npsp sp a vdd vdd pmos_lvt nfin=4 adej={4*7.29e-16} asej={4*7.29e-16} pdej={4*5.4e-8} psej={4*5.4e-8} $ set, driven straight from a
Nnrp sp bb vss vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8} $ reset, one inverter later, so sized up
Npkp1 kup sn vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8} $ keepers, released by the driving edge so nothing fights
Npkp2 sp bb kup vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnkp1 sp sn kdp vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnkp2 kdp a2 vss vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npsn sn b vdd vdd pmos_lvt nfin=4 adej={4*7.29e-16} asej={4*7.29e-16} pdej={4*5.4e-8} psej={4*5.4e-8}
Nnrn sn ab vss vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Npkn1 kun sp vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npkn2 sn ab kun vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnkn1 sn sp kdn vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnkn2 kdn b2 vss vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
* OUTPUT BUFFERS
* Two stages put the output edge about 30 ps after clk, 18 to 23 ps before the ck0 + 20 ps
* demux12 capture edge for e1 and after it for d0; more delay here eats the e1 setup.
Nnob1 op1 sp vss vss nmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8} $ isolates the latch node
Npob1 op1 sp vdd vdd pmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nnob2 outp op1 vss vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8} $ drives two demux12 pass gates and the wire
Npob2 outp op1 vdd vdd pmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nnon1 on1 sn vss vss nmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8} $ same on outn keeps the latch balanced
Npon1 on1 sn vdd vdd pmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nnon2 outn on1 vss vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Npon2 outn on1 vdd vdd pmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
* TRIM DECODE
* t5 high raises the threshold. Per bit, g1 = nand(ti, t5) and g2 = nand(ti, t5b), h1 and h2 their
* inverses. Static logic, one fin throughout.
Nnsg t5b t5 vss vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npsg t5b t5 vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npg10 g10 t0 vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npg10b g10 t5 vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nng10 g10 t0 s10 vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nng10b s10 t5 vss vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnh10 h10 g10 vss vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nph10 h10 g10 vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npg20 g20 t0 vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npg20b g20 t5b vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nng20 g20 t0 s20 vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nng20b s20 t5b vss vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnh20 h20 g20 vss vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nph20 h20 g20 vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npg11 g11 t1 vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npg11b g11 t5 vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nng11 g11 t1 s11 vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nng11b s11 t5 vss vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnh11 h11 g11 vss vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nph11 h11 g11 vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npg21 g21 t1 vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npg21b g21 t5b vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nng21 g21 t1 s21 vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nng21b s21 t5b vss vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnh21 h21 g21 vss vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nph21 h21 g21 vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npg12 g12 t2 vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npg12b g12 t5 vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nng12 g12 t2 s12 vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nng12b s12 t5 vss vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnh12 h12 g12 vss vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nph12 h12 g12 vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npg22 g22 t2 vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npg22b g22 t5b vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nng22 g22 t2 s22 vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nng22b s22 t5b vss vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnh22 h22 g22 vss vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nph22 h22 g22 vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npg13 g13 t3 vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npg13b g13 t5 vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nng13 g13 t3 s13 vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nng13b s13 t5 vss vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnh13 h13 g13 vss vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nph13 h13 g13 vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npg23 g23 t3 vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npg23b g23 t5b vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nng23 g23 t3 s23 vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nng23b s23 t5b vss vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnh23 h23 g23 vss vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nph23 h23 g23 vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npg14 g14 t4 vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npg14b g14 t5 vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nng14 g14 t4 s14 vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nng14b s14 t5 vss vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnh14 h14 g14 vss vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nph14 h14 g14 vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npg24 g24 t4 vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Npg24b g24 t5b vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nng24 g24 t4 s24 vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nng24b s24 t5b vss vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nnh24 h24 g24 vss vss nmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
Nph24 h24 g24 vdd vdd pmos_lvt nfin=1 adej={1*7.29e-16} asej={1*7.29e-16} pdej={1*5.4e-8} psej={1*5.4e-8}
* TRIM DAC
* Each bit pulls vtn up and vtp down (t5 high) or the reverse, and sits at mid-rail when off,
* so every resistor loads its node at every code and the step stays uniform.
Rn0a vtn h10 {10240e3*rfactor} $ bit i is 10.24 Mohm over 2^i
Rn0b vtn g20 {10240e3*rfactor}
Rp0a vtp h20 {10240e3*rfactor}
Rp0b vtp g10 {10240e3*rfactor}
Rn1a vtn h11 {5120e3*rfactor}
Rn1b vtn g21 {5120e3*rfactor}
Rp1a vtp h21 {5120e3*rfactor}
Rp1b vtp g11 {5120e3*rfactor}
Rn2a vtn h12 {2560e3*rfactor}
Rn2b vtn g22 {2560e3*rfactor}
Rp2a vtp h22 {2560e3*rfactor}
Rp2b vtp g12 {2560e3*rfactor}
Rn3a vtn h13 {1280e3*rfactor}
Rn3b vtn g23 {1280e3*rfactor}
Rp3a vtp h23 {1280e3*rfactor}
Rp3b vtp g13 {1280e3*rfactor}
Rn4a vtn h14 {640e3*rfactor}
Rn4b vtn g24 {640e3*rfactor}
Rp4a vtp h24 {640e3*rfactor}
Rp4b vtp g14 {640e3*rfactor}
Rnu vtn vdd {99e3*rfactor} $ with Rnd, 0.5 V at code 0 and 0.115 V of swing
Rnd vtn vss {450e3*rfactor}
Rpu vtp vdd {99e3*rfactor}
Rpd vtp vss {450e3*rfactor}
Ctn vtn vss {10e-15*cfactor} $ holds the trim gates against kickback
Ctp vtp vss {10e-15*cfactor}
Cw1 tl 0 {cwire*cfactor}
Cw2 p 0 {cwire*cfactor}
Cw3 q 0 {cwire*cfactor}
Cw4 a 0 {cwire*cfactor}
Cw5 b 0 {cwire*cfactor}
Cw6 ab 0 {cwire*cfactor}
Cw7 bb 0 {cwire*cfactor}
Cw8 a2 0 {cwire*cfactor}
Cw9 b2 0 {cwire*cfactor}
Cw10 sp 0 {cwire*cfactor}
Cw11 sn 0 {cwire*cfactor}
Cw12 kup 0 {cwire*cfactor}
Cw13 kdp 0 {cwire*cfactor}
Cw14 kun 0 {cwire*cfactor}
Cw15 kdn 0 {cwire*cfactor}
Cw16 op1 0 {cwire*cfactor}
Cw17 on1 0 {cwire*cfactor}
Cw18 outp 0 {cwire*cfactor}
Cw19 outn 0 {cwire*cfactor}
Cw20 t5b 0 {cwire*cfactor}
Cw21 vtp 0 {cwire*cfactor}
Cw22 vtn 0 {cwire*cfactor}
Cw23 g10 0 {cwire*cfactor}
Cw24 h10 0 {cwire*cfactor}
Cw25 g20 0 {cwire*cfactor}
Cw26 h20 0 {cwire*cfactor}
Cw27 s10 0 {cwire*cfactor}
Cw28 s20 0 {cwire*cfactor}
Cw29 g11 0 {cwire*cfactor}
Cw30 h11 0 {cwire*cfactor}
Cw31 g21 0 {cwire*cfactor}
Cw32 h21 0 {cwire*cfactor}
Cw33 s11 0 {cwire*cfactor}
Cw34 s21 0 {cwire*cfactor}
Cw35 g12 0 {cwire*cfactor}
Cw36 h12 0 {cwire*cfactor}
Cw37 g22 0 {cwire*cfactor}
Cw38 h22 0 {cwire*cfactor}
Cw39 s12 0 {cwire*cfactor}
Cw40 s22 0 {cwire*cfactor}
Cw41 g13 0 {cwire*cfactor}
Cw42 h13 0 {cwire*cfactor}
Cw43 g23 0 {cwire*cfactor}
Cw44 h23 0 {cwire*cfactor}
Cw45 s13 0 {cwire*cfactor}
Cw46 s23 0 {cwire*cfactor}
Cw47 g14 0 {cwire*cfactor}
Cw48 h14 0 {cwire*cfactor}
Cw49 g24 0 {cwire*cfactor}
Cw50 h24 0 {cwire*cfactor}
Cw51 s14 0 {cwire*cfactor}
Cw52 s24 0 {cwire*cfactor}
.ends
