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

The runs below were made at commit 5836264, after the sign-off run of that
commit had extracted the layout.

=================  =======  ======  =======  =======  =======  =======  ======  ======  =======  =====  =====
crossing           vce_max  idd     lv_vmax  ic_q1    vce_max  lv_vmax  idd     settle  s11      gain   nf
                   V        mA      V        mA       pd, V    pd, V    pd, uA  us      dB       dB     dB
=================  =======  ======  =======  =======  =======  =======  ======  ======  =======  =====  =====
slow_cold_2v625    1.378    1.444   1.269    0.634    1.339    1.225    154.4   3.58    -12.84   17.61  1.712
fast_hot_2v375     1.258    2.633   1.072    1.196    1.206    1.200    161.8   2.06    -16.90   18.41  2.279
res_wcs_hbt_bcs    1.313    1.861   1.157    0.835    1.256    1.200    143.8   3.45    -17.05   19.01  1.949
res_bcs_hbt_wcs    1.333    2.122   1.178    0.948    1.251    1.200    167.3   1.83    -11.92   16.66  2.211
=================  =======  ======  =======  =======  =======  =======  ======  ======  =======  =====  =====

Every binding row holds at every crossing, so none was added as a corner of
the sign-off. The ripple row runs at tt alone, as the specification sets it
(ripple notes).

- The highest VL in active mode is 1.269 V at slow_cold_2v625, 51 mV under the
  1.32 V row. ``signoff sim signoff/crossings.toml op --corner slow_cold_2v625
  --samples 40`` gives at most 1.288 V over 40 fixed-seed mismatch samples
  there.
- The mirror into the replica stays out of triode at every crossing: the
  smallest headroom VL - VBIAS is 0.32 V at res_bcs_hbt_wcs, against 0.23 V at
  the sign-off corner fast_hot_hbt_wcs.
- The gain is lowest at res_bcs_hbt_wcs, 16.66 dB, and so is S11, -11.92 dB.
  There beta is 445, and mirror_error_pct is -7.4 %, most of it the
  base-current term 31/beta of 7.0 %.
