Symbol and schematic testbench
==============================

The xschem symbol of lna is written by ``yelmatch emit`` into build/xschem/lna.sym
from the same port list as the netlist and the LEF, and a copy is committed as
xschem/lna.sym. Signoff compares the two as a rebuilt view. Emit refuses to
write the symbol when its pins differ from the ``.subckt lna`` line of the
netlist that it writes in the same run, in name, number or order.

The symbol is of type subcircuit. Its format line names every pin in the order
of the ``.subckt`` line, so the instance line does not depend on the order of
the pin shapes. It opens with the kit's xschemrc, which needs ``PDK=ihp-sg13g2``
in the environment. With another value (this machine sets ``PDK=sky130A``) the
kit's xschemrc stops on a missing file.

=====  =========  ======
pin    direction  side
=====  =========  ======
INP    in         left
INN    in         left
EP     inout      bottom
EN     inout      bottom
OUTP   out        right
OUTN   out        right
VDD    inout      top
VSS    inout      bottom
PD     in         left
=====  =========  ======

lna has no xschem schematic, and xschem writes an empty ``.subckt lna`` for a
subcircuit symbol without one. The symbol therefore carries a ``spice_sym_def``
that includes build/netlist/lna.spice, found from the folder of the schematic
being netlisted (``../build/netlist/lna.spice``, as the benches name the build
folder). A testbench must stand in a folder beside build/ for this path to hold.

Testbench
---------

xschem/lna_tb.sch is written by ``python3 xschem/testbench.py``, which places
the off-die elements of the sp bench with a net label on every pin, and the
symbol with its pins taken from xschem/lna.sym. The elements are the supply with
the package lead, PD held low, the 50 ohm source, the ideal balun and the gain
reference, the DC blocks, the base inductors with their loss, the input
bondwires, the pad capacitance, the emitter bondwires and the mixer load. Every
value is a parameter of build/bench.param. VSS is tied to ground, as in the sp
bench. The testbench includes the kit's models at tt (from ``$::MODELS_NGSPICE``
of the kit's xschemrc) and build/bench.param, and sets 2.5 V and 27 C.

Its control block runs an operating point for the supply current and an AC
point at f0 for S11, the gain and the phase of the gain. S11 and the gain are
computed as in the sp bench.

``make symbol-test`` (part of ``make test``) runs these steps and stops at the
first that fails:

#. writes the testbench again into build/xschem/lna_tb/ and compares it with
   the committed one.
#. netlists it with ``xschem -n -q -x -r --rcfile`` and the kit's xschemrc,
   from xschem/ because xschem looks for lna.sym in its working folder (``-x``
   needs no display).
#. checks the xschem log, where any line besides the start-up messages fails
   (a symbol that is not found only gives a message, and exit status 0).
#. checks the netlist: not empty, ending in ``.end``, the six model libraries
   at tt and both views included from existing files, and every element of
   benches/sp.sp (the lna instance included) with the same nodes and value,
   and no element besides.
#. runs ngspice on it with the kit's .spiceinit (``SPICE_USERINIT_DIR``) and
   one thread.
#. checks the figures against those of the benches, and fails on a missing or
   garbled figure or an error line in the ngspice log.
#. runs tests/symbol_tb.sh, the cases of the check script.

Tolerances
----------

The testbench is the sp bench drawn in xschem, so its figures should equal
those of the benches on the schematic. The only difference in circuit is the
ground bondwire of the op bench, which moves the supply current by 0.04 %.

==============  =========  =========  ============================
figure          reference  tolerance  a fault it must catch
==============  =========  =========  ============================
idd_ma          3.0838     5 %        a factor of 2 is -50 % or +100 %
s11_db          -25.4985   1 dB       a factor of 2 in S11 is 6 dB
gain_db         17.9665    0.5 dB     a factor of 2 in gain is 6 dB
gain_phase_deg  53.6924    20 deg     swapped INP and INN, or OUTP and OUTN, is 180 deg
frequency_ghz   1.575      1 ppm      f0 of build/bench.param
==============  =========  =========  ============================

The tolerances leave room for another ngspice or another solver default and
stay far inside the faults of the last column. A swapped input or output pair
leaves the magnitudes alone, so the phase is checked too. Some faults move no
figure at all: EP swapped with EN (the two emitter bondwires are equal), and PD
swapped with VSS (both sit at 0 V). Only the element-by-element comparison of
the netlist with the sp bench finds these.

Results
-------

The references come from ``signoff sim signoff/lna.toml sp --schematic --corner
tt -j 2`` and the same with op, on a tree of commit 583b346 after ``make gds``.
The phase is not printed by the sp bench. It comes from the deck of that sp run,
run again by ngspice with these two lines added after the echo of gain_db::

    let gain_phase_deg = 180 / pi * cph((v(outp) - v(outn)) / v(open))
    echo "gain_phase_deg = $&gain_phase_deg"

The testbench figures come from ``make symbol-test`` at commit af04469, pinned to
two cores, in an empty HOME and with no DISPLAY. It took 6 s and its script
tests gave 44 passed, 0 failed.

==============  =========  ==========
figure          benches    testbench
==============  =========  ==========
idd_ma          3.0838     3.08251
s11_db          -25.4985   -25.4985
gain_db         17.9665    17.9665
gain_phase_deg  53.6924    53.6924
frequency_ghz   1.575      1.575
==============  =========  ==========

With INP and INN swapped in the format line of the symbol (a scratch copy of
af04469, netlisted and run outside make), the netlist check failed on the lna instance and the
figures gave a gain phase of -126.308 deg with the magnitudes unchanged.

Only tt is run. The testbench has no noise, ripple or transient analysis, and
uses the committed symbol, not the one in build/ (signoff compares the two).
After a change of the symbol's drawing, the testbench must be written again,
because its labels sit on the pins of the symbol.
