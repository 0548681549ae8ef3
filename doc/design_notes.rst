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
- **Headroom at ss.** The headroom run found -16 mV on the OTA's stage-1 stacks, 22 to 27 mV on M1
  of the TIA and its replica, and -6 mV on the bias PMOS mirrors. M1 and the bias are mended (see
  below). The OTA's first stage is not, and stays pending.
- **Preset did not hold the loop.** With fast and preset both high the fast transconductor
  overpowered the 2-fin preset switches and the sink carried 76.7 uA at 100 uA. The fast
  transconductor now runs from a fast-enable that preset forces low, so preset holds the loop
  whatever fast is.
- **Noise sweep stopped at 8.41 GHz.** A dec 40 grid from 1 MHz has no point at 8.75 GHz, so the
  frontend bench read 27.47 pA/rtHz where the row's band gives 27.68. The noise sweep is now a lin
  grid of 876 points (10 MHz apart) that ends at 8.75 GHz. The bench also prints each source's
  share of the integrated input noise and the peaking over the 100 MHz transimpedance. The share
  loops run in a plot of their own, since every let in the noise plot scans all its vectors
  (30 s, now 20 s for the whole bench).
- **Input noise of 27.68 pA/rtHz at ss.** The booster led the shares (Rb 14.5%, Nmb 13.7%), ahead
  of M1 (10.8%), R1 (7.2%) and the DC loop's stage-2 replica load (Nld 7.1%, Nrp 7.1%).
  Attempt 1, twice the booster current (Nmb 600 fins, Rb 45 ohm): 25.57 pA/rtHz. Attempt 2,
  three times (900 fins, 30 ohm): 24.84. Attempt 3, 1800 fins on the same 30 ohm, which halves the
  current density and lowers the input node by 27 mV, so the booster's gain and M1's headroom rise
  together: 22.28 pA/rtHz, 58.99 dBOhm, 9.39 GHz at ss. The booster now draws about 5 mA at tt.
- **Replica load noise multiplied by 80.** Nrp and Nld of the DC loop carry 0.4 uA, and Nl mirrors
  their noise into the sink gate 80 times larger, so each was about 9% of the output noise power
  at ss. Nl's gate is filtered at 1.6 MHz (100 kOhm, 1 pF). With the booster above, the frontend
  bench gives 20.47 pA/rtHz at ss, and the loop is 2.7% of the output noise, nearly all the sink.
- **Replica left behind.** With the TIA changed alone, the DC loop pulled the TIA output back to
  the old replica's level and moved M1's current. The replica is scaled with every TIA change
  (a quarter of the fins, four times the resistors).
- **M1 headroom of 23 mV at ss.** Fewer gain-stage fins do not raise node 2, which R1 and M1's
  current set, and a larger Rs raised it but cost 2.1 dB of transimpedance. The lower input node
  of the wide booster gives M1 68 mV at ss (replica 73 mV).
- **Bias PMOS headroom of -6 mV at ss.** The 2-fin mirrors ran at 10 uA/fin with a VDSAT near
  0.27 V, so at ss they sat in triode and delivered 15.6 uA instead of 17.7. They are 8 fins, with
  9 on the diode to keep the typical current (17.8 uA at tt), and have 82 mV or more at ss.
- **Postamp tail headroom of 29 mV at ss.** The larger nb_cml current at ss raised the tails'
  VDSAT. The tails take their gate from a local chain at a quarter of the nb density, as s2d's do,
  and have 86 mV at ss.
- **TIA output common mode at ff.** The lower input node raised node 2 and the gain stage's
  current, which took the TIA output down 24 mV and left s2d's tail 50 mV at ff. The gain stage
  has 88 fins instead of 100 (replica 22), which restores it.
- **Gain over the resistor spread (LR3), three attempts.** Attempt 1, kept: nb_cml comes from its
  own reference, a 32-fin device on Nref's gate with 9 kOhm times rfactor in its source, so its
  current goes about as R^-0.8 (17.8 uA at tt, 18.0 at ss, 22.1 at ss with resistors 15% low,
  15.0 at ff with them 15% high). The frontend bench gives 50.90 dBOhm, 9.89 GHz and
  25.48 pA/rtHz at ss with rfactor 0.85 (49.63 dBOhm before) and 66.40 dBOhm at ff with rfactor
  1.15 (68.33 before). Attempt 2, stronger source degeneration (128 and 256 fins, 13 and 15 kOhm):
  the current ratio between rfactor 0.85 and 1.15 rose only from 1.23 to 1.26, because Nref sits in
  moderate inversion, and the reference lost headroom. Attempt 3, a self-biased beta multiplier:
  a ratio of 1.06 to 1.20 at ss and the typical current moved by 50% or more. Not fixed: the TIA
  alone loses 5.1 dB from rfactor 1.15 to 0.85, since its gain goes as R1 times gm3 R3 and gm3 is
  fixed by node 2's drop. A replica that sets the TIA output at a drop tracking 1/R was not tried.
- **Npc headroom of 41.2 mV at ss with passives low.** nb_cml carries its largest current there
  (22 uA), and the 8-fin CML mirror left Npc 41.2 mV and Ncs 65.4 mV above VDSAT (schematic,
  commit 5a79b51, ``signoff sim signoff/girta.toml headroom --corner ss --at rfactor=0.85 --at
  cfactor=0.9``). Npcd and Npc now have 11 fins. The wider diode has a smaller VSG, which raised
  the mirrored current by 1.1 to 2.2% over the seven conditions, so Rcs went from 9.0 to 9.2 kOhm
  to give it back. 10 fins leave Npc 51 mV, and 12 fins move the current by up to 2.7%, which no
  single Rcs brings within 0.8% everywhere. On b1baabf (schematic, headroom bench at each
  condition, run folders build/me/before and build/me/after) every bias FinFET keeps 58.1 mV or
  more, and nb_tia and nb_ota do not move. The nb_cml current and the headroom of Npc and Ncs
  (before, after) are:

  =================  ==================  =================  ======  ==========  ==========
  Condition          nb_cml before (uA)  nb_cml after (uA)  Change  Npc (mV)    Ncs (mV)
  =================  ==================  =================  ======  ==========  ==========
  tt                 17.764              17.685             -0.44%  184, 196    156, 174
  ss                 17.951              17.967             +0.09%  82, 98      77, 100
  ff                 18.791              18.755             -0.20%  256, 266    220, 236
  ss cold            15.713              15.616             -0.61%  129, 142    95, 113
  ff hot, 0.665 V    20.940              20.930             -0.05%  154, 165    141, 161
  ss, passives low   22.063              22.215             +0.69%  41.2, 58.1  65.4, 90.5
  ff, passives high  14.971              14.957             -0.09%  281, 289    226, 240
  =================  ==================  =================  ======  ==========  ==========

  The currents are the diodes' drain currents from the headroom decks with an echo added. A scratch
  deck of the bias alone sometimes ended dynamic gmin stepping on a point where a mirror and its
  diode disagreed by 1 to 2 uA, so every current was read where the two agree within 0.01 nA. At
  ss the frontend bench gives 58.87 dBOhm, 9.50 GHz and 20.65 pA/rtHz (58.86, 9.50 and 20.65
  before), dcloop an offset of 1.10 mV and a fast settle of 78.3 ns (78.0 before), and pi at tt
  7.02 deg and 0.584 LSB (7.00 and 0.584 before).
- **Loop peaking of 1.59 dB at ff.** The averaging filter's 1.6 MHz pole sat only three to five
  times above the normal-mode crossover, so the high-pass response peaked near 1.5 MHz. Rsb went
  from 990 to 290 kOhm, which puts the pole at 5.3 MHz (490 kOhm gave 0.94 dB at ff, 190 kOhm
  0.45 dB). The dcloop bench gives 0.47, 0.31 and 0.56 dB at tt, ss and ff.
- **Fast mode ended 20 to 60 uA from the normal-mode balance.** The fast mirror's diode sat on d1
  through a switch, so d1 fell 0.11 V (tt) to 0.15 V (ss) in fast mode, while the replica's gate,
  behind its 8 kHz RC, held stage 2 at d1's normal-mode level. The sink left fast mode 22.8 uA from
  its final value at tt, 57 uA at ss, and the normal loop took about 1 us to close the gap.
  Attempts: a resistor between the fast diode's drain and gate (4 kOhm cut the error to 1.2 uA at
  tt but broke fast settle at ss, 107.5 ns), the fast diode on its own node (15 uA at ss), and a
  wider mirror through the switch (4.5 and 8.4 uA at ss). Taken: the 512-fin mirror's gate comes
  from d1 beyond the current switch through a 4-fin switch that carries no current, so d1 stays
  within 0.1, 6 and 3 mV of its normal level at tt, ss and ff.
- **Fast mode from reset spent 100 ns reaching threshold.** Preset held the sink gate at 0, and
  the fast pair raised it at 2.3 mV/ns through 0.14 V before the sink conducted. Preset now ties
  the sink gate to Nl's gate, so stage 2 holds at its own balance with the sink at 27 to 45 uA.
  From reset the sink settles within 5 uA 46, 71 and 34 ns after preset at 100 uA (tt, ss, ff),
  and the 0 to 500 uA fast settle at ss went from 80.7 to 62.6 ns.
- **dcloop's reset transients aborted.** With clk low the four slicers' output latches solve to
  their balanced point, and a 50 ps step fails on that unstable start with a time step too small.
  The bench sets the latches by .ic before every transient, and prints no figure from a transient
  that stops short of its end.
- **Stage-1 headroom of the OTA at ss (LR2).** The NMOS pair and its PMOS loads shared
  vdd - s1 = 0.215 V at ss, where every weak-inversion FinFET reads a VDSAT of 79 to 91 mV and
  needs 130 to 140 mV. The first stage is now a 450-fin PMOS pair with a 1-fin PMOS tail on a
  64-fin divider (0.14 uA) over NMOS load stacks, and stage 2 is an NMOS common source with a
  PMOS load mirrored from a replica biased at d1. A diode-connected device has VDS equal to VGS,
  so the drain-end device of each stack must run at 30 nA a fin or more at ss, which fixes the
  stacks at two fins a device. Attempts, headroom deck at ss with the bench's device list:

  - Attempt 1: 225-fin pair, stacks of 24, stage 2 with Npc 80 fins, Nl 240 fins (94 uA at
    0 mA): 40.1 mV on Nl at 1 mA. Stage 1 had 55 mV or more.
  - Attempt 2: stage 2 at half the current (Npc 40, Nrp 4, Nl 480, Nld 48): 52.2 mV on Nld.
  - Attempt 3: 450-fin pair and stacks of 32 for the offset budget, Nl 360 and Nld 36 fins:
    49.98 mV on Nl at 1 mA, with sg at 0.518 V. The PMOS load's VDSAT does not fall below about
    97 mV in weak inversion, so only a lower sg helps.
  - Attempt 4, taken: an 80-fin sink (64 before), so sg sits lower at 1 mA. 57.4 mV at ss on the
    final circuit (Nlb32 at 1 mA, Nla32 58.5 mV), Nl 97 mV. At ff the worst device is the s2d
    tail at 78.6 mV and dc_loop has 104 mV or more.

- **Preset left d1 undefined.** The first NMOS stage 2 preset tied sg to o1, so Npc ran as a
  diode. At DC the replica follows d1, so Npc's diode and the replica agree at any level, and the
  operating point with preset high put d1 at 0.39 V and the sink at 450 uA (ss) and 900 uA (ff).
  Preset now turns Npc off through a source switch (Npcs, matched by Nrps in the replica) and
  hangs a 128-fin diode (Npd) on sg, which carries the stage-2 load current. The sink starts at
  46 to 84 uA.
- **No room for a PMOS fast pair.** A separate PMOS fast pair at 32 uA a side would need its
  sources near 0.8 V at ss. Fast mode now runs the stage-1 pair itself through a second PMOS tail
  (Nft), with an NMOS mirror taking the extra current off d1 and o1 through switches, its gate
  from d1 beyond the current switch. Quick deck without slicers, fast settle at ss:

  - Nft as an 8-fin switch to vdd: 19 uA a side at ss, 55 uA at ff, gm 0.56 to 2.0 mS against
    the old 0.25 mS. Not run in a transient.
  - Nft as a 4-fin copy of a 9 uA diode (6.7 and 11 uA a side at ss and ff): 88.0 ns at ss on
    the bench with slicers.
  - 8-fin copy, taken (11 and 20 uA a side): 80.3 ns at ss.
  - 16-fin copy (18 and 37 uA a side): 138 ns at ss, and at ff the loop rang from reset at
    1 mA (428 uA off at the end of fast mode).

  The mirror size sets d1 in fast mode: 16 fins put d1 43 mV low at ss, and 10 fins at the
  taken tail leave it within -3.4 (ss), +3.3 (tt) and +13.5 mV (ff) of its normal-mode level.

- **Start from reset 6 to 10 uA off at ss.** At the start of fast mode s1 steps up by 0.17 V,
  which kicked rflt by 6.6 mV through Nb's gate. rflt's 1 MOhm, 100 fF filter held most of that
  error through the 160 ns of fast mode, so the sink left fast mode 6.0 uA (100 uA) and 10.0 uA
  (1 mA) from its final value at ss and had not settled by 300 ns. ref is now filtered as avg is,
  10 kOhm and 990 kOhm with a switch across the 990 kOhm in fast mode. Release error 0.60 and
  0.90 uA at ss, settle 26.4 and 92.5 ns after preset release.
- **Stage-2 systematic offset.** Nrp's drain sat at nld (0.5 V) while Npc's sits at sg (0.17 to
  0.47 V), so stage 2 balanced with o1 14.4 mV above d1 at ss. The high normal-mode gain hides
  that, but fast mode's first-stage gain does not. Rrd (40 kOhm) between nld and Nrp's drain
  brings it to 11.1 mV.
- **OTA offset against its 2 mV budget.** Input-referred sensitivity of each FinFET to a 1 mV
  delvtrand, closed loop at 100 uA and ss, times 15 mV over the root of its fins: pair 1.00 mV,
  the 64 load-stack devices 1.63 mV together (0.15 mV at the source end to 0.28 mV at the drain
  end each), stage 2, tail and sink 0.31 mV, 1.94 mV sigma in all against the 2 mV budget
  (4.4 mV before). Note that 225 fins a side give 1.41 mV for the pair alone, since the
  difference of two devices carries a factor of the root of 2.
- **dcloop bench indexed past the end.** When a reset transient had not settled, the bench read
  time[m+1] with m at the last point, which made ngspice warn and voided the run, and it printed
  words under the figure's name. Each settle figure is now computed only when the sink ends within
  5 uA, and otherwise the bench prints a plain statement such as "reset from 100 uA: not settled
  within 5 uA by 300 ns".
- **Not fixed: the fast path's own offset (dc_fast_offset_drift).** Fast mode now runs on the stage-1 pair, so
  the pair's offset (1.00 mV sigma) is the same in both modes and no longer separates them. What
  stays is the fast mirror: with fast high, delvtrand sensitivity 0.69 mV a mV on each of Nmfa and
  Nmfb (10 fins), 4.6 mV sigma between the modes at ss, while the load stacks drop out (0.003 mV).
  At about 10 uA of sink a mV, a 1-sigma die still leaves fast mode tens of uA off. Not fixed. A
  stack of four 40-fin devices per mirror side would hold d1's fast-mode level and cut that term
  to about 1.2 mV, at the cost of six FinFETs a side and a rerun of every dcloop corner.
- **dcloop run time up by 28%.** The new dc_loop has 108 FinFETs against 55, mostly the two
  32-high load stacks, and each dcloop run takes 658 to 733 s. The old circuit's whole bench at ss
  took 564 s beside these runs, where the new one took 724 s, about 28% slower. The transients
  still step at their 10 ps limit with about two Newton iterations a point, so the cost is the
  larger matrix, not a smaller step.
- **Fast settle of 198 ns at ss cold (a crossing), fixed later by the NMOS fast path (below).**
  At ss, 0 C the pair needs about 0.19 V of VSG to carry the fast tail's current from ref's 0.5 V, so s1 reaches 0.653 V
  under the 0.665 V supply and the tail is starved. The loop winds up while the TIA output sits
  188 mV low, overshoots to 1.19 mA on the 500 uA step and slews back at 0.9 mV/ns (4.5 uA into
  Cc), still at 1.06 mA at 205 ns, so the 198 ns is read against a moving end value (44.5 ns with
  the NMOS-input stage). A 4-fin switch to vdd for the fast tail gave the same 198 ns, and an
  8-fin switch left the fast-mode operating point unsolved (scratch decks in build/me/fs). The
  route is an NMOS fast transconductor beside the PMOS pair, which the 0.5 V input leaves room for.
- **Start from reset at ss with passives low.** The crossing that did not settle before (OTA
  gain 54) now settles: dcloop at ss with rfactor 0.85 gives release errors of 3.2 uA (100 uA)
  and 4.5 uA (1 mA), within 5 uA for good 76.6 and 161.9 ns after preset release, OTA gain 504,
  offset 0.73 mV. The fast settle there is 96.9 ns against the 100 ns of the row at ss.
- **Calibration trimmed the mute pair, not the data pair (LR1).** Mute steered the s2d tail to a
  second pair with both gates on ref, so the 2.4 mV sigma between the two pairs stayed outside
  calibration. The mute pair and the tail steering are gone. The data pair's gate takes the TIA
  output through a 160-fin PMOS switch and ref through a 16-fin PMOS switch in mute, so the same
  pair works in both modes (an NMOS half would have under 0.2 V of drive at the 0.49 V input).
  At ss the frontend deck gave 58.741 dBOhm and 8.07 GHz (8.17 before), and the mute deck
  1.5e-5 mVpp at the slicer inputs (0.18 before).

- **Mid mode's tail units switched off at their gates.** The off stack's inner nodes floated and
  the operating point failed. The three mid units now stay on and are steered to ground outside
  mid mode.
- **Mid mode balanced 4.4 to 4.8 mV off normal mode at the postamp.** Four times the current
  through the series load stacks raised d1 by 67 to 78 mV, while the stage-2 replica, behind its
  8 kHz RC, still held the normal-mode d1. Each load stack is now split at its middle and mid
  mode runs the halves in parallel, so the loads carry four times the current at the normal
  density (0.01 to 0.11 mV off).
- **A 32-high one-fin tail stack sat 62 mV under VDSAT at ss,** and one wide device sat near
  leakage (33 nA of its 157 nA from off-current). The tail is now 8-high units of 4-fin devices
  (the same 32 fins), and Rdu and Rdl lift the diode's drain. Headroom at ss is 57.6 mV on the
  tail and 75.3 mV on the diode.
- **Fast settle of 106.7 ns at ss with 48-fin mirror devices.** d1 sat 10 mV lower in fast mode
  and the fast loop rang. 40-fin devices give 78.0 ns.
- **A 1.7 mV error 200 ns into mid mode.** The ref bypass released as s1 fell 0.1 V and kicked
  rflt by -4.4 mV through Nb's gate. The bypass is now held through mid mode (0.10 mV left at the
  CDR step).
- **Operating points unsolved at a slicer's thermal node.** Mid mode at 1 mA at ff, in an AC
  sequence, gave a singular matrix at nnrn of a slicer load. The dcloop decks now set the slicer
  latches with .nodeset.
- **The 100 uA settle read -4.99 ns.** The deck set fast's DC value, which a transient ignores
  because fast is a PWL source there, so the run stayed in normal mode. The transient now sets the
  PWL (dcloop_wake).
- **Fixed-seed balance cost.** A cold operating point of a mismatched front end always fell back
  on gmin stepping. Each seed now starts at 100 uA from the nominal die's operating point, which
  took a seed from 1.7 to 0.6 CPU s. One 900 uA sweep step from 100 uA to 1 mA fell back on gmin
  stepping at ss in every mode, so the sweep takes 300 uA steps.
- **Fast-mode step 1.5 mV off at ff.** An operating point lets the stage-2 replica gate grp follow
  d1 into fast mode (6 mV at tt, 20 mV at ff), while a wake-up holds it on its 20 us RC. grp is
  pinned to its normal-mode level through 1 kOhm in mid and fast mode (a 1 Ohm pin left a seed's
  mid-mode balance unsolved at ff).
- **Replica margin at 0 uA.** With the TIA and replica mismatched, 1 or 2 of 32 seeds cut the sink
  off at 0 uA (under 1 uA), and the postamp offset reaches 11.3 to 14.3 mV. The nominal die's sink
  at 0 uA is 10.8, 9.2 and 14.3 uA at tt, ss and ff against 8.9, 8.3 and 10.2 uA sample sigma over
  the seeds, a margin of 1.2, 1.1 and 1.4 sigma where three is needed (the seeds' mean gives 1.5,
  1.4 and 1.7). A cut-off seed reads about 0 where its balance would need a negative sink, so the
  sigma reads low and the margin high. Schematic, ``signoff sim signoff/girta.toml dcseeds`` at tt,
  ss and ff on aa0eaaf. Fixed later by the TIA's input resistor (below).
- **Mid mode off normal mode on the seeds (RP3).** Over the 32 seeds the postamp's balance in mid
  mode less that in normal mode has a sigma of 1.15, 1.12 and 1.25 mV at tt, ss and ff, the same
  to 0.01 mV at 100 uA and 1 mA, and a mean of 0.3 mV or less. The worst is -2.23 mV (seed 31),
  -2.28 mV (seed 19, 1 mA) and -2.49 mV (seed 31). The wake-up rows still meet 5 mV at the CDR
  step. Schematic, the same runs. Since cut to 0.6 to 0.7 mV sigma (below).
- **s2d tail headroom of 11.6 mV at ff with passives high (a crossing).** The TIA output sits at
  0.37 V there (0.46 to 0.54 V at the other six conditions), because its gain-stage resistor is
  15% high. The 160-fin pair needed 0.28 V of VGS, so sd fell to 94 mV, and the 400-fin tail
  (VDSAT 82 mV) left saturation and carried 688 uA. Both now run at a lower density. The pair is
  480 fins at about 1 uA/fin, which takes 35 to 50 mV less VGS, and the tail is 1600 fins on a
  gate chain at 0.6 uA/fin, where VDSAT is 69 mV. The wide pair has 1.5 times the gm, so the loads
  went from 250 to 166 ohm to hold the gain. The DC error at the slicers scales with that gain
  (wake_dc_error 4.88 mV at ss against its 5 mV row), and the transimpedance row at ss had only
  0.86 dB to spare, so the gain could move neither way. Cnt went from 2 to 6 fF with Nd1's
  gate-drain capacitance.

  Attempts, headroom bench at ff with passives high (Ntd at 1 mA) and frontend bench at ss, on
  scratch copies of circuits/s2d.sp over 5a79b51 (schematic, ``signoff sim signoff/girta.toml
  headroom --corner ff --at rfactor=1.15 --at cfactor=1.1`` and ``frontend --corner ss``):

  - 1600-fin tail on a 16-fin diode, 160-fin pair: 22.3 mV.
  - 320-fin pair, 400-fin tail: 35.4 mV.
  - 320-fin pair, 1600-fin tail, 250 ohm: 46.7 mV (61.46 dBOhm, 9.19 GHz, 19.92 pA/rtHz).
  - 480-fin pair, 1600-fin tail, 250 ohm: 59.4 mV, but 62.48 dBOhm, 3.6 dB above the old gain,
    which would have taken the DC error at the slicers with it.
  - 400-fin pair, 1600-fin tail: the operating point failed at ff with passives high (gmin and
    source stepping both failed), so that size was dropped.
  - 320-fin pair, 1600-fin tail at two thirds of the current (24-fin diode), 240 ohm: 61.4 mV,
    58.80 dBOhm, 9.24 GHz, 20.54 pA/rtHz. Not taken, because its pair offset is 1.19 mV sigma
    against 0.97 mV for 480 fins, and its noise is higher.
  - 480-fin pair, 1600-fin tail, 164 ohm: 59.9 mV, 58.90 dBOhm, 9.12 GHz, 20.18 pA/rtHz. On the
    model bench's mismatched die the transimpedance at 100 MHz came out 0.39 dB (tt) and 0.25 dB
    (ss) below the old circuit's, against -0.11 and +0.04 dB on the nominal schematic. Near weak
    inversion the pair's gm follows the tail current, and a 15 mV shift of the 1-fin mirror Nbs1
    moved the transimpedance at tt by 0.79 dB (0.58 dB with the old pair).

  Taken: the same pair and tail, the tail's gate chain four times wider (Nbs1 4 fins, Nbs2 and
  Nbs3 8, Nbs4 64, 40 uA), where a one-sigma shift of Nbs1 (7.5 mV) moves the transimpedance by
  0.41 dB, and 166 ohm loads. Commit c69d707 (5a79b51 with this s2d, a branch commit not in the
  history; the s2d landed as d4fb11a) against 5a79b51, schematic, ``signoff sim
  signoff/girta.toml BENCH --corner C``:

  ====================================  ============================  ============================
  Figure                                5a79b51                       c69d707
  ====================================  ============================  ============================
  Ntd headroom, tt / ss / ff (mV)       87.1, 82.2, 78.6              148.5, 155.3, 133.7
  Ntd headroom, ss cold / ff hot (mV)   94.4, 76.4                    155.2, 141.4
  Ntd headroom, ss low / ff high (mV)   108.0, 11.6                   187.4, 59.9
  frontend at ss (dBOhm, GHz, pA/rtHz)  58.86, 9.50, 20.65            59.00, 9.15, 20.19
  frontend at tt                        60.38, 10.82, 16.54           60.37, 10.45, 16.35
  frontend at ff                        60.29, 11.77, 15.36           60.18, 11.36, 15.22
  mute residue at tt (mVpp)             2.3e-5                        2.5e-5
  dcloop at ss: offset, cutoff, settle  1.10 mV, 0.159 MHz, 77.98 ns  1.12 mV, 0.158 MHz, 78.34 ns
  model at tt: wakeup, wake_dc_error    1536.0 ns, 3.84 mV            1460.5 ns, 3.77 mV
  model at ss: wakeup, wake_dc_error    1459.2 ns, 4.88 mV            1460.5 ns, 4.87 mV
  model at tt / ss: ber_eye_mv          53.78, 45.58                  52.76, 45.19
  model at tt / ss: ber_50uapp          -9.60, -9.53                  -10.98, -11.02
  model at tt / ss: jtol_uipp           1.070, 1.133                  1.039, 1.117
  ====================================  ============================  ============================

  Nd1 and Nd2 keep 211 mV or more at all seven conditions, and the chain 97 mV or more. The tail
  carries 0.91 mA at tt (0.84 mA before), since its drain now sits well above VDSAT. The output
  common mode rises by about 30 mV, which takes 30 mV from the postamp pair (123 mV or more left,
  at ff hot) and gives it to the postamp tails. On the model's die the eye at 50 uApp is 1.9% (tt)
  and 0.9% (ss) smaller, while the noise at the postamp output fell from 4.02 to 3.48 mV rms (tt) and
  from 3.37 to 2.92 mV rms (ss), so the BER estimate gains more than a decade.

DC loop, hand-written again
~~~~~~~~~~~~~~~~~~~~~~~~~~~

circuits/dc_loop.sp is written by hand again, each stack a small subcircuit in the same file
(dcl_nbref, dcl_load, dcl_fmir), and char/dc_loop.py is gone (LR20). Figures below are from the
schematic, ``signoff sim signoff/girta.toml BENCH --corner C`` on commits 0e7d670 to ec56deb and
on scratch copies of circuits/dc_loop.sp over them (build/me), one ngspice thread a run.

- **The loop's own offset at the slicers (LR16).** The loop holds the TIA output at ref plus the
  OTA's offset, which the muted calibration cannot see. The first stage is now twice the fins at
  twice the current: the same densities, so the same headroom, with the offset down by the root of
  two. The pair went to 4800 fins a side, for the headroom below, and the loads to 20-high stacks
  of 6-fin devices, two 10-high halves. Cc went from 5 to 10 pF to hold the crossover, and Rz from
  700 to 1400 ohm, which took the fast settle at ss from 122 to 60 ns by moving the Miller zero.
  Over the 32 seeds the loop's offset at the TIA output is now 1.73, 1.66 and 1.77 mV sigma at tt,
  ss and ff (2.50 mV before, 2 mV in the plan), and the slicer bench's residual 7.25, 5.625 and
  7.75 mV (slicer bench on 3dc40f6; 11.875, 9.625 and 12.125 mV before). Degeneration was not
  used (RP3).
- **ss cold starved the fast tail (LR18).** At 0 C the PMOS pair needs about 0.19 V of VSG for the
  fast current, more than the 0.665 V supply leaves over the 0.5 V TIA output. Fast mode now runs
  an 800-fin NMOS pair on a tail of its own, whose drains sit on PMOS diodes and are folded into o1
  and d1 by half-scale mirrors. Wired to d1 and o1 directly, the NMOS pair fell into triode at ss
  (d1 sits 0.2 V under the TIA output) and fast mode balanced 17 to 48 mV off. The fast settle is
  27.2, 35.5, 22.5 and 48.5 ns at tt, ss, ff and ss cold (dcloop bench on 3dc40f6; 198.5 ns at ss
  cold before), now a row there (dc_fast_settle_ss_cold).
- **The fold's mirrors leaked onto d1 and o1.** Off, the 96-fin PMOS mirrors leaked into the
  first stage's 0.15 uA sides, four times more in normal mode than in mid, and mid mode balanced
  2.9 mV sigma off normal mode at the postamp (dcseeds at ss), 0.76 mV with the mirrors cut to one
  fin. They now reach o1 and d1 through NMOS switches whose gates sit 0.3 V under their sources,
  and mid less normal is 0.62, 0.72 and 0.67 mV sigma at tt, ss and ff (1.15 to 1.25 before, RP3).
- **Fast-mode switches dropped 80 mV.** The NMOS mirror's 8-fin switches, sized for 11 to 20 uA,
  carried 47 uA and took the mirror's output stack to 8 mV of headroom. They are 32 fins.
- **Fast mirror size and d1.** The NMOS mirror sets d1 in fast mode, while the stage-2 replica
  holds the normal-mode d1, so a small mirror leaves a systematic fast step: 4.2 mV mean over the
  seeds at ss with 64-fin devices, 1.3 mV with 160. 96 and 128 fins failed: at 128 the mid-mode
  operating point of the dcloop deck did not solve at ss cold and ff, and 224 fins slowed the
  fast settle to 93 ns at ss cold. A pull-up on the mirror's drains, to put its switches at a
  negative VGS, left the off stacks between vdd and ground and seed 6's operating point unsolved
  at ff (dcseeds), so the drains are pulled down as before.
- **Slew at 1 mA.** With Cc doubled, stage 2's 45 to 75 uA slewed sg too slowly for a wake-up at
  1 mA, whose fast mode ended 508 uA short at ss (dcseeds). Stage 2 and its replica run at twice
  the current (Npc 80, Nl 240, Nld 24 fins, Rrd 20 kOhm), and Npd is twice as wide to hold the
  preset sink.
- **Tail and reference headroom.** The 8-high tail stack's drain-end device had -11 mV at ss cold.
  The tail is one 32-fin device (the same gate area), with a 128-fin diode of four units. In weak
  inversion at the hot corners the diode's VSG falls under its VDSAT (-10 mV at ss, -20 mV at ff
  hot as a plain diode), so Rdu and Rdl hold its drain 2.5 times as far from vdd as its gate;
  three times starved the nb stack at ss cold (17.9 mV). In fast mode the tail is steered to
  ground and the PMOS pair is off, since the fast mirror lifted d1 and left the pair in triode.
- **The pair's headroom against the tail's over temperature.** At a fixed current the pair's VSG
  falls about 0.11 V from 0 to 85 C, so s1 sits near the supply at ss cold (the tail's limit) and
  near d1 at the hot corners (the pair's). A wider pair helps the tail and costs the pair, and
  mid mode's extra current lifts s1 further. Attempts, headroom bench at ss, ss cold and ff hot:
  pair 3600 fins with 32-high loads, pair 12.5 mV at ss and -15 at ff hot; 1800 fins, tail 33 mV in
  mid mode at ss cold; 4800 fins with 16-high loads, the stage-2 replica diode 40 mV at ss; 4800
  fins with 20-high loads, taken, 47.0 mV on the loads at ss (normal mode, 1 mA) and 27 mV at ff
  hot. Load stacks of 24 high gave the pair 45.6 mV at ss. The shortfalls stand in pending
  (headroom rows).
- **Mid mode at five units.** The fast path balances apart from the normal loop, so its step is
  the normal loop's offset as well as its own (4.6 to 5.4 mV sigma at the postamp, worst 12 to
  14 mV), and mid mode must take it down. With three mid units the model's worst error at the CDR
  step was 5.71 mV at ss; four units (tau_mid 396 ns at ss) gave 5.23 mV, and six would leave the
  ss-cold tail under 50 mV. MID_WORDS went from 573 to 713 words (913 ns).
- **Standing sink (LR19).** The TIA's input resistor is 800 ohm where the replica's 3000 ohm
  scales to 750, so the sink carries about 20 uA more at every input. At 0 uA the nominal die's
  sink is 35.5, 29.9 and 43.9 uA at tt, ss and ff against 9.2, 8.3 and 10.5 uA sigma over the
  seeds, 3.9, 3.6 and 4.2 sigma, and no seed is cut off (dcseeds). The front end at ss gives
  59.03 dBOhm, 9.15 GHz and 20.19 pA/rtHz, the sink 3.3% of the noise. The postamp offset at 0 uA
  on the worst seed is 7.0, 5.7 and 7.9 mV (12.7, 11.3 and 14.3 before).
- **Convergence.** Operating points of this loop are fragile at the slicer latches and at off
  stacks: several variants above failed to solve at one corner (gmin and source stepping both
  failing). Each variant taken was run at tt, ss, ff and ss cold on every deck that holds the loop.

DC loop from power-up
~~~~~~~~~~~~~~~~~~~~~

The powerup bench (benches/powerup.sh) ramps vdd, vdds, the 20 uA reference and the light from 0 in
10 ns, from the unpowered chip's operating point, and runs preset for 40.96 ns and fast mode for
160 ns after the ramp. Figures below are from the schematic, from that bench and the dcloop fast
settle alone, by hand on cced812 and on scratch copies of the circuits over it (build/exp), one
ngspice thread a run.

- **No stage-2 bias for 20 us after power-up (LR26).** The sink read 0 at the end of fast mode at
  every corner and light (0 against 135 uA at tt and 100 uA), with the TIA output 64 to 175 mV
  under ref. Stage 2's replica gate grp reached d1 through 2 MOhm and 10 pF, and nlg started at the
  supply on Clg, so Nl stayed off. First attempt: the fast path running through preset with its
  inputs tied, holding d1 on its mirror while a switch across Rrp charged grp (Crp cut to 2 pF).
  The sink came within 0.3 uA at tt, but grp then held the fast-mode d1, 37 mV above the normal-mode
  one, which doubles stage 2's current for the 20 us that grp takes to return. Taken: grp from a
  copy of one load stack on half the tail current, so no long RC is left on it. With 16 fins on
  Nrt, the larger VSD held grp 9 mV above d1; with 12 fins it is within 1.6 mV at tt, ss and ff
  (4.7 mV at ff hot).
- **Four more slow nodes.** With grp fixed, the sink still ended fast mode 8 uA short at tt: ref
  settles behind the replica's 4 MHz filter and was 5 mV short when fast mode ended, nlg followed
  nld on its 100 ns RC, avg and rflt sat behind their filters (rflt 0.18 V short at the end of
  preset at ss cold), and the tail reference's divider (10 MOhm, 100 fF) gave its diode loop a
  0.7 us mode, so pdiv, and grp with it, still moved 1.5 us after power-up at ss cold. The replica's
  filter is now 2.5 kOhm (32 MHz; 5 kOhm left ref 18 mV short at the end of preset at ss cold),
  preset shorts Rlg and bypasses the averaging filters, and the divider is 0.8 and 1.2 MOhm with
  10 fF, its 0.16 uA taken from the diode's fins (112 for 128). A divider of 0.4 and 0.6 MOhm
  settled faster, but the normal-mode operating point at ss cold did not solve once. Nl's gate
  filter at 1 pF left nlg 9 mV off at the end of preset at ss cold; it is 200 kOhm and 0.5 pF.
- **Fast mode balanced 2.8 uA short of normal mode.** With stage 2 at the normal-mode d1, the fast
  mirror (160 fins) held d1 37 mV higher in fast mode, and fast mode balanced 2.8 uA under the
  normal-mode sink at ff and 100 uA, over the powerup row's bound of 2.44 uA before any settling.
  The mirror is 320 fins: d1 sits 11 mV higher and the step is 1.1 uA.
- **The fast settle ran on a stage 2 that no wake-up has.** The dcloop deck starts its fast settle
  from an operating point in fast mode, where grp followed d1 through Rrp to the fast-mode level,
  so stage 2 ran at 100 uA at ss. A wake-up holds grp at the normal-mode level, where stage 2 ran
  at 49 uA, and with grp pinned there the old circuit settled in 103.8 ns at ss (35.5 ns in the
  bench). With the replica the deck sees the true bias, and the new loop settled in 107 ns at ss
  and 140 ns at ss cold. Stage 2 and its replica now run at twice the current (Npc 160, Nl 480,
  Nld 48 and Nrp 16 fins, Npd 512 so that the preset sink stays at 20 to 23 uA): 30.3 ns at ss and
  83.5 ns at ss cold (dcloop bench). The tail of the settle is Cc charging through Rz. Rz at
  700 ohm gave 68.9 ns at ss cold but 43.4 ns at ss, so it stays at 1400 ohm.
- **Solver in the powerup deck.** With the slicer outputs unloaded, their output latches came up
  balanced, and their resolution at about 6 ns stopped the run on a time step too small at ff.
  Each p output now carries 1 fF, a demux12 input as in the lane. With KLU under trapezoidal
  integration the end of preset stopped the run at ss cold, so the deck runs as the wakedata decks
  do (reltol 3e-4, rshunt 1e12, KLU, Gear). Over the first 60 ns every corner and light solved
  at step limits of 30 to 70 ps (tt, ss, ff, ss cold and ff hot), while 8 of 30 runs at 100 and
  200 ps stopped in the ramp, so the step limit stays at 50 ps.
- **The worst seed's wake-up stopped at the end of preset.** In the whole run on ce1b3fe the
  dcseeds bench's wake-up of seed 6 at ff and 100 uA stopped on a time step too small 80 ps after
  preset ended, under trapezoidal integration at a 100 ps step limit, so the bench gave no figure.
  Gear, reltol 1e-4 or a 50 ps limit each ran through; the wake-up decks now run Gear, as the
  wakedata decks do.
- **An operating point at tt and 0 C.** No row runs there, but a hand run of the dcloop deck at
  tt and 0 C did not solve its first operating point (slicer latch nodes, gmin and source stepping
  failing) with the loop as built, where the loop before solved it. The same circuit with Nl's
  gate filter at 100 kOhm and 1 pF solved it, so it is taken as the latches' known fragility
  (pending dcloop_gmin_warning).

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
- **Capture instant.** The demux12 flip-flop decides 7 to 13 ps before its clock crosses 50% at tt
  (25 ps at ss with doubled wire loads, with its first one-fin latch), so extra slicer delay
  stages left e1 only 3 to 5 ps of setup. They were removed.
- **Sampler bench read past its vectors.** The alignment compared up to bit 167 of a 160-bit
  vector. It now reads 170 bits, thresholds at half its own supply, and ends at 13.8 ns.
- **e1 setup into demux12 (20 edge errors at ss with doubled wire loads).** Slicer e1 changes 40 ps
  before d0, and the capture edge came one inverter after the divider, leaving e1 7.9 ps at ss.
  Attempt 1: the divider's outputs go through three inverters, which moves the capture edge two
  gate delays later (26.8 ps of setup at half supply at ss with doubled wire loads, but about
  2 ps at the latch's real capture point, 25 ps before its clock's midpoint). Attempt 2: the
  input latches of demux12 are three fins, which brings the capture point to 11 to 16 ps before
  the clock's midpoint. e1 then has 24.8 ps of setup and d0 2.4 ps of hold at half supply at ss
  with doubled wire loads (about 12 and 15 ps at the capture point), and the lane there ran 264
  bits with no error.
- **Slicer bench read the held state as the decision.** Read 65 ps after the clock edge, the
  threshold without mismatch at ss was +12.5 mV held low and -60.5 mV held high, because a small
  input takes over 60 ps to overturn the held state at ss. The bench reads 140 ps after the edge.
- **Slicer memory of about 1.2 mV at ss.** Without mismatch at ss the residual after trim is
  -0.125 mV with the held decision low and -1.375 mV held high, where the bench then held it low.
  The bench now sets the previous decision by data at the lane's 160 ps clock period. Each
  offset and residual is bisected after a 50 mV one and after a 50 mV zero, the worse of the two
  is kept, and memory_mv is the largest difference over the seeds. Each search step follows the
  slicer's own decision on the same input, as the calibration's samples do. At that period a
  threshold can sit several mV from that of a single decision from rest (seed 24's offset at ff,
  -11 mV after a one against 0 to -8 mV from rest), so the rest state is used only to narrow the
  search. Over the 32 seeds the memory is 0.125 to 0.625 mV at tt and 0.125 to 0.375 mV at ff,
  always higher after a one, and the residual is 11.125 and 12.125 mV. A corner takes about
  360 s on two cores, against 162 to 178 s before.
- **Slicer bench too slow.** Each decision solved the operating point again, about 750 Newton
  iterations at a code other than 0 against 145. The bench runs one deck per trim code, with the
  decoder nodes set from a table, reduces the three idle slicers to their input side (the same
  threshold on seed 26 to 0.01 mV), and steps at up to 2 ps (3 ps moved seed 26 by 0.98 mV). A
  corner takes 443 to 519 CPU s, from 1052 at first.
- **Operating point off by 0.3 mV at the slicer.** At the default reltol the OTA, at 0.08 uA a side,
  converged to different points from deck to deck. The slicer decks run at reltol 3e-4, which
  leaves seed 26 where 1e-4 put it (1e-4 failed to converge on seed 3 at ff).
- **slicer_offset, three attempts.** Attempt 1, mute on the data pair's gate, read 75 ps after the
  clock pulse: 17.4 mV at ss, not valid (read too early). Attempt 2, the same read at 140 ps:
  19.75 mV at ss, following the difference of delvtrand between the OTA inputs Na and Nb at
  -1.95 mV a mV. Attempt 3, mute to a 20 kOhm, 1 pF average of the s2d input, which the DC loop
  holds at ref plus its OTA offset: 2.1 mV at ss in steady state, but at the first search step the
  TIA output had not settled (27.8 mV off with the DC loop of that time, and with the mended loop
  still 18 mV off on seed 26, from the fast path's own offset above), data put 0.41 mV rms on
  each search step, and the mute bench read 2.36 mVpp. The mute stays on ref. With it the bench
  gives 19.6, 17.6 and 22.4 mV at tt, ss and ff with no trim saturated (largest code 22).
  Attempt 4 mends the cause in the DC loop instead: the PMOS-input OTA above, at 1.94 mV sigma
  against 4.4 mV, brings the slicer bench to 10.9, 9.1 and 11.1 mV at tt, ss and ff (commit
  78177ad, slicer bench run by hand at each corner), within the 12 mV row.
- **slicer_offset at ff, the DC loop's share.** The bench now bisects each seed's threshold with
  mute asserted at the code found, after the kept residual's previous bit, and prints the
  threshold with mute released less it as the loop's share, with v(tout) - v(ref) at the
  operating point. At ff the worst residual is 12.125 mV on seed 21, of which 12.0 mV is the
  loop's share, and the loop holds tout 6.53 mV off ref there. Over the 32 seeds tout sits
  0.77 mV mean and 2.50 mV sigma off ref against the 2 mV budget. At tt the figures are
  11.125 mV, 11.0 mV on seed 21, and 0.62 and 2.44 mV (worst 6.19 mV on seed 2). The offset is
  the loop OTA's own and must be cut in the DC loop, because the calibration runs with mute on
  and cannot see it. Schematic figures of the slicer bench on commit cd2f3f5 (``signoff sim
  signoff/girta.toml slicer --corner ff``, and ``--corner tt``).

  - Mismatch on the TIA and the replica, now in the set, moves the loop's offset by 0.02 mV at
    most and two residuals at ff by one 0.25 mV bracket, since the loop takes up their errors
    (a copy of the bench without them, by hand).
  - Taken after the other previous bit, the share at ff moves by 0.17 mV rms and 0.375 mV at
    most, so the memory cancels to the bisection's bracket and one bit is enough (a copy of the
    bench that takes both, by hand).
  - The added runs take 14% of the bench's CPU time (136 to 158 of 943 to 1122 CPU s a corner).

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
- **Bench clocks above the supply.** The quadrature clocks sat at 0.62 V with 0.18 V of amplitude,
  so the interpolator's gates saw 0.80 V. benches/quadclk.inc now models an on-die CML buffer, a
  300 ohm load from vdd on each pin with a tail current steered as a sine. Every pin swings from
  vdd down to vdd - 0.4 V at each corner.
- **Swing of 0.23 V at ss.** With the clock common mode at vdd - 0.2 V the pair sources sit near
  0.1 V at ss. The tails, mirrored from nb at 10 uA a fin, ran in triode, and the interpolator drew
  about 0.7 mA of its 1.28 mA. A local diode at 2.5 uA a fin still gave 0.26 V at ss, because the
  tails and the diode saw different drain voltages. A half-size replica of a balanced cell, its
  pair gate at the clock common mode, now sets the tail gate, and the loads went from 390 to
  470 ohm. Attempts at ss, code 8: 0.26 V (new clocks, 390 ohm), 0.29 V (replica bias, 430 ohm),
  0.34 V (replica bias, 470 ohm, 0.4 V clocks). The worst of codes 0 to 8 is 0.385, 0.338 (ss,
  doubled wire loads) and 0.398 V (tt, ss, ff).
- **DNL of 1.7 LSB at ss with doubled wire loads.** The one-fin decoder took 150 ps at ss to move a
  unit (code 6 to 7), so the table bench, which reads each code 135 ps after its step, read code 7
  half settled. The pin inverters and the last stage are three fins and the other gates two
  (DNL 0.55 LSB there).
- **Interpolator steps at ff.** With the 0.4 V clocks the pairs switch harder at ff, and the steps
  run from 1.2 ps near the axes to 4.8 ps (DNL 0.92 LSB, INL 9.5 deg). It meets the row with little
  to spare; a 0.35 V clock swing would ease it at the cost of the swing at ss.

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
- **CI over its time with the doubled-wire lanes last.** The whole run on 78177ad took 79 minutes,
  because signoff starts runs in the order of the locked rows, and the doubled-wire rows came
  last, so their three lanes started after every other bench and ended the spec check at 3602 s.
  The locked limits now list the longest runs first. On 7a1378c the six lanes start together and
  the spec check ends at 1331 s, against 1260 s of added job time over eight cores, and the whole
  run takes 35 minutes (38 in a second run on 0b48f48). Every bench also ran in about half its
  earlier wall time on that host with the same figures, so part of the drop is the host (README,
  run time).
- **Editing a running bench.** bash reads a script as it runs, so editing benches/lane.sh during a
  run could corrupt it. Own runs execute a copy in their run folder.
- **Interpolator table at a 2 ps step.** The characterisation's 64-code table from pi.sh took 52
  CPU s at a 2 ps step against 88 at 1 ps at tt. On the six lane runs of 4e20a2e it moved INL by
  at most 0.084 deg and DNL by at most 0.02 LSB, and every edge came 0.06 to 0.20 ps later. The
  model's lane run found the same code and trims at tt, ss and ff and at tt and ff with doubled
  wire loads, but code 57 for 58 at ss with doubled wire loads, with the margin down from 34.19
  to 31.14 ps. There the code already flips when the whole 1 ps table moves by 0.02 to 0.04 ps,
  so the characterisation keeps 1 ps.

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
- **Lock under swapped votes.** With the early and late votes swapped the lock detector reported
  lock at the wrong phase, and only the PRBS step failed the lane. The vote window could not tell
  the crossings from the eye centre. Lock is now confirmed by the phase probe, which sees the
  votes turn the wrong way, so the fault fails LOCK (fail 3).

- **One balanced window passed a loop still pulling in.** With FAST at 5 words and MID at 1,
  about 70 uA short, one window passed 130 ns into BALANCE and the lane went on to READY. BALANCE
  now needs two balanced windows in a row (case unsettled_loop_plus_200ppm fails on the time-out).
- **A tighter balance band would fail a settled loop.** A data slicer sampling on the crossings
  before lock shows up to 75% ones from a few mV, and PRBS31's early stretch has 128-bit windows
  from 29% to 61% ones. BALANCE cannot see a DC error of 50 to 60 mV, so the 5 mV at the CDR step
  rests on the length of MID.
- **CALIBRATE's time-out could not fire.** The search takes 6 (CAL_SETTLE + 8) + 1 words, 73
  against 160. It is a named backstop at the reset values, and CAL_SETTLE 20 reaches it.
- **The time-outs exceed the wake-up limit.** MID raised the sum of the fixed steps and time-outs
  from 1437 to 2010 words (2.57 us), so the 2 us limit is held by the measured wake-up.
- **The lock detector's window compare set the slow corner.** The window rule compared the sums in
  the window's last word, behind the vote count and the 14-bit balance adder, and on LVT cells alone
  that path left 13 ps of setup at the slow corner. The window is now judged on the next word from
  the sums held in their registers. On the synthetic tables the wake-ups run two words later, and
  the frozen-CDR loss case locks at code 11 rather than 12, where its first bit errors fall between
  168 and 170 ns after the freeze, after the flag at 161.28 ns but inside the case's 170 ns
  (listed miss lock_lost_cdr_frozen, with lock_lost_cdr_frozen_at_165ns beside it).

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
- **RGC noise gap of -23.9% at tt.** With the wide booster its share fell, and M1's channel noise
  reaching the input through the 512 fF of C_T, which Eq. (6) of the RGC paper leaves out, became
  about a fifth of the TIA's noise. ngspice read 11.93 pA/rtHz against 9.09 from the equations,
  over the 20% bar with no known cause, so the rgc bench failed. The comparison now computes that
  term (4kT gamma gm1 times (w C_T over (1 + A) gm1) squared) and names it as the reason:
  4.65 pA/rtHz, and 10.21 pA/rtHz with it.
- **A constant slew rate could not match both fast settles.** Fitted to the 0 to 100 uA settle at
  ss it gave 270 ns for 0 to 500 uA against 111 ns. The slew now grows with the sink's
  transconductance: the error is limited to a fitted E and the sink moves at E over tau(i).
- **The settle fit hung.** Setting the sink exactly E from its target left it a rounding error
  beyond E, and the slew step repeated without progress. The crossing from slew to linear is now
  taken inside the same substep.
- **One process per cold start.** A girta_model process spends about 0.1 s on its tables against
  11 ms for the wake-up, so the 2048 cold starts run in one process (about 22 s).
- **The fast loop peaks, so its -3 dB time constant is too long.** With the new circuit the
  fast-mode response peaks 2.6 dB at 100 uA and 9.2 dB at 1 mA at tt, and the 0 to 100 uA settle
  (24.1 ns) came out shorter than the -3 dB time constant allowed (29.1 ns), so the model bench
  stopped. When the dead time would be negative, the fit now scales the fast time constants down
  together until it is zero (0.86 at ss).
- **No DC-loop slip caught on wakeup.** Mid mode removes what a slow fast mode leaves. At ss with
  the fast tail at a quarter (Nft 2 fins for 8) the 0 to 500 uA settle goes from 78.0 to 155.3 ns
  (dcloop) and the characterised fast time constant from 20.1 to 55.6 ns, but wakeup stays 1249 ns
  and the error at the CDR step 4.77 mV. The preset sink written too strong (Npd 8 and 2 fins for
  128, 480 and 895 uA during preset) left wakeup at 1249 ns and the CDR-step error at 5.00 and
  5.19 mV. The fast tail at one fin and Cc at 50 pF for 5 pF (with the characterisation's settle
  transients stretched to 0.5 and 1 us in a scratch copy) and the sink at 8 fins for 80 stopped
  the model bench instead, because the 0 to 100 uA settle came out longer than the 0 to 500 uA
  one (307 against 268 ns, 611 against 348 ns, 151 against 120 ns), which the model's loop
  cannot fit. The fast-tail slip stays planted as a listed miss (dcloop_fast_tail_slip).

- **The first-order fast loop missed the pattern (LR17).** The fast loop's measured sink transfer
  at ss and 100 uA is 0.97 at 3 MHz, 0.71 at 32 MHz and 0.56 at 100 MHz: the Miller zero gives a
  proportional path and a slow share of the response, which a time constant from the -3 dB point
  cannot hold. The fast loop is now fitted to the measured open loop at 100 uA and 1 mA, and the
  error passes its poles, the current limit and the integrator with its lead in that order.
- **No slew limit fits the ss settles.** On the fitted loop the unlimited settles from 0 to 100
  and 500 uA at ss lie 10.1 ns apart against 6.2 ns measured, because the circuit's slew grows
  with the sink current (7.8 uA/ns near 100 uA, 39 uA/ns near 500 uA) faster than the fitted gain
  does, so every limit widens the gap. The loop then runs without a limit, with the dead time
  from the 100 uA settle; at ss the model's 500 uA settle comes out 50.5 ns against 46.6 ns.
- **The lead's share stayed in the sink after fast mode.** In the circuit the Miller resistor's
  share rides on the fast pair's current and leaves with it (the sink moved from -16.2 to -10.3 uA
  within 4 ns of the end of fast mode in a hand run of the wake-up deck at ss and 100 uA), while
  the model carried it into mid mode. The lead's share now leaves the sink when fast mode ends.
- **Equal times in a wrdata file.** After a breakpoint ngspice takes steps of a few fs, which
  print as the same time at eight digits, and the sink sampler refused the file as not rising.
  The wake-up deck writes twelve digits.
- **Trapezoidal integration stopped at ff.** The wake-up with data stopped 100 ps in at ff on a
  time step too small at the trace and photodiode nodes, under KLU and the sparse solver alike.
  The deck runs Gear integration.

- **The data's level moved window to window.** The first wake-up figure was the postamp's level
  over a 20 ns window, as if ones and zeros were equal in number, against the DC balance. With
  PRBS31 it moved by up to 2 mV from one window to the next at ss and 100 uA, where zt_mid times
  the sink moved by under 0.1 mV, so the ranking of cases followed the pattern. The figure is now
  the model's own: zt_mid times the window's average sink off its DC balance, plus the data shift
  at a held sink from the same characterisation; the level is printed beside it.
- **The model reads the wake-up with data high (LR17).** After the fitted fast loop and the lead's
  share, the model's CDR-step error at ss and 100 uA is within 14.6% of the transistors', but at
  1 mA and at ff it reads 45 to 185% high. With data the transistor loop balances off its DC
  balance in each mode: at ss and 1 mA mid mode held the sink about 2.3 uA above its DC balance,
  the sink stepped by -2.1 uA within 10 ns of the end of mid mode, and in normal mode it drifted
  below the DC balance. The model's targets are the DC balances of each mode. A table of each
  mode's balance with data would take a transient of several mid time constants a mode and a
  current, which no bench runs yet (pending wake_data_model_gap_*).
- **The s2d's data shift (RP1).** At a held sink the postamp's level with 100 uApp PRBS7 sits -1.03,
  -2.87 and -4.14 mV off its DC output at ss, tt and ff on the lane's die (model bench
  characterisation by hand on this change), and at the eye centre -7.4 mV at ff, against the
  0.57 to 0.71 mV that the review measured at ss on the earlier circuit. Most of it arises in the
  s2d: at ff on the plain die its output sits -3.22 mV off, against 0.34 mV at the TIA's output.
  Hand runs of the same deck at ff on the plain die (-3.26 mV at the postamp) with the s2d pair at
  240 and 160 fins for 480 at equal gain gave -2.82 and -2.51 mV (-3.19 mV at 480 fins, all three
  without the pair's junction areas), the mute series switch shorted -3.27 mV, no neutralization
  -3.25 mV, and the s2d's tail current doubled with 120 ohm loads -3.69 mV. The cause was not
  found, and with the shift the model's worst CDR-step error at ff is 6.27 mV (pending
  wake_dc_error).
- **The decoder swap stopped the model bench at ff.** On fe842c0 the planted interpolator decoder
  swap left 65, 54 and 178 of the 2048 cold starts short of READY at tt, ss and ff, but at ff the
  jitter-tolerance wake of the bench's DC-loop seed at -200 ppm also never reached READY, and
  girta_model jtol stopped there. The bench then exited with no figure at ff, so the sign-off
  could not count the fault as caught on wakeup. A lane that never reaches READY now gives 0 UIpp
  at that ppm and a BER estimate of one half, each with a comment line, and the bench goes on.

Logic flow
----------

- **Setup missed by 2.3 ns at the slow corner.** The first synthesis on RVT cells mapped the adders
  to the kit's full and half adder cells, and the path from the word register through the vote
  count, the integral, the phase accumulator and the edge offset to pi_code_edge took 4.2 ns at the
  slow corner before repair, over three clock_word periods. Three attempts, with the worst setup
  slack at the slow corner:

  * Attempt 1, the stock settings (RVT, the kit's adder cells): -2.33 ns after a resizer pass
    before placement. The flow's repair after the tree stalled near -2.6 ns and was stopped.
  * Attempt 2, SLVT with RVT and the adders built by ABC from plain gates: the flow's repair after
    the tree held at -0.21 ns, and the CTS step alone took 822 s. Stopped at global routing.
  * Attempt 3, SLVT alone, otherwise as attempt 2: -0.203 ns on the routed layout, 0.271 ns at the
    fast corner, no routing violation, 1811 s of make.

  The CDR now forms its next state for each of the three votes while the votes are counted, and the
  vote only selects among them (Yosys proves the new girta_cdr equal to the old one, register for
  register). With attempt 2's settings the routed layout has 0.044 ns at the slow corner.
- **Timing-driven global placement aborted.** OpenSTA stopped on an assertion in its required-time
  update (RequiredCmp::requiredsSave) during the virtual repair of global placement, with clk_word
  as a generated clock. A plain clock on the same pin passed. The flow places without timing
  (GPL_TIMING_DRIVEN = 0). On the sparser LVT core below it passed at 35% with a density of 0.45
  and aborted at 40% with 0.55, at 35% with 0.50, and at 35% with 0.45 on the CDR with its integral
  steps in registers.
- **The tree builder skipped clk_word.** Port buffering had put a buffer on the clk_word port, and
  the tree builder takes a clock net that already drives a buffer as built (CTS-0105), so it built
  the clk_hs tree alone and left the 741 word registers without one. pre_cts.tcl removes that port
  buffer.
- **Hold missed by 116 ps from the demux pair to the word register.** clk_word reaches its
  registers through the clk_hs tree, the divider, the clock driver and its own tree. In the flow's
  two-corner session, which uses the divider's slow latency at the fast corner too, it arrived about
  480 ps after clk_hs at the fast corner. The flow put 768 hold buffers on the 32 paths and still
  missed. The pair loads only where clk_word falls, so the hold check now moves one clk_hs period
  later. The hold buffers went, and the cell count fell from 9328 to 8596.

- **Detailed routing took 17.5 of 33 minutes on LVT cells.** At 50% utilization and a density of
  0.60 the router needed many passes, and the bench did not finish in 40 minutes beside the lanes
  on a busy host. A sparser core routes faster but lengthens the CDR's path from cdr_gain to
  pi_code_edge. The attempts, each with setup slack at the slow corner (hand runs on e41193a and
  its flow branch, two cores each, at most two side by side):

  * 35% and 0.45 without timing-driven placement: 929 s of make, 559 s of it routing in 4 passes,
    -0.059 ns.
  * 40% and 0.55 without it: 1062 s of make, 688 s of routing in 6 passes, -0.038 ns.
  * 45% and 0.55, and 50% and 0.60: the flow's repair left -79 ps after global routing, and both
    were stopped in routing.
  * 35% and 0.45 with timing-driven placement: 921 s of make, 577 s of routing in 6 passes,
    +0.0007 ns, on the path from cdr_gain through the gain's shift, the integral and the phase to
    pi_code_edge. The same placement with a 20 ps setup margin in the repair gave -0.0004 ns, and
    two runs of the same tree gave the same figures.
  * The gain steps decoded into registers a word ahead, otherwise as before: -0.039 ns, the path
    now starting at the integral register.
  * The integral's next values one step up and down held in registers, formed from the value that
    the integral takes, and the phase step's clamp removed (dead, since the integral saturates at
    32767 and a step is at most 32768): timing-driven placement aborted. Without it, at 35% and
    0.45, +0.0338 ns at the slow corner in 1043 s of make (591 s of routing in 4 passes), on the
    path from the word register through the vote to frequency_lowered. The logic bench's 31
    earlier case outputs are identical to those before the change. With a plain clk_word before
    the tree, timing-driven placement ran and gave +0.0346 ns in 920 s, but the bench keeps the
    placement that cannot abort.
- **The forwarded clock broke the tree and the flow's repair.** Defined on the clk_word port for the
  whole flow, it stopped the tree builder with CTS-0114. In the flow's two-corner session OpenSTA
  gave it one corner's latency at both corners (hold at word[0] -93 ps against +144 ps in a
  one-corner session). clk_word_port is now defined only in timing.tcl's one-corner sessions.
- **Hold at the analog-to-logic handoff was never checked.** One delay a port made the minimum
  equal the maximum. With -min 0 the hs inputs missed hold by 9.0 ps at the slow corner before
  repair. Every port now has -min (15 ps on data_in and edge_in from the row demux24_hold_delay, 0
  elsewhere), and the flow repairs hold.

Wake-up firmware
----------------

- **A loss of lock at the entry to READY stopped the firmware.** The first firmware handled fail 5
  only while it watched READY. With the model's data held from the first bit after READY, the PRBS
  pass cleared before the firmware's first poll saw it, STATUS showed fail 5 while the firmware
  still waited for the pass, and it stopped on a fail code that it did not expect there. Fail 5 now
  takes the same action wherever it is read, and the bench's loss of light starts 200 ns into READY
  (Session::hold_data with a delay), so that the case shows a pass, a loss and a restart.
- **The firmware's wake-up missed the worst cold start.** The firmware's start write comes 48
  clk_hs cycles after the model's, so on the worst start's settings its sequencer met other PRBS31
  bits and other jitter and noise draws, and took 1816.32 ns against the model's 1859.84 ns at ss.
  Aligning the PRBS31 phase alone gave 1294 wake words against 1452, because the worst start's
  second lock probe comes from its noise. girta_firmware now moves the phase, the data shift and
  the jitter and noise draws by the cycles between the two start writes, and the model bench fails
  when the aligned start counts other wake words than the model. firmware_wakeup at ss rose from
  1861.12 to 1907.2 ns (model bench at ss on 50285f3).

