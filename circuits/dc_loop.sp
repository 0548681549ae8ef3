* STACKS
* Each acts as one long device. A wire load sits on every inner node.

* Reference from nb, 14 high
.subckt dcl_nbref d g s b
N1 x1 g s b nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
N2 x2 g x1 b nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
N3 x3 g x2 b nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
N4 x4 g x3 b nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
N5 x5 g x4 b nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
N6 x6 g x5 b nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
N7 x7 g x6 b nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
N8 x8 g x7 b nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
N9 x9 g x8 b nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
N10 x10 g x9 b nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
N11 x11 g x10 b nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
N12 x12 g x11 b nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
N13 x13 g x12 b nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
N14 d g x13 b nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Cw1 x1 0 {cwire*cfactor}
Cw2 x2 0 {cwire*cfactor}
Cw3 x3 0 {cwire*cfactor}
Cw4 x4 0 {cwire*cfactor}
Cw5 x5 0 {cwire*cfactor}
Cw6 x6 0 {cwire*cfactor}
Cw7 x7 0 {cwire*cfactor}
Cw8 x8 0 {cwire*cfactor}
Cw9 x9 0 {cwire*cfactor}
Cw10 x10 0 {cwire*cfactor}
Cw11 x11 0 {cwire*cfactor}
Cw12 x12 0 {cwire*cfactor}
Cw13 x13 0 {cwire*cfactor}
.ends dcl_nbref

* Half of a first-stage load, 10 high
.subckt dcl_load d g s b
N1 x1 g s b nmos_lvt nfin=6 adej=4.374e-15 asej=4.374e-15 pdej=3.24e-07 psej=3.24e-07
N2 x2 g x1 b nmos_lvt nfin=6 adej=4.374e-15 asej=4.374e-15 pdej=3.24e-07 psej=3.24e-07
N3 x3 g x2 b nmos_lvt nfin=6 adej=4.374e-15 asej=4.374e-15 pdej=3.24e-07 psej=3.24e-07
N4 x4 g x3 b nmos_lvt nfin=6 adej=4.374e-15 asej=4.374e-15 pdej=3.24e-07 psej=3.24e-07
N5 x5 g x4 b nmos_lvt nfin=6 adej=4.374e-15 asej=4.374e-15 pdej=3.24e-07 psej=3.24e-07
N6 x6 g x5 b nmos_lvt nfin=6 adej=4.374e-15 asej=4.374e-15 pdej=3.24e-07 psej=3.24e-07
N7 x7 g x6 b nmos_lvt nfin=6 adej=4.374e-15 asej=4.374e-15 pdej=3.24e-07 psej=3.24e-07
N8 x8 g x7 b nmos_lvt nfin=6 adej=4.374e-15 asej=4.374e-15 pdej=3.24e-07 psej=3.24e-07
N9 x9 g x8 b nmos_lvt nfin=6 adej=4.374e-15 asej=4.374e-15 pdej=3.24e-07 psej=3.24e-07
N10 d g x9 b nmos_lvt nfin=6 adej=4.374e-15 asej=4.374e-15 pdej=3.24e-07 psej=3.24e-07
Cw1 x1 0 {cwire*cfactor}
Cw2 x2 0 {cwire*cfactor}
Cw3 x3 0 {cwire*cfactor}
Cw4 x4 0 {cwire*cfactor}
Cw5 x5 0 {cwire*cfactor}
Cw6 x6 0 {cwire*cfactor}
Cw7 x7 0 {cwire*cfactor}
Cw8 x8 0 {cwire*cfactor}
Cw9 x9 0 {cwire*cfactor}
.ends dcl_load

* Fast-mode mirror, 4 high
.subckt dcl_fmir d g s b
N1 x1 g s b nmos_lvt nfin=320 adej=2.333e-13 asej=2.333e-13 pdej=1.728e-05 psej=1.728e-05
N2 x2 g x1 b nmos_lvt nfin=320 adej=2.333e-13 asej=2.333e-13 pdej=1.728e-05 psej=1.728e-05
N3 x3 g x2 b nmos_lvt nfin=320 adej=2.333e-13 asej=2.333e-13 pdej=1.728e-05 psej=1.728e-05
N4 d g x3 b nmos_lvt nfin=320 adej=2.333e-13 asej=2.333e-13 pdej=1.728e-05 psej=1.728e-05
Cw1 x1 0 {cwire*cfactor}
Cw2 x2 0 {cwire*cfactor}
Cw3 x3 0 {cwire*cfactor}
.ends dcl_fmir

.subckt dc_loop sense ref fast mid preset sink nb vdd vss

* CONTROL INVERTERS
Nfbp fastb fast vdd vdd pmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfbn fastb fast vss vss nmos_lvt nfin=1 adej=7.29e-16 asej=7.29e-16 pdej=5.4e-08 psej=5.4e-08
Npbp presetb preset vdd vdd pmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Npbn presetb preset vss vss nmos_lvt nfin=1 adej=7.29e-16 asej=7.29e-16 pdej=5.4e-08 psej=5.4e-08

* FAST ENABLE
* Preset overrides fast, or the fast path overpowers the preset switches.
Nfop1 fastonb fast vdd vdd pmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfop2 fastonb presetb vdd vdd pmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfon1 fastonb fast xfaston vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfon2 xfaston presetb vss vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfoip faston fastonb vdd vdd pmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfoin faston fastonb vss vss nmos_lvt nfin=1 adej=7.29e-16 asej=7.29e-16 pdej=5.4e-08 psej=5.4e-08

* FILTER BYPASS
* Preset bypasses the averaging filters as fast mode does, so that avg and rflt have settled when
* preset ends. The 130 ns filter on rflt was still 0.18 V short at the end of preset at ss and 0 C.
Nbyp1 xbyp fast vdd vdd pmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nbyp2 bypb preset xbyp vdd pmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nbyn1 bypb fast vss vss nmos_lvt nfin=1 adej=7.29e-16 asej=7.29e-16 pdej=5.4e-08 psej=5.4e-08
Nbyn2 bypb preset vss vss nmos_lvt nfin=1 adej=7.29e-16 asej=7.29e-16 pdej=5.4e-08 psej=5.4e-08
Nbyip byp bypb vdd vdd pmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nbyin byp bypb vss vss nmos_lvt nfin=1 adej=7.29e-16 asej=7.29e-16 pdej=5.4e-08 psej=5.4e-08

* MID ENABLE
* Fast and preset both override mid.
Nmop1 midonb mid vdd vdd pmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nmop2 midonb fastb vdd vdd pmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nmop3 midonb presetb vdd vdd pmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nmon1 midonb mid xmidon1 vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nmon2 xmidon1 fastb xmidon2 vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nmon3 xmidon2 presetb vss vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nmoip midon midonb vdd vdd pmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nmoin midon midonb vss vss nmos_lvt nfin=1 adej=7.29e-16 asej=7.29e-16 pdej=5.4e-08 psej=5.4e-08

* AVERAGING FILTERS
* About 4 MHz normal, 20 MHz mid and 120 MHz fast, the pairs' gates making most of the 130 fF.
* The normal pole sits ten times above the loop crossover at 1 mA, since a closer pole peaks the
* loop's high-pass response. Mid mode moves the crossover up fivefold, so it shortens the filter
* too.
Rsa sense smid {10e3*rfactor}
Rsm smid amid {50e3*rfactor}
Rsb amid avg {240e3*rfactor}
Cs avg vss {10e-15*cfactor}              $ with the pairs' gates, about 130 fF
Nfsn smid byp avg vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfsp smid bypb avg vdd pmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nmsn amid midon avg vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nmsp amid midonb avg vdd pmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
* ref carries data picked up through the s2d pair, so it is filtered and bypassed alike. Without
* the bypass, the 0.17 V step of s1 at the start of fast mode kicked rflt by 6.6 mV through Nb's
* gate, and the 100 ns filter held that error through most of fast mode.
Rra ref rmid {10e3*rfactor}
Rrb rmid rflt {990e3*rfactor}
Cr rflt vss {10e-15*cfactor}
Nfrn rmid byp rflt vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nfrp rmid bypb rflt vdd pmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
* Mid mode keeps the bypass. Released with fast mode, the fall of s1 kicked rflt by 4.4 mV, and
* mid mode integrated it to a 1.7 mV error at the postamp.
Nmrn rmid midon rflt vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nmrp rmid midonb rflt vdd pmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07

* TAIL REFERENCE
* nb drives a 14-high stack, whose 1.2 uA a diode of tail units takes. A tail unit is one
* 32-fin device: the same gate area as the 8-high stack of 4-fin devices it replaced, so the same
* matching, but it needs one VDSAT where the stack's drain-end device left saturation at ss cold.
* In weak inversion at the hot corners the diode's VSG falls under its VDSAT, so Rdu and Rdl hold
* its drain 2.5 times as far from vdd as its gate. Cdl keeps the diode loop one pole. At 10 MOhm
* and 100 fF the divider gave the loop a 0.7 us mode, and pdiv was still moving 1.5 us after
* power-up at ss and 0 C. At 2 MOhm the divider carries about 0.16 uA of the reference, so the
* diode has 3.5 units of fins for the 1.05 uA left to it.
Xdn pdq nb vss vss dcl_nbref                 $ 1.2 uA from nb
Ndv pdq pdiv vdd vdd pmos_lvt nfin=112 adej=8.165e-14 asej=8.165e-14 pdej=6.048e-06 psej=6.048e-06    $ 3.5 tail units
Rdu vdd pdiv {800e3*rfactor}
Rdl pdiv pdq {1.2e6*rfactor}
Cdl pdiv pdq {10e-15*cfactor}

* OTA FIRST STAGE
* PMOS input, because under the 0.49 V TIA output an NMOS pair and its loads would share 0.21 V
* at ss. Weak inversion at 0.15 uA a side from one tail unit. The loop holds the TIA output at
* ref plus this stage's offset, which the muted slicer calibration cannot see, so the loads and
* the tail are twice the fins of the first design at twice its current, with the offset down by
* the root of two (2.5 to 1.7 mV sigma at the TIA output). The pair's VSG falls about 0.11 V from
* 0 to 85 C: at 4800 fins it leaves the tails 50 mV in mid mode at ss cold, and the pair and the
* loads share what is left at the hot corners. Each load is a 20-high stack of 6-fin devices in
* two halves, whose length buys the matching that the narrow devices lack.
Na d1 avg s1 vdd pmos_lvt nfin=4800 adej=3.499e-12 asej=3.499e-12 pdej=0.0002592 psej=0.0002592
Nb o1 rflt s1 vdd pmos_lvt nfin=4800 adej=3.499e-12 asej=3.499e-12 pdej=0.0002592 psej=0.0002592
Nt st pdiv vdd vdd pmos_lvt nfin=32 adej=2.333e-14 asej=2.333e-14 pdej=1.728e-06 psej=1.728e-06    $ one tail unit
* In fast mode the tail is steered to ground and the PMOS pair is off. Left on, the pair fell into
* triode as the fast mirror lifted d1, at ss and at the hot crossings.
Nts st faston s1 vdd pmos_lvt nfin=4 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Ntg st faston vss vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Xlal xa16 d1 vss vss dcl_load
Xlau d1 d1 ya16 vss dcl_load
Xlbl xb16 d1 vss vss dcl_load
Xlbu o1 d1 yb16 vss dcl_load

* MID MODE
* Four more tail units run the first stage at five times its current, and the loop's crossover
* with it, on the devices that set the normal-mode balance. Three units left the model's error at
* the CDR step 5.7 mV at ss, and six would leave the tails under 50 mV at ss cold. The units stay
* on and are steered to ground outside mid mode, because a device switched off at its gate leaves
* a floating node that the operating point cannot solve.
Ntm tm pdiv vdd vdd pmos_lvt nfin=128 adej=9.331e-14 asej=9.331e-14 pdej=6.912e-06 psej=6.912e-06    $ four tail units
Nmss s1 midonb tm vdd pmos_lvt nfin=4 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07    $ into s1 in mid mode
Nmsd tm midonb vss vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07    $ to ground otherwise

* LOAD STACKS IN MID MODE
* Each load stack is split at its middle, and mid mode runs the halves in parallel at four times
* the W/L, so the loads carry the fivefold current near the normal density and d1 keeps its level.
* Left in series, d1 rose 67 to 78 mV, and with the stage-2 replica holding the normal-mode d1
* mid mode balanced 4.4 to 4.8 mV off normal mode at the postamp.
Nsla ya16 midonb xa16 vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07    $ halves in series
Nmla d1 midon xa16 vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07    $ halves in parallel
Nmlc ya16 midon vss vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nslb yb16 midonb xb16 vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nmlb o1 midon xb16 vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nmld yb16 midon vss vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07

* FAST MODE
* An NMOS pair beside the PMOS one, on a tail of its own. At ss cold the PMOS pair needs about
* 0.19 V of VSG for the fast current, more than the 0.665 V supply leaves over the TIA output,
* so a fast tail on s1 was starved there; the NMOS pair has 0.23 V of VGS or more everywhere.
* Its drains sit on PMOS diodes, which keep them 0.1 V or more above the pair's sources, and
* mirrors at half scale fold its currents into o1 and d1. Wired to d1 and o1 directly, the pair
* fell into triode at ss, since d1 sits 0.2 V under the TIA output. The NMOS mirror takes the
* folded current off d1 and o1 through switches. Its gate is taken from d1 beyond the current
* switch, and it is wide so that d1 stays near the level at which stage 2 balances: at 160 fins d1
* sat 37 mV above its normal-mode level and fast mode balanced 2.8 uA short of normal mode at ff
* and 100 uA, at 320 fins 11 mV and 1.1 uA. The NMOS mirror is a 4-high stack of wide devices,
* because its mismatch is left as a step when fast mode ends. The PMOS diodes and mirrors are
* single wide devices: as stacks, switched off at their gates, their inner nodes left the mid-mode
* operating point unsolved.
Nfa dfa avg sf vss nmos_lvt nfin=800 adej=5.832e-13 asej=5.832e-13 pdej=4.32e-05 psej=4.32e-05
Nfb dfb rflt sf vss nmos_lvt nfin=800 adej=5.832e-13 asej=5.832e-13 pdej=4.32e-05 psej=4.32e-05
Nftl sf nb xftl vss nmos_lvt nfin=24 adej=1.75e-14 asej=1.75e-14 pdej=1.296e-06 psej=1.296e-06    $ 24 nb units, 150 to 175 uA
Nfts xftl faston vss vss nmos_lvt nfin=96 adej=6.998e-14 asej=6.998e-14 pdej=5.184e-06 psej=5.184e-06
Npda dfa dfa vdd vdd pmos_lvt nfin=384 adej=2.799e-13 asej=2.799e-13 pdej=2.074e-05 psej=2.074e-05
Npdb dfb dfb vdd vdd pmos_lvt nfin=384 adej=2.799e-13 asej=2.799e-13 pdej=2.074e-05 psej=2.074e-05
Npma nma dfa vdd vdd pmos_lvt nfin=192 adej=1.4e-13 asej=1.4e-13 pdej=1.037e-05 psej=1.037e-05    $ half of Nfa's current into o1
Npmb nmb dfb vdd vdd pmos_lvt nfin=192 adej=1.4e-13 asej=1.4e-13 pdej=1.037e-05 psej=1.037e-05    $ half of Nfb's into d1
* Off, the diodes are held at vdd, and the mirrors reach o1 and d1 through NMOS switches whose
* gates then sit 0.3 V under their sources. The mirrors' leakage, let onto d1 and o1, moved mid
* mode 2.9 mV sigma off normal mode at the postamp, against 0.8 mV without it.
Npfa dfa faston vdd vdd pmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Npfb dfb faston vdd vdd pmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Nsma nma faston o1 vss nmos_lvt nfin=32 adej=2.333e-14 asej=2.333e-14 pdej=1.728e-06 psej=1.728e-06
Nsmb nmb faston d1 vss nmos_lvt nfin=32 adej=2.333e-14 asej=2.333e-14 pdej=1.728e-06 psej=1.728e-06
Npna nma faston vdd vdd pmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Npnb nmb faston vdd vdd pmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Xmfa da gfn vss vss dcl_fmir
Xmfb db gfn vss vss dcl_fmir
Nsfa da faston d1 vss nmos_lvt nfin=32 adej=2.333e-14 asej=2.333e-14 pdej=1.728e-06 psej=1.728e-06
Nsfb db faston o1 vss nmos_lvt nfin=32 adej=2.333e-14 asej=2.333e-14 pdej=1.728e-06 psej=1.728e-06
Nsga gfn faston d1 vss nmos_lvt nfin=4 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07
Nsgd vss vss o1 vss nmos_lvt nfin=4 adej=2.916e-15 asej=2.916e-15 pdej=2.16e-07 psej=2.16e-07    $ matches Nsga's leakage on o1
Npua gfn fastonb vss vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Npuc da fastonb vss vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Npub db fastonb vss vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07

* OTA SECOND STAGE, INTEGRATOR
* The load mirrors a replica of Npc biased at d1's normal-mode level, so stage 2 balances with o1
* near d1 at any corner and stage 1 carries little systematic offset. About 100 uA (72 uA at ss
* and 0 C). At half of it, the stage-2 current with grp at its true level, sg slewed too slowly
* into Cc and the 500 uA fast settle took 107 ns at ss. Rrd brings Nrp's drain down near Npc's.
Nrp nrd grp xrp vss nmos_lvt nfin=16 adej=1.166e-14 asej=1.166e-14 pdej=8.64e-07 psej=8.64e-07
Nrps xrp vdd vss vss nmos_lvt nfin=16 adej=1.166e-14 asej=1.166e-14 pdej=8.64e-07 psej=8.64e-07    $ matches Npcs
Nld nld nld vdd vdd pmos_lvt nfin=48 adej=3.499e-14 asej=3.499e-14 pdej=2.592e-06 psej=2.592e-06
Npc sg o1 xpc vss nmos_lvt nfin=160 adej=1.166e-13 asej=1.166e-13 pdej=8.64e-06 psej=8.64e-06
Npcs xpc presetb vss vss nmos_lvt nfin=160 adej=1.166e-13 asej=1.166e-13 pdej=8.64e-06 psej=8.64e-06
Nl sg nlg vdd vdd pmos_lvt nfin=480 adej=3.499e-13 asej=3.499e-13 pdej=2.592e-05 psej=2.592e-05
Rrd nld nrd {20e3*rfactor}
* The load mirror multiplies the replica's noise by 10, so its gate is filtered at 1.6 MHz. Preset
* shorts the filter, which at 1 pF left nlg 9 mV off its operating point at the end of preset at
* ss and 0 C.
Rlg nld nlg {200e3*rfactor}
Clg nlg vdd {0.5e-12*cfactor}
Rz o1 cz {1400*rfactor}               $ Miller zero; 700 ohm slowed the fast settle at ss
Cc cz sg {10e-12*cfactor}             $ twice the first design's, with twice its gm
Cl sg vss {1e-12*cfactor}             $ keeps stage 2 noise off the sink

* STAGE-2 REPLICA BIAS
* grp is a copy of one load stack on half the tail current, not d1 itself: d1 carries the signal,
* which would reach the sink gate around the integrator, and the 8 kHz RC that kept it out left
* stage 2 unbiased for about 20 us after power-up. Nrt has 12 fins rather than the 16 of half a
* tail unit, since at its larger VSD 16 fins held grp 9 mV above d1.
Nrt grp pdiv vdd vdd pmos_lvt nfin=12 adej=8.748e-15 asej=8.748e-15 pdej=6.48e-07 psej=6.48e-07    $ 0.15 uA
Xrlu grp grp yr vss dcl_load
Nrsw yr vdd xr vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07    $ matches Nsla
Xrll xr grp vss vss dcl_load

* PRESET
* Balances stage 1, turns Npc off and hangs Npd on sg, which then carries the stage-2 load
* current. The sink starts at about 20 to 25 uA, and fast mode takes it from there.
Npsn o1 preset d1 vss nmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Npsp o1 presetb d1 vdd pmos_lvt nfin=2 adej=1.458e-15 asej=1.458e-15 pdej=1.08e-07 psej=1.08e-07
Npd sg sg pd vss nmos_lvt nfin=512 adej=3.732e-13 asej=3.732e-13 pdej=2.765e-05 psej=2.765e-05
Npsg pd preset vss vss nmos_lvt nfin=128 adej=9.331e-14 asej=9.331e-14 pdej=6.912e-06 psej=6.912e-06
Nplg nld presetb nlg vdd pmos_lvt nfin=8 adej=5.832e-15 asej=5.832e-15 pdej=4.32e-07 psej=4.32e-07    $ shorts Rlg

* SINK
Nsk sink sg vss vss nmos_lvt nfin=80 adej=5.832e-14 asej=5.832e-14 pdej=4.32e-06 psej=4.32e-06    $ 1 mA at ss with 0.3 V across it

Cw1 fastb 0 {cwire*cfactor}
Cw2 presetb 0 {cwire*cfactor}
Cw3 faston 0 {cwire*cfactor}
Cw4 fastonb 0 {cwire*cfactor}
Cw5 xfaston 0 {cwire*cfactor}
Cw6 midon 0 {cwire*cfactor}
Cw7 midonb 0 {cwire*cfactor}
Cw8 xmidon1 0 {cwire*cfactor}
Cw9 xmidon2 0 {cwire*cfactor}
Cw10 smid 0 {cwire*cfactor}
Cw11 amid 0 {cwire*cfactor}
Cw12 avg 0 {cwire*cfactor}
Cw13 rmid 0 {cwire*cfactor}
Cw14 rflt 0 {cwire*cfactor}
Cw15 pdiv 0 {cwire*cfactor}
Cw43 pdq 0 {cwire*cfactor}
Cw16 s1 0 {cwire*cfactor}
Cw44 st 0 {cwire*cfactor}
Cw17 xa16 0 {cwire*cfactor}
Cw18 ya16 0 {cwire*cfactor}
Cw19 xb16 0 {cwire*cfactor}
Cw20 yb16 0 {cwire*cfactor}
Cw21 d1 0 {cwire*cfactor}
Cw22 o1 0 {cwire*cfactor}
Cw23 tm 0 {cwire*cfactor}
Cw24 sf 0 {cwire*cfactor}
Cw25 xftl 0 {cwire*cfactor}
Cw26 dfa 0 {cwire*cfactor}
Cw27 dfb 0 {cwire*cfactor}
Cw45 nma 0 {cwire*cfactor}
Cw46 nmb 0 {cwire*cfactor}
Cw28 da 0 {cwire*cfactor}
Cw29 db 0 {cwire*cfactor}
Cw30 gfn 0 {cwire*cfactor}
Cw31 grp 0 {cwire*cfactor}
Cw32 nlg 0 {cwire*cfactor}
Cw33 nld 0 {cwire*cfactor}
Cw34 cz 0 {cwire*cfactor}
Cw35 sg 0 {cwire*cfactor}
Cw36 sink 0 {cwire*cfactor}
Cw37 xrp 0 {cwire*cfactor}
Cw38 xpc 0 {cwire*cfactor}
Cw39 pd 0 {cwire*cfactor}
Cw40 nrd 0 {cwire*cfactor}
Cw41 yr 0 {cwire*cfactor}
Cw42 xr 0 {cwire*cfactor}
Cw47 xbyp 0 {cwire*cfactor}
Cw48 bypb 0 {cwire*cfactor}
Cw49 byp 0 {cwire*cfactor}
.ends dc_loop
