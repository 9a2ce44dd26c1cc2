Small-signal figures of lna_core
================================

The core is tuned on the schematic with the op and sp testbenches at the three
corners of the limits file. The bias block is not built yet, so the benches bias
the core from a VCAS divider at 0.8 of VDD and a diode-connected npn13G2 replica
with a tenth of the emitters of a Q1 half, fed by an ideal 155 uA source. The
replica's base rppd has ten times the resistance of Rb at res_typ, so Q1 sees the
replica's base drop.

Design point
------------

================================  ===============================================
element                           value
================================  ===============================================
Q1, each half                     2 x npn13G2, Nx = 10
Q2, each half                     npn13G2, Nx = 4
RL, each half                     rppd w = 10 um, l = 1.4 um (43.4 ohm at tt)
Rb, each half                     4 x rppd w = 0.5 um, l = 23 um (47.3 kohm at tt)
VCAS and VBIAS decoupling         cap_cmim 45 um x 45 um
external base inductor            22.5 nH, Q = 30
input bondwire                    1 mm, 1 nH, Q = 40
emitter bondwire                  0.4 mm, 0.4 nH, Q = 40
DC block                          10 pF, Q = 100
================================  ===============================================

The emitter bondwire is short because the series losses of the base inductor,
the bondwire, Cp and Rb already supply more than a third of the 25 ohm of each
half. With the base inductor retuned for each length, a 0.6 mm wire leaves
17.6 dB of gain at fast_hot and 1 mm leaves 16.0 dB, with S11 of -10.1 dB at
slow_cold. Q2 with Nx = 4 keeps the input reactance closest over the corners.
The worst S11 is -11.4 dB with Nx = 2 and -12.9 dB with Nx = 3.

The figures below come from
``signoff sim signoff/lna.toml op sp --corner tt,slow_cold,fast_hot --schematic``.

=========  ==========  ===========  ==========  ===========  =========
corner     s11_db      gain_db      vce_max_v   idd_ma       ic_q1_ma
=========  ==========  ===========  ==========  ===========  =========
tt         -25.67      19.04        1.297       3.259        1.527
slow_cold  -14.03      20.29        1.330       3.224        1.511
fast_hot   -13.38      18.42        1.296       3.670        1.731
=========  ==========  ===========  ==========  ===========  =========

Note that ic_q1_ma rises by 13 % at fast_hot although the reference is fixed.
Q1 sits at a VCE of 1.30 V there, where weak avalanche takes part of its base
current, so its beta reads 1277 against 1056 for the replica at 0.78 V, and the
drop across Rb no longer matches. The bias block must give the replica the
collector voltage of Q1, or keep Q1 under about 1.2 V, before a PTAT reference
is added. With the reference scaled by T/R as the PTAT core will scale it
(1.33 at fast_hot), the supply current is 4.72 mA.

Calculation at tt
-----------------

We check the sp bench against a calculation of one half circuit, evaluated in
complex arithmetic at 1.575 GHz from the operating point that ngspice prints
with ``show`` in the sp bench. The 1:1 balun has its centre tap grounded, so
each half is driven by half of the open-circuit source voltage behind 25 ohm.
The differential input impedance is twice that of one half, and the gain of one
half equals the differential gain.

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
those of the design point, with the losses of build/bench.param.

The steps are as follows.

#. Zpi = 1/(gpi + jw Cpi) and Ze = re + rbwe + jw Le.
#. The degenerated input branch at the internal base is
   Zb = Zpi + Ze (1 + gm Zpi).
#. The cascode seen from the internal collector of Q1 is
   Zc = (rcx + rci)/2 + ZQ2 || 1/(jw 2 cbcp), with
   ZQ2 = re2 + 1/(gm2 + gpi2 + jw cbe2).
#. The gain from the internal base to that collector is A = -gm Zpi Zc / Zb,
   and the device seen from the pin is
   Zdev = rbb + 1/(1/Zb + jw Cmu (1 - A)).
#. At the pin, Zpin = Zdev || (rcp + 1/(jw Cp)) || Rb.
#. The series branch is
   Zser = rdc + 1/(jw Cdc) + rlb + jw Lb + rbwi + jw Lbwi, and
   Zin = 2 (Zser + Zpin) / nbal^2, S11 = (Zin - 50)/(Zin + 50).
#. For the gain, v(INP) = (voc/2) Zpin / (25 + Zser + Zpin). The collector
   current of Q1 follows from the internal base voltage through gm Zpi / Zb,
   and the fraction that reaches the output is Zmid/ZQ2 times
   gm2/(gm2 + gpi2 + jw cbe2). The output sees RL in parallel with the mixer
   load and the output capacitance of Q2, ZL = 41.47 - j1.92 ohm.

The bench column of the intermediate rows is taken from the node voltages and
the balun current of the same AC run. Zdev there is v(INP) over the pin current
less the currents of the Cp and Rb branches.

=========================  ==================  ==================
quantity                   calculation         sp bench
=========================  ==================  ==================
Miller factor 1 - A        2.60 - j0.34
Zdev                       133.6 - j643.2 ohm  137.6 - j651.3 ohm
Zpin                       19.5 - j222.6 ohm   19.7 - j223.6 ohm
Zser                       7.77 + j222.45 ohm  7.77 + j222.45 ohm
Zin, differential          54.5 - j0.3 ohm     54.9 - j2.3 ohm
abs(S11)                   0.043               0.052
s11_db                     -27.3 dB            -25.7 dB
abs(v(INP)) / (voc/2)      4.28                4.28
Gm                         215.6 mS
gain_db                    19.04 dB            19.04 dB
=========================  ==================  ==================

The calculation and the bench agree to 2 ohm in Zin and 0.01 dB in gain. At a
match this close, 2 ohm of reactance moves S11 by 1.6 dB, so the impedance is
the better figure to compare. The comparison catches the errors it is meant
for. With gm doubled the calculation gives Zin = 76 + j32 ohm and 21.5 dB, with
gm halved 44 - j25 ohm and 14.6 dB. Without the Miller term S11 is -2.6 dB,
and with the sign of Le reversed Zin falls to 7.7 ohm.

Of the 27.3 ohm in the real part of each half, 7.8 ohm comes from the series
losses of Lb, the bondwire and the DC block, 2.9 ohm from the loss of Cp and
1.0 ohm from Rb. The first-order forms describe this point poorly. With
k = 1 + (Cp + Cmu Re(1 - A))/Cpi = 6.9, wT Le / k^2 is 7.1 ohm, and
k/(2 w0 Le) gives 870 mS against the 216 mS of the calculation, because the
first-order Gm assumes that the whole Rin comes from wT Le.
