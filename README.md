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
```

## Results

All figures below come from one whole sign-off run, `bash .ci/run` on a clean clone of commit
4e3058f (2026-12-20, 8 cores). Its run folder is build/signoff/girta in that clone, not kept. "Transistors" means the
schematic netlists of every block on the kit's models, with estimated wire loads and junction
areas. There is no layout, and no figure comes from an extracted layout or from a model.

| Row | Limit | Figure | Corner | Source | Status |
|---|---|---|---|---|---|
| prbs7_typical | 0 errors | 0 errors | tt | transistors, lane bench | met |
| prbs7_typical_bits | at least 254 bits | 264 bits | tt | transistors, lane bench | met |
| prbs7_corners | 0 errors | 0, 0, 0 errors | tt, ss, ff | transistors, lane bench | met |
| prbs7_bits | at least 254 bits | 264 bits at each | tt, ss, ff | transistors, lane bench | met |
| energy | at most 1.6 pJ/bit | 0.579 pJ/bit | tt | transistors, lane bench | met |
| eye_height (stretch) | reported | 109.7, 81.3, 107.1 mV | tt, ss, ff | transistors, lane bench | reported |
| sampling_margin (stretch) | reported | 28.4, 34.0, 25.8 ps | tt, ss, ff | transistors, lane bench | reported |
| eye_agreement | at most 20% | none | all | needs the link model | pending |
| margin_agreement | at most 20% | none | all | needs the link model | pending |
| transimpedance | at least 58 dBOhm | 58.74 dBOhm | ss | schematic, frontend bench | met |
| bandwidth | at least 7.5 GHz | 8.17 GHz | ss | schematic, frontend bench | met |
| input_noise | at most 25 pA/rtHz | 27.47 pA/rtHz | ss | schematic, frontend bench (.noise) | missed, pending |
| transimpedance_all (stretch) | at least 58 dBOhm | 61.07, 58.74, 61.08 dBOhm | tt, ss, ff | schematic, frontend bench | met |
| bandwidth_all (stretch) | at least 7.5 GHz | 10.38, 8.17, 11.49 GHz | tt, ss, ff | schematic, frontend bench | met |
| input_noise_all (stretch) | at most 25 pA/rtHz | 22.95, 27.47, 22.12 pA/rtHz | tt, ss, ff | schematic, frontend bench | missed at ss |
| channel_loss | 1.9 to 2.1 dB | 2.000 dB | tt | trace model, channel bench | met |
| dc_offset | at most 10 mV | 0.79, 2.90, 0.52 mV | tt, ss, ff | transistors, dcloop bench | met |
| dc_cutoff | at most 1 MHz | 0.32, 0.16, 0.51 MHz | tt, ss, ff | transistors, dcloop bench | met |
| dc_fast_settle | at most 100 ns | 44.7, 75.4, 31.5 ns | tt, ss, ff | transistors, dcloop bench | met |
| pi_inl | at most 15 deg | 6.51, 5.56, 8.07 deg | tt, ss, ff | transistors, pi bench | met |
| pi_dnl | at most 1 LSB | 0.54, 0.62, 0.66 LSB | tt, ss, ff | transistors, pi bench | met |
| slicer_offset, slicer_seeds | at most 12 mV, at least 32 seeds | none | | slicer mismatch bench not built | pending |
| wakeup | at most 2000 ns | none | | needs the link model and the logic | pending |
| jitter_tolerance, ber_50uapp (stretch) | 0.2 UIpp, 1e-12 | none | | needs the link model | not built |
| logic_bench, logic_cases, logic_reset | 0, at least 5, 0 | none | | logic not built | pending |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, 0 ns, 0 ns | none | | flow not built | pending |
| wire2x_transimpedance, wire2x_bandwidth, wire2x_noise (stretch) | as their rows | 58.74 dBOhm, 8.14 GHz, 27.46 pA/rtHz | ss | schematic, frontend bench, cwire 0.3 fF | noise missed |
| wire2x_dc_fast_settle (stretch) | at most 100 ns | 44.7, 75.4, 31.5 ns | tt, ss, ff | transistors, dcloop bench, cwire 0.3 fF | met |
| wire2x_pi_inl (stretch) | at most 15 deg | 6.33, 8.17, 7.91 deg | tt, ss, ff | transistors, pi bench, cwire 0.3 fF | met |
| wire2x_errors (stretch) | 0 errors | 0, 16, 0 errors (the 16 are edge bits) | tt, ss, ff | transistors, lane bench, cwire 0.3 fF | missed at ss |
| wire2x_eye_height, wire2x_sampling_margin (stretch) | reported | 110.1, 81.1, 107.2 mV; 29.8, 34.4, 27.8 ps | tt, ss, ff | transistors, lane bench, cwire 0.3 fF | reported |
| wire2x_energy (stretch) | at most 1.6 pJ/bit | 0.582 pJ/bit | tt | transistors, lane bench, cwire 0.3 fF | met |

The OTA's DC gain in the dcloop bench is 565, 159 and 738 at tt, ss and ff. The lane bench at tt
cost 7.1 CPU seconds a simulated bit (2145 s for 301.5 bits of simulated time, lane transient
alone), seven times the plan's estimate. The whole CI run took 58 minutes on 8 cores (`make check`, 3452 s),
most of it the six lane runs in parallel.

The verdict of that run is SIGNOFF OPEN. Every item that failed stands in `signoff/pending`, with the
parts of the specification that are not built yet (link model, logic, flow, slicer mismatch bench,
faults, firmware, datasheet, crossed corners).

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
