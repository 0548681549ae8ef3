GIRTA DC-cancellation loop: offset, low cutoff and peaking in normal and mid mode, fast settle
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
* The trace is left out: it is transparent at the loop's frequencies and would make the
* 200 ns transients several times slower. Ipd carries the average and the AC signal,
* Istep the transient step.
Ipd 0 in dc 100e-6 ac 1
Istep 0 in dc 0 pwl(0 0 5n 0 5.02n 500e-6)
Cpd in 0 0.3e-12
Cpad in 0 {150e-15*cfactor}
Cwin in 0 {cwire*cfactor}

* FRONT END
Xtia in tout nb_tia vdd 0 tia_rgc
Xrep ref nb_tia vdd 0 tia_replica
Vsink in sinkd 0
Xdc tout ref fast mid preset sinkd nb_ota vdd 0 dc_loop
Vfast fast 0 0
Vmid mid 0 0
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
* With clk low the slicers' output latches solve to their balanced point, and a transient
* started there aborts on a time step too small. Each transient starts them set instead, and the
* operating points are steered there too, because one of them (mid mode, 1 mA, ff) failed to
* converge from the balanced point.
.ic v(xd0.sp)=0.6 v(xd0.sn)=0 v(xd1.sp)=0.6 v(xd1.sn)=0 v(xe0.sp)=0.6 v(xe0.sn)=0 v(xe1.sp)=0.6 v(xe1.sn)=0
.nodeset v(xd0.sp)=0.6 v(xd0.sn)=0 v(xd1.sp)=0.6 v(xd1.sn)=0 v(xe0.sp)=0.6 v(xe0.sn)=0 v(xe1.sp)=0.6 v(xe1.sn)=0

* Figures come from vector arithmetic, never from a .meas that may fail. The settle transient
* prints 1 ps but steps at up to 50 ps, as the loop moves in nanoseconds. A 10 ps limit moved the
* settle time by 1 ps.
.control
op
let vsup = v(vdd)
set vs = "$&vsup"

* OFFSET, 0 TO 1 MA
dc Ipd 0 1e-3 10e-6
let vdiff = v(outp) - v(outn)
let offset_mv = vecmax(abs(vdiff))*1e3
let err = v(ref) - v(tout)
let sg = v(xdc.sg)
let ota_gain = abs((sg[100] - sg[10])/(err[100] - err[10]))
echo "offset_mv = $&offset_mv"
echo "ota_gain = $&ota_gain"

* LOW CUTOFF AT 100 UA AND 1 MA
* The -3 dB point is interpolated below the last frequency that is more than 3 dB down.
foreach iavg 100e-6 1e-3
  alter ipd dc = $iavg
  ac dec 20 100 1e8
  let zt = db(v(outp) - v(outn))
  let zmid = zt[length(zt)-1]
  let low = zt lt (zmid - 3)
  let idx = vector(length(zt))
  let m = vecmax(low*idx)
  let f = real(frequency)
  let fc = f[m] + (f[m+1] - f[m])*(zmid - 3 - zt[m])/(zt[m+1] - zt[m])
  let fc_mhz = fc/1e6
  let pk_db = vecmax(zt) - zmid
  echo "cutoff at $iavg A: $&fc_mhz MHz, peaking $&pk_db dB"
end
let cutoff_mhz = ac1.fc_mhz
if ac2.fc_mhz > cutoff_mhz
  let cutoff_mhz = ac2.fc_mhz
end
echo "cutoff_mhz = $&cutoff_mhz"

* LOW-FREQUENCY PEAKING
* Highest point of either sweep above its 100 MHz value, the larger of 100 uA and 1 mA
let peaking_db = ac1.pk_db
if ac2.pk_db > peaking_db
  let peaking_db = ac2.pk_db
end
echo "peaking_db = $&peaking_db"

* MID-MODE CUTOFF AT 100 UA AND 1 MA
* Not a row. It records the mid time constant that the MID step of the sequencer is sized from.
alter vmid dc = $vs
foreach iavg 100e-6 1e-3
  set fname = cutoff_mid_100ua_mhz
  set tname = tau_mid_100ua_ns
  if $iavg > 5e-4
    set fname = cutoff_mid_1ma_mhz
    set tname = tau_mid_1ma_ns
  end
  alter ipd dc = $iavg
  ac dec 20 100 1e8
  let zt = db(v(outp) - v(outn))
  let zmid = zt[length(zt)-1]
  let low = zt lt (zmid - 3)
  let idx = vector(length(zt))
  let m = vecmax(low*idx)
  let f = real(frequency)
  let fc = f[m] + (f[m+1] - f[m])*(zmid - 3 - zt[m])/(zt[m+1] - zt[m])
  let fc_mhz = fc/1e6
  let tau_ns = 1e9/(2*pi*fc)
  let pk_db = vecmax(zt) - zmid
  echo "$fname = $&fc_mhz"
  echo "$tname = $&tau_ns"
  echo "mid-mode peaking at $iavg A: $&pk_db dB"
end
alter vmid dc = 0

* FAST SETTLE, 0 TO 500 UA AT 5 NS
* A transient that stops short prints no figure.
alter ipd dc = 0
alter vfast dc = $vs
tran 1p 205n 0 50p
let tlast = time[length(time)-1]
set tend = "$&tlast"
let isk = i(vsink)
linearize isk
let iend = isk[length(isk)-1]
let out = abs(isk - iend) gt 5e-6
let idx = vector(length(isk))
let m = vecmax(out*idx)
if $tend < 204.9e-9
  echo "error: fast settle transient stopped at $tend s"
else
  if out[length(out)-1] > 0
    echo "step to 500 uA: not settled within 5 uA by 205 ns"
  else
    let settle_ns = (time[m+1] - 5e-9)*1e9
    echo "settle_ns = $&settle_ns"
  end
end
.endc
.end
