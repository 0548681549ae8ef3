Design notes
============

Each design failure met while building the lane, with its cause and the fix taken. Figures are
from schematic runs at tt unless a corner is named.

Front end
---------

- **PMOS instances named P\*.** ngspice refused them with a model type mismatch, because the OSDI
  model binds to N-named instances only. Every FinFET, PMOS included, is named N\*.
- **DC loop peaking of 11 dB at 40 MHz.** ref picked up the data through the s2d pair's gate
  capacitance, and the OTA closed a wideband loop around the TIA. The OTA now takes ref through its
  own RC.
- **Input noise of 6 nA/rtHz.** OTA and bias noise on the high-impedance sink gate went straight
  into the input as sink current. The sink gate is now the integrating node of a Miller OTA, with
  1 pF to ground, and the RC ahead of the OTA only averages.
- **OTA offset of 34 mV and gain near 20.** The stage-1 diode sat 0.1 V above what stage 2 needed,
  and the stage-1 loads had 0.1 V across them. The stage-2 load now mirrors a replica of the stage-2
  input device biased at the stage-1 diode, and the stage-1 loads are stacks at 0.08 uA a side
  (gain about 500 from 0 to 1 mA).
- **Fast settle overshot to 1.16 mA.** A separate fast transconductor with its own mirror ran out of
  balance against stage 1. The fast pair now shares stage 1's output nodes, so both modes balance at
  the same point.
- **Loop cutoff stuck at 3.6 MHz.** The stage-2 load replica saw stage 1's diode directly and formed
  a proportional path around the integrator. It now sees it through an 8 kHz RC (0.32 MHz cutoff at
  1 mA).
- **Preset pulled ref to 30 mV.** Preset tied the sink gate to ref, and stage 2 overpowered ref's
  filter. Preset now shorts the stage-1 outputs and holds the sink gate low, leaving ref alone.
- **The loop saturated at 0 mA.** With no photocurrent the sink turned fully off. The replica's
  gain-stage load is 3% low, so ref sits about 10 mV above the TIA output and the sink always
  carries about 10 uA.
- **s2d tail headroom of 31 mV.** A tail at the 10 uA/fin bias density has a VDSAT of 0.15 V in this
  model. s2d makes its own tail gate at 2.5 uA/fin.
- **Mute residue of 1.46 mVpp.** The muted data pair coupled its input to the output through its
  gate-drain capacitance. A 2 fF capacitor from in to the opposite output cancels it (0.18 mVpp).
- **NaN operating point.** A wire capacitor was left on a node that no device used, which floats at
  DC. The wire load list was redone.
- **Bandwidth of 4.3 GHz at ss.** The RGC input impedance rises from about 21 to 45 ohm at ss, so
  the peaking that offset the trace loss at tt was gone. A stronger postamp degeneration zero
  (200 ohm, 400 fF) gives 8.2 GHz at ss.
- **Long loop transients.** A 200 ns loop transient through the 40-section trace took 14 minutes.
  The dcloop bench leaves the trace out, since it is transparent below 100 MHz.
- **Not fixed: headroom at ss.** The headroom run finds -16 mV on the OTA's stage-1 stacks, 22 to
  27 mV on M1 of the TIA and its replica, and -6 mV on the bias PMOS mirrors. It stays pending.
- **Not fixed: preset does not hold the loop.** Its 2-fin switch loses to the fast transconductor,
  so the loop keeps running during preset. The release still settles within 17 ns, because the
  loop integrates after the OTA. It stays pending.

Sampler
-------

- **Slicer hysteresis.** The NAND set-reset latch loaded the StrongARM nodes with a gate whose
  channel state depended on the held output, so the slicer repeated its last decision below about
  8 mV. Inverters now isolate the StrongARM nodes, and the output is set and reset by separate
  drivers with keepers. It resolves 0.5 mV with no memory.
- **Output edge skew.** Inverters and a NOR latch made outp rise 17 ps later than it fell, which
  eats into the 40 ps between slicer phases. The output is set from one node and reset from the
  other through one inverter.
- **Capacitive trim out of range.** MOS capacitors on the integrating nodes saturated near 35 mV,
  and small switched capacitors lost to their switch parasitics. The trim is a two-fin auxiliary
  pair whose gates come from a resistor DAC.
- **No operating point with both clocks low.** The divider's pass gates were half on and its latch
  pair formed a ring of three inversions. Benches start ck180 and ck270 high, as complementary
  cml2cmos outputs are.
- **Divider output skew.** outb came one inverter after out (7 ps). A second slave pass gate drives
  outb from the master's complement.
- **Capture instant.** The demux12 flip-flop decides 7 to 13 ps before its clock crosses 50%, so
  extra slicer delay stages left e1 only 3 to 5 ps of setup. They were removed.

Clock path
----------

- **Tail headroom.** The first interpolator shared one pair per axis at a 0.56 V input common mode,
  leaving the tails 87 mV. Every unit cell now has its own pairs, the switches are 12 fins, and the
  clock common mode is 0.62 V.
- **Unequal unit weights.** With shared pairs a unit's weight depended on how many units shared its
  pair (0.65 ps at the 15 to 16 step). Every cell has identical pairs of its own.
- **Sign race at the quadrant boundary.** One sign per axis races there, because an axis weight is
  zero at one code only. Cell 15, the one that moves at each boundary, steers through four pairs
  of its own, and the sign crossbars of cells 0 to 14 switch only idle pairs.
- **S-shaped steps.** 4-fin pairs at 80 uA squared the pair currents (DNL 0.85 LSB). 3-fin pairs
  keep the current close to the sine (0.56 LSB).
- **Buffer delay bump.** cml2cmos was 6 ps slower at mid-quadrant codes, where the interpolated
  amplitude is lowest. Doubling its first-stage gm leaves about 4 ps, which is part of the INL.
- **Table bench settling.** The first table bench measured the edge 60 ps after each code step and
  read the previous code. Steps are now applied 135 ps before the edge they are measured on.
- **Not fixed: swing.** The interpolator's single-ended swing is 0.28 V at mid-quadrant codes at tt
  and 0.23 V at ss, under the 0.3 V aimed for. The low level clamps near 0.31 V, where the unit
  pairs leave saturation. cml2cmos still resolves it at every corner run.

Package trace
-------------

- **Impedance with skin loss.** The lossless values (1.5 nH, 0.6 pF) gave 58 ohm and 35 ps at
  6.25 GHz, because the skin rungs add internal inductance. The external L and C were set for
  50 ohm and 30 ps at 6.25 GHz.
- **Negative rung weights.** A least-squares fit of the rung weights came out negative. The rungs
  have fixed corners two a decade, weighted as the square root of frequency (skin) and as frequency
  (dielectric).
- **Fatal measure.** A ``.meas`` with ``par('-vdb(out)')`` stops ngspice. loss_db is computed from
  vectors in the control block, so a failed run prints no figure.
- **Sweep variable.** ``alterparam trace_td = $td.0e-12`` read ``td.0e-12`` as a variable name, so
  every step gave 30 ps. The value is computed into a vector first.

Lane
----

- **Interpolator table unit.** The lane read pi.sh's edge times (ps) as seconds and chose code 62
  where 37 was right. lane.sh passes the scale, and lane_eval refuses a table time beyond 100
  clock periods.
- **Log checks in four places.** lane.sh, char.sh and rgc.sh each searched their ngspice logs
  with their own copy of the error pattern, and pi.sh searched none, so char.sh checked pi.sh's log
  from outside. Every command bench now runs ngspice through spice_run in benches/ngspice.sh,
  which also fails on a control script that reads a missing vector.
- **Editing a running bench.** bash reads a script as it runs, so editing benches/lane.sh during a
  run could corrupt it. Own runs execute a copy in their run folder.

Logic
-----

- **A 50 mV offset passed as trimmed.** The first calibration failed a slicer only when all 64
  samples at magnitude 31 were equal. Against the 46.5 mV range of the synthetic trim and 2 mV of
  noise, 50 mV leaves 3.5 mV (1.75 sigma) and about 3 samples in 64 on the other side, so the
  slicer passed and the lane woke on it. A trim at its end now fails when 56 or more of its 64
  samples still lean the way the sign corrects (logic bench cases offset_d0_plus_50mv and
  offset_d1_minus_50mv).
- **The code walked with no data.** With the data held constant from the lock step, the CDR's
  integral, left at 512 by the last votes in the pipeline, moved the code four times in 600
  words. A word without a vote now leaves the phase alone (case no_transitions_in_lock).
- **Lock under swapped votes.** With the early and late votes swapped the lock detector still
  reports lock, at the wrong phase, and only the PRBS step fails the lane. Not fixed; the logic
  bench catches the fault through the PRBS step.

Link model
----------

- **Front end did not settle.** On the measured transimpedance at tt the step response stays
  0.02 to 0.1 % off its final value for tens of ns (the replica and ref filters), and the model
  stopped on a settle test of 0.02 % within 25 ns. The tail is dropped below 0.1 % of zt_mid,
  0.06 mV at 100 uApp.
- **Large interpolator steps refused.** The model refused any table step over a quarter period as
  not unwrapped, so a table with a broken decoder (a 70 ps step) stopped the model bench instead
  of reaching the model. The model now takes pi_inl's rule, every step within half a period of
  its nominal size.
- **Wake-up from one data phase.** The first model bench woke the lane once at each offset. With a
  broken interpolator decoder the wake-up moved only at some data phases (436 ns at phase 0, up
  to 695 ns elsewhere), so the bench now starts each offset at eight phases across the clock
  period and takes the worst.
