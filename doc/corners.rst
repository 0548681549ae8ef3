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

Every figure below is from commit 650cb3d on the schematic netlists of the blocks, with nominal
wire loads (cwire 0.15 fF) and no mismatch. These runs are outside CI. The ss and ff columns are
the corners themselves, from the whole sign-off run on ffa622a, which has the same circuits and
benches.

Running a crossing
------------------

A crossing is a locked corner with ``--at``::

    signoff sim signoff/girta.toml frontend --corner ss --at temp=0 --at cwire=1.5e-16
    signoff sim signoff/girta.toml frontend --corner ff --at temp=85 --at vdd=0.665 --at cwire=1.5e-16

- Each parameter needs its own ``--at``. Written as ``--at temp=85,vdd=0.665`` the comma makes a
  list for temp, and signoff stops with ``SIGNOFF ERROR: at.temp takes numbers``.
- cwire is pinned on the frontend, dcloop and pi benches. Their doubled-wire rows would otherwise
  add a second run at 0.3 fF to every crossing.
- signoff refuses the passive crossings on every deck bench, because no deck uses ``{rfactor}``
  itself: ``SIGNOFF ERROR: the deck of bench frontend never uses {rfactor}, which this row or its
  corners set`` (likewise headroom, dcloop, mute, pi_step and slicer_trim). The pi bench is a
  command bench and runs them.
- For the refused crossings we ran ngspice on the deck that signoff writes for the cold ss or the
  hot ff crossing, with ``.temp``, vdd, rfactor and cfactor changed. signoff sets the parameters
  twice, ahead of the deck and after it, and both copies must change. The same edit that turns
  the cold ss deck back into ss repeats the ss row figures exactly (58.739 dBOhm, 8.170 GHz,
  27.473 pA/rtHz).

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
     - 58.74
     - 61.08
     - 61.90
     - **56.98**
     - **49.63**
     - 68.33
   * - frontend bw_ghz
     - >= 7.5
     - 8.17
     - 11.49
     - 9.49
     - 10.12
     - 8.30
     - 11.08
   * - frontend noise_pa
     - <= 25
     - **27.47**
     - 22.12
     - 22.90
     - **26.09**
     - **33.45**
     - 21.01
   * - frontend peaking_db
     - <= 1 (aim)
     - 0.72
     -
     - **2.07**
     - **1.81**
     - 0.19
     - **5.66**
   * - headroom_mv
     - >= 50 (aim)
     - **-16**
     -
     - **15.6**
     - **-18.8**
     - **-39.2**
     - **-7.6**
   * - dcloop offset_mv
     - <= 10
     - 2.90
     - 0.52
     - 1.31
     - 1.67
     - 5.15
     - 0.68
   * - dcloop cutoff_mhz
     - <= 1
     - 0.16
     - 0.51
     - 0.23
     - 0.32
     - 0.11
     - 0.53
   * - dcloop settle_ns
     - <= 100
     - 75.4
     - 31.5
     - 57.4
     - 44.2
     - 89.2
     - 40.2
   * - dcloop settle_100ua_ns
     - none
     - 105.8
     - 42.3
     - 75.7
     - 67.4
     - 124.7
     - 41.4
   * - dcloop peaking_db
     - <= 1 (aim)
     -
     -
     - **1.19**
     - **1.05**
     - 0.42
     - **2.59**
   * - dcloop ota_gain
     - >= 50 (aim)
     -
     -
     - 385
     - 205
     - 56
     - 816
   * - pi inl_deg
     - <= 15
     - 5.56
     - 8.07
     - 5.94
     - 6.71
     - 6.27
     - 7.00
   * - pi dnl_lsb
     - <= 1
     - 0.62
     - 0.66
     - 0.44
     - 0.58
     - 0.68
     - 0.62
   * - mute residue_mv
     - none
     -
     -
     - 0.49
     - 0.14
     - 0.03
     - 0.68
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
     - 1.44
     - 1.50
     - not run
     - not run

The pi bench does not print the interpolator's swing, so the 0.3 V aim for a CML clock is not
checked at any crossing. The sampler bench was not run at the crossings. It does not yet run clean
under ``signoff sim`` at tt, and one run takes over 20 minutes. The passive crossings of
slicer_trim were not run by hand either, since each takes about 23 minutes.

Failures
--------

- **Transimpedance at ss with passives low: 49.63 dBOhm**, 8.4 dB under the row, with noise at
  33.45 pA/rtHz. Every gain in the chain is set by a resistor while the tails mirror a fixed
  20 uA, so the gain follows the resistors (design review LR3). With passives high at ff it is
  68.33 dBOhm, a spread of 18.7 dB.
- **Transimpedance at ff, 85 C and 0.665 V: 56.98 dBOhm**, and noise 26.09 pA/rtHz. The ff
  corner gives 61.08 dBOhm with the same resistors, so the heat and the low supply cost 4.1 dB.
- **Noise at ss with passives low and at ff hot** misses the 25 pA/rtHz row, as it does at ss
  itself (27.47).
- **Front-end peaking over 1 dB** at cold ss (2.07 dB at 2.8 GHz), hot ff (1.81 dB at 3.8 GHz)
  and ff with passives high (5.66 dB at 4.2 GHz), against 0.72 dB at 1.9 GHz at ss. The peak
  grows with fast devices and high passives, and with passives low at ss the response has no
  high-frequency peak at all (design review LR7).
- **Headroom under 50 mV at every crossing.** Cold ss leaves 15.6 mV on the OTA's stage-1 pair
  (dc_loop Nb) and 35 mV on the bias PMOS outputs. Hot ff at 0.665 V puts the OTA's load stacks
  (Npa6, Npb6) at -18.8 mV. With passives low at ss the stage-1 pair falls to -39.2 mV, the stacks
  to -14.5 mV, the bias PMOS outputs to -5.7 mV and M1 of the TIA to 11.7 mV. With passives high
  at ff the s2d tail (Ntd) sits at -7.6 mV.
- **DC loop peaking over 1 dB** at cold ss (1.19 dB), hot ff (1.05 dB) and ff with passives
  high (2.59 dB), each at 1 mA against the loop-closed value at 100 MHz (design review LR4). The
  peak follows the OTA's gain, 2.59 dB at a gain of 816 and 0.42 dB at 56.
- **slicer_trim timed out at both temperature crossings.** It had measured 54 of its 63 codes at
  cold ss and 61 at hot ff when the bench's own limit of 20 minutes ran out, and signoff reports
  ``ngspice had not finished after 20 minutes``. The same decks run by ngspice without the limit
  took 23 minutes at cold ss, with a monotonic trim of 1.44 mV a step (1.09 to 1.72 mV) over -44.6
  to +44.6 mV, and 21 minutes at hot ff, with 1.50 mV a step (0.78 to 2.19 mV) over -46.5 to +46.5
  mV. The bench also drives the trim inputs at a fixed 0.7 V rather than at vdd, so they sit 35 mV
  above the supply at 0.665 V.
- The settle from 0 to 100 uA takes 124.7 ns at ss with passives low. It has no row, and the
  500 uA step of dc_fast_settle holds at 89.2 ns.

Doubled wire loads
------------------

