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

The figures below are from commit f12afc7 on the schematic netlists of the blocks, with nominal
wire loads (cwire 0.15 fF) and no mismatch, run by hand outside CI (``signoff sim`` in
build/me/x, eight at a time). The ss and ff columns are the corners themselves, from the whole
sign-off run on the same commit. A first pass on commit 650cb3d, before the repairs of the
landed lane, is summarised at the end.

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

Limits are the rows of ``signoff/girta.limits.toml``. The headroom, the DC loop's peaking, the
OTA gain and the front end's peaking have design aims from the architecture and no row. Figures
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
     - **50.90**
     - 66.41
   * - frontend bw_ghz
     - >= 7.5
     - 9.50
     - 11.77
     - 10.13
     - 10.74
     - 9.84
     - 11.14
   * - frontend noise_pa
     - <= 25
     - 20.46
     - 14.99
     - 16.32
     - 19.07
     - **25.59**
     - 14.08
   * - frontend peaking_db
     - <= 1 (aim)
     - **2.07**
     - **6.13**
     - **3.41**
     - **3.56**
     - **1.38**
     - **6.70**
   * - headroom_mv
     - >= 50 (aim)
     - **-14.6**
     - 78.4
     - **11.7**
     - **-19.6**
     - **-40.1**
     - **11.5**
   * - dcloop offset_mv
     - <= 10
     - 3.27
     - 0.54
     - 1.44
     - 1.95
     - 6.65 (run voided)
     - 0.61
   * - dcloop cutoff_mhz
     - <= 1
     - 0.16
     - 0.54
     - 0.25
     - 0.33
     - 0.11 (run voided)
     - 0.62
   * - dcloop settle_ns
     - <= 100
     - 62.6
     - 26.2
     - 44.5
     - 37.0
     - 73.5 (run voided)
     - 33.4
   * - dcloop settle_100ua_ns
     - none
     - 102.5
     - 41.6
     - 68.7
     - 67.8
     - 122.7
     - 38.8
   * - dcloop reset settle, 100 uA and 1 mA (ns)
     - none
     - 70.9, 66.7
     - 34.3, 29.0
     - 51.1, 48.0
     - 52.3, 37.1
     - **not within 5 uA by 300 ns**
     - 29.1, 38.9
   * - dcloop peaking_db
     - <= 1 (aim)
     - 0.31
     - 0.56
     - 0.43
     - 0.39
     - 0.16
     - 0.95
   * - dcloop ota_gain
     - >= 50 (aim)
     - 156
     - 726
     - 349
     - 201
     - 54
     - 809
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
     -
     -
     - 6e-5
     - 8e-4
     - 3e-3
     - 1e-6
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
its ss and ff figures are from ``signoff sim headroom`` on the same commit. At ff and at the
crossings it is the DC loop's OTA (Na, Nb, Npa6, Npb6), except at ff with passives high, where it
is the s2d tail Ntd.

Failures
--------

- **Transimpedance at ss with passives low: 50.90 dBOhm**, 7.1 dB under the row, and noise
  25.59 pA/rtHz. nb_cml now tracks 1/R, but the TIA's own gain follows its resistors (design
  review LR3, pending as transimpedance_passives). With passives high at ff it is 66.41 dBOhm, a
  spread of 15.5 dB (18.7 dB before).
- **Transimpedance at ff, 85 C and 0.665 V: 57.28 dBOhm.** The ff corner gives 60.29 dBOhm with
  the same resistors, so the heat and the low supply cost 3.0 dB. Kept on the pending list.
- **Front-end peaking over 1 dB** at every corner and crossing, 6.1 to 6.7 dB at ff. The wider
  booster lowered the input node and raised the RGC's bandwidth, so the postamp's degeneration
  zero now peaks the response. The bandwidth rows hold everywhere, and the model takes the
  measured transimpedance with its peaking at every corner. Kept printed (LR7).
- **OTA headroom under 50 mV** at ss and at three crossings (-14.6 mV at ss, -40.1 mV at ss with passives low),
  and the s2d tail at 11.5 mV at ff with passives high. Pending as headroom_ss.
- **The DC loop from reset does not settle within 300 ns at ss with passives low.** With an OTA
  gain of 54 the sink is still more than 5 uA from its final value at 300 ns at 100 uA and 1 mA.
  The bench then prints the figure as words, and the same path makes ngspice warn ("upper limit
  300001 should be 300000"), which voids the run under signoff, so the row figures of that run
  (read from its log above) are not judged. Both are pending under crossed_corners.

Doubled wire loads
------------------

Doubled wire loads (cwire 0.3 fF) stand in for a layout, since no analog block is drawn. From the
whole sign-off run on f12afc7, transistors with the lane's mismatched die, nominal beside doubled:

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - tt
     - ss
     - ff
   * - eye height (mV)
     - 104.6, 104.9
     - 89.8, 89.9
     - 97.2, 97.2
   * - sampling margin (ps)
     - 30.0, 29.0
     - 32.9, 32.8
     - 30.0, 29.0
   * - errors in bits
     - 0 in 264, 0 in 264
     - 0 in 264, 0 in 264
     - 0 in 264, 0 in 264
   * - energy (pJ/bit)
     - 0.868, 0.871
     - 0.657, 0.660
     - 1.194, 1.197
   * - interpolator code found
     - 59, 58
     - 59, 58
     - 60, 59
   * - transimpedance (dBOhm)
     - 60.38, not run
     - 58.86, 58.86
     - 60.29, not run
   * - bandwidth (GHz)
     - 10.82, not run
     - 9.50, 9.47
     - 11.77, not run
   * - input noise (pA/rtHz)
     - 16.25, not run
     - 20.46, 20.47
     - 14.99, not run
   * - fast settle (ns)
     - 36.5, 36.4
     - 62.6, 62.6
     - 26.2, 26.2
   * - INL (deg), DNL (LSB)
     - 7.00 and 0.58, 6.81 and 0.57
     - 6.06 and 0.48, 5.82 and 0.55
     - 9.46 and 0.92, 9.24 and 0.89
   * - slicer residual (mV)
     - 19.6, not run
     - 17.6, not run
     - 22.4, not run
   * - wake-up (ns, model)
     - 477, 477
     - 477, 477
     - 477, 518

The frontend bench holds its doubled-wire rows at ss only, and the slicer bench runs at nominal
wire loads only, so those cells were not run. The wake-up with doubled loads is the lane bench's
own model run on the characterisation made with doubled loads.

Input node sweep
----------------

``make input-sweep`` runs the frontend deck at ss with the TIA input's pad and wire capacitance at
1, 2 and 3 times nominal and the photodiode at 0.2, 0.3 and 0.4 pF (benches/input_sweep.sh), then
the model's eye from a characterisation of five of those points (benches/input_eye.sh, the lane
bench stopped after its 0 ppm model run, the mismatched die of seed 1). Commit f12afc7, schematic
and model, outside CI:

=====  =======  ========  ======  =========  =======
Pad    Diode    zt        bw      noise      peaking
(x)    (pF)     (dBOhm)   (GHz)   (pA/rtHz)  (dB)
=====  =======  ========  ======  =========  =======
1      0.2      58.86     10.68   19.07      2.23
1      0.3      58.86     9.50    20.46      2.07
1      0.4      58.87     8.53    22.23      1.88
2      0.2      58.86     10.32   19.52      1.75
2      0.3      58.86     9.27    20.77      1.64
2      0.4      58.86     8.41    22.49      1.48
3      0.2      58.86     9.93    20.11      1.30
3      0.3      58.86     8.97    21.31      1.22
3      0.4      58.86     8.18    23.09      1.10
=====  =======  ========  ======  =========  =======

Every point meets the transimpedance, bandwidth and noise rows. The worst, three times the pad
with a 0.4 pF photodiode, keeps 0.68 GHz of bandwidth and 1.9 pA/rtHz of noise to its rows. The
first pass on 650cb3d missed bandwidth at 0.4 pF and noise everywhere.

=====  =======  ==============  ==================  ====
Pad    Diode    Model eye (mV)  Model margin (ps)   Code
=====  =======  ==============  ==================  ====
1      0.2      91.7            34.0                58
1      0.3      91.7            32.1                59
1      0.4      91.7            29.9                60
2      0.3      91.4            34.5                61
3      0.3      91.5            32.5                61
=====  =======  ==============  ==================  ====

The eye at ss barely moves, because the postamp's peaking makes up for the slower input. The
margin moves with the code that the logic found, since the code is the sampling phase that the
CDR settled on, within its dither.

First pass on 650cb3d
---------------------

The same benches on commit 650cb3d, before the repairs, missed: transimpedance 56.98 dBOhm and
noise 26.09 pA/rtHz at ff hot, transimpedance 49.63 dBOhm and noise 33.45 pA/rtHz at ss with
passives low, headroom at every crossing (-39.2 mV at worst), DC-loop peaking of 1.05 to 2.59 dB
at three crossings, and slicer_trim's 20-minute limit at both temperature crossings (its trim was
monotonic, 1.44 and 1.50 mV a step, when run without the limit). signoff refused the passive
crossings of every deck bench then, and they were run on signoff's own decks by hand.
