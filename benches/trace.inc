* GIRTA package trace, 50 ohm RLGC ladder, 2.0 dB at 6.25 GHz

* Off-die, so no rfactor, cfactor or cwire. td scales the length at constant impedance.
.subckt trace a b td=30e-12
* 40 pi sections of 0.75 ps, half shunts at the ends
Xh0 a trace_shunt part={0.5*td/1.2e-9}
Xs1 a n1 trace_series part={td/1.2e-9}
Xh1 n1 trace_shunt part={td/1.2e-9}
Xs2 n1 n2 trace_series part={td/1.2e-9}
Xh2 n2 trace_shunt part={td/1.2e-9}
Xs3 n2 n3 trace_series part={td/1.2e-9}
Xh3 n3 trace_shunt part={td/1.2e-9}
Xs4 n3 n4 trace_series part={td/1.2e-9}
Xh4 n4 trace_shunt part={td/1.2e-9}
Xs5 n4 n5 trace_series part={td/1.2e-9}
Xh5 n5 trace_shunt part={td/1.2e-9}
Xs6 n5 n6 trace_series part={td/1.2e-9}
Xh6 n6 trace_shunt part={td/1.2e-9}
Xs7 n6 n7 trace_series part={td/1.2e-9}
Xh7 n7 trace_shunt part={td/1.2e-9}
Xs8 n7 n8 trace_series part={td/1.2e-9}
Xh8 n8 trace_shunt part={td/1.2e-9}
Xs9 n8 n9 trace_series part={td/1.2e-9}
Xh9 n9 trace_shunt part={td/1.2e-9}
Xs10 n9 n10 trace_series part={td/1.2e-9}
Xh10 n10 trace_shunt part={td/1.2e-9}
Xs11 n10 n11 trace_series part={td/1.2e-9}
Xh11 n11 trace_shunt part={td/1.2e-9}
Xs12 n11 n12 trace_series part={td/1.2e-9}
Xh12 n12 trace_shunt part={td/1.2e-9}
Xs13 n12 n13 trace_series part={td/1.2e-9}
Xh13 n13 trace_shunt part={td/1.2e-9}
Xs14 n13 n14 trace_series part={td/1.2e-9}
Xh14 n14 trace_shunt part={td/1.2e-9}
Xs15 n14 n15 trace_series part={td/1.2e-9}
Xh15 n15 trace_shunt part={td/1.2e-9}
Xs16 n15 n16 trace_series part={td/1.2e-9}
Xh16 n16 trace_shunt part={td/1.2e-9}
Xs17 n16 n17 trace_series part={td/1.2e-9}
Xh17 n17 trace_shunt part={td/1.2e-9}
Xs18 n17 n18 trace_series part={td/1.2e-9}
Xh18 n18 trace_shunt part={td/1.2e-9}
Xs19 n18 n19 trace_series part={td/1.2e-9}
Xh19 n19 trace_shunt part={td/1.2e-9}
Xs20 n19 n20 trace_series part={td/1.2e-9}
Xh20 n20 trace_shunt part={td/1.2e-9}
Xs21 n20 n21 trace_series part={td/1.2e-9}
Xh21 n21 trace_shunt part={td/1.2e-9}
Xs22 n21 n22 trace_series part={td/1.2e-9}
Xh22 n22 trace_shunt part={td/1.2e-9}
Xs23 n22 n23 trace_series part={td/1.2e-9}
Xh23 n23 trace_shunt part={td/1.2e-9}
Xs24 n23 n24 trace_series part={td/1.2e-9}
Xh24 n24 trace_shunt part={td/1.2e-9}
Xs25 n24 n25 trace_series part={td/1.2e-9}
Xh25 n25 trace_shunt part={td/1.2e-9}
Xs26 n25 n26 trace_series part={td/1.2e-9}
Xh26 n26 trace_shunt part={td/1.2e-9}
Xs27 n26 n27 trace_series part={td/1.2e-9}
Xh27 n27 trace_shunt part={td/1.2e-9}
Xs28 n27 n28 trace_series part={td/1.2e-9}
Xh28 n28 trace_shunt part={td/1.2e-9}
Xs29 n28 n29 trace_series part={td/1.2e-9}
Xh29 n29 trace_shunt part={td/1.2e-9}
Xs30 n29 n30 trace_series part={td/1.2e-9}
Xh30 n30 trace_shunt part={td/1.2e-9}
Xs31 n30 n31 trace_series part={td/1.2e-9}
Xh31 n31 trace_shunt part={td/1.2e-9}
Xs32 n31 n32 trace_series part={td/1.2e-9}
Xh32 n32 trace_shunt part={td/1.2e-9}
Xs33 n32 n33 trace_series part={td/1.2e-9}
Xh33 n33 trace_shunt part={td/1.2e-9}
Xs34 n33 n34 trace_series part={td/1.2e-9}
Xh34 n34 trace_shunt part={td/1.2e-9}
Xs35 n34 n35 trace_series part={td/1.2e-9}
Xh35 n35 trace_shunt part={td/1.2e-9}
Xs36 n35 n36 trace_series part={td/1.2e-9}
Xh36 n36 trace_shunt part={td/1.2e-9}
Xs37 n36 n37 trace_series part={td/1.2e-9}
Xh37 n37 trace_shunt part={td/1.2e-9}
Xs38 n37 n38 trace_series part={td/1.2e-9}
Xh38 n38 trace_shunt part={td/1.2e-9}
Xs39 n38 n39 trace_series part={td/1.2e-9}
Xh39 n39 trace_shunt part={td/1.2e-9}
Xs40 n39 b trace_series part={td/1.2e-9}
Xh40 b trace_shunt part={0.5*td/1.2e-9}
.ends trace

* SERIES BRANCH
* Values are totals of the 30 ps line times part.
* Skin rungs R || L with corners at 0.1 to 316 GHz, two a decade, R rising as sqrt(f).
.subckt trace_series a b part=0.025
Rdc a m0 {1.0*part}
* Lext and Cext set |Z0| to 50 ohm and the phase delay to 30 ps at 6.25 GHz. The rungs add
* internal inductance below that, so |Z0| is 63 ohm at 1 GHz and 44 ohm at 40 GHz.
Lext m0 m1 {0.9425e-9*part}
Rsk1 m1 m2 {1.406*part}
Lsk1 m1 m2 {2.238e-9*part}
Rsk2 m2 m3 {2.500*part}
Lsk2 m2 m3 {1.259e-9*part}
Rsk3 m3 m4 {4.447*part}
Lsk3 m3 m4 {0.7078e-9*part}
Rsk4 m4 m5 {7.905*part}
Lsk4 m4 m5 {0.3981e-9*part}
Rsk5 m5 m6 {14.06*part}
Lsk5 m5 m6 {0.2238e-9*part}
Rsk6 m6 m7 {25.00*part}
Lsk6 m6 m7 {0.1259e-9*part}
Rsk7 m7 m8 {44.47*part}
Lsk7 m7 m8 {0.07078e-9*part}
Rsk8 m8 b {79.05*part}
Lsk8 m8 b {0.03981e-9*part}
.ends trace_series

* SHUNT BRANCH
* Dielectric rungs R + C with corners at 0.316 to 316 GHz, two a decade, G rising as f
* (loss tangent 0.05 at 6.25 GHz). No DC leakage.
.subckt trace_shunt n part=0.025
Cext n 0 {0.5233e-12*part}
Rdi1 n k1 {22344/part}
Cdi1 k1 0 {22.54e-15*part}
Rdi2 n k2 {7061/part}
Cdi2 k2 0 {22.54e-15*part}
Rdi3 n k3 {2234/part}
Cdi3 k3 0 {22.54e-15*part}
Rdi4 n k4 {706.1/part}
Cdi4 k4 0 {22.54e-15*part}
Rdi5 n k5 {223.4/part}
Cdi5 k5 0 {22.54e-15*part}
Rdi6 n k6 {70.61/part}
Cdi6 k6 0 {22.54e-15*part}
Rdi7 n k7 {22.34/part}
Cdi7 k7 0 {22.54e-15*part}
.ends trace_shunt
