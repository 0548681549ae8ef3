GIRTA sampler: four slicers, demux and dividers on PRBS7 at 12.5 GBd
.param tck=100p tdata=118p vhi=0.525 vlo=0.475
.include circuits/slicer.sp
.include circuits/demux12.sp
.include circuits/demux24.sp
.include circuits/divider.sp

* SUPPLIES
Vdds vdds 0 {vdd}
Vddm vddm 0 {vdd}
Vddv vddv 0 {vdd}
Vddc vddc 0 {vdd}

* BENCH CLOCKS, 50 ohm pulses through two inverters
* ck180 and ck270 start high so that the divider sees complementary clocks at the operating point.
.subckt ckbuf in out vdd vss
Nn1 mid in vss vss nmos_lvt nfin=4 adej={4*7.29e-16} asej={4*7.29e-16} pdej={4*5.4e-8} psej={4*5.4e-8}
Np1 mid in vdd vdd pmos_lvt nfin=4 adej={4*7.29e-16} asej={4*7.29e-16} pdej={4*5.4e-8} psej={4*5.4e-8}
Nn2 out mid vss vss nmos_lvt nfin=8 adej={8*7.29e-16} asej={8*7.29e-16} pdej={8*5.4e-8} psej={8*5.4e-8}
Np2 out mid vdd vdd pmos_lvt nfin=8 adej={8*7.29e-16} asej={8*7.29e-16} pdej={8*5.4e-8} psej={8*5.4e-8}
Cw1 mid 0 {cwire*cfactor}
Cw2 out 0 {cwire*cfactor}
.ends
Vc0 s0 0 pulse(0 {vdd} {tck} 15p 15p 65p 160p)
Vc90 s90 0 pulse(0 {vdd} {tck+40p} 15p 15p 65p 160p)
Vc180 s180 0 pulse({vdd} 0 {tck} 15p 15p 65p 160p)
Vc270 s270 0 pulse({vdd} 0 {tck+40p} 15p 15p 65p 160p)
Rc0 s0 g0 50
Rc90 s90 g90 50
Rc180 s180 g180 50
Rc270 s270 g270 50
Xb0 g0 ck0 vddc 0 ckbuf
Xb90 g90 ck90 vddc 0 ckbuf
Xb180 g180 ck180 vddc 0 ckbuf
Xb270 g270 ck270 vddc 0 ckbuf

* DATA, differential PRBS7 behind 50 ohm, 100 mVpp around 0.5 V with 20 ps edges
* One period of x^7 + x^6 + 1 from the all-ones seed, repeated. Bit n is centred at tdata + n*80 ps,
* and tdata is where ck0 first crosses 50% (tck plus the two inverters).
Vdp dp 0 pwl(
+ 0p {vhi} 510p {vhi} 530p {vlo} 990p {vlo} 1010p {vhi} 1070p {vhi} 1090p {vlo} 1470p {vlo}
+ 1490p {vhi} 1630p {vhi} 1650p {vlo} 1950p {vlo} 1970p {vhi} 2030p {vhi} 2050p {vlo} 2110p {vlo}
+ 2130p {vhi} 2190p {vhi} 2210p {vlo} 2430p {vlo} 2450p {vhi} 2750p {vhi} 2770p {vlo} 2910p {vlo}
+ 2930p {vhi} 2990p {vhi} 3010p {vlo} 3230p {vlo} 3250p {vhi} 3310p {vhi} 3330p {vlo} 3390p {vlo}
+ 3410p {vhi} 3550p {vhi} 3570p {vlo} 3710p {vlo} 3730p {vhi} 3950p {vhi} 3970p {vlo} 4030p {vlo}
+ 4050p {vhi} 4110p {vhi} 4130p {vlo} 4190p {vlo} 4210p {vhi} 4270p {vhi} 4290p {vlo} 4430p {vlo}
+ 4450p {vhi} 4830p {vhi} 4850p {vlo} 4910p {vlo} 4930p {vhi} 4990p {vhi} 5010p {vlo} 5310p {vlo}
+ 5330p {vhi} 5550p {vhi} 5570p {vlo} 5790p {vlo} 5810p {vhi} 5870p {vhi} 5890p {vlo} 6030p {vlo}
+ 6050p {vhi} 6110p {vhi} 6130p {vlo} 6270p {vlo} 6290p {vhi} 6430p {vhi} 6450p {vlo} 6510p {vlo}
+ 6530p {vhi} 6670p {vhi} 6690p {vlo} 6750p {vlo} 6770p {vhi} 6830p {vhi} 6850p {vlo} 6910p {vlo}
+ 6930p {vhi} 7070p {vhi} 7090p {vlo} 7150p {vlo} 7170p {vhi} 7470p {vhi} 7490p {vlo} 7550p {vlo}
+ 7570p {vhi} 7710p {vhi} 7730p {vlo} 7950p {vlo} 7970p {vhi} 8110p {vhi} 8130p {vlo} 8190p {vlo}
+ 8210p {vhi} 8270p {vhi} 8290p {vlo} 8430p {vlo} 8450p {vhi} 8510p {vhi} 8530p {vlo} 8590p {vlo}
+ 8610p {vhi} 8830p {vhi} 8850p {vlo} 8910p {vlo} 8930p {vhi} 9150p {vhi} 9170p {vlo} 9310p {vlo}
+ 9330p {vhi} 9470p {vhi} 9490p {vlo} 9630p {vlo} 9650p {vhi} 9710p {vhi} 9730p {vlo} 9790p {vlo}
+ 9810p {vhi} 9870p {vhi} 9890p {vlo} 9950p {vlo} 9970p {vhi} 10030p {vhi} 10050p {vlo} 10110p {vlo}
+ 10130p {vhi} 10160p {vhi}
+ ) r=0 td={tdata}
Vdn dn 0 pwl(
+ 0p {vlo} 510p {vlo} 530p {vhi} 990p {vhi} 1010p {vlo} 1070p {vlo} 1090p {vhi} 1470p {vhi}
+ 1490p {vlo} 1630p {vlo} 1650p {vhi} 1950p {vhi} 1970p {vlo} 2030p {vlo} 2050p {vhi} 2110p {vhi}
+ 2130p {vlo} 2190p {vlo} 2210p {vhi} 2430p {vhi} 2450p {vlo} 2750p {vlo} 2770p {vhi} 2910p {vhi}
+ 2930p {vlo} 2990p {vlo} 3010p {vhi} 3230p {vhi} 3250p {vlo} 3310p {vlo} 3330p {vhi} 3390p {vhi}
+ 3410p {vlo} 3550p {vlo} 3570p {vhi} 3710p {vhi} 3730p {vlo} 3950p {vlo} 3970p {vhi} 4030p {vhi}
+ 4050p {vlo} 4110p {vlo} 4130p {vhi} 4190p {vhi} 4210p {vlo} 4270p {vlo} 4290p {vhi} 4430p {vhi}
+ 4450p {vlo} 4830p {vlo} 4850p {vhi} 4910p {vhi} 4930p {vlo} 4990p {vlo} 5010p {vhi} 5310p {vhi}
+ 5330p {vlo} 5550p {vlo} 5570p {vhi} 5790p {vhi} 5810p {vlo} 5870p {vlo} 5890p {vhi} 6030p {vhi}
+ 6050p {vlo} 6110p {vlo} 6130p {vhi} 6270p {vhi} 6290p {vlo} 6430p {vlo} 6450p {vhi} 6510p {vhi}
+ 6530p {vlo} 6670p {vlo} 6690p {vhi} 6750p {vhi} 6770p {vlo} 6830p {vlo} 6850p {vhi} 6910p {vhi}
+ 6930p {vlo} 7070p {vlo} 7090p {vhi} 7150p {vhi} 7170p {vlo} 7470p {vlo} 7490p {vhi} 7550p {vhi}
+ 7570p {vlo} 7710p {vlo} 7730p {vhi} 7950p {vhi} 7970p {vlo} 8110p {vlo} 8130p {vhi} 8190p {vhi}
+ 8210p {vlo} 8270p {vlo} 8290p {vhi} 8430p {vhi} 8450p {vlo} 8510p {vlo} 8530p {vhi} 8590p {vhi}
+ 8610p {vlo} 8830p {vlo} 8850p {vhi} 8910p {vhi} 8930p {vlo} 9150p {vlo} 9170p {vhi} 9310p {vhi}
+ 9330p {vlo} 9470p {vlo} 9490p {vhi} 9630p {vhi} 9650p {vlo} 9710p {vlo} 9730p {vhi} 9790p {vhi}
+ 9810p {vlo} 9870p {vlo} 9890p {vhi} 9950p {vhi} 9970p {vlo} 10030p {vlo} 10050p {vhi} 10110p {vhi}
+ 10130p {vlo} 10160p {vlo}
+ ) r=0 td={tdata}
Rdp dp inp {50*rfactor}
Rdn dn inn {50*rfactor}
Cw1 inp 0 {cwire*cfactor}
Cw2 inn 0 {cwire*cfactor}

* SLICERS, trim at code 0
Vtrim tz 0 0
Xsd0 inp inn ck0 tz tz tz tz tz tz sd0 sd0n vdds 0 slicer
Xse0 inp inn ck90 tz tz tz tz tz tz se0 se0n vdds 0 slicer
Xsd1 inp inn ck180 tz tz tz tz tz tz sd1 sd1n vdds 0 slicer
Xse1 inp inn ck270 tz tz tz tz tz tz se1 se1n vdds 0 slicer

* DIVIDERS
Xdv1 ck0 ck180 c2 c2b vddv 0 divider
Xdv2 c2 c2b clk_hs clk_hsb vddv 0 divider
Cclk clk_hs 0 {2e-15*cfactor}

* DEMULTIPLEXERS
Xm12d0 sd0 c2 c2b md0a md0b vddm 0 demux12
Xm12e0 se0 c2 c2b me0a me0b vddm 0 demux12
Xm12d1 sd1 c2 c2b md1a md1b vddm 0 demux12
Xm12e1 se1 c2 c2b me1a me1b vddm 0 demux12
Xm24d0 md0a md0b clk_hs clk_hsb data0 data2 data4 data6 vddm 0 demux24
Xm24d1 md1a md1b clk_hs clk_hsb data1 data3 data5 data7 vddm 0 demux24
Xm24e0 me0a me0b clk_hs clk_hsb edge0 edge2 edge4 edge6 vddm 0 demux24
Xm24e1 me1a me1b clk_hs clk_hsb edge1 edge3 edge5 edge7 vddm 0 demux24

* LOGIC INPUT LOAD
Cl0 data0 0 {1e-15*cfactor}
Cl1 data1 0 {1e-15*cfactor}
Cl2 data2 0 {1e-15*cfactor}
Cl3 data3 0 {1e-15*cfactor}
Cl4 data4 0 {1e-15*cfactor}
Cl5 data5 0 {1e-15*cfactor}
Cl6 data6 0 {1e-15*cfactor}
Cl7 data7 0 {1e-15*cfactor}
Cl8 edge0 0 {1e-15*cfactor}
Cl9 edge1 0 {1e-15*cfactor}
Cl10 edge2 0 {1e-15*cfactor}
Cl11 edge3 0 {1e-15*cfactor}
Cl12 edge4 0 {1e-15*cfactor}
Cl13 edge5 0 {1e-15*cfactor}
Cl14 edge6 0 {1e-15*cfactor}
Cl15 edge7 0 {1e-15*cfactor}

.control
tran 1p 13.8n 0 2p
let h = mean(v(vddm))/2

* INPUT BITS, read at every ck0 and ck180 edge (bit n at tck0 + n*80 ps)
* The alignment below reads up to 40 + 128 bits.
let tck0 = -1
meas tran tck0 when v(ck0)=$&h rise=1
if tck0 < 0
  echo errors = failed, no ck0 edge
  quit
end
let nbit = 170
let bit = vector(nbit)*0
let n = 0
while n < nbit
  let tb = tck0 + n*80p
  meas tran vbp find v(inp) at=$&tb
  meas tran vbn find v(inn) at=$&tb
  if vbp > vbn
    let bit[n] = 1
  end
  let n = n + 1
end

* OUTPUT WORDS, read 340 ps after each clk_hs rising edge from 3 ns on
let tread = 340p
let ths = -1
meas tran ths when v(clk_hs)=$&h rise=1 td=3n
if ths < 0
  echo errors = failed, no clk_hs edge
  quit
end
let nword = 16
let dat = vector(nword*8)*0
let edg = vector(nword*8)*0
let w = 0
while w < nword
  let tr = ths + tread + w*640p
  foreach k 0 1 2 3 4 5 6 7
    meas tran vd find v(data$k) at=$&tr
    meas tran ve find v(edge$k) at=$&tr
    let i = w*8 + $k
    if vd > h
      let dat[i] = 1
    end
    if ve > h
      let edg[i] = 1
    end
  end
  let w = w + 1
end

* ALIGNMENT, the bit offset of data_in[0] that fits every word best
let best = 1e9
let second = 1e9
let off = 0
let o = 0
while o < 40
  let e = 0
  let i = 0
  while i < nword*8
    if dat[i] <> bit[o + i]
      let e = e + 1
    end
    let i = i + 1
  end
  if e < best
    let second = best
    let best = e
    let off = o
  else
    if e < second
      let second = e
    end
  end
  let o = o + 1
end

* EDGE BITS, checked where the data bits on both sides are equal
let checked = 0
let edge_errors = 0
let i = 0
while i < nword*8
  let j = off + i
  if bit[j] = bit[j+1]
    let checked = checked + 1
    if edg[i] <> bit[j]
      let edge_errors = edge_errors + 1
    end
  end
  let i = i + 1
end

* DEMUX12 CAPTURE EDGES, c2 both ways from 3 ns
* Crossings are counted first, so that no measure runs past the last one.
let last = length(time) - 1
let before_last = last - 1
let above = v(c2) gt h
let flips = abs(above[1,$&last] - above[0,$&before_last])
let count = floor(mean(flips)*length(flips) + 0.5)
let ncap = 0
let cap = vector(count)*0 + 1
let n = 1
while n <= count
  let tx = -1
  meas tran tx when v(c2)=$&h cross=$&n
  if tx >= 3n
    let cap[ncap] = tx
    let ncap = ncap + 1
  end
  let n = n + 1
end
if ncap < 40
  echo errors = failed, $&ncap demux12 clock edges
  quit
end

* SETUP AND HOLD INTO DEMUX12
* Each slicer output change from 3 ns is timed at 50% against the c2 edges after and before it.
* A change with no c2 edge on one side (the ends of the run) is left out.
foreach path sd0 se0 sd1 se1
  let above = v($path) gt h
  let flips = abs(above[1,$&last] - above[0,$&before_last])
  let count = floor(mean(flips)*length(flips) + 0.5)
  let worst_setup = 1
  let worst_hold = 1
  let changes = 0
  let n = 1
  while n <= count
    let tx = -1
    meas tran tx when v($path)=$&h cross=$&n
    if tx >= 3n
      let after = cap - tx
      let before = tx - cap
      let su = vecmin(after + (after le 0))
      let ho = vecmin(before + (before lt 0))
      if su < 1
        if ho < 1
          let changes = changes + 1
          if su < worst_setup
            let worst_setup = su
          end
          if ho < worst_hold
            let worst_hold = ho
          end
        end
      end
    end
    let n = n + 1
  end
  if changes < 10
    echo errors = failed, $&changes timed changes on $path
    quit
  end
  let setup_ps = worst_setup*1e12
  let hold_ps = worst_hold*1e12
  echo setup_$path = $&setup_ps
  echo hold_$path = $&hold_ps
end

let bits = nword*8
let errors = best + edge_errors
let latency_ps = (ths + tread - tck0 - off*80p)*1e12
let next_best = second
meas tran islicer avg i(vdds) from=3n to=13n
meas tran idemux avg i(vddm) from=3n to=13n
meas tran idivider avg i(vddv) from=3n to=13n
let slicer_ua = -islicer*1e6/4
let demux_ua = -idemux*1e6
let divider_ua = -idivider*1e6
echo bits = $&bits
echo data_errors = $&best
echo edge_checked = $&checked
echo edge_errors = $&edge_errors
echo errors = $&errors
echo next_best_errors = $&next_best
echo bit_offset = $&off
echo latency_ps = $&latency_ps
echo slicer_ua = $&slicer_ua
echo demux_ua = $&demux_ua
echo divider_ua = $&divider_ua
.endc
.end
