Lane simulation speed
=====================

The transistor lane (about 1,900 BSIM-CMG FinFETs) is the longest run of every sign-off, so we
measured where its time goes and cut it without changing a circuit. The figures below come from
ngspice 45 runs at tt on this machine, outside CI, with other runs sharing the cores, so CPU times
move by about 20% with the load. Newton iterations are the steadier measure. Every figure is from
the transistor schematics.

Where the time goes
-------------------

We cut the lane deck to 4 ns (50 bits, code 20) and read ngspice's ``rusage``:

===================  ====================  ====================
Part                 1 ps, Sparse          2 ps, KLU
===================  ====================  ====================
device load          276.2 s, 84%          162.7 s, 91%
factor               29.7 s                6.7 s
solve                8.6 s                 1.9 s
reorder              3.8 s                 0.1 s
truncation           7.9 s                 4.4 s
operating point      20 s, 773 iterations  8.6 s, 507 iterations
===================  ====================  ====================

- The model load costs about 21 ms a Newton iteration, about 11 us a FinFET, so the time is
  time points times iterations.
- The step limit sets every time point. No point is rejected even at 3 ps, so ``trtol`` cannot
  help.
- This ngspice build solves with Sparse 1.3 unless ``option klu`` is given. KLU cuts the matrix
  work fourfold. Its operating point matches Sparse within 0.4 uV at tt, ss and ff, after three
  singular-matrix warnings in gmin stepping. KLU stays out of every deck that runs ``.noise``.

What was tried
--------------

Each variant of the 4 ns deck against the 1 ps Sparse run. Postamp is the largest change of
v(pop) - v(pon) at the 37 rising edges of ck0 and ck180 after 1 ns, and edge the largest shift of
those edges at 0.35 V. We kept a setting only within 0.3 mV and 0.2 ps.

==========================================  ======  ======  ==========  ========  =======  =======
Setting                                     CPU s   s/bit   Iterations  Postamp   Edge     Kept
                                                                        mV        ps
==========================================  ======  ======  ==========  ========  =======  =======
1 ps, Sparse (the first lane)               330.5   6.61    13088       ref       ref
2 ps                                        215.9   4.32    8006        0.086     0.130    yes
2 ps, KLU                                   178.8   3.58    8003        0.087     0.130    chosen
1.5 ps, KLU                                 240.6   4.81    9713        0.030     0.068    yes
2.5 ps, KLU                                 187.5   3.75    6863        0.140     0.234    no
3 ps                                        150.2   3.00    5913        0.216     0.356    no
2 ps, KLU, reltol 2e-3                      199.3   3.99    7819        0.086     0.130    no gain
2 ps, KLU, looser abstol, vntol, chgtol     212.5   4.25    7825        0.087     0.130    no gain
2 ps, KLU, gear                             213.9   4.28    8130        0.481     0.108    no
2 ps print step, KLU                        165.9   3.32    7999        0.087     0.130    no effect
==========================================  ======  ======  ==========  ========  =======  =======

At ss and ff the chosen setting moves the postamp by 0.016 and 0.196 mV and the edges by 0.117
and 0.141 ps against 1 ps with Sparse.

Whole lane
----------

Both settings ran side by side through ``signoff sim`` at tt, on the code that the first lane's
own characterisation chose (36), before the lane took its code from the logic:

=====================  =======  ======  ======  ====  ========  =========
Setting                CPU s    s/bit   Errors  Bits  Eye mV    Margin ps
=====================  =======  ======  ======  ====  ========  =========
1 ps, Sparse           1995.3   6.62    0       264   109.68    28.41
2 ps, KLU              1121.3   3.72    0       264   109.24    28.33
=====================  =======  ======  ======  ====  ========  =========

The eye moves by 0.44 mV and the margin by 0.08 ps, inside the 2 mV and 1 ps held to. The lane
bench now runs 2 ps with KLU by default (``LANE_MAX_STEP``, ``LANE_OPTIONS``). The target of 3.5
CPU seconds a bit was met only on a lightly loaded machine (3.36 to 3.72 s/bit for the same
setting), so we record it as about 3.6.
