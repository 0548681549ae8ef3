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

RESULTS_TABLE

## Set-up and commands

The machine needs ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT` (`/opt/pdk/asap7`), g++,
make and the sign-off command `signoff`. `signoff` is the project's sign-off tool and is not part
of this repository. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed stands in `signoff/pending`.

On a fresh machine of this kind two commands do all the set-up and the work:

| Command | What it does |
|---|---|
| `make lane` | builds the measurement programs and runs the main job, the transistor lane at typical (`signoff sim signoff/girta.toml lane --corner tt`) |
| `make check` | the test command: builds, runs the unit tests, then `signoff run signoff/girta.toml` whole |

`bash .ci/run` installs the Debian packages that the build uses, runs `make check` and prints
`signoff/pending`. Other targets, outside CI: `make checks` (headroom at ss and ff, mute, code
steps, sampler and slicer trim benches), `make tables` (sizing tables) and `make plots`
(needs gnuplot).

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one block a file, and `lane.sp`, which joins them for the lane benches |
| `benches/` | ngspice decks and the command benches `pi.sh` and `lane.sh`, the trace and clock sources |
| `src/measure/`, `src/tools/` | C++ measurement code (bit alignment and errors, eye, energy, INL and DNL, pulse against S21) |
| `tests/unit/` | tests of the measurement code, run by `make test` and `make check` |
| `char/` | device and inverter characterisation, its generator and tables |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review, design notes, trace model, sizing, plots |
