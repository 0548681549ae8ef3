GIRTA CMOS inverter delay against fin count and load, tt
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 nf=1 cl=1e-15

* Equal fins in both devices. Input ramps of 10 ps, 0 to 100 %, 1 ns apart so the
* slowest case settles between edges.
Vdd vdd 0 {vdd}
Vin in 0 pwl(0 0 50e-12 0 60e-12 {vdd} 1050e-12 {vdd} 1060e-12 0)
Nmn out in 0 0 nmos_lvt nfin={nf} adej={nf*7.29e-16} asej={nf*7.29e-16} pdej={nf*5.4e-8} psej={nf*5.4e-8}
Nmp out in vdd vdd pmos_lvt nfin={nf} adej={nf*7.29e-16} asej={nf*7.29e-16} pdej={nf*5.4e-8} psej={nf*5.4e-8}
Cload out 0 {cl}

.control
foreach nf 1 2 4 8 16
  foreach cl 1e-15 2e-15 5e-15 10e-15 20e-15
    alterparam nf = $nf
    alterparam cl = $cl
    reset
    tran 0.1e-12 2e-9 0 0.1e-12
    * A failed meas keeps nothing from the last point: every figure starts at -1.
    let tphl = -1
    let tplh = -1
    let tfall = -1
    let trise = -1
    meas tran tphl trig v(in) val=0.35 rise=1 targ v(out) val=0.35 fall=1
    meas tran tplh trig v(in) val=0.35 fall=1 targ v(out) val=0.35 rise=1
    meas tran tfall trig v(out) val=0.56 fall=1 targ v(out) val=0.14 fall=1
    meas tran trise trig v(out) val=0.14 rise=1 targ v(out) val=0.56 rise=1
    echo "row $nf $cl $&tphl $&tplh $&tfall $&trise" >> inverter_rows.txt
  end
end
echo "inverter done"
.endc
.end
