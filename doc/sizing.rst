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
of every candidate biases the repeated npn13G2 instances of both halves through
their rppd base feeds from a replica fed by an ideal reference, as lna_bias
feeds them, so that the replica also carries both halves' base current. It
holds the collectors at the VCE of its corner, and then runs two AC analyses
at 1.575 GHz on the first half with a source in series with the base and with
the collector in turn. The four terminal voltages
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
current of each generator is summed in power. Unlike the packaging analysis,
the sizing also counts the shot noise of the cascode's collector and base
currents. The collector of Q1 is far from an open circuit at 1.575 GHz, so
about a third of the cascode's collector noise current reaches the output
(0.37 at the ideal check's point). The noise of the cascode's base resistance
is still left out.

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
and Gm = gm \|vbe\| / vs = ωT / (2 ω0 Rs k). With Rs = ωT Le / k^2 this is

    Gm = k / (2 ω0 Le),

k times the value that the same Le gives without the package.

Noise figure at a match. We take the unpackaged expression with the generator
seen from the base node. If Zs' = Rs' + jXs' is the source impedance behind Cp,
looking back from the pin, then

    F = 1 + Rloss/Rs + rb/Rs' + 1/(2 gm Rs') + (gm/2)(1/β + (ω/ωT)^2)(Rs' + rb)^2/Rs'
          + (1/Rb + ωCp/Qp) \|Zs'\|^2 / Rs',

all terms but the source scaled by T/290 K. The series losses Rloss (DC block,
Lb, bondwire) stay untransformed. The loss of Cp and the noise of Rb are shunt
currents at the base node, so they scale with \|Zs'\|^2 / Rs', about 2.3 kohm
here, and not with k^2 Rs.

Balun ratio. Each half presents Rin, so the differential input is 2 Rin and

    n^2 = 2 Rin / R0.

The steps of the solve
----------------------

The solve holds every corner of the limits file and the two crossings of the
spec file, the passives against the transistors at the supply that hurts each
most (fast_hot with hbt wcs at 2.375 V, slow_cold with hbt bcs at 2.625 V).
The numbered steps below are the steps that ``yelmatch size`` prints, and each
is one function of src/size.rs.

#. PTAT scale. The reference of lna_bias is VT ln 8 over the PTAT resistor, so
   IC1 scales with (T/T_tt)(R_tt/R) of that resistor. The solve measures rppd
   of the resistor's width (1 um) at two lengths at every corner and takes
   the scale at 27.5 um: 0.713 at slow_cold and 1.311 at fast_hot.
#. Collector voltages. One operating point at every corner of the divider
   that makes VCAS, as lna_bias builds it (XRCASH and XRCASL over the two
   diode-connected npn13G2), loaded by both Q2 each carrying the middle
   current of the search times the PTAT scale. The emitter node MID is the
   VCE of Q1, and VDD - MID bounds that of Q2 (no drop across RL). A divider
   that takes either over the 1.5 V row stops the solve.
#. Operating points of every candidate (emitter counts 6, 8 and 10, one to
   three instances, five references from 0.9 mA to 1.55 mA) at every corner,
   with the PTAT reference and the VCE of that corner.
#. For each candidate, the supply current 2 IC1 + 0.5 mA, with IC1 as measured
   at each corner, must stay under 94 % of the 5 mA row. The 6 % keeps room
   for mismatch, and 0.5 mA is the budget of the bias block. Le and Lb then
   give 25 + j0 ohm at tt. For a given Le, Lb follows in closed form from the
   reactance, because its loss at a fixed Q is proportional to it. The real
   part rises with Le to a maximum and falls again, so the first crossing of
   25 ohm is bracketed by a scan and then bisected. Both are then centred for
   the smallest worst magnitude of S11 over the corners and crossings, with
   the emitter bondwire no shorter than 0.3 mm. A candidate counts where its
   worst S11 is 3 dB under the limit, and the one with the lowest NF at tt is
   taken. Where none has the margin, the one with the smallest worst S11 is
   taken and the output says so. Every pick refuses a value that is not a
   number and names the corner and the candidate.
#. The chosen candidate at every corner: IC1, the supply current with the
   bias budget, Zin and S11.
#. The match of 25 ohm at tt before the centring, exact against the
   first-order forms, and the noise of each part of the centred match.
#. RL for the gain row plus 1.5 dB at the worst corner or crossing, from the
   magnitude of Gm ZL with RL at that corner's rppd in parallel with the
   mixer load and the output capacitance. The rppd length comes from two
   rppd runs at every corner and is rounded up to 5 nm.
#. The package and the replica: Lb rounded to 10 pH, the emitter bondwire to
   1 um, and the replica's base feed, one rppd of the feed's width whose
   resistance from an rppd run is the emitter ratio (15) times the feed's.
   The operating-point deck uses that rppd, and lna_bias the same resistance
   as 60 segments of the core's feed geometry.
#. The PTAT resistor of lna_bias: one branch of the PTAT core carries the
   replica's reference over the mirror ratio (16 fingers to 2), and
   R = VT ln(8) over that current at tt, with the rppd length from two rppd
   runs. The step prints the scale of step 1 again at the solved length.
   Every other size of lna_bias is copied from the spec file.

The design file is written through a temporary file once the solve has
finished, so a failed run leaves it untouched.

The committed design
--------------------

The figures below are printed by
``yelmatch size specs/gnss_l1.toml --cp 300f``, which wrote
design/gnss_l1.toml at commit 5836264.

==========================  ===============================================
quantity                    value
==========================  ===============================================
input device                3 x npn13G2, Nx = 10, 0.9 mA reference (0.875 mA)
gm, rbb of the pair         32.63 mS, 2.64 ohm
Cbe, Cbc of the pair        82.6 fF, 36.1 fF
beta, fT                    792, 62.9 GHz
Le                          0.871 nH (0.871 mm of bondwire)
Lb                          19.95 nH external, with 1 nH of bondwire
RL                          rppd 10 um by 2.71 um, 77.38 ohm at tt
PTAT resistor               rppd 1 um by 27.64 um, 7.50 uA a branch
predicted NF                1.84 dB at tt
==========================  ===============================================

The solve holds Q1 at 0.96 V (fast_hot_hbt_wcs) to 1.19 V
(slow_cold_hbt_bcs) and bounds Q2 at 1.491 V at fast_hot, 9 mV under the row.
The chosen candidate is the only one of three instances of Nx = 10 that keeps
the S11 margin, and it keeps it with nothing to spare (-13.00 dB predicted at
fast_hot_hbt_wcs). Larger references give a lower NF (1.825 dB at 1.41 mA)
but miss the margin.

=================  ============  ==========  ===========  ===========  ============
corner             IC1, IDD      S11 sizing  S11 signoff  gain sizing  gain signoff
=================  ============  ==========  ===========  ===========  ============
tt                 0.875, 2.25   -24.6 dB    -20.0 dB     18.2 dB      18.0 dB
slow_cold          0.621, 1.74   -13.6 dB    -12.6 dB     17.7 dB      17.4 dB
fast_hot           1.182, 2.86   -13.0 dB    -16.3 dB     18.7 dB      18.6 dB
fast_hot_hbt_wcs   1.075, 2.65   -13.0 dB    -11.5 dB     16.5 dB      16.3 dB
slow_cold_hbt_bcs  0.658, 1.82   -13.6 dB    -16.4 dB     19.5 dB      19.2 dB
=================  ============  ==========  ===========  ===========  ============

IC1 and IDD are in mA, as the sizing predicts them with the 0.5 mA of the bias
block. The signoff columns come from ``signoff run signoff/lna.toml`` at commit
5836264 on the extracted netlist of lna with its bias block. That run measures
IDD of 1.39 mA to 2.73 mA, because the bias block draws 0.2 mA to 0.3 mA of
the 0.5 mA budgeted, and IC1 of 0.891 mA at tt and 1.233 mA at fast_hot. The
sizing and the extraction agree within 4.6 dB in S11 and 0.3 dB in gain. The
S11 of the extraction is better than the prediction at three corners and
worse at slow_cold and fast_hot_hbt_wcs, by 1.0 dB and 1.5 dB. We did not
split that difference. The wiring at the pins is lumped to ground in the
sizing (review table, S5), and the prediction at the edge of the margin moves
with every part of the input network. Of the noise at tt, the loss of the
base inductor adds 0.27 of the source's contribution, the loss of Cp 0.10,
the base feed 0.05, the base shot noise 0.04, the collector shot noise 0.03,
rbb 0.02 and the cascode's collector shot noise 0.01.

With ``--cp 200f`` the solve chooses 2 x npn13G2 with Nx = 6 at 0.9 mA,
Le = 0.300 nH (the shortest bondwire) and Lb = 33.72 nH. No candidate reaches
-13 dB at every corner and crossing with the smaller Cp, so the solve takes
the candidate with the smallest worst S11 (-10.61 dB predicted, at the
crossings) and says so. This design passes the ideal-circuit check of its own
in the crate test second_cp_gives_a_different_consistent_design. It was not
laid out or signed off, and its wiring differs from the estimate (review
table, S5).

The first-order forms at this point
-----------------------------------

Step 6 of the solve prints the match of 25 ohm at tt before the centring,
against the first-order forms.

=====================  ==========  ===========  ===========
quantity               exact       first order  difference
=====================  ==========  ===========  ===========
Le for 25 ohm          0.692 nH    1.982 nH     +186 %
Lb with the bondwire   20.75 nH    20.12 nH     -3.1 %
Rin at the exact Le    25.00 ohm   8.73 ohm     -65 %
Gm                     121.3 mS    408.7 mS     +237 %
NF                     1.827 dB    1.788 dB     -2.1 %
=====================  ==========  ===========  ===========

The first-order Rin misses because most of the real part here does not come
from wT Le. At the design point of the first layout, the calculation in the
core notes puts 11.4 ohm of the 27 ohm of each half in the losses of the
series elements, of Cp and of Rb, and the device branch has a Q of about 2,
far from the high-Q limit of the transformation. Le is then much smaller than
the first-order form asks for, and Gm, which the first-order form ties to Le
alone, comes out three times too high.

We check the printed device figures at this point with a calculation from the
printed gm and Cbe. fT = 32.63 mS / (2 pi x 82.6 fF) = 62.9 GHz, as printed.
k = 1 + 379.5 fF / 82.6 fF = 5.59, wT = 32.63 mS / 82.6 fF = 3.950e11 rad/s,
and wT Le / k^2 = 3.950e11 x 0.692 nH / 31.3 = 8.74 ohm, against the printed
first-order Rin of 8.73 ohm.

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
path through the cascode. Q2 is a second qideal with its collector on the
2.5 V supply through the 0 V sense source, whose current is the output, and
its base on the VCE that step 2 of the sizing holds Q1 at (1.092 V at tt) plus
the VBE of the design's point, so that Q1 sits where the sizing measured
npn13G2. The stage runs in this order:

- An operating point of the full circuit gives VBE and VCE of each transistor
  (Q1 at 0.7544 V and 1.0921 V, Q2 at 0.7544 V and 1.4079 V) and their
  collector currents (0.8747 mA and 0.8736 mA).
- Each transistor runs alone in the measurement deck of the device table, its
  collector held at that VCE and its base fed through Rb from a source that
  puts it at that VBE, with the same two AC runs and the same lines that turn
  them into Y. The deck must hold IC within 0.01 % and VBE within 10 uV of the
  full circuit, or the stage fails.
- The printed figures become a point of the device table (one instance), and
  ``size::pair`` and ``size::cascode`` convert them as they convert the
  npn13G2 table. rbb = 1/gx is taken out of the measured Y again inside the
  sizing, and Q2 enters in its common-base form with its currents.
- ``solve_match``, ``performance`` and ``resonance`` run with
  ``Collector::Measured``, and ngspice runs the full circuit with the cascode
  in place at the solved inductances.

The device of the hybrid-pi stage, and the pair that the measured stage
copies, are taken from the device table at the design's reference and at the
VCE that step 2 holds, not at the search grid's 1.2 V.

Results
~~~~~~~

The tables below were printed by ``yelmatch check specs/gnss_l1.toml`` at
commit 5836264, for the committed design.

Hybrid-pi stage, sized at Le = 1.064 nH and Lb = 26.877 nH:

===========  ==========  ==========  ===========  ===========  ===========
quantity     sizing      ngspice     difference   first order  difference
===========  ==========  ==========  ===========  ===========  ===========
resonance    1.5750 GHz  1.5750 GHz  0.00 %       1.6611 GHz   +5.47 %
Rin          25.000 ohm  25.000 ohm  0.00 %       21.841 ohm   -12.64 %
Gm           176.60 mS   176.60 mS   0.00 %       208.39 mS    +18.00 %
NF           0.5593 dB   0.5593 dB   0.00 %       0.4565 dB    -18.37 %
balun ratio  1.0000      1.0000      0.00 %       1.0000       0.00 %
===========  ==========  ==========  ===========  ===========  ===========

Measured stage, sized at Le = 1.073 nH and Lb = 22.735 nH:

===========  ==========  ==========  ===========  ===========  ===========
quantity     sizing      ngspice     difference   first order  difference
===========  ==========  ==========  ===========  ===========  ===========
resonance    1.5750 GHz  1.5750 GHz  0.00 %       1.6969 GHz   +7.74 %
Rin          25.000 ohm  25.000 ohm  0.00 %       15.663 ohm   -37.35 %
Gm           149.72 mS   149.72 mS   0.00 %       245.04 mS    +63.67 %
NF           0.4780 dB   0.4807 dB   -0.56 %      0.5277 dB    +9.79 %
balun ratio  1.0000      1.0000      0.00 %       1.0000       0.00 %
===========  ==========  ==========  ===========  ===========  ===========

The NF of the measured stage is the one row that is not exact. Before the
sizing counted the cascode's shot noise, this row read -4.21 % at the same
point. At the previous design, a term-by-term noise run of the sized deck,
whose deck is not committed, put the whole difference on Q2: its collector
shot noise and, for about a fifth of it, its RB. With the shot noise counted,
the -0.56 % left is of the size of that RB term, which the sizing still
leaves out.

The first-order forms are printed beside the exact values and are not held to
5 %. Rin and Gm miss in both stages, for the reason given with the first-order
forms above, and because Rb and the gpi of the device supply part of the real
part even without losses. The first-order resonance misses in the measured
stage (+7.74 %), where the Miller term of Cbc enters it, and this miss was not
analysed further. The first-order NF leaves out the correlation of the base
and collector noise through the degenerated input and the cascode, and its
miss was not split term by term.

The fault no_pad_cap
~~~~~~~~~~~~~~~~~~~~

The fault no_pad_cap removes Cp from the network that the sizing solves. We
applied it to a copy of commit 5836264 and ran
``yelmatch check specs/gnss_l1.toml`` there. Neither stage finds a match (with
Le = 0 the losses alone give 87.3 ohm in the hybrid-pi stage and 34.5 ohm in
the measured stage), so both compare at the design's Lb = 19.95 nH and
Le = 0.871 nH, every row of both stages is off, and the check exits with an
error. The sign-off run catches the fault the same way.

===========  ==============================  ==============================
quantity     hybrid-pi: sizing, ngspice      measured: sizing, ngspice
===========  ==============================  ==============================
resonance    none found, 1.8146 GHz          none found, 1.6715 GHz
Rin          425.54, 21.70 ohm (+1861 %)     181.32, 21.46 ohm (+745 %)
Gm           39.44, 109.63 mS (-64.0 %)      46.23, 142.31 mS (-67.5 %)
NF           1.941, 0.524 dB (+270 %)        1.771, 0.480 dB (+269 %)
balun ratio  4.126, 0.932 (+343 %)           2.693, 0.927 (+191 %)
===========  ==============================  ==============================

Corner check
------------

``yelmatch check specs/gnss_l1.toml`` also runs the op, sp and noise benches
on the emitted schematic of lna at every corner and crossing, one run a folder,
and tables each figure of the sizing beside them. At tt, for example, it sets
the sizing's IC1 of 0.8747 mA, VCE of Q1 of 1.1121 V and VCE of Q2 of 1.3203 V
against 0.8907 mA, 1.1099 V and 1.3207 V from the op bench. The VCE of Q1 comes
from the divider deck of step 2 at the predicted IC1, and that of Q2 is
VDD - IC1 RL - VCE1 with RL from an rppd run at the corner. The prediction is that of
the solve with the committed sizes: the device table at the design's reference
times the PTAT scale of step 1, at the VCE that step 2 holds, the lumped
network with the committed Lb and Le, and the gain of step 7 with RL at the
corner's rppd. IDD is 2 IC1 plus the 0.5 mA budget of the bias block, which is
a budget and not a model of that block. With ``--extracted`` the tables also
carry the IDD, largest VCE, S11, gain and NF that the sign-off run measured on
the extracted netlist. The check emits the views of the design under check
into its work folder, runs the benches on those, and refuses a sign-off run
whose emitted netlist or bench parameters differ from them. The differences are
printed and not judged. A bench that does not run, a figure that is not
printed, and a missing, garbled or stale report each fail the check.
``make ideal-check`` runs this part too and writes its tables to the build
folder, and ``yelmatch check specs/gnss_l1.toml --extracted`` writes the
generated document Corner check.

At commit d5775e0, and again after the views moved into the check's work
folder, against the sign-off run of the same emitted views
(signoff 1.6c, verdict OPEN), the largest difference of each figure over the
five corners, the sizing less the simulation, is:

==============  ==========  =================  ==========  ================
quantity        schematic   at                 extraction  at
==============  ==========  =================  ==========  ================
IC1             -4.11 %     fast_hot           not held
VCE of Q1       +0.52 %     fast_hot           not held
VCE of Q2       -0.12 %     fast_hot           not held
largest VCE     -2.94 %     slow_cold          -2.94 %     slow_cold
IDD             +25.55 %    slow_cold          +25.55 %    slow_cold
Rin             -8.71 %     fast_hot           not held
Xin             +3.75 ohm   slow_cold          not held
S11             -4.13 dB    tt                 -4.60 dB    tt
gain            +0.19 dB    slow_cold_hbt_bcs  +0.28 dB    slow_cold
NF              -0.29 dB    fast_hot_hbt_wcs   -0.30 dB    fast_hot_hbt_wcs
==============  ==========  =================  ==========  ================

The sign-off report holds no IC1, VCE of Q1 or Q2, or Zin for a corner.

The operating point is close. IC1 is within -4.1 % to +0.7 % of the bench,
low at every corner but slow_cold, and the VCE of Q1 and Q2 within 0.6 %. At
slow_cold the largest VCE of the bench (1.279 V) is on a device of the bias
block, above the 1.241 V of Q2 that the sizing takes. IDD is 4.8 % to 25.6 %
high, because the bench draws only 0.15 mA to 0.27 mA beyond 2 IC1.

Rin is 3.8 % to 8.7 % under the schematic and Xin 0.9 ohm to 3.8 ohm over it.
The sizing's network carries the wiring estimate at the pins (14 fF and
18 fF), and the schematic has no wiring. We ran the check once more, with
``--design design/gnss_l1.toml``, on an uncommitted copy of the spec with both
estimates at 1e-6 fF (the spec refuses zero). Rin then came within 0.05 % to
4.6 % and S11 within 2.4 dB of the schematic, and Xin fell 1.1 ohm to 5.3 ohm
under it. The rest of the difference was not split. Against the extraction,
the S11 differences are those of the table under The committed design: the
sizing predicts an S11 4.6 dB, 0.9 dB and 1.5 dB lower than the extraction at
tt, slow_cold and fast_hot_hbt_wcs, and 3.3 dB and 2.8 dB higher at fast_hot
and slow_cold_hbt_bcs.

The gain is within 0.2 dB of the schematic, and 0.12 dB to 0.28 dB over the
extraction at every corner. The NF of the sizing is 0.15 dB to 0.29 dB under
the schematic and 0.14 dB to 0.30 dB under the extraction, and those two agree
within 0.01 dB. The sizing leaves out the noise of the bias block behind VBIAS
and of the cascode's base resistance, and the difference was not split
between them. The first-order forms miss as they do at tt, with Rin at 10 ohm
to 12 ohm and a gain 8.8 dB to 9.6 dB high.

Not covered yet
---------------

- The search of ``size`` ends where the S11 margin ends it, but it does not
  print which bound ended it, and the input resistance of a half (the balun
  ratio) is not yet a variable of the search.
- ``make test`` runs the corner check before the sign-off run, so without
  ``--extracted``.
- The wiring at the pins is lumped to ground, while the extraction puts part
  of it between INP and EP and between EP and the collector of Q1 (S5 of the
  review table).
- The noise of the cascode's base resistance is left out of the sizing.
