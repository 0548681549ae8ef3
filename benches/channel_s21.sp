GIRTA package trace S21 on a fine grid for the pulse check
.include benches/trace.inc

* PORTS
Vsrc src 0 dc 0 ac 1
Rsrc src in 50
Xtrace in out trace
Rload out 0 50

* 0 to 400 GHz in 50 MHz steps, so the inverse FFT spans 20 ns.
.ac lin 8001 0 400e9

.control
run
let s21 = 2*v(out)/v(src)
wrdata channel_s21.dat s21
.endc
.end
