GIRTA slicer: input offset against trim code at tt, by bisection on the decision
.include circuits/slicer.sp

* SUPPLIES
Vdd vdd 0 {vdd}
Vdds vdds 0 {vdd}

* CLOCK, 6.25 GHz pulse behind 50 ohm through two inverters
Vck ckr 0 pulse(0 {vdd} 100p 15p 15p 65p 160p)
Rck ckr ckg 50
Nn1 ck1 ckg 0 0 nmos_lvt nfin=4 adej={4*7.29e-16} asej={4*7.29e-16} pdej={4*5.4e-8} psej={4*5.4e-8}
Np1 ck1 ckg vdd vdd pmos_lvt nfin=4 adej={4*7.29e-16} asej={4*7.29e-16} pdej={4*5.4e-8} psej={4*5.4e-8}
Nn2 clk ck1 0 0 nmos_lvt nfin=8 adej={8*7.29e-16} asej={8*7.29e-16} pdej={8*5.4e-8} psej={8*5.4e-8}
Np2 clk ck1 vdd vdd pmos_lvt nfin=8 adej={8*7.29e-16} asej={8*7.29e-16} pdej={8*5.4e-8} psej={8*5.4e-8}
Cw1 ck1 0 {cwire*cfactor}
Cw2 clk 0 {cwire*cfactor}

* INPUT, DC behind the postamp's 50 ohm
Vip inps 0 0.5
Vin inns 0 0.5
Rip inps inp {50*rfactor}
Rin inns inn {50*rfactor}
Cw3 inp 0 {cwire*cfactor}
Cw4 inn 0 {cwire*cfactor}

* TRIM PINS, static CMOS levels
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 0
Vt5 t5 0 0

* SLICER, loaded by a demux12 pass-gate pair on each output
X1 inp inn clk t0 t1 t2 t3 t4 t5 outp outn vdds 0 slicer
Cl1 outp 0 {0.3e-15*cfactor}
Cl2 outn 0 {0.3e-15*cfactor}

.control
* Code c runs from -31 to 31: t5 is its sign, t4..t0 its magnitude. The decision after the
* second clock edge sets the bisection; 10 halvings of +-80 mV leave 0.16 mV.
let ncode = 63
let top = @vdd[dc]
let offset = vector(ncode)*0
let idx = 0
while idx < ncode
  let c = idx - 31
  let m = abs(c)
  let sg = 0
  if c > 0
    let sg = top
  end
  let b0 = (m - 2*floor(m/2))*top
  let b1 = (floor(m/2) - 2*floor(m/4))*top
  let b2 = (floor(m/4) - 2*floor(m/8))*top
  let b3 = (floor(m/8) - 2*floor(m/16))*top
  let b4 = (floor(m/16) - 2*floor(m/32))*top
  alter vt0 dc = $&b0
  alter vt1 dc = $&b1
  alter vt2 dc = $&b2
  alter vt3 dc = $&b3
  alter vt4 dc = $&b4
  alter vt5 dc = $&sg
  let lo = -0.08
  let hi = 0.08
  repeat 10
    let mid = (lo + hi)/2
    let vp = 0.5 + mid/2
    let vn = 0.5 - mid/2
    alter vip dc = $&vp
    alter vin dc = $&vn
    tran 1p 450p
    let y = v(outp)[length(v(outp))-1]
    if y > 0.35
      let hi = mid
    else
      let lo = mid
    end
    destroy all
  end
  let offset[idx] = (lo + hi)/2*1000
  let cc = c
  let om = offset[idx]
  echo code $&cc offset_mv $&om
  let idx = idx + 1
end

* SUMMARY
let step_mv = (offset[62] - offset[0])/62
let range_neg_mv = offset[0]
let range_pos_mv = offset[62]
let min_step = 1e3
let max_step = -1e3
let k = 0
while k < 62
  let d = offset[k+1] - offset[k]
  if d < min_step
    let min_step = d
  end
  if d > max_step
    let max_step = d
  end
  let k = k + 1
end
let code0_mv = offset[31]
echo step_mv = $&step_mv
echo min_step_mv = $&min_step
echo max_step_mv = $&max_step
echo range_neg_mv = $&range_neg_mv
echo range_pos_mv = $&range_pos_mv
echo code0_mv = $&code0_mv
.endc
.end
