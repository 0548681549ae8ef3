GIRTA RGC TIA alone: transimpedance, pole and input noise at 100 uA
.include circuits/bias.sp
.include circuits/tia_rgc.sp
.include circuits/tia_replica.sp
.include circuits/s2d.sp

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Iref 0 iref dc 20e-6
Rref iref 0 100e6
Xbias iref nb_tia nb_cml nb_ota vdd 0 bias

* PHOTODIODE AND PAD
* No trace, so the photodiode sits on the pad.
Ipd 0 in dc 100e-6 ac 1
Cpd in 0 0.3e-12
Cpad in 0 {150e-15*cfactor}
Cwin in 0 {cwire*cfactor}

* TIA AND ITS LOAD
* The DC loop is left out, so its sink and OTA add no noise and the TIA itself carries the
* 100 uA average. s2d is the real load, with the replica as its reference.
Xtia in tout nb_tia vdd 0 tia_rgc
Xrep ref nb_tia vdd 0 tia_replica
Xs2d tout ref mute s2p s2n nb_cml vdd 0 s2d
Vmute mute 0 0

.control
op
let vin_v = v(in)
let vb_v = v(xtia.nbst)
let v2_v = v(xtia.n2)
let vout_v = v(tout)
echo "vin_v = $&vin_v"
echo "vb_v = $&vb_v"
echo "v2_v = $&v2_v"
echo "vout_v = $&vout_v"

ac dec 40 1e6 1e11
let zt = db(v(tout))
meas ac zt_dbohm find zt at=1e8
let zt3 = zt_dbohm - 3
meas ac pole when zt=zt3 fall=last
let pole_ghz = pole/1e9
echo "zt_dbohm = $&zt_dbohm"
echo "pole_ghz = $&pole_ghz"

* A lin grid ending at 8.75 GHz, the band of the equations
noise v(tout) Ipd lin 876 1e6 8.75e9
setplot noise1
let f = frequency
let nf = length(f)
let w = f*0 + (f[nf-1]-f[0])/(nf-1)
let w[0] = w[0]/2
let w[nf-1] = w[nf-1]/2
let acc = mean(inoise_spectrum^2*w)*nf
let noise_pa = sqrt(acc/(f[nf-1]-f[0]))*1e12
echo "noise_pa = $&noise_pa"
echo "rgc_tia done"
.endc
.end
