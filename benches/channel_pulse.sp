GIRTA package trace pulse response between 50 ohm ports
.include benches/trace.inc

* PORTS
* 80 ps at half height: 5 ps edges and 75 ps flat top, starting at 20 ps.
Vsrc src 0 dc 0 pulse(0 1 20e-12 5e-12 5e-12 75e-12 10e-9)
Rsrc src in 50
Xtrace in out trace
Rload out 0 50

.tran 0.05e-12 2e-9 0 0.05e-12

* 2 v(out) is the pulse through S21. The file name is the check's input.
.control
run
let response = 2*v(out)
wrdata channel_pulse.dat response
echo "tran_end_ps = $&time[length(time)-1]"
.endc
.end
