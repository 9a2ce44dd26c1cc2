LNA core
========

Note that the figures of these notes come from runs of the design of commit
0b1d829 and earlier (a 0.9 mA reference at Rin = 25 ohm, balun ratio 1). The
search over Rin moved the design to a 1.45 mA reference at Rin = 50 ohm with
the same devices and layout, and the sizing notes give the sign-off figures of
that design. The runs of these notes were not repeated for it.

lna_core is the balanced cascode of the LNA without its bias block. Each half
has the input device Q1, the cascode Q2, the load RL from VDD and the base feed
Rb from VBIAS. VCAS and VBIAS are ports of the core and are decoupled on the
die by cap_cmim. Every inductance stays off the die. The cell is written by
``yelmatch emit`` from design/gnss_l1.toml, which holds the sizes below.

Ports
-----

==========  =========  ==========================================================
pin         layer      function
==========  =========  ==========================================================
INP, INN    Metal2     bases of Q1, bottom edge, to the bondwires
EP, EN      Metal3     emitters of Q1, bottom edge, to the degeneration bondwires
OUTP, OUTN  Metal3     collectors of Q2, top edge, to the mixer
VCAS        Metal4     bases of Q2, left edge
VBIAS       Metal4     top of the base feeds, left edge
VDD         Metal5     2.5 V, strap across the cell
VSS         Metal1     guard ring, substrate ties and the bottom plates of the capacitors
==========  =========  ==========================================================

The internal nets MIDP and MIDN (collector of Q1) carry labels, so that the op
bench can probe them on the extracted netlist.

Design point
------------

``yelmatch size specs/gnss_l1.toml --cp 300f`` wrote the sizes below into the
design file at commit 5836264 (see the sizing notes for the solve). The
resistances at tt are those of ngspice at res_typ.

================================  ===============================================
element                           value
================================  ===============================================
Q1, each half                     3 x npn13G2, Nx = 10, 0.9 mA reference at tt
Q2, each half                     npn13G2, Nx = 4
RL, each half                     rppd w = 10 um, l = 2.71 um (77.38 ohm at tt)
Rb, each half                     4 x rppd w = 0.5 um, l = 23 um (47.3 kohm at tt)
bleed of MID, each half           16 x rppd w = 0.5 um, l = 23 um (189.1 kohm at
                                  tt), added after the third review (bias notes)
VCAS and VBIAS decoupling         cap_cmim 45 um x 45 um
external base inductor            19.95 nH, Q = 30
input bondwire                    1 mm, 1 nH, Q = 40
emitter bondwire                  0.871 mm, 0.871 nH, Q = 40
pad and package capacitance Cp    300 fF, Q = 50
DC block                          10 pF, Q = 100, in series with each input
================================  ===============================================

Testbenches
-----------

The benches are in benches/ and read every off-die element from
build/bench.param, which ``yelmatch emit`` writes from specs/gnss_l1.toml and
the design file. Each loss is the resistance that the stated Q gives at
1.575 GHz. The loss of Cp is a series resistor, because a resistor from the pin
to ground would load the base bias through Rb. Every bench instantiates the top
cell lna, so the core is biased by lna_bias.

- op prints the VCE of every npn13G2, idd_ma and ic_q1_ma, and the VCE of Q1
  and Q2 of the positive half. It is described with the other benches of lna
  in the bias notes.
- sp drives the core from a 50 ohm source through an ideal 1:1 balun built from
  controlled sources, with its centre tap grounded. Each input has the DC
  block, the base inductor, the input bondwire and Cp at the pin. Each output
  has 100 fF at the pin and 4 pF into 1 kohm. s11_db is referred to the
  50 ohm source, and gain_db is the differential output over the open-circuit
  voltage of the balun secondary.

Results after extraction
------------------------

The core is signed off as part of lna, with its bias block. In
``signoff run signoff/lna.toml`` at commit 5836264, on the extracted netlist of
lna (capacitance only), at the three corners of the limits file and the two
crossings that the sign-off configuration adds (fast_hot with hbt wcs at
2.375 V, slow_cold with hbt bcs at 2.625 V):

- S11 lies between -20.02 dB (tt) and -11.55 dB (fast_hot_hbt_wcs).
- The gain lies between 16.26 dB (fast_hot_hbt_wcs) and 19.24 dB
  (slow_cold_hbt_bcs).
- NF lies between 1.553 dB (slow_cold_hbt_bcs) and 2.633 dB
  (fast_hot_hbt_wcs).
- ic_q1_ma is 0.891 mA at tt and lies between 0.617 mA (slow_cold) and
  1.233 mA (fast_hot).

The table of every corner, with power-down, start-up, mismatch and the
calculations at tt, is in the bias notes, and supply ripple is in the ripple
notes. In the same run lna is clean in the kit's
DRC deck, matches its schematic with 156 devices and 9 ports, and its LEF
passes the abstract check. With the input device halved (the fault
half_emitters), S11 rises to -4.95 dB to -2.29 dB and the row fails, as it
must.

An earlier solve sized RL at tt alone, and its extracted gain at fast_hot with
hbt wcs fell under the 15 dB row at both supplies (review table, S1). The
solve now sizes RL for the worst corner and crossing, and both crossings are
corners of the sign-off.

At fast_hot IC1 is 1.233 mA, 1.384 times the 0.891 mA of tt. The PTAT current
gives 1.329 of that (iptat_ua of 10.22 uA against 7.69 uA), and the mirror
error gives the rest, as it goes from -3.54 % at tt to +0.48 % at fast_hot.
With beta of Q1 at 794 and 1103, the base-current term accounts for 1.1 % of
that change. The other 3.1 % lies in the PMOS mirror and in Q1, which sits at
1.147 V of VCE at fast_hot against the replica's 0.742 V, where the Early
effect and weak avalanche (finding T1) raise the current of Q1 over that of the
replica. The bench does not separate these shares. The sizing's operating
points hold Q1 at the VCE of each corner, and
``yelmatch size specs/gnss_l1.toml --cp 300f`` at commit 5836264 predicts
1.182 mA at fast_hot (sizing notes, The committed design).

First layout
------------

This section and the calculation at tt below describe the first layout, which
is not the current design. Its design file at commit 4031c45, from before
``yelmatch size`` existed, held 2 x npn13G2 with Nx = 10 at 1.55 mA per half,
RL of 1.4 um (43.4 ohm), Lb = 22 nH and a 0.4 mm emitter bondwire, and the
benches of that commit biased it from a stand-in, because lna_bias did not
exist yet.

The base inductor and the emitter bondwire were chosen by a sweep of the sp
bench. On the schematic of commit 6c4fa19, a longer emitter wire cost gain and
S11 at the corners. With the base inductor retuned for each length, a 0.6 mm
wire left 17.6 dB of gain at fast_hot, and 1 mm left 16.0 dB with S11 of
-10.1 dB at slow_cold. Q2 with Nx = 4 kept the input reactance closest over
the corners (the worst S11 on the schematic was -11.4 dB with Nx = 2 and
-12.9 dB with Nx = 3), and the current design keeps Nx = 4. The sweep on the
extracted netlist of that layout
(``signoff sim signoff/lna.toml sp --corner tt,slow_cold,fast_hot`` at commit
4031c45, with Lb and the wire of each row) gave:

==========  ============  ============  ===============  ===============
Lb          emitter wire  s11 at tt     worst s11        worst gain
==========  ============  ============  ===============  ===============
21.5 nH     0.4 mm        -18.8 dB      -10.8 dB         18.13 dB
22.0 nH     0.3 mm        -36.0 dB      -13.6 dB         18.79 dB
22.0 nH     0.4 mm        -28.0 dB      -14.0 dB         18.31 dB
22.0 nH     0.5 mm        -21.0 dB      -13.5 dB         17.84 dB
22.5 nH     0.4 mm        -20.9 dB      -11.3 dB         18.41 dB
==========  ============  ============  ===============  ===============

Calculation at tt
-----------------

This calculation belongs to the first layout above (the design file and
benches of commit 4031c45), not to the current design. We checked the sp bench
of that design point on the schematic at tt against a calculation of one half
circuit, evaluated in complex arithmetic at 1.575 GHz from the operating point
that ngspice prints with ``show`` in the sp bench. The 1:1 balun has its centre
tap grounded, so each half is driven by half of the open-circuit source
voltage behind 25 ohm. The differential input impedance is twice that of one
half, and the gain of one half equals the differential gain.

Device data per instance are below. Note that ``show`` does not print the
overlap capacitances, and that cbep of the VBIC model lies between the
extrinsic base and the collector, so it is counted in Cmu. An AC probe of one
Nx = 10 device at 1.15 V gives 17.9 fF from base to collector, which is the sum
of cbc, cbep and cbco.

==============  ==============  ============  ==========
quantity        Q1 (Nx = 10)    Q2 (Nx = 4)   source
==============  ==============  ============  ==========
IC              0.764 mA        1.525 mA      show
gm              27.93 mS        50.03 mS      show
gpi             34.5 uS         73.1 uS       show
gx              129.4 mS        60.8 mS       show
cbe             31.48 fF        21.22 fF      show
cbc             3.61 fF         1.43 fF       show
cbep            8.40 fF         3.32 fF       show
cbcp            7.14 fF         3.00 fF       show
cbeo            1.96 fF                       model card
cbco            5.90 fF         2.36 fF       model card
re              2.85 ohm        7.13 ohm      model card
rcx + rci       10.36 ohm                     model card
==============  ==============  ============  ==========

For the pair of Q1 instances this gives gm = 55.86 mS, rbb = 1/(2 gx) =
3.87 ohm, re = 1.43 ohm, Cpi = 2 (cbe + cbeo) = 66.9 fF and
Cmu = 2 (cbc + cbep + cbco) = 35.8 fF. RL is 43.36 ohm, from the drop across it
and the collector current of Q2, and Rb is 47.28 kohm. The bench elements are
those of the first layout, with the losses of build/bench.param: Rwe
(emitter_bondwire_loss), Rcp (pad_capacitance_loss), Rdc (dc_block_loss), Rlb
(base_inductor_loss) and Rwi (input_bondwire_loss), and n is balun_ratio.

The steps are as follows.

#. Zpi = 1/(gpi + jw Cpi) and Ze = re + Rwe + jw Le.
#. The degenerated input branch at the internal base is
   Zb = Zpi + Ze (1 + gm Zpi).
#. The cascode seen from the internal collector of Q1 is
   Zc = (rcx + rci)/2 + ZQ2 || 1/(jw 2 cbcp), with
   ZQ2 = re2 + 1/(gm2 + gpi2 + jw cbe2).
#. The gain from the internal base to that collector is A = -gm Zpi Zc / Zb,
   and the device seen from the pin is
   Zdev = rbb + 1/(1/Zb + jw Cmu (1 - A)).
#. At the pin, Zpin = Zdev || (Rcp + 1/(jw Cp)) || Rb.
#. The series branch is
   Zser = Rdc + 1/(jw Cdc) + Rlb + jw Lb + Rwi + jw Lbwi, and
   Zin = 2 (Zser + Zpin) / n^2, S11 = (Zin - 50)/(Zin + 50).
#. For the gain, v(INP) = (voc/2) Zpin / (25 + Zser + Zpin). The collector
   current of Q1 follows from the internal base voltage through gm Zpi / Zb,
   and the fraction that reaches the output is Zmid/ZQ2 times
   gm2/(gm2 + gpi2 + jw cbe2). The output sees RL in parallel with the mixer
   load and the output capacitance of Q2, ZL = 41.47 - j1.92 ohm.

The bench column comes from the same sp run on the schematic at tt
(``signoff sim signoff/lna.toml sp --corner tt --schematic`` at commit
4031c45), with Zin taken from the printed S11 and v(INP) read from the node.

=========================  ==================  ==================
quantity                   calculation         sp bench
=========================  ==================  ==================
Miller factor 1 - A        2.60 - j0.34
Zdev                       133.6 - j643.2 ohm
Zpin                       19.5 - j222.6 ohm
Zser                       7.61 + j217.50 ohm
Zin, differential          54.2 - j10.2 ohm    54.6 - j12.2 ohm
s11_db                     -19.5 dB            -18.1 dB
abs(v(INP)) / (voc/2)      4.27                4.26
Gm                         215.2 mS
gain_db                    19.02 dB            19.01 dB
=========================  ==================  ==================

The calculation and the bench agree to 2 ohm in Zin and 0.01 dB in gain. Near
a match, 2 ohm of reactance moves S11 by more than 1 dB, so the impedance is
the better figure to compare. The comparison catches the errors it is meant
for. With gm doubled the calculation gives Zin = 76 + j22 ohm and 21.6 dB,
with gm halved 43 - j34 ohm and 14.4 dB. Without the Miller term S11 is
-2.3 dB, and with the sign of Le reversed Zin falls to 7.4 ohm.

Of the 27 ohm in the real part of each half, 7.6 ohm comes from the series
losses of Lb, the bondwire and the DC block, 2.9 ohm from the loss of Cp and
0.9 ohm from Rb. The first-order forms describe this point poorly. With
k = 1 + (Cp + Cmu Re(1 - A))/Cpi = 6.9, wT Le / k^2 is 7.1 ohm, and
k/(2 w0 Le) gives 870 mS against the 215 mS of the calculation, because the
first-order Gm assumes that the whole Rin comes from wT Le.

Layout
------

The two halves are mirror images about the vertical centre line, with the
inputs at the bottom edge, the outputs at the top and the bias pins on the
left. The Q1 instances of a half sit side by side, with Q2 and RL above the gap
between them, and the base feed as a serpentine of rppd segments beside them.
The bleeds of MID run as one row of rppd segments above the VDD strap, each
reached from its MID column by a Metal3 jog, and the two capacitors fill the
upper part of the cell above that row, with their bottom plates on Metal5 tied
to the guard ring. A closed p+ ring on Metal1 surrounds the
cell, and a substrate tie runs between the Q1 and Q2 rows. With three Q1
instances a half, the cell is 194 um by 93 um (the LEF of lna_core that
``yelmatch emit`` writes at commit 5836264).

The device cells are the kit's SG13_dev PCells, placed by klayout/pcells.py
from the list that emit writes. pcells.py compares every terminal shape of a
placed PCell with the one that the crate routed to, and stops the build where
they differ. Every PCell variant of the core passes the kit's DRC deck as
drawn. We also ran the deck on each device alone, with and without a guard ring,
over npn13G2 with Nx of 1 to 10, a grid of rppd widths and lengths, and cmim
from 2.4 um to 75 um. Only cmim fails, at sizes the core does not use.

- A cmim side under 2.4 um fails TM1.a, because the PCell then draws a top plate
  of one Vmim, 1.26 um wide, under the 1.64 um width of TopMetal1.
- A cmim of 1.14 um, the PCell's smallest, also fails MIM.f (1.30 um2 at least).
- A cmim over 5625 um2 fails MIM.g, so 75 um by 75 um (about 8.4 pF) is the
  largest.

The design file is refused where a cap_cmim side lies outside 2.4 um to 75 um.
The deck does not check that a guard ring is closed or contacted. A ring with a
1 um gap and a ring without contacts both pass, so the project's own ring check
of ``make rules`` catches them (layout rules notes, with the faults
missing_guard_ring and broken_guard_ring of the sign-off).

Run time
--------

A whole ``.ci/run`` at commit 14aeb6e, before lna_bias and the present sizing
were added, was timed on a clean clone. With an empty HOME and a copy of the
shared lock beside it, it took 2 min 36 s held to two cores with taskset, and
1 min 23 s (without the lock beside it) on the 8 cores of this machine. It was
``make test`` after the tool checks: the crate's build from an empty cargo
cache, the crate's tests (the sizing cases simulated about 300 operating points
once and shared them), the KLayout script tests, the ideal-circuit check, a
fresh solve of the design for the rebuilt check, and the sign-off with its two
faults at five corners.

The whole ``.ci/run`` at commit 6cdfaf7 (lna with its bias block, six
corners, 120 ripple samples, 80 op samples and four faults) took 1593 s, or
26 min 33 s, on a clean clone with an empty HOME on the 8 cores of this
machine, with nothing else running. It ended with SIGNOFF PASS and exit status
0. The spec stage of the sign-off took 1230 s of it and the faults 224 s. In
the spec stage the six runs of the iip3 bench took 4626 s of the 5587 s that
the runs of all benches took together, from the times of their run folders.
The same run held to two cores with taskset, while six other cores of the
machine ran ngspice, took 4169 s.

At commit 03404a6, with the own layout rules and six faults, ``.ci/run`` held
to two cores with nothing else running took 3822 s, over the 60 minutes of CI.
The spec stage took 2905 s and the faults 611 s. The six iip3 runs took 10 to
20 minutes each, 75 minutes of one core together. They began 6 minutes into the
spec stage, after op, op_pd, startup, sp, noise, ripple and spur, and the last
of them ran alone on one core for its final 7 minutes. A second run with the
iip3 bench first in signoff/lna.toml, stopped 11 minutes in, had started op,
op_pd, startup, sp, noise and ripple and no iip3 run, so the order of the benches does not
follow that list. In the faults stage
no_startup took 9.2 minutes of the 10.2, and the faults started in the order
of the list, so no_startup and unbalanced_load now stand first.

The two-tone bench now runs on KLU (IIP3 notes). At commit 994ab44,
``.ci/run`` held to two cores, with a copy of the lock beside the clone and
with other work on four of the other six cores, took 1281 s and ended with
SIGNOFF PASS. The spec stage took 635 s and the faults 389 s.
