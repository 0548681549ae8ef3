.subckt lane in iref i q ib qb
+ cd0 cd1 cd2 cd3 cd4 cd5 ce0 ce1 ce2 ce3 ce4 ce5
+ td0_0 td0_1 td0_2 td0_3 td0_4 td0_5 td1_0 td1_1 td1_2 td1_3 td1_4 td1_5
+ te0_0 te0_1 te0_2 te0_3 te0_4 te0_5 te1_0 te1_1 te1_2 te1_3 te1_4 te1_5
+ dc_preset dc_fast dc_mid mute
+ din0 din1 din2 din3 din4 din5 din6 din7 ein0 ein1 ein2 ein3 ein4 ein5 ein6 ein7 clk_hs vdd vdds vss

* PAD
* Every other net here gets its wire load from the block that drives it.
Cpad in vss {150e-15*cfactor}
Cw1 in vss {cwire*cfactor}

* BIAS
Xbias iref nb_tia nb_cml nb_ota vdd vss bias

* FRONT END
Xtia in tout nb_tia vdd vss tia_rgc
Xrep ref nb_tia vdd vss tia_replica
Xdc tout ref dc_fast dc_mid dc_preset in nb_ota vdd vss dc_loop
Xs2d tout ref mute s2p s2n nb_cml vdd vss s2d
Xpa s2p s2n pop pon nb_cml vdd vss postamp

* SLICERS
* The sampler (slicers, demux, dividers) runs from vdds. A bench can hold it at 0 V while the
* operating point is solved, since a clocked latch balanced on a few mV has no reliable DC solution.
Xd0 pop pon ck0 td0_0 td0_1 td0_2 td0_3 td0_4 td0_5 d0p d0n vdds vss slicer
Xd1 pop pon ck180 td1_0 td1_1 td1_2 td1_3 td1_4 td1_5 d1p d1n vdds vss slicer
Xe0 pop pon ck90 te0_0 te0_1 te0_2 te0_3 te0_4 te0_5 e0p e0n vdds vss slicer
Xe1 pop pon ck270 te1_0 te1_1 te1_2 te1_3 te1_4 te1_5 e1p e1n vdds vss slicer

* CLOCK PATH
Xpid i q ib qb cd0 cd1 cd2 cd3 cd4 cd5 pidp pidn nb_cml vdd vss pi
Xpie i q ib qb ce0 ce1 ce2 ce3 ce4 ce5 piep pien nb_cml vdd vss pi
Xckd pidp pidn ck0 ck180 nb_cml vdd vss cml2cmos
Xcke piep pien ck90 ck270 nb_cml vdd vss cml2cmos
Xdiv1 ck0 ck180 ck3 ck3b vdds vss divider
Xdiv2 ck3 ck3b clk_hs clk_hsb vdds vss divider

* DEMUX
Xm12d0 d0p ck3 ck3b d0a d0b vdds vss demux12
Xm12d1 d1p ck3 ck3b d1a d1b vdds vss demux12
Xm12e0 e0p ck3 ck3b e0a e0b vdds vss demux12
Xm12e1 e1p ck3 ck3b e1a e1b vdds vss demux12
Xm24d0 d0a d0b clk_hs clk_hsb din0 din2 din4 din6 vdds vss demux24
Xm24d1 d1a d1b clk_hs clk_hsb din1 din3 din5 din7 vdds vss demux24
Xm24e0 e0a e0b clk_hs clk_hsb ein0 ein2 ein4 ein6 vdds vss demux24
Xm24e1 e1a e1b clk_hs clk_hsb ein1 ein3 ein5 ein7 vdds vss demux24
.ends lane
