Crossings
=========

The corners of the limits file move every range of the specification
together. We ran lna once more, outside CI, where the ranges cross: slow and
cold at the high supply, fast and hot at the low supply, and the passives
against the transistors at 27 °C and 2.5 V. Three further crossings, fast_hot
with hbt wcs at 2.375 V, slow_cold with hbt bcs at 2.625 V and slow_cold_2v625,
are corners of signoff/lna.toml, so every sign-off run covers them (see the
bias notes). slow_cold_2v625 became one after the third review (below).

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
the sign-off. The start-up bench of that commit started its power-up from the
nodeset of its reference, not from 0 V (bias notes, Second simulation of one
peak), so the settle column is not a power-up from 0 V. The ripple row runs at
tt alone, as the specification sets it (ripple notes).

- The highest VL in active mode is 1.295 V at slow_cold_2v625, 25 mV under the
  1.32 V row. ``signoff sim signoff/crossings.toml op --corner slow_cold_2v625
  --samples 40`` gives at most 1.3187 V over 40 fixed-seed mismatch samples
  there, 1.3 mV under the row. The larger reference of this design raised VL
  there from 1.269 V at commit 5836264.
- The gain is lowest at res_bcs_hbt_wcs, 16.54 dB, with beta at 449 and
  mirror_error_pct at -8.7 %.

VL over mismatch at every crossing
----------------------------------

The third review found 4 of 200 mismatch samples over the 1.32 V row of
lv_vmax at slow_cold_2v625 (design review notes, A3). After the repairs of the
rail (bias notes, Repairs of the third review) we ran the op bench over 200
fixed-seed mismatch samples at every crossing, on the extracted netlist, with
``signoff sim signoff/crossings.toml op --corner CROSSING --samples 200``,
before the repairs at commit 8ce30c2 and after them at commit 6cdfaf7. The
crossings are the four of this configuration and the two others that are
corners of the sign-off. The figure is lv_vmax_v, the largest voltage between
two terminals of any sg13_lv device, which is VL against VSS in active mode.

=================  ========  ============  ==========  ========  ============  ==========
crossing           before                              after
-----------------  ----------------------------------  ----------------------------------
\                  nominal   largest of    over        nominal   largest of    over
                   V         200, V        1.32 V      V         200, V        1.32 V
=================  ========  ============  ==========  ========  ============  ==========
slow_cold_2v625    1.2946    1.3303        4           1.2606    1.2834        0
slow_cold_hbt_bcs  1.2838    1.3199        0           1.2495    1.2726        0
res_bcs_hbt_wcs    1.2082    1.2505        0           1.1761    1.2032        0
res_wcs_hbt_bcs    1.1907    1.2348        0           1.1578    1.1861        0
fast_hot_hbt_wcs   1.1224    1.1686        0           1.0922    1.1223        0
fast_hot_2v375     1.1081    1.1573        0           1.0767    1.1086        0
=================  ========  ============  ==========  ========  ============  ==========

Before the repairs, samples 57, 101, 145 and 187 at slow_cold_2v625 gave
1.3201 V to 1.3303 V, and sample 187 at slow_cold_hbt_bcs gave 1.3199 V,
0.1 mV under the row. After them, the largest of the 1200 samples is 1.2834 V
(sample 52 at slow_cold_2v625), 36.6 mV under the row. The spread over the
samples fell from a sigma of 10.2 mV to 9.5 mV at slow_cold_2v625. Over the
same samples the largest VCE of any npn13G2 was at most 1.3806 V before and
1.3472 V after. The sign-off keeps 40 of these samples at slow_cold_2v625 in
the row lv_vmax_mismatch.
