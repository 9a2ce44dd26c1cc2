LNA core
========

lna_core is the balanced cascode of the LNA without its bias block. Each half
has three input devices Q1 in parallel, the cascode Q2, the load RL from VDD,
the base feed Rb from VBIAS and a bleed from the collector of Q1 to VSS. VCAS
and VBIAS are ports of the core and are decoupled on the die by cap_cmim.
Every inductance stays off the die. The cell is written by ``yelmatch emit``
from design/gnss_l1.toml, which holds the sizes below.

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

The sizes are those of design/gnss_l1.toml, which
``yelmatch size specs/gnss_l1.toml --cp 300f`` writes (sizing notes, The
committed design). In the sign-off of ``.ci/run`` at commit 2b4aeb2 the
committed file equals the file of a fresh solve (the rebuilt check of
design/gnss_l1.toml). The off-die values are those of build/bench.param as
``make emit`` writes it at commit a86ad3f, whose spec and design files are
those of commit 2b4aeb2. Each loss is the series resistance that the stated Q
gives at 1.575 GHz.

================================  ===============================================
element                           value
================================  ===============================================
Q1, each half                     3 x npn13G2, Nx = 10
bias of Q1, each half             1.45 mA collector current in the sizing's
                                  replica deck (replica Nx = 2)
Q2, each half                     npn13G2, Nx = 4, carried from the spec file
RL, each half                     rppd w = 10 um, l = 4.07 um (112.70 ohm at tt)
Rb, each half                     4 x rppd w = 0.5 um, l = 23 um
bleed of MID, each half           16 x rppd w = 0.5 um, l = 23 um (bias notes)
VCAS and VBIAS decoupling         cap_cmim 45 um x 45 um
balun                             ideal, ratio 1.4142, whole secondary to
                                  primary, from a 50 ohm source
series DC block                   10 pF, Q = 100, in each input
external base inductor            21.51 nH, Q = 30
input bondwire                    1 mm, 1 nH, Q = 40
emitter bondwire                  1.796 mm, 1.796 nH, Q = 40
pad and package capacitance Cp    300 fF, Q = 50
mixer load, each output           100 fF at the pin, then 4 pF into 1 kohm
================================  ===============================================

The resistance of RL at tt is the one that
``yelmatch size specs/gnss_l1.toml --cp 300f`` printed at commit adcdf88, which
wrote the present sizes of the core (sizing notes). The resistances of Rb and
of the bleed were not rerun for the current design and are not given here.

Testbenches
-----------

The benches are in benches/ and read every off-die element from
build/bench.param. Every bench instantiates the top cell lna, so the core is
biased by lna_bias, and VDD comes from the board supply through the package
lead (1 nH, 0.2 ohm) with 1 nF of board decoupling. The loss of Cp is a series
resistor, because a resistor from the pin to ground would load the base bias
through Rb.

- op prints vce_max_v over every npn13G2, idd_ma, and for the positive half
  ic_q1_ma, beta_q1, vce_q1_v and vce_q2_v. ic_q1_ma is the emitter current
  less the base current, which the bench takes from the drop across Rb at the
  sheet resistance of the corner. It also prints the PTAT current iptat_ua and
  mirror_error_pct, the amount by which IC1 differs from mirror_ratio (120)
  times the PTAT current. The other benches of lna are described in the bias
  notes.
- sp drives lna from a 50 ohm source through an ideal balun built from
  controlled sources, with its centre tap grounded. Each input has the DC
  block, the base inductor, the input bondwire and Cp at the pin, and each
  output has the mixer load. s11_db is referred to the 50 ohm source, and
  gain_db is the differential output over the open-circuit voltage of the
  whole balun secondary.
- noise uses the network of sp and gives nf_db at 1.575 GHz. The source
  resistor is noiseless, and its share at 290 K is added in the control block,
  because ngspice gives every resistor the temperature of the circuit.

Results after extraction
------------------------

The core is signed off as part of lna, with its bias block. The figures of this
section come from the sign-off of ``.ci/run`` at commit 2b4aeb2
(``signoff run signoff/lna.toml``, verdict PASS), on the netlist that signoff
extracted from the layout of lna. The extraction holds 977.6 fF of wiring
capacitance and no wire resistance. The run covers tt, slow_cold, fast_hot and
the crossings fast_hot_hbt_wcs, slow_cold_hbt_bcs and slow_cold_2v625
(datasheet, Operating conditions). The commits after 2b4aeb2 up to a86ad3f
change neither the crate, the KLayout scripts, the design and spec files nor
the op, sp and noise benches.

- S11 lies between -27.09 dB (tt) and -16.72 dB (fast_hot_hbt_wcs).
- The gain lies between 16.13 dB (fast_hot_hbt_wcs) and 19.08 dB
  (slow_cold_hbt_bcs).
- NF lies between 0.963 dB (slow_cold_hbt_bcs) and 1.855 dB
  (fast_hot_hbt_wcs).
- IDD lies between 2.153 mA (slow_cold) and 4.214 mA (fast_hot).

The datasheet gives the worst figure of every row with its limit, and S11,
gain, NF and IDD at every corner. Its table cites
the sign-off at commit 994ab44, whose design is the same, and each of its
figures that this run also gives agrees to the digits printed there.

The operating point of the positive half, from the op bench of the same run:

==================  =======  ======  ========  ========  ========  ============
corner              IC1      beta    VCE of    VCE of    PTAT      mirror
                    mA       of Q1   Q1, V     Q2, V     uA        error, %
==================  =======  ======  ========  ========  ========  ============
tt                  1.411    799     1.084     1.256     12.38     -5.06
slow_cold           0.979    826     1.062     1.192     8.69      -6.14
fast_hot            1.937    1084    1.117     1.307     16.45     -1.87
fast_hot_hbt_wcs    1.678    318     0.958     1.243     16.39     -14.70
slow_cold_hbt_bcs   1.053    2889    1.187     1.307     8.72      +0.66
slow_cold_2v625     0.998    836     1.174     1.327     8.71      -4.55
==================  =======  ======  ========  ========  ========  ============

Q2 sets vce_max_v at every corner but slow_cold, where the largest VCE of the
block (1.281 V) lies on another npn13G2. At tt the two halves draw 2.821 mA of
the 3.084 mA of IDD, so everything else in lna draws 0.262 mA.

At fast_hot IC1 is 1.373 times its value at tt. The PTAT current gives 1.328
of that (16.45 uA against 12.38 uA), and the mirror error gives the rest, as it
goes from -5.06 % to -1.87 % (a factor of 1.034). The bench does not split the
mirror error between the PMOS mirror, the base current of Q1 and the VCE of Q1
against that of the replica. The mirror error is largest in magnitude at
fast_hot_hbt_wcs, where beta of Q1 is lowest, and it is positive only at
slow_cold_hbt_bcs, where beta is highest. The worst S11, gain and NF of the
run all lie at fast_hot_hbt_wcs, where IC1 is 1.678 mA against 1.937 mA at
fast_hot. The corner check notes set these figures against the prediction of
the sizing.

The solve sizes RL for the worst corner and crossing, not for tt alone,
because an RL sized at tt left the extracted gain at fast_hot with hbt wcs
under the 15 dB row (review table, S1).

In the same run lna is clean in the kit's DRC deck (its antenna rules are not
run), matches its schematic with 190 devices and 9 ports, and its LEF
(308.2 um by 129.2 um, 9 pins) passes the abstract check. With the emitter
count of Q1 halved (the fault half_emitters, Nx = 5), S11 lies between
-9.93 dB (fast_hot_hbt_wcs) and -6.12 dB (slow_cold_hbt_bcs), and the S11 row
fails at all six corners, as it must. Note that at fast_hot_hbt_wcs the fault
misses the limit by only 0.07 dB.

The following were not part of that run or were not rerun:

- The iip3 stretch row gave no figure in that run, because the two-tone bench
  of commit 2b4aeb2 printed no intercept at slow_cold_hbt_bcs. The intercept of
  the present bench is in the IIP3 notes and the datasheet.
- The stability and loop-gain benches came after commit 2b4aeb2. Their figures
  are in the stability notes, the bias notes and the datasheet.
- No bench was run for these notes. The calculation at tt below belongs to the
  first layout and was not repeated for the current design.

Layout
------

The two halves are mirror images about the vertical centre line, with the
inputs at the bottom edge, the outputs at the top and the bias pins on the
left. The Q1 instances of a half sit side by side in one row, with Q2 and RL
above the gap between the first two of them, and the base feed as a serpentine
of rppd segments beside them. A load too long for the VDD strap on Metal5
raises the strap and everything above it, and the 4.07 um load of the current
design does so. The bleeds of MID run as one row of rppd segments above the VDD
strap, each reached from its MID column by a Metal3 jog, and the two
capacitors fill the upper part of the cell above that row, with their bottom
plates on Metal5 tied to the guard ring. A closed p+ ring on Metal1 surrounds
the cell, and a substrate tie runs between the Q1 and Q2 rows. lna_core is
194 um by 117.68 um, the bounding box of build/gds/lna_core.gds that
``make gds`` wrote in the ``.ci/run`` at commit 2b4aeb2.

The device cells are the kit's SG13_dev PCells, placed by klayout/pcells.py
from the list that emit writes. pcells.py compares every terminal shape of a
placed PCell with the one that the crate routed to, and stops the build where
they differ.

The design file is refused where a cap_cmim side lies outside 2.4 um to 75 um.
Under 2.4 um the PCell draws a top plate narrower than TopMetal1 may be
(TM1.a), and 75 um by 75 um is the largest area that MIM.g allows. The kit's
deck does not check that a guard ring is closed or contacted, so the own ring
check of ``make rules`` does (layout rules notes). In the sign-off of
``.ci/run`` at commit 2b4aeb2 it catches the faults missing_guard_ring and
broken_guard_ring.

First layout
------------

This section and the calculation at tt below describe the first layout, which
is not the current design. Its design file at commit 4031c45, from before
``yelmatch size`` existed, held 2 x npn13G2 with Nx = 10 at 1.55 mA per half,
RL of 1.4 um (43.4 ohm), Lb = 22 nH, a 0.4 mm emitter bondwire and a 1:1
balun, and the benches of that commit biased it from a stand-in, because
lna_bias did not exist yet. Its base inductor and emitter bondwire were chosen
by sweeps of the sp bench, which the solve of ``yelmatch size`` has since
replaced, so those sweeps are not kept here. Q2 with Nx = 4 dates from the
same sweeps.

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

At commit e878ce0, with the model and symbol tests, the stability and
loop-gain benches and the two-window IIP3 bench, ``.ci/run`` held to two
cores with nothing else running took 1746 s and ended with SIGNOFF PASS. The
spec stage took 770 s and the faults 607 s. The six iip3 runs took 317 s of
processor time together, from the times of their run folders.
