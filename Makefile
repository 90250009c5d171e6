CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
RECORD := python3 -m benches.record
CONFIG := signoff/gmc_bpf.toml
REVIEWS := review-r3 review-r4 review-r5 review-r9 review-r10
CROSSINGS := crossings/gmc_bpf_crossings.toml
CROSSING_CORNERS := ss_cold_low_rc,ss_low_rc,ff_hot_low_vdd,ff_hot_high_rc

.PHONY: all trim test unit signoff pending trim-curve model-curve model-thd temperature-sweep rejection-mismatch plots model schematics schematic-png layout-png layout pex review-runs $(REVIEWS) crossings clean

all: trim

# TRIM AT ONE CORNER
trim: schematics layout pex model
	signoff sim signoff/gmc_bpf.toml trim --corner $(CORNER)

# CI
test: unit signoff pending

unit:
	python3 -m pytest -q tests

signoff: schematics layout pex model
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# MODEL
model: build/model/ifcs.osdi

build/model/ifcs.osdi: model/ifcs.va
	@mkdir -p build/model
	openvaf $< -o $@

# SCHEMATICS
# xschem takes only its last --tcl option. Parallel runs would share undo files on disk, so undo stays in memory.
SCHEMATIC_CELLS := ifcs ifcs4 cmfb cgm_bias trim_dac bias_dist sf_buffer input_net
XSCHEM := xschem -q -x --rcfile $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

schematics: $(SCHEMATIC_CELLS:%=build/xschem/%.spice)

# xschem exits with 0 even when it writes nothing, so the .subckt line is checked, and the
# estimated wire load must lie inside the subcircuit.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(HOME)/.xschem build/xschem
	$(XSCHEM) -n -s --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }
	@sed -n '/^\.subckt $* /,/^\.ends/p' $@ | grep -q '^\.include circuit/wire/$*\.spice$$' || \
	  { echo "no wire load inside $* in $@"; rm -f $@; exit 1; }

# LAYOUT
# Each drawn block has one Magic script, its configuration signoff/BLOCK.toml and an LVS source
# built from the SPICE level and the leaves' xschem netlists.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := gyrator core io bias

layout: $(DRAWN:%=build/layout/%.mag) $(DRAWN:%=build/lvs/%.spice)

build/layout/%.mag: layout/%.tcl layout/primitives.tcl layout/ifcs.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1
	@test -f $@ || { tail build/layout/$*.log; exit 1; }

# Generated: the hierarchy of a block for LVS, without the estimated wire loads that its cells
# include, since a drawn block has its own. LEVELS are SPICE subcells under the block's level,
# LEAVES the xschem cells.
LEVELS_gyrator := bank
LEVELS_core := outer_cap
LEAVES_gyrator := ifcs ifcs4 cmfb
LEAVES_core := ifcs
LEAVES_io := input_net sf_buffer
LEAVES_bias := cgm_bias trim_dac bias_dist

.SECONDEXPANSION:
build/lvs/%.spice: circuit/%.spice $$(addprefix circuit/,$$(addsuffix .spice,$$(LEVELS_$$*))) \
		$$(addprefix build/xschem/,$$(addsuffix .spice,$$(LEAVES_$$*)))
	mkdir -p build/lvs
	sed '/^\.include/d' $^ > $@

# Generated: the extraction of each drawn block with its fingers merged, which the filter's
# benches simulate
pex: $(DRAWN:%=build/pex/%.spice)

build/pex/%.spice: build/layout/%.mag build/lvs/%.spice layout/merge_fingers.py
	signoff extract signoff/$*.toml $*
	python3 layout/merge_fingers.py build/extracted/$*.spice $@

# PLOTS OUTSIDE CI
# The datasheet's plots, from the committed records and a trim run at each corner. matplotlib is
# needed here only, so CI does not install it.
plots: schematics layout pex model
	python3 -m pip install --quiet --disable-pip-version-check matplotlib
	for corner in tt ss_cold ff_hot; do \
	  signoff sim $(CONFIG) trim --corner $$corner --samples 0 --out build/plots/$$corner || exit 1; done
	python3 doc/plots.py

layout-png: $(DRAWN:%=doc/%_layout.png)

doc/%_layout.png: build/layout/%.mag layout/layout_png.py
	klayout -zz -rd block=$* -r layout/layout_png.py

# RECORDS OUTSIDE CI
# Each writes its record under doc/records, failures included, and fails if a run failed.
RECORD_CORNERS := tt,ss_cold,ff_hot

trim-curve: schematics layout pex model
	$(RECORD) doc/records/trim_curve.csv $(CONFIG) curve --corners $(RECORD_CORNERS) --target $@

model-curve: schematics layout pex model
	$(RECORD) doc/records/model_curve.csv $(CONFIG) model_curve --corners $(RECORD_CORNERS) --target $@

model-thd: schematics layout pex model
	$(RECORD) doc/records/model_thd.csv $(CONFIG) model_thd --corners $(RECORD_CORNERS) --target $@

temperature-sweep: schematics layout pex model
	$(RECORD) doc/records/temperature_sweep.csv $(CONFIG) temperature --corners $(RECORD_CORNERS) --target $@

rejection-mismatch: schematics layout pex model
	$(RECORD) doc/records/rejection_mismatch.csv $(CONFIG) rejection --corners tt --samples 10 --target $@

schematic-png:
	@mkdir -p $(HOME)/.xschem build/xschem
	$(XSCHEM) --tcl 'set dark_colorscheme 0; set undo_type memory' \
	  --command 'xschem print svg build/xschem/ifcs.svg 1600 840 -800 -400 1300 700' xschem/ifcs.sch
	convert -font DejaVu-Sans -background white build/xschem/ifcs.svg -colors 16 PNG8:doc/ifcs.png

# REVIEW RUNS OUTSIDE CI
review-runs:
	@status=0; for target in $(REVIEWS); do $(MAKE) --no-print-directory $$target || status=1; done; exit $$status

review-r3: schematics layout pex model
	$(RECORD) doc/records/r3_ifcs_hd3.csv $(CONFIG) ifcs_hd3 --corners tt,ss_cold,ff_hot --target $@

review-r4: schematics layout pex model
	@status=0; \
	$(RECORD) doc/records/r4_tails.csv $(CONFIG) tails --corners tt --samples 10 --target $@ || status=1; \
	$(RECORD) doc/records/r4_vcm_offset.csv $(CONFIG) vcm_offset --corners tt --target $@ || status=1; \
	exit $$status

review-r5: schematics layout pex model
	$(RECORD) doc/records/r5_buffer_gain.csv $(CONFIG) buffer_gain --corners ss_cold --target $@

review-r9: schematics layout pex model
	$(RECORD) doc/records/r9_noise_shares.csv $(CONFIG) noise --corners tt,ss_cold,ff_hot --target $@

review-r10: schematics layout pex model
	$(RECORD) doc/records/r10_g1_sweep.csv $(CONFIG) g1_sweep --corners ss_cold,ff_hot --target $@

# CROSSINGS OUTSIDE CI
crossings: schematics layout pex model
	$(RECORD) doc/records/crossings.csv $(CROSSINGS) headroom startup@code=0,31@ramp=1u,100u trim trim@temp=27 \
		--corners $(CROSSING_CORNERS) --target $@

clean:
	rm -rf build
