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

The postamp output is ``v = v_data + zt_mid * (mean - i_sink) + offset_data_v``, with ``i_sink``
the DC loop's state (below). The term ``zt_mid * (mean - i_sink)``, with the postamp's data shift
added (below), is the DC error at the slicer input that the wake figures print.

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

DC loop
-------

The sink current ``i`` is a state that follows the loop in each of its modes. Its target is the
photocurrent ``i_pd`` averaged over each clk_hs cycle (eight samples), plus the step ``s_m`` that
the mode's own balance leaves on the die, so a long run of ones moves the sink as it does in the
circuit. The error is ``e = i_pd + s_m - i``. While ``dc_preset`` is asserted ``i =
preset_sink_a``, whatever the mode lines say, and ``dc_fast`` overrides ``dc_mid``. The state is
advanced once a clk_hs cycle.

Mid and normal mode. Each is a first-order loop, ``di/dt = e / tau_m(i)``, in sub-steps of at most
2% of the time constant, each one exact for a frozen ``tau``. The measured open loop of mid mode at
ss (``loop_mid_100ua.txt``) is an integrator within 2% from 6 kHz to 1 MHz, with its next pole near
20 MHz, so one time constant describes it. The loop gain follows the sink's transconductance, which
goes as a power of its current, so ``log tau`` is taken linear in ``log i`` through the two
characterised points::

    tau_m(i) = tau_m(100 uA) * (i / 100 uA) ^ (log10(tau_m(1 mA) / tau_m(100 uA)))

with ``i`` held within 100 uA and 1 mA, because nothing is characterised outside them.

Fast mode. The fast loop is not first order. Its measured sink transfer ``H = i_sink / i_in``
at ss and 100 uA is 0.97 at 3 MHz but only 0.71 at 32 MHz and 0.56 at 100 MHz: the Miller
integrator's zero (Rz with Cc) gives a proportional path, and a slow share of the response
follows it. The model fits the open loop ``L = H / (1 - H)`` of the measured response at 100 uA
and at 1 mA (``loop_fast_*.txt``) with::

    L(s) = K (1 + s tz) / (s (1 + s tp) (1 + s t1) (1 + s t2))

on the complex log of ``L`` from 1 to 400 MHz, by Nelder-Mead in log parameters from fixed starts.
The loop then runs in the circuit's order: the error passes the poles ``t1`` and ``t2`` (averaging
filter, fast pair and mirrors), is clamped at the fast pair's current limit ``E``, and drives the
Miller integrator, whose sink current is the integral ``K / s`` plus the lead's share ``K (tz - tp)
/ (1 + s tp)``. ``K`` and each time constant are taken log-linear in the sink current between the
two fits, as ``tau`` is. The state is integrated by RK4 in substeps of a twentieth of the shortest
pole (18 ps at ss). Fast mode starts with its inner states at rest. When it ends, the lead's share
leaves the sink, because it rides on the fast pair's current through Rz: in a hand run of the
wake-up deck at ss and 100 uA the sink moved from -16.2 to -10.3 uA within 4 ns of the end of fast
mode.

The coldstart mode prints the worse rms log error of the two fits (``dc_fast_fit_rms``), which
the row model_fast_loop_fit holds to 0.06, twice the ss fits'. A fit over it still runs, so that
a planted fault of another shape gives figures: the fast-tail slip's loop misses it at 1.49, 1.53
and 0.87 at tt, ss and ff (faults stage of the whole run on 02f4342).

Large-signal limit. ``E`` and a dead time ``t_d`` are fitted so that the model's own settles from
0 to 100 uA and from 0 to 500 uA (the last exit from a 5 uA band) equal ``settle_100ua_ns`` and
``settle_500ua_ns``. The dead time cancels in their difference, so ``E`` is found from that
first, by bisection on a log scale from 10 uA to 1 A, and ``t_d`` from the 100 uA settle after
it. Only the fit uses ``t_d``, since in a wake fast mode starts from the preset with the sink
conducting. The circuit's slew grows with the sink current faster than the fitted gain does
(7.8 uA/ns near 100 uA and 39 uA/ns near 500 uA in the characterisation's settles at ss), so
its two settles can lie closer
together than even the unlimited loop's. The loop then runs without a limit, ``t_d`` comes from
the 100 uA settle, and the model's 500 uA settle comes out late. The coldstart mode prints
``E`` (-1 for none), ``t_d`` and the model's own 500 uA settle (``dc_slew_limit_ua``,
``dc_dead_time_ns``, ``dc_settle_500ua_ns``).

Data shift. With data the postamp's output sits off its DC value at the same sink current,
mostly from the s2d, and the muted calibration cannot see it. The characterisation holds the sink
at its balance with a current source, runs PRBS7 at 100 uApp, and takes the level over one PRBS7
period, the time average less the share of the period's one extra one, against the DC output
(``data_shift_100ua_mv`` and ``data_shift_1ma_mv``). The model adds the shift, linear in the
average between the two points, to the DC error that the wake figures print. The slicers' signal
stays the linear front end's, because at the eye centre the shift differs from the level's
(-7.4 against -4.1 mV at ff, a hand run of the same deck) and the model has no table of it
against the sampling instant, so the eye, jitter tolerance and BER estimates leave it out.

Mode steps. Fast and mid mode each balance at a point of their own, which the die's mismatch
moves, so each leaves the sink off the normal mode's balance by a step. For fixed
mismatch seed ``k`` (``--dc-seed K``, 0 for none) the step is ``s_m`` in fast and mid mode and 0
in normal mode. It is the fast path's or the mid mode's offset against the normal loop's, referred
to the sink through the TIA, whose gain changes slowly with the average current, so it is taken linear in the run's average ``I`` between its
two points, with ``I`` held within 100 uA and 1 mA::

    s_m(I) = s_m(100 uA) + (I - 100 uA) / 900 uA * (s_m(1 mA) - s_m(100 uA))

A positive step leaves the sink above the mean at the end of that mode, so the DC error that
follows at the slicer is negative.

Every input comes from the characterisation of the same corner in the same run:

=================  ==========================================================================
Input              Source
=================  ==========================================================================
tau_m_s            ``dcloop.txt``, low -3 dB point of the loop-closed transimpedance in mode m
                   (mid, normal) at 100 uA average, ``tau = 1 / (2 pi f)``
tau_m_1ma_s        the same at 1 mA average
loop_fast_*.txt    the sink's share of the input current in fast mode at 100 uA and 1 mA, AC
                   from 100 kHz to 10 GHz; mid and normal mode are written beside it as
                   ``loop_mid_*`` and ``loop_normal_*`` but not read
preset_sink_a      ``dcloop.txt``, sink current at the operating point with preset asserted and
                   fast low
settle_*_ns        ``dcloop.txt``, fast-mode transient from 0 to 100 and to 500 uA with a 20 ps
                   edge, time until the sink stays within 5 uA of its final value
data_shift_*_mv    ``dcloop.txt``, the data's level at the postamp with PRBS7 less its DC output,
                   sink held at its balance, at 100 uA and 1 mA
seed_k_m_*_a       ``dcseeds.txt`` from ``benches/dcseeds_balance.sh`` (``seeds = N``, k from 1
                   to N, m fast or mid, at 100 uA and 1 mA), sink current at the mode's balance
                   less the normal mode's, same seed and average current
=================  ==========================================================================

The seed runs draw their own mismatch on the DC loop, so ``char.sh`` gives them the netlist
without the lane's mismatch (``CHAR_BASE_NETLIST``), which the model bench passes.

Wake-up with data on transistors
--------------------------------

``benches/wakedata.sh`` runs the model's worst cold start for the CDR-step error at 100 uA and at
1 mA again on transistors, at ss and ff (rows wake_data_error_100ua and _1ma, at most 5 mV), and
prints the model's figure beside each (rows wake_data_model_gap_100ua and _1ma, at most 20%). The
model writes the case's photocurrent (``--stimulus``, its own PRBS31 bits with its own edge
times) and the DC-loop and mute lines at the cycle at which its link first used them
(``--controls``). The transistor error is the model's quantity: zt_mid times the sink's distance
from the DC-loop seed's normal-mode balance with DC input, averaged over 20 ns at the step, plus
the data shift of the same characterisation. The data's level at the postamp, as if ones and
zeros were equal in number, is printed beside it; it moves by up to 2 mV from one window to the
next with the pattern, where the sink moves by under 0.1 mV. In the whole run on 02f4342:

=======  ========  ==================  =================  ============  ==============  =====
Corner   Average   Case                Transistors (mV)   Model (mV)    Level (mV)      Gap
=======  ========  ==================  =================  ============  ==============  =====
ss       100 uA    seed 18, -200 ppm   1.75               2.01          0.89            14.6%
ss       1 mA      seed 19, +200 ppm   -1.48              -2.29         -2.29           54.9%
ff       100 uA    seed 5, +200 ppm    -4.34              -6.27         -6.50           44.5%
ff       1 mA      seed 5, +200 ppm    -2.16              -6.15         -4.71           184.8%
=======  ========  ==================  =================  ============  ==============  =====

The transistors stay within 5 mV in every case. The model follows the fast loop closely (sink off
its DC balance at the end of fast mode -6.4 against -5.8 uA at ss and 100 uA, 6.1 against 7.5 uA
at ff), but reads high where the transistor loop's balance with data moves away from its DC
balance: at ss and 1 mA mid mode held the sink 2.3 uA above its DC balance, the sink stepped by
-2.1 uA within 10 ns of the end of mid mode, and normal mode took it below the DC balance, none
of which the model's targets carry. At ff the data shift (-4.14 mV at 100 uA) is most of the
model's figure. Both gaps stand in signoff/pending.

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
and the DC loop follows that. ``--prbs-phase N`` starts PRBS31 at bit N of its sequence instead,
found by raising the register's step map over GF(2) to the N-th power, so any phase costs the
same.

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
unparsed number, a frequency off the linear grid, a repeated code, a trim code outside -31 to 31,
an interpolator table that is not unwrapped, a seed count that is not whole, a seed step missing
or one beyond the count stops the model with the file and line. The trim table must hold all 63
codes, since no interpolation is done. ``clk_to_q_s``, ``noise_pa`` and ``peaking_db`` are read
and checked but not used.

``tests/cases/model_synthetic/`` holds a synthetic set, written by ``girta_model synthetic --out
DIR`` from ``model/synthetic.cpp``, for the logic bench and for runs without ngspice:

=====================  ========================================================
Table                  Synthetic value
=====================  ========================================================
zt                     1400 ohm, two poles at 9 GHz, 30 ps delay
noise_vrms             2 mV
trim                   1.5 mV a code, so +-46.5 mV
pi                     100 ps + 2.5 ps a code
aperture_s             5 ps
tau fast, mid, normal  20, 150 and 500 ns at 100 uA, half that at 1 mA
preset_sink_a          0
settles                the model's own for E = 100 uA and t_d = 5 ns
                       (64.9 and 109.5 ns)
dcseeds                two seeds, fast +-8 uA and mid +-2 uA at 100 uA,
                       +-10 and +-3 uA at 1 mA
offsets                0
=====================  ========================================================

Command line
------------

Every figure goes to stdout as ``name = number``. Lines that start with ``#`` are notes.

==========  ==================================================================================
Mode        What it runs
==========  ==================================================================================
wake        Cold start, CONTROL = 1 (and bit 5 for ``--pattern prbs7``), until READY, a fail
            or ``--limit-ns`` (10000). Prints step_preset_ns to step_ready_ns, the DC error at
            the slicer input at the first entry to LOCK, PRBS and READY (dc_error_cdr_mv,
            dc_error_prbs_mv, dc_error_ready_mv), step_probe_ns (the last lock probe's first
            edge step), probe_ns (from there to PRBS), probes, code, the four trims (signed),
            fail, noise_mv, rj_ps and wakeup_ns. A step never entered prints -1, and its DC
            error is the one where the run stopped. Without READY, wakeup_ns is the limit and a note
            gives the state and fail reason, and the exit status stays 0
coldstart   Wakes at every combination of ``--ppm``, ``--mean``, ``--phases`` PRBS31 start
            phases and ``--dc-seeds`` (all, or a list) in one process, writes every case's wake
            figures to ``--cases`` and prints the worst (see below)
lane        The comparison with the transistor deck (see below)
jtol        SJ at ``--sj-hz`` (5 MHz) on a locked lane at each ``--ppm`` of a list (0), errors
            counted in ``--bits`` (10^6), ``--halvings`` bisection steps (7)
ber         BER estimate at ``--pp`` (50 uApp), one wake for each noise seed of ``--seeds``
            (1 to 10)
synthetic   Writes the synthetic table set to ``--out``
==========  ==================================================================================

wake also takes ``--ppm``, ``--pattern prbs31|prbs7|ones|zeros``, ``--pp``, ``--mean``,
``--seed`` (1), ``--rj-ps`` (0.5), ``--sj-uipp`` with ``--sj-hz``, ``--offset-d0``,
``--offset-d1``, ``--offset-e0``, ``--offset-e1`` (V added to a slicer's table offset),
``--offset-data``, ``--errors K,K`` (bit indices sent inverted), ``--write ADDR=VALUE,...``,
``--no-noise`` (noise and RJ off), ``--trace FILE`` (time, code, trims, state, fail, analog
controls, sink current and DC error on every word), ``--shift S`` (data phase),
``--prbs-phase N``, ``--dc-seed K``, ``--control BITS`` (CONTROL bits set beside start, for
example 0x04 for trim override) and ``--after-ns N``. The last keeps the lane running
after READY and prints code_turns, code_travel and the PRBS31 errors that the model's own checker
finds in ``word``.

The logic bench adds ``--error-every N`` with ``--error-from K`` and
``--error-count C`` (periodic inverted bits), ``--quiet-from-state S`` with ``--quiet-level``
(the data held at one level from the first bit that no slicer has seen once the logic enters
state S), ``--ready-write ADDR=VALUE,...`` (writes at READY) and ``--read ADDR,...`` (prints
``reg_0xNN`` at the end). wake then also prints state, code_max_step, code_gray_lines and the
edge code figures over the whole run, the quiet_* counts of the held span and the after_* counts
of the span after READY (largest step, Gray lines changed a word, wraps each way, fail and the
time to its first word, edge code figures).

The edge code may leave data + 16 only in LOCK, by at most the offset that the writes leave in
PROBE_CONFIG (8 codes at reset) and by at most one code a word. Every other word with the edge
code off data + 16 counts in code_edge_mismatches (after_edge_mismatches after READY).
code_edge_max_step is the edge code's largest move in a word, code_edge_offset_max and
code_edge_offset_min the extremes of its offset, and code_probe_words the words spent off
data + 16. A probe is counted where the offset steps from 0 to +1.

What each figure assumes
------------------------

- wakeup_ns, cdr_error_mv and ready_error_mv (model bench): the coldstart mode at +200 and -200
  ppm, 100 uA and 1 mA average with 100 uApp, 16 PRBS31 start phases spread evenly over the
  sequence (the first at its seed) and every seed of ``dcseeds.txt``. Phase k also takes data
  phase k modulo 8 across the 160 ps clock period (``--shifts``). Noise at ``noise_vrms``, RJ 0.5
  ps rms, the logic's reset defaults, and the time counts from the CONTROL write. wakeup_ns is
  the largest, and the step times printed with it are that case's, the lock probe included.
  probe_max_ns is the longest lock probe among the wakes that reach READY, from its first edge
  step to PRBS. cdr_error_mv, prbs_error_mv and ready_error_mv are the largest abs DC errors at
  the entries to LOCK, PRBS and READY, and ready_error_dc_seed is the DC-loop seed of the last.
  A wake that never reaches READY counts the limit as its wake-up time and the DC error where it
  stopped, and not_ready counts such wakes. The bench runs the worst wake-up again on its own
  for its trace and stops when the two disagree.
- lane: 0 ppm, PRBS7 from seed 0x7f launched at ``--t0`` + ``--shift`` after a lead-in at the
  mean, noise and RJ off for the whole run. The logic wakes with CONTROL.prbs7, and with its code
  and trims the deck's span ``[--from, --to]`` is evaluated with the loop settled (``i_sink`` at
  the mean). eye_mv is the worst one less the worst zero at the d0 and d1 instants, labelled by
  ``measure::eye_height``, and margin_ps the distance from the nearest zero crossing of the
  continuous signal (offset included) to an instant, as ``measure::timing_margin``. A 40 ps
  shift of the data moves the code by 16 modulo 32, because the half-rate clock has two lock
  points one UI apart.

Stretch figures
~~~~~~~~~~~~~~~

The model bench runs jtol and ber on one DC-loop seed, the one with the largest DC error at
READY in its cold-start sweep (``ready_error_dc_seed``), and both print it as dc_seed. Both are
model estimates at 100 uA average with ``noise_vrms`` at the postamp and 0.5 ps rms RJ on every
data edge, and both print the swing, the noise and the RJ beside the figure.

- jtol_uipp: the lane wakes at 100 uApp without SJ, then SJ at 5 MHz starts from zero phase 2 ns
  after READY. The amplitude is doubled from 0.25 UIpp (at most 6 times) until an error appears
  and then bisected 7 times, so the figure lies within 1/128 of the bracket (0.008 UIpp between 1
  and 2 UIpp, printed as resolution_uipp) below the first failing amplitude. A trial passes with
  no error in 10^6 checked PRBS31 bits and stops at its first error. A trial in which the logic
  stops delivering words fails. The bench runs the search at 0, +200 and -200 ppm, prints each
  one's figure (uipp_0ppm, uipp_plus200ppm, uipp_minus200ppm) and takes the lowest. The wake
  before SJ is the same at every amplitude, so where the logic never reaches READY that ppm's
  figure is 0, with a comment line that says so, and no search is run.
- ber_log10: for each noise seed the lane wakes at 50 uApp with noise and RJ, and with its code
  and trims the noise-free PRBS7 signal is sampled at every d0 and d1 instant over two periods.
  Each sample contributes the Gaussian tail Q(distance to its slicer's threshold / sigma), with
  sigma the root sum square of ``noise_vrms`` and the signal's slope times the RJ. The noise
  seed moves the wake, and so the code and trims that the estimate uses. The figure is the
  highest over seeds 1 to 10, and best_log10 with worst_seed and best_seed gives the spread. It
  is an estimate, not a count, and covers ISI patterns up to the PRBS7 length. A seed whose
  wake never reaches READY has no locked code, and its estimate is one half (log10 -0.301), with
  a comment line that names the seed and the logic's fail code.

The receiver's clock is ideal in both. The sampling instants follow the reference period and the
interpolator table with no jitter of their own and no supply noise, so SJ and RJ reach the
slicers on the data alone. The BER estimate also leaves out:

- code dither, because the CDR keeps stepping the code around lock while the estimate holds the
  code found at READY
- the DC error at READY, because the sink is taken at the mean (the sweep's ready_error_mv
  shows what the loop still carries)
- the slicers' own noise, which is not characterised, so only the postamp's output noise counts

jtol keeps the DC loop running in every trial, so its DC error at READY decays as in a wake.
Both modes print a note with what they leave out.

Runs on the synthetic tables
----------------------------

These runs are of the model on the synthetic set, not on characterised blocks.

==============================  ============  ============
Figure                          +200 ppm      -200 ppm
==============================  ============  ============
step_preset_ns                  1.28          1.28
step_fast_ns                    42.24         42.24
step_mid_ns                     202.24        202.24
step_calibrate_ns               935.68        935.68
step_balance_ns                 1029.12       1029.12
step_lock_ns                    1054.72       1054.72
step_probe_ns                   1096.96       1137.92
step_prbs_ns                    1173.76       1217.28
wakeup_ns                       1256.96       1300.48
probe_ns                        76.8          79.36
dc_error_cdr_mv                 -0.71         -0.77
code_turns in 3 us after READY  3.75          -3.73
PRBS31 errors in those 3 us     0             0
==============================  ============  ============

The lane run (t0 0.8 ns, 100 uApp, span 3.0 to 24.1 ns) gives code 9, eye_mv 112.6 and margin_ps
39.2. jtol gives 1.19, 1.19 and 1.21 UIpp at 0, +200 and -200 ppm (5 MHz, 10^6 bits), and ber
at 50 uApp gives ber_log10 = -42.3 at its worst seed (4) and -47.1 at its best (7), all with 2 mV
of noise and 0.5 ps of RJ. The coldstart mode over its 128 cases (two seeds) gives
wakeup_ns 1422.08, cdr_error_mv 4.94, ready_error_mv 3.32 and probe_max_ns 79.36, and recovers
E = 100.0 uA and t_d = 5.00 ns from the synthetic settles. These figures come from
build/bin/girta_model on 50937ac, run by hand.

Runs at the corners
-------------------

From the whole sign-off run on commit f2657f3, model on the tables that each bench characterised
at its corner from the mismatched die (seed 1), beside the transistor lane on the same die, code
and trims. The wake-up, jitter tolerance and BER figures are the model bench's, the eye and
margin the lane bench's:

================================  ==========  ==========  ==========
Figure                            tt          ss          ff
================================  ==========  ==========  ==========
noise_vrms at the postamp         3.46 mV     2.92 mV     3.70 mV
tau_fast, tau_mid, tau_normal     2.35 ns,    2.67 ns,    2.46 ns,
at 100 uA                         280 ns,     404 ns,     220 ns,
                                  1.37 us     1.97 us     1.07 us
aperture                          5.87 ps     8.41 ps     4.20 ps
offset_data, offset_mute          3.07,       2.11,       3.02,
                                  1.25 mV     1.37 mV     1.15 mV
wakeup_ns, worst of 2048 starts   1640        1638        1679
probe_max_ns                      80.6        80.6        80.6
code found at 0 ppm               61          62          62
trims d0, d1, e0, e1              -1 -8 -2 11 -1 -7 -1 11 -1 -8 -2 11
eye_mv, model                     105.3       90.7        97.0
eye_mv, transistors               100.5       87.5        92.5
margin_ps, model                  31.2        35.0        30.6
margin_ps, transistors            31.3        32.7        30.3
jtol_uipp at 5 MHz (estimate)     1.05        1.11        1.00
ber_log10 at 50 uApp (estimate)   -13.45      -14.20      -10.67
================================  ==========  ==========  ==========

The trims follow the die's slicer offsets. The 0.7 to 1.8 mV between offset_data and offset_mute is
mostly the DC loop's OTA offset on this die, which calibration cannot see and which the BER
estimate carries; it was 2.2 to 2.6 mV on 6061d9a, before the loop's first stage doubled, when
the estimate read -9.60, -9.53 and -7.50, and 4 mV with the NMOS-input OTA on f12afc7 (-10.2,
-10.8 and -8.0).

Cold starts at ss
~~~~~~~~~~~~~~~~~

A model bench run at ss on the DC loop as it stands before mid mode is built (``tau_mid`` equal
to ``tau_normal``, no mid step) characterised ``tau_fast`` at 21.8 and 10.9 ns (100 uA and 1
mA), ``tau_normal`` at 1.82 and 0.77 us, and settles of 78.0 and 111.4 ns. The fit gives
E = 127 uA and t_d = 12.8 ns. The 32 seeds' fast steps run from -24.3 to +26.6 uA. All 2048
cold starts reached READY, in 22 s on one core:

====================  ==========  ==========================================
Figure                Value       Case
====================  ==========  ==========================================
wakeup_ns             1269.76     +200 ppm, 1 mA, seed 8
cdr_error_mv          17.2        -200 ppm, 100 uA, seed 8 (+26.6 uA step)
ready_error_mv        15.9        the same case
====================  ==========  ==========================================

Without a seed step, the wake at 1 mA slews from the preset's 57 uA to within 3 mV by the end
of FAST, and reaches READY at 1208 ns with 0.6 mV at the CDR step. A fast time constant and
settles tripled by hand in the same tables leave 172 mV at BALANCE at 1 mA, which fails the
wake, where at 100 uA it still wakes at 1208 ns. The error at the CDR step is the fast
mirror's step decaying with the normal mode's 1.82 us, which mid mode on the normal mode's
devices is meant to remove.
