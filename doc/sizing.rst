Sizing tables
=============

The tables in ``char/`` hold one-fin device data and CMOS inverter delays of the ASAP7 lvt
FinFETs at tt (7nm_TT.pm, 25 C, 0.7 V). ``char/characterise.sh`` generates all three from
``char/devices.sp`` and ``char/inverter.sp`` and names itself in each table's first line. The
committed tables come from its run in build/channel/char. Every figure is from the models, with
the junction areas of one fin (``adej``, ``asej``, ``pdej``, ``psej``) on each device.

Device tables
-------------

``char/nmos_lvt.csv`` and ``char/pmos_lvt.csv`` sweep VGS from 0 to 0.7 V in 25 mV steps at VDS
of 0.1, 0.2, 0.35, 0.5 and 0.7 V. The pmos columns are magnitudes.

============  ===============================================
Column        Meaning
============  ===============================================
vds_v         drain-source voltage
vgs_v         gate-source voltage
id_ua         drain current per fin
gm_us         transconductance per fin
gm_id_per_v   gm/ID
gds_us        output conductance per fin
gm_gds        intrinsic gain
cgg_af        gate capacitance per fin (all terminals AC grounded)
cdd_af        drain capacitance per fin, junction included
ft_ghz        gm / (2 pi Cgg)
vth_v         threshold voltage
============  ===============================================

Selected rows at VDS 0.35 V:

=========  ====  =======  ========  =====  ==========  ========
Device     VGS   ID (uA)  gm (uS)   gm/ID  gm/gds      fT (GHz)
=========  ====  =======  ========  =====  ==========  ========
nmos_lvt   0.40  9.98     90.3      9.06   26.0        308
nmos_lvt   0.45  14.7     97.9      6.66   17.5        309
nmos_lvt   0.50  19.7     99.6      5.06   11.3        294
pmos_lvt   0.45  10.8     77.1      7.17   10.1        242
pmos_lvt   0.70  29.6     62.7      2.12   1.66        163
=========  ====  =======  ========  =====  ==========  ========

Blocks are sized by gm/ID. We pick gm/ID from the job of the device (about 8 to 10 per volt for
gain and noise, 4 to 6 for speed), read the current per fin at that gm/ID and the expected VDS,
and divide the block's current by it for the fin count. gm then follows as gm/ID times ID, Cgg
and Cdd as the fin count times the table's values, and the pole and gain from those. Note that
gm per fin peaks near 0.5 V for the nmos, so more overdrive buys no transconductance, and that
gm/gds falls below 10 above VGS 0.5 V at VDS 0.35 V.

Inverter table
--------------

``char/inverter_delay.csv`` gives the delay of an inverter with equal nmos and pmos fin counts
(1, 2, 4, 8, 16) into a load of 1, 2, 5, 10 and 20 fF, driven by 10 ps input ramps. Delays are
at 50% (tphl, tplh and their mean), edges from 20 to 80%. The delay depends on the ratio of load
to fins, because the device's own capacitance scales with it too: 1 fin into 1 fF gives 12.9 ps,
as do 2 fins into 2 fF. Clock buffers, the divider and the demux latches take their fin counts
from the mean delay and edge at their real load.

Regenerate with ``bash char/characterise.sh`` (about 30 s, one ngspice thread).
