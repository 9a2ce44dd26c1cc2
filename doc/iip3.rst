Two-tone intercept
==================

The bench benches/iip3.sp measures the input third-order intercept of lna
near f0. It drives the block from the same 50 ohm source, ideal balun, input
network, emitter bondwires and mixer load as the small-signal bench, and it
takes every off-die element from build/bench.param. Two sine sources in series
with the source resistor make the tones, and a transient from the operating
point gives the differential output, which the control block analyses in two
windows of 400 ns, the second one beat after the first. Comparing the two
windows takes the drift of the base bias out of the bins, so the first window
can open 100 ns after the tones start.

Tones and level
---------------

======================  ==================  ====================================
parameter               value               use
======================  ==================  ====================================
lower tone f1           f0 - 2.5 MHz        1572.5 MHz
upper tone f2           f0 + 2.5 MHz        1577.5 MHz
tone_dbm                -50 dBm             available power of each tone
tone_peak               2 mV                open-circuit peak of each tone
settle_time             100 ns              run before window A
beat                    200 ns              1/(f2 - f1), window B after A
window                  400 ns              one period of 2.5 MHz
stop time               700 ns              end of window B
steps_per_period        20                  fixed step, 31.75 ps
======================  ==================  ====================================

The tones, their products 2f1 - f2 and 2f2 - f1 and every other mixing
product lie on a grid of 2.5 MHz, and f0 is 630 steps of that grid. A window
of 400 ns therefore holds a whole number of periods of all of them, and of the
step, and so does the shift of 200 ns between the windows.

At -50 dBm the products lie 69 dB (slow_cold_hbt_bcs) to 83 dB (fast_hot)
under the tones, and the tones lie 34.5 dB or more under the intercept.

Drift of the base bias
----------------------

The bias of the base moves when the tones start, because the input rectifies.
It settles with a single time constant, 130 ns at tt and 290 ns at
slow_cold_hbt_bcs, and the gain follows it. In one window the drift spreads
the tones into the neighbouring bins. At slow_cold_hbt_bcs the floor of a
single window comes within 20 dB of IM3 until the window opens some 650 ns
after the tones start, and the previous bench, which waited 600 ns, printed no
intercept there (19.65 dB).

For a single decay, the leakage of a tone into bin k of a window that starts
one beat later is r times as large, where r is the decay over one beat, and its
sign is (-1)^(k+1) against the first window (the phase is taken from absolute
time, and the tones lie on odd bins). The bench therefore forms each bin as

  X = (X_B - s r X_A) / (1 - r)

with s = +1 for the tones and IM3 (odd bins) and s = -1 for the floor (even
bins). The drift cancels in both, and the floor is scaled by the same 1/(1 - r)
as the products, so the 20 dB rule sees the noise of the combined bins. r is
taken from the mean common-mode voltage of the inputs, (v(inp) + v(inn))/2,
over three beats from the start of window A, as the ratio of the second change
to the first. It is not fitted to the bins, so a drift that is not a single
decay stays in the floor. When the common mode moves by less than 10 nV in the
first beat, r is taken as zero, and the bench prints no intercept when r is not
between 0 and 0.8 (a time constant of 900 ns, where 1/(1 - r) reaches 14 dB).

We ran the decks that signoff wrote for the previous bench at tt and at
slow_cold_hbt_bcs at commit 2b4aeb2 (``signoff sim -j 1 signoff/lna.toml iip3
--corner tt``, and the same with ``--corner slow_cold_hbt_bcs``) again with
ngspice alone, from time zero, with ``python3 benches/iip3_settle.py deck
run.sp study.sp steps_per_period=20 stop=1000n`` (1400 ns at
slow_cold_hbt_bcs), and analysed the waveform with ``python3
benches/iip3_settle.py windows study.raw 5e6 -50 STOP 25e-9``. A single window
and the pair of windows give, against the start of the first window:

=========  ========  ========  ========  ========  ========  ========
start      tt                            slow_cold_hbt_bcs
---------  ----------------------------  ----------------------------
ns         margin    iip3      margin    margin    iip3      margin
           pair      pair      single    pair      pair      single
           dB        dBm       dB        dB        dBm       dB
=========  ========  ========  ========  ========  ========  ========
50         31.6      -10.755   -5.5      42.5      -15.469   2.8
100        50.2      -10.699   -1.4      57.5      -15.458   3.4
200        25.8      -10.708   7.0       35.1      -15.473   7.7
400        38.1      -10.674   19.7      35.2      -15.470   13.7
600        n/a       n/a       31.5      35.2      -15.471   19.6
800        n/a       n/a       n/a       44.9      -15.446   25.4
=========  ========  ========  ========  ========  ========  ========

From 25 ns to 400 ns the pair gives an intercept within 0.06 dB at tt, and
from 25 ns to 800 ns within 0.01 dB at slow_cold_hbt_bcs, with a margin of
24.7 dB or more. A single window that opens after 600 ns (tt) and 1000 ns
(slow_cold_hbt_bcs) gives -10.710 dBm and -15.465 dBm. Over the same starts r
is 0.21 to 0.25 at tt and 0.50 to 0.51 at slow_cold_hbt_bcs. The margin of
the pair swings with the start over a period of 100 ns, between about 25 dB
and 55 dB.

Tone spacing
------------

A wider spacing would shorten the window, but the intercept depends on it
through the bias network, whose corner lies near the spacing. The same study
decks at tt, with tone_spacing set as below (and steps_per_period=20 where the
table says T/20), give with a single window opened after 600 ns:

=========  =======  ========  ========  ==========
spacing    step     IM3 low   IM3 up    iip3
MHz                 dBV       dBV       dBm
=========  =======  ========  ========  ==========
5          T/20     -108.48   -121.41   -10.71
7.5        T/20     -109.61   -117.30   -11.46
10         T/40     -110.14   -115.17   -11.79
25         T/40     -112.04   -112.63   -11.95
=========  =======  ========  ========  ==========

At 5 MHz the upper IM3 lies in a notch 13 dB under the lower one, and the
notch fills in as the spacing grows. Already at 7.5 MHz the intercept lies
0.75 dB under that of 5 MHz, more than the 0.5 dB that the bench may move, so
the spacing stays at 5 MHz. The notch is the subject of the Taylor-series study
of the IM3 notch, which is not built yet.

A window of one beat (200 ns) is not used either. The tones and every
odd-order product (f0 -/+ 2.5 MHz, f0 -/+ 7.5 MHz and so on) run a whole
number of periods and a half in it, so they spread into every bin. Only a
period of 2.5 MHz (400 ns) holds whole periods of all of them and leaves the
bins between them empty for the floor.

Step control
------------

The transient runs with a maximum step of one twentieth of the RF period and
with trtol = 1e4, which keeps every step at that maximum. The output is then
interpolated onto a grid of the same step, starting at window A. With the
usual step control the step follows the beat of the tones, and the linear
interpolation onto the grid then writes a product of its own into the IM3 bins.
The fixed step makes the interpolation the same at every point, so it scales
the tones and the products alike. reltol is 1e-5, vntol 1e-7 and abstol
1e-13.

We ran the decks that the six-corner run of the bench at commit e4c99bc
(see Figures) wrote for tt and slow_cold_hbt_bcs again with ngspice alone,
each on a core of its own, with steps_per_period changed:

=====  ==========  ======  ===================  ======
step   tt                  slow_cold_hbt_bcs
-----  ------------------  ---------------------------
       iip3        time    iip3                 time
       dBm         s       dBm                  s
=====  ==========  ======  ===================  ======
T/16   -10.538     48      -15.377              42
T/20   -10.698     49      -15.458              47
T/40   -10.850     100     -15.542              95
=====  ==========  ======  ===================  ======

At T/40 the pair of windows gives within 0.04 dB the intercept of the previous
bench (-10.892 dBm at tt). T/20 moves it by 0.15 dB at tt and 0.08 dB at
slow_cold_hbt_bcs and halves the time. T/16 would move it by twice as much
for little time, because each step then needs more iterations. The times at
T/20 are those of the level check below.

On the schematic of an earlier design
(commit f576af9, a 0.9 mA reference at Rin = 25 ohm), the deck that signoff
wrote for tt gave with the options changed, at -50 dBm:

============================================  ============
step control and tolerances                   iip3, dBm
============================================  ============
truncation error, reltol 1e-5                 -20.13
truncation error, reltol 1e-6                 -19.28
truncation error, reltol 1e-5, step T/80      -19.55
fixed step T/40, reltol 1e-5                  -19.55
fixed step T/40, reltol 1e-6, vntol 1e-8      -19.55
fixed step T/80, reltol 1e-5                  -19.56
============================================  ============

Solver
------

The kit's spiceinit leaves ngspice on its Sparse 1.3 solver, and the bench
turns KLU on with ``.options klu``. At tt on the extracted netlist, with the
two solvers run side by side on a tree of commit be49032 (``signoff sim
signoff/lna.toml iip3 --corner tt``, each on a core of its own), Sparse took
709 s and KLU 96 s of processor time for the previous bench, and the two
agreed on the tones and products to 0.001 dB and on the floors to 0.02 dB at
all six corners.

Measurement
-----------

The last point of the grid is dropped, so the remaining 18900 points span
exactly window A and window B (12600 points each). For each frequency f the
control block takes a single-bin DFT of the differential output
v(outp) - v(outn) in each window:

  a = 2 mean(v cos 2 pi f t),  b = 2 mean(v sin 2 pi f t)

combines the two windows as above, and takes the level (a^2 + b^2)/2 in dBV
rms. It reads the bins at f1 and f2 (fund_lower_dbv, fund_upper_dbv) and at
2f1 - f2 and 2f2 - f1 (im3_lower_dbv, im3_upper_dbv). The bins at f0 and at
f0 -/+ 5 MHz hold no mixing product of any order, so their summed power is the
floor of the run (floor_dbv).

The fundamental and IM3 are each the mean in dB of the lower and the upper
side. With Pin the available power of each tone from the source,
Vpeak^2/(8 Rs) for an open-circuit peak Vpeak:

  iip3_dbm = Pin + (Pfund - PIM3)/2

The bench prints drift_ratio (r), im3_dbc = PIM3 - Pfund and im3_margin_db =
PIM3 - floor_dbv. It prints no iip3_dbm, so that the row has no value, when a
window or the shift between them is not a whole number of periods of the grid
and of the step, when f0 is off the grid, when r is not between 0 and 0.8, or
when IM3 is less than 20 dB over the floor. A NaN fails every one of these
tests.

Figures
-------

``signoff sim -j 2 signoff/lna.toml iip3 --out build/iip3_runs/NAME`` on the
extracted netlist, after ``make gds``, with the previous bench (the bench of
commit 2b4aeb2) and with the new one (commit cdb0aaf), each pinned to two cores
while other work ran on the machine. The times are of one core for each run,
from the times of the run folders.

==================  ========  ========  ========  ========  ======  ========  ======  ======
corner              margin    margin    iip3      iip3      r       IM3       time    time
                    previous  new       previous  new       new     new       prev.   new
                    dB        dB        dBm       dBm               dBc       s       s
==================  ========  ========  ========  ========  ======  ========  ======  ======
tt                  29.0      50.1      -10.892   -10.698   0.216   -78.60    127     48
slow_cold           28.9      53.9      -14.006   -13.858   0.265   -72.29    118     44
fast_hot            24.8      47.2      -8.553    -8.374    0.236   -83.25    123     48
fast_hot_hbt_wcs    30.0      50.1      -10.202   -10.229   0.063   -79.54    114     51
slow_cold_hbt_bcs   19.7      57.4      none      -15.458   0.503   -69.08    116     53
slow_cold_2v625     29.0      53.7      -13.812   -13.646   0.261   -72.71    115     54
==================  ========  ========  ========  ========  ======  ========  ======  ======

The new bench prints an intercept at every corner, with IM3 47 dB or more over
the floor. At tt it lies 0.19 dB above the previous one, of which 0.15 dB is
the step. The six runs took 298 s of processor time against 713 s for the
previous bench, and no run took a minute. The same analysis at commit e4c99bc
gave the same figures in 48 s to 66 s a run (333 s in all), the 66 s at tt
with the test cases running on the same core, and at commit ac1dd7e, whose
bench differs only in a comment and a message, in 44 s to 52 s (287 s).

Level check
-----------

``signoff sim -j 1 signoff/lna.toml iip3 --corner tt --at
tone_dbm=-56,-50,-44`` and the same with ``--corner slow_cold_hbt_bcs``, on a
tree of commit 81b1fb9 (the bench of e4c99bc), each pinned to a core of its
own. The fundamental is
the mean of the two sides.

==================  ======  ========  ========  ========  ========  ======  ========
corner              Pin     fund      IM3 low   IM3 up    floor     margin  iip3
                    dBm     dBV       dBV       dBV       dBV       dB      dBm
==================  ======  ========  ========  ========  ========  ======  ========
tt                  -56     -42.359   -126.35   -141.18   -175.19   41.4    -10.298
tt                  -50     -36.364   -108.45   -121.48   -165.06   50.1    -10.698
tt                  -44     -30.385   -90.54    -103.16   -149.82   53.0    -10.767
slow_cold_hbt_bcs   -56     -41.041   -120.80   -123.51   -166.99   44.8    -15.442
slow_cold_hbt_bcs   -50     -35.047   -102.82   -105.44   -161.55   57.4    -15.458
slow_cold_hbt_bcs   -44     -29.073   -84.89    -87.44    -149.12   63.0    -15.454
==================  ======  ========  ========  ========  ========  ======  ========

The slopes between neighbouring levels, in dB for each dB of input:

==================  ==========  ==========  ==========  ==========
corner, levels      fund        IM3 mean    IM3 low     IM3 up
==================  ==========  ==========  ==========  ==========
tt, -56 to -50      0.999       3.13        2.98        3.28
tt, -50 to -44      0.997       3.02        2.98        3.05
bcs, -56 to -50     0.999       3.00        3.00        3.01
bcs, -50 to -44     0.996       2.99        2.99        3.00
==================  ==========  ==========  ==========  ==========

- IM3 stands 41 dB or more over the floor at both corners and every level.
- At slow_cold_hbt_bcs every slope lies within 0.02 of 3 and the intercept is
  flat within 0.02 dB.
- At tt the lower IM3 rises 2.98 dB/dB, but the upper one, which lies 13 dB to
  15 dB under it in the notch, rises 3.28 dB/dB from -56 dBm to -50 dBm. The
  one-level intercept at -56 dBm therefore lies 0.40 dB above that of -50 dBm,
  and the two-level intercept of -50 dBm and -44 dBm lies 0.44 dB under it.
- The floor rises by 1.7 dB to 2.5 dB for each dB of input at tt, so most of
  it scales with the tones rather than being a fixed numerical floor.

Test cases
----------

The decks tests/cases/iip3_*.sp include benches/iip3.sp and replace lna by an
ideal amplifier. The input network is shorted and each input is terminated in
25 ohm, so the differential input is half the open-circuit voltage of the
source. The output is x - 4/3 x^3 of that input, so the intercept is 1 V peak
at the input, 10 mW or +10 dBm available from the source. A source in the
common mode of the terminations can drift, and the gain can follow it. The
cases run at -30 dBm, where IM3 is 1 uV peak. They need build/bench.param
(``make emit``) and run with ngspice alone, for example ``ngspice -b
tests/cases/iip3_ideal.sp``. tests/iip3_cases.sh runs all of them in
``make test``. It holds the cases that print an intercept to 10.0 dBm within
0.05 dB and the two cases at the 10 nV rule to their printed r within 0.001,
and requires no intercept from the others.

=====================  ================================================  ====================
case                   change                                            prints
=====================  ================================================  ====================
iip3_ideal             none                                              iip3_dbm = 9.999
iip3_floor_pass        spur at f0, 20.1 dB under IM3                     iip3_dbm = 9.999
iip3_floor_low         spur at f0 - 5 MHz, 19.9 dB under IM3             no iip3_dbm
iip3_floor_high        spur at f0 + 5 MHz, 19.9 dB under IM3             no iip3_dbm
iip3_window            window of 300 ns                                  no iip3_dbm
iip3_samples           40.001 steps a period                             no iip3_dbm
iip3_off_grid          f0 = 1.576 GHz                                    no iip3_dbm
iip3_dead              no output                                         no iip3_dbm
iip3_no_spacing        tone spacing of zero                              no iip3_dbm
iip3_garbled           tone_dbm = sqrt(-1), refused by ngspice           no iip3_dbm
iip3_drift             gain drifts 1 % with a 200 ns decay, r = 0.368    iip3_dbm = 10.001
iip3_drift_unseen      the same drift, inputs held by a 1 F DC block     no iip3_dbm
iip3_drift_slow_pass   decay of 849 ns, r = 0.790                        iip3_dbm = 10.001
iip3_drift_slow        decay of 949 ns, r = 0.810                        no iip3_dbm
iip3_drift_swing       common mode swings, r = -1                        no iip3_dbm
iip3_drift_small       9.9 nV in the first beat, r = 0                   iip3_dbm = 10.001
iip3_drift_above       10.1 nV in the first beat, r = 0.368              iip3_dbm = 10.001
iip3_drift_floor_pass  iip3_drift, spur at f0 26.805 dB under IM3        iip3_dbm = 10.001
iip3_drift_floor_low   the same at f0 - 5 MHz, 26.605 dB under IM3       no iip3_dbm
=====================  ================================================  ====================

The drift cases use a DC block of 100 pF, so that the inputs follow the common
mode within 2.5 ns. The pair of windows raises a steady spur in a floor bin by
(1 + r)/(1 - r) against IM3 (6.705 dB at r = 0.368), so the two floor cases
with drift (iip3_drift_floor_pass and iip3_drift_floor_low) stand 20.1 dB and
19.9 dB over the floor after the pair. iip3_drift_unseen shows that a drift which the inputs do
not show stays in the floor (a margin of -11.4 dB).
