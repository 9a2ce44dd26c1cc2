lna datasheet
=============

lna is a balanced low-noise amplifier for the GNSS L1 band at 1.575 GHz on
IHP SG13G2. Each half is an inductively degenerated common-emitter stage of
npn13G2 (three instances of Nx = 10) under an npn13G2 cascode (Nx = 4), with
an rppd load to VDD. The degeneration and the input match come from off-die
inductors and bondwires. The bias block lna_bias sets the cascode base and
the base feed from a PTAT reference, runs its CMOS devices from a local rail
of about 1.2 V, and powers the block down when PD is asserted. The block runs
from 2.5 V and draws 3.1 mA at tt.

Pins
----

==========  =========  =======================================================
pin         direction  function
==========  =========  =======================================================
INP, INN    in         bases of the input devices, through the base inductors
EP, EN      inout      emitters of the input devices, to the degeneration bondwires
OUTP, OUTN  out        differential output, collectors of the cascodes
PD          in         power-down, 1.2 V logic, asserted high
VDD         supply     2.5 V
VSS         supply     ground, substrate and guard ring
==========  =========  =======================================================

The inputs sit at the base bias of the input devices, so every input needs its
own series DC block. EP and EN must land on the package ground, which is the
board ground. VSS has its own bondwire. The figures below hold only with the
parts of the next section.

Board and package parts
-----------------------

These are the parts with which every figure was simulated. Each lossy part is
a series resistance that gives the stated Q at 1.575 GHz. The values are
written into build/bench.param by ``yelmatch emit`` from specs/gnss_l1.toml
and design/gnss_l1.toml.

=============================  =========================  ======  ==============================
part                           value                      Q       connection
=============================  =========================  ======  ==============================
balun                          ratio 1.414, whole         ideal   50 ohm source to the two inputs
                               secondary to primary
series DC block                10 pF                      100     board, in each input
base inductor                  21.51 nH                   30      board, in each input
input bondwire                 1 nH (1 mm)                40      to INP and INN
pad and package capacitance    300 fF                     50      INP and INN to ground
emitter bondwire               1.796 nH (1.796 mm)        40      EP and EN to package ground
supply lead                    1 nH, 0.2 ohm                      board supply to VDD
board decoupling               1 nF                               board supply to ground
VSS bondwire                   1 nH, 0.2 ohm                      VSS to board ground
mixer load, each output        100 fF shunt, then 4 pF            OUTP and OUTN
                               into 1 kohm
=============================  =========================  ======  ==============================

The balun of the benches is an ideal transformer. The loss of a real balun is
not in any figure of this datasheet, and it adds to the noise figure and
subtracts from the gain dB for dB.

Operating conditions
--------------------

The sign-off runs at the three corners of the specification and at three
crossings of its ranges.

==================  =======  =======  ========  ======  ======
corner              process  supply   temp      res,    hbt
                             V        °C        cap
==================  =======  =======  ========  ======  ======
tt                  tt       2.5      27        typ     typ
slow_cold           ss       2.375    -40       wcs     wcs
fast_hot            ff       2.625    85        bcs     bcs
fast_hot_hbt_wcs    ff       2.375    85        bcs     wcs
slow_cold_hbt_bcs   ss       2.625    -40       wcs     bcs
slow_cold_2v625     ss       2.625    -40       wcs     wcs
==================  =======  =======  ========  ======  ======

Performance
-----------

Every figure of the table comes from the sign-off of ``.ci/run`` at commit
994ab44 (``signoff run signoff/lna.toml``), on the netlist that signoff
extracted from the layout of lna. The extraction holds the capacitance of the
wiring and the devices, and no wire resistance (the default of signoff, whose
report notes it). No row of this table was measured on the schematic alone.
Worst is the value nearest its limit over the six corners, or over the
samples where the row has them.

=========================================  ===========  ==========  ========================  ==========
row                                        limit        worst       where                     netlist
=========================================  ===========  ==========  ========================  ==========
S11 at 1.575 GHz                           ≤ -10 dB     -16.72 dB   fast_hot_hbt_wcs          extracted
voltage gain at 1.575 GHz                  ≥ 15 dB      16.13 dB    fast_hot_hbt_wcs          extracted
noise figure at 1.575 GHz                  ≤ 3 dB       1.855 dB    fast_hot_hbt_wcs          extracted
supply current, active                     ≤ 5 mA       4.214 mA    fast_hot                  extracted
supply current, active, 40 samples         ≤ 5 mA       4.575 mA    fast_hot, sample 21       extracted
share of 40 samples with ripple            ≥ 0.95       1.00        tt, slow_cold, fast_hot   extracted
rejection of 35 dB or more at 100 MHz
VCE of any npn13G2, active                 ≤ 1.5 V      1.327 V     slow_cold_2v625           extracted
VCE of any npn13G2, power-down             ≤ 1.5 V      1.345 V     slow_cold_hbt_bcs         extracted
VCE of any npn13G2, start-up bench         ≤ 1.5 V      1.403 V     fast_hot                  extracted
sg13_lv terminal voltage, active           ≤ 1.32 V     1.261 V     slow_cold_2v625           extracted
sg13_lv terminal voltage, active,          ≤ 1.32 V     1.282 V     slow_cold_2v625,          extracted
40 samples                                                          sample 26
sg13_lv terminal voltage, power-down       ≤ 1.32 V     1.200 V     slow_cold                 extracted
sg13_lv terminal voltage, start-up bench   ≤ 1.32 V     1.346 V,    slow_cold_2v625,          extracted
                                                        missed      release of PD
settling after the release of PD           ≤ 10 us      2.23 us     slow_cold                 extracted
supply current, power-down (stretch)       none         239 uA      fast_hot                  extracted
output spur (stretch)                      none         see below                             extracted
IIP3 (stretch)                             none         see below                             extracted
=========================================  ===========  ==========  ========================  ==========

The start-up bench runs four events: power-up with PD low, power-up with PD
held high, the assertion of PD and its release. It ramps the supply from 0 V
in 1 us and drives PD from an ideal source with 10 ns edges. A supply that
rises much faster than that takes the VCE of the cascodes over 1.5 V while it
rises, and PD edges faster than 10 ns raise the peak on the drain of XMSINK
further.

The sg13_lv row of the start-up bench fails at the release of PD. When PDB
rises, XMHOLD turns off and its gate charge lifts START, the drain of
XMSINK, over VL for a few ns inside the 10 ns edge of PD; against VSS it
reaches 1.346 V at slow_cold_2v625 and 1.331 V at slow_cold_hbt_bcs. The row
stays on the pending list of the sign-off. That figure, and the bench that
resolves the edges of PD, come from the sign-off of ``.ci/run`` at commit
364d9f2; the other rows of the start-up bench give there the figures of the
table to the digits printed. The ripple rejection of the 120 samples was
61.4 dB at worst (slow_cold, sample 23), from the sign-off at commit 994ab44.

At tt the block gives -27.1 dB of S11, 17.79 dB of gain, 1.35 dB of NF and
3.08 mA. The other corners of the same run:

==================  ========  ========  ========  ========  ==========
corner              S11       gain      NF        IDD       IDD, PD
                    dB        dB        dB        mA        uA
==================  ========  ========  ========  ========  ==========
tt                  -27.09    17.79     1.347     3.084     204.0
slow_cold           -16.99    17.42     1.116     2.153     177.6
fast_hot            -19.41    18.13     1.496     4.214     239.1
fast_hot_hbt_wcs    -16.72    16.13     1.855     3.653     207.1
slow_cold_hbt_bcs   -21.92    19.08     0.963     2.328     204.3
slow_cold_2v625     -17.46    17.52     1.113     2.215     202.8
==================  ========  ========  ========  ========  ==========

Output spur
-----------

The spur is the differential output at 100 MHz for a 50 mV peak tone that
reaches VSS through the substrate network below. VSS returns to board ground
through its bondwire, and the emitter bondwires land on the package ground.
The input network, the mixer load and the supply network are those of the
parts table, with the source switched off and PD low.

===========================  ============  ====================================
element                      value         connection
===========================  ============  ====================================
tone                         50 mV peak,   tone source to board ground
                             100 MHz
substrate resistance         1 kohm        tone to VSS
substrate capacitance        20 fF         tone to VSS, parallel
VSS bondwire                 1 nH and      VSS to board ground, in series
                             0.2 ohm
===========================  ============  ====================================

Device mismatch sets the spur. Without mismatch the extracted netlist gives
-195.7 dBV to -194.3 dBV at the six corners (sign-off of ``.ci/run`` at commit
994ab44), which only shows the asymmetry of the layout.
``signoff sim signoff/lna.toml spur --corner tt --samples 40`` at commit
583b346, on the extracted netlist with 40 fixed-seed mismatch samples, gives
-159.4 dBV to -134.2 dBV (sigma 6.2 dB). The spur to quote is therefore
-134 dBV, the worst of the 40 samples at tt. The tone at VSS is -89.6 dBV in
every run.

Two-tone intercept
------------------

The intercept is measured with two tones at 1572.5 MHz and 1577.5 MHz, each
of -50 dBm available power from the 50 ohm source, through the ideal balun
and the input network, into the mixer load of the parts table. The figure is
the input intercept from the mean of the lower and upper products
(2f1 - f2 and 2f2 - f1). ``signoff sim -j 2 signoff/lna.toml iip3`` on the
extracted netlist at commit cdb0aaf gives:

==================  ==========  ===========
corner              IIP3        IM3 over
                    dBm         floor, dB
==================  ==========  ===========
tt                  -10.70      50.1
slow_cold           -13.86      53.9
fast_hot            -8.37       47.2
fast_hot_hbt_wcs    -10.23      50.1
slow_cold_hbt_bcs   -15.46      57.4
slow_cold_2v625     -13.65      53.7
==================  ==========  ===========

The bench and its floor are described in the IIP3 notes.

Stability
---------

The block is unconditionally stable from 10 MHz to 10 GHz at every corner,
as a two-port from the balun's primary (50 ohm) to the differential output
with the mixer load, referred to 100 ohm differential (stability notes). Both
loops of the bias block have more than 45 degrees of phase margin, with the
package lead on VDD and the bondwire on VSS (bias notes, section Loop
stability). The figures come from ``signoff sim -j 2 signoff/lna.toml
stability`` at commit fc9d1dd and ``signoff sim -j 2 signoff/lna.toml loop``
at commit 575f01d, on the extracted netlist of the same design as the table
above. The sign-off holds each of them to its row.

==================  ========  ============  ==============  ===========
corner              least mu  replica loop  multiplier      multiplier
                              PM, deg       loop PM, deg    crossover,
                                                            MHz
==================  ========  ============  ==============  ===========
tt                  2.402     93.93         77.66           36.6
slow_cold           2.243     93.93         101.94          16.2
fast_hot            2.608     93.83         67.91           55.4
fast_hot_hbt_wcs    2.590     97.26         94.55           28.2
slow_cold_hbt_bcs   2.255     93.46         67.70           42.2
slow_cold_2v625     2.244     93.84         71.66           37.5
==================  ========  ============  ==============  ===========

The least mu lies at 10 GHz, the end of the sweep, at every corner. Rows:
mu of at least 1 (stability), and a phase margin of at least 45 degrees for
each loop (replica_pm and rail_pm). These are rows of the project's sign-off
configuration, not of the specification.

Plots
-----

``make plots``, after ``make test``, writes S11 and gain from 1.2 GHz to
2.0 GHz, NF over the same band and the ripple rejection from 1 MHz to 1 GHz
at every sign-off corner, from the extracted netlist, into build/plots/, with
the data behind each plot as Touchstone or CSV (stability notes).

Wire resistance
---------------

The specification asks for the block to be re-simulated after R and C
extraction, and the sign-off extracts capacitance only. We ran
``signoff sim -j 4 signoff/lna.toml BENCH`` for sp, noise, op, op_pd, startup
and spur on a tree of commit d80b087 with ``parasitics = "rc"`` added to the
library section of signoff/lna.toml, so that the wire resistance is extracted
as well. Every row of those benches that has a figure there holds:

=================================  ===========  ==================  ==================
row                                limit        C only (994ab44)    R and C (d80b087)
=================================  ===========  ==================  ==================
S11, worst                         ≤ -10 dB     -16.72 dB           -16.68 dB
gain, least                        ≥ 15 dB      16.13 dB            17.77 dB
NF, worst                          ≤ 3 dB       1.855 dB            1.820 dB
supply current, active             ≤ 5 mA       4.214 mA            4.119 mA
supply current, 40 samples         ≤ 5 mA       4.575 mA            4.472 mA
VCE, active                        ≤ 1.5 V      1.327 V             1.305 V
VCE, start-up bench                ≤ 1.5 V      1.403 V             1.401 V
sg13_lv voltage, start-up bench    ≤ 1.32 V     1.346 V, missed     no figure
                                                (364d9f2)
settling after the release of PD   ≤ 10 us      2.23 us             2.25 us
spur without mismatch, worst       none         -194.3 dBV          -154.1 dBV
=================================  ===========  ==================  ==================

The start-up bench of commit d80b087 stepped over the kick on START at the
release of PD, so the row of sg13_lv voltage has no figure from the R and C
run; its C-only figure is that of the bench that resolves the edge, at the
release of PD (Performance above).

The gain is 1.36 to 1.64 dB higher at every corner, because the extraction
puts 22.8 ohm of wire in series between the collector of each cascode and
its load resistor. A gain ratio of 1.21 (1.64 dB) from 22.8 ohm corresponds to
a load resistor of about 110 ohm, which the wire raises by a fifth. The
ripple bench reads 113.0 ohm at tt from the DC drop of the load (ripple
notes). The spur
without mismatch rises by 40 dB, since the wiring of the two halves differs,
and it stays 20 dB under the worst of the mismatch samples above.

The sign-off keeps the extraction of capacitance only, because the start-up
runs take four times as long on the R and C netlist (about 205 s a corner on
one core against 54 s), and the fault no_startup, which runs that bench to its
time-out at six corners, would no longer fit the 60 minutes of CI with the
other benches. The other benches of the sign-off (ripple with its samples,
iip3 and the op samples) were not run on the R and C netlist.
