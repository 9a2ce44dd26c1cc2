Supply ripple
=============

Note that the figures of these notes come from runs of the design of commit
0b1d829 and earlier (a 0.9 mA reference at Rin = 25 ohm). The sign-off run of
commit adcdf88 gives ripple_db of 65.9 dB to 87.7 dB over the 40 samples at
tt, and 35.4 dB to 35.8 dB with the fault unbalanced_load. The spread
analysis of these notes was not repeated for it.

The microcontroller beside lna leaves a ripple on the board supply, and the
row ripple_yield asks that at least 95 % of 40 fixed-seed mismatch samples at
tt reject a 100 MHz ripple by 35 dB or more, from the board supply to the
differential output.

The ripple reaches the outputs in two ways:

- Through RL. The cascode is a current source, so each output follows the
  supply through the divider of RL and the mixer load Zl,
  Zl/(RL + Zl) = 0.94 at 100 MHz. The two halves cancel, and only the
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
with 40 fixed-seed mismatch samples at tt. The figures below are from that run
at commit 46b92ad. Every sample holds, so the yield is
1. The spread is printed by ``benches/ripple_spread.py`` from the sample runs
of that sign-off run.

==================  =================  ======  ======
figure              range              mean    sigma
==================  =================  ======  ======
ripple_db           67.2 to 97.1 dB    76.9    7.93
ic_p_ma             0.824 to 1.009     0.892   0.042
ic_n_ma             0.810 to 0.984     0.889   0.039
ic_imbalance_pct    -5.25 to +6.18     +0.40   2.67
rl_imbalance_pct    -0.58 to +0.63     +0.02   0.33
==================  =================  ======  ======

Without mismatch (``signoff sim signoff/lna.toml ripple --corner tt
--samples 0``) the extracted block rejects the ripple by 110.1 dB. The layout
itself is almost balanced, and the samples show that the mismatch reaches the
run:

- The collector currents of the two halves move by 4.7 % and 4.3 % (sigma)
  and apart by 2.7 %. The common part comes from the PTAT pair, the mirror and the
  replica, the difference from the area mismatch of the Q1 instances and of
  the base feeds. The bias devices move the reference itself: over the 40
  samples of the op bench at fast_hot (row idd_mismatch, as printed by
  ``signoff sim signoff/crossings.toml op``), the PTAT current spreads from
  9.75 uA to 10.85 uA and mirror_error_pct from -7.2 % to +9.7 %.
- RL of the two halves differs by 0.33 % (sigma), from the rppd mismatch of
  the kit.
- The RL imbalance alone, through the divider below, gives 78 % to 106 % of
  the differential ripple of each of the twelve worst samples (67.2 dB to
  71.3 dB). In the samples with less RL imbalance the ripple is lower, and
  the rest of it is not explained by the current imbalance alone (the model
  share of ripple_spread.py); the rejection there is 75 dB or more.
- The common output ripple is -0.57 dB and VL carries -17.6 dB of the board
  ripple, VCAS -28.6 dB and VBIAS -44.3 dB.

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
runs ripple_yield on its extracted netlist. In the sign-off run above the row
still passes: rl_imbalance_pct is -14.8 % to -15.8 % (the fixed heads of the
rppd take part of the 20 %), ripple_db is 38.3 dB to 38.9 dB over the 40
samples, and every sample is over 35 dB.

The calculation above scales to this case. 15.3 % of RL is 15.4 times the
cross-check's imbalance, 23.8 dB less than its 63.8 dB, or 40.0 dB to first
order, and the larger imbalance and its heads bring the bench to 38.6 dB. The
row would fail at about 23 % of resistance imbalance. A 20 % longer RL is thus
not caught, and the design is not made weaker to catch it. The fault stays in the sign-off configuration and in signoff/pending
(lna:faults:unbalanced_load) with these figures.
