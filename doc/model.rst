Link model
==========

The link model (``build/bin/girta_model``, sources in ``model/``) runs the lane bit by bit at
12.5 GBd around the Verilated ``girta_logic``. The receiver is split the usual way into a
transmitter, a front end that turns photodiode current into the differential postamp output, and
the slicers with their clock, which the logic steers. Every analog number comes from the
characterisation tables of one corner (``--char DIR``), so the model is only as good as the block
benches behind those tables.

Signal at the slicers
---------------------

The front end is linear apart from the DC loop. We take the pulse response of one bit from the
measured transimpedance ``zt`` and the spectrum of the bench's bit (a trapezoid of 20 ps edges,
80 ps wide at half height) by an inverse FFT (FFTW, zero-padded to a step under 0.25 ps). The bins
below 100 MHz carry the DC loop's high-pass, so they are replaced by ``zt_mid_ohm`` in magnitude.
We keep the phase slope of ``zt`` at 100 MHz on those bins (0 Hz stays real), because a real
constant there leaves a step in phase at 100 MHz and a pulse tail of a few per cent over 10 ns.

The sum of the pulse and its copies delayed by whole bits is the response ``s(t)`` to a single
ramp step, which settles to ``zt_mid``. The data part of the signal is then

    v_data(t) = sum over bits k of (I(k) - I(k-1)) * s(t - t(k))

with I(-1) the mean. This is the superposition of (bit current - mean) times the pulse response,
written edge by edge, so that jitter moves each edge and never leaves a gap between two equal
bits. Edges older than the settled span of ``s`` count at ``zt_mid``. The span ends where ``s``
stays within 0.1% of ``zt_mid`` (0.06 mV at 100 uApp), and it must end within 25 ns.

The DC loop is a first-order state of the sink current:

- ``d i_sink / dt = (i_pd - i_sink) / tau``, with ``tau_fast_s`` while ``dc_fast`` is asserted and
  ``tau_normal_s`` otherwise. ``i_pd`` is the photocurrent averaged over each clk_hs cycle, so a
  long run of ones decays as it does in the circuit. For a PRBS it is the mean.
- While ``dc_preset`` is asserted, ``i_sink = preset_sink_a``.
- The cold start has ``i_sink = 0`` at t = 0.
- The postamp output is ``v = v_data + zt_mid * (mean - i_sink) + offset_data_v``.

While ``mute`` is asserted the slicers see ``offset_mute_v`` alone. Each slicer decides 1 when
``v + n > slicer_X_v + trim_shift(code)``, with ``n`` an own Gaussian draw of rms ``noise_vrms``
for every sample. The noise generator (splitmix64 and Box-Muller) is part of the model, so a seed
gives the same numbers on every machine.

The tables come from one mismatched die. The model bench writes the corner's netlist through
``build/bin/mismatch`` with seed 1: every FinFET of the four slicers, the s2d, the postamp and the
DC loop gets a delvtrand of 15 mV over the root of its fin count, drawn from the seed, the cell and
the device's name, and each lane slicer is its own copy. ``char.sh`` measures each copy's
threshold, and ``offset_data_v`` and ``offset_mute_v`` on the mismatched front end, so the part
of the offset that calibration cannot see (the DC loop's OTA, ahead of the mute) is the difference
between the two. The trim table comes from the plain slicer. The lane bench runs the same netlist.

Clock and sampling instants
---------------------------

The receiver's clock is the reference 6.25 GHz (``period_s``). For clock period n and binary data
code c the instants are:

========  ====================================================
Slicer    Instant
========  ====================================================
d0        tin + pi[c] + aperture + n * period
d1        d0 + period / 2
e0        tin + pi[c + 16] + aperture + n * period
e1        e0 + period / 2
========  ====================================================

The table ``pi`` is unwrapped, and a code past 63 adds one period (``pi[c + 64] = pi[c] +
period``). The model decodes the Gray code lines of ``pi_code_data`` to binary and counts every
step across 63 to 0 as one more turn, so the sampling clock slides on without a jump.

Bit k of the transmitter starts at ``t0 + k * ui * (1 + ppm 1e-6) + shift + SJ + RJ``. SJ is a
sine of ``sj_uipp / 2`` UI amplitude and RJ an own Gaussian draw at every edge.

Patterns are PRBS7 (``measure::prbs7``), PRBS31 of x^31 + x^28 + 1 (bit[n] = bit[n-28] xor
bit[n-31], seeded with ones), all ones or all zeros, with optional inverted bits at given indices.
PRBS31 from its seed is short of ones for its first few thousand bits (47.8% in the first 4096),
and the DC loop follows that.

Logic
-----

The logic is stepped once a clk_hs cycle. Each step computes the 8 data and 8 edge decisions of
four clock periods, sets ``data_in`` (d0 on even indices, d1 on odd) and ``edge_in`` (e0 on even,
e1 on odd), raises and lowers clk_hs with an eval on each, and reads the outputs. Register
writes go on the port ahead of the clk_hs edge on which clk_word rises. The model holds
``rst_n`` low for 8 cycles, waits 16 more, writes any extra registers and then CONTROL, and
times every step from the cycle of the CONTROL write.

Tables
------

The model reads the folder that ``benches/char.sh`` writes, in the formats of the interface
contract. Every file, name and row must be present. A missing file, a missing name or row, an
unparsed number, a frequency off the linear grid, a repeated code, a trim code outside -31 to 31
or an interpolator table that is not unwrapped stops the model with the file and line. The trim
table must hold all 63 codes, since no interpolation is done. ``clk_to_q_s``, ``noise_pa``,
``peaking_db`` and the two settle times are read and checked but not used.

``tests/cases/model_synthetic/`` holds a synthetic set, written by ``girta_model synthetic --out
DIR`` from ``model/synthetic.cpp``, for the logic bench and for runs without ngspice:

=================  ============================================================
Table              Synthetic value
=================  ============================================================
zt                 1400 ohm, two poles at 9 GHz, 30 ps delay
noise_vrms         2 mV
trim               1.5 mV a code, so +-46.5 mV
pi                 100 ps + 2.5 ps a code
aperture_s         5 ps
tau_fast_s         20 ns
tau_normal_s       500 ns
preset_sink_a      0
offsets            0
=================  ============================================================

Command line
------------

Every figure goes to stdout as ``name = number``. Lines that start with ``#`` are notes.

==========  ==================================================================================
Mode        What it runs
==========  ==================================================================================
wake        Cold start, CONTROL = 1 (and bit 5 for ``--pattern prbs7``), until READY, a fail
            or ``--limit-ns`` (10000). Prints step_preset_ns to step_ready_ns, code, the four
            trims (signed), fail, noise_mv, rj_ps and wakeup_ns. A step never entered prints -1.
            Without READY, wakeup_ns is the limit and a note gives the state and fail reason,
            and the exit status stays 0
lane        The comparison with the transistor deck (see below)
jtol        SJ at ``--sj-hz`` (5 MHz) on a locked lane, errors counted in ``--bits`` (10^6)
ber         BER estimate at ``--pp`` (50 uApp)
synthetic   Writes the synthetic table set to ``--out``
==========  ==================================================================================

wake also takes ``--ppm``, ``--pattern prbs31|prbs7|ones|zeros``, ``--pp``, ``--mean``,
``--seed`` (1), ``--rj-ps`` (0.5), ``--sj-uipp`` with ``--sj-hz``, ``--offset-d0``,
``--offset-d1``, ``--offset-e0``, ``--offset-e1`` (V added to a slicer's table offset),
``--offset-data``, ``--errors K,K`` (bit indices sent inverted), ``--write ADDR=VALUE,...``,
``--no-noise`` (noise and RJ off), ``--trace FILE`` (time, code, trims, state, fail, analog
controls and sink current on every word) and ``--after-ns N``. The last keeps the lane running
after READY and prints code_turns, code_travel and the PRBS31 errors that the model's own checker
finds in ``word``.

The logic bench adds ``--shift S`` (data phase), ``--error-every N`` with ``--error-from K`` and
``--error-count C`` (periodic inverted bits), ``--quiet-from-state S`` with ``--quiet-level``
(the data held at one level from the first bit that no slicer has seen once the logic enters
state S), ``--ready-write ADDR=VALUE,...`` (writes at READY) and ``--read ADDR,...`` (prints
``reg_0xNN`` at the end). wake then also prints state, code_max_step, code_gray_lines and
code_edge_mismatches over the whole run, the quiet_* counts of the held span and the after_*
counts of the span after READY (largest step, Gray lines changed a word, wraps each way, edge
codes unlike data + 16).

What each figure assumes
------------------------

- wakeup_ns and the step times: noise at ``noise_vrms``, RJ 0.5 ps rms, PRBS31 from its seed,
  100 uApp on 100 uA, the logic's reset defaults. The time counts from the CONTROL write.
- lane: 0 ppm, PRBS7 from seed 0x7f launched at ``--t0`` + ``--shift`` after a lead-in at the
  mean, noise and RJ off for the whole run. The logic wakes with CONTROL.prbs7, and with its code
  and trims the deck's span ``[--from, --to]`` is evaluated with the loop settled (``i_sink`` at
  the mean). eye_mv is the worst one less the worst zero at the d0 and d1 instants, labelled by
  ``measure::eye_height``, and margin_ps the distance from the nearest zero crossing of the
  continuous signal (offset included) to an instant, as ``measure::timing_margin``. A 40 ps
  shift of the data moves the code by 16 modulo 32, because the half-rate clock has two lock
  points one UI apart.
- jtol_uipp: the lane wakes without SJ, then SJ starts from zero phase. The amplitude is doubled
  from 0.25 UIpp (at most 6 times) until errors appear and then bisected 7 times. The figure is
  the largest amplitude with no error, with the noise and RJ printed beside it. It is a model
  estimate.
- ber_log10: the lane wakes at the given swing with noise and RJ, and with its code and trims the
  noise-free PRBS7 signal is sampled at every d0 and d1 instant over two periods. Each sample
  contributes the Gaussian tail Q(distance to its slicer's threshold / sigma), with sigma the
  root sum square of ``noise_vrms`` and the signal's slope times the RJ. It is an estimate, not a
  count, and covers ISI patterns up to the PRBS7 length.

Runs on the synthetic tables
----------------------------

These runs are of the model on the synthetic set, not on characterised blocks.

==============================  ============  ============
Figure                          +200 ppm      -200 ppm
==============================  ============  ============
step_preset_ns                  1.28          1.28
step_fast_ns                    42.24         42.24
step_calibrate_ns               202.24        202.24
step_balance_ns                 295.68        295.68
step_lock_ns                    311.04        311.04
step_prbs_ns                    353.28        394.24
wakeup_ns                       436.48        477.44
code_turns in 3 us after READY  3.75          -3.77
PRBS31 errors in those 3 us     0             0
==============================  ============  ============

The lane run (t0 0.8 ns, 100 uApp, span 3.0 to 24.1 ns) gives code 8, eye_mv 109.4 and margin_ps
37.4. jtol gives 1.19 UIpp at 5 MHz over 10^6 bits, and ber at 50 uApp gives ber_log10 = -47,
both with 2 mV of noise and 0.5 ps of RJ.

Runs at the corners
-------------------

From the whole sign-off run on commit 78177ad, model on the tables that each bench characterised
at its corner from the mismatched die (seed 1), beside the transistor lane on the same die, code
and trims:

================================  ==========  ==========  ==========
Figure                            tt          ss          ff
================================  ==========  ==========  ==========
noise_vrms at the postamp         4.03 mV     3.37 mV     4.34 mV
tau_fast, tau_normal              9.9 ns,     21.8 ns,    4.6 ns,
                                  1.05 us     1.82 us     0.72 us
aperture                          5.87 ps     8.31 ps     4.20 ps
offset_data, offset_mute          0.15,       0.18,       -0.37,
                                  2.30 mV     2.33 mV     2.27 mV
wakeup_ns, worst of 16 starts     477         477         477
code found at 0 ppm               60          58          59
trims d0, d1, e0, e1              0 -7 -1 12  0 -7 -1 12  0 -7 -2 12
eye_mv, model                     107.7       91.7        99.5
eye_mv, transistors               105.0       89.8        96.7
margin_ps, model                  33.4        31.4        29.1
margin_ps, transistors            34.0        32.4        29.3
jtol_uipp at 5 MHz (estimate)     1.09        1.16        1.05
ber_log10 at 50 uApp (estimate)   -9.6        -9.8        -7.3
================================  ==========  ==========  ==========

The trims follow the die's slicer offsets. The 2.2 mV between offset_data and offset_mute is
mostly the DC loop's OTA offset on this die, which calibration cannot see and which the BER
estimate carries. With the NMOS-input OTA on f12afc7 it was 4 mV and the BER estimate read
-10.2, -10.8 and -8.0. Why the estimate fell with the smaller offset was not looked into.
