#!/usr/bin/env bash
# Generates doc/plots/channel_loss.png from an .ac run of benches/trace.inc.
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
run=${1:-$root/build/channel/plot}
mkdir -p "$run" "$root/doc/plots"
cd "$run"
ln -sfn "$root/benches" benches
printf 'set num_threads=1\nset ng_nomodcheck\n' > .spiceinit

# INSERTION LOSS
cat > channel_loss.sp <<'DECK'
GIRTA package trace insertion loss from 0.1 to 40 GHz
.include benches/trace.inc
Vsrc src 0 dc 0 ac 1
Rsrc src in 50
Xtrace in out trace
Rload out 0 50
* Same line as 80 sections, two 15 ps halves, for the section-count check
Vsrc2 src2 0 dc 0 ac 1
Rsrc2 src2 in2 50
Xhalf1 in2 mid2 trace td=15e-12
Xhalf2 mid2 out2 trace td=15e-12
Rload2 out2 0 50
.ac dec 100 0.1e9 40e9
.control
run
let loss = -db(2*v(out)/v(src))
wrdata channel_loss.dat loss
ac lin 1 6.25e9 6.25e9
let loss = -db(2*v(out)/v(src))
echo "loss_db = $&loss"
foreach f 1 6.25 12.5 20 40
  let hz = $f * 1e9
  ac lin 1 $&hz $&hz
  let loss = -db(2*v(out)/v(src))
  let return = -db(2*v(in)/v(src) - 1)
  let fine = 2*v(out2)/v(src2)
  let coarse = 2*v(out)/v(src)
  let loss_step = db(fine) - db(coarse)
  let phase_step = (ph(fine) - ph(coarse)) * 180 / pi
  echo "table $f $&loss $&return $&loss_step $&phase_step"
end
.endc
.end
DECK
ngspice -b channel_loss.sp > channel_loss.log 2>&1
point=$(awk '/^loss_db = / {print $3}' channel_loss.log)
[ -n "$point" ] || { echo "no loss at 6.25 GHz, see $run/channel_loss.log" >&2; exit 1; }
last=$(tail -1 channel_loss.dat | awk '{print $1}')
awk -v f="$last" 'BEGIN {exit !(f > 39.9e9)}' || { echo "sweep stopped at $last Hz" >&2; exit 1; }

# PLOT
gnuplot <<PLOT
set terminal pngcairo size 640,400 font "Sans,10"
set output "$root/doc/plots/channel_loss.png"
set title "Package trace, 50 ohm ports, 30 ps"
set xlabel "Frequency (GHz)"
set ylabel "Insertion loss (dB)"
set logscale x
set xrange [0.1:40]
set yrange [0:*]
set grid
set key top left
set label 1 sprintf(" %.2f dB at 6.25 GHz", $point) at 6.25,$point left offset 1,-1
plot "channel_loss.dat" using (\$1/1e9):2 with lines lw 2 title "-20 log10 |S21|", \
     "+" using (6.25):($point) every ::0::0 with points pt 7 ps 1.2 title "6.25 GHz"
PLOT
echo "loss_db = $point (run $run)"
echo "f_ghz loss_db return_loss_db loss_80_minus_40_db phase_80_minus_40_deg"
awk '$1 == "table" {printf "%s %.3f %.2f %.4f %.3f\n", $2, $3, $4, $5, $6}' channel_loss.log
