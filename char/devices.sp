GIRTA device characterisation, nmos_lvt and pmos_lvt, one fin, tt
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25

* One fin each with its junction areas. The pmos runs on negative voltages, source at 0.
Vdn dn 0 0.35
Vgn gn 0 0
Nmn dn gn 0 0 nmos_lvt nfin=1 adej=7.29e-16 asej=7.29e-16 pdej=5.4e-8 psej=5.4e-8
Vdp dp 0 -0.35
Vgp gp 0 0
Nmp dp gp 0 0 pmos_lvt nfin=1 adej=7.29e-16 asej=7.29e-16 pdej=5.4e-8 psej=5.4e-8

.control
set wr_singlescale
set wr_vecnames
set appendwrite
save v(gn) v(dn) v(gp) v(dp) @nmn[ids] @nmn[gm] @nmn[gds] @nmn[cgg] @nmn[cdd] @nmn[vth] @nmp[ids] @nmp[gm] @nmp[gds] @nmp[cgg] @nmp[cdd] @nmp[vth]
foreach vds 0.1 0.2 0.35 0.5 0.7
  alter vdn dc = $vds
  alter vdp dc = -$vds
  dc vgn 0 0.7 0.025
  wrdata devices_nmos.dat v(gn) v(dn) @nmn[ids] @nmn[gm] @nmn[gds] @nmn[cgg] @nmn[cdd] @nmn[vth]
  dc vgp 0 -0.7 -0.025
  wrdata devices_pmos.dat v(gp) v(dp) @nmp[ids] @nmp[gm] @nmp[gds] @nmp[cgg] @nmp[cdd] @nmp[vth]
end
echo "devices done"
.endc
.end
