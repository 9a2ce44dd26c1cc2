Crossings
=========

The corners of the limits file move every range of the specification
together. We ran lna once more, outside CI, where the ranges cross: slow and
cold at the high supply, fast and hot at the low supply, and the passives
against the transistors at 27 °C and 2.5 V. Two further crossings, fast_hot
with hbt wcs at 2.375 V and slow_cold with hbt bcs at 2.625 V, are corners of
signoff/lna.toml, so every sign-off run covers them (see the bias notes).

The runs are ``signoff sim signoff/crossings.toml BENCH`` for the benches op,
op_pd, sp, noise and startup, on the extracted netlist of lna, with the
corners below. signoff/crossings.toml includes the sign-off configuration and
adds these four corners.

=================  =======  =====  =====  ====  ======  ======
crossing           process  res    hbt    cap   T, °C   VDD, V
=================  =======  =====  =====  ====  ======  ======
slow_cold_2v625    ss       wcs    wcs    wcs   -40     2.625
fast_hot_2v375     ff       bcs    bcs    bcs   85      2.375
res_wcs_hbt_bcs    tt       wcs    bcs    typ   27      2.5
res_bcs_hbt_wcs    tt       bcs    wcs    typ   27      2.5
=================  =======  =====  =====  ====  ======  ======

Results
-------

The runs below were made at commit 5084f84 (3 x Nx = 10 at a 1.45 mA
reference, Rin = 50 ohm), after the sign-off run of commit adcdf88 had
extracted the same layout.

=================  =======  ======  =======  =======  =======  =======  ======  ======  =======  =====  =====
crossing           vce_max  idd     lv_vmax  ic_q1    vce_max  lv_vmax  idd     settle  s11      gain   nf
                   V        mA      V        mA       pd, V    pd, V    pd, uA  us      dB       dB     dB
=================  =======  ======  =======  =======  =======  =======  ======  ======  =======  =====  =====
slow_cold_2v625    1.344    2.217   1.295    1.005    1.338    1.225    154.4   3.22    -17.45   17.56  1.111
fast_hot_2v375     1.191    4.104   1.108    1.901    1.206    1.200    161.8   1.75    -20.25   18.06  1.497
res_wcs_hbt_bcs    1.254    2.896   1.191    1.332    1.256    1.200    143.8   3.13    -23.72   18.94  1.239
res_bcs_hbt_wcs    1.280    3.285   1.208    1.506    1.251    1.200    167.3   1.65    -17.86   16.54  1.512
=================  =======  ======  =======  =======  =======  =======  ======  ======  =======  =====  =====

Every binding row holds at every crossing, so none was added as a corner of
the sign-off. The ripple row runs at tt alone, as the specification sets it
(ripple notes).

- The highest VL in active mode is 1.295 V at slow_cold_2v625, 25 mV under the
  1.32 V row. ``signoff sim signoff/crossings.toml op --corner slow_cold_2v625
  --samples 40`` gives at most 1.3187 V over 40 fixed-seed mismatch samples
  there, 1.3 mV under the row. The larger reference of this design raised VL
  there from 1.269 V at commit 5836264.
- The gain is lowest at res_bcs_hbt_wcs, 16.54 dB, with beta at 449 and
  mirror_error_pct at -8.7 %.
