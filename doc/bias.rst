Bias block
==========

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
current of 9.17 uA, 22.565 um of rppd), and the 60 segments of the replica's
base feed.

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
Q1 between 0.99 V and 1.20 V and Q2 under 1.41 V over the corners and
crossings, and it keeps Q1 low enough at fast_hot that weak avalanche adds
little to IC1 (design review, T1).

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
it adds a PTAT share to VL: about 0.11 V at tt. In power-down the sinks carry
nothing, so VL falls back to 1.5 VBE there, which keeps the sg13_lv devices
under 1.32 V at -40 °C and 2.625 V in both modes.

XCRAIL and XCCOLL hold the follower's base and collector at high frequency.
Without them the follower and the multiplier oscillated near 380 MHz on the
extracted netlist, with VL swinging by 0.13 V, while the schematic was stable
(design review, B3).

PTAT core and start-up
~~~~~~~~~~~~~~~~~~~~~~

The delta-VBE pair has 3 and 24 instances of npn13G2 with Nx = 1 over XRPTAT,
three times as many as the minimal pair, so that the area mismatch of the kit
(10 % a device) spreads the reference by about 3 % and not 5 % (case C3).
XMP1 and XMP2, each two fingers of 20 um by 1 um, carry 9.4 uA at tt, and XMP3
(16 fingers) sends eight times that to the replica.

The start-up senses the core with a one-finger copy of its current (XMSENSE)
against a pull-down of about 1 uA (XMSINK). While the core carries less than
about a fifth of its current, START stays low and XMSTART feeds current into
PAIR.

Replica
~~~~~~~

The replica is two npn13G2 with Nx = 1, one emitter for every 15 of a Q1 half,
with its base fed through 60 rppd segments of the core's Rb geometry
(709 kohm at tt). The replica's collector is VBIAS itself, at 0.76 V to
0.89 V, below Q1's 1.0 V to 1.2 V, because the PMOS mirror in the VL domain has
no headroom for a level shift. XCREP bypasses the replica's base feed, so that
the pole of its 709 kohm with the replica's base capacitance does not fall
below the unity-gain frequency of the replica loop.

The replica's collector also supplies the base currents of both Q1 halves, so
IC1 is 1 + 31/beta below the mirror ratio. The op bench prints that error as
mirror_error_pct: -3.8 % at tt, -11.3 % at fast_hot_hbt_wcs, where beta is
318. The PTAT stand-in of the sizing has the same term, so the sizing counts
it.

Power-down
~~~~~~~~~~

PD is inverted in the VL domain (XMINVN, XMINVP). Asserted, it pulls MIRROR to
VL, PAIR to VSS and START to VL, so the core, the trim sinks and the start-up
are off. The VCAS divider and the rail stay on.

PD does not pull VBIAS to VSS. With Q1 off, MID would be set by leakage and
would float up to VCAS less a few hundred mV, over 1.5 V of VCE (design review,
R7). XMKEEP instead leaves about 0.7 uA in the replica, so each Q1 carries
about 11 uA, VBE2 is defined and MID stays near VDD/2.

Devices
-------

==================  ====================================  ==========================
instance            device and size                       value or role at tt
==================  ====================================  ==========================
XRCASH              rppd w = 1 um, l = 55 um              14.28 kohm
XRCASL              rppd w = 1 um, l = 40 um              10.41 kohm
XQSTACK1, 2         npn13G2 Nx = 1, diodes in series      2 VBE = 1.526 V
XRFEED              rppd w = 1 um, l = 70 um              18.16 kohm
XRTOP_1 to 6        rppd w = 0.5 um, l = 23 um            70.9 kohm
XRBOT_1 to 9        rppd w = 0.5 um, l = 23 um            106.4 kohm
XRTRIM_1 to 3       rppd w = 0.5 um, l = 23 um            35.5 kohm
XQMULT, XQFOOT      npn13G2 Nx = 1                        multiplier on a diode
XQSINK_1 to 2       npn13G2 Nx = 1                        PTAT trim of VL, 6.2 uA
XQFOLLOW            npn13G2 Nx = 1                        rail follower, 155 uA
XRCOLL              rppd w = 1 um, l = 14 um              3.69 kohm
XRLOAD              rppd w = 1 um, l = 75 um              19.45 kohm
XCVL                cap_cmim 20 um x 20 um                VL to VSS
XCRAIL, XCCOLL      cap_cmim 20 um x 20 um                follower's base, collector
XQA_1 to 3          npn13G2 Nx = 1, diode-connected       PAIR
XQB_1 to 24         npn13G2 Nx = 1
XRPTAT              rppd w = 1 um, l = 22.565 um          5.87 kohm
XMP1, XMP2          sg13_lv_pmos w = 40 um, l = 1 um,     PTAT mirror, 9.4 uA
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
XMP3                sg13_lv_pmos w = 320 um, l = 1 um,    75 uA to the replica
                    16 fingers
XQREP_1 to 2        npn13G2 Nx = 1                        72 uA
XRREP_1 to 60       rppd w = 0.5 um, l = 23 um            709 kohm
XCREP               cap_cmim 25 um x 25 um                0.94 pF
==================  ====================================  ==========================

In all there are 36 npn13G2, 12 sg13_lv devices, 84 rppd and 4 cap_cmim. The
resistances are the kit's rppd card at res_typ (260 ohm a square on w + 6 nm
and 35e-6 ohm m / w at each head), but for XRPTAT and the segments, which
``yelmatch size`` measured with ngspice.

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
- Every N+ area outside the NWell lies within 20 um of a contacted substrate
  tie. This was measured once by a script that is not committed, and the
  project's own check of the rule (pending row yelmatch:kit_rules) is not
  built yet.

The layout refuses sizes that it cannot arrange, among them a PTAT array
without an odd number of columns and a replica of other than two devices, and
any instance of the netlist that it does not place. It passes the kit's DRC
deck and matches the schematic with 156 devices and 9 ports
(``signoff run signoff/lna.toml``). Extraction adds 845 fF of wiring
capacitance.

Testbenches
-----------

The benches instantiate lna and read every off-die element from
build/bench.param. After extraction the nets keep their schematic names, so
the benches probe inner nets as in the schematic (v(xdut.xbias.vl)).

- op prints vce_max_v (collector less emitter of every npn13G2), lv_vmax_v
  (every pair of terminals, bulk included, of every sg13_lv device), idd_ma,
  ic_q1_ma and mirror_error_pct, and the node voltages of the bias block that
  the calculations below use. The lists of vce_max_v and lv_vmax_v are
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

From ``signoff run signoff/lna.toml`` (the test command of the README) on the
extracted netlist of lna, capacitance only, at the corners of the limits file
and the two crossings of the sign-off configuration.

==================  =======  ======  =======  =======  =======  =======  ======  ======  =======  =====  =====
corner              vce_max  idd     lv_vmax  ic_q1    vce_max  lv_vmax  idd     settle  s11      gain   nf
                    V        mA      V        mA       pd, V    pd, V    pd, uA  us      dB       dB     dB
==================  =======  ======  =======  =======  =======  =======  ======  ======  =======  =====  =====
tt                  1.332    2.394   1.178    1.085    1.253    1.200    154.6   2.49    -22.28   17.92  2.003
slow_cold           1.291    1.671   1.234    0.752    1.221    1.200    130.0   3.46    -13.89   17.38  1.674
fast_hot            1.402    3.286   1.120    1.498    1.373    1.200    189.2   1.92    -15.38   18.39  2.231
fast_hot_hbt_wcs    1.313    2.905   1.101    1.325    1.209    1.200    158.5   1.49    -12.24   16.07  2.609
slow_cold_hbt_bcs   1.374    1.810   1.266    0.810    1.340    1.211    155.9   4.32    -14.57   19.14  1.509
==================  =======  ======  =======  =======  =======  =======  ======  ======  =======  =====  =====

Every binding row but ripple_yield holds (the ripple bench is not built yet).
lv_vmax_pd of 1.200 V is PD itself against VSS. The worst S11, gain and NF all
fall at fast_hot_hbt_wcs, where IC1 is 1.325 mA against the 1.316 mA that the
PTAT stand-in of the core notes gave at the same corner, and the gain of
16.07 dB equals that of the stand-in.

The crossings run outside CI are in the crossings notes.

Mismatch
~~~~~~~~

The row idd_mismatch of the sign-off configuration runs op at fast_hot with 40
fixed-seed mismatch samples: idd_ma spreads from 3.067 mA to 3.659 mA, under
the 5 mA row in every sample (case C3). The same op at the four crossings
(``signoff sim signoff/crossings.toml op``, which also draws 40 samples there)
gives lv_vmax_v of at most 1.295 V at slow_cold with 2.625 V, and mirror
errors from -11.9 % to +8.9 %, where the area mismatch of the replica against
Q1 (10 % a device) dominates.

Start-up fault
~~~~~~~~~~~~~~

The fault no_startup (tests/faults/no_startup.patch) removes XMSTART from the
netlist and from the layout. signoff rebuilds the block from the patched copy,
and in the sign-off run above the startup row fails with settle_us of 1000 at
all five corners: the supply current never returns to its band after the
release of PD. After the supply ramp the core starts without the branch,
because uic leaves the mirror gates at 0 V while VL rises, so it is the window
after the release that catches the fault. The same run catches half_emitters
with S11 of -4.73 dB to -2.13 dB.

Calculations at tt
------------------

Each figure below comes from the op, startup and noise benches of the sign-off
run above at tt, on the extracted netlist. VT is 25.865 mV and the supply at
the die is 2.4995 V (2.394 mA through the 0.2 ohm lead).

Reference and IC1
~~~~~~~~~~~~~~~~~

#. With equal branch currents over eight times the area,
   delta VBE = VT ln 8 = 53.8 mV, against 55.19 mV on EMITTER. The 1.4 mV
   above it is VT ln 1.055, a small side that carries 5.5 % more than the
   large side. We did not split that residue further.
#. I_PTAT = 55.19 mV / 5867 ohm = 9.41 uA, against iptat_ua of 9.406 uA from
   the bench's gauge.
#. XMP3 has eight times the fingers of XMP1, and the replica has one emitter
   for 15 of a Q1 half, so IC1 = 120 I_PTAT / (1 + 31/beta). With beta of Q1 at
   797 (beta_q1) this gives 1128.7 uA / 1.0389 = 1086.4 uA, against ic_q1_ma
   of 1.0855 mA. The mirror itself adds 0.1 % at tt, and mirror_error_pct of
   -3.83 % is almost all the base-current term of -3.75 %.

Supply current
~~~~~~~~~~~~~~

=====================================  ===========
branch                                 current
=====================================  ===========
core, 2 x IC of Q2                     2168.3 uA
VCAS divider, (VDD - VCAS)/RCASH       40.6 uA
multiplier feed, (VDD - RAIL_BASE)/    28.5 uA
RFEED
follower, (VDD - COLLECTOR)/RCOLL      155.4 uA
sum                                    2392.8 uA
=====================================  ===========

The op bench gives 2.394 mA (0.05 % more). The follower carries the standing
load, the PTAT core, the reference into the replica, the trim sinks and the
start-up sink. The bias block takes 0.22 mA at tt.

In power-down the divider takes 39.4 uA, the feed 33.4 uA and the follower
60.1 uA, 132.9 uA in all against idd_ua of 154.6 uA. The 21.7 uA left over are
the two Q1 halves at about 11 uA each from the keep-alive, which no bench
measures apart.

Cascode voltages
~~~~~~~~~~~~~~~~

VCAS = 1.5256 + (2.4995 - 1.5256) x 0.4215 = 1.9361 V without load. The bench
gives 1.9202 V, 16.0 mV less, which is the base current of both Q2 (2.65 uA,
beta of 818) through RCASH || RCASL (6.02 kohm). With MID at 1.1004 V and RL
of 62.2 ohm carrying 1084 uA, Q2 sits at 2.4995 - 0.0674 - 1.1004 = 1.3317 V,
against vce_max_v of 1.3317 V.

In power-down MID is 1.2466 V, so Q2 has 2.4998 - 1.2466 = 1.2532 V against
vce_max_v of 1.2527 V in op_pd.

Rail
~~~~

The multiplier's divider carries (V(TAP) - V(TRIM))/9 segments above the trim
tap, so V(RAIL_BASE) = V(TAP) + 6/9 (V(TAP) - V(TRIM)) = 1.4952 + 0.4849 =
1.9801 V, against 1.9819 V. The 1.8 mV left is the multiplier's base current
of about 26 nA through the six upper segments. VL is V(RAIL_BASE) less the
follower's VBE of 0.804 V, 1.178 V, which is lv_vmax_v (VL against VSS).

Without the sinks, the divider would carry (V(TAP) - V(FOOT))/12 segments in
every segment, and the six upper segments would drop 0.374 V instead of
0.485 V, so the PTAT trim raises VL by about 0.11 V at tt.

Start-up time
~~~~~~~~~~~~~

After the release of PD the core and the mirror settle within about 0.3 us.
The replica's base then still lacks the drop IB_rep x R_rep, because XCREP
held the replica's base to VBIAS. That drop is 0.0908 uA x 709.2 kohm =
64.4 mV, and it decays with R_rep C_rep = 709.2 kohm x 0.942 pF = 0.668 us
(the kit's 1.5 fF/um2 and 40 aF/um of cap_cmim). IC1 follows VBIAS as
dI/I = dV/(VT + Rb IB1) = dV/(25.9 mV + 64.4 mV). The band is 5 % of
2.394 mA, 5.5 % of the 2.168 mA of the core, so VBIAS must come within 5.0 mV:

  t = 0.668 us x ln(64.4/5.0) = 1.71 us

The bench gives 1.81 us after the release.

Noise figure
~~~~~~~~~~~~

The noise bench gives a differential output noise of 5.3907 nV/sqrt(Hz), and
the sp bench a gain of 17.918 dB (7.874) from the source. With
4 k T0 Rs = 8.008e-19 V^2/Hz, F = 1 + (5.3907/7.874)^2 x 1e-18 / 8.008e-19 =
1.585, or 2.001 dB, against nf_db of 2.003 dB.

Open points
-----------

- The replica sees 0.76 V to 0.89 V of VCE against Q1's 1.0 V to 1.2 V.
  Closing that gap needs a level shift above VL, which the sg13_lv limit does
  not leave room for.
- IC1 carries the base-current term 1 + 31/beta, -3.8 % at tt and -11.3 % at
  fast_hot_hbt_wcs, like the PTAT stand-in of the sizing.
- The stability of the replica loop and of the rail is seen only in the
  startup transients at the five corners of the sign-off and the four
  crossings. No loop-gain analysis was run.
- The sizing still takes its operating points from the PTAT stand-in with
  VCAS at 0.8 VDD, while the bias block puts VCAS at 0.77 VDD at tt.
