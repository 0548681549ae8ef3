.subckt dc_loop sense ref fast preset sink nb vdd vss

* CONTROL INVERTERS
Nfbp fastb fast vdd vdd pmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfbn fastb fast vss vss nmos_lvt nfin=1 adej=7.29e-16 asej=7.29e-16 pdej=5.4e-08 psej=5.4e-08
Npbp presetb preset vdd vdd pmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Npbn presetb preset vss vss nmos_lvt nfin=1 adej=7.29e-16 asej=7.29e-16 pdej=5.4e-08 psej=5.4e-08

* FAST ENABLE
* Preset overrides fast, or the fast transconductor overpowers the preset switches.
Nfop1 fastonb fast vdd vdd pmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfop2 fastonb presetb vdd vdd pmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfon1 fastonb fast xfaston vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfon2 xfaston presetb vss vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfoip faston fastonb vdd vdd pmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfoin faston fastonb vss vss nmos_lvt nfin=1 adej=7.29e-16 asej=7.29e-16 pdej=5.4e-08 psej=5.4e-08

* AVERAGING FILTERS
* 5.3 MHz normal and 160 MHz fast. The normal pole sits ten times above the loop crossover at
* 1 mA, since a closer pole peaks the loop's high-pass response.
Rsa sense mid {10e3*rfactor}
Rsb mid avg {290e3*rfactor}
Cs avg vss {100e-15*cfactor}
Nfsn mid fast avg vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfsp mid fastb avg vdd pmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
* ref carries data picked up through the s2d pair, so it is filtered alike.
Rr ref rflt {1e6*rfactor}
Cr rflt vss {100e-15*cfactor}

* SLOW TAIL REFERENCE
* 10 uA divided by 32 for the normal-mode tails.
Ndv1 pdiv nb vss vss nmos_lvt nfin=1 adej=7.29e-16 asej=7.29e-16 pdej=5.4e-08 psej=5.4e-08
Ndv2 pdiv pdiv vdd vdd pmos_lvt nfin=32 adej=2.333e-14 asej=2.333e-14 pdej=1.728e-06 psej=1.728e-06
Ndv3 nslow pdiv vdd vdd pmos_lvt nfin=1 adej=7.29e-16 asej=7.29e-16 pdej=5.4e-08 psej=5.4e-08
Ndv4 nslow nslow vss vss nmos_lvt nfin=4 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07

* OTA FIRST STAGE
* Weak inversion at 0.08 uA a side gives gm near 2.5 uS at full intrinsic gain. The loads
* are stacks of six, for headroom under d1 and for matching.
Na d1 avg s1 vss nmos_lvt nfin=56 adej=4.082e-14 asej=4.082e-14 pdej=3.024e-06 psej=3.024e-06       $ about 2 mV sigma
Nb o1 rflt s1 vss nmos_lvt nfin=56 adej=4.082e-14 asej=4.082e-14 pdej=3.024e-06 psej=3.024e-06
Nt1 s1 nslow vss vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Npa1 xa1 d1 vdd vdd pmos_lvt nfin=10 adej=7.29e-15 asej=7.29e-15 pdej=5.4e-07 psej=5.4e-07
Npa2 xa2 d1 xa1 vdd pmos_lvt nfin=10 adej=7.29e-15 asej=7.29e-15 pdej=5.4e-07 psej=5.4e-07
Npa3 xa3 d1 xa2 vdd pmos_lvt nfin=10 adej=7.29e-15 asej=7.29e-15 pdej=5.4e-07 psej=5.4e-07
Npa4 xa4 d1 xa3 vdd pmos_lvt nfin=10 adej=7.29e-15 asej=7.29e-15 pdej=5.4e-07 psej=5.4e-07
Npa5 xa5 d1 xa4 vdd pmos_lvt nfin=10 adej=7.29e-15 asej=7.29e-15 pdej=5.4e-07 psej=5.4e-07
Npa6 d1 d1 xa5 vdd pmos_lvt nfin=10 adej=7.29e-15 asej=7.29e-15 pdej=5.4e-07 psej=5.4e-07
Npb1 xb1 d1 vdd vdd pmos_lvt nfin=10 adej=7.29e-15 asej=7.29e-15 pdej=5.4e-07 psej=5.4e-07
Npb2 xb2 d1 xb1 vdd pmos_lvt nfin=10 adej=7.29e-15 asej=7.29e-15 pdej=5.4e-07 psej=5.4e-07
Npb3 xb3 d1 xb2 vdd pmos_lvt nfin=10 adej=7.29e-15 asej=7.29e-15 pdej=5.4e-07 psej=5.4e-07
Npb4 xb4 d1 xb3 vdd pmos_lvt nfin=10 adej=7.29e-15 asej=7.29e-15 pdej=5.4e-07 psej=5.4e-07
Npb5 xb5 d1 xb4 vdd pmos_lvt nfin=10 adej=7.29e-15 asej=7.29e-15 pdej=5.4e-07 psej=5.4e-07
Npb6 o1 d1 xb5 vdd pmos_lvt nfin=10 adej=7.29e-15 asej=7.29e-15 pdej=5.4e-07 psej=5.4e-07

* FAST TRANSCONDUCTOR
* On only in fast mode, in parallel with the first stage on d1 and o1. Degenerated, so that
* it slews 64 uA into Cc at a gm near 0.25 mS. Its mirror hangs off d1 and o1 through
* switches, which keep its leakage, larger than the first stage's current when hot, off
* those nodes in normal mode. The mirror gate is taken from d1 beyond the current switch
* and the mirror runs in weak inversion like the stage-1 loads, so d1 keeps its normal-mode
* level in fast mode. The replica holds that level on its gate through fast mode, and a d1
* that moved would leave the loop off its normal-mode balance at release.
Nfa d1 avg sfa vss nmos_lvt nfin=16 adej=1.166e-14 asej=1.166e-14 pdej=8.64e-07 psej=8.64e-07
Nfb o1 rflt sfb vss nmos_lvt nfin=16 adej=1.166e-14 asej=1.166e-14 pdej=8.64e-07 psej=8.64e-07
Rfd sfa sfb {4e3*rfactor}
Ntfa sfa gf vss vss nmos_lvt nfin=4 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Ntfb sfb gf vss vss nmos_lvt nfin=4 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Ngfn nb faston gf vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Ngfp nb fastonb gf vdd pmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Ngfz gf fastonb vss vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Npfa da gfp vdd vdd pmos_lvt nfin=512 adej=3.732e-13 asej=3.732e-13 pdej=2.765e-05 psej=2.765e-05
Npfb db gfp vdd vdd pmos_lvt nfin=512 adej=3.732e-13 asej=3.732e-13 pdej=2.765e-05 psej=2.765e-05
Nsfa da fastonb d1 vdd pmos_lvt nfin=8 adej=5.832e-15 asej=5.832e-15 pdej=4.32e-07 psej=4.32e-07
Nsfb db fastonb o1 vdd pmos_lvt nfin=8 adej=5.832e-15 asej=5.832e-15 pdej=4.32e-07 psej=4.32e-07
Nsga gfp fastonb d1 vdd pmos_lvt nfin=4 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nsgd vdd vdd o1 vdd pmos_lvt nfin=4 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07      $ matches Nsga's leakage on o1
Npua gfp faston vdd vdd pmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Npuc da faston vdd vdd pmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Npub db faston vdd vdd pmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07

* OTA SECOND STAGE, INTEGRATOR
* The load mirrors a replica of Npc biased at d1, so stage 2 balances with o1 at d1 at any
* corner and stage 1 carries no systematic offset. About 50 uA. The replica sees d1 through
* an 8 kHz RC, or d1 would reach the sink gate around the integrator.
Rrp d1 grp {2e6*rfactor}
Crp grp vdd {10e-12*cfactor}
Nrp nld grp vdd vdd pmos_lvt nfin=6 adej=4.374e-15 asej=4.374e-15 pdej=3.24e-07 psej=3.24e-07
Nld nld nld vss vss nmos_lvt nfin=1 adej=7.29e-16 asej=7.29e-16 pdej=5.4e-08 psej=5.4e-08
Npc sg o1 vdd vdd pmos_lvt nfin=480 adej=3.499e-13 asej=3.499e-13 pdej=2.592e-05 psej=2.592e-05
Nl sg nlg vss vss nmos_lvt nfin=80 adej=5.832e-14 asej=5.832e-14 pdej=4.32e-06 psej=4.32e-06
* The load mirror multiplies the replica's noise by 80, so its gate is filtered at 1.6 MHz.
Rlg nld nlg {100e3*rfactor}
Clg nlg vss {1e-12*cfactor}
Rz o1 cz {700*rfactor}                $ moves the Miller zero out of the way
Cc cz sg {5e-12*cfactor}              $ sets both crossovers
Cl sg vss {1e-12*cfactor}             $ keeps stage 2 noise off the sink

* PRESET
* Balances stage 1 and ties sg to Nl's gate, which holds stage 2 at its own balance with the
* sink near 30 uA. Fast mode then starts close to any input current, where from a sink held
* off it spent most of its time bringing sg up to threshold.
Npsn o1 preset d1 vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Npsp o1 presetb d1 vdd pmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Npsg sg preset nlg vss nmos_lvt nfin=8 adej=5.832e-15 asej=5.832e-15 pdej=4.32e-07 psej=4.32e-07

* SINK
Nsk sink sg vss vss nmos_lvt nfin=64 adej=4.666e-14 asej=4.666e-14 pdej=3.456e-06 psej=3.456e-06    $ 1 mA at ss with 0.3 V across it

Cw1 grp 0 {cwire*cfactor}
Cw2 fastb 0 {cwire*cfactor}
Cw3 presetb 0 {cwire*cfactor}
Cw4 mid 0 {cwire*cfactor}
Cw5 avg 0 {cwire*cfactor}
Cw6 rflt 0 {cwire*cfactor}
Cw7 pdiv 0 {cwire*cfactor}
Cw8 nslow 0 {cwire*cfactor}
Cw9 s1 0 {cwire*cfactor}
Cw10 xa1 0 {cwire*cfactor}
Cw11 xa2 0 {cwire*cfactor}
Cw12 xa3 0 {cwire*cfactor}
Cw13 xb1 0 {cwire*cfactor}
Cw14 xb2 0 {cwire*cfactor}
Cw15 xb3 0 {cwire*cfactor}
Cw16 xa4 0 {cwire*cfactor}
Cw17 xa5 0 {cwire*cfactor}
Cw18 xb4 0 {cwire*cfactor}
Cw19 xb5 0 {cwire*cfactor}
Cw20 d1 0 {cwire*cfactor}
Cw21 o1 0 {cwire*cfactor}
Cw22 da 0 {cwire*cfactor}
Cw23 db 0 {cwire*cfactor}
Cw24 sfa 0 {cwire*cfactor}
Cw30 sfb 0 {cwire*cfactor}
Cw31 faston 0 {cwire*cfactor}
Cw32 fastonb 0 {cwire*cfactor}
Cw33 xfaston 0 {cwire*cfactor}
Cw34 nlg 0 {cwire*cfactor}
Cw35 gfp 0 {cwire*cfactor}
Cw25 gf 0 {cwire*cfactor}
Cw26 nld 0 {cwire*cfactor}
Cw27 cz 0 {cwire*cfactor}
Cw28 sg 0 {cwire*cfactor}
Cw29 sink 0 {cwire*cfactor}
.ends dc_loop
