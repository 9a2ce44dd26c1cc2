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
- at the pin, Cp (pad and package, Q = 50, as a series loss), the base feed Rb
  to the decoupled VBIAS, and the wiring capacitance of the layout;
- the input pair, as its base resistance rbb in front of the common-emitter
  Y parameters of the whole pair;
- the emitter bondwire Le (Q = 40) with the wiring capacitance at the emitter
  pin;
- the cascode, as its common-base input admittance at the collector of Q1.

The Y parameters come from ngspice. The operating-point deck of every
candidate biases the repeated npn13G2 instances through the rppd base feed
from a replica fed by an ideal reference, holds the collector at 1.2 V, and
then runs two AC analyses at 1.575 GHz with a source in series with the base
and with the collector in turn. The four terminal voltages and currents give
Y, which carries every capacitance and resistance of the model, overlap
capacitances and emitter resistance included. The same deck prints gm, gpi,
gx, cbe, cbc, cbep, cbcp and beta for the first-order forms. No device value
is typed into the code. The table is cached in build/devices, keyed by the
kit's model files and every grid value.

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

#. Supply budget. A PTAT reference scales IC1 by (T/T_tt)(R_tt/R) at each
   corner of the limits file. With rppd from ngspice this is 1.311 at
   fast_hot, so IC1 at tt may be at most
   (5 mA x 0.94 - 0.5 mA) / (2 x 1.311) = 1.602 mA per half. The 6 % keeps
   room for mismatch, and 0.5 mA is the budget of the bias block.
#. Operating points of every candidate (emitter counts 4, 6, 8 and 10, one to
   three instances, five currents from 0.9 mA to 1.55 mA) at every corner,
   with the reference of tt held, as the benches hold it.
#. For each candidate in the budget, Le and Lb for 25 + j0 ohm at tt. For a
   given Le, Lb follows in closed form from the reactance, because its loss at
   a fixed Q is proportional to it. The real part rises with Le to a maximum
   and falls again, so the first crossing of 25 ohm is bracketed by a scan and
   then bisected. Both are then centred for the smallest worst |S11| over the
   corners, with the emitter bondwire no shorter than 0.3 mm. A candidate
   counts where its worst S11 is 3 dB under the limit, and the one with the
   lowest NF at tt is taken. Where none has the margin, the one with the
   smallest worst S11 is taken and the output says so.
#. RL for the gain row plus 3 dB at tt, from |Gm ZL| with RL in parallel with
   the mixer load and the output capacitance, and the rppd length for it from
   two rppd runs at tt.

The design file is written through a temporary file once the solve has
finished, so a failed run leaves it untouched.

The committed design
--------------------

The figures below are printed by
``yelmatch size specs/gnss_l1.toml --cp 300f``, which wrote
design/gnss_l1.toml.

==========================  =====================================
quantity                    value
==========================  =====================================
input device                3 x npn13G2, Nx = 10, 1.312 mA per half
gm, rbb of the pair         48.63 mS, 2.62 ohm
Cbe, Cbc of the pair        86.4 fF, 35.6 fF
beta, fT                    819, 89.6 GHz
Le                          0.523 nH (0.523 mm of bondwire)
Lb                          19.36 nH external, with 1 nH of bondwire
RL                          49.85 ohm, rppd 10 um by 1.65 um
predicted S11               -29.1 dB at tt, -13.4 dB at slow_cold and fast_hot
predicted NF                1.75 dB at tt
==========================  =====================================

Of the noise, the loss of the base inductor adds 0.26 of the source's
contribution, the loss of Cp 0.09, the base shot noise 0.05, Rb 0.03, the
collector shot noise 0.02 and rbb 0.02. The sign-off run on the extracted
netlist gives S11 of -26.6 dB, -12.1 dB and -14.8 dB at tt, slow_cold and
fast_hot, and a gain of 17.3 dB to 18.7 dB (``signoff run
signoff/lna.toml``). The 1.3 dB between the predicted and the extracted S11
at slow_cold is the wiring that the estimate of 14 fF at the pin and 18 fF at
the emitter does not cover.

With ``--cp 200f`` the solve chooses 2 x npn13G2 with Nx = 6 at 0.914 mA,
Le = 0.300 nH (the shortest bondwire) and Lb = 33.96 nH. No candidate reaches
-13 dB at every corner with the smaller Cp, so the solve takes the point with
the smallest worst S11 (-12.3 dB predicted) and says so. This design passes the
ideal-circuit check of its own.

The first-order forms at this point
-----------------------------------

=====================  ==========  ===========  ===========
quantity               exact       first order  difference
=====================  ==========  ===========  ===========
Le for 25 ohm          0.523 nH    1.337 nH     +156 %
Lb with the bondwire   20.36 nH    20.21 nH     -0.7 %
Rin at the exact Le    26.80 ohm   9.78 ohm     -64 %
Gm                     167.5 mS    530.2 mS     +217 %
NF                     1.749 dB    1.662 dB     -5.0 %
=====================  ==========  ===========  ===========

The first-order Rin misses because most of the real part here does not come
from wT Le. At the design point of the first layout, the calculation in the
core notes puts 11.4 ohm of the 27 ohm of each half in the losses of the
series elements, of Cp and of Rb, and the device branch has a Q of about 2,
far from the high-Q limit of the transformation. Le is then much smaller than the first-order form asks
for, and Gm, which the first-order form ties to Le alone, comes out three
times too high.

We check the printed device figures at this point by hand, from the printed
gm and Cbe. fT = 48.63 mS / (2 pi x 86.4 fF) = 89.6 GHz, as printed.
k = 1 + 387.6 fF / 86.4 fF = 5.49, wT = 48.63 mS / 86.4 fF = 5.63e11 rad/s,
and wT Le / k^2 = 5.63e11 x 0.523 nH / 30.1 = 9.78 ohm, the printed
first-order Rin.

The proof on an ideal circuit
-----------------------------

``yelmatch check specs/gnss_l1.toml`` builds the ideal lumped circuit of one
half at the design's operating point: a plain SPICE bipolar with only IS, BF,
RB and TF (BF, RB and TF = Cbe/gm from the operating point of the design,
IS from its VBE), the DC block, the bondwire and Lb as ideal elements, Cp
without loss, Rb as an ideal resistor, and the 25 ohm source. The whole
circuit runs at 290 K. The sizing solves Le and Lb on this circuit with the
same code as ``size``, then ngspice runs AC and noise analyses on the sized
circuit. Each quantity must agree within 5 %, and the check fails CI where one
does not. A sizing that cannot solve the circuit fails too, and is compared at
the design's inductances instead, so that the size of the miss is printed.

For the committed design (``yelmatch check specs/gnss_l1.toml``, which also
writes build/check/ideal.md):

===========  ==========  ==========  ===========  ===========  ===========
quantity     sizing      ngspice     difference   first order  difference
===========  ==========  ==========  ===========  ===========  ===========
resonance    1.5750 GHz  1.5750 GHz  0.00 %       1.6461 GHz   +4.5 %
Rin          25.000 ohm  25.000 ohm  0.00 %       20.34 ohm    -18.7 %
Gm           263.27 mS   263.27 mS   0.00 %       331.67 mS    +26.0 %
NF           0.644 dB    0.644 dB    0.00 %       0.429 dB     -33.5 %
balun ratio  1.000       1.000       0.00 %       1.000        0.0 %
===========  ==========  ==========  ===========  ===========  ===========

The first-order forms that miss 5 % on the ideal circuit are Rin, Gm and NF.
Rin and Gm miss for the reason above, because Rb and the gpi of the device
supply part of the real part even without losses. We expect the first-order NF
to miss because it leaves out the correlation of the base and collector noise
through the degenerated input, but the miss was not split term by term. The
resonance lies within 5 %, and is the only first-order form that the sizing
could use on its own.

The fault no_pad_cap removes Cp from the network that the sizing solves. The
ideal check then finds no match, and at the design's inductances Rin, Gm and
NF are off ngspice by 62 % to 1700 %, so the check fails, as it must
(``signoff run signoff/lna.toml``, fault no_pad_cap).

Not covered yet
---------------

- ``yelmatch check`` does not yet run the real decks over the corners and
  report the predictions against them. The pending row yelmatch:check stands
  for it.
- The NF of the real circuit is not simulated until the noise bench exists.
- The wiring capacitance at the pins is an estimate from the extraction of
  the layout, given in specs/gnss_l1.toml, and must follow the layout when it
  changes.
