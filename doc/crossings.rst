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

=================  =======  ======  =======  =======  =======  =======  ======  ======  =======  =====  =====
crossing           vce_max  idd     lv_vmax  ic_q1    vce_max  lv_vmax  idd     settle  s11      gain   nf
                   V        mA      V        mA       pd, V    pd, V    pd, uA  us      dB       dB     dB
=================  =======  ======  =======  =======  =======  =======  ======  ======  =======  =====  =====
slow_cold_2v625    1.386    1.723   1.277    0.767    1.339    1.225    154.4   3.44    -14.13   17.51  1.670
fast_hot_2v375     1.270    3.177   1.085    1.457    1.206    1.200    161.8   1.94    -15.84   18.25  2.234
res_wcs_hbt_bcs    1.322    2.244   1.169    1.019    1.256    1.200    143.8   3.32    -15.15   18.87  1.900
res_bcs_hbt_wcs    1.347    2.551   1.189    1.154    1.251    1.200    167.3   1.66    -12.71   16.52  2.180
=================  =======  ======  =======  =======  =======  =======  ======  ======  =======  =====  =====

Every binding row holds at every crossing, so none was added as a corner of
the sign-off. The ripple row is not run, because its bench is not built yet.

- The highest VL in active mode is 1.277 V at slow_cold_2v625, 43 mV under the
  1.32 V row. The same run with 40 fixed-seed mismatch samples gives at most
  1.295 V.
- The mirror into the replica stays out of triode at every crossing: the
  smallest headroom VL - VBIAS is 0.31 V at res_bcs_hbt_wcs, against 0.21 V at
  the sign-off corner fast_hot_hbt_wcs.
- The gain is lowest at res_bcs_hbt_wcs, 16.52 dB. There beta is 447, and
  mirror_error_pct is -7.8 %, most of it the base-current term 31/beta of
  6.9 %.
