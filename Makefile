SPEC := specs/gnss_l1.toml
DESIGN := design/gnss_l1.toml
BUILD := build
YELMATCH := target/release/yelmatch
# The kit's PCell library writes its modules into the temporary folder under fixed names,
# so two runs in one folder remove each other's files. Each target gets a folder of its own.
KLAYOUT = mkdir -p $(BUILD)/tmp/$(@F) && TMPDIR=$(abspath $(BUILD))/tmp/$(@F) \
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
SOURCES := $(wildcard src/*.rs src/*/*.rs) Cargo.toml
CELLS := lna lna_core lna_bias

EMITTED := $(BUILD)/netlist/lna.spice $(BUILD)/xschem/lna.sym $(BUILD)/bench.param $(BUILD)/probes.inc $(BUILD)/lef/lna.lef \
	$(foreach cell,$(CELLS),$(BUILD)/gds/$(cell)_route.gds $(BUILD)/layout/$(cell)_devices.json)

# the placed PCells stay, so that tests/klayout.sh can merge them again
.SECONDARY:

.PHONY: all emit gds test unit script-test klayout-test rules rules-test ideal-check loop-test readme-test symbol-test design check-doc signoff wiring-check model model-params model-test plots clean

all: gds model

$(YELMATCH): $(SOURCES)
	cargo build --release --locked

emit: $(EMITTED)

$(EMITTED) &: $(YELMATCH) $(SPEC) $(DESIGN)
	$(YELMATCH) emit $(SPEC) --design $(DESIGN) --out $(BUILD)

$(BUILD)/gds/%_devices.gds: $(BUILD)/layout/%_devices.json klayout/pcells.py
	$(KLAYOUT) -r klayout/pcells.py -rd devices=$< -rd out=$@

$(BUILD)/gds/%.gds: $(BUILD)/gds/%_route.gds $(BUILD)/gds/%_devices.gds klayout/merge.py
	$(KLAYOUT) -r klayout/merge.py -rd route=$(BUILD)/gds/$*_route.gds \
		-rd devices=$(BUILD)/gds/$*_devices.gds -rd out=$@

gds: emit $(BUILD)/gds/lna.gds

unit:
	cargo test --release --locked

script-test: emit
	bash tests/ripple_spread.sh
	bash tests/iip3_cases.sh
	bash tests/model_compare.sh
	bash tests/osdi_noise.sh
	bash tests/stability_cases.sh
	PLOT_PYTHON=$(PLOT_PYTHON) bash tests/plots.sh
	bash tests/loop_gain.sh

# the loop-gain bench on its toy loop and its measurement on made-up loop gains
loop-test:
	bash tests/loop_gain.sh

# the ideal-circuit proof of the sizing equations, hybrid-pi and measured branch, a gate of its own,
# then the prediction of every corner against the benches on the schematic, whose differences are
# reported, and both against the rows of the limits file, which gate; the corner tables go to
# build/check/corners.rst
ideal-check: $(YELMATCH)
	$(YELMATCH) check $(SPEC)

# the README's commands in a clone of HEAD, which must leave every committed file alone; its check
# is the ideal-check of make test, and the fresh solve below fills the device cache that it copies
readme-test: $(YELMATCH) $(BUILD)/size/gnss_l1.toml
	bash tests/readme.sh

# a fresh solve, which signoff compares with the committed design file
$(BUILD)/size/gnss_l1.toml: $(YELMATCH) $(SPEC) signoff/lna.limits.toml
	$(YELMATCH) size $(SPEC) --cp 300f --out $@

# the committed design file, from the same solve that signoff compares with it
design: $(BUILD)/size/gnss_l1.toml
	cp $< $(DESIGN)

# the committed corner tables, against the last sign-off run, which must be of the views that
# emit writes from the committed design (make signoff first)
check-doc: $(YELMATCH)
	$(YELMATCH) check $(SPEC) --extracted --doc doc/check.rst

# the schematic testbench of the symbol, netlisted by xschem with no display and run by ngspice at
# tt with the kit's .spiceinit; xschem starts in xschem/ because it looks for lna.sym there
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
TESTBENCH := $(abspath $(BUILD))/xschem/lna_tb
symbol-test: emit
	rm -rf $(TESTBENCH) && mkdir -p $(TESTBENCH)
	python3 xschem/testbench.py $(TESTBENCH)/lna_tb.sch && cmp $(TESTBENCH)/lna_tb.sch xschem/lna_tb.sch
	cd xschem && PDK=ihp-sg13g2 xschem -n -q -x -r --rcfile $(XSCHEMRC) -o $(TESTBENCH) \
		--netlist_filename lna_tb.spice lna_tb.sch > $(TESTBENCH)/xschem.log 2>&1 || { cat $(TESTBENCH)/xschem.log; exit 1; }
	python3 xschem/check_tb.py xschem $(TESTBENCH)/xschem.log
	python3 xschem/check_tb.py netlist $(TESTBENCH)/lna_tb.spice benches/sp.sp
	cd $(TESTBENCH) && PDK=ihp-sg13g2 SPICE_USERINIT_DIR=$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice OMP_NUM_THREADS=1 \
		ngspice -b lna_tb.spice > ngspice.log 2>&1 || { cat ngspice.log; exit 1; }
	python3 xschem/check_tb.py figures $(TESTBENCH)/ngspice.log
	TESTBENCH=$(TESTBENCH) bash tests/symbol_tb.sh

klayout-test: gds
	bash tests/klayout.sh

# the own layout rules (guard ring, LU.b, space beside wide metal) on the merged GDS of every cell of
# the sign-off, each cell run to its end; the guard-ring faults of the sign-off run this target
rules: $(foreach cell,$(CELLS),$(BUILD)/gds/$(cell).gds)
	@status=0; for cell in $(CELLS); do \
		echo "$(KLAYOUT) -r klayout/rules.py -rd gds=$(BUILD)/gds/$$cell.gds -rd cell=$$cell"; \
		$(KLAYOUT) -r klayout/rules.py -rd gds=$(BUILD)/gds/$$cell.gds -rd cell=$$cell || status=1; \
	done; \
	exit $$status

# the cases of the rule script, each with its expected verdict, on GDS that make_cases.py writes
rules-test:
	rm -rf $(BUILD)/test/rules/cases && mkdir -p $(BUILD)/test/rules/cases
	$(KLAYOUT) -r tests/cases/rules/make_cases.py -rd out=$(BUILD)/test/rules/cases
	mkdir -p $(BUILD)/tmp/rules-test && TMPDIR=$(abspath $(BUILD))/tmp/rules-test \
		KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout CASES=$(BUILD)/test/rules/cases bash tests/rules.sh

signoff: gds $(BUILD)/size/gnss_l1.toml
	signoff run signoff/lna.toml

# the wiring at the pins that the sizing assumes, against the extraction that signoff just made
wiring-check: signoff
	$(YELMATCH) wiring $(SPEC) --netlist $(BUILD)/signoff/lna/netlists/lna.spice

# BEHAVIOURAL MODEL
model: $(BUILD)/model/lna.osdi

$(BUILD)/model/lna.osdi: models/lna.va models/lna_params.va
	mkdir -p $(@D)
	openvaf models/lna.va -o $@

# the committed parameters of the model, from the design and the last sign-off run at tt
model-params: $(YELMATCH)
	$(YELMATCH) model $(SPEC) --signoff $(BUILD)/signoff/lna --out models/lna_params.va

# the model on the sp and noise benches and on its own supply deck at tt, against the extracted
# figures of the last sign-off run (make signoff first)
MODEL_BENCHES := sp noise supply
model-test: model gds
	rm -rf $(foreach bench,$(MODEL_BENCHES),$(BUILD)/model/$(bench))
	for bench in $(MODEL_BENCHES); do \
		signoff sim signoff/model.toml $$bench --schematic --corner tt --out $(BUILD)/model/$$bench || exit 1; \
	done
	python3 models/compare.py --extracted $(BUILD)/signoff/lna/spec/values.csv \
		--model $(foreach bench,$(MODEL_BENCHES),$(BUILD)/model/$(bench)/spec/values.csv)

# PLOTS
# The Debian package of matplotlib goes to the system's python3, which a python3 of a version
# manager earlier on the path does not see, so the first python3 that imports it draws.
PLOT_PYTHON = $(firstword $(foreach python,python3 /usr/bin/python3,$(shell $(python) -c 'import matplotlib' 2>/dev/null && echo $(python))))
PLOT_BENCHES := stability noise_sweep ripple_sweep

# the sweeps of signoff/plots.toml on the extracted netlist at every corner of the sign-off, their
# data in build/plots/ and the PNG files drawn from them; not part of make test
plots: gds
	@test -n "$(PLOT_PYTHON)" || { echo "make plots: no python3 that imports matplotlib"; exit 1; }
	rm -rf $(BUILD)/plots
	for bench in $(PLOT_BENCHES); do \
		OMP_NUM_THREADS=1 signoff sim -j 2 signoff/plots.toml $$bench --out $(BUILD)/plots/sim/$$bench || exit 1; \
	done
	python3 benches/plots.py collect $(BUILD)/plots/sim $(BUILD)/plots
	$(PLOT_PYTHON) benches/plots.py draw $(BUILD)/plots

test: unit script-test symbol-test klayout-test rules rules-test readme-test signoff model-test wiring-check

clean:
	rm -rf $(BUILD)
