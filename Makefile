KIT ?= sky130A
BUILD := build/$(KIT)
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LEAVES := dcell dummy interp series shifter sampler
LEAF_GDS := $(LEAVES:%=$(BUILD)/%.gds)
CONFIG := signoff/tof64_sky130.toml
SPEC := specs/tof64.toml
SIZE_KITS := sky130A ihp-sg13g2
JOBS ?= $(shell nproc)
KITLOCK := target/release/kitlock

.PHONY: all layout size check test clean kit

all: layout size

layout: $(LEAF_GDS)

kit:
	@test -n "$(PDK_ROOT)" -a -d "$(PDK_ROOT)/sky130A" || { echo "PDK_ROOT must point at the process kits"; exit 1; }

# one magic run a cell; every script reads its sizes from the schematics
$(BUILD)/%.gds: layout/sky130A/%.tcl layout/sky130A/common.tcl schematics/sky130A/*.spice | kit
	@mkdir -p $(BUILD)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > $(BUILD)/$*.magic.log 2>&1 < /dev/null || (tail -20 $(BUILD)/$*.magic.log; exit 1)
	@test -s $@

$(KITLOCK): Cargo.toml Cargo.lock $(wildcard src/*.rs src/decks/*.sp)
	cargo build --release --locked

# kitlock size on every kit, one after the other, each with every core
size: $(SIZE_KITS:%=build/%/sizing.toml)

build/%/sizing.toml: $(KITLOCK) kits/%.toml $(SPEC) | kit
	$(KITLOCK) size --kit $* --spec $(SPEC) --jobs $(JOBS)

test: | kit
	cargo test --release --locked

check: layout test
	bash tests/layout_cases.sh
	signoff run $(CONFIG) -j $(JOBS)

clean:
	rm -rf build target
