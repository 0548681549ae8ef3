Design review
=============

The plan was reviewed before design work by readers who had only the requirements and the plan.
Each finding below came with a failing case worked by hand. We took every fix into the design.
The table gives the test or run that now covers each one, or says why it is still open. Open
items stand in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - DR1
     - The budgeted poles multiply to 6.5 GHz (5.8 GHz at ss), and the photodiode sits behind the
       trace's inductance, so a budget per pole misses the bandwidth
     - blocks bandwidth
     - Bandwidth budgeted over the real trace network at ss. Trace fixed at 50 ohm and 30 ps. The
       postamp carries a degeneration zero (200 ohm, 400 fF)
     - Row bandwidth on the frontend bench at ss: met. The trace delay sweep of the front end's
       bandwidth and peaking from 15 to 45 ps is not run yet (pending)
   * - DR2
     - 400 ohm times 2.5 gives 60 dBOhm, not the 62 claimed
     - likely miss
     - TIA sized for about 500 ohm single-ended
     - Row transimpedance on the frontend bench at ss: met with 0.7 dB to spare
   * - DR3
     - At 0.665 V with resistors 15% high, M1 of the RGC leaves saturation, and a follower in the
       loop needs its gate above vdd
     - blocks gain and bandwidth
     - Stack designed at ss, Rf from the gain stage's drain, no follower in the loop
     - Headroom run (``make checks``, bench headroom) at ss and ff: every front-end FinFET at
       57 mV or more (the OTA's load stack 57.4 mV at ss, M1 68 mV), after the OTA's first stage
       became a PMOS pair over NMOS stacks (LR2)
   * - DR4
     - Eq. (6) of the RGC paper at ss gives 27 to 35 pA/rtHz with the first current split
     - likely miss
     - MB at about 1.35 mA (300 fins) at first, every source of noise taken through the trace,
       integration from 1 MHz. MB is now 1800 fins at about 5 mA, and the DC loop's mirror gate is
       filtered
     - Row input_noise on the frontend bench at ss, integrated exactly to 8.75 GHz with each
       device's share printed: 20.65 pA/rtHz, met (whole run on 78177ad)
   * - DR5
     - A code taken from a +200 or -200 ppm model run has drifted by half a bit by the time of
       PRBS pass, so a 0 ppm deck samples on the crossings
     - blocks the lane rows
     - A 0 ppm model run with the deck's own stimulus gives the codes and trims
     - Lane bench at every corner: a 0 ppm model run with the deck's stimulus gives the code and
       the four trims that the transistor lane runs on. ``make phase`` (outside CI): with the
       data 40 ps later the logic's code moves from 60 to 14 at tt, 18 steps modulo 32, within
       the loop's dither of two codes of the 16 expected (model, tables of ``signoff sim
       model --corner tt``)
   * - DR6
     - Reading the offset at the node that the loop forces to zero hides 25 to 50 mV at the slicers
     - blocks dc_offset
     - Offset read on the postamp's differential output with the slicer loads, OTA gain of 50 or
       more
     - dcloop bench: offset on the postamp output, OTA gain printed (565 at tt)
   * - DR7
     - A noisy model against a noiseless deck reads the eye 17 to 25% low
     - likely miss
     - The comparison runs the model with noise and random jitter off
     - Lane bench: the model's eye and margin with noise and RJ off, over the deck's span and
       on its code and trims (rows eye_agreement and margin_agreement). Unit test
       test_model_link: with zero noise the model reproduces the eye of an analytic first-order
       front end within 1% (65.836 mV both), and a doubled time constant moves it by more than 5%
   * - DR8
     - Wrong interleaving of d0 and d1, and edge bits retimed on their own clocks, leave the phase
       detector without phase
     - risk
     - Interleaved stream map, all sixteen streams retimed on clk_hs in one window, edge bits
       checked in the lane
     - Lane bench: errors count edge bits unlike equal neighbours. Sampler bench: the stream map
       at tt, with a second alignment giving 64 errors
   * - DR9
     - Muting after the s2d leaves the OTA and s2d offsets untrimmed
     - likely miss
     - Mute at the s2d input, OTA pair sized for 2 mV sigma (56 fins)
     - Slicer bench (32 fixed seeds on slicer, s2d, postamp and dc_loop together, trim by the
       calibration's own search): the mute is on the data pair's own gate, and the OTA ahead of
       it is sized to 1.94 mV sigma. slicer_offset is met at 10.9, 9.1 and 11.1 mV (LR1)
   * - DR10
     - A model without the DC loop never times the loop's steps at wake-up
     - risk
     - First-order loop state in the model, time constants from dcloop
     - The model bench prints each wake-up step's entry time at +200 and -200 ppm, from the
       loop's fast, mid and normal time constants and fast settles that its characterisation
       measures at the corner. dcloop_wake (make checks) prints the 100 uA settle beside dcloop's
       settle_ns
   * - DR11
     - With the filter at 0 V at power-up the loop needs about 2 us to start
     - blocks wakeup
     - The loop integrates after the OTA (Miller integrator on the sink gate), with a preset
     - Start from reset (preset, fast, mid, normal) at 100 uA and 1 mA, now in the row-less
       dcloop_wake bench (make checks), and at the worst of 32 seeds in the dcseeds bench (rows
       wake_mode_error_100ua and wake_mode_error_1ma). Preset holds the loop with fast high or low
   * - DR12
     - A balance check on uncalibrated slicers makes calibration's failure path unreachable
     - likely miss
     - Fast mode for a set time, calibration, then a balance check with its own fail code
     - Logic bench: +50 mV on d0 and -50 mV on d1 fail as calibration (fail 1), +40 mV on d0
       and -40 mV on e1 at 50 uApp lock. The first calibration rule passed the 50 mV case
       (design notes)
   * - DR13
     - Edge times wrap at a code set by the path delay, and a binary decode can pass through a code
       half a turn away
     - likely miss
     - Unwrapped table, INL and DNL over modular steps, one unit cell moved a step, a sign changed
       only at zero weight
     - pi bench (unit test of the measurement with a 100 ps path delay), pi_step bench through
       codes 15 to 16, 31 to 32 and 63 to 0 both ways counting divider edges. Logic bench: two
       full turns of the code each way at +200 and -200 ppm after READY, at most one step and one
       Gray line a word, no PRBS31 error. The model unwraps the measured table across 63 to 0

Second review
-------------

These cases were found by reading the plan. Each was checked against the design as built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 46

   * - Id
     - Failing case
     - Status
     - Fix, and the run that shows it
   * - R1
     - A binary code steps all six lines at 31 to 32, and 20 ps of skew inverts the clock
     - handled
     - The interpolator takes a cyclic Gray code, and its decoder moves one unit cell for one line
       with no reconvergent paths. The pi_step bench applies 15 to 16, 31 to 32 and 63 to 0 both
       ways with the lines skewed and counts no lost or extra edge. girta_logic sends the codes
       from registers in Gray form (logic bench, two full turns)
   * - R2
     - A transmission-gate mute leaves half the signal on the slicers, so calibration has a dead
       zone
     - handled
     - The s2d mutes by switching its data pair's own gate from the TIA output to ref (PMOS
       switches), so the trim sees that pair's offset. The mute bench gives under 1e-4 mVpp at the
       slicer inputs at tt with 100 uApp data
   * - R3
     - Calibration must trim the s2d and postamp offsets too, about 17 mV sigma, against a trim
       of 46 mV
     - open
     - The slicer bench trims every seed without reaching the end of the trim. The s2d and
       postamp offsets are trimmed, and the OTA's, which calibration cannot see, is sized into a
       2 mV sigma budget (LR1)
   * - R4
     - word and the register port have no clock that a user can capture them with
     - handled in the logic, timing open
     - girta_logic puts out clk_word, and word and the register port change on it. Their timing
       waits for the OpenROAD flow (pending)

Review of the landed lane
-------------------------

These findings came from a review of the lane as first landed. Each was fixed at its cause or is
kept on the pending list with its best figure.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 46

   * - Id
     - Failing case
     - Status
     - Fix, and the test or run that covers it
   * - LR1
     - Mute steers the s2d tail to a second pair, so calibration trims the mute pair's offset,
       and the OTA's offset lies ahead of the mute
     - fixed
     - The mute pair is gone and the data pair's own gate is switched to ref. What calibration
       cannot see, the DC loop's OTA, is sized into a 2 mV sigma budget: a 450-fin PMOS pair and
       32-high NMOS load stacks give 1.94 mV (each FinFET's delvtrand sensitivity at ss, against
       4.4 mV before). The slicer bench (32 seeds) leaves a worst residual of 10.9, 9.1 and 11.1
       mV at tt, ss and ff against 12, and the lane runs with mismatch at every corner on the
       model's seed
   * - LR2
     - The OTA's first stage, the bias Nsrc, M1 and the bias PMOS outputs sit near VDSAT at ss
     - fixed
     - Headroom run at ss and ff: the OTA's first stage is a PMOS pair over NMOS load stacks and
       its worst FinFET reads 57.4 mV at ss (the drain end of a load stack, from -14.6 mV), M1 of
       the TIA 68 mV and of the replica 73 mV, bias PMOS 82 mV, Nsrc 184 mV, postamp tails
       86 mV. At ff every FinFET has 78.6 mV or more. At the crossings the front end keeps 11.6
       to 42.7 mV (doc/corners.rst, pending under crossed_corners)
   * - LR3
     - Every gain is resistor-set while the tails mirror a fixed current, a 19 dB spread over the
       passives
     - partly fixed
     - nb_cml tracks 1/R. The frontend bench gives 50.88 dBOhm at ss with resistors 15% low and
       66.42 at ff with them 15% high (15.5 dB of spread). The TIA's own gain still follows R
       (pending, transimpedance_passives)
   * - LR4
     - The DC loop peaks at low frequency
     - fixed
     - dcloop prints peaking_db: 0.55, 0.40 and 0.64 dB at tt, ss and ff (whole run on 78177ad),
       the same with doubled wire loads, and 1.13 dB at the crossing ff with passives high
   * - LR5
     - The noise sweep ended at 8.41 GHz
     - fixed
     - frontend integrates on a linear grid whose last point is 8.75 GHz and prints each device's
       share. input_noise is met at ss after the booster and the DC loop's mirror were mended
   * - LR6
     - The bench quadrature clocks put 0.80 V on the interpolator's gates
     - fixed
     - benches/quadclk.inc is an on-die CML buffer with 300 ohm loads from vdd: every pin between
       vdd - 0.4 V and vdd at every corner, in the pi, pi_step and lane benches
   * - LR7
     - The chain's bandwidth rests on about 8 dB of postamp peaking
     - kept printed
     - frontend prints peaking_db, and the model takes the measured transimpedance at every
       corner. The crossed corners are in doc/corners.rst
   * - LR8
     - The lane costs 5.5 to 7.1 CPU seconds a bit
     - fixed
     - A 2 ps step limit with KLU, measured against the 1 ps run (doc/lane_speed.rst). The README
       gives the CPU seconds a bit and the CI time of the last whole run

Review of the corners landing
-----------------------------

A review of the lane on a mismatched die at every corner found where a cold start breaks, and a
second reader checked the plan's answer (WR1 to WR5).

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 46

   * - Id
     - Failing case
     - Status
     - Fix, and the test or run that covers it
   * - LR9
     - Fast mode balances on its own 10-fin mirror, so a 3-sigma die leaves 21.3 mV at the
       postamp at READY, which no bench saw
     - fixed
     - The fast mirror is a 4-high stack of 40-fin devices a side (1.16 mV sigma at the OTA
       input from a 3-sigma shift, against 4.6 mV), and mid mode follows fast mode on the normal
       mode's devices. The dcseeds bench finds each of 32 fixed seeds' mode steps from operating
       points (delvtrand on every FinFET of dc_loop, tia_rgc and tia_replica) and runs the worst
       seed's wake-up through preset, fast, mid and normal mode: rows wake_mode_error_100ua and
       wake_mode_error_1ma
   * - LR10
     - In fast mode the sink follows PRBS31's low-frequency content, 82.4 uA at READY on the worst
       of 200 phases
     - fixed
     - A MID step of 573 words (1.2 of mid mode's 607 ns at ss) between FAST and CALIBRATE. The
       model bench starts at 16 PRBS31 phases, at +200 and -200 ppm, 100 uA and 1 mA and every
       seed's step, and prints the worst DC error at the CDR step (row wake_dc_error) and at READY
   * - LR11
     - The OTA tail is one fin mirroring 64 fins in weak inversion, so +45 mV on it gives 1.35 MHz
       and 1.60 dB at ff and 1 mA
     - fixed
     - The tail, its diode and mid mode's units are 8-high stacks of 4-fin units, and the
       reference a 14-high stack. At ff and 1 mA, +45 and -45 mV on one tail device give 0.420 and
       0.259 MHz, peaking 0.65 and 0.48 dB, and a 3-sigma shift of the whole stack 0.486 and 0.299
       MHz (operating points and AC of the dcloop deck run by hand outside CI, schematic)
   * - LR12
     - The lock detector's vote balance is the same at the crossings as at the eye centre. With
       the CDR frozen at tt and the data moved in 2.5 ps steps, data sampled on the crossings left
       LOCK with locked set and then failed PRBS, and READY was never left when lock was lost
     - fixed
     - The window rule only opens a phase probe. With the votes held and the stored frequency
       still moving the phase, the edge code walks 8 codes each way for an 8-word window, and lock
       needs 12 of 16 votes late at +8 and early at -8. Four failed windows in READY set fail 5
       (lock lost) and STATUS bit 11. Logic cases probe_frozen_on_crossings (fail 3),
       probe_frozen_at_eye_centre (READY), probe_opposite_offsets_crossings, probe_moves_edge_code,
       probe_offset_6, lock_lost_cdr_frozen and lock_lost_data_stop. The model's frozen-code sweep
       at tt reaches READY at the eye centre and fails LOCK on the crossings. The CDR vote swap
       now fails the logic bench at LOCK (fail 3)
   * - LR13
     - Wake-up was met by construction, the CALIBRATE time-out could not fire and the BALANCE
       fail path had no case
     - partly fixed
     - The model's DC loop takes the fast, mid and normal time constants at 100 uA and 1 mA, the
       preset sink and a slew limit fitted to the two fast settles, all from the same run's
       characterisation, and each seed's steps. BALANCE needs two balanced windows in a row, and
       every time-out has a logic case (CAL_SETTLE 20 for CALIBRATE, an offset of 90 mV for
       BALANCE). The planted DC-loop slip is not caught on wakeup, because mid mode removes what a
       slow fast mode leaves (pending, dcloop_fast_tail_slip)
   * - LR14
     - ber_50uapp was one noise draw, and the jitter tolerance printed neither its swing, its ppm
       nor that the receiver clock is ideal
     - fixed
     - The model bench takes ber_50uapp as the worst of noise seeds 1 to 10 and prints the best
       beside it, and names what the estimate leaves out (code dither, the DC error at READY,
       receiver clock jitter, slicer noise). jitter_tolerance runs at 0, +200 and -200 ppm and is
       judged on the worst, and prints the swing, the bit count, the noise, the RJ and that the
       receiver clock is ideal. Both run on the DC-loop seed with the largest DC error at READY
       in the same run's cold starts. Checks in tests/model_stretch_check.sh
   * - LR15
     - CI took 79 minutes, with the doubled-wire lanes started last and dcloop spending 60% of
       each run on transients that no row reads
     - fixed, interpolator table open
     - The locked rows list the longest runs first. dcloop keeps its rows and the mid-mode
       cutoff, with the settle at a 50 ps step limit (52.296 against 52.295 ns at 10 ps at tt),
       and its start-from-reset transients moved to the row-less dcloop_wake (make checks). The
       README gives the CI time, each bench's share and what sets the faults stage. The
       characterisation's interpolator table at 2 ps moved the lane's code at ss with doubled wire
       loads from 58 to 57 on the tables of 4e20a2e, so it stays at 1 ps (pending, char_pi_share)
   * - WR1
     - The first answer to LR10 named a mid bandwidth that no block, port or model had
     - fixed
     - dc_loop's mid port, dc_mid from girta_logic, MID_WORDS (0x0F) and tau_mid in the model.
       Logic cases mid_default_length and the MID length cases, and the reset test's check that
       dc_mid is high alone for exactly MID_WORDS
   * - WR2
     - Fast and normal mode cannot share devices, since fast mode runs a hundred times the current
     - fixed
     - Mid mode runs four times the normal current on the normal mode's input pair and load stacks,
       whose halves run in parallel in mid mode. It balances within 0.11 mV of normal mode on the
       nominal die and is immune to the fast mirror (0.05 mV from a 3-sigma mirror shift)
   * - WR3
     - A DC-loop slip planted for wakeup passes at 100 uA
     - open
     - The model's wake-up runs at 1 mA as well, and the healthy 1 mA wake-up at ss reaches READY.
       A fast tail at a quarter, and a preset sink ten to sixty times too strong, still pass at
       1 mA, so the slip stays a listed miss (doc/design_notes.rst)
   * - WR4
     - wakeup and BER took the fast-to-normal step from seed 1 alone
     - fixed
     - wakeup and wake_dc_error take the worst of 32 seeds' steps, and ber_50uapp and
       jitter_tolerance run on the seed with the largest DC error at READY
   * - WR5
     - A lock rule on disagreements passes a 32-word window on noise-set crossing samples about 8%
       of the time, and residual offsets of opposite sign on d0 and d1 give no disagreements at
       all
     - fixed
     - The phase probe of LR12 decides lock. Case probe_opposite_offsets_crossings holds +10 and
       -10 mV on d0 and d1 by trim override with the code frozen on the crossings, and every probe
       fails

Review of the wake-up and lock changes
--------------------------------------

A review of the DC loop's mid mode, the model's large-signal loop and the lock probe, by a whole
run on a clean clone and the dcseeds, slicer, frontend, headroom and dcloop benches at the four
crossings, found the loop's own offset at the slicers, a sink with one sigma of margin at 0 uA, and
a tail out of saturation at ss cold. A second reader checked the plan's answer (RP2 to RP4). LR17,
RP1 and RP5, the wake-up with data on transistors, were taken in their own step, after the rows
below. The runs named here are on the hand-written loop (doc/design_notes.rst, DC
loop, hand-written again); the whole .ci/run that the README names gives the rows.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 46

   * - Id
     - Failing case
     - Status
     - Fix, and the test or run that covers it
   * - LR16
     - slicer_offset 12.125 mV at ff, 11.9 mV of it on seed 21 from the DC loop's own offset
       (2.50 mV sigma at the TIA output over 32 seeds), which the muted calibration cannot see
     - fixed
     - The first stage at twice the fins and current, the same densities: pair 4800 fins a side,
       loads of 20-high 6-fin stacks, Cc 10 pF. The loop's offset at the TIA output is 1.70, 1.52
       and 1.75 mV sigma at tt, ss and ff, and the residual 7.25, 5.625 and 7.75 mV (slicer bench
       in the whole run on f2657f3, which prints each seed's loop share and the loop's offset over
       the seeds; row slicer_offset)
   * - LR18
     - At ss cold the tail's drain-end device had -11.0 mV, and the fast settle read 198.5 ns off
       a sink that had not settled
     - fixed, headroom open
     - An 800-fin NMOS fast pair folded into d1 and o1, and a single-device tail. The fast settle
       is 48.5 ns at ss cold (row dc_fast_settle_ss_cold), and the headroom there 52.5 mV in every
       mode (row headroom_ss_cold). The same bench leaves 36.0 mV at ss and 15.7 to 47.1 mV at
       three crossings, mostly a load stack's drain end in fast mode: pending (headroom,
       crossed_corners) with its attempts in doc/design_notes.rst
   * - LR19
     - The sink's standing current at 0 uA was about one sigma of the seeds' spread, and two seeds
       cut it off
     - fixed
     - The TIA's input resistor at 800 ohm where the replica scales to 750: 35.5, 29.9 and 43.9 uA
       at tt, ss and ff on the nominal die, 3.9, 3.6 and 4.2 sigma, no seed cut off (dcseeds on
       2460c4b, which prints every seed's sink and the margin); noise 20.19 pA/rtHz at ss
       (frontend on 3dc40f6). The worst postamp offset at 0 uA is 7.0, 5.7 and 7.9 mV, so the
       stretch row dc_offset_seeds is met
   * - LR20
     - circuits/dc_loop.sp was written by char/dc_loop.py
     - fixed
     - Hand-written, each stack a small subcircuit in the same file; char/dc_loop.py is gone
   * - RP2
     - A calibration with the data on cannot serve LR16 before lock, and the wake-up budget's
       items summed to 1.5 us, not 1.2
     - fixed
     - LR16 is fixed at its cause, with no new step. doc/logic.rst gives the steps' typical
       lengths, 1422 to 1504 ns from start to READY with MID at 713 words, and the model's worst
       cold start takes 1639.7, 1638.4 and 1679.4 ns at tt, ss and ff (model bench on 2460c4b;
       row wakeup)
   * - RP3
     - Degenerated loads would balance mid mode apart from normal mode
     - fixed
     - No degeneration; the offset is cut with fins. dcseeds prints mid less normal for each
       seed: 0.64, 0.72 and 0.69 mV sigma at tt, ss and ff (1.15 to 1.25 before), worst 2.1 mV
       (dcseeds on 2460c4b)
   * - RP4
     - ss cold was gated nowhere, and headroom was read at the normal-mode point alone
     - fixed, headroom open
     - Rows dc_fast_settle_ss_cold and headroom_ss_cold at ss with temp 0, and a headroom bench
       that reads every FinFET that carries bias at the fast, mid and normal operating points at
       0 and 1 mA (rows headroom at tt, ss and ff; the ss shortfall is pending)
   * - LR17
     - At the model's worst case at ss a transistor wake-up with PRBS31 gave -5.44 mV at the CDR
       step against the model's -4.83, and the fitted first-order fast loop did not hold the last
       tens of ns of pattern
     - fixed on transistors, model open
     - benches/wakedata.sh runs the model's worst cold start for the CDR-step error at 100 uA and at
       1 mA on transistors, at ss and ff, through every loop mode on the sequencer's own step times
       with the model's own PRBS31 data, and prints the model's figure beside each. In the whole run
       on 02f4342 the error is 1.75, 1.48, 4.34 and 2.16 mV at ss and ff, 100 uA and 1 mA (rows
       wake_data_error_100ua and _1ma, met). The model's fast loop is fitted to the measured open
       loop at 100 uA and 1 mA (row model_fast_loop_fit), and its lead's share leaves the sink with
       fast mode. The model now reads high, 14.6% at ss and 100 uA but 54.9, 44.5 and 184.8% in the
       other three cases (rows wake_data_model_gap_100ua and _1ma, pending), because with data the
       transistor loop balances off its DC balance in each mode
   * - RP1
     - A refit changes no circuit, and the gap was the size of the postamp's data shift
     - fixed, one row open
     - MID is 854 words (1093 ns), 141 words (180 ns) longer, with its own line in doc/logic.rst,
       and the worst cold start takes 1860 ns at ss (row wakeup, same run). The characterisation
       measures the postamp's data shift at a held sink, -2.87, -1.03 and -4.14 mV at tt, ss and ff
       and 100 uA, and the model adds it to the DC error. At ff that puts the model's worst CDR-step
       error at 6.27 mV against 5 (row wake_dc_error, pending), where the transistors give 4.34 mV
       on the same cold start. Five s2d variants did not cut the shift below -2.5 mV
       (doc/design_notes.rst)
   * - RP5
     - The model ranked the phases differently from the transistors, and 1 mA and ff were never
       run on transistors
     - fixed, model open
     - The transistor wake-ups run at ss and ff and at 100 uA and 1 mA, on the model's worst
       phase, seed and ppm of each, at 10 to 12 minutes of two cores a corner. One case is run
       a corner and a current, so whether the model's worst is the transistors' worst is not
       known; the rows hold each case run to 5 mV on transistors

Review of the DC-loop circuit, the wake-up with data, the flow and the firmware
-------------------------------------------------------------------------------

A review of the hand-written DC loop, the wider s2d, the wake-up with data on transistors, the
logic's flow and the firmware, by a whole run on a clean clone of 97d94dc on a busy host, by
reading the changed netlists, benches, model, RTL, flow scripts and firmware, and by hand runs of
the data-shift deck, a held-out transistor wake-up and one flow run on LVT cells alone. This table
holds the items of the logic, the flow and the firmware, and LR26. LR22 to LR25 and LR27 (the
s2d's tail, the wake-up's figure at the eye centre, the model's gap in mV, headroom on the devices
that carry current and the switches' leakage at ff hot) are open and stand in
``signoff/pending``. The whole run that the README names gives the rows.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 46

   * - Id
     - Failing case
     - Status
     - Fix, and the test or run that covers it
   * - LR21
     - On a busy host the flow bench had not finished after its 40 minutes (detailed routing, first
       pass, 1965 violations), so the three flow rows had no value and the verdict was SIGNOFF FAIL
     - fixed
     - The flow runs on a 35% core with a placement density of 0.45, where detailed routing
       converges in 4 passes: 1043 s of make on two cores beside another flow run (1983 s on LVT at
       50% and 0.60 before), 0 violations. The flow bench has 70 minutes and every other bench at
       least 2.5 times its time in the whole run; the README's run-time table gives each bench's
       time beside its limit. In the whole run on 0010b33 the flow took 1870 s beside the lanes (1853 s
       of make), under 40% of its 80 minutes
   * - LR26
     - From power-up, grp's 20 us RC left stage 2 unbiased; the sink read 0 after fast mode
     - fixed
     - grp from a load-stack copy, preset shorts Nl's gate filter, faster ref and tail reference;
       row powerup_sink
   * - LR28
     - The pending row logic_cell_vt quoted the flow's report from before the project's own repair
       after the tree, and the logic ran on SLVT and RVT cells; on LVT the lock detector's path
       had 13 ps of setup at the slow corner
     - fixed
     - LVT cells alone. The lock detector judges a window on the word after it ends, from the sums
       held in their registers, so the probe start and lock_lost come one word later (logic bench
       cases follow; the frozen-CDR loss case is a listed miss with a 165 ns case beside it). The
       CDR's path then set the slow corner at +0.7 ps, so its gain steps and the integral's next
       values one step up and down are held in registers. Figures come only from the bench's
       one-corner timing of the routed layout: setup 0.034 and 0.268 ns, hold 0.009 and 0.010 ns
       at the slow and fast corners (flow bench on 0010b33, the same in the whole run on 0010b33). logic_cell_vt is gone
   * - LR29
     - No port had a hold budget, so the minimum equalled the maximum; with -min 0 the hs inputs
       missed hold by 8.5 and 6.8 ps, and the forwarded clk_word was unconstrained
     - fixed
     - benches/demux24_delay.sp measures demux24's clock-to-output delay on transistors: 16.26 ps
       least at ff (21.63 at tt, 29.79 at ss), and the row demux24_hold_delay holds it at ff to the
       SDC's 15 ps. Every input has -min beside -max (15 ps on data_in and edge_in, 0 on the register
       port), every output -min 0, and clk_word_port is the forwarded clock at the clk_word port in
       the one-corner timing. The flow repairs hold on the hs inputs, which missed by 9.0 ps at
       -min 0: 0.009 and 0.010 ns on data_in[7] at the slow and fast corners (flow bench on
       0010b33). The figure depends on the clk_hs net's load, assumed 2 fF (pending
       demux24_clock_load)
   * - LR30
     - The firmware's start write comes after the model's own start, so its wake-up ran on another
       PRBS31 phase and firmware_wakeup read 1861 ns at ss where the worst start through the
       firmware takes about 1907 ns
     - fixed, row open at ff
     - girta_firmware aligns its start write with the worst cold start's: the PRBS31 phase, the
       data shift and the jitter and noise draws move by the clk_hs cycles between the two start
       writes, and the model bench fails when the aligned start counts other WAKE_WORDS than the
       model. At ss the firmware's sequencer now takes 1858.56 ns, the model's 1452 words (the
       model's wakeup_ns of 1859.84 ns counts one word more, from the start write to READY), and
       firmware_wakeup is 1907.2 ns (model bench at ss on 50285f3). In the whole run on 0010b33,
       after the lock detector's judged word, it is 1872.6 ns at tt and ss and 2033.9 ns at ff,
       where the worst start needs three probes (sequencer 1981.4 ns): the row is pending
