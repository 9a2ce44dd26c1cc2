Sizing
======

``yelmatch size specs/gnss_l1.toml --cp 300f`` chooses the input device of
each half (emitter count, instance count and collector current), the input
resistance of a half and with it the balun ratio, the emitter inductance Le,
the external base inductor Lb and the load RL, and writes
build/design/gnss_l1.toml (``make design`` copies that solve into the committed
design/gnss_l1.toml). It solves the lumped network of one half exactly, prints
each step with its equation, inputs and result, and prints the first-order
forms of the packaging analysis beside the exact values. Its first-order forms
follow Section III of "Analysis of Packaging Effects and Optimization in
Inductively Degenerated Common-Emitter Low-Noise Amplifiers", derived again
below because the copy lost its equations.

The network of one half
-----------------------

The balanced amplifier is treated as two halves, each driven from half of the
balun secondary, so that each half sees a source of R0 n^2 / 2 (50 ohm with
the committed n = 1.414). From the source, the network of one half is:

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
of every candidate biases the repeated npn13G2 instances of both halves
through their rppd base feeds from a replica fed by an ideal reference, as
lna_bias feeds them, so that the replica also carries both halves' base
current. It holds the collectors at the VCE of its corner, and then runs two
AC analyses at 1.575 GHz on the first half with a source in series with the
base and with the collector in turn. The four terminal voltages and currents
give Y, which carries every capacitance and resistance of the model, overlap
capacitances and emitter resistance included. The current of the base drive
into the feed gives the feed's admittance, with the capacitance of its rppd
segments. The same deck prints gm, gpi, gx, cbe, cbc, cbep, cbcp and beta for
the first-order forms. Every point of a corner, input pair and cascode
together, runs in one deck: a .control loop sets each point with alterparam
and reset, and .if blocks hold the instances past the first and the source
values of each point, so each point sees the netlist that a deck of its own
would. On 8 points at slow_cold the crate test
corner_deck_and_point_decks_agree finds every figure equal to that of a deck a
point. A cold ``yelmatch size specs/gnss_l1.toml --cp 300f`` at commit 6cdfaf7
made 23 ngspice runs, and size prints that count at its end. No device value
is typed into the code. The table is cached in build/devices, keyed by the
kit's model files, the corner and every grid value.

The wiring capacitance at the pins is an estimate in specs/gnss_l1.toml,
lumped to ground. It grows with the length of the row of Q1 instances of a
half, along which the base and emitter bars run, as the line through two
extractions: 13.85 fF and 18.43 fF at the input and emitter pins for
3 x Nx = 10 (78 um of row, the layout of commit 0b1d829) and 37.86 fF and
58.76 fF for 10 x Nx = 10 (260 um, a layout emitted at commit 490e6d5). The
line gives 3.56 fF + 0.1319 fF/um and 1.15 fF + 0.2216 fF/um, and it gave the
extraction of 14 x Nx = 8 (312 um) within 2 %. ``make test`` compares it with the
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
is one function in a file of its own under src/size/.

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
   six instances, nine references from 0.7 mA to 1.85 mA) at every corner,
   with the PTAT reference and the VCE of that corner.
#. Every operating point is taken at every input resistance of a half in the
   spec's list (25 ohm to 80 ohm), and each of these candidates is judged
   against the bounds below. The one with the lowest NF at tt among those
   that hold every bound is taken. Where none holds the S11 margin alone, the
   one with the smallest worst S11 is taken and the output says so. Every
   pick refuses a value that is not a number and names the corner and the
   candidate.

   ==============================  ==========================================
   bound                           a candidate holds it where
   ==============================  ==========================================
   the model's range of npn13G2    IC per emitter stays under 3 mA, VBE of Q1
                                   within 0.65 V to 0.96 V and the VCE of Q1
                                   and Q2 within 0.4 V to 2.0 V at every
                                   corner, with Nx up to 10 an instance
   the longest Q1 row              the row of a half is 80 um or shorter
   the supply budget               2 IC1 + 0.5 mA stays under 88 % of the
                                   5 mA row at every corner
   the largest Rin                 some Le gives Rin + j0 at tt
   the shortest emitter bondwire   that Le is 0.3 mm of bondwire or more
   the S11 margin                  the worst S11 over the corners, with Le
                                   and Lb centred, is 3 dB under the limit
   the gain target                 RL up to the length whose drop takes Q2's
                                   collector to VCAS gives 16.5 dB at the
                                   worst corner
   ==============================  ==========================================

   The 12 % of the supply budget keeps room for mismatch (40 samples at
   fast_hot reached 10.5 % over the nominal IDD), and 0.5 mA is the budget
   of the bias block. The 80 um row is the floorplan of the first layout on a
   die that is shared with the microcontroller. For a given Le, Lb follows in
   closed form from the reactance, because its loss at a fixed Q is
   proportional to it. The real part rises with Le to a maximum and falls
   again, so the first crossing of Rin, the shorter Le, is bracketed by a scan
   and then bisected, and a Rin over the maximum has no match. Le and Lb are
   then centred for the smallest worst magnitude of S11 over the corners and
   crossings, with the emitter bondwire no shorter than 0.3 mm.

   The step prints the lowest NF at every Rin, every operating point at the
   chosen Rin with the bounds that it fails, and each neighbour of the chosen
   candidate on the grid, one step along each axis (Nx, instances, IC1, Rin)
   in each direction. A neighbour of lower NF, or of no NF, that fails a
   bound ends the search at that bound, Nx = 10 closes the grid by the
   model's range and one instance by itself, and where the NF rises along
   every axis the search ends at an interior optimum. A choice at any other
   edge of the grid is an error that names the axis to widen.
#. The chosen candidate at every corner: IC1, the supply current with the
   bias budget, Zin and S11.
#. The match of the chosen Rin at tt before the centring, exact against the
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
#. The judge: S11, gain and NF of the chosen design on the lumped network at
   every corner, the supply current 2 IC1 + I_bias at the PTAT scale of step
   9, and the VCE of Q1 and Q2 of step 2, each row at its worst corner
   against signoff/lna.limits.toml. A row past its limit fails the solve and
   names the row, corner and figure.

The design file is written through a temporary file once the solve has
finished, so a failed run leaves it untouched.

The committed design
--------------------

The figures below are printed by
``yelmatch size specs/gnss_l1.toml --cp 300f``, which wrote
design/gnss_l1.toml at commit adcdf88.

==========================  ===============================================
quantity                    value
==========================  ===============================================
input device                3 x npn13G2, Nx = 10, 1.45 mA reference (1.407 mA)
Rin of a half, balun ratio  50 ohm, n = 1.414
gm, rbb of the pair         52.11 mS, 2.61 ohm
Cbe, Cbc of the pair        87.2 fF, 36.2 fF
beta, fT                    799, 95.1 GHz
Le                          1.796 nH (1.796 mm of bondwire)
Lb                          21.51 nH external, with 1 nH of bondwire
RL                          rppd 10 um by 4.07 um, 112.70 ohm at tt
PTAT resistor               rppd 1 um by 17.055 um, 12.08 uA a branch
predicted NF                1.18 dB at tt
==========================  ===============================================

The search ends at three bounds. The neighbour with four instances
(NF 1.071 dB) fails the longest Q1 row, the neighbour at the next reference
(1.504 mA, NF 1.180 dB) fails the supply budget, and Nx = 10 is the edge of
the model's range. Along the other axes the NF rises: 1.203 dB at a 1.3 mA
reference, 1.339 dB with Nx = 8, 1.452 dB with two instances, 1.230 dB at
Rin = 45 ohm and 1.259 dB at 55 ohm. The lowest NF at each Rin, with this
device, falls from 1.859 dB at 25 ohm to 1.183 dB at 50 ohm, because the loss
of the base inductor weighs less against a larger source, and rises again at
55 ohm, where Le (3.58 nH) nears the largest real part that the network
reaches. No operating point reaches 65 ohm.

The row bound is a choice of the floorplan. Without it, at commit 490e6d5,
the search ended at 14 x Nx = 8 (a 312 um row) with a predicted NF of
0.81 dB, where the NF was flat within 0.05 dB from 100 to 128 emitters. That
design was laid out and passed DRC and LVS, but its sign-off run failed the
startup row (16.6 us at slow_cold_hbt_bcs, with 224 segments in the replica's
base feed against 60 here) and its two-tone runs did not finish within
30 minutes. That run also set the 12 % supply budget: 40 mismatch samples of
a 1.55 mA reference at fast_hot reached 4.966 mA on the schematic, 10.5 % over
the nominal 4.494 mA.

The margins at the worst corner, before and after the search took Rin, come
from ``signoff run signoff/lna.toml`` on the extracted netlist, at commit
0b1d829 (3 x Nx = 10 at 0.9 mA, Rin = 25 ohm) and at commit adcdf88. Each
margin is taken from the limit (S11 -10 dB, gain 15 dB, NF 3 dB), and every
worst figure lies at fast_hot_hbt_wcs.

==========  ==================  ==================
row         before              after
==========  ==================  ==================
S11         -11.55 dB, 1.55 dB  -16.77 dB, 6.77 dB
gain        16.26 dB, 1.26 dB   16.21 dB, 1.21 dB
NF          2.63 dB, 0.37 dB    1.855 dB, 1.15 dB
==========  ==================  ==================

=================  ============  ==========  ===========  ===========  ============
corner             IC1, IDD      S11 sizing  S11 signoff  gain sizing  gain signoff
=================  ============  ==========  ===========  ===========  ============
tt                 1.407, 3.31   -35.3 dB    -27.0 dB     18.0 dB      17.8 dB
slow_cold          1.001, 2.50   -17.9 dB    -17.0 dB     17.7 dB      17.5 dB
fast_hot           1.896, 4.29   -17.8 dB    -19.4 dB     18.4 dB      18.2 dB
fast_hot_hbt_wcs   1.731, 3.96   -18.4 dB    -16.8 dB     16.5 dB      16.2 dB
slow_cold_hbt_bcs  1.065, 2.63   -19.0 dB    -21.9 dB     19.5 dB      19.1 dB
=================  ============  ==========  ===========  ===========  ============

IC1 and IDD are in mA, as the sizing predicts them with the 0.5 mA of the bias
block. The sign-off run of commit adcdf88 measures IDD of 2.16 mA to 4.22 mA
and, over 40 mismatch samples at fast_hot, 3.94 mA to 4.68 mA. The other rows
of that run are vce_max 1.242 V to 1.329 V, lv_vmax 1.122 V to 1.284 V,
startup 1.43 us to 4.16 us, NF 0.96 dB to 1.855 dB and ripple_db 65.9 dB to
87.7 dB over 40 samples at tt. The stretch rows read a spur of -196.2 dBV to
-194.7 dBV without mismatch and an IIP3 of -8.5 dBm to -14.0 dBm at four
corners. At slow_cold_hbt_bcs the two-tone run gave no IIP3, because its IM3
stood 19.7 dB over the floor of the run, under the 20 dB that the bench
asks. The fault half_emitters still fails S11 at every corner, but only by
0.09 dB at the corner nearest the limit (-9.91 dB to -6.14 dB), and
no_pad_cap and no_startup are caught. Of the noise at tt, the loss of the base inductor adds 0.15 of the
source's contribution (0.27 at 25 ohm), the loss of Cp 0.06, the base shot
noise 0.04, the base feed 0.03 and the collector shot noise 0.02.

With ``--cp 200f`` the solve chooses another design, which passes the
ideal-circuit check of its own in the crate test
second_cp_gives_a_different_consistent_design. It was not laid out or signed
off.

The first-order forms at this point
-----------------------------------

Step 6 of the solve prints the match of 50 ohm at tt before the centring,
against the first-order forms.

=====================  ==========  ===========  ===========
quantity               exact       first order  difference
=====================  ==========  ===========  ===========
Le for 50 ohm          1.678 nH    2.473 nH     +47.3 %
Lb with the bondwire   22.17 nH    19.07 nH     -14.0 %
Rin at the exact Le    50.00 ohm   33.94 ohm    -32.1 %
Gm                     81.66 mS    163.62 mS    +100 %
NF                     1.165 dB    1.065 dB     -8.6 %
=====================  ==========  ===========  ===========

The first-order Rin misses because part of the real part here does not come
from wT Le. The series losses of the input network, the loss of Cp and Rb
supply some of it, and the device branch has a Q of about 2, far from the
high-Q limit of the transformation. Le is then smaller than the first-order
form asks for, and Gm, which the first-order form ties to Le alone, comes out
twice too high.

We check the printed device figures at this point with a calculation from the
printed gm and Cbe. fT = 52.11 mS / (2 pi x 87.2 fF) = 95.1 GHz, as printed.
k = 1 + 386.9 fF / 87.2 fF = 5.44, wT = 52.11 mS / 87.2 fF = 5.976e11 rad/s,
and wT Le / k^2 = 5.976e11 x 1.678 nH / 29.56 = 33.92 ohm, against the printed
first-order Rin of 33.94 ohm.

Ideal-circuit check
-------------------

``yelmatch check specs/gnss_l1.toml`` (``make ideal-check``) proves the
sizing equations against ngspice on an ideal lumped circuit of one half. The
circuit holds a plain SPICE bipolar, qideal, at the design's operating point
(BF, RB and TF = Cbe/gm from the device table's point of the design, IS from
its VBE), the DC block, the bondwire and Lb as ideal elements, Cp without loss,
Rb as an ideal resistor, and a 25 ohm source, all at 290 K. The lossless
circuit reaches a smaller real part than the design's network, so the
equations are proved at the Rin of a 1:1 balun and not at the design's 50 ohm. The sizing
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
           ngspice, converted by        from ``size::cascode``     both with CJC = 36.19 fF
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
its base on the VCE that step 2 of the sizing holds Q1 at (1.086 V at tt) plus
the VBE of the design's point, so that Q1 sits where the sizing measured
npn13G2. The stage runs in this order:

- An operating point of the full circuit gives VBE and VCE of each transistor
  (Q1 at 0.7669 V and 1.0857 V, Q2 at 0.7669 V and 1.4143 V) and their
  collector currents (1.4072 mA and 1.4055 mA).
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
commit adcdf88, for the committed design.

Hybrid-pi stage, sized at Le = 0.581 nH and Lb = 26.413 nH:

===========  ==========  ==========  ===========  ===========  ===========
quantity     sizing      ngspice     difference   first order  difference
===========  ==========  ==========  ===========  ===========  ===========
resonance    1.5750 GHz  1.5750 GHz  0.00 %       1.6438 GHz   +4.37 %
Rin          25.000 ohm  25.000 ohm  0.00 %       19.857 ohm   -20.57 %
Gm           282.18 mS   282.18 mS   0.00 %       363.42 mS    +28.79 %
NF           0.6734 dB   0.6734 dB   0.00 %       0.4273 dB    -36.56 %
balun ratio  1.0000      1.0000      0.00 %       1.0000       0.00 %
===========  ==========  ==========  ===========  ===========  ===========

Measured stage, sized at Le = 0.623 nH and Lb = 22.414 nH:

===========  ==========  ==========  ===========  ===========  ===========
quantity     sizing      ngspice     difference   first order  difference
===========  ==========  ==========  ===========  ===========  ===========
resonance    1.5750 GHz  1.5750 GHz  0.00 %       1.6689 GHz   +5.96 %
Rin          25.000 ohm  25.000 ohm  0.00 %       15.175 ohm   -39.30 %
Gm           238.34 mS   238.34 mS   0.00 %       401.73 mS    +68.55 %
NF           0.5527 dB   0.5553 dB   -0.46 %      0.4430 dB    -20.22 %
balun ratio  1.0000      1.0000      0.00 %       1.0000       0.00 %
===========  ==========  ==========  ===========  ===========  ===========

The NF of the measured stage is the one row that is not exact. Before the
sizing counted the cascode's shot noise, this row read -4.21 % at the same
point. At the previous design, a term-by-term noise run of the sized deck,
whose deck is not committed, put the whole difference on Q2: its collector
shot noise and, for about a fifth of it, its RB. With the shot noise counted,
the -0.46 % left is of the size of that RB term, which the sizing still
leaves out.

The first-order forms are printed beside the exact values and are not held to
5 %. Rin and Gm miss in both stages, for the reason given with the first-order
forms above, and because Rb and the gpi of the device supply part of the real
part even without losses. The first-order resonance misses in the measured
stage (+5.96 %), where the Miller term of Cbc enters it, and this miss was not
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
the sizing's IC1 of 1.4072 mA, VCE of Q1 of 1.0875 V and VCE of Q2 of 1.2539 V
against 1.4187 mA, 1.0836 V and 1.2555 V from the op bench. The VCE of Q1 comes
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
``make ideal-check`` runs this part too and writes its tables to
build/check/corners.rst, and ``make check-doc`` (``yelmatch check
specs/gnss_l1.toml --extracted --doc doc/check.rst``) writes the generated
document Corner check.

The prediction and the benches are also judged against the S11, gain, NF, IDD
and vce_max rows of signoff/lna.limits.toml with the judge of step 10, each row
at its worst corner and crossing. The sizing's VCE is that of Q1 and Q2, and
the bench's is the largest over every npn13G2. The op bench prints IDD in mA,
as the limits file gives it, and the sp and noise benches print S11 and NF in
dB. A row past its limit, or a figure that is not a number, fails the check
after the tables are written. ``yelmatch check specs/gnss_l1.toml`` at
commit 6cdfaf7 gives every row of the committed design inside its limit:

=======  ==========  =================================  ============================
row      limit       prediction                         bench
=======  ==========  =================================  ============================
s11      max -10 dB  -17.83 dB at fast_hot              -15.68 dB at fast_hot
gain     min 15 dB   16.51 dB at fast_hot_hbt_wcs       16.32 dB at fast_hot_hbt_wcs
nf       max 3 dB    1.624 dB at fast_hot_hbt_wcs       1.841 dB at fast_hot_hbt_wcs
idd      max 5 mA    4.291 mA at fast_hot               4.214 mA at fast_hot
vce_max  max 1.5 V   1.305 V at slow_cold_hbt_bcs (Q2)  1.307 V at slow_cold_hbt_bcs
=======  ==========  =================================  ============================

At commit adcdf88, against the sign-off run of the same emitted views
(signoff 1.6c, verdict OPEN), the largest difference of each figure over the
five corners, the sizing less the simulation, is:

==============  ==========  =================  ==========  =================
quantity        schematic   at                 extraction  at
==============  ==========  =================  ==========  =================
IC1             -2.59 %     fast_hot           not held
VCE of Q1       +1.02 %     fast_hot           not held
VCE of Q2       -0.36 %     fast_hot           not held
largest VCE     -9.34 %     slow_cold          -9.34 %     slow_cold
IDD             +16.09 %    slow_cold          +16.09 %    slow_cold
Rin             -8.72 %     fast_hot           not held
Xin             +4.36 ohm   tt                 not held
S11             -9.91 dB    tt                 -8.24 dB    tt
gain            +0.19 dB    slow_cold_hbt_bcs  +0.34 dB    slow_cold_hbt_bcs
NF              -0.22 dB    fast_hot_hbt_wcs   -0.23 dB    fast_hot_hbt_wcs
==============  ==========  =================  ==========  =================

The sign-off report holds no IC1, VCE of Q1 or Q2, or Zin for a corner.

The operating point is close. IC1 is within -2.6 % to +1.7 % of the bench and
the VCE of Q1 and Q2 within 1.1 %. At slow_cold the largest VCE of the bench
is on a device of the bias block, above the VCE of Q2 that the sizing takes.
IDD is 1.7 % to 16.1 % high, because the bench draws less than the 0.5 mA
budget beyond 2 IC1. Rin is up to 8.7 % under the schematic. The sizing's
network carries the wiring estimate at the pins, which the schematic does not
have, and the difference was not split further at this design. The large S11
differences lie at tt, where both are far under the limit (-35.2 dB and
-25.3 dB) and a small error in Zin moves S11 by many dB. At the other corners
the sizing and the extraction agree within 2.9 dB in S11. The gain is within
0.2 dB of the schematic and 0.22 dB to 0.34 dB over the extraction, and the NF
of the sizing 0.10 dB to 0.23 dB under both. The sizing leaves out the noise
of the bias block behind VBIAS and of the cascode's base resistance, and the
difference was not split between them.

Not covered yet
---------------

- ``make test`` runs the corner check before the sign-off run, so without
  ``--extracted``.
- The wiring at the pins is lumped to ground, while the extraction puts part
  of it between INP and EP and between EP and the collector of Q1 (S5 of the
  review table).
- The noise of the cascode's base resistance is left out of the sizing.
- The sizing has no model of the startup row or of the two-tone run, so the
  longest Q1 row stands in for both. No longest down-bond is given, so Le is
  not bounded from above (review table, V1).
- The search takes any Rin of its list, not only the ratios that board baluns
  offer (review table, V4).
