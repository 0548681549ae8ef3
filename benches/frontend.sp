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
Rref iref 0 {100e6*rfactor}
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
Xdc tout ref fast mid preset in nb_ota vdd 0 dc_loop
Vfast fast 0 0
Vmid mid 0 0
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
* TRANSIMPEDANCE
ac dec 40 1e6 1e11
let zt = db(v(outp)-v(outn))
meas ac zt_dbohm find zt at=1e8
let zt3 = zt_dbohm - 3
meas ac bw when zt=zt3 fall=last
let bw_ghz = bw/1e9
let peaking_db = vecmax(zt) - zt_dbohm
echo "zt_dbohm = $&zt_dbohm"
echo "bw_ghz = $&bw_ghz"
echo "peaking_db = $&peaking_db"

* INPUT NOISE
* A lin grid, since a dec grid from 1 MHz stops at 8.41 GHz and the row ends at 8.75 GHz.
noise v(outp,outn) Ipd lin 876 1e6 8.75e9 1
setplot noise1
let f = frequency
let nf = length(f)
let w = f*0 + (f[nf-1]-f[0])/(nf-1)
let w[0] = w[0]/2
let w[nf-1] = w[nf-1]/2
let acc = mean(inoise_spectrum^2*w)*nf
let noise_pa = sqrt(acc/(f[nf-1]-f[0]))*1e12
let noise_fmax_ghz = f[nf-1]/1e9
echo "noise_pa = $&noise_pa"
echo "noise_fmax_ghz = $&noise_fmax_ghz"

* NOISE SHARES
* Each source's output noise is referred back through the same gain, so the shares add to
* 100%. The trace is summed over its sections, and rest holds what is not listed. The loops
* run in a plot of their own, because every let in noise1 scans its many vectors.
let kern = 100*nf/acc*w*(inoise_spectrum/onoise_spectrum)^2
setplot new
set sources = ( n xtia nmb n xtia nm1 n xtia nm3 r xtia rs r xtia rb r xtia r1 r xtia r3 r xtia rf )
set sources = ( $sources n xrep nmb n xrep nm1 n xrep nm3 r xrep rs r xrep rb r xrep r1 r xrep r3 r xrep rf r xrep rflt )
set sources = ( $sources n xdc na n xdc nb n xdc nt n xdc.xlau n10 n xdc.xlbu n10 n xdc nrp n xdc nld n xdc npc n xdc nl n xdc nsk r xdc rz r xdc rlg r xdc rrb r xdc rsb )
set sources = ( $sources n xdc nrt n xdc.xrlu n10 )
set sources = ( $sources n xs2d nd1 n xs2d nd2 n xs2d ntd r xs2d rlp r xs2d rln )
set sources = ( $sources n xpa np1 n xpa np2 n xpa ntp n xpa ntn r xpa rdg r xpa rlp r xpa rln )
set sources = ( $sources n xbias nref n xbias nsrc n xbias npb n xbias npc n xbias nnc n xbias npo n xbias nno )
let nsources = $#sources/3
let share = vector(nsources)*0
let i = 0
while i < nsources
  let j = 3*i + 1
  set kind = $sources[$&j]
  let j = j + 1
  set block = $sources[$&j]
  let j = j + 1
  set device = $sources[$&j]
  let share[i] = mean(noise1.onoise_{$kind}.{$block}.{$device}^2*noise1.kern)
  let i = i + 1
end
let listed = mean(share)*nsources

let trace = 0
let s = 0
while s <= 40
  set section = "$&s"
  foreach device rdi1 rdi2 rdi3 rdi4 rdi5 rdi6 rdi7
    let trace = trace + mean(noise1.onoise_r.xtrace.xh{$section}.{$device}^2*noise1.kern)
  end
  if s > 0
    foreach device rdc rsk1 rsk2 rsk3 rsk4 rsk5 rsk6 rsk7 rsk8
      let trace = trace + mean(noise1.onoise_r.xtrace.xs{$section}.{$device}^2*noise1.kern)
    end
  end
  let s = s + 1
end
let noise_share_trace = trace
let noise_share_rest = 100 - listed - trace
echo "noise_share_trace = $&noise_share_trace"
echo "noise_share_rest = $&noise_share_rest"

* Largest ten, largest first
let rank = 0
while rank < 10
  let best = 0
  let i = 1
  while i < nsources
    if share[i] > share[best]
      let best = i
    end
    let i = i + 1
  end
  let j = 3*best + 2
  set block = $sources[$&j]
  let j = j + 1
  set device = $sources[$&j]
  let top = share[best]
  echo "noise_share_{$block}_{$device} = $&top"
  let share[best] = -1
  let rank = rank + 1
end
.endc
.end
