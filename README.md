# GIRTA

GIRTA is the receive lane of an optical module's ASIC. It takes the current of a photodiode at
12.5 GBd NRZ and delivers the bits as sixteen streams at 1.5625 Gb/s, on ASAP7 low-threshold
FinFETs at 0.7 V from 0 to 85 C. It is a pre-layout design: every block is a hand-written SPICE
subcircuit in `circuits/`, simulated with ngspice on the kit's BSIM-CMG models.

The front end is an inductorless regulated-cascode (RGC) TIA. Its DC-cancellation loop compares
the averaged TIA output with a replica TIA and pulls the average photocurrent off the input
through an NMOS sink. The loop integrates after its OTA and has a fast-settle mode. A half-rate
sampler with four StrongARM slicers follows, clocked by two current-steering phase
interpolators.

The logic, girta_logic in `rtl/`, takes the sixteen streams on clk_hs and wakes the lane by
itself: preset and fast settle of the DC loop, slicer offset calibration with the s2d muted, a
balance check, lock of a bang-bang CDR that steers both interpolators in Gray code, and a PRBS31
check. A bit-by-bit C++ link model in `model/` wraps the Verilated logic. It takes its tables
from block simulations at the same corner in the same bench run (`benches/char.sh`). The
transistor lane at every corner runs on the interpolator code and the four trims that the logic
found on the model, and the lane bench compares its eye and margin with the model's.

```
 bench photodiode         package trace                GIRTA lane (circuits/lane.sp)
 Ipd, 0.3 pF ---[RLGC ladder, 50 ohm, 30 ps, 2 dB]--- pad ---> tia_rgc ---> s2d ---> postamp ---+--> slicer d0 (ck0)   --> demux12 --> demux24
                                                             ^    |         ^ mute             +--> slicer d1 (ck180) --> demux12 --> demux24
                                                     sink ---+    +--> dc_loop (fast, preset)  +--> slicer e0 (ck90)  --> demux12 --> demux24
                                                                           ^                   +--> slicer e1 (ck270) --> demux12 --> demux24
                                                     tia_replica ----------+----> s2d ref
 bench quadrature clocks, 6.25 GHz ---> pi (data code)      --> cml2cmos --> ck0, ck180 --> divider --> divider --> clk_hs
                                   ---> pi (code + 16)      --> cml2cmos --> ck90, ck270
 bench 20 uA ---> bias ---> nb_tia, nb_cml, nb_ota

 din[7:0], ein[7:0], clk_hs ---> girta_logic (rtl/) ---> pi codes (Gray), trims d0 d1 e0 e1, dc_preset, dc_fast, mute
                                       ^                  word, word_valid, state, fail, clk_word, register port
                                       |
 link model (model/): tables from benches/char.sh at the corner, the Verilated logic stepped once a clk_hs cycle
```

## Results

All figures below come from one whole sign-off run, `bash .ci/run` on a clean clone of commit
ffa622a with an empty HOME (2026-12-21, 8 cores, `make check` 3220 s). Its run folder was
build/signoff/girta in that clone, not kept. "Transistors" means the schematic netlists of every
block on the kit's models, with estimated wire loads and junction areas. There is no layout, and
no figure comes from an extracted layout. "Model" means the link model on tables that the same
bench characterised at that corner. The transistor lane at every corner ran on the interpolator
code and the four trims that girta_logic found on the model (code 60 and trims 0 at every
corner with nominal wire loads, code 59 with doubled loads), without mismatch.

| Row | Limit | Figure (tt, ss, ff) | Source | Status |
|---|---|---|---|---|
| prbs7_typical, prbs7_typical_bits | 0 errors, at least 254 bits | 0 errors in 264 bits at tt | transistors, lane bench | met |
| prbs7_corners, prbs7_bits | 0 errors, at least 254 bits | 0, 0, 0 errors in 264 bits each | transistors, lane bench | met |
| energy | at most 1.6 pJ/bit | 0.580 at tt | transistors, lane bench | met |
| eye_agreement | at most 20% | 3.78, 2.10, 3.77% | model against transistors | met |
| margin_agreement | at most 20% | 0.86, 0.27, 1.59% | model against transistors | met |
| eye_height (stretch) | reported | 109.1, 79.8, 103.7 mV (model 113.2, 81.5, 107.7) | transistors, lane bench | reported |
| sampling_margin (stretch) | reported | 33.3, 37.4, 31.2 ps (model 33.6, 37.3, 31.6) | transistors, lane bench | reported |
| wakeup | at most 2000 ns | 477, 477, 518 ns | model, worst of +200 and -200 ppm at eight data phases each | met |
| jitter_tolerance (stretch) | at least 0.2 UIpp | 1.12, 1.13, 1.08 UIpp at 5 MHz, 10^6 bits | model estimate, 4.4, 3.2, 4.8 mV rms noise and 0.5 ps rms RJ | met |
| ber_50uapp (stretch) | at most -12 | -11.1, -10.6, -8.9 | model estimate, same noise and RJ | missed |
| logic_bench, logic_cases | 0 failures, at least 5 cases | 0 failures in 12 cases | Verilator logic around the model, synthetic tables | met |
| logic_reset | 0 bits | 0 unknown output bits | Icarus | met |
| transimpedance | at least 58 dBOhm | 58.74 at ss | schematic, frontend bench | met |
| bandwidth | at least 7.5 GHz | 8.17 at ss | schematic, frontend bench | met |
| input_noise | at most 25 pA/rtHz | 27.47 at ss | schematic, frontend bench (.noise) | missed, pending |
| transimpedance_all (stretch) | at least 58 dBOhm | 61.07, 58.74, 61.08 | schematic, frontend bench | met |
| bandwidth_all (stretch) | at least 7.5 GHz | 10.38, 8.17, 11.49 | schematic, frontend bench | met |
| input_noise_all (stretch) | at most 25 pA/rtHz | 22.95, 27.47, 22.12 | schematic, frontend bench | missed at ss |
| channel_loss | 1.9 to 2.1 dB | 2.000 at tt | trace model, channel bench | met |
| dc_offset | at most 10 mV | 0.79, 2.90, 0.52 | transistors, dcloop bench | met |
| dc_cutoff | at most 1 MHz | 0.32, 0.16, 0.51 | transistors, dcloop bench | met |
| dc_fast_settle | at most 100 ns | 44.7, 75.4, 31.5 (0 to 100 uA: 61.1, 105.8, 42.3) | transistors, dcloop bench | met |
| pi_inl | at most 15 deg | 6.51, 5.56, 8.07 | transistors, pi bench | met |
| pi_dnl | at most 1 LSB | 0.54, 0.62, 0.66 | transistors, pi bench | met |
| slicer_offset, slicer_seeds | at most 12 mV, at least 32 seeds | none | slicer mismatch bench not built | pending |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, 0 ns, 0 ns | none | flow not built | pending |
| wire2x_transimpedance, wire2x_bandwidth, wire2x_noise (stretch) | as their rows | 58.74 dBOhm, 8.14 GHz, 27.46 pA/rtHz at ss | schematic, frontend bench, cwire 0.3 fF | noise missed |
| wire2x_dc_fast_settle (stretch) | at most 100 ns | 44.7, 75.4, 31.5 | transistors, dcloop bench, cwire 0.3 fF | met |
| wire2x_pi_inl (stretch) | at most 15 deg | 6.33, 8.17, 7.91 | transistors, pi bench, cwire 0.3 fF | met |
| wire2x_errors (stretch) | 0 errors | 0, 20, 0 (the 20 are edge bits) | transistors, lane bench, cwire 0.3 fF | missed at ss |
| wire2x_eye_height, wire2x_sampling_margin (stretch) | reported | 109.3, 80.1, 103.8 mV; 32.8, 37.0, 30.0 ps | transistors, lane bench, cwire 0.3 fF | reported |
| wire2x_energy (stretch) | at most 1.6 pJ/bit | 0.583 at tt | transistors, lane bench, cwire 0.3 fF | met |

Of the two planted faults, the CDR's swapped early and late votes fails the logic bench (8 of
12 cases miss). The swapped interpolator decoder lines (c1b and c3b) are not caught: they move
the model's worst wake-up from 477, 477 and 518 ns to 695, 617 and 699 ns at tt, ss and ff, under the 2000 ns row, because the CDR still
locks on the broken table. That fault stands in `signoff/pending` with its attempts.

The model bench also prints the RGC TIA's gain, poles and input noise by the equations of "A
3.125-Gb/s inductorless transimpedance amplifier for optical communication in 0.35 um CMOS"
(section 3), with device values from the sizing tables, beside ngspice's figures for the TIA
alone. The gain differs by 6.3, 34.9 and -9.6% at tt, ss and ff, the -3 dB point of the full
response by -0.8, 20.0 and -9.2%, and the noise by -13.5, -23.1 and -8.6%. Each gap over 20% is
printed with its reason (tables taken at tt and 25 C, and the dominant-pole form of the paper
leaving out the input pole).

The verdict of that run is SIGNOFF OPEN. Every item that failed stands in `signoff/pending`, with
the parts of the specification that are not built yet (slicer mismatch bench, flow, wake-up
firmware, datasheet, the front-end fault, crossed corners).

## Run time

The whole CI run took 54 minutes on 8 cores (`make check` 3220 s, of which the spec check 2742 s
and the faults 376 s). An earlier whole run on commit 9ad2bb8 gave the same figures in 53 minutes. The spec check runs up to eight jobs at once. Each bench's wall time, from
that run, added over its runs:

| Bench | Runs | Wall time, each | Share of the added time |
|---|---|---|---|
| lane (characterisation, model and transistor lane) | 6 | 1284 to 1457 s | 52% |
| dcloop | 6 | 767 to 845 s | 31% |
| pi | 6 | 193 to 233 s | 8% |
| model | 3 | 287 to 362 s | 6% |
| frontend, channel, logic | 8 | 0 to 12 s | under 1% |
| faults (model at three corners, logic) | 4 | 376 s in all | 2% |

The lane transient now runs with a 2 ps step limit and KLU. It cost 3.4, 3.2 and 3.7 CPU seconds
a simulated bit at tt, ss and ff over 301.5 bits (3.6, 3.3 and 3.9 in the run on 9ad2bb8, the
spread being the machine's load), against 6.6 at the
first lane's 1 ps step with Sparse. The eye moved by 0.44 mV and the margin by 0.08 ps between
the two settings at tt. What was tried is in doc/lane_speed.rst. The characterisation behind the
model takes 270 to 363 CPU seconds a corner, two thirds of it the 64-code interpolator table.

## Set-up and commands

The machine needs ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT` (`/opt/pdk/asap7`), g++,
make, FFTW 3 (Debian's libfftw3-dev), Verilator 5, Icarus Verilog and the sign-off command
`signoff`. `signoff` is the project's sign-off tool and is not part of this repository. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed stands in `signoff/pending`.

On a fresh machine of this kind two commands do all the set-up and the work:

| Command | What it does |
|---|---|
| `make lane` | builds the measurement programs, the Verilated logic and the link model, and runs the main job, the transistor lane at typical (`signoff sim signoff/girta.toml lane --corner tt`, which runs the lane with nominal and with doubled wire loads) |
| `make check` | the test command: builds, runs the unit tests, then `signoff run signoff/girta.toml` whole |

`bash .ci/run` installs the Debian packages that the build uses, runs `make check` and prints
`signoff/pending`. Other targets, outside CI: `make checks` (headroom at ss and ff, mute, code
steps, sampler and slicer trim benches), `make phase` (the model bench at tt, then the logic's
code with the data 40 ps later), `make tables` (sizing tables) and `make plots` (needs gnuplot).

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one block a file, and `lane.sp`, which joins them for the lane benches |
| `rtl/` | girta_logic in SystemVerilog, one module a file (doc/logic.rst) |
| `model/` | the C++ link model around the Verilated logic (doc/model.rst) |
| `benches/` | ngspice decks and the command benches: `char.sh` (block characterisation into the model's tables), `model.sh`, `lane.sh`, `logic.sh`, `pi.sh`, `rgc.sh`, the Icarus reset test, the trace and clock sources |
| `src/measure/`, `src/tools/` | C++ measurement code (bit alignment and errors, eye, energy, INL and DNL, pulse against S21 with FFTW, RGC equations, model against transistors) |
| `tests/unit/`, `tests/*_check.sh` | tests of the measurement code and the model, run by `make test` and `make check` |
| `tests/cases/` | the model's synthetic tables (generated by `girta_model synthetic`) and the logic bench's cases |
| `tests/faults/` | the planted faults, each a patch whose first lines say that it is a deliberate test bug |
| `char/` | device and inverter characterisation, its generator and tables |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review, design notes, logic, link model, lane speed, trace model, sizing, plots |
