GIRTA package trace against its delay, 15 to 45 ps, between 50 ohm ports
.include benches/trace.inc
.param trace_td=30e-12

* PORTS
Vsrc src 0 dc 0 ac 1
Rsrc src in 50
Xtrace in out trace td={trace_td}
Rload out 0 50

* Length scales with td at 50 ohm, so loss scales with it too. A front-end bench can
* take the same loop with its own .ac and figures.
.control
foreach td 15 20 25 30 35 40 45
  let seconds = $td * 1e-12
  alterparam trace_td = $&seconds
  reset
  ac lin 1 6.25e9 6.25e9
  let loss = -db(2*v(out)/v(src))
  let delay = -ph(2*v(out)/v(src))/(2*pi*6.25e9)*1e12
  echo "loss_db_$td = $&loss"
  echo "phase_delay_ps_$td = $&delay"
end
.endc
.end
