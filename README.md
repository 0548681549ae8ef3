# GIRTA

GIRTA is the receive lane of an optical module's ASIC. It takes the current of a photodiode at
12.5 GBd NRZ and delivers the bits as sixteen streams at 1.5625 Gb/s, on ASAP7 low-threshold
FinFETs at 0.7 V from 0 to 85 C. It is a pre-layout design: every block is a hand-written SPICE
subcircuit in `circuits/`, simulated with ngspice on the kit's BSIM-CMG models.

The front end is an inductorless regulated-cascode (RGC) TIA. Its DC-cancellation loop compares
the averaged TIA output with a replica TIA and pulls the average photocurrent off the input
through an NMOS sink. The loop integrates after its OTA and has a fast-settle mode and a mid mode,
which runs the normal mode's own devices at four times their current, so that the step that fast
mode leaves and the pattern it followed decay before calibration. A half-rate
sampler with four StrongARM slicers follows, clocked by two current-steering phase
interpolators.

The logic, girta_logic in `rtl/`, takes the sixteen streams on clk_hs and wakes the lane by
itself: preset, fast settle and mid mode of the DC loop, slicer offset calibration with the s2d
muted, a balance check over two windows, lock of a bang-bang CDR that steers both interpolators in Gray code, and a PRBS31
check. A bit-by-bit C++ link model in `model/` wraps the Verilated logic. It takes its tables
from block simulations at the same corner in the same bench run (`benches/char.sh`). The
transistor lane at every corner runs on the interpolator code and the four trims that the logic
found on the model, and the lane bench compares its eye and margin with the model's.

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

All figures below come from one whole sign-off run, `bash .ci/run` on a clean clone of commit
7a1378c with ../shared beside it, CI=true and an empty HOME (2026-12-21, 8 cores, `make check`
2108 s). Its run folder was build/signoff/girta in that clone, not kept. Every figure repeats the
earlier whole run on 78177ad to its last digit, since no circuit, bench setting or seed changed
between the two. "Transistors" means the schematic netlists of every block on the kit's models,
with estimated wire loads and junction areas. There is no layout, and no figure comes from an
extracted layout. "Model" means the link model on tables that the same bench characterised at that
corner. The transistor lane at every corner, with nominal and with doubled wire loads, ran with
mismatch (one fixed die, seed 1, delvtrand on every FinFET of the slicers, s2d, postamp and DC
loop) on the interpolator code and the four trims that girta_logic found on the model of that same
die: code 60, 58 and 59 at tt, ss and ff with trims 0, -7, -1 and 12 (d0, d1, e0, e1; e0 -2 at
ff), and with doubled loads codes 59, 58 and 60 with the same trims except e1 11 at tt and 0, -6,
0 and 13 at ss.

| Row | Limit | Figure (tt, ss, ff) | Source | Status |
|---|---|---|---|---|
| prbs7_typical, prbs7_typical_bits | 0 errors, at least 254 bits | 0 errors in 264 bits at tt | transistors with mismatch, lane bench | met |
| prbs7_corners, prbs7_bits | 0 errors, at least 254 bits | 0, 0, 0 errors in 264 bits each | transistors with mismatch, lane bench | met |
| energy | at most 1.6 pJ/bit | 0.868 at tt | transistors, lane bench | met |
| eye_agreement | at most 20% | 2.60, 2.06, 2.98% | model against transistors | met |
| margin_agreement | at most 20% | 1.67, 3.12, 0.75% | model against transistors | met |
| eye_height (stretch) | reported | 105.0, 89.8, 96.7 mV (model 107.7, 91.7, 99.5) | transistors, lane bench | reported |
| sampling_margin (stretch) | reported | 34.0, 32.4, 29.3 ps (model 33.4, 31.4, 29.1) | transistors, lane bench | reported |
| wakeup | at most 2000 ns | 477, 477, 477 ns | model, worst of +200 and -200 ppm at eight data phases each | met |
| jitter_tolerance (stretch) | at least 0.2 UIpp | 1.09, 1.16, 1.05 UIpp at 5 MHz, 10^6 bits | model estimate, 4.0, 3.4, 4.3 mV rms noise and 0.5 ps rms RJ | met |
| ber_50uapp (stretch) | at most -12 | -9.6, -9.8, -7.3 | model estimate, same noise and RJ, the die's offsets | missed |
| logic_bench, logic_cases | 0 failures, at least 5 cases | 0 failures in 12 cases | Verilator logic around the model, synthetic tables | met |
| logic_reset | 0 bits | 0 unknown output bits | Icarus | met |
| transimpedance | at least 58 dBOhm | 58.86 at ss | schematic, frontend bench | met |
| bandwidth | at least 7.5 GHz | 9.50 at ss | schematic, frontend bench | met |
| input_noise | at most 25 pA/rtHz | 20.65 at ss, 1 MHz to exactly 8.75 GHz | schematic, frontend bench (.noise) | met |
| transimpedance_all (stretch) | at least 58 dBOhm | 60.38, 58.86, 60.29 | schematic, frontend bench | met |
| bandwidth_all (stretch) | at least 7.5 GHz | 10.82, 9.50, 11.77 | schematic, frontend bench | met |
| input_noise_all (stretch) | at most 25 pA/rtHz | 16.54, 20.65, 15.38 | schematic, frontend bench | met |
| channel_loss | 1.9 to 2.1 dB | 2.000 at tt | trace model, channel bench | met |
| dc_offset | at most 10 mV | 1.09, 1.11, 1.47 | transistors, dcloop bench | met |
| dc_cutoff | at most 1 MHz | 0.27, 0.16, 0.41 | transistors, dcloop bench | met |
| dc_fast_settle | at most 100 ns | 54.8, 80.3, 30.0 (0 to 100 uA: 26.2, 55.9, 14.9) | transistors, dcloop bench | met |
| slicer_offset | at most 12 mV | 10.9, 9.1, 11.1 | transistors, slicer bench, 32 fixed seeds | met |
| slicer_seeds | at least 32 seeds | 32 at each corner | slicer bench | met |
| pi_inl | at most 15 deg | 7.00, 6.06, 9.46 | transistors, pi bench | met |
| pi_dnl | at most 1 LSB | 0.58, 0.48, 0.92 | transistors, pi bench | met |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, 0 ns, 0 ns | none | flow not built | pending |
| wire2x_transimpedance, wire2x_bandwidth, wire2x_noise (stretch) | as their rows | 58.86 dBOhm, 9.48 GHz, 20.66 pA/rtHz at ss | schematic, frontend bench, cwire 0.3 fF | met |
| wire2x_dc_fast_settle (stretch) | at most 100 ns | 54.8, 80.4, 30.0 | transistors, dcloop bench, cwire 0.3 fF | met |
| wire2x_pi_inl (stretch) | at most 15 deg | 6.81, 5.82, 9.24 | transistors, pi bench, cwire 0.3 fF | met |
| wire2x_errors (stretch) | 0 errors | 0, 0, 0 | transistors with mismatch, lane bench, cwire 0.3 fF | met |
| wire2x_eye_height, wire2x_sampling_margin (stretch) | reported | 105.2, 89.9, 98.3 mV; 33.2, 35.2, 32.6 ps | transistors, lane bench, cwire 0.3 fF | reported |
| wire2x_energy (stretch) | at most 1.6 pJ/bit | 0.871 at tt | transistors, lane bench, cwire 0.3 fF | met |

The DC loop's OTA is a PMOS-input stage since commit 78177ad: a 450-fin pair over 32-high
NMOS load stacks, which keeps every front-end FinFET 57 mV or more above VDSAT at ss (headroom
bench, run by hand) and holds the offset that calibration cannot see to 1.94 mV sigma. With it
the slicer bench meets slicer_offset at every corner (19.6, 17.6 and 22.4 mV before). The front
end's peaking is 4.5, 2.1 and 6.1 dB at tt, ss and ff (frontend peaking_db), and the DC loop's
0.55, 0.40 and 0.64 dB (dcloop peaking_db).

Three planted faults are caught: the CDR's swapped early and late votes fails the logic bench,
a TIA booster resistor written as 30k for 30 ohm fails bandwidth at ss, and the swapped
interpolator decoder lines (c1b and c3b) fail pi_inl at their block. The same decoder swap
judged on wakeup is not caught, because the bang-bang CDR still locks on the broken table (the
model's worst wake-up moved from 477 to 708, 550 and 703 ns at tt, ss and ff in this run's faults
stage, under the 2000 ns row). It stands in `signoff/pending`.

The model bench also prints the RGC TIA's gain, poles and input noise by the equations of "A
3.125-Gb/s inductorless transimpedance amplifier for optical communication in 0.35 um CMOS"
(section 3), with device values from the sizing tables, beside ngspice's figures for the TIA
alone. Each gap over 20% is printed with its reason: the tables taken at tt and 25 C, the
dominant-pole form leaving out the input pole, and Eq. (6) leaving out M1's channel noise through
the input capacitance (4.65 pA/rtHz at tt, which the comparison computes and prints).

The verdict of that run is SIGNOFF OPEN: spec 22 of 25 items (the three flow rows fail, as the
flow is not built) and faults 3 of 4. Every item that failed stands in `signoff/pending`, with
the parts of the specification that are not built yet (flow, wake-up firmware, datasheet) and
the design items found on the way.

## Run time

The whole CI run on 7a1378c took 35 minutes on 8 cores (`make check` 2108 s: build and unit
tests 61 s, spec check 1331 s, faults 716 s). That is under the 120-minute limit and over the 30
minutes that the specification aims at, so it stands in `signoff/pending` as ci_run_time. The run
on 78177ad took 79 minutes (spec check 3602 s, faults 974 s). A second whole run, on 0b48f48,
whose tree differs from 7a1378c in README.md, doc/ and the text of `signoff/pending` alone, gave
every figure again and took 38 minutes (`make check` 2292 s: spec check 1851 s, faults 351 s).
Two things changed from 78177ad:

- The locked limits now list the longest runs first, and signoff starts runs in the order of the
  rows. The six lanes start at once beside the first two dcloop runs and end 765 to 882 s in,
  while the remaining benches fill the other two cores and then all eight. The spec check ended
  1331 s in, against 1260 s for its added job time spread over eight cores.
- In the run on 7a1378c every bench ran about half as long as on 78177ad (lane 765 to 882 s
  against 1554 to 1978 s, dcloop 366 to 523 s against 744 to 862 s, model 236 to 275 s against
  437 to 462 s), although no circuit, bench setting or seed changed and every figure repeated. In
  the run on 0b48f48, on the same host, the lanes took 1227 to 1434 s, while the decoder-swap
  fault's model runs, two at a time, took 175 to 181 s against 350 to 365 s. A run's time moves
  by nearly a factor of two with the host's load, not with the design.

The floor is one lane run plus the faults stage, 1600 s and 1790 s in the two runs. The faults
stage is set by the decoder-swap fault on wakeup, whose three model runs signoff takes two at a
time (in the run on 7a1378c tt and ss in about 350 s, then ff in 365 s). The spec check runs up to
eight jobs at once. Each bench's wall time in the run on 7a1378c, from its run folder's creation
to its last file, added over its runs:

| Bench | Runs | Wall time, each | Share of the added time |
|---|---|---|---|
| lane (mismatched netlist, characterisation, model and transistor lane) | 6 | 765 to 882 s | 50% |
| dcloop | 6 | 366 to 523 s | 25% |
| pi | 6 | 183 to 218 s | 12% |
| model | 3 | 236 to 275 s | 7% |
| slicer (32 seeds) | 3 | 156 to 166 s | 5% |
| frontend, channel, logic | 6 | 0 to 22 s | under 1% |
| faults (model and pi at three corners, frontend at ss, logic) | 4 | 716 s in all | apart |

The lane transient runs with a 2 ps step limit and KLU. It cost 2.2, 2.0 and 2.2 CPU seconds a
simulated bit at tt, ss and ff over 301.5 bits (2.2, 1.9 and 2.2 with doubled wire loads), against
6.6 at the first lane's 1 ps step with Sparse on an earlier host. On the circuits of that study
the eye moved by 0.44 mV and the margin by 0.08 ps between the two settings at tt. What was tried
is in doc/lane_speed.rst. On 78177ad the doubled-wire lanes had cost about 28% more than the
nominal ones, also in 4 ns transients run by hand. In this run they cost the same within 6%, and
the cause of the earlier gap was not found. The characterisation behind the model takes 180 to 206
CPU seconds a corner, about 60% of it the 64-code interpolator table.

## Set-up and commands

The machine needs ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT` (`/opt/pdk/asap7`), g++,
make, FFTW 3 (Debian's libfftw3-dev), Verilator 5, Icarus Verilog and the sign-off command
`signoff`. `signoff` is the project's sign-off tool and is not part of this repository. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed stands in `signoff/pending`.

Two commands do the work. Neither installs FFTW 3, so on a fresh machine of this kind
libfftw3-dev must be installed first (`apt-get install libfftw3-dev`), as `bash .ci/run` does.

| Command | What it does |
|---|---|
| `make lane` | builds the measurement programs, the Verilated logic and the link model, and runs the main job, the transistor lane at typical (`signoff sim signoff/girta.toml lane --corner tt`, which runs the lane with nominal and with doubled wire loads) |
| `make check` | the test command: builds, runs the unit tests, then `signoff run signoff/girta.toml` whole |

`bash .ci/run` installs the Debian packages that the build uses, runs `make check` and prints
`signoff/pending`. Other targets, outside CI: `make checks` (headroom at ss and ff, the DC loop's
start from reset through every mode at tt, ss and ff, mute, code steps, sampler and slicer trim
benches), `make phase` (the model bench at tt, then the logic's
code with the data 40 ps later), `make input-sweep` (the input node at ss: pad and wire at 1, 2
and 3 times nominal and the photodiode from 0.2 to 0.4 pF, frontend figures and the model's
eye), `make tables` (sizing tables) and `make plots` (needs gnuplot). The crossed corners are
run by hand with `signoff sim --at` (doc/corners.rst).

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one block a file, and `lane.sp`, which joins them for the lane benches |
| `rtl/` | girta_logic in SystemVerilog, one module a file (doc/logic.rst) |
| `model/` | the C++ link model around the Verilated logic (doc/model.rst) |
| `benches/` | ngspice decks and the command benches: `char.sh` (block characterisation into the model's tables), `model.sh`, `lane.sh`, `slicer.sh` (mismatch), `dcseeds.sh` (the DC loop's mode steps on 32 fixed seeds and the worst seed's wake-up), `logic.sh`, `pi.sh`, `rgc.sh`, the Icarus reset test, the input node sweep, the trace and clock sources |
| `src/measure/`, `src/tools/` | C++ measurement code (bit alignment and errors, eye, energy, INL and DNL, pulse against S21 with FFTW, RGC equations, model against transistors) and the fixed-seed mismatch netlist writer |
| `tests/unit/`, `tests/*_check.sh` | tests of the measurement code and the model, run by `make test` and `make check` |
| `tests/cases/` | the model's synthetic tables (generated by `girta_model synthetic`) and the logic bench's cases |
| `tests/faults/` | the planted faults, each a patch whose first lines say that it is a deliberate test bug |
| `char/` | device and inverter characterisation, its generator and tables, and `dc_loop.py`, which writes `circuits/dc_loop.sp` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review, design notes, logic, link model, lane speed, trace model, sizing, plots |
