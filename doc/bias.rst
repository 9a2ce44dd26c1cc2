Bias block
==========

lna_bias sets the cascode base VCAS and the base feed VBIAS of lna_core. It is
drawn from npn13G2, sg13_lv_nmos, sg13_lv_pmos, rppd and cap_cmim only. A PTAT
core in a local rail VL of about 1.1 V makes the reference, a PMOS mirror copies
it into a replica of Q1, and the replica's base is fed through 15 times Rb, so
that IC1 is set by the mirror ratio and not by beta (design review, R1).

The block exists on the schematic only. The crate does not emit it yet, it has
no layout, and it is not signed off; the benches of the sign-off still bias the
core from the stand-in of the core notes. The figures below come from the
schematic against the core sizes of an earlier solve (Q1 of 3 x Nx = 10 per
half at 1.3 mA, RL of 1.65 um). The design file now sets 1.1 mA, for which
XRPTAT must grow to about 21.7 um (IC1 scales as 1/Rptat); that has not been
run yet.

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

The top cell lna contains lna_core (instance Xcore) and lna_bias (instance
Xbias), with the ports INP INN EP EN OUTP OUTN VDD VSS PD.

Design
------

Cascode base
~~~~~~~~~~~~

VCAS comes from an rppd divider of VDD with two diode-connected npn13G2 under
its lower resistor. With k = RCASL/(RCASH + RCASL) = 0.42 the divider gives

  VCAS = k VDD + (1 - k) 2 VBE

so the collector of Q1 (MID = VCAS - VBE2) sits near 0.42 VDD and moves little
with temperature, because 1.16 VBE of the stack nearly cancels VBE2. A plain
divider at 0.8 VDD puts MID at VCAS - VBE2, which rises by about 0.25 V from
slow_cold to fast_hot. The stack keeps Q1 between 1.01 V and 1.18 V and Q2 under
1.42 V over the corners and crossings. It also keeps Q1 low enough at fast_hot
that weak avalanche adds only about 3 % to IC1 (design review, T1).

Local rail
~~~~~~~~~~

An npn13G2 follower makes VL from a VBE multiplier of ratio 1.5 that stands on a
diode, so that no transistor of the multiplier sees more than 1.2 V. The
multiplier is fed from VDD through XRFEED. XRCOLL in the follower's collector
keeps its VCE under 1.5 V when the load falls in power-down, and XRLOAD (about
56 uA) holds VL there (design review, R8). VL is 1.08 V at tt, 0.97 V to
1.20 V over corners and crossings, and at most 1.22 V in power-down.

PTAT core and start-up
~~~~~~~~~~~~~~~~~~~~~~

The delta-VBE pair has 3 and 24 instances of npn13G2 with Nx = 1 over XRPTAT.
Three times as many instances as the minimal pair cut the spread of the
reference from area mismatch from about 5 % to about 3 % (case C3). XMP1 and XMP2
carry 11.5 uA each at tt, and XMP3 (16 units against the 2 of XMP1) sends the
reference to the replica.

The start-up senses the core with a copy of its current (XMSENSE) against a
pull-down of about 1 uA (XMSINK). While the core carries less than about a
fifth of its current, START stays low and XMSTART feeds current into PAIR.

Replica
~~~~~~~

The replica is two npn13G2 with Nx = 1, one emitter for every 15 of a Q1 half,
with its base fed through 60 rppd segments of the core's Rb geometry
(15 x 4 x 0.5 um x 23 um, 709 kohm). The replica's collector is VBIAS itself,
at 0.77 V to 0.90 V, below Q1's 1.0 V to 1.2 V, because the PMOS mirror in the
VL domain has no headroom for a level shift. XCREP bypasses the replica's base
feed. Without it the replica loop oscillated at res wcs with hbt bcs (VBIAS
swinging between 0.66 V and 0.92 V in the startup bench), because the pole of
709 kohm with the base capacitance fell below the loop's unity-gain frequency.

Power-down
~~~~~~~~~~

PD is inverted in the VL domain (XMINVN, XMINVP). Asserted, it pulls MIRROR to
VL, PAIR to VSS and START to VL, so the core is off and the start-up is held
off. The VCAS divider and the rail stay on.

PD does not pull VBIAS to VSS. With Q1 off, MID would be set by leakage and
would float up to VCAS less a few hundred mV, over 1.5 V of VCE (design review,
R7). XMKEEP instead leaves about 0.7 uA in the replica, so each Q1 carries
about 10 uA, VBE2 is defined and MID stays near VDD/2. VBIAS falls from 0.84 V
to 0.64 V.

Devices
-------

==================  ====================================  ==========================
instance            device and size                       value or role at tt
==================  ====================================  ==========================
XRCASH              rppd w = 1 um, l = 55 um              14.20 kohm
XRCASL              rppd w = 1 um, l = 40 um              10.35 kohm
XQSTACK1, 2         npn13G2 Nx = 1, diodes in series      2 VBE = 1.525 V
XRFEED              rppd w = 1 um, l = 70 um              18.05 kohm
XRTOP_1 to 3        rppd w = 0.5 um, l = 23 um            35.5 kohm
XRBOT_1 to 6        rppd w = 0.5 um, l = 23 um            70.9 kohm
XQMULT, XQFOOT      npn13G2 Nx = 1                        multiplier on a diode
XQFOLLOW            npn13G2 Nx = 1                        rail follower, 169 uA
XRCOLL              rppd w = 1 um, l = 14 um              3.67 kohm
XRLOAD              rppd w = 1 um, l = 75 um              19.3 kohm
XCVL                cap_cmim 20 um x 20 um                0.60 pF
XQA_1 to 3          npn13G2 Nx = 1, diode-connected       PAIR
XQB_1 to 24         npn13G2 Nx = 1
XRPTAT              rppd w = 1 um, l = 18.3 um            4.77 kohm
XMP1_1 to 2         sg13_lv_pmos w = 10 um, l = 2 um      diode of the mirror
XMP2_1 to 2         sg13_lv_pmos w = 10 um, l = 2 um
XMP3_1 to 16        sg13_lv_pmos w = 10 um, l = 2 um      89.3 uA to the replica
XMSENSE             sg13_lv_pmos w = 10 um, l = 2 um
XMSINK              sg13_lv_nmos w = 0.15 um, l = 10 um   gate on VL
XMSTART             sg13_lv_pmos w = 0.5 um, l = 1 um
XMINVN              sg13_lv_nmos w = 1 um, l = 0.13 um
XMINVP              sg13_lv_pmos w = 2 um, l = 0.13 um
XMOFF               sg13_lv_pmos w = 2 um, l = 0.13 um    MIRROR to VL
XMHOLD              sg13_lv_pmos w = 1 um, l = 0.13 um    START to VL
XMCLAMP             sg13_lv_nmos w = 1 um, l = 0.13 um    PAIR to VSS
XMKEEP              sg13_lv_pmos w = 0.15 um, l = 6 um    keep-alive, 0.68 uA
XQREP_1 to 2        npn13G2 Nx = 1                        86.0 uA
XRREP_1 to 60       rppd w = 0.5 um, l = 23 um            709 kohm
XCREP               cap_cmim 25 um x 25 um                0.94 pF
==================  ====================================  ==========================

In all there are 34 npn13G2, 29 sg13_lv devices, 75 rppd and 2 cap_cmim.

Testbenches
-----------

The benches instantiate lna and read every off-die element from
build/bench.param. They need no new parameter. After extraction only labelled
nets can be probed, so every figure comes from node voltages of named nets and
from currents in the benches' own sources.

- op prints vce_max_v (collector less emitter of every npn13G2), lv_vmax_v
  (every pair of terminals, bulk included, of every sg13_lv device), idd_ma
  and ic_q1_ma. ic_q1_ma is the emitter current of the positive half less its
  base current, which is the drop from VBIAS to INP over a copy of Rb in the
  bench (four rppd segments of the core's geometry), so it holds at every
  corner. On the schematic it agrees with the device's own collector current
  to five digits.
- op_pd is op with PD at 1.2 V and prints vce_max_v, lv_vmax_v and idd_ua.
- startup ramps VDD from 0 V over 1 us with every node at 0 V (uic), holds PD
  low for 20 us, asserts it for 10 us and releases it for 20 us. The reference
  is the active supply current from an operating point found from the running
  state of the core (.nodeset), so a core that does not start has a reference
  it cannot reach (case C1). settle_ramp_us and settle_release_us are the last
  exit from the 5 % band after the end of the ramp and after the release, or
  1000 where the band is never held at the end of the window. settle_us is the
  larger of the two. The step is 1/20400 of the interval. The bench carries
  the DC blocks and the input network, so the base feeds charge as on the
  board (case C2).
- sp is the core's sp bench on lna, with PD low.
- noise gives the source resistor no noise (noisy=0) and adds its share at
  T0 = 290 K to the input-referred noise, F = 1 + vn^2/(4 k T0 Rs). The
  resistor's own temp parameter cannot be used, because in ngspice 45 it sets
  the noise temperature 27 K higher than the value given (temp = 16.85 gave
  317 K in a probe deck).

Probed nets, named as in the schematic (extraction turns Xbias/VL into
xbias_vl):

========================  ==================================================
net                       used for
========================  ==================================================
VCAS, VBIAS               Q2 bases, replica collector, Q1 base current
Xcore/MIDP, Xcore/MIDN    VCE of Q1 and Q2
Xbias/STACK1, STACK2      VCE of the divider diodes
Xbias/RAIL_BASE, FOOT     VCE of the multiplier and its diode
Xbias/COLLECTOR, VL       VCE of the follower, the rail
Xbias/PAIR, MIRROR        PTAT pair, mirror gates, .nodeset of startup
Xbias/EMITTER             VCE of the 24 instances
Xbias/START, PDB          start-up and inverted PD
========================  ==================================================

Results on the schematic
------------------------

Corners of the limits file, from ``signoff sim CONFIG BENCH --corner
tt,slow_cold,fast_hot --schematic``, where CONFIG is a configuration of the top
cell lna on the schematic that is not committed.

==========  =========  ======  =========  =========  ========  =========  ======  =========  =======  =======  ======
corner      vce_max    idd     lv_vmax    ic_q1      vce_max   lv_vmax    idd     settle     s11      gain     nf
            V          mA      V          mA         pd, V     pd, V      pd, uA  us         dB       dB       dB
==========  =========  ======  =========  =========  ========  =========  ======  =========  =======  =======  ======
tt          1.344      2.840   1.078      1.299      1.252     1.200      154.1   2.25       -21.19   17.91    1.981
slow_cold   1.259      2.005   1.158      0.913      1.205     1.200      128.9   3.24       -19.18   17.57    1.645
fast_hot    1.416      3.830   0.997      1.759      1.380     1.200      188.4   1.68       -11.83   18.15    2.212
==========  =========  ======  =========  =========  ========  =========  ======  =========  =======  =======  ======

Crossings, run once outside CI. The supply crossings come from ``--at vdd=``.
The crossings of passives against transistors are signoff's tt decks with the
RES and HBT sections exchanged (mos_tt, cap_typ, 27 °C, 2.5 V).

========================  =========  ======  =========  =========  ========  =========  ======  =========  =======  =======  ======
crossing                  vce_max    idd     lv_vmax    ic_q1      vce_max   lv_vmax    idd     settle     s11      gain     nf
                          V          mA      V          mA         pd, V     pd, V      pd, uA  us         dB       dB       dB
========================  =========  ======  =========  =========  ========  =========  ======  =========  =======  =======  ======
slow_cold at 2.625 V      1.396      2.059   1.197      0.929      1.339     1.217      153.7   3.23       -19.61   17.69    1.642
fast_hot at 2.375 V       1.285      3.675   0.969      1.695      1.207     1.200      161.0   1.66       -12.00   17.96    2.215
res wcs with hbt bcs      1.332      2.669   1.069      1.223      1.256     1.200      143.3   3.13       -10.76   18.69    1.874
res bcs with hbt wcs      1.362      2.991   1.090      1.364      1.252     1.200      166.7   1.63       -16.02   16.53    2.167
========================  =========  ======  =========  =========  ========  =========  ======  =========  =======  =======  ======

Every row holds. lv_vmax_pd of 1.200 V is PD itself against VSS. S11 has
only 0.76 dB of margin at res wcs with hbt bcs. The bias stand-in of the core
benches gives -10.94 dB there, so this belongs to the sizing of the core and
not to the bias block.

Mismatch
~~~~~~~~

A Monte Carlo of op with 40 fixed seeds (``--samples 40``) gives:

==========  ========================  ==============  ========================
corner      idd_ma                    sigma           ic_q1_ma
==========  ========================  ==============  ========================
tt          2.630 to 2.966            0.103 mA        1.185 to 1.361
fast_hot    3.544 to 4.032            0.142 mA        1.585 to 1.845
==========  ========================  ==============  ========================

The mean plus three sigma at fast_hot is 4.26 mA, under the 5 mA row
(case C3). op_pd at fast_hot stays at 1.356 V to 1.397 V of VCE.

Start-up fault
~~~~~~~~~~~~~~

The fault no_startup removes one line of lna_bias, the instance XMSTART. The
startup row then fails at every corner (settle_us = 1000, the supply current
stays at 0.10 mA to 0.17 mA after the release of PD). After the supply ramp
the core still starts without the branch, because uic leaves the mirror gates
at 0 V while VL rises. The bench's window after the ramp was exercised apart
by holding PD high until 2 us, past the end of the ramp. Without XMSTART it
then reads 1000, with it 2.59 us.

Calculations at tt
------------------

Reference and IC1
~~~~~~~~~~~~~~~~~

#. The pair runs at equal currents over 8 times the area, so
   delta VBE = VT ln(8 IC_b/IC_a) = 25.87 mV x ln(8 x 11.47/11.33) = 54.1 mV
   against 54.8 mV on EMITTER.
#. I_PTAT = 54.8 mV / 4.772 kohm = 11.49 uA.
#. XMP3 has 8 times the units of XMP1, which gives 91.7 uA. At 0.24 V of
   source-drain voltage against the 0.50 V of XMP1 it delivers 89.3 uA (2.6 %
   less).
#. The replica, its base and both Q1 halves draw from VBIAS, so
   IC_rep = Iref/(1 + 31/beta) = 89.3 uA/(1 + 31/791) = 86.0 uA.
#. IC1 = 15 x 86.0 uA = 1.289 mA. The bench gives 1.299 mA. The 0.8 % above
   the ratio is Q1 at 1.09 V of VCE against the replica at 0.84 V.

IC1 is PTAT. The ratio of fast_hot to tt is 358.15/300.15 x 11.82/10.76 =
1.311, which predicts 1.704 mA against 1.759 mA (3.3 % more, the avalanche of
finding T1). The 31/beta term is the residue of beta. At res typ, hbt wcs
(beta 447) and hbt bcs (beta 1500) move IC1 by -4.3 % and +3.1 %.

Supply current
~~~~~~~~~~~~~~

=====================================  ===========
branch                                 current
=====================================  ===========
core, 2 x IC of Q2                     2.600 mA
VCAS divider, (VDD - VCAS)/RCASH       41.1 uA
multiplier feed                        34.1 uA
follower: load 55.8, PTAT 22.8,
reference 89.3, start-up sink 1 uA     169 uA
sum                                    2.844 mA
=====================================  ===========

The op bench gives 2.840 mA. The bias block takes 0.24 mA at tt and 0.31 mA at
fast_hot.

Cascode voltages
~~~~~~~~~~~~~~~~

VCAS = 1.525 + (2.5 - 1.525) x 0.4215 = 1.936 V, less the Q2 base currents
(3.3 uA) through RCASH || RCASL (5.99 kohm), 19.5 mV, which gives 1.917 V
against 1.917 V. With VBE2 = 0.826 V, Q1 sits at 1.091 V and Q2 at
2.5 - 0.064 - 1.091 = 1.345 V, against vce_max_v of 1.344 V.

In power-down Q1 carries 15 x 0.68 uA = 10.2 uA, VBE2 falls to 0.690 V and MID
is 1.937 - 0.690 = 1.247 V, so Q2 has 1.253 V against 1.252 V in op_pd. The
supply current in power-down is the divider (39.6 uA), the feed (34.1 uA), the
standing load (57.4 uA), the two Q1 (20.5 uA), the sink and the keep-alive
(about 2 uA), 153.6 uA against 154.1 uA.

Rail
~~~~

VL = V(FOOT) + 1.5 VBE_mult - VBE_follow = 0.760 + 1.5 x 0.749 - 0.806 =
1.078 V, against lv_vmax_v of 1.078 V (VL against VSS).

Start-up time
~~~~~~~~~~~~~

After the release of PD the core and the mirror settle within about 0.3 us.
The replica's base then still lacks the drop IB_rep x R_rep, because XCREP
held the replica's base to VBIAS. That drop is 0.1086 uA x 709.2 kohm =
77.0 mV, and it decays with R_rep C_rep = 709.2 kohm x 0.942 pF = 0.668 us.
IC1 follows VBIAS as dI/I = dV/(VT + Rb IB1) = dV/(25.9 mV + 76.9 mV). The band
is 5 % of 2.840 mA, that is 5.5 % of the 2.6 mA of the core, so VBIAS must come
within 5.6 mV:

  t = 0.668 us x ln(77.0/5.6) = 1.75 us

The bench gives 1.85 us after the release. The RC of the base feed alone,
47.3 kohm with 10.3 pF of DC block and Cp, is 0.49 us, but rpi of Q1 (16 kohm)
lies in parallel at the end of the approach and shortens it to 0.12 us, so the
replica's bypass sets the time.

Noise figure
~~~~~~~~~~~~

Two checks were run at tt and slow_cold.

- The same deck with a plain source resistor at the circuit's temperature T
  gives F' = T/T0 + Na/N0, so F = F' + 1 - T/T0. At slow_cold F' is 1.0188 dB
  (1.2644) and T/T0 = 0.8040, so F = 1.4604, or 1.645 dB, against 1.6448 dB.
  At tt it gives 1.980 dB against 1.981 dB.
- At tt the differential output noise is 5.347 nV/sqrt(Hz) and the gain from
  the source is 17.908 dB (7.859) in the sp bench. With 4 k T0 Rs = 8.008e-19
  V^2/Hz, F = 1 + 2.860e-17/(8.008e-19 x 61.76) = 1.578, or 1.982 dB, against
  1.981 dB.

The stand-in bias of the core benches gives 1.982 dB at tt, so the bias block
adds no measurable noise. A source referred at 25 ohm, or taken at the
circuit's temperature, would move the NF by +1.2 dB and -0.6 dB at slow_cold.

Open points
-----------

- Only the schematic was run. There is no layout of lna_bias, so no extracted
  figure exists.
- The replica sees 0.77 V to 0.90 V of VCE against Q1's 1.0 V to 1.2 V.
  Closing that gap needs a level shift above VL, which the sg13_lv limit does
  not leave room for.
- IC1 moves by -4 % and +3 % with beta over the HBT corners, from the base
  currents of both Q1 halves, which the replica's collector supplies.
- The stability of the replica loop is seen only as the absence of ringing
  in the startup transients at the three corners and the four crossings. No
  loop-gain analysis was run.
