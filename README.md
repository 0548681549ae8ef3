# GIRTA

GIRTA is the receive lane of an optical module's ASIC. It takes the current of a photodiode at
12.5 GBd NRZ and delivers the bits as sixteen streams at 1.5625 Gb/s, on ASAP7 low-threshold
FinFETs at 0.7 V from 0 to 85 C. The analog blocks are pre-layout: each is a hand-written SPICE
subcircuit in `circuits/`, simulated with ngspice on the kit's BSIM-CMG models. The logic is
placed and routed by the kit's stock OpenROAD flow.

The front end is an inductorless regulated-cascode (RGC) TIA. Its DC-cancellation loop compares
the averaged TIA output with a replica TIA and pulls the average photocurrent off the input
through an NMOS sink. The loop integrates after its OTA and has a fast-settle mode, on an NMOS
pair of its own, and a mid mode, which runs the normal mode's own devices at five times their
current, so that the step that fast mode leaves and the pattern it followed decay before
calibration. A half-rate
sampler with four StrongARM slicers follows, clocked by two current-steering phase
interpolators.

The logic, girta_logic in `rtl/`, takes the sixteen streams on clk_hs and wakes the lane by
itself: preset, fast settle and mid mode of the DC loop, slicer offset calibration with the s2d
muted, a balance check over two windows, lock of a bang-bang CDR that steers both interpolators
in Gray code, confirmed by a probe that moves the edge interpolator 8 codes each way and watches
the votes follow, and a PRBS31 check. A loss of lock in READY is flagged in STATUS and fail. A bit-by-bit C++ link model in `model/` wraps the Verilated logic. It takes its tables
from block simulations at the same corner in the same bench run (`benches/char.sh`). The
transistor lane at every corner runs on the interpolator code and the four trims that the logic
found on the model, and the lane bench compares its eye and margin with the model's.

C++ wake-up firmware in `firmware/` wakes the lane through the logic's register port alone. It
programs the step times, time-outs and CDR gains, starts the sequence, polls STATUS, and acts on
each fail code by a written policy: it stops and names the slicer when a trim ends at its range,
retries other failures with what the policy changes, and starts a new wake-up when the lock is
lost in READY (doc/logic.rst). The model bench runs it at every corner. `benches/flow.sh` takes
girta_logic through the stock ORFS flow on ASAP7 (inputs in `flow/`) and times the routed layout
at the slow and fast corners, one corner at a time.

```
 bench photodiode         package trace                GIRTA lane (circuits/lane.sp)
 Ipd, 0.3 pF ---[RLGC ladder, 50 ohm, 30 ps, 2 dB]--- pad ---> tia_rgc ---> s2d ---> postamp ---+--> slicer d0 (ck0)   --> demux12 --> demux24
                                                             ^    |         ^ mute             +--> slicer d1 (ck180) --> demux12 --> demux24
                                                     sink ---+    +--> dc_loop (fast, mid,     +--> slicer e0 (ck90)  --> demux12 --> demux24
                                                                           ^       preset)     +--> slicer e1 (ck270) --> demux12 --> demux24
                                                     tia_replica ----------+----> s2d ref
 bench quadrature clocks, 6.25 GHz ---> pi (data code)      --> cml2cmos --> ck0, ck180 --> divider --> divider --> clk_hs
                                   ---> pi (code + 16)      --> cml2cmos --> ck90, ck270
 bench 20 uA ---> bias ---> nb_tia, nb_cml, nb_ota

 din[7:0], ein[7:0], clk_hs ---> girta_logic (rtl/) ---> pi codes (Gray), trims d0 d1 e0 e1, dc_preset, dc_fast, dc_mid, mute
                                       ^                  word, word_valid, state, fail, clk_word, register port
                                       |
 link model (model/): tables from benches/char.sh at the corner, the Verilated logic stepped once a clk_hs cycle
```

## Results

All figures below come from one whole sign-off run, `bash .ci/run` on a fresh clone of commit
3bf8c62 with ../shared beside it and an empty HOME (2026-12-24, 8 cores). Its run folder was
build/signoff/girta in that clone, not kept. "Transistors" means the schematic netlists of every
block on the kit's models, with estimated wire loads and junction areas. There is no layout, and
no figure comes from an extracted layout. The logic's flow figures come from its routed layout,
with the flow's own OpenRCX extraction. "Model" means the link model on tables that the same
bench characterised at that corner. The transistor lane at every corner, with nominal and with
doubled wire loads, ran with mismatch (one fixed die, seed 1, delvtrand on every FinFET of the
slicers, s2d, postamp and DC loop) on the interpolator code and the four trims that girta_logic
found on the model of that same die: codes 40, 40 and 24 at tt, ss and ff with trims -1, -7, -2
and 11 (d0, d1, e0, e1; -1, -7, -1 and 11 at ss, 0, -8, -2 and 11 at ff), and with doubled loads
codes 40, 42 and 40 with trims -1, -7, -2 and 11 at tt and ff and 0, -6, 0 and 12 at ss.

| Row | Limit | Figure (tt, ss, ff) | Source | Status |
|---|---|---|---|---|
| prbs7_typical, prbs7_typical_bits | 0 errors, at least 254 bits | 0 errors in 264 bits at tt | transistors with mismatch, lane bench | met |
| prbs7_corners, prbs7_bits | 0 errors, at least 254 bits | 0, 0, 0 errors in 264 bits each | transistors with mismatch, lane bench | met |
| energy | at most 1.6 pJ/bit | 0.878 at tt, without the bench's quadrature clock buffers (0.149 pJ/bit apart, quadclk_energy_pj) | transistors, lane bench | met |
| eye_agreement | at most 20% | 4.78, 3.72, 4.83% | model against transistors | met |
| margin_agreement | at most 20% | 0.73, 6.86, 1.03% | model against transistors | met |
| eye_height (stretch) | reported | 100.6, 87.5, 92.6 mV (model 105.4, 90.7, 97.0) | transistors, lane bench | reported |
| sampling_margin (stretch) | reported | 33.0, 32.8, 30.4 ps (model 32.7, 35.0, 30.7) | transistors, lane bench | reported |
| wakeup | at most 2000 ns | 1823, 1861, 1983 ns, the lock probes included (three probes at ff) | model, worst of 2048 cold starts a corner: +200 and -200 ppm, 100 uA and 1 mA, 16 PRBS31 phases, 32 DC-loop seeds | met |
| firmware_wakeup (own row) | at most 2000 ns | 1873, 1907, 2034 ns from the reset release (the sequencer's own 1821, 1860, 1981 ns of the worst start, 41 ns of register writes and read-backs before the start, the rest the 9-word poll) | model, firmware through the register port on the worst cold start as the firmware meets it (data, jitter and noise aligned at its start write), the worse of +200 and -200 ppm | missed at ff (pending) |
| firmware_cases (own row) | 0 failures | 0 of 4 at each corner: both cold starts reach READY, a d0 offset of 84.4, 86.0 and 86.0 mV stops at CALIBRATE with d0 named at trim -31, a 500 ns loss of light in READY is seen (fail 5) and the restart passes 1624 ns after it starts at each corner | model, benches/firmware.sh | met |
| wake_dc_error (own row) | at most 5 mV | 4.95, 2.53, 6.28 mV, with the postamp's data shift of -2.87, -1.04 and -4.11 mV at 100 uA | model, DC error at the slicer input at the CDR step, worst of the same 2048 cold starts | missed at ff (pending) |
| wake_data_error_100ua, wake_data_error_1ma (own rows) | at most 5 mV | ss 1.93, ff 4.50 mV at 100 uA; ss 1.65, ff 2.58 mV at 1 mA (model 2.21, 6.28; 2.53, 6.17 mV on the same cold starts) | transistors, wakedata bench: the model's worst cold start at that average through every loop mode with PRBS31, zt_mid times the sink's distance from the DC balance plus the data shift | met |
| wake_data_model_gap_100ua, wake_data_model_gap_1ma (own rows) | at most 20% | ss 14.6, ff 39.7% at 100 uA; ss 53.0, ff 139.4% at 1 mA | model against transistors on the same cold start, the model reading high | missed except ss at 100 uA (pending) |
| model_fast_loop_fit (own row) | at most 0.06 | 0.0193, 0.0266, 0.0220 | model, rms log error of the fast loop's fit to its measured open loop | met |
| wake_mode_error_100ua, wake_mode_error_1ma (own rows) | at most 5 mV | 1.78, 1.43, 2.20 mV; 3.16, 2.56, 3.97 mV | transistors, dcseeds bench: the worst of 32 seeds through preset, fast, mid and normal mode, DC input | met |
| dc_offset_seeds (own, stretch) | at most 10 mV | 6.98, 5.77, 8.06 mV | transistors, dcseeds bench, offset at 0 uA with the DC loop, TIA and replica mismatched | met |
| jitter_tolerance (stretch) | at least 0.2 UIpp | 1.07, 1.09, 1.02 UIpp, the worst of 0, +200 and -200 ppm | model estimate: SJ at 5 MHz, no error in 10^6 bits, 100 uApp at 100 uA, 3.49, 2.94, 3.74 mV rms noise, 0.5 ps rms RJ, receiver clock ideal | met |
| ber_50uapp (stretch) | at most -12 | -13.49, -14.22, -10.65, the worst of noise seeds 1 to 10 | model estimate: the same noise and RJ, the die's offsets; it leaves out code dither, the DC error at READY, the postamp's data shift, receiver clock jitter and slicer noise | missed at ff |
| logic_bench, logic_cases | 0 failures, at least 5 cases | 0 failures in 32 cases, three of them listed misses (tests/known_misses) | Verilator logic around the model, synthetic tables | met |
| logic_reset | 0 bits | 0 unknown output bits | Icarus | met |
| transimpedance | at least 58 dBOhm | 59.03 at ss | schematic, frontend bench | met |
| bandwidth | at least 7.5 GHz | 9.14 at ss | schematic, frontend bench | met |
| input_noise | at most 25 pA/rtHz | 20.75 at ss, 1 MHz to exactly 8.75 GHz | schematic, frontend bench (.noise) | met |
| transimpedance_all (stretch) | at least 58 dBOhm | 60.36, 59.03, 60.18 | schematic, frontend bench | met |
| bandwidth_all (stretch) | at least 7.5 GHz | 10.44, 9.14, 11.36 | schematic, frontend bench | met |
| input_noise_all (stretch) | at most 25 pA/rtHz | 17.33, 20.75, 16.71 | schematic, frontend bench | met |
| channel_loss | 1.9 to 2.1 dB | 2.000 at tt | trace model, channel bench | met |
| dc_offset | at most 10 mV | 0.59, 0.46, 1.03 | transistors, dcloop bench | met |
| dc_cutoff | at most 1 MHz | 0.27, 0.18, 0.35 | transistors, dcloop bench | met |
| dc_fast_settle | at most 100 ns | 46.9, 30.3, 33.4 | transistors, dcloop bench, stage 2 at its wake-up bias | met |
| dc_fast_settle_ss_cold (own row) | at most 100 ns | 83.5 at ss, 0 C | transistors, dcloop bench | met |
| powerup_sink (own row) | at most 100% of the bound | 28.7, 14.0, 46.3% of 1% of the normal-mode sink plus 1 uA: 0.67, 0.32 and 1.13 uA at 100 uA, the worst light | transistors, powerup bench: every supply, the bias reference and the light from 0 in 10 ns, preset and fast mode, worst of 100 uA, 500 uA and 1 mA | met |
| headroom (own row) | at least 50 mV | 80.0, 44.6, 91.8, the least VDS - VDSAT of any biased front-end FinFET in normal, mid and fast mode at 0 and 1 mA | transistors, headroom bench | missed at ss (pending) |
| headroom_ss_cold (own row) | at least 50 mV | 52.2 at ss, 0 C | transistors, headroom bench | met |
| slicer_offset | at most 12 mV | 7.25, 5.63, 7.75, the worse of the previous decision high and low | transistors, slicer bench, 32 fixed seeds | met |
| slicer_seeds | at least 32 seeds | 32 at each corner | slicer bench | met |
| pi_inl | at most 15 deg | 7.02, 6.06, 9.48 | transistors, pi bench | met |
| pi_dnl | at most 1 LSB | 0.58, 0.48, 0.92 | transistors, pi bench | met |
| flow_violations | 0 | 0, after 4 passes of detailed routing | routed layout on LVT cells, the detailed router's report | met |
| flow_setup_slack | at least 0 ns | 0.034 ns at the slow corner (SS, 0.63 V, 100 C), 0.268 ns at the fast one (FF, 0.77 V, 25 C), 5% derate | routed layout on LVT cells with its extraction, OpenSTA one corner at a time | met |
| flow_hold_slack | at least 0 ns | 0.009 ns slow, 0.010 ns fast, 5% derate, with 15 ps minimum input delay on data_in and edge_in and 0 elsewhere | routed layout on LVT cells with its extraction, OpenSTA one corner at a time | met |
| demux24_hold_delay (own row) | at least 15 ps | 16.26 ps at ff (21.63 at tt and 29.79 at ss by hand on aa42613) | transistors, demux24_delay bench, least clock-to-output delay of demux24 | met |
| wire2x_transimpedance, wire2x_bandwidth, wire2x_noise (stretch) | as their rows | 59.03 dBOhm, 9.11 GHz, 20.76 pA/rtHz at ss | schematic, frontend bench, cwire 0.3 fF | met |
| wire2x_dc_fast_settle (stretch) | at most 100 ns | 46.9, 30.3, 33.4 | transistors, dcloop bench, cwire 0.3 fF | met |
| wire2x_pi_inl (stretch) | at most 15 deg | 6.84, 5.82, 9.25 | transistors, pi bench, cwire 0.3 fF | met |
| wire2x_errors (stretch) | 0 errors | 0, 0, 0 | transistors with mismatch, lane bench, cwire 0.3 fF | met |
| wire2x_eye_height, wire2x_sampling_margin (stretch) | reported | 100.9, 87.8, 93.2 mV; 31.1, 33.7, 31.4 ps | transistors, lane bench, cwire 0.3 fF | reported |
| wire2x_energy (stretch) | at most 1.6 pJ/bit | 0.881 at tt | transistors, lane bench, cwire 0.3 fF | met |

The DC loop (`circuits/dc_loop.sp`, hand-written, each stack a small subcircuit) has a PMOS-input
OTA, a 4800-fin pair over 20-high NMOS load stacks with a single 32-fin tail, at twice the fins
and current of the first design so that its own offset, which the muted calibration cannot see,
falls by the root of two: 1.69, 1.52 and 1.76 mV sigma at the TIA output over 32 seeds at tt,
ss and ff (slicer bench in the run above). Fast mode runs an 800-fin NMOS pair on its own tail,
folded into the first stage by PMOS mirrors, because at ss cold the PMOS pair cannot take the fast current under
the 0.665 V supply; the PMOS pair is off then. Mid mode adds four tail units, five times the
normal current, and runs each load stack's halves in parallel. The fast path balances apart from
the normal loop, so mid mode takes down a step of 4.6 to 5.4 mV sigma at the postamp (dcseeds
bench by hand on 2460c4b; the worst seed's 14.9 mV at tt in the run above), and the sequencer's
MID step lasts 854 words (1093 ns). The TIA's input resistor draws about 20 uA less
than the replica asks for, which the sink carries at every input: at 0 uA it stands 3.6 sigma or
more above cut-off. doc/design_notes.rst gives the attempts behind each size, and doc/corners.rst
the headroom of every front-end FinFET in each loop mode at the crossings.

The loop biases itself within preset from a cold power-up. Stage 2's load mirrors a replica whose
gate comes from a copy of one first-stage load stack on half the tail current, so no long RC
stands on it, and preset shorts the load mirror's gate filter and bypasses the averaging filters.
`benches/powerup.sh` ramps every supply, the bias reference and the light from 0 in 10 ns, runs
preset and fast mode on the sequencer's step times at 100 uA, 500 uA and 1 mA, and holds the sink
at the end of fast mode to 1% of its normal-mode balance plus 1 uA (row powerup_sink).

The wake-up with data also runs on transistors (`benches/wakedata.sh`, at ss and ff). The bench
characterises the lane's die as the model bench does, takes the model's worst cold start for the
DC error at the CDR step at 100 uA and at 1 mA, and runs the front end (photodiode, trace, pad,
bias, TIA and replica, the DC loop on that cold start's mismatched die, s2d, postamp and the
slicers' input load) through preset, fast, mid and normal mode on the sequencer's own step times
with the model's own PRBS31 data. The error is the model's quantity: zt_mid times the sink's
distance from the die's DC balance over 20 ns at the CDR and PRBS steps, plus the postamp's data
shift at a held sink, with the data's level at the postamp printed beside it. The model's fast
loop follows the loop's measured small-signal response, and its lead's share leaves the sink
with fast mode. On transistors every case stays within 5 mV, but the model reads high in three of
the four cases, and at ff its own worst cold start exceeds 5 mV, mostly from the s2d's data shift
of -4.1 mV there (pending, with the attempts in doc/design_notes.rst).

Five planted faults are caught. The CDR's swapped early and late votes fails the logic bench at
LOCK (18 failing cases), because the probe sees the votes turn the wrong way. A TIA booster
resistor written as 30k for 30 ohm fails bandwidth at ss (1.05 GHz). The swapped interpolator
decoder lines (c1b and c3b) fail pi_inl at their block (74.4 to 77.5 deg over the three corners,
77.5 at ff) and wakeup: with the broken table 183, 162 and 241 of the 2048 cold starts never reach
READY at tt, ss and ff. The DC loop's fast tail Nftl written with 2 fins for 24 fails
dc_fast_settle at its block (157.0, 193.9 and 105.1 ns at tt, ss and ff). On wakeup it is a listed
miss in `signoff/pending`: mid mode removes most of what the slower fast mode leaves, so wakeup
reads 1823 and 1983 ns at tt and ff, as on the healthy circuit, and at ss the model refuses the
slipped tables (their 100 uA fast settle is shorter than the fitted fast loop's own) and gives no
figure, which the faults stage counts as an error, not a catch.

The model bench also prints the RGC TIA's gain, poles and input noise by the equations of "A
3.125-Gb/s inductorless transimpedance amplifier for optical communication in 0.35 um CMOS"
(section 3), with device values from the sizing tables, beside ngspice's figures for the TIA
alone. Each gap over 20% is printed with its reason: the tables taken at tt and 25 C, the
dominant-pole form leaving out the input pole, and Eq. (6) leaving out M1's channel noise through
the input capacitance (4.65 pA/rtHz at tt, which the comparison computes and prints).

The routed logic has 9076 cells in 1135.2 um2 on LVT cells alone, the device type of the analog
blocks, in a 56.7 um square die at 35% utilization, where detailed routing converges in four
passes. The lock detector judges each window on the word after it ends, and the CDR holds its gain
steps and the integral's next values in registers, so that the slow corner keeps 0.034 ns of setup.
Every port has a minimum delay beside its maximum: data_in and edge_in take 15 ps, the least
clock-to-output delay of demux24, which the row demux24_hold_delay measures on transistors at ff
(16.26 ps), and the flow repairs hold against it. clk_word is timed as a forwarded clock at its
port. The flow's make lvs fails as installed and KLayout's DRC deck is not run, so neither check
stands behind the layout (pending flow_lvs and flow_drc_deck). doc/logic.rst gives the flow's
settings and the firmware's policy.

The verdict of that run was SIGNOFF OPEN: spec 35 of 40 items and faults 5 of 6, with everything
that failed standing in `signoff/pending`: headroom at ss (44.6 mV), wake_dc_error and
firmware_wakeup at ff, the two model-gap rows of the wake-up with data, and the DC-loop slip on
wakeup. There were 862 unit tests passed, with four listed misses (the BER spread cases on seeds
that tie, in `tests/known_misses`), and three listed misses of the logic bench's 32 cases.
`signoff/pending` also holds the parts of the specification that are not built yet (the datasheet,
the runs outside CI, the plots) and the design items found on the way. The whole runs on 14ffea7
and 7808850 gave the same 133 values (spec/values.csv of the run folder) and the same verdict, and
so did the last whole run, on a clean clone of 5363782, which differs from 3bf8c62 in the README,
the texts of two pending rows and a comment of the logic cases. The tree that lands differs from
5363782 only in this paragraph, the run-time section and the pending row ci_run_time.

## Run time

The whole CI run on 3bf8c62 took 3146 s of `make check`, 52.4 minutes, on 8 cores (spec check
2358 s, faults 698 s, build and unit tests about 90 s). That is under the 120-minute limit, and
22.4 minutes over the 30 minutes that the specification aims at (pending, ci_run_time). The flow
starts with the six lanes and holds two cores for 1768 s beside them, and the wakedata bench,
whose rows follow the locked ones, starts after the lanes and ends the spec check.

Each bench's wall time in the spec check, from its run folder's creation to its last file, beside
its minutes, which bound each of its runs. Every run stays under 40% of its bench's minutes:

| Bench | Runs | Wall time, each | Minutes | Largest share of the minutes | Share of the added time |
|---|---|---|---|---|---|
| lane (mismatched netlist, characterisation, model and transistor lane) | 6 | 823 to 1017 s | 90 | 19% | 37% |
| slicer (32 seeds, previous decision both ways) | 3 | 771 to 813 s | 40 | 34% | 16% |
| flow (ORFS on two cores, then OpenSTA at each corner) | 1 | 1768 s (1744 s of make) | 80 | 37% | 12% |
| wakedata (characterisation, 2048 cold starts, the slicers' load, two transistor wake-ups) | 2 | 822 to 966 s | 45 | 36% | 12% |
| pi | 6 | 160 to 194 s | 20 | 16% | 7% |
| model (characterisation, 2048 cold starts, firmware cases, jitter tolerance, BER) | 3 | 226 to 323 s | 30 | 18% | 5% |
| powerup (three lights from power-up) | 3 | 146 to 226 s | 20 | 19% | 4% |
| dcloop (tt, ss, ff, each with doubled wire loads, and ss at 0 C) | 7 | 42 to 92 s | 10 | 15% | 3% |
| dcseeds (32 seeds and the worst seed's wake-up) | 3 | 126 to 163 s | 10 | 27% | 3% |
| demux24_delay (ff) | 1 | 142 s | 10 | 24% | 1% |
| headroom (tt, ss, ff and ss at 0 C) | 4 | 16 to 32 s | 5 | 11% | 1% |
| frontend, channel, logic | 6 | 0 to 25 s | 10, 5, 15 | 4% | under 1% |

The last whole run, on 5363782, took 3531 s of make check (spec check 2731 s, faults 669 s, the
flow's make 2117 s), most benches slower than on 3bf8c62 with the same benches: the slicer
runs took 1054 to 1070 s and the flow 2141 s, 45% of their minutes, and the dcseeds runs 217 to
261 s, 44% of theirs.

The faults stage starts when the spec check ends and runs the six faults side by side. Each fault
reruns its row's bench at every corner, within that bench's minutes; the stage took 698 s, set by
pi_decoder_swap's three model runs.

| Fault | Bench and corners |
|---|---|
| dcloop_fast_tail_slip | model at tt, ss and ff |
| pi_decoder_swap | model at tt, ss and ff |
| pi_decoder_swap_block | pi at tt, ss and ff |
| dcloop_fast_tail_slip_block | dcloop at tt, ss and ff |
| frontend_unit_slip | frontend at ss |
| cdr_vote_swap | build, then the logic bench |

The lane transient runs with a 2 ps step limit and KLU, at 1.99, 1.85 and 2.04 CPU seconds a
simulated bit at tt, ss and ff over 301.5 bits in the run on 02f4342 (1.91, 1.75 and 2.02 with
doubled wire loads), before the flow ran beside the lanes. On the circuits of an earlier study the eye moved by 0.44 mV and the margin
by 0.08 ps between this setting and a 1 ps step with Sparse at tt (doc/lane_speed.rst). The
characterisation behind the model takes 279 to 301 CPU seconds a corner in the same run. About
40% of it is the 64-code interpolator table at a 1 ps step, which runs beside the front-end decks
in one ngspice thread of its own. A 2 ps step took 52 against 88 CPU s, but on the tables of the
six lane runs of 4e20a2e it moved the code at ss with doubled wire loads from 58 to 57, so the
table stays at 1 ps (doc/design_notes.rst, pending char_pi_share).

The wake-up with data runs at a 20 ps step limit under Gear integration, about 5 to 7 CPU minutes
a transient. The slicers load it as their measured differential capacitance (0.34 and 0.38 fF at
ss and ff): as cells they tripled its run time and moved the figures by under 0.002 mV in a hand
run at ss.

## Set-up and commands

The machine needs ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT` (`/opt/pdk/asap7`), g++,
make, FFTW 3 (Debian's libfftw3-dev), Verilator 5, Icarus Verilog, Yosys with read_slang,
OpenROAD and OpenROAD-flow-scripts under `$FLOW_HOME` (`/opt/orfs/flow`), and the sign-off command
`signoff`. `signoff` is the project's sign-off tool and is not part of this repository. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed stands in `signoff/pending`.

Two commands do the work. Both first install the Debian packages that the build uses,
libfftw3-dev among them, through `.ci/packages`, which `bash .ci/run` also calls. They skip the
install when every package is present, and tell a user who is not root which `apt-get install`
to run. The same script checks that ngspice, signoff, Verilator, Icarus, Yosys, OpenROAD, the
flow scripts and the kit's OSDI model are there.

| Command | What it does |
|---|---|
| `make lane` | builds the measurement programs, the Verilated logic and the link model, and runs the main job, the transistor lane at typical (`signoff sim signoff/girta.toml lane --corner tt`, which runs the lane with nominal and with doubled wire loads) |
| `make check` | the test command: builds, runs the unit tests, then `signoff run signoff/girta.toml` whole |

`bash .ci/run` runs `.ci/packages` and `make check` and prints `signoff/pending`. Other targets,
outside CI: `make checks` (the DC loop's start from reset through every mode at tt, ss and ff,
mute, code steps, sampler and slicer trim benches; headroom is a row of the sign-off), `make
phase` (the model bench at tt, then the logic's code with the data 40 ps later), `make input-sweep` (the input node at ss: pad and wire at 1, 2
and 3 times nominal and the photodiode from 0.2 to 0.4 pF, frontend figures and the model's
eye), `make tables` (sizing tables) and `make plots` (needs gnuplot). The crossed corners are
run by hand with `signoff sim --at` (doc/corners.rst).

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one block a file, and `lane.sp`, which joins them for the lane benches |
| `rtl/` | girta_logic in SystemVerilog, one module a file (doc/logic.rst) |
| `model/` | the C++ link model around the Verilated logic (doc/model.rst) |
| `firmware/` | the C++ wake-up firmware on the register port, and its port onto the link model (doc/logic.rst) |
| `flow/` | the ORFS design configuration, SDC and hooks of the logic's flow (doc/logic.rst) |
| `benches/` | ngspice decks and the command benches: `char.sh` (block characterisation into the model's tables), `model.sh`, `lane.sh`, `slicer.sh` (mismatch), `dcseeds.sh` (the DC loop's mode steps on 32 fixed seeds and the worst seed's wake-up), `powerup.sh` (the front end from a cold power-up through preset and fast mode), `wakedata.sh` (the front end's wake-up with PRBS31 on transistors on the model's worst cold starts), `firmware.sh` (the firmware's cases, run by `model.sh`), `flow.sh` (the logic's ORFS flow and its timing), `logic.sh`, `pi.sh`, `rgc.sh`, the Icarus reset test, the input node sweep, the trace and clock sources |
| `src/measure/`, `src/tools/` | C++ measurement code (bit alignment and errors, eye, energy, INL and DNL, data levels in a window, pulse against S21 with FFTW, RGC equations, model against transistors) and the fixed-seed mismatch netlist writer |
| `tests/unit/`, `tests/*_check.sh` | tests of the measurement code and the model, run by `make test` and `make check` |
| `tests/cases/` | the model's synthetic tables (generated by `girta_model synthetic`), the logic bench's cases, and canned reports and outputs for the flow and firmware checks |
| `tests/faults/` | the planted faults, each a patch whose first lines say that it is a deliberate test bug |
| `char/` | device and inverter characterisation, its generator and tables |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review, design notes, logic, link model, lane speed, trace model, sizing, plots |
