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
     - Headroom run (``make checks``, bench headroom) at ss: worst -16 mV, in the OTA's stage-1
       stacks, and 22 to 27 mV on M1. Open (pending)
   * - DR4
     - Eq. (6) of the RGC paper at ss gives 27 to 35 pA/rtHz with the first current split
     - likely miss
     - MB at about 1.35 mA (300 fins), every source of noise taken through the trace, integration
       from 1 MHz
     - Row input_noise on the frontend bench at ss: 27.5 pA/rtHz against 25, missed. The bench
       does not yet print each device's share. Open (pending)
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
     - Mute bench at tt. The fixed-seed residual run of dc_loop, s2d and slicer is not built
       (pending)
   * - DR10
     - A model without the DC loop never times the loop's steps at wake-up
     - risk
     - First-order loop state in the model, time constants from dcloop
     - The model bench prints each wake-up step's entry time at +200 and -200 ppm, from the
       loop's tau_fast and tau_normal that its characterisation measures at the corner. dcloop
       prints settle_100ua_ns beside settle_ns (61.1 and 44.7 ns at tt)
   * - DR11
     - With the filter at 0 V at power-up the loop needs about 2 us to start
     - blocks wakeup
     - The loop integrates after the OTA (Miller integrator on the sink gate), with a preset
     - dcloop bench, start from preset at 100 uA and 1 mA: within 5 uA 7 ns and 17 ns after
       release at tt. Preset itself does not hold the loop while asserted (pending)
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
     - handled in the interpolator, logic not built
     - The interpolator takes a cyclic Gray code, and its decoder moves one unit cell for one line
       with no reconvergent paths. The pi_step bench applies 15 to 16, 31 to 32 and 63 to 0 both
       ways with the lines skewed and counts no lost or extra edge. The logic must register the
       Gray code (pending)
   * - R2
     - A transmission-gate mute leaves half the signal on the slicers, so calibration has a dead
       zone
     - handled
     - The s2d mutes by steering its tail to a second pair with both gates on ref. The mute bench
       gives 0.18 mVpp at the slicer inputs at tt with 100 uApp data
   * - R3
     - Calibration must trim the s2d and postamp offsets too, about 17 mV sigma, against a trim
       of 46 mV
     - not built
     - The trim reaches 54 mV at a 0.5 V input common mode but only 32 mV at 0.6 V. The combined
       fixed-seed bench and the model's offsets are not built (pending)
   * - R4
     - word and the register port have no clock that a user can capture them with
     - not built
     - girta_logic will put out clk_word and time word and the register port against it. The
       logic is not built (pending)
