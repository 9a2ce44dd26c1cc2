Stability and frequency sweeps
==============================

The cascode of lna isolates its output from its input by more than 80 dB at
1.575 GHz, so we expect the block to be unconditionally stable with any
passive source at the balun and any passive load added at the outputs. The
stability bench shows this at every corner of the sign-off, from 10 MHz to
10 GHz, and the row stability of signoff/lna.toml gates it.

Two-port
--------

benches/stability.sp is the sp bench with the same off-die elements (board
supply and package lead, the ideal input balun, the DC blocks, base inductors,
bondwires, pad capacitance, emitter bondwires and the mixer load). The mixer
load is part of the two-port, because it sits on the die next to the block and
is always there. The two ports are:

======  ==================================  ==========================================
port    where                               reference
======  ==================================  ==========================================
1       balun primary                       50 ohm, the source of the sp bench
2       across OUTP and OUTN, floating      100 ohm differential
======  ==================================  ==========================================

A reference of 100 ohm across the outputs is 50 ohm behind an ideal output
balun with the ratio of the input balun (balun_ratio, 1.4142). Both ports are
then 50 ohm, and the Touchstone files carry a single reference, as a
four-port measurement with 50 ohm on each pin would report the differential
mode. Port 2 is floating, so the output common mode is loaded by the mixer load
alone, as on the die. Note that the input balun holds its centre tap at ground,
so a common-mode oscillation at the inputs is outside this two-port.

Rollett K does not depend on the port references. abs(delta) and mu do, but the
verdict K > 1 with abs(delta) < 1, and mu > 1, does not.

Method
------

The deck runs two AC sweeps from 10 MHz to 10 GHz with 100 points per decade
(2.3 % steps), and two runs at 1.575 GHz:

- port 1 driven by the 1 V source behind 50 ohm, with port 2 open,
- port 2 driven by a floating 1 A current source across the outputs, with
  the source resistor at port 1 left in place.

The current source carries no DC, so the operating point is that of the sp
bench. The deck writes the voltage and current of each port in both runs, and
benches/stability.py, run by signoff after the deck, solves Z = V I^-1 at every
point, converts Z to S with the references above, and prints:

======================  ========================================================
figure                  meaning
======================  ========================================================
k_min                   least Rollett K of the sweep
k_min_ghz               frequency of k_min
delta_at_k_min          abs(S11 S22 - S12 S21) at k_min_ghz
delta_max               largest abs(delta) of the sweep
mu_min                  least mu = (1 - abs(S11)^2) / (abs(S22 - delta S11*) + abs(S12 S21))
mu_min_ghz              frequency of mu_min
unconditional           1 where K > 1 and abs(delta) < 1 at every point
s11_f0_db, gain_f0_db   the sp figures at 1.575 GHz, from Z of the two-port
s11_matched_f0_db,      S11, S21 and S12 at 1.575 GHz with both ports
s21_matched_f0_db,      terminated in their references
s12_matched_f0_db
======================  ========================================================

A least value that occurs at several points is reported at the lowest of
their frequencies. The script also writes stability.s2p (Touchstone, GHz, RI,
50 ohm) and sp_sweep.csv (s11_db and gain_db of every point) into the run
folder. It fails on a missing or garbled data file, a header other than the
deck's, fewer than 10 points, frequencies that do not rise, two runs that do
not drive the ports independently, and S12 S21 of zero, where K is not
defined. tests/stability_cases.sh runs it on a matched 6 dB pad (K = 2.125,
mu = 4), a DB-form two-port with K = 0.749, the cases K = 1.001 and 0.999,
K > 1 with abs(delta) = 1.01, unequal minima in both orders, and a resistive T pad
in the port arrangement of the deck, run by ngspice (K = 1.662 from the Z
form, which holds for any reference), with garbled and missing inputs.

Cross-check against the sp bench
--------------------------------

With port 2 left to the mixer load, as in the sp bench, the input sees Z11,
and

- s11_db = 20 log10 abs((Z11 - Rs) / (Z11 + Rs)),
- gain_db = 20 log10 abs(Z21 / (n (Rs + Z11))), with Rs = 50 ohm and n the
  balun ratio, because the open-circuit voltage of the secondary is n times
  the source voltage.

At every corner, s11_f0_db and gain_f0_db of the stability bench equal s11_db
and gain_db of the sp bench to all printed digits
(``signoff sim -j 2 signoff/lna.toml stability`` and
``signoff sim -j 2 signoff/lna.toml sp`` at commit fc9d1dd, extracted
netlist). The matched S21 with 100 ohm across the outputs is 3.1 dB to 4.0 dB
under gain_db, because it is referred to a different load and source.

==================  =========  =========  =========  ==========  =========
corner              s11_db     s11_f0     gain_db    gain_f0     S12 (dB)
==================  =========  =========  =========  ==========  =========
tt                  -27.089    -27.089    17.787     17.787      -83.4
slow_cold           -16.991    -16.991    17.422     17.422      -82.2
fast_hot            -19.412    -19.412    18.126     18.126      -84.8
fast_hot_hbt_wcs    -16.718    -16.718    16.128     16.128      -81.3
slow_cold_hbt_bcs   -21.922    -21.922    19.078     19.078      -85.8
slow_cold_2v625     -17.460    -17.460    17.524     17.524      -82.4
==================  =========  =========  =========  ==========  =========

Results
-------

``signoff sim -j 2 signoff/lna.toml stability`` at commit fc9d1dd, on the
extracted netlist at the six corners of the sign-off:

==================  ========  =========  ==============  =========  ======  ==========
corner              k_min     at (GHz)   delta at k_min  delta_max  mu_min  at (GHz)
==================  ========  =========  ==============  =========  ======  ==========
tt                  807.3     9.77       0.412           0.415      2.402   10
slow_cold           652.9     10         0.444           0.444      2.243   10
fast_hot            631.9     0.089      0.307           0.383      2.608   10
fast_hot_hbt_wcs    640.7     10         0.385           0.385      2.590   10
slow_cold_hbt_bcs   578.3     0.078      0.381           0.443      2.255   10
slow_cold_2v625     663.9     10         0.444           0.444      2.244   10
==================  ========  =========  ==============  =========  ======  ==========

The block is unconditionally stable at every point of the sweep at every
corner, so there is no band, source or load with which it may oscillate in this
two-port. The row stability (mu_min at least 1) is met with 2.243 at
slow_cold.

Note the limits of this result:

- mu falls towards the top of the sweep and is least at 10 GHz at every
  corner. The bench does not go further, because its bondwire and inductor
  models (fixed L with the loss of 1.575 GHz) and the ideal baluns do not
  describe the package there.
- The common mode of the inputs is shorted by the ideal balun, and the output
  common mode is not a port, so a common-mode loop is not covered.
- The block is run with PD low only.

Plots
-----

``make plots`` (after ``make gds``) runs the stability bench and the sweeps
benches/noise_sweep.sp (NF from 1.2 GHz to 2.0 GHz in 5 MHz steps) and
benches/ripple_sweep.sp (the ripple bench from 1 MHz to 1 GHz, 20 points per
decade, without mismatch) on the extracted netlist at every corner of the
sign-off. The two sweeps are benches of signoff/plots.toml, which includes
signoff/lna.toml and is used only by ``make plots``, so a sign-off run carries
the stability bench (six runs of 7 s to 15 s each, from the times of their
run folders) but not the sweeps. The target
writes into build/plots/:

==============================  ===========================================
file                            contents
==============================  ===========================================
stability_CORNER.s2p            the two-port, 10 MHz to 10 GHz
sp_CORNER.csv                   frequency_ghz, s11_db, gain_db
nf_CORNER.csv                   frequency_ghz, nf_db
ripple_CORNER.csv               frequency_mhz, ripple_db, common_db
s11_gain.png                    S11 (dB) and gain (dB), 1.2 GHz to 2.0 GHz
nf.png                          NF (dB), 1.2 GHz to 2.0 GHz
ripple.png                      differential rejection (dB) and common-mode
                                output over supply (dB), 1 MHz to 1 GHz
stability.png                   Rollett K and mu, 10 MHz to 10 GHz
==============================  ===========================================

The plots are drawn by benches/plots.py with matplotlib, one curve a corner,
with the row limits as dashed lines and 1.575 GHz as a dotted line.
tests/plots.sh checks the axes, labels and units above and that a missing or
garbled data file fails. The PNG files are not committed.

We looked at all four plots of ``make plots`` at commit fc9d1dd. They show:

- S11 is under -10 dB at every corner from 1.51 GHz to 1.62 GHz (points of the
  2.3 % grid). Its minimum lies at 1.51 GHz at slow_cold, slow_cold_2v625
  and fast_hot_hbt_wcs, at 1.55 GHz at tt, and at 1.62 GHz at fast_hot and
  slow_cold_hbt_bcs, so the match moves by about 7 % with the corner.
- The gain peaks between 1.41 GHz and 1.51 GHz, below 1.575 GHz, at 16.8 dB
  (fast_hot_hbt_wcs) to 19.2 dB (slow_cold_hbt_bcs). It is over 15 dB at every
  corner from 1.2 GHz to 1.66 GHz.
- NF at 1.575 GHz equals nf_db of the noise bench at every corner (0.963 dB at
  slow_cold_hbt_bcs to 1.855 dB at fast_hot_hbt_wcs, with
  ``signoff sim -j 2 signoff/lna.toml noise`` at the same commit). Its minimum
  lies near 1.4 GHz, and it rises towards 2 GHz, where it passes 3 dB at
  fast_hot_hbt_wcs.
- Without mismatch the differential ripple rejection is 135.6 dB to 142.9 dB
  at 1 MHz and falls by about 20 dB a decade above 10 MHz, to 106.5 dB to
  107.8 dB at 100 MHz and 86.7 dB to 87.9 dB at 1 GHz. The common-mode output
  follows the supply within 1 dB over the whole range. The mismatch that sets
  the row ripple_yield is not in this sweep (ripple notes).
- K stays over 500 and mu over 2.2 at every corner, as in the table above.
