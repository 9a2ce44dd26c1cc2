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
block, prints every step and writes design/gnss_l1.toml. `check` proves the sizing equations against
ngspice on an ideal lumped circuit, through both branches of the device model, each within 5 %,
and sets every prediction at every corner and crossing against the op, sp and noise benches on the
emitted schematic (and, with `--extracted`, against the last sign-off run) in doc/check.rst. `emit` writes the netlist of
the block lna (the cascode lna_core and its bias block lna_bias), its routed layout (GDS, with
gds21), its LEF (with lef21), the list of kit PCells that KLayout places, build/bench.param with
every off-die element of the benches and build/probes.inc with the voltage probes of the
operating-point benches, from the spec and design files given. `yelmatch wiring SPEC --netlist FILE`
compares the wiring capacitance at the pins that the sizing assumes with an extracted netlist.

## Set-up

The machine must have Rust, KLayout, ngspice, Magic, netgen, the IHP SG13G2 kit under `$PDK_ROOT`
and the sign-off command `signoff`, which this project needs and does not contain. Then:

    make            # crate, netlist, PCells and the merged GDS in build/gds/lna.gds
    export PATH=$PWD/target/release:$PATH   # puts yelmatch on the path for the commands above
    make test       # crate tests, the script tests, the ideal-circuit check, signoff run
                    # signoff/lna.toml and the wiring check

`make test` is the test command that CI runs through `.ci/run`.

## Sign-off

`signoff run signoff/lna.toml` runs the kit's DRC and LVS on lna, extracts the layout and runs the
benches of benches/ (op, op_pd, startup, sp, noise, spur and iip3 at every corner of
signoff/lna.limits.toml and at two crossings, and ripple with 40 mismatch samples at tt) on the
extracted netlist, with the planted faults of tests/faults/. The other
crossings of the specification's ranges were run once outside CI with signoff/crossings.toml. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, with its measured figure and the reason.

## Layout

| path | contents |
|---|---|
| src/ | the crate: spec and design files, device table, sizing, check, netlist, layout, LEF, bench parameters |
| specs/gnss_l1.toml | sizing input and the off-die elements of the benches |
| design/gnss_l1.toml | the sizes of the block |
| benches/ | ngspice testbenches, and the script that spreads the ripple samples |
| klayout/ | PCell placement and merge scripts |
| lef/ | the committed abstract, rebuilt and compared by signoff |
| signoff/ | sign-off configuration, the crossing runs, the locked limits and the pending list |
| doc/ | core, bias, sizing, crossing, ripple, spur and IIP3 notes, and the review table |
| tests/cases/ | test inputs written for this project |
| tests/faults/ | the planted faults that signoff runs |
