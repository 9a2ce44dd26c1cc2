Bias block
==========

Note that the figures of these notes come from runs of the design of commit
0b1d829 and earlier, with a 60 uA reference into the replica and 7.5 uA a
PTAT branch. The design of commit adcdf88 takes 96.7 uA and 12.08 uA (a PTAT
resistor of 17.055 um), with the same devices and layout otherwise, and the
sizing and crossings notes give its sign-off and crossing figures. The other
runs of these notes were not repeated for it.

lna_bias sets the cascode base VCAS and the base feed VBIAS of lna_core. It is
drawn from npn13G2, sg13_lv_nmos, sg13_lv_pmos, rppd and cap_cmim only. A PTAT
core on a local rail VL of about 1.2 V makes the reference, a PMOS mirror
copies it into a replica of Q1, and the replica's base is fed through 15 times
Rb, so that IC1 is set by the mirror ratio and not by beta (design review, R1).
The top cell lna holds lna_core (instance Xcore) and lna_bias (instance Xbias)
side by side, and it is the cell that is signed off.

The netlist and the layout are written by ``yelmatch emit`` from the section
[bias] of design/gnss_l1.toml. ``yelmatch size`` copies that section from
specs/gnss_l1.toml and solves two entries of it: the length of the PTAT
resistor for the reference of the sizing (step 9, VT ln 8 over one branch
current of 7.50 uA, 27.64 um of rppd), and the 60 segments of the replica's
base feed. These are the sizes of the design file at commit 5836264.

Where a figure below names no other run, it comes from
``signoff run signoff/lna.toml`` at commit 5836264, on the extracted netlist of
lna.

Ports
-----

=====  =========  ====================================================
pin    direction  function
=====  =========  ====================================================
VCAS   out        bases of Q2
VBIAS  out        top of the base feeds Rb
PD     in         power-down, 1.2 V logic, asserted high
VDD    supply     2.5 V
VSS    supply     ground, bulk of the NMOS devices, substrate
=====  =========  ====================================================

The top cell lna has the ports INP INN EP EN OUTP OUTN VDD VSS PD.

Design
------

Cascode base
~~~~~~~~~~~~

VCAS comes from an rppd divider of VDD with two diode-connected npn13G2 under
its lower resistor. With k = RCASL/(RCASH + RCASL) = 0.42 the divider gives

  VCAS = k VDD + (1 - k) 2 VBE

so the collector of Q1 (MID = VCAS - VBE2) sits near 0.42 VDD and moves little
with temperature, because 1.16 VBE of the stack nearly cancels VBE2. This keeps
Q1 between 1.004 V and 1.201 V and Q2 at or under 1.390 V at the five corners
of the sign-off run, and it keeps Q1 low enough at fast_hot that weak
avalanche adds little to IC1 (design review, T1).

Local rail
~~~~~~~~~~

An npn13G2 follower (XQFOLLOW) makes VL from a VBE multiplier (XQMULT) that
stands on a diode (XQFOOT), so that no transistor of the multiplier sees more
than 1.2 V. The multiplier is fed from VDD through XRFEED. Its divider has 6
segments above the multiplier's base and 12 below, so VL is about 1.5 VBE.
XRCOLL in the follower's collector keeps its VCE under 1.5 V when the load
falls in power-down, and XRLOAD holds VL there (design review, R8).

A plain multiplier makes VL fall with temperature as fast as 1.5 VBE, and at
fast_hot with hbt wcs that left the mirror into the replica in triode (design
review, B1). Two npn13G2 (XQSINK) therefore copy the diode side of the PTAT
pair and sink about two thirds of the PTAT current from a tap three segments
above the foot. That current flows through the upper part of the divider, so
it adds a PTAT share to VL, about 0.09 V at tt. In power-down the sinks carry
nothing, so VL falls back to 1.5 VBE there. At -40 °C and 2.625 V
(slow_cold_hbt_bcs) the sg13_lv devices see at most 1.255 V in active mode and
1.211 V in power-down, under the 1.32 V row.

XCRAIL and XCCOLL hold the follower's base and collector at high frequency.
Without them, the follower and the multiplier of the first laid-out block
oscillated near 380 MHz on the extracted netlist, with VL swinging by 0.13 V,
while the schematic was stable (design review, B3).

PTAT core and start-up
~~~~~~~~~~~~~~~~~~~~~~

The delta-VBE pair has 3 and 24 instances of npn13G2 with Nx = 1 over XRPTAT,
three times as many as the minimal pair, so that the area mismatch of the kit
(10 % a device) spreads the reference by about 3 % and not 5 % (case C3).
XMP1 and XMP2, each two fingers of 20 um by 1 um, carry 7.69 uA at tt, and XMP3
(16 fingers) sends eight times that to the replica.

The start-up senses the core with a one-finger copy of its current (XMSENSE)
against the pull-down XMSINK, a long NMOS with its gate on VL. While the core
is off, XMSENSE carries nothing, START stays low and XMSTART feeds current into
PAIR. Once the core runs, XMSENSE pulls START up to VL and XMSTART turns off.

Replica
~~~~~~~

The replica is two npn13G2 with Nx = 1, one emitter for every 15 of a Q1 half,
with its base fed through 60 rppd segments of the core's Rb geometry
(709.2 kohm at tt). The replica's collector is VBIAS itself, at 0.742 V to
0.864 V over the five corners, below Q1's 1.004 V to 1.201 V, because the PMOS
mirror in the VL domain has no headroom for a level shift. The headroom of
XMP3, VL less VBIAS, is 0.36 V at tt and 0.23 V at fast_hot_hbt_wcs. XCREP
bypasses the replica's base feed, so that the pole of its 709.2 kohm with the
replica's base capacitance does not fall below the unity-gain frequency of the
replica loop.

The replica's collector also supplies the base currents of both Q1 halves, so
IC1 is 1 + 31/beta below the mirror ratio. The op bench prints that error as
mirror_error_pct. It is -3.54 % at tt, of which the base-current term takes
-3.76 %, and -10.57 % at fast_hot_hbt_wcs, where beta is 317 and the
base-current term takes -8.91 %, so the mirror itself loses 1.83 % there. The
operating-point deck of the sizing feeds both halves from its replica in the
same way, so the sizing counts this term.

Power-down
~~~~~~~~~~

PD is inverted in the VL domain (XMINVN, XMINVP). Asserted, it pulls MIRROR to
VL, PAIR to VSS and START to VL, so the core, the trim sinks and the start-up
are off. The VCAS divider and the rail stay on.

PD does not pull VBIAS to VSS. With Q1 off, MID would be set by leakage and
would float up to VCAS less a few hundred mV, over 1.5 V of VCE (design review,
R7). XMKEEP instead leaves about 0.7 uA in the replica, so each Q1 carries
about 10.5 uA, VBE2 is defined and MID stays near VDD/2 (1.247 V at tt). The
bench does not print these currents. They follow from the supply current in
power-down (calculations at tt below).

Devices
-------

==================  ====================================  ==========================
instance            device and size                       value or role at tt
==================  ====================================  ==========================
XRCASH              rppd w = 1 um, l = 55 um              14.20 kohm
XRCASL              rppd w = 1 um, l = 40 um              10.35 kohm
XQSTACK1, 2         npn13G2 Nx = 1, diodes in series      2 VBE = 1.526 V
XRFEED              rppd w = 1 um, l = 70 um              18.05 kohm
XRTOP_1 to 6        rppd w = 0.5 um, l = 23 um            70.92 kohm
XRBOT_1 to 9        rppd w = 0.5 um, l = 23 um            106.38 kohm
XRTRIM_1 to 3       rppd w = 0.5 um, l = 23 um            35.46 kohm
XQMULT, XQFOOT      npn13G2 Nx = 1                        multiplier on a diode
XQSINK_1 to 2       npn13G2 Nx = 1                        PTAT trim of VL, 5.14 uA
XQFOLLOW            npn13G2 Nx = 1                        rail follower, 138.8 uA
XRCOLL              rppd w = 1 um, l = 14 um              3.67 kohm
XRLOAD              rppd w = 1 um, l = 75 um              19.34 kohm
XCVL                cap_cmim 20 um x 20 um                VL to VSS
XCRAIL, XCCOLL      cap_cmim 20 um x 20 um                follower's base, collector
XQA_1 to 3          npn13G2 Nx = 1, diode-connected       PAIR
XQB_1 to 24         npn13G2 Nx = 1
XRPTAT              rppd w = 1 um, l = 27.64 um           7.17 kohm
XMP1, XMP2          sg13_lv_pmos w = 40 um, l = 1 um,     PTAT mirror, 7.69 uA
                    2 fingers
XMSENSE             sg13_lv_pmos w = 20 um, l = 1 um
XMSINK              sg13_lv_nmos w = 0.15 um, l = 10 um   gate on VL
XMSTART             sg13_lv_pmos w = 0.5 um, l = 1 um
XMINVN              sg13_lv_nmos w = 1 um, l = 0.13 um
XMINVP              sg13_lv_pmos w = 2 um, l = 0.13 um
XMOFF               sg13_lv_pmos w = 2 um, l = 0.13 um    MIRROR to VL
XMHOLD              sg13_lv_pmos w = 1 um, l = 0.13 um    START to VL
XMCLAMP             sg13_lv_nmos w = 1 um, l = 0.13 um    PAIR to VSS
XMKEEP              sg13_lv_pmos w = 0.15 um, l = 6 um    keep-alive
XMP3                sg13_lv_pmos w = 320 um, l = 1 um,    61.7 uA to the replica
                    16 fingers                            and the Q1 bases
XQREP_1 to 2        npn13G2 Nx = 1                        59.4 uA
XRREP_1 to 60       rppd w = 0.5 um, l = 23 um            709.2 kohm
XCREP               cap_cmim 25 um x 25 um                0.94 pF
==================  ====================================  ==========================

In all there are 36 npn13G2, 12 sg13_lv devices, 84 rppd and 4 cap_cmim. The
resistances come from an ngspice op of each rppd geometry alone at res_typ and
27 °C, with 1 V across it (a deck that is not committed). They fit 260 ohm a
square on w + 12 nm and 35e-6 ohm m / w at each head within 0.1 ohm. XRPTAT
also follows from the op bench, whose gauge copy of it gives 55.18 mV over
7.6945 uA, 7.171 kohm. The bench prints no branch current of the block. The
currents of the table follow from its node voltages and from ic_q1_ma and
beta_q1, as the calculations at tt below show.

Layout
------

lna_bias is 112.1 um by 129.2 um inside its own closed p+ guard ring, and it
abuts lna_core on the left, so that its VBIAS and VCAS pins (Metal4) and its
VDD strap (Metal5) meet the core's at the shared edge. The two rings are joined
by Metal1 bars. PD is a Metal3 pin at the bottom edge. The top cell lna is
306.1 um by 129.2 um.

- The single resistors stand as columns on the left, under a Metal5 VDD spine.
  The 60 segments of the replica's feed run along the bottom, with XCREP over
  them.
- XMSENSE, XMP1, XMP2 and XMP3 stand side by side with the same finger, in one
  NWell with the small PMOS, tied to VL by n+ taps above and below. The
  replica stands beside XMP3.
- The PTAT pair is one array of three rows of nine, with an XQA in the middle
  of each row. The rail row above it holds the sinks, the foot, the
  multiplier and the follower, and XCRAIL and XCCOLL lie over the Metal2
  tracks of that row.
- Every N+ area outside the NWell lay within 20 um of a contacted substrate
  tie in the layout of commit b63b7ff. This was measured once there by a script
  that is not committed, and not again on the present layout. The project's
  own check of the rule (pending row yelmatch:kit_rules) is not built yet.

The layout refuses sizes that it cannot arrange, among them a PTAT array
without an odd number of columns and a replica of other than two devices, and
any instance of the netlist that it does not place. In the sign-off run it
passes the kit's DRC deck and matches the schematic with 156 devices and
9 ports. Extraction adds 847.9 fF of wiring capacitance.

Testbenches
-----------

The benches instantiate lna and read every off-die element from
build/bench.param. After extraction the nets keep their schematic names, so
the benches probe inner nets as in the schematic (v(xdut.xbias.vl)).

- op prints vce_max_v (collector less emitter of every npn13G2), lv_vmax_v
  (every pair of terminals, bulk included, of every sg13_lv device), idd_ma,
  ic_q1_ma, mirror_error_pct and beta_q1, vce_q1_v and vce_q2_v (Q1 and Q2 of
  the positive half), and the node voltages of the bias block that the
  calculations below use. The lists of vce_max_v and lv_vmax_v are
  build/probes.inc, which ``yelmatch emit`` writes from the netlist, so they
  follow every change of the design. ic_q1_ma is the emitter current of the
  positive half less its base current, which is the drop from VBIAS to INP
  over Rb, taken from a gauge segment of Rb in the bench. mirror_error_pct is
  ic_q1_ma against 120 times the PTAT current, which a gauge copy of XRPTAT
  gives from the voltage on EMITTER.
- op_pd is op with PD at 1.2 V and prints vce_max_v, lv_vmax_v and idd_ua.
- startup ramps VDD from 0 V over 1 us with every node at 0 V (uic), holds PD
  low for 20 us, asserts it for 10 us and releases it for 20 us. The reference
  is the active supply current of an operating point found from the running
  state of the core (.nodeset), so a core that does not start has a reference
  it cannot reach (case C1). settle_ramp_us and settle_release_us are the last
  exit from the 5 % band after the end of the ramp and after the release, or
  1000 where the band is not held at the end of the window or where the
  collector current of the operating point lies under 0.3 mA. settle_us is the
  larger of the two. The step is 1/20400 of the interval. The bench carries
  the DC blocks and the input network, so the base feeds charge as on the
  board (case C2). The crate test tests/startup_bench.rs runs the bench's own
  measurement on a stand-in for lna with a known supply current: a release
  that settles after 3 us, each window the larger in turn, 4.9 % and 5.1 %
  off the band, a core that never starts or hangs until PD is toggled, and an
  operating point just under and just over the current floor.
- sp is the core's sp bench on lna, with PD low.
- noise gives the source resistor no noise (noisy=0) and adds its share at
  T0 = 290 K to the input-referred noise, F = 1 + vn^2/(4 k T0 Rs), because the
  resistor's own temp parameter is offset by 27 K in ngspice 45. It also
  prints the differential output noise onoise_nv.

Results after extraction
------------------------

From ``signoff run signoff/lna.toml`` at commit 5836264 (the test command of
the README) on the extracted netlist of lna, capacitance only, at the corners
of the limits file and the two crossings of the sign-off configuration. The
run's verdict was open, with ripple_yield the only open row, because the
ripple bench came in a later commit (ripple notes).

==================  =======  ======  =======  =======  =======  =======  ======  ======  =======  =====  =====
corner              vce_max  idd     lv_vmax  ic_q1    vce_max  lv_vmax  idd     settle  s11      gain   nf
                    V        mA      V        mA       pd, V    pd, V    pd, uA  us      dB       dB     dB
==================  =======  ======  =======  =======  =======  =======  ======  ======  =======  =====  =====
tt                  1.321    1.988   1.166    0.891    1.253    1.200    154.6   2.63    -20.02   18.04  2.045
slow_cold           1.279    1.388   1.227    0.617    1.221    1.200    130.0   3.62    -12.64   17.43  1.719
fast_hot            1.390    2.733   1.105    1.233    1.373    1.200    189.2   2.04    -16.31   18.58  2.274
fast_hot_hbt_wcs    1.293    2.420   1.089    1.093    1.209    1.200    158.5   1.51    -11.55   16.26  2.633
slow_cold_hbt_bcs   1.368    1.503   1.255    0.662    1.340    1.211    155.9   4.43    -16.42   19.24  1.553
==================  =======  ======  =======  =======  =======  =======  ======  ======  =======  =====  =====

Every binding row of this run holds, and the ripple notes give ripple_yield.
lv_vmax_pd of 1.200 V is PD itself against VSS. The worst S11, gain and NF all
fall at fast_hot_hbt_wcs, where IC1 is 1.093 mA.
``yelmatch size specs/gnss_l1.toml --cp 300f``, which wrote the design file at
commit 5836264, predicts 1.075 mA there (sizing notes, The committed design).

The crossings run outside CI are in the crossings notes.

Mismatch
~~~~~~~~

The row idd_mismatch of the sign-off configuration runs op at fast_hot with 40
fixed-seed mismatch samples. idd_ma spreads from 2.546 mA (sample 2) to
3.059 mA (sample 27), under the 5 mA row in every sample (case C3). In the same
samples ic_q1_ma spreads from 1.133 mA to 1.416 mA, iptat_ua from 9.75 uA to
10.85 uA and mirror_error_pct from -7.2 % to +9.7 %, against +0.48 % without
mismatch. lv_vmax_v stays at or under 1.126 V. We did not split the spread by
device.

Faults
~~~~~~

The fault no_startup (tests/faults/no_startup.patch) removes XMSTART from the
netlist and from the layout. signoff rebuilds the block from the patched copy,
and in the sign-off run the startup row fails with settle_us of 1000 at all
five corners. The supply current never returns to its band after the release
of PD. At the end of the window it is 0.10 mA to 0.17 mA, against 1.39 mA to
2.73 mA at the operating point. After the supply ramp the core starts without
the branch (settle_ramp_us of 1.05 us to 4.43 us), because uic leaves the
mirror gates at 0 V while VL rises, so it is the window after the release that
catches the fault.

The same run catches half_emitters, with S11 of -4.95 dB to -2.29 dB over the
five corners.

Calculations at tt
------------------

Each figure below comes from the op, op_pd, startup, sp and noise benches of
``signoff run signoff/lna.toml`` at commit 5836264 at tt, on the extracted
netlist, and from the resistances of the devices table. VT is 25.865 mV, and
the supply at the die is 2.49960 V (1.988 mA through the 0.2 ohm lead).

Reference and IC1
~~~~~~~~~~~~~~~~~

#. With equal branch currents over eight times the area,
   delta VBE = VT ln 8 = 53.78 mV, against 55.18 mV on EMITTER. The 1.39 mV
   above it is VT ln 1.055. A small side that carries 5.5 % more than the
   large side would explain it, but the trim sinks, which copy the small
   side, carry two thirds of 7.71 uA (Rail below), within 0.2 % of I_PTAT.
   The bench does not print the VCE of either side, and we did not split
   that residue further. The sizing solved XRPTAT for VT ln 8 over 7.50 uA,
   so the branch carries 2.6 % more than the solve.
#. I_PTAT = 55.18 mV / 7171 ohm = 7.695 uA, against iptat_ua of 7.6945 uA
   from the bench's gauge.
#. XMP3 has eight times the fingers of XMP1, and the replica has one emitter
   for 15 of a Q1 half, so IC1 = 120 I_PTAT / (1 + 31/beta). With beta of Q1 at
   794.5 (beta_q1) this gives 923.3 uA / 1.0390 = 888.7 uA, against ic_q1_ma
   of 0.8907 mA. The mirror itself adds 0.23 % at tt, so mirror_error_pct of
   -3.54 % is the base-current term of -3.76 % with 0.23 % on top.
#. The replica then carries IC1/15 = 59.38 uA and its base 0.075 uA, and XMP3
   adds the base currents of both Q1 halves, 2 x 1.121 uA, so XMP3 delivers
   61.70 uA against 8 I_PTAT = 61.56 uA. The bench does not print these
   currents.

Cascode voltages
~~~~~~~~~~~~~~~~

VCAS = 1.52605 + (2.49960 - 1.52605) x 0.42150 = 1.93641 V without load. The
bench gives 1.92351 V, 12.9 mV less. That is the base current of both Q2
through RCASH || RCASL (5.986 kohm), 2.154 uA in all. The bench prints neither
the base current nor the beta of Q2, so both are taken from this difference,
1.077 uA a device and a beta of 826.

Q2 then carries IC1 less its base current, 889.6 uA, which drops 68.83 mV on
RL (77.38 ohm). VCE of Q2 = 2.49960 - 0.06883 - 1.11011 = 1.32066 V, against
vce_q2_v of 1.32066 V, which is also vce_max_v. VCE of Q1 is MID less the
0.19 mV that its emitter current drops on the loss of the emitter bondwire
(0.215 ohm), 1.10992 V against vce_q1_v of 1.10992 V.

In power-down MID is 1.24659 V, so Q2 has at most
2.49997 - 1.24659 = 1.25338 V, against vce_max_v of 1.25257 V in op_pd. The
0.81 mV between them is the drop of the keep-alive current of each half, about
10.5 uA (Supply current below), on RL.

Supply current
~~~~~~~~~~~~~~

=====================================  ===========
branch                                 current
=====================================  ===========
core, 2 x IC of Q2                     1779.2 uA
VCAS divider, (VDD - VCAS)/RCASH       40.6 uA
multiplier feed, (VDD - RAIL_BASE)/    29.5 uA
RFEED
follower, (VDD - COLLECTOR)/RCOLL      138.8 uA
sum                                    1988.1 uA
=====================================  ===========

The op bench gives 1.98814 mA, within 0.01 uA of the sum. The follower carries
the standing load, the PTAT core, the reference into the replica, the trim
sinks and the start-up sink. The bias block takes 0.21 mA at tt, of the
0.5 mA that the sizing budgets for it.

In power-down the divider takes 39.6 uA, the feed 33.6 uA and the follower
60.5 uA, 133.7 uA in all against idd_ua of 154.6 uA. The 20.9 uA left over are
the two Q1 halves at about 10.5 uA each from the keep-alive, and the replica
then carries about 0.7 uA. No bench measures these currents apart.

Rail
~~~~

The nine segments of XRBOT carry (V(TAP) - V(TRIM))/106.38 kohm = 6.562 uA,
and the three of XRTRIM carry (V(TRIM) - V(FOOT))/35.46 kohm = 1.423 uA, so the
sinks take 5.139 uA from the trim tap, against two thirds of I_PTAT,
5.130 uA.

If XRTOP carried the current of XRBOT alone, V(RAIL_BASE) would be
V(TAP) + 6/9 (V(TAP) - V(TRIM)) = 1.49896 + 0.46539 = 1.96435 V, against
1.96632 V. The 1.97 mV left is the multiplier's base current of 27.7 nA through
the 70.92 kohm of XRTOP. VL is 1.16628 V, 0.800 V (the follower's VBE) under
V(RAIL_BASE), and it is lv_vmax_v (VL against VSS).

Without the sinks, the divider would carry (V(TAP) - V(FOOT))/12 segments in
every segment, and the six upper segments would drop 0.374 V instead of
0.465 V, so the PTAT trim raises VL by about 0.09 V at tt.

Start-up time
~~~~~~~~~~~~~

After the release of PD the replica's base still lacks the drop
IB_rep x R_rep, because XCREP held it to VBIAS. The replica and Q1 carry the
same current an emitter (29.7 uA), so we take the replica's beta equal to that
of Q1. The drop is then 0.0747 uA x 709.2 kohm = 53.0 mV, the same as Rb IB1,
and it decays with R_rep C_rep = 709.2 kohm x 0.9415 pF = 0.668 us (the kit's
1.5 fF/um2 and 40 aF/um of cap_cmim). IC1 follows VBIAS as
dI/I = dV/(VT + Rb IB1) = dV/(25.9 mV + 53.0 mV). The band is 5 % of
1.988 mA, 5.59 % of the 1.779 mA of the core, so VBIAS must come within
4.41 mV:

  t = 0.668 us x ln(53.0/4.41) = 1.66 us

The bench gives 1.80 us after the release (settle_release_us). The calculation
leaves out the settling of the core and the mirror after the release, which
the bench does not print, so the 0.14 us between them is not split further. At
tt settle_us is the 2.63 us after the supply ramp, which this calculation does
not cover.

Noise figure
~~~~~~~~~~~~

The noise bench gives a differential output noise of 5.53625 nV/sqrt(Hz), and
the sp bench a gain of 18.0364 dB (7.9766) from the source. With
4 k T0 Rs = 8.0078e-19 V^2/Hz, F = 1 + (5.53625/7.9766)^2 x 1e-18 / 8.0078e-19 =
1.6016, or 2.0454 dB, against nf_db of 2.04545 dB.

Open points
-----------

- The replica sees 0.742 V to 0.864 V of VCE against Q1's 1.004 V to 1.201 V
  over the five corners. Closing that gap needs a level shift above VL, which
  the sg13_lv limit does not leave room for.
- IC1 carries the base-current term 1 + 31/beta, -3.76 % at tt and -8.91 % at
  fast_hot_hbt_wcs. The operating-point deck of the sizing has the same term.
- The stability of the replica loop and of the rail is seen only in the
  startup transients at the five corners of the sign-off. No loop-gain
  analysis was run.

``yelmatch check specs/gnss_l1.toml`` at commit 5836264 prints the sizing at tt
beside the op bench on the schematic netlist of lna. The sizing's IC1 of
0.8747 mA is 1.79 % under the bench's 0.8907 mA, and its VCE of Q1 (1.1121 V)
and of Q2 (1.3203 V) are within 0.2 % of the bench's 1.1099 V and 1.3207 V.
