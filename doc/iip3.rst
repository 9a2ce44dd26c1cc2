Two-tone intercept
==================

Note that the figures of these notes come from runs of the design of commit
0b1d829 and earlier (a 0.9 mA reference at Rin = 25 ohm). The sign-off run of
commit adcdf88 gives -8.5 dBm to -14.0 dBm at four corners and no figure at
slow_cold_hbt_bcs, where IM3 stood 19.7 dB over the floor of the run, under
the 20 dB that the bench asks. The other runs of these notes were not
repeated for it.

The bench benches/iip3.sp measures the input third-order intercept of lna
near f0. It drives the block from the same 50 ohm source, ideal balun, input
network, emitter bondwires and mixer load as the small-signal bench, and it
takes every off-die element from build/bench.param. Two sine sources in series
with the source resistor make the tones, and a transient from the operating
point gives the differential output, which the control block analyses.

Tones and level
---------------

======================  ==================  ====================================
parameter               value               use
======================  ==================  ====================================
lower tone f1           f0 - 2.5 MHz        1572.5 MHz
upper tone f2           f0 + 2.5 MHz        1577.5 MHz
tone_dbm                -50 dBm             available power of each tone
tone_peak               2 mV                open-circuit peak of each tone
settle_time             600 ns              run before the window
window                  400 ns              one period of 2.5 MHz
steps_per_period        40                  fixed step, 15.87 ps
======================  ==================  ====================================

The tones, their products 2f1 - f2 and 2f2 - f1 and every other mixing
product lie on a grid of 2.5 MHz, and f0 is 630 steps of that grid. A window
of 400 ns therefore holds a whole number of periods of all of them, and of the
step.

We chose -50 dBm because the products are about 60 dB under the tones there,
about 30 dB over the floor of the run, and some 30 dB under the intercept. At
-30 dBm the collector current of each tone is about as large as the bias
current of Q1 (0.89 mA), and the fundamental has compressed by about 0.6 dB.

The bias of the base moves when the tones start, because the input rectifies,
and it settles with a time constant of about 200 ns. The drift leaks from the tones into the neighbouring bins, so we
wait 600 ns before the window opens. With 1.4 us of settling the intercept
moved by 0.004 dB at tt and by 0.003 dB at slow_cold_hbt_bcs.

Step control
------------

The transient runs with a maximum step of one fortieth of the RF period and
with trtol = 1e4, which keeps every step at that maximum. The output is then
interpolated onto a grid of the same step, starting at the window. With the
usual step control the step follows the beat of the tones, and the linear
interpolation onto the grid then writes a product of its own into the IM3 bins.
The fixed step makes the interpolation the same at every point, so it scales
the tones and the products alike. reltol is 1e-5, vntol 1e-7 and abstol
1e-13.

We ran the deck that signoff wrote for tt on the schematic with ngspice alone
and with the options changed, at -50 dBm:

============================================  ============
step control and tolerances                   iip3, dBm
============================================  ============
truncation error, reltol 1e-5                 -20.13
truncation error, reltol 1e-6                 -19.28
truncation error, reltol 1e-5, step T/80      -19.55
fixed step T/40, reltol 1e-5 (the bench)      -19.55
fixed step T/40, reltol 1e-6, vntol 1e-8      -19.55
fixed step T/80, reltol 1e-5                  -19.56
============================================  ============

Solver
------

The kit's spiceinit leaves ngspice on its Sparse 1.3 solver, and the bench
turns KLU on with ``.options klu``. On the extracted netlist a run with Sparse
took 608 s to 1118 s of one core in the sign-off of ``.ci/run`` at commit
20eb80c (two runs at a time on two cores), and the six runs 4480 s in all.
``signoff sim -j 2 signoff/lna.toml iip3`` on a tree of commit be49032 with
the KLU option added took 602 s of processor time for all six corners, on two
cores while four other ngspice runs shared the machine. At tt, with the two
solvers run side by side on a tree of be49032 (``signoff sim signoff/lna.toml
iip3 --corner tt``, each on a core of its own, six runs on the machine),
Sparse took 709 s and KLU 96 s of processor time. The figures of the six-corner
runs:

==================  ==========  ==========  ==========  ==========  ==========
corner              floor       floor       margin      iip3        iip3
                    Sparse      KLU         KLU         Sparse      KLU
                    dBV         dBV         dB          dBm         dBm
==================  ==========  ==========  ==========  ==========  ==========
tt                  -143.458    -143.444    28.99       -10.8924    -10.8924
slow_cold           -137.537    -137.532    28.93       -14.0060    -14.0060
fast_hot            -143.544    -143.546    24.77       -8.5526     -8.5528
fast_hot_hbt_wcs    -147.472    -147.492    30.00       -10.2021    -10.2019
slow_cold_hbt_bcs   -123.439    -123.440    19.65       none        none
slow_cold_2v625     -137.917    -137.918    29.04       -13.8125    -13.8125
==================  ==========  ==========  ==========  ==========  ==========

The tones and products agree to 0.001 dB and the floors to 0.02 dB. In the
sign-off of ``.ci/run`` at commit 994ab44, the first with KLU, the six runs
took 553 s of processor time together, from the times of their run folders,
and gave the same figures as the KLU column. At
slow_cold_hbt_bcs both runs give IM3 19.65 dB over the floor, so neither
prints an intercept there.

Measurement
-----------

The last point of the grid is dropped, so the remaining 25200 points span
exactly the window. For each frequency f the control block takes a single-bin
DFT of the differential output v(outp) - v(outn):

  a = 2 mean(v cos 2 pi f t),  b = 2 mean(v sin 2 pi f t)

and the level (a^2 + b^2)/2 in dBV rms. It reads the bins at f1 and f2
(fund_lower_dbv, fund_upper_dbv) and at 2f1 - f2 and 2f2 - f1 (im3_lower_dbv,
im3_upper_dbv). The bins at f0 and at f0 -/+ 5 MHz hold no mixing product of
any order, so their summed power is the floor of the run (floor_dbv).

The fundamental and IM3 are each the mean in dB of the lower and the upper
side. With Pin the available power of each tone from the source,
Vpeak^2/(8 Rs) for an open-circuit peak Vpeak:

  iip3_dbm = Pin + (Pfund - PIM3)/2

The bench prints im3_dbc = PIM3 - Pfund and im3_margin_db = PIM3 - floor_dbv.
It prints no iip3_dbm, so that the row has no value, when the window is not a
whole number of periods of the grid and of the step, when f0 is off the grid,
or when IM3 is less than 20 dB over the floor (a NaN included). The lower IM3
is 0.5 to 4.7 dB higher than the upper one at every corner, so the intercept of
the lower side alone is 0.1 to 1.2 dB under the mean.

Figures
-------

``signoff sim signoff/lna.toml iip3 --schematic -j 2`` at commit f576af9 gave:

==================  ========  ========  =========  ========  =========
corner              fund      IM3       floor      margin    iip3
                    dBV       dBV       dBV        dB        dBm
==================  ========  ========  =========  ========  =========
tt                  -38.79    -99.68    -129.24    29.6      -19.55
slow_cold           -39.28    -96.23    -122.86    26.6      -21.53
fast_hot            -38.38    -102.40   -131.44    29.0      -17.99
fast_hot_hbt_wcs    -40.48    -108.16   -147.02    38.9      -16.16
slow_cold_hbt_bcs   -37.71    -91.13    -114.37    23.2      -23.29
==================  ========  ========  =========  ========  =========

The intercept is lowest at slow_cold_hbt_bcs, where the gain is highest, and
its margin over the floor is the smallest there. The five runs took 3 min 9 s
with two in parallel (5 min 15 s of processor time), and one run at tt alone
took 1 min 17 s.

The stretch row iip3 runs the bench on the extracted netlist at every corner.
``signoff run signoff/lna.toml`` at commit 46b92ad gave:

==================  ========  =========  ========  =========
corner              IM3       floor      margin    iip3
                    dBc       dBV        dB        dBm
==================  ========  =========  ========  =========
tt                  -61.44    -129.91    29.5      -19.28
slow_cold           -57.56    -123.78    26.6      -21.22
fast_hot            -64.46    -131.82    28.9      -17.77
fast_hot_hbt_wcs    -68.20    -147.90    38.9      -15.90
slow_cold_hbt_bcs   -53.79    -114.67    23.1      -23.11
==================  ========  =========  ========  =========

The extracted intercept lies 0.2 to 0.4 dB above the schematic one at every
corner.

Two-level study
---------------

``signoff sim signoff/lna.toml iip3 --schematic --corner tt --at
tone_dbm=-60,-55,-50,-45,-40,-30 -j 2`` runs the bench at six levels. The
fundamental and IM3 are the means of the two sides.

=========  ========  ========  ========  ========  ==========
Pin        fund      IM3       IM3       margin    one-level
dBm        dBV       dBV       dBc       dB        iip3, dBm
=========  ========  ========  ========  ========  ==========
-60        -48.78    -130.86   -82.08    24.1      -18.96
-55        -43.78    -114.75   -70.97    29.4      -19.52
-50        -38.79    -99.68    -60.90    29.6      -19.55
-45        -33.80    -84.83    -51.02    29.2      -19.49
-40        -28.86    -70.30    -41.44    28.8      -19.28
-30        -19.46    -44.88    -25.42    26.0      -17.29
=========  ========  ========  ========  ========  ==========

For a pair of levels 10 dB apart, the two-level intercept is where the line
through the two fundamental points meets the line through the two IM3 points.
The one-level intercept in the table below is that of the lower level.

============  ==========  ==========  ===========  ============  ==========
levels        fund slope  IM3 slope   two-level    one-level     difference
dBm           dB/dB       dB/dB       iip3, dBm    iip3, dBm     dB
============  ==========  ==========  ===========  ============  ==========
-55, -45      1.00        2.99        -19.42       -19.52        0.10
-50, -40      0.99        2.94        -18.70       -19.55        0.85
-60, -50      1.00        3.12        -21.25       -18.96        2.29
-40, -30      0.94        2.54        -14.13       -19.28        5.15
============  ==========  ==========  ===========  ============  ==========

The pair -55 and -45 dBm, which brackets the bench's level, has an IM3 slope
of 2.99 dB/dB, and its two-level intercept is 0.10 dB from the one-level
intercept at -55 dBm and 0.13 dB from the one at -50 dBm. The one-level
intercept is flat within 0.07 dB from -55 to -45 dBm.

- The pair -50 and -40 dBm still holds the slope and the 1 dB agreement, but
  at -40 dBm the fundamental has begun to compress.
- At -30 dBm the block is no longer weakly nonlinear (slope 2.54).
- At -60 dBm IM3 is only 24 dB over the floor, and it depends on the solver.
  With reltol 1e-6 and vntol 1e-8 the one-level intercept there is -19.53 dBm,
  and with a step of T/80 it is -19.43 dBm, against -18.96 dBm with the
  bench's settings. The pair -60 and -50 dBm fails the agreement for this
  reason, so -60 dBm is too low a level for this bench. At -50 dBm the same
  changes move the intercept by less than 0.01 dB.

Test cases
----------

The decks tests/cases/iip3_*.sp include benches/iip3.sp and replace lna by an
ideal amplifier. The input network is shorted and each input is terminated in
25 ohm, so the differential input is half the open-circuit voltage of the
source. The output is x - 4/3 x^3 of that input, so the intercept is 1 V peak
at the input, 10 mW or +10 dBm available from the source. The cases run at
-30 dBm, where IM3 is 1 uV peak. They need build/bench.param (``make emit``)
and run with ngspice alone, for example ``ngspice -b
tests/cases/iip3_ideal.sp``. tests/iip3_cases.sh runs all of them in
``make test``; it holds the ideal cases to 10.0 dBm within 0.05 dB and
requires no figure from the others.

==================  ===========================================  ====================
case                change                                       prints
==================  ===========================================  ====================
iip3_ideal          none                                         iip3_dbm = 9.996
iip3_floor_pass     spur at f0, 20.1 dB under IM3                iip3_dbm = 9.996
iip3_floor_low      spur at f0 - 5 MHz, 19.9 dB under IM3        no iip3_dbm
iip3_floor_high     spur at f0 + 5 MHz, 19.9 dB under IM3        no iip3_dbm
iip3_window         window of 300 ns                             no iip3_dbm
iip3_samples        40.001 steps a period                        no iip3_dbm
iip3_off_grid       f0 = 1.576 GHz                               no iip3_dbm
iip3_dead           no output                                    no iip3_dbm
==================  ===========================================  ====================
