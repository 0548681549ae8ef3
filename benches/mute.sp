GIRTA s2d mute: residue at the slicer inputs with mute on and 100 uApp data
.include benches/trace.inc
.include circuits/bias.sp
.include circuits/tia_rgc.sp
.include circuits/tia_replica.sp
.include circuits/dc_loop.sp
.include circuits/s2d.sp
.include circuits/postamp.sp
.include circuits/slicer.sp

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Iref 0 iref dc 20e-6
Rref iref 0 {100e6*rfactor}
Xbias iref nb_tia nb_cml nb_ota vdd 0 bias

* PHOTODIODE, TRACE, PAD
* First 64 bits of PRBS7, 100 uApp on 100 uA, 20 ps edges.
Ipd 0 pd PWL(0p 100u 200p 100u 220p 50u 680p 50u 700p 150u 760p 150u 780p 50u 1160p 50u
+ 1180p 150u 1320p 150u 1340p 50u 1640p 50u 1660p 150u 1720p 150u 1740p 50u 1800p 50u
+ 1820p 150u 1880p 150u 1900p 50u 2120p 50u 2140p 150u 2440p 150u 2460p 50u 2600p 50u
+ 2620p 150u 2680p 150u 2700p 50u 2920p 50u 2940p 150u 3000p 150u 3020p 50u 3080p 50u
+ 3100p 150u 3240p 150u 3260p 50u 3400p 50u 3420p 150u 3640p 150u 3660p 50u 3720p 50u
+ 3740p 150u 3800p 150u 3820p 50u 3880p 50u 3900p 150u 3960p 150u 3980p 50u 4120p 50u
+ 4140p 150u 4520p 150u 4540p 50u 4600p 50u 4620p 150u 4680p 150u 4700p 50u 5000p 50u
+ 5020p 150u 5240p 150u 5260p 50u)
Cpd pd 0 0.3e-12
Xtrace pd in trace
Cpad in 0 {150e-15*cfactor}
Cwin in 0 {cwire*cfactor}

* FRONT END, MUTED
Xtia in tout nb_tia vdd 0 tia_rgc
Xrep ref nb_tia vdd 0 tia_replica
Xdc tout ref fast mid preset in nb_ota vdd 0 dc_loop
Vfast fast 0 0
Vmid mid 0 0
Vpreset preset 0 0
Xs2d tout ref mute s2p s2n nb_cml vdd 0 s2d
Vmute mute 0 {vdd}
Xpa s2p s2n outp outn nb_cml vdd 0 postamp

* SLICER LOADS
Vclk clk 0 0
Xd0 outp outn clk 0 0 0 0 0 0 d0p d0n vdd 0 slicer
Xd1 outp outn clk 0 0 0 0 0 0 d1p d1n vdd 0 slicer
Xe0 outp outn clk 0 0 0 0 0 0 e0p e0n vdd 0 slicer
Xe1 outp outn clk 0 0 0 0 0 0 e1p e1n vdd 0 slicer

.control
tran 0.5p 5.4n
let vdiff = v(outp) - v(outn)
let vtia = v(tout)
meas tran dmax max vdiff from=0.4n to=5.4n
meas tran dmin min vdiff from=0.4n to=5.4n
meas tran tmax max vtia from=0.4n to=5.4n
meas tran tmin min vtia from=0.4n to=5.4n
let residue_mv = (dmax - dmin)*1e3
let offset_mv = abs(dmax + dmin)*0.5e3
let tia_mv = (tmax - tmin)*1e3
echo "residue_mv = $&residue_mv"
echo "muted_offset_mv = $&offset_mv"
echo "tia_swing_mv = $&tia_mv"
.endc
.end
