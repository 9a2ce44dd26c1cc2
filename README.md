# Yelmatch

Yelmatch sizes a packaged, balanced, inductively degenerated common-emitter LNA on IHP SG13G2 and
builds the block from the solved sizes. The first block is a 1.575 GHz cascode for a GNSS receiver
that shares its die with a microcontroller.

    yelmatch size specs/gnss_l1.toml --cp 300f
    yelmatch check specs/gnss_l1.toml
    yelmatch emit specs/gnss_l1.toml --out build/

`size` runs ngspice over a grid of npn13G2 operating points at every corner, with the cascode base
and the PTAT reference of the bias block as built, solves the emitter count, the bias current, Le,
Lb and RL on the lumped network of one half, and the PTAT resistor and replica feed of the bias
block, prints every step and writes build/design/gnss_l1.toml. `check` proves the sizing equations
of the committed design/gnss_l1.toml against ngspice on an ideal lumped circuit, through both
branches of the device model, each within 5 %, and sets every prediction at every corner and
crossing against the op, sp and noise benches on the emitted schematic (and, with `--extracted`,
against the last sign-off run) in build/check/corners.rst. It fails where the prediction or a bench
leaves the S11, gain, NF, IDD or VCE row of signoff/lna.limits.toml at any of them. `emit` writes the netlist of the block
lna (the cascode lna_core and its bias block lna_bias), its routed layout (GDS, with gds21), its LEF
(with lef21), the xschem symbol of lna, the list of kit PCells that KLayout places, build/bench.param with every off-die
element of the benches and build/probes.inc with the voltage probes of the operating-point benches,
from the spec file and the committed design file, and writes either every file or none.
`yelmatch wiring SPEC --netlist FILE` compares the wiring capacitance at the pins that the sizing
assumes with an extracted netlist. `yelmatch model SPEC --signoff DIR --out FILE` writes the
parameters of the behavioural model (models/lna.va, model notes) from the design and the
figures at tt of a sign-off run. `yelmatch help` prints the options of every command.

Every quantity of the spec and design files carries its unit, its SI prefix or both ("300fF",
"300f", "1nH"), and a bare number is refused. `--cp` takes the same form and, like
`[pad] capacitance`, must lie between 10 fF and 2 pF. A key that nothing reads is refused.

## Committed views

The commands above write under build/ and leave the committed files alone. Three make targets
write the committed views:

| target | writes | from |
|---|---|---|
| `make design` | design/gnss_l1.toml | `yelmatch size specs/gnss_l1.toml --cp 300f`, the solve that signoff compares with the committed file |
| `make check-doc` | doc/check.rst | `yelmatch check specs/gnss_l1.toml --extracted`, after a sign-off run of the same emitted views |
| `make model-params` | models/lna_params.va | `yelmatch model specs/gnss_l1.toml --signoff build/signoff/lna`, after a sign-off run |

The committed symbol xschem/lna.sym is the copy of build/xschem/lna.sym that `yelmatch emit` writes,
and signoff compares the two, like lef/lna.lef. The testbench xschem/lna_tb.sch is written by
`python3 xschem/testbench.py`.

## Set-up

The machine must have Rust, KLayout, ngspice, xschem, Magic, netgen, OpenVAF (`openvaf`, which
compiles the behavioural model for ngspice), git, the IHP SG13G2 kit under `$PDK_ROOT` and the
sign-off command `signoff`, which this project needs and does not contain.
Then the whole job is one command:

    export PATH=$PWD/target/release:$PATH   # puts yelmatch on the path for the commands above
    make all test   # crate, netlist, PCells, the merged GDS in build/gds/lna.gds and the OSDI model, then the tests

`make test` runs the crate tests, the script tests, the schematic testbench of the symbol (`make
symbol-test`, symbol notes), the own layout rules on every cell with their
cases (`make rules` and `make rules-test`, layout rules notes), the README test, signoff run
signoff/lna.toml, the model test and the wiring check, and is the test command that CI runs through `.ci/run`. The README test
(tests/readme.sh) clones HEAD, copies the device cache of build/devices into the clone, runs the
yelmatch commands of this file in their order and fails if any committed file changed. Its check is
the ideal-circuit check of the run (`make ideal-check` runs it alone). `make model` compiles
models/lna.va with OpenVAF into build/model/lna.osdi, and `make model-test` runs the model on the
sp, noise and supply benches at tt with signoff/model.toml and fails where S11, gain or NF is more
than 1 dB, or IDD or IDD in power-down more than 5 %, off the extracted figures of the last
sign-off run (model notes).

`make plots`, which is not part of `make test`, runs the stability bench and the NF and ripple
sweeps of signoff/plots.toml on the extracted netlist at every corner of the sign-off, and writes
their data (Touchstone and CSV) and PNG plots into build/plots/ (stability notes). It needs
matplotlib, which `.ci/run` installs from Debian where it is missing.

`.ci/run` on a fresh clone with an empty HOME, which builds the crate and runs `make test`, took
34.4 minutes on 2 cores (pinned with taskset, the other six nearly idle) at commit 364d9f2. The
sign-off run is most of it (13.9 minutes of spec benches and 12.0 minutes of faults). The two-tone
bench runs on KLU, which takes an eighth of the time of the kit's default solver (IIP3 notes).

## Sign-off

`signoff run signoff/lna.toml` runs the kit's DRC and LVS on lna, extracts the layout and runs the
benches of benches/ (op, op_pd, startup, sp, noise, stability, spur, iip3 and the loop gain of the
two bias loops at every corner of signoff/lna.limits.toml and at three crossings, ripple with 40
mismatch samples at tt, slow_cold and
fast_hot, and op with 40 samples at fast_hot and at slow_cold_2v625) on the extracted netlist, with
the planted faults of tests/faults/. The start-up bench covers power-up with PD low and with PD
held high, the assertion and the release of PD, and prints the largest VCE of any npn13G2 and the
largest voltage on any sg13_lv device in each. The other crossings of the specification's ranges
were run once outside CI with signoff/crossings.toml, and signoff/peak.toml runs the second
simulation of one start-up peak and signoff/loop_step.toml the step response of the bias loops (bias notes). Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, with its measured figure and the reason.

## Layout

| path | contents |
|---|---|
| src/ | the crate: spec and design files, device table, sizing, check, netlist, layout, LEF, bench parameters |
| specs/gnss_l1.toml | sizing input and the off-die elements of the benches |
| design/gnss_l1.toml | the sizes of the block |
| benches/ | ngspice testbenches, the script that spreads the ripple samples, the stability script, the plot script and the loop-gain bench |
| klayout/ | PCell placement and merge scripts |
| lef/ | the committed abstract, rebuilt and compared by signoff |
| xschem/ | the committed symbol, rebuilt and compared by signoff, its testbench, the generator of the testbench and its check |
| signoff/ | sign-off configuration, the crossing runs, the model runs, the plot sweeps, the locked limits and the pending list |
| models/ | the behavioural model, its generated parameters, its wrapper and supply deck for signoff, and the comparison script |
| doc/ | the datasheet, the core, bias, sizing, crossing, ripple, spur, IIP3, stability, symbol and model notes, and the review table |
| tests/cases/ | test inputs written for this project |
| tests/faults/ | the planted faults that signoff runs |
