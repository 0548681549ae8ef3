GIRTA package trace insertion loss between 50 ohm ports
.include benches/trace.inc

* PORTS
Vsrc src 0 dc 0 ac 1
Rsrc src in 50
Xtrace in out trace
Rload out 0 50

.ac lin 1 6.25e9 6.25e9

* Loss from the vectors, not from a .meas, so a failed run prints no figure.
.control
run
let loss = -db(2*v(out)/v(src))
echo "loss_db = $&loss"
.endc
.end
