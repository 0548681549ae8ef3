Logic
=====

girta_logic is the digital back end of the lane. It takes the sixteen retimed slicer streams on
clk_hs, builds 16-bit words, and runs the wake-up sequence that settles the DC loop through its
fast and mid modes, trims the four slicers, locks the CDR and checks a PRBS. It is synthesisable SystemVerilog under rtl/, one module
a file:

============================ ==============================================================
File                         Contents
============================ ==============================================================
girta_logic.sv               top, trim and analog output registers
girta_clock.sv               clk_word divider, reset synchronisers for both clocks
girta_demux.sv               8:16 demux, first stage on clk_hs
girta_registers.sv           register file and read port
girta_sequencer.sv           wake-up state machine, balance check, PRBS pass count
girta_calibration.sv         successive-approximation slicer trim
girta_phase_detector.sv      Alexander votes over one word
girta_cdr.sv                 loop filter, phase accumulator, Gray code registers
girta_lock_detector.sv       vote window, lock probe, lock watch in READY
girta_prbs_checker.sv        self-seeding PRBS checker (PRBS7 and PRBS31 instances)
============================ ==============================================================

Ports
-----

============ ========= ===== ======== ==================================================================
Port         Direction Width Clock    Meaning
============ ========= ===== ======== ==================================================================
clk_hs       in        1              1.5625 GHz from the analog divider
rst_n        in        1     async    reset, asserted low, released through synchronisers
data_in      in        8     clk_hs   data samples, bit 0 the oldest, d0 on even and d1 on odd bits
edge_in      in        8     clk_hs   edge_in[k] between data_in[k] and data_in[k+1], edge_in[7] ahead of the next data_in[0]
reg_addr     in        6     clk_word register address
reg_wdata    in        16    clk_word write data
reg_write    in        1     clk_word write strobe
reg_read     in        1     clk_word read strobe
reg_rdata    out       16    clk_word read data, loaded on the edge that samples reg_read
pi_code_data out       6     clk_word data interpolator code, Gray form
pi_code_edge out       6     clk_word edge interpolator code, Gray form of (data code + 16 + probe offset) mod 64
trim_d0      out       6     clk_word slicer trim of d0, bit 5 sign (1 raises the threshold), bits 4:0 magnitude
trim_d1      out       6     clk_word slicer trim of d1, as trim_d0
trim_e0      out       6     clk_word slicer trim of e0, as trim_d0
trim_e1      out       6     clk_word slicer trim of e1, as trim_d0
dc_preset    out       1     clk_word DC-loop filter preset, 1 in reset and IDLE
dc_fast      out       1     clk_word DC-loop fast mode
dc_mid       out       1     clk_word DC-loop mid mode
mute         out       1     clk_word s2d mute
word         out       16    clk_word recovered data, bit 0 the oldest
word_valid   out       1     clk_word high in READY
state        out       4     clk_word wake-up step
fail         out       3     clk_word reason of a failure, held until the next start
clk_word     out       1              781.25 MHz word clock, clk_hs divided by two inside the logic
============ ========= ===== ======== ==================================================================

Word clock
----------

clk_word is a toggle flop on clk_hs, put out as a port. word, word_valid and the register port are
timed against clk_word, the flow constrains them to it, and the logic bench drives and samples them
on clk_word alone. Everything except the first demux stage runs on clk_word. clk_word rises on
every other rising edge of clk_hs, so register inputs must be set before the clk_hs edge on which
clk_word rises.

The first demux stage registers data_in and edge_in on every clk_hs edge. On the clk_hs edge where
clk_word falls, it joins the group of that edge with the one before into a 16-bit pair, so the pair
is stable for a whole clk_hs period before clk_word rises. The word register therefore never samples
a value that changes on the same clk_hs edge, in simulation or in silicon, and the path from the
pair to the word register is timed as one clk_hs period.

rst_n clears every flop asynchronously. Its release goes through two flops on clk_hs, which then
start the divider, and through two flops on clk_word. Because Verilator only acts on edges, a model
that starts with rst_n low must keep clk_hs running for a few cycles after the release, and every
word-domain flop takes its reset value on the first clk_word edges.

Registers
---------

Registers are 16 bits wide, on clk_word. A write takes effect on the clk_word edge that samples
reg_write. All times are counted in word cycles of 1.28 ns. Unused bits read 0, and unused addresses
read 0 and ignore writes.

======= =============== ======== ======= ==============================================================
Address Name            Bits     Reset   Meaning
======= =============== ======== ======= ==============================================================
0x00    CONTROL         0        0       start: a rising edge starts the sequence, 0 returns to IDLE
0x00    CONTROL         1        0       code override: the data code walks to CODE_MANUAL
0x00    CONTROL         2        0       trim override: the trims come from TRIM_MANUAL_D and _E
0x00    CONTROL         3        0       analog override: dc_preset, dc_fast, dc_mid, mute from ANALOG_MANUAL
0x00    CONTROL         4        0       CDR freeze: code and integral held
0x00    CONTROL         5        0       prbs7: the PRBS step checks PRBS7 instead of PRBS31
0x01    PRESET_WORDS    15:0     32      length of PRESET (41 ns)
0x02    FAST_WORDS      15:0     125     length of FAST (160 ns)
0x03    CAL_TIMEOUT     15:0     160     time-out of CALIBRATE (205 ns)
0x04    BALANCE_TIMEOUT 15:0     120     time-out of BALANCE (154 ns)
0x05    LOCK_TIMEOUT    15:0     600     time-out of LOCK (768 ns)
0x06    PRBS_TIMEOUT    15:0     400     time-out of PRBS (512 ns)
0x07    CDR_GAIN        3:0      1       proportional shift p, Kp = 2^-p codes, 0 turns the path off
0x07    CDR_GAIN        7:4      8       integral shift i, Ki = 2^-i codes a word, 0 turns the path off
0x08    LOCK_CONFIG     7:0      32      lock window in words
0x08    LOCK_CONFIG     15:8     64      largest abs(early - late) over a window that counts as locked
0x09    PRBS_WORDS      15:0     64      consecutive error-free words for a PRBS pass
0x0A    CODE_MANUAL     5:0      0       binary data code under code override
0x0B    TRIM_MANUAL_D   5:0      0       d0 trim under trim override
0x0B    TRIM_MANUAL_D   13:8     0       d1 trim under trim override
0x0C    TRIM_MANUAL_E   5:0      0       e0 trim under trim override
0x0C    TRIM_MANUAL_E   13:8     0       e1 trim under trim override
0x0D    ANALOG_MANUAL   0        1       dc_preset under analog override
0x0D    ANALOG_MANUAL   1        0       dc_fast under analog override
0x0D    ANALOG_MANUAL   2        0       mute under analog override
0x0D    ANALOG_MANUAL   3        0       dc_mid under analog override
0x0E    CAL_SETTLE      7:0      4       words discarded after a trim or mute change
0x0F    MID_WORDS       15:0     854     length of MID (1093 ns)
0x10    STATUS          3:0      0       state
0x10    STATUS          6:4      0       fail
0x10    STATUS          7        0       CDR locked: lock probe passed and no loss flagged
0x10    STATUS          8        0       PRBS pass (selected checker)
0x10    STATUS          9        0       PRBS7 checker synced
0x10    STATUS          10       0       PRBS31 checker synced
0x10    STATUS          11       0       lock lost in READY
0x11    CODE            5:0      0       binary data code
0x12    TRIM_D          5:0      0       d0 trim on the slicer
0x12    TRIM_D          13:8     0       d1 trim on the slicer
0x13    TRIM_E          5:0      0       e0 trim on the slicer
0x13    TRIM_E          13:8     0       e1 trim on the slicer
0x14    PRBS7_ERRORS    15:0     0       bit errors since PRBS7 sync, saturating, a write clears it
0x15    PRBS31_ERRORS   15:0     0       bit errors since PRBS31 sync, saturating, a write clears it
0x16    WAKE_WORDS      15:0     0       words from start to READY or a failure, saturating
0x17    FREQUENCY       15:0     0       CDR integral register, signed, 2^-16 codes a word a unit
0x18    PROBE_CONFIG    3:0      8       lock probe offset in codes
0x18    PROBE_CONFIG    7:4      12      lock probe fraction in sixteenths of a window's votes
0x18    PROBE_CONFIG    15:8     8       lock probe window in words
0x19    LOCK_WATCH      3:0      4       failed lock windows in a row that flag a loss in READY, 0 for none
0x1A    PROBE_STATUS    2:0      0       probe step (see Lock probe)
0x1A    PROBE_STATUS    3        0       last probe passed
0x1A    PROBE_STATUS    7:4      0       probes started in this LOCK step, saturating at 15
0x1A    PROBE_STATUS    12:8     0       edge offset from data + 16, signed
0x1B    PROBE_UP        7:0      0       E votes of the last window at +offset, saturating at 255
0x1B    PROBE_UP        15:8     0       L votes of the last window at +offset, saturating at 255
0x1C    PROBE_DOWN      7:0      0       E votes of the last window at -offset, saturating at 255
0x1C    PROBE_DOWN      15:8     0       L votes of the last window at -offset, saturating at 255
======= =============== ======== ======= ==============================================================

Registers 0x00 to 0x0F, 0x18 and 0x19 read back what was written. The other registers from 0x10 up
are read-only. A read of CODE_MANUAL and the manual trims returns the stored value whether or not
the override is on, and TRIM_D and TRIM_E return the trims that the slicers actually receive.

States and fail codes
---------------------

===== ========= ============================================= ======== ==========================
State Name      Action                                        Leaves   Time-out, fail code
===== ========= ============================================= ======== ==========================
0     IDLE      dc_preset on, waits for a rising start        start    none
1     PRESET    dc_preset on                                  fixed    none
2     FAST      dc_fast on                                    fixed    none
3     MID       dc_mid on                                     fixed    none
4     CALIBRATE normal DC loop, mute on, trim search          done     CAL_TIMEOUT, 1 CALIBRATION
5     BALANCE   mute off, data slicers must be balanced       balanced BALANCE_TIMEOUT, 2 BALANCE
6     LOCK      CDR runs, vote window, then the lock probe    locked   LOCK_TIMEOUT, 3 LOCK
7     PRBS      selected checker must stay clean              pass     PRBS_TIMEOUT, 4 PRBS
8     READY     CDR runs, word_valid high, lock watched       never    5 LOCK LOST, no time-out
===== ========= ============================================= ======== ==========================

A step that waits for a condition lasts at most its time-out in words. A fixed step lasts exactly
its register's value in words (at least one). On a failure the state stays at the failing step,
the controls stay as that step set them, and fail holds its code until the next rising start.
Clearing start returns the state to IDLE from any step but leaves fail as it was. Calibration also
fails with code 1 when a trim ends at magnitude 31 and its slicer still gave 64 equal samples in the
last step. Under trim override the CALIBRATE step lasts one word and the manual trims are used.

The analog outputs are registered once more in the top, so dc_preset, dc_fast, dc_mid and mute
change one word after the state. At most one of dc_preset, dc_fast and dc_mid is high at a time,
unless ANALOG_MANUAL sets more under analog override. The CDR runs in LOCK, PRBS and READY only,
and a rising start clears its integral. WAKE_WORDS counts every word in which the state is neither
IDLE nor READY and no failure is held.

Wake-up sequence
----------------

With the reset values, a write of CONTROL = 1 runs the steps below. The typical times are those of
the link model with the Verilated logic, on the synthetic tables of the logic bench at +200 and
-200 ppm and on ss tables at eight data phases, which give the same step lengths.

========= =============== ============= ===================================================
Step      Typical         Limit         What sets it
========= =============== ============= ===================================================
PRESET    32 words, 41 ns 32 words      PRESET_WORDS
FAST      125 w, 160 ns   125 words     FAST_WORDS, the 100 ns fast settle with margin
MID       854 w, 1093 ns  854 words     MID_WORDS, 2.7 mid time constants at ss
CALIBRATE 73 w, 93 ns     160 words     6 steps of CAL_SETTLE + 8 words
BALANCE   20 w, 26 ns     120 words     CAL_SETTLE + two 8-word windows
LOCK      93 to 157 w     600 words     one to three 32-word windows, then the 60-word probe
PRBS      65 w, 83 ns     400 words     PRBS_WORDS after the checker's sync
Total     1252 to 1316 w  2281 words    1603 to 1685 ns, start to READY
========= =============== ============= ===================================================

The fixed steps and all time-outs together take 2281 words (2.92 us), more than the 2 us wake-up
limit. The time-outs therefore do not bound a successful wake-up within the limit, and the limit is
held by the measured wake-up, which MID dominates.

Mid mode
--------

Fast mode leaves two errors behind. The loop balances on the fast path's own pair and mirrors, so
the normal loop's offset and the fast path's stay as a step when fast mode ends (4.6 to 5.4 mV
sigma at the postamp over 32 seeds), and the sink follows the low-frequency content of the pattern.
MID runs the loop on the normal mode's devices at a time constant between the two, 404 ns at ss
and 220 ns at ff for 100 uA (the model bench's characterisation, schematic), and both errors decay
before calibration. MID_WORDS is 2.7 of the ss time constant, 854 words: at 573 words (1.8 time
constants) the model's worst error at the CDR step was 5.23 mV at ss against its 5 mV row, and
713 words (2.3) left a transistor wake-up with data at 5.44 mV. The last 141 words (180 ns) are
that margin, the ss time constant times ln(3.61 / 2.67) from the error with a DC input and with
data (doc/design_review.rst, RP1). A slower mid mode on silicon needs MID_WORDS raised in
proportion.
MID_WORDS = 0 gives a MID step of one word, as for the other fixed steps.

Time-outs
---------

Every time-out register is reached by a case of the logic bench (tests/cases/logic/cases.txt).
PRESET, FAST and MID are fixed lengths and have none. A case that misses and is named in
tests/known_misses is printed as a listed miss and counted apart from the failures: since the
model's fast loop follows its measured response, unsettled_loop_plus_200ppm and
unsettled_loop_minus_200ppm no longer reach their step (the table names the cases that do).

=============== ========= ================================== ========================================
Time-out        Fail code Cases                              How the case reaches it
=============== ========= ================================== ========================================
CAL_TIMEOUT     1         cal_timeout_settle_20              CAL_SETTLE 20 makes the search 168 words
BALANCE_TIMEOUT 2         balance_offset_plus_90mv,          90 mV after the DC loop holds both data
                          balance_offset_minus_90mv          slicers one-sided
BALANCE_TIMEOUT 2         unsettled_loop_fast_2_words        FAST cut to 2 words and MID to 1 leave
                          (_plus_200ppm and _minus_200ppm)   the loop short by about 85 uA
LOCK_TIMEOUT    3         no_transitions_in_lock,            the data stop at the entry to LOCK, so
                          no_transitions_in_lock_no_integral no vote reaches the lock detector
LOCK_TIMEOUT    3         probe_frozen_on_crossings,         the code is frozen with the data samples
                          probe_opposite_offsets_crossings   on the crossings, and every probe fails
PRBS_TIMEOUT    4         prbs_errors_through_prbs_step      an error every 7 words breaks every run
                                                             of PRBS_WORDS clean words
=============== ========= ================================== ========================================

At the reset values the trim search always ends in 73 words, so CAL_TIMEOUT is a backstop there and
fires only when CAL_SETTLE is raised without it. It must stay above 6 (CAL_SETTLE + 8) + 1 words.

Calibration
-----------

The four slicers are trimmed in parallel with the s2d muted, so each sees only its own offset and
that of the postamp. Every word gives eight samples of each slicer: d0 is the even bits of the data
word, d1 the odd bits, e0 the even bits of the edge word and e1 the odd ones. A step waits
CAL_SETTLE words for the trim and the mute to reach the samples, then counts the ones of each slicer
over 8 words (64 samples).

* The first step runs at trim 0 and sets the sign. More than 32 ones means the threshold sits low,
  so the sign bit (which raises it) is set. 32 or fewer clears it.
* The next five steps try magnitude bits 4 to 0 in turn. The bit stays while the slicer still leans
  the way the sign corrects (more than 32 ones with the sign set, fewer than 32 with it clear).
* After bit 0, a slicer whose magnitude is 31 and whose last 64 samples still lean at least 56 to 8
  the way the sign corrects fails the calibration.

The search leaves each slicer within one trim step of its offset, on the side that the sign started
from. In the characterisation that the model's trim table comes from, a single decision of a slicer
copy from a settled state, the threshold moves 1.815, 1.847 and 1.847 mV a code at tt, ss and ff,
a reach of 56.3, 57.3 and 57.3 mV (char.txt of the model bench; schematic, whole run on 14ffea7).
Clocked continuously at 6.25 GHz, as calibration runs, the slicers move less a code (hand runs,
pending trim_table_continuous): a 40 mV offset then takes the whole range at tt and ff, and a few
mV more ends at magnitude 31 leaning far enough to fail calibration (fail 1).

On the synthetic tables, 1.5 mV a code and a reach of 46.5 mV, with 2 mV rms of noise, a 50 mV
offset ends at magnitude 31 with 3.5 mV left, about 1.75 sigma, and about 61 samples in 64 on one
side, so it fails. A rule of 64 equal samples would have passed it as trimmed. A 40 mV offset ends
near magnitude 27 there and passes (logic bench).

Balance check
-------------

After calibration the mute is released and the DC loop is in normal mode. After CAL_SETTLE words
the sequencer counts the ones of d0 and of d1 over 8-word windows (64 samples each). A window is
balanced when both counts lie from 16 to 48, and the step passes at the end of the second balanced
window in a row. A slicer held one-sided by a DC error that the loop has not removed never passes,
and the step fails with code 2 when BALANCE_TIMEOUT runs out.

We ask for two windows in a row rather than a tighter band. The CDR has not run yet, so the data
slicers may sample on the crossings, where a DC error of a few mV already gives up to 75% ones, and
a band narrower than 16 to 48 would fail a settled loop at such a phase. A loop that is still
pulling the level in keeps the counts near the edge of the band, where one window passes now and
then by the spread of the pattern, and the second window squares that chance. With FAST cut to
5 words, one window passes about 130 ns into the step, and two windows in a row fail it.

The check sees a DC error only once it nears the inner level of the eye. On the synthetic tables
(140 mVpp at the slicers) a static error of up to 60 mV added after the loop passes BALANCE at most
phases and stretches of PRBS31, and LOCK or PRBS fails instead. The smaller error that the CDR step
needs is held by the length of MID, not by this check.

Clock recovery
--------------

The phase detector looks at the 16 pairs of adjacent data bits of a word, the first pair made of
the previous word's bit 15 and this word's bit 0 with the previous word's edge_in[7] sample between
them. A pair whose bits differ gives a vote. When the edge sample equals the earlier bit the
transition came after the edge sample, so the clock is early and the vote is E (code up). When it
equals the later bit the vote is L (code down). A higher code samples later.

The loop filter works once a word on the sign of the votes, v = sign(E - L), in units of 2^-16
codes:

* integral: F[n] = sat(F[n-1] + v * 2^(16 - i)), saturated at +-32767 (0.5 codes a word)
* phase: P[n] = (P[n-1] + v * 2^(16 - p) + F[n]) mod 2^22, with the step clamped to +-65535
* code: bits 21:16 of P, so the code wraps from 63 to 0 and moves at most one step a word
* hold: a word with no vote (no transition among its 16 pairs) leaves P alone, so the stored
  frequency F does not walk the code while the data stop

With the reset gains (p = 1, i = 8) the proportional step is half a code and the integral step
1/256 code a word per word. At +-200 ppm the phase moves 0.256 ps (about 0.1 codes) a word, which
the integral reaches in about 26 one-sided words. It settles near +-5400 to +-6400 (FREQUENCY) in
the behavioural runs. The integral saturates at 0.5 codes a word, about 1000 ppm.

Under code override the code walks one step a word towards CODE_MANUAL by the shorter way round,
with the integral held. A freeze holds the code and the integral. From three words of loop latency
(code register, slicers and both demux stages) and the half-code proportional step, the locked code
dithers by one or two codes.

The lock detector first applies a window rule. It sums E - L, E + L and the disagreements (an edge
sample unlike two equal data neighbours) over LOCK_CONFIG[7:0] words, and a window passes when
abs(E - L) is at most LOCK_CONFIG[15:8], E + L is at least one a word, and the disagreements are at
most an eighth of E + L. A pattern without transitions therefore fails at LOCK (code 3). The rule
cannot tell the eye centre from the crossings, because the votes balance at both. Noise-set samples
on the crossings pass a window now and then, and residual offsets of opposite sign on d0 and d1
make d0 and d1 differ at every transition, which leaves no disagreement at all. A passing window
therefore only starts the lock probe, and lock is reported when the probe passes. The detector is
cleared whenever the CDR is not running.

A window is judged on the word after its last vote, from the three sums as their registers hold
them, while the next window already counts that word. The compare therefore starts at a register.
Judged in the window's last word, it sat behind the vote count and the 14-bit sum, and that path
set the routed logic's slow-corner setup slack. The probe start and a loss of lock come one word
(1.28 ns) later than they would otherwise.

Lock probe
----------

The probe moves the edge interpolator off data + 16 and watches how the votes follow. At a centred
clock the edge samples sit on the crossings, so an edge code moved later by a quarter UI samples
after nearly every transition and the votes turn late, and one moved earlier turns them early. With
the data samples on the crossings the edge samples sit in the eye, where a quarter UI either way
changes few of them, and the votes barely move.

During the probe the proportional and integral updates stop, and the phase advances by the stored
frequency alone. At +-200 ppm a fully frozen phase would drift about 0.2 UI over the probe. The edge
offset is held in the CDR beside the code and moves one code a word. It waits a word whenever the
data code steps the same way, so the edge code also changes at most one Gray line a word. The
probe runs these steps, numbered as PROBE_STATUS[2:0] shows them:

==== ========== ====================================================================================
Step Name       Action
==== ========== ====================================================================================
0    ACQUIRE    CDR runs, window rule, a passing window starts the probe
1    WALK_UP    edge offset walks to +PROBE_CONFIG[3:0], then 4 words for the votes to follow
2    COUNT_UP   E and L counted over PROBE_CONFIG[15:8] words
3    WALK_DOWN  edge offset walks to -PROBE_CONFIG[3:0] past data + 16, then 4 words
4    COUNT_DOWN E and L counted over PROBE_CONFIG[15:8] words
5    RETURN     edge offset walks back to 0, then 4 words before the loop runs again
6    LOCKED     locked reported, the window rule runs on for the watch in READY
==== ========== ====================================================================================

The 4 words cover the three words of loop latency. The probe passes when the window at the upper
offset holds at least one vote a word with L at least PROBE_CONFIG[7:4]/16 of them, and the window
at the lower offset the same with E. A failed probe returns to ACQUIRE, where the CDR runs again for
at least one window before the next probe, until LOCK_TIMEOUT. A probe cut short by the time-out
still walks back and counts as failed. The edge code leaves data + 16 only within the probe. At the
reset values the probe takes 60 words (77 ns) when no walk step waits.

The offset of 8 codes (20 ps, a quarter UI) puts the edge samples beyond the crossing spread at
lock while leaving them inside the eye when the data samples sit on the crossings. We set the
fraction at 3/4. With the code frozen at the eye centre (CDR_GAIN 0, 0 ppm) the windows hold 67 L
and 69 E on the synthetic tables and 66 L and 68 E on the tt tables, with no vote of the other
sign. With the code frozen on the crossings they hold 27 L of 60 votes and 34 E of 63 on the tt
tables, and the sign is wrong in one of the two windows on the synthetic tables. Residual offsets
of opposite sign on d0 and d1 give 57% L and 47% E there.

The probe freezes the stored frequency as it is, so an integral that has not settled lets the
phase drift during the probe. At cold start the window rule also passes now and then with the
data samples on the crossings, before the loop has pulled in. In both cases the probe fails and
runs again after the next passing window. Of the model's 2048 cold starts at tt, 185 needed a
second probe and 9 a third, which sets the worst wake-up (1536 ns). A 16-word window doubled the
share of second probes and made the worst wake-up about 40 ns longer, and asking for two to four
passing windows before the first probe made it longer still.

Loss of lock
------------

In READY the window rule keeps running, and LOCK_WATCH[3:0] failed windows in a row flag a loss of
lock. STATUS bit 11 is set, locked is cleared, fail takes code 5 and the PRBS pass clears as on
any failure. The state stays READY, and the CDR and word_valid carry on as before, so the flag
neither disturbs the data nor changes the jitter tolerance. The flag holds until the next rising
start. We watch without a periodic probe, which would stop the proportional path during mission
mode.

A single failed window is no evidence. At true lock on the synthetic tables, LOCK_WATCH 1 flagged
a loss in two of six 5 us runs in READY (seeds 1 to 3 at +200 and -200 ppm) and LOCK_WATCH 2 in
none, so four windows in a row (164 ns, and one word for the last window's judgement) leave a wide
margin. Votes that turn one-sided, as with a
frozen CDR under a frequency offset, and data without transitions both fail every window and are
flagged within four windows.

Interpolator codes
------------------

The interpolators take c5..c0 as a cyclic binary-reflected Gray code, code k driven as
k xor (k >> 1), c0 the least significant line. pi_code_data and pi_code_edge leave the logic from
registers that hold the Gray form, so that exactly one line changes at a code step, 63 to 0
included, and the lines never pass through a binary carry. The code moves at most one step an
update, including under code override, and so does the edge code during the lock probe. The
reset value is code 0, so pi_code_data is 0 and pi_code_edge is 24, the Gray form of 16.

PRBS checkers
-------------

Both checkers run on every word. PRBS7 follows bit[n] = bit[n-6] xor bit[n-7] (x^7 + x^6 + 1) and
PRBS31 bit[n] = bit[n-28] xor bit[n-31] (x^31 + x^28 + 1), bit 0 of a word the earliest, with no
inversion. A received 1 is a bit that was sent as 1.

* Before sync the checker's history is loaded from the received bits and each bit is compared with
  the prediction from the bits before it. Four error-free words in a row, with a history that is
  not all zeros, declare sync and clear the error count.
* After sync the history runs on its own, so an isolated bit error counts once. Errors add to the
  16-bit count, which saturates.
* Four words in a row with more than 4 errors each drop sync, and the checker seeds again.

In the PRBS step the sequencer counts consecutive words that the selected checker passes as synced
and error-free, and the step passes when the count reaches PRBS_WORDS. The count runs on in READY,
where STATUS bit 7 shows it live.

Reset test
----------

benches/logic_reset.sh builds benches/logic_reset_tb.sv with girta_logic in Icarus Verilog. The
inputs start unknown, rst_n is asserted with random inputs and clk_hs running, and after the
release the testbench reads all 64 addresses. It counts the output bits that are x or z after the
first read and once more after the last, adds the reg_rdata bits of every read, and prints
unknown_bits. It also fails unless clk_word toggles and PRESET_WORDS reads 32. The count is 0. A
register left without its reset value reads as unknown, and one such register gave 8.

The same testbench then runs PRESET and FAST for 2 words each and MID for 9, and fails unless the
state is MID for exactly 9 words, dc_mid is high for exactly 9, and dc_preset, dc_fast and mute are
low whenever dc_mid is high. Last, ANALOG_MANUAL = 0x8 under analog override must give dc_mid alone.

Wake-up firmware
----------------

The firmware under firmware/ wakes the lane through the register port and nothing else. It is C++
written against a small port interface (write, read, wait a number of words), so the same code runs
on a host's bus driver or, as here, on the Verilated girta_logic inside the link model
(firmware/model_port.cpp), where each access takes the port's own word cycles. girta_firmware runs
one wake-up on a corner's tables and prints what the firmware saw and did.

At every start the firmware:

* needs no wait after power-up: rst_n may be released, and the start written, as soon as vdd,
  vdds, the 20 uA reference and the light have reached their levels (row powerup_sink, below),
* waits 4 words after rst_n is released, for the reset synchronisers,
* writes PRESET_WORDS, FAST_WORDS, MID_WORDS, the four time-outs, CDR_GAIN, LOCK_CONFIG,
  PRBS_WORDS, CAL_SETTLE, PROBE_CONFIG and LOCK_WATCH with the reset values of the register table,
  then reads each back and stops on a difference,
* writes CONTROL = 0 and then CONTROL = 1, so that start rises,
* reads STATUS every 8 words until it shows READY with the PRBS pass, or a fail code,
* on a pass reads CODE, TRIM_D, TRIM_E, PRBS31_ERRORS and WAKE_WORDS, and goes on reading STATUS
  every 8 words to watch READY.

The first start writes CONTROL 32 words (41 ns) after the reset release. A wake-up that takes no
retry is therefore the sequencer's own time plus 41 ns and up to one poll (12 ns).

The cold wake-up counts from the reset release. Reset holds dc_preset high, and the DC loop biases
itself within PRESET. The powerup bench starts PRESET at the end of a 10 ns ramp of every supply,
the reference and the light from 0, the earliest start. When PRESET ends, every bias node of the
loop and the replica is within 0.65, 2.0 and 0.19 mV of its preset operating point at tt, ss and ff,
and the preset sink within 0.3 uA of its own. The stage-1 outputs d1 and o1, which preset ties
together on the 0.3 uA tail and the integrating capacitor, are up to 5.8, 13.6 and 4.9 mV off, and
fast mode takes them over. At the end of FAST the sink is within 0.67, 0.32 and 1.13 uA of its
normal-mode balance, 28.7, 14.0 and 46.3% of the bound of 1% plus 1 uA (row powerup_sink; schematic,
whole run on 14ffea7). With a 2 us ramp at tt the sink ends FAST at 28.8% of the bound (by hand on
ce1b3fe). The firmware's 41 ns before its start write only lengthen the preset.

A failure is handled by the fail code that STATUS holds:

========================== =============================== ============================================
Fail read                  Meaning                         Action
========================== =============================== ============================================
1, a trim at magnitude 31  that slicer's offset lies       stop, and report the slicer and its trim
                           beyond the trim's reach
1, every trim inside       the search ran out of           CAL_SETTLE and CAL_TIMEOUT doubled, start
                           CAL_TIMEOUT                     again
2                          the DC loop had not settled     FAST_WORDS and MID_WORDS doubled, start again
                           when the mute was released
3                          no lock probe passed            start again unchanged
4                          the PRBS checker did not stay   PRBS31_ERRORS read, start again unchanged
                           clean
5, seen in READY           lock lost (a loss of light or   start again unchanged as a new wake-up with
                           a frequency step)               its own retries, stop at the third loss
none, no READY             the firmware's own time-out:    stop
                           the steps and time-outs
                           programmed, plus 64 words
read-back differs          the register port is broken     stop before the start
========================== =============================== ============================================

A wake-up has at most three starts. A trim at the end of its range is a fault of the die that no
retry can cure, so the firmware stops at once and names the slicer, which is what a module's
controller needs to fail the part. A doubled FAST_WORDS and MID_WORDS give a wake-up of about 2.9 us, beyond the
2 us limit, but a balance failure at the reset values means the loop is slower than characterised,
and a slow wake-up is then better than none.

The model bench runs four cases at every corner (benches/firmware.sh), on the worst cold start's
average current, data phase and DC-loop seed.

Each case runs aligned at the worst cold start's own start write. The firmware's start write comes
48 clk_hs cycles after the model's, so girta_firmware first finds the cycle of its own start write
and then moves the PRBS31 phase back by the bits sent in between, counted in the transmitter's unit
interval with the remainder in the data shift (``--align-start-cycles``). The jitter and noise
draws move by the same span, so its sequencer sees exactly the model's start. The data phase alone
is not enough: aligned on the phase alone, the worst start at ss took 1294 wake words against the
model's 1452, because its second lock probe comes from its noise draws. The model bench fails when
the cold start at the worst start's ppm counts other WAKE_WORDS than the model's wake-up of it.


====================== ========================================== ==================================
Case                   Input                                      Expected
====================== ========================================== ==================================
cold_plus_200ppm       +200 ppm                                   READY with a PRBS pass, one start
cold_minus_200ppm      -200 ppm                                   READY with a PRBS pass, one start
trim_beyond_reach      d0 offset 1.5 times the trim's reach in    stopped at CALIBRATE, d0 named
                       the corner's table, +200 ppm
lock_lost_in_ready     the data held at zero for 500 ns, 200 ns   fail 5 seen, one restart, READY
                       into READY, -200 ppm                       with a PRBS pass
====================== ========================================== ==================================

In the whole run on 0010b33 (model, on each corner's tables) every case gave its expected outcome:

============================================= ========== ========== ==========
Figure                                        tt         ss         ff
============================================= ========== ========== ==========
reset release to PRBS pass, slower cold start 1872.6 ns  1872.6 ns  2033.9 ns
the sequencer's own wake-up of that start     1821.4 ns  1820.2 ns  1981.4 ns
faster cold start                             1711.4 ns  1745.9 ns  1711.4 ns
d0 offset beyond the trim's reach             84.4 mV    86.0 mV    86.0 mV
restart to PRBS pass after the loss of light  1624.3 ns  1624.3 ns  1624.3 ns
============================================= ========== ========== ==========

The times fall on the 9-word grid of the poll (8 words of wait and a one-word STATUS read). At ff
the worst cold start needs three lock probes, and the firmware's 41 ns of register writes and
read-backs before its start write and the poll take it past 2 us (firmware_wakeup, pending).

Flow
----

benches/flow.sh takes girta_logic from rtl/ through the stock ORFS flow on ASAP7
(``make -f $FLOW_HOME/Makefile``, platform asap7) and then times the routed layout itself. Its
inputs are in flow/:

* config.mk, the design configuration
* constraint.sdc, the clocks, port budgets and exceptions
* pre_cts.tcl and post_cts.tcl, the hooks around clock tree synthesis
* timing.tcl, the timing of the routed layout at one corner

ORFS writes its work folders under work/ in the run folder (build/flow/run, or $SIGNOFF_DIR under
signoff). The flow runs with NUM_CORES=2, because in CI it shares eight cores with six lane
simulations. The flow's make lvs fails as installed and is not run.

Clocks and port budgets
~~~~~~~~~~~~~~~~~~~~~~~

============= ================== ======= ==========================================================
Clock         Defined on         Period  Kind
============= ================== ======= ==========================================================
clk_hs        port clk_hs        640 ps  create_clock, 1.5625 GHz
clk_word      clock.word_driver  1280 ps generated from clk_hs, divide by 2
clk_word_port port clk_word      1280 ps generated from clk_word at clock.word_driver/Y, divide by
                                         1, in timing.tcl's one-corner sessions only
============= ================== ======= ==========================================================

clk_word is generated on the output of word_driver, the buffer cell that girta_clock places after
the divider, because the clock-tree builder crashes on a generated clock at the divider's own
register output. The clk_word port is a forwarded clock. The word outputs are captured outside on
it, so the timing of the routed layout counts their budgets from clk_word_port. The port is fed by
word_driver ahead of the word clock's own tree, and at the slow corner the clock leaves it about
115 ps before it reaches the mean register. In a session with both corners OpenSTA gives a clock
generated from clk_word one corner's latency at the other corner as well, and the tree builder
refuses a second clock on the clk_word net (CTS-0114). The SDC therefore defines clk_word_port only
in a session of one corner with the tree built, and the flow's own repair counts the outputs from
the mean clk_word arrival at the registers.

The plan gives no port timing, so we budget half a period on each side as the maximum. An input
arrives at most half a period after its clock edge, and an output must be valid half a period
before the next edge. The minimum is the earliest time after the edge at which a port can change.
For data_in and edge_in it is 15 ps, because demux24 launches them on the same clk_hs edge that the
logic captures on, and the row demux24_hold_delay holds demux24's least clock-to-output delay at ff
on transistors to at least 15 ps (benches/demux24_delay.sp). The register port and the outputs take
0. The input budgets count from the mean clock arrival at the registers (at_mean_arrival in
/opt/signoff/sdc.tcl), with one reference register for -max and -min, so post_cts.tcl reads the
SDC again once the tree is built, before the timing repair that the flow would otherwise run inside
its CTS step. Every input is driven by BUFx2_ASAP7_75t_L and every output carries 2 fF.

========= ============= ====== ===== ==========================================================
Direction Clock         -max   -min  Ports
========= ============= ====== ===== ==========================================================
input     clk_hs        320 ps 15 ps data_in, edge_in
input     clk_word      640 ps 0     reg_addr, reg_wdata, reg_write, reg_read
output    clk_word_port 640 ps 0     reg_rdata, word, word_valid, state, fail, pi_code_data,
                                     pi_code_edge, trim_d0, trim_d1, trim_e0, trim_e1,
                                     dc_preset, dc_fast, dc_mid, mute
output                               clk_word, forwarded clock
input                                rst_n, false path
========= ============= ====== ===== ==========================================================

demux24's clock-to-output delay, from clk_hs to each output at half supply, on the divider chain's
clk_hs with the other three demux24s beside it and each output into a BUFx2_ASAP7_75t_L input pin
(0.596 fF at FF) and a local wire (schematic, ``signoff sim signoff/girta.toml demux24_delay`` on
aa42613):

====== ================ ================
Corner Least delay      Largest delay
====== ================ ================
tt     21.63 ps         21.74 ps
ss     29.79 ps         30.41 ps
ff     16.26 ps         16.58 ps
====== ================ ================

The figure depends on the clk_hs net's load, which no layout fixes yet: at ff 0.75, 2 and 4 fF give
16.64, 16.26 and 14.98 ps, and the bench takes 2 fF (pending demux24_clock_load).

The SDC holds two exceptions:

* rst_n is a false path. It clears only the two pairs of synchronisers, and their release is timed
  as recovery and removal on every register that they reset.
* The demux pair loads only on the clk_hs edge where clk_word falls, so nothing leaves it on an
  edge where clk_word rises. The hold check from clk_hs to clk_word therefore moves one clk_hs
  period later (``set_multicycle_path -hold 1 -start``). These 32 paths from the pair to the word
  register are the only ones between the two clocks, and their setup stays at one clk_hs period.

Corners and settings
~~~~~~~~~~~~~~~~~~~~

Synthesis maps on the slow Liberty (CORNER = WC). The flow repairs two corners, slow with the
kit's WC NLDM files (SS, 0.63 V, 100 C) and fast with its BC files (FF, 0.77 V, 25 C), with a
derate of 0.95 early and 1.05 late on cells and nets and a HOLD_SLACK_MARGIN of 10 ps. The other
settings are:

* LVT cells alone (ASAP7_USE_VT = LVT), the device type of the analog blocks, with word_driver a
  BUFx4_ASAP7_75t_L, and no adder map (ADDER_MAP_FILE empty), so that ABC builds the adders from
  plain gates. With RVT and the kit's full and half adder cells the CDR missed the slow corner by
  2.3 ns before placement.
* 35% core utilization and a placement density of 0.45, so that detailed routing converges in a
  few passes. At 50% and 0.60 it took 17.5 of 33 minutes, and the bench did not finish within its
  minutes on a busy host.
* GPL_TIMING_DRIVEN = 0. Timing-driven global placement aborts in OpenSTA on some netlists and
  settings, which stops the bench, and with the CDR's integral steps held in registers the slow
  corner closes without it.
* pre_cts.tcl removes the port buffer on clk_word, which would make the tree builder skip the
  whole word clock (CTS-0105).
* SKIP_CTS_REPAIR_TIMING = 1, with the repair in post_cts.tcl as above.
* OR_SEED = 7.

Timing of the routed layout
~~~~~~~~~~~~~~~~~~~~~~~~~~~

timing.tcl opens 6_final.odb with one corner's Liberty at a time. With both corners in one session
OpenSTA gives clk_word the slow corner's latency up to the divider at the fast corner too, so the
flow's own figures are not used. It reads the SDC with the tree built, which brings the derate, and
the SPEF from the flow's own OpenRCX extraction (6_final.spef), and takes the worst max slack
(setup and recovery) and the worst min slack (hold and removal). setup_slack_ns and hold_slack_ns
are the worse of the two corners. Violations are counted in the detailed router's report
(5_route_drc.rpt). The flow's default target writes no final DRC report, and KLayout's ASAP7 deck
had not finished its front-end layers after five minutes on this layout, so the bench does not run
it. cells counts every instance except fillers, decaps and tap cells, and area_um2 is their area.

The bench fails on a stopped make step, a missing report, a line that it cannot read or a missing
figure. tests/flow_check.sh checks the parse on canned runs in tests/cases/flow, through
``bash benches/flow.sh --figures DIR``.

Results
~~~~~~~

From ``signoff sim signoff/girta.toml flow`` on the tree of 0010b33 (a hand run on two cores,
with one other two-core flow run beside it). Every figure comes from the routed layout with its
OpenRCX extraction, timed one corner at a time. The whole run on 0010b33 gave the same slack,
violations, cells and area, with 1853 s of make beside the six lane runs.

============== ============================================== ==============================================
Figure         Slow                                           Fast
============== ============================================== ==============================================
Setup slack    0.034 ns, data_word to cdr.frequency_lowered     0.268 ns, edge_in to demux.edge_pair
Hold slack     0.009 ns, data_in[7] to demux.data_first[7]    0.010 ns, data_in[7] to demux.data_first[7]
Output setup   0.296 ns at the clk_word port (word_valid)     0.451 ns at the clk_word port (word_valid)
Output hold    0.182 ns at the clk_word port (pi_code_edge)   0.103 ns at the clk_word port (pi_code_edge)
============== ============================================== ==============================================

The hold slack on data_in and edge_in is counted with their 15 ps minimum. With -min 0 and before
any repair these ports missed hold by 9.0 ps at the slow corner and 6.9 ps at the fast one, and
the flow's repair now covers them.

===================== ================================================================
Figure                Value
===================== ================================================================
Routing violations    0, after 4 passes of detailed routing (1860, 159, 51, 0)
Cells                 9076
Cell area             1135.2 um2
Die                   56.7 um by 56.7 um, core 2980.5 um2 at 35% utilization
Flow run time         1043 s of make on two cores: synthesis 26 s, floorplan 21 s,
                      placement 43 s, clock tree 105 s, global routing 184 s,
                      detailed routing 591 s, final 53 s
===================== ================================================================

The CDR forms its next state for each of the three votes while the votes are counted, and the
vote only selects among them. With the vote count and the loop filter in series, the worst setup
slack at the slow corner was -0.20 ns. The integral's next values one step up and one step down
are held in registers too, formed from the value that the integral takes and the step that the
gain field gives, so the loop filter's path starts at them. The proportional step is decoded into
a register a word ahead, so a write of CDR_GAIN takes effect a word later.
