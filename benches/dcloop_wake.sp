GIRTA DC loop, start from reset through preset, fast, mid and normal mode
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

* PHOTODIODE AND PAD
* The trace is left out, as in the dcloop bench. Ipd carries the average, Istep the settle step.
Ipd 0 in dc 100e-6
Istep 0 in dc 0 pwl(0 0 5n 0 5.02n 100e-6)
Cpd in 0 0.3e-12
Cpad in 0 {150e-15*cfactor}
Cwin in 0 {cwire*cfactor}

* FRONT END
Xtia in tout nb_tia vdd 0 tia_rgc
Xrep ref nb_tia vdd 0 tia_replica
Vsink in sinkd 0
Xdc tout ref fast mid preset sinkd nb_ota vdd 0 dc_loop
Vfast fast 0 dc 0 pwl(0 0 1n 0)
Vmid mid 0 dc 0 pwl(0 0 1n 0)
Vpreset preset 0 dc 0 pwl(0 0 1n 0)
Xs2d tout ref mute s2p s2n nb_cml vdd 0 s2d
Vmute mute 0 0
Xpa s2p s2n outp outn nb_cml vdd 0 postamp

* SLICER LOADS
Vclk clk 0 0
Xd0 outp outn clk 0 0 0 0 0 0 d0p d0n vdd 0 slicer
Xd1 outp outn clk 0 0 0 0 0 0 d1p d1n vdd 0 slicer
Xe0 outp outn clk 0 0 0 0 0 0 e0p e0n vdd 0 slicer
Xe1 outp outn clk 0 0 0 0 0 0 e1p e1n vdd 0 slicer
* Started and solved set, or a transient from the latches' balanced point aborts on a time step
* too small and an operating point may not converge.
.ic v(xd0.sp)=0.6 v(xd0.sn)=0 v(xd1.sp)=0.6 v(xd1.sn)=0 v(xe0.sp)=0.6 v(xe0.sn)=0 v(xe1.sp)=0.6 v(xe1.sn)=0
.nodeset v(xd0.sp)=0.6 v(xd0.sn)=0 v(xd1.sp)=0.6 v(xd1.sn)=0 v(xe0.sp)=0.6 v(xe0.sn)=0 v(xe1.sp)=0.6 v(xe1.sn)=0

* Figures come from vector arithmetic. Every transient steps at up to 50 ps, since nothing here
* moves faster than the fast loop, and prints 10 ps.
.control
op
let vsup = v(vdd)
set vs = "$&vsup"

* FAST SETTLE, 0 TO 100 UA AT 5 NS
* The sink's gm is lowest near zero current, so the small step is the slower one.
alter ipd dc = 0
alter @vfast[pwl] = [ 0 $vs 1n $vs ]
tran 10p 205n 0 50p
let tlast = time[length(time)-1]
set tend = "$&tlast"
let isk = i(vsink)
linearize isk
let iend = isk[length(isk)-1]
let out = abs(isk - iend) gt 5e-6
let idx = vector(length(isk))
let m = vecmax(out*idx)
if $tend < 204.9e-9
  echo "error: 100 uA settle transient stopped at $tend s"
  quit 1
else
  if out[length(out)-1] > 0
    echo "step to 100 uA: not settled within 5 uA by 205 ns"
  else
    let settle_100ua_ns = (time[m+1] - 5e-9)*1e9
    echo "settle_100ua_ns = $&settle_100ua_ns"
  end
end

* START FROM RESET
* As the sequencer runs it: preset for 41 ns, fast for 160 ns, mid for MID_WORDS (573 words,
* 1.2 of the 607 ns mid time constant at ss), then normal mode up to the CDR step, after
* calibration and the balance check (150 ns). The transient starts from the operating point with preset
* high. Errors are signed against the normal-mode operating point: the sink at each mode change
* and the postamp's differential output at the end.
let mid_ns = 733
echo "mid_ns = $&mid_ns"
alter @istep[pwl] = [ 0 0 1n 0 ]
foreach iavg 100e-6 1e-3
  set npre = wake_preset_100ua_ua
  set nfast = wake_fast_100ua_ua
  set nmid = wake_mid_100ua_ua
  set nout = wake_out_100ua_mv
  if $iavg > 5e-4
    set npre = wake_preset_1ma_ua
    set nfast = wake_fast_1ma_ua
    set nmid = wake_mid_1ma_ua
    set nout = wake_out_1ma_mv
  end
  alter ipd dc = $iavg
  alter vpreset dc = 0
  alter vfast dc = 0
  alter vmid dc = 0
  op
  let ifin = i(vsink)
  let vfin = v(outp) - v(outn)
  set ifin = "$&ifin"
  set vfin = "$&vfin"
  alter vpreset dc = $vs
  alter @vpreset[pwl] = [ 0 $vs 41n $vs 41.02n 0 ]
  alter @vfast[pwl] = [ 0 0 41n 0 41.02n $vs 201n $vs 201.02n 0 ]
  alter @vmid[pwl] = [ 0 0 201n 0 201.02n $vs 934n $vs 934.02n 0 ]
  tran 10p 1084n 0 50p
  let tlast = time[length(time)-1]
  set tend = "$&tlast"
  let isk = i(vsink)
  let vdiff = v(outp) - v(outn)
  linearize isk vdiff
  let idx = vector(length(isk))
  let ipre = (isk[vecmax((time le 41e-9)*idx)] - $ifin)*1e6
  let ifast = (isk[vecmax((time le 201e-9)*idx)] - $ifin)*1e6
  let imid = (isk[vecmax((time le 934e-9)*idx)] - $ifin)*1e6
  let vend = (vdiff[length(vdiff)-1] - $vfin)*1e3
  if $tend < 1083.9e-9
    echo "error: start from reset at $iavg A stopped at $tend s"
    quit 1
  else
    echo "$npre = $&ipre"
    echo "$nfast = $&ifast"
    echo "$nmid = $&imid"
    echo "$nout = $&vend"
  end
end
.endc
.end
