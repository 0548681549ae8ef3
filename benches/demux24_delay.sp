GIRTA demux24 clock to output: one demux24 on the second divider's clk_hs, outputs into the logic's input pins
.include circuits/divider.sp
.include circuits/demux24.sp

* SUPPLIES
Vdds vdds 0 {vdd}
Vddc vddc 0 {vdd}

* BENCH CLOCKS, 50 ohm pulses through two inverters
* ck180 starts high so that the divider sees complementary clocks at the operating point.
.subckt ckbuf in out vdd vss
Nn1 mid in vss vss nmos_lvt nfin=4 adej={4*7.29e-16} asej={4*7.29e-16} pdej={4*5.4e-8} psej={4*5.4e-8}
Np1 mid in vdd vdd pmos_lvt nfin=4 adej={4*7.29e-16} asej={4*7.29e-16} pdej={4*5.4e-8} psej={4*5.4e-8}
Nn2 out mid vss vss nmos_lvt nfin=8 adej={8*7.29e-16} asej={8*7.29e-16} pdej={8*5.4e-8} psej={8*5.4e-8}
Np2 out mid vdd vdd pmos_lvt nfin=8 adej={8*7.29e-16} asej={8*7.29e-16} pdej={8*5.4e-8} psej={8*5.4e-8}
Cw1 mid 0 {cwire*cfactor}
Cw2 out 0 {cwire*cfactor}
.ends
Vc0 s0 0 pulse(0 {vdd} 100p 15p 15p 65p 160p)
Vc180 s180 0 pulse({vdd} 0 100p 15p 15p 65p 160p)
Rc0 s0 g0 50
Rc180 s180 g180 50
Xb0 g0 ck0 vddc 0 ckbuf
Xb180 g180 ck180 vddc 0 ckbuf

* DIVIDERS, as in the lane
Xdiv1 ck0 ck180 ck3 ck3b vdds 0 divider
Xdiv2 ck3 ck3b clk_hs clk_hsb vdds 0 divider
* The logic's clk_hs input and its wire are 2 fF, as in the sampler bench. A heavier clk_hs net
* slows its edge and shortens the delay counted from its half-supply point, so this load must
* follow the logic's clock input once the route is known.
Cclk clk_hs 0 {2e-15*cfactor}

* DATA
* Two dividers in a row make d0 = 1100 and d1 = 0011 at 320 ps a bit, changing on falling ck3
* edges as the demux12 outputs do in the lane. Every output then toggles on each clk_hs rising edge.
Xdata1 ck3b ck3 half halfb vdds 0 divider
Xdata2 half halfb d0 d1 vdds 0 divider

* DEMULTIPLEXERS
* Xm24 is measured. The other three are the rest of clk_hs's load in the lane.
Xm24 d0 d1 clk_hs clk_hsb q0 q1 q2 q3 vdds 0 demux24
Xm24b d1 d0 clk_hs clk_hsb qb0 qb1 qb2 qb3 vdds 0 demux24
Xm24c d0 d1 clk_hs clk_hsb qc0 qc1 qc2 qc3 vdds 0 demux24
Xm24d d1 d0 clk_hs clk_hsb qd0 qd1 qd2 qd3 vdds 0 demux24

* LOGIC INPUT LOAD
* The flow buffers every input port, so each output drives one BUFx2_ASAP7_75t_L pin A, 0.596 fF
* in the flow platform's FF LVT liberty (0.550 at TT, 0.520 at SS), and one more local net of
* wire. The route to the logic is not drawn yet. A longer one only adds delay, so the minimum
* taken here is a lower bound.
.param cpin=0.596e-15
Cp0 q0 0 {cpin}
Cp1 q1 0 {cpin}
Cp2 q2 0 {cpin}
Cp3 q3 0 {cpin}
Cwq0 q0 0 {cwire*cfactor}
Cwq1 q1 0 {cwire*cfactor}
Cwq2 q2 0 {cwire*cfactor}
Cwq3 q3 0 {cwire*cfactor}
Cpb0 qb0 0 {cpin+cwire*cfactor}
Cpb1 qb1 0 {cpin+cwire*cfactor}
Cpb2 qb2 0 {cpin+cwire*cfactor}
Cpb3 qb3 0 {cpin+cwire*cfactor}
Cpc0 qc0 0 {cpin+cwire*cfactor}
Cpc1 qc1 0 {cpin+cwire*cfactor}
Cpc2 qc2 0 {cpin+cwire*cfactor}
Cpc3 qc3 0 {cpin+cwire*cfactor}
Cpd0 qd0 0 {cpin+cwire*cfactor}
Cpd1 qd1 0 {cpin+cwire*cfactor}
Cpd2 qd2 0 {cpin+cwire*cfactor}
Cpd3 qd3 0 {cpin+cwire*cfactor}

* Edges are counted from 3 ns, when the dividers have started and both demux24 stages hold data.
* A transient that stops short prints no figure.
.control
tran 1p 9n 0 1p
let tlast = time[length(time) - 1]
if tlast < 8.999e-9
  echo "error: transient stopped at $&tlast s"
  quit 1
end
let delay_level = mean(v(vdds))/2
let delay_from = 3n
.endc
.include benches/clk_to_q.inc
.end
