Sizing
======

``yelmatch size specs/gnss_l1.toml --cp 300f`` chooses the input device of
each half (emitter count, instance count and collector current), the emitter
inductance Le, the external base inductor Lb and the load RL, and writes
design/gnss_l1.toml. It solves the lumped network of one half exactly, prints
each step with its equation, inputs and result, and prints the first-order
forms of the packaging analysis beside the exact values. Its first-order forms
follow Section III of "Analysis of Packaging Effects and Optimization in
Inductively Degenerated Common-Emitter Low-Noise Amplifiers", derived again
below because the copy lost its equations.

The network of one half
-----------------------

The balanced amplifier is treated as two halves, each driven from half of the
balun secondary, so that each half sees a source of R0 n^2 / 2 (25 ohm with
n = 1). From the source, the network of one half is:

- the series DC block (10 pF, Q = 100), the external base inductor Lb (Q = 30)
  and the input bondwire (1 nH/mm, Q = 40), each with its series loss;
- at the pin, Cp (pad and package, Q = 50, as a series loss), the base feed to
  the decoupled VBIAS, and the wiring capacitance of the layout;
- the input pair, as its base resistance rbb in front of the common-emitter
  Y parameters of the whole pair;
- the emitter bondwire Le (Q = 40) with the wiring capacitance at the emitter
  pin;
- the cascode, as its common-base input admittance at the collector of Q1.

The Y parameters and the base feed come from ngspice. The operating-point deck
of every candidate biases the repeated npn13G2 instances through the rppd base
feed from a replica fed by an ideal reference, holds the collector at the VCE
of its corner, and then runs two AC analyses at 1.575 GHz with a source in
series with the base and with the collector in turn. The four terminal voltages
and currents give Y, which carries every capacitance and resistance of the
model, overlap capacitances and emitter resistance included. The current of the
base drive into the feed gives the feed's admittance, with the capacitance of
its rppd segments. The same deck prints gm, gpi, gx, cbe, cbc, cbep, cbcp and
beta for the first-order forms. No device value is typed into the code. The
table is cached in build/devices, keyed by the kit's model files, the corner
and every grid value.

The wiring capacitance at the pins (14 fF at each input pin, 18 fF at each
emitter pin) is an estimate in specs/gnss_l1.toml from the extraction of the
committed layout, lumped to ground. ``make test`` compares it with the
extraction that signoff has just made (``yelmatch wiring``) and fails where a
pin is more than 25 % off, so a stale estimate cannot pass.

The exact values come from nodal analysis of this network in complex
arithmetic. Noise is computed from the same network: every resistor carries
4kT/R at its temperature (the source at 290 K), the pair carries shot noise
2qIB from the internal base and 2qIC from the collector, and the output
current of each generator is summed in power. The cascode's own noise is left
out, as in the packaging analysis.

First-order forms
-----------------

Let gm, Cbe and rb belong to the input pair, with wT = gm / Cbe, and let the
cascode present 1/gm2 at the collector of Q1.

Parallel capacitance. The collector of Q1 swings by -gm1/gm2 times the base,
so Cbc appears at the base multiplied by 1 + gm1/gm2, and

    Cp = Cpad + Cpackage + Cbc (1 + gm1/gm2).

Device branch. With the emitter inductance, the branch from the base into the
device is rb + ωT Le + j(ω Le - 1/(ω Cbe)). Its real part wT Le comes from the
current gm vbe flowing in Le.

Transformation by Cp. For a branch of high Q, 1/Z ≈ jωCbe + (ωCbe)^2 R, so
adding jωCp and inverting gives a series resistance R/k^2 and a series
capacitance Cbe + Cp, with

    k = 1 + Cp/Cbe,  Rin = ωT Le / k^2.

Reduced base inductance. The series resonance at ω0 then needs

    Lb + Lbond = 1/(ω0^2 (Cbe + Cp)) - Le.

Transconductance. At a match the input current is vs/(2 Rs) and a share
Cbe/(Cbe + Cp) = 1/k of it flows in the device branch, so vbe = is/(jω0 Cbe k)
and Gm = gm |vbe| / vs = ωT / (2 ω0 Rs k). With Rs = ωT Le / k^2 this is

    Gm = k / (2 ω0 Le),

k times the value that the same Le gives without the package.

Noise figure at a match. We take the unpackaged expression with the generator
seen from the base node. If Zs' = Rs' + jXs' is the source impedance behind Cp,
looking back from the pin, then

    F = 1 + Rloss/Rs + rb/Rs' + 1/(2 gm Rs') + (gm/2)(1/β + (ω/ωT)^2)(Rs' + rb)^2/Rs'
          + (1/Rb + ωCp/Qp) |Zs'|^2 / Rs',

all terms but the source scaled by T/290 K. The series losses Rloss (DC block,
Lb, bondwire) stay untransformed. The loss of Cp and the noise of Rb are shunt
currents at the base node, so they scale with |Zs'|^2 / Rs', about 2.3 kohm
here, and not with k^2 Rs.

Balun ratio. Each half presents Rin, so the differential input is 2 Rin and

    n^2 = 2 Rin / R0.

The steps of the solve
----------------------

The solve holds every corner of the limits file and the two crossings of the
spec file, the passives against the transistors at the supply that hurts each
most (fast_hot with hbt wcs at 2.375 V, slow_cold with hbt bcs at 2.625 V).

#. PTAT scale. The reference of the bias block scales IC1 by (T/T_tt)(R_tt/R)
   of rppd, 0.713 at slow_cold and 1.311 at fast_hot, with the rppd resistance
   from ngspice at each corner.
#. Collector voltages. VCAS is 0.8 VDD, the VCE of Q1 is VCAS - VBE2 and that
   of Q2 at most VDD - VCAS + VBE2, with VBE2 from an operating point of the
   cascode at each corner. A VCAS that would take either over the 1.5 V row
   stops the solve.
#. Operating points of every candidate (emitter counts 6, 8 and 10, one to
   three instances, five references from 0.9 mA to 1.55 mA) at every corner,
   with the PTAT reference and the VCE of that corner.
#. For each candidate, the supply current 2 IC1 + 0.5 mA, with IC1 as measured
   at each corner, must stay under 94 % of the 5 mA row; the 6 % keeps room
   for mismatch, and 0.5 mA is the budget of the bias block. Le and Lb then
   give 25 + j0 ohm at tt. For a given Le, Lb follows in closed form from the
   reactance, because its loss at a fixed Q is proportional to it. The real
   part rises with Le to a maximum and falls again, so the first crossing of
   25 ohm is bracketed by a scan and then bisected. Both are then centred for
   the smallest worst |S11| over the corners and crossings, with the emitter
   bondwire no shorter than 0.3 mm. A candidate counts where its worst S11 is
   3 dB under the limit, and the one with the lowest NF at tt is taken. Where
   none has the margin, the one with the smallest worst S11 is taken and the
   output says so.
#. RL for the gain row plus 1.5 dB at the worst corner or crossing, from
   |Gm ZL| with RL at that corner's rppd in parallel with the mixer load and
   the output capacitance. The rppd length comes from two rppd runs at every
   corner.
#. The replica's base feed, one rppd of the feed's width whose resistance
   from an rppd run is the emitter ratio times the feed's, for the stand-in
   of the operating points, and the same feed as whole segments of the
   core's geometry for lna_bias (60 at the committed design).
#. The PTAT resistor of lna_bias, for the stand-in's reference iref: one
   branch of the PTAT core carries iref over the mirror ratio, and
   R = VT ln(8) over that current at tt, with the rppd length from two rppd
   runs. Every other size of lna_bias is copied from the spec file.

The design file is written through a temporary file once the solve has
finished, so a failed run leaves it untouched.

The committed design
--------------------

The figures below are printed by
``yelmatch size specs/gnss_l1.toml --cp 300f``, which wrote
design/gnss_l1.toml.

==========================  ===============================================
quantity                    value
==========================  ===============================================
input device                3 x npn13G2, Nx = 10, 1.1 mA reference (1.106 mA)
gm, rbb of the pair         41.10 mS, 2.63 ohm
Cbe, Cbc of the pair        84.6 fF, 35.7 fF
beta, fT                    812, 77.3 GHz
Le                          0.695 nH (0.695 mm of bondwire)
Lb                          19.59 nH external, with 1 nH of bondwire
RL                          rppd 10 um by 2.125 um, 62.2 ohm at tt
predicted NF                1.79 dB at tt
==========================  ===============================================

=================  ============  ==========  ===========  ==========  ===========
corner             IC1, IDD      S11 sizing  S11 signoff  gain sizing gain signoff
=================  ============  ==========  ===========  ==========  ===========
tt                 1.106, 2.71   -24.1 dB    -22.3 dB     18.2 dB     17.9 dB
slow_cold          0.772, 2.04   -14.7 dB    -13.9 dB     17.7 dB     17.4 dB
fast_hot           1.761, 4.02   -15.7 dB    -15.4 dB     19.2 dB     18.4 dB
fast_hot_hbt_wcs   1.382, 3.26   -13.1 dB    -12.2 dB     16.5 dB     16.1 dB
slow_cold_hbt_bcs  0.827, 2.15   -13.0 dB    -14.6 dB     19.4 dB     19.1 dB
=================  ============  ==========  ===========  ==========  ===========

IC1 and IDD are in mA, as the sizing predicts them with the 0.5 mA of the bias
block. The signoff columns come from ``signoff run signoff/lna.toml`` on the
extracted netlist of lna with its bias block. That run measures IDD of
1.67 mA to 3.29 mA, because the bias block draws 0.2 mA to 0.3 mA of the
0.5 mA budgeted, and IC1 of 1.498 mA at fast_hot, because lna_bias holds Q1 at
1.14 V of VCE there, where the stand-in of the operating points put it at
about 1.3 V (finding T1). The sizing and the extraction agree within 1.8 dB in
S11 and 0.8 dB in gain. Of the noise, the loss of the base
inductor adds 0.27 of the source's contribution, the loss of Cp 0.09, the base
feed 0.05, the base shot noise 0.04, the collector shot noise 0.02 and rbb
0.02.

With ``--cp 200f`` the solve chooses 2 x npn13G2 with Nx = 6 at 0.91 mA,
Le = 0.306 nH and Lb = 33.62 nH. No candidate reaches -13 dB at every corner
and crossing with the smaller Cp, so the solve takes the candidate with the
smallest worst S11 (-10.7 dB predicted, at the crossings) and says so. This
design passes the ideal-circuit check of its own. It was not laid out or
signed off, and its wiring differs from the estimate (see the review table,
S5).

The first-order forms at this point
-----------------------------------

Step 6 of the solve prints the match of 25 ohm at tt before the centring,
against the first-order forms.

=====================  ==========  ===========  ===========
quantity               exact       first order  difference
=====================  ==========  ===========  ===========
Le for 25 ohm          0.540 nH    1.580 nH     +193 %
Lb with the bondwire   20.43 nH    20.20 nH     -1.1 %
Rin at the exact Le    25.00 ohm   8.54 ohm     -66 %
Gm                     149.1 mS    518.5 mS     +248 %
NF                     1.774 dB    1.724 dB     -2.8 %
=====================  ==========  ===========  ===========

The first-order Rin misses because most of the real part here does not come
from wT Le. At the design point of the first layout, the calculation in the
core notes puts 11.4 ohm of the 27 ohm of each half in the losses of the
series elements, of Cp and of Rb, and the device branch has a Q of about 2,
far from the high-Q limit of the transformation. Le is then much smaller than
the first-order form asks for, and Gm, which the first-order form ties to Le
alone, comes out three times too high.

We check the printed device figures at this point with a calculation from the
printed gm and Cbe. fT = 41.10 mS / (2 pi x 84.6 fF) = 77.3 GHz, as printed.
k = 1 + 384.2 fF / 84.6 fF = 5.54, wT = 41.10 mS / 84.6 fF = 4.86e11 rad/s,
and wT Le / k^2 = 4.86e11 x 0.540 nH / 30.7 = 8.55 ohm, against the printed
first-order Rin of 8.54 ohm.

Ideal-circuit check
-------------------

``yelmatch check specs/gnss_l1.toml`` (``make ideal-check``) proves the
sizing equations against ngspice on an ideal lumped circuit of one half. The
circuit holds a plain SPICE bipolar, qideal, at the design's operating point
(BF, RB and TF = Cbe/gm from the device table's point of the design, IS from
its VBE), the DC block, the bondwire and Lb as ideal elements, Cp without loss,
Rb as an ideal resistor, and the 25 ohm source, all at 290 K. The sizing
solves Le and Lb on this circuit with the code of ``size``, and ngspice then
runs AC and noise analyses on the circuit at the solved inductances. Every row
(resonance, Rin, Gm, NF, balun ratio) must agree within 5 %, in both stages.
A row that is off, a figure that ngspice did not print, a sizing that finds no
match and a stage that cannot run each fail the check with a line that says
"off ngspice by more than 5 %". Where the sizing finds no match, the rows are
still printed at the design's inductances, so that the size of the miss shows.
Both tables are also written to build/check/ideal.md.

The sizing has two branches for the input pair, and each stage proves one.

=========  ===========================  =========================  ==========================
stage      device in the sizing         collector of Q1            ideal circuit
=========  ===========================  =========================  ==========================
hybrid-pi  hybrid-pi from the           ``Collector::Short``       Q1 alone, its collector on
           operating point of qideal,                              the supply, CJC = 0
           ``measured: None``, Cbc = 0
measured   Y parameters measured in     ``Collector::Measured``    Q1 under the cascode Q2,
           ngspice, converted by        from ``size::cascode``     both with CJC = 35.63 fF
           ``size::pair``,
           ``measured: Some``
=========  ===========================  =========================  ==========================

The measured branch is the one that sized the committed design. We keep the
hybrid-pi stage because the first-order forms and the unit tests of the sizing
use that branch.

In the measured stage, qideal carries a constant CJC (MJC = 0) equal to the
Cbc of the design's pair, so that the device has a y12 and Q1 has a Miller
path through the cascode. Q2 is a second qideal with its base on VCAS = 0.8 VDD
(2.0 V at tt) and its collector on the 2.5 V supply through the 0 V sense
source, whose current is the output. The stage runs in this order:

- An operating point of the full circuit gives VBE and VCE of each transistor
  (Q1 at 0.7606 V and 1.2394 V, Q2 at 0.7606 V and 1.2606 V) and their
  collector currents (1.1108 mA and 1.1094 mA).
- Each transistor runs alone in the measurement deck of the device table, its
  collector held at that VCE and its base fed through Rb from a source that
  puts it at that VBE, with the same two AC runs and the same lines that turn
  them into Y. The deck must hold IC within 0.01 % and VBE within 10 uV of the
  full circuit, or the stage fails.
- The printed figures become a point of the device table (one instance), and
  ``size::pair`` and ``size::cascode`` convert them as they convert the
  npn13G2 table. rbb = 1/gx is taken out of the measured Y again inside the
  sizing, and Q2 enters in its common-base form.
- ``solve_match``, ``performance`` and ``resonance`` run with
  ``Collector::Measured``, and ngspice runs the full circuit with the cascode
  in place at the solved inductances.

Results
~~~~~~~

The tables below were printed by ``yelmatch check specs/gnss_l1.toml`` at
commit eb6348d, for the committed design.

Hybrid-pi stage, sized at Le = 0.796 nH and Lb = 26.671 nH:

===========  ==========  ==========  ===========  ===========  ===========
quantity     sizing      ngspice     difference   first order  difference
===========  ==========  ==========  ===========  ===========  ===========
resonance    1.5750 GHz  1.5750 GHz  0.00 %       1.6517 GHz   +4.87 %
Rin          25.000 ohm  25.000 ohm  0.00 %       21.067 ohm   -15.73 %
Gm           223.46 mS   223.46 mS   0.00 %       272.54 mS    +21.96 %
NF           0.6022 dB   0.6022 dB   0.00 %       0.4377 dB    -27.32 %
balun ratio  1.0000      1.0000      0.00 %       1.0000       0.00 %
===========  ==========  ==========  ===========  ===========  ===========

Measured stage, sized at Le = 0.824 nH and Lb = 22.644 nH:

===========  ==========  ==========  ===========  ===========  ===========
quantity     sizing      ngspice     difference   first order  difference
===========  ==========  ==========  ===========  ===========  ===========
resonance    1.5750 GHz  1.5750 GHz  0.00 %       1.6808 GHz   +6.72 %
Rin          25.000 ohm  25.000 ohm  0.00 %       15.606 ohm   -37.58 %
Gm           189.48 mS   189.49 mS   0.00 %       311.18 mS    +64.22 %
NF           0.4914 dB   0.5069 dB   -3.05 %      0.4778 dB    -5.74 %
balun ratio  1.0000      1.0000      0.00 %       1.0000       0.00 %
===========  ==========  ==========  ===========  ===========  ===========

The NF of the measured stage is the one row that is not exact. The whole
difference is the noise of Q2, which the sizing leaves out, as the packaging
analysis does. The sized deck, run again with its noise printed term by term,
attributes 0.0040 of the source's noise power to Q2 (0.0033 from its collector
shot noise, 0.0007 from its RB), and 1.1198 + 0.0040 gives the noise factor of
1.1238 that ngspice reports. Two more AC runs of the sized circuit show why the
collector shot noise of Q2 is not suppressed by the usual factor of beta. With
Q2 replaced by a voltage source, the collector of Q1 presents 0.3 + j16.7 mS,
no small load next to the 44.4 mS of Q2, and a test current from the
collector to the emitter of Q2 reaches the output with a gain of 0.366.

The first-order forms are printed beside the exact values and are not held to
5 %. Rin and Gm miss in both stages, for the reason given with the first-order
forms above, and because Rb and the gpi of the device supply part of the real
part even without losses. The first-order resonance misses in the measured
stage (+6.72 %), where the Miller term of Cbc enters it, and this miss was not
analysed further. We expect the first-order NF to miss because it
leaves out the correlation of the base and collector noise through the
degenerated input, but the miss was not split term by term.

The fault no_pad_cap
~~~~~~~~~~~~~~~~~~~~

The fault no_pad_cap removes Cp from the network that the sizing solves. We
applied it to a copy of commit eb6348d and ran
``yelmatch check specs/gnss_l1.toml`` there. Neither stage finds a match (with
Le = 0 the losses alone give 94.8 ohm in the hybrid-pi stage and 36.4 ohm in
the measured stage), so both compare at the design's Lb = 19.59 nH and
Le = 0.695 nH, every row of both stages is off, and the check exits with an
error.

===========  ==============================  ==============================
quantity     hybrid-pi: sizing, ngspice      measured: sizing, ngspice
===========  ==============================  ==============================
resonance    none found, 1.8260 GHz          none found, 1.6842 GHz
Rin          427.37, 22.76 ohm (+1777 %)     184.57, 22.11 ohm (+735 %)
Gm           49.95, 134.30 mS (-62.8 %)      58.22, 173.09 mS (-66.4 %)
NF           1.721, 0.525 dB (+228 %)        1.574, 0.488 dB (+222 %)
balun ratio  4.135, 0.954 (+333 %)           2.717, 0.940 (+189 %)
===========  ==============================  ==============================

Not covered yet
---------------

- ``yelmatch check`` does not yet run the real decks over the corners and
  report the predictions against them. The pending row yelmatch:check stands
  for it.
- The NF of the real circuit is simulated by the noise bench on lna (bias
  notes), but `yelmatch check` does not compare it with the prediction yet.
- The wiring at the pins is lumped to ground, while the extraction puts part
  of it between INP and EP and between EP and the collector of Q1 (S5 of the
  review table).
- The operating-point deck feeds the replica with one half's base current and
  holds VCAS at 0.8 VDD, while lna_bias feeds both halves' base current from
  the replica's collector and puts VCAS at 0.77 VDD at tt. The op bench on lna
  gives IC1 of 1.085 mA at tt against the design file's 1.1 mA.
