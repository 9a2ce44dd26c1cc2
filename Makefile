SPEC := specs/gnss_l1.toml
DESIGN := design/gnss_l1.toml
BUILD := build
YELMATCH := target/release/yelmatch
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
SOURCES := $(wildcard src/*.rs src/*/*.rs) Cargo.toml
CELLS := lna lna_core lna_bias

EMITTED := $(BUILD)/netlist/lna.spice $(BUILD)/bench.param $(BUILD)/probes.inc $(BUILD)/lef/lna.lef \
	$(foreach cell,$(CELLS),$(BUILD)/gds/$(cell)_route.gds $(BUILD)/layout/$(cell)_devices.json)

# the placed PCells stay, so that tests/klayout.sh can merge them again
.SECONDARY:

.PHONY: all emit gds test unit script-test klayout-test ideal-check signoff wiring-check clean

all: gds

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

# the ideal-circuit proof of the sizing equations, hybrid-pi and measured branch, a gate of its own,
# then the prediction of every corner against the benches on the schematic, reported and not gated;
# the corner tables go to the build folder, so that a test run leaves the committed doc/check.rst alone
ideal-check: $(YELMATCH)
	$(YELMATCH) check $(SPEC) --doc $(BUILD)/check/corners.rst

# a fresh solve, which signoff compares with the committed design file
$(BUILD)/size/gnss_l1.toml: $(YELMATCH) $(SPEC) signoff/lna.limits.toml
	$(YELMATCH) size $(SPEC) --cp 300f --out $@

klayout-test: gds
	bash tests/klayout.sh

signoff: gds $(BUILD)/size/gnss_l1.toml
	signoff run signoff/lna.toml

# the wiring at the pins that the sizing assumes, against the extraction that signoff just made
wiring-check: signoff
	$(YELMATCH) wiring $(SPEC) --netlist $(BUILD)/signoff/lna/netlists/lna.spice

test: unit script-test klayout-test ideal-check signoff wiring-check

clean:
	rm -rf $(BUILD)
