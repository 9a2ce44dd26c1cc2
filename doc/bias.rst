Bias block
==========

Note that most figures of these notes come from runs of the design of commit
0b1d829 and earlier, with a 60 uA reference into the replica and 7.5 uA a
PTAT branch. The design of commit adcdf88 takes 96.7 uA and 12.08 uA (a PTAT
resistor of 17.055 um), and the sizing and crossings notes give its sign-off
and crossing figures. The repairs of the third review (section Repairs of the
third review) changed the rail divider, the start-up device, the power-down
load of VL and the bleed of MID, and their figures come from runs of the
repaired block, each named where it is given. The other runs of these notes
were not repeated for it.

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
segments above the multiplier's base and 13 below (10 to the trim tap and 3
from it to the foot), so the multiplier stands at about 1.46 VBE. Until the
repairs of the third review the divider had 12 segments below (9 and 3), and
VL stood 34 mV higher at slow_cold_2v625 (Repairs of the third review).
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
XMSTART is 0.15 um wide, the least width of the kit, so that the current it
feeds at each release of PD, which the trim sinks mirror into the trim tap,
no longer lifts VL over 1.32 V (third review, A2).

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
are off. The VCAS divider and the rail stay on. XMPDLOAD, an NMOS of 0.3 um by
1 um with its gate on PD, then loads VL, so that the follower keeps enough
current to hold its own VCE under 1.5 V once the core no longer draws from VL.

PD does not pull VBIAS to VSS. With Q1 off, MID would be set by leakage and
would float up to VCAS less a few hundred mV, over 1.5 V of VCE (design review,
R7). XMKEEP instead leaves about 0.7 uA in the replica, so each Q1 carries
about 10.5 uA, VBE2 is defined and MID stays near VDD/2 (1.247 V at tt). The
bench does not print these currents. They follow from the supply current in
power-down (calculations at tt below).

The keep-alive alone does not hold MID while VDD rises with PD already high.
VCAS follows VDD through its divider at once, while VBIAS charges through the
keep-alive into its decoupling and both DC blocks for some 20 us, so Q1 is off
and MID floated up to VCAS less a VBE2 at almost no current: Q1 reached 1.67 V
of VCE at tt (third review, A1). Each half of lna_core therefore has a bleed of
16 rppd segments (0.5 um by 23 um, about 189 kohm) from MID to VSS. Whenever Q1
is off, Q2 conducts the bleed's current, a few microamperes, so MID stays a
VBE2 under VCAS and near VDD/2. In active mode the bleed adds about 6 uA to the
current of Q2 and nothing to that of Q1.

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
XRBOT_1 to 10       rppd w = 0.5 um, l = 23 um            118.20 kohm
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
XMSTART             sg13_lv_pmos w = 0.15 um, l = 1 um
XMINVN              sg13_lv_nmos w = 1 um, l = 0.13 um
XMINVP              sg13_lv_pmos w = 2 um, l = 0.13 um
XMOFF               sg13_lv_pmos w = 2 um, l = 0.13 um    MIRROR to VL
XMHOLD              sg13_lv_pmos w = 1 um, l = 0.13 um    START to VL
XMCLAMP             sg13_lv_nmos w = 1 um, l = 0.13 um    PAIR to VSS
XMKEEP              sg13_lv_pmos w = 0.15 um, l = 6 um    keep-alive
XMPDLOAD            sg13_lv_nmos w = 0.3 um, l = 1 um     VL to VSS in power-down
XMP3                sg13_lv_pmos w = 320 um, l = 1 um,    61.7 uA to the replica
                    16 fingers                            and the Q1 bases
XQREP_1 to 2        npn13G2 Nx = 1                        59.4 uA
XRREP_1 to 60       rppd w = 0.5 um, l = 23 um            709.2 kohm
XCREP               cap_cmim 25 um x 25 um                0.94 pF
==================  ====================================  ==========================

In all there are 36 npn13G2, 13 sg13_lv devices, 85 rppd and 4 cap_cmim. The
bleeds of MID (XRBLP_1 to 16 and XRBLN_1 to 16, 189.1 kohm each chain) are
part of lna_core. The values at tt of the table are those of the design before
the repairs of the third review, except for the rows of XRBOT and the bleed,
which follow from the segment's resistance. The resistances come from an ngspice op of each rppd geometry alone at res_typ and
27 °C, with 1 V across it (a deck that is not committed). They fit 260 ohm a
square on w + 12 nm and 35e-6 ohm m / w at each head within 0.1 ohm. XRPTAT
also follows from the op bench, whose gauge copy of it gives 55.18 mV over
7.6945 uA, 7.171 kohm. The bench prints no branch current of the block. The
currents of the table follow from its node voltages and from ic_q1_ma and
beta_q1, as the calculations at tt below show.

Layout
------

lna_bias is 114.2 um wide inside its own closed p+ guard ring, and it
abuts lna_core on the left, so that its VBIAS and VCAS pins (Metal4) and its
VDD strap (Metal5) meet the core's at the shared edge. The two rings are joined
by Metal1 bars. PD is a Metal3 pin at the bottom edge. The top cell lna is
308.2 um by 129.2 um (lef/lna.lef).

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
- The p+ ring that the npn13G2 PCell draws around each device holds no
  contact, so the array has a contacted substrate tie below it and another
  over the rail row, both joined to the guard ring on Metal1. Every N+ area
  outside the NWell then lies within 13.64 um of a contacted tie (LU.b of
  ``make rules``, layout rules notes).

The layout refuses sizes that it cannot arrange, among them a PTAT array
without an odd number of columns and a replica of other than two devices, and
any instance of the netlist that it does not place. In the sign-off run of
``.ci/run`` at commit 6cdfaf7 it passes the kit's DRC deck and matches the
schematic with 190 devices and 9 ports, and extraction adds 974.3 fF of wiring
capacitance.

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
- startup makes two runs of 51 us from 0 V on every node (uic), with the
  package lead on VDD and the VSS bondwire of the spur bench (1 nH, 0.2 ohm)
  in the supply return. The first ramps VDD from 0 V over 1 us with PD low,
  asserts PD at 21 us and releases it at 31 us. The second ramps VDD with PD
  rising beside it and held high, and releases it at the same 31 us. The
  reference is the active supply current of an operating point found from the
  running state of the core (.nodeset), so a core that does not start has a
  reference it cannot reach (case C1). Under uic ngspice takes the nodesets
  into the start of the transient, so .ic sets the three nodes
  of the nodeset, MIRROR, PAIR and VBIAS, back to 0 V for the power-up
  (Second simulation of one peak). settle_ramp_us, settle_release_us and
  settle_held_us are the last exit from the 5 % band after the end of the
  ramp, after the release of the first run and after the release of the
  second, or 1000 where the band is not held at the end of the window or where
  the collector current of the operating point lies under 0.3 mA. settle_us is
  the largest of the three. The bench also prints, for each of the four events
  (power-up with PD low, power-up with PD held, PD asserted, PD released), the
  largest VCE of any npn13G2 and the largest voltage between two terminals of
  any sg13_lv device within that event's window, from the same probe lists as
  op, and vce_peak_v and lv_vpeak_v, the largest of the four. The release
  window of both runs counts as the one event PD released. The step is
  1/20400 of the interval. With half as many steps the run misses 5.7 mV of a
  spike of the sg13_lv voltage at an edge of PD. The bench carries the DC
  blocks and the input network, so the base feeds charge as on the board
  (case C2). The crate test tests/startup_bench.rs runs the bench's own
  measurement on a stand-in for lna with a known supply current and known node
  voltages: a release that settles after 3 us, each window the larger in turn,
  4.9 % and 5.1 % off the band, a core that never starts or hangs until PD is
  toggled, an operating point just under and just over the current floor, a
  VCE of 1.49 V and 1.51 V, an sg13_lv voltage of 1.31 V and 1.33 V, two
  devices with unequal peaks in both orders, a peak in each of the four
  events, and a probed node that is missing or a waveform that ngspice cannot
  compute, which must fail. The test
  every_node_of_the_nodeset_starts_the_power_up_at_0_v reads the bench and
  fails where a node of the nodeset has no .ic of 0 V.
- sp is the core's sp bench on lna, with PD low.
- loop and loop_step measure the replica loop and the multiplier loop of VL
  (section Loop stability).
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
The start-up bench of commit 5836264 started its power-up from the nodeset of
its reference, not from 0 V (Second simulation of one peak), so the settle
column is not a power-up from 0 V. lv_vmax_pd of 1.200 V is PD itself against
VSS. The worst S11, gain and NF all fall at fast_hot_hbt_wcs, where IC1 is
1.093 mA. ``yelmatch size specs/gnss_l1.toml --cp 300f``, which wrote the
design file at commit 5836264, predicts 1.075 mA there (sizing notes, The
committed design).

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
and in the sign-off run of ``.ci/run`` at commit 6cdfaf7 the startup row fails
with settle_us of 1000 at all six corners. With PD held through power-up and
after each release of PD the supply current never reaches its band. At the end
of the window it is 0.11 mA to 0.18 mA, against 2.15 mA to 4.21 mA at the
operating point. After the power-up with PD low the core without the branch
never starts at slow_cold, slow_cold_hbt_bcs and slow_cold_2v625, and starts
late at the others (settle_ramp_us of 5.04 us at tt and 1.33 us to 1.34 us at
the two fast corners). We did not trace what starts it there. The sign-off run
of commit 5836264, whose bench took the nodeset into the start of the
transient (design review notes, A fault of the start-up bench), caught the
fault only after the release.

The same run catches half_emitters, with S11 of -9.93 dB to -6.12 dB over the
six corners.

Repairs of the third review
---------------------------

The third review of the block (design review notes, rows A1 to A4) found that
Q1 was overstressed while PD held through power-up, that VL overshot at each
release of PD, and that VL at the cold crossing stood too near its row over
mismatch. The figures below compare runs on the extracted netlist of lna
before the repairs (commit 8ce30c2) and after them (commit 6cdfaf7):

- before, start-up: ``signoff sim signoff/lna.toml startup`` and ``signoff
  sim signoff/crossings.toml startup --corner slow_cold_2v625`` on a tree of
  commit 8ce30c2 whose benches/startup.sp and src/bench.rs are those of
  commit 6cdfaf7. The bench of commit 8ce30c2 has no event with PD held and
  prints no peak, and src/bench.rs writes the probe lines that the bench of
  four events reads. Neither file changes the netlist or the layout;
- before, the rest: ``signoff sim signoff/lna.toml BENCH`` for op, sp and
  noise at commit 8ce30c2, and op at fast_hot with 40 samples. That op bench
  ties VSS to ground, where the bench of commit 6cdfaf7 goes through the VSS
  bondwire;
- after: ``.ci/run`` on a clean clone of commit 6cdfaf7, whose ``signoff run
  signoff/lna.toml`` ended with SIGNOFF PASS.

Start-up peaks
~~~~~~~~~~~~~~

==================  ==============  ==============  ===========  ==============  ==============  ===========
corner              VCE, PD held    VCE, PD held    vce_peak     VL, PD release  VL, PD release  lv_vpeak
                    before, V       after, V        after, V     before, V       after, V        after, V
==================  ==============  ==============  ===========  ==============  ==============  ===========
tt                  1.6708          1.2628          1.3143       1.2410          1.1661          1.2076
slow_cold           1.6369          1.2073          1.2822       1.2919          1.2179          1.2844
fast_hot            1.7042          1.3656          1.4031       1.1472          1.1127          1.2112
fast_hot_hbt_wcs    1.6001          1.2158          1.2675       1.1224          1.0922          1.2143
slow_cold_hbt_bcs   1.7422          1.3495          1.3714       1.4188          1.2495          1.2621
slow_cold_2v625     1.7467          1.3480          1.3728       1.4235          1.2606          1.2826
==================  ==============  ==============  ===========  ==============  ==============  ===========

The columns "PD held" are vce_peak_held_v, the window from the start of the
second run to the release. The columns "PD release" are lv_vpeak_release_v,
the window after the release in both runs. vce_peak and lv_vpeak are the
largest of the four events of the run after the repairs. Before them, the
sg13_lv voltage with PD held was also over 1.32 V at slow_cold (1.3463 V) and
slow_cold_2v625 (1.3536 V). After them, the largest VCE of any event is 1.4031
V at fast_hot, just after the release, and the largest sg13_lv voltage is
1.2844 V at slow_cold, with PD held.

- A1. The bleed of each MID (section Power-down) lets Q2 conduct while Q1 is
  off, so MID stays a VBE2 under VCAS. With PD held, the peak VCE was 1.60 V
  to 1.75 V over the corners and is now at most 1.366 V, and at tt it is the
  settled VCE of Q2 in power-down.
- A2. XMSTART was 0.5 um wide. At 0.15 um its current at the release no
  longer lifts VL: at every corner the largest sg13_lv voltage after the
  release is the settled value of op (1.2606 V at slow_cold_2v625 in both).
- A3. The rail divider gained a segment under the multiplier's base (10 in
  place of 9), which lowers VL by 34 mV at slow_cold_2v625 (1.2946 V to
  1.2606 V in op). The headroom of XMP3 at fast_hot_hbt_wcs, VL less VBIAS,
  falls from 0.168 V to 0.143 V, and IC1 there from 1.7095 mA to 1.6777 mA
  (-1.9 %, op at that crossing). Three other changes were tried on the
  schematic and set aside: a divider of 5, 7 and 6 segments, which spread VL
  more over mismatch; a feed of two and four times the current, which did not
  lower the supply sensitivity; and a resistor from VDD to the tap that
  cancels it, which needs 30 to 40 segments. Those runs changed the design
  file of a copy and are not committed, so their figures are not given here.
  For a multiplier fed from a resistor, the supply sensitivity has a floor of
  about 2.5 VT over VDD less V(RAIL_BASE), whatever the feed current. The
  crossing notes give VL over 200 samples at every crossing, and
  slow_cold_2v625 is a corner of the sign-off with the 40-sample row
  lv_vmax_mismatch (worst 1.2822 V, sample 26).
- With PD asserted, the lower VL left the follower with less current, and its
  VCE rose toward 1.5 V at fast_hot in those schematic runs. XMPDLOAD keeps
  that current in power-down. In the run after the repairs op_pd gives a VCE
  of at most 1.3447 V (slow_cold_hbt_bcs) and idd_pd of 177.6 uA to 239.1 uA
  over the six corners.
- A4. The fault unbalanced_load is still caught: in the run after the
  repairs ripple_yield falls to 0.525 at slow_cold, and the sound design has
  a yield of 1 at tt, slow_cold and fast_hot, with ripple_db of 61.4 dB to
  96.0 dB over the 120 samples.

Figures of the sign-off
~~~~~~~~~~~~~~~~~~~~~~~

========================  ===========================  ===========================
row                       before                       after
========================  ===========================  ===========================
worst S11                 -16.77 dB, fast_hot_hbt_wcs  -16.72 dB, fast_hot_hbt_wcs
least gain                16.21 dB, fast_hot_hbt_wcs   16.13 dB, fast_hot_hbt_wcs
worst NF                  1.855 dB, fast_hot_hbt_wcs   1.855 dB, fast_hot_hbt_wcs
largest IDD               4.220 mA, fast_hot           4.214 mA, fast_hot
largest IDD, 40 samples   4.677 mA, fast_hot           4.575 mA, fast_hot
========================  ===========================  ===========================

The run before the repairs covers the five corners of that sign-off, and the
run after them six, with slow_cold_2v625. The gain at fast_hot_hbt_wcs falls
by 0.08 dB with the lower IC1 there.

Second simulation of one peak
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

benches/startup_peak.sp runs the second run of the start-up bench up to the
release, with PD held, but with the time step that ngspice chooses (at most
5 ns) and with meas on the named collector and emitter nets of Q1 and Q2 of
both halves instead of the probe lists. ``signoff sim signoff/peak.toml
startup_peak --corner tt`` on the extraction of commit 6cdfaf7 gives 1.2627 V
for Q2 of each half, at the end of the window, and 1.2587 V for Q1, at
2.86 us. At that end OUTP is 2.4982 V and MIDP 1.2354 V, 1.2628 V apart. The
start-up bench gives vce_peak_held_v of 1.26277 V at tt in the run after the
repairs.

The same deck, copied into a tree of commit 8ce30c2 with signoff/peak.toml,
gives 1.6708 V for Q1 at 12.75 us, and the start-up bench of the runs before
the repairs gives vce_peak_held_v of 1.6708 V there too. That bench starts
the power-up from 0 V at the nodes of its nodeset with an .ic (design review
notes, A fault of the start-up bench). The deck of the second simulation has
neither, and the two give the same figure to four places.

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

Loop stability
--------------

Two local loops set the bias of the block, and the bench loop measures the
loop gain of each on the extracted netlist at every corner of the sign-off.

- The replica loop. A rise of VBIAS reaches the replica's base through
  XRREP and XCREP, and the replica's collector current pulls VBIAS back down.
- The multiplier loop of VL. A rise of RAIL_BASE reaches TAP through XRTOP,
  and XQMULT sinks more of the current of XRFEED. The follower, the PTAT core
  and the trim sinks close a second path from RAIL_BASE back into the divider
  that does not pass through the base of XQMULT.

Method
~~~~~~

We use Tian's double injection, which gives the loop gain T without
assuming that either side of the break is of high impedance. The net at the
break is split in two, the side that holds the gain element (forward) and the
rest (return). A voltage source from forward to return and a current source
into the return side are added, and two AC runs are made:

- voltage run, 1 V across the break: Tv = -V(return)/V(forward)
- current run, 1 A into the return side: Ti = I(return)/I(forward), the
  currents that flow from the break into each side

Then T = (Tv Ti - 1)/(Tv + Ti + 2), with T positive at low frequency for
negative feedback. The crossover is the frequency where the magnitude of T
falls through 0 dB, and the phase margin is 180 degrees plus the phase of T
there, both interpolated linearly over log f.

The sweep runs from 10 Hz to 20 GHz with 50 points a decade, and the loop gain
printed is that at 10 Hz. The measurement refuses a loop gain that is at or
under 0 dB at 10 Hz, a phase beyond 90 degrees either way at 10 Hz (no
negative feedback), a sweep that ends above 0 dB, more than one crossing of
0 dB, a step of more than 90 degrees of phase between two points, and any
missing, short or non-numeric line, so that none of these gives a figure.

Break points
~~~~~~~~~~~~

=========  ======================  ==============================================
loop       net and terminals       forward side and return side
=========  ======================  ==============================================
replica    REPLICA_BASE, the       the two bases of XQREP, against XRREP, XCREP
           bases of XQREP_1 and 2  and the wiring of the net
rail       TAP, the base of        the base of XQMULT, against XRTOP, XRBOT and
           XQMULT                  the wiring of the net
=========  ======================  ==============================================

The break lies at the input of the gain element of each loop. Near the
crossover the base is the high-impedance side of both breaks, because XCREP
shorts the 709.2 kohm of the replica's feed and the divider seen from TAP is
about 48 kohm. At low frequency this does not hold for the replica. With the
replica's current and beta of section Calculations at tt, its two bases
present about 350 kohm, less than the feed, so a voltage injection alone
would overstate the loop gain there. Tian's method takes both directions, so
the figures hold over the whole sweep. The break at the
base of XQMULT measures the multiplier loop with the second path through the
follower closed.

The extracted netlist renumbers most devices, while the labelled nets keep
their names. ``benches/loop_gain.py`` therefore finds the break by net,
model, pin and count (the base is pin 2 of npn13G2), moves those terminals to
a net of their own and makes both pieces ports of lna. It fails when the count
of matching terminals differs from the one given (2 for the replica and 1 for
the multiplier), when nothing else is left on the net or when the cell is not
found, and it changes no other line of the netlist. The harness
``benches/loop_gain.sp`` is that of the start-up bench with PD low: the
package lead and the board decoupling on VDD, the bondwire of VSS, the input
network with its source and balun, the emitter bondwires and the mixer load.
The run folder keeps the split netlist (loop_cells.spice), the deck and the
data of both injections.

Rows
~~~~

==================  =================================  ===========
row                 figure                             limit
==================  =================================  ===========
replica_pm          loop.replica_pm_deg                45 deg min
rail_pm             loop.rail_pm_deg                   45 deg min
replica_loop_gain   loop.replica_gain_db               stretch
replica_crossover   loop.replica_crossover_mhz         stretch
rail_loop_gain      loop.rail_gain_db                  stretch
rail_crossover      loop.rail_crossover_mhz            stretch
==================  =================================  ===========

The rows stand in signoff/lna.toml, so they cover the corners of the limits
file and the three crossings.

Results
~~~~~~~

From ``signoff sim -j 2 signoff/lna.toml loop`` at commit 575f01d, on the
extracted netlist of lna:

==================  ========  ==========  =======  ========  ==========  =======
corner              replica   replica     replica  rail      rail        rail
                    gain, dB  crossover,  PM, deg  gain, dB  crossover,  PM, deg
                              MHz                            MHz
==================  ========  ==========  =======  ========  ==========  =======
tt                  25.07     152.98      93.93    12.31     36.62       77.66
slow_cold           25.78     126.14      93.93    7.35      16.18       101.94
fast_hot            27.13     190.33      93.83    14.57     55.43       67.91
fast_hot_hbt_wcs    8.82      160.61      97.26    9.39      28.16       94.55
slow_cold_hbt_bcs   35.62     135.49      93.46    15.18     42.22       67.70
slow_cold_2v625     26.08     127.32      93.84    14.24     37.52       71.66
==================  ========  ==========  =======  ========  ==========  =======

Both rows hold at every corner. The least margin of the replica loop is
93.46 degrees and that of the multiplier loop 67.70 degrees, both at
slow_cold_hbt_bcs. The replica loop's gain falls to 8.8 dB at
fast_hot_hbt_wcs, where XMP3 has the least headroom (section Replica). We
take the fall to come from the output resistance of XMP3 there, and did not
split it further. In the data of the same run at tt, the replica loop rises
from 25.07 dB at 10 Hz to 29.9 dB near 1 MHz, because XCREP bypasses the
feed there.

Step response
~~~~~~~~~~~~~

The bench loop_step of signoff/loop_step.toml runs the same script with
``--step``. It leaves the netlist whole, injects a current step with a rise
of 1 ns into the loop's net and prints the overshoot of a watched net over
its settled change, and the swing back under the settled value after the
peak. Each loop has a window of 2 us with a time step of 0.1 ns, and the
response is taken as settled at the end of the window.

- replica: 10 nA into REPLICA_BASE, watched on REPLICA_BASE.
- rail: 100 nA into TAP, watched on RAIL_BASE. For a loop that consists of
  the divider and the multiplier alone, V(RAIL_BASE) is -I RTOP T/(1+T),
  the closed-loop response that the second-order relation describes.

For a closed loop of second order, an overshoot Mp gives the damping
zeta = -ln Mp / sqrt(pi^2 + ln^2 Mp), and the phase margin
atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)). The swing back after the
peak is Mp^2 of the settled change. A margin above 76.3 degrees (zeta of 1
or more) gives no overshoot.

From ``signoff sim -j 2 signoff/loop_step.toml loop_step --corner tt`` at
commit 575f01d:

=======  ===============  =============  ==================  ===================
loop     overshoot, %     swing back, %  PM from overshoot   PM from loop gain
=======  ===============  =============  ==================  ===================
replica  0                0              over 76.3 deg       93.93 deg
rail     28.95            0.0067         39.98 deg           77.66 deg
=======  ===============  =============  ==================  ===================

The replica's base settles without overshoot, as its margin of 93.9 degrees
predicts. The multiplier's collector overshoots by 29 %, which would mean
40 degrees for a pair of poles, but it never swings back under its settled
value, where such a pair would swing back by 8.4 %. The excursion therefore
does not come from a lightly damped pair. We take it to come from a zero of
the transfer from TAP to RAIL_BASE, added by a path that does not pass
through the base of XQMULT (the follower, the PTAT core and the trim sinks,
or the coupling of the wiring), and we did not split it further. The step
response agrees with the loop-gain figure of the replica and does not test
that of the multiplier.

Loop-gain bench test
~~~~~~~~~~~~~~~~~~~~

``make loop-test`` (also part of ``make script-test``) runs
tests/loop_gain.sh. Its toy loop (tests/cases/loop_toy.spice and
loop_toy.sp) has 40 dB at DC and poles at 1 MHz and 100 MHz, with 10 kohm on
each side of the break, so that a voltage injection alone would read 46 dB.
The closed form gives a crossover of 78.611 MHz and a margin of
52.558 degrees, and the bench must come within 0.05 MHz and 0.05 degrees.
Its closed loop has a damping of 0.5025, so the step must overshoot by
16.11 % and swing back by 2.59 %, within 0.1 and 0.05 points. At commit
65dab2d the bench gives 78.606 MHz and 52.558 degrees, and 16.11 % and
2.595 %, with the toy loop's lines of tests/loop_gain.sh. The test also
gives the measurement made-up loop gains: two-pole loops of
44.9 and 45.1 degrees of margin, which must read on their own side of 45
within 0.02 degrees, three crossings, no crossing, a loop gain under 0 dB
at the low end and positive feedback, each of which must fail, and garbled,
non-finite, short, unsorted, empty and missing data. A net, model, pin or
count that does not match, a missing cell, netlist or Xdut line, a net with
nothing left on it and a deck that ngspice refuses must fail too.

Open points
-----------

- The replica sees 0.742 V to 0.864 V of VCE against Q1's 1.004 V to 1.201 V
  over the five corners. Closing that gap needs a level shift above VL, which
  the sg13_lv limit does not leave room for.
- IC1 carries the base-current term 1 + 31/beta, -3.76 % at tt and -8.91 % at
  fast_hot_hbt_wcs. The operating-point deck of the sizing has the same term.
- The step response of the multiplier's collector overshoots by 29 % at tt
  without swinging back (section Step response), so it does not confirm the
  margin of the multiplier loop. The bench prints no gain margin.

``yelmatch check specs/gnss_l1.toml`` at commit 5836264 prints the sizing at tt
beside the op bench on the schematic netlist of lna. The sizing's IC1 of
0.8747 mA is 1.79 % under the bench's 0.8907 mA, and its VCE of Q1 (1.1121 V)
and of Q2 (1.3203 V) are within 0.2 % of the bench's 1.1099 V and 1.3207 V.
