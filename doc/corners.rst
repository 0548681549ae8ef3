Crossed corners
===============

The corners of the sign-off move process, supply, temperature and the passives together. A
crossed corner takes one of them to its other end while the rest stay put. The specification
allows four, and we ran each block's shortest bench once at each of them:

====================  =======  ==========  ======  =======  =======
Crossing              Process  Supply (V)  Temp    rfactor  cfactor
====================  =======  ==========  ======  =======  =======
ss cold               ss       0.665       0 C     1.15     1.10
ff hot, low supply    ff       0.665       85 C    0.85     0.90
ss, passives low      ss       0.665       85 C    0.85     0.90
ff, passives high     ff       0.735       0 C     1.15     1.10
====================  =======  ==========  ======  =======  =======

The figures below are on the schematic netlists of the blocks, with nominal wire loads (cwire 0.15
fF) and no mismatch, run by hand outside CI (``signoff sim``). The frontend, headroom, dcloop and
mute rows, the benches that hold the DC loop, are from commit 78177ad (run folders build/me/x2 and
build/me/x3, six at a time), after the loop's OTA became a PMOS-input stage. The other rows are
from commit f12afc7 (build/me/x, eight at a time), whose blocks they share with 78177ad. The ss and
ff columns are the corners themselves, from the whole sign-off run on the same commit, and the
headroom and mute at ss and ff from ``signoff sim`` on that commit. A first pass on commit 650cb3d,
before the repairs of the landed lane, is summarised at the end. The DC loop's mid mode and its
stacked tail and fast mirror came later; the hand-written loop's headroom and dcloop rows were rerun
(below), the other rows were not.

Running a crossing
------------------

A crossing is a locked corner with ``--at``::

    signoff sim signoff/girta.toml frontend --corner ss --at temp=0 --at cwire=1.5e-16
    signoff sim signoff/girta.toml frontend --corner ff --at temp=85 --at vdd=0.665 --at cwire=1.5e-16

- Each parameter needs its own ``--at``. Written as ``--at temp=85,vdd=0.665`` the comma makes a
  list for temp, and signoff stops with ``SIGNOFF ERROR: at.temp takes numbers``.
- cwire is pinned on the frontend, dcloop and pi benches. Their doubled-wire rows would otherwise
  add a second run at 0.3 fF to every crossing.
- ``--at rfactor`` is refused unless the deck itself uses ``{rfactor}``. Every deck bench now has
  an on-die part that takes it (the 100 MOhm reference resistor, or the postamp's 50 ohm source
  in slicer_trim and sampler), so all four crossings run under signoff.

Results
-------

Limits are the rows of ``signoff/girta.limits.toml``, and headroom has own rows at tt, ss, ff and
ss cold in ``signoff/girta.toml``. The DC loop's peaking, the OTA gain and the front end's peaking
have design aims from the architecture and no row. Figures
that miss are in bold.

.. list-table::
   :header-rows: 1
   :widths: 22 12 9 9 11 11 11 11

   * - Figure
     - Limit
     - ss
     - ff
     - ss cold
     - ff hot, 0.665 V
     - ss, passives low
     - ff, passives high
   * - frontend zt_dbohm
     - >= 58
     - 58.86
     - 60.29
     - 61.08
     - **57.28**
     - **50.88**
     - 66.42
   * - frontend bw_ghz
     - >= 7.5
     - 9.50
     - 11.77
     - 10.13
     - 10.75
     - 9.85
     - 11.14
   * - frontend noise_pa
     - <= 25
     - 20.65
     - 15.38
     - 16.57
     - 19.30
     - **25.76**
     - 14.49
   * - frontend peaking_db
     - <= 1 (aim)
     - **2.08**
     - **6.14**
     - **3.41**
     - **3.58**
     - **1.39**
     - **6.71**
   * - headroom_mv
     - >= 50 (row)
     - **36.0**
     - 86.2
     - 52.5
     - **15.7**
     - **34.6**
     - **47.1**
   * - dcloop offset_mv
     - <= 10
     - 0.68
     - 1.05
     - 0.37
     - 1.47
     - 0.46
     - 1.41
   * - dcloop cutoff_mhz
     - <= 1
     - 0.17
     - 0.35
     - 0.20
     - 0.27
     - 0.12
     - 0.45
   * - dcloop settle_ns
     - <= 100
     - 35.5
     - 22.5
     - 48.5
     - 26.1
     - 29.9
     - 32.0
   * - dcloop settle_100ua_ns
     - none
     - 55.9
     - 14.9
     - 54.1
     - 31.0
     - 125.5
     - 11.8
   * - dcloop reset settle, 100 uA and 1 mA (ns)
     - none
     - 26.4, 92.5
     - 8.6, 50.9
     - 45.3, 122.4
     - 7.0, 65.7
     - 62.3, 161.6
     - 7.5, 36.0
   * - dcloop peaking_db
     - <= 1 (aim)
     - 0.40
     - 0.64
     - 0.51
     - 0.47
     - 0.22
     - **1.13**
   * - dcloop ota_gain
     - >= 50 (row)
     - 464
     - 401
     - 667
     - 282
     - 504
     - 377
   * - pi inl_deg
     - <= 15
     - 6.06
     - 9.46
     - 6.42
     - 6.80
     - 6.50
     - 9.91
   * - pi dnl_lsb
     - <= 1
     - 0.48
     - 0.92
     - 0.51
     - 0.55
     - 0.59
     - 0.98
   * - mute residue_mv
     - none
     - 3e-3
     - 3e-6
     - 5e-5
     - 9e-4
     - 4e-3
     - 7e-6
   * - pi_step lost_or_gained
     - 0
     -
     -
     - 0
     - 0
     - 0
     - 0
   * - slicer_trim step_mv
     - none
     -
     -
     - 1.44 (+-44.6)
     - 1.50 (+-46.5)
     - 1.49 (+-46.2)
     - 2.02 (+-62.7)
   * - sampler errors
     - 0
     -
     -
     - 0
     - 0
     - 0
     - 0
   * - sampler e1 setup, d0 hold (ps)
     - none
     -
     -
     - 28.9, 1.7
     - 30.2, 0.9
     - 28.1, 1.7
     - 30.8, 0.9

The slicer_trim row gives the mean step and, in brackets, the range in mV. Every trim was
monotonic, and each run finished inside the bench's limit, now 30 minutes (16.8 to 18.4 minutes
with eight runs at once). The sampler's setup and hold are read at half the supply.

The headroom row gives the worst FinFET of the front end at 0 and 1 mA. It has no row in CI, so
its ss and ff figures are from ``signoff sim headroom`` on the same commit. It is the drain end of
the OTA's load stack (Nlb32) at ss, the s2d tail Ntd at ff and at ff with passives high, the OTA
tail Nt1 at ss cold, the OTA load Nla32 at ff hot and the bias mirror Npc at ss with passives
low.

The DC loop is now hand-written with an NMOS fast path, and its headroom bench checks every
FinFET that carries bias in each loop mode (normal, mid and fast) at 0 and 1 mA. The headroom and
dcloop rows above are from that circuit: commit 2460c4b (ec56deb for dcloop at ss, ff and ss
cold), ``signoff sim signoff/girta.toml headroom`` and ``dcloop`` at each column, run folders
build/me/h15_* and build/me/dx_*. Worst device and mode at each column:

==================  ==========  ==========  ==========  ========================================
Column              Normal      Mid         Fast        Worst device
==================  ==========  ==========  ==========  ========================================
tt                  82.3        97.1        73.3        load xdc.xlbu.n10, fast, 1 mA
ss                  47.0        63.8        36.0        load xdc.xlbu.n10, fast, 1 mA
ff                  91.9        111.4       86.2        load xdc.xlbu.n10, fast, 1 mA
ss cold             74.4        52.5        75.3        mid tail xdc.ntm
ff hot, 0.665 V     20.8        42.8        15.7        load xdc.xlbu.n10, fast, 1 mA
ss, passives low    46.1        56.1        34.6        load xdc.xlbu.n10, fast, 1 mA
ff, passives high   60.0        59.8        47.1        fast tail xdc.nftl
==================  ==========  ==========  ==========  ========================================

Each cell is the worst of 0 and 1 mA. The loads' drain-end devices and the PMOS pair trade the same
room over temperature (doc/design_notes.rst); the shortfalls are pending (headroom and
crossed_corners). The frontend, mute, sampler and clock-path rows were not rerun on this circuit,
and the dcloop rows settle_100ua_ns and reset settle are from the earlier loop.

The bias mirror has since gone to 11 fins. On commit b1baabf every bias FinFET keeps 58.1 mV or
more at tt, ss, ff and the four crossings (schematic, ``signoff sim headroom`` at each, run
folders build/me/after), with Npc at 58.1 mV at ss with passives low where it had 41.2 mV.

The s2d's pair and tail were widened on commit c69d707, a branch commit that is not in the
history: 5a79b51 with the s2d change that landed as d4fb11a (doc/design_notes.rst). Its devices
were rerun at all six columns with ``signoff sim signoff/girta.toml headroom`` on that commit. The
tail Ntd has 155.3, 133.7, 155.2, 141.4, 187.4 and 59.9 mV (ss, ff, ss cold, ff hot, ss with
passives low, ff with passives high), and Nd1 and Nd2 have 211 mV or more. Ntd is still the worst
device at ff with passives high, so that cell is from c69d707. At ff the worst device on c69d707 is
the OTA load Nla32 at 103.0 mV, and the 78.6 mV cell is the old s2d tail.

Failures
--------

- **Transimpedance at ss with passives low: 50.88 dBOhm**, 7.1 dB under the row, and noise
  25.76 pA/rtHz. nb_cml now tracks 1/R, but the TIA's own gain follows its resistors (design
  review LR3, pending as transimpedance_passives). With passives high at ff it is 66.42 dBOhm, a
  spread of 15.5 dB (18.7 dB before).
- **Transimpedance at ff, 85 C and 0.665 V: 57.28 dBOhm.** The ff corner gives 60.29 dBOhm with
  the same resistors, so the heat and the low supply cost 3.0 dB. Kept on the pending list.
- **Front-end peaking over 1 dB** at every corner and crossing, 6.1 to 6.7 dB at ff. The wider
  booster lowered the input node and raised the RGC's bandwidth, so the postamp's degeneration
  zero now peaks the response. The bandwidth rows hold everywhere, and the model takes the
  measured transimpedance with its peaking at every corner. Kept printed (LR7).
- **Headroom under 50 mV at ss and at three crossings** on the hand-written DC loop: 36.0 mV at ss,
  15.7 mV at ff hot, 34.6 mV at ss with passives low and 47.1 mV at ff with passives high, mostly
  on the drain-end device of a load stack in fast mode at 1 mA (table above). Pending under
  headroom and crossed_corners.
- **Fast settle of 198 ns at ss cold**, fixed: the NMOS fast path settles in 48.5 ns there
  (dcloop on ec56deb), a row now (dc_fast_settle_ss_cold).
- **DC-loop peaking of 1.52 dB at ff with passives high** on the hand-written loop (dcloop on
  2460c4b), against the 1 dB aim (1.13 dB on the generated loop).
- The DC loop from reset now settles at ss with passives low (62.3 and 161.6 ns at 100 uA and
  1 mA, OTA gain 504, from 54), and the bench prints a plain statement, not a figure, for a
  transient that has not settled, so that run is no longer voided.

Doubled wire loads
------------------

Doubled wire loads (cwire 0.3 fF) stand in for a layout, since no analog block is drawn. From the
whole sign-off run on 78177ad, repeated to the last digit by the whole run on 7a1378c, transistors
with the lane's mismatched die, nominal beside doubled:

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - tt
     - ss
     - ff
   * - eye height (mV)
     - 105.0, 105.2
     - 89.8, 89.9
     - 96.7, 98.3
   * - sampling margin (ps)
     - 34.0, 33.2
     - 32.4, 35.2
     - 29.3, 32.6
   * - errors in bits
     - 0 in 264, 0 in 264
     - 0 in 264, 0 in 264
     - 0 in 264, 0 in 264
   * - energy (pJ/bit)
     - 0.868, 0.871
     - 0.657, 0.659
     - 1.193, 1.196
   * - interpolator code found
     - 60, 59
     - 58, 58
     - 59, 60
   * - transimpedance (dBOhm)
     - 60.38, not run
     - 58.86, 58.86
     - 60.29, not run
   * - bandwidth (GHz)
     - 10.82, not run
     - 9.50, 9.48
     - 11.77, not run
   * - input noise (pA/rtHz)
     - 16.54, not run
     - 20.65, 20.66
     - 15.38, not run
   * - fast settle (ns)
     - 54.8, 54.8
     - 80.3, 80.4
     - 30.0, 30.0
   * - INL (deg), DNL (LSB)
     - 7.00 and 0.58, 6.81 and 0.57
     - 6.06 and 0.48, 5.82 and 0.55
     - 9.46 and 0.92, 9.24 and 0.89
   * - slicer residual (mV)
     - 10.9, not run
     - 9.1, not run
     - 11.1, not run
   * - wake-up (ns, model)
     - 477, 477
     - 477, 477
     - 477, 477

The frontend bench holds its doubled-wire rows at ss only, and the slicer bench runs at nominal
wire loads only, so those cells were not run. The wake-up with doubled loads is the lane bench's
own model run on the characterisation made with doubled loads.

Input node sweep
----------------

``make input-sweep`` runs the frontend deck at ss with the TIA input's pad and wire capacitance at
1, 2 and 3 times nominal and the photodiode at 0.2, 0.3 and 0.4 pF (benches/input_sweep.sh), then
the model's eye from a characterisation of five of those points (benches/input_eye.sh, the lane
bench stopped after its 0 ppm model run, the mismatched die of seed 1). The figures come from the
tree of b794f7d, outside CI, and so include the PMOS-input DC loop of 78177ad. The first table is
from the schematic (frontend deck), and the eye and margin are from the model.

=====  =======  ========  ======  =========  =======
Pad    Diode    zt        bw      noise      peaking
(x)    (pF)     (dBOhm)   (GHz)   (pA/rtHz)  (dB)
=====  =======  ========  ======  =========  =======
1      0.2      58.86     10.68   19.27      2.24
1      0.3      58.86     9.50    20.65      2.08
1      0.4      58.86     8.53    22.40      1.89
2      0.2      58.86     10.33   19.71      1.76
2      0.3      58.86     9.27    20.95      1.64
2      0.4      58.86     8.42    22.66      1.49
3      0.2      58.86     9.93    20.30      1.31
3      0.3      58.86     8.97    21.48      1.22
3      0.4      58.86     8.19    23.25      1.11
=====  =======  ========  ======  =========  =======

Every point meets the transimpedance, bandwidth and noise rows. Transimpedance stays at 58.86
dBOhm, 0.86 dB above its 58 dBOhm row. Bandwidth falls and noise rises as either capacitance
grows, and peaking falls from 2.24 to 1.11 dB. The worst point, three times the pad with a 0.4 pF
photodiode, keeps 0.69 GHz of bandwidth to the 7.5 GHz row and 1.75 pA/rtHz of noise to the 25
pA/rtHz row. Against f12afc7 the noise is 0.16 to 0.20 pA/rtHz higher at every point, and the
bandwidth moves by 0.01 GHz at most. The first pass on 650cb3d missed bandwidth at 0.4 pF and noise
everywhere.

=====  =======  ==============  ==================  ====
Pad    Diode    Model eye (mV)  Model margin (ps)   Code
=====  =======  ==============  ==================  ====
1      0.2      91.5            34.8                59
1      0.3      91.7            31.4                58
1      0.4      91.4            34.8                61
2      0.3      91.4            36.8                61
3      0.3      90.9            36.5                63
=====  =======  ==============  ==================  ====

The eye at ss stays between 90.9 and 91.7 mV, lowest at three times the pad. The margin, 31.4 to
36.8 ps, moves with the code that the logic found, because the code is the sampling phase that the
CDR settled on, within its dither. The nominal point settled on code 58 and has the smallest
margin.

First pass on 650cb3d
---------------------

The same benches on commit 650cb3d, before the repairs, missed: transimpedance 56.98 dBOhm and
noise 26.09 pA/rtHz at ff hot, transimpedance 49.63 dBOhm and noise 33.45 pA/rtHz at ss with
passives low, headroom at every crossing (-39.2 mV at worst), DC-loop peaking of 1.05 to 2.59 dB
at three crossings, and slicer_trim's 20-minute limit at both temperature crossings (its trim was
monotonic, 1.44 and 1.50 mV a step, when run without the limit). signoff refused the passive
crossings of every deck bench then, and they were run on signoff's own decks by hand.
