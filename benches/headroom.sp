GIRTA front end headroom: VDS minus VDSAT of every front-end FinFET in each DC-loop mode at 0 and 1 mA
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
* Every FinFET that carries bias current in the mode, at that mode's operating point. Left out:
* switches and control inverters, and all but the drain-end device of each stack in dc_loop,
* since a stack acts as one long device. The lower load halves are drain-end devices in mid mode
* only, and the fast path carries current in fast mode only, so the mask leaves them out of the
* other modes. The PMOS pair is off in fast mode, with its tail steered to ground. The tails are
* checked in every mode, as each is steered to ground where it is off.
* Each mode's worst device is printed at 0 and 1 mA, then every device's figure.

.control
let ndevices = 53
* 1 where the mode runs the device: normal, mid, fast
compose use_normal values 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0 1 1
compose use_mid values 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 0 1 1
compose use_fast values 1 1 1 1 1 1 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 1 1 1 1 1 1 1 1 1 1 1
op
let vsup = v(vdd)
set vs = "$&vsup"
set devices = ( xtia.nmb xtia.nm1 xtia.nm3 xrep.nmb xrep.nm1 xrep.nm3 xdc.na xdc.nb )
set devices = ( $devices xdc.nt xdc.xlau.n10 xdc.xlbu.n10 xdc.xdn.n14 xdc.ndv xdc.ntm xdc.nrp xdc.nld )
set devices = ( $devices xdc.npc xdc.nl xdc.nsk xs2d.nd1 xs2d.nd2 xs2d.ntd xpa.np1 xpa.np2 )
set devices = ( $devices xpa.ntp xpa.ntn xpa.nbq1 xpa.nbq3 xpa.nbq4 xbias.nref xbias.nsrc xbias.npb )
set devices = ( $devices xbias.ncs xbias.npcd xbias.npt xbias.nnt xbias.npc xbias.nnc xbias.npo xbias.nno )
set devices = ( $devices xdc.xlal.n10 xdc.xlbl.n10 xdc.nfa xdc.nfb xdc.nftl xdc.npda xdc.npdb xdc.npma )
set devices = ( $devices xdc.npmb xdc.xmfa.n4 xdc.xmfb.n4 xdc.nrt xdc.xrlu.n10 )
foreach m 0 1 2
  alter vmid dc = 0
  alter vfast dc = 0
  set mode = normal
  set f0 = headroom_normal_0ma_mv
  set f1 = headroom_normal_1ma_mv
  if $m = 1
    alter vmid dc = $vs
    set mode = mid
    set f0 = headroom_mid_0ma_mv
    set f1 = headroom_mid_1ma_mv
  end
  if $m = 2
    alter vfast dc = $vs
    set mode = fast
    set f0 = headroom_fast_0ma_mv
    set f1 = headroom_fast_1ma_mv
  end
  foreach iavg 0 1e-3
    set tag = i0ma
    set fname = $f0
    if $iavg > 5e-4
      set tag = i1ma
      set fname = $f1
    end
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
    let hr[8] = v(vdd) - v(xdc.st) - @n.xdc.nt[vdssat]
    let hr[9] = v(xdc.d1) - v(xdc.xlau.x9) - @n.xdc.xlau.n10[vdssat]
    let hr[10] = v(xdc.o1) - v(xdc.xlbu.x9) - @n.xdc.xlbu.n10[vdssat]
    let hr[11] = v(xdc.pdq) - v(xdc.xdn.x13) - @n.xdc.xdn.n14[vdssat]
    let hr[12] = v(vdd) - v(xdc.pdq) - @n.xdc.ndv[vdssat]
    let hr[13] = v(vdd) - v(xdc.tm) - @n.xdc.ntm[vdssat]
    let hr[14] = v(xdc.nrd) - v(xdc.xrp) - @n.xdc.nrp[vdssat]
    let hr[15] = v(vdd) - v(xdc.nld) - @n.xdc.nld[vdssat]
    let hr[16] = v(xdc.sg) - v(xdc.xpc) - @n.xdc.npc[vdssat]
    let hr[17] = v(vdd) - v(xdc.sg) - @n.xdc.nl[vdssat]
    let hr[18] = v(in) - @n.xdc.nsk[vdssat]
    let hr[19] = v(s2p) - v(xs2d.sd) - @n.xs2d.nd1[vdssat]
    let hr[20] = v(s2n) - v(xs2d.sd) - @n.xs2d.nd2[vdssat]
    let hr[21] = v(xs2d.sd) - @n.xs2d.ntd[vdssat]
    let hr[22] = v(outn) - v(xpa.sp) - @n.xpa.np1[vdssat]
    let hr[23] = v(outp) - v(xpa.sn) - @n.xpa.np2[vdssat]
    let hr[24] = v(xpa.sp) - @n.xpa.ntp[vdssat]
    let hr[25] = v(xpa.sn) - @n.xpa.ntn[vdssat]
    let hr[26] = v(xpa.pq) - @n.xpa.nbq1[vdssat]
    let hr[27] = v(vdd) - v(xpa.nq) - @n.xpa.nbq3[vdssat]
    let hr[28] = v(xpa.nq) - @n.xpa.nbq4[vdssat]
    let hr[29] = v(iref) - @n.xbias.nref[vdssat]
    let hr[30] = v(xbias.pb) - @n.xbias.nsrc[vdssat]
    let hr[31] = v(vdd) - v(xbias.pb) - @n.xbias.npb[vdssat]
    let hr[32] = v(xbias.pc) - v(xbias.ncs) - @n.xbias.ncs[vdssat]
    let hr[33] = v(vdd) - v(xbias.pc) - @n.xbias.npcd[vdssat]
    let hr[34] = v(vdd) - v(nb_tia) - @n.xbias.npt[vdssat]
    let hr[35] = v(nb_tia) - @n.xbias.nnt[vdssat]
    let hr[36] = v(vdd) - v(nb_cml) - @n.xbias.npc[vdssat]
    let hr[37] = v(nb_cml) - @n.xbias.nnc[vdssat]
    let hr[38] = v(vdd) - v(nb_ota) - @n.xbias.npo[vdssat]
    let hr[39] = v(nb_ota) - @n.xbias.nno[vdssat]
    let hr[40] = v(xdc.xa16) - v(xdc.xlal.x9) - @n.xdc.xlal.n10[vdssat]
    let hr[41] = v(xdc.xb16) - v(xdc.xlbl.x9) - @n.xdc.xlbl.n10[vdssat]
    let hr[42] = v(xdc.dfa) - v(xdc.sf) - @n.xdc.nfa[vdssat]
    let hr[43] = v(xdc.dfb) - v(xdc.sf) - @n.xdc.nfb[vdssat]
    let hr[44] = v(xdc.sf) - v(xdc.xftl) - @n.xdc.nftl[vdssat]
    let hr[45] = v(vdd) - v(xdc.dfa) - @n.xdc.npda[vdssat]
    let hr[46] = v(vdd) - v(xdc.dfb) - @n.xdc.npdb[vdssat]
    let hr[47] = v(vdd) - v(xdc.nma) - @n.xdc.npma[vdssat]
    let hr[48] = v(vdd) - v(xdc.nmb) - @n.xdc.npmb[vdssat]
    let hr[49] = v(xdc.da) - v(xdc.xmfa.x3) - @n.xdc.xmfa.n4[vdssat]
    let hr[50] = v(xdc.db) - v(xdc.xmfb.x3) - @n.xdc.xmfb.n4[vdssat]
    let hr[51] = v(vdd) - v(xdc.grp) - @n.xdc.nrt[vdssat]
    let hr[52] = v(xdc.grp) - v(xdc.xrlu.x9) - @n.xdc.xrlu.n10[vdssat]
    let use = const.use_$mode
    let worst = -1
    let k = 0
    while k < ndevices
      if use[k] > 0
        if worst < 0
          let worst = k
        else
          if hr[k] < hr[worst]
            let worst = k
          end
        end
      end
      let k = k + 1
    end
    let hmin = hr[worst]*1e3
    let j = worst + 1
    set name = $devices[$&j]
    echo "$fname = $&hmin"
    echo "in $mode mode at $iavg A: worst $name with $&hmin mV"
    if $m + ($iavg > 5e-4) = 0
      set hall = "$&hmin"
    end
    let hprev = $hall
    if hmin < hprev
      set hall = "$&hmin"
    end
    let k = 0
    while k < ndevices
      if use[k] > 0
        let j = k + 1
        set name = $devices[$&j]
        let a = hr[k]*1e3
        echo "$mode $tag $name: $&a mV"
      end
      let k = k + 1
    end
  end
end
let headroom_mv = $hall
echo "headroom_mv = $&headroom_mv"
.endc
.end
