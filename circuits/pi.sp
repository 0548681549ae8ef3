.subckt pi i q ib qb c0 c1 c2 c3 c4 c5 outp outn nb vdd vss

* PIN DECODE
* c5..c0 carry the code in cyclic binary-reflected Gray form (code k as k xor (k >> 1)),
* so each step, 63 to 0 included, toggles exactly one pin. c4 is the I sign and c5 the Q sign
* of cells 0 to 14; c3..c0 give the position p within the quadrant, and cell j sits on Q when p > j.
* Each thermometer line below is one gate of a pin and a line of the level below, on disjoint pins,
* so a one-pin change moves p by one and every decoded line by at most one clean transition.
* The pin inverters and the last stage are three fins and the rest two, because one-fin gates
* took 150 ps to settle at ss with doubled wire loads, longer than a clock period.
Nib1n c1b c1 vss vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nib1p c1b c1 vdd vdd pmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nib2n c2b c2 vss vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nib2p c2b c2 vdd vdd pmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nib3n c3b c3 vss vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nib3p c3b c3 vdd vdd pmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nib4n c4b c4 vss vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nib4p c4b c4 vdd vdd pmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nib5n c5b c5 vss vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nib5p c5b c5 vdd vdd pmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}

* THERMOMETER, TWO BITS
Nd2an1 l2n1 c1 vss vss nmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd2an2 l2n1 c0 vss vss nmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd2ap1 l2n1 c1 d2ax vdd pmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd2ap2 d2ax c0 vdd vdd pmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd2bn1 l2p3 c1b vss vss nmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd2bn2 l2p3 c0 vss vss nmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd2bp1 l2p3 c1b d2bx vdd pmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd2bp2 d2bx c0 vdd vdd pmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd2cn l2p1 l2n1 vss vss nmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd2cp l2p1 l2n1 vdd vdd pmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd2dn l2n3 l2p3 vss vss nmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd2dp l2n3 l2p3 vdd vdd pmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}

* THERMOMETER, THREE BITS
Nd3n1n1 l3p1 c2b d3n1x vss nmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd3n1n2 d3n1x l2n1 vss vss nmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd3n1p1 l3p1 c2b vdd vdd pmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd3n1p2 l3p1 l2n1 vdd vdd pmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd3n2n1 l3p2 c2b d3n2x vss nmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd3n2n2 d3n2x c1b vss vss nmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd3n2p1 l3p2 c2b vdd vdd pmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd3n2p2 l3p2 c1b vdd vdd pmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd3n3n1 l3p3 c2b d3n3x vss nmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd3n3n2 d3n3x l2n3 vss vss nmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd3n3p1 l3p3 c2b vdd vdd pmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd3n3p2 l3p3 l2n3 vdd vdd pmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd3r5n1 l3p5 c2b vss vss nmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd3r5n2 l3p5 l2p3 vss vss nmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd3r5p1 l3p5 c2b d3r5x vdd pmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd3r5p2 d3r5x l2p3 vdd vdd pmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd3r6n1 l3p6 c2b vss vss nmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd3r6n2 l3p6 c1 vss vss nmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd3r6p1 l3p6 c2b d3r6x vdd pmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd3r6p2 d3r6x c1 vdd vdd pmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd3r7n1 l3p7 c2b vss vss nmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd3r7n2 l3p7 l2p1 vss vss nmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd3r7p1 l3p7 c2b d3r7x vdd pmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd3r7p2 d3r7x l2p1 vdd vdd pmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd3i1n l3n1 l3p1 vss vss nmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd3i1p l3n1 l3p1 vdd vdd pmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd3i2n l3n2 l3p2 vss vss nmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd3i2p l3n2 l3p2 vdd vdd pmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd3i3n l3n3 l3p3 vss vss nmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd3i3p l3n3 l3p3 vdd vdd pmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd3i5n l3n5 l3p5 vss vss nmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd3i5p l3n5 l3p5 vdd vdd pmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd3i6n l3n6 l3p6 vss vss nmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd3i6p l3n6 l3p6 vdd vdd pmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd3i7n l3n7 l3p7 vss vss nmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd3i7p l3n7 l3p7 vdd vdd pmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}

* THERMOMETER, FOUR BITS (m<t> high when p >= t)
Nd4n1n1 m1 c3b d4n1x vss nmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd4n1n2 d4n1x l3n1 vss vss nmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd4n1p1 m1 c3b vdd vdd pmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd4n1p2 m1 l3n1 vdd vdd pmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd4n2n1 m2 c3b d4n2x vss nmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd4n2n2 d4n2x l3n2 vss vss nmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd4n2p1 m2 c3b vdd vdd pmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd4n2p2 m2 l3n2 vdd vdd pmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd4n3n1 m3 c3b d4n3x vss nmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd4n3n2 d4n3x l3n3 vss vss nmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd4n3p1 m3 c3b vdd vdd pmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd4n3p2 m3 l3n3 vdd vdd pmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd4n4n1 m4 c3b d4n4x vss nmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd4n4n2 d4n4x c2b vss vss nmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd4n4p1 m4 c3b vdd vdd pmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd4n4p2 m4 c2b vdd vdd pmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd4n5n1 m5 c3b d4n5x vss nmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd4n5n2 d4n5x l3n5 vss vss nmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd4n5p1 m5 c3b vdd vdd pmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd4n5p2 m5 l3n5 vdd vdd pmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd4n6n1 m6 c3b d4n6x vss nmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd4n6n2 d4n6x l3n6 vss vss nmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd4n6p1 m6 c3b vdd vdd pmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd4n6p2 m6 l3n6 vdd vdd pmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd4n7n1 m7 c3b d4n7x vss nmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd4n7n2 d4n7x l3n7 vss vss nmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd4n7p1 m7 c3b vdd vdd pmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd4n7p2 m7 l3n7 vdd vdd pmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd4r9n1 m9 c3b vss vss nmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd4r9n2 m9 l3p7 vss vss nmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd4r9p1 m9 c3b d4r9x vdd pmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd4r9p2 d4r9x l3p7 vdd vdd pmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd4r10n1 m10 c3b vss vss nmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd4r10n2 m10 l3p6 vss vss nmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd4r10p1 m10 c3b d4r10x vdd pmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd4r10p2 d4r10x l3p6 vdd vdd pmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd4r11n1 m11 c3b vss vss nmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd4r11n2 m11 l3p5 vss vss nmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd4r11p1 m11 c3b d4r11x vdd pmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd4r11p2 d4r11x l3p5 vdd vdd pmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd4r12n1 m12 c3b vss vss nmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd4r12n2 m12 c2 vss vss nmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd4r12p1 m12 c3b d4r12x vdd pmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd4r12p2 d4r12x c2 vdd vdd pmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd4r13n1 m13 c3b vss vss nmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd4r13n2 m13 l3p3 vss vss nmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd4r13p1 m13 c3b d4r13x vdd pmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd4r13p2 d4r13x l3p3 vdd vdd pmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd4r14n1 m14 c3b vss vss nmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd4r14n2 m14 l3p2 vss vss nmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd4r14p1 m14 c3b d4r14x vdd pmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd4r14p2 d4r14x l3p2 vdd vdd pmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd4r15n1 m15 c3b vss vss nmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd4r15n2 m15 l3p1 vss vss nmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd4r15p1 m15 c3b d4r15x vdd pmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd4r15p2 d4r15x l3p1 vdd vdd pmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nd4i1n mb1 m1 vss vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nd4i1p mb1 m1 vdd vdd pmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nd4i2n mb2 m2 vss vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nd4i2p mb2 m2 vdd vdd pmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nd4i3n mb3 m3 vss vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nd4i3p mb3 m3 vdd vdd pmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nd4i4n mb4 m4 vss vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nd4i4p mb4 m4 vdd vdd pmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nd4i5n mb5 m5 vss vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nd4i5p mb5 m5 vdd vdd pmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nd4i6n mb6 m6 vss vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nd4i6p mb6 m6 vdd vdd pmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nd4i7n mb7 m7 vss vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nd4i7p mb7 m7 vdd vdd pmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nd4i9n mb9 m9 vss vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nd4i9p mb9 m9 vdd vdd pmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nd4i10n mb10 m10 vss vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nd4i10p mb10 m10 vdd vdd pmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nd4i11n mb11 m11 vss vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nd4i11p mb11 m11 vdd vdd pmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nd4i12n mb12 m12 vss vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nd4i12p mb12 m12 vdd vdd pmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nd4i13n mb13 m13 vss vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nd4i13p mb13 m13 vdd vdd pmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nd4i14n mb14 m14 vss vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nd4i14p mb14 m14 vdd vdd pmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nd4i15n mb15 m15 vss vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nd4i15p mb15 m15 vdd vdd pmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}

* GATE CROSSBARS
* The shared pairs take their sign at the gates. c4 and c5 toggle only at quadrant
* boundaries, where the thermometer leaves the pair being swapped without current.
Nxi1n gil c4b i vss nmos_lvt nfin=6 adej={6*7.29e-16} asej={6*7.29e-16} pdej={6*5.4e-8} psej={6*5.4e-8} $ gate RC near 1 ps
Nxi1p gil c4 i vdd pmos_lvt nfin=6 adej={6*7.29e-16} asej={6*7.29e-16} pdej={6*5.4e-8} psej={6*5.4e-8}
Nxi2n gir c4b ib vss nmos_lvt nfin=6 adej={6*7.29e-16} asej={6*7.29e-16} pdej={6*5.4e-8} psej={6*5.4e-8}
Nxi2p gir c4 ib vdd pmos_lvt nfin=6 adej={6*7.29e-16} asej={6*7.29e-16} pdej={6*5.4e-8} psej={6*5.4e-8}
Nxi3n gil c4 ib vss nmos_lvt nfin=6 adej={6*7.29e-16} asej={6*7.29e-16} pdej={6*5.4e-8} psej={6*5.4e-8}
Nxi3p gil c4b ib vdd pmos_lvt nfin=6 adej={6*7.29e-16} asej={6*7.29e-16} pdej={6*5.4e-8} psej={6*5.4e-8}
Nxi4n gir c4 i vss nmos_lvt nfin=6 adej={6*7.29e-16} asej={6*7.29e-16} pdej={6*5.4e-8} psej={6*5.4e-8}
Nxi4p gir c4b i vdd pmos_lvt nfin=6 adej={6*7.29e-16} asej={6*7.29e-16} pdej={6*5.4e-8} psej={6*5.4e-8}
Nxq1n gql c5b q vss nmos_lvt nfin=6 adej={6*7.29e-16} asej={6*7.29e-16} pdej={6*5.4e-8} psej={6*5.4e-8}
Nxq1p gql c5 q vdd pmos_lvt nfin=6 adej={6*7.29e-16} asej={6*7.29e-16} pdej={6*5.4e-8} psej={6*5.4e-8}
Nxq2n gqr c5b qb vss nmos_lvt nfin=6 adej={6*7.29e-16} asej={6*7.29e-16} pdej={6*5.4e-8} psej={6*5.4e-8}
Nxq2p gqr c5 qb vdd pmos_lvt nfin=6 adej={6*7.29e-16} asej={6*7.29e-16} pdej={6*5.4e-8} psej={6*5.4e-8}
Nxq3n gql c5 qb vss nmos_lvt nfin=6 adej={6*7.29e-16} asej={6*7.29e-16} pdej={6*5.4e-8} psej={6*5.4e-8}
Nxq3p gql c5b qb vdd pmos_lvt nfin=6 adej={6*7.29e-16} asej={6*7.29e-16} pdej={6*5.4e-8} psej={6*5.4e-8}
Nxq4n gqr c5 q vss nmos_lvt nfin=6 adej={6*7.29e-16} asej={6*7.29e-16} pdej={6*5.4e-8} psej={6*5.4e-8}
Nxq4p gqr c5b q vdd pmos_lvt nfin=6 adej={6*7.29e-16} asej={6*7.29e-16} pdej={6*5.4e-8} psej={6*5.4e-8}

* TAIL BIAS
* A half-size replica of a balanced cell sets the tail gate, so each tail carries twice the
* replica's current at the drain voltage the clock common mode leaves it (below 0.1 V at ss),
* not at the voltage of a diode.
Nbt1 pbt nb vss vss nmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nbt2 pbt pbt vdd vdd pmos_lvt nfin=2 adej={2*7.29e-16} asej={2*7.29e-16} pdej={2*5.4e-8} psej={2*5.4e-8}
Nbt3 nt pbt vdd vdd pmos_lvt nfin=4 adej={4*7.29e-16} asej={4*7.29e-16} pdej={4*5.4e-8} psej={4*5.4e-8}
Rcm1 i ckcm {20e3*rfactor}
Rcm2 ib ckcm {20e3*rfactor}
Ccm ckcm vss {50e-15*cfactor}
Nrp nt ckcm rsi vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8} $ one side of a balanced pair
Nrs rsi vdd rs vss nmos_lvt nfin=6 adej={6*7.29e-16} asej={6*7.29e-16} pdej={6*5.4e-8} psej={6*5.4e-8}
Nrt rs nt vss vss nmos_lvt nfin=16 adej={16*7.29e-16} asej={16*7.29e-16} pdej={16*5.4e-8} psej={16*5.4e-8}

* UNIT CELLS 0 TO 14
Nt0 s0 nt vss vss nmos_lvt nfin=32 adej={32*7.29e-16} asej={32*7.29e-16} pdej={32*5.4e-8} psej={32*5.4e-8} $ twice the replica tail
Nwi0 si0 mb1 s0 vss nmos_lvt nfin=12 adej={12*7.29e-16} asej={12*7.29e-16} pdej={12*5.4e-8} psej={12*5.4e-8} $ about 30 mV drop
Nwq0 sq0 m1 s0 vss nmos_lvt nfin=12 adej={12*7.29e-16} asej={12*7.29e-16} pdej={12*5.4e-8} psej={12*5.4e-8}
Nil0 outn gil si0 vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8} $ 27 uA a fin, so the cell current follows the sine over most of its swing
Nir0 outp gir si0 vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nql0 outn gql sq0 vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nqr0 outp gqr sq0 vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nt1 s1 nt vss vss nmos_lvt nfin=32 adej={32*7.29e-16} asej={32*7.29e-16} pdej={32*5.4e-8} psej={32*5.4e-8}
Nwi1 si1 mb2 s1 vss nmos_lvt nfin=12 adej={12*7.29e-16} asej={12*7.29e-16} pdej={12*5.4e-8} psej={12*5.4e-8}
Nwq1 sq1 m2 s1 vss nmos_lvt nfin=12 adej={12*7.29e-16} asej={12*7.29e-16} pdej={12*5.4e-8} psej={12*5.4e-8}
Nil1 outn gil si1 vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nir1 outp gir si1 vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nql1 outn gql sq1 vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nqr1 outp gqr sq1 vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nt2 s2 nt vss vss nmos_lvt nfin=32 adej={32*7.29e-16} asej={32*7.29e-16} pdej={32*5.4e-8} psej={32*5.4e-8}
Nwi2 si2 mb3 s2 vss nmos_lvt nfin=12 adej={12*7.29e-16} asej={12*7.29e-16} pdej={12*5.4e-8} psej={12*5.4e-8}
Nwq2 sq2 m3 s2 vss nmos_lvt nfin=12 adej={12*7.29e-16} asej={12*7.29e-16} pdej={12*5.4e-8} psej={12*5.4e-8}
Nil2 outn gil si2 vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nir2 outp gir si2 vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nql2 outn gql sq2 vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nqr2 outp gqr sq2 vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nt3 s3 nt vss vss nmos_lvt nfin=32 adej={32*7.29e-16} asej={32*7.29e-16} pdej={32*5.4e-8} psej={32*5.4e-8}
Nwi3 si3 mb4 s3 vss nmos_lvt nfin=12 adej={12*7.29e-16} asej={12*7.29e-16} pdej={12*5.4e-8} psej={12*5.4e-8}
Nwq3 sq3 m4 s3 vss nmos_lvt nfin=12 adej={12*7.29e-16} asej={12*7.29e-16} pdej={12*5.4e-8} psej={12*5.4e-8}
Nil3 outn gil si3 vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nir3 outp gir si3 vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nql3 outn gql sq3 vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nqr3 outp gqr sq3 vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nt4 s4 nt vss vss nmos_lvt nfin=32 adej={32*7.29e-16} asej={32*7.29e-16} pdej={32*5.4e-8} psej={32*5.4e-8}
Nwi4 si4 mb5 s4 vss nmos_lvt nfin=12 adej={12*7.29e-16} asej={12*7.29e-16} pdej={12*5.4e-8} psej={12*5.4e-8}
Nwq4 sq4 m5 s4 vss nmos_lvt nfin=12 adej={12*7.29e-16} asej={12*7.29e-16} pdej={12*5.4e-8} psej={12*5.4e-8}
Nil4 outn gil si4 vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nir4 outp gir si4 vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nql4 outn gql sq4 vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nqr4 outp gqr sq4 vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nt5 s5 nt vss vss nmos_lvt nfin=32 adej={32*7.29e-16} asej={32*7.29e-16} pdej={32*5.4e-8} psej={32*5.4e-8}
Nwi5 si5 mb6 s5 vss nmos_lvt nfin=12 adej={12*7.29e-16} asej={12*7.29e-16} pdej={12*5.4e-8} psej={12*5.4e-8}
Nwq5 sq5 m6 s5 vss nmos_lvt nfin=12 adej={12*7.29e-16} asej={12*7.29e-16} pdej={12*5.4e-8} psej={12*5.4e-8}
Nil5 outn gil si5 vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nir5 outp gir si5 vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nql5 outn gql sq5 vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nqr5 outp gqr sq5 vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nt6 s6 nt vss vss nmos_lvt nfin=32 adej={32*7.29e-16} asej={32*7.29e-16} pdej={32*5.4e-8} psej={32*5.4e-8}
Nwi6 si6 mb7 s6 vss nmos_lvt nfin=12 adej={12*7.29e-16} asej={12*7.29e-16} pdej={12*5.4e-8} psej={12*5.4e-8}
Nwq6 sq6 m7 s6 vss nmos_lvt nfin=12 adej={12*7.29e-16} asej={12*7.29e-16} pdej={12*5.4e-8} psej={12*5.4e-8}
Nil6 outn gil si6 vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nir6 outp gir si6 vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nql6 outn gql sq6 vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nqr6 outp gqr sq6 vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nt7 s7 nt vss vss nmos_lvt nfin=32 adej={32*7.29e-16} asej={32*7.29e-16} pdej={32*5.4e-8} psej={32*5.4e-8}
Nwi7 si7 c3b s7 vss nmos_lvt nfin=12 adej={12*7.29e-16} asej={12*7.29e-16} pdej={12*5.4e-8} psej={12*5.4e-8}
Nwq7 sq7 c3 s7 vss nmos_lvt nfin=12 adej={12*7.29e-16} asej={12*7.29e-16} pdej={12*5.4e-8} psej={12*5.4e-8}
Nil7 outn gil si7 vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nir7 outp gir si7 vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nql7 outn gql sq7 vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nqr7 outp gqr sq7 vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nt8 s8 nt vss vss nmos_lvt nfin=32 adej={32*7.29e-16} asej={32*7.29e-16} pdej={32*5.4e-8} psej={32*5.4e-8}
Nwi8 si8 mb9 s8 vss nmos_lvt nfin=12 adej={12*7.29e-16} asej={12*7.29e-16} pdej={12*5.4e-8} psej={12*5.4e-8}
Nwq8 sq8 m9 s8 vss nmos_lvt nfin=12 adej={12*7.29e-16} asej={12*7.29e-16} pdej={12*5.4e-8} psej={12*5.4e-8}
Nil8 outn gil si8 vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nir8 outp gir si8 vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nql8 outn gql sq8 vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nqr8 outp gqr sq8 vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nt9 s9 nt vss vss nmos_lvt nfin=32 adej={32*7.29e-16} asej={32*7.29e-16} pdej={32*5.4e-8} psej={32*5.4e-8}
Nwi9 si9 mb10 s9 vss nmos_lvt nfin=12 adej={12*7.29e-16} asej={12*7.29e-16} pdej={12*5.4e-8} psej={12*5.4e-8}
Nwq9 sq9 m10 s9 vss nmos_lvt nfin=12 adej={12*7.29e-16} asej={12*7.29e-16} pdej={12*5.4e-8} psej={12*5.4e-8}
Nil9 outn gil si9 vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nir9 outp gir si9 vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nql9 outn gql sq9 vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nqr9 outp gqr sq9 vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nt10 s10 nt vss vss nmos_lvt nfin=32 adej={32*7.29e-16} asej={32*7.29e-16} pdej={32*5.4e-8} psej={32*5.4e-8}
Nwi10 si10 mb11 s10 vss nmos_lvt nfin=12 adej={12*7.29e-16} asej={12*7.29e-16} pdej={12*5.4e-8} psej={12*5.4e-8}
Nwq10 sq10 m11 s10 vss nmos_lvt nfin=12 adej={12*7.29e-16} asej={12*7.29e-16} pdej={12*5.4e-8} psej={12*5.4e-8}
Nil10 outn gil si10 vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nir10 outp gir si10 vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nql10 outn gql sq10 vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nqr10 outp gqr sq10 vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nt11 s11 nt vss vss nmos_lvt nfin=32 adej={32*7.29e-16} asej={32*7.29e-16} pdej={32*5.4e-8} psej={32*5.4e-8}
Nwi11 si11 mb12 s11 vss nmos_lvt nfin=12 adej={12*7.29e-16} asej={12*7.29e-16} pdej={12*5.4e-8} psej={12*5.4e-8}
Nwq11 sq11 m12 s11 vss nmos_lvt nfin=12 adej={12*7.29e-16} asej={12*7.29e-16} pdej={12*5.4e-8} psej={12*5.4e-8}
Nil11 outn gil si11 vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nir11 outp gir si11 vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nql11 outn gql sq11 vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nqr11 outp gqr sq11 vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nt12 s12 nt vss vss nmos_lvt nfin=32 adej={32*7.29e-16} asej={32*7.29e-16} pdej={32*5.4e-8} psej={32*5.4e-8}
Nwi12 si12 mb13 s12 vss nmos_lvt nfin=12 adej={12*7.29e-16} asej={12*7.29e-16} pdej={12*5.4e-8} psej={12*5.4e-8}
Nwq12 sq12 m13 s12 vss nmos_lvt nfin=12 adej={12*7.29e-16} asej={12*7.29e-16} pdej={12*5.4e-8} psej={12*5.4e-8}
Nil12 outn gil si12 vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nir12 outp gir si12 vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nql12 outn gql sq12 vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nqr12 outp gqr sq12 vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nt13 s13 nt vss vss nmos_lvt nfin=32 adej={32*7.29e-16} asej={32*7.29e-16} pdej={32*5.4e-8} psej={32*5.4e-8}
Nwi13 si13 mb14 s13 vss nmos_lvt nfin=12 adej={12*7.29e-16} asej={12*7.29e-16} pdej={12*5.4e-8} psej={12*5.4e-8}
Nwq13 sq13 m14 s13 vss nmos_lvt nfin=12 adej={12*7.29e-16} asej={12*7.29e-16} pdej={12*5.4e-8} psej={12*5.4e-8}
Nil13 outn gil si13 vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nir13 outp gir si13 vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nql13 outn gql sq13 vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nqr13 outp gqr sq13 vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nt14 s14 nt vss vss nmos_lvt nfin=32 adej={32*7.29e-16} asej={32*7.29e-16} pdej={32*5.4e-8} psej={32*5.4e-8}
Nwi14 si14 mb15 s14 vss nmos_lvt nfin=12 adej={12*7.29e-16} asej={12*7.29e-16} pdej={12*5.4e-8} psej={12*5.4e-8}
Nwq14 sq14 m15 s14 vss nmos_lvt nfin=12 adej={12*7.29e-16} asej={12*7.29e-16} pdej={12*5.4e-8} psej={12*5.4e-8}
Nil14 outn gil si14 vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nir14 outp gir si14 vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nql14 outn gql sq14 vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nqr14 outp gqr sq14 vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}

* UNIT CELL 15
* Cell 15 moves at every quadrant boundary, so it steers through its own pairs on c5 then c4.
Nt15 s15 nt vss vss nmos_lvt nfin=32 adej={32*7.29e-16} asej={32*7.29e-16} pdej={32*5.4e-8} psej={32*5.4e-8}
Nw15a a15 c5b s15 vss nmos_lvt nfin=12 adej={12*7.29e-16} asej={12*7.29e-16} pdej={12*5.4e-8} psej={12*5.4e-8} $ two switches in series, each about 30 mV
Nw15b b15 c5 s15 vss nmos_lvt nfin=12 adej={12*7.29e-16} asej={12*7.29e-16} pdej={12*5.4e-8} psej={12*5.4e-8}
Nw15c sip c4b a15 vss nmos_lvt nfin=12 adej={12*7.29e-16} asej={12*7.29e-16} pdej={12*5.4e-8} psej={12*5.4e-8}
Nw15d sqp c4 a15 vss nmos_lvt nfin=12 adej={12*7.29e-16} asej={12*7.29e-16} pdej={12*5.4e-8} psej={12*5.4e-8}
Nw15e sim c4 b15 vss nmos_lvt nfin=12 adej={12*7.29e-16} asej={12*7.29e-16} pdej={12*5.4e-8} psej={12*5.4e-8}
Nw15f sqm c4b b15 vss nmos_lvt nfin=12 adej={12*7.29e-16} asej={12*7.29e-16} pdej={12*5.4e-8} psej={12*5.4e-8}
Nc15a outn i sip vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8} $ same unit pair
Nc15b outp ib sip vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nc15c outn q sqp vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nc15d outp qb sqp vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nc15e outp i sim vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nc15f outn ib sim vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nc15g outp q sqm vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}
Nc15h outn qb sqm vss nmos_lvt nfin=3 adej={3*7.29e-16} asej={3*7.29e-16} pdej={3*5.4e-8} psej={3*5.4e-8}

* LOADS
Rlp vdd outp {470*rfactor} $ output common mode near 0.44 V at tt
Rln vdd outn {470*rfactor}

* WIRE LOADS
Cw0 c1b 0 {cwire*cfactor}
Cw1 c2b 0 {cwire*cfactor}
Cw2 c3b 0 {cwire*cfactor}
Cw3 c4b 0 {cwire*cfactor}
Cw4 c5b 0 {cwire*cfactor}
Cw5 l2n1 0 {cwire*cfactor}
Cw6 d2ax 0 {cwire*cfactor}
Cw7 l2p3 0 {cwire*cfactor}
Cw8 d2bx 0 {cwire*cfactor}
Cw9 l2p1 0 {cwire*cfactor}
Cw10 l2n3 0 {cwire*cfactor}
Cw11 l3p1 0 {cwire*cfactor}
Cw12 d3n1x 0 {cwire*cfactor}
Cw13 l3p2 0 {cwire*cfactor}
Cw14 d3n2x 0 {cwire*cfactor}
Cw15 l3p3 0 {cwire*cfactor}
Cw16 d3n3x 0 {cwire*cfactor}
Cw17 l3p5 0 {cwire*cfactor}
Cw18 d3r5x 0 {cwire*cfactor}
Cw19 l3p6 0 {cwire*cfactor}
Cw20 d3r6x 0 {cwire*cfactor}
Cw21 l3p7 0 {cwire*cfactor}
Cw22 d3r7x 0 {cwire*cfactor}
Cw23 l3n1 0 {cwire*cfactor}
Cw24 l3n2 0 {cwire*cfactor}
Cw25 l3n3 0 {cwire*cfactor}
Cw26 l3n5 0 {cwire*cfactor}
Cw27 l3n6 0 {cwire*cfactor}
Cw28 l3n7 0 {cwire*cfactor}
Cw29 m1 0 {cwire*cfactor}
Cw30 d4n1x 0 {cwire*cfactor}
Cw31 m2 0 {cwire*cfactor}
Cw32 d4n2x 0 {cwire*cfactor}
Cw33 m3 0 {cwire*cfactor}
Cw34 d4n3x 0 {cwire*cfactor}
Cw35 m4 0 {cwire*cfactor}
Cw36 d4n4x 0 {cwire*cfactor}
Cw37 m5 0 {cwire*cfactor}
Cw38 d4n5x 0 {cwire*cfactor}
Cw39 m6 0 {cwire*cfactor}
Cw40 d4n6x 0 {cwire*cfactor}
Cw41 m7 0 {cwire*cfactor}
Cw42 d4n7x 0 {cwire*cfactor}
Cw43 m9 0 {cwire*cfactor}
Cw44 d4r9x 0 {cwire*cfactor}
Cw45 m10 0 {cwire*cfactor}
Cw46 d4r10x 0 {cwire*cfactor}
Cw47 m11 0 {cwire*cfactor}
Cw48 d4r11x 0 {cwire*cfactor}
Cw49 m12 0 {cwire*cfactor}
Cw50 d4r12x 0 {cwire*cfactor}
Cw51 m13 0 {cwire*cfactor}
Cw52 d4r13x 0 {cwire*cfactor}
Cw53 m14 0 {cwire*cfactor}
Cw54 d4r14x 0 {cwire*cfactor}
Cw55 m15 0 {cwire*cfactor}
Cw56 d4r15x 0 {cwire*cfactor}
Cw57 mb1 0 {cwire*cfactor}
Cw58 mb2 0 {cwire*cfactor}
Cw59 mb3 0 {cwire*cfactor}
Cw60 mb4 0 {cwire*cfactor}
Cw61 mb5 0 {cwire*cfactor}
Cw62 mb6 0 {cwire*cfactor}
Cw63 mb7 0 {cwire*cfactor}
Cw64 mb9 0 {cwire*cfactor}
Cw65 mb10 0 {cwire*cfactor}
Cw66 mb11 0 {cwire*cfactor}
Cw67 mb12 0 {cwire*cfactor}
Cw68 mb13 0 {cwire*cfactor}
Cw69 mb14 0 {cwire*cfactor}
Cw70 mb15 0 {cwire*cfactor}
Cw71 gil 0 {cwire*cfactor}
Cw72 gir 0 {cwire*cfactor}
Cw73 gql 0 {cwire*cfactor}
Cw74 gqr 0 {cwire*cfactor}
Cw75 s0 0 {cwire*cfactor}
Cw76 si0 0 {cwire*cfactor}
Cw77 sq0 0 {cwire*cfactor}
Cw78 s1 0 {cwire*cfactor}
Cw79 si1 0 {cwire*cfactor}
Cw80 sq1 0 {cwire*cfactor}
Cw81 s2 0 {cwire*cfactor}
Cw82 si2 0 {cwire*cfactor}
Cw83 sq2 0 {cwire*cfactor}
Cw84 s3 0 {cwire*cfactor}
Cw85 si3 0 {cwire*cfactor}
Cw86 sq3 0 {cwire*cfactor}
Cw87 s4 0 {cwire*cfactor}
Cw88 si4 0 {cwire*cfactor}
Cw89 sq4 0 {cwire*cfactor}
Cw90 s5 0 {cwire*cfactor}
Cw91 si5 0 {cwire*cfactor}
Cw92 sq5 0 {cwire*cfactor}
Cw93 s6 0 {cwire*cfactor}
Cw94 si6 0 {cwire*cfactor}
Cw95 sq6 0 {cwire*cfactor}
Cw96 s7 0 {cwire*cfactor}
Cw97 si7 0 {cwire*cfactor}
Cw98 sq7 0 {cwire*cfactor}
Cw99 s8 0 {cwire*cfactor}
Cw100 si8 0 {cwire*cfactor}
Cw101 sq8 0 {cwire*cfactor}
Cw102 s9 0 {cwire*cfactor}
Cw103 si9 0 {cwire*cfactor}
Cw104 sq9 0 {cwire*cfactor}
Cw105 s10 0 {cwire*cfactor}
Cw106 si10 0 {cwire*cfactor}
Cw107 sq10 0 {cwire*cfactor}
Cw108 s11 0 {cwire*cfactor}
Cw109 si11 0 {cwire*cfactor}
Cw110 sq11 0 {cwire*cfactor}
Cw111 s12 0 {cwire*cfactor}
Cw112 si12 0 {cwire*cfactor}
Cw113 sq12 0 {cwire*cfactor}
Cw114 s13 0 {cwire*cfactor}
Cw115 si13 0 {cwire*cfactor}
Cw116 sq13 0 {cwire*cfactor}
Cw117 s14 0 {cwire*cfactor}
Cw118 si14 0 {cwire*cfactor}
Cw119 sq14 0 {cwire*cfactor}
Cw120 s15 0 {cwire*cfactor}
Cw121 a15 0 {cwire*cfactor}
Cw122 b15 0 {cwire*cfactor}
Cw123 sip 0 {cwire*cfactor}
Cw124 sqp 0 {cwire*cfactor}
Cw125 sim 0 {cwire*cfactor}
Cw126 sqm 0 {cwire*cfactor}
Cw127 outp 0 {cwire*cfactor}
Cw128 outn 0 {cwire*cfactor}
Cw129 pbt 0 {cwire*cfactor}
Cw130 nt 0 {cwire*cfactor}
Cw131 ckcm 0 {cwire*cfactor}
Cw132 rsi 0 {cwire*cfactor}
Cw133 rs 0 {cwire*cfactor}
.ends pi
