Supply ripple
=============

The figures of the sections Results and The fault unbalanced_load come from
runs of the current design (commit 994ab44). The cross-check with 1 % of RL
is a run of the design of commit 0b1d829, with RL of 77.3 ohm, and was not
repeated.

The microcontroller beside lna leaves a ripple on the board supply, and the
row ripple_yield asks that at least 95 % of 40 fixed-seed mismatch samples
reject a 100 MHz ripple by 35 dB or more, from the board supply to the
differential output. The sign-off runs it at tt, slow_cold and fast_hot.

The ripple reaches the outputs in two ways:

- Through RL. The cascode is a current source, so each output follows the
  supply through the divider of RL and the mixer load Zl,
  Zl/(RL + Zl) = 0.91 at 100 MHz with RL of 113 ohm. The two halves cancel, and only the
  imbalance of RL is left.
- Through the bias. The ripple on VL, VCAS and VBIAS moves the collector
  currents, and RL turns that into a voltage. The base feed and Cp filter
  VBIAS, so this path is weak at 100 MHz. The common part again cancels.

The differential ripple is therefore the common ripple times the imbalance of
the two halves, and mismatch sets it.

Testbench
---------

benches/ripple.sp instantiates lna with the input network, the mixer load and
the emitter bondwires of the sp bench, PD low and no input signal. An AC
source of 1 V sits in series with the board supply, ahead of the board
decoupling and the package lead of build/bench.param, and one AC point at
100 MHz is taken from the operating point. The operating point also gives the
collector current of each half (the emitter current less the base current,
which a gauge segment of Rb gives from the drop from VBIAS to the input) and
RL of each half (its DC drop over that current).

====================  =========================================================
figure                meaning
====================  =========================================================
ripple_db             board supply ripple over the differential output ripple
ripple_ok             1 where ripple_db is at least ripple_min_db (35 dB)
ic_p_ma, ic_n_ma      collector current of Q1, each half
ic_imbalance_pct      ic_p over ic_n, less one
rl_p_ohm, rl_n_ohm    RL of each half
rl_imbalance_pct      rl_p over rl_n, less one
common_db             common-mode output ripple over the board ripple
vl_db, vcas_db,       ripple on VL, VCAS and VBIAS over the board ripple
vbias_db
====================  =========================================================

The bench also prints the real and imaginary parts of the differential and
common output ripple and of the die supply, which the calculation below uses.

Results
-------

``signoff run signoff/lna.toml`` runs the row on the extracted netlist of lna
with 40 fixed-seed mismatch samples at each of tt, slow_cold and fast_hot. The
figures below are from the sign-off of ``.ci/run`` at commit 994ab44. Every
one of the 120 samples holds, so the yield is 1 at each corner. The table
gives the range, mean and sigma over the 40 samples of each corner, read from
the run logs of that sign-off. ``benches/ripple_spread.py`` prints the same
figures, sample by sample, with the shares below.

===================  ===============  ===============  ===============
figure               tt               slow_cold        fast_hot
===================  ===============  ===============  ===============
ripple_db, range     62.0 to 96.0     61.4 to 91.5     62.7 to 90.7
ripple_db, mean      73.7             73.1             73.9
ripple_db, sigma     6.8              6.5              6.1
ic_p_ma, mean        1.414            0.981            1.940
ic_imbalance_pct     -4.52 to +3.29   -4.55 to +3.31   -5.53 to +3.94
ic imbalance, sigma  1.81 %           1.82 %           2.25 %
rl_imbalance_pct     -0.83 to +0.68   -0.83 to +0.68   -0.83 to +0.68
RL imbalance, sigma  0.33 %           0.33 %           0.33 %
common_db            -0.82            -0.89            -0.75
vl_db                -17.5            -19.1            -16.0
===================  ===============  ===============  ===============

Without mismatch (``signoff sim signoff/lna.toml ripple --corner tt
--samples 0`` at commit 583b346, the same design) the extracted block rejects
the ripple by 107.1 dB, with RL of 113.0 ohm and 1.410 mA in each half. The
layout itself is almost balanced, and the samples show that the mismatch sets
the ripple:

- The collector currents of the two halves move apart by 1.8 % to 2.2 %
  (sigma). The common part comes from the PTAT pair, the mirror and the
  replica, and the difference from the area mismatch of the Q1 instances and
  of the base feeds.
- RL of the two halves differs by 0.33 % (sigma), from the rppd mismatch of
  the kit, the same at every corner.
- The worst sample at each corner is 61.4 dB to 62.7 dB, 26 dB over the row.
  Sample 23 is the worst at all three corners, because each seed draws the
  same mismatch at every corner.
- The common output ripple is -0.82 dB of the board ripple at tt, and VL
  carries -17.5 dB, VCAS -28.7 dB and VBIAS -44.8 dB (the run without
  mismatch).

A cross-check with 1 % of RL
----------------------------

tests/cases/ripple_rl_1pct.sp is the ripple bench with 7728.3 ohm (100 RL at
tt) in parallel with RL of the positive half, which lowers it by 0.991 %.
``signoff sim tests/cases/ripple_rl_1pct.toml ripple_rl_1pct --schematic
--corner tt --samples 0`` runs it on the schematic, where the nominal block is
balanced to 260 dB.

Each output is v = Zl (v_vdd - i_c RL) / (RL + Zl), with i_c the ripple of the
collector current of Q2. Its change with RL is

  dv/dRL = -Zl (v_vdd + i_c Zl) / (RL + Zl)^2.

At 100 MHz, Zl is 100 fF in parallel with 4 pF in series with 1 kohm,
948.3 - j446.3 ohm. The nominal run gives v_vdd = 1.0001 - j0.0014 V at the die
for 1 V on the board and a common output ripple of 0.9364 - j0.0290 V, and with
RL = 77.283 ohm the common mode gives i_c = 3.89 + j2.14 uA. For
dRL = -0.766 ohm:

  dv = 598.8 + j239.1 uV, or 63.81 dB of rejection,

against 599.24 + j239.12 uV and ripple_db of 63.81 dB from the bench. The
supply term is 596.1 + j237.9 uV of it and the current term 2.7 + j1.3 uV, so
the supply through the RL divider, not the common-mode current, sets the
ripple of an unbalanced load. The test tests/ripple_spread.sh holds the
script's divider and model shares to these numbers.

The fault unbalanced_load
-------------------------

tests/faults/unbalanced_load.patch makes RL of the negative half 20 % longer
than that of the positive half. The design file holds one load for both
halves, so the patch changes the netlist writer, and the layout places the
instance that it writes. signoff rebuilds the block from the patched copy and
runs ripple_yield on its extracted netlist at the three corners.

In the sign-off of ``.ci/run`` at commit 994ab44, rl_imbalance_pct is -15.2 %
to -16.5 % under the fault (the fixed heads of the rppd take part of the
20 %). ripple_db is 35.19 dB to 35.94 dB at tt and 35.88 dB to 36.63 dB at
fast_hot, where every sample holds, and 34.59 dB to 35.34 dB at slow_cold,
where 21 of the 40 samples hold. The yield of 0.525 at slow_cold fails the row,
so the fault is caught there.

Every sample of the fault lies within 1.7 dB of the row's 35 dB, so the catch
is narrow. A smaller imbalance of the load would not be caught, and the
design is not made weaker to catch it.
