* pi code steps 15-16, 31-32 and 63-0 both ways, code lines skewed, edges counted after cml2cmos and the divider
.include circuits/bias.sp
.include circuits/pi.sp
.include circuits/cml2cmos.sp
.include circuits/divider.sp
.include circuits/slicer.sp
.include benches/quadclk.inc

* SUPPLY, BIAS, CLOCKS
Vdd vdd 0 {vdd}
Iref vdd iref 20u
Xbias iref nb_tia nb nb_ota vdd 0 bias
Cw1 nb_tia 0 {cwire*cfactor}
Cw2 nb_ota 0 {cwire*cfactor}
Xclk i q ib qb quadclk

* CODE LINES
* The code moves from a to b at tup and back at tdown. Line cN moves N x 20 ps after c0, so a
* binary code would pass through codes far from both ends; the Gray code changes one line a step.
.param tup=800p tdown=1500p skew=20p ramp=15p
.param a0=0 a1=0 a2=0 a3=0 a4=0 a5=0 b0=0 b1=0 b2=0 b3=0 b4=0 b5=0
Vc0 c0 0 pwl(0 {a0*vdd} {tup} {a0*vdd} {tup+ramp} {b0*vdd} {tdown} {b0*vdd} {tdown+ramp} {a0*vdd})
Vc1 c1 0 pwl(0 {a1*vdd} {tup+skew} {a1*vdd} {tup+skew+ramp} {b1*vdd} {tdown+skew} {b1*vdd} {tdown+skew+ramp} {a1*vdd})
Vc2 c2 0 pwl(0 {a2*vdd} {tup+2*skew} {a2*vdd} {tup+2*skew+ramp} {b2*vdd} {tdown+2*skew} {b2*vdd} {tdown+2*skew+ramp} {a2*vdd})
Vc3 c3 0 pwl(0 {a3*vdd} {tup+3*skew} {a3*vdd} {tup+3*skew+ramp} {b3*vdd} {tdown+3*skew} {b3*vdd} {tdown+3*skew+ramp} {a3*vdd})
Vc4 c4 0 pwl(0 {a4*vdd} {tup+4*skew} {a4*vdd} {tup+4*skew+ramp} {b4*vdd} {tdown+4*skew} {b4*vdd} {tdown+4*skew+ramp} {a4*vdd})
Vc5 c5 0 pwl(0 {a5*vdd} {tup+5*skew} {a5*vdd} {tup+5*skew+ramp} {b5*vdd} {tdown+5*skew} {b5*vdd} {tdown+5*skew+ramp} {a5*vdd})

* INTERPOLATOR, BUFFER AND LANE LOADS
Xpi i q ib qb c0 c1 c2 c3 c4 c5 pp pn nb vdd 0 pi
Xbuf pp pn out outb nb vdd 0 cml2cmos
Xdiv out outb dq dqb vdd 0 divider
Vsp sp 0 0.52
Vsn sn 0 0.50
Xs0 sp sn out 0 0 0 0 0 0 s0p s0n vdd 0 slicer
Xs1 sp sn outb 0 0 0 0 0 0 s1p s1n vdd 0 slicer
Cw3 dq 0 {cwire*cfactor}
Cw4 dqb 0 {cwire*cfactor}
.save v(out) v(dq)

* EDGE COUNT
* Over ten clock periods from a divider edge before the first step, out must rise exactly ten
* times, and the divider must end in step with its start. A lost or extra out edge slips it by 160 ps.
.control
let lost_or_gained = 0
let worst_slip = 0
foreach step 1 2 3
  if $step = 1
    echo codes 15 and 16, gray 001000 and 011000
    alterparam a3=1
    alterparam b3=1
    alterparam b4=1
    alterparam a5=0
    alterparam b5=0
    alterparam a4=0
  end
  if $step = 2
    echo codes 31 and 32, gray 010000 and 110000
    alterparam a3=0
    alterparam b3=0
    alterparam a4=1
    alterparam b4=1
    alterparam b5=1
    alterparam a5=0
  end
  if $step = 3
    echo codes 63 and 0, gray 100000 and 000000
    alterparam a3=0
    alterparam b3=0
    alterparam a4=0
    alterparam b4=0
    alterparam a5=1
    alterparam b5=0
  end
  reset
  tran 1p 2500p 0 1p
  meas tran tfirst when v(dq)=0.35 rise=1 td=400p
  meas tran tbefore when v(out)=0.35 rise=1 td=400p
  meas tran tafter when v(out)=0.35 rise=1 td=1200p
  let moved = (tafter - tbefore) * 1e12
  let moved = moved - 160 * floor(moved / 160 + 0.5)
  set moved = "$&moved"
  let tend = tfirst + 1440e-12
  meas tran tlast when v(dq)=0.35 rise=1 td=$&tend
  let slip = (tlast - tfirst - 1600e-12) * 1e12
  let from = floor(tfirst / 1e-12) - 1
  let to = from + 1600
  let lower = from + 1
  let upper = to + 1
  set slip = "$&slip"
  set from = "$&from"
  set to = "$&to"
  set lower = "$&lower"
  set upper = "$&upper"
  linearize v(out)
  let hi = v(out) gt 0.35
  let rises = (hi[$lower,$upper] - hi[$from,$to]) gt 0.5
  let edges = mean(rises) * length(rises)
  set edges = "$&edges"
  echo out moved $moved ps at the step, out_edges $edges of 10, divider slip $slip ps
  destroy all
  setplot const
  if abs($edges - 10) > 0.5
    let lost_or_gained = lost_or_gained + 1
  end
  if abs($slip) > 20
    let lost_or_gained = lost_or_gained + 1
  end
  if abs($slip) > abs(worst_slip)
    let worst_slip = $slip
  end
end
print lost_or_gained worst_slip
.endc
.end
