.subckt dc_loop sense ref fast mid preset sink nb vdd vss

* CONTROL INVERTERS
Nfbp fastb fast vdd vdd pmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfbn fastb fast vss vss nmos_lvt nfin=1 adej=7.29e-16 asej=7.29e-16 pdej=5.4e-08 psej=5.4e-08
Npbp presetb preset vdd vdd pmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Npbn presetb preset vss vss nmos_lvt nfin=1 adej=7.29e-16 asej=7.29e-16 pdej=5.4e-08 psej=5.4e-08

* FAST ENABLE
* Preset overrides fast, or the fast tail overpowers the preset switches.
Nfop1 fastonb fast vdd vdd pmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfop2 fastonb presetb vdd vdd pmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfon1 fastonb fast xfaston vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfon2 xfaston presetb vss vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfoip faston fastonb vdd vdd pmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfoin faston fastonb vss vss nmos_lvt nfin=1 adej=7.29e-16 asej=7.29e-16 pdej=5.4e-08 psej=5.4e-08

* AVERAGING FILTERS
* 5.3 MHz normal and 160 MHz fast. The normal pole sits ten times above the loop crossover at
* 1 mA, since a closer pole peaks the loop's high-pass response.
Rsa sense smid {10e3*rfactor}
Rsb smid avg {290e3*rfactor}
Cs avg vss {100e-15*cfactor}
Nfsn smid fast avg vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfsp smid fastb avg vdd pmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
* ref carries data picked up through the s2d pair, so it is filtered and bypassed alike. Without
* the bypass, the 0.17 V step of s1 at the start of fast mode kicked rflt by 6.6 mV through Nb's
* gate, and the 100 ns filter held that error through most of fast mode.
Rra ref rmid {10e3*rfactor}
Rrb rmid rflt {990e3*rfactor}
Cr rflt vss {100e-15*cfactor}
Nfrn rmid fast rflt vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfrp rmid fastb rflt vdd pmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07

* SLOW TAIL REFERENCE
* 9 uA divided by 64 for the normal-mode tail.
Ndv1 pdiv nb vss vss nmos_lvt nfin=1 adej=7.29e-16 asej=7.29e-16 pdej=5.4e-08 psej=5.4e-08
Ndv2 pdiv pdiv vdd vdd pmos_lvt nfin=64 adej=4.666e-14 asej=4.666e-14 pdej=3.456e-06 psej=3.456e-06

* OTA FIRST STAGE
* PMOS input, because under the 0.49 V TIA output an NMOS pair and its loads would share 0.21 V
* at ss. Weak inversion at 0.07 uA a side. Each load is a stack of 32 two-fin devices. The
* drain-end device has VDS equal to its VGS, so it needs 35 nA a fin to stay 50 mV above VDSAT
* at ss, and the length of the stack buys the matching that the narrow devices lack.
Na d1 avg s1 vdd pmos_lvt nfin=450 adej=3.281e-13 asej=3.281e-13 pdej=2.43e-05 psej=2.43e-05
Nb o1 rflt s1 vdd pmos_lvt nfin=450 adej=3.281e-13 asej=3.281e-13 pdej=2.43e-05 psej=2.43e-05
Nt1 s1 pdiv vdd vdd pmos_lvt nfin=1 adej=7.29e-16 asej=7.29e-16 pdej=5.4e-08 psej=5.4e-08
Nla1 xa1 d1 vss vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nla2 xa2 d1 xa1 vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nla3 xa3 d1 xa2 vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nla4 xa4 d1 xa3 vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nla5 xa5 d1 xa4 vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nla6 xa6 d1 xa5 vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nla7 xa7 d1 xa6 vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nla8 xa8 d1 xa7 vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nla9 xa9 d1 xa8 vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nla10 xa10 d1 xa9 vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nla11 xa11 d1 xa10 vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nla12 xa12 d1 xa11 vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nla13 xa13 d1 xa12 vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nla14 xa14 d1 xa13 vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nla15 xa15 d1 xa14 vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nla16 xa16 d1 xa15 vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nla17 xa17 d1 xa16 vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nla18 xa18 d1 xa17 vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nla19 xa19 d1 xa18 vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nla20 xa20 d1 xa19 vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nla21 xa21 d1 xa20 vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nla22 xa22 d1 xa21 vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nla23 xa23 d1 xa22 vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nla24 xa24 d1 xa23 vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nla25 xa25 d1 xa24 vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nla26 xa26 d1 xa25 vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nla27 xa27 d1 xa26 vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nla28 xa28 d1 xa27 vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nla29 xa29 d1 xa28 vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nla30 xa30 d1 xa29 vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nla31 xa31 d1 xa30 vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nla32 d1 d1 xa31 vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nlb1 xb1 d1 vss vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nlb2 xb2 d1 xb1 vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nlb3 xb3 d1 xb2 vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nlb4 xb4 d1 xb3 vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nlb5 xb5 d1 xb4 vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nlb6 xb6 d1 xb5 vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nlb7 xb7 d1 xb6 vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nlb8 xb8 d1 xb7 vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nlb9 xb9 d1 xb8 vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nlb10 xb10 d1 xb9 vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nlb11 xb11 d1 xb10 vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nlb12 xb12 d1 xb11 vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nlb13 xb13 d1 xb12 vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nlb14 xb14 d1 xb13 vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nlb15 xb15 d1 xb14 vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nlb16 xb16 d1 xb15 vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nlb17 xb17 d1 xb16 vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nlb18 xb18 d1 xb17 vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nlb19 xb19 d1 xb18 vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nlb20 xb20 d1 xb19 vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nlb21 xb21 d1 xb20 vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nlb22 xb22 d1 xb21 vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nlb23 xb23 d1 xb22 vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nlb24 xb24 d1 xb23 vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nlb25 xb25 d1 xb24 vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nlb26 xb26 d1 xb25 vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nlb27 xb27 d1 xb26 vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nlb28 xb28 d1 xb27 vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nlb29 xb29 d1 xb28 vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nlb30 xb30 d1 xb29 vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nlb31 xb31 d1 xb30 vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nlb32 o1 d1 xb31 vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07

* FAST MODE
* A second tail runs the first stage itself at 11 (ss) to 20 uA (ff) a side, so both modes
* balance on the same pair. The tail copies a 9 uA diode eight times and runs short of that at
* ss, where it has under 0.1 V. The mirror takes the extra current off d1 and o1 through
* switches. Its gate is taken from d1 beyond the current switch and it runs near the density of
* the load stacks, so d1 stays within 14 mV of its normal-mode level. The replica holds that
* level on its gate through fast mode.
Ngf1 gfp nb xgf vss nmos_lvt nfin=1 adej=7.29e-16 asej=7.29e-16 pdej=5.4e-08 psej=5.4e-08
Ngf2 xgf faston vss vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Ngfd gfp gfp vdd vdd pmos_lvt nfin=1 adej=7.29e-16 asej=7.29e-16 pdej=5.4e-08 psej=5.4e-08
Ngfu gfp faston vdd vdd pmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nft s1 gfp vdd vdd pmos_lvt nfin=8 adej=5.832e-15 asej=5.832e-15 pdej=4.32e-07 psej=4.32e-07
Nmfa da gfn vss vss nmos_lvt nfin=10 adej=7.29e-15 asej=7.29e-15 pdej=5.4e-07 psej=5.4e-07
Nmfb db gfn vss vss nmos_lvt nfin=10 adej=7.29e-15 asej=7.29e-15 pdej=5.4e-07 psej=5.4e-07
Nsfa da faston d1 vss nmos_lvt nfin=8 adej=5.832e-15 asej=5.832e-15 pdej=4.32e-07 psej=4.32e-07
Nsfb db faston o1 vss nmos_lvt nfin=8 adej=5.832e-15 asej=5.832e-15 pdej=4.32e-07 psej=4.32e-07
Nsga gfn faston d1 vss nmos_lvt nfin=4 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nsgd vss vss o1 vss nmos_lvt nfin=4 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07    $ matches Nsga's leakage on o1
Npua gfn fastonb vss vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Npuc da fastonb vss vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Npub db fastonb vss vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07

* OTA SECOND STAGE, INTEGRATOR
* The load mirrors a replica of Npc biased at d1, so stage 2 balances with o1 at d1 at any
* corner and stage 1 carries no systematic offset. About 45 to 75 uA. The replica sees d1 through
* an 8 kHz RC, or d1 would reach the sink gate around the integrator. Rrd brings Nrp's drain
* down near Npc's, which trims the systematic offset that fast mode, with its low first-stage
* gain, would see.
Rrp d1 grp {2e6*rfactor}
Crp grp vss {10e-12*cfactor}
Nrp nrd grp xrp vss nmos_lvt nfin=4 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nrps xrp vdd vss vss nmos_lvt nfin=4 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07    $ matches Npcs
Nld nld nld vdd vdd pmos_lvt nfin=36 adej=2.624e-14 asej=2.624e-14 pdej=1.944e-06 psej=1.944e-06
Npc sg o1 xpc vss nmos_lvt nfin=40 adej=2.916e-14 asej=2.916e-14 pdej=2.16e-06 psej=2.16e-06
Npcs xpc presetb vss vss nmos_lvt nfin=40 adej=2.916e-14 asej=2.916e-14 pdej=2.16e-06 psej=2.16e-06
Nl sg nlg vdd vdd pmos_lvt nfin=360 adej=2.624e-13 asej=2.624e-13 pdej=1.944e-05 psej=1.944e-05
Rrd nld nrd {40000*rfactor}
* The load mirror multiplies the replica's noise by 10, so its gate is filtered at 1.6 MHz.
Rlg nld nlg {100e3*rfactor}
Clg nlg vdd {1e-12*cfactor}
Rz o1 cz {700*rfactor}                $ moves the Miller zero out of the way
Cc cz sg {5e-12*cfactor}              $ sets both crossovers
Cl sg vss {1e-12*cfactor}             $ keeps stage 2 noise off the sink

* PRESET
* Balances stage 1, turns Npc off and hangs Npd on sg, which then carries the stage-2 load
* current. The sink starts at 46 to 84 uA, so fast mode starts near any input current.
Npsn o1 preset d1 vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Npsp o1 presetb d1 vdd pmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Npd sg sg pd vss nmos_lvt nfin=128 adej=9.331e-14 asej=9.331e-14 pdej=6.912e-06 psej=6.912e-06
Npsg pd preset vss vss nmos_lvt nfin=32 adej=2.333e-14 asej=2.333e-14 pdej=1.728e-06 psej=1.728e-06

* SINK
Nsk sink sg vss vss nmos_lvt nfin=80 adej=5.832e-14 asej=5.832e-14 pdej=4.32e-06 psej=4.32e-06    $ 1 mA at ss with 0.3 V across it

Cw1 grp 0 {cwire*cfactor}
Cw2 fastb 0 {cwire*cfactor}
Cw3 presetb 0 {cwire*cfactor}
Cw4 smid 0 {cwire*cfactor}
Cw5 avg 0 {cwire*cfactor}
Cw6 rmid 0 {cwire*cfactor}
Cw7 rflt 0 {cwire*cfactor}
Cw8 pdiv 0 {cwire*cfactor}
Cw9 s1 0 {cwire*cfactor}
Cw10 xa1 0 {cwire*cfactor}
Cw11 xa2 0 {cwire*cfactor}
Cw12 xa3 0 {cwire*cfactor}
Cw13 xa4 0 {cwire*cfactor}
Cw14 xa5 0 {cwire*cfactor}
Cw15 xa6 0 {cwire*cfactor}
Cw16 xa7 0 {cwire*cfactor}
Cw17 xa8 0 {cwire*cfactor}
Cw18 xa9 0 {cwire*cfactor}
Cw19 xa10 0 {cwire*cfactor}
Cw20 xa11 0 {cwire*cfactor}
Cw21 xa12 0 {cwire*cfactor}
Cw22 xa13 0 {cwire*cfactor}
Cw23 xa14 0 {cwire*cfactor}
Cw24 xa15 0 {cwire*cfactor}
Cw25 xa16 0 {cwire*cfactor}
Cw26 xa17 0 {cwire*cfactor}
Cw27 xa18 0 {cwire*cfactor}
Cw28 xa19 0 {cwire*cfactor}
Cw29 xa20 0 {cwire*cfactor}
Cw30 xa21 0 {cwire*cfactor}
Cw31 xa22 0 {cwire*cfactor}
Cw32 xa23 0 {cwire*cfactor}
Cw33 xa24 0 {cwire*cfactor}
Cw34 xa25 0 {cwire*cfactor}
Cw35 xa26 0 {cwire*cfactor}
Cw36 xa27 0 {cwire*cfactor}
Cw37 xa28 0 {cwire*cfactor}
Cw38 xa29 0 {cwire*cfactor}
Cw39 xa30 0 {cwire*cfactor}
Cw40 xa31 0 {cwire*cfactor}
Cw41 xb1 0 {cwire*cfactor}
Cw42 xb2 0 {cwire*cfactor}
Cw43 xb3 0 {cwire*cfactor}
Cw44 xb4 0 {cwire*cfactor}
Cw45 xb5 0 {cwire*cfactor}
Cw46 xb6 0 {cwire*cfactor}
Cw47 xb7 0 {cwire*cfactor}
Cw48 xb8 0 {cwire*cfactor}
Cw49 xb9 0 {cwire*cfactor}
Cw50 xb10 0 {cwire*cfactor}
Cw51 xb11 0 {cwire*cfactor}
Cw52 xb12 0 {cwire*cfactor}
Cw53 xb13 0 {cwire*cfactor}
Cw54 xb14 0 {cwire*cfactor}
Cw55 xb15 0 {cwire*cfactor}
Cw56 xb16 0 {cwire*cfactor}
Cw57 xb17 0 {cwire*cfactor}
Cw58 xb18 0 {cwire*cfactor}
Cw59 xb19 0 {cwire*cfactor}
Cw60 xb20 0 {cwire*cfactor}
Cw61 xb21 0 {cwire*cfactor}
Cw62 xb22 0 {cwire*cfactor}
Cw63 xb23 0 {cwire*cfactor}
Cw64 xb24 0 {cwire*cfactor}
Cw65 xb25 0 {cwire*cfactor}
Cw66 xb26 0 {cwire*cfactor}
Cw67 xb27 0 {cwire*cfactor}
Cw68 xb28 0 {cwire*cfactor}
Cw69 xb29 0 {cwire*cfactor}
Cw70 xb30 0 {cwire*cfactor}
Cw71 xb31 0 {cwire*cfactor}
Cw72 d1 0 {cwire*cfactor}
Cw73 o1 0 {cwire*cfactor}
Cw74 da 0 {cwire*cfactor}
Cw75 db 0 {cwire*cfactor}
Cw76 faston 0 {cwire*cfactor}
Cw77 fastonb 0 {cwire*cfactor}
Cw78 xfaston 0 {cwire*cfactor}
Cw79 nlg 0 {cwire*cfactor}
Cw80 gfn 0 {cwire*cfactor}
Cw81 nld 0 {cwire*cfactor}
Cw82 cz 0 {cwire*cfactor}
Cw83 sg 0 {cwire*cfactor}
Cw84 sink 0 {cwire*cfactor}
Cw85 gfp 0 {cwire*cfactor}
Cw86 xgf 0 {cwire*cfactor}
Cw87 xrp 0 {cwire*cfactor}
Cw88 xpc 0 {cwire*cfactor}
Cw89 pd 0 {cwire*cfactor}
Cw90 nrd 0 {cwire*cfactor}
.ends dc_loop
