Behavioural model
=================

models/lna.va is a Verilog-A model of lna at its centre frequency of
1.575 GHz, for simulations of the receiver in which the transistor-level
netlist would be too slow. It has the ports of the top cell, and the benches
drive it with the same off-die elements as the block. ``make model`` compiles
it with OpenVAF into build/model/lna.osdi, which ngspice loads with
``pre_osdi`` or through the ``osdi`` list of a signoff configuration.

The model is linear about the operating point of tt. Every admittance of the
pair was taken at 1.575 GHz, so it holds at that frequency and at tt only.

==========  ==========================================================
pin         function
==========  ==========================================================
INP, INN    inputs, to the bondwires and the pads
EP, EN      emitters of Q1, to the degeneration bondwires
OUTP, OUTN  outputs, to the mixer
VDD         supply
VSS         ground
PD          power-down, asserted high (1.2 V logic)
==========  ==========================================================

Network
-------

Both halves are the same lumped network. For the positive half:

- INP has the pin capacitance to VSS (the capacitance of the base feed's
  rppd, the wiring estimate and the S11 trim) and the base feed Rb to EP,
  which holds INP at VBE above EP.
- rbb runs from INP to the inner base. Behind it the pair is a pi network
  taken from its measured Y parameters: base to emitter (gpi, cpi), base to
  collector (cmu), collector to VSS (gcs, ccs) and the transadmittance
  gm + jw cm from the collector of Q1 into EP. The conductance from base to
  collector (-0.67 uS at tt) is left out, because it would draw DC from the
  base. The emitter bondwire of the
  bench then gives the real part of the input, as it does on silicon.
- The collector of Q1 sees the common-base input admittance of Q2 to VSS.
  Q2 draws its forward admittance times the collector voltage of Q1 from
  OUTP, scaled by the gain trim.
- RL runs from OUTP to VDD, with the output capacitance of Q2 from OUTP to
  VSS.
- A current source from VDD to VSS carries the supply current.

The noise sources are the thermal noise of Rb, rbb and RL, the shot noise of
the base and collector currents of Q1 and Q2, and the white current of the NF
trim at each output. ngspice-45 takes the noise of an OSDI device into
``.noise``: tests/osdi_noise.sh, part of ``make script-test``, compiles a
resistor with an added noise current and finds the output noise within 1e-4
of the expected value.

Every branch of the pair is written about its quiescent point, and Rb returns
to EP, so no DC flows in the signal path whatever the bench puts around the
block. Note that OUTP and OUTN sit at VDD, and not at VDD - IC RL as on
silicon. The benches couple the outputs through capacitors, so this does not
show there.

With PD above 0.6 V (half the logic level, with a tanh width of 50 mV), the
transadmittance of Q1, the forward admittance of Q2, every shot noise and the
NF trim are off, and the supply current is the power-down current. The
thermal noise of the resistors stays. PD has 1 Mohm to VSS.

Parameters
----------

models/lna_params.va is generated. ``make model-params`` writes it with
``yelmatch model specs/gnss_l1.toml --signoff build/signoff/lna --out
models/lna_params.va``, which takes the operating points of the design at tt
as ``yelmatch check`` predicts them, and the figures at tt of the sign-off run
in spec/values.csv. Its second line names that file and its SHA-256.

=====================================  =====================================================
parameter                              source
=====================================  =====================================================
base_voltage                           VBE of Q1, operating-point run of the device table
feed_resistance, feed_capacitance      admittance of the base feed at 1.575 GHz, same run
pin_wiring, emitter_wiring             wiring estimate of the spec for the Q1 row of a half
base_resistance                        1/gx of the pair
gpi, cpi, cmu, gcs, ccs, gm, cm        measured Y of the pair with rbb taken out
collector_current, base_current        IC and IC/beta of Q1
cascode_conductance, _capacitance      Y of Q2 in common base, input side
forward_conductance, _capacitance      Y of Q2 in common base, collector current per volt
cascode_current, cascode_base_current  IC and IC/beta of Q2
load_resistance                        rppd run of RL at tt
load_capacitance                       Cbc, Cbep and Cbcp of Q2
pin_trim                               S11 of the sign-off run
output_scale                           gain of the sign-off run
output_noise                           NF of the sign-off run
supply_current, shutdown_current       idd and idd_pd of the sign-off run
=====================================  =====================================================

The command solves the model in the sp and noise benches by nodal analysis of
one half (src/model.rs), and then sets three trims in this order:

#. pin_trim is the capacitance at INP and INN, the least in magnitude within
   300 fF, that gives the extracted S11. S11 in dB holds no phase, so the
   trim can put the input on the wrong side of the match. The command refuses
   a pin capacitance under zero.
#. output_scale is the ratio of the extracted gain to that of the model. A
   ratio beyond 6 dB is refused.
#. output_noise is the white current at each output that makes up the output
   noise that the model lacks for the extracted NF. It can only add noise, so
   a model that is already noisier than the extraction is refused.

A missing file, a missing or repeated row at tt, a value that is not a
number, a wrong unit, a row that was not measured on the extracted netlist,
and idd_pd not under idd stop the command with a message that names them,
before any ngspice run.

``make model-params`` at commit b56191e, with the sign-off run named below,
printed these figures at tt, where each half sees R0 n^2 / 2 = 50 ohm from
the balun:

=============  =================  =================  ==========
quantity       untrimmed          trimmed            extracted
=============  =================  =================  ==========
Zin of a half  51.20 + j0.42 ohm  52.91 - j3.50 ohm
S11            -38.03 dB          -27.09 dB          -27.09 dB
gain           18.08 dB           17.79 dB           17.79 dB
NF             1.292 dB           1.347 dB           1.347 dB
=============  =================  =================  ==========

The trims are pin_trim = -9.04 fF, output_scale = 0.965 (-0.31 dB) and
output_noise = 6.17e-23 A^2/Hz (7.9 pA/sqrt(Hz)).

Without trims, the model is within 0.3 dB of the extracted gain and
0.06 dB of the extracted NF, but 10.9 dB off in S11, which at this depth of
the match is 4.3 ohm of the input impedance. The pin capacitance in all is
7.69 fF after its trim, under the wiring estimate of 13.85 fF alone.

Comparison at tt
----------------

``make model-test`` runs signoff/model.toml, whose schematic
(models/lna.spice) is subckt lna around the OSDI device, with
``signoff sim signoff/model.toml BENCH --schematic --corner tt`` on the sp and
noise benches and on models/op.sp, which reads the supply current with PD low
and at 1.2 V. The op bench of the block probes inner nodes that the model
does not have, so the model has its own supply deck, with the supply, the die
ground and the emitter bondwires of the op bench. models/compare.py then sets
the figures against the extracted ones of the last sign-off run and fails
where S11, gain or NF is more than 1 dB off, or IDD or IDD in power-down more
than 5 %. tests/model_compare.sh, part of ``make script-test``, holds a case
just past each limit in both signs, a missing row, a garbled value, a wrong
unit and netlist, and a missing file.

``make model-params model model-test`` at commit b56191e, with the sign-off
run of commit 20eb80c (signoff 1.6c, verdict PASS), left the parameter file
as committed and gave:

=========  ==========  ==========  ==========  ========
quantity   extracted   model       difference  limit
=========  ==========  ==========  ==========  ========
S11        -27.089 dB  -27.089 dB  0.000 dB    1 dB
gain       17.787 dB   17.787 dB   0.000 dB    1 dB
NF         1.347 dB    1.347 dB    0.000 dB    1 dB
IDD        3.0838 mA   3.0838 mA   0.000 %     5 %
IDD, PD    204.00 uA   204.00 uA   0.000 %     5 %
=========  ==========  ==========  ==========  ========

The trims come from the same run, so the agreement at tt is by construction.
It shows that the Verilog-A network is the one that the command solves, and
the test fails where a later sign-off run moves the block away from the
committed parameters. With output_scale set to 0.85 in a scratch copy of the
parameter file (once, at commit 86e49e6), the same target failed on
the gain at -1.10 dB. The model was not compared at any other corner, in a
transient or at any other frequency.
