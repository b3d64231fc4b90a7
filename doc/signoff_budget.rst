===============
Sign-off Budget
===============

1 Design
========

``signoff run signoff/ldo.toml`` simulates every bench of the sign-off
configuration on the extracted layout at nine corners, 430 runs in all, 160 of
them mismatch samples of the dc bench. CI must end within 60 minutes on two
cores, and the sign-off may take 30 minutes of that with the faults still to
come. Each run is therefore made cheap by its own settings, not by fewer
corners, points or samples.

The bench settings that set the cost are listed below.

=========  ======================================================================
Bench      Setting
=========  ======================================================================
dc         guarded operating point, the same guard as the loop and step benches
loop       guarded operating point and two AC sweeps
step       transient with reltol 1e-4 and trtol 1, step up to 1 us
startup    transient from 0 V with reltol 1e-4 and trtol 1, step up to 1 us
enable     as startup
vinstep    as startup
=========  ======================================================================

The dc bench used to power the cell up over 300 us. Since the startup bench
shows a live start at every corner and VIN, the operating point is solved
directly, and the guard refuses a point off the rails, off the divider ratio
or not at rest, so a false point fails the row instead of passing it.
tests/dc.test compares the bench with a power-up of 600 us at tt, 27 C, VIN
1.8 V and 1 uA.

2 Step size
===========

The transient benches used to cap the step at 5 ns (step) or 10 ns (startup,
enable, vinstep). Free steps at the default tolerances read the fast dips up
to 16 mV low, because the truncation-error control does not see them, and so
did the capped steps by a smaller amount. The figures below compare the new
settings with the old caps and with a cap of 1 ns, on the extracted decks of
the sign-off run at the worst corner of each row. Each run was made with
``ngspice -b run.sp`` on a copy of the run folder with only the tran line
changed.

.. table::

   ====================================  ===============  ==========  ==========  ==========
   Deck                                  Figure           Old cap     New         1 ns cap
   ====================================  ===============  ==========  ==========  ==========
   step, ff_hot_rchigh, 0 pF, 1.8 V      undershoot_mv    164.277     166.353     166.670
   step, ff_hot_rchigh, 0 pF, 1.8 V      overshoot_mv     309.678     309.146     309.659
   step, ff_hot_rchigh, 0 pF, 1.8 V      settle_us        7.914       7.882       7.913
   step, ff_hot_rchigh, 50 pF, 1.8 V     undershoot_mv    154.095     153.744     154.275
   step, ff_hot_rchigh, 50 pF, 1.8 V     overshoot_mv     218.043     218.107     217.996
   step, ff_hot_rchigh, 50 pF, 1.8 V     settle_us        13.571      13.600      13.568
   step, tt, 0 pF, 1.8 V                 undershoot_mv    121.709     125.948     126.481
   vinstep, ff_hot_rchigh, 200 uA, 1.5   peak_v           1.7235      1.7849      1.7870
   startup, ff_hot_rchigh, 3.3 V         peak_v           1.2030      1.2030      not run
   enable, ff_hot_rchigh, 10 us, 3.3 V   peak_v           1.20299     1.20299     not run
   ====================================  ===============  ==========  ==========  ==========

The new settings agree with the 1 ns runs within 0.6 mV, 2.1 mV on the VIN
step peak and 0.04 us. Against the old caps they agree within 1 mV and
0.2 us at the settling row's worst corner (50 pF), but not at the undershoot
row's worst corner, where the 5 ns cap read 2.1 mV low, nor at tt, where it
read 4.8 mV low, nor on the VIN step, where the 10 ns cap read 61 mV low.
There the old figures were the wrong ones. The VIN step run at 5 ns gave
1.7676 V and at 2 ns 1.7841 V, which converge on the 1 ns figure.

The sign-off figures moved as listed below, between the run of the start-up
repair and the run of this change, at the same layout.

==================  ======================================  ==========
Row                 Largest change and where                Worst now
==================  ======================================  ==========
undershoot          +4.24 mV, tt, 0 pF, 1.8 V               166.35 mV
vin_step_peak       +61.4 mV, ff_hot_rchigh, 200 uA, 1.5    1.7849 V
vout                0.55 mV, ss_cold_rclow, 200 uA, 1.8 V   1.1973 V
quiescent           0.26 nA, ss_cold, 1.8 V                 2.6997 uA
settling            0.093 us, ss_hot, 50 pF, 3.3 V          13.60 us
phase_margin        none                                    64.43 deg
startup_peak        none                                    1.2030 V
startup_en_peak     none                                    1.2030 V
==================  ======================================  ==========

3 Budget
========

``make bench-ci`` runs the sign-off of .ci/run on cores 0 and 1 (``taskset
-c 0,1``) and prints each bench's run count and seconds, the seconds being the
sum of its runs' times from deck to log. Its figures are given in the README,
Section 3.
