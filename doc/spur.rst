Substrate spur
==============

The section Extracted figures holds runs of the current design (commit
994ab44 and the same design at 583b346). The schematic figures, the transient
cross-check and the path below are runs of the design of commit 0b1d829 and
earlier (a 0.9 mA reference at Rin = 25 ohm, RL of 77 ohm), and were not
repeated.

The die's VSS is not a clean ground. A 100 MHz tone on the substrate reaches
VSS through the substrate network of the specification, and VSS returns to
board ground through its own bondwire. The emitters of Q1 do not use VSS. Their
bondwires EP and EN land on the package ground, which is board ground. The
tone therefore moves VSS, and with it the bias block and every substrate
terminal, against the emitters. The spur row of the specification is a stretch
row that prints the differential output at the tone frequency.

Network
-------

The network below is the one that the substrate section of the specification
states, with the tone that its spur row names, so the datasheet can quote it
as the test condition. The element values come from bench.param, except the
tone, which is set in the bench.

==========  =======================  =======  ===================================
element     parameter                value    connection
==========  =======================  =======  ===================================
Vspur       spur_amplitude           50 mV    tone source, peak, to board ground
            spur_frequency           100 MHz
Rsub        substrate_resistance     1 kΩ     tone to VSS
Csub        substrate_capacitance    20 fF    tone to VSS, parallel with Rsub
Lvss        ground_inductance        1 nH     VSS bondwire
Rvss        ground_resistance        0.2 Ω    VSS bondwire, in series, to board ground
==========  =======================  =======  ===================================

Bench
-----

benches/spur.sp holds the input network of the sp bench with its source
switched off (source resistor, balun, DC blocks, Lb, bondwires and pad
capacitance), the emitter bondwires, the mixer load and the supply network
(board supply, board decoupling and package lead). All of them are referred
to board ground, node 0. The die's VSS is the node vss, joined to node 0 by
the VSS bondwire, and the tone drives it through the substrate network. PD is
held low.

One AC point at 100 MHz is run, with the AC magnitude of the tone set to
50 mV. Every figure is then the peak amplitude at 100 MHz for a 50 mV peak
tone, in dBV (20 log10 of volts).

==========  ====  ========================================================
figure      unit  definition
==========  ====  ========================================================
spur_dbv    dBV   differential output v(outp) - v(outn), the spur row
vss_dbv     dBV   tone at the die's VSS
cm_dbv      dBV   common-mode output (v(outp) + v(outn)) / 2
==========  ====  ========================================================

Note that the node between Lvss and Rvss must not be called gnd, because
ngspice takes that name for node 0 and Rvss would be shorted. Without
substrate_resistance in bench.param, ngspice stops and the run gives no
value.

Schematic figures
-----------------

The figures below come from ``signoff sim signoff/lna.toml spur --schematic
-j 2`` at commit 9c08c26. The mismatch columns come from ``signoff sim
signoff/lna.toml spur --schematic --corner CORNER --samples 20 -j 2``, which
draws 20 fixed-seed samples at each corner.

=================  ========  =======  =======  ===========================  ========
corner             spur_dbv  vss_dbv  cm_dbv   spur_dbv, 20 samples         median
=================  ========  =======  =======  ===========================  ========
tt                 -322.55   -89.64   -127.67  -161.16 to -139.82           -148.93
slow_cold          -338.71   -89.64   -127.55  -160.52 to -139.38           -148.41
fast_hot           -316.08   -89.64   -127.54  -161.41 to -139.68           -148.90
fast_hot_hbt_wcs   -326.47   -89.64   -127.60  -161.61 to -140.50           -149.66
slow_cold_hbt_bcs  -325.01   -89.64   -127.96  -160.07 to -138.61           -147.64
=================  ========  =======  =======  ===========================  ========

The schematic is exactly symmetric, so its differential output is zero and
spur_dbv without mismatch (-316 to -339 dBV) is rounding residue with no
meaning. On the schematic the spur is set by device mismatch, which puts it
between -161 and -139 dBV at every corner. On the extracted netlist the
layout's own asymmetry sets it.

Extracted figures
-----------------

The spur row of the specification runs on the extracted netlist without
mismatch. The sign-off of ``.ci/run`` at commit 994ab44 gives:

==================  ========  ========  ========
corner              spur_dbv  vss_dbv   cm_dbv
==================  ========  ========  ========
tt                  -194.95   -89.64    -119.92
slow_cold           -194.28   -89.64    -119.83
fast_hot            -195.69   -89.64    -119.85
fast_hot_hbt_wcs    -195.69   -89.64    -120.19
slow_cold_hbt_bcs   -194.30   -89.64    -120.04
slow_cold_2v625     -194.27   -89.64    -119.73
==================  ========  ========  ========

That figure holds no device mismatch, which dominates.
``signoff sim signoff/lna.toml spur --corner tt --samples 40`` at commit
583b346, on the extracted netlist of the same design, gives -159.4 dBV to
-134.2 dBV over 40 fixed-seed samples (median -145.8 dBV, sigma 6.2 dB), with
cm_dbv of -120.7 dBV to -118.7 dBV. The datasheet quotes the spur with
mismatch, -134.2 dBV at worst in 40 samples at tt.

The common-mode output at tt is 7.8 dB higher than the -127.7 dBV of the
design of the sections below. By the estimate of the section Path, the
collector current (1.410 mA against 0.891 mA, +4.0 dB of gm) and RL (113 ohm
against 77 ohm, with the mixer input about 103 ohm against 72 ohm, +3.1 dB)
account for 7.1 dB of it.

Transient cross-check
---------------------

tests/cases/spur_tran.sp is a copy of the bench with the tone as a 50 mV,
100 MHz sine and a transient in place of the AC point. It runs 200 fixed
steps per period, lets the circuit settle for 150 periods and then takes the
100 MHz component over the next 50 whole periods by a single-bin DFT
(linearize, then the mean of v cos and v sin over the window). Settling for
400 periods gives the same figures to 0.001 dB.

It was run at tt through a temporary ``[[bench]]`` entry named spur_tran,
which was removed afterwards, with ``signoff sim signoff/lna.toml spur_tran
--schematic --corner tt`` and with ``--samples 4 -j 2``. The samples use the
same seeds as those of the AC bench.

=========  ===========  ===========  ==========  ==========  =========  =========
run        spur_dbv AC  spur_dbv TR  vss_dbv AC  vss_dbv TR  cm_dbv AC  cm_dbv TR
=========  ===========  ===========  ==========  ==========  =========  =========
tt         -322.55      -258.71      -89.639     -89.639     -127.67    -127.44
sample 1   -161.156     -161.09      -89.639     -89.639     -127.207   -126.969
sample 2   -155.126     -155.104     -89.639     -89.639     -128.239   -127.964
sample 3   -143.533     -143.526     -89.639     -89.639     -128.053   -127.813
sample 4   -155.663     -155.654     -89.639     -89.639     -127.668   -127.441
=========  ===========  ===========  ==========  ==========  =========  =========

The spur of the four samples agrees within 0.07 dB, well inside the 0.5 dB
that we require. Without mismatch both methods give only rounding residue.
The common-mode output is 0.23 to 0.28 dB higher in the transient, although
VBIAS, VCAS and the base agree within 0.01 dB. The difference stays at 400 and
1000 steps per period and with reltol = 1e-6, so it is not a time step or
settling error. It vanishes in a scratch copy with the self-heating of
npn13G2 switched off (selft = 0), where both methods give -127.549 dBV. It
therefore lies in the way AC and transient treat the thermal node of the
kit's VBIC model.

Path
----

We follow the tone at tt without mismatch.

- VSS: 50 mV times the VSS bondwire impedance (0.2 + j0.63 Ω, 0.66 Ω) over
  the substrate network (1 kΩ) gives 33.0 µV, -89.64 dBV, as the bench
  prints. The die does not load VSS noticeably.
- Bias nodes: XCBIAS and XCCAS hold VBIAS and VCAS to VSS, and both follow
  it within 0.1 dB. MIDP follows VCAS through Q2.
- Base: the base feed (47 kΩ per half, from its 53 mV drop at the 1.12 µA
  base current) works against the input network, whose impedance to board
  ground at 100 MHz is about 140 Ω, mostly the 10 pF DC block. That alone
  gives -50 dB. The collector-base capacitance of Q1 carries a current of
  about the same size from MIDP, and the bench gives -44.7 dB, 0.19 µV
  (-134.5 dBV) across the base and emitter. With XCCAS moved to board ground
  in a scratch copy, the ratio falls to -49.9 dB.
- Common mode: gm of Q1 is 34.5 mS at 0.891 mA, and the load (77 Ω in
  parallel with the mixer input) is 72 Ω, a gain of 7.9 dB. The bench gives
  6.9 dB from base to output, so the common-mode output is -127.7 dBV.
- Differential: the tone is common mode, so only an imbalance between the
  halves turns it into a spur. A relative imbalance d of the path gives
  d times the common-mode output, and 1 % gives -167.7 dBV.

The estimate was checked with single-element changes on the positive half, in
a scratch copy of the tt run.

=============================================  ========
change                                         spur_dbv
=============================================  ========
XRLP 1 % longer                                -169.14
every XRBP segment 1 % longer                  -167.44
one more npn13G2 of nx=1 on Q1P (area +3.3 %)  -155.71
one more npn13G2 of nx=1 on Q2P (area +25 %)   -166.90
=============================================  ========

Q1 dominates, because its area sets its collector current at a given bias
voltage and the kit gives that area the largest spread. The mismatch model of
npn13G2 scales the area of every instance by a factor with a 10 % standard
deviation, whatever nx is, against 1.5 % in sheet resistance for rppd. Each Q1
half is three instances, so the halves differ by about 8 % at one sigma,
which by the row above gives about 10 % imbalance and a spur near -148 dBV.
The medians of the mismatch samples lie between -149.7 and -147.6 dBV.
