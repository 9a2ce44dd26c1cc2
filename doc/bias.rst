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
specs/gnss_l1.toml and solves two entries of it. The first is the length of
the PTAT resistor, which must drop VT ln 8 at the reference of one branch.
``yelmatch size specs/gnss_l1.toml --cp 300f`` at commit adcdf88 took a Q1
reference of 1.45 mA, so one branch carries 1.45 mA over 120 (12.08 uA), the
replica 1.45 mA over 15 (96.7 uA), and the resistor is 17.055 um of rppd
(sizing notes, The committed design). The second is the 60 segments of the
replica's base feed. The repairs of the third review (commit 6cdfaf7) then
changed the rail divider, the start-up device and the power-down load of VL
in the spec and the design file, outside the solve. The netlist of lna has
not changed since, and the layout of lna_bias only gained the substrate tie
over the rail row (Layout below).

Where a figure below names no other run, it comes from the sign-off of
``.ci/run`` at commit 2b4aeb2 (``signoff run signoff/lna.toml``, verdict
PASS), on the netlist that signoff extracted from the layout of lna. That run
covers six corners: the three of the limits file and the three crossings of
the sign-off configuration.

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
its lower resistor. With k = RCASL/(RCASH + RCASL) the divider gives

  VCAS = k VDD + (1 - k) 2 VBE

and k is close to 40/95 = 0.42, the ratio of the two lengths at equal width.
The collector of Q1 (MID = VCAS - VBE2) therefore sits near 0.42 VDD and moves
little with temperature, because 1.16 VBE of the stack nearly cancels VBE2.
Over the six corners Q1 sees 0.958 V (fast_hot_hbt_wcs) to 1.187 V
(slow_cold_hbt_bcs) of VCE and Q2 at most 1.327 V (slow_cold_2v625), and Q1
stays low enough at fast_hot (1.117 V) that weak avalanche adds little to IC1
(design review, T1).

Local rail
~~~~~~~~~~

An npn13G2 follower (XQFOLLOW) makes VL from a VBE multiplier (XQMULT) that
stands on a diode (XQFOOT), so that no transistor of the multiplier sees more
than 1.2 V. The multiplier is fed from VDD through XRFEED. Its divider has 6
segments above the multiplier's base and 13 below (10 to the trim tap and 3
from it to the foot), so the divider alone would set the multiplier at
19/13 = 1.46 VBE. XRCOLL in the follower's collector keeps its VCE under
1.5 V when the load falls in power-down, and XRLOAD holds VL there (design
review, R8).

A plain multiplier makes VL fall with temperature as fast as 1.5 VBE, and at
fast_hot with hbt wcs that left the mirror into the replica in triode (design
review, B1). Two npn13G2 (XQSINK) therefore copy the diode side of the PTAT
pair and sink two thirds of the PTAT current from the trim tap. That current
flows through the upper part of the divider, so it adds a PTAT share to VL,
about 0.14 V at tt (Calculations at tt). In power-down the sinks carry
nothing, so VL falls back toward 1.5 VBE there. VL is highest at -40 °C and
2.625 V, where the sg13_lv devices see at most 1.261 V in active mode
(slow_cold_2v625) against the 1.32 V row. In power-down the largest sg13_lv
voltage is PD itself, 1.200 V at every corner.

XCRAIL and XCCOLL hold the follower's base and collector at high frequency.
Without them, the follower and the multiplier of the first laid-out block
oscillated near 380 MHz on the extracted netlist while the schematic was
stable (design review, B3). The loops of the current block are in section
Loop stability.

PTAT core and start-up
~~~~~~~~~~~~~~~~~~~~~~

The delta-VBE pair has 3 and 24 instances of npn13G2 with Nx = 1 over XRPTAT,
three times as many as the minimal pair, so that the area mismatch of the kit
spreads the reference less (case C3). XMP1 and XMP2, each two fingers of
20 um by 1 um, carry 12.38 uA at tt (iptat_ua), 2.5 % over the 12.08 uA that
the sizing solved for. XMP3 (16 fingers) sends eight times that to the
replica. Over the six corners iptat_ua runs from 8.69 uA (slow_cold) to
16.45 uA (fast_hot).

The start-up senses the core with a one-finger copy of its current (XMSENSE)
against the pull-down XMSINK, a long NMOS with its gate on VL. While the core
is off, XMSENSE carries nothing, START stays low and XMSTART feeds current into
PAIR. Once the core runs, XMSENSE pulls START up to VL and XMSTART turns off.
XMSTART is 0.15 um wide, the least width of the kit, so that the current it
feeds at each release of PD, which the trim sinks mirror into the trim tap,
does not lift VL over 1.32 V (third review, A2).

Replica
~~~~~~~

The replica is two npn13G2 with Nx = 1, one emitter for every 15 of a Q1 half
(3 x Nx = 10), with its base fed through 60 rppd segments of the core's Rb
geometry. The replica's collector is VBIAS itself, at 0.786 V (fast_hot) to
0.949 V (fast_hot_hbt_wcs) over the six corners, below the VCE of Q1, because
the PMOS mirror in the VL domain has no headroom for a level shift. The
headroom of XMP3, VL less VBIAS, is 0.314 V at tt and 0.143 V at
fast_hot_hbt_wcs. XCREP bypasses the replica's base feed, so that the pole of
the feed with the replica's base capacitance does not fall below the
unity-gain frequency of the replica loop.

The replica's collector also supplies the base currents of both Q1 halves, so
IC1 is 1 + 31/beta below the mirror ratio. The op bench prints that error as
mirror_error_pct. It is -5.06 % at tt, of which the base-current term takes
-3.74 %. At fast_hot_hbt_wcs, where beta is 318, it is -14.70 %, of which the
base-current term takes -8.88 % and the rest -6.39 %. That rest holds the
mirror and the unequal VCE of the replica and of Q1, and the bench does not
split it. The operating-point deck of the sizing feeds both halves from its
replica in the same way, so the sizing counts the base-current term.

Power-down
~~~~~~~~~~

PD is inverted in the VL domain (XMINVN, XMINVP). Asserted, it pulls MIRROR to
VL, PAIR to VSS and START to VL, so the core, the trim sinks and the start-up
are off. The VCAS divider and the rail stay on. XMPDLOAD, an NMOS of 0.3 um by
1 um with its gate on PD, then loads VL, so that the follower keeps enough
current to hold its own VCE under 1.5 V once the core no longer draws from VL.
In op_pd the follower's VCE (COLLECTOR less VL) is at most 1.294 V
(fast_hot).

PD does not pull VBIAS to VSS. With Q1 off, MID would be set by leakage and
would float up to VCAS less a few hundred mV, over 1.5 V of VCE (design review,
R7). XMKEEP instead leaves a small current in the replica, which both Q1
halves copy, so VBE2 is defined and MID stays near VDD/2 (1.235 V at tt in
op_pd). No bench prints these currents.

The keep-alive alone does not hold MID while VDD rises with PD already high.
VCAS follows VDD through its divider at once, while VBIAS charges through the
keep-alive into its decoupling and both DC blocks for some 20 us, so Q1 is off
and MID floated up to VCAS less a VBE2 at almost no current (third review,
A1). Each half of lna_core therefore has a bleed of 16 rppd segments (0.5 um
by 23 um) from MID to VSS. Whenever Q1 is off, Q2 conducts the bleed's
current, so MID stays a VBE2 under VCAS and near VDD/2. In active mode the
bleed adds to the current of Q2 and nothing to that of Q1.

Devices
-------

==================  ====================================  ==========================
instance            device and size                       role, figure at tt
==================  ====================================  ==========================
XRCASH              rppd w = 1 um, l = 55 um              VDD to VCAS
XRCASL              rppd w = 1 um, l = 40 um              VCAS to the stack
XQSTACK1, 2         npn13G2 Nx = 1, diodes in series      2 VBE = 1.525 V
XRFEED              rppd w = 1 um, l = 70 um              feed of the multiplier
XRTOP_1 to 6        rppd w = 0.5 um, l = 23 um            RAIL_BASE to TAP
XRBOT_1 to 10       rppd w = 0.5 um, l = 23 um            TAP to TRIM
XRTRIM_1 to 3       rppd w = 0.5 um, l = 23 um            TRIM to FOOT
XQMULT, XQFOOT      npn13G2 Nx = 1                        multiplier on a diode
XQSINK_1 to 2       npn13G2 Nx = 1                        PTAT trim of VL, 8.25 uA
XQFOLLOW            npn13G2 Nx = 1                        rail follower
XRCOLL              rppd w = 1 um, l = 14 um              follower's collector
XRLOAD              rppd w = 1 um, l = 75 um              standing load of VL
XCVL                cap_cmim 20 um x 20 um                VL to VSS
XCRAIL, XCCOLL      cap_cmim 20 um x 20 um                follower's base, collector
XQA_1 to 3          npn13G2 Nx = 1, diode-connected       PAIR
XQB_1 to 24         npn13G2 Nx = 1
XRPTAT              rppd w = 1 um, l = 17.055 um          4.452 kohm
XMP1, XMP2          sg13_lv_pmos w = 40 um, l = 1 um,     PTAT mirror, 12.38 uA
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
XMP3                sg13_lv_pmos w = 320 um, l = 1 um,    97.7 uA to the replica
                    16 fingers                            and the Q1 bases
XQREP_1 to 2        npn13G2 Nx = 1                        94.0 uA
XRREP_1 to 60       rppd w = 0.5 um, l = 23 um            replica's base feed
XCREP               cap_cmim 25 um x 25 um                across the feed
==================  ====================================  ==========================

In all there are 36 npn13G2, 13 sg13_lv devices, 85 rppd and 4 cap_cmim. The
bleeds of MID (XRBLP_1 to 16 and XRBLN_1 to 16) are part of lna_core. The
figures of the table follow from the op bench at tt as section Calculations
at tt shows. XRPTAT is the bench's gauge copy of it, 55.12 mV over 12.38 uA.
The bench prints no branch current of the block, and no run of the current
block gives the resistance of the other rppd devices, so the table gives
none.

Layout
------

lna_bias stands inside its own closed p+ guard ring, and it abuts lna_core
on the left, so that its VBIAS and VCAS pins (Metal4) and its
VDD strap (Metal5) meet the core's at the shared edge. The two rings are joined
by Metal1 bars. PD is a Metal3 pin at the bottom edge. The top cell lna is
308.2 um by 129.2 um, as the LEF check of the sign-off at commit 2b4aeb2
reports.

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
any instance of the netlist that it does not place. In the sign-off of
``.ci/run`` at commit 2b4aeb2 lna passes the kit's DRC deck and matches the
schematic with 190 devices and 9 ports, and extraction adds 977.6 fF of wiring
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
  op. The release window of both runs counts as the one event PD released.
  The step of these two runs is 1/20400 of the interval, 2.5 ns, which steps
  over a kick of a few ns at an edge of PD. Two short runs of 200 ns follow,
  each from its operating point with the supply on and at a largest step of
  0.1 ns with Gear order 2: PD asserted from the active state (edge = 1) and
  PD released from the power-down state (edge = 2), each with its 10 ns edge
  at 20 ns. They print the same two peaks as vce_peak_assert_edge_v,
  lv_vpeak_assert_edge_v, vce_peak_release_edge_v and
  lv_vpeak_release_edge_v, and vce_peak_v and lv_vpeak_v are the largest of
  all six windows. In copies of the run decks of ``signoff sim
  signoff/lna.toml startup`` at slow_cold_2v625 and tt with the short runs
  lengthened to 1 us, the kick at each edge had passed 15 ns after the edge
  began, and from then to 1 us no sg13_lv voltage rose over the larger of
  its values in the settled active and power-down states. The bench carries
  the DC blocks and the input network, so the base feeds charge as on the
  board (case C2). The crate test tests/startup_bench.rs runs the bench's own
  measurement on a stand-in for lna with a known supply current and known node
  voltages: a release that settles after 3 us, each window the larger in turn,
  4.9 % and 5.1 % off the band, a core that never starts or hangs until PD is
  toggled, an operating point just under and just over the current floor, a
  VCE of 1.49 V and 1.51 V, an sg13_lv voltage of 1.31 V and 1.33 V, two
  devices with unequal peaks in both orders, a peak in each of the six
  windows, a kick of 1.31 V and one of 1.33 V, 1 ns wide, inside the edge of
  a short run, a larger kick at either edge in turn, and a probed node that
  is missing or a waveform that ngspice cannot compute, which must fail.
  With the short runs at the step of the long ones (2.5 ns) the kick cases
  fail. The test every_node_of_the_nodeset_starts_the_power_up_at_0_v reads
  the bench and fails where a node of the nodeset has no .ic of 0 V.
- sp is the core's sp bench on lna, with PD low.
- loop and loop_step measure the replica loop and the multiplier loop of VL
  (section Loop stability).
- noise gives the source resistor no noise (noisy=0) and adds its share at
  T0 = 290 K to the input-referred noise, F = 1 + vn^2/(4 k T0 Rs), because the
  resistor's own temp parameter is offset by 27 K in ngspice 45. It also
  prints the differential output noise onoise_nv.

Results after extraction
------------------------

From the sign-off of ``.ci/run`` at commit 2b4aeb2 (``signoff run
signoff/lna.toml``, verdict PASS) on the extracted netlist of lna, at the
three corners of the limits file and the three crossings of the sign-off
configuration. Every row of the tables below holds its limit at every
corner, except lv_vpeak of the start-up table.

Operating point, active (op) and power-down (op_pd):

==================  =======  =======  =======  ========  ========  =======
corner              vce_max  idd      lv_vmax  vce_max   lv_vmax   idd_pd
                    V        mA       V        pd, V     pd, V     uA
==================  =======  =======  =======  ========  ========  =======
tt                  1.25562  3.08379  1.16605  1.26274   1.19996   204.003
slow_cold           1.28094  2.15314  1.21785  1.20402   1.19997   177.564
fast_hot            1.30683  4.21383  1.11271  1.32286   1.19996   239.052
fast_hot_hbt_wcs    1.24283  3.65286  1.09222  1.19163   1.19996   207.14
slow_cold_hbt_bcs   1.30729  2.32767  1.24947  1.34471   1.19996   204.33
slow_cold_2v625     1.32692  2.21514  1.26062  1.34315   1.19996   202.769
==================  =======  =======  =======  ========  ========  =======

The limits are 1.5 V for vce_max, 5 mA for idd and 1.32 V for lv_vmax, in
either mode. idd_pd has no limit. lv_vmax in power-down is PD itself against
VSS. At every corner vce_max in active mode is the VCE of Q2 (vce_q2_v).
The figures are given as the benches print them.

Start-up (startup), in us and V, from the sign-off of ``.ci/run`` at commit
364d9f2, whose bench resolves the edges of PD (the settling figures and
vce_peak are those of commit 2b4aeb2 to the digits printed):

==================  =======  ========  =======  ==========  ========  ========  =========
corner              settle   settle    settle   settle_us   vce_peak  lv_vpeak  lv,
                    ramp     release   held                                     release
                                                                                edge
==================  =======  ========  =======  ==========  ========  ========  =========
tt                  1.39625  1.87313   1.87313  1.87313     1.31435   1.22615   1.22615
slow_cold           1.78375  2.22652   2.22652  2.22652     1.2822    1.31639   1.31639
fast_hot            1.08125  1.52816   1.52816  1.52816     1.4031    1.21127   1.19996
fast_hot_hbt_wcs    1.01375  1.42973   1.42974  1.42974     1.26749   1.21435   1.19996
slow_cold_hbt_bcs   1.95625  2.04754   2.04754  2.04754     1.37144   1.33092   1.33092
slow_cold_2v625     1.70625  2.20882   2.20883  2.20883     1.37276   1.34555   1.34555
==================  =======  ========  =======  ==========  ========  ========  =========

The row startup takes settle_us against 10 us. vce_peak is held to 1.5 V and
lv_vpeak to 1.32 V. The largest VCE of any window falls at fast_hot just
after the release of PD. lv_vpeak misses its row at slow_cold_2v625 and
slow_cold_hbt_bcs, at the release of PD (lv, release edge, the short run of
the release): when PDB rises, XMHOLD turns off and its gate charge lifts
START over VL, and the only pull-down of START is XMSINK (0.15 um by 10 um),
so for a few ns inside the 10 ns edge of PD the drain of XMSINK stands over
1.32 V against VSS. The row is on the pending list of the sign-off. A step of
0.05 ns in place of 0.1 ns moves that peak at slow_cold_2v625 from 1.34555 V
to 1.34598 V (the deck of ``signoff sim signoff/lna.toml startup`` at
commit 364d9f2 with edge_step halved, run by ngspice in its run folder). The
block starts and settles at every corner.

Bias figures that the op bench prints:

==================  ========  ========  =======  ========  =======  =======  =======  =======
corner              iptat     ic_q1     beta_q1  mirror    VL       VBIAS    VCAS     MID
                    uA        mA                 error, %  V        V        V        V
==================  ========  ========  =======  ========  =======  =======  =======  =======
tt                  12.382    1.4107    798.8    -5.06     1.1661   0.8524   1.9134   1.0844
slow_cold           8.691     0.9788    826.1    -6.14     1.2179   0.8964   1.9454   1.0621
fast_hot            16.449    1.9368    1083.9   -1.87     1.1127   0.7861   1.8970   1.1177
fast_hot_hbt_wcs    16.390    1.6777    318.3    -14.70    1.0922   0.9492   1.7563   0.9590
slow_cold_hbt_bcs   8.716     1.0528    2889.2   +0.66     1.2495   0.8442   2.0571   1.1875
slow_cold_2v625     8.714     0.9981    836.3    -4.55     1.2606   0.8972   2.0583   1.1747
==================  ========  ========  =======  ========  =======  =======  =======  =======

IC1 at tt (1.4107 mA) lies within 0.3 % of the 1.407 mA that
``yelmatch size specs/gnss_l1.toml --cp 300f`` predicts at commit adcdf88
(sizing notes, The committed design). The worst S11, gain and NF of
the same run fall at fast_hot_hbt_wcs, where IC1 is 1.678 mA and beta 318.
The crossings run outside CI are in the crossings notes.

Mismatch
~~~~~~~~

The row idd_mismatch runs op at fast_hot with 40 fixed-seed mismatch samples.
idd_ma spreads from 3.951 mA (sample 16) to 4.575 mA (sample 21), against
4.214 mA without mismatch and under the 5 mA row in every sample (case C3).
In the same samples ic_q1_ma spreads from 1.797 mA to 2.122 mA, iptat_ua from
15.21 uA to 17.59 uA and mirror_error_pct from -5.41 % to +1.92 %, against
-1.87 % without mismatch. lv_vmax_v stays at or under 1.147 V there.

The row lv_vmax_mismatch runs op at slow_cold_2v625 with 40 samples, because
VL is highest there. lv_vmax_v spreads from 1.2452 V (sample 13) to 1.2822 V
(sample 26), against 1.2606 V without mismatch and the 1.32 V row. In those
samples iptat_ua runs from 8.02 uA to 9.33 uA and vce_max_v stays at or under
1.336 V. We did not split either spread by device.

Faults
~~~~~~

The fault no_startup (tests/faults/no_startup.patch) removes XMSTART from the
netlist and from the layout. signoff rebuilds the block from the patched copy,
and in the sign-off of ``.ci/run`` at commit 2b4aeb2 the startup row fails
with settle_us of 1000 at all six corners. With PD held through power-up and
after each release of PD the supply current never reaches its band. At the end
of the window it is 0.112 mA to 0.185 mA, against 2.153 mA to 4.214 mA at the
operating point. After the power-up with PD low the core without the branch
never starts at slow_cold, slow_cold_hbt_bcs and slow_cold_2v625, and starts
late at the others (settle_ramp_us of 5.04 us at tt, 1.34 us at fast_hot and
1.33 us at fast_hot_hbt_wcs). We did not trace what starts it there.

The same run catches half_emitters, with S11 of -9.93 dB to -6.12 dB over the
six corners, and unbalanced_load, with ripple_yield of 0.525 at slow_cold.

Repairs of the third review
---------------------------

The third review of the block (design review notes, rows A1 to A4) found that
Q1 was overstressed while PD held through power-up, that VL overshot at each
release of PD, and that VL at the cold crossing stood too near its row over
mismatch. The figures below compare runs on the extracted netlist of lna
before the repairs (commit 8ce30c2) and after them (commit 6cdfaf7), whose
netlist is that of the current block:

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

==================  ==============  ==============  ===========  ==============  ==============
corner              VCE, PD held    VCE, PD held    vce_peak     VL, PD release  VL, PD release
                    before, V       after, V        after, V     before, V       after, V
==================  ==============  ==============  ===========  ==============  ==============
tt                  1.6708          1.2628          1.3143       1.2410          1.1661
slow_cold           1.6369          1.2073          1.2822       1.2919          1.2179
fast_hot            1.7042          1.3656          1.4031       1.1472          1.1127
fast_hot_hbt_wcs    1.6001          1.2158          1.2675       1.1224          1.0922
slow_cold_hbt_bcs   1.7422          1.3495          1.3714       1.4188          1.2495
slow_cold_2v625     1.7467          1.3480          1.3728       1.4235          1.2606
==================  ==============  ==============  ===========  ==============  ==============

The columns "PD held" are vce_peak_held_v, the window from the start of the
second run to the release. The columns "PD release" are lv_vpeak_release_v,
the window after the release in both long runs, at their step of 2.5 ns:
that step resolves the overshoot of VL, which lasted about 70 ns, and steps
over the kick of a few ns on START at the release (Results after
extraction). vce_peak is the largest of the four events of the run after the
repairs. Before them, the sg13_lv voltage with PD held was also over 1.32 V
at slow_cold (1.3463 V) and slow_cold_2v625 (1.3536 V). After them, the
largest VCE of any event is 1.4031 V at fast_hot, just after the release.

- A1. The bleed of each MID (section Power-down) lets Q2 conduct while Q1 is
  off, so MID stays a VBE2 under VCAS. With PD held, the peak VCE was 1.60 V
  to 1.75 V over the corners and is now at most 1.366 V, and at tt it is the
  settled VCE of Q2 in power-down.
- A2. XMSTART was 0.5 um wide. At 0.15 um its current at the release no
  longer lifts VL: at every corner VL after the release in the long runs
  stays at its settled value of op (1.2606 V at slow_cold_2v625 in both).
  The kick on START at the release still takes the drain of XMSINK over
  1.32 V at two corners (Results after extraction).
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

Each figure below comes from the op bench at tt in the sign-off of ``.ci/run``
at commit 2b4aeb2, on the extracted netlist, and from the sizes of the design
file. VT is 25.865 mV at 27 °C.

Reference and IC1
~~~~~~~~~~~~~~~~~

#. With equal branch currents over eight times the area,
   delta VBE = VT ln 8 = 53.78 mV, against 55.12 mV on EMITTER
   (delta_vbe_mv). The 1.34 mV above it is VT ln 1.053. The bench does not
   print the VCE or the current of either side, and we did not split that
   residue further.
#. The gauge copy of XRPTAT gives iptat_ua of 12.3816 uA, so XRPTAT is
   55.12 mV / 12.38 uA = 4.452 kohm. The sizing solved the resistor for
   VT ln 8 over 12.08 uA, and the branch carries 2.5 % more.
#. XMP3 has eight times the fingers of XMP1, and the replica has one emitter
   for 15 of a Q1 half, so IC1 = 120 I_PTAT / (1 + 31/beta). With beta_q1 of
   798.8 this gives 1485.8 uA / 1.0388 = 1430.3 uA, against ic_q1_ma of
   1.4107 mA. The base-current term is -3.74 % and the rest -1.37 %, together
   the mirror_error_pct of -5.06 %.
#. The replica then carries IC1/15 = 94.04 uA, and XMP3 adds the base
   currents of the replica and of both Q1 halves, so it delivers
   94.04 uA x 1.0388 = 97.69 uA against 8 I_PTAT = 99.05 uA. The headroom of
   XMP3 is VL less VBIAS, 1.16605 V - 0.85241 V = 0.314 V. The bench does not
   print these currents.

Rail
~~~~

The segments of the divider are all of one geometry, so their drops compare
the currents they carry. Each segment of XRTOP drops
(1.97533 - 1.49362)/6 = 80.29 mV and each of XRBOT (1.49362 - 0.69393)/10 =
79.97 mV. The 0.4 % between them is the multiplier's base current. The trim
tap stands 52.1 mV under the foot (0.69393 V against 0.74600 V), so at tt the
three segments of XRTRIM carry current up from the foot into the sinks, and
the sinks take 1.22 times the current of XRBOT. At slow_cold, slow_cold_hbt_bcs
and slow_cold_2v625 the trim tap stands 16 mV to 19 mV over the foot and the
current of XRTRIM flows down.

Without the sinks, every segment would carry (V(TAP) - V(FOOT))/13, 57.51 mV,
and the six upper segments would drop 0.345 V in place of 0.482 V. With the
multiplier's VBE held, the PTAT trim therefore raises VL by about 0.14 V at tt.
VL is 1.16605 V, 0.809 V (the follower's VBE) under V(RAIL_BASE), and it is
lv_vmax_v (VL against VSS).

Supply current
~~~~~~~~~~~~~~

idd_ma less twice ic_q1_ma is 3.08379 mA - 2.82132 mA = 0.262 mA at tt. That
share holds the bias block, the bleeds of MID and the base currents of Q2, and
it stays under the 0.5 mA that the sizing budgets for the bias block. The
bench does not split it further.

Loop stability
--------------

Two local loops set the bias of the block, and the bench loop measures the
loop gain of each on the extracted netlist of the current block at every
corner of the sign-off.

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
shorts the replica's feed (rppd 0.5 um x 1396.27 um) and the divider seen
from TAP is a few tens of kohm (about 48 kohm in the block of commit 5836264,
before the repairs changed the divider). At low frequency this does not hold
for the replica. With 94.0 uA in the replica and a beta of 799 at tt (op
bench in the sign-off of ``.ci/run`` at commit 2b4aeb2), its two bases
present beta VT / IC of about 220 kohm together, less than the feed, so a
voltage injection alone would overstate the loop gain there. Tian's method takes both directions, so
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

- The replica sees 0.786 V to 0.949 V of VCE against Q1's 0.958 V to 1.187 V
  over the six corners. Closing that gap needs a level shift above VL, which
  the sg13_lv limit does not leave room for.
- IC1 carries the base-current term 1 + 31/beta, -3.74 % at tt and -8.88 % at
  fast_hot_hbt_wcs. The operating-point deck of the sizing has the same term.
  The rest of mirror_error_pct is -6.39 % at fast_hot_hbt_wcs, where XMP3 has
  0.143 V of headroom, and no bench splits it.
- The step response of the multiplier's collector overshoots by 29 % at tt
  without swinging back (section Step response), so it does not confirm the
  margin of the multiplier loop. The bench prints no gain margin.

Not rerun for the current block
-------------------------------

The notes once gave these figures for the block of commit 5836264 (a 60 uA
reference into the replica, 7.5 uA a PTAT branch and a PTAT resistor of
27.64 um). They were not redone for the current block, so no figure is given
for them:

- the resistance of each rppd geometry at tt, which came from a deck that was
  never committed, and with it the currents of the VCAS divider, the
  multiplier's feed and the follower
- the cascode voltages from the divider, and the split of the supply current
  in power-down into the rail and the keep-alive
- the start-up time after the release of PD from the replica's feed and
  XCREP
- the noise figure worked from the noise and sp benches
- ``yelmatch check specs/gnss_l1.toml`` beside the op bench on the schematic
  netlist
