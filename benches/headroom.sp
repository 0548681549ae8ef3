GIRTA front end headroom: VDS minus VDSAT of every front-end FinFET at 0 and 1 mA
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
* DC only, so the trace is left out.
Ipd 0 in dc 0
Cpd in 0 0.3e-12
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
Vclk clk 0 0
Xd0 outp outn clk 0 0 0 0 0 0 d0p d0n vdd 0 slicer
Xd1 outp outn clk 0 0 0 0 0 0 d1p d1n vdd 0 slicer
Xe0 outp outn clk 0 0 0 0 0 0 e0p e0n vdd 0 slicer
Xe1 outp outn clk 0 0 0 0 0 0 e1p e1n vdd 0 slicer

* DEVICES CHECKED
* Every FinFET that carries bias current in normal mode. Left out: switches and control
* inverters, the fast-mode tail and mirror of dc_loop (off in normal mode), and all but the
* drain-end device of each stack in dc_loop (loads, tail units, tail reference), since a stack
* acts as one long device. The mid-mode tail units stay on and are checked where they are
* steered in normal mode.

.control
set devices = ( xtia.nmb xtia.nm1 xtia.nm3 xrep.nmb xrep.nm1 xrep.nm3 xdc.na xdc.nb )
set devices = ( $devices xdc.nt8 xdc.nla32 xdc.nlb32 xdc.ndn14 xdc.ndv8 xdc.nrp )
set devices = ( $devices xdc.nld xdc.npc xdc.nl xdc.nsk xs2d.nd1 xs2d.nd2 xs2d.ntd xpa.np1 )
set devices = ( $devices xpa.np2 xpa.ntp xpa.ntn xpa.nbq1 xpa.nbq3 xpa.nbq4 xbias.nref xbias.nsrc xbias.npb xbias.ncs xbias.npcd )
set devices = ( $devices xbias.npt xbias.nnt xbias.npc xbias.nnc xbias.npo xbias.nno xdc.ntm8 )
let ndevices = $#devices
foreach iavg 0 1e-3
  alter ipd dc = $iavg
  op
  let hr = vector(ndevices)
  let hr[0] = v(xtia.nbst) - @n.xtia.nmb[vdssat]
  let hr[1] = v(xtia.n2) - v(in) - @n.xtia.nm1[vdssat]
  let hr[2] = v(tout) - @n.xtia.nm3[vdssat]
  let hr[3] = v(xrep.nbst) - @n.xrep.nmb[vdssat]
  let hr[4] = v(xrep.n2) - v(xrep.in) - @n.xrep.nm1[vdssat]
  let hr[5] = v(xrep.raw) - @n.xrep.nm3[vdssat]
  let hr[6] = v(xdc.s1) - v(xdc.d1) - @n.xdc.na[vdssat]
  let hr[7] = v(xdc.s1) - v(xdc.o1) - @n.xdc.nb[vdssat]
  let hr[8] = v(xdc.xt7) - v(xdc.s1) - @n.xdc.nt8[vdssat]
  let hr[9] = v(xdc.d1) - v(xdc.xa31) - @n.xdc.nla32[vdssat]
  let hr[10] = v(xdc.o1) - v(xdc.xb31) - @n.xdc.nlb32[vdssat]
  let hr[11] = v(xdc.pdq) - v(xdc.xn13) - @n.xdc.ndn14[vdssat]
  let hr[12] = v(xdc.xd7) - v(xdc.pdq) - @n.xdc.ndv8[vdssat]
  let hr[13] = v(xdc.nrd) - v(xdc.xrp) - @n.xdc.nrp[vdssat]
  let hr[14] = v(vdd) - v(xdc.nld) - @n.xdc.nld[vdssat]
  let hr[15] = v(xdc.sg) - v(xdc.xpc) - @n.xdc.npc[vdssat]
  let hr[16] = v(vdd) - v(xdc.sg) - @n.xdc.nl[vdssat]
  let hr[17] = v(in) - @n.xdc.nsk[vdssat]
  let hr[18] = v(s2p) - v(xs2d.sd) - @n.xs2d.nd1[vdssat]
  let hr[19] = v(s2n) - v(xs2d.sd) - @n.xs2d.nd2[vdssat]
  let hr[20] = v(xs2d.sd) - @n.xs2d.ntd[vdssat]
  let hr[21] = v(outn) - v(xpa.sp) - @n.xpa.np1[vdssat]
  let hr[22] = v(outp) - v(xpa.sn) - @n.xpa.np2[vdssat]
  let hr[23] = v(xpa.sp) - @n.xpa.ntp[vdssat]
  let hr[24] = v(xpa.sn) - @n.xpa.ntn[vdssat]
  let hr[25] = v(xpa.pq) - @n.xpa.nbq1[vdssat]
  let hr[26] = v(vdd) - v(xpa.nq) - @n.xpa.nbq3[vdssat]
  let hr[27] = v(xpa.nq) - @n.xpa.nbq4[vdssat]
  let hr[28] = v(iref) - @n.xbias.nref[vdssat]
  let hr[29] = v(xbias.pb) - @n.xbias.nsrc[vdssat]
  let hr[30] = v(vdd) - v(xbias.pb) - @n.xbias.npb[vdssat]
  let hr[31] = v(xbias.pc) - v(xbias.ncs) - @n.xbias.ncs[vdssat]
  let hr[32] = v(vdd) - v(xbias.pc) - @n.xbias.npcd[vdssat]
  let hr[33] = v(vdd) - v(nb_tia) - @n.xbias.npt[vdssat]
  let hr[34] = v(nb_tia) - @n.xbias.nnt[vdssat]
  let hr[35] = v(vdd) - v(nb_cml) - @n.xbias.npc[vdssat]
  let hr[36] = v(nb_cml) - @n.xbias.nnc[vdssat]
  let hr[37] = v(vdd) - v(nb_ota) - @n.xbias.npo[vdssat]
  let hr[38] = v(nb_ota) - @n.xbias.nno[vdssat]
  let hr[39] = v(xdc.xm7) - v(xdc.tm) - @n.xdc.ntm8[vdssat]
  let worst = 0
  let k = 1
  while k < ndevices
    if hr[k] < hr[worst]
      let worst = k
    end
    let k = k + 1
  end
  let hmin = hr[worst]*1e3
  let j = worst + 1
  set name = $devices[$&j]
  echo "at $iavg A: worst $name with $&hmin mV"
end

* EVERY DEVICE
let h0 = op1.hr
let h1 = op2.hr
let k = 0
while k < ndevices
  let j = k + 1
  set name = $devices[$&j]
  let a = h0[k]*1e3
  let b = h1[k]*1e3
  echo "$name: $&a mV at 0 mA, $&b mV at 1 mA"
  let k = k + 1
end
let headroom_0ma_mv = vecmin(h0)*1e3
let headroom_1ma_mv = vecmin(h1)*1e3
let headroom_mv = headroom_0ma_mv
if headroom_1ma_mv < headroom_mv
  let headroom_mv = headroom_1ma_mv
end
echo "headroom_0ma_mv = $&headroom_0ma_mv"
echo "headroom_1ma_mv = $&headroom_1ma_mv"
echo "headroom_mv = $&headroom_mv"
.endc
.end
