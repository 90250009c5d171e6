CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all trim test unit signoff pending trim-curve layout clean

all: trim

# TRIM AT ONE CORNER
trim:
	signoff sim signoff/gmc_bpf.toml trim --corner $(CORNER)

# CI
test: unit signoff pending

unit:
	python3 -m pytest -q tests

signoff: layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# LAYOUT
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/gyrator_l1.mag build/lvs/gyrator_l1.spice

build/layout/gyrator_l1.mag: layout/gyrator_l1.tcl
	mkdir -p build
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout.log 2>&1
	@test -f $@ || { tail build/layout.log; exit 1; }

# Generated: the hierarchy of gyrator_l1 for LVS, without the estimated wire loads that the
# cells include, since a drawn block has its own.
build/lvs/gyrator_l1.spice: circuit/gyrator_l1.spice circuit/ifcs.spice circuit/ifcs4.spice circuit/cmfb.spice
	mkdir -p build/lvs
	sed '/^\.include/d' $^ > $@

doc/gyrator_l1_layout.png: build/layout/gyrator_l1.mag layout/gyrator_l1_png.py
	klayout -zz -r layout/gyrator_l1_png.py

# RECORDS OUTSIDE CI
trim-curve:
	for corner in tt ss_cold ff_hot; do signoff sim signoff/gmc_bpf.toml curve --corner $$corner || exit 1; done

clean:
	rm -rf build
