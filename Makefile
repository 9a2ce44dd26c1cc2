SPEC := specs/gnss_l1.toml
DESIGN := design/gnss_l1.toml
BUILD := build
YELMATCH := target/release/yelmatch
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
SOURCES := $(wildcard src/*.rs src/*/*.rs) Cargo.toml

EMITTED := $(BUILD)/netlist/lna_core.spice $(BUILD)/gds/lna_core_route.gds \
	$(BUILD)/layout/lna_core_devices.json $(BUILD)/lef/lna_core.lef $(BUILD)/bench.param

.PHONY: all emit gds test unit klayout-test ideal-check signoff wiring-check clean

all: gds

$(YELMATCH): $(SOURCES)
	cargo build --release --locked

emit: $(EMITTED)

$(EMITTED) &: $(YELMATCH) $(SPEC) $(DESIGN)
	$(YELMATCH) emit $(SPEC) --design $(DESIGN) --out $(BUILD)

$(BUILD)/gds/lna_core_devices.gds: $(BUILD)/layout/lna_core_devices.json klayout/pcells.py
	$(KLAYOUT) -r klayout/pcells.py -rd devices=$< -rd out=$@

$(BUILD)/gds/lna_core.gds: $(BUILD)/gds/lna_core_route.gds $(BUILD)/gds/lna_core_devices.gds klayout/merge.py
	$(KLAYOUT) -r klayout/merge.py -rd route=$(BUILD)/gds/lna_core_route.gds \
		-rd devices=$(BUILD)/gds/lna_core_devices.gds -rd out=$@

gds: emit $(BUILD)/gds/lna_core.gds

unit:
	cargo test --release --locked

# the ideal-circuit proof of the sizing equations, a gate of its own
ideal-check: $(YELMATCH)
	$(YELMATCH) check $(SPEC)

# a fresh solve, which signoff compares with the committed design file
$(BUILD)/size/gnss_l1.toml: $(YELMATCH) $(SPEC) signoff/lna.limits.toml
	$(YELMATCH) size $(SPEC) --cp 300f --out $@

klayout-test: gds
	bash tests/klayout.sh

signoff: gds $(BUILD)/size/gnss_l1.toml
	signoff run signoff/lna.toml

# the wiring at the pins that the sizing assumes, against the extraction that signoff just made
wiring-check: signoff
	$(YELMATCH) wiring $(SPEC) --netlist $(BUILD)/signoff/lna/netlists/lna_core.spice

test: unit klayout-test ideal-check signoff wiring-check

clean:
	rm -rf $(BUILD)
