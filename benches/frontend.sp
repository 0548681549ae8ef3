GIRTA front end: transimpedance, bandwidth and input noise through the package trace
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
Rref iref 0 100e6
Xbias iref nb_tia nb_cml nb_ota vdd 0 bias

* PHOTODIODE, TRACE, PAD
Ipd 0 pd dc 100e-6 ac 1
Cpd pd 0 0.3e-12
Xtrace pd in trace
Cpad in 0 {150e-15*cfactor}
Cwin in 0 {cwire*cfactor}

* FRONT END
Xtia in tout nb_tia vdd 0 tia_rgc
Xrep ref nb_tia vdd 0 tia_replica
Xdc tout ref fast preset in nb_ota vdd 0 dc_loop
Vfast fast 0 0
Vpreset preset 0 0
Xs2d tout ref mute s2p s2n nb_cml vdd 0 s2d
Vmute mute 0 0
Xpa s2p s2n outp outn nb_cml vdd 0 postamp

* SLICER LOADS
* Clock held low (precharge) and trims at zero.
Vclk clk 0 0
Xd0 outp outn clk 0 0 0 0 0 0 d0p d0n vdd 0 slicer
Xd1 outp outn clk 0 0 0 0 0 0 d1p d1n vdd 0 slicer
Xe0 outp outn clk 0 0 0 0 0 0 e0p e0n vdd 0 slicer
Xe1 outp outn clk 0 0 0 0 0 0 e1p e1n vdd 0 slicer

.control
ac dec 40 1e6 1e11
let zt = db(v(outp)-v(outn))
meas ac zt_dbohm find zt at=1e8
let zt3 = zt_dbohm - 3
meas ac bw when zt=zt3 fall=last
let bw_ghz = bw/1e9
meas ac pk max zt
echo "zt_dbohm = $&zt_dbohm"
echo "bw_ghz = $&bw_ghz"
noise v(outp,outn) Ipd dec 40 1e6 8.75e9 1
setplot noise1
let f = frequency
let n2 = inoise_spectrum^2
let nlen = length(f)
let acc = 0
let k = 1
while k < nlen
  let acc = acc + 0.5*(n2[k]+n2[k-1])*(f[k]-f[k-1])
  let k = k + 1
end
let noise_pa = sqrt(acc/(f[nlen-1]-f[0]))*1e12
echo "noise_pa = $&noise_pa"
.endc
.end
